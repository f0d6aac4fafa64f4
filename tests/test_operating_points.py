import pytest

from imsep import cells, kit, nldm, spice


@pytest.mark.parametrize("corner_name", ["tt_25c", "tt_125c"])
@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_every_input_state_of_every_cell_settles(build, flavour, corner_name):
    config = nldm.settings()
    for cell in cells.load().values():
        setting = nldm.Setting(cell, flavour, nldm.corner(corner_name, config), config["supply"]["vdd"])
        leakage = nldm._leakage(setting, jobs=None)
        assert len(leakage) == 2 ** len(cell.inputs)
        assert all(power > 0 for _, power in leakage), cell.base


def test_fa_stalled_state_of_the_first_review_converges(build):
    config = nldm.settings()
    cell = cells.load()["FAx1"]
    setting = nldm.Setting(cell, "R", nldm.corner("tt_25c", config), config["supply"]["vdd"])
    deck, expected = nldm.leakage_deck(setting, {"A": 0, "B": 1, "CI": 0})
    assert ".ic v(xdut." in deck
    values = spice.run(deck, expected)
    assert values["CON"] == pytest.approx(0.7, abs=0.07)
    assert values["SN"] == pytest.approx(0.0, abs=0.07)


def test_free_operating_point_of_the_full_adder_fails_within_its_iteration_counts(build, deck):
    text = deck("free_operating_point.sp", models=kit.model_card("tt"), netlist=kit.cell_netlist("FAx1", "R"),
                limits=spice.LIMITS)
    with pytest.raises(spice.SimulationError):
        spice.run(text, ["supply"])

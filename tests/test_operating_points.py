import pytest
from joblib import Parallel, delayed

from conftest import listed_misses
from imsep import kit, pool, spice
from imsep.cells import leakage, logic, nldm, stimulus


@pytest.mark.parametrize("corner_name", ["tt_25c", "tt_125c"])
@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_every_input_state_of_every_cell_settles(build, flavour, corner_name):
    config = nldm.settings()
    for cell in logic.load().values():
        setting = nldm.Setting(cell, flavour, nldm.corner(corner_name, config), config["supply"]["vdd"])
        powers = leakage.measure(setting, jobs=None)
        assert len(powers) == 2 ** len(cell.inputs)
        assert all(power > 0 for _, power in powers), cell.base


def test_fa_stalled_state_of_the_first_review_converges(build):
    config = nldm.settings()
    cell = logic.load()["FAx1"]
    setting = nldm.Setting(cell, "R", nldm.corner("tt_25c", config), config["supply"]["vdd"])
    deck, expected = leakage.deck(setting, {"A": 0, "B": 1, "CI": 0})
    assert ".ic v(xdut." in deck
    values = spice.run(deck, expected)
    assert values["CON"] == pytest.approx(0.7, abs=0.07)
    assert values["SN"] == pytest.approx(0.0, abs=0.07)


def test_free_operating_point_of_the_full_adder_fails_within_its_iteration_counts(build, deck):
    text = deck("free_operating_point.sp", models=kit.model_card("tt"), netlist=kit.cell_netlist("FAx1", "R"),
                limits=spice.LIMITS)
    with pytest.raises(spice.SimulationError):
        spice.run(text, ["supply"])


def _starts(setting, edge, build):
    try:
        spice.run(*nldm.start_deck(setting, edge), build=build)
        return True
    except spice.SimulationError:
        return False


@pytest.mark.parametrize("corner_name", ["tt_25c", "tt_125c"])
def test_full_adder_arc_decks_start_except_the_listed_states(build, corner_name):
    config = nldm.settings()
    cell = logic.load()["FAx1"]
    setting = nldm.Setting(cell, "R", nldm.corner(corner_name, config), config["supply"]["vdd"])
    edges = [nldm.Edge(state, input_edge) for state in cell.side_states() for input_edge in ("rise", "fall")]
    started = Parallel(n_jobs=pool.cores(), backend="loky")(delayed(_starts)(setting, edge, build) for edge in edges)
    failed = set()
    for edge, ok in zip(edges, started):
        if not ok:
            levels = stimulus.start_levels(edge)
            label = "_".join(f"{pin}{levels[pin]}" for pin in cell.inputs)
            failed.add(f"{setting.name}/{corner_name}/{label}")
    listed = {key for key in listed_misses("start") if key.startswith(f"{setting.name}/{corner_name}/")}
    assert failed == listed

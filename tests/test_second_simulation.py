import re

import pytest

from imsep import kit, spice
from imsep.cells import leakage, logic, nldm

VDD = 0.7


@pytest.fixture
def inverter():
    config = nldm.settings()
    return nldm.Setting(logic.load()["INVx1"], "R", nldm.corner("tt_25c", config), VDD)


def point(setting, input_edge, slew, load):
    edge = nldm.Edge(setting.cell.side_states()[0], input_edge)
    probe_found = nldm.read_point(spice.run(nldm.arc_deck(setting, edge, [(5.0, 46.08)])[0]), "p0", VDD,
                                  edge.output_edge == "rise")
    probe = {"load_ff": 46.08, "delay_ps": probe_found["delay"], "transition_ps": probe_found["transition"]}
    values = spice.run(nldm.arc_deck(setting, edge, [(slew, load)], probe)[0])
    return nldm.read_point(values, "p0", VDD, edge.output_edge == "rise")


def test_leakage_is_the_power_of_every_source_at_a_free_operating_point(build, deck, inverter):
    netlist = kit.cell_netlist("INVx1", "R")
    for level in (0, 1):
        settling = leakage.read(inverter, {"A": level}, spice.run(*leakage.deck(inverter, {"A": level})))
        text = deck("inverter_operating_point.sp", models=kit.model_card("tt"), netlist=netlist, level=VDD * level)
        free = spice.run(text, ["supply", "input"])
        power = (free["supply"] + level * free["input"]) * VDD / 1e-12
        assert settling == pytest.approx(power, rel=0.01)


def test_input_charge_agrees_with_a_series_ammeter(build, deck, inverter):
    found = point(inverter, "rise", 20.0, 0.72)
    text = deck("inverter_sensed.sp", models=kit.model_card("tt"), netlist=kit.cell_netlist("INVx1", "R"))
    sensed = spice.run(text, ["charge"])["charge"]
    assert found["input_charge"] / VDD / 1e-15 == pytest.approx(sensed / VDD / 1e-15, rel=0.01)
    assert 0.3 < sensed / VDD / 1e-15 < 1.2


def test_rising_supply_charge_is_the_load_charge_and_a_little_more(build, inverter):
    load = 46.08
    found = point(inverter, "fall", 5.0, load)
    hand = load * 1e-15 * VDD
    assert hand < found["supply_charge"] < 1.15 * hand


def test_ground_side_leakage_ignores_the_kit_s_milliohm_parasitics(build):
    config = nldm.settings()
    setting = nldm.Setting(logic.load()["OAI211xp5"], "R", nldm.corner("tt_25c", config), VDD)
    state = {"A2": 1, "A1": 1, "B": 0, "C": 0}
    deck, expected = leakage.deck(setting, state)
    raised, count = re.subn(r"^(r\S+ \S+ \S+) 1e-05\b", r"\1 1e-03", deck, flags=re.M | re.I)
    assert count >= 1
    kit_netlist = spice.run(deck, expected)["leakage_current"]
    second = spice.run(raised, expected)
    assert kit_netlist == pytest.approx(second["leakage_current"], rel=0.01)


# A 0.5 ps step moved BUFx8 SL's supply and load charges by under 0.01% against 0.05 ps, at a ninth of the cost.
@pytest.mark.parametrize("base, flavour, corner_name, slew, load, step", [
    ("INVx1", "R", "tt_25c", 20.0, 2.88, 0.05),
    ("BUFx8", "SL", "tt_125c", 320.0, 5.76, 0.5),
])
def test_internal_energy_agrees_with_ammeters_on_supply_and_load(build, deck, base, flavour, corner_name, slew, load,
                                                                 step):
    config = nldm.settings()
    cell = logic.load()[base]
    setting = nldm.Setting(cell, flavour, nldm.corner(corner_name, config), VDD)
    runner = nldm.Runner(setting, 2, leakage.by_state(cell, leakage.measure(setting, 2)))
    edges = [nldm.Edge(cell.side_states()[0], input_edge) for input_edge in ("rise", "fall")]
    largest = cell.load_index(config["index"]["load_ff"])[-1]
    probes = runner.probe(edges, (5.0, largest), "probe")
    runner.run({edge: [(slew, load)] for edge in edges}, probes, "energy")

    # the second deck reads its own leakage before and after the edge, and the load's charge
    hand = {}
    crossing, stop = (100 + slew / 1.6) * 1e-12, 2100e-12
    for edge in edges:
        levels = (0, VDD) if edge.input_edge == "rise" else (VDD, 0)
        text = deck("cell_energy.sp", cell_name=setting.name, models=kit.model_card("tt"),
                    temperature=setting.corner["temperature"], ramp_end=f"{100 + slew / 0.8:g}", load_ff=load,
                    from_level=levels[0], to_level=levels[1], netlist=kit.cell_netlist(base, flavour), step=step)
        sensed = spice.run(text, ["before", "after", "supply", "load"])
        energy = VDD * (sensed["supply"] - sensed["before"] * crossing - sensed["after"] * (stop - crossing))
        if edge.output_edge == "rise":
            assert sensed["load"] == pytest.approx(load * 1e-15 * VDD, rel=0.01)
            energy -= VDD * sensed["load"]
        hand[edge.input_edge] = energy / 1e-15
        found = runner.results[(edge, (slew, load))]
        assert found["energy"] == pytest.approx(hand[edge.input_edge], rel=0.01, abs=0.002), edge.input_edge
    # A swap of the edges or a factor of 2 lies far outside the 1%. In BUFx8 SL at 125 C (852 and 494 nW)
    # a swap of the two states' leakage would move the energy by about 0.4 fJ of 10 fJ.
    assert abs(hand["fall"] - hand["rise"]) > 0.1
    assert min(abs(hand["fall"]), abs(hand["rise"])) > 0.04

import math

import numpy as np
import pytest

from imsep import spice
from imsep.cells import energy, leakage, logic, nldm

SLEWS = [5.0, 20.0, 80.0, 320.0]
LOADS = [0.72, 2.88, 11.52]


def plane(slew, load):
    return 3.0 + 0.5 * slew + 7.0 * load + 0.01 * slew * load


def table_of(function):
    return np.array([[function(s, c) for c in LOADS] for s in SLEWS])


# interpolation

def test_bilinear_is_exact_on_a_bilinear_surface_off_the_grid():
    table = table_of(plane)
    assert len({table[0, 0], table[0, -1], table[-1, 0], table[-1, -1]}) == 4
    for slew, load in [(12.0, 1.5), (50.0, 5.0), (200.0, 8.0), (319.0, 11.0)]:
        assert nldm.bilinear(SLEWS, LOADS, table, slew, load) == pytest.approx(plane(slew, load), rel=1e-12)


def test_bilinear_by_hand_in_the_last_interval():
    table = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 10.0, 15.0], [11.0, 17.0, 30.0]])
    slew, load = 200.0, 8.0
    u = (200.0 - 80.0) / (320.0 - 80.0)
    v = (8.0 - 2.88) / (11.52 - 2.88)
    hand = (1 - u) * (1 - v) * 10.0 + u * (1 - v) * 17.0 + (1 - u) * v * 15.0 + u * v * 30.0
    assert nldm.bilinear(SLEWS, LOADS, table, slew, load) == pytest.approx(hand, rel=1e-12)
    assert nldm.bilinear(SLEWS, LOADS, table, 320.0, 11.52) == 30.0
    assert nldm.bilinear(SLEWS, LOADS, table, 5.0, 0.72) == 1.0


def test_bilinear_swapped_axes_differ():
    table = table_of(plane)
    assert nldm.bilinear(SLEWS, LOADS, table, 50.0, 5.0) != pytest.approx(
        nldm.bilinear(SLEWS, LOADS, table, 5.0, 50.0 / 10), rel=1e-3)


def test_bilinear_rejects_points_outside_and_bad_shapes():
    table = table_of(plane)
    with pytest.raises(ValueError):
        nldm.bilinear(SLEWS, LOADS, table, 400.0, 1.0)
    with pytest.raises(ValueError):
        nldm.bilinear(SLEWS, LOADS, table, 10.0, 0.5)
    with pytest.raises(ValueError):
        nldm.bilinear(SLEWS, LOADS, table.T, 10.0, 1.0)


# centre rule

def test_misses_just_past_each_limit():
    assert not nldm.misses(102.49, 100.0)
    assert nldm.misses(102.51, 100.0)
    assert nldm.misses(97.49, 100.0)
    assert not nldm.misses(10.99, 10.0)
    assert nldm.misses(11.01, 10.0)
    assert nldm.misses(8.99, 10.0)


def test_misses_fails_on_nan():
    with pytest.raises(nldm.CharacterisationError):
        nldm.misses(math.nan, 10.0)
    with pytest.raises(nldm.CharacterisationError):
        nldm.misses(10.0, math.inf)


def test_centre_misses_finds_the_one_bad_cell():
    table = table_of(plane)
    bad = (nldm.centres(SLEWS)[2], nldm.centres(LOADS)[1])

    def simulate(slew, load):
        value = plane(slew, load)
        return {"delay": value * (1.04 if (slew, load) == bad else 1.0), "transition": value}

    assert nldm.centre_misses(SLEWS, LOADS, {"delay": table, "transition": table}, simulate) == [bad]


def test_centre_misses_reads_every_table():
    table = table_of(plane)
    bad = (nldm.centres(SLEWS)[0], nldm.centres(LOADS)[0])

    def simulate(slew, load):
        value = plane(slew, load)
        return {"delay": value, "transition": value + (5.0 if (slew, load) == bad else 0.0)}

    assert nldm.centre_misses(SLEWS, LOADS, {"delay": table, "transition": table}, simulate) == [bad]


# slowest side state

class FakeState:
    def __init__(self, label):
        self.name = label
        self.positive = False

    def label(self):
        return self.name


class FakeGroup:
    pin, output = "A", "Y"


def _two_states(first, second):
    states = [FakeState("s0"), FakeState("s1")]
    edges = [nldm.Edge(state, "fall") for state in states]
    results = {}
    for edge, (delay, transition) in zip(edges, (first, second)):
        results[(edge, (5.0, 0.72))] = {"delay": delay, "transition": transition}
    indices = {(0, "rise"): ([5.0], [0.72])}
    tables = nldm._tables([FakeGroup()], edges, indices, results, lambda edge: 0)
    return tables[(0, "rise")]


@pytest.mark.parametrize("first, second", [((10.0, 4.0), (12.0, 3.0)), ((12.0, 3.0), (10.0, 4.0))])
def test_tables_take_the_slowest_side_state_in_either_order(first, second):
    table = _two_states(first, second)
    assert table.delay[0, 0] == 12.0
    assert table.transition[0, 0] == 4.0
    slowest = "s1" if second[0] > first[0] else "s0"
    assert table.worst[(5.0, 0.72)].startswith(slowest)


# point reading

def test_read_point_rejects_an_unsettled_output_and_a_negative_transition():
    good = {"p0.delay": 20e-12, "p0.transition": 30e-12, "p0.final": 0.699,
            "p0.input_charge": -4e-16, "p0.supply_charge": -5e-16, "p0.tail_current": -2e-9,
            "p0.early_tail_current": -3e-9, "p0.stop": 120e-12}
    found = nldm.read_point(good, "p0", 0.7, rising=True)
    assert found["delay"] == pytest.approx(20.0)
    assert found["input_charge"] == pytest.approx(4e-16)
    assert found["tail_current"] == pytest.approx(2e-9)
    assert found["stop"] == pytest.approx(120.0)
    with pytest.raises(nldm.CharacterisationError):
        nldm.read_point(dict(good, **{"p0.final": 0.6}), "p0", 0.7, rising=True)
    with pytest.raises(nldm.CharacterisationError):
        nldm.read_point(good, "p0", 0.7, rising=False)
    with pytest.raises(nldm.CharacterisationError):
        nldm.read_point(dict(good, **{"p0.transition": -1e-12}), "p0", 0.7, rising=True)
    with pytest.raises(KeyError):
        nldm.read_point({"p0.delay": 1e-12}, "p0", 0.7, rising=True)


def test_window_grows_with_load_and_slew_and_clamps_the_step():
    probe = {"load_ff": 46.08, "delay_ps": 200.0, "transition_ps": 400.0}
    small_stop, small_step = nldm.window(5.0, 0.72, probe)
    large_stop, large_step = nldm.window(320.0, 46.08, probe)
    assert small_stop < large_stop
    assert large_stop > nldm.START_PS + 320.0 / 0.8 + 200.0 + 400.0
    assert 0.1 <= small_step <= large_step <= 1.0


def test_stretch_scales_the_stop_and_not_the_step():
    probe = {"load_ff": 46.08, "delay_ps": 200.0, "transition_ps": 400.0}
    stop, step = nldm.window(5.0, 0.72, probe)
    assert nldm.window(5.0, 0.72, probe, stretch=4) == (pytest.approx(4 * stop), step)


def test_unknown_corner_is_an_error():
    with pytest.raises(nldm.CharacterisationError, match="nokit_25c"):
        nldm.corner("nokit_25c")


# time step

def test_chosen_step_is_within_one_percent_of_a_tenth_of_it(tmp_path, monkeypatch):
    monkeypatch.setenv("IMSEP_BUILD", str(tmp_path))
    config = nldm.settings()
    cell = logic.load()["AOI22xp5"]
    setting = nldm.Setting(cell, "R", nldm.corner("tt_125c", config), config["supply"]["vdd"])
    state = cell.side_states()[0]
    points = [(5.0, 0.72), (20.0, 2.88), (320.0, 46.08)]
    for input_edge in ("rise", "fall"):
        edge = nldm.Edge(state, input_edge)
        probe_deck, _ = nldm.arc_deck(setting, edge, [(5.0, 46.08)])
        found = nldm.read_point(spice.run(probe_deck), "p0", setting.vdd, edge.output_edge == "rise")
        probe = {"load_ff": 46.08, "delay_ps": found["delay"], "transition_ps": found["transition"]}
        coarse = spice.run(nldm.arc_deck(setting, edge, points, probe)[0])
        fine = spice.run(nldm.arc_deck(setting, edge, points, probe, step_scale=0.1)[0])
        for index in range(len(points)):
            for name in ("delay", "transition"):
                key = f"p{index}.{name}"
                assert coarse[key] == pytest.approx(fine[key], rel=0.01), (input_edge, points[index], name)


# leakage

def _inverter_setting():
    config = nldm.settings()
    cell = logic.load()["INVx1"]
    return nldm.Setting(cell, "R", nldm.corner("tt_25c", config), config["supply"]["vdd"])


def test_leakage_is_current_times_supply_in_picowatts():
    setting = _inverter_setting()
    values = {"leakage_current": 50e-12, "leakage_drift": 0.0099, "Y": 0.7}
    assert leakage.read(setting, {"A": 0}, values) == pytest.approx(35.0)


@pytest.mark.parametrize("change", [{"leakage_drift": 0.0101}, {"leakage_current": -1e-12},
                                    {"leakage_current": 0.0}, {"Y": 0.62}])
def test_leakage_rejects_drift_sign_and_level(change):
    setting = _inverter_setting()
    values = dict({"leakage_current": 50e-12, "leakage_drift": 0.001, "Y": 0.7}, **change)
    with pytest.raises(nldm.CharacterisationError):
        leakage.read(setting, {"A": 0}, values)


def test_leakage_deck_holds_the_logic_state():
    setting = _inverter_setting()
    deck, expected = leakage.deck(setting, {"A": 1})
    assert ".ic v(Y)=0\n" in deck
    assert "vin_A A 0 0.7" in deck
    assert set(expected) == {"leakage_current", "leakage_drift", "Y"}
    assert "let ground = i(vss)\n" in deck
    low = leakage.deck(setting, {"A": 0})[0]
    assert "let ground = i(vss) + i(vin_A)\n" in low


# internal energy

def _found(supply_fc, stop_ps, tail_na=0.0, early_na=None):
    return {"supply_charge": supply_fc * 1e-15, "stop": stop_ps, "tail_current": tail_na * 1e-9,
            "early_tail_current": (tail_na if early_na is None else early_na) * 1e-9,
            "window": stop_ps, "window_charge": supply_fc * 1e-15}


def test_internal_energy_by_hand():
    # 3 fC from 0.7 V is 2.1 fJ; the input crosses 50% at 10 + 12.5 ps
    found = _found(3.0, 110.0)
    start_pw, final_pw = 2e6, 1e6
    leak = 2e6 * 1e-12 * 22.5e-12 + 1e6 * 1e-12 * 87.5e-12
    assert energy.internal_energy(found, 20.0, 1.44, 0.7, False, start_pw, final_pw) == pytest.approx(2.1 - leak / 1e-15)
    load = 1.44 * 0.7 ** 2
    assert energy.internal_energy(found, 20.0, 1.44, 0.7, True, start_pw, final_pw) == pytest.approx(
        2.1 - leak / 1e-15 - load)


def test_internal_energy_takes_each_state_s_leakage_on_its_own_side_of_the_crossing():
    found = _found(3.0, 110.0)
    first = energy.internal_energy(found, 20.0, 1.44, 0.7, False, 2e6, 1e6)
    second = energy.internal_energy(found, 20.0, 1.44, 0.7, False, 1e6, 2e6)
    # swapping the states moves 1 uW over (87.5 - 22.5) ps
    assert second - first == pytest.approx(-1e6 * 1e-12 * 65e-12 / 1e-15)


# A window of 110 ps with the crossing at 22.5 ps: the two tail averages sit at 74.375 and 83.125 ps after
# the crossing, the window ends 87.5 ps after it, and four times the window 417.5 ps after it.
EARLY, LATE, END, FAR = 74.375, 83.125, 87.5, 417.5


def test_tail_energy_of_a_1_over_t_tail():
    # 1 nW of leakage at 0.7 V is 1/0.7 nA; the excess falls as 1/t from 2 nA
    leak_na = 1 / 0.7
    found = _found(3.0, 110.0, tail_na=leak_na + 2.0, early_na=leak_na + 2.0 * LATE / EARLY)
    hand = 2e-9 * LATE * math.log(FAR / END) * 1e-12 * 0.7 / 1e-15
    assert energy.tail_energy(found, 20.0, 0.7, 1000.0) == pytest.approx(hand, rel=1e-6)


def test_tail_energy_of_a_flat_or_rising_tail_is_held_constant():
    hand = 2e-9 * (FAR - END) * 1e-12 * 0.7 / 1e-15
    flat = _found(3.0, 110.0, tail_na=2.0)
    assert energy.tail_energy(flat, 20.0, 0.7, 0.0) == pytest.approx(hand)
    rising = _found(3.0, 110.0, tail_na=2.0, early_na=1.5)
    assert energy.tail_energy(rising, 20.0, 0.7, 0.0) == pytest.approx(hand)
    crossing_zero = _found(3.0, 110.0, tail_na=2.0, early_na=-1.0)
    assert energy.tail_energy(crossing_zero, 20.0, 0.7, 0.0) == pytest.approx(hand)


def test_tail_energy_of_a_fast_tail_is_taken_as_1_over_t():
    fast = _found(3.0, 110.0, tail_na=2.0, early_na=200.0)
    slow = _found(3.0, 110.0, tail_na=2.0, early_na=2.0 * LATE / EARLY)
    assert energy.tail_energy(fast, 20.0, 0.7, 0.0) == pytest.approx(energy.tail_energy(slow, 20.0, 0.7, 0.0))


def test_tail_energy_of_a_tail_slower_than_1_over_t():
    # the excess falls as t^-0.5 from 2 nA
    found = _found(3.0, 110.0, tail_na=2.0, early_na=2.0 * (LATE / EARLY) ** 0.5)
    hand = 2e-9 * LATE ** 0.5 * (FAR ** 0.5 - END ** 0.5) / 0.5 * 1e-12 * 0.7 / 1e-15
    assert energy.tail_energy(found, 20.0, 0.7, 0.0) == pytest.approx(hand, rel=1e-6)


def test_settled_just_past_each_limit():
    limit = energy.TAIL_SHARE * 2.0
    assert energy.settled(2.0, 0.999 * limit)
    assert not energy.settled(2.0, 1.001 * limit)
    assert energy.settled(-2.0, 0.999 * limit)
    floor = energy.TAIL_SHARE * energy.ENERGY_FLOOR_FJ
    assert energy.settled(0.0, 0.999 * floor)
    assert not energy.settled(0.0, 1.001 * floor)


def _fake_runs(settles_at):
    """A stand-in for the pool whose supply current settles once the window is settles_at times the first."""
    import re

    def run_decks(tasks, jobs=None, label=""):
        outcomes = []
        for deck, expected in tasks:
            stretch = float(label.rsplit("x", 1)[1]) if "window x" in label else 1.0
            values = {}
            for key in {name.split(".")[0] for name in expected}:
                stop = float(re.search(rf"RESULT {key}.stop ([^\s\"]+)", deck).group(1))
                values.update({f"{key}.delay": 10e-12, f"{key}.transition": 12e-12, f"{key}.final": 0.7,
                               f"{key}.input_charge": -1e-16, f"{key}.supply_charge": -3e-15, f"{key}.stop": stop,
                               f"{key}.tail_current": -1e-6 if stretch < settles_at else -1e-12,
                               f"{key}.early_tail_current": -1e-6 if stretch < settles_at else -1e-12})
            outcomes.append((values, 0.1))
        return outcomes
    return run_decks


@pytest.mark.parametrize("settles_at, runs", [(1, 1), (4, 3)])
def test_runner_doubles_the_window_until_the_supply_settles(monkeypatch, settles_at, runs):
    setting = _inverter_setting()
    edge = nldm.Edge(setting.cell.side_states()[0], "fall")
    monkeypatch.setattr(nldm.pool, "run_decks", _fake_runs(settles_at))
    runner = nldm.Runner(setting, 1, {(0,): 1.0, (1,): 1.0})
    probe = {"load_ff": 46.08, "delay_ps": 20.0, "transition_ps": 30.0}
    runner.run({edge: [(5.0, 0.72)]}, {edge: probe}, "test")
    found = runner.results[(edge, (5.0, 0.72))]
    assert found["stretch"] == settles_at
    assert found["stop"] == pytest.approx(nldm.window(5.0, 0.72, probe)[0] * settles_at, rel=1e-5)
    assert runner.transients == runs
    assert runner.stretched == ({} if settles_at == 1 else {settles_at: 1})


def test_runner_names_a_point_that_never_settles(monkeypatch):
    setting = _inverter_setting()
    edge = nldm.Edge(setting.cell.side_states()[0], "rise")
    monkeypatch.setattr(nldm.pool, "run_decks", _fake_runs(2 ** (energy.STRETCHES + 1)))
    runner = nldm.Runner(setting, 1, {(0,): 1.0, (1,): 1.0})
    probe = {"load_ff": 46.08, "delay_ps": 20.0, "transition_ps": 30.0}
    with pytest.raises(nldm.CharacterisationError, match="INVx1_ASAP7_75t_R tt_25c A rise none at 5 ps, 0.72 fF"):
        runner.run({edge: [(5.0, 0.72)]}, {edge: probe}, "test")


def test_a_stop_time_the_deck_can_not_write_is_refused():
    setting = _inverter_setting()
    edge = nldm.Edge(setting.cell.side_states()[0], "rise")
    probe = {"load_ff": 46.08, "delay_ps": 20.0, "transition_ps": 30.0}
    stop, _ = nldm.window(5.0, 0.72, probe)
    nldm.arc_deck(setting, edge, [(5.0, 0.72)], probe, stretch=0.999 * nldm.LONGEST_STOP_PS / stop)
    with pytest.raises(nldm.CharacterisationError, match="A rise none at 5 ps, 0.72 fF"):
        nldm.arc_deck(setting, edge, [(5.0, 0.72)], probe, stretch=1.001 * nldm.LONGEST_STOP_PS / stop)


def _flat_by_output_edge(tasks, jobs=None, label=""):
    """A pool whose delays and slews are flat over the grid but differ by the output's edge."""
    import re

    outcomes = []
    for deck, expected in tasks:
        rising = re.search(r"targ v\(\S+\) val=\S+ (rise|fall)=1", deck).group(1) == "rise"
        values = {}
        for key in {name.split(".")[0] for name in expected}:
            stop = float(re.search(rf"RESULT {key}.stop ([^\s\"]+)", deck).group(1))
            values.update({f"{key}.delay": (10e-12 if rising else 30e-12),
                           f"{key}.transition": (12e-12 if rising else 25e-12), f"{key}.final": 0.7 if rising else 0.0,
                           f"{key}.input_charge": -1e-16, f"{key}.supply_charge": -3e-15, f"{key}.stop": stop,
                           f"{key}.tail_current": 0.0, f"{key}.early_tail_current": 0.0})
        outcomes.append((values, 0.1))
    return outcomes


def test_flat_tables_that_differ_by_output_edge_insert_no_point(monkeypatch):
    # each table's centres come from its own output edge; read from the other edge, every centre would
    # miss by 20 ps and get a point
    monkeypatch.setattr(nldm.pool, "run_decks", _flat_by_output_edge)
    monkeypatch.setattr(nldm.leakage, "measure", lambda setting, jobs: [({"A": 0}, 1.0), ({"A": 1}, 1.0)])
    result = nldm.characterise(logic.load()["INVx1"], "R", "tt_25c", jobs=1)
    assert result.inserted == [] and result.centre_misses == []
    tables = result.groups[0][1]
    assert tables["rise"].delay.min() == tables["rise"].delay.max() == pytest.approx(10.0)
    assert tables["fall"].delay.min() == tables["fall"].delay.max() == pytest.approx(30.0)

import importlib.util
import itertools
import math

import pytest

from conftest import CASES, ROOT, listed_misses
from imsep import kit, spice
from imsep.cells import energy, energy_window, leakage, logic, nldm
from imsep.cells.logic import SideState

SLEW = 5.0
VDD = 0.7
REPORT = ROOT / "reports" / "energy_window.csv"


def setting_of(base, flavour="R", corner_name="tt_25c"):
    config = nldm.settings()
    return nldm.Setting(logic.load()[base], flavour, nldm.corner(corner_name, config), config["supply"]["vdd"])


def edges_of(cell):
    return [nldm.Edge(state, input_edge) for state in cell.side_states() for input_edge in ("rise", "fall")]


def leakage_of(setting, edges):
    """Leakage in pW of only the states that the edges start and end in."""
    states = {nldm.state_key(setting.cell, levels): levels for edge in edges for levels in nldm.edge_states(edge)}
    return {key: leakage.read(setting, levels, spice.run(*leakage.deck(setting, levels)))
            for key, levels in states.items()}


def edge_named(cell, pin, input_edge, label):
    return next(edge for edge in edges_of(cell)
                if (edge.state.pin, edge.input_edge, edge.state.label()) == (pin, input_edge, label))


# class of every side state

WEAK_EDGES = {"AOI22xp5": (18, 24), "OAI211xp5": (11, 16), "MAJIxp5": (8, 12), "XOR2xp5": (8, 8), "FAx1": (36, 36)}


@pytest.mark.parametrize("base", sorted(WEAK_EDGES))
def test_weak_and_driven_edges_of_each_cell_in_r(base):
    setting = setting_of(base)
    weak = 0
    for edge in edges_of(setting.cell):
        holds = energy.holds(setting, edge)
        named = energy.weak_nodes(setting, edge)
        assert named == [node for node, (_, strong) in holds.items() if not strong]
        assert not {node.lower() for node in named} & {port.lower() for port in setting.cell.ports}
        weak += bool(named)
    assert (weak, len(edges_of(setting.cell))) == WEAK_EDGES[base]


@pytest.mark.parametrize("base, pin, input_edge, label, nodes", [
    ("OAI211xp5", "C", "fall", "A21_A10_B1", ["noxref_7", "noxref_9"]),
    ("AOI22xp5", "B1", "fall", "A10_A21_B21", ["noxref_10", "noxref_9"]),
])
def test_the_states_of_the_design_text_are_weak(base, pin, input_edge, label, nodes):
    setting = setting_of(base)
    assert energy.weak_nodes(setting, edge_named(setting.cell, pin, input_edge, label)) == nodes


def _aoi22_weak_by_hand(levels):
    """The AOI22xp5 R stack nodes by reading its netlist: noxref_9 between the A1 and A2 nfets, noxref_10
    between the B2 and B1 nfets, noxref_7 between the parallel A and parallel B pfets."""
    a1, a2, b1, b2 = (levels[pin] for pin in ("A1", "A2", "B1", "B2"))
    y_low = (a1 and a2) or (b1 and b2)
    weak = set()
    if not a1 and not (a2 and y_low):
        weak.add("noxref_9")
    if not b1 and not (b2 and y_low):
        weak.add("noxref_10")
    if a1 and a2:
        weak.add("noxref_7")
    return weak


def test_aoi22_classes_agree_with_a_reading_of_its_netlist():
    setting = setting_of("AOI22xp5")
    for edge in edges_of(setting.cell):
        final = nldm.edge_states(edge)[1]
        assert set(energy.weak_nodes(setting, edge)) == _aoi22_weak_by_hand(final), edge


@pytest.mark.parametrize("levels, weak", [
    ({"A": 1, "B": 1, "C": 0}, ["n1", "n2", "n4"]),
    ({"A": 0, "B": 0, "C": 1}, ["n1", "n2", "n3", "n5", "n6"]),
    ({"A": 0, "B": 1, "C": 0}, ["n2", "n4", "n5", "n6"]),
])
def test_hold_classes_of_pass_devices_and_stacks_by_hand(monkeypatch, levels, weak):
    # an nfet passing a high input or a pfet passing a low one holds weakly, a transmission gate strongly
    text = (CASES / "held_hand.sp").read_text()
    block = text[text.index(".subckt"):]
    monkeypatch.setattr(kit, "source_blocks", lambda base, flavour: [block])
    assert kit.weak_nodes("HAND", "R", levels) == weak


@pytest.mark.parametrize("sides, message", [
    ((("A2", 1), ("Q", 0), ("B", 1)), "Q"),
    ((("A2", 1), ("A1", 2), ("B", 1)), "level 2"),
    ((("A2", 1), ("B", 1)), "not the inputs"),
])
def test_a_garbled_or_unknown_state_fails_by_name(sides, message):
    setting = setting_of("OAI211xp5")
    edge = nldm.Edge(SideState("C", "Y", sides, False), "fall")
    with pytest.raises(nldm.CharacterisationError, match=message) as error:
        energy.holds(setting, edge)
    assert "C fall" in str(error.value)


# the window rule of a weakly held state

def test_weak_settled_just_past_the_share_of_its_peak():
    peak = 40e-6
    assert energy.weak_settled(peak, 0.999 * energy.SETTLE_SHARE * peak)
    assert not energy.weak_settled(peak, 1.001 * energy.SETTLE_SHARE * peak)
    assert not energy.weak_settled(peak, -1.001 * energy.SETTLE_SHARE * peak)


@pytest.mark.parametrize("peak", [0.0, -1e-6, math.nan])
def test_a_missing_peak_fails(peak):
    with pytest.raises(nldm.CharacterisationError, match="no peak"):
        energy.weak_settled(peak, 0.0)


def test_a_point_without_its_peak_fails_by_name():
    with pytest.raises(nldm.CharacterisationError, match="p0.peak_current"):
        energy.read_settle({"p0.settle_time": 1e-11}, "p0", {})


def test_held_nodes_just_past_their_share_of_the_supply():
    tolerance = energy.HELD_SHARE * VDD
    levels = {"y": VDD, "noxref_7": 0.0}
    assert energy.unsettled_nodes({"y": VDD - 0.999 * tolerance, "noxref_7": 0.999 * tolerance}, levels, VDD) == []
    assert energy.unsettled_nodes({"y": VDD - 1.001 * tolerance, "noxref_7": 0.0}, levels, VDD) == [
        ("y", VDD - 1.001 * tolerance)]
    assert energy.unsettled_nodes({"y": VDD, "noxref_7": 1.001 * tolerance}, levels, VDD) == [
        ("noxref_7", 1.001 * tolerance)]
    with pytest.raises(nldm.CharacterisationError):
        energy.unsettled_nodes({"y": VDD}, levels, VDD)


def test_a_weak_point_waits_for_a_held_node_even_after_its_current_has_settled():
    found = {"peak_current": 50e-6, "end_excess": 1e-9, "settle_time": 80.0, "settle_charge": 1e-15,
             "held": {"y": 0.69, "noxref_7": 0.0}}
    settle = {"leakage_pw": 10.0, "held": {"y": VDD, "noxref_7": 0.0}, "output": "y"}
    assert not energy.point_energy(dict(found), (5.0, 0.36), VDD, True, 10.0, 10.0, settle)
    settled = dict(found, held={"y": 0.695, "noxref_7": 0.0})
    assert energy.point_energy(settled, (5.0, 0.36), VDD, True, 10.0, 10.0, settle)
    assert settled["window"] == 80.0 and settled["window_charge"] == 1e-15
    with pytest.raises(nldm.CharacterisationError, match="output node"):
        energy.point_energy(dict(settled), (5.0, 0.36), VDD, True, 10.0, 10.0, dict(settle, output="q"))


def test_a_weak_deck_measures_its_excess_above_the_final_state_s_leakage():
    setting = setting_of("AOI22xp5")
    edge = edge_named(setting.cell, "B1", "fall", "A10_A21_B21")
    start, final = (nldm.state_key(setting.cell, levels) for levels in nldm.edge_states(edge))
    by_state = {key: 7.0 for key in itertools.product((0, 1), repeat=4)}
    by_state[start], by_state[final] = 70.0, 35.0
    settle = nldm.Runner(setting, 1, by_state).settle(edge, {"load_ff": 23.04, "delay_ps": 20.0,
                                                           "transition_ps": 30.0})
    assert settle["leakage_pw"] == 35.0 and settle["output"] == "y"
    assert "abs(-i(vdd) - 5e-11)" in energy.settle_lines(setting, "p0", settle["leakage_pw"], settle["held"])


def _settle_deck(setting, first_ua, second_ua, tail_ua, held_volts):
    """A supply drawing two pulses and then a tail, with the rule's own measures; the load node y falls at 50 ps."""
    block = energy.settle_lines(setting, "p0", 1e3 * VDD, {"y": held_volts})
    return (f"* settle rule on a made-up supply current\nvdd VDD 0 {VDD}\n"
            f"isupply VDD 0 pwl(0 1n 20p 1n 22p {first_ua}u 24p 1n 40p 1n 42p {second_ua}u 44p 1n 60p 1n "
            f"62p {tail_ua}u 100p {tail_ua}u 102p 1n 200p 1n)\n"
            "vnode y 0 pwl(0 0.7 50p 0.7 80p 0)\n"
            f".control\ntran 0.5p 200p 0 0.5p\n{block}\n.endc\n.end\n")


@pytest.mark.parametrize("first, second", [(50.0, 20.0), (20.0, 50.0)])
def test_the_window_follows_the_larger_peak_in_either_order(build, first, second):
    # a 0.6 uA tail is above 1% of a 50 uA peak and a 0.4 uA tail below it, so the window ends as the
    # tail falls through 0.5 uA (100.33 ps) or as the load node comes within 7 mV of ground (79.7 ps)
    setting = setting_of("INVx1")
    for tail, end_ps in ((0.6, 100.33), (0.4, 79.7)):
        values = spice.run(_settle_deck(setting, first, second, tail, 0.0), energy.settle_expected("p0", {"y": 0}))
        found = energy.read_settle(values, "p0", {"y": 0})
        assert found["peak_current"] == pytest.approx(max(first, second) * 1e-6, rel=1e-3)
        assert found["settle_time"] == pytest.approx(end_ps, abs=0.6)
        assert energy.unsettled_nodes(found["held"], {"y": 0.0}, VDD) == []


def test_a_held_node_that_never_reaches_its_level_keeps_the_window_open(build):
    setting = setting_of("INVx1")
    values = spice.run(_settle_deck(setting, 50.0, 20.0, 0.4, VDD), energy.settle_expected("p0", {"y": VDD}))
    found = energy.read_settle(values, "p0", {"y": VDD})
    assert found["settle_time"] == pytest.approx(200.0)
    assert energy.unsettled_nodes(found["held"], {"y": VDD}, VDD)


def test_a_weak_window_takes_off_only_the_load_charge_drawn_so_far():
    # 3 fC from 0.7 V is 2.1 fJ; the input crosses 50% at 22.5 ps; 1.44 fF charged to 0.693 V by 110 ps
    found = {"window": 110.0, "window_charge": 3e-15}
    leak = 2e6 * 1e-12 * 22.5e-12 + 1e6 * 1e-12 * 87.5e-12
    hand = 2.1 - leak / 1e-15 - 1.44 * 0.7 * 0.693
    assert energy.internal_energy(found, 20.0, 1.44, 0.7, True, 2e6, 1e6, output_volts=0.693) == pytest.approx(hand)
    assert energy.internal_energy(found, 20.0, 1.44, 0.7, True, 2e6, 1e6) == pytest.approx(hand - 1.44 * 0.7 * 0.007)
    assert energy.internal_energy(found, 20.0, 1.44, 0.7, False, 2e6, 1e6, output_volts=0.693) == pytest.approx(
        2.1 - leak / 1e-15)


def test_a_weak_window_at_the_largest_load_agrees_with_the_whole_run(build):
    # With the load's whole C V^2 taken off at a window that ends 7 mV short of VDD, AOI22xp5 R with A1
    # falling read 0.3777 fJ at 5 ps and 23.04 fF against 0.4389 fJ; the rows at the smallest load put
    # the later charge, which the design counts with leakage, at up to 1.7%.
    setting = setting_of("AOI22xp5")
    edge = edge_named(setting.cell, "A1", "fall", "A21_B20_B10")
    by_state = leakage_of(setting, [edge])
    runner = nldm.Runner(setting, None, by_state)
    point = (SLEW, 23.04)
    probes = runner.probe([edge], point, "probe")
    runner.run({edge: [point]}, probes, "window")
    found = runner.results[(edge, point)]
    assert found["weak"] and found["window"] < 0.6 * found["stop"]
    whole = dict(found, window=found["stop"], window_charge=found["supply_charge"])
    start, final = (by_state[nldm.state_key(setting.cell, levels)] for levels in nldm.edge_states(edge))
    reference = energy.internal_energy(whole, *point, VDD, True, start, final)
    assert found["energy"] == pytest.approx(reference, rel=0.02)


def _fake_weak_runs(settles_at):
    """A pool whose supply current, for a weakly held state, settles once the window is settles_at times the first."""
    import re

    def run_decks(tasks, jobs=None, label=""):
        stretch = float(label.rsplit("x", 1)[1]) if "window x" in label else 1.0
        outcomes = []
        for deck, expected in tasks:
            values = {}
            for key in {name.split(".")[0] for name in expected}:
                stop = float(re.search(rf"RESULT {key}.stop ([^\s\"]+)", deck).group(1))
                values.update({f"{key}.delay": 10e-12, f"{key}.transition": 12e-12, f"{key}.final": 0.0,
                               f"{key}.input_charge": -1e-16, f"{key}.supply_charge": -3e-15, f"{key}.stop": stop,
                               f"{key}.tail_current": -1e-9, f"{key}.early_tail_current": -1e-9,
                               f"{key}.peak_current": 50e-6, f"{key}.settle_time": 0.5 * stop,
                               f"{key}.settle_charge": -2e-15,
                               f"{key}.end_excess": 1e-6 if stretch < settles_at else 1e-9})
                values.update({name: 0.0 for name in expected if name.startswith(f"{key}.held.")})
            outcomes.append((values, 0.1))
        return outcomes
    return run_decks


@pytest.mark.parametrize("settles_at, transients", [(1, 1), (4, 3)])
def test_runner_doubles_a_weak_window_until_its_current_settles(monkeypatch, settles_at, transients):
    setting = setting_of("AOI22xp5")
    edge = edge_named(setting.cell, "A1", "rise", "A21_B20_B10")
    monkeypatch.setattr(nldm.pool, "run_decks", _fake_weak_runs(settles_at))
    runner = nldm.Runner(setting, 1, {key: 10.0 for key in itertools.product((0, 1), repeat=4)})
    probe = {"load_ff": 23.04, "delay_ps": 20.0, "transition_ps": 30.0}
    runner.run({edge: [(5.0, 0.36)]}, {edge: probe}, "test")
    found = runner.results[(edge, (5.0, 0.36))]
    assert found["weak"] and found["stretch"] == settles_at
    assert found["window"] == pytest.approx(0.5 * found["stop"])
    assert found["window_charge"] == pytest.approx(2e-15)
    assert runner.transients == transients


# the points that never ended under the rule for driven states

NEVER_ENDED = [("OAI211xp5", "C", "fall", "A21_A10_B1"), ("MAJIxp5", "B", "fall", "C0_A1"),
               ("MAJIxp5", "C", "fall", "B0_A1"), ("MAJIxp5", "B", "rise", "C1_A0")]


def test_the_points_that_never_ended_end_as_weak_states(build, record_property):
    lines = []
    for base in ("OAI211xp5", "MAJIxp5"):
        setting = setting_of(base)
        loads = setting.cell.load_index(nldm.settings()["index"]["load_ff"])
        edges = [edge_named(setting.cell, *case[1:]) for case in NEVER_ENDED if case[0] == base]
        runner = nldm.Runner(setting, None, leakage_of(setting, edges))
        probes = runner.probe(edges, (SLEW, loads[-1]), "probe")
        runner.run({edge: [(SLEW, loads[0])] for edge in edges}, probes, "window")
        for edge in edges:
            found = runner.results[(edge, (SLEW, loads[0]))]
            assert found["weak"]
            assert found["window"] < found["stop"]
            lines.append(f"{setting.name} {edge.state.pin} {edge.input_edge} {edge.state.label()} at {SLEW:g} ps, "
                         f"{loads[0]:g} fF: window {found['window']:.1f} ps of {found['stop']:.1f} ps, "
                         f"stretch {found['stretch']}, internal energy {found['energy']:.4f} fJ")
    record_property("printed", "\n".join(["weakly held states that never ended under the driven rule:"] + lines))
    assert len(lines) == len(NEVER_ENDED)


# charge after a weak window that arrives too soon to pass for leakage

LATE_PS = 3000.0
LATE_SHARE_PCT = 5.0        # the design counts with leakage about 5% after 100 ps in OAI211xp5 R (E18)
LATE_CASES = [("FAx1", "SL", "tt_125c", "SN", "CI", "rise", "A0_B1"),
              ("AOI22xp5", "R", "tt_25c", "Y", "B1", "fall", "A10_A21_B21")]


def late_share(base, flavour, corner_name, output, pin, input_edge, label):
    """Energy drawn from a weak window's end to 3 ns, in percent of the window's internal energy."""
    setting = setting_of(base, flavour, corner_name)
    edge = next(edge for edge in edges_of(setting.cell) if (edge.state.output, edge.state.pin, edge.input_edge,
                                                            edge.state.label()) == (output, pin, input_edge, label))
    states = nldm.edge_states(edge)
    by_state = leakage_of(setting, [edge])
    runner = nldm.Runner(setting, None, by_state)
    loads = setting.cell.load_index(nldm.settings()["index"]["load_ff"])
    point = (SLEW, loads[0])
    probes = runner.probe([edge], (SLEW, loads[-1]), "probe")
    runner.run({edge: [point]}, probes, "window")
    found = runner.results[(edge, point)]
    assert found["weak"]

    stop = nldm.window(*point, probes[edge])[0]
    deck, expected = nldm.arc_deck(setting, edge, [point], probes[edge], stretch=1.05 * LATE_PS / stop,
                                   charges=[("late_charge", 0.0, LATE_PS)])
    values = spice.run(deck, expected)
    later = {"window": LATE_PS, "window_charge": -values["p0.late_charge"]}
    start, final = (by_state[nldm.state_key(setting.cell, levels)] for levels in states)
    longer = energy.internal_energy(later, *point, setting.vdd, edge.output_edge == "rise", start, final)
    return found, 100 * (longer - found["energy"]) / abs(found["energy"])


def test_charge_after_a_weak_window_within_3_ns_is_small_or_listed(build, record_property):
    lines, missed = [], set()
    for case in LATE_CASES:
        found, share = late_share(*case)
        base, flavour, corner_name, output, pin, input_edge, label = case
        key = f"{base}_ASAP7_75t_{flavour}/{corner_name}/{output}/{pin}/{input_edge}/{label}"
        lines.append(f"{key}: window {found['window']:.1f} ps, {found['energy']:.4f} fJ, "
                     f"{share:+.1f}% more by {LATE_PS:g} ps")
        if share > LATE_SHARE_PCT:
            missed.add(key)
    record_property("printed", "\n".join(["energy after a weak window:"] + lines))
    assert missed == listed_misses("weak_energy"), "\n".join(lines)


# the energy-window matrix: the CI sample afresh, and the committed rows

def test_the_ci_sample_matrix_equals_its_committed_rows(build):
    setting = setting_of("AOI22xp5")
    rows = energy_window.measure(setting.cell, "R", "tt_25c")
    committed = energy_window.read(REPORT)
    differ = []
    for row in rows:
        old = committed.get(energy_window.key_of(row))
        if old is None:
            differ.append(f"missing {' '.join(energy_window.key_of(row))}")
            continue
        for name in ("hold", "weak_nodes", "stretch", "window_ps", "energy_fj", "longer_fj", "added_pct",
                     "held_error_mv", "digest"):
            if row[name] != old[name]:
                differ.append(f"{' '.join(energy_window.key_of(row))} {name}: {row[name]} against {old[name]}")
    assert not differ, "\n".join(differ)

    # every driven state holds four times its window, every weak one has its held nodes settled
    assert energy_window.failures({energy_window.key_of(row): row for row in rows}, setting.vdd) == []
    weak = [row for row in rows if row["hold"] == "weak"]
    assert len(weak) == 18
    assert all(float(row["held_error_mv"]) <= 1e3 * energy.HELD_SHARE * VDD for row in weak)


def test_every_committed_library_has_current_rows():
    assert energy_window.problems(energy_window.read(REPORT), ROOT / "lib") == []


def test_committed_rows_that_fail_their_rule_are_the_listed_ones():
    failed = {"/".join(key) for key in energy_window.failures(energy_window.read(REPORT), VDD)}
    assert failed == listed_misses("energy_window")


def one_library(tmp_path, name, cell):
    """Committed rows of one cell at tt_25c, and a library folder whose summary holds only that cell."""
    lib = tmp_path / "lib"
    lib.mkdir()
    (lib / f"{name}.json").write_text(f'{{"cells": [{{"cell": "{cell}", "corner": "tt_25c"}}]}}')
    return {key: row for key, row in energy_window.read(REPORT).items() if key[:2] == (cell, "tt_25c")}, lib


def _row_file(tmp_path, rows, lines=None):
    path = tmp_path / "energy_window.csv"
    energy_window.write(path, rows)
    if lines is not None:
        path.write_text("\n".join(lines(path.read_text().splitlines())) + "\n")
    return path


def test_a_missing_or_stale_row_is_found(tmp_path):
    rows, lib = one_library(tmp_path, "imsep_AO_R_tt_0p70v_25c", "AOI22xp5_ASAP7_75t_R")
    key = next(iter(rows))
    assert energy_window.problems(rows, lib) == []

    missing = {other: row for other, row in rows.items() if other != key}
    assert energy_window.problems(missing, lib) == [f"missing: {' '.join(key)}"]
    stale = {**rows, key: dict(rows[key], probe_delay_ps=repr(float(rows[key]["probe_delay_ps"]) * 1.001))}
    assert energy_window.problems(stale, lib) == [f"stale: {' '.join(key)}"]
    stretched = {**rows, key: dict(rows[key], stretch="2")}
    assert energy_window.problems(stretched, lib) == [f"stale: {' '.join(key)}"]


def test_a_changed_transient_option_makes_every_row_stale(tmp_path, monkeypatch):
    rows, lib = one_library(tmp_path, "imsep_INVBUF_R_tt_0p70v_25c", "INVx1_ASAP7_75t_R")
    monkeypatch.setattr(spice, "TRANSIENT", spice.TRANSIENT.replace("reltol=1e-4", "reltol=1e-5"))
    assert len(energy_window.problems(rows, lib)) == len(rows) == 2


def test_a_changed_class_makes_a_row_stale(tmp_path, monkeypatch):
    rows, lib = one_library(tmp_path, "imsep_INVBUF_R_tt_0p70v_25c", "INVx1_ASAP7_75t_R")
    monkeypatch.setattr(energy, "weak_nodes", lambda setting, edge: ["y"])
    assert all(problem.endswith("(class)") for problem in energy_window.problems(rows, lib))
    assert len(energy_window.problems(rows, lib)) == 2


RULE_MODULE = """\"\"\"{doc}\"\"\"

{imports}

SHARE = {share}


def settled(value):
    return value < {bound}
"""


def _loaded(tmp_path, name, text):
    path = tmp_path / f"{name}.py"
    path.write_text(text)
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _module(tmp_path, name, doc="Window rule.", imports="import math", share=0.01, bound="SHARE"):
    return _loaded(tmp_path, name, RULE_MODULE.format(doc=doc, imports=imports, share=share, bound=bound))


def test_the_rule_source_leaves_out_imports_and_docstring_but_not_the_rule(tmp_path):
    first = energy_window.own_source(_module(tmp_path, "rule_first"))
    moved = _module(tmp_path, "rule_moved", doc="Window rule, moved.", imports="import math\nfrom imsep import kit")
    assert energy_window.own_source(moved) == first
    assert energy_window.own_source(_module(tmp_path, "rule_share", share=0.02)) != first
    assert energy_window.own_source(_module(tmp_path, "rule_body", bound="2 * SHARE")) != first


def test_a_cached_function_of_the_rule_is_hashed(tmp_path):
    text = "import functools\n\n\n@functools.lru_cache(maxsize=None)\ndef share():\n    return {}\n"
    sources = [energy_window.own_source(_loaded(tmp_path, name, text.format(value)))
               for name, value in (("cached_first", "0.01"), ("cached_second", "0.02"))]
    assert "return 0.01" in sources[0] and sources[0] != sources[1]


def test_a_module_with_no_rule_to_hash_fails(tmp_path):
    module = _loaded(tmp_path, "empty_rule", "import math\n")
    with pytest.raises(energy_window.EnergyReportError, match="empty_rule"):
        energy_window.own_source(module)


def test_a_garbled_or_missing_row_file_fails(tmp_path):
    rows = energy_window.read(REPORT)
    with pytest.raises(energy_window.EnergyReportError, match="missing"):
        energy_window.read(tmp_path / "absent.csv")
    cut = _row_file(tmp_path, rows, lambda lines: lines[:-1] + [lines[-1].rsplit(",", 3)[0]])
    with pytest.raises(energy_window.EnergyReportError, match="fields"):
        energy_window.read(cut)
    repeated = _row_file(tmp_path, rows, lambda lines: lines + [lines[-1]])
    with pytest.raises(energy_window.EnergyReportError, match="repeats"):
        energy_window.read(repeated)
    renamed = _row_file(tmp_path, rows, lambda lines: [lines[0], lines[1].replace("digest", "hash")] + lines[2:])
    with pytest.raises(energy_window.EnergyReportError, match="columns"):
        energy_window.read(renamed)


@pytest.mark.parametrize("hold, added, held_mv, fails", [
    ("driven", "0.999", "", False), ("driven", "1.001", "", True), ("driven", "-1.001", "", True),
    ("weak", "3.5", "6.99", False), ("weak", "0", "7.01", True),
])
def test_failures_just_past_each_limit(hold, added, held_mv, fails):
    rows = {("c",): {"hold": hold, "added_pct": added, "held_error_mv": held_mv}}
    assert (energy_window.failures(rows, VDD) == [("c",)]) == fails


# energy of the first-stage charge and of unequal leakage

def test_buffer_sl_at_125c_leaks_unequally(build):
    setting = setting_of("BUFx8", "SL", "tt_125c")
    powers = {state["A"]: power for state, power in leakage.measure(setting, None)}
    assert powers[0] == pytest.approx(852e3, rel=0.02)
    assert powers[1] == pytest.approx(494e3, rel=0.02)


def test_buffer_r_at_125c_keeps_its_first_stage_charge(build):
    # E1: the window set from the output alone ended while the first stage still drew current, and read
    # 2.81 fC falling and 2.54 fC rising against 3.30 and 2.66 fC in four times that window
    setting = setting_of("BUFx8", "R", "tt_125c")
    runner = nldm.Runner(setting, None, leakage.by_state(setting.cell, leakage.measure(setting, None)))
    edges = [nldm.Edge(setting.cell.side_states()[0], input_edge) for input_edge in ("rise", "fall")]
    probes = runner.probe(edges, (SLEW, 368.64), "probe")
    runner.run({edge: [(SLEW, 0.72)] for edge in edges}, probes, "0.72 fF")
    charge = {edge.input_edge: runner.results[(edge, (SLEW, 0.72))]["supply_charge"] / 1e-15 for edge in edges}
    assert charge["fall"] == pytest.approx(3.30, rel=0.01)
    assert charge["rise"] == pytest.approx(2.66, rel=0.01)

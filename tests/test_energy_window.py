import pytest

from conftest import listed_misses
from imsep import cells, nldm, pool, spice

# every cell of the INVBUF and AO groups, in every flavour, at both corners
CELLS = [cell.base for group in ("INVBUF", "AO") for cell in cells.group_cells(cells.load(), group)]
CASES = [(base, flavour, corner) for base in CELLS for flavour in ("R", "L", "SL") for corner in ("tt_25c", "tt_125c")]
SLEW = 5.0


def energies(base, flavour, corner_name):
    """Internal energy of every edge at 5 ps and the cell's smallest load, in its chosen window and in four times it."""
    config = nldm.settings()
    cell = cells.load()[base]
    setting = nldm.Setting(cell, flavour, nldm.corner(corner_name, config), config["supply"]["vdd"])
    loads = cell.load_index(config["index"]["load_ff"])
    leakage = nldm.by_state(cell, nldm._leakage(setting, None))
    runner = nldm.Runner(setting, None, leakage)
    edges = [nldm.Edge(state, input_edge) for state in cell.side_states() for input_edge in ("rise", "fall")]
    probes = runner.probe(edges, (SLEW, loads[-1]), "probe")
    point = (SLEW, loads[0])
    runner.run({edge: [point] for edge in edges}, probes, "chosen window")

    tasks = [nldm.arc_deck(setting, edge, [point], probes[edge], stretch=4 * runner.results[(edge, point)]["stretch"])
             for edge in edges]
    rows = []
    for edge, (values, _) in zip(edges, pool.run_decks(tasks, None, "four times the window")):
        rising = edge.output_edge == "rise"
        longer = nldm.read_point(values, "p0", setting.vdd, rising)
        start, final = (leakage[nldm.state_key(cell, levels)] for levels in nldm.edge_states(edge))
        reference = nldm.internal_energy(longer, *point, setting.vdd, rising, start, final)
        rows.append((edge, runner.results[(edge, point)], reference))
    return rows


@pytest.mark.parametrize("base, flavour, corner", CASES)
def test_energy_holds_with_four_times_the_window(build, base, flavour, corner):
    missed = []
    for edge, found, reference in energies(base, flavour, corner):
        if abs(found["energy"] - reference) > 0.01 * abs(reference):
            missed.append(f"{edge.state.pin} {edge.input_edge} {edge.state.label()}: {found['energy']:.4f} fJ "
                          f"in {found['stop']:.0f} ps against {reference:.4f} fJ")
    assert not missed, "\n".join(missed)


def test_buffer_sl_at_125c_is_among_the_cases_and_leaks_unequally(build):
    assert ("BUFx8", "SL", "tt_125c") in CASES
    setting = nldm.Setting(cells.load()["BUFx8"], "SL", nldm.corner("tt_125c"), 0.7)
    leakage = {state["A"]: power for state, power in nldm._leakage(setting, None)}
    assert leakage[0] == pytest.approx(852e3, rel=0.02)
    assert leakage[1] == pytest.approx(494e3, rel=0.02)


def test_buffer_r_at_125c_keeps_its_first_stage_charge(build):
    # E1: the window set from the output alone ended while the first stage still drew current, and read
    # 2.81 fC falling and 2.54 fC rising against 3.30 and 2.66 fC in four times that window
    config = nldm.settings()
    setting = nldm.Setting(cells.load()["BUFx8"], "R", nldm.corner("tt_125c", config), config["supply"]["vdd"])
    leakage = nldm.by_state(setting.cell, nldm._leakage(setting, None))
    runner = nldm.Runner(setting, None, leakage)
    edges = [nldm.Edge(setting.cell.side_states()[0], input_edge) for input_edge in ("rise", "fall")]
    probes = runner.probe(edges, (SLEW, 368.64), "probe")
    runner.run({edge: [(SLEW, 0.72)] for edge in edges}, probes, "0.72 fF")
    charge = {edge.input_edge: runner.results[(edge, (SLEW, 0.72))]["supply_charge"] / 1e-15 for edge in edges}
    assert charge["fall"] == pytest.approx(3.30, rel=0.01)
    assert charge["rise"] == pytest.approx(2.66, rel=0.01)


# open cases: tails that the window rule leaves short of the final leakage, or never settles

SETTLED_NS = 100.0


def _label(setting, edge, corner_name):
    return f"{setting.name}/{corner_name}/{edge.state.pin}_{edge.input_edge}_{edge.state.label()}"


def test_the_written_energy_of_a_floating_stack_node_against_its_settled_value(build):
    # The tail from the end of the chosen window to 100 ns comes from a run with a 10 ps step, whose
    # supply current must by then lie within a tenth of the final state's leakage.
    config = nldm.settings()
    cell = cells.load()["AOI22xp5"]
    setting = nldm.Setting(cell, "R", nldm.corner("tt_25c", config), config["supply"]["vdd"])
    leakage = nldm.by_state(cell, nldm._leakage(setting, None))
    state = next(s for s in cell.side_states() if s.pin == "B1" and s.label() == "A10_A21_B21")
    edge = nldm.Edge(state, "fall")
    runner = nldm.Runner(setting, None, leakage)
    probes = runner.probe([edge], (SLEW, 23.04), "probe")
    point = (SLEW, 0.36)
    runner.run({edge: [point]}, probes, "chosen window")
    found = runner.results[(edge, point)]

    first_stop, first_step = nldm.window(*point, probes[edge])
    deck, expected = nldm.arc_deck(setting, edge, [point], probes[edge], step_scale=10.0 / first_step,
                                   stretch=SETTLED_NS * 1e3 / first_stop)
    chosen_end = found["stop"]
    extra = (f"meas tran late_charge integ i(vdd) from={chosen_end:.6g}p to={SETTLED_NS:g}n\n"
             f"meas tran end_current avg i(vdd) from={0.9 * SETTLED_NS:g}n to={SETTLED_NS:g}n\n"
             'echo "RESULT late_charge $&late_charge"\necho "RESULT end_current $&end_current"\n')
    values = spice.run(deck.replace(".endc", extra + ".endc"), expected + ["late_charge", "end_current"])
    final = leakage[nldm.state_key(cell, nldm.edge_states(edge)[1])] * 1e-12
    assert abs(-values["end_current"] * setting.vdd - final) < 0.1 * final, "the 100 ns run has not settled"
    late = -values["late_charge"] * setting.vdd - final * (SETTLED_NS * 1e-9 - chosen_end * 1e-12)
    settled = found["energy"] + late / 1e-15

    missed = set()
    if abs(found["energy"] - settled) > 0.01 * abs(settled):
        missed.add(_label(setting, edge, "tt_25c"))
    listed = {key for key in listed_misses("energy") if key.startswith(f"{setting.name}/tt_25c/B1_fall")}
    assert missed == listed, (found["energy"], settled)


@pytest.mark.parametrize("base", ["OAI211xp5", "MAJIxp5"])
def test_cells_whose_tails_never_settle_are_the_listed_ones(build, base):
    config = nldm.settings()
    cell = cells.load()[base]
    setting = nldm.Setting(cell, "R", nldm.corner("tt_25c", config), config["supply"]["vdd"])
    loads = cell.load_index(config["index"]["load_ff"])
    leakage = nldm.by_state(cell, nldm._leakage(setting, None))
    runner = nldm.Runner(setting, None, leakage)
    edges = [nldm.Edge(state, input_edge) for state in cell.side_states() for input_edge in ("rise", "fall")]
    probes = runner.probe(edges, (SLEW, loads[-1]), "probe")
    missed = set()
    try:
        runner.run({edge: [(SLEW, loads[0])] for edge in edges}, probes, "chosen window")
    except nldm.UnsettledError as error:
        missed = {_label(setting, edge, "tt_25c") for edge, _, _ in error.points}
    listed = {key for key in listed_misses("energy") if key.startswith(f"{setting.name}/")}
    assert missed == listed

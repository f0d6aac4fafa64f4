"""NLDM characterisation: delay and transition tables, pin capacitance and leakage."""

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from imsep import config, kit, pool, spice
from imsep.cells import ROOT

PS = 1e-12
FF = 1e-15
START_PS = 10.0
PROBE_STOP_PS = 20000.0
CHUNK = 16
POINT_RESULTS = ("delay", "transition", "final", "input_charge", "supply_charge", "early_tail_current",
                 "tail_current", "stop")

# energy window: a point whose tail could still move its energy by more than TAIL_SHARE by four times
# the window is run again with the window doubled
TAIL_SPAN = 0.1
TAIL_SHARE = 0.01
ENERGY_FLOOR_FJ = 0.01
STRETCHES = 5

# times are written as "{:.6g}p", which turns 1e6 ps into "1e+06p", a value ngspice reads in seconds
LONGEST_STOP_PS = 1e6

# centre rule: insert where bilinear interpolation misses by more than half the arcs bound
CENTRE_PCT = 2.5
CENTRE_PS = 1.0
ROUNDS = 2


class CharacterisationError(Exception):
    pass


class UnsettledError(CharacterisationError):
    """Points whose supply current had not settled in the longest window, as (edge, point, found)."""

    def __init__(self, message, points):
        super().__init__(message)
        self.points = points


def settings(path=None):
    """config/liberty.toml, checked; the Liberty header and every arc deck are written from it."""
    path = Path(path or ROOT / "config" / "liberty.toml")
    return config.check_liberty(config.read_toml(path, "Liberty configuration"), path)


def corner(name, config=None):
    config = config or settings()
    for entry in config["corner"]:
        if entry["name"] == name:
            return entry
    known = ", ".join(entry["name"] for entry in config["corner"])
    raise CharacterisationError(f"unknown corner {name!r}; the configuration has {known}")


def _thresholds(thresholds):
    return thresholds if thresholds is not None else settings()["thresholds"]


# interpolation

def bilinear(xs, ys, table, x, y):
    """Bilinear interpolation inside a table, as OpenSTA does between points."""
    xs, ys, table = np.asarray(xs, float), np.asarray(ys, float), np.asarray(table, float)
    if table.shape != (len(xs), len(ys)):
        raise ValueError(f"table shape {table.shape} does not fit {len(xs)} by {len(ys)} indices")
    if not (xs[0] <= x <= xs[-1] and ys[0] <= y <= ys[-1]):
        raise ValueError(f"point ({x}, {y}) is outside the table")
    i = min(max(int(np.searchsorted(xs, x, side="right")) - 1, 0), len(xs) - 2)
    j = min(max(int(np.searchsorted(ys, y, side="right")) - 1, 0), len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
            + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def misses(interpolated, simulated, pct=CENTRE_PCT, absolute=CENTRE_PS):
    if not (math.isfinite(interpolated) and math.isfinite(simulated)):
        raise CharacterisationError(f"centre value is not finite ({interpolated}, {simulated})")
    return abs(interpolated - simulated) > max(pct / 100 * abs(simulated), absolute)


def centres(values):
    return [(a + b) / 2 for a, b in zip(values, values[1:])]


def centre_misses(slews, loads, tables, simulate):
    """Cells whose centre misses, as (slew, load) pairs; tables maps a name to its 2-D values."""
    found = []
    for i, slew in enumerate(centres(slews)):
        for j, load in enumerate(centres(loads)):
            actual = simulate(slew, load)
            for name, table in tables.items():
                if misses(bilinear(slews, loads, table, slew, load), actual[name]):
                    found.append((slew, load))
                    break
    return found


# decks

@dataclass(frozen=True)
class Edge:
    state: object          # cells.SideState
    input_edge: str        # rise or fall

    @property
    def output_edge(self):
        if self.state.positive:
            return self.input_edge
        return "fall" if self.input_edge == "rise" else "rise"


@dataclass
class Setting:
    cell: object
    flavour: str
    corner: dict
    vdd: float
    thresholds: dict = field(default_factory=lambda: _thresholds(None))

    @property
    def name(self):
        return kit.cell_name(self.cell.base, self.flavour)


def _start_levels(edge):
    levels = dict(edge.state.sides)
    levels[edge.state.pin] = 1 if edge.input_edge == "fall" else 0
    return levels


def ramp_share(thresholds=None):
    """Index slew over the ramp's full time (0.8 for 10 to 90% and a derate of 1)."""
    thresholds = _thresholds(thresholds)
    return (thresholds["slew_upper"] - thresholds["slew_lower"]) / 100 / thresholds["slew_derate"]


def _sources(setting, edge):
    vdd = setting.vdd
    lines = []
    for pin, level in edge.state.sides:
        lines.append(f"vside_{pin} {pin} 0 {vdd if level else 0}")
    start, end = (0, vdd) if edge.input_edge == "rise" else (vdd, 0)
    share = f"{ramp_share(setting.thresholds):.6g}"
    lines.append(f"vin {edge.state.pin} 0 pwl(0 {start} {START_PS}p {start} '{START_PS}p+slew/{share}' {end})")
    return "\n".join(lines)


def nodesets(setting, levels, directive=".nodeset"):
    """.nodeset (or .ic) lines for the outputs and the cell's own nodes in a logic state.

    With .ic, a floating stack node starts at the rail of the device type around it, or at half the
    supply where both types touch it, and settles in the transient.
    """
    vdd = setting.vdd
    floating = directive == ".ic"
    lines = []
    for output in setting.cell.outputs:
        lines.append(f"{directive} v({output})={vdd if setting.cell.evaluate(output, levels) else 0}")
    ports = {port.lower() for port in setting.cell.ports}
    nodes = kit.logic_nodes(setting.cell.base, setting.flavour, levels, floating)
    for node, level in sorted(nodes.items()):
        if node not in ports:
            value = vdd / 2 if level is None else vdd if level else 0
            lines.append(f"{directive} v(xdut.{node})={value:g}")
    return "\n".join(lines)


def window(slew_ps, load_ff, probe, step_scale=1.0, stretch=1.0, thresholds=None):
    """Stop time and largest step in ps from the probe's delay and transition at the largest load."""
    scale = load_ff / probe["load_ff"]
    transition = probe["transition_ps"] * scale + 0.5 * slew_ps + 2.0
    delay = probe["delay_ps"] * scale + 0.6 * slew_ps + 2.0
    stop = START_PS + slew_ps / ramp_share(thresholds) + 3.0 * (delay + transition)
    step = min(max(min(slew_ps, transition) / 25.0, 0.1), 1.0)
    return stop * stretch, step * step_scale


def input_crossing(slew_ps, thresholds=None):
    """Time in ps at which the input ramp crosses half the supply."""
    return START_PS + 0.5 * slew_ps / ramp_share(thresholds)


def arc_deck(setting, edge, points, probe=None, step_scale=1.0, stretch=1.0):
    """One deck for one side state and input edge, sweeping (slew, load) points."""
    vdd = setting.vdd
    output = edge.state.output
    rising = edge.output_edge == "rise"
    thresholds = setting.thresholds
    lower, upper = (vdd * thresholds[key] / 100 for key in ("slew_lower", "slew_upper"))
    blocks, expected = [], []
    for index, (slew, load) in enumerate(points):
        if probe is None:
            stop, step = PROBE_STOP_PS, 2.0
        else:
            stop, step = window(slew, load, probe, step_scale, stretch, thresholds)
        if stop >= LONGEST_STOP_PS:
            raise CharacterisationError(
                f"{setting.name} {edge.state.pin} {edge.input_edge} {edge.state.label()} at {slew:g} ps, "
                f"{load:g} fF: a stop time of {stop:.4g} ps is beyond the {LONGEST_STOP_PS:g} ps the deck can write")
        span = TAIL_SPAN * (stop - input_crossing(slew, thresholds))
        key = f"p{index}"
        blocks.append(spice.render(
            "arc_point.sp", slew=f"{slew:.6g}p", load=f"{load:.6g}f", step=f"{step:.4g}p",
            stop=f"{stop:.6g}p", stop_seconds=f"{stop:.6g}e-12", final_at=f"{stop - 2 * step:.6g}p",
            early_tail_from=f"{stop - 2 * span:.6g}p", tail_from=f"{stop - span:.6g}p", pin=edge.state.pin,
            output=output, input_level=f"{vdd * thresholds['input'] / 100:.6g}",
            output_level=f"{vdd * thresholds['output'] / 100:.6g}",
            input_edge=edge.input_edge, output_edge=edge.output_edge,
            first_level=f"{lower if rising else upper:.6g}", second_level=f"{upper if rising else lower:.6g}",
            key=key))
        expected += [f"{key}.{name}" for name in POINT_RESULTS]
    return _arc_text(setting, edge, points[0], "\n".join(blocks)), expected


def start_deck(setting, edge):
    """The arc deck of an edge with only its starting operating point, to show that it converges."""
    block = spice.render("start_point.sp", output=edge.state.output)
    return _arc_text(setting, edge, (5.0, 0.72), block), ["start_level"]


def _arc_text(setting, edge, first_point, blocks):
    return spice.render(
        "arc.sp", cell=setting.name, pin=edge.state.pin, output=edge.state.output, input_edge=edge.input_edge,
        side=edge.state.label(), corner=setting.corner["name"], models=kit.model_card(setting.corner["process"]),
        temp=setting.corner["temperature"], options=spice.TRANSIENT, first_slew=f"{first_point[0]:.6g}p",
        first_load=f"{first_point[1]:.6g}f", netlist=kit.cell_netlist(setting.cell.base, setting.flavour),
        vdd=setting.vdd, sources=_sources(setting, edge), nodes=" ".join(setting.cell.ports),
        subckt=setting.name, nodesets=nodesets(setting, _start_levels(edge)), points=blocks)


def read_point(values, key, vdd, rising, thresholds=None):
    delay = values[f"{key}.delay"] / PS
    transition = values[f"{key}.transition"] / PS / _thresholds(thresholds)["slew_derate"]
    final = values[f"{key}.final"]
    target = vdd if rising else 0.0
    if abs(final - target) > 0.02 * vdd:
        raise CharacterisationError(f"output ends at {final:.4g} V, not at {target} V: window too short")
    if transition <= 0:
        raise CharacterisationError(f"transition {transition} ps is not positive")
    return {
        "delay": delay,
        "transition": transition,
        "input_charge": -values[f"{key}.input_charge"],
        "supply_charge": -values[f"{key}.supply_charge"],
        "early_tail_current": -values[f"{key}.early_tail_current"],
        "tail_current": -values[f"{key}.tail_current"],
        "stop": values[f"{key}.stop"] / PS,
    }


# internal energy

def internal_energy(found, slew_ps, load_ff, vdd, output_rises, start_pw, final_pw, thresholds=None):
    """Internal energy in fJ: supply energy less leakage and, for a rising output, the load's C V^2.

    The starting state's leakage is taken off up to the input's 50% crossing and the final state's after it.
    """
    crossing = input_crossing(slew_ps, thresholds) * PS
    stop = found["stop"] * PS
    energy = found["supply_charge"] * vdd - start_pw * 1e-12 * crossing - final_pw * 1e-12 * (stop - crossing)
    if output_rises:
        energy -= load_ff * FF * vdd ** 2
    return energy / 1e-15


def tail_energy(found, slew_ps, vdd, final_pw, thresholds=None):
    """Energy in fJ that the supply would still add by four times the window, above the final leakage.

    A stack node left floating charges through subthreshold current, so the supply current can fall as
    slowly as 1/t (AOI22xp5 R with B1 falling and A2, B2 high), long after a faster start. The excess
    current over the last two tenths of the window is therefore taken to fall as a power of the time since
    the input's crossing no steeper than 1/t, and as a constant where it does not fall.
    """
    crossing = input_crossing(slew_ps, thresholds)
    stop = found["stop"]
    span = TAIL_SPAN * (stop - crossing)
    leak = final_pw * 1e-12 / vdd
    early, late = found["early_tail_current"] - leak, found["tail_current"] - leak
    early_time, late_time = stop - 1.5 * span - crossing, stop - 0.5 * span - crossing
    end, far = stop - crossing, 4 * stop - crossing
    if early * late <= 0 or abs(late) >= abs(early):
        power = 0.0
    else:
        power = min(math.log(early / late) / math.log(late_time / early_time), 1.0)
    if power > 1 - 1e-6:
        charge = abs(late) * late_time * math.log(far / end)
    else:
        charge = abs(late) * late_time ** power * (far ** (1 - power) - end ** (1 - power)) / (1 - power)
    return charge * PS * vdd / 1e-15


def settled(energy_fj, tail_fj):
    return tail_fj <= TAIL_SHARE * max(abs(energy_fj), ENERGY_FLOOR_FJ)


# A free operating point of FAx1 converges falsely (A0 B0 CI1 R gave -1.7 nA to 0.3 nA as the solver's
# options changed), so leakage comes from a transient that starts with the logic state's nodes held by
# .ic and lets the floating ones settle. The current is read on the ground side (VSS and the inputs held
# low), which gives the power of every source, gate leakage included. The VDD branch current is off by
# about 10 pA in cells with 1e-5 ohm parasitic resistors (OAI211xp5, FAx1), while the ground side is not.
LEAKAGE_STOP_NS = 5000.0
LEAKAGE_STEP_NS = 5.0
LEAKAGE_DRIFT = 0.01


def leakage_deck(setting, state):
    vdd = setting.vdd
    sources = "\n".join(f"vin_{pin} {pin} 0 {vdd if level else 0}" for pin, level in state.items())
    checks = []
    for output in setting.cell.outputs:
        checks.append(f"meas tran level_{output} find v({output}) at={LEAKAGE_STOP_NS - LEAKAGE_STEP_NS}n\n"
                      f"echo \"RESULT {output} $&level_{output}\"")
    label = "_".join(f"{pin}{level}" for pin, level in state.items())
    ground = " + ".join(["i(vss)"] + [f"i(vin_{pin})" for pin, level in state.items() if not level])
    stop = LEAKAGE_STOP_NS
    text = spice.render(
        "leakage.sp", cell=setting.name, state=label, corner=setting.corner["name"],
        models=kit.model_card(setting.corner["process"]), temp=setting.corner["temperature"],
        options=spice.TRANSIENT, netlist=kit.cell_netlist(setting.cell.base, setting.flavour), vdd=vdd,
        sources=sources, nodes=" ".join(setting.cell.ports), subckt=setting.name,
        initial=nodesets(setting, state, ".ic"), step=f"{LEAKAGE_STEP_NS:g}n", stop=f"{stop:g}n",
        early_from=f"{0.8 * stop:g}n", early_to=f"{0.9 * stop:g}n", late_from=f"{0.9 * stop:g}n",
        ground_current=ground, output_checks="\n".join(checks))
    return text, ["leakage_current", "leakage_drift"] + list(setting.cell.outputs)


def read_leakage(setting, state, values):
    """Leakage in pW of a settled state; an unsettled, negative or wrong-level state is an error."""
    where = f"{setting.name} {setting.corner['name']} state {state}"
    for output in setting.cell.outputs:
        expected = setting.vdd if setting.cell.evaluate(output, state) else 0.0
        if abs(values[output] - expected) > 0.1 * setting.vdd:
            raise CharacterisationError(f"{where}: output {output} sits at {values[output]:.3g} V, not {expected} V")
    if values["leakage_current"] <= 0:
        raise CharacterisationError(f"{where}: ground current {values['leakage_current']:.3g} A is not positive")
    if values["leakage_drift"] > LEAKAGE_DRIFT:
        raise CharacterisationError(f"{where}: ground current still drifts by {values['leakage_drift']:.2%}")
    return values["leakage_current"] * setting.vdd / 1e-12


# characterisation

@dataclass
class Table:
    pin: str
    output: str
    output_edge: str
    slews: list
    loads: list
    delay: np.ndarray = None
    transition: np.ndarray = None
    worst: dict = field(default_factory=dict)     # (slew, load) -> side state label


@dataclass
class CellResult:
    setting: Setting
    groups: list                                 # (TimingGroup, {"rise": Table, "fall": Table})
    capacitance: dict                            # pin -> {"rise": fF, "fall": fF}
    leakage: list                                # ({pin: level}, pW)
    energy: dict                                 # (group index, output edge) -> 2-D fJ
    inserted: list = field(default_factory=list)
    centre_misses: list = field(default_factory=list)
    transients: int = 0
    stretched: dict = field(default_factory=dict)     # window stretch -> points that needed it
    timed: int = 0
    seconds: float = 0.0


def state_key(cell, levels):
    return tuple(int(levels[pin]) for pin in cell.inputs)


def by_state(cell, leakage):
    """Leakage in pW keyed by the input levels in the cell's pin order."""
    return {state_key(cell, state): power for state, power in leakage}


def edge_states(edge):
    """Input levels before and after an edge."""
    start = _start_levels(edge)
    final = dict(start, **{edge.state.pin: 1 - start[edge.state.pin]})
    return start, final


class Runner:
    """Collects points for many edges, runs them in chunks and keeps the results.

    With leakage given ({input levels: pW}), every point with a probe also gets its internal energy, and a
    point whose supply current has not settled is run again with its window doubled, at most STRETCHES times.
    """

    def __init__(self, setting, jobs, leakage=None):
        self.setting = setting
        self.jobs = jobs
        self.leakage = leakage
        self.results = {}
        self.transients = 0
        self.stretched = {}
        self.timed = 0
        self.seconds = 0.0

    def where(self, edge, point):
        return (f"{self.setting.name} {self.setting.corner['name']} {edge.state.pin} {edge.input_edge} "
                f"{edge.state.label()} at {point[0]:g} ps, {point[1]:g} fF")

    def probe(self, edges, point, label):
        """Delay and transition of each edge at one point in a long window, from which its windows are set."""
        self.run({edge: [point] for edge in edges}, {}, label)
        probes = {}
        for edge in edges:
            found = self.results.pop((edge, point))
            probes[edge] = {"load_ff": point[1], "delay_ps": found["delay"], "transition_ps": found["transition"]}
        return probes

    def run(self, wanted, probes, label):
        pending = {edge: [p for p in points if (edge, p) not in self.results] for edge, points in wanted.items()}
        stretch = 1
        for attempt in range(STRETCHES + 1):
            tasks, owners = [], []
            for edge, points in pending.items():
                for start in range(0, len(points), CHUNK):
                    chunk = points[start:start + CHUNK]
                    tasks.append(arc_deck(self.setting, edge, chunk, probes.get(edge), stretch=stretch))
                    owners.append((edge, chunk))
            suffix = f" window x{stretch}" if attempt else ""
            outcomes = pool.run_decks(tasks, self.jobs, label + suffix)
            unsettled = {}
            for (edge, chunk), (values, seconds) in zip(owners, outcomes):
                rising = edge.output_edge == "rise"
                for index, point in enumerate(chunk):
                    try:
                        found = read_point(values, f"p{index}", self.setting.vdd, rising, self.setting.thresholds)
                    except CharacterisationError as error:
                        raise CharacterisationError(f"{self.where(edge, point)}: {error}") from None
                    found["stretch"] = stretch
                    if probes.get(edge) is not None and self.leakage is not None:
                        start, final = (self.leakage[state_key(self.setting.cell, s)] for s in edge_states(edge))
                        found["energy"] = internal_energy(found, point[0], point[1], self.setting.vdd, rising,
                                                          start, final, self.setting.thresholds)
                        found["tail_energy"] = tail_energy(found, point[0], self.setting.vdd, final,
                                                           self.setting.thresholds)
                        if not settled(found["energy"], found["tail_energy"]):
                            unsettled.setdefault(edge, []).append((point, found))
                            continue
                    self.results[(edge, point)] = found
                    if stretch > 1:
                        self.stretched[stretch] = self.stretched.get(stretch, 0) + 1
                self.transients += len(chunk)
                if seconds is not None:
                    self.timed += len(chunk)
                    self.seconds += seconds
            if not unsettled:
                return
            pending = {edge: [point for point, _ in found_list] for edge, found_list in unsettled.items()}
            stretch *= 2
        points = [(edge, point, found) for edge, found_list in unsettled.items() for point, found in found_list]
        edge, point, found = points[0]
        raise UnsettledError(
            f"{self.where(edge, point)}: supply current still {found['tail_energy']:.3g} fJ from settled "
            f"against {found['energy']:.3g} fJ of internal energy with a {found['stop']:.4g} ps window"
            + (f", and {len(points) - 1} more points" if len(points) > 1 else ""), points)


def characterise(cell, flavour, corner_name, jobs=None, config=None, rounds=ROUNDS):
    config = config or settings()
    setting = Setting(cell, flavour, corner(corner_name, config), config["supply"]["vdd"], config["thresholds"])
    slews = [float(x) for x in config["index"]["slew_ps"]]
    loads = cell.load_index(float(x) for x in config["index"]["load_ff"])
    groups = cell.timing_groups()
    edges = [Edge(state, input_edge) for group in groups for state in group.states
             for input_edge in ("rise", "fall")]
    leakage = _leakage(setting, jobs)
    runner = Runner(setting, jobs, by_state(cell, leakage))

    probes = runner.probe(edges, (slews[0], loads[-1]), f"{setting.name} {corner_name} probe")

    indices = {(g, out): (list(slews), list(loads)) for g in range(len(groups)) for out in ("rise", "fall")}

    def owner(edge):
        for g, group in enumerate(groups):
            if edge.state in group.states:
                return g
        raise CharacterisationError(f"side state {edge.state} has no timing group")

    def grid_points():
        return {edge: list(itertools.product(*indices[(owner(edge), edge.output_edge)])) for edge in edges}

    runner.run(grid_points(), probes, f"{setting.name} {corner_name} grid")
    inserted, remaining = [], []
    for round_number in range(rounds + 1):
        tables = _tables(groups, edges, indices, runner.results, owner)
        wanted = {}
        for edge in edges:
            slews_now, loads_now = indices[(owner(edge), edge.output_edge)]
            wanted[edge] = [(s, c) for s in centres(slews_now) for c in centres(loads_now)]
        runner.run(wanted, probes, f"{setting.name} {corner_name} centres {round_number + 1}")
        remaining = []
        for (g, out), table in tables.items():
            members = [edge for edge in edges if owner(edge) == g and edge.output_edge == out]

            def simulate(slew, load, members=members):
                found = [runner.results[(edge, (slew, load))] for edge in members]
                return {"delay": max(f["delay"] for f in found), "transition": max(f["transition"] for f in found)}

            missed = centre_misses(table.slews, table.loads,
                                   {"delay": table.delay, "transition": table.transition}, simulate)
            remaining += [(groups[g].name(), out, slew, load) for slew, load in missed]
            if missed and round_number < rounds:
                slews_now, loads_now = indices[(g, out)]
                for slew, load in missed:
                    inserted.append((groups[g].name(), out, slew, load))
                indices[(g, out)] = (sorted(set(slews_now) | {s for s, _ in missed}),
                                     sorted(set(loads_now) | {c for _, c in missed}))
        if not remaining or round_number == rounds:
            break
        runner.run(grid_points(), probes, f"{setting.name} {corner_name} inserted {round_number + 1}")

    tables = _tables(groups, edges, indices, runner.results, owner)
    result = CellResult(setting, [], _capacitance(cell, edges, runner.results, setting.vdd, slews, loads),
                        leakage, {}, inserted, remaining)
    for g, group in enumerate(groups):
        result.groups.append((group, {"rise": tables[(g, "rise")], "fall": tables[(g, "fall")]}))
    result.energy = _energy(groups, edges, indices, runner.results, owner)
    result.transients, result.timed, result.seconds = runner.transients, runner.timed, runner.seconds
    result.stretched = dict(sorted(runner.stretched.items()))
    return result


def _tables(groups, edges, indices, results, owner):
    tables = {}
    for (g, out), (slews, loads) in indices.items():
        members = [edge for edge in edges if owner(edge) == g and edge.output_edge == out]
        table = Table(groups[g].pin, groups[g].output, out, slews, loads,
                      np.zeros((len(slews), len(loads))), np.zeros((len(slews), len(loads))))
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                found = [(results[(edge, (slew, load))], edge) for edge in members]
                slowest = max(found, key=lambda pair: pair[0]["delay"])
                table.delay[i, j] = slowest[0]["delay"]
                table.transition[i, j] = max(f["transition"] for f, _ in found)
                table.worst[(slew, load)] = f"{slowest[1].state.label()} {slowest[1].input_edge}"
        tables[(g, out)] = table
    return tables


def _capacitance(cell, edges, results, vdd, slews, loads):
    """Charge over swing at 20 ps and the smallest load, averaged over side states."""
    point = (20.0 if 20.0 in slews else slews[len(slews) // 2], loads[0])
    capacitance = {}
    for pin in cell.inputs:
        values = {}
        for input_edge in ("rise", "fall"):
            charges = [abs(results[(edge, point)]["input_charge"]) for edge in edges
                       if edge.state.pin == pin and edge.input_edge == input_edge and (edge, point) in results]
            if not charges:
                raise CharacterisationError(f"no run gives the capacitance of pin {pin}")
            values[input_edge] = float(np.mean(charges)) / vdd / FF
        capacitance[pin] = values
    return capacitance


def _leakage(setting, jobs):
    inputs = setting.cell.inputs
    states = [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]
    outcomes = pool.run_decks([leakage_deck(setting, state) for state in states], jobs,
                              f"{setting.name} {setting.corner['name']} leakage")
    return [(state, read_leakage(setting, state, values)) for state, (values, _) in zip(states, outcomes)]


def _energy(groups, edges, indices, results, owner):
    """Internal energy tables in fJ, the mean over the side states of each group."""
    energy = {}
    for (g, out), (slews, loads) in indices.items():
        members = [edge for edge in edges if owner(edge) == g and edge.output_edge == out]
        table = np.zeros((len(slews), len(loads)))
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                table[i, j] = float(np.mean([results[(edge, (slew, load))]["energy"] for edge in members]))
        energy[(g, out)] = table
    return energy

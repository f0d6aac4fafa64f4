"""NLDM characterisation: delay and transition tables and pin capacitance, with energy and leakage beside them."""

import itertools
import math
from dataclasses import dataclass, field

import numpy as np

from imsep import kit, pool, spice
from imsep.cells import energy, leakage
from imsep.cells.stimulus import (START_PS, CharacterisationError, Edge, Setting, corner, edge_states,
                                  input_crossing, nodesets, ramp_share, settings, start_levels, state_key,
                                  thresholds_of)

PS = 1e-12
FF = 1e-15
PROBE_STOP_PS = 20000.0
CHUNK = 16
POINT_RESULTS = ("delay", "transition", "final", "input_charge", "supply_charge", "early_tail_current",
                 "tail_current", "stop")

# times are written as "{:.6g}p", which turns 1e6 ps into "1e+06p", a value ngspice reads in seconds
LONGEST_STOP_PS = 1e6

# centre rule: insert where bilinear interpolation misses by more than half the arcs bound
CENTRE_PCT = 2.5
CENTRE_PS = 1.0
ROUNDS = 2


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

def _sources(setting, edge):
    vdd = setting.vdd
    lines = []
    for pin, level in edge.state.sides:
        lines.append(f"vside_{pin} {pin} 0 {vdd if level else 0}")
    start, end = (0, vdd) if edge.input_edge == "rise" else (vdd, 0)
    share = f"{ramp_share(setting.thresholds):.6g}"
    lines.append(f"vin {edge.state.pin} 0 pwl(0 {start} {START_PS}p {start} '{START_PS}p+slew/{share}' {end})")
    return "\n".join(lines)


def window(slew_ps, load_ff, probe, step_scale=1.0, stretch=1.0, thresholds=None):
    """Stop time and largest step in ps from the probe's delay and transition at the largest load."""
    scale = load_ff / probe["load_ff"]
    transition = probe["transition_ps"] * scale + 0.5 * slew_ps + 2.0
    delay = probe["delay_ps"] * scale + 0.6 * slew_ps + 2.0
    stop = START_PS + slew_ps / ramp_share(thresholds) + 3.0 * (delay + transition)
    step = min(max(min(slew_ps, transition) / 25.0, 0.1), 1.0)
    return stop * stretch, step * step_scale


def arc_deck(setting, edge, points, probe=None, step_scale=1.0, stretch=1.0, settle=None, charges=()):
    """One deck for one side state and input edge, sweeping (slew, load) points.

    settle, for a weakly held state (energy.settle_of), adds the measures of its window; charges are
    (name, from ps, to ps) of extra supply charges.
    """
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
        span = energy.TAIL_SPAN * (stop - input_crossing(slew, thresholds))
        key = f"p{index}"
        block = spice.render(
            "arc_point.sp", slew=f"{slew:.6g}p", load=f"{load:.6g}f", step=f"{step:.4g}p",
            stop=f"{stop:.6g}p", stop_seconds=f"{stop:.6g}e-12", final_at=f"{stop - 2 * step:.6g}p",
            early_tail_from=f"{stop - 2 * span:.6g}p", tail_from=f"{stop - span:.6g}p", pin=edge.state.pin,
            output=output, input_level=f"{vdd * thresholds['input'] / 100:.6g}",
            output_level=f"{vdd * thresholds['output'] / 100:.6g}",
            input_edge=edge.input_edge, output_edge=edge.output_edge,
            first_level=f"{lower if rising else upper:.6g}", second_level=f"{upper if rising else lower:.6g}",
            key=key)
        expected += [f"{key}.{name}" for name in POINT_RESULTS]
        if settle is not None:
            block += "\n" + energy.settle_lines(setting, key, settle["leakage_pw"], settle["held"])
            expected += energy.settle_expected(key, settle["held"])
        for name, start, end in charges:
            block += "\n" + spice.render("arc_charge.sp", charge=name, start=f"{start:.6g}p", stop=f"{end:.6g}p",
                                         key=key)
            expected.append(f"{key}.{name}")
        blocks.append(block)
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
        subckt=setting.name, nodesets=nodesets(setting, start_levels(edge)), points=blocks)


def read_point(values, key, vdd, rising, thresholds=None):
    """Delay, transition and charges of one point; its energy window is the whole run until a rule says otherwise."""
    delay = values[f"{key}.delay"] / PS
    transition = values[f"{key}.transition"] / PS / thresholds_of(thresholds)["slew_derate"]
    final = values[f"{key}.final"]
    target = vdd if rising else 0.0
    if abs(final - target) > 0.02 * vdd:
        raise CharacterisationError(f"output ends at {final:.4g} V, not at {target} V: window too short")
    if transition <= 0:
        raise CharacterisationError(f"transition {transition} ps is not positive")
    found = {
        "delay": delay,
        "transition": transition,
        "input_charge": -values[f"{key}.input_charge"],
        "supply_charge": -values[f"{key}.supply_charge"],
        "early_tail_current": -values[f"{key}.early_tail_current"],
        "tail_current": -values[f"{key}.tail_current"],
        "stop": values[f"{key}.stop"] / PS,
    }
    found["window"], found["window_charge"] = found["stop"], found["supply_charge"]
    return found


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


class Runner:
    """Collects points for many edges, runs them in chunks and keeps the results.

    With leakage given ({input levels: pW}), every point with a probe also gets its internal energy, and a
    point whose supply current has not settled is run again with its window doubled, at most
    energy.STRETCHES times. A weakly held state's deck carries the measures of its own window rule.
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

    def settle(self, edge, probe):
        """The weak-state measures an edge's deck needs, or None."""
        if probe is None or self.leakage is None:
            return None
        final = edge_states(edge)[1]
        return energy.settle_of(self.setting, edge, self.leakage[state_key(self.setting.cell, final)])

    def probe(self, edges, point, label):
        """Delay and transition of each edge at one point in a long window, from which its windows are set."""
        self.run({edge: [point] for edge in edges}, {}, label)
        probes = {}
        for edge in edges:
            found = self.results.pop((edge, point))
            probes[edge] = {"load_ff": point[1], "delay_ps": found["delay"], "transition_ps": found["transition"]}
        return probes

    def read(self, edge, point, values, key, settle):
        rising = edge.output_edge == "rise"
        found = read_point(values, key, self.setting.vdd, rising, self.setting.thresholds)
        if settle is not None:
            found.update(energy.read_settle(values, key, settle["held"]))
        return found

    def run(self, wanted, probes, label):
        pending = {edge: [p for p in points if (edge, p) not in self.results] for edge, points in wanted.items()}
        stretch = 1
        for attempt in range(energy.STRETCHES + 1):
            tasks, owners = [], []
            for edge, points in pending.items():
                settle = self.settle(edge, probes.get(edge))
                for start in range(0, len(points), CHUNK):
                    chunk = points[start:start + CHUNK]
                    tasks.append(arc_deck(self.setting, edge, chunk, probes.get(edge), stretch=stretch,
                                          settle=settle))
                    owners.append((edge, chunk, settle))
            suffix = f" window x{stretch}" if attempt else ""
            outcomes = pool.run_decks(tasks, self.jobs, label + suffix)
            unsettled = {}
            for (edge, chunk, settle), (values, seconds) in zip(owners, outcomes):
                rising = edge.output_edge == "rise"
                for index, point in enumerate(chunk):
                    try:
                        found = self.read(edge, point, values, f"p{index}", settle)
                        found["stretch"] = stretch
                        if probes.get(edge) is not None and self.leakage is not None:
                            start, final = (self.leakage[state_key(self.setting.cell, s)] for s in edge_states(edge))
                            found["weak"] = settle is not None
                            if not energy.point_energy(found, point, self.setting.vdd, rising, start, final, settle,
                                                       self.setting.thresholds):
                                unsettled.setdefault(edge, []).append((point, found))
                                continue
                    except CharacterisationError as error:
                        raise CharacterisationError(f"{self.where(edge, point)}: {error}") from None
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
        raise energy.UnsettledError(
            f"{self.where(edge, point)}: {energy.unsettled_text(found, found['weak'])}"
            + (f", and {len(points) - 1} more points" if len(points) > 1 else ""), points)


def characterise(cell, flavour, corner_name, jobs=None, config=None, rounds=ROUNDS):
    config = config or settings()
    setting = Setting(cell, flavour, corner(corner_name, config), config["supply"]["vdd"], config["thresholds"])
    slews = [float(x) for x in config["index"]["slew_ps"]]
    loads = cell.load_index(float(x) for x in config["index"]["load_ff"])
    groups = cell.timing_groups()
    edges = [Edge(state, input_edge) for group in groups for state in group.states
             for input_edge in ("rise", "fall")]
    leakages = leakage.measure(setting, jobs)
    runner = Runner(setting, jobs, leakage.by_state(cell, leakages))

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
                        leakages, {}, inserted, remaining)
    for g, group in enumerate(groups):
        result.groups.append((group, {"rise": tables[(g, "rise")], "fall": tables[(g, "fall")]}))
    result.energy = energy.tables(groups, edges, indices, runner.results, owner)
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

"""Internal energy of an arc, and the window it is integrated over."""

import math

import numpy as np

from imsep import kit, spice
from imsep.cells.stimulus import CharacterisationError, edge_states, input_crossing

PS = 1e-12
FF = 1e-15

# driven states: a point whose tail could still move its energy by more than TAIL_SHARE by four times
# the window is run again with the window doubled
TAIL_SPAN = 0.1
TAIL_SHARE = 0.01
ENERGY_FLOOR_FJ = 0.01
STRETCHES = 5

# weakly held states: the window ends once the supply current above the final state's leakage is below
# SETTLE_SHARE of its peak and every strongly held node is within HELD_SHARE of the supply of its final level
SETTLE_SHARE = 0.01
HELD_SHARE = 0.01
SETTLE_RESULTS = ("peak_current", "settle_time", "settle_charge", "end_excess")


class UnsettledError(CharacterisationError):
    """Points whose supply current had not settled in the longest window, as (edge, point, found)."""

    def __init__(self, message, points):
        super().__init__(message)
        self.points = points


# class of a state

def holds(setting, edge):
    """{node: (level, strong)} of the cell's own nodes in the edge's final state."""
    _, final = edge_states(edge)
    where = f"{setting.name} {edge.state.pin} {edge.input_edge} {edge.state.label()}"
    if sorted(final) != sorted(setting.cell.inputs):
        raise CharacterisationError(f"{where}: the state sets {', '.join(sorted(final))}, not the inputs "
                                    f"{', '.join(setting.cell.inputs)}")
    try:
        return kit.node_holds(setting.cell.base, setting.flavour, final)
    except kit.KitError as error:
        raise CharacterisationError(f"{where}: {error}") from None


def weak_nodes(setting, edge):
    """Nodes that the edge's final state leaves without a strong path; empty for a driven state."""
    return [node for node, (_, strong) in holds(setting, edge).items() if not strong]


def settle_of(setting, edge, final_leakage_pw):
    """What a weakly held state's deck and window need, or None for a driven state: the final state's
    leakage, each strongly held node's final level in volts and the output's net."""
    nodes = holds(setting, edge)
    if all(strong for _, strong in nodes.values()):
        return None
    return {"leakage_pw": final_leakage_pw,
            "held": {node: setting.vdd * level for node, (level, strong) in nodes.items() if strong},
            "output": kit.switch_network(setting.cell.base, setting.flavour).net(edge.state.output)}


# deck lines of a weakly held state

def settle_lines(setting, key, leakage_pw, held):
    """Measures of a weakly held state's window; held maps each strongly held node to its final level in volts."""
    ports = {port.lower() for port in setting.cell.ports}
    levels, results = [], []
    for index, (node, level) in enumerate(sorted(held.items())):
        path = node if node in ports else f"xdut.{node}"
        levels.append(spice.render("arc_held.sp", path=path, level=f"{level:g}",
                                   tolerance=f"{HELD_SHARE * setting.vdd:.6g}"))
        results.append(spice.render("arc_held_result.sp", index=index, node=node, path=path, key=key))
    return spice.render("arc_settle.sp", key=key, share=f"{SETTLE_SHARE:g}",
                        leakage_current=f"{leakage_pw * 1e-12 / setting.vdd:.6g}",
                        held_levels="".join(levels).rstrip("\n"), held_results="".join(results).rstrip("\n"))


def settle_expected(key, held):
    return [f"{key}.{name}" for name in SETTLE_RESULTS] + [f"{key}.held.{node}" for node in sorted(held)]


def read_settle(values, key, held):
    """The weak-state measures of one point, in ps and coulombs drawn from the supply."""
    try:
        return {
            "peak_current": values[f"{key}.peak_current"],
            "settle_time": values[f"{key}.settle_time"] / PS,
            "settle_charge": -values[f"{key}.settle_charge"],
            "end_excess": values[f"{key}.end_excess"],
            "held": {node: values[f"{key}.held.{node}"] for node in sorted(held)},
        }
    except KeyError as missing:
        raise CharacterisationError(f"the run gave no {missing.args[0]}") from None


def weak_settled(peak_current, end_excess):
    """True once the supply current above the final leakage, at the window's end, is below the share of its peak."""
    if not (math.isfinite(peak_current) and peak_current > 0):
        raise CharacterisationError(f"the supply current has no peak above the final state's leakage "
                                    f"({peak_current:.3g} A)")
    if not math.isfinite(end_excess):
        raise CharacterisationError(f"the supply current at the window's end is {end_excess}")
    return abs(end_excess) < SETTLE_SHARE * peak_current


def unsettled_nodes(held, levels, vdd):
    """Strongly held nodes that are not within HELD_SHARE of the supply of their final level, as (node, volts)."""
    if set(held) != set(levels):
        raise CharacterisationError(f"the run measured nodes {sorted(held)}, not the held nodes {sorted(levels)}")
    return [(node, held[node]) for node in sorted(held) if not abs(held[node] - levels[node]) <= HELD_SHARE * vdd]


# energy of a point

def internal_energy(found, slew_ps, load_ff, vdd, output_rises, start_pw, final_pw, thresholds=None,
                    output_volts=None):
    """Internal energy in fJ: supply energy over the window less leakage and, for a rising output, the load's C V^2.

    The starting state's leakage is taken off up to the input's 50% crossing and the final state's after it.
    With output_volts, the output's level at the window's end, only the supply energy that has charged the
    load by then is taken off.
    """
    crossing = input_crossing(slew_ps, thresholds) * PS
    end = found["window"] * PS
    energy = found["window_charge"] * vdd - start_pw * 1e-12 * crossing - final_pw * 1e-12 * (end - crossing)
    if output_rises:
        energy -= load_ff * FF * vdd * (vdd if output_volts is None else output_volts)
    return energy / 1e-15


def tail_energy(found, slew_ps, vdd, final_pw, thresholds=None):
    """Energy in fJ that the supply would still add by four times the window, above the final leakage.

    The excess current over the last two tenths of the window is taken to fall as a power of the time
    since the input's crossing no steeper than 1/t, and as a constant where it does not fall.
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


def point_energy(found, point, vdd, output_rises, start_pw, final_pw, settle=None, thresholds=None):
    """Fill in the point's window and internal energy; False where its supply has not settled yet.

    For a weakly held state (settle from settle_of), the window ends once the supply current and every
    strongly held node have settled, and the load is charged to its output's level at that time, not to
    the supply.
    """
    if settle is not None:
        held, output = settle["held"], settle["output"]
        if not weak_settled(found["peak_current"], found["end_excess"]) or unsettled_nodes(found["held"], held, vdd):
            return False
        if output not in found["held"]:
            raise CharacterisationError(f"the output node {output} is not among the held nodes measured")
        found["window"], found["window_charge"] = found["settle_time"], found["settle_charge"]
        found["energy"] = internal_energy(found, *point, vdd, output_rises, start_pw, final_pw, thresholds,
                                          found["held"][output])
        return True
    found["energy"] = internal_energy(found, *point, vdd, output_rises, start_pw, final_pw, thresholds)
    found["tail_energy"] = tail_energy(found, point[0], vdd, final_pw, thresholds)
    return settled(found["energy"], found["tail_energy"])


def unsettled_text(found, weak):
    if weak:
        return (f"supply current {abs(found['end_excess']):.3g} A above the final leakage against a peak of "
                f"{found['peak_current']:.3g} A, or a held node still moving, at the end of a {found['stop']:.4g} ps "
                "window")
    return (f"supply current still {found['tail_energy']:.3g} fJ from settled against {found['energy']:.3g} fJ "
            f"of internal energy with a {found['stop']:.4g} ps window")


def tables(groups, edges, indices, results, owner):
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

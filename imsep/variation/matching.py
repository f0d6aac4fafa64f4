"""Matching-circuit testbenches of stage 2: decks, observables, operating-point checks and sensitivities."""

import functools
import itertools
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from imsep import kit, pool, spice
from imsep.corners import devices
from imsep.variation.structures import PARAMETERS, POLARITIES, Structure, Transistor

TEMPERATURE = 25
VDD = devices.VDD
DRAIN_LINEAR = devices.DRAIN_LINEAR
LENGTH = devices.LENGTH
LONG_LENGTH = devices.LONG_LENGTH
NFIN = 1
BOLTZMANN_VOLTS = 8.617333262e-5

# Mirror current, set so that a one-fin diode clears 4 kT/q by three planted PHIG sigmas (64 mV) at
# 25 C. At 10 nA the L diodes sit at 125 to 127 mV and the SLVT ones at 68 mV, with 1.4 nA (nfet) and
# 1.9 nA (pfet) of leakage at Vgs = 0. SL goes on to 700 nA, where its cascode's N4 clears 4 kT/q by
# three sds of its own Vds (85 mV). At 650 nA it fell 0.04 mV short.
MIRROR_CURRENT = {"R": 10e-9, "L": 50e-9, "SL": 700e-9}
CASCODE_CURRENTS = {"sub": None, "1u": 1e-6, "10u": 10e-6}

# hysteresis stage: resistive loads and tails, so the operating point has a path for every node
HYSTERESIS = {"common": 0.45, "load": 200e3, "tail": 150e3, "latch": 600e3, "servo": 1e6}

# With the resistors of R and L the SLVT latch devices sit at 125 mV at the folds, and at 63.5 mV three
# sds of their own Vds lower. Latch and loads come down together, which raises the latch current at a
# similar loop gain. The tail comes down too, so the input pair still has current to spare at a fold
# when a latch mismatch moves the S curve: with the 150k tail the pair ran out and W had a kurtosis
# of 18.5 (doc/matching.rst).
HYSTERESIS_FLAVOUR = {"SL": {"load": 45e3, "latch": 70e3, "tail": 75e3}}

SWEEP_SPAN = 0.2
SWEEP_STEP = 0.002

# Reference diodes share one swept node and are read where the log of their current crosses Iin and
# 10 Iin. A current forced into a 10 nA diode left the operating point of some dies unsolved.
DIODE_SPAN = 0.5
DIODE_STEP = 0.002

# The 10 nA cascodes of twelve copies do not reach an operating point at reltol=1e-6, nor four copies
# at abstol=1e-14, so the static deck converges to reltol=1e-5 (2 uV on a 0.2 V diode). Copies whose
# devices differ by a die-to-die spread each left a singular matrix at the 10 uA cascode under every
# stepping method, so every node gets 1e13 Ohm to ground, which moves the pfet ln ratio at 10 nA by 2e-5.
OPTIONS = "reltol=1e-5 abstol=1e-12 vntol=1e-9 rshunt=1e13 " + spice.LIMITS
SWEEP_OPTIONS = "reltol=1e-6 abstol=1e-12 vntol=1e-9 " + spice.LIMITS

ROLES = {
    "reference": ("short", "long"),
    "cascode": ("N1", "N2", "N3", "N4"),
    "hysteresis": ("N1", "N2", "N3", "N4"),
    "linear": ("N1", "N2"),
}
OBSERVABLES = {
    "reference": tuple(f"{role}.{name}" for role in ("short", "long") for name in ("vgs", "swing", "lnidlin")),
    "cascode": tuple(f"{name}.{current}" for current in CASCODE_CURRENTS for name in ("vin_half", "lnratio")),
    "hysteresis": ("width", "shift"),
    "linear": ("lnpair",),
}
DIE_OBSERVABLES = (
    [("reference", name) for name in OBSERVABLES["reference"]]
    + [("cascode", f"vin_half.{current}") for current in CASCODE_CURRENTS]
    + [("hysteresis", "width")]
)


class OperatingPointError(Exception):
    pass


@dataclass(frozen=True)
class Role:
    polarity: str
    structure: str
    role: str

    @property
    def card(self):
        return f"{self.polarity[0]}_{self.structure[:3]}_{self.role}".lower()


def roles():
    return [Role(polarity, structure, role) for polarity in POLARITIES
            for structure, names in ROLES.items() for role in names]


def mirror_current(flavour):
    if flavour not in MIRROR_CURRENT:
        raise kit.KitError(f"unknown flavour {flavour!r}; the kit has {', '.join(kit.FLAVOURS)}")
    return MIRROR_CURRENT[flavour]


def hysteresis_bias(flavour):
    """Bias of the hysteresis stage of one flavour: HYSTERESIS with the flavour's own values over it."""
    mirror_current(flavour)
    return {**HYSTERESIS, **HYSTERESIS_FLAVOUR.get(flavour, {})}


def thermal_floor(temperature):
    """4 kT/q in volts."""
    return 4 * BOLTZMANN_VOLTS * (temperature + 273.15)


# cards

def _unit_deltas(settings, deltas):
    """SI deltas (V, fraction, m, fraction) in the units of config/params.toml."""
    by_name = {parameter.name: parameter for parameter in settings.parameters}
    return {name: value / by_name[name].unit_value for name, value in deltas.items()}


@functools.lru_cache(maxsize=None)
def _kit_card(polarity, flavour):
    return devices.kit_card(devices.Device(polarity, flavour))


@functools.lru_cache(maxsize=None)
def _card_pieces(polarity, flavour, keys):
    """The kit card cut around its model name and each parameter's value, with those values.

    A population deck carries 144 cards, and searching the 6 kB card for each parameter took 0.6 s a
    die, so the card is cut once and joined again around the new values.
    """
    card = _kit_card(polarity, flavour)
    cuts = [(match.start(1), match.end(1), None) for match in [re.match(r"\.model\s+(\S+)", card, re.I)]]
    values = {}
    for key in keys:
        found = list(kit._parameter(key).finditer(card))
        if len(found) != 1:
            raise kit.KitError(f"model {polarity} {flavour} has {len(found)} values of {key}, not one")
        cuts.append((found[0].start(2), found[0].end(2), key))
        values[key] = kit.card_value(card, key)
    cuts.sort()
    pieces, start = [], 0
    for begin, end, _ in cuts:
        pieces.append(card[start:begin])
        start = end
    pieces.append(card[start:])
    return pieces, [key for _, _, key in cuts], values


def varied_card(polarity, flavour, settings, deltas, name):
    """The kit card named name with each parameter moved by its SI delta, as devices.varied_card writes it."""
    keys = tuple(parameter.card for parameter in settings.parameters)
    pieces, order, base = _card_pieces(polarity, flavour, keys)
    values = {}
    for parameter in settings.parameters:
        delta = deltas.get(parameter.name, 0.0) / parameter.unit_value
        if not math.isfinite(delta):
            raise devices.ParameterError(f"delta of {parameter.name} is {delta}")
        values[parameter.card] = parameter.apply(base[parameter.card], delta)
    texts = [name if key is None else f"{values[key]:.10g}" for key in order]
    return "".join(piece + text for piece, text in zip(pieces, texts + [""]))


def copy_cards(flavour, copy_deltas, settings, index):
    """Card texts and the card name of every role of one copy.

    copy_deltas maps a Role to {parameter: SI delta}. A role with no delta, or only zeros, uses the
    nominal card of its type, so a deck carries one card per varied transistor.
    """
    texts, names = {}, {}
    for role in roles():
        deltas = {name: value for name, value in copy_deltas.get(role, {}).items() if value != 0.0}
        if not deltas:
            names[role] = f"nominal_{role.polarity}"
            continue
        names[role] = f"{role.card}_{index}"
        texts[names[role]] = varied_card(role.polarity, flavour, settings, deltas, names[role])
    return texts, names


# decks

def _volts(value):
    return f"{value:.6g}"


def _guesses(flavour):
    """Node guesses for .nodeset: a diode's Vgs at each mirror current, and the hysteresis stage at y = 0."""
    low = {"R": 0.19, "L": 0.17, "SL": 0.17}[flavour]
    return {"sub": low, "1u": low + 0.15, "10u": low + 0.3, "out": 0.553, "tail": 0.151, "latch": 0.277}


def structure_lines(flavour, copy, polarity, names, every_point, start=None):
    """Netlist and result fragments of one copy and type, by structure and deck part.

    start gives the cascodes' node levels {current label: (in, gate, x)} in volts from the rail, where
    they are known from a solved neighbour, in place of the flavour's guesses.
    """
    sign = 1 if polarity == "nfet" else -1
    guess = _guesses(flavour)
    start = start or {}
    rails = {"rail": f"vdd{polarity[0]}", "common": f"cm{polarity[0]}", "lin": f"lin{polarity[0]}"}
    base = f"{polarity[0]}{copy}"
    key = f"{polarity}.{copy}"
    size = {"nfin": NFIN, "length": f"{LENGTH * 1e9:g}n"}
    current = mirror_current(flavour)
    parts = {structure: {name: [] for name in NETLIST_PARTS} for structure in ROLES}

    for role, length in (("short", LENGTH), ("long", LONG_LENGTH)):
        prefix = f"{base}r{role[0]}"
        card = names[Role(polarity, "reference", role)]
        shape = dict(size, length=f"{length * 1e9:g}n")
        parts["reference"]["static"].append(spice.render("matching_reference.sp", prefix=prefix, device=role, card=card,
                                            **rails, **shape))
        parts["reference"]["operating"].append(spice.render("matching_reference_result.sp", prefix=prefix, sign=sign,
                                               key=f"{key}.reference.{role}"))
        parts["reference"]["diode_netlist"].append(spice.render("matching_diode.sp", prefix=prefix, device=role, card=card,
                                           diode=f"diode{polarity[0]}", **shape))
        crossings = {edge: spice.render("matching_crossing.sp", result=name, level=f"{math.log(level):.12g}")
                     for edge, name, level in (("low", f"{key}.reference.{role}.vgs", current),
                                               ("high", "cross_high", 10 * current))}
        parts["reference"]["diodes"].append(spice.render("matching_diode_result.sp", prefix=prefix, sign=sign,
                                            diode=f"diode{polarity[0]}", key=f"{key}.reference.{role}",
                                            **crossings))

    for label, fixed in CASCODE_CURRENTS.items():
        magnitude = fixed or current
        prefix = f"{base}c{label}"
        cards = {f"card{index}": names[Role(polarity, "cascode", f"N{index}")] for index in range(1, 5)}
        levels = start.get(label, (2 * guess[label], guess[label], guess[label]))
        parts["cascode"]["static"].append(spice.render(
            "matching_cascode.sp", prefix=prefix, current=f"{sign * magnitude:.6g}", magnitude=f"{magnitude:.6g}",
            **{name: _volts(sign * level) for name, level in zip(("guess_in", "guess_gate", "guess_x"), levels)},
            **cards, **rails, **size))
        parts["cascode"]["operating"].append(spice.render("matching_cascode_result.sp", prefix=prefix, sign=sign,
                                               magnitude=f"{magnitude:.6g}", key=f"{key}.cascode.{label}", **rails))

    prefix = f"{base}l"
    cards = {f"card{index}": names[Role(polarity, "linear", f"N{index}")] for index in (1, 2)}
    parts["linear"]["static"].append(spice.render("matching_linear.sp", prefix=prefix, **cards, **rails, **size))
    parts["linear"]["operating"].append(spice.render("matching_linear_result.sp", prefix=prefix, key=f"{key}.linear"))

    prefix = f"{base}h"
    cards = {f"card{index}": names[Role(polarity, "hysteresis", f"N{index}")] for index in range(1, 5)}
    bias = hysteresis_bias(flavour)
    parts["hysteresis"]["hysteresis_netlist"].append(spice.render(
        "matching_hysteresis.sp", prefix=prefix, sign=sign, servo=f"{bias['servo']:g}",
        load=f"{bias['load']:g}", tail=f"{bias['tail']:g}", latch=f"{bias['latch']:g}",
        guess_out=_volts(sign * guess["out"]), guess_tail=_volts(sign * guess["tail"]),
        guess_latch=_volts(sign * guess["latch"]), **cards, **rails, **size))
    for edge, part in (("up", "rising"), ("down", "falling")):
        vds_lines = spice.render("matching_hysteresis_vds.sp", prefix=prefix, sign=sign, edge=edge,
                                 key=f"{key}.hysteresis") if every_point else ""
        parts["hysteresis"][part].append(spice.render("matching_hysteresis_result.sp", prefix=prefix, sign=sign,
                                                      edge=edge, key=f"{key}.hysteresis", vds_lines=vds_lines,
                                                      **rails))
    return parts


# what structure_lines gives for each structure, netlists and result lines by deck
NETLIST_PARTS = ("static", "operating", "diode_netlist", "diodes", "hysteresis_netlist", "rising", "falling")


def decks(flavour, copies, settings, label="nominal", temperature=TEMPERATURE, every_point=False, only=None,
          polarities=POLARITIES, starts=None):
    """The three decks of one die in the order of PART_STRUCTURES, each with every copy of both types.

    Every point of a sweep solves every structure of its deck, so the static structures, the reference
    diodes and the hysteresis stages each have a deck of their own: the diode and hysteresis sweeps of
    six copies took 1.26 s in one deck and 0.30 s and 0.29 s apart.
    copies is a list of {Role: SI deltas}. The hysteresis stage's Vds is printed at every point of its
    sweeps only with every_point, for the operating-point checks of the nominal deck. only gives, for each
    copy, the structures it holds (default all), and polarities the device types built. starts gives, for
    each copy, {polarity: start} as structure_lines takes it. A part that holds no structure is still
    built, and fails as a run that printed no result.
    """
    only = only or [tuple(ROLES)] * len(copies)
    if not copies:
        raise ValueError("a matching deck needs at least one copy")
    nominal_cards = {}
    for polarity in polarities:
        device = devices.Device(polarity, flavour)
        nominal_cards[f"nominal_{polarity}"] = kit.with_values(devices.kit_card(device), {},
                                                                name=f"nominal_{polarity}")

    cards = {part: dict(nominal_cards) for part in PART_STRUCTURES}
    parts = {name: [] for name in NETLIST_PARTS}
    for index, copy_deltas in enumerate(copies):
        texts, names = copy_cards(flavour, copy_deltas, settings, index)
        for role, name in names.items():
            if name.startswith("nominal") or role.polarity not in polarities or role.structure not in only[index]:
                continue
            for deck_part, held in PART_STRUCTURES.items():
                if role.structure in held:
                    cards[deck_part][name] = texts[name]
        for polarity in polarities:
            start = (starts[index] if starts else {}).get(polarity)
            for structure, by_part in structure_lines(flavour, index, polarity, names, every_point, start).items():
                if structure in only[index]:
                    for part, lines in by_part.items():
                        parts[part] += lines

    for polarity in polarities:
        prefix = f"{polarity[0]}leak"
        parts["static"].append(spice.render("matching_leakage.sp", prefix=prefix, device=polarity,
                                            card=f"nominal_{polarity}", length=f"{LENGTH * 1e9:g}n", nfin=NFIN,
                                            rail=f"vdd{polarity[0]}"))
        parts["operating"].append(spice.render("matching_leakage_result.sp", prefix=prefix, key=polarity))

    common = dict(flavour=flavour, label=label, copies=len(copies), types=" and ".join(polarities),
                  temp=f"{temperature:g}", vdd=_volts(VDD))
    static = spice.render("matching.sp", options=OPTIONS, cards="\n".join(cards["static"].values()),
                          drain_linear=_volts(DRAIN_LINEAR), structures="\n".join(parts["static"]),
                          operating="\n".join(parts["operating"]), **common)
    diodes = spice.render("matching_diodes.sp", options=SWEEP_OPTIONS, cards="\n".join(cards["diodes"].values()),
                          structures="\n".join(parts["diode_netlist"]), diode_span=_volts(DIODE_SPAN),
                          diode_step=_volts(DIODE_STEP), diodes="\n".join(parts["diodes"]), **common)
    hysteresis = spice.render("matching_hysteresis_sweep.sp", options=SWEEP_OPTIONS,
                              cards="\n".join(cards["hysteresis"].values()),
                              common=_volts(hysteresis_bias(flavour)["common"]),
                              structures="\n".join(parts["hysteresis_netlist"]), sweep_span=_volts(SWEEP_SPAN),
                              sweep_step=_volts(SWEEP_STEP), rising="\n".join(parts["rising"]),
                              falling="\n".join(parts["falling"]), **common)
    return tuple((text, expected_keys(len(copies), part, every_point, only, polarities))
                 for text, part in zip((static, diodes, hysteresis), PART_STRUCTURES))


def expected_keys(count, part, every_point=False, only=None, polarities=POLARITIES):
    only = only or [tuple(ROLES)] * count
    keys = [f"{polarity}.leakage" for polarity in polarities] if part == "static" else []
    for copy in range(count):
        for polarity in polarities:
            key = f"{polarity}.{copy}"
            if part == "diodes":
                if "reference" in only[copy]:
                    for role in ROLES["reference"]:
                        keys += [f"{key}.reference.{role}.{name}" for name in ("vgs", "swing", "vds.diode")]
                continue
            if part == "hysteresis":
                points = sweep_points() if "hysteresis" in only[copy] else 0
                for edge in ("up", "down") if points else ():
                    keys += [f"{key}.hysteresis.{edge}.{index}" for index in range(points)]
                    if every_point:
                        keys += [f"{key}.hysteresis.fold_vds.N{device}.{edge}.{index}" for device in range(1, 5)
                                 for index in range(points)]
                continue
            if "reference" in only[copy]:
                keys += [f"{key}.reference.{role}.lnidlin" for role in ROLES["reference"]]
            for label in CASCODE_CURRENTS if "cascode" in only[copy] else ():
                keys += [f"{key}.cascode.{label}.{name}" for name in
                         ("vin_half", "lnratio", "vds.N1", "vds.N2", "vds.N3", "vds.N4")]
            if "linear" in only[copy]:
                keys.append(f"{key}.linear.lnpair")
    return keys


# the structures of each deck of a die
PART_STRUCTURES = {"static": ("reference", "cascode", "linear"), "diodes": ("reference",),
                   "hysteresis": ("hysteresis",)}


def split_decks(flavour, copies, settings, label, part):
    """One part of a die's decks cut into a deck for each copy, type and structure.

    Each deck holds its copy as copy 0, and renumbered() moves its results back. Returns (copy, polarity,
    structure, deck, expected) for every cut.
    """
    which = tuple(PART_STRUCTURES).index(part)
    found = []
    for copy, copy_deltas in enumerate(copies):
        for polarity in POLARITIES:
            for structure in PART_STRUCTURES[part]:
                deck, expected = decks(flavour, [copy_deltas], settings, f"{label} copy {copy} {polarity} {structure}",
                                       only=[(structure,)], polarities=(polarity,))[which]
                found.append((copy, polarity, structure, deck, expected))
    return found


def cascode_start(values, copy=0):
    """The cascodes' node levels of a solved copy, {polarity: {label: (in, gate, x)}}, as starts for decks()."""
    found = {}
    for polarity in POLARITIES:
        key = f"{polarity}.{copy}.cascode"
        if f"{key}.sub.vin_half" in values:
            found[polarity] = {label: (2 * values[f"{key}.{label}.vin_half"], values[f"{key}.{label}.vds.N3"],
                                       values[f"{key}.{label}.vds.N4"]) for label in CASCODE_CURRENTS}
    return found


def renumbered(values, copy):
    """Results of a deck of one copy with their keys moved from copy 0 to copy."""
    moved = {}
    for key, value in values.items():
        polarity, number, rest = (key.split(".", 2) + ["", ""])[:3]
        moved[f"{polarity}.{copy}.{rest}" if number == "0" and rest else key] = value
    return moved


def run_die(flavour, copies, settings, label, temperature=TEMPERATURE, build=None, every_point=False):
    """The decks of one die, run here; their values merged."""
    values = {}
    for text, expected in decks(flavour, copies, settings, label, temperature, every_point):
        values.update(spice.run(text, expected, build=build))
    return values


def sweep_points():
    return int(round(SWEEP_SPAN / SWEEP_STEP)) + 1


# observables

def _vertex(y, x, index):
    """The extremum of the parabola through three samples around index."""
    y0, y1, y2 = y[index - 1:index + 2]
    x0, x1, x2 = x[index - 1:index + 2]
    curvature = (x0 - 2 * x1 + x2) / (SWEEP_STEP ** 2)
    slope = (x2 - x0) / (2 * SWEEP_STEP)
    return x1 - slope ** 2 / (2 * curvature)


def _vertex_offset(x, index):
    """Where that extremum lies along the forced output, from the sample at index (V)."""
    x0, x1, x2 = x[index - 1:index + 2]
    return -SWEEP_STEP * (x2 - x0) / (2 * (x0 - 2 * x1 + x2))


def _on_parabola(v, index, offset):
    """The parabola through three samples of v around index, read offset volts from the middle one."""
    v0, v1, v2 = v[index - 1:index + 2]
    step = offset / SWEEP_STEP
    return v1 + step * (v2 - v0) / 2 + step ** 2 * (v0 - 2 * v1 + v2) / 2


def _joined(rising, falling):
    """Both halves of the sweep as one curve from -SWEEP_SPAN to +SWEEP_SPAN, their shared zero once."""
    return np.concatenate([np.asarray(falling, dtype=float)[:0:-1], np.asarray(rising, dtype=float)])


def _folds(rising, falling, where):
    """(forced output, input, index of the upward fold, index of the downward fold) on the merged curve."""
    y = np.concatenate([-SWEEP_STEP * np.arange(len(falling))[:0:-1], SWEEP_STEP * np.arange(len(rising))])
    x = _joined(rising, falling)
    if len(rising) < 3 or len(falling) < 3 or not np.isclose(rising[0], falling[0], rtol=0, atol=1e-7):
        raise spice.SimulationError(f"{where}: the two sweeps of the hysteresis stage do not meet at zero")
    if not np.all(np.isfinite(x)):
        raise spice.SimulationError(f"{where}: the hysteresis sweep holds {np.sum(~np.isfinite(x))} samples that "
                                    f"are not finite")
    inner = np.arange(1, len(x) - 1)
    maxima = inner[(x[inner] > x[inner - 1]) & (x[inner] >= x[inner + 1])]
    minima = inner[(x[inner] < x[inner - 1]) & (x[inner] <= x[inner + 1])]
    if len(maxima) != 1 or len(minima) != 1 or not minima[0] < maxima[0]:
        raise spice.SimulationError(f"{where}: the forced-output sweep of +-{SWEEP_SPAN * 1e3:g} mV shows "
                                    f"{len(minima)} minima and {len(maxima)} maxima, not one fold each way")
    return y, x, maxima[0], minima[0]


def trip_points(rising, falling, where):
    """Upward and downward trip points from the two halves of the forced-output sweep.

    The input against the forced output difference is an S: falling at both ends, with a local minimum
    (the downward trip) below a local maximum (the upward trip). Mismatch in the cross-coupled pair shifts
    the S along the output axis, so both folds may lie on one side of zero.
    """
    y, x, upward, downward = _folds(rising, falling, where)
    return _vertex(y, x, upward), _vertex(y, x, downward), (_sample(upward, len(falling)),
                                                             _sample(downward, len(falling)))


def fold_vds(values, key, where):
    """abs(Vds) of the hysteresis devices at each fold, {"N1 at the upward trip": V, ...}.

    Each Vds is read on the parabola through the three samples around the fold, at the fold's vertex, so
    it moves smoothly with a delta where the sample nearest the fold would jump by a step. A missing
    sample gives NaN. A sweep without both folds raises spice.SimulationError.
    """
    points = sweep_points()
    curves = [[values.get(f"{key}.{edge}.{index}", math.nan) for index in range(points)] for edge in ("up", "down")]
    _, x, upward, downward = _folds(*curves, where)
    found = {}
    for device in range(1, 5):
        series = [[values.get(f"{key}.fold_vds.N{device}.{edge}.{index}", math.nan) for index in range(points)]
                  for edge in ("up", "down")]
        vds = _joined(*series)
        for trip, index in (("upward", upward), ("downward", downward)):
            found[f"N{device} at the {trip} trip"] = float(abs(_on_parabola(vds, index, _vertex_offset(x, index))))
    return found


def _sample(index, falling):
    """(sweep, index) of a point of the merged curve."""
    return ("up", index - falling + 1) if index >= falling - 1 else ("down", falling - 1 - index)


def merged_decks(results):
    """Values of each die's decks (one a part of PART_STRUCTURES), merged, from pool.run_decks results."""
    count = len(PART_STRUCTURES)
    if len(results) % count:
        raise ValueError(f"{len(results)} results are not whole dies of {count} decks")
    merged = []
    for index in range(0, len(results), count):
        values = {}
        for found, _ in results[index:index + count]:
            values.update(found)
        merged.append(values)
    return merged


def _structure_observables(values, key, structure, where):
    try:
        return _read_structure(values, key, structure, where)
    except KeyError as error:
        raise spice.SimulationError(f"{where} {structure}: no {error.args[0]}") from None


def _read_structure(values, key, structure, where):
    if structure == "reference":
        return np.array([values[f"{key}.reference.{name}"] for name in OBSERVABLES["reference"]])
    if structure == "cascode":
        return np.array([values[f"{key}.cascode.{name.split('.')[1]}.{name.split('.')[0]}"]
                         for name in OBSERVABLES["cascode"]])
    if structure == "linear":
        return np.array([values[f"{key}.linear.lnpair"]])
    curves = [[values[f"{key}.hysteresis.{edge}.{index}"] for index in range(sweep_points())]
              for edge in ("up", "down")]
    up, down, _ = trip_points(*curves, where)
    return np.array([up - down, (up + down) / 2])


def observables(values, count, only=None):
    """Observables by copy, type and structure, as arrays in the order of OBSERVABLES."""
    only = only or [tuple(ROLES)] * count
    found = []
    for copy in range(count):
        by_type = {}
        for polarity in POLARITIES:
            key = f"{polarity}.{copy}"
            by_type[polarity] = {structure: _structure_observables(values, key, structure, f"{polarity} copy {copy}")
                                 for structure in ROLES if structure in only[copy]}
        found.append(by_type)
    return found


# operating-point checks

@dataclass(frozen=True)
class Check:
    name: str
    value: float
    limit: float
    kind: str             # "at least" or "at most"

    @property
    def passed(self):
        if not math.isfinite(self.value):
            return False
        return bool(self.value >= self.limit if self.kind == "at least" else self.value <= self.limit)


# saturated devices of each structure by name, as the checks name them
SATURATED = {
    "reference": tuple(f"reference.{role} diode" for role in ROLES["reference"]),
    "cascode": tuple(f"cascode.{label} N{device}" for label in CASCODE_CURRENTS for device in range(1, 5)),
    "hysteresis": tuple(f"hysteresis N{device} at the {trip} trip" for trip in ("upward", "downward")
                        for device in range(1, 5)),
}


def saturated_vds(values, polarity, copy=0, held=tuple(SATURATED)):
    """abs(Vds) of every saturated device of one copy and type, by name; NaN where a value is missing.

    The hysteresis devices are read at the folds' vertices (fold_vds), and a sweep that lost a fold
    raises spice.SimulationError.
    """
    prefix = f"{polarity}.{copy}."
    found = {}
    if "reference" in held:
        for role, name in zip(ROLES["reference"], SATURATED["reference"]):
            found[name] = abs(values.get(f"{prefix}reference.{role}.vds.diode", math.nan))
    if "cascode" in held:
        for name in SATURATED["cascode"]:
            label, device = name.split(".", 1)[1].split()
            found[name] = abs(values.get(f"{prefix}cascode.{label}.vds.{device}", math.nan))
    if "hysteresis" in held:
        folds = fold_vds(values, f"{prefix}hysteresis", f"{polarity} copy {copy}")
        found.update({f"hysteresis {name}": value for name, value in folds.items()})
    return found


def operating_checks(values, flavour, temperature=TEMPERATURE, copy=0):
    """Leakage at Vgs = 0 against Iin/10 and every saturated device's abs(Vds) against 4 kT/q.

    The linear-region devices sit at 50 mV by definition and are not held to 4 kT/q.
    """
    if not any(".vds." in key for key in values):
        raise OperatingPointError(f"{flavour}: the deck printed no Vds of any device, so no check could run")
    floor = thermal_floor(temperature)
    current = mirror_current(flavour)
    checks = []
    for polarity in POLARITIES:
        leakage = values.get(f"{polarity}.leakage", math.nan)
        checks.append(Check(f"{flavour} {polarity} leakage at Vgs = 0", leakage, current / 10, "at most"))
        try:
            found = saturated_vds(values, polarity, copy)
        except spice.SimulationError:
            found = saturated_vds(values, polarity, copy, held=("reference", "cascode"))
            checks.append(Check(f"{flavour} {polarity} hysteresis folds in the swept range", 0, 2, "at least"))
        checks += [Check(f"{flavour} {polarity} {name} Vds", value, floor, "at least") for name, value in found.items()]
    return checks


def die_vds(values, copy=0):
    """saturated_vds of both types, {polarity: {name: V}}."""
    return {polarity: saturated_vds(values, polarity, copy) for polarity in POLARITIES}


@dataclass(frozen=True)
class WorstCheck(Check):
    drop: float           # three sds of the device's own abs(Vds), V


def lowering_legs(total, fast, slow, signs):
    """The die-to-die leg of each parameter on the side that lowers abs(Vds).

    total is abs(Vds)'s change per unit of a delta that moves every transistor of the copy alike, and
    signs the fast direction, so a fast die lowers abs(Vds) where total * sign is below zero.
    """
    return np.where(np.asarray(total) * np.asarray(signs) < 0, fast, slow)


def vds_drop(gradient, within, fast, slow, signs):
    """Three sds of one device's abs(Vds), from its gradient (transistors, 4) in SI units.

    Every transistor adds its own within-die deltas, and the die delta moves them all alike, so its
    gradient is the sum over the transistors. A gradient of the wrong shape gives NaN.
    """
    gradient = np.asarray(gradient, dtype=float)
    if gradient.ndim != 2 or gradient.shape[1] != len(PARAMETERS) or not len(gradient):
        return math.nan
    total = gradient.sum(axis=0)
    legs = lowering_legs(total, fast, slow, signs)
    variance = np.sum((gradient * within) ** 2) + np.sum((total * legs) ** 2)
    return float(3 * np.sqrt(variance))


def worst_checks(vds, gradients, planted, signs, flavour, temperature=TEMPERATURE):
    """Every saturated device's abs(Vds) less three sds of its own Vds, against 4 kT/q.

    vds gives the nominal die's abs(Vds) as {polarity: {name: V}} (saturated_vds), gradients the change of
    each device's abs(Vds) per SI unit of each transistor's parameter as {(polarity, name): (transistors, 4)}
    (vds_sensitivities), planted the within-die sigmas and die-to-die legs in SI and signs the fast
    direction of each type and parameter, both (2, 4). A missing or non-finite input fails its device.
    """
    floor = thermal_floor(temperature)
    checks = []
    for index, polarity in enumerate(POLARITIES):
        for names in SATURATED.values():
            for name in names:
                nominal = vds.get(polarity, {}).get(name, math.nan)
                gradient = gradients.get((polarity, name))
                drop = math.nan if gradient is None else vds_drop(gradient, planted.within[index], planted.fast[index],
                                                                  planted.slow[index], signs[index])
                checks.append(WorstCheck(f"{flavour} {polarity} {name} Vds", float(nominal - drop), floor, "at least",
                                         drop))
    return checks


def margin(check):
    """A check's margin as a share of its limit, below zero where it fails and -inf where its value is not finite."""
    if not math.isfinite(check.value):
        return -math.inf
    if check.kind == "at least":
        return (check.value - check.limit) / check.limit
    return (check.limit - check.value) / check.limit


def least_margin(checks):
    """The check of least margin; one whose value is not finite comes first."""
    if not checks:
        raise OperatingPointError("no check to take the least margin of")
    return min(checks, key=margin)


def require(checks):
    failed = [check for check in checks if not check.passed]
    if failed:
        text = "; ".join(f"{check.name} is {check.value:.4g}, {check.kind} {check.limit:.4g}" for check in failed)
        raise OperatingPointError(f"operating point does not hold: {text}")
    return checks


def nominal(flavour, settings, temperature=TEMPERATURE, build=None):
    """The nominal testbenches: values, observables of the one copy, and the checks, which must all hold."""
    values = run_die(flavour, [{}], settings, "nominal", temperature, build, every_point=True)
    checks = require(operating_checks(values, flavour, temperature))
    return values, observables(values, 1)[0], checks


def fast_die(flavour, settings, phig, temperature=TEMPERATURE, build=None):
    """The checks on a die whose every transistor has PHIG moved by phig (V) in its fast direction."""
    signs = {polarity: settings.fast[polarity]["PHIG"] for polarity in POLARITIES}
    copy = {role: {"PHIG": signs[role.polarity] * phig} for role in roles()}
    values = run_die(flavour, [copy], settings, f"PHIG {1e3 * phig:.0f} mV fast", temperature, build,
                     every_point=True)
    return operating_checks(values, flavour, temperature)


# sensitivities

# Central differences of a quarter of the planted within-die sigma (EOT: 0.5%); the half step is run too,
# and the bias of the full step is taken as 4/3 of the difference between the two.
STEPS = {"PHIG": 3.75e-3, "U0": 0.0075, "XL": 0.125e-9, "EOT": 0.005}


def sensitivity_decks(flavour, settings, scale=1.0):
    """(decks, parameter, sign) for every parameter and sign, decks being one die's as decks() gives them.

    Copy i moves role i of both types and holds only the structure of that role. The hysteresis Vds is
    printed at every point, so the saturated devices' Vds sensitivities come from the same runs.
    """
    structure_roles = [(structure, role) for structure, names in ROLES.items() for role in names]
    found = []
    for parameter in PARAMETERS:
        for sign in (1, -1):
            copies = []
            for structure, role in structure_roles:
                delta = {parameter: sign * scale * STEPS[parameter]}
                copies.append({Role(polarity, structure, role): delta for polarity in POLARITIES})
            label = f"{parameter} {'+' if sign > 0 else '-'}{scale * STEPS[parameter]:.4g}"
            only = [(structure,) for structure, _ in structure_roles]
            found.append((decks(flavour, copies, settings, label, every_point=True, only=only), parameter, sign))
    return found, structure_roles


def sensitivities(results, structure_roles, scale=1.0):
    """Observable change per SI unit of each transistor's parameter: {(polarity, structure, role): (n, 4)}."""
    by_sign = {(parameter, sign): values for (parameter, sign), values in results.items()}
    found = {}
    for polarity in POLARITIES:
        for index, (structure, role) in enumerate(structure_roles):
            columns = []
            only = [(name,) for name, _ in structure_roles]
            for parameter in PARAMETERS:
                plus = observables(by_sign[(parameter, 1)], len(structure_roles), only)[index][polarity][structure]
                minus = observables(by_sign[(parameter, -1)], len(structure_roles), only)[index][polarity][structure]
                columns.append((plus - minus) / (2 * scale * STEPS[parameter]))
            found[(polarity, structure, role)] = np.column_stack(columns)
    return found


def vds_sensitivities(results, structure_roles, scale=1.0):
    """Change of each saturated device's abs(Vds) per SI unit of each transistor's parameter.

    Returns {(polarity, name): (transistors, 4)}, a row for each role of the device's structure in the
    order of ROLES, from the same merged results as sensitivities().
    """
    by_sign = {(parameter, sign): values for (parameter, sign), values in results.items()}
    rows = {}
    for polarity in POLARITIES:
        for index, (structure, _) in enumerate(structure_roles):
            if structure not in SATURATED:
                continue
            columns = {}
            for parameter in PARAMETERS:
                plus = saturated_vds(by_sign[(parameter, 1)], polarity, index, (structure,))
                minus = saturated_vds(by_sign[(parameter, -1)], polarity, index, (structure,))
                for name in SATURATED[structure]:
                    columns.setdefault(name, []).append((plus[name] - minus[name]) / (2 * scale * STEPS[parameter]))
            for name, column in columns.items():
                rows.setdefault((polarity, name), []).append(column)
    return {key: np.array(found) for key, found in rows.items()}


# Noise that the decks leave on each observable, as an sd: 1.5 times the largest deck noise of R, L and SL
# at the fixed seed and of R and L at four other seeds (population.deck_noise, every copy of twenty dies
# solved again in a die of its own), rounded up.
RESOLUTION = {
    "reference": (4e-9, 4e-9, 3e-10, 5e-9, 5e-9, 4e-10),
    "cascode": (3e-7, 3e-5, 2e-7, 2e-6, 2e-9, 3e-8),
    "hysteresis": (2e-8, 7e-9),
    "linear": (3e-10,),
}


def structures(found, hessians=None):
    """Structure of every structure and type, named "nfet cascode" and so on."""
    built = []
    for polarity in POLARITIES:
        for structure, names in ROLES.items():
            transistors = tuple(Transistor(role, polarity, found[(polarity, structure, role)]) for role in names)
            hessian = None if hessians is None else hessians[(polarity, structure)]
            built.append(Structure(f"{polarity} {structure}", polarity, OBSERVABLES[structure], transistors, hessian,
                                   RESOLUTION[structure]))
    return built


def _read_arrays(path, name):
    """{key split at "/": array} of one table of the JSON that imsep population writes."""
    try:
        data = json.loads(Path(path).read_text())
        return {tuple(key.split("/")): np.array(value, dtype=float) for key, value in data[name].items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise spice.SimulationError(f"{name} in {path} do not read ({error!r})") from None


def read_hessians(path):
    """Hessians by (type, structure)."""
    return _read_arrays(path, "hessians")


def read_sensitivities(path):
    """Sensitivities as structures() takes them."""
    return _read_arrays(path, "sensitivities")


def die_observables():
    return [(f"{polarity} {structure}", name) for polarity in POLARITIES for structure, name in DIE_OBSERVABLES]


def _merged(results, found):
    """Values of each die's decks, merged, keyed by parameter and sign."""
    return {(parameter, sign): values for (_, parameter, sign), values in zip(found, merged_decks(results))}


def run_sensitivity_decks(flavour, settings, scale=1.0, jobs=None):
    """Merged values of the sensitivity decks by (parameter, sign), their copies' (structure, role), and
    ngspice seconds."""
    found, structure_roles = sensitivity_decks(flavour, settings, scale)
    results = pool.run_decks([pair for die_decks, _, _ in found for pair in die_decks], jobs,
                             label=f"{flavour} sensitivities at {scale:g} of the step")
    return _merged(results, found), structure_roles, sum(taken for _, taken in results)


def measure_sensitivities(flavour, settings, jobs=None):
    """Sensitivities at the full step, the bias of each entry estimated from the half step, the saturated
    devices' Vds sensitivities at the full step (vds_sensitivities), and ngspice seconds.

    The bias of a central difference falls with the square of its step, so the full step's bias is 4/3 of
    its difference from the half step's result, which holds the printed results' rounding too. It is given
    relative to the largest entry of the same observable in the structure, because entries near zero have
    no relative error worth stating.
    """
    by_scale, seconds = {}, 0.0
    for scale in (1.0, 0.5):
        merged, structure_roles, taken = run_sensitivity_decks(flavour, settings, scale, jobs)
        by_scale[scale] = sensitivities(merged, structure_roles, scale)
        seconds += taken
        if scale == 1.0:
            vds = vds_sensitivities(merged, structure_roles, scale)

    full, half = by_scale[1.0], by_scale[0.5]
    bias = {}
    for key, values in full.items():
        polarity, structure, _ = key
        largest = np.max(np.abs(np.stack([found for (other, name, _), found in full.items()
                                          if other == polarity and name == structure])), axis=(0, 2))
        bias[key] = 4 / 3 * (values - half[key]) / np.where(largest > 0, largest, np.inf)[:, None]
    return full, bias, vds, seconds


# Hessians

# One planted within-die sigma, so a second difference stands well above the 2 uV noise of a Vgs. EOT is
# planted only die to die, so its step is one die-to-die leg: at 2% the die-by-within terms, taken out to
# EOT deltas of 35%, left nfet EOT a within-die sigma of 10.6% of its leg in the R population, at 10% 6.4%.
HESSIAN_STEPS = {"PHIG": 15e-3, "U0": 0.03, "XL": 0.5e-9, "EOT": 0.10}

# copies of a Hessian deck, its nominal copy among them
HESSIAN_COPIES = 24


def hessian_variables(structure):
    """(role, parameter) of every variable of a structure, role-major."""
    return [(role, parameter) for role in ROLES[structure] for parameter in PARAMETERS]


def hessian_steps(structure):
    return np.array([HESSIAN_STEPS[parameter] for _, parameter in hessian_variables(structure)])


def _moves(count):
    """Every variable moved alone either way, then every pair a < b moved together either way."""
    moves = [((variable, sign),) for variable in range(count) for sign in (1, -1)]
    moves += [((first, sign), (second, sign)) for first in range(count) for second in range(first + 1, count)
              for sign in (1, -1)]
    return moves


def _describe(structure, move):
    variables = hessian_variables(structure)
    return ", ".join(f"{'+' if sign > 0 else '-'}{'/'.join(variables[index])}" for index, sign in move) or "nominal"


def hessian_layout(held=tuple(ROLES)):
    """The copies of each Hessian deck as (structures, move), a move being ((variable, sign), ...).

    The first copy of every deck is nominal and holds every structure of held, so a deck of every part is
    built whenever held has a structure of each part (the default does).
    """
    varied = [((structure,), move) for structure in held
              for move in _moves(len(ROLES[structure]) * len(PARAMETERS))]
    size = HESSIAN_COPIES - 1
    return [[(tuple(held), ())] + varied[start:start + size] for start in range(0, len(varied), size)]


def _hessian_copy(structure, move):
    """{Role: SI deltas} of both types; two variables of one role share its deltas."""
    variables = hessian_variables(structure)
    copy = {}
    for index, sign in move:
        role, parameter = variables[index]
        for polarity in POLARITIES:
            copy.setdefault(Role(polarity, structure, role), {})[parameter] = sign * HESSIAN_STEPS[parameter]
    return copy


def hessian_decks(flavour, settings):
    """The decks of every Hessian die, as decks() gives them, and the layout of their copies."""
    layout = hessian_layout()
    found = []
    for number, copies in enumerate(layout):
        varied = [_hessian_copy(held[0], move) if move else {} for held, move in copies]
        found.append(decks(flavour, varied, settings, f"Hessian {number + 1} of {len(layout)}",
                           only=[held for held, _ in copies]))
    return found, layout


def _deck_observables(values, copies, number):
    """Observables of one deck's copies. A missing value or a lost fold is reported with its copy's move."""
    try:
        return observables(values, len(copies), [held for held, _ in copies])
    except spice.SimulationError as error:
        text = str(error.args[0])
        found = re.search(r"(nfet|pfet) copy (\d+)", text)
        if not found or int(found.group(2)) >= len(copies):
            raise
        held, move = copies[int(found.group(2))]
        raise spice.SimulationError(f"Hessian deck {number + 1}, {found.group(1)} {'/'.join(held)} at "
                                    f"{_describe(held[0], move)}: {text}") from None


def _hessian(seen, centre, polarity, structure):
    steps = hessian_steps(structure)

    def value(*move):
        if move not in seen:
            raise ValueError(f"Hessian results have no {polarity} {structure} at {_describe(structure, move)}")
        return seen[move]

    hessian = np.empty((len(centre), len(steps), len(steps)))
    for first in range(len(steps)):
        plus, minus = value((first, 1)), value((first, -1))
        hessian[:, first, first] = (plus - 2 * centre + minus) / steps[first] ** 2
        for second in range(first + 1, len(steps)):
            paired = (value((first, 1), (second, 1)) + value((first, -1), (second, -1)) - plus - minus
                      - value((second, 1)) - value((second, -1)) + 2 * centre)
            hessian[:, first, second] = hessian[:, second, first] = paired / (2 * steps[first] * steps[second])
    return hessian


def hessians(results, layout):
    """Second derivatives of every observable per SI unit of two variables: {(polarity, structure): (n, m, m)}.

    results holds the merged values of each deck of layout. The diagonal is the central second difference
    and an entry off it is (f(+a,+b) + f(-a,-b) - f(+a) - f(-a) - f(+b) - f(-b) + 2 f0) / (2 h_a h_b), both
    exact for a quadratic and free of third-order terms. f0 is the mean of the decks' nominal copies.
    """
    if len(results) != len(layout):
        raise ValueError(f"{len(results)} Hessian results for {len(layout)} decks")
    seen, nominals = {}, {}
    for number, (values, copies) in enumerate(zip(results, layout)):
        found = _deck_observables(values, copies, number)
        for index, (held, move) in enumerate(copies):
            for polarity in POLARITIES:
                for structure in held:
                    observed = found[index][polarity][structure]
                    if not np.all(np.isfinite(observed)):
                        raise ValueError(f"Hessian deck {number + 1}: {polarity} {structure} at "
                                         f"{_describe(structure, move)} is not finite ({observed})")
                    if move:
                        seen.setdefault((polarity, structure), {})[move] = observed
                    else:
                        nominals.setdefault((polarity, structure), []).append(observed)

    built = {}
    for polarity, structure in seen:
        if (polarity, structure) not in nominals:
            raise ValueError(f"Hessian results have no nominal {polarity} {structure}")
        centre = np.mean(nominals[(polarity, structure)], axis=0)
        built[(polarity, structure)] = _hessian(seen[(polarity, structure)], centre, polarity, structure)
    return built


def measure_hessians(flavour, settings, jobs=None):
    """Hessians of every structure and type as hessians gives them, and ngspice seconds."""
    found, layout = hessian_decks(flavour, settings)
    results = pool.run_decks([pair for die_decks in found for pair in die_decks], jobs,
                             label=f"{flavour} Hessians")
    return hessians(merged_decks(results), layout), sum(taken for _, taken in results)


# die-level response

# Every transistor of a copy takes the same delta, on a three-level design over the range a die delta is
# expected in (3.5 times the largest planted leg), and at half that range on every axis and in every plane
# of two parameters. A quartic fitted over both stands for the die averages, because local Hessians at one
# within-die sigma extrapolate badly to an EOT delta of 35%. The half-range points tell the pure cubes and
# fourth powers and x_a^3 x_b from the lower terms, and the rest of a half-range grid moved no figure of
# R or SL by more than 0.12 points.
DIE_RANGE = {"PHIG": 0.0525, "U0": 0.105, "XL": 3.5e-9, "EOT": 0.35}
DIE_STRUCTURES = ("reference", "cascode", "hysteresis")


# Points where dies lie, to measure the quartic's misfit there. The design's points take only two sizes
# of delta, on which many higher terms can not be told from the quartic's own, so its residuals
# understated the misfit at the R dies by up to four times.
DIE_CHECKS = 24


def die_design():
    """(113, 4) SI deltas of PHIG, U0, XL and EOT: every corner, edge and face of the range and its centre,
    then the points of the same grid at half the range that move one or two parameters."""
    levels = list(itertools.product((-1.0, 0.0, 1.0), repeat=len(PARAMETERS)))
    levels += [tuple(0.5 * level for level in point) for point in levels if 1 <= np.count_nonzero(point) <= 2]
    return np.array(levels) * np.array([DIE_RANGE[parameter] for parameter in PARAMETERS])


def die_checks():
    """(DIE_CHECKS, 4) SI deltas drawn normal with the largest planted leg as sd, a third and a half of
    DIE_RANGE / 3.5, from a seed of their own."""
    rng = pool.study_rng("die response check")
    return rng.standard_normal((DIE_CHECKS, len(PARAMETERS))) * np.array(
        [DIE_RANGE[parameter] / 3.5 for parameter in PARAMETERS])


def measure_die_response(flavour, settings, jobs=None):
    """(points (N, 4), {type: (N, die-level observables)}, ngspice seconds), both types moved alike.

    The points are die_design() and then die_checks().
    """
    design = np.vstack([die_design(), die_checks()])
    copies = [{role: dict(zip(PARAMETERS, map(float, point))) for role in roles() if role.structure in DIE_STRUCTURES}
              for point in design]
    size = HESSIAN_COPIES
    groups = [range(start, min(start + size, len(copies))) for start in range(0, len(copies), size)]
    found = [decks(flavour, [copies[index] for index in group], settings,
                   f"die response {number + 1} of {len(groups)}", only=[DIE_STRUCTURES] * len(group))
             for number, group in enumerate(groups)]
    results = pool.run_decks([pair for die_decks in found for pair in die_decks], jobs,
                             label=f"{flavour} die response")

    values = {polarity: np.empty((len(design), len(DIE_OBSERVABLES))) for polarity in POLARITIES}
    for group, merged in zip(groups, merged_decks(results)):
        by_copy = observables(merged, len(group), [DIE_STRUCTURES] * len(group))
        for offset, index in enumerate(group):
            for polarity in POLARITIES:
                for column, (structure, name) in enumerate(DIE_OBSERVABLES):
                    value = by_copy[offset][polarity][structure][OBSERVABLES[structure].index(name)]
                    if not math.isfinite(value):
                        raise spice.SimulationError(f"die response {polarity} {structure} {name} at "
                                                    f"{design[index].tolist()} is {value}")
                    values[polarity][index, column] = value
    return design, values, sum(taken for _, taken in results)


def read_die_response(path):
    """(points, {type: values}) from the JSON that imsep population writes, as measure_die_response gives."""
    try:
        data = json.loads(Path(path).read_text())["die_response"]
        return (np.array(data["design"], dtype=float),
                {polarity: np.array(data["values"][polarity], dtype=float) for polarity in POLARITIES})
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise spice.SimulationError(f"die response in {path} does not read ({error!r})") from None

"""Stage 1: the sign design, the fit of FF and SS deltas, corner cards and their replay."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import lmfit
import numpy as np
from joblib import Parallel, delayed
from scipy.stats import qmc

from imsep import config, kit, pool, spice
from imsep.corners import devices

ROOT = devices.ROOT
LIMITS = ROOT / "signoff" / "imsep.limits.toml"

# The 17-run table of "Extraction of Device Variation Using Circuit Variation Analysis" (section "Extraction
# of inter-die process variation"), with its four columns read as PHIG, U0, XL and EOT.
SIGN_DESIGN = (
    "0000",
    "++++",
    "+++-",
    "++-+",
    "++--",
    "+-++",
    "+-+-",
    "+--+",
    "+---",
    "-+++",
    "-++-",
    "-+-+",
    "-+--",
    "--++",
    "--+-",
    "---+",
    "----",
)
CORNER_ROWS = {1: "ff", 16: "ss"}
KIT_CORNERS = ("tt", "ff", "ss")


class FitError(Exception):
    pass


def bound_pct():
    """The corner_replay bound of the locked specification."""
    try:
        rows = tomllib.loads(LIMITS.read_text())["spec"]
    except (FileNotFoundError, KeyError, tomllib.TOMLDecodeError) as error:
        raise FitError(f"{LIMITS} gives no spec rows ({error})") from None
    for row in rows:
        if row.get("name") == "corner_replay":
            return float(row["max"])
    raise FitError(f"{LIMITS} has no corner_replay row")


def worst(values):
    """The largest magnitude, failing on NaN and on an empty list instead of picking by order."""
    values = list(values)
    if not values:
        raise FitError("no value to take the worst of")
    if any(not math.isfinite(value) for value in values):
        raise FitError("a value is not finite, so no worst can be taken")
    return max(abs(value) for value in values)


# sign design

def variables(settings):
    return [f"{leg}_{name}" for leg in ("fast", "slow") for name in settings.names()]


def row_variables(row, settings):
    """The variable each column of a row moves, or None for a column at nominal."""
    signs = SIGN_DESIGN[row]
    if len(signs) != len(settings.parameters):
        raise FitError(f"sign design row {row} has {len(signs)} columns for {len(settings.parameters)} parameters")
    legs = {"+": "fast", "-": "slow", "0": None}
    return [f"{legs[sign]}_{name}" if legs[sign] else None for sign, name in zip(signs, settings.names())]


def row_deltas(row, deltas, settings, direction):
    """Signed card deltas of a row: + is the fast delta in the fast direction, - the slow one against it."""
    signed = {}
    for variable, name in zip(row_variables(row, settings), settings.names()):
        if variable is None:
            signed[name] = 0.0
            continue
        towards = direction[name] if variable.startswith("fast") else -direction[name]
        signed[name] = towards * deltas[variable]
    return signed


def row_card(tt_card, row, deltas, settings, direction):
    return devices.varied_card(tt_card, settings.parameters, row_deltas(row, deltas, settings, direction))


# fast directions

def directions(settings, flavours=tuple(kit.FLAVOURS), build=None):
    """Sign of the card change that raises Ion at TT, 25 C, with the relative Ion change per step (R card).

    Each parameter is moved by one step each way. Every flavour must agree, or the direction is an error.
    """
    found, changes = {}, {}
    for polarity in devices.POLARITIES:
        signs = {}
        for flavour in flavours:
            device = devices.Device(polarity, flavour)
            tt = devices.kit_card(device)
            cards = {"tt": tt}
            for parameter in settings.parameters:
                for way, sign in (("up", 1), ("down", -1)):
                    cards[f"{parameter.name.lower()}_{way}"] = devices.varied_card(
                        tt, [parameter], {parameter.name: sign * parameter.step})
            figures = devices.measure(device, cards, (25,), build=build)
            nominal = figures["tt"][25]["ion"]
            for parameter in settings.parameters:
                name = parameter.name.lower()
                change = (figures[f"{name}_up"][25]["ion"] - figures[f"{name}_down"][25]["ion"]) / (2 * nominal)
                if change == 0:
                    raise FitError(f"{device.label()}: Ion does not move with {parameter.name}")
                sign = 1 if change > 0 else -1
                if signs.setdefault(parameter.name, sign) != sign:
                    raise FitError(f"{polarity}: the fast direction of {parameter.name} differs between flavours")
                if flavour == "R":
                    changes[(polarity, parameter.name)] = change
        found[polarity] = signs
    return found, changes


# fit

@dataclass
class Start:
    index: int
    initial: dict
    deltas: dict = field(default_factory=dict)
    residuals: dict = field(default_factory=dict)     # corner -> temperature -> figure -> relative error
    worst_corner: float = math.inf                     # % over the corner figures
    worst_all: float = math.inf                        # % over all eight figures
    evaluations: int = 0
    message: str = ""


@dataclass
class Fit:
    device: devices.Device
    best: Start
    starts: list
    spread: dict          # variable -> (low, high) over passing starts
    condition: dict       # corner -> (condition number, smallest singular value), column-normalised
    passing: int


class Problem:
    """Rows 1 and 16 of one device type and flavour against the kit's FF and SS figures."""

    def __init__(self, device, settings, target, temperatures, build=None, trusted=None):
        self.device = device
        self.settings = settings
        self.target = target
        self.temperatures = tuple(temperatures)
        self.build = build
        self.trusted = trusted
        self.tt = devices.kit_card(device)
        self.direction = settings.fast[device.polarity]
        self.names = variables(settings)
        self.memo = {}

    def cards(self, deltas):
        return {row: row_card(self.tt, row, deltas, self.settings, self.direction) for row in CORNER_ROWS}

    def simulate(self, cards):
        """Figures of card texts, running the ones not yet seen in one deck."""
        missing = {f"c{index}": card for index, card in enumerate(dict.fromkeys(cards)) if card not in self.memo}
        if missing:
            figures = devices.measure(self.device, missing, self.temperatures, build=self.build,
                                      trusted=self.trusted)
            for name, card in missing.items():
                self.memo[card] = figures[name]
        return [self.memo[card] for card in cards]

    def errors(self, figures, corner):
        return {t: {f: figures[t][f] / self.target[corner][t][f] - 1 for f in devices.FIGURES}
                for t in self.temperatures}

    def part(self, figures, corner):
        errors = self.errors(figures, corner)
        return np.array([errors[t][f] for t in self.temperatures for f in devices.FIGURES])

    def residual(self, deltas):
        cards = self.cards(deltas)
        figures = self.simulate(list(cards.values()))
        return np.concatenate([self.part(found, CORNER_ROWS[row]) for row, found in zip(cards, figures)])

    def jacobian(self, deltas):
        """Forward differences of the residuals, with every moved card in one deck."""
        base = self.cards(deltas)
        moved = {}
        for name, parameter in zip(self.names, 2 * list(self.settings.parameters)):
            step = parameter.step if deltas[name] + parameter.step <= parameter.limit else -parameter.step
            shifted = dict(deltas, **{name: deltas[name] + step})
            for row in CORNER_ROWS:
                if name in row_variables(row, self.settings):
                    moved[(name, row)] = (step, row_card(self.tt, row, shifted, self.settings, self.direction))
        cards = list(base.values()) + [card for _, card in moved.values()]
        figures = dict(zip(cards, self.simulate(cards)))
        size = len(self.temperatures) * len(devices.FIGURES)
        matrix = np.zeros((size * len(CORNER_ROWS), len(self.names)))
        for (name, row), (step, card) in moved.items():
            position = list(CORNER_ROWS).index(row)
            corner = CORNER_ROWS[row]
            change = self.part(figures[card], corner) - self.part(figures[base[row]], corner)
            matrix[position * size:(position + 1) * size, self.names.index(name)] = change / step
        return matrix

    def condition(self, deltas):
        """Condition of each corner row's Jacobian over the deltas that the row moves."""
        matrix = self.jacobian(deltas)
        size = len(self.temperatures) * len(devices.FIGURES)
        found = {}
        for position, row in enumerate(CORNER_ROWS):
            used = [self.names.index(v) for v in row_variables(row, self.settings) if v]
            found[CORNER_ROWS[row]] = normalised_condition(matrix[position * size:(position + 1) * size][:, used])
        return found


def best_start(starts):
    """The start with the least worst error over the corner figures, then over all eight."""
    if not starts:
        raise FitError("no start to choose from")
    for start in starts:
        if not (math.isfinite(start.worst_corner) and math.isfinite(start.worst_all)):
            raise FitError(f"start {start.index} has no finite worst error")
    return min(starts, key=lambda start: (start.worst_corner, start.worst_all))


def within(starts, bound):
    """The starts whose worst error over the corner figures is at most the bound, in %."""
    return [start for start in starts if start.worst_corner <= bound]


def spread(starts):
    """Least and greatest value of each delta over the given starts; empty without a start."""
    if not starts:
        return {}
    return {name: (min(s.deltas[name] for s in starts), max(s.deltas[name] for s in starts))
            for name in starts[0].deltas}


def normalised_condition(block):
    """Condition number and smallest singular value of a Jacobian with every column scaled to unit length."""
    block = np.asarray(block, float)
    norms = np.linalg.norm(block, axis=0)
    if block.size == 0 or np.any(norms == 0) or not np.all(np.isfinite(block)):
        return math.inf, 0.0
    values = np.linalg.svd(block / norms, compute_uv=False)
    if values[-1] == 0:
        return math.inf, 0.0
    return float(values[0] / values[-1]), float(values[-1])


def _worsts(errors):
    corner = worst(errors[c][t][f] for c in errors for t in errors[c] for f in devices.CORNER_FIGURES)
    every = worst(errors[c][t][f] for c in errors for t in errors[c] for f in devices.FIGURES)
    return 100 * corner, 100 * every


def start_points(settings):
    """The fixed starts: Halton points after the origin, as shares of each limit, the same for both legs."""
    shares = qmc.Halton(d=len(settings.parameters), scramble=False).random(settings.starts + 1)[1:]
    starts = []
    for share in shares:
        point = {}
        for leg in ("fast", "slow"):
            for parameter, fraction in zip(settings.parameters, share):
                point[f"{leg}_{parameter.name}"] = float(fraction * parameter.limit)
        starts.append(point)
    return starts


def fit_start(device, settings, target, temperatures, index, initial, build=None, trusted=None):
    problem = Problem(device, settings, target, temperatures, build, trusted)
    limits = {name: parameter.limit for name, parameter in zip(problem.names, 2 * list(settings.parameters))}
    params = lmfit.Parameters()
    for name in problem.names:
        params.add(name, value=initial[name], min=0.0, max=limits[name])

    def values(pars):
        return {name: float(pars[name].value) for name in problem.names}

    minimizer = lmfit.Minimizer(lambda pars: problem.residual(values(pars)), params)
    result = minimizer.minimize(method="least_squares", jac=lambda pars, **_: problem.jacobian(values(pars)),
                                max_nfev=settings.evaluations, x_scale="jac")
    deltas = snapped(values(result.params), settings)
    cards = problem.cards(deltas)
    figures = dict(zip(cards, problem.simulate(list(cards.values()))))
    errors = {CORNER_ROWS[row]: problem.errors(figures[row], CORNER_ROWS[row]) for row in CORNER_ROWS}
    return Start(index, initial, deltas, errors, *_worsts(errors), evaluations=int(result.nfev),
                 message=str(result.message))


def snapped(deltas, settings):
    """Deltas within a hundredth of a step of zero are on their bound, and are reported as zero."""
    steps = {f"{leg}_{p.name}": p.step for leg in ("fast", "slow") for p in settings.parameters}
    return {name: 0.0 if value < steps[name] / 100 else value for name, value in deltas.items()}


def kit_figures(device, temperatures, build=None):
    cards = {corner: devices.kit_card(device, corner) for corner in KIT_CORNERS}
    return devices.measure(device, cards, temperatures, build=build)


def fit_all(settings, flavours, temperatures=devices.TEMPERATURES, jobs=None, progress=None):
    """Every start of every device type and flavour, run in parallel; the fits by device."""
    build = spice.build_dir()
    trusted = spice.cache_trusted()
    chosen = [devices.Device(p, f) for f in flavours for p in devices.POLARITIES]
    targets = {device: kit_figures(device, temperatures, build) for device in chosen}
    starts = start_points(settings)
    tasks = [(device, index, initial) for device in chosen for index, initial in enumerate(starts)]
    say = progress or (lambda text: None)
    say(f"corners: {len(tasks)} fits ({len(chosen)} devices, {len(starts)} starts) on {jobs or pool.cores()} workers")
    results = []
    runner = Parallel(n_jobs=jobs or pool.cores(), backend="loky", return_as="generator")
    for result in runner(delayed(fit_start)(device, settings, targets[device], temperatures, index, initial, build,
                                            trusted)
                         for device, index, initial in tasks):
        results.append(result)
        say(f"corners: {len(results)} of {len(tasks)} fits done")

    bound = bound_pct()
    fits = {}
    for device in chosen:
        own = [result for (owner, _, _), result in zip(tasks, results) if owner == device]
        best = best_start(own)
        passing = within(own, bound)
        problem = Problem(device, settings, targets[device], temperatures, build)
        fits[device] = Fit(device, best, own, spread(passing), problem.condition(best.deltas), len(passing))
        say(f"corners: {device.label()} worst {best.worst_corner:.2f}% over Ion, Vth, gm and gds, "
            f"{best.worst_all:.2f}% over all eight figures, {len(passing)} of {len(own)} starts within {bound:g}%")
    return fits, targets


# corner cards

def card_path(folder, flavour, corner):
    return Path(folder) / f"asap7_{flavour}_{corner}_fit.pm"


def write_cards(fits, settings, folder, command, temperatures=devices.TEMPERATURES):
    """One file a flavour and corner, with the fitted nfet and pfet cards under the kit's model names.

    command, with {flavour} in it, names the run that fits that flavour alone, which gives the same card
    whatever other flavours the run held.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for flavour in [f for f in kit.FLAVOURS if any(device.flavour == f for device in fits)]:
        for row, corner in CORNER_ROWS.items():
            lines = [f"* ASAP7 {flavour} {corner.upper()} corner fitted by imsep stage 1: the kit's TT cards "
                     f"({kit.CORNER_CARDS['tt']}) with {', '.join(settings.names()[:-1])} and {settings.names()[-1]} replaced",
                     f"* generated by `{command.format(flavour=flavour)}`, fitted at "
                     f"{', '.join(f'{t:g}' for t in temperatures)} C; "
                     "edit the generator, not this file", "*"]
            cards = []
            for polarity in devices.POLARITIES:
                fit = fits[devices.Device(polarity, flavour)]
                signed = row_deltas(row, fit.best.deltas, settings, settings.fast[polarity])
                described = ", ".join(f"{name} {signed[name]:+.4g} {p.unit}"
                                      for name, p in zip(settings.names(), settings.parameters))
                lines.append(f"* {fit.device.model}: {described}")
                tt = devices.kit_card(fit.device)
                cards.append(row_card(tt, row, fit.best.deltas, settings, settings.fast[polarity]))
            path = card_path(folder, flavour, corner)
            config.write_whole(path, "\n".join(lines) + "\n\n" + "\n".join(cards))
            written.append(path)
    return written


# replay

def replay_cards(device, settings, folder):
    """All 17 rows of a device, rows 1 and 16 as written and the others built from their four values."""
    tt = devices.kit_card(device)
    written = {row: kit.model_card_text(device.model, path=card_path(folder, device.flavour, corner))
               for row, corner in CORNER_ROWS.items()}
    values = {}
    for column, parameter in enumerate(settings.parameters):
        for row, card in written.items():
            value = kit.card_value(card, parameter.card)
            if not math.isfinite(value):
                raise FitError(f"{card_path(folder, device.flavour, CORNER_ROWS[row])}: {parameter.card} is {value}")
            values[(parameter.name, SIGN_DESIGN[row][column])] = value
        if len({SIGN_DESIGN[row][column] for row in written}) != 2:
            raise FitError(f"rows {', '.join(map(str, written))} give {parameter.name} only one sign")
    cards = {}
    for row, signs in enumerate(SIGN_DESIGN):
        if row in written:
            cards[f"r{row}"] = written[row]
            continue
        chosen = {}
        for sign, parameter in zip(signs, settings.parameters):
            chosen[parameter.card] = kit.card_value(tt, parameter.card) if sign == "0" else values[(parameter.name, sign)]
        cards[f"r{row}"] = kit.with_values(tt, chosen)
    for corner in KIT_CORNERS:
        cards[f"kit_{corner}"] = devices.kit_card(device, corner)
    return cards


@dataclass
class Replay:
    device: devices.Device
    figures: dict         # card name (r0..r16, kit_tt, kit_ff, kit_ss) -> temperature -> figure -> value
    errors: dict          # ff or ss -> temperature -> figure -> relative error


def replay(settings, folder, flavours=tuple(kit.FLAVOURS), temperatures=devices.TEMPERATURES, jobs=None):
    chosen = [devices.Device(p, f) for f in flavours for p in devices.POLARITIES]
    decks = []
    for device in chosen:
        cards = replay_cards(device, settings, folder)
        decks.append(devices.deck(device, cards, temperatures) + (list(cards),))
    results = pool.run_decks([(text, expected) for text, expected, _ in decks], jobs, label="replay")
    replays = []
    for device, (_, _, names), (values, _) in zip(chosen, decks, results):
        figures = devices.read(values, names, temperatures)
        errors = {corner: {t: {f: figures[f"r{row}"][t][f] / figures[f"kit_{corner}"][t][f] - 1
                               for f in devices.FIGURES} for t in temperatures}
                  for row, corner in CORNER_ROWS.items()}
        replays.append(Replay(device, figures, errors))
    return replays


def replay_figures(replays):
    """The bench's figures in %: the corner row's worst over Ion, Vth, gm and gds, and each figure's worst."""
    figures = {"replay_error_pct": 100 * worst(
        r.errors[c][t][f] for r in replays for c in r.errors for t in r.errors[c] for f in devices.CORNER_FIGURES)}
    for figure in devices.FIGURES:
        figures[f"{figure}_error_pct"] = 100 * worst(
            r.errors[c][t][figure] for r in replays for c in r.errors for t in r.errors[c])
    return figures

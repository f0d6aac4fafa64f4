"""Process parameters, varied model cards and the figures of one fin-3 transistor."""

import math
from dataclasses import dataclass
from pathlib import Path

from imsep import config, kit, spice

ROOT = config.ROOT

FIGURES = ("ion", "vth", "gm", "gds", "idlin", "swing", "cgg", "ion40")
CORNER_FIGURES = ("ion", "vth", "gm", "gds")
TEMPERATURES = (-40, 25, 125)
JUNCTION = (-40, 125)
POLARITIES = ("nfet", "pfet")

VDD = 0.7
DRAIN_LINEAR = 0.05
DIFFERENCE = 0.005
LENGTH = 20e-9
LONG_LENGTH = 40e-9
NFIN = 3
FREQUENCY = 1e6
SWEEP_FROM = -0.2
SWEEP_STEP = 0.001

ANALYSES = ("linear", "saturation", "output", "capacitance")

# Tight enough for the fit's finite differences; abstol=1e-14 left the sweep's first operating point singular
OPTIONS = "reltol=1e-6 abstol=1e-12 vntol=1e-9 " + spice.LIMITS


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class Parameter:
    name: str
    card: str
    unit: str
    unit_value: float
    change: str           # shift or scale
    limit: float
    step: float

    def apply(self, value, delta):
        """The card value after a signed delta in this parameter's unit."""
        if self.change == "shift":
            return value + delta * self.unit_value
        return value * (1 + delta * self.unit_value)


@dataclass(frozen=True)
class Settings:
    parameters: tuple
    fast: dict            # polarity -> {parameter: +1 or -1}
    evaluations: int
    starts: int
    path: Path

    def names(self):
        return [parameter.name for parameter in self.parameters]


def _config_error(path, text):
    return ParameterError(f"{path}: {text}")


def settings(path=None):
    """config/params.toml, checked on load; every error names the file and the key."""
    path = Path(path or ROOT / "config" / "params.toml")
    try:
        data = config.read_toml(path, "parameter file")
    except config.ConfigError as error:
        raise ParameterError(str(error)) from None

    parameters = []
    for name, entry in data.get("parameter", {}).items():
        try:
            parameter = Parameter(name, str(entry["card"]), str(entry["unit"]), float(entry["unit_value"]),
                                  str(entry["change"]), float(entry["limit"]), float(entry["step"]))
        except KeyError as missing:
            raise _config_error(path, f"parameter.{name} has no {missing}") from None
        except (TypeError, ValueError):
            raise _config_error(path, f"parameter.{name} holds a value of the wrong type") from None
        if parameter.change not in ("shift", "scale"):
            raise _config_error(path, f"parameter.{name}.change is {parameter.change!r}, not shift or scale")
        if not 0 < parameter.step < parameter.limit:
            raise _config_error(path, f"parameter.{name} needs 0 < step < limit")
        parameters.append(parameter)
    if not parameters:
        raise _config_error(path, "no [parameter.*] table")

    fast = {}
    for polarity in POLARITIES:
        signs = data.get("fast", {}).get(polarity)
        if not isinstance(signs, dict):
            raise _config_error(path, f"fast.{polarity} is missing")
        if set(signs) != {parameter.name for parameter in parameters}:
            raise _config_error(path, f"fast.{polarity} must name exactly {', '.join(p.name for p in parameters)}")
        for name, sign in signs.items():
            if sign not in (-1, 1):
                raise _config_error(path, f"fast.{polarity}.{name} is {sign!r}, not -1 or 1")
        fast[polarity] = dict(signs)

    fit = data.get("fit", {})
    try:
        evaluations, starts = int(fit["evaluations"]), int(fit["starts"])
    except KeyError as missing:
        raise _config_error(path, f"fit.{missing.args[0]} is missing") from None
    if evaluations < 1 or starts < 1:
        raise _config_error(path, "fit.evaluations and fit.starts must be at least 1")
    return Settings(tuple(parameters), fast, evaluations, starts, path)


# devices and cards

@dataclass(frozen=True)
class Device:
    polarity: str
    flavour: str

    def __post_init__(self):
        if self.polarity not in POLARITIES:
            raise ParameterError(f"unknown device type {self.polarity!r}")
        if self.flavour not in kit.FLAVOURS:
            raise kit.KitError(f"unknown flavour {self.flavour!r}; the kit has {', '.join(kit.FLAVOURS)}")

    @property
    def model(self):
        return f"{'nmos' if self.polarity == 'nfet' else 'pmos'}_{kit.FLAVOURS[self.flavour]}"

    @property
    def sign(self):
        return 1 if self.polarity == "nfet" else -1

    def label(self):
        return f"{self.polarity} {self.flavour}"


def kit_card(device, process="tt"):
    return kit.model_card_text(device.model, process)


def varied_card(card, parameters, deltas):
    """The card with each named parameter moved by its signed delta; a zero delta leaves the value as it is."""
    values = {}
    for parameter in parameters:
        delta = deltas.get(parameter.name, 0.0)
        if not math.isfinite(delta):
            raise ParameterError(f"delta of {parameter.name} is {delta}")
        values[parameter.card] = parameter.apply(kit.card_value(card, parameter.card), delta)
    return kit.with_values(card, values)


def effective_width(card):
    """NFIN x (2 HFIN + TFIN) of a card, in metres."""
    return NFIN * (2 * kit.card_value(card, "hfin") + kit.card_value(card, "tfin"))


def temperature_label(temperature):
    return f"t{'m' if temperature < 0 else ''}{abs(temperature):g}"


def extrapolated(temperatures):
    return [t for t in temperatures if not JUNCTION[0] <= t <= JUNCTION[1]]


def _volts(value):
    return f"{value:.6g}"


def deck(device, cards, temperatures=TEMPERATURES):
    """One deck measuring every card of one device type at every temperature.

    cards maps a short name to a .model card of the device's type. The threshold and swing currents come
    from Weff of the kit's TT card, so every card is judged at the same current.
    """
    if not cards:
        raise ParameterError("a device deck needs at least one card")
    width = effective_width(kit_card(device))
    threshold_current = 100e-9 * width / LENGTH
    sign = device.sign
    levels = {
        "gate_from": _volts(sign * SWEEP_FROM), "gate_to": _volts(sign * (VDD + 2 * DIFFERENCE)),
        "gate_step": _volts(sign * SWEEP_STEP), "gate_on": _volts(sign * VDD),
        "gate_low": _volts(sign * (VDD - 2 * DIFFERENCE)), "gate_high": _volts(sign * (VDD + 2 * DIFFERENCE)),
        "drain_linear": _volts(sign * DRAIN_LINEAR), "drain_on": _volts(sign * VDD),
        "drain_low": _volts(sign * (VDD - 2 * DIFFERENCE)), "drain_high": _volts(sign * (VDD + 2 * DIFFERENCE)),
        "difference": _volts(sign * DIFFERENCE), "span": _volts(2 * DIFFERENCE), "frequency": f"{FREQUENCY:g}",
        "threshold_current": f"{threshold_current:.6g}", "swing_current": f"{threshold_current / 10:.6g}",
    }

    texts, pairs = [], []
    for name, card in cards.items():
        model = f"{name}_{device.model}"
        if kit.card_value(card, "type") != sign:
            raise ParameterError(f"card {name} is not of type {device.polarity}")
        texts.append(kit.with_values(card, {}, name=model))
        pairs.append(spice.render("device_pair.sp", card=name, model=model, length=f"{LENGTH * 1e9:g}n",
                                  long_length=f"{LONG_LENGTH * 1e9:g}n", nfin=NFIN))

    sweeps, expected = [], []
    for temperature in temperatures:
        blocks = {analysis: [] for analysis in ANALYSES}
        for name in cards:
            key = f"{name}.{temperature_label(temperature)}"
            for analysis in ANALYSES:
                blocks[analysis].append(spice.render(f"device_{analysis}.sp", card=name, key=key, sign=sign,
                                                     **levels))
            expected += [f"{key}.{figure}" for figure in FIGURES]
        sweeps.append(spice.render("device_sweeps.sp", temp=f"{temperature:g}",
                                   **{analysis: "\n".join(lines) for analysis, lines in blocks.items()}, **levels))

    text = spice.render("device.sp", model=device.model, flavour=device.flavour, count=len(cards),
                        temperatures=", ".join(f"{t:g}" for t in temperatures), options=OPTIONS,
                        cards="\n".join(texts), devices="\n".join(pairs), sweeps="\n".join(sweeps))
    return text, expected


def read(values, names, temperatures=TEMPERATURES):
    """Figures by card name and temperature: A, V, S, mV a decade and F."""
    found = {}
    for name in names:
        found[name] = {}
        for temperature in temperatures:
            key = f"{name}.{temperature_label(temperature)}"
            figures = {figure: values[f"{key}.{figure}"] for figure in FIGURES}
            for figure, value in figures.items():
                if not math.isfinite(value) or value <= 0:
                    raise spice.SimulationError(f"card {name} at {temperature:g} C: {figure} is {value:.4g}, "
                                                "not a positive number")
            found[name][temperature] = figures
    return found


def measure(device, cards, temperatures=TEMPERATURES, build=None, trusted=None):
    text, expected = deck(device, cards, temperatures)
    return read(spice.run(text, expected, build=build, trusted=trusted), list(cards), temperatures)

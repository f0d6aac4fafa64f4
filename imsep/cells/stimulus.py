"""What every cell deck shares: the configuration, the corner, the input ramp and the starting node levels."""

from dataclasses import dataclass, field
from pathlib import Path

from imsep import config, kit

START_PS = 10.0


class CharacterisationError(Exception):
    pass


def settings(path=None):
    """config/liberty.toml, checked; the Liberty header and every arc deck are written from it."""
    path = Path(path or config.ROOT / "config" / "liberty.toml")
    return config.check_liberty(config.read_toml(path, "Liberty configuration"), path)


def corner(name, config=None):
    config = config or settings()
    for entry in config["corner"]:
        if entry["name"] == name:
            return entry
    known = ", ".join(entry["name"] for entry in config["corner"])
    raise CharacterisationError(f"unknown corner {name!r}; the configuration has {known}")


def thresholds_of(thresholds):
    return thresholds if thresholds is not None else settings()["thresholds"]


@dataclass(frozen=True)
class Edge:
    state: object          # logic.SideState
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
    thresholds: dict = field(default_factory=lambda: thresholds_of(None))

    @property
    def name(self):
        return kit.cell_name(self.cell.base, self.flavour)


def start_levels(edge):
    levels = dict(edge.state.sides)
    levels[edge.state.pin] = 1 if edge.input_edge == "fall" else 0
    return levels


def edge_states(edge):
    """Input levels before and after an edge."""
    start = start_levels(edge)
    final = dict(start, **{edge.state.pin: 1 - start[edge.state.pin]})
    return start, final


def state_key(cell, levels):
    return tuple(int(levels[pin]) for pin in cell.inputs)


def ramp_share(thresholds=None):
    """Index slew over the ramp's full time (0.8 for 10 to 90% and a derate of 1)."""
    thresholds = thresholds_of(thresholds)
    return (thresholds["slew_upper"] - thresholds["slew_lower"]) / 100 / thresholds["slew_derate"]


def input_crossing(slew_ps, thresholds=None):
    """Time in ps at which the input ramp crosses half the supply."""
    return START_PS + 0.5 * slew_ps / ramp_share(thresholds)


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

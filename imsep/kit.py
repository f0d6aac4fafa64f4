"""ASAP7 kit files: model cards, the OSDI binary and cell netlists."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

FLAVOURS = {"R": "rvt", "L": "lvt", "SL": "slvt"}
CORNER_CARDS = {"tt": "7nm_TT.pm", "ff": "7nm_FF.pm", "ss": "7nm_SS.pm"}


class KitError(Exception):
    pass


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"


def _existing(path):
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    return path


def osdi_path():
    return _existing(kit_root() / "models" / "osdi" / "bsimcmg.osdi")


def model_card(process="tt"):
    if process not in CORNER_CARDS:
        raise KitError(f"unknown process corner {process!r}; the kit has {', '.join(CORNER_CARDS)}")
    return _existing(kit_root() / "models" / "ngspice" / CORNER_CARDS[process])


def netlist_path(flavour):
    if flavour not in FLAVOURS:
        pattern = kit_root() / "netlist" / "asap7sc7p5t_28_{FLAVOUR}.sp"
        raise KitError(f"unknown flavour {flavour!r}: there is no {pattern} for it; the kit has "
                       f"{', '.join(FLAVOURS)}")
    return _existing(kit_root() / "netlist" / f"asap7sc7p5t_28_{flavour}.sp")


def lef_path(flavour):
    root = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    return _existing(root / "platforms" / "asap7" / "lef" / f"asap7sc7p5t_28_{flavour}_1x_220121a.lef")


def cell_name(base, flavour):
    return f"{base}_ASAP7_75t_{flavour}"


# netlist blocks

_SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*?)^\.ends", re.M | re.S | re.I)
_cache = {}


def _blocks(path):
    key = (str(path), path.stat().st_mtime_ns)
    if key not in _cache:
        text = path.read_text()
        _cache[key] = {m.group(1): m.group(0) for m in _SUBCKT.finditer(text)}
    return _cache[key]


def source_blocks(base, flavour):
    """The cell's subcircuit and its PM_ parasitic subcircuits, as the kit writes them."""
    path = netlist_path(flavour)
    blocks = _blocks(path)
    name = cell_name(base, flavour)
    if name not in blocks:
        raise KitError(f"cell {name} is not in {path}")
    parasitic = [text for key, text in blocks.items() if key.startswith(f"PM_{name}%")]
    return parasitic + [blocks[name]]


def convert(text):
    # OSDI devices must start with N, and BSIM-CMG has no W
    text = re.sub(r"^M(\S+)", r"NM\1", text, flags=re.M)
    return re.sub(r"[ \t]+W=\S+", "", text)


def cell_netlist(base, flavour):
    return "\n".join(convert(block) for block in source_blocks(base, flavour)) + "\n"


def ports(base, flavour):
    header = source_blocks(base, flavour)[-1].splitlines()[0].split()
    return header[2:]


def cell_size(base, flavour):
    """Width and height in um from the kit's LEF."""
    text = lef_path(flavour).read_text()
    match = re.search(rf"^MACRO {re.escape(cell_name(base, flavour))}\s.*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)", text, re.M | re.S)
    if not match:
        raise KitError(f"cell {cell_name(base, flavour)} is not in {lef_path(flavour)}")
    return float(match.group(1)), float(match.group(2))


# statistics for the conversion test

@dataclass
class NetlistStats:
    devices: int
    nodes: int
    capacitance: float        # farads


_UNITS = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)")


def spice_number(token):
    """A SPICE number with its scale factor; letters after the factor (a unit) are ignored, as SPICE does."""
    match = _NUMBER.fullmatch(token.lower())
    if not match or match.group(2).startswith("e"):
        raise ValueError(f"not a SPICE number: {token!r}")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix.startswith("mil"):
        return value * 25.4e-6
    return value * _UNITS.get(suffix[:1], 1.0) if suffix else value


def joined_lines(lines):
    """SPICE lines with each + continuation joined to the line before it."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def stats(text):
    """Devices, distinct nodes per subcircuit and total capacitance of a netlist text."""
    lines = joined_lines(text.splitlines())
    devices = nodes = 0
    capacitance = 0.0
    scope = set()
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        fields = [field.lower() if "=" not in field else field for field in fields]
        if head == ".subckt":
            scope = set(fields[2:])
        elif head == ".ends":
            nodes += len(scope)
            scope = set()
        elif head[0] in "mn":
            devices += 1
            scope.update(fields[1:5])
        elif head[0] in "rc":
            scope.update(fields[1:3])
            if head[0] == "c":
                capacitance += spice_number(fields[3])
        elif head[0] == "x":
            pins = [field for field in fields[1:] if "=" not in field][:-1]
            scope.update(pins)
    return NetlistStats(devices, nodes, capacitance)


# logic state of the cell's own nodes

@dataclass
class SwitchNetwork:
    """The cell's transistors as switches between nets; each PM_ block joins its pins into one net."""
    ports: list
    parent: dict
    devices: list            # (drain, gate, source, is_p), each a net

    def net(self, node):
        node = node.lower()
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def conducts(self, device, values):
        level = values.get(device[1])
        return level is not None and level != device[3]


def switch_network(base, flavour):
    body = joined_lines(source_blocks(base, flavour)[-1].splitlines())
    network = SwitchNetwork(body[0].split()[2:], {}, [])
    pairs, devices = [], []
    for line in body[1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head.startswith("x"):
            pins = [field for field in fields[1:] if "=" not in field][:-1]
            pairs += [(pin, pins[1]) for pin in pins[2:]]
        elif head.startswith("m"):
            drain, gate, source, _, model = fields[1:6]
            devices.append((drain, gate, source, model.lower().startswith("p")))
            for node in (drain, gate, source):
                network.net(node)
    for first, second in pairs:
        network.parent[network.net(first)] = network.net(second)
    network.devices = [tuple(network.net(node) for node in device[:3]) + (device[3],) for device in devices]
    return network


def _levels(network, base, flavour, levels):
    """Switch-level values of the nets reached from the rails and the given ports."""
    values = {network.net("VDD"): 1, network.net("VSS"): 0}
    for port, level in levels.items():
        if port not in network.ports:
            raise KitError(f"{cell_name(base, flavour)} has no port {port}")
        if level not in (0, 1):
            raise KitError(f"{cell_name(base, flavour)}: level {level!r} of {port} is neither 0 nor 1")
        values[network.net(port)] = int(level)
    for _ in range(4 * len(network.devices) + 4):
        changed = False
        for device in network.devices:
            if not network.conducts(device, values):
                continue
            ends = device[0], device[2]
            known = [values[end] for end in ends if end in values]
            for end in ends:
                if end not in values and known:
                    values[end] = known[0]
                    changed = True
        if not changed:
            break
    return values


def logic_nodes(base, flavour, levels, floating=False):
    """Switch-level values of the cell's nodes for port levels, for .nodeset and .ic lines.

    A device conducts when its gate is known and on. Nodes that no conducting path reaches are left out,
    or with floating=True given the rail of the one device type whose channels touch them (an nfet stack
    node leaks to near ground), and None where both types touch them.
    """
    network = switch_network(base, flavour)
    values = _levels(network, base, flavour, levels)
    kinds = {}
    for drain, _, source, is_p in network.devices:
        for end in (drain, source):
            kinds.setdefault(end, set()).add(is_p)
    nodes = {}
    for node in list(network.parent):
        if node in ("vdd", "vss"):
            continue
        if network.net(node) in values:
            nodes[node] = values[network.net(node)]
        elif floating:
            touching = kinds.get(network.net(node), set())
            nodes[node] = int(touching.pop()) if len(touching) == 1 else None
    return nodes


def node_holds(base, flavour, levels):
    """Level and hold of each net of the cell with every input at the given level, as {net: (level, strong)}.

    A net is held strongly high through on pfets from VDD or an input at 1, and strongly low through on
    nfets from VSS or an input at 0. A net that no on path reaches (level None), or that reaches a rail
    only through an nfet to the high side or a pfet to the low side, is weakly held and settles through
    subthreshold current. The rails and the given inputs are left out.
    """
    network = switch_network(base, flavour)
    values = _levels(network, base, flavour, levels)
    sources = {network.net(port): int(level) for port, level in levels.items()}
    strong = set()
    for level, is_p, rail in ((1, True, "VDD"), (0, False, "VSS")):
        reached = {network.net(rail)} | {net for net, value in sources.items() if value == level}
        grown = True
        while grown:
            grown = False
            for device in network.devices:
                if device[3] != is_p or not network.conducts(device, values):
                    continue
                ends = {device[0], device[2]}
                if ends & reached and not ends <= reached:
                    reached |= ends
                    grown = True
        strong |= reached
    held = {network.net("VDD"), network.net("VSS")} | set(sources)
    nets = {end for device in network.devices for end in (device[0], device[2])} - held
    return {net: (values.get(net), net in strong) for net in sorted(nets)}


def weak_nodes(base, flavour, levels):
    """Nets that no strong path holds with every input at the given level, sorted."""
    return [net for net, (_, strong) in node_holds(base, flavour, levels).items() if not strong]


# model cards

_MODEL = re.compile(r"^\.model\s+(\S+)\s+\S+.*?(?=^\.model\s|^\.end|\Z)", re.M | re.S | re.I)


def model_cards(path):
    """The .model blocks of a card file by model name; a file with none is an error."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"model card file {path} is missing")
    cards = {match.group(1).lower(): match.group(0).rstrip() + "\n" for match in _MODEL.finditer(path.read_text())}
    if not cards:
        raise KitError(f"model card file {path} holds no .model card")
    return cards


def model_card_text(model, process="tt", path=None):
    path = Path(path) if path else model_card(process)
    cards = model_cards(path)
    if model.lower() not in cards:
        raise KitError(f"model {model} is not in {path}")
    return cards[model.lower()]


def _parameter(key):
    return re.compile(rf"(?<![\w.]){re.escape(key)}(\s*=\s*)(\S+)", re.I)


def card_value(card, key):
    """A numeric parameter of a .model card; a missing, repeated or garbled value is an error."""
    found = _parameter(key).findall(card)
    name = card.split()[1] if len(card.split()) > 1 else "?"
    if len(found) != 1:
        raise KitError(f"model {name} has {len(found)} values of {key}, not one")
    try:
        return spice_number(found[0][1])
    except ValueError:
        raise KitError(f"model {name}: {key} = {found[0][1]!r} is not a number") from None


def with_values(card, values, name=None):
    """A copy of a .model card with parameters replaced and, if given, a new model name."""
    for key, value in values.items():
        card_value(card, key)
        card = _parameter(key).sub(lambda match: f"{key}{match.group(1)}{value:.10g}", card, count=1)
    if name:
        card = re.sub(r"^(\.model\s+)\S+", lambda match: match.group(1) + name, card, count=1, flags=re.I)
    return card

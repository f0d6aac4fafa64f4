"""Every edge's energy window at the first slew and smallest load against four times it, as committed rows."""

import csv
import functools
import hashlib
import inspect
import io
import json
import time
from pathlib import Path

from imsep import config, kit, pool, spice
from imsep.cells import energy, leakage, logic, nldm
from imsep.cells.stimulus import CharacterisationError, Edge, Setting, corner, edge_states, settings

FIELDS = ("cell", "corner", "output", "pin", "input_edge", "side", "output_edge", "hold", "weak_nodes", "slew_ps",
          "load_ff", "probe_delay_ps", "probe_transition_ps", "start_leakage_pw", "final_leakage_pw", "stretch",
          "window_ps", "energy_fj", "longer_fj", "added_pct", "held_error_mv", "digest", "commit", "date")
RULES = {"tail_span": energy.TAIL_SPAN, "tail_share": energy.TAIL_SHARE, "energy_floor_fj": energy.ENERGY_FLOOR_FJ,
         "stretches": energy.STRETCHES, "settle_share": energy.SETTLE_SHARE, "held_share": energy.HELD_SHARE}

# the longer run of a driven state is four times its window; a weak state's window ends before its
# deck does, so its deck runs eight times as long and the charge is read up to four times the window
LONGER = 4
WEAK_LONGER_STRETCH = 8


class EnergyReportError(Exception):
    pass


def edges_of(cell):
    return [Edge(state, input_edge) for state in cell.side_states() for input_edge in ("rise", "fall")]


def setting_of(cell, flavour, corner_name, configuration):
    return Setting(cell, flavour, corner(corner_name, configuration), configuration["supply"]["vdd"],
                   configuration["thresholds"])


def points_of(cell, configuration):
    """The measured point (first slew, smallest load) and the probe point (first slew, largest load)."""
    slew = float(configuration["index"]["slew_ps"][0])
    loads = cell.load_index(float(x) for x in configuration["index"]["load_ff"])
    return (slew, loads[0]), (slew, loads[-1])


def longer_deck(setting, edge, point, probe, stretch, window, weak):
    if not weak:
        return nldm.arc_deck(setting, edge, [point], probe, stretch=LONGER * stretch)
    return nldm.arc_deck(setting, edge, [point], probe, stretch=WEAK_LONGER_STRETCH * stretch,
                         charges=[("far_charge", 0.0, LONGER * window)])


def own_source(module):
    """The functions and classes that a module defines, and its upper-case constants, as text in name order.

    Import lines and the docstring are left out, so moving the module or changing its imports keeps every row
    current.
    """
    parts = []
    for name, value in sorted(vars(module).items()):
        # a cached function is hashed by the function it wraps
        value = inspect.unwrap(value) if callable(value) else value
        if inspect.isfunction(value) or inspect.isclass(value):
            if value.__module__ == module.__name__:
                try:
                    parts.append(inspect.getsource(value))
                except (OSError, TypeError) as error:
                    raise EnergyReportError(f"{module.__name__}.{name}: no source to hash ({error})") from None
        elif name.isupper() and not inspect.ismodule(value):
            parts.append(f"{name} = {value!r}\n")
    if not parts:
        raise EnergyReportError(f"{module.__name__} defines no function or constant to hash")
    return "".join(parts)


@functools.lru_cache(maxsize=1)
def rule_source():
    """The energy formulas, window rules and leakage reading live in Python, not in the decks, so their
    functions and constants are hashed too."""
    text = own_source(energy) + own_source(leakage)
    text += "".join(inspect.getsource(function) for function in (measure, longer_deck, added_pct))
    return hashlib.sha256(text.encode()).hexdigest()


def digest(setting, edge, point, probe_point, probe, leakages, stretch, window):
    """Digest of every deck behind a row and of the window rules; needs no simulation.

    The state's class comes from the netlist as it is now, so a changed class changes the decks hashed.
    """
    settle = energy.settle_of(setting, edge, leakages[1])
    start, final = edge_states(edge)
    decks = [nldm.arc_deck(setting, edge, [probe_point])[0],
             leakage.deck(setting, start)[0], leakage.deck(setting, final)[0],
             nldm.arc_deck(setting, edge, [point], probe, stretch=stretch, settle=settle)[0],
             longer_deck(setting, edge, point, probe, stretch, window, settle is not None)[0]]
    osdi = kit.osdi_path()
    text = json.dumps({"decks": [spice.cache_key(deck, osdi) for deck in decks], "rules": RULES,
                       "formulas": rule_source(), "leakage_pw": [repr(value) for value in leakages]}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def measure(cell, flavour, corner_name, jobs=None, configuration=None, stamp=None):
    """A row for every edge of a cell."""
    configuration = configuration or settings()
    setting = setting_of(cell, flavour, corner_name, configuration)
    point, probe_point = points_of(cell, configuration)
    by_state = leakage.by_state(cell, leakage.measure(setting, jobs))
    runner = nldm.Runner(setting, jobs, by_state)
    edges = edges_of(cell)
    label = f"{setting.name} {corner_name}"
    probes = runner.probe(edges, probe_point, f"{label} probe")
    runner.run({edge: [point] for edge in edges}, probes, f"{label} chosen windows")

    tasks = []
    for edge in edges:
        found = runner.results[(edge, point)]
        tasks.append(longer_deck(setting, edge, point, probes[edge], found["stretch"], found["window"], found["weak"]))
    outcomes = pool.run_decks(tasks, jobs, f"{label} four times the window")

    stamp = stamp or {"commit": "", "date": time.strftime("%Y-%m-%d")}
    rows = []
    for edge, (values, _) in zip(edges, outcomes):
        found = runner.results[(edge, point)]
        rising = edge.output_edge == "rise"
        leakages = tuple(runner.leakage[nldm.state_key(cell, levels)] for levels in edge_states(edge))
        try:
            longer = nldm.read_point(values, "p0", setting.vdd, rising, setting.thresholds)
        except CharacterisationError as error:
            raise CharacterisationError(f"{runner.where(edge, point)}, longer run: {error}") from None
        held_error = ""
        if found["weak"]:
            longer["window"], longer["window_charge"] = LONGER * found["window"], -values["p0.far_charge"]
            levels = runner.settle(edge, probes[edge])["held"]
            worst = max((abs(found["held"][node] - level) for node, level in levels.items()), default=0.0)
            held_error = f"{1e3 * worst:.4g}"
        longer_energy = energy.internal_energy(longer, *point, setting.vdd, rising, *leakages, setting.thresholds)
        probe = probes[edge]
        rows.append({
            "cell": setting.name, "corner": corner_name, "output": edge.state.output, "pin": edge.state.pin,
            "input_edge": edge.input_edge, "side": edge.state.label(), "output_edge": edge.output_edge,
            "hold": "weak" if found["weak"] else "driven",
            "weak_nodes": " ".join(energy.weak_nodes(setting, edge)),
            "slew_ps": f"{point[0]:g}", "load_ff": f"{point[1]:g}",
            "probe_delay_ps": repr(probe["delay_ps"]), "probe_transition_ps": repr(probe["transition_ps"]),
            "start_leakage_pw": repr(leakages[0]), "final_leakage_pw": repr(leakages[1]),
            "stretch": str(found["stretch"]), "window_ps": repr(found["window"]),
            "energy_fj": f"{found['energy']:.6g}", "longer_fj": f"{longer_energy:.6g}",
            "added_pct": f"{added_pct(found['energy'], longer_energy):.4g}",
            "held_error_mv": held_error,
            "digest": digest(setting, edge, point, probe_point, probe, leakages, found["stretch"], found["window"]),
            "commit": stamp["commit"], "date": stamp["date"]})
    return rows


def added_pct(energy_fj, longer_fj):
    """What four times the window adds to the internal energy, in percent of it (floor 0.01 fJ)."""
    return 100 * (longer_fj - energy_fj) / max(abs(energy_fj), energy.ENERGY_FLOOR_FJ)


def row_digest(row, configuration=None, cells_by_name=None):
    """The digest that a row's inputs give now, from the probe, leakage, stretch and window it records."""
    configuration = configuration or settings()
    cell, flavour = cell_of(row["cell"], cells_by_name)
    setting = setting_of(cell, flavour, row["corner"], configuration)
    point, probe_point = points_of(cell, configuration)
    edge = edge_of(cell, row)
    probe = {"load_ff": probe_point[1], "delay_ps": float(row["probe_delay_ps"]),
             "transition_ps": float(row["probe_transition_ps"])}
    leakages = (float(row["start_leakage_pw"]), float(row["final_leakage_pw"]))
    return digest(setting, edge, point, probe_point, probe, leakages, int(row["stretch"]), float(row["window_ps"]))


def cell_of(name, cells_by_name=None):
    cells_by_name = cells_by_name or logic.load()
    base, _, flavour = name.partition("_ASAP7_75t_")
    if base not in cells_by_name or flavour not in kit.FLAVOURS:
        raise EnergyReportError(f"cell {name!r} is not a configured cell in R, L or SL")
    return cells_by_name[base], flavour


def edge_of(cell, row):
    for edge in edges_of(cell):
        if (edge.state.output, edge.state.pin, edge.input_edge, edge.state.label()) == (
                row["output"], row["pin"], row["input_edge"], row["side"]):
            return edge
    raise EnergyReportError(f"{row['cell']} has no edge {row['pin']} {row['input_edge']} {row['side']} to "
                            f"{row['output']}")


def key_of(row):
    return row["cell"], row["corner"], row["output"], row["pin"], row["input_edge"], row["side"]


# the committed file

HEADER = "# generated by imsep energy-window (imsep/cells/energy_window.py); do not edit"


def read(path):
    """Rows of the CSV file; a missing file, a missing column or a repeated row is an error."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except FileNotFoundError:
        raise EnergyReportError(f"{path} is missing") from None
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != FIELDS:
        raise EnergyReportError(f"{path}: the columns are {reader.fieldnames}, not {list(FIELDS)}")
    rows = {}
    for number, row in enumerate(reader, 2):
        if None in row or any(value is None for value in row.values()):
            raise EnergyReportError(f"{path}: line {number} does not have {len(FIELDS)} fields")
        if key_of(row) in rows:
            raise EnergyReportError(f"{path}: line {number} repeats {' '.join(key_of(row))}")
        rows[key_of(row)] = row
    return rows


def write(path, rows):
    buffer = io.StringIO()
    buffer.write(HEADER + "\n")
    writer = csv.DictWriter(buffer, FIELDS, lineterminator="\n")
    writer.writeheader()
    for key in sorted(rows):
        writer.writerow(rows[key])
    config.write_whole(path, buffer.getvalue())


def merge(path, new_rows):
    """The file's rows with every (cell, corner) of new_rows replaced by the new ones."""
    rows = read(path) if Path(path).exists() else {}
    replaced = {(row["cell"], row["corner"]) for row in new_rows}
    rows = {key: row for key, row in rows.items() if (row["cell"], row["corner"]) not in replaced}
    rows.update({key_of(row): row for row in new_rows})
    return rows


def libraries(folder):
    """(cell, corner) of every cell that the library summaries in a folder hold."""
    found = []
    for path in sorted(Path(folder).glob("imsep_*.json")):
        try:
            summary = json.loads(path.read_text())
            found += [(entry["cell"], entry["corner"]) for entry in summary["cells"]]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise EnergyReportError(f"library summary {path} does not read ({error})") from None
    if not found:
        raise EnergyReportError(f"no library summary in {folder}")
    return found


def problems(rows, folder, configuration=None):
    """Rows missing or stale for the libraries of a folder, as text."""
    cells_by_name = logic.load()
    configuration = configuration or settings()
    found = []
    for name, corner_name in libraries(folder):
        cell, _ = cell_of(name, cells_by_name)
        for edge in edges_of(cell):
            key = (name, corner_name, edge.state.output, edge.state.pin, edge.input_edge, edge.state.label())
            if key not in rows:
                found.append(f"missing: {' '.join(key)}")
                continue
            setting = setting_of(cell, name.partition("_ASAP7_75t_")[2], corner_name, configuration)
            weak = energy.weak_nodes(setting, edge)
            row = rows[key]
            if (row["hold"], row["weak_nodes"]) != ("weak" if weak else "driven", " ".join(weak)):
                found.append(f"stale: {' '.join(key)} (class)")
            elif row_digest(row, configuration, cells_by_name) != row["digest"]:
                found.append(f"stale: {' '.join(key)}")
    return found


def failures(rows, vdd):
    """Rows that fail their window rule: a driven state whose energy moves by more than the tail share in four
    times its window, or a weak state with a strongly held node off its final level at the window's end."""
    failed = []
    for key, row in sorted(rows.items()):
        if row["hold"] == "driven":
            if abs(float(row["added_pct"])) > 100 * energy.TAIL_SHARE:
                failed.append(key)
        elif float(row["held_error_mv"]) > 1e3 * energy.HELD_SHARE * vdd:
            failed.append(key)
    return failed

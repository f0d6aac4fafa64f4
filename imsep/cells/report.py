"""Writes reports/nldm.md from the characterisation summaries and the last signoff run."""

import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

from liberty.parser import parse_liberty

from imsep.cells import energy_window
from imsep.config import ROOT, write_whole
from imsep.stamp import source_commit


def load_summaries(folder):
    summaries = []
    for path in sorted(Path(folder).glob("imsep_*.json")):
        try:
            summaries.append(json.loads(path.read_text()))
        except json.JSONDecodeError:
            raise SystemExit(f"summary {path} does not parse") from None
    if not summaries:
        raise SystemExit(f"no characterisation summary in {folder}")
    return summaries


def signoff_figures(path):
    """Kit median and arcs items of a signoff report; a missing report or figure is an error."""
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SystemExit(f"signoff report {path} is missing: run signoff first") from None
    figures = report.get("figures", {})
    median = figures.get("kit_median_error_tt_25c_plain_pct")
    if median is None:
        raise SystemExit(f"signoff report {path} has no kit median for tt_25c")
    arcs = report["checks"].get("arcs")
    if arcs is None:
        raise SystemExit(f"signoff report {path} has no arcs check")
    items = arcs["items"]
    failed = [item["name"] for item in items if item["status"] != "pass"]
    return {"median": median, "arcs_items": len(items), "arcs_failed": failed,
            "verdict": report.get("verdict"), "version": report.get("version")}


# energy against an earlier release

def grid_energies(text, slew=5.0):
    """Internal energy at one slew and every load of each cell, pin and edge of a library text."""
    found = {}
    library = parse_liberty(text)
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            for group in pin.get_groups("internal_power"):
                related = str(group["related_pin"]).strip('"')
                for edge in ("rise", "fall"):
                    table = group.get_group(f"{edge}_power")
                    slews = list(table.get_array("index_1")[0])
                    loads = list(table.get_array("index_2")[0])
                    if slew not in slews:
                        raise SystemExit(f"{name} {related} {edge}_power has no {slew:g} ps point")
                    row = table.get_array("values")[slews.index(slew)]
                    found[(name, related, edge)] = dict(zip(loads, (float(value) for value in row)))
    if not found:
        raise SystemExit("a library holds no internal power table")
    return found


def previous_file(revision, path):
    process = subprocess.run(["git", "show", f"{revision}:{path}"], cwd=ROOT, capture_output=True, text=True)
    if process.returncode:
        raise SystemExit(f"{path} is not in revision {revision}: {process.stderr.strip()}")
    return process.stdout


def energy_changes(folder, revision):
    """Rows of old and new energy at 5 ps and the smallest load that both libraries hold."""
    rows, runs = [], {}
    for path in sorted(Path(folder).glob("imsep_*.lib")):
        relative = path.resolve().relative_to(ROOT).as_posix()
        old_run = json.loads(previous_file(revision, relative[:-4] + ".json"))["run"]
        new_run = json.loads(path.with_suffix(".json").read_text())["run"]
        runs[path.name] = (old_run, new_run)
        old, new = grid_energies(previous_file(revision, relative)), grid_energies(path.read_text())
        for key in sorted(new, key=lambda key: (key[0], key[1], key[2] != "rise")):
            if key not in old:
                raise SystemExit(f"{path.name}: {' '.join(key)} is not in revision {revision}")
            common = sorted(set(old[key]) & set(new[key]))
            if not common:
                raise SystemExit(f"{path.name}: {' '.join(key)} shares no load with revision {revision}")
            load = common[0]
            rows.append((path.name, *key, load, old[key][load], new[key][load], min(old[key]), min(new[key])))
    return rows, runs


def energy_section(rows, runs, revision):
    lines = ["## Internal energy against the last release", "",
             f"Internal energy in fJ at 5 ps and the smallest load held by both this release and revision "
             f"{revision}, read from the two libraries. Where the two load indices differ, the comparison is at "
             "the smallest load they share. Each value is the mean over the side states of its timing group, so "
             "a change in how a window ends shows here as a share of that mean."]
    moved = {}
    for _, cell, *_, old_first, new_first in rows:
        if old_first != new_first:
            moved[cell.split("_ASAP7_")[0]] = (old_first, new_first)
    lines[-1] += "".join(f" The index of {cell} started at {old:g} fF and now starts at {new:g} fF."
                         for cell, (old, new) in sorted(moved.items()))
    lines += ["",
             "| Library | Cell | Pin | Output edge | Load (fF) | Old (fJ) | New (fJ) | Change |",
             "|---|---|---|---|---|---|---|---|"]
    for library, cell, pin, edge, load, old, new, *_ in rows:
        change = f"{100 * (new / old - 1):+.1f}%" if abs(old) > 1e-12 else "from zero"
        lines.append(f"| {library} | {cell} | {pin} | {edge} | {load:g} | {old:.4g} | {new:.4g} | {change} |")
    lines += ["", "The runs that made each pair:", ""]
    for library, (old_run, new_run) in runs.items():
        lines.append(f"- {library}: old `{old_run['command']}`, commit {old_run['commit']}, {old_run['date']}; "
                     f"new `{new_run['command']}`, commit {new_run['commit']}, {new_run['date']}")
    return lines + [""]


def _flavour_corner(row):
    """A column key that orders R, L, SL and each flavour's corners by temperature."""
    flavour = row["cell"].rsplit("_", 1)[1]
    try:
        return ("R", "L", "SL").index(flavour), int(row["corner"].split("_")[1].rstrip("c")), flavour, row["corner"]
    except (ValueError, IndexError):
        raise SystemExit(f"energy-window row of {row['cell']} {row['corner']} names no flavour and corner") from None


def window_section(rows):
    """The energy windows of reports/energy_window.csv: the driven states' worst and every weak state's later energy."""
    weak = [row for row in rows.values() if row["hold"] == "weak"]
    driven = [row for row in rows.values() if row["hold"] == "driven"]
    if not weak or not driven:
        raise SystemExit("the energy-window rows hold no weakly held or no driven state")
    worst = max(driven, key=lambda row: abs(float(row["added_pct"])))
    columns = sorted({_flavour_corner(row) for row in rows.values()})
    runs = sorted({(row["commit"], row["date"]) for row in rows.values()})
    lines = ["## Energy windows", "",
             "Every edge of every built cell was run at 5 ps and its smallest load by `imsep energy-window`, which "
             "`make release` runs beside each library (`reports/energy_window.csv`, one row an edge with the digest "
             "of its decks). A driven state's internal energy is held to a run with four times its window, and over "
             f"the {len(driven)} driven rows the largest change is {float(worst['added_pct']):+.3f}% "
             f"({worst['cell']} {worst['corner']} {worst['pin']} {worst['input_edge']} to {worst['output']} with "
             f"{worst['side']}).", "",
             "A weakly held state leaves a stack node that settles only through subthreshold current, so its window "
             "ends once the supply current above the final state's leakage is below 1% of its peak and every "
             "strongly held node is within 1% of the supply of its final level. What the supply draws after that "
             "is counted with the final state's leakage. The table gives that part up to four times the window, "
             f"in percent of the internal energy, for the {len(weak)} weakly held rows.", "",
             "| Cell | Output | Pin | Input edge | Side state | Weak nodes | "
             + " | ".join(f"{flavour} {corner}" for _, _, flavour, corner in columns) + " |",
             "|---|---|---|---|---|---|" + "---|" * len(columns)]
    table = {}
    for row in weak:
        base = row["cell"].split("_ASAP7_")[0]
        key = (base, row["output"], row["pin"], row["input_edge"], row["side"])
        table.setdefault(key, {"nodes": row["weak_nodes"]})[_flavour_corner(row)] = float(row["added_pct"])
    for (base, output, pin, input_edge, side), values in sorted(table.items()):
        cells = [f"{values[column]:.2f}" if column in values else "" for column in columns]
        lines.append(f"| {base} | {output} | {pin} | {input_edge} | {side} | {values['nodes']} | "
                     + " | ".join(cells) + " |")
    lines += ["", "The rows were written by `imsep energy-window` at "
              + "; ".join(f"commit {commit}, {date}" for commit, date in runs) + ".", ""]
    return lines


def _stretched(cell):
    if "stretched" not in cell:
        raise SystemExit(f"the summary of {cell['cell']} {cell['corner']} does not count stretched windows")
    counts = cell["stretched"]
    return ", ".join(f"{count} at x{stretch}" for stretch, count in counts.items()) if counts else "none"


def render(summaries, figures, stamp, energy=None, windows=None):
    lines = [
        "# NLDM characterisation",
        "",
        "Generated by `python -m imsep.cells.report` from the summaries that `imsep cells` writes beside each "
        f"library and from the report of the last signoff run. Written on {stamp['date']} at commit "
        f"{stamp['commit']}.",
        "",
        "Each library below was written by the command listed under the table. Seconds a transient are the "
        "wall seconds of the ngspice runs that made the values, one thread each, divided by their transients "
        "(a run taken from the cache keeps the seconds it was made in). Every timing table holds, at each point, "
        "the slowest side state of its timing group. Each cell centre was simulated, and a point was "
        "inserted on both axes where bilinear interpolation missed the centre by more than 2.5% or 1 ps. "
        "A point whose supply current had not settled was run again with its window doubled, and the "
        "last column counts the points that needed each stretch of the window (each doubling is one more "
        "transient, counted among the transients).",
        "",
        "| Library | Cell | Side states | Groups | Transients | Seconds a transient | Inserted points | "
        "Centres still missing | Windows stretched |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    inserted = []
    for summary in summaries:
        for cell in summary["cells"]:
            timed = cell.get("timed_transients", 0)
            speed = f"{cell['seconds'] / timed:.3f}" if timed else "not timed"
            lines.append(f"| {summary['library']} | {cell['cell']} | {cell['side_states']} | {cell['groups']} | "
                         f"{cell['transients']} | {speed} | {len(cell['inserted'])} | "
                         f"{len(cell['centre_misses'])} | {_stretched(cell)} |")
            for group, edge, slew, load in cell["inserted"]:
                inserted.append(f"| {cell['cell']} | {cell['corner']} | {group} | {edge} | {slew:g} | {load:g} |")
    lines += ["", "The command and commit of each library:", ""]
    for summary in summaries:
        run = summary["run"]
        lines.append(f"- {summary['library']}: `{run['command']}`, commit {run['commit']}, {run['date']}, "
                     f"{run['workers']} workers on {run['cores']} cores")
    lines += ["", "## Sign-off", "",
              f"The last `signoff run signoff/imsep.toml` (signoff {figures['version']}, read from its report "
              f"on {stamp['date']}) ended {figures['verdict']}. It gave a kit median error at tt_25c of "
              f"{figures['median']:.2f}%, against the specification's 25% for ASAP7's plain netlists, and "
              f"{figures['arcs_items'] - len(figures['arcs_failed'])} of {figures['arcs_items']} arcs items "
              "passed.", ""]
    if figures["arcs_failed"]:
        lines += ["Arcs items that failed:", ""] + [f"- {name}" for name in figures["arcs_failed"]] + [""]
    if energy is not None:
        lines += energy_section(*energy)
    if windows is not None:
        lines += window_section(windows)
    lines += ["## Inserted points", "",
              "| Cell | Corner | Timing group | Output edge | Slew (ps) | Load (fF) |", "|---|---|---|---|---|---|"]
    lines += inserted or ["| none | | | | | |"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="imsep.cells.report")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--signoff", default="build/signoff/imsep/report.json")
    parser.add_argument("--out", default="reports/nldm.md")
    parser.add_argument("--previous", help="git revision of the last release, whose energies are compared")
    parser.add_argument("--energy-window", default="reports/energy_window.csv",
                        help="rows of imsep energy-window for the section on energy windows")
    args = parser.parse_args(argv)
    stamp = {"date": time.strftime("%Y-%m-%d"), "commit": source_commit()}
    energy = None
    if args.previous:
        rows, runs = energy_changes(args.lib, args.previous)
        energy = (rows, runs, args.previous)
    try:
        windows = energy_window.read(args.energy_window)
    except energy_window.EnergyReportError as error:
        raise SystemExit(str(error)) from None
    text = render(load_summaries(args.lib), signoff_figures(args.signoff), stamp, energy, windows)
    write_whole(args.out, text)
    print(f"wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

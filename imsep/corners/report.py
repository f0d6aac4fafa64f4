"""reports/corners.md and its Ion against Vth plot, from a fit and the replay of its cards."""

import os
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from imsep import config, kit  # noqa: E402
from imsep.corners import devices, extraction  # noqa: E402

UNITS = {"ion": ("Ion (uA)", 1e6), "vth": ("Vth (mV)", 1e3), "gm": ("gm (uS)", 1e6), "gds": ("gds (uS)", 1e6),
         "idlin": ("Idlin (uA)", 1e6), "swing": ("Swing (mV/dec)", 1.0), "cgg": ("Cgg (aF)", 1e18),
         "ion40": ("Ion40 (uA)", 1e6)}


def _listed(items):
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def _delta_cell(fit, settings, row, name):
    signed = extraction.row_deltas(row, fit.best.deltas, settings, settings.fast[fit.device.polarity])[name]
    variable = extraction.row_variables(row, settings)[settings.names().index(name)]
    low, high = fit.spread.get(variable, (None, None))
    text = f"{signed:+.3g}" if signed else "0"
    if low is not None and high - low > 0:
        text += f" ({low:.3g} to {high:.3g})"
    return text


def render(fits, replays, settings, temperatures, run, plot_name):
    bound = extraction.bound_pct()
    figures = extraction.replay_figures(replays)
    reference = 25 if 25 in temperatures else temperatures[0]
    outside = devices.extrapolated(temperatures)
    lines = [
        "# Corner extraction",
        "",
        f"Stage 1 fits shifts of {_listed(settings.names())} to the kit's FF and SS cards for each device type and "
        "flavour, on one fin-3 device at L = 20 nm (Ion40 at 40 nm) and VDD = 0.7 V, at "
        f"{_listed(f'{t:g}' for t in temperatures)} C. Row 1 of the sign design is fitted to FF and row 16 to "
        "SS, with residuals the relative errors of all eight figures. The corner cards were then written and all "
        "17 rows were simulated again from them.",
        "",
        f"Every figure here comes from one run: `{run['command']}` at commit {run['commit']} on {run['date']}, "
        f"{run['workers']} workers on {run['cores']} cores, {run['seconds']} s in all ({run['fit_seconds']} s "
        "for the fits).",
    ]
    if outside:
        lines += ["", f"{_listed(f'{t:g}' for t in outside)} C lies outside the junction range of -40 to 125 C, "
                  "so its figures are extrapolated from the kit's cards."]
    lines += [
        "",
        "## Replay",
        "",
        f"The worst error of rows 1 and 16 against the kit's FF and SS cards over Ion, Vth, gm and gds, at every "
        f"temperature, device type and flavour, is {figures['replay_error_pct']:.2f}% against the "
        f"specification's {bound:g}% (`corner_replay`). The other four figures are fitted but not bound.",
        "",
        "The table gives each figure's worst error over FF, SS and the temperatures, for each card and in all.",
        "",
        "| Figure | " + " | ".join(r.device.model for r in replays) + " | All |",
        "|---|" + "---|" * (len(replays) + 1),
    ]
    for figure in devices.FIGURES:
        each = [100 * extraction.worst(r.errors[c][t][figure] for c in r.errors for t in r.errors[c]) for r in replays]
        lines.append(f"| {UNITS[figure][0].split(' (')[0]} | " + " | ".join(f"{value:.2f}" for value in each)
                     + f" | {figures[f'{figure}_error_pct']:.2f} |")
    lines += [
        "",
        "## Fitted deltas",
        "",
        "Each delta is the card change of its row, in the fast direction for FF and against it for SS. The range "
        f"in parentheses is the spread of the unsigned delta over the starts whose worst error stayed within "
        f"{bound:g}%, where it is not zero. The condition number and the smallest singular value belong to the "
        "row's Jacobian at the fit, with each column scaled to unit length. Evaluations counts the residual "
        f"evaluations of the best start, of the {settings.evaluations} that a start may use.",
        "",
        "| Device | Corner | " + " | ".join(f"{p.name} ({p.unit})" for p in settings.parameters)
        + " | Worst, 4 figures (%) | Worst, 8 figures (%) | Condition | Smallest singular value | Starts within bound "
        "| Evaluations |",
        "|---|---|" + "---|" * (len(settings.parameters) + 6),
    ]
    for fit in fits.values():
        for row, corner in extraction.CORNER_ROWS.items():
            errors = fit.best.residuals[corner]
            worst4 = 100 * extraction.worst(errors[t][f] for t in errors for f in devices.CORNER_FIGURES)
            worst8 = 100 * extraction.worst(errors[t][f] for t in errors for f in devices.FIGURES)
            condition, smallest = fit.condition[corner]
            deltas = " | ".join(_delta_cell(fit, settings, row, name) for name in settings.names())
            lines.append(f"| {fit.device.model} | {corner.upper()} | {deltas} | {worst4:.2f} | {worst8:.2f} | "
                         f"{condition:.3g} | {smallest:.3g} | {fit.passing} of {len(fit.starts)} | {fit.best.evaluations} |")

    lines += ["", f"## The 17 rows at {reference:g} C", "",
              "Rows 1 and 16 are the written corner cards. The other rows take each parameter's value from row 1 "
              "where their sign is + and from row 16 where it is -. The kit's own cards are listed below them.", ""]
    for replay in replays:
        header = "| Row | Signs | " + " | ".join(UNITS[f][0] for f in devices.FIGURES) + " |"
        lines += [f"### {replay.device.model}", "", header, "|---|---|" + "---|" * len(devices.FIGURES)]
        names = [f"r{row}" for row in range(len(extraction.SIGN_DESIGN))] + [f"kit_{c}" for c in extraction.KIT_CORNERS]
        for name in names:
            values = replay.figures[name][reference]
            label, signs = (name[1:], extraction.SIGN_DESIGN[int(name[1:])]) if name.startswith("r") else \
                (f"kit {name[4:].upper()}", "")
            cells = " | ".join(f"{values[f] * UNITS[f][1]:.4g}" for f in devices.FIGURES)
            lines.append(f"| {label} | {signs} | {cells} |")
        lines.append("")

    lines += ["## Ion against Vth", "",
              f"![Ion against Vth of the 17 rows and the kit corners at {reference:g} C]({plot_name})", "",
              f"The plot is drawn as the reference draws its combined Ion and Vth plot, at {reference:g} C. The kit's "
              "FF and SS points should sit on rows 1 and 16, and the other rows show the envelope that the sign "
              "design spans.", ""]
    return "\n".join(lines)


def plot(path, replays, temperatures):
    reference = 25 if 25 in temperatures else temperatures[0]
    flavours = [f for f in kit.FLAVOURS if any(r.device.flavour == f for r in replays)]
    figure, axes = plt.subplots(2, len(flavours), figsize=(4 * len(flavours), 7), squeeze=False)
    for replay in replays:
        axis = axes[devices.POLARITIES.index(replay.device.polarity)][flavours.index(replay.device.flavour)]
        rows = [replay.figures[f"r{row}"][reference] for row in range(len(extraction.SIGN_DESIGN))]
        axis.scatter([r["vth"] * 1e3 for r in rows], [r["ion"] * 1e6 for r in rows], s=14, color="tab:blue",
                     label="rows 0 to 16")
        for row, values in enumerate(rows):
            axis.annotate(str(row), (values["vth"] * 1e3, values["ion"] * 1e6), fontsize=6,
                          xytext=(2, 2), textcoords="offset points")
        for corner, marker in zip(extraction.KIT_CORNERS, ("s", "^", "v")):
            values = replay.figures[f"kit_{corner}"][reference]
            axis.scatter([values["vth"] * 1e3], [values["ion"] * 1e6], marker=marker, s=50, facecolors="none",
                         edgecolors="tab:red", label=f"kit {corner.upper()}")
        axis.set_title(f"{replay.device.model}, {reference:g} C", fontsize=9)
        axis.set_xlabel("Vth (mV)")
        axis.set_ylabel("Ion (uA)")
        axis.grid(alpha=0.3)
    axes[0][0].legend(fontsize=7)
    figure.tight_layout()
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        figure.savefig(temporary, format="png", dpi=80, metadata={"Software": None})
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
    plt.close(figure)


def write(report, fits, replays, settings, temperatures, run):
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    picture = report.with_name(report.stem + "_ion_vth.png")
    plot(picture, replays, temperatures)
    config.write_whole(report, render(fits, replays, settings, temperatures, run, picture.name))
    return [report, picture]

import json

import pytest

from imsep import cli
from imsep.cells import report


def signoff_report(path, figures=None, arcs=True):
    checks = {"arcs": {"status": "pass", "items": [{"name": "INVx1/tt_25c/delay", "status": "pass"},
                                                   {"name": "INVx1/tt_25c/slew", "status": "fail"}]}}
    if not arcs:
        checks = {}
    body = {"version": "1.6c", "verdict": "OPEN", "figures": figures if figures is not None else
            {"kit_median_error_tt_25c_plain_pct": 2.64}, "checks": checks}
    path.write_text(json.dumps(body))
    return path


def test_signoff_figures_read_the_median_and_the_failed_items(tmp_path):
    figures = report.signoff_figures(signoff_report(tmp_path / "report.json"))
    assert figures["median"] == pytest.approx(2.64)
    assert figures["arcs_items"] == 2
    assert figures["arcs_failed"] == ["INVx1/tt_25c/slew"]


@pytest.mark.parametrize("figures, arcs", [({}, True), ({"kit_median_error_tt_25c_plain_pct": 2.0}, False)])
def test_a_report_without_the_median_or_arcs_fails(tmp_path, figures, arcs):
    with pytest.raises(SystemExit):
        report.signoff_figures(signoff_report(tmp_path / "report.json", figures, arcs))


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(SystemExit):
        report.signoff_figures(tmp_path / "absent.json")
    with pytest.raises(SystemExit):
        report.load_summaries(tmp_path)
    (tmp_path / "imsep_AO_R_tt_0p70v_25c.json").write_text("{not json")
    with pytest.raises(SystemExit):
        report.load_summaries(tmp_path)


def test_render_names_the_run_and_the_speed(tmp_path):
    summary = {"library": "imsep_AO_R_tt_0p70v_25c.lib",
               "run": {"command": "imsep cells --group AO", "commit": "abc123", "date": "2026-12-20",
                       "workers": 7, "cores": 8},
               "cells": [{"cell": "AOI22xp5_ASAP7_75t_R", "corner": "tt_25c", "groups": 4, "side_states": 12,
                          "inserted": [["A1_Y", "rise", 120.0, 2.16]], "centre_misses": [],
                          "transients": 100, "timed_transients": 50, "seconds": 16.0,
                          "stretched": {"2": 40, "4": 3}}]}
    figures = report.signoff_figures(signoff_report(tmp_path / "report.json"))
    text = report.render([summary], figures, {"date": "2026-12-20", "commit": "def456"})
    assert "0.320" in text
    assert "`imsep cells --group AO`, commit abc123, 2026-12-20, 7 workers on 8 cores" in text
    assert "2.64%" in text
    assert "| AOI22xp5_ASAP7_75t_R | tt_25c | A1_Y | rise | 120 | 2.16 |" in text
    assert "| 1 | 0 | 40 at x2, 3 at x4 |" in text
    del summary["cells"][0]["stretched"]
    with pytest.raises(SystemExit):
        report.render([summary], figures, {"date": "2026-12-20", "commit": "def456"})


def test_cli_rejects_an_unknown_group_and_flavour(capsys):
    assert cli.main(["cells", "--group", "NOKIT", "--flavour", "R", "--corner", "tt_25c"]) == 1
    assert "NOKIT" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        cli.main(["cells", "--group", "AO", "--flavour", "XL", "--corner", "tt_25c"])


# energy against an earlier release

def _library(tmp_path, name, scale):
    from test_liberty import LOADS, SLEWS, fake_result, write_fake
    result, config = fake_result("INVx1", SLEWS, LOADS)
    for key in result.energy:
        result.energy[key] = result.energy[key] * scale
    return write_fake(tmp_path / name, [result], config)


def test_grid_energies_read_each_pin_and_edge_at_5_ps(tmp_path):
    from test_liberty import LOADS, SLEWS, fake_result
    result, _ = fake_result("INVx1", SLEWS, LOADS)
    found = report.grid_energies(_library(tmp_path, "a.lib", 1.0).read_text())
    assert found[("INVx1_ASAP7_75t_R", "A", "rise")][LOADS[0]] == pytest.approx(result.energy[(0, "rise")][0, 0])
    assert found[("INVx1_ASAP7_75t_R", "A", "fall")][LOADS[-1]] == pytest.approx(result.energy[(0, "fall")][0, -1])


def test_grid_energies_need_a_5_ps_point(tmp_path):
    text = _library(tmp_path, "a.lib", 1.0).read_text()
    with pytest.raises(SystemExit):
        report.grid_energies(text, slew=7.0)
    with pytest.raises(SystemExit):
        report.grid_energies('library (empty) {\n}\n')


def test_energy_section_states_the_change_and_both_runs():
    rows = [("x.lib", "INVx1_ASAP7_75t_R", "A", "rise", 0.72, 0.2, 0.25, 0.72, 0.72),
            ("x.lib", "INVx1_ASAP7_75t_R", "A", "fall", 0.72, -0.05, -0.04, 0.72, 0.72),
            ("x.lib", "BUFx8_ASAP7_75t_R", "A", "rise", 5.76, 1.0, 1.01, 0.72, 5.76)]
    runs = {"x.lib": ({"command": "imsep cells old", "commit": "aaa", "date": "2026-12-19"},
                      {"command": "imsep cells new", "commit": "bbb", "date": "2026-12-20"})}
    text = "\n".join(report.energy_section(rows, runs, "aaa"))
    assert "| x.lib | INVx1_ASAP7_75t_R | A | rise | 0.72 | 0.2 | 0.25 | +25.0% |" in text
    assert "| -0.05 | -0.04 | -20.0% |" in text
    assert "old `imsep cells old`, commit aaa, 2026-12-19; new `imsep cells new`, commit bbb" in text
    assert "The index of BUFx8 started at 0.72 fF and now starts at 5.76 fF." in text
    assert "The index of INVx1" not in text


def test_a_revision_without_the_library_fails():
    with pytest.raises(SystemExit, match="not in revision"):
        report.previous_file("HEAD", "lib/imsep_NOKIT_R_tt_0p70v_25c.lib")


# energy windows

def window_row(cell, corner, pin, hold, added, side="A10"):
    return {"cell": cell, "corner": corner, "output": "Y", "pin": pin, "input_edge": "fall", "side": side,
            "hold": hold,
            "weak_nodes": "noxref_9" if hold == "weak" else "", "added_pct": added, "commit": "d43545e",
            "date": "2026-12-21"}


@pytest.mark.parametrize("first, second", [("0.2", "-0.6"), ("-0.6", "0.2")])
def test_window_section_takes_the_largest_driven_change_in_either_order(first, second):
    rows = [window_row("AOI22xp5_ASAP7_75t_SL", "tt_125c", "A1", "weak", "1.5"),
            window_row("AOI22xp5_ASAP7_75t_R", "tt_25c", "A1", "weak", "0.75"),
            window_row("AOI22xp5_ASAP7_75t_R", "tt_125c", "A1", "weak", "1.25"),
            window_row("AOI22xp5_ASAP7_75t_R", "tt_25c", "B1", "driven", first),
            window_row("AOI22xp5_ASAP7_75t_R", "tt_25c", "B2", "driven", second)]
    text = "\n".join(report.window_section({(index,): row for index, row in enumerate(rows)}))
    assert "the largest change is -0.600% (AOI22xp5_ASAP7_75t_R tt_25c B" in text
    assert "| R tt_25c | R tt_125c | SL tt_125c |" in text
    assert "| AOI22xp5 | Y | A1 | fall | A10 | noxref_9 | 0.75 | 1.25 | 1.50 |" in text
    assert "commit d43545e, 2026-12-21" in text


def test_window_section_without_weak_or_driven_rows_fails():
    only_driven = {(0,): window_row("INVx1_ASAP7_75t_R", "tt_25c", "A", "driven", "0.1")}
    with pytest.raises(SystemExit):
        report.window_section(only_driven)
    garbled = {(0,): window_row("INVx1_ASAP7_75t_Q", "tt_25c", "A", "weak", "0.1"),
               (1,): window_row("INVx1_ASAP7_75t_R", "tt_25c", "A", "driven", "0.1")}
    with pytest.raises(SystemExit):
        report.window_section(garbled)

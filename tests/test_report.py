import json

import pytest

from imsep import cli, report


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
                          "transients": 100, "timed_transients": 50, "seconds": 16.0}]}
    figures = report.signoff_figures(signoff_report(tmp_path / "report.json"))
    text = report.render([summary], figures, {"date": "2026-12-20", "commit": "def456"})
    assert "0.320" in text
    assert "`imsep cells --group AO`, commit abc123, 2026-12-20, 7 workers on 8 cores" in text
    assert "2.64%" in text
    assert "| AOI22xp5_ASAP7_75t_R | tt_25c | A1_Y | rise | 120 | 2.16 |" in text


def test_cli_rejects_an_unknown_group_and_flavour(capsys):
    assert cli.main(["cells", "--group", "NOKIT", "--flavour", "R", "--corner", "tt_25c"]) == 1
    assert "NOKIT" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        cli.main(["cells", "--group", "AO", "--flavour", "XL", "--corner", "tt_25c"])

import re

import pytest

from conftest import CASES, ROOT
from imsep import cli, config, pool
from imsep.cells import logic, nldm

CELLS = ROOT / "config" / "cells.toml"
LIBERTY = ROOT / "config" / "liberty.toml"
INVERTER = ["cells", "--group", "INVBUF", "--flavour", "R", "--corner", "tt_25c"]


@pytest.fixture
def no_runs(monkeypatch, tmp_path):
    """Every deck that would run fails the test, so a check must come before the first run."""
    def refuse(tasks, *args, **kwargs):
        raise AssertionError(f"{len(tasks)} decks ran before the input was checked")
    monkeypatch.setattr(pool, "run_decks", refuse)
    monkeypatch.setenv("IMSEP_BUILD", str(tmp_path / "build"))


def edited(tmp_path, source, old, new, count=1):
    text = source.read_text()
    assert text.count(old) >= count, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


def refused(capsys, argv, *words):
    assert cli.main(argv) == 1
    message = capsys.readouterr().err
    assert "Traceback" not in message
    for word in words:
        assert str(word) in message, (word, message)
    return message


# command line

def test_unknown_cell_names_the_file(no_runs, capsys, tmp_path):
    refused(capsys, INVERTER + ["--cell", "INVx77", "--out", str(tmp_path)], CELLS, "INVx77", "INVx1, BUFx8")


def test_cell_of_another_group(no_runs, capsys, tmp_path):
    refused(capsys, INVERTER + ["--cell", "AOI22xp5", "--out", str(tmp_path)], "AOI22xp5", "group AO")


def test_unknown_group(no_runs, capsys, tmp_path):
    argv = ["cells", "--group", "NOGROUP", "--flavour", "R", "--corner", "tt_25c", "--out", str(tmp_path)]
    refused(capsys, argv, "NOGROUP", "INVBUF")


def test_unknown_corner_before_any_run(no_runs, capsys, tmp_path):
    refused(capsys, INVERTER + ["--corner", "nokit_25c", "--out", str(tmp_path / "lib")], "nokit_25c", LIBERTY)
    assert not (tmp_path / "lib").exists() or not any((tmp_path / "lib").iterdir())


def test_cell_given_twice(no_runs, capsys, tmp_path):
    refused(capsys, INVERTER + ["--cell", "INVx1", "--cell", "INVx1", "--out", str(tmp_path)], "INVx1", "twice")


def test_corners_that_would_write_one_file(no_runs, capsys, tmp_path):
    path = edited(tmp_path, LIBERTY, 'name = "tt_125c"\nprocess = "tt"\ntemperature = 125',
                  'name = "tt_25c_signoff"\nprocess = "tt"\ntemperature = 25')
    argv = INVERTER + ["--corner", "tt_25c_signoff", "--library-config", str(path), "--out", str(tmp_path)]
    refused(capsys, argv, "tt_25c_signoff", "imsep_INVBUF_R_tt_0p70v_25c.lib")


def test_configuration_that_is_a_folder(no_runs, capsys, tmp_path):
    refused(capsys, INVERTER + ["--cell-config", str(tmp_path), "--out", str(tmp_path)], tmp_path, "folder")


def test_configuration_that_can_not_be_read(no_runs, capsys, tmp_path):
    (tmp_path / "file").write_text("")
    path = tmp_path / "file" / "liberty.toml"
    refused(capsys, INVERTER + ["--library-config", str(path), "--out", str(tmp_path)], path, "can not be read")


def test_corner_given_twice(no_runs, capsys, tmp_path):
    refused(capsys, INVERTER + ["--corner", "tt_25c", "--out", str(tmp_path)], "tt_25c", "twice")


def test_missing_lef_before_any_run(no_runs, capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "empty"))
    (tmp_path / "empty").mkdir()
    refused(capsys, INVERTER + ["--out", str(tmp_path / "lib")], tmp_path / "empty", ".lef", "missing")


def test_output_folder_that_is_a_file(no_runs, capsys, tmp_path):
    (tmp_path / "taken").write_text("")
    refused(capsys, INVERTER + ["--out", str(tmp_path / "taken")], tmp_path / "taken")


def test_ports_out_of_the_kit_order(no_runs, capsys, tmp_path):
    path = edited(tmp_path, CELLS, 'ports = ["VSS", "VDD", "A", "Y"]', 'ports = ["VDD", "VSS", "A", "Y"]')
    refused(capsys, INVERTER + ["--cell-config", str(path), "--out", str(tmp_path)], path, "INVx1",
            "asap7sc7p5t_28_R.sp")


@pytest.mark.parametrize("jobs", ["0", "-1", "two"])
def test_workers_must_be_a_positive_count(capsys, jobs):
    with pytest.raises(SystemExit):
        cli.main(INVERTER + ["--jobs", jobs])
    assert "--jobs" in capsys.readouterr().err


def test_replay_of_a_missing_model_folder(capsys, tmp_path):
    refused(capsys, ["replay", "--models", str(tmp_path / "none")], tmp_path / "none", "missing")


# cells.toml

CELL_EDITS = {
    "ports_not_a_list": ('ports = ["VSS", "VDD", "A", "Y"]', "ports = 7", "ports = 7"),
    "misspelt_group": ('group = "INVBUF"', 'gruop = "INVBUF"', "no group"),
    "bad_function": ('Y = "!A"', 'Y = "A +"', "'A +'"),
    "function_not_text": ('Y = "!A"', "Y = 1", "functions"),
    "no_supply_port": ('ports = ["VSS", "VDD", "A", "Y"]', 'ports = ["VSS", "A", "Y"]', "VDD"),
    "output_not_a_port": ('functions = { Y = "!A" }', 'functions = { Z = "!A" }', "output Z"),
    "load_scale_zero": ("load_scale = 1\n", "load_scale = 0\n", "load_scale"),
}


@pytest.mark.parametrize("name", CELL_EDITS)
def test_garbled_cell_configuration(no_runs, capsys, tmp_path, name):
    old, new, word = CELL_EDITS[name]
    path = edited(tmp_path, CELLS, old, new)
    with pytest.raises(logic.CellError, match=re.escape(word)):
        logic.load(path)
    refused(capsys, INVERTER + ["--cell-config", str(path), "--out", str(tmp_path)], path, "INVx1", word)


@pytest.mark.parametrize("content", [b"[INVx1]\ngroup = \"INV", b"", b"[INVx1]\ngroup = \"\xff\"\n"],
                         ids=["cut_short", "empty", "not_utf8"])
def test_unreadable_cell_configuration(no_runs, capsys, tmp_path, content):
    path = tmp_path / "cells.toml"
    path.write_bytes(content)
    refused(capsys, INVERTER + ["--cell-config", str(path), "--out", str(tmp_path)], path)


# liberty.toml

LIBERTY_EDITS = {
    "vdd_garbled": ("vdd = 0.7", "vdd = 0.7.1", "line 19"),
    "vdd_zero": ("vdd = 0.7", "vdd = 0", "supply.vdd"),
    "corner_without_process": ('name = "tt_25c"\nprocess = "tt"', 'name = "tt_25c"', "process"),
    "process_unknown": ('process = "tt"', 'process = "nokit"', "nokit"),
    "temperature_text": ("temperature = 25", 'temperature = "25"', "temperature"),
    "misspelt_threshold": ("slew_lower = 10", "slew_lowr = 10", "slew_lower"),
    "lower_at_upper": ("slew_lower = 10", "slew_lower = 90", "slew_lower"),
    "input_at_100": ("input = 50", "input = 100", "thresholds.input"),
    "derate_zero": ("slew_derate = 1", "slew_derate = 0", "slew_derate"),
    "index_falling": ("slew_ps = [5, 10, 20,", "slew_ps = [5, 3, 20,", "index.slew_ps"),
    "index_short": ("load_ff = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]", "load_ff = [0.72]", "index.load_ff"),
    "time_unit": ('time = "1ps"', 'time = "1ns"', "units.time"),
    "corner_twice": ('name = "tt_125c"', 'name = "tt_25c"', "twice"),
    "vdd_infinite": ("vdd = 0.7", "vdd = inf", "supply.vdd"),
    "temperature_nan": ("temperature = 25", "temperature = nan", "temperature"),
    "derate_infinite": ("slew_derate = 1", "slew_derate = inf", "slew_derate"),
    "derate_above_one": ("slew_derate = 1", "slew_derate = 1.001", "slew_derate"),
    "load_infinite": ("23.04, 46.08]", "23.04, inf]", "index.load_ff"),
}


@pytest.mark.parametrize("name", LIBERTY_EDITS)
def test_garbled_liberty_configuration(no_runs, capsys, tmp_path, name):
    old, new, word = LIBERTY_EDITS[name]
    path = edited(tmp_path, LIBERTY, old, new)
    with pytest.raises(config.ConfigError, match=re.escape(word)):
        nldm.settings(path)
    refused(capsys, INVERTER + ["--library-config", str(path), "--out", str(tmp_path)], path, word)


def test_liberty_configuration_without_corners(no_runs, capsys, tmp_path):
    text = LIBERTY.read_text()
    path = tmp_path / "liberty.toml"
    path.write_text(text[:text.index("[[corner]]")])
    refused(capsys, INVERTER + ["--library-config", str(path), "--out", str(tmp_path)], path, "[[corner]]")


def test_cut_short_liberty_configuration(no_runs, capsys, tmp_path):
    path = tmp_path / "liberty.toml"
    path.write_text(LIBERTY.read_text()[:200])
    refused(capsys, INVERTER + ["--library-config", str(path), "--out", str(tmp_path)], path, "does not parse")


def test_thresholds_just_inside_their_limits(tmp_path):
    path = edited(tmp_path, LIBERTY, "slew_lower = 10", "slew_lower = 89.9")
    path = edited(tmp_path, path, "input = 50", "input = 99.9")
    thresholds = nldm.settings(path)["thresholds"]
    assert (thresholds["slew_lower"], thresholds["input"]) == (89.9, 99.9)


def test_small_configuration_is_good():
    assert nldm.settings(CASES / "liberty_small.toml")["index"]["slew_ps"] == [5, 40]

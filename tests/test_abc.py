import os
import re
import shutil
import signal
import subprocess
import tempfile
from pathlib import Path

import pytest

from conftest import written_libraries
from imsep.cells import nldm
from test_liberty import INSERTED, LOADS, SLEWS, fake_result, write_fake

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path(__file__).parent / "cases" / "mapped.v"
TIMEOUT = 120

# ABC refuses a library with fewer than three cell classes (INVBUF has two, AO one) after it has read
# every table, so that refusal is not a failed read. The three lines after it follow from it.
REFUSAL = re.compile(r"Library with only \d+ cell classes cannot be used\.")
AFTER_REFUSAL = ("** cmd error: aborting 'source ",
                 "ERROR: ABC script did not complete successfully",
                 "ABC: Error: Current library is not available.")
PROBLEM = re.compile(r"ERROR|Error:|error:|Assertion|has failed")


def read_by_abc(library):
    """Map a single inverter onto the library with abc -liberty; gives (verdict, lines of the log)."""
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys is not on PATH, so no library can be read by ABC")
    script = f"read_verilog {DESIGN}; synth -top mapped -noabc; abc -liberty {library}"

    # Give every run its own short TMPDIR. ABC hangs on this machine when TMPDIR is long and TERM is
    # unset or dumb, and Yosys caches a converted copy of each library in TMPDIR by path and mtime,
    # which a later run would read in place of the Liberty.
    with tempfile.TemporaryDirectory(prefix="abc", dir="/tmp") as scratch:
        process = subprocess.Popen([yosys, "-p", script], cwd=scratch, env=dict(os.environ, TMPDIR=scratch),
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)
        try:
            log, _ = process.communicate(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()
            return "failed", [f"yosys did not finish within {TIMEOUT} s"]

    lines = [line.strip() for line in log.splitlines()]
    problems = list(dict.fromkeys(line for line in lines if PROBLEM.search(line)
                                  and not line.startswith(("Warning", "ABC: Warning", "-- Running command"))))

    if any(REFUSAL.fullmatch(line) for line in lines):
        others = [line for line in problems if not line.startswith(AFTER_REFUSAL)]
        return ("failed" if others else "refused"), others
    if process.returncode:
        problems.append(f"yosys exited with status {process.returncode}")
    if not any(line.startswith("ABC RESULTS:") for line in lines):
        problems.append("ABC mapped nothing")
    return ("failed" if problems else "mapped"), problems


def fake_library(path):
    config = nldm.settings()
    results = []
    for base, scale in (("INVx1", 1), ("BUFx8", 8), ("AOI22xp5", 0.5), ("XOR2xp5", 0.5)):
        loads = [round(load * scale, 6) for load in LOADS]
        inserted = {(0, "rise"): INSERTED} if base == "AOI22xp5" else None
        results.append(fake_result(base, SLEWS, loads, inserted)[0])
    return write_fake(path, results, config)


def test_every_written_library_reads_into_abc():
    paths = written_libraries()
    assert paths, "no library has been written"
    failed = {}
    for path in paths:
        verdict, lines = read_by_abc(path)
        if verdict == "failed":
            failed[path.relative_to(ROOT).as_posix()] = lines
    assert not failed, "\n".join(f"{path}: {' | '.join(lines)}" for path, lines in failed.items())


def test_a_library_with_inserted_points_maps(tmp_path):
    verdict, lines = read_by_abc(fake_library(tmp_path / "inserted.lib"))
    assert verdict == "mapped", lines


def test_two_cell_classes_are_refused_not_failed(tmp_path):
    config = nldm.settings()
    results = [fake_result("INVx1", SLEWS, LOADS, {(0, "rise"): INSERTED})[0],
               fake_result("BUFx8", SLEWS, [round(load * 8, 6) for load in LOADS])[0]]
    verdict, lines = read_by_abc(write_fake(tmp_path / "invbuf.lib", results, config))
    assert verdict == "refused", lines


def test_a_table_longer_than_its_template_fails(tmp_path):
    path = fake_library(tmp_path / "garbled.lib")

    # tables with inserted points name the 7x7 template, as every table did before
    text, count = re.subn(r"^(\s{8}\w+) \((delay|energy)_template_8x9\)", r"\1 (\2_template_7x7)",
                          path.read_text(), flags=re.M)
    assert count == 3
    path.write_text(text)

    verdict, lines = read_by_abc(path)
    assert verdict == "failed"
    assert any("Assertion `!vIndex1 || Vec_FltSize(vIndex1) == Vec_FltSize(vInd1)' failed" in line
               for line in lines), lines


def test_a_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="yosys is not on PATH"):
        read_by_abc(tmp_path / "any.lib")

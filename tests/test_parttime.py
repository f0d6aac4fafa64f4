import os
import subprocess
import sys

import pytest

from conftest import ROOT

PARTTIME = ROOT / ".ci" / "parttime"

BURN = """import sys, time
sys.stdin.read()
start = time.process_time()
while time.process_time() - start < 0.5:
    pass
"""
# The burner's stdin is a pipe whose write end only the parent holds, so it starts to burn once the parent is gone.
ORPHANING = f"""import os, subprocess, sys
read, write = os.pipe()
subprocess.Popen([sys.executable, "-c", {BURN!r}], stdin=read)
os._exit(0)
"""


def run(tmp_path, *arguments):
    records = tmp_path / "parts.tsv"
    done = subprocess.run([sys.executable, str(PARTTIME), *arguments], capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, IMSEP_PARTS=str(records)))
    lines = records.read_text().splitlines() if records.exists() else []
    return done, [line.split("\t") for line in lines]


# measuring

def test_the_script_runs_by_its_own_shebang():
    assert os.access(PARTTIME, os.X_OK)
    assert PARTTIME.read_text().startswith("#!/usr/bin/env python3\n")


def test_an_orphaned_grandchild_is_counted(tmp_path):
    done, [(name, wall, cpu, cores, status)] = run(tmp_path, "orphan", "--", sys.executable, "-c", ORPHANING)
    assert done.returncode == 0
    assert name == "orphan" and status == "0"
    assert float(cpu) >= 0.5
    assert float(wall) >= 0.5
    assert int(cores) == len(os.sched_getaffinity(0))
    assert done.stdout.startswith("part orphan: ")
    assert " s wall, " in done.stdout and "core-minutes) on " in done.stdout


@pytest.mark.parametrize("command, expected", [("exit 0", 0), ("exit 3", 3), ("kill -TERM $$", 143)])
def test_the_exit_status_passes_through(tmp_path, command, expected):
    done, [record] = run(tmp_path, "status", "--", "bash", "-c", command)
    assert done.returncode == expected
    assert record[4] == str(expected)


def test_a_command_that_does_not_exist_fails_and_leaves_no_record(tmp_path):
    done, records = run(tmp_path, "missing", "--", str(tmp_path / "no_such_tool"))
    assert done.returncode != 0
    assert records == []
    assert done.stdout == ""
    (line,) = done.stderr.splitlines()
    assert "can't start" in line and "no_such_tool" in line


def test_a_straggler_is_named_killed_and_counted(tmp_path):
    done, [record] = run(tmp_path, "--grace", "0.2", "straggler", "--", "bash", "-c",
                         "sleep 300 >/dev/null 2>&1 & exit 0")
    assert done.returncode == 0 and record[4] == "0"
    (line,) = done.stderr.splitlines()
    assert "(sleep 300)" in line
    pid = int(line.split("pid ")[1].split()[0])
    with pytest.raises(ProcessLookupError):
        os.kill(pid, 0)


def test_a_bad_call_is_refused(tmp_path):
    done, records = run(tmp_path, "name", "true")
    assert done.returncode == 2 and records == []


# budget table

BUDGET = "5\tfirst + second\tthe first two\n8\t-\tnot yet\n20\tmake test\ttotal\n"


def table(tmp_path, records):
    (tmp_path / "budget").write_text(BUDGET)
    (tmp_path / "parts.tsv").write_text(records)
    arguments = ["--table", str(tmp_path / "budget"), str(tmp_path / "parts.tsv")]
    return subprocess.run([sys.executable, str(PARTTIME), *arguments], capture_output=True, text=True, timeout=60)


def test_a_row_over_budget_is_printed_with_its_figure_and_passes(tmp_path):
    done = table(tmp_path, "first\t10\t240\t2\t0\nsecond\t10\t120\t2\t0\nmake test\t21\t372\t2\t0\n")
    assert done.returncode == 0
    rows = {line.split("  ")[0]: line.split() for line in done.stdout.splitlines() if line}
    assert rows["the first two"][-4:] == ["6.0", "over", "by", "1.0"]
    assert rows["not yet"][-2:] == ["not", "built"]
    assert rows["total"][-2:] == ["6.2", "within"]
    assert rows["all parts"][2:5] == ["20", "360", "6.0"]


@pytest.mark.parametrize("records", [
    "first\t10\t240\t2\t0\nmake test\t21\t372\t2\t0\n",
    "first\t10\t240\t2\t0\nsecond\t10\tlots\t2\t0\nmake test\t21\t372\t2\t0\n",
    "first\t10\t240\t2\t0\nsecond\t10\t120\t2\t1\nmake test\t21\t372\t2\t1\n",
])
def test_a_missing_unparsed_or_failed_part_fails(tmp_path, records):
    assert table(tmp_path, records).returncode == 1


def test_a_missing_record_file_fails(tmp_path):
    arguments = ["--table", str(ROOT / ".ci" / "budget"), str(tmp_path / "none.tsv")]
    done = subprocess.run([sys.executable, str(PARTTIME), *arguments], capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and "can't be read" in done.stdout

from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def written_libraries():
    """The committed libraries and those of the last sample build."""
    return sorted((ROOT / "lib").glob("*.lib")) + sorted((ROOT / "build" / "lib").glob("*.lib"))


def listed_misses(kind):
    """Keys after miss:KIND: of the open list, such as a cell, corner and state."""
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {line.split()[0].split(":", 2)[2] for line in lines if line.startswith(f"miss:{kind}:")}


@pytest.fixture
def build(tmp_path, monkeypatch):
    folder = tmp_path / "build"
    monkeypatch.setenv("IMSEP_BUILD", str(folder))
    return folder


@pytest.fixture
def deck():
    """A deck from tests/cases with its upper-case placeholders filled in."""
    def read(name, **values):
        text = (CASES / name).read_text()
        for key, value in values.items():
            text = text.replace(key.upper(), str(value))
        return text
    return read


def pytest_terminal_summary(terminalreporter):
    """Figures that a passing test records as "printed", shown also when the tests run in xdist workers."""
    for report in terminalreporter.stats.get("passed", []):
        for name, text in getattr(report, "user_properties", []):
            if name == "printed":
                terminalreporter.write_line(text)

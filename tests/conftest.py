from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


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

import re
from pathlib import Path

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
ACCURACY = re.compile(r"(^|[:/*])(arcs|reference|median|timed|paths)([:/*]|$)")


def rows(text):
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise ValueError(f"pending line {number} has no reason: {line!r}")
        found.append((parts[0], parts[1].strip()))
    return found


def accuracy_rows(text):
    """Rows under imsep: or miss: that would hold an accuracy gate open."""
    return [key for key, _ in rows(text)
            if key.split(":", 1)[0] in ("imsep", "miss") and ACCURACY.search(key.split(":", 1)[1])]


def test_no_accuracy_gate_is_pending():
    assert accuracy_rows(PENDING.read_text()) == []


def test_accuracy_rows_are_caught_and_planned_rows_are_not():
    text = ("imsep:arcs:INVx1_ASAP7_75t_R/tt_25c   slow\n"
            "miss:reference   median high\n"
            "miss:paths:timed   12% off\n"
            "imsep:spec:lvf_sigma   not built\n"
            "planned:paths:timed   not built\n")
    assert accuracy_rows(text) == ["imsep:arcs:INVx1_ASAP7_75t_R/tt_25c", "miss:reference", "miss:paths:timed"]


def test_a_row_without_reason_fails():
    try:
        rows("imsep:spec:zero_wid\n")
    except ValueError:
        return
    raise AssertionError("a row without a reason was accepted")


def test_every_row_has_a_known_prefix():
    for key, _ in rows(PENDING.read_text()):
        assert key.split(":", 1)[0] in ("imsep", "planned", "miss"), key

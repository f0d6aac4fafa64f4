import itertools

import pytest

from imsep import cells

PINS = ["A", "B", "C"]


def truth(text):
    predicate = cells.compile_function(text, PINS)
    return [predicate(dict(zip(PINS, levels))) for levels in itertools.product((0, 1), repeat=3)]


def reference(rule):
    return [bool(rule(*levels)) for levels in itertools.product((0, 1), repeat=3)]


# functions

@pytest.mark.parametrize("text, rule", [
    ("A", lambda a, b, c: a),
    ("!A", lambda a, b, c: not a),
    ("!!A", lambda a, b, c: a),
    ("A ^ B", lambda a, b, c: a != b),
    ("A & B", lambda a, b, c: a and b),
    ("A | B", lambda a, b, c: a or b),
    ("A ^ B ^ C", lambda a, b, c: (a + b + c) % 2),
    ("!A & B", lambda a, b, c: (not a) and b),
    ("!(A & B)", lambda a, b, c: not (a and b)),
    ("A | B & C", lambda a, b, c: a or (b and c)),
    ("A & B | C", lambda a, b, c: (a and b) or c),
    ("A & B ^ C", lambda a, b, c: a and (b != c)),
    ("A ^ B & C", lambda a, b, c: (a != b) and c),
    ("A | B ^ C", lambda a, b, c: a or (b != c)),
    ("(A | B) & C", lambda a, b, c: (a or b) and c),
    ("(A ^ B) | !(B & C)", lambda a, b, c: (a != b) or not (b and c)),
    ("A&!B|C", lambda a, b, c: (a and not b) or c),
])
def test_function_truth_table(text, rule):
    assert truth(text) == reference(rule)


@pytest.mark.parametrize("text", ["A &", "(A", "A)", "A B", "A & Z", "A + B", "!", "", "   "])
def test_garbled_function(text):
    with pytest.raises(cells.CellError):
        cells.compile_function(text, PINS)


# side states and timing groups

COUNTS = {
    "INVx1": (1, 1),
    "BUFx8": (1, 1),
    "AOI22xp5": (12, 4),
    "OAI211xp5": (8, 4),
    "XOR2xp5": (4, 4),
    "MAJIxp5": (6, 3),
    "FAx1": (18, 9),
}


@pytest.fixture(scope="module")
def library():
    return cells.load()


def test_library_holds_the_seven_cells(library):
    assert sorted(library) == sorted(COUNTS)


@pytest.mark.parametrize("base", list(COUNTS))
def test_side_states_and_groups(library, base):
    cell = library[base]
    assert (len(cell.side_states()), len(cell.timing_groups())) == COUNTS[base]


def test_library_totals(library):
    assert sum(len(cell.side_states()) for cell in library.values()) == 50
    assert sum(len(cell.timing_groups()) for cell in library.values()) == 26


def test_xor_groups_carry_conditions(library):
    groups = [group for group in library["XOR2xp5"].timing_groups() if group.pin == "A"]
    found = {(group.sense, group.when()) for group in groups}
    assert found == {("positive_unate", "!B"), ("negative_unate", "B")}


# configuration errors

def test_missing_configuration(tmp_path):
    with pytest.raises(cells.CellError, match="missing"):
        cells.load(tmp_path / "cells.toml")


def test_entry_without_group(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[INVx1]\nports = ["VSS", "VDD", "A", "Y"]\nfunctions = { Y = "!A" }\n')
    with pytest.raises(cells.CellError, match="group"):
        cells.load(path)

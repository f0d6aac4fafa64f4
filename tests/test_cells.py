import itertools

import pytest

from imsep.cells import logic

PINS = ["A", "B", "C"]


def truth(text):
    predicate = logic.compile_function(text, PINS)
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
    with pytest.raises(logic.CellError):
        logic.compile_function(text, PINS)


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
    return logic.load()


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
    with pytest.raises(logic.CellError, match="missing"):
        logic.load(tmp_path / "cells.toml")


def test_entry_without_group(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[INVx1]\nports = ["VSS", "VDD", "A", "Y"]\nfunctions = { Y = "!A" }\n')
    with pytest.raises(logic.CellError, match="group"):
        logic.load(path)


def test_entry_without_load_scale(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[INVx1]\ngroup = "INVBUF"\nports = ["VSS", "VDD", "A", "Y"]\nfunctions = { Y = "!A" }\n')
    with pytest.raises(logic.CellError, match="load_scale"):
        logic.load(path)


@pytest.mark.parametrize("scale", ["0", "-1", '"8"', "true"])
def test_load_scale_must_be_a_positive_number(tmp_path, scale):
    path = tmp_path / "cells.toml"
    path.write_text(f'[BUFx8]\ngroup = "INVBUF"\nload_scale = {scale}\nports = ["VSS", "VDD", "A", "Y"]\n'
                    'functions = { Y = "A" }\n')
    with pytest.raises(logic.CellError, match=f"{path}.*load_scale"):
        logic.load(path)


def test_load_index_scales_the_x1_index(library):
    x1 = [0.72, 1.44, 46.08]
    assert library["BUFx8"].load_index(x1) == [5.76, 11.52, 368.64]
    assert library["AOI22xp5"].load_index(x1) == [0.36, 0.72, 23.04]
    assert library["INVx1"].load_index(x1) == x1

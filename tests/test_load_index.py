import gzip
import json
import os
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from conftest import written_libraries
from imsep import kit
from imsep.cells import logic, nldm



def kit_library(group, flavour):
    folder = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "lib" / "NLDM"
    found = sorted(folder.glob(f"asap7sc7p5t_{group}_{kit.FLAVOURS[flavour].upper()}_TT_nldm_*.lib*"))
    assert found, f"the kit has no TT Liberty of group {group} {flavour} in {folder}"
    return found[0]


def kit_load_index(base, flavour, group):
    """The load index of the kit's first delay table of a cell, and its max_capacitance."""
    path = kit_library(group, flavour)
    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rt") as handle:
        text = handle.read()
    start = text.find(f"cell ({kit.cell_name(base, flavour)})")
    assert start >= 0, f"{kit.cell_name(base, flavour)} is not in {path}"
    body = text[start:]
    index = re.search(r"cell_rise \(\w+\) \{\s*index_1 \([^)]*\);\s*index_2 \(\"([^\"]+)\"\)", body)
    largest = re.search(r"max_capacitance : ([0-9.]+);", body)
    assert index and largest, f"no delay table or max_capacitance for {base} in {path}"
    return [float(value) for value in index.group(1).split(",")], float(largest.group(1))


@pytest.mark.parametrize("flavour", list(kit.FLAVOURS))
@pytest.mark.parametrize("base", list(logic.load()))
def test_configured_index_is_the_kit_s(base, flavour):
    cell = logic.load()[base]
    index, largest = kit_load_index(base, flavour, cell.group)
    assert cell.load_index(nldm.settings()["index"]["load_ff"]) == index
    assert index[-1] == largest


def test_written_index_of_every_cell_is_the_kit_s():
    paths = written_libraries()
    assert paths, "no library has been written"
    wrong = []
    for path in paths:
        summary = json.loads(path.with_suffix(".json").read_text())
        inserted = {entry["cell"]: {load for *_, load in entry["inserted"]} for entry in summary["cells"]}
        library = parse_liberty(path.read_text())
        for group in library.get_groups("cell"):
            name = str(group.args[0]).strip('"')
            base, flavour = name.split("_ASAP7_75t_")
            index, largest = kit_load_index(base, flavour, logic.load()[base].group)
            for pin in group.get_groups("pin"):
                if pin["direction"] != "output":
                    continue
                if float(pin["max_capacitance"]) != pytest.approx(largest):
                    wrong.append(f"{path.name} {name} {pin.args[0]}: max_capacitance {pin['max_capacitance']}")
                for timing in pin.get_groups("timing"):
                    for table in ("cell_rise", "cell_fall"):
                        loads = list(timing.get_group(table).get_array("index_2")[0])
                        kept = [load for load in loads if load not in inserted[name]]
                        if kept != pytest.approx(index) or not set(loads) - set(kept) <= inserted[name]:
                            wrong.append(f"{path.name} {name} {table}: {loads}")
    assert not wrong, "\n".join(wrong[:10])

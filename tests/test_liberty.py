import math
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from imsep import cells, liberty, nldm

ROOT = Path(__file__).resolve().parent.parent


def fake_result(base):
    config = nldm.settings()
    cell = cells.load()[base]
    setting = nldm.Setting(cell, "R", nldm.corner("tt_25c", config), config["supply"]["vdd"])
    slews = [5.0, 20.0, 320.0]
    loads = [0.72, 2.88, 11.52, 46.08]
    groups = []
    energy = {}
    for g, group in enumerate(cell.timing_groups()):
        tables = {}
        for offset, edge in enumerate(("rise", "fall")):
            delay = np.array([[10 * g + offset + i + 0.1 * j for j in range(len(loads))] for i in range(len(slews))])
            tables[edge] = nldm.Table(group.pin, group.output, edge, slews, loads, delay, 2 * delay)
            energy[(g, edge)] = delay / 100
        groups.append((group, tables))
    capacitance = {pin: {"rise": 0.5 + k / 10, "fall": 0.55 + k / 10} for k, pin in enumerate(cell.inputs)}
    leakage = [({pin: 0 for pin in cell.inputs}, 30.0), ({pin: 1 for pin in cell.inputs}, 40.0)]
    return nldm.CellResult(setting, groups, capacitance, leakage, energy), config


def write_and_parse(tmp_path, base):
    result, config = fake_result(base)
    path = liberty.write(tmp_path / "sample.lib", [result], config, result.setting.cell.group, "R",
                         result.setting.corner, "imsep cells --test")
    return result, parse_liberty(path.read_text())


def test_tables_read_back_in_both_axes(tmp_path):
    result, library = write_and_parse(tmp_path, "AOI22xp5")
    cell = library.get_group("cell", "AOI22xp5_ASAP7_75t_R")
    timings = cell.get_group("pin", "Y").get_groups("timing")
    assert len(timings) == 4
    for (group, tables), timing in zip(result.groups, timings):
        assert timing["related_pin"] == f'"{group.pin}"' or timing["related_pin"] == group.pin
        fall = timing.get_group("cell_fall")
        assert list(fall.get_array("index_1")[0]) == tables["fall"].slews
        assert list(fall.get_array("index_2")[0]) == tables["fall"].loads
        np.testing.assert_allclose(fall.get_array("values"), tables["fall"].delay, rtol=1e-4)
        np.testing.assert_allclose(timing.get_group("rise_transition").get_array("values"),
                                   tables["rise"].transition, rtol=1e-4)


def test_capacitance_leakage_and_area(tmp_path):
    result, library = write_and_parse(tmp_path, "AOI22xp5")
    cell = library.get_group("cell", "AOI22xp5_ASAP7_75t_R")
    assert float(cell["area"]) == pytest.approx(0.324 * 0.27)
    assert float(cell["cell_leakage_power"]) == pytest.approx(35.0)
    pin = cell.get_group("pin", "B1")
    assert float(pin["rise_capacitance"]) == pytest.approx(result.capacitance["B1"]["rise"])
    assert float(pin["fall_capacitance"]) == pytest.approx(result.capacitance["B1"]["fall"])


def test_conditional_groups_carry_when_and_sdf_cond(tmp_path):
    _, library = write_and_parse(tmp_path, "XOR2xp5")
    timings = library.get_group("cell", "XOR2xp5_ASAP7_75t_R").get_group("pin", "Y").get_groups("timing")
    whens = sorted(str(timing["when"]).strip('"') for timing in timings)
    assert whens == ["!A", "!B", "A", "B"]
    assert all(timing["sdf_cond"] is not None for timing in timings)


def test_header_states_the_configured_units_and_thresholds(tmp_path):
    _, library = write_and_parse(tmp_path, "INVx1")
    assert str(library["time_unit"]).strip('"') == "1ps"
    assert float(library["slew_upper_threshold_pct_rise"]) == 90
    assert float(library["nom_temperature"]) == 25


def test_numbers_refuse_nan():
    with pytest.raises(ValueError):
        liberty.number(math.nan)
    assert liberty.number(-0.0) == "0"


def test_every_written_library_reads_back():
    paths = sorted((ROOT / "lib").glob("*.lib")) + sorted((ROOT / "build" / "lib").glob("*.lib"))
    assert paths, "no library has been written"
    for path in paths:
        library = parse_liberty(path.read_text())
        assert library.get_groups("cell"), path

import math
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import written_libraries
from imsep.cells import liberty, logic, nldm


SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
INSERTED = ([5.0, 10.0, 20.0, 40.0, 80.0, 120.0, 160.0, 320.0],
            [0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08])


def fake_result(base, slews=(5.0, 20.0, 320.0), loads=(0.72, 2.88, 11.52, 46.08), inserted=None):
    """A result with made-up tables; inserted maps (group index, edge) to a table's own (slews, loads)."""
    config = nldm.settings()
    cell = logic.load()[base]
    setting = nldm.Setting(cell, "R", nldm.corner("tt_25c", config), config["supply"]["vdd"])
    groups = []
    energy = {}
    for g, group in enumerate(cell.timing_groups()):
        tables = {}
        for offset, edge in enumerate(("rise", "fall")):
            table_slews, table_loads = (list(axis) for axis in (inserted or {}).get((g, edge), (slews, loads)))
            delay = np.array([[10 * g + offset + i + 0.1 * j for j in range(len(table_loads))]
                              for i in range(len(table_slews))])
            tables[edge] = nldm.Table(group.pin, group.output, edge, table_slews, table_loads, delay, 2 * delay)
            energy[(g, edge)] = delay / 100
        groups.append((group, tables))
    capacitance = {pin: {"rise": 0.5 + k / 10, "fall": 0.55 + k / 10} for k, pin in enumerate(cell.inputs)}
    leakage = [({pin: 0 for pin in cell.inputs}, 30.0), ({pin: 1 for pin in cell.inputs}, 40.0)]
    return nldm.CellResult(setting, groups, capacitance, leakage, energy), config


def write_fake(path, results, config):
    first = results[0].setting
    return liberty.write(path, results, config, first.cell.group, "R", first.corner, "imsep cells --test")


def write_and_parse(tmp_path, base):
    result, config = fake_result(base)
    path = write_fake(tmp_path / "sample.lib", [result], config)
    return result, parse_liberty(path.read_text())


def templates(library, kind):
    return {group.args[0]: [list(group.get_array("index_1")[0]), list(group.get_array("index_2")[0])]
            for group in library.get_groups(kind)}


def tables(library):
    """Every table of the library as (template kind, template name, index_1, index_2)."""
    found = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for owner, kind in (("timing", "lu_table_template"), ("internal_power", "power_lut_template")):
                for group in pin.get_groups(owner):
                    for table in group.groups:
                        found.append((kind, table.args[0], list(table.get_array("index_1")[0]),
                                      list(table.get_array("index_2")[0])))
    return found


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


def test_every_table_names_a_template_of_its_own_index(tmp_path):
    inserted = {(0, "rise"): INSERTED}
    result, config = fake_result("AOI22xp5", SLEWS, LOADS, inserted)
    text = write_fake(tmp_path / "inserted.lib", [result], config).read_text()
    assert text.rindex("_template (") < text.index("cell (")
    library = parse_liberty(text)

    assert set(templates(library, "lu_table_template")) == {"delay_template_7x7", "delay_template_8x9"}
    assert set(templates(library, "power_lut_template")) == {"energy_template_7x7", "energy_template_8x9"}
    assert templates(library, "lu_table_template")["delay_template_8x9"] == [*INSERTED]

    found = tables(library)
    assert len(found) == 4 * 4 + 4 * 2
    for kind, name, slews, loads in found:
        assert templates(library, kind)[name] == [slews, loads], name
    assert sum(len(slews) == 8 for _, _, slews, _ in found) == 3


def test_indices_of_one_shape_are_numbered_and_set_max_capacitance(tmp_path):
    config = nldm.settings()
    scaled = {"INVx1": 1, "BUFx8": 8, "AOI22xp5": 0.5}
    results = [fake_result(base, SLEWS, [round(load * scale, 6) for load in LOADS])[0]
               for base, scale in scaled.items()]
    library = parse_liberty(write_fake(tmp_path / "scaled.lib", results, config).read_text())

    delay = templates(library, "lu_table_template")
    assert list(delay) == ["delay_template_7x7", "delay_template_7x7_2", "delay_template_7x7_3"]
    assert [loads[0] for _, loads in delay.values()] == [0.36, 0.72, 5.76]
    for kind, name, slews, loads in tables(library):
        assert templates(library, kind)[name] == [slews, loads], name

    largest = {"INVx1": 46.08, "BUFx8": 368.64, "AOI22xp5": 23.04}
    for base, load in largest.items():
        pin = library.get_group("cell", f"{base}_ASAP7_75t_R").get_group("pin", "Y")
        assert float(pin["max_capacitance"]) == pytest.approx(load)


def test_numbers_refuse_nan():
    with pytest.raises(ValueError):
        liberty.number(math.nan)
    assert liberty.number(-0.0) == "0"


def test_every_written_library_reads_back():
    paths = written_libraries()
    assert paths, "no library has been written"
    for path in paths:
        library = parse_liberty(path.read_text())
        assert library.get_groups("cell"), path


# whole files

def test_interrupted_write_leaves_the_last_library_whole(tmp_path, monkeypatch):
    result, config = fake_result("INVx1")
    path = tmp_path / "sample.lib"
    path.write_text("library (last) {\n}\n")
    real = Path.write_text

    def half_then_interrupt(self, text, *args, **kwargs):
        real(self, text[:len(text) // 2], *args, **kwargs)
        raise KeyboardInterrupt

    monkeypatch.setattr(Path, "write_text", half_then_interrupt)
    with pytest.raises(KeyboardInterrupt):
        write_fake(path, [result], config)
    monkeypatch.undo()
    assert path.read_text() == "library (last) {\n}\n"
    assert [item.name for item in tmp_path.iterdir()] == ["sample.lib"]

    write_fake(path, [result], config)
    assert parse_liberty(path.read_text()).get_groups("cell")


def test_name_and_condition_carry_the_configured_supply(tmp_path):
    result, config = fake_result("INVx1")
    config = dict(config, supply={"vdd": 0.63})
    path = write_fake(tmp_path / "sample.lib", [result], config)
    library = parse_liberty(path.read_text())
    assert library.args[0] == "imsep_INVBUF_R_tt_0p63v_25c"
    assert library["default_operating_conditions"] == "PVT_0P63V_25C"

import re
import tomllib
from pathlib import Path

import pytest

from imsep import kit

CELLS = tomllib.loads((Path(__file__).resolve().parents[1] / "config" / "cells.toml").read_text())


def source_text(base, flavour):
    """The cell's section of the kit netlist, from its Design banner to the next one."""
    text = kit.netlist_path(flavour).read_text()
    start = text.index(f"* Design:\t{base}_ASAP7_75t_{flavour}\n")
    end = text.find("\n* Design:", start)
    return text[start:] if end < 0 else text[start:end]


def tally(text):
    """Devices, nodes summed over subcircuits and capacitance in farads."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices, nodes, capacitance = 0, 0, 0.0
    scope = set()
    for line in lines:
        fields = [field.lower() for field in line.split()]
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0]
        if fields[0] == ".subckt":
            scope = set(fields[2:])
        elif fields[0] == ".ends":
            nodes += len(scope)
        elif kind in "mn":
            devices += 1
            scope.update(fields[1:5])
        elif kind in "rc":
            scope.update(fields[1:3])
            if kind == "c":
                value = fields[3]
                capacitance += float(value[:-1]) * 1e-15 if value.endswith("f") else float(value)
        elif kind == "x":
            scope.update(field for field in fields[1:-1] if not field.startswith("$"))
    return devices, nodes, capacitance


# conversion

@pytest.mark.parametrize("base, flavour", [("INVx1", "R"), ("AOI22xp5", "R"), ("AOI22xp5", "SL")])
def test_conversion_keeps_devices_nodes_and_capacitance(base, flavour):
    source = tally(source_text(base, flavour))
    netlist = kit.cell_netlist(base, flavour)
    devices, nodes, capacitance = tally(netlist)

    assert source[0] > 0 and source[2] > 0
    assert (devices, nodes) == source[:2]
    assert capacitance == pytest.approx(source[2], rel=1e-12)

    stats = kit.stats(netlist)
    assert stats.devices == source[0]
    assert stats.capacitance == pytest.approx(source[2], rel=1e-12)


@pytest.mark.parametrize("base, flavour", [("INVx1", "R"), ("AOI22xp5", "R"), ("AOI22xp5", "SL")])
def test_devices_start_with_n_and_lose_width(base, flavour):
    netlist = kit.cell_netlist(base, flavour)
    devices = [line for line in netlist.splitlines() if re.search(r"\s[np]mos_", line)]

    assert len(devices) == tally(source_text(base, flavour))[0]
    assert all(line.startswith("NM") for line in devices)
    assert not re.search(r"\bW=", netlist)


def test_stats_counts_nodes_without_regard_to_case():
    # ngspice folds case, and the kit's parasitic calls name the port VSS as vss
    text = ".subckt cell VSS A\nc1 A vss 1f\nr1 a VSS 1\n.ends\n"
    assert kit.stats(text).nodes == 2


@pytest.mark.parametrize("base", list(CELLS))
def test_ports_follow_the_configuration(base):
    assert kit.ports(base, "R") == CELLS[base]["ports"]


# errors

def test_unknown_cell_names_cell_and_file():
    with pytest.raises(kit.KitError) as error:
        kit.cell_netlist("INVx77", "R")
    assert "INVx77" in str(error.value)
    assert "asap7sc7p5t_28_R.sp" in str(error.value)


def test_unknown_flavour_names_flavour_and_file():
    with pytest.raises(kit.KitError) as error:
        kit.cell_netlist("INVx1", "XL")
    assert "XL" in str(error.value)
    assert "asap7sc7p5t_28" in str(error.value)


def test_netlist_path_of_an_unknown_flavour_names_the_known_ones():
    with pytest.raises(kit.KitError) as error:
        kit.netlist_path("Q")
    assert "'Q'" in str(error.value)
    assert "R, L, SL" in str(error.value)


def test_missing_kit_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="asap7sc7p5t_28_R.sp"):
        kit.cell_netlist("INVx1", "R")


def test_logic_nodes_follow_the_state_through_both_stages_of_a_buffer():
    high = kit.logic_nodes("BUFx8", "R", {"A": 1})
    low = kit.logic_nodes("BUFx8", "R", {"A": 0})
    assert high["y"] == 1 and low["y"] == 0
    assert high["n_m0_d"] == 0 and low["n_m0_d"] == 1


def test_logic_nodes_leave_floating_nodes_out_unless_asked():
    # with A1 = A2 = 0 the node between the two A nfets of AOI22xp5 has no on path
    levels = {"A1": 0, "A2": 0, "B1": 1, "B2": 1}
    assert "noxref_9" not in kit.logic_nodes("AOI22xp5", "R", levels)
    assert kit.logic_nodes("AOI22xp5", "R", levels, floating=True)["noxref_9"] == 0
    assert kit.logic_nodes("AOI22xp5", "R", levels)["noxref_7"] == 1


def test_logic_nodes_reject_an_unknown_port():
    with pytest.raises(kit.KitError, match="Q"):
        kit.logic_nodes("INVx1", "R", {"Q": 1})


@pytest.mark.parametrize("token, value", [("0.72f", 0.72e-15), ("1.5meg", 1.5e6), ("5", 5.0), ("-2e-3u", -2e-9),
                                          ("3.3K", 3.3e3), ("10P", 10e-12), ("2mil", 50.8e-6), ("1.2V", 1.2), (".5n", 0.5e-9)])
def test_spice_number_by_hand(token, value):
    assert kit.spice_number(token) == pytest.approx(value)


@pytest.mark.parametrize("token", ["f0.72", "", "abc", "1e", "0.7-", "1,5", "1.2.3"])
def test_spice_number_refuses_a_garbled_token(token):
    with pytest.raises(ValueError, match="not a SPICE number"):
        kit.spice_number(token)

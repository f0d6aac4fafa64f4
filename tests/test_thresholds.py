import re

import pytest

from imsep.cells import logic, nldm

DEFAULT = nldm.settings()["thresholds"]
MOVED = {"input": 50, "output": 60, "slew_lower": 30, "slew_upper": 70, "slew_derate": 1}
POINT = (5.0, 46.08)
PROBE = {"load_ff": 46.08, "delay_ps": 100.0, "transition_ps": 150.0}


def inverter(thresholds):
    config = nldm.settings()
    cell = logic.load()["INVx1"]
    return nldm.Setting(cell, "R", nldm.corner("tt_25c", config), config["supply"]["vdd"], thresholds)


def edges(setting):
    (state,) = setting.cell.side_states()
    return [nldm.Edge(state, input_edge) for input_edge in ("rise", "fall")]


def measures(deck):
    """The levels of the delay and transition measures and the ramp's share, from a deck's text."""
    found = dict(re.findall(r"meas tran (first|second) when v\(Y\)=(\S+) (?:rise|fall)=1", deck))
    trig, targ = re.search(r"trig v\(A\) val=(\S+) .* targ v\(Y\) val=(\S+)", deck).groups()
    share = re.search(r"\+slew/([0-9.]+)'", deck).group(1)
    return {"first": float(found["first"]), "second": float(found["second"]), "trig": float(trig),
            "targ": float(targ), "share": float(share)}


# deck text

@pytest.mark.parametrize("thresholds", [DEFAULT, MOVED, dict(DEFAULT, slew_lower=20, input=40, slew_derate=0.5)],
                         ids=["kit", "moved", "derated"])
def test_deck_levels_are_the_configured_thresholds(thresholds):
    setting = inverter(thresholds)
    lower, upper = (0.7 * thresholds[key] / 100 for key in ("slew_lower", "slew_upper"))
    for edge in edges(setting):
        found = measures(nldm.arc_deck(setting, edge, [(20.0, 2.88)], PROBE)[0])
        rising = edge.output_edge == "rise"
        assert (found["first"], found["second"]) == pytest.approx((lower, upper) if rising else (upper, lower))
        assert found["trig"] == pytest.approx(0.7 * thresholds["input"] / 100)
        assert found["targ"] == pytest.approx(0.7 * thresholds["output"] / 100)
        share = (thresholds["slew_upper"] - thresholds["slew_lower"]) / 100 / thresholds["slew_derate"]
        assert found["share"] == pytest.approx(share)


def test_kit_thresholds_give_the_ten_to_ninety_ramp():
    assert nldm.ramp_share(DEFAULT) == pytest.approx(0.8)
    assert nldm.input_crossing(20.0, DEFAULT) == pytest.approx(nldm.START_PS + 12.5)


def test_derate_scales_the_written_transition():
    values = {"p0.delay": 20e-12, "p0.transition": 30e-12, "p0.final": 0.699, "p0.input_charge": 0.0,
              "p0.supply_charge": 0.0, "p0.tail_current": 0.0, "p0.early_tail_current": 0.0, "p0.stop": 1e-10}
    assert nldm.read_point(values, "p0", 0.7, True, DEFAULT)["transition"] == pytest.approx(30.0)
    assert nldm.read_point(values, "p0", 0.7, True, dict(DEFAULT, slew_derate=0.5))["transition"] == pytest.approx(60.0)


# simulated

def measured(thresholds, tmp_path, monkeypatch):
    monkeypatch.setenv("IMSEP_BUILD", str(tmp_path / "build"))
    setting = inverter(thresholds)
    runner = nldm.Runner(setting, jobs=2)
    chosen = edges(setting)
    probes = runner.probe(chosen, POINT, "probe")
    runner.run({edge: [POINT] for edge in chosen}, probes, "point")
    return {edge.output_edge: runner.results[(edge, POINT)] for edge in chosen}


def test_moved_thresholds_move_the_measured_transition_and_delay(tmp_path, monkeypatch):
    kit = measured(DEFAULT, tmp_path, monkeypatch)
    moved = measured(MOVED, tmp_path, monkeypatch)
    for output_edge in ("rise", "fall"):
        # 30 to 70% of an edge is 0.39 (exponential) to 0.5 (linear) of its 10 to 90% time
        ratio = moved[output_edge]["transition"] / kit[output_edge]["transition"]
        assert 0.3 < ratio < 0.6, (output_edge, ratio)
    # the output is read at 60%, which a rising output reaches later and a falling one sooner
    assert moved["rise"]["delay"] > kit["rise"]["delay"] + 2.0
    assert moved["fall"]["delay"] < kit["fall"]["delay"] - 2.0

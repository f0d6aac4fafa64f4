import math

import numpy as np
import pytest

from imsep.variation import population, sigmas, study
from imsep.variation.structures import SeparationError
from imsep.variation.sigmas import SigmasError

STAMP = {"command": "imsep separation --flavour R --flavour L --flavour SL --write", "commit": "abc1234",
         "date": "2026-12-21"}
PLANTED = population.settings()


def table(scale=1.0):
    return sigmas.table(np.sqrt(PLANTED.variances()) * scale, PLANTED.legs() * scale)


def test_written_sigmas_read_back_at_four_digits(tmp_path):
    path = tmp_path / "sigmas.toml"
    fresh = table(1.000123456)
    sigmas.write(path, {"R": fresh, "L": table()}, STAMP)
    read = sigmas.read(path)
    assert read["R"]["within"]["nfet"]["PHIG"] == 0.01500
    assert read["R"]["fast"]["pfet"]["XL"] == pytest.approx(1.0e-9)
    assert read["L"]["slow"]["nfet"]["XL"] == pytest.approx(0.5e-9)
    assert sigmas.differences(fresh, read, "R") == []
    assert read["R"]["run"] == "imsep separation --flavour R --flavour L --flavour SL --write, commit abc1234, 2026-12-21"


def test_writing_one_flavour_keeps_the_others_with_their_runs(tmp_path):
    path = tmp_path / "sigmas.toml"
    sigmas.write(path, {"R": table(), "L": table(1.1)}, STAMP)
    sigmas.write(path, {"R": table(0.9)}, dict(STAMP, command="imsep separation --flavour R --write"))
    read = sigmas.read(path)
    assert read["R"]["run"].startswith("imsep separation --flavour R --write,")
    assert read["L"]["run"].startswith("imsep separation --flavour R --flavour L --flavour SL --write,")
    assert read["L"]["within"]["nfet"]["PHIG"] == pytest.approx(0.0165)
    assert read["R"]["within"]["nfet"]["PHIG"] == pytest.approx(0.0135)


def test_a_flavour_that_now_misses_is_taken_out_and_an_empty_file_is_refused(tmp_path):
    path = tmp_path / "sigmas.toml"
    sigmas.write(path, {"R": table(), "SL": table(1.1)}, STAMP)
    sigmas.write(path, {"R": table(0.9)}, STAMP, removed=["SL"])
    assert set(sigmas.read(path)) == {"R"}
    with pytest.raises(sigmas.SigmasError, match="no flavour is left"):
        sigmas.write(tmp_path / "empty.toml", {}, STAMP, removed=["R"])


def test_a_change_past_one_unit_of_the_fourth_digit_is_stale_either_way(tmp_path):
    path = tmp_path / "sigmas.toml"
    sigmas.write(path, {"R": table()}, STAMP)
    committed = sigmas.read(path)

    nearly = table()
    nearly["within"]["nfet"]["PHIG"] = 0.0150149
    assert sigmas.differences(nearly, committed, "R") == []

    moved = table()
    moved["within"]["nfet"]["PHIG"] = 0.0150151
    assert sigmas.differences(moved, committed, "R") == ["R within nfet PHIG: 0.01502 fresh, 0.015 committed"]

    lower = table()
    lower["within"]["nfet"]["PHIG"] = 0.0149849
    assert sigmas.differences(lower, committed, "R") == ["R within nfet PHIG: 0.01498 fresh, 0.015 committed"]
    lower["within"]["nfet"]["PHIG"] = 0.0149851
    assert sigmas.differences(lower, committed, "R") == []


def test_stale_sigmas_are_found_in_either_direction(tmp_path):
    low, high = tmp_path / "low.toml", tmp_path / "high.toml"
    sigmas.write(low, {"R": table(0.9)}, STAMP)
    sigmas.write(high, {"R": table(1.1)}, STAMP)
    assert len(sigmas.differences(table(1.1), sigmas.read(low), "R")) == 24 - 2
    assert len(sigmas.differences(table(0.9), sigmas.read(high), "R")) == 24 - 2


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("[R.within.nfet]\nPHIG = 0.01\n", "must hold exactly"),
    ("this is not toml", "does not read"),
    ("", "holds no flavour"),
])
def test_a_missing_or_garbled_sigmas_file_fails(tmp_path, text, message):
    path = tmp_path / "sigmas.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SigmasError, match=message):
        sigmas.read(path)


def test_a_garbled_value_or_a_missing_flavour_fails(tmp_path):
    path = tmp_path / "sigmas.toml"
    sigmas.write(path, {"R": table()}, STAMP)
    path.write_text(path.read_text().replace("PHIG = 0.015", "PHIG = -0.015", 1))
    with pytest.raises(SigmasError, match="R.within.nfet.PHIG = -0.015 is not a sigma"):
        sigmas.read(path)
    with pytest.raises(SigmasError, match="is not a sigma"):
        sigmas.write(path, {"L": table()}, STAMP)
    path.unlink()
    sigmas.write(path, {"R": table()}, STAMP)
    with pytest.raises(SigmasError, match="no L"):
        sigmas.differences(table(), sigmas.read(path), "L")
    with pytest.raises(SigmasError, match="finite"):
        sigmas.printed(math.nan)


# spec figures

class Result:
    def __init__(self, within, legs):
        self.within = type("Within", (), {"variances": np.asarray(within) ** 2, "sigmas": np.asarray(within)})()
        self.legs = np.asarray(legs, dtype=float)


def found(within_scale=1.0, legs=None, zero_within=None):
    within = np.sqrt(PLANTED.variances()) * within_scale
    legs = PLANTED.legs() if legs is None else legs
    return {"population": Result(within, legs),
            "zero_within": Result(np.zeros(8) if zero_within is None else zero_within, PLANTED.legs())}


def test_figures_by_hand():
    legs = PLANTED.legs().copy()
    legs[2, 1] *= 1.15
    zero = np.zeros(8)
    zero[5] = 0.05 * PLANTED.legs()[5].min()
    figures = study.figures(found(1.05, legs, zero), PLANTED)
    assert figures["d2d_error_pct"] == ("population: nfet XL slow leg", pytest.approx(0.15))
    assert figures["wid_error_pct"][1] == pytest.approx(0.05)
    assert figures["zero_wid_pct"] == ("zero_within: pfet U0 within", pytest.approx(0.05))


@pytest.mark.parametrize("first, second", [(0.04, 0.08), (0.08, 0.04)])
def test_zero_wid_takes_the_worse_share_in_either_order(first, second):
    zero = np.zeros(8)
    zero[0] = first * PLANTED.legs()[0].min()
    zero[4] = second * PLANTED.legs()[4].min()
    name, value = study.figures(found(zero_within=zero), PLANTED)["zero_wid_pct"]
    assert value == pytest.approx(0.08)
    assert name == ("zero_within: pfet PHIG within" if second > first else "zero_within: nfet PHIG within")


def test_eot_within_of_the_population_counts_towards_zero_wid():
    result = found()
    result["population"].within.sigmas[3] = 0.12 * PLANTED.legs()[3].min()
    assert study.figures(result, PLANTED)["zero_wid_pct"] == ("population: nfet EOT within", pytest.approx(0.12))


def test_a_leg_at_zero_is_a_full_error_and_a_nan_fails():
    legs = PLANTED.legs().copy()
    legs[6, 1] = 0.0
    assert study.figures(found(legs=legs), PLANTED)["d2d_error_pct"] == \
        ("population: pfet XL slow leg (fitted at zero)", 1.0)
    legs[6, 1] = math.nan
    with pytest.raises(SeparationError, match="pfet XL slow leg is nan"):
        study.figures(found(legs=legs), PLANTED)
    zero = np.zeros(8)
    zero[1] = math.nan
    with pytest.raises(SeparationError, match="nan"):
        study.figures(found(zero_within=zero), PLANTED)

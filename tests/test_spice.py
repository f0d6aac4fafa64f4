import shutil

import pytest

from imsep import kit, spice


def cached_files(build):
    return [path for path in (build / "cache").rglob("*") if path.is_file()]


# good runs

def test_divider_matches_hand_value(build, deck):
    values = spice.run(deck("divider.sp", top="3k"), ["vout"])
    assert values == {"vout": pytest.approx(1.2 * 1e3 / (3e3 + 1e3), rel=1e-9)}


def test_inverter_pulls_output_low(build, deck):
    text = deck("inverter.sp", models=kit.model_card("tt"), netlist=kit.cell_netlist("INVx1", "R"))
    assert spice.run(text, ["vy"])["vy"] == pytest.approx(0.0, abs=0.01)


# failed runs

def test_garbled_deck_names_its_path(build, deck):
    with pytest.raises(spice.SimulationError) as error:
        spice.run(deck("garbled.sp"), ["vout"])
    assert error.value.deck.is_file()
    assert str(error.value.deck) in str(error.value)


def test_failed_measure(build, deck):
    with pytest.raises(spice.SimulationError, match="cross"):
        spice.run(deck("never_crosses.sp"), ["cross"])


def test_missing_expected_key(build, deck):
    with pytest.raises(spice.SimulationError, match="vin"):
        spice.run(deck("divider.sp", top="3k"), ["vout", "vin"])


@pytest.mark.parametrize("value", ["volts", "nan"])
def test_result_must_be_a_number(build, deck, value):
    with pytest.raises(spice.SimulationError, match=value):
        spice.run(deck("printed.sp", value=value), ["value"])


def test_sources_in_parallel_fail_within_iteration_limits(build, deck):
    with pytest.raises(spice.SimulationError):
        spice.run(deck("fighting_sources.sp", limits=spice.LIMITS), ["va"])


def test_failed_run_is_not_cached(build, deck):
    spice.run(deck("divider.sp", top="3k"), ["vout"])
    assert len(cached_files(build)) == 1

    for name in ("garbled.sp", "never_crosses.sp", "fighting_sources.sp"):
        with pytest.raises(spice.SimulationError):
            spice.run(deck(name, limits=spice.LIMITS))
    assert len(cached_files(build)) == 1


# cache

def test_cache_hit_returns_same_values_and_their_seconds(build, deck):
    text = deck("divider.sp", top="3k")
    first, seconds = spice.run_timed(text, ["vout"])
    assert len(cached_files(build)) == 1
    again, stored = spice.run_timed(text, ["vout"], keep=True)

    assert seconds is not None and stored == pytest.approx(seconds, abs=1e-4)
    assert again == first
    assert not (build / "runs").exists() or not any((build / "runs").iterdir())


def test_edited_model_file_misses_cache(build, deck, tmp_path):
    models = tmp_path / "models.pm"
    shutil.copy(kit.model_card("tt"), models)
    text = deck("inverter.sp", models=models, netlist=kit.cell_netlist("INVx1", "R"))

    first, _ = spice.run_timed(text, ["vy"])
    spice.run_timed(text, ["vy"])
    assert len(cached_files(build)) == 1

    models.write_text(models.read_text().replace("* BSD 3-Clause License", "* BSD 3-Clause licence", 1))
    again, _ = spice.run_timed(text, ["vy"])
    assert len(cached_files(build)) == 2
    assert again == first


# parse

def test_parse_reads_results():
    output = "Note: done\nRESULT a 1.5\nRESULT b -2E-12\n"
    assert spice.parse(output, "deck.sp", ["a", "b"]) == {"a": 1.5, "b": -2e-12}


def test_parse_keeps_results_beyond_expected():
    assert spice.parse("RESULT a 1\nRESULT b 2\n", "deck.sp", ["a"]) == {"a": 1.0, "b": 2.0}


@pytest.mark.parametrize("output, message", [
    ("RESULT a 1\n", "missing: b"),
    ("RESULT a\nRESULT b 2\n", "does not parse"),
    ("RESULT a 1 2\nRESULT b 2\n", "does not parse"),
    ("RESULT a 1\nError: no such vector b\nRESULT b 2\n", "no such vector"),
    ("RESULT a 1\nmeas tran b when v(y)=0.35 rise=1 failed!\n", "failed"),
    ("RESULT a 1\nRESULT b 2\nRESULT a 3\n", "twice"),
    ("RESULT a inf\nRESULT b 2\n", "inf"),
    ("", "no result"),
    ("Note: Simulation executed from .control section\n", "no result"),
])
def test_parse_rejects(output, message):
    with pytest.raises(spice.SimulationError, match=message) as error:
        spice.parse(output, "deck.sp", ["a", "b"])
    assert "deck.sp" in str(error.value)


def test_parse_lets_a_stepping_fallback_through_but_not_an_aborted_run():
    fallback = "Warning: spice3 gmin stepping failed\nNote: Starting source stepping\nRESULT a 1.0\n"
    assert spice.parse(fallback, "deck.sp", ["a"]) == {"a": 1.0}
    with pytest.raises(spice.SimulationError, match="aborted"):
        spice.parse(fallback.replace("RESULT a 1.0", "op simulation(s) aborted\nRESULT a 1.0"), "deck.sp", ["a"])

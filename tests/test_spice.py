import json
import shutil

import pytest

from imsep import cli, kit, pool, spice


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


# results that print writes, with ngspice's lower-case names and a vector wrapped over lines
PRINTED = ("nfet.0.cascode.sub.vds.n4 = 2.031694826201e-01\n"
           "nfet.0.reference.short.lnidlin = -1.17183905731e+01\n"
           "nfet.0.hysteresis.up = (  0.000000000000e+00\t1.459170562160e-04\t2.8e-04\n"
           "\t4.1e-04\t)\n"
           "lo                  =  1.111111e-01\n")
PRINTED_KEYS = ["nfet.0.cascode.sub.vds.N4", "nfet.0.reference.short.lnidlin",
                *(f"nfet.0.hysteresis.up.{index}" for index in range(4))]


def test_parse_reads_printed_results_by_their_expected_names():
    values = spice.parse(PRINTED, "deck.sp", PRINTED_KEYS)
    assert values == {"nfet.0.cascode.sub.vds.N4": 0.2031694826201, "nfet.0.reference.short.lnidlin": -11.7183905731,
                      "nfet.0.hysteresis.up.0": 0.0, "nfet.0.hysteresis.up.1": 1.45917056216e-4,
                      "nfet.0.hysteresis.up.2": 2.8e-4, "nfet.0.hysteresis.up.3": 4.1e-4}


@pytest.mark.parametrize("output, message", [
    (PRINTED.replace("\t4.1e-04\t)\n", "\t4.1e-04\n"), "no closing parenthesis"),
    (PRINTED.replace("-1.17183905731e+01", "-1.17183.905731e+01"), "not a number"),
    (PRINTED.replace("\t4.1e-04\t)", "\t4.1e-04\t) 5"), "does not parse"),
    (PRINTED + "nfet.0.reference.short.lnidlin = 1\n", "twice"),
    (PRINTED.replace("nfet.0.cascode.sub.vds.n4 = 2.031694826201e-01\n", ""), "missing: nfet.0.cascode.sub.vds.N4"),
    (PRINTED.replace("2.8e-04\n", "2.8e-04\t)\n").replace("\t4.1e-04\t)\n", ""), "missing: nfet.0.hysteresis.up.3"),
])
def test_parse_rejects_a_garbled_or_missing_printed_result(output, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.parse(output, "deck.sp", PRINTED_KEYS)


def test_parse_takes_no_printed_line_that_no_expected_key_names():
    # meas writes name = value too, padded, and a printed name that nothing expects is left alone
    values = spice.parse(PRINTED + "other = 3.0\n", "deck.sp", PRINTED_KEYS)
    assert "other" not in values and "lo" not in values


def test_expected_keys_that_differ_only_in_case_fail():
    with pytest.raises(spice.SimulationError, match="differ only in case"):
        spice.parse(PRINTED, "deck.sp", PRINTED_KEYS + ["NFET.0.reference.short.lnidlin"])


def test_parse_lets_a_stepping_fallback_through_but_not_an_aborted_run():
    fallback = "Warning: spice3 gmin stepping failed\nNote: Starting source stepping\nRESULT a 1.0\n"
    assert spice.parse(fallback, "deck.sp", ["a"]) == {"a": 1.0}
    with pytest.raises(spice.SimulationError, match="aborted"):
        spice.parse(fallback.replace("RESULT a 1.0", "op simulation(s) aborted\nRESULT a 1.0"), "deck.sp", ["a"])


# damaged cache entries

def only_entry(build):
    (path,) = cached_files(build)
    return path


def damaged(good, damage):
    entry = json.loads(good)
    if damage == "edited":
        entry["values"]["vout"] = 0.4
    elif damage == "no_digest":
        del entry["digest"]
    return {
        "truncated": good[:len(good) // 2],
        "empty": b"",
        "not_utf8": b"\xff\xfe" + good,
        "not_a_table": b"[]",
        "edited": json.dumps(entry).encode(),
        "no_digest": json.dumps(entry).encode(),
    }[damage]


@pytest.mark.parametrize("damage", ["truncated", "empty", "not_utf8", "not_a_table", "edited", "no_digest"])
def test_damaged_cache_entry_is_named_deleted_and_run_again(build, deck, capfd, damage):
    text = deck("divider.sp", top="3k")
    spice.run(text, ["vout"])
    path = only_entry(build)
    path.write_bytes(damaged(path.read_bytes(), damage))
    capfd.readouterr()

    assert spice.run(text, ["vout"]) == {"vout": pytest.approx(0.3, rel=1e-9)}
    message = capfd.readouterr().err
    assert str(path) in message and "damaged" in message
    assert spice.read_cache(path, ["vout"])[0] == {"vout": pytest.approx(0.3, rel=1e-9)}


def test_damaged_entry_replaced_meanwhile_by_a_good_one_stays(build, deck, monkeypatch):
    text = deck("divider.sp", top="3k")
    spice.run(text, ["vout"])
    path = only_entry(build)
    good = spice.read_cache(path, ["vout"])
    path.write_bytes(b"{")

    def another_worker_writes(*args, **kwargs):
        spice.write_cache(path, *good)

    monkeypatch.setattr(spice, "print", another_worker_writes, raising=False)
    assert spice.read_cache(path, ["vout"]) is None
    assert spice.read_cache(path, ["vout"]) == good


def test_untrusted_cache_is_not_read_but_written(build, deck, monkeypatch):
    text = deck("divider.sp", top="3k")
    spice.run(text, ["vout"])
    path = only_entry(build)
    spice.write_cache(path, {"vout": 0.5}, 0.01)
    assert pool.run_decks([(text, ["vout"])], jobs=1)[0][0] == {"vout": 0.5}

    monkeypatch.setenv("IMSEP_NO_CACHE", "1")
    assert pool.run_decks([(text, ["vout"])], jobs=1)[0][0] == {"vout": pytest.approx(0.3, rel=1e-9)}
    assert spice.read_cache(path, ["vout"])[0] == {"vout": pytest.approx(0.3, rel=1e-9)}


def test_no_cache_option_reaches_the_workers(monkeypatch, tmp_path):
    monkeypatch.setenv("IMSEP_NO_CACHE", "")
    assert spice.cache_trusted()
    cli.main(["replay", "--no-cache", "--models", str(tmp_path / "none")])
    assert not spice.cache_trusted()


# run limits

def test_unbounded_transient_is_refused_by_name(build, deck):
    text = deck("long_transient.sp")
    with pytest.raises(spice.SimulationError, match="RC step asking for a 1 fs step over 10 us") as error:
        spice.check_points(text)
    assert "1e+10 points" in str(error.value)
    with pytest.raises(spice.SimulationError, match="RC step"):
        spice.run(text, ["vend"])
    assert not (build / "runs").exists()


LIMIT = spice.MOST_POINTS


@pytest.mark.parametrize("line, points", [
    ("tran 1p 10u", LIMIT),
    ("tran 2p 10u 0 1p", LIMIT),
    (".tran 1p 10u 9.999u uic", LIMIT),
    ("tran 1p 1n\n+ 0 1e-16", LIMIT),
    ("dc vg 0 9999999 1", LIMIT),
    ("dc vg 0 999 1 vd 0 9999 1", LIMIT),
    ("tran 5n 5000n 0 5n", 1000),
])
def test_points_up_to_the_limit_pass(line, points):
    assert spice.check_points(f"* limit case\n{line}\n") == pytest.approx(points, rel=1e-9)


@pytest.mark.parametrize("line", [
    "tran 1p 10.000001u",
    "tran 2p 10.000001u 0 1p",
    ".tran 1f 11n 10.9n",
    "tran 1n 100n\n+ 0 1e-17",
    "dc vg 0 10000000 1",
    "dc vg 0 1000 1 vd 0 9999 1",
])
def test_points_just_past_the_limit_fail(line):
    with pytest.raises(spice.SimulationError, match="limit case"):
        spice.check_points(f"* limit case\n{line}\n")


def test_title_line_is_not_an_analysis():
    assert spice.check_points("tran 1f 1u\nv1 a 0 1\n") == 0
    assert spice.check_points("DC transfer of INVx1\ndc vg 0 0.7 1m\n") == pytest.approx(701)


@pytest.mark.parametrize("line", ["tran 1p", "tran 0 1n", "tran {step} 1n", "tran 1p 1n 0 0", "dc vg 0 1",
                                  "dc vg 0 1 0", "tran 1p 1n 0 1p 2p"])
def test_garbled_analysis_fails(line):
    with pytest.raises(spice.SimulationError, match="does not parse"):
        spice.check_points(f"* garbled case\n{line}\n")

import json

from liberty.parser import parse_liberty

from conftest import CASES
from imsep import cli, spice

SMALL = CASES / "liberty_small.toml"


def test_cells_writes_a_library_and_its_summary_and_no_cache_reads_nothing(tmp_path, monkeypatch):
    monkeypatch.setenv("IMSEP_BUILD", str(tmp_path / "build"))
    monkeypatch.setenv("IMSEP_NO_CACHE", "")
    out = tmp_path / "lib"
    argv = ["cells", "--group", "INVBUF", "--flavour", "R", "--corner", "tt_25c", "--cell", "INVx1",
            "--library-config", str(SMALL), "--out", str(out), "--jobs", "4"]
    assert cli.main(argv) == 0

    library = out / "imsep_INVBUF_R_tt_0p70v_25c.lib"
    summary = json.loads(library.with_suffix(".json").read_text())
    assert summary["library"] == library.name
    assert summary["run"]["command"] == ("imsep cells --group INVBUF --flavour R --corner tt_25c --cell INVx1 "
                                         f"--library-config {SMALL}")
    (cell,) = summary["cells"]
    assert (cell["cell"], cell["corner"], cell["groups"], cell["side_states"]) == ("INVx1_ASAP7_75t_R", "tt_25c", 1, 1)
    # a probe, four grid points and one centre for each of the two edges, at least
    assert cell["transients"] >= 12
    assert cell["timed_transients"] == cell["transients"]
    assert cell["seconds"] > 0

    (written,) = parse_liberty(library.read_text()).get_groups("cell")
    assert written.args[0] == "INVx1_ASAP7_75t_R"
    (pin,) = [pin for pin in written.get_groups("pin") if pin.args[0] == "Y"]
    (timing,) = pin.get_groups("timing")
    cell_rise = timing.get_groups("cell_rise")[0]
    slews = [float(value) for value in cell_rise.get_array("index_1")[0]]
    assert slews[0] == 5 and slews[-1] == 40

    # every entry given other values under a good digest, so only a run that reads nothing writes the same library
    first = library.read_text()
    entries = list((tmp_path / "build" / "cache").rglob("*.json"))
    assert entries
    for entry in entries:
        values, seconds = spice.read_cache(entry)
        spice.write_cache(entry, {key: 2 * value for key, value in values.items()}, seconds)
    assert cli.main(argv + ["--no-cache"]) == 0
    assert library.read_text() == first

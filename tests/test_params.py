"""model/params.py: reading params.txt, collecting figures from ngspice logs, running decks."""
import os
import stat
import sys
import textwrap
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import params  # noqa: E402

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "params_known.txt"
LOG = CASES / "param_fake.log"
OWN = ["idac_a", "gdac_s", "ileak_a", "qerr_c", "ota_gain", "vout_min_v", "vout_max_v"]
OTA = ["ota_gain", "vout_min_v", "vout_max_v"]


def write(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(textwrap.dedent(text))
    return path


# ---- read ----------------------------------------------------------------------------

def test_read_known_file():
    values = params.read(KNOWN, required=OWN)
    assert values == {
        "idac_a": 9.99992e-06, "gdac_s": 7.2119e-08, "ileak_a": -8.98616e-13,
        "qerr_c": -9.92385e-16, "ota_gain": 1813.27, "vout_min_v": 0.33173,
        "vout_max_v": 1.46013,
    }


def test_read_requires_every_parameter_by_default():
    with pytest.raises(params.ParamError, match="no value for vos_v"):
        params.read(KNOWN)


def test_read_missing_file(tmp_path):
    with pytest.raises(params.ParamError, match="no such file"):
        params.read(tmp_path / "params.txt", required=[])


@pytest.mark.parametrize("line, message", [
    ("ota_gain 1813", "not a 'name = value' line"),
    ("ota_gain = 1813 V", "not a 'name = value' line"),
    ("ota_gain = 18x3", "not a number"),
    ("ota_gain =", "not a 'name = value' line"),
    ("ota_gain = nan", "not finite"),
    ("ota_gain = -inf", "not finite"),
    ("ota_gian = 1813", "not a model parameter"),
])
def test_read_garbled_line(tmp_path, line, message):
    path = write(tmp_path, f"# corner tt\nidac_a = 1e-5\n{line}\n")
    with pytest.raises(params.ParamError, match=message):
        params.read(path, required=["idac_a"])


def test_read_duplicate(tmp_path):
    path = write(tmp_path, "idac_a = 1e-5\nidac_a = 1e-5\n")
    with pytest.raises(params.ParamError, match="given twice"):
        params.read(path, required=["idac_a"])


def test_read_missing_required_name(tmp_path):
    path = write(tmp_path, "idac_a = 1e-5\n")
    with pytest.raises(params.ParamError, match="no value for gdac_s"):
        params.read(path, required=["idac_a", "gdac_s"])


def test_write_then_read_keeps_order_and_values(tmp_path):
    values = {"vout_max_v": 1.46013, "idac_a": 9.99992e-06, "qerr_c": -9.92385e-16}
    params.write(tmp_path / "params.txt", values, "ss_cold")
    lines = (tmp_path / "params.txt").read_text().splitlines()
    assert lines == ["# model parameters, corner ss_cold", "idac_a = 9.99992e-06",
                     "qerr_c = -9.92385e-16", "vout_max_v = 1.46013"]
    assert params.read(tmp_path / "params.txt", required=list(values)) == values


# ---- collecting from a log -----------------------------------------------------------

def test_collect_takes_exactly_the_listed_names():
    values = params.collect(LOG.read_text(), OTA)
    # idac_a is printed too, but is not on this deck's list; lo and hi are meas lines
    assert values == {"ota_gain": 1813.27, "vout_min_v": 0.33173, "vout_max_v": 1.46013}


def test_collect_fails_on_a_missing_name():
    text = LOG.read_text().replace("vout_min_v = 0.33173\n", "")
    with pytest.raises(params.ParamError, match="no value for vout_min_v"):
        params.collect(text, OTA)


def test_collect_fails_on_an_empty_value():
    text = LOG.read_text().replace("vout_min_v = 0.33173", "vout_min_v = ")
    with pytest.raises(params.ParamError, match="no value for vout_min_v"):
        params.collect(text, OTA)


def test_collect_fails_on_a_name_printed_twice():
    text = LOG.read_text() + "ota_gain = 1500\n"
    with pytest.raises(params.ParamError, match="ota_gain is printed twice"):
        params.collect(text, OTA)


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "1.2e+309"])
def test_collect_fails_on_a_value_that_is_not_finite(value):
    text = LOG.read_text().replace("ota_gain = 1813.27", f"ota_gain = {value}")
    with pytest.raises(params.ParamError, match="not finite"):
        params.collect(text, OTA)


@pytest.mark.parametrize("line", [
    "Error: measure  lo  find(AT) : out of interval",
    "  error: no such vector v(outl)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-07, timestep = 1.25e-21: trouble with node out",
    "run simulation(s) aborted",
])
def test_check_log_finds_ngspice_failures(line):
    text = LOG.read_text().replace("No. of Data Rows : 404\n", f"No. of Data Rows : 404\n{line}\n")
    with pytest.raises(params.ParamError, match="ngspice reports"):
        params.check_log(text)


def test_check_log_passes_a_clean_log():
    params.check_log(LOG.read_text())


# ---- decks ---------------------------------------------------------------------------

def test_deck_names():
    assert params.deck_names("title\n* params: idac_a gdac_s\nv1 a 0 1\n") == ["idac_a", "gdac_s"]


@pytest.mark.parametrize("text, message", [
    ("title\nv1 a 0 1\n", "exactly one"),
    ("title\n* params: idac_a\n* params: gdac_s\n", "exactly one"),
    ("title\n* params:\n", "lists no name"),
    ("title\n* params: idac_a idac\n", "not a model parameter"),
    ("title\n* params: idac_a idac_a\n", "listed twice"),
])
def test_deck_names_fail(text, message):
    with pytest.raises(params.ParamError, match=message):
        params.deck_names(text)


def test_compose_puts_title_then_includes_and_replaces_root():
    deck = "My title\n* params: idac_a\n.include $ROOT/spice/x.spice\n"
    lines = params.compose(deck, "/h/header.spice", "/h/cells.spice", root="/r").splitlines()
    assert lines == ["My title", ".include /h/header.spice", ".include /h/cells.spice",
                     "* params: idac_a", ".include /r/spice/x.spice"]


def test_every_deck_lists_its_names_once():
    seen = []
    decks = sorted(params.DECKS.glob("*.sp"))
    assert decks
    for deck in decks:
        seen += params.deck_names(deck.read_text(), deck.name)
    assert len(seen) == len(set(seen))
    assert set(OWN) <= set(seen)


# ---- run_all with a stand-in for ngspice -----------------------------------------------

FAKE = """#!/usr/bin/env python3
import re, sys
text = open(sys.argv[-1]).read()
names = re.search(r"^\\* params:(.*)$", text, re.M).group(1).split()
if "\\n* exit 1\\n" in text:
    sys.exit(1)
for k, name in enumerate(names):
    print(f"{name} = {k + 1}.5e-3")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(FAKE.replace("#!/usr/bin/env python3", f"#!{sys.executable}"))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    decks = tmp_path / "decks"
    decks.mkdir()
    run = tmp_path / "run"
    run.mkdir()
    return decks, run


def test_run_all_writes_params_in_order(fake_ngspice):
    decks, run = fake_ngspice
    (decks / "b.sp").write_text("B deck\n* params: ota_gain idac_a\n")
    (decks / "a.sp").write_text("A deck\n* params: qerr_c\n.include $ROOT/x\n")
    values = params.run_all(run, decks=list(decks.glob("*.sp")), header="h.spice",
                            netlist="c.spice", root="/r", log=open(os.devnull, "w"))
    assert values == {"qerr_c": 1.5e-3, "ota_gain": 1.5e-3, "idac_a": 2.5e-3}
    assert (run / "param_a.sp").read_text().splitlines()[4] == ".include /r/x"
    assert (run / "param_a.log").is_file()
    assert (run / "params.txt").read_text().splitlines() == [
        "# model parameters, corner ff_hot", "idac_a = 0.0025", "qerr_c = 0.0015",
        "ota_gain = 0.0015"]


def test_run_all_fails_when_ngspice_fails(fake_ngspice):
    decks, run = fake_ngspice
    (decks / "a.sp").write_text("A deck\n* params: qerr_c\n* exit 1\n")
    with pytest.raises(params.ParamError, match="exited 1"):
        params.run_all(run, decks=[decks / "a.sp"], header="h", netlist="c",
                       log=open(os.devnull, "w"))
    assert not (run / "params.txt").exists()


def test_run_all_fails_when_two_decks_give_one_name(fake_ngspice):
    decks, run = fake_ngspice
    (decks / "a.sp").write_text("A deck\n* params: qerr_c\n")
    (decks / "b.sp").write_text("B deck\n* params: qerr_c\n")
    with pytest.raises(params.ParamError, match="another deck"):
        params.run_all(run, decks=list(decks.glob("*.sp")), header="h", netlist="c",
                       log=open(os.devnull, "w"))


def test_run_all_needs_the_header_and_netlist(fake_ngspice, monkeypatch):
    decks, run = fake_ngspice
    (decks / "a.sp").write_text("A deck\n* params: qerr_c\n")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(params.ParamError, match="SIGNOFF_HEADER"):
        params.run_all(run, decks=[decks / "a.sp"], log=open(os.devnull, "w"))


def test_main_exits_non_zero_on_failure(fake_ngspice, monkeypatch, capsys):
    decks, run = fake_ngspice
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert params.main(["params.py", str(run)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_run_all_fails_without_ngspice(fake_ngspice, monkeypatch, tmp_path):
    decks, run = fake_ngspice
    (decks / "a.sp").write_text("A deck\n* params: qerr_c\n")
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(params.ParamError, match="does not start"):
        params.run_all(run, decks=[decks / "a.sp"], header="h", netlist="c",
                       log=open(os.devnull, "w"))

"""tester/ngspice.py: errors in the log and a real batch run of a small deck."""

import shutil

import pytest

from tester.ngspice import NgspiceError, check_log, run
from tester.raw import find_plot, read_raw

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="no ngspice")


@pytest.mark.parametrize("line", [
    "Error: no data saved for Noise analysis; analysis not run",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-22: trouble with node",
    "run simulation(s) aborted",
    "Error: measure  tup  when(WHEN) : out of interval",
    " .meas tran tup when v(out)=2 rise=1 failed!",
    "Could not find include file: error: no such file",
    "No .measure possible in batch mode (-b) with -r rawfile set!",
    "Warning: 'r1 a' is not a valid resistor instance line, ignored!",
])
def test_error_lines_are_caught(line):
    assert check_log(f"Circuit: x\n{line}\nTotal analysis time\n") == [line.strip()]


def test_clean_log_passes():
    log = ("Circuit: rc\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "Using SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 81\n"
           "Note: v1: dc value used for op instead of transient time=0 value.\n")
    assert check_log(log) == []


DECK = """rc in ngspice (tests/test_ngspice.py)
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 159.155p
.save v(in) v(out)
.ac dec 10 1k 10meg
.end
"""


@needs_ngspice
def test_run_returns_the_raw_file(tmp_path):
    raw = run(DECK, tmp_path / "run", "rc")
    assert raw == tmp_path / "run" / "rc.raw"
    assert (tmp_path / "run" / ".spiceinit").read_text() == "set num_threads=1\n"
    ac = find_plot(read_raw(raw), "AC")
    assert ac.scale.size == 41


@needs_ngspice
def test_run_raises_on_an_error_line(tmp_path):
    deck = DECK.replace(".ac dec 10 1k 10meg", ".noise v(out) v1 dec 10 1k 1meg")
    with pytest.raises(NgspiceError, match="no data saved"):
        run(deck, tmp_path, "bad")


@needs_ngspice
def test_run_raises_on_a_missing_model(tmp_path):
    deck = DECK.replace("r1 in out 1k", "r1 in out 1k\nm1 out in 0 0 nosuchmodel w=1u l=1u")
    with pytest.raises(NgspiceError):
        run(deck, tmp_path, "bad")


@needs_ngspice
def test_ignored_line_fails_and_stale_raw_is_removed(tmp_path):
    (tmp_path / "x.raw").write_text("old")
    with pytest.raises(NgspiceError, match="not a valid resistor"):
        run("broken deck\nr1 a\nr2 a 0 1k\n.tran 1n 1u\n.end\n", tmp_path, "x")
    assert not (tmp_path / "x.raw").exists() or (tmp_path / "x.raw").read_bytes() != b"old"

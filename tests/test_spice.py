import pytest

from modalyn import spice

DIVIDER = """divider
v1 a 0 0.7
r1 a b 1k
r2 b 0 3k
.tran 1p 10p
.control
set wr_singlescale
set wr_vecnames
run
wrdata divider.dat v(b) i(v1)
.endc
.end
"""


def test_vectors_come_back(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    data = spice.simulate(DIVIDER, "divider")
    assert data["v(b)"][-1] == pytest.approx(0.525, rel=1e-6)
    assert data["i(v1)"][-1] == pytest.approx(-0.175e-3, rel=1e-6)


def test_broken_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        spice.simulate(DIVIDER.replace("r2 b 0 3k", "x2 b 0 nosuchcell"), "divider")


def test_deck_that_writes_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        spice.simulate(DIVIDER.replace("wrdata divider.dat v(b) i(v1)", ""), "divider")


def test_clean_run_logs_its_cpu(tmp_path):
    before = spice.spent
    done = spice.run(DIVIDER, "divider", tmp_path, ["divider.dat"], osdi=False)
    assert done.cpu > 0 and spice.spent == pytest.approx(before + done.cpu)
    name, seconds = (tmp_path / "cpu.txt").read_text().split()
    assert name == "divider" and float(seconds) > 0
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_non_zero_exit_fails(tmp_path):
    deck = DIVIDER.replace("r2 b 0 3k", '.include "/no/such/file.sp"')
    with pytest.raises(spice.SpiceError, match="exit 1"):
        spice.run(deck, "divider", tmp_path, osdi=False)


def test_failure_line_with_exit_zero_fails(tmp_path):
    # the waveform is written, then a measurement fails and ngspice still exits with status 0
    deck = DIVIDER.replace("i(v1)\n", "i(v1)\nmeas tran late when v(b)=5 rise=1\n")
    with pytest.raises(spice.SpiceError, match="exit 0.*measure"):
        spice.run(deck, "divider", tmp_path, ["divider.dat"], osdi=False)
    assert (tmp_path / "divider.dat").is_file()


def test_missing_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no other.dat"):
        spice.run(DIVIDER, "divider", tmp_path, ["divider.dat", "other.dat"], osdi=False)


def test_stale_output_does_not_pass(tmp_path):
    (tmp_path / "divider.dat").write_text("time v(b)\n0 1\n")
    with pytest.raises(spice.SpiceError, match="no divider.dat"):
        spice.run(DIVIDER.replace("wrdata divider.dat v(b) i(v1)", ""), "divider", tmp_path, ["divider.dat"],
                  osdi=False)


def test_caller_flag_fails(tmp_path):
    deck = DIVIDER.replace("run\n", "run\necho trip_failed\n")
    with pytest.raises(ValueError, match="trip_failed"):
        spice.run(deck, "divider", tmp_path, extra=("trip_failed",), error=ValueError, osdi=False)


def test_failures_keep_the_stop_time_and_pass_warnings():
    log = ("Warning: singular matrix:  check node n.xdemux.n1\n"
           "Warning: Dynamic gmin stepping failed\n"
           "doAnalyses: TRAN:  Timestep too small; time = 2.6e-09, timestep = 1.25e-22: trouble with node\n")
    assert spice.failures(log) == ["doAnalyses: TRAN:  Timestep too small; time = 2.6e-09, timestep = 1.25e-22: "
                                   "trouble with node"]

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


def included(folder, resistance):
    (folder / "load.sp").write_text(f"* divider load\nr2 b 0 {resistance}\n")
    return DIVIDER.replace("r2 b 0 3k", f'.include "{folder}/load.sp"')


def test_same_deck_is_reused_in_another_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "KEPT", tmp_path / "kept")
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    done = spice.run(DIVIDER, "divider", first, ["divider.dat"], osdi=False, reuse=True)
    again = spice.run("* another title line\n" + DIVIDER.split("\n", 1)[1], "divider", second, ["divider.dat"],
                      osdi=False, reuse=True)
    assert done.cpu > 0 and again.cpu == 0
    assert (second / "divider.dat").read_text() == (first / "divider.dat").read_text()
    assert (second / "cpu.txt").read_text().split()[2] == "reused"


def test_changed_include_is_simulated_again(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "KEPT", tmp_path / "kept")
    spice.run(included(tmp_path, "3k"), "divider", tmp_path, ["divider.dat"], osdi=False, reuse=True)
    data = tmp_path / "divider.dat"
    before = data.read_text()
    done = spice.run(included(tmp_path, "1k"), "divider", tmp_path, ["divider.dat"], osdi=False, reuse=True)
    assert done.cpu > 0 and data.read_text() != before


def test_failed_run_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "KEPT", tmp_path / "kept")
    deck = DIVIDER.replace("i(v1)\n", "i(v1)\nmeas tran late when v(b)=5 rise=1\n")
    for _ in range(2):
        with pytest.raises(spice.SpiceError, match="measure"):
            spice.run(deck, "divider", tmp_path, ["divider.dat"], osdi=False, reuse=True)
    assert not list((tmp_path / "kept").glob("*/done"))


def test_runs_are_not_reused_unless_asked(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "KEPT", tmp_path / "kept")
    for _ in range(2):
        assert spice.run(DIVIDER, "divider", tmp_path, ["divider.dat"], osdi=False).cpu > 0
    assert not (tmp_path / "kept").exists()

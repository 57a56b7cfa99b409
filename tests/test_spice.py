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

import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import frontend_eye  # noqa: E402


def codes_file(tmp_path, text):
    (tmp_path / "tests/cases").mkdir(parents=True)
    (tmp_path / "tests/cases/lane_codes.toml").write_text(text)
    return tmp_path


def test_code_read_per_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(frontend_eye, "ROOT", codes_file(tmp_path, "[tt]\nctle_trim = 1\n[ff_cold]\nctle_trim = 3\n"))
    assert frontend_eye.ctle_trim("tt") == 1
    assert frontend_eye.ctle_trim("ff_cold") == 3


def test_missing_code_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(frontend_eye, "ROOT", codes_file(tmp_path, "[tt]\nterm = 18\n"))
    with pytest.raises(SystemExit):
        frontend_eye.ctle_trim("tt")


def test_missing_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(frontend_eye, "ROOT", codes_file(tmp_path, "[tt]\nctle_trim = 1\n"))
    with pytest.raises(SystemExit):
        frontend_eye.ctle_trim("ss_cold")


def test_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(frontend_eye, "ROOT", codes_file(tmp_path, "[tt\nctle_trim = 1\n"))
    with pytest.raises(tomllib.TOMLDecodeError):
        frontend_eye.ctle_trim("tt")


def test_every_corner_has_a_two_bit_code():
    table = tomllib.loads((ROOT / "tests/cases/lane_codes.toml").read_text())
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        assert table[corner]["ctle_trim"] in range(4)


RULE = re.compile(r"\.param ctle_trim=\{rscale > ([0-9.]+) \? (\d) : rscale < ([0-9.]+) \? (\d) : (\d)\}")


def test_decks_use_the_lane_codes():
    corners = tomllib.loads((ROOT / "signoff/lane.limits.toml").read_text())["corner"]
    table = tomllib.loads((ROOT / "tests/cases/lane_codes.toml").read_text())
    for deck in ("ctle_ac.sp", "frontend_op.sp", "ctle_compression.sp"):
        match = RULE.search((ROOT / "benches" / deck).read_text())
        assert match, deck
        high, high_code, low, low_code, middle_code = match.groups()
        for corner in corners:
            rscale = corner["params"]["rscale"]
            code = high_code if rscale > float(high) else low_code if rscale < float(low) else middle_code
            assert int(code) == table[corner["name"]]["ctle_trim"], (deck, corner["name"])


def test_swings_of_a_clean_pattern():
    import numpy as np

    sent = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    ui = frontend_eye.UI
    time = frontend_eye.LEAD + np.arange(0, len(sent) * ui, 1e-12)
    bits = np.floor((time - frontend_eye.LEAD) / ui).astype(int).clip(0, len(sent) - 1)
    vdiff = 0.03 * (2 * np.array(sent)[bits] - 1)
    found = frontend_eye.swings(time, vdiff, sent, ui / 2, 1, len(sent) - 2)
    assert found["swing_mvppd"] == pytest.approx(60.0, rel=1e-6)
    assert found["level_mvppd"] == pytest.approx(60.0, rel=1e-6)

    # ringing on the ones raises the peak-to-peak, not the mean level at the sampling delay
    vdiff[(time - frontend_eye.LEAD) % ui < 10e-12] *= 2
    found = frontend_eye.swings(time, vdiff, sent, ui / 2, 1, len(sent) - 2)
    assert found["swing_mvppd"] == pytest.approx(120.0, rel=1e-6)
    assert found["level_mvppd"] == pytest.approx(60.0, rel=1e-6)

    # inverted data gives a negative level, so a swapped polarity cannot pass
    assert frontend_eye.swings(time, -vdiff, sent, ui / 2, 1, len(sent) - 2)["level_mvppd"] < 0


def test_swing_option():
    assert frontend_eye.arguments([]).swing == pytest.approx(450.0)
    assert frontend_eye.arguments(["--swing", "105.9"]).swing == pytest.approx(105.9)
    with pytest.raises(SystemExit):
        frontend_eye.arguments(["--swing", "big"])

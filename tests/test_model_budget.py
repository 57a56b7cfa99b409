import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from channel import tx  # noqa: E402
from hand_figures import figures_dict  # noqa: E402
from model import budget, voltage  # noqa: E402
from model.figures import from_dict  # noqa: E402

CODES = {"offset": 4, "trim": 10, "preset_rising": 5, "preset_falling": 5}


def test_lane_window_matches_the_lane():
    # bits 31 to 152 of the lane's eye, checked bits from 3.75 ns after its first bit
    check_from, stop, first, last = budget.lane_window(125e-12)
    assert (first, last) == (31, 152)
    assert check_from == pytest.approx(3.75e-9)
    assert stop == pytest.approx(3.75e-9 + 135 * 125e-12)


def test_hand_figures_budget():
    result = budget.run(from_dict(figures_dict()), CODES)
    assert result["eye_height_mv"] == pytest.approx(160.0, abs=1e-6)
    assert result["eye_width_ui"] == pytest.approx(0.9, abs=1e-6)
    assert result["eye_width_13mv_ui"] == pytest.approx(0.75375, abs=1e-6)
    assert result["worst_height_mv"] == pytest.approx(160.0, abs=1e-6)
    assert result["errors"] == 0
    assert result["checked_bits"] == 127
    assert 0 < result["sampling_margin_ui"] < 0.75375 / 2
    assert result["timing_margin_ui"] == pytest.approx(result["sampling_margin_ui"] - 0.05624, abs=1e-9)


def test_two_offset_codes_move_the_instant_one_step():
    figures = from_dict(figures_dict())
    low = budget.run(figures, CODES)
    high = budget.run(figures, {**CODES, "offset": 6})
    # a select change can land on a neighbouring sampling edge, so the means differ slightly
    assert high["sampling_phase_ui"] - low["sampling_phase_ui"] == pytest.approx(0.125, abs=2e-3)
    assert (high["select_rising"], high["select_falling"]) == (low["select_rising"], low["select_falling"])


def test_drift_follows_the_latency():
    trained = from_dict(figures_dict())
    present = from_dict(figures_dict(path__latency=155e-12))
    drift = budget.drift(trained, present, CODES)
    assert drift["latency_change_ui"] == pytest.approx(0.04)
    assert drift["instant_drift_ui"] == pytest.approx(0.04, abs=2e-3)
    assert drift["sampling_margin_ui"] == pytest.approx(budget.run(present, CODES)["sampling_margin_ui"])


def test_aperture_lowers_the_timing_margin():
    result = budget.run(from_dict(figures_dict(sampler__aperture=3.75e-12)), CODES)
    assert result["timing_margin_ui"] == pytest.approx(result["sampling_margin_ui"] - 0.03 - 0.05624, abs=1e-9)


def test_codes_checked():
    with pytest.raises(ValueError, match="codes: trim is missing"):
        budget.run(from_dict(figures_dict()), {"offset": 4, "preset_rising": 5, "preset_falling": 5})
    with pytest.raises(ValueError, match="codes: offset must be 0..15"):
        budget.run(from_dict(figures_dict()), {**CODES, "offset": 16})


def test_command_prints_figures(tmp_path):
    figures = tmp_path / "figures_tt.json"
    figures.write_text(json.dumps(figures_dict()))
    codes = tmp_path / "codes.toml"
    codes.write_text("[tt]\noffset = 4\ntrim = 10\npreset_rising = 5\npreset_falling = 5\n")
    done = subprocess.run([sys.executable, str(ROOT / "model/budget.py"), str(figures), "--codes", str(codes)],
                          capture_output=True, text=True, check=True)
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["eye_height_mv"]) == pytest.approx(160.0)
    assert printed["errors"] == "0"


def test_command_fails_on_a_garbled_figure(tmp_path):
    figures = tmp_path / "figures_tt.json"
    figures.write_text(json.dumps(figures_dict(limiter__delay_rise=None)))
    done = subprocess.run([sys.executable, str(ROOT / "model/budget.py"), str(figures)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "limiter.delay_rise must be a number" in done.stderr


def test_record_starting_before_the_bit_changes_nothing():
    # the same pulse with 50 ps of leading zeros, recorded from 50 ps before the bit's start
    early = from_dict(figures_dict(pulse__t0=-50e-12, pulse__v=[0.0] * 50 + figures_dict()["pulse"]["v"]))
    late = from_dict(figures_dict())
    assert budget.run(early, CODES) == pytest.approx(budget.run(late, CODES), abs=1e-9)


def test_instant_against_the_13mv_eye_moves_with_the_offset_code():
    figures = from_dict(figures_dict())
    low = budget.run(figures, CODES)
    high = budget.run(figures, {**CODES, "offset": 6})
    assert high["instant_offset_ui"] - low["instant_offset_ui"] == pytest.approx(0.125, abs=2e-3)
    assert low["instant_ui"] == pytest.approx(abs(low["instant_offset_ui"]))
    assert (high["instant_ps"] - low["instant_ps"]) % 125 == pytest.approx(15.625, abs=0.25)


def test_instant_is_the_phase_moved_to_the_13mv_centre():
    # the hand eye's height is flat on top, so its peak lies before the middle of its 13 mV span
    figures = from_dict(figures_dict())
    _, stop, first, last = budget.lane_window(figures.ui)
    symbols = np.array(tx.levels(tx.prbs7(int(stop / figures.ui) + budget.EXTRA_BITS)), dtype=float)
    eye = voltage.prbs_eye(figures.pulse, figures.ui, symbols, np.arange(first, last + 1), periodic=False)
    shift = (eye["delay"] - (eye["left_13mv"] + eye["right_13mv"]) / 2) / figures.ui
    assert shift < -0.02
    result = budget.run(figures, CODES)
    assert result["instant_offset_ui"] == pytest.approx(result["sampling_phase_ui"] + shift, abs=2e-3)


def test_later_latency_makes_a_later_instant():
    early = budget.run(from_dict(figures_dict()), CODES)
    late = budget.run(from_dict(figures_dict(path__latency=155e-12)), CODES)
    assert late["instant_offset_ui"] - early["instant_offset_ui"] == pytest.approx(0.04, abs=2e-3)

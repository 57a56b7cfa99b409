import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import calibration  # noqa: E402
import slice as block_stage  # noqa: E402

VDD = 0.7
STEP = 1e-12


def run(low=0, high=1, period=500e-12, first=0.45e-9, presets=(5, 5), forced=((0, 4), (3, 7)), final=None):
    """Waveforms of a calibration run: clk2g from first with the given period, every nibble bit at the
    decision of the trim in force 0.4 to 0.9 ns before each falling edge, pointers forced and then loaded."""
    time = np.arange(0, calibration.STOP + STEP / 2, STEP)
    clk2g = np.where((time >= first) & (((time - first) % period) < period / 2), VDD, 0.0)
    decided = np.where(time - 0.65e-9 < calibration.TRIM_SWITCH, low, high) * VDD
    data = {"time": time, "v(clk2g)": clk2g, **{f"v(q{n})": decided for n in range(4)}}
    final = presets if final is None else final
    release = calibration.LOAD_LOW[1] + 50e-12
    for index, side in enumerate("rf"):
        for k in range(8):
            before = VDD if k in forced[index] else 0.0
            after = VDD if k == final[index] else 0.0
            data[f"v(sel{side}{k})"] = np.where(time < release, before, after)
    return data


def test_clean_run():
    found = calibration.figures(run(), VDD, (5, 5))
    assert found["nibbles"] == 5
    assert found["decision_low_trim"] == 0 and found["decision_high_trim"] == 1
    assert found["decisions_differ"] == 1 and found["pointers_repaired"] == 1


def test_decisions_in_either_order():
    found = calibration.figures(run(low=1, high=0), VDD, (5, 5))
    assert (found["decision_low_trim"], found["decision_high_trim"], found["decisions_differ"]) == (1, 0, 1)


def test_same_decision_at_both_extremes_fails_the_flag():
    assert calibration.figures(run(low=1, high=1), VDD, (5, 5))["decisions_differ"] == 0


def test_divider_at_half_rate_counts_half_the_nibbles():
    assert calibration.figures(run(period=1e-9), VDD, (5, 5))["nibbles"] == 3


def test_stopped_divider_delivers_nothing():
    found = calibration.figures(run(first=1e-6), VDD, (5, 5))
    assert found["nibbles"] == 0 and found["decisions_differ"] == 0


def test_pointer_left_off_its_preset():
    found = calibration.figures(run(final=(5, 6)), VDD, (5, 5))
    assert (found["pointer_rising"], found["pointer_falling"], found["pointers_repaired"]) == (5, 6, 0)


def test_start_that_was_not_two_hot_proves_nothing():
    assert calibration.figures(run(forced=((0,), (3, 7))), VDD, (5, 5))["pointers_repaired"] == 0


def test_missing_vector_fails():
    data = run()
    del data["v(q2)"]
    with pytest.raises(block_stage.BlockError, match="v\\(q2\\)"):
        calibration.figures(data, VDD, (5, 5))

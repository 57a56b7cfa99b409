import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import slice as bench  # noqa: E402

UI = lane.UI


def trapezoid_record(sent, swing, edge):
    """CTLE output of +-swing with linear edges of the given width centred on each bit boundary."""
    levels = np.where(np.asarray(sent) == 1, swing, -swing)
    corners, values = [0.0], [levels[0]]
    for n in range(1, len(sent)):
        boundary = lane.LEAD + n * UI
        corners += [boundary - edge / 2, boundary + edge / 2]
        values += [levels[n - 1], levels[n]]
    time = np.arange(0, lane.LEAD + len(sent) * UI, 0.25e-12)
    return time, np.interp(time, corners, values)


def test_eye_bounds_of_a_trapezoid():
    sent = [0, 1] * 20 + [1, 1, 0, 0] * 10
    swing, edge = 0.1, 25e-12
    time, value = trapezoid_record(sent, swing, edge)
    found = lane.eye_bounds(time, value, sent, 4, 60)

    # full height between the edges and zero crossings on the boundaries; both edges open the eye
    # at 4*swing/edge, so 26 mV of opening lies 26 mV*edge/(4*swing) inside each boundary
    assert found["height"] == pytest.approx(2 * swing, rel=1e-3)
    assert found["width"] == pytest.approx(1.0, abs=0.01)
    inner = 0.026 * edge / (4 * swing)
    assert found["left_13mv"] == pytest.approx(inner, abs=0.1e-12)
    assert found["right_13mv"] == pytest.approx(UI - inner, abs=0.1e-12)


def test_eye_bounds_refuse_a_short_record():
    sent = [0, 1] * 20
    time, value = trapezoid_record(sent, 0.1, 25e-12)
    with pytest.raises(ValueError):
        lane.eye_bounds(time[: len(time) // 2], value[: len(time) // 2], sent, 4, 38)


def test_agreement_in_percent_of_the_lane():
    assert bench.agreement(0.2, 0.25) == pytest.approx(20.0)
    assert bench.agreement(0.25, 0.2) == pytest.approx(25.0)
    assert bench.agreement(-0.1, 0.1) == pytest.approx(200.0)


def test_agreement_of_a_shut_eye_fails():
    assert bench.agreement(float("-inf"), 0.1) == float("inf")
    assert bench.agreement(0.1, 0.0) == float("inf")


def opening(left, right, shut=False):
    return {"left_13mv": left, "right_13mv": right, "open_13mv": not shut}


@pytest.mark.parametrize("sign", [1, -1])
def test_centred_instant_against_the_13mv_eye(sign):
    # eye from 120 to 210 ps, middle 165 ps; edges 5 and 15 ps off it on one side
    edges = [165e-12 + sign * 5e-12, 165e-12 + sign * 15e-12 + UI]
    found = lane.centred_instant(edges, opening(120e-12, 210e-12))
    assert found["instant_ui"] == pytest.approx(10 / 125)
    assert found["instant_offset_ui"] == pytest.approx(sign * 10 / 125)
    # the time is taken modulo UI
    assert found["instant_ps"] == pytest.approx((165 + sign * 10) % 125)


def test_centred_instant_is_taken_from_the_middle_not_the_left_boundary():
    found = lane.centred_instant([175e-12], opening(120e-12, 210e-12))
    assert found["instant_offset_ui"] == pytest.approx(10 / 125)


def test_centred_instant_of_a_shut_eye_fails_the_rows():
    found = lane.centred_instant([165e-12], opening(120e-12, 210e-12, shut=True))
    assert found["instant_ui"] == float("inf")
    assert found["instant_ps"] == float("inf")


def test_centred_instant_without_edges_fails():
    with pytest.raises(ValueError):
        lane.centred_instant([], opening(120e-12, 210e-12))


def test_lane_and_model_check_the_same_bits():
    # the model's window is the lane's less its lead-in, so both judge the same eye bits
    from model import budget
    check_from, stop, first, last = lane.window()
    assert budget.lane_window(UI) == pytest.approx((check_from - lane.LEAD, stop - lane.LEAD, first, last))
    assert budget.RELEASE == lane.RELEASE and budget.SETTLE_BITS == lane.SETTLE_BITS

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from hand_figures import figures_dict  # noqa: E402
from model import edges, voltage  # noqa: E402
from model.figures import Pulse, from_dict  # noqa: E402
from model.receiver import Receiver  # noqa: E402
from modalyn.eye import eye  # noqa: E402

UI = 125e-12
DT = 1e-12


def cursors(heights):
    # one triangle a cursor, half a UI wide each side, peaking one UI apart from one UI after the
    # start, so the distortion falls with the main cursor away from the peak
    t = np.arange(0, (len(heights) + 1) * 125 + 1) * DT
    v = sum(height * np.clip(1 - 2 * np.abs(t / UI - 1 - k), 0, None) for k, height in enumerate(heights))
    return Pulse(dt=DT, t0=0.0, v=v)


def test_hand_worked_eye():
    # half opening 80 + 200 x before the peak and 80 - 160 x after it (x in UI), so the eye is
    # 160 mV high, open from -0.4 to +0.5 UI, and from -0.335 to +0.41875 UI at 26 mV
    pulse = from_dict(figures_dict()).pulse
    result = voltage.prbs_eye(pulse, UI)
    assert result["height"] == pytest.approx(0.16, abs=1e-9)
    assert result["delay"] == pytest.approx(125e-12, abs=1e-15)
    assert result["width"] == pytest.approx(0.9, abs=1e-6)
    assert result["width_13mv"] == pytest.approx(0.75375, abs=1e-6)
    assert result["left_13mv"] == pytest.approx(125e-12 - 0.335 * UI, abs=1e-16)
    assert result["right_13mv"] == pytest.approx(125e-12 + 0.41875 * UI, abs=1e-16)


def test_worst_eye_of_three_bits_equals_prbs_eye():
    # PRBS7 holds every pattern of three bits, so its eye is the worst case here
    pulse = from_dict(figures_dict()).pulse
    worst = voltage.worst_eye(pulse, UI)
    assert worst["height"] == pytest.approx(0.16, abs=1e-9)
    assert worst["width"] == pytest.approx(0.9, abs=1e-6)
    assert worst["width_13mv"] == pytest.approx(0.75375, abs=1e-6)


@pytest.mark.parametrize("heights", [(0.01, 0.1, -0.03), (-0.03, 0.1, 0.01)])
def test_worst_eye_sums_cursors_of_either_sign(heights):
    # 2 (100 - 10 - 30) mV (1 - 2 |x|), whichever side each cursor is on
    worst = voltage.worst_eye(cursors(heights), UI)
    assert worst["height"] == pytest.approx(0.12, abs=1e-9)
    assert worst["width_13mv"] == pytest.approx(1 - 0.026 / 0.12, abs=1e-6)
    assert voltage.prbs_eye(cursors(heights), UI)["height"] == pytest.approx(0.12, abs=1e-9)


def test_long_tail_closes_the_worst_eye_beyond_prbs():
    # nine equal post-cursors, whose worst case needs nine equal bits before a change, and PRBS7
    # never sends more than seven, so its eye stays above the peak-distortion eye
    heights = (0.1,) + (0.008,) * 9
    worst = voltage.worst_eye(cursors(heights), UI)
    prbs = voltage.prbs_eye(cursors(heights), UI)
    assert worst["height"] == pytest.approx(2 * (0.1 - 0.072), abs=1e-9)
    assert prbs["height"] > worst["height"] + 0.01


def test_agrees_with_the_lane_eye_measurement():
    pulse = from_dict(figures_dict()).pulse
    symbols = voltage.PATTERN
    time = np.arange(0, 140 * 125 + 1) * DT
    wave = voltage.superpose(pulse, UI, np.tile(symbols, 2), time)
    sent = [int(s > 0) for s in np.tile(symbols, 2)]
    lane = eye(time, wave, sent, 0.0, UI, 0.0, 250e-12, 5, 131, threshold=0.013)
    model = voltage.prbs_eye(pulse, UI, np.tile(symbols, 2), np.arange(5, 132), periodic=False)
    assert model["height"] == pytest.approx(lane["height"], abs=1e-9)
    assert model["width_13mv"] == pytest.approx(lane["width"], abs=1e-6)


def test_eye_needs_both_values():
    pulse = from_dict(figures_dict()).pulse
    with pytest.raises(ValueError, match="both ones and zeros"):
        voltage.prbs_eye(pulse, UI, np.ones(10), np.arange(10), periodic=False)


def test_short_pulse_record_fails():
    # a record cut off while the eye is open cannot give its width
    pulse = cursors((0.1,))
    short = Pulse(dt=DT, t0=0.0, v=pulse.v[:150])
    with pytest.raises(ValueError, match="too short"):
        voltage.prbs_eye(short, UI)


def crossing_figures(time_constant=1.0):
    # a time constant of a second holds the threshold at the pattern's mean
    return from_dict(figures_dict(limiter__delay_rise=20e-12, limiter__delay_fall=30e-12,
                                  limiter__time_constant=time_constant))


@pytest.mark.parametrize("pattern, rising, position", [
    # v = 0.2 x - 0.12 after the change, so the edge is where it meets the threshold
    ((-1, -1, 1), True, lambda t: (0.12 + t) / 0.2),
    ((1, -1, 1), True, lambda t: (0.08 + t) / 0.16),
    ((1, 1, -1), False, lambda t: (0.12 - t) / 0.2),
    ((-1, 1, -1), False, lambda t: (0.08 - t) / 0.16),
])
def test_edge_time_worked_by_hand(pattern, rising, position):
    figures = crossing_figures()
    threshold = 0.012
    symbols = [-1, -1, -1, *pattern, -1 if rising else 1, 1, -1]
    ctle = edges.crossing(figures.pulse, UI, symbols, 5, 125e-12, threshold)
    assert ctle == pytest.approx((5 + position(threshold)) * UI, abs=1e-16)
    delay = 20e-12 if rising else 30e-12
    assert edges.din_time(figures, ctle, rising) == pytest.approx(ctle + delay, abs=1e-18)


def test_no_edge_without_a_change_or_on_an_idle_line():
    figures = crossing_figures()
    assert edges.crossing(figures.pulse, UI, [1, 1, 1, 1], 2, 125e-12, 0.0) is None
    assert edges.crossing(figures.pulse, UI, [1, 1, 0, 0], 2, 125e-12, 0.0) is None


def test_pattern_edges_cover_every_change():
    figures = crossing_figures()
    found = edges.pattern_edges(figures)
    changes = np.count_nonzero(voltage.PATTERN != np.roll(voltage.PATTERN, 1))
    assert len(found) == changes
    assert all(din - ctle == pytest.approx(20e-12 if rising else 30e-12) for _, ctle, din, rising in found)


def test_edge_spread_from_the_bit_before_the_change():
    # rising edges sit at (0.12 + t) / 0.2 or (0.08 + t) / 0.16 of a UI, falling ones at
    # (0.12 - t) / 0.2 or (0.08 - t) / 0.16, with t the limiter threshold
    figures = crossing_figures()
    found = edges.pattern_edges(figures)
    threshold = 0.12 / 127
    rising = [din for _, _, din, up in found if up]
    falling = [din for _, _, din, up in found if not up]
    assert edges.spread(rising, UI) == pytest.approx(0.1 - 1.25 * threshold, abs=1e-9)
    assert edges.spread(falling, UI) == pytest.approx(0.1 + 1.25 * threshold, abs=1e-9)


def test_ctle_output_of_the_first_bits():
    # bit 0 of PRBS7 from 1111111 is a zero, bits 0 to 5 are zeros and bit 6 a one
    figures = from_dict(figures_dict())
    times = np.array([125e-12, 6 * UI + 125e-12, 6 * UI + 62.5e-12])
    value = voltage.ctle_output(figures, voltage.PATTERN, times)
    assert value[0] == pytest.approx(0.004 - 0.1)
    assert value[1] == pytest.approx(0.004 + 0.1 - 0.02)
    assert value[2] == pytest.approx(0.004 + 0.05 - 0.06 - 0.01)


# limiter threshold: the pulse's area is 0.12 UI V, so a held level moves it towards +-0.12 V

def test_threshold_after_a_run_from_an_idle_line():
    figures = crossing_figures(8e-9)
    tracking = edges.Threshold(figures.pulse, UI, 8e-9)
    levels = tracking.levels([1] * 10 + [-1] * 5)
    keep = math.exp(-UI / 8e-9)
    assert levels[9] == pytest.approx(0.12 * (1 - keep ** 10))
    assert levels[14] == pytest.approx(0.12 * ((1 - keep ** 10) * keep ** 5 - (1 - keep ** 5)))
    assert edges.Threshold(figures.pulse, UI, 4e-9).levels([1] * 10)[9] > 1.8 * levels[9]


def test_periodic_threshold_of_a_pattern():
    figures = crossing_figures()
    tracking = edges.Threshold(figures.pulse, UI, 8e-9)
    assert tracking.periodic([1, 1, 1]) == pytest.approx([0.12] * 3)
    levels = tracking.periodic(voltage.PATTERN)
    assert np.mean(levels) == pytest.approx(0.12 / 127, abs=2e-4)
    assert levels[-1] == pytest.approx(tracking.levels(voltage.PATTERN, levels[-1] / 0.12)[-1])


@pytest.mark.parametrize("time_constant", [4e-9, 8e-9, 16e-9])
def test_first_din_edge_follows_the_threshold(time_constant):
    # PRBS7 from an idle line starts with six zeros and a one: v = 0.2 x - 0.12 over bit 6
    receiver = Receiver(crossing_figures(time_constant))
    receiver._find_edges(2e-9)
    threshold = -0.12 * (1 - math.exp(-6 * UI / time_constant))
    first = min(time for time, rising in receiver.events if rising)
    assert first == pytest.approx((6 + (0.12 + threshold) / 0.2) * UI + 20e-12, abs=1e-15)

import numpy as np
import pytest

from channel.tx import prbs7
from modalyn.eye import eye

UI = 125e-12
T_FIRST = 200e-12
SWING = 0.1
ISI = 0.02


def nrz(bits, centre, swing=SWING, isi=ISI):
    # straight lines between bit centres, each level pulled by the bit before,
    # so the eye is a skewed diamond peaking at the centre with
    #   opening = 2 (swing - isi) (1 - 2 x / UI)    late of the centre
    #   opening = 2 (swing - isi) - 4 swing |x| / UI    early of it
    # set by the patterns 010 and 001 (and 101, 110)
    signs = 2 * np.array(bits) - 1
    levels = swing * signs + isi * np.concatenate(([-1], signs[:-1]))
    time = T_FIRST + np.arange(len(bits)) * UI + centre
    return time, levels


def expected_width(threshold, swing=SWING, isi=ISI):
    late = 0.5 * (1 - threshold / (swing - isi))
    early = (swing - isi - threshold) / (2 * swing)
    return late + early


def test_hand_computed_eye():
    sent = prbs7(160)
    time, vdiff = nrz(sent, 100e-12)
    result = eye(time, vdiff, sent, T_FIRST, UI, 20e-12, 180e-12, 10, 150)
    assert result["height"] == pytest.approx(0.16, abs=1e-9)
    assert result["delay"] == pytest.approx(100e-12, abs=1e-15)
    assert result["width"] == pytest.approx(0.9, abs=1e-6)


def test_width_at_sampler_threshold():
    sent = prbs7(160)
    time, vdiff = nrz(sent, 100e-12)
    result = eye(time, vdiff, sent, T_FIRST, UI, 40e-12, 160e-12, 10, 150, threshold=0.013)
    assert result["width"] == pytest.approx(expected_width(0.013), abs=1e-6)
    assert result["width"] == pytest.approx(0.75375, abs=1e-6)
    assert result["height"] == pytest.approx(0.16, abs=1e-9)


@pytest.mark.parametrize("centre", [70e-12, 140e-12])
def test_best_delay_early_and_late_in_window(centre):
    sent = prbs7(160)
    time, vdiff = nrz(sent, centre)
    result = eye(time, vdiff, sent, T_FIRST, UI, 0.0, 200e-12, 10, 150, threshold=0.013)
    assert result["delay"] == pytest.approx(centre, abs=1e-15)
    assert result["height"] == pytest.approx(0.16, abs=1e-9)
    assert result["width"] == pytest.approx(0.75375, abs=1e-6)


def test_grid_off_centre():
    sent = prbs7(160)
    time, vdiff = nrz(sent, 100.5e-12)
    result = eye(time, vdiff, sent, T_FIRST, UI, 20e-12, 180e-12, 10, 150, step=1e-12)
    # half a picosecond late loses less than half a picosecond early
    assert result["delay"] == pytest.approx(101e-12, abs=1e-15)
    assert result["height"] == pytest.approx(0.16 * (1 - 1 / 125), abs=1e-9)
    assert result["width"] == pytest.approx(0.9, abs=1e-6)


def test_threshold_above_opening_gives_zero_width():
    sent = prbs7(160)
    time, vdiff = nrz(sent, 100e-12)
    result = eye(time, vdiff, sent, T_FIRST, UI, 40e-12, 160e-12, 10, 150, threshold=0.09)
    assert result["width"] == 0.0
    assert result["height"] == pytest.approx(0.16, abs=1e-9)


def test_inverted_polarity_is_closed():
    sent = prbs7(160)
    time, vdiff = nrz(sent, 100e-12, isi=0.0)
    result = eye(time, -vdiff, sent, T_FIRST, UI, 20e-12, 180e-12, 10, 150)
    assert result["height"] == pytest.approx(-0.2, abs=1e-9)
    assert result["width"] == 0.0


def test_wrong_launch_time_is_closed():
    sent = prbs7(160)
    time, vdiff = nrz(sent, 100e-12)
    result = eye(time, vdiff, sent, T_FIRST + UI, UI, 40e-12, 160e-12, 10, 150)
    assert result["height"] < 0
    assert result["width"] == 0.0


@pytest.mark.parametrize("window", [
    dict(delay_min=40e-12, delay_max=160e-12, first_bit=0, last_bit=150),
    dict(delay_min=40e-12, delay_max=160e-12, first_bit=10, last_bit=159),
    dict(delay_min=-200e-12, delay_max=160e-12, first_bit=1, last_bit=150),
])
def test_window_outside_record_fails(window):
    sent = prbs7(160)
    time, vdiff = nrz(sent, 100e-12)
    with pytest.raises(ValueError, match="outside"):
        eye(time, vdiff, sent, T_FIRST, UI, **window)


def test_rejects_bad_input():
    sent = prbs7(160)
    time, vdiff = nrz(sent, 100e-12)
    with pytest.raises(ValueError, match="both ones and zeros"):
        eye(time, vdiff, [1] * 160, T_FIRST, UI, 20e-12, 180e-12, 10, 150)
    with pytest.raises(ValueError, match="both ones and zeros"):
        eye(time, vdiff, [0] * 160, T_FIRST, UI, 20e-12, 180e-12, 10, 150)
    with pytest.raises(ValueError, match="0 and 1"):
        eye(time, vdiff, sent[:-1] + [2], T_FIRST, UI, 20e-12, 180e-12, 10, 150)
    with pytest.raises(ValueError, match="within"):
        eye(time, vdiff, sent, T_FIRST, UI, 40e-12, 160e-12, 10, 160)
    with pytest.raises(ValueError, match="NaN"):
        eye(time, np.where(time > 1e-9, np.nan, vdiff), sent, T_FIRST, UI, 20e-12, 180e-12, 10, 150)


def test_width_stops_at_early_window_edge():
    sent = prbs7(160)
    time, vdiff = nrz(sent, 100e-12)
    result = eye(time, vdiff, sent, T_FIRST, UI, 60e-12, 180e-12, 10, 150)
    assert result["width"] == pytest.approx((162.5 - 60) / 125, abs=1e-6)


def test_width_stops_at_late_window_edge():
    sent = prbs7(160)
    time, vdiff = nrz(sent, 100e-12)
    result = eye(time, vdiff, sent, T_FIRST, UI, 20e-12, 150e-12, 10, 150)
    assert result["width"] == pytest.approx((150 - 50) / 125, abs=1e-6)

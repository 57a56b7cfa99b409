import math

import numpy as np
import pytest

from modalyn import blocks

UI = 125e-12
PS = 1e-12


def edges(times, rise=10 * PS, high=0.7, start=0.0, stop=2e-9, first_high=False):
    """A logic trace with linear edges centred at the given times, alternating from low."""
    grid = np.arange(start, stop, 0.25 * PS)
    level = np.full(grid.size, high if first_high else 0.0)
    state = first_high
    for centre in times:
        state = not state
        ramp = np.clip((grid - centre) / rise + 0.5, 0, 1)
        level = np.where(grid >= centre - rise / 2, high * ramp if state else high * (1 - ramp), level)
    return grid, level


# delays between crossings

def test_delays_keep_rise_and_fall_apart():
    cause_edges = [100 * PS, 300 * PS, 500 * PS, 700 * PS]
    effect_edges = [107 * PS, 311 * PS, 507 * PS, 711 * PS]
    time, cause = edges(cause_edges)
    _, effect = edges(effect_edges)
    rise = blocks.following_delays(time, cause, 0.35, "rise", effect, 0.35, "rise", 0, 1e-9, 50 * PS)
    fall = blocks.following_delays(time, cause, 0.35, "fall", effect, 0.35, "fall", 0, 1e-9, 50 * PS)
    assert rise == pytest.approx([7 * PS, 7 * PS], abs=0.05 * PS)
    assert fall == pytest.approx([11 * PS, 11 * PS], abs=0.05 * PS)


def test_delay_to_an_inverted_effect():
    time, cause = edges([100 * PS, 300 * PS])
    _, effect = edges([109 * PS, 309 * PS], first_high=True)
    rise = blocks.following_delays(time, cause, 0.35, "rise", effect, 0.35, "fall", 0, 1e-9, 50 * PS)
    assert rise == pytest.approx([9 * PS], abs=0.05 * PS)


def test_missing_effect_fails():
    time, cause = edges([100 * PS, 200 * PS, 300 * PS, 400 * PS])
    _, effect = edges([107 * PS])
    with pytest.raises(blocks.MeasureError):
        blocks.following_delays(time, cause, 0.35, "rise", effect, 0.35, "rise", 0, 1e-9, 50 * PS)
    with pytest.raises(blocks.MeasureError):
        blocks.following_delays(time, cause, 0.35, "rise", effect, 0.35, "fall", 0, 1e-9, 50 * PS)


def test_no_cause_in_window_fails():
    time, cause = edges([100 * PS, 300 * PS])
    with pytest.raises(blocks.MeasureError):
        blocks.following_delays(time, cause, 0.35, "rise", cause, 0.35, "rise", 1.2e-9, 1.5e-9, 50 * PS)


def test_garbled_trace_fails():
    time, cause = edges([100 * PS, 300 * PS])
    cause[100] = np.nan
    with pytest.raises(ValueError):
        blocks.following_delays(time, cause, 0.35, "rise", cause, 0.35, "rise", 0, 1e-9, 50 * PS)


# latency from two phase crossings

@pytest.mark.parametrize("first, second", [(10 * PS, 25.625 * PS), (25.625 * PS, 10 * PS),
                                           (10 * PS, 25.625 * PS + UI), (10 * PS + 3 * UI, 25.625 * PS)])
def test_latency_from_the_mean_of_two_phases(first, second):
    middle = (10 + 25.625) / 2 * PS
    clock = middle + 40 * PS + UI * np.arange(5)
    assert blocks.latency(clock, [first], [second], UI) == pytest.approx(40 * PS, abs=1e-15)


def test_latency_wraps_into_one_period():
    clock = 10 * PS - 5 * PS + UI * np.arange(3)
    assert blocks.latency(clock, [10 * PS], [10 * PS], UI) == pytest.approx(120 * PS, abs=1e-15)


def test_latency_across_the_wrap_averages_right():
    clock = 10 * PS + np.array([124.8, 250.2, 374.8, 500.2]) * PS
    assert blocks.latency(clock, [10 * PS], [10 * PS], UI) == pytest.approx(UI, abs=1e-15)


def test_latency_without_edges_fails():
    with pytest.raises(blocks.MeasureError):
        blocks.latency([], [10 * PS], [10 * PS], UI)
    with pytest.raises(blocks.MeasureError):
        blocks.latency([100 * PS], [], [10 * PS], UI)
    with pytest.raises(blocks.MeasureError):
        blocks.latency([100 * PS, np.nan], [10 * PS], [10 * PS], UI)


# settling limit

def test_geometric_settling_gives_its_limit():
    values = 22.4 * PS + 3 * PS * 0.27 ** np.arange(5)
    assert blocks.settled(values[:3], 0.1 * PS) == pytest.approx(22.4 * PS, abs=1e-16)
    assert blocks.settled(22.4 * PS - (values[:3] - 22.4 * PS), 0.1 * PS) == pytest.approx(22.4 * PS, abs=1e-16)


def test_settled_values_give_the_last():
    assert blocks.settled([22.45 * PS, 22.41 * PS, 22.44 * PS], 0.1 * PS) == pytest.approx(22.44 * PS)


@pytest.mark.parametrize("values", [[20, 21, 23], [20, 22, 21], [20, 21], [20, np.nan, 21]])
def test_unsettled_values_fail(values):
    with pytest.raises(blocks.MeasureError):
        blocks.settled(np.array(values) * PS, 0.1 * PS)


# duty cycle

def test_duty_of_a_known_clock():
    times = []
    for period in range(8):
        times += [period * UI + 20 * PS, period * UI + 20 * PS + 0.4 * UI]
    time, clock = edges(times, rise=5 * PS, stop=1.2e-9)
    assert blocks.duty(time, clock, 0.35, 0, 1e-9) == pytest.approx(40, abs=0.05)
    assert blocks.duty(time, 0.7 - clock, 0.35, 0, 1e-9) == pytest.approx(60, abs=0.05)


def test_duty_with_too_few_edges_fails():
    time, clock = edges([100 * PS, 150 * PS])
    with pytest.raises(blocks.MeasureError):
        blocks.duty(time, clock, 0.35, 0, 1e-9)


@pytest.mark.parametrize("values, worst", [([49, 53, 48], 53), ([48, 53, 49], 53), ([52, 47], 47), ([47, 52], 47)])
def test_worst_duty_in_both_orders(values, worst):
    assert blocks.worst_from_half(values) == worst


def test_worst_of_nothing_fails():
    with pytest.raises(blocks.MeasureError):
        blocks.worst_from_half([])


# flop decision

def test_narrow_moves_each_bound_by_its_capture():
    low, high = np.array([-4.0, -4.0, 0.0]), np.array([4.0, 4.0, 8.0])
    trial = (low + high) / 2
    new_low, new_high = blocks.narrow(low, high, trial, [True, False, True])
    assert new_low.tolist() == [-4.0, 0.0, 0.0]
    assert new_high.tolist() == [0.0, 4.0, 4.0]


def test_narrow_finds_known_flips():
    flips = np.array([-3.3, 1.7, 6.1])
    low, high = np.full(3, -16.0), np.full(3, 16.0)
    for _ in range(12):
        trial = (low + high) / 2
        low, high = blocks.narrow(low, high, trial, trial > flips)
    assert (low + high) / 2 == pytest.approx(flips, abs=0.01)


@pytest.mark.parametrize("low, high, trial, taken", [
    ([0, 0], [2, 2], [1, 1], [True]),
    ([0, 0], [2, 2], [1, 3], [True, False]),
    ([0, np.nan], [2, 2], [1, 1], [True, False]),
])
def test_narrow_rejects_garbled_input(low, high, trial, taken):
    with pytest.raises(blocks.MeasureError):
        blocks.narrow(low, high, trial, taken)


# offset against trim code

def test_interpolation_between_measured_codes():
    measured = {-32: 40e-3, 0: -10e-3, 31: -60e-3, -7: 1e-3, -6: -0.6e-3}
    every = blocks.interpolate_codes(measured, range(-32, 32))
    assert every[0] == pytest.approx(40e-3)
    assert every[-16 + 32] == pytest.approx(40e-3 + 16 / 25 * (1e-3 - 40e-3))
    assert every[-7 + 32] == pytest.approx(1e-3)
    assert every[15 + 32] == pytest.approx(-10e-3 - 50e-3 * 15 / 31)
    assert every[63] == pytest.approx(-60e-3)


def test_interpolation_needs_the_whole_range():
    with pytest.raises(blocks.MeasureError):
        blocks.interpolate_codes({-32: 0.04, 0: 0.0}, range(-32, 32))
    with pytest.raises(blocks.MeasureError):
        blocks.interpolate_codes({-32: 0.04, 31: np.nan}, range(-32, 32))
    with pytest.raises(blocks.MeasureError):
        blocks.interpolate_codes({}, range(-32, 32))


# pulse record

def test_pulse_record_is_half_the_change_from_time_zero():
    time = np.arange(0, 1e-9, 0.5 * PS)
    trace = 0.01 + 0.2 * np.exp(-((time - 300 * PS) / (30 * PS)) ** 2)
    record = blocks.pulse_record(time, trace, 200 * PS, -50 * PS, PS, 400)
    assert record.size == 400
    assert record[150] == pytest.approx(0.1, rel=1e-3)
    assert record[0] == pytest.approx(0.0, abs=1e-6)


def test_pulse_record_outside_the_trace_fails():
    time = np.arange(0, 1e-9, PS)
    with pytest.raises(blocks.MeasureError):
        blocks.pulse_record(time, np.zeros_like(time), 200 * PS, -50 * PS, PS, 2000)
    with pytest.raises(blocks.MeasureError):
        blocks.pulse_record(time + PS, np.zeros_like(time), 200 * PS, -50 * PS, PS, 10)


def test_circular_mean_across_zero():
    assert blocks.circular_mean([124 * PS, 2 * PS], UI) == pytest.approx(0.5 * PS, abs=1e-16)
    assert blocks.midpoint(120 * PS, 5 * PS, UI) == pytest.approx(125 * PS)
    assert math.isclose(blocks.wrap(130 * PS, UI), 5 * PS)

from pathlib import Path

import numpy as np
import pytest

from modalyn.energy import energy_per_bit
from modalyn.waveform import read_wrdata

SUPPLY = Path(__file__).parent / "cases" / "measure_supply.txt"
RATE = 8e9


def test_ngspice_sources_deliver_power():
    # 0.7 V into 700 ohm and 350 ohm: 0.7 mW and 1.4 mW
    waves = read_wrdata(SUPPLY)
    time = waves["time"]
    front = (0.7, waves["i(vdd_fe)"])
    clock = (0.7, waves["i(vdd_ck)"])
    assert energy_per_bit(time, [front], 100e-12, 900e-12, RATE) == pytest.approx(0.0875, rel=1e-9)
    assert energy_per_bit(time, [clock], 100e-12, 900e-12, RATE) == pytest.approx(0.175, rel=1e-9)
    assert energy_per_bit(time, [front, clock], 0.0, 1e-9, RATE) == pytest.approx(0.2625, rel=1e-9)
    assert energy_per_bit(time, [clock, front], 0.0, 1e-9, RATE) == pytest.approx(0.2625, rel=1e-9)


def test_absorbed_power_counts_against():
    time = np.linspace(0, 1e-9, 11)
    sink = np.full_like(time, 1e-3)
    source = np.full_like(time, -3e-3)
    assert energy_per_bit(time, [(0.7, sink)], 0, 1e-9, RATE) == pytest.approx(-0.0875)
    assert energy_per_bit(time, [(0.7, sink), (0.7, source)], 0, 1e-9, RATE) == pytest.approx(0.175)


def test_ramp_between_samples():
    # i = -k t at 0.5 V gives 0.5 k (t2^2 - t1^2) / 2 joules
    time = np.linspace(0, 2e-9, 21)
    slope = 1e6
    current = -slope * time
    t1, t2 = 0.137e-9, 1.733e-9
    joules = 0.5 * slope * (t2**2 - t1**2) / 2
    expected = joules / ((t2 - t1) * RATE) * 1e12
    assert energy_per_bit(time, [(0.5, current)], t1, t2, RATE) == pytest.approx(expected, rel=1e-12)


def test_supply_voltage_as_trace():
    time = np.linspace(0, 1e-9, 101)
    volts = np.where(time < 0.5e-9, 0.7, 0.35)
    current = np.full_like(time, -2e-3)
    value = energy_per_bit(time, [(volts, current)], 0.6e-9, 1e-9, RATE)
    assert value == pytest.approx(0.35 * 2e-3 / RATE * 1e12, rel=1e-9)


@pytest.mark.parametrize("window", [(-1e-12, 1e-9), (0.0, 1.001e-9), (0.5e-9, 0.5e-9), (0.6e-9, 0.5e-9)])
def test_bad_window_fails(window):
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="window"):
        energy_per_bit(time, [(0.7, np.full_like(time, -1e-3))], *window, RATE)


def test_rejects_bad_input():
    time = np.linspace(0, 1e-9, 11)
    current = np.full_like(time, -1e-3)
    with pytest.raises(ValueError, match="no supplies"):
        energy_per_bit(time, [], 0, 1e-9, RATE)
    with pytest.raises(ValueError, match="NaN"):
        energy_per_bit(time, [(0.7, np.where(time > 0.5e-9, np.nan, current))], 0, 1e-9, RATE)
    with pytest.raises(ValueError, match="shape"):
        energy_per_bit(time, [(0.7, current[:-1])], 0, 1e-9, RATE)
    with pytest.raises(ValueError):
        energy_per_bit(time, [(np.full(5, 0.7), current)], 0, 1e-9, RATE)
    with pytest.raises(ValueError, match="bit rate"):
        energy_per_bit(time, [(0.7, current)], 0, 1e-9, 0.0)

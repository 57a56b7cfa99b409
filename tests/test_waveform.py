from pathlib import Path

import numpy as np
import pytest

from modalyn import waveform
from modalyn.waveform import crossings, read_wrdata, sample

SUPPLY = Path(__file__).parent / "cases" / "measure_supply.txt"


# reading

def test_reads_ngspice_file():
    waves = read_wrdata(SUPPLY)
    assert set(waves) == {"time", "v(data)", "i(vdd_fe)", "i(vdd_ck)"}
    assert waves["time"][0] == 0.0
    assert waves["time"][-1] == pytest.approx(1e-9, abs=1e-18)
    assert np.all(waves["i(vdd_fe)"] == -1e-3)
    assert np.all(waves["i(vdd_ck)"] == -2e-3)
    assert all(len(trace) == len(waves["time"]) for trace in waves.values())


def garble(tmp_path, change):
    lines = SUPPLY.read_text().splitlines()
    change(lines)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def header_only(lines):
    del lines[1:]


def set_line(number, text):
    def change(lines):
        lines[number] = text
    return change


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines.clear(), "empty"),
    (header_only, "no data rows"),
    (set_line(5, " 4.0e-13  0.0 -1.0e-03"), "3 columns"),
    (set_line(5, " 4.0e-13  0.0 -1.0e-03 -2.0e-03 7.0"), "5 columns"),
    (set_line(5, " 4.0e-13  0.0 -1.0e-03 -2.O0e-03"), "not a number"),
    (set_line(5, " 4.0e-13  nan -1.0e-03 -2.0e-03"), "NaN"),
    (set_line(5, " 4.0e-13  0.0 -1.0e-03 -inf"), "NaN or infinity"),
    (set_line(5, " 0.0e+00  0.0 -1.0e-03 -2.0e-03"), "time does not increase"),
    (set_line(5, " 4.0e-13  0.0 -1.0e-03 -2.0e-03"), "time does not increase"),
    (set_line(0, " 0.0e+00  0.0 -1.0e-03 -2.0e-03"), "not 'time'"),
    (set_line(0, " time v(data) time i(vdd_ck)"), "repeated column time"),
])
def test_rejects_garbled_file(tmp_path, change, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(garble(tmp_path, change))


def test_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        read_wrdata(tmp_path / "absent.txt")


# crossings

def test_crossings_on_ngspice_pulse():
    waves = read_wrdata(SUPPLY)
    rising = crossings(waves["time"], waves["v(data)"], 0.35, "rise")
    falling = crossings(waves["time"], waves["v(data)"], 0.35, "fall")
    np.testing.assert_allclose(rising, [110e-12, 610e-12], atol=1e-16)
    np.testing.assert_allclose(falling, [330e-12, 830e-12], atol=1e-16)


def test_crossings_interpolate_at_level():
    time = np.array([0.0, 10.0, 30.0, 40.0])
    signal = np.array([-1.0, 3.0, -2.0, 0.0])
    np.testing.assert_allclose(crossings(time, signal, 1.0, "rise"), [5.0])
    np.testing.assert_allclose(crossings(time, signal, 1.0, "fall"), [18.0])
    np.testing.assert_allclose(crossings(time, signal, -1.5, "rise"), [32.5])
    np.testing.assert_allclose(crossings(time, signal, -1.5, "fall"), [28.0])


def test_touch_without_pass_is_no_crossing():
    time = np.arange(7.0)
    signal = np.array([0.0, 1.0, 1.0, 0.0, 1.0, 1.0, 2.0])
    assert crossings(time, signal, 1.0, "rise").size == 1
    assert crossings(time, signal, 1.0, "fall").size == 0
    np.testing.assert_allclose(crossings(time, signal, 1.0, "rise"), [5.0])


def test_crossings_reject_bad_input():
    time = np.arange(4.0)
    with pytest.raises(ValueError, match="edge"):
        crossings(time, time, 1.0, "falling")
    with pytest.raises(ValueError, match="shape"):
        crossings(time, time[:3], 1.0, "rise")
    with pytest.raises(ValueError, match="NaN"):
        crossings(time, [0.0, np.nan, 2.0, 3.0], 1.0, "rise")


# sampling

def test_sample_interpolates():
    time = np.array([0.0, 1.0, 3.0])
    signal = np.array([2.0, 4.0, -4.0])
    np.testing.assert_allclose(sample(time, signal, [0.0, 0.5, 2.0, 3.0]), [2.0, 3.0, 0.0, -4.0])
    assert sample(time, signal, 1.5) == pytest.approx(2.0)


@pytest.mark.parametrize("instants", [[-0.01, 1.0], [1.0, 3.01]])
def test_sample_outside_record_fails(instants):
    with pytest.raises(ValueError, match="outside"):
        sample([0.0, 1.0, 3.0], [2.0, 4.0, -4.0], instants)


def run_waves(stop=2e-9, vdd=0.7):
    time = np.linspace(0.0, stop, 5)
    return {"time": time, "v(vdd)": np.full(5, vdd), "v(out)": np.zeros(5)}


def test_checked_run_gives_the_supply():
    assert waveform.checked_run(run_waves(vdd=0.665), ["v(out)"], 2e-9) == pytest.approx(0.665)


def test_checked_run_refuses_a_missing_probe():
    with pytest.raises(ValueError, match="missing column v\\(in\\)"):
        waveform.checked_run(run_waves(), ["v(out)", "v(in)"], 2e-9)


def test_checked_run_refuses_a_short_run():
    with pytest.raises(ValueError, match="before 4.000 ns"):
        waveform.checked_run(run_waves(stop=2e-9), ["v(out)"], 4e-9)


def test_checked_run_refuses_a_supply_off_the_corners():
    with pytest.raises(ValueError, match="not a 0.7 V corner's"):
        waveform.checked_run(run_waves(vdd=1.4), ["v(out)"], 2e-9)

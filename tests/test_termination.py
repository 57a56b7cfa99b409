import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import termination  # noqa: E402

VDD = 0.7


def dc_points(ohm, step=0.02, common=3e-4):
    # a differential resistor with the same common-mode current added to both pads
    current = step / ohm
    return [(step, current + common, -current + common), (-step, -current + common, current + common)]


# resistance from dc currents

def test_resistance_known_answer():
    assert termination.r_diff_from_dc(dc_points(100.0)) == pytest.approx(100.0, rel=1e-9)


def test_resistance_either_order():
    points = dc_points(87.5)
    assert termination.r_diff_from_dc(points) == pytest.approx(87.5, rel=1e-9)
    assert termination.r_diff_from_dc(points[::-1]) == pytest.approx(87.5, rel=1e-9)


def test_resistance_ignores_offset_and_common_mode():
    offset = [(vdiff + 0.003, ip + 1e-5, current_n + 1e-5) for vdiff, ip, current_n in dc_points(100.0)]
    shifted = [(vdiff, ip + 3e-5 / 100, current_n - 3e-5 / 100) for vdiff, ip, current_n in offset]
    assert termination.r_diff_from_dc(offset) == pytest.approx(100.0, rel=1e-9)
    assert termination.r_diff_from_dc(shifted) == pytest.approx(100.0, rel=1e-9)


def test_resistance_swapped_current_sign_fails():
    points = [(vdiff, -ip, -current_n) for vdiff, ip, current_n in dc_points(100.0)]
    with pytest.raises(termination.TerminationError):
        termination.r_diff_from_dc(points)


@pytest.mark.parametrize("points", [
    [],
    [(0.02, 2e-4, -2e-4)],
    [(0.02, 2e-4, -2e-4), (0.02, 2e-4, -2e-4)],
    [(0.02, math.nan, -2e-4), (-0.02, -2e-4, 2e-4)],
])
def test_resistance_bad_points_fail(points):
    with pytest.raises(termination.TerminationError):
        termination.r_diff_from_dc(points)


def test_resistance_from_dc_log():
    text = "\n".join(f"dc vdiff={v:.6e} ipadp={ip:.6e} ipadn={current_n:.6e}" for v, ip, current_n in dc_points(96.4))
    assert termination.parse_dc(text) == pytest.approx(96.4, rel=1e-6)


@pytest.mark.parametrize("text", [
    "",
    "dc vdiff=2.0e-02 ipadp=2.0e-04 ipadn=-2.0e-04\n",
    "dc vdiff=2.0e-02 ipadp=2.0e-04 ipadn=-2.0e-04\ndc vdiff=-2.0e-02 ipadp=-2.0e-0.4 ipadn=2.0e-04\n",
    "Error: no such vector vdiff\ndc vdiff=2e-02 ipadp=2e-04 ipadn=-2e-04\ndc vdiff=-2e-02 ipadp=-2e-04 ipadn=2e-04\n",
])
def test_dc_log_missing_or_garbled_fails(text):
    with pytest.raises(termination.TerminationError):
        termination.parse_dc(text)


# calibration supply current

def test_supply_currents_both_orders():
    text = "supply enable=1 current=2.1e-04\nsupply enable=0 current=5.3e-09\n"
    assert termination.parse_supply(text) == pytest.approx((2.1e-4, 5.3e-9))
    flipped = "supply enable=0 current=5.3e-09\nsupply enable=1 current=2.1e-04\n"
    assert termination.parse_supply(flipped) == pytest.approx((2.1e-4, 5.3e-9))


@pytest.mark.parametrize("text", [
    "",
    "supply enable=1 current=2.1e-04\n",
    "supply enable=1 current=2.1e-04\nsupply enable=0 current=5.3e-0.9\n",
    "supply enable=1 current=2.1e-04\nsupply enable=1 current=2.0e-04\nsupply enable=0 current=5e-09\n",
    "Error: no such vector current\nsupply enable=1 current=2.1e-04\nsupply enable=0 current=5e-09\n",
])
def test_supply_missing_or_garbled_fails(text):
    with pytest.raises(termination.TerminationError):
        termination.parse_supply(text)


# return loss from ac data

def band_grid():
    # as ngspice steps it, 50 points a decade from 10 MHz and the stop frequency last
    return np.append(10 ** (7 + np.arange(131) / 50), 4e9)


def test_return_loss_known_answer():
    frequency = band_grid()
    reflection = 0.1
    z = np.full(frequency.shape, 100 * (1 + reflection) / (1 - reflection), dtype=complex)
    loss, _ = termination.return_loss_db(frequency, z)
    assert loss == pytest.approx(20.0, abs=1e-9)


def test_return_loss_parallel_capacitor():
    # 100 ohm with 300 fF across it: |gamma| = w R C / sqrt(4 + (w R C)^2), worst at the top of the band
    frequency = band_grid()
    z = 100 / (1 + 2j * np.pi * frequency * 100 * 300e-15)
    x = 2 * np.pi * 4e9 * 100 * 300e-15
    expected = -20 * math.log10(x / math.sqrt(4 + x * x))
    loss, at = termination.return_loss_db(frequency, z)
    assert loss == pytest.approx(expected, rel=1e-9)
    assert loss == pytest.approx(9.05, abs=0.01)
    assert at == pytest.approx(4e9)


def test_return_loss_worst_in_both_orders():
    frequency = band_grid()
    inside = frequency >= 100e6
    rising = np.where(inside, 100 + 40 * (frequency - 100e6) / 3.9e9, 100)
    falling = np.where(inside, 140 - 40 * (frequency - 100e6) / 3.9e9, 100)
    loss_rising, at_rising = termination.return_loss_db(frequency, rising.astype(complex))
    loss_falling, at_falling = termination.return_loss_db(frequency, falling.astype(complex))
    expected = -20 * math.log10(40 / 240)
    assert loss_rising == pytest.approx(expected, rel=1e-9)
    assert loss_falling == pytest.approx(expected, rel=1e-9)
    assert at_rising == pytest.approx(4e9)
    assert at_falling == pytest.approx(100e6, rel=1e-6)


def test_return_loss_ignores_points_outside_the_band():
    frequency = band_grid()
    z = np.full(frequency.shape, 100 + 0j)
    z[frequency < 99e6] = 20
    z[frequency >= 100e6] = 110
    loss, _ = termination.return_loss_db(frequency, z)
    assert loss == pytest.approx(-20 * math.log10(10 / 210), rel=1e-9)


def test_return_loss_low_and_high_impedance_alike():
    frequency = band_grid()
    high, _ = termination.return_loss_db(frequency, np.full(frequency.shape, 125 + 0j))
    low, _ = termination.return_loss_db(frequency, np.full(frequency.shape, 80 + 0j))
    assert high == pytest.approx(low, rel=1e-9)
    assert high == pytest.approx(-20 * math.log10(25 / 225), rel=1e-9)


def test_return_loss_swapped_current_sign_fails():
    frequency = band_grid()
    with pytest.raises(termination.TerminationError):
        termination.return_loss_db(frequency, np.full(frequency.shape, -100 + 5j))


@pytest.mark.parametrize("frequency, z", [
    (np.array([]), np.array([], dtype=complex)),
    (np.logspace(8, 9, 11), np.full(11, 100 + 0j)),
    (np.logspace(7, 9.7, 11)[::-1], np.full(11, 100 + 0j)),
    (np.logspace(7, 9.7, 11), np.full(10, 100 + 0j)),
    (np.logspace(7, 9.7, 11), np.array([100 + 0j] * 10 + [np.nan])),
])
def test_return_loss_bad_data_fails(frequency, z):
    with pytest.raises(termination.TerminationError):
        termination.return_loss_db(frequency, z)


def write_ac(path, frequency, z):
    rows = ["frequency vdiff_re vdiff_im current_re current_im"]
    current = 0.01 + 0j
    for f, value in zip(frequency, z):
        v = value * current
        rows.append(f"{f:.10e} {v.real:.10e} {v.imag:.10e} {current.real:.10e} {current.imag:.10e}")
    path.write_text("\n".join(rows) + "\n")


def test_ac_file_round_trip(tmp_path):
    frequency = band_grid()
    z = 100 / (1 + 2j * np.pi * frequency * 100 * 300e-15)
    write_ac(tmp_path / "ac.dat", frequency, z)
    read_frequency, read_z = termination.read_ac(tmp_path / "ac.dat")
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(read_z, z, rtol=1e-8)


def test_ac_file_missing_fails(tmp_path):
    with pytest.raises(termination.TerminationError):
        termination.read_ac(tmp_path / "none.dat")


@pytest.mark.parametrize("text", [
    "",
    "frequency vdiff_re vdiff_im\n1e8 1 0\n",
    "frequency vdiff_re vdiff_im current_re current_im\n",
    "frequency vdiff_re vdiff_im current_re current_im\n1e8 1 0 0.01\n",
    "frequency vdiff_re vdiff_im current_re current_im\n1e8 1 0 0.01 zero\n",
    "frequency vdiff_re vdiff_im current_re current_im\n1e8 1 0 0 0\n",
])
def test_ac_file_garbled_fails(tmp_path, text):
    (tmp_path / "ac.dat").write_text(text)
    with pytest.raises(termination.TerminationError):
        termination.read_ac(tmp_path / "ac.dat")


# comparator table

def table_log(trip=17, swapped_trip=16, level=None, skip=None, extra=""):
    lines = [extra] if extra else []
    for code in range(32):
        for swap in (0, 1):
            if (code, swap) == skip:
                continue
            high = code >= trip if swap == 0 else code < swapped_trip
            cmp = level if level is not None and code == trip else (VDD if high else 1e-6)
            ohm = 80 + code
            step = 0.02 if swap == 0 else -0.02
            current = step / ohm
            lines.append(f"table code={code} swap={swap} cmp={cmp:.6e} vdiff={step:.6e} "
                         f"ipadp={current + 1e-4:.6e} ipadn={-current + 1e-4:.6e}")
    return "\n".join(lines) + "\n"


def test_table_known_answer():
    table = termination.parse_table(table_log(), VDD)
    assert table["cmp"] == [0] * 17 + [1] * 15
    assert table["cmp_swapped"] == [1] * 16 + [0] * 16
    assert table["r_diff"][0] == pytest.approx(80.0, rel=1e-6)
    assert table["r_diff"][31] == pytest.approx(111.0, rel=1e-6)
    assert termination.trip(table["cmp"]) == 17
    assert termination.trip(table["cmp_swapped"]) == 16


def test_table_passes_a_recovered_gmin_warning():
    text = table_log(extra="Warning: singular matrix:  check node n.xterm_dc.xsw4.n1#di")
    assert termination.parse_table(text, VDD)["cmp"][17] == 1


def test_table_undecided_comparator_fails():
    with pytest.raises(termination.TerminationError):
        termination.parse_table(table_log(level=0.35), VDD)


def test_table_missing_row_fails():
    with pytest.raises(termination.TerminationError):
        termination.parse_table(table_log(skip=(12, 1)), VDD)


def test_table_repeated_row_fails():
    text = table_log()
    first = text.splitlines()[0]
    with pytest.raises(termination.TerminationError):
        termination.parse_table(text + first + "\n", VDD)


def test_table_simulator_error_fails():
    with pytest.raises(termination.TerminationError):
        termination.parse_table(table_log(extra="doAnalyses: iteration limit reached"), VDD)


def test_table_empty_log_fails():
    with pytest.raises(termination.TerminationError):
        termination.parse_table("", VDD)


def test_table_file_puts_code_31_first(tmp_path):
    table = termination.parse_table(table_log(trip=20, swapped_trip=14), VDD)
    termination.table_file(table, tmp_path / "table.txt")
    rows = (tmp_path / "table.txt").read_text().split()
    assert rows == ["1" * 12 + "0" * 20, "0" * 18 + "1" * 14]


# logic result

def test_result_known_answer():
    assert termination.parse_result("term_cal_result code=19 done=1 timeout=0 cycles=128\n") == 19


@pytest.mark.parametrize("text, status", [
    ("", 0),
    ("term_cal_result code=19 done=1 timeout=0 cycles=128\n", 1),
    ("term_cal_result code=19 done=0 timeout=0 cycles=4000\n", 0),
    ("term_cal_result code=19 done=1 timeout=1 cycles=1030\n", 0),
    ("term_cal_result code=40 done=1 timeout=0 cycles=128\n", 0),
    ("term_cal_result code=x done=1 timeout=0 cycles=128\n", 0),
])
def test_result_bad_fails(text, status):
    with pytest.raises(termination.TerminationError):
        termination.parse_result(text, status)


def test_missing_logic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(termination, "ROOT", tmp_path)
    table = termination.parse_table(table_log(), VDD)
    with pytest.raises(termination.TerminationError, match="logic is missing"):
        termination.calibrate(table, tmp_path)


def test_logic_cancels_the_comparator_offset(tmp_path):
    # the two searches stop at 19 and 13, so the logic must settle on their mean, 16
    assert shutil.which("iverilog"), "Icarus is not on PATH"
    table = termination.parse_table(table_log(trip=20, swapped_trip=14), VDD)
    assert termination.calibrate(table, tmp_path) == 16

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import spice, tx  # noqa: E402

# x^7 + x^6 + 1 from state 1111111, worked by hand from b[n] = b[n-6] xor b[n-7]
FIRST_BITS = "0000001000001100001010001111"

UI = 125e-12
LEAD = 0.5e-9
FIRST_EDGE = LEAD + 25e-12 / 0.6 / 2
OPEN_SWING = 0.9
COMMON_MODE = 0.35


def pwl_sources(text):
    joined = re.sub(r"\n\+", " ", text)
    sources = {}
    for name in ("vtxp", "vtxn"):
        match = re.search(rf"^{name} \S+ 0 pwl\(([^)]*)\)", joined, re.MULTILINE)
        assert match, f"{name} missing from the fragment"
        numbers = [spice.value(field) for field in match.group(1).split()]
        sources[name] = np.array(numbers[0::2]), np.array(numbers[1::2])
    return sources


def differential(text, times):
    sources = pwl_sources(text)
    positive = np.interp(times, *sources["vtxp"])
    negative = np.interp(times, *sources["vtxn"])
    return positive - negative, (positive + negative) / 2


def test_prbs7_first_bits():
    assert "".join(map(str, tx.prbs7(len(FIRST_BITS)))) == FIRST_BITS


def test_prbs7_period_balance_and_runs():
    bits = tx.prbs7(3 * 127)
    period = bits[:127]
    assert bits[127:254] == period and bits[254:] == period
    assert all(bits[shift:shift + 127] != period for shift in range(1, 127))
    assert sum(period) == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))

    runs = [(match.group()[0], len(match.group()))
            for match in re.finditer(r"0+|1+", "".join(map(str, period * 2)))]
    assert max(length for bit, length in runs if bit == "1") == 7
    assert max(length for bit, length in runs if bit == "0") == 6


def test_levels_and_polarity():
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    text = tx.fragment(tx.levels(bits), LEAD)
    centres = FIRST_EDGE + (np.arange(len(bits)) + 0.5) * UI
    level, common = differential(text, centres)

    expected = np.where(np.array(bits) == 1, OPEN_SWING / 2, -OPEN_SWING / 2)
    assert np.allclose(level, expected, atol=1e-3), "swing or polarity wrong"
    assert np.allclose(common, COMMON_MODE, atol=1e-3)

    # the same check must reject half the swing and swapped legs
    assert not np.allclose(level / 2, expected, atol=1e-3)
    assert not np.allclose(-level, expected, atol=1e-3)


def test_smaller_swing_scales_both_legs():
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    text = tx.fragment(tx.levels(bits), LEAD, swing=0.1)
    centres = FIRST_EDGE + (np.arange(len(bits)) + 0.5) * UI
    level, common = differential(text, centres)
    expected = np.where(np.array(bits) == 1, 0.1, -0.1)
    assert np.allclose(level, expected, atol=1e-4)
    assert np.allclose(common, COMMON_MODE, atol=1e-4)
    assert "0.1 vppd into 100 ohm" in text


@pytest.mark.parametrize("swing", [0.0, -0.2, 1.5])
def test_swing_outside_the_supply_fails(swing):
    with pytest.raises(ValueError, match="transmitter swing"):
        tx.fragment(tx.levels([1, 0]), LEAD, swing=swing)


def test_lead_in_at_mid_level():
    text = tx.fragment(tx.levels([1, 0]), LEAD)
    level, common = differential(text, np.linspace(0, LEAD, 50))
    assert np.allclose(level, 0, atol=1e-9)
    assert np.allclose(common, COMMON_MODE, atol=1e-9)
    after, _ = differential(text, [LEAD + 1e-12])
    assert after[0] > 1e-3


def test_edge_rate_and_timing():
    bits = [1, 0, 1, 1, 0]
    text = tx.fragment(tx.levels(bits), LEAD)
    times = np.arange(0, 1.2e-9, 0.01e-12)
    level, _ = differential(text, times)

    # falling edge from bit 0 to bit 1 and rising edge from bit 1 to bit 2
    for index, sign in ((1, -1), (2, 1)):
        window = np.abs(times - (FIRST_EDGE + index * UI)) < UI / 2
        t, v = times[window], sign * level[window]
        low = t[np.argmax(v > -0.3 * OPEN_SWING)]
        high = t[np.argmax(v > 0.3 * OPEN_SWING)]
        middle = t[np.argmax(v > 0)]
        assert high - low == pytest.approx(25e-12, abs=0.1e-12)
        assert middle == pytest.approx(FIRST_EDGE + index * UI, abs=0.1e-12)


def test_bit_centres():
    centres = tx.bit_centres(3, LEAD)
    assert np.allclose(centres, FIRST_EDGE + (np.arange(3) + 0.5) * UI, rtol=0, atol=1e-15)


def test_bad_inputs():
    with pytest.raises(ValueError):
        tx.prbs7(-1)
    with pytest.raises(ValueError):
        tx.prbs7(10, state=0)
    with pytest.raises(ValueError):
        tx.levels([0, 2])
    with pytest.raises(ValueError):
        tx.waveform([1], -1e-12)
    with pytest.raises(ValueError):
        spice.value("half a nanosecond")


def test_command_line(tmp_path):
    out, sequence = tmp_path / "tx.sp", tmp_path / "bits.txt"
    command = [sys.executable, str(ROOT / "channel" / "tx.py"), "--bits", "170", "--lead", "0.5n",
               "--out", str(out), "--sequence", str(sequence)]
    subprocess.run(command, check=True)
    assert sequence.read_text().strip() == "".join(map(str, tx.prbs7(170)))
    assert out.read_text().startswith("* transmitter model written by channel/tx.py")

    for bad in (["--lead", "soon"], ["--bits", "-3"], ["--lead", "-1n"]):
        arguments = command[:]
        arguments[arguments.index(bad[0]) + 1] = bad[1]
        assert subprocess.run(arguments, capture_output=True).returncode != 0


def test_pad_swing_into_matched_load(tmp_path):
    # 28 bits open with six zeros and end with four ones, long enough to settle
    fragment = tmp_path / "tx.sp"
    subprocess.run([sys.executable, str(ROOT / "channel" / "tx.py"), "--bits", "28",
                    "--lead", "0.5n", "--out", str(fragment)], check=True)
    deck = "\n".join(["tx into 100 ohm", fragment.read_text(),
                      "rloadp txp 0 50", "rloadn txn 0 50",
                      ".control", "set num_threads=1", "tran 1p 4.2n 0 1p",
                      "linearize v(txp) v(txn)", "set wr_singlescale",
                      "wrdata pads.txt v(txp) v(txn)", ".endc", ".end", ""])
    data = spice.table(spice.run(deck, ["pads.txt"])["pads.txt"], 3)
    time, level = data[:, 0], data[:, 1] - data[:, 2]

    zero = np.interp(FIRST_EDGE + 4.5 * UI, time, level)
    one = np.interp(FIRST_EDGE + 26.5 * UI, time, level)
    assert one - zero == pytest.approx(0.45, abs=2e-3)
    assert zero == pytest.approx(-0.225, abs=1e-3)

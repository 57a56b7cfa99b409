import numpy as np
import pytest

from channel.tx import prbs7
from modalyn.bits import compare, nibble_bits, onehot_index

VDD = 0.7
NIBBLE = 500e-12


def demux_outputs(bits, edge=20e-12):
    # nibble n is driven 100 ps after the rising clock edge at n * 500 ps, so
    # the falling edge at n * 500 ps + 250 ps sees nibble n and the rising edge
    # still sees nibble n - 1
    nibbles = np.array(bits).reshape(-1, 4)
    count = len(nibbles)
    time = np.arange(0, count * NIBBLE, 1e-12)
    clock = np.clip((125e-12 - np.abs(((time + 125e-12) % NIBBLE) - 250e-12)) / edge + 0.5, 0, 1) * VDD
    phase = time - 100e-12
    index = np.clip(np.floor(phase / NIBBLE).astype(int), -1, count - 1)
    previous = np.clip(index - 1, -1, count - 1)
    ramp = np.clip((phase - index * NIBBLE) / edge, 0, 1)
    q = []
    for j in range(4):
        now = np.where(index >= 0, nibbles[np.maximum(index, 0), j], 0)
        before = np.where(previous >= 0, nibbles[np.maximum(previous, 0), j], 0)
        q.append((before + (now - before) * ramp) * VDD)
    return time, q, clock


def test_clock_shape():
    time, _, clock = demux_outputs([0] * 16)
    falling = np.flatnonzero((clock[:-1] >= VDD / 2) & (clock[1:] < VDD / 2))
    rising = np.flatnonzero((clock[:-1] < VDD / 2) & (clock[1:] >= VDD / 2))
    np.testing.assert_allclose(time[falling], [250e-12, 750e-12, 1250e-12, 1750e-12], atol=1.5e-12)
    np.testing.assert_allclose(time[rising], [500e-12, 1000e-12, 1500e-12], atol=1.5e-12)


# nibble reading

def test_falling_edge_reads_nibbles_in_order():
    bits = prbs7(40)
    time, q, clock = demux_outputs(bits)
    assert nibble_bits(time, q, clock, VDD / 2) == bits


def test_rising_edge_reads_previous_nibble():
    bits = prbs7(40)
    time, q, clock = demux_outputs(bits)
    assert nibble_bits(time, q, clock, VDD / 2, edge="rise") == bits[:-4]


def test_delay_moves_read_to_next_nibble():
    bits = prbs7(40)
    time, q, clock = demux_outputs(bits)
    assert nibble_bits(time, q, clock, VDD / 2, delay=300e-12) == bits[:-4]
    assert nibble_bits(time, q, clock, VDD / 2, delay=400e-12) == bits[4:]


def test_swapped_outputs_give_errors():
    sent = prbs7(200)
    time, q, clock = demux_outputs(sent)
    pairs = [q[1], q[0], q[3], q[2]]
    received = nibble_bits(time, pairs, clock, VDD / 2)
    assert compare(received, sent, 16, 127)["errors"] > 20
    assert compare(nibble_bits(time, q, clock, VDD / 2), sent, 16, 127)["errors"] == 0


def test_nibble_bits_needs_four_outputs():
    time, q, clock = demux_outputs(prbs7(8))
    with pytest.raises(ValueError, match="four"):
        nibble_bits(time, q[:3], clock, VDD / 2)
    with pytest.raises(ValueError, match="shape"):
        nibble_bits(time, [q[0], q[1], q[2], q[3][:-1]], clock, VDD / 2)


# comparison

def test_aligned_stream_with_lag():
    sent = prbs7(200)
    received = [1, 0, 1] + sent[:160]
    assert compare(received, sent, 16, 127) == {"errors": 0, "checked_bits": 127, "lag": -3}
    assert compare(sent[5:150], sent, 16, 127) == {"errors": 0, "checked_bits": 127, "lag": 5}


def test_error_counts_only_in_checked_window():
    sent = prbs7(200)
    received = list(sent[:150])
    received[3] ^= 1
    assert compare(received, sent, 16, 127)["errors"] == 0
    received[20] ^= 1
    received[100] ^= 1
    assert compare(received, sent, 16, 127) == {"errors": 2, "checked_bits": 127, "lag": 0}


@pytest.mark.parametrize("lag", [-16, 57])
def test_best_lag_at_either_end(lag):
    sent = list(np.random.default_rng(7).integers(0, 2, 200))
    received = [0] * max(0, -lag) + sent[max(0, lag):]
    assert compare(received, sent, 16, 127) == {"errors": 0, "checked_bits": 127, "lag": lag}


def test_repeating_pattern_takes_smallest_lag():
    sent = prbs7(300)
    received = [0, 0, 0] + sent[:200]
    assert compare(received, sent, 16, 127)["lag"] == -3


def test_repeating_pattern_prefers_shorter_lag_to_earlier():
    sent = prbs7(300)
    result = compare(sent[27:], sent, 110, 127)
    assert result == {"errors": 0, "checked_bits": 127, "lag": 27}


def test_inverted_stream_fails():
    # any 127 bits of PRBS7 disagree with every other shift in 64 places, so
    # the inverted stream agrees with them there and still misses 63
    sent = prbs7(200)
    received = [1 - bit for bit in sent[:150]]
    assert compare(received, sent, 16, 127)["errors"] == 63


@pytest.mark.parametrize("level, errors", [(0, 64), (1, 63)])
def test_stuck_stream_fails(level, errors):
    sent = prbs7(200)
    assert compare([level] * 150, sent, 16, 127)["errors"] == errors


def test_compare_rejects_bad_input():
    sent = prbs7(200)
    with pytest.raises(ValueError, match="need 143"):
        compare(sent[:142], sent, 16, 127)
    with pytest.raises(ValueError, match="too few"):
        compare(sent, sent[:120], 16, 127)
    with pytest.raises(ValueError, match="other than 0 and 1"):
        compare(sent[:149] + [2], sent, 16, 127)
    with pytest.raises(ValueError, match="other than 0 and 1"):
        compare(sent, sent[:199] + [0.5], 16, 127)


# one-hot selects

@pytest.mark.parametrize("bit", range(8))
def test_onehot_index_each_bit(bit):
    levels = [0.0] * 8
    levels[7 - bit] = VDD
    assert onehot_index(levels, VDD / 2) == bit


@pytest.mark.parametrize("levels", [
    [0.0] * 8,
    [VDD, 0, 0, 0, 0, 0, 0, VDD],
    [0, 0, 0, 0, 0, 0, VDD, VDD],
    [VDD] * 8,
    [0, 0, 0, VDD / 2, 0, 0, 0, 0],
])
def test_onehot_index_not_one_high(levels):
    assert onehot_index(levels, VDD / 2) == -1


def test_onehot_index_rejects_bad_input():
    with pytest.raises(ValueError, match="eight"):
        onehot_index([0.0] * 7 + [VDD] * 2, VDD / 2)
    with pytest.raises(ValueError, match="NaN"):
        onehot_index([0.0] * 7 + [np.nan], VDD / 2)

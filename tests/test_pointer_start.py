import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pointer_start  # noqa: E402
import slice as block_stage  # noqa: E402

VDD = 0.7
STEP = 1e-12


def run(settle=(40e-12, 40e-12, 40e-12), finals=((3, 5), (3, 5), (0, 0)), walk=None, clock_gap=None):
    """Waveforms of a pointer start: din as the bench drives it, each case's pattern while it is forced
    (the peer at 3 where a pointer is left free), the pointers one-hot at finals settle after the
    release, and composed clocks at 125 ps."""
    time = np.arange(0, pointer_start.STOP + STEP / 2, STEP)
    din = np.zeros(time.size)
    for number in range(int(pointer_start.STOP / pointer_start.PERIOD) + 1):
        din[(time >= pointer_start.rising_edge(number)) & (time < pointer_start.falling_edge(number))] = VDD
    patterns = {"r": [{0} for _ in time], "f": [{0} for _ in time]}
    for case, delay, final in zip(pointer_start.CASES, settle, finals):
        start, release = case["force"]
        for k in np.flatnonzero((time >= start) & (time < case["end"])):
            for side, name, value in (("r", "rising", final[0]), ("f", "falling", final[1])):
                forced = case[name] if case[name] is not None else (pointer_start.LOCKED,)
                patterns[side][k] = set(forced) if time[k] < release + delay else {value}
    if walk is not None:
        at, pair = walk
        for k in np.flatnonzero(time >= at):
            patterns["r"][k], patterns["f"][k] = {pair[0]}, {pair[1]}
    data = {"time": time, "v(din)": din, "v(load)": np.zeros(time.size), "v(xaligners.loading)": np.zeros(time.size)}
    for side in "rf":
        for bit in range(8):
            data[f"v(sel{side}{bit})"] = np.array([VDD if bit in pattern else 0.0 for pattern in patterns[side]])
    clock = np.where((time % 125e-12) < 62.5e-12, VDD, 0.0)
    if clock_gap is not None:
        clock = np.where((time >= clock_gap[0]) & (time < clock_gap[1]), 0.0, clock)
    data["v(ccr)"], data["v(ccf)"] = clock, clock.copy()
    return data


def test_repair_within_the_first_din_edge():
    found = pointer_start.figures(run(), VDD)
    assert found["empty_rising_edges"] == 1 and found["empty_falling_edges"] == 1 and found["beside_locked_edges"] == 1
    assert found["start_edges"] == 1 and found["repair_edges"] == 1
    assert found["max_separation"] == 0 and found["missing_edges"] == 0 and found["extra_edges"] == 0
    assert found["illegal_ps"] == 0


def test_slow_repair_counts_every_edge_before_it():
    found = pointer_start.figures(run(settle=(40e-12, 300e-12, 40e-12)), VDD)
    assert found["empty_falling_edges"] == 3 and found["start_edges"] == 3 and found["empty_rising_edges"] == 1


def test_pointer_never_one_hot_fails_the_edges_row():
    data = run()
    time = data["time"]
    data["v(selr4)"] = np.where((time > 0.95e-9) & (time < 1.33e-9), VDD, data["v(selr4)"])
    data["v(selr7)"] = np.where(time > 1.69e-9, VDD, data["v(selr7)"])
    found = pointer_start.figures(data, VDD)
    assert found["empty_falling_edges"] == 5 and found["start_edges"] == 5 and found["repair_edges"] > 4


def test_separation_in_either_order():
    assert pointer_start.figures(run(walk=(2.3e-9, (0, 3))), VDD)["max_separation"] == 3
    assert pointer_start.figures(run(walk=(2.3e-9, (3, 0))), VDD)["max_separation"] == 3
    assert pointer_start.figures(run(walk=(2.3e-9, (7, 1))), VDD)["max_separation"] == 2
    assert pointer_start.figures(run(walk=(2.3e-9, (1, 7))), VDD)["max_separation"] == 2


def test_separation_while_the_repair_holds_the_registers_is_left_out():
    data = run()
    time = data["time"]
    spell = (time >= 2.3e-9) & (time < 2.31e-9)
    data["v(selr0)"] = np.where(spell, 0.0, data["v(selr0)"])
    data["v(selr3)"] = np.where(spell, VDD, data["v(selr3)"])
    assert pointer_start.figures(data, VDD)["max_separation"] == 3
    data["v(xaligners.loading)"] = np.where((time > 2.29e-9) & (time < 2.32e-9), VDD, 0.0)
    assert pointer_start.figures(data, VDD)["max_separation"] == 0


def test_two_missing_clock_edges():
    found = pointer_start.figures(run(clock_gap=(2.3e-9, 2.57e-9)), VDD)
    assert found["missing_edges"] == 4


def test_short_illegal_spell_is_timed():
    data = run()
    data["v(self0)"] = np.where((data["time"] > 2.3e-9) & (data["time"] < 2.33e-9), 0.0, data["v(self0)"])
    assert pointer_start.figures(data, VDD)["beside_locked_illegal_ps"] == pytest.approx(30, abs=2)


def test_peer_not_locked_fails():
    data = run()
    data["v(selr3)"] = np.where((data["time"] > 1.5e-9) & (data["time"] < 1.7e-9), 0.0, data["v(selr3)"])
    with pytest.raises(block_stage.BlockError, match="rising pointer is not at \\[3\\]"):
        pointer_start.figures(data, VDD)


def test_pattern_not_held_before_release_fails():
    data = run()
    data["v(selr2)"] = np.zeros(data["time"].size)
    with pytest.raises(block_stage.BlockError, match="release of case empty_falling"):
        pointer_start.figures(data, VDD)


def test_missing_trace_fails():
    data = run()
    del data["v(ccf)"]
    with pytest.raises(block_stage.BlockError, match="no v\\(ccf\\)"):
        pointer_start.figures(data, VDD)


def test_short_run_fails():
    data = run()
    keep = data["time"] < 2.0e-9
    with pytest.raises(block_stage.BlockError, match="stops at"):
        pointer_start.figures({name: values[keep] for name, values in data.items()}, VDD)


def test_clock_counter_known_answer():
    time = np.arange(0, 1e-9, STEP)
    clock = np.where((time % 125e-12) < 62.5e-12, VDD, 0.0)
    assert pointer_start.clock_edges(time, clock, VDD, 0.1e-9, 0.9e-9) == (0, 0)
    doubled = np.where((time % 250e-12) < 125e-12, VDD, 0.0)
    assert pointer_start.clock_edges(time, doubled, VDD, 0.1e-9, 0.9e-9)[0] == 2
    fast = np.where((time % 50e-12) < 25e-12, VDD, 0.0)
    assert pointer_start.clock_edges(time, fast, VDD, 0.1e-9, 0.9e-9)[1] > 0

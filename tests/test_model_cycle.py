import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from channel import tx  # noqa: E402
from hand_figures import figures_dict  # noqa: E402
from modalyn import bits  # noqa: E402
from model.cycle import Slice  # noqa: E402
from model.figures import from_dict  # noqa: E402

# trim_offset of the hand figures is 10 mV less 1 mV a code, so it changes sign at code 10 and
# a shorted input reads 0 below it
RUNNING = {"cal_en": 0, "offset_trim": 10, "phase_offset": 4, "align_load": 0, "preset_rising": 5, "preset_falling": 5}


def hand_slice(line="prbs", **changes):
    return Slice(from_dict(figures_dict(**changes)), line)


def run(slice_, steps, **changes):
    controls = {**RUNNING, **changes}
    return [bit for _ in range(steps) for bit in slice_.step(controls)]


def test_comparator_reads_the_table_for_each_swap():
    slice_ = hand_slice()
    assert [slice_.comparator(code, 0) for code in (16, 17, 18)] == [1, 1, 0]
    assert [slice_.comparator(code, 1) for code in (16, 17, 18)] == [1, 0, 0]
    with pytest.raises(ValueError, match="term code 32"):
        slice_.comparator(32, 0)


@pytest.mark.parametrize("trim, decision", [(5, 0), (9, 0), (11, 1), (15, 1)])
def test_shorted_input_decides_on_the_trimmed_offset(trim, decision):
    assert run(hand_slice("idle"), 8, cal_en=1, align_load=1, offset_trim=trim) == [decision] * 32


def test_short_passes_a_live_line():
    received = run(hand_slice(), 62, cal_en=1, align_load=1, offset_trim=10)
    assert bits.compare(received[32:], tx.prbs7(300), 0, 127)["errors"] == 0


def test_offset_beyond_the_trim_range_never_changes_sign():
    offsets = [0.05 - 0.001 * code for code in range(-32, 32)]
    slice_ = hand_slice("idle", sampler__trim_offset=offsets)
    assert {bit for trim in (-32, 0, 31) for bit in run(slice_, 4, cal_en=1, align_load=1, offset_trim=trim)} == {0}


@pytest.mark.parametrize("trim, decision", [(5, 0), (15, 1)])
def test_idle_line_gives_a_constant(trim, decision):
    assert run(hand_slice("idle"), 8, align_load=1, offset_trim=trim) == [decision] * 32


def test_prbs7_recovered_when_centred():
    slice_ = hand_slice()
    received = run(slice_, 2, align_load=1) + run(slice_, 60)
    result = bits.compare(received[32:], tx.prbs7(300), 0, 127)
    assert result["errors"] == 0


def test_prbs7_lost_when_sampling_on_the_edges():
    slice_ = hand_slice()
    received = run(slice_, 2, align_load=1) + run(slice_, 60, phase_offset=12)
    assert bits.compare(received[32:], tx.prbs7(300), 0, 127)["errors"] > 10


def test_line_changes_between_steps():
    slice_ = hand_slice()
    run(slice_, 20)
    slice_.line = "idle"
    assert set(run(slice_, 10, offset_trim=5)[8:]) == {0}
    slice_.line = "prbs"
    received = run(slice_, 40)
    assert bits.compare(received[8:], tx.prbs7(300), 0, 127)["errors"] == 0
    with pytest.raises(ValueError, match="line must be"):
        slice_.line = "quiet"


def test_load_holds_the_presets():
    slice_ = hand_slice()
    run(slice_, 4, align_load=1, preset_rising=2, preset_falling=3)
    assert slice_.selects() == (2, 3)
    run(slice_, 40)
    assert slice_.selects() != (2, 3)


def test_same_calls_same_bits():
    first, second = hand_slice(), hand_slice()
    sequence = [dict(RUNNING, align_load=1)] * 3 + [RUNNING] * 50 + [dict(RUNNING, phase_offset=5)] * 20
    assert [first.step(c) for c in sequence] == [second.step(c) for c in sequence]
    assert first.selects() == second.selects()


def test_selects_far_apart_have_no_clock():
    slice_ = hand_slice()
    with pytest.raises(ValueError, match="4 steps apart"):
        run(slice_, 4, align_load=1, preset_rising=1, preset_falling=5)


@pytest.mark.parametrize("change, message", [
    ({"cal_en": None}, "cal_en is missing"),
    ({"phase_offset": 16}, "phase_offset must be 0..15"),
    ({"offset_trim": -33}, "offset_trim must be -32..31"),
    ({"preset_rising": 2.0}, "preset_rising must be 0..7"),
    ({"spare": 1}, "unknown spare"),
])
def test_controls_checked(change, message):
    controls = {**RUNNING, **change}
    controls = {name: value for name, value in controls.items() if value is not None}
    with pytest.raises(ValueError, match=message):
        hand_slice().step(controls)


def test_selects_lock_to_the_data_edges():
    # rising din edges fall 4.75 to 5.54 steps and falling ones 4.66 to 5.47 steps after phase 0
    # once the decision time is taken off, so each pointer settles on 4 or 5
    slice_ = hand_slice()
    run(slice_, 2, align_load=1, preset_rising=0, preset_falling=0)
    run(slice_, 40)
    seen = set()
    for _ in range(200):
        run(slice_, 1)
        seen.add(slice_.selects())
    assert {pointer for pair in seen for pointer in pair} <= {4, 5}


def test_selects_held_while_the_detect_is_low():
    from model.detect import Detect
    slice_ = hand_slice()
    slice_.receiver.detect = Detect(assert_v=10.0, release_v=5.0)
    run(slice_, 2, align_load=1, preset_rising=0, preset_falling=0)
    seen = set()
    for _ in range(100):
        run(slice_, 1)
        seen.add(slice_.selects())
    assert seen == {(0, 0)}


def test_falling_aligner_uses_its_own_decision_time():
    # a falling decision one step later moves only the falling pointer one step earlier
    slice_ = hand_slice(path__decision_fall=3e-12 + 15.625e-12)
    run(slice_, 2, align_load=1, preset_rising=4, preset_falling=4)
    run(slice_, 40)
    seen = set()
    for _ in range(200):
        run(slice_, 1)
        seen.add(slice_.selects())
    assert {rising for rising, _ in seen} <= {4, 5}
    assert {falling for _, falling in seen} <= {3, 4}

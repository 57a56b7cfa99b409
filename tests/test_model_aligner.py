import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.aligner import DOWN, STAY, UP, Pair, capture, moves, rotate, taps, want  # noqa: E402

UI = 125e-12
STEP = UI / 8


def column(position, decision=0.0):
    # a data edge at position steps after phase 0, which rises at time 0
    return capture(position * STEP, 0.0, decision, UI)


def drive(pair, periods, load=None, presets=(0, 0)):
    """Edges per din period as (rising, falling) positions in steps; selects after each update."""
    load = load or [False] * len(periods)
    rising_column = falling_column = None
    selects = []
    for (rising, falling), loaded in zip(periods, load):
        falling_column = column(falling)
        columns = None if rising_column is None else (rising_column, falling_column)
        selects.append(pair.update(columns, loaded, presets))
        rising_column = column(rising)
    return selects


def test_first_column_thermometer():
    # phases 0..3 have risen within half a UI of an edge 10 ps after phase 3
    assert column(3 + 10 / 15.625) == (1, 1, 1, 1, 0, 0, 0, 0)
    assert column(7.5) == (0, 0, 0, 0, 1, 1, 1, 1)


def test_decision_moves_the_effective_instant_earlier():
    # the edge is 2 ps after phase 3, but the flops decide 3 ps before it
    assert column(3 + 2 / 15.625, decision=3e-12) == (1, 1, 1, 0, 0, 0, 0, 1)
    assert column(3 + 2 / 15.625, decision=-3e-12) == (1, 1, 1, 1, 0, 0, 0, 0)


def test_taps_and_wants():
    captured = column(3.5)
    assert taps(captured, 3) == (1, 0)
    assert want(*taps(captured, 3)) == STAY
    assert want(*taps(captured, 2)) == UP
    assert want(*taps(captured, 4)) == DOWN
    assert want(0, 1) == UP
    assert want(1, 1) == UP
    assert want(0, 0) == DOWN
    assert taps(column(7.5), 7) == (1, 0)
    assert taps(column(0.5), 7) == (1, 1)


def test_locked_pointers_never_move():
    pair = Pair(3, 5)
    assert drive(pair, [(3.5, 5.5)] * 8)[-1] == (3, 5)


def test_a_single_want_is_filtered_out():
    pair = Pair(3, 3)
    selects = drive(pair, [(3.5, 3.5), (4.5, 3.5), (3.5, 3.5), (3.5, 3.5), (3.5, 3.5)])
    assert set(selects) == {(3, 3)}


def test_two_wants_in_a_row_move_one_step():
    # update 1 retimes nothing, updates 2 and 3 see the late edges, update 4 moves
    pair = Pair(3, 3)
    selects = drive(pair, [(4.5, 3.5), (4.5, 3.5), (4.5, 3.5), (4.5, 3.5), (4.5, 3.5)])
    assert selects == [(3, 3), (3, 3), (3, 3), (4, 3), (4, 3)]


def test_down_wanted_when_both_taps_are_low():
    pair = Pair(3, 3)
    selects = drive(pair, [(3.5, 1.5)] * 6)
    assert selects[-1] == (3, 1)
    assert selects[:4] == [(3, 3), (3, 3), (3, 3), (3, 2)]


def test_refused_rising_move_pushes_the_falling_pointer():
    # falling two behind, so the rising move up is refused and the falling pointer pushed up
    assert moves(3, 1, UP, STAY) == (STAY, UP)
    assert moves(3, 1, UP, DOWN) == (STAY, UP)
    # falling two ahead, so the rising move down is refused and the falling pointer pushed down
    assert moves(3, 5, DOWN, STAY) == (STAY, DOWN)
    assert moves(3, 5, DOWN, UP) == (STAY, DOWN)


def test_refused_falling_move_pushes_nothing():
    assert moves(3, 5, STAY, UP) == (STAY, STAY)
    assert moves(3, 1, STAY, DOWN) == (STAY, STAY)


def test_pointers_move_together_at_the_bound():
    assert moves(3, 5, UP, UP) == (UP, UP)
    assert moves(3, 1, DOWN, DOWN) == (DOWN, DOWN)


def test_opposite_moves_leave_the_falling_one_behind():
    # together they would leave the pointers three steps apart
    assert moves(3, 4, DOWN, UP) == (DOWN, STAY)
    assert moves(3, 2, UP, DOWN) == (UP, STAY)
    # the falling move is refused whenever the rising one wishes the other way
    assert moves(3, 3, DOWN, UP) == (DOWN, STAY)
    assert moves(3, 3, UP, DOWN) == (UP, STAY)


def test_lone_moves_within_the_bound():
    assert moves(3, 4, STAY, UP) == (STAY, UP)
    assert moves(3, 2, STAY, DOWN) == (STAY, DOWN)
    assert moves(3, 4, UP, STAY) == (UP, STAY)
    assert moves(3, 2, DOWN, STAY) == (DOWN, STAY)


def test_bound_held_across_the_wrap():
    assert moves(7, 1, DOWN, STAY) == (STAY, DOWN)
    assert moves(1, 7, UP, STAY) == (STAY, UP)


def test_edges_four_steps_apart_stop_at_two():
    # rising edges at phase 1 and falling ones at phase 5 with both pointers from 3, so the
    # rising pointer reaches its edge and the falling one stops two steps ahead of it
    pair = Pair(3, 3)
    selects = drive(pair, [(1.5, 5.5)] * 12)
    assert selects[-1] == (1, 3)
    assert all(abs(falling - rising) <= 2 for rising, falling in selects)


def test_deadlock_start_released():
    # the transistor bound bench case: pointers at 1 and 7, edges after phases 3 and 5
    pair = Pair(1, 7)
    selects = drive(pair, [(3.5, 5.5)] * 16)
    assert selects[-1] == (3, 5)
    assert all(abs((falling - rising + 4) % 8 - 4) <= 2 for rising, falling in selects)


def test_load_holds_presets_and_clears_the_wants():
    pair = Pair(0, 0)
    load = [True, True, True, False, False, False]
    selects = drive(pair, [(4.5, 4.5)] * 6, load, presets=(3, 3))
    # first update after load sees the first want, the second moves
    assert selects == [(3, 3), (3, 3), (3, 3), (3, 3), (4, 4), (4, 4)]


def test_detect_low_holds_and_clears_the_wants():
    pair = Pair(3, 3)
    drive(pair, [(4.5, 4.5)] * 3)
    assert pair.last == (UP, UP)
    assert pair.update((column(4.5), column(4.5)), held=True) == (3, 3)
    assert pair.last == (STAY, STAY)
    # the first want after the hold is filtered, the second moves
    assert pair.update((column(4.5), column(4.5))) == (3, 3)
    assert pair.update((column(4.5), column(4.5))) == (4, 4)


@pytest.mark.parametrize("pointers, offset, rotated", [
    ((3, 3), 0, (3, 3)),
    ((3, 3), 4, (5, 5)),
    ((3, 3), 8, (7, 7)),
    ((3, 3), 14, (2, 2)),
    ((3, 3), 1, (3, 4)),
    ((3, 5), 1, (4, 5)),
    ((3, 4), 1, (4, 4)),
    ((3, 2), 1, (3, 3)),
    ((3, 1), 1, (3, 2)),
    ((7, 1), 3, (1, 2)),
    ((1, 7), 3, (2, 1)),
])
def test_rotation(pointers, offset, rotated):
    assert rotate(*pointers, offset) == rotated


def test_rotation_rejects_offset_out_of_range():
    with pytest.raises(ValueError, match="phase offset 16"):
        rotate(3, 3, 16)

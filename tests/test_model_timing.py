import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from hand_figures import figures_dict  # noqa: E402
from model import timing  # noqa: E402
from model.figures import from_dict  # noqa: E402
from model.receiver import Receiver  # noqa: E402

UI = 125e-12
PS = 1e-12


def test_q_sigma_arithmetic():
    # 0.2 UI less 7.03 ps of random jitter at 1e-12
    assert timing.timing_margin(0.2, UI) == pytest.approx(0.2 - 0.05624, abs=1e-9)
    assert timing.timing_margin(0.2, UI, jitter_rms=2 * PS) == pytest.approx(0.2 - 0.11248, abs=1e-9)


def test_aperture_taken_from_each_side():
    assert timing.timing_margin(0.2, UI, aperture=3.75 * PS) == pytest.approx(0.2 - 0.03 - 0.05624, abs=1e-9)


@pytest.mark.parametrize("instants", [[110 * PS, 80 * PS], [80 * PS, 110 * PS], [120 * PS, 90 * PS],
                                      [90 * PS, 120 * PS]])
def test_margin_to_the_nearer_boundary(instants):
    # eye from 50 to 150 ps, where the edge 20 ps off centre sets the margin on either side
    assert timing.sampling_margin(instants, 50 * PS, 150 * PS, UI) == pytest.approx(30 / 125, abs=1e-9)


def test_margin_of_an_edge_in_the_next_bit():
    assert timing.sampling_margin([100 * PS + UI + 30 * PS], 50 * PS, 150 * PS, UI) == pytest.approx(20 / 125)


def test_margin_outside_the_eye_is_negative():
    assert timing.sampling_margin([160 * PS, 100 * PS], 50 * PS, 150 * PS, UI) == pytest.approx(-10 / 125)


def test_margin_needs_an_edge():
    with pytest.raises(ValueError, match="no sampling edge"):
        timing.sampling_margin([], 50 * PS, 150 * PS, UI)


def clock_figures(selects=(5, 5)):
    return from_dict(figures_dict(clock__phase_error_ui=[0.0, 0.01, 0.03], path__selects=list(selects)))


def test_sampling_edge_from_the_rotated_selects():
    # phase 0 at 6 ps, latency 150 ps, steps of 15.625 ps
    receiver = Receiver(clock_figures())
    assert receiver.clock(5, 5, 0) == (pytest.approx((6 + 5 * 15.625 + 150) * PS), 0)
    assert receiver.clock(5, 5, 4) == (pytest.approx((6 + 7 * 15.625 + 150) * PS), 0)
    assert receiver.clock(5, 5, 1) == (pytest.approx((6 + 5.5 * 15.625 + 150 + 0.01 * 125) * PS), 1)
    assert receiver.clock(5, 7, 0) == (pytest.approx((6 + 6 * 15.625 + 150 + 0.03 * 125) * PS), 2)


def test_phase_error_counted_from_the_loaded_separation():
    receiver = Receiver(clock_figures(selects=(5, 6)))
    assert receiver.clock(5, 7, 0)[0] == pytest.approx((6 + 6 * 15.625 + 150 + 0.02 * 125) * PS)
    assert receiver.clock(5, 5, 0)[0] == pytest.approx((6 + 5 * 15.625 + 150 - 0.01 * 125) * PS)


def test_selects_across_the_wrap_average_to_phase_zero():
    receiver = Receiver(clock_figures())
    edge, apart = receiver.clock(7, 1, 0)
    assert apart == 2
    assert (edge - (6 + 150 + 0.03 * 125) * PS) % UI == pytest.approx(0.0, abs=1e-18)


def test_aperture_delay_moves_the_instant():
    late = Receiver(from_dict(figures_dict(sampler__aperture_delay=2e-12)))
    assert late.clock(5, 5, 0)[0] == pytest.approx((6 + 5 * 15.625 + 150 + 2) * PS)


def test_eye_centre_between_its_boundaries():
    assert timing.eye_centre(50 * PS, 150 * PS) == pytest.approx(100 * PS)
    assert timing.eye_centre(-20 * PS, 40 * PS) == pytest.approx(10 * PS)


@pytest.mark.parametrize("left, right", [(150 * PS, 50 * PS), (50 * PS, 50 * PS), (float("nan"), 50 * PS),
                                         (50 * PS, float("inf"))])
def test_shut_or_garbled_eye_has_no_centre(left, right):
    with pytest.raises(ValueError, match="shut"):
        timing.eye_centre(left, right)


def test_mean_instant_keeps_its_sign():
    # edges 10 and 20 ps after a centre at 100 ps, then the same distances before it
    assert timing.mean_instant([110 * PS, 120 * PS], 100 * PS, UI) == pytest.approx(15 / 125)
    assert timing.mean_instant([90 * PS, 80 * PS], 100 * PS, UI) == pytest.approx(-15 / 125)


def test_mean_instant_modulo_ui():
    # a whole number of UI later is the same instant
    assert timing.mean_instant([110 * PS + 7 * UI, 120 * PS + 3 * UI], 100 * PS, UI) == pytest.approx(15 / 125)


def test_mean_instant_across_the_wrap():
    # edges 55 and 65 ps after the centre sit either side of half a UI and average to 60 ps after it
    late = timing.mean_instant([155 * PS, 165 * PS], 100 * PS, UI)
    assert late == pytest.approx(60 / 125)
    assert timing.mean_instant([165 * PS, 155 * PS], 100 * PS, UI) == pytest.approx(late)


@pytest.mark.parametrize("instants", [[], [110 * PS, float("nan")]])
def test_mean_instant_needs_finite_edges(instants):
    with pytest.raises(ValueError, match="sampling edge"):
        timing.mean_instant(instants, 100 * PS, UI)


def test_mean_instant_of_edges_spread_evenly_fails():
    with pytest.raises(ValueError, match="no mean instant"):
        timing.mean_instant([k * UI / 4 for k in range(4)], 0.0, UI)


@pytest.mark.parametrize("first, second", [(30 * PS, 20 * PS), (20 * PS, 30 * PS)])
def test_distance_either_way(first, second):
    assert timing.distance(first, second, UI) == pytest.approx(10 / 125)


def test_distance_modulo_ui():
    # 120 ps apart is 5 ps apart across the wrap, and whole UI count for nothing
    assert timing.distance(125 * PS, 5 * PS, UI) == pytest.approx(5 / 125)
    assert timing.distance(0.0, 120 * PS, UI) == pytest.approx(5 / 125)
    assert timing.distance(30 * PS + 3 * UI, 20 * PS, UI) == pytest.approx(10 / 125)


def test_distance_to_a_missing_instant_is_infinite():
    assert timing.distance(float("inf"), 20 * PS, UI) == float("inf")
    assert timing.distance(20 * PS, float("nan"), UI) == float("inf")

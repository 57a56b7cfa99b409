import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import mtbf  # noqa: E402

UI = 125e-12
FLOP = mtbf.Flop(tau=5e-12, window=2e-12, settle=25e-12)
SECOND = mtbf.Stage(tau=4e-12, settle=20e-12)
PEAK = 1 / (1e-12 * math.sqrt(2 * math.pi))


def bench():
    spec = importlib.util.spec_from_file_location("mtbf_bench", ROOT / "benches/mtbf.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def two_edges(high, low, start=10e-12):
    # one rising and one falling edge in a pattern of (high + low) / UI bits
    return [(0, 0.0, start, True), (1, 0.0, start + high, False)]


def test_known_answer():
    # rising pulse 100 ps (15 time constants past settle), falling pulse 150 ps (25)
    found = mtbf.lane_mtbf(two_edges(100e-12, 150e-12), FLOP, UI, 2)
    peak = 1 / (1e-12 * math.sqrt(2 * math.pi))
    rising = 2e-12 * peak * math.exp(-15)
    falling = 2e-12 * peak * math.exp(-25)
    assert found["rising"]["probability"] == pytest.approx(rising, rel=1e-6)
    assert found["falling"]["probability"] == pytest.approx(falling, rel=1e-6)
    assert found["rising"]["updates_per_s"] == pytest.approx(4e9)
    assert found["mtbf_s"] == pytest.approx(1 / (4e9 * (rising + falling)), rel=1e-6)


def test_second_column_adds_the_next_high_pulse():
    # rising edges at 0 and 250 ps, falling at 100 and 375 ps; each trial's second column closes on
    # the next rising edge and resolves for the high pulse after it
    edges = [(0, 0.0, 0.0, True), (1, 0.0, 100e-12, False), (2, 0.0, 250e-12, True), (3, 0.0, 375e-12, False)]
    found = mtbf.lane_mtbf(edges, FLOP, UI, 4, second=SECOND)

    def chance(first, second):
        return math.exp(-(first - 25e-12) / 5e-12 - (second - 20e-12) / 4e-12)

    rising = 2e-12 * PEAK * (chance(100e-12, 125e-12) + chance(125e-12, 100e-12)) / 2
    falling_density = PEAK * (math.exp(-0.5 * 100 ** 2) * chance(150e-12, 125e-12) + chance(125e-12, 100e-12)) / 2
    assert found["rising"]["probability"] == pytest.approx(rising, rel=1e-6)
    assert found["falling"]["probability"] == pytest.approx(2e-12 * falling_density, rel=1e-6)
    alone = mtbf.lane_mtbf(edges, FLOP, UI, 4)
    assert found["mtbf_s"] > alone["mtbf_s"] * math.exp(15)


def test_pulse_follows_its_own_edge():
    # swapping the pulses swaps the probabilities, so a swapped edge kind is caught
    found = mtbf.lane_mtbf(two_edges(150e-12, 100e-12), FLOP, UI, 2)
    assert found["falling"]["probability"] > 1e4 * found["rising"]["probability"]
    assert found["rising"]["narrowest_s"] == pytest.approx(150e-12)


def test_window_and_tau_scale():
    base = mtbf.lane_mtbf(two_edges(100e-12, 150e-12), FLOP, UI, 2)["mtbf_s"]
    wider = mtbf.Flop(tau=5e-12, window=4e-12, settle=25e-12)
    assert mtbf.lane_mtbf(two_edges(100e-12, 150e-12), wider, UI, 2)["mtbf_s"] == pytest.approx(base / 2, rel=1e-6)
    slower = mtbf.Flop(tau=10e-12, window=2e-12, settle=25e-12)
    assert mtbf.lane_mtbf(two_edges(100e-12, 150e-12), slower, UI, 2)["mtbf_s"] < base * math.exp(-7)


@pytest.mark.parametrize("times", [(10e-12, 40e-12), (40e-12, 10e-12)])
def test_worst_phase_in_either_order(times):
    # two edges 30 ps apart, the one with the shorter resolution dominates wherever it is listed
    short = 60e-12 if times[0] == 10e-12 else 90e-12
    long = 150e-12 - short
    probability = mtbf.trial_probability(times, FLOP.survival((short, long)), FLOP.window, UI)
    expected = 2e-12 * PEAK * math.exp(-(min(short, long) - 25e-12) / 5e-12) / 2
    assert probability == pytest.approx(expected, rel=1e-3)


def test_jitter_spreads_the_arrivals():
    narrow = mtbf.trial_probability([10e-12], [1e-6], 2e-12, UI, jitter=1e-12)
    wide = mtbf.trial_probability([10e-12], [1e-6], 2e-12, UI, jitter=2e-12)
    assert wide == pytest.approx(narrow / 2, rel=1e-3)


def test_jitter_wraps_round_the_ui():
    early = mtbf.trial_probability([0.0], [1e-6], 2e-12, UI)
    late = mtbf.trial_probability([UI - 0.01e-12], [1e-6], 2e-12, UI)
    assert late == pytest.approx(early, rel=1e-3)


@pytest.mark.parametrize("flop", [dict(tau=0.0, window=2e-12, settle=25e-12),
                                  dict(tau=float("nan"), window=2e-12, settle=25e-12),
                                  dict(tau=5e-12, window=-1e-12, settle=25e-12),
                                  dict(tau="5p", window=2e-12, settle=25e-12)])
def test_garbled_flop_fails(flop):
    with pytest.raises(mtbf.MtbfError):
        mtbf.Flop(**flop)


def test_missing_or_unordered_edges_fail():
    with pytest.raises(mtbf.MtbfError):
        mtbf.lane_mtbf([], FLOP, UI, 2)
    with pytest.raises(mtbf.MtbfError):
        mtbf.lane_mtbf([(0, 0.0, 10e-12, True), (1, 0.0, 60e-12, True)], FLOP, UI, 2)
    with pytest.raises(mtbf.MtbfError):
        mtbf.trial_probability([10e-12], [float("nan")], 2e-12, UI)
    with pytest.raises(mtbf.MtbfError):
        mtbf.Stage(tau=-4e-12, settle=20e-12)


def test_bench_needs_every_figure(tmp_path, monkeypatch):
    module = bench()
    setting = {"folder": str(tmp_path), "header": "header.spice", "netlist": "cells.spice"}
    printed = {"flop": {"tau_ps": 4.0, "window_ps": 2.0, "settle_ps": 40.0, "clock_delay_ps": 16.0},
               "retime": {"tau_ps": 4.5, "clock_to_q_ps": 39.0, "clock_delay_ps": 11.0}}
    monkeypatch.setattr(module.blocks_stage, "simulate", lambda setting, text, name, **kwargs: (printed[name], None))
    first, second = module.measure_stages(setting)
    assert first.window == pytest.approx(3e-12)
    assert first.tau == pytest.approx(4e-12)
    assert first.delay == pytest.approx(11e-12)
    assert second.settle == pytest.approx(39e-12)
    assert second.delay == pytest.approx(11e-12)

    # the falling aligner's first column ends on the update clock only when that is the earlier one
    printed["retime"]["clock_delay_ps"] = 20.0
    assert module.measure_stages(setting)[0].delay == pytest.approx(16e-12)
    for name, figure in (("flop", "settle_ps"), ("retime", "clock_to_q_ps"), ("flop", "clock_delay_ps")):
        kept = printed[name].pop(figure)
        with pytest.raises(module.blocks_stage.BlockError, match=figure):
            module.measure_stages(setting)
        printed[name][figure] = kept


def test_clock_delay_lengthens_resolution():
    delayed = mtbf.Flop(tau=5e-12, window=2e-12, settle=25e-12, delay=10e-12)
    ratio = delayed.survival([100e-12])[0] / FLOP.survival([100e-12])[0]
    assert ratio == pytest.approx(math.exp(-2), rel=1e-9)


def test_flop_deck_keeps_its_control():
    text = bench().bench_deck({"header": "/x/header.spice", "netlist": "/x/cells.spice"}, bench().FLOP_DECK)
    lines = text.splitlines()
    assert lines[0].startswith("aligner first-column flop")
    assert lines[1:3] == ['.include "/x/header.spice"', '.include "/x/cells.spice"']
    assert "echo tau_ps = $&tau_ps" in text

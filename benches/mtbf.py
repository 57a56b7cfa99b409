#!/usr/bin/env python3
"""Mean time between pointer corruptions of one lane at the bench's corner: the regeneration of the
first and second columns from their bench decks, and the data edges from the front end's pulse
response and the limiter's tracking run, as the model bench's block stage measures them."""

import os
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import slice as blocks_stage  # noqa: E402
from modalyn import spice  # noqa: E402
from model import edges as model_edges  # noqa: E402
from model import figures as figure_file  # noqa: E402
from model import mismatch, mtbf, voltage  # noqa: E402

FLOP_DECK = ROOT / "benches" / "aligner_flop.sp"
FLOP_FIGURES = ("tau_ps", "window_ps", "settle_ps", "clock_delay_ps")
RETIME_DECK = ROOT / "benches" / "aligner_retime.sp"
RETIME_FIGURES = ("tau_ps", "clock_to_q_ps", "clock_delay_ps")

# each flip of the flop bench is found on a 1 ps grid, so its window is known to within 1 ps
WINDOW_GRID = 1e-12


def bench_deck(setting, deck):
    title, body = Path(deck).read_text().split("\n", 1)
    return "\n".join([title, f'.include "{setting["header"]}"', f'.include "{setting["netlist"]}"', body])


def bench_figures(setting, deck, name, figures):
    os.environ.setdefault("ROOT", str(ROOT))
    echoed, _ = blocks_stage.simulate(setting, bench_deck(setting, deck), name, wave=False)
    return {figure: blocks_stage.need(echoed, figure, name) * 1e-12 for figure in figures}


def measure_stages(setting):
    """Both columns. The falling aligner's second column closes on the rising din edge before its first
    column's slave does, so the first column is given the shorter of the two clock delays."""
    flop = bench_figures(setting, FLOP_DECK, "flop", FLOP_FIGURES)
    retime = bench_figures(setting, RETIME_DECK, "retime", RETIME_FIGURES)
    first = mtbf.Flop(tau=flop["tau_ps"], settle=flop["settle_ps"],
                      delay=min(flop["clock_delay_ps"], retime["clock_delay_ps"]),
                      window=flop["window_ps"] + WINDOW_GRID)
    second = mtbf.Stage(tau=retime["tau_ps"], settle=retime["clock_to_q_ps"], delay=retime["clock_delay_ps"])
    return first, second


def measure_edges(setting):
    code = blocks_stage.codes(setting["corner"])
    table = mismatch.draw()
    front = blocks_stage.measure_pulse(setting, code, table)
    track = blocks_stage.measure_track(setting, front, table)
    pulse = figure_file.Pulse(dt=front["pulse"]["dt"], t0=front["pulse"]["t0"], v=np.array(front["pulse"]["v"]))
    limiter = figure_file.Limiter(delay_rise=track["delay_rise"], delay_fall=track["delay_fall"],
                                  time_constant=track["time_constant"])
    figures = SimpleNamespace(ui=blocks_stage.UI, pulse=pulse, limiter=limiter)
    return model_edges.pattern_edges(figures, voltage.PATTERN)


def report(found, flop, second):
    lines = ["formula: the lane's MTBF is 1 / (sum over both aligners of f_update * P), where P, the chance",
             "that one update leaves the boundary flop undecided, is window * max over phase of the mean over",
             "edges of g(phase - t_edge) * exp(-(t_pulse + delay - settle) / tau)",
             "* exp(-(t_next + delay_second - clock_to_q) / tau_second), with g the 1 ps rms jitter density,",
             "t_pulse the din pulse after the edge (the first column's master regenerates until its slave",
             "closes, or the second column closes), t_next the high pulse after the next rising din edge (the",
             "second column's master regenerates until its own slave closes), the delays those of the clocks",
             "after din, and window the flop bench's window plus its 1 ps grid",
             f"tau_ps = {flop.tau * 1e12:.4f}",
             f"window_used_ps = {flop.window * 1e12:.4f}",
             f"settle_ps = {flop.settle * 1e12:.4f}",
             f"delay_ps = {flop.delay * 1e12:.4f}",
             f"second_tau_ps = {second.tau * 1e12:.4f}",
             f"second_clock_to_q_ps = {second.settle * 1e12:.4f}",
             f"second_delay_ps = {second.delay * 1e12:.4f}"]
    for side in ("rising", "falling"):
        lines += [f"{side}_updates_per_us = {found[side]['updates_per_s'] * 1e-6:.2f}",
                  f"{side}_narrowest_pulse_ps = {found[side]['narrowest_s'] * 1e12:.3f}",
                  f"{side}_trial_probability = {found[side]['probability']:.4g}"]
    years = found["mtbf_s"] / mtbf.SECONDS_PER_YEAR
    lines.append(f"mtbf_years = {years:.6g}")
    return "\n".join(lines)


def main():
    try:
        setting = blocks_stage.corner()
        flop, second = measure_stages(setting)
        edges = measure_edges(setting)
        found = mtbf.lane_mtbf(edges, flop, blocks_stage.UI, len(voltage.PATTERN), second)
    except (blocks_stage.BlockError, mtbf.MtbfError, mismatch.NetlistError, spice.SpiceError, ValueError) as problem:
        sys.exit(f"mtbf: {problem}")
    print(report(found, flop, second))
    print(f"cpu_s = {spice.process_seconds():.1f}")


if __name__ == "__main__":
    main()

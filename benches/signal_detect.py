#!/usr/bin/env python3
"""Signal detect on a PRBS7 line at the CTLE output's impedance: assert and release times and levels."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import tx  # noqa: E402
from modalyn import spice, waveform  # noqa: E402
from model import mismatch  # noqa: E402

UI = tx.UI
EDGE = 30e-12
COMMON_MODE = 0.45

# line plan: idle, the smallest data, the largest data, idle, then a slow ramp up and down
SMALL_MVPPD = 80.0
LARGE_MVPPD = 200.0
RAMP_TOP_MVPPD = 100.0
SMALL_START = 16 * UI
LARGE_START = 80 * UI
IDLE_START = 128 * UI
RAMP_START = 208 * UI
RAMP_TOP = 528 * UI
RAMP_END = 848 * UI
STOP = 864 * UI

# the current is read once the detect has settled in each state
CURRENT_WINDOWS = {"idle": (184 * UI, 208 * UI), "data": (104 * UI, 128 * UI)}
EXPECTED_EDGES = 4


class DetectError(ValueError):
    pass


def envelope_points():
    """Breakpoints of the line's swing in mVppd; every step is one edge long, on a bit boundary."""
    return [(0.0, 0.0), (SMALL_START, 0.0), (SMALL_START + EDGE, SMALL_MVPPD),
            (LARGE_START, SMALL_MVPPD), (LARGE_START + EDGE, LARGE_MVPPD),
            (IDLE_START, LARGE_MVPPD), (IDLE_START + EDGE, 0.0),
            (RAMP_START, 0.0), (RAMP_TOP, RAMP_TOP_MVPPD), (RAMP_END, 0.0), (STOP, 0.0)]


def envelope(time):
    points = envelope_points()
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def pattern_points(count):
    """PRBS7 as +1 and -1 with linear edges of EDGE centred on the bit boundaries."""
    levels = tx.levels(tx.prbs7(count))
    points = [(0.0, levels[0])]
    for index in range(1, count):
        if levels[index] != levels[index - 1]:
            points.append((index * UI - EDGE / 2, levels[index - 1]))
            points.append((index * UI + EDGE / 2, levels[index]))
    points.append((count * UI, levels[-1]))
    return points


def pwl(name, node, points, scale=1.0):
    pairs = [f"{time:.6e} {value * scale:.6g}" for time, value in points]
    rows = [" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    return [f"{name} {node} 0 pwl(" + rows[0], *("+ " + row for row in rows[1:-1])] + \
        ([f"+ {rows[-1]})"] if len(rows) > 1 else [rows[0] + ")"])


def deck(header, netlist, alters):
    lines = ["signal detect on prbs7 at the ctle output impedance",
             f'.include "{header}"',
             f'.include "{netlist}"',
             "vsupply vdd 0 {vdd}",
             "",
             "* swing in volts ppd, times a +-1 prbs7 pattern"]
    lines += pwl("vswing", "swing", envelope_points(), 1e-3)
    lines += pwl("vpattern", "pattern", pattern_points(int(round(STOP / UI))))
    lines += ["",
              "* ctle output as a thevenin source",
              f"bsourcep sourcep 0 v={COMMON_MODE}+v(swing)*v(pattern)/4",
              f"bsourcen sourcen 0 v={COMMON_MODE}-v(swing)*v(pattern)/4",
              "rsourcep sourcep inp {625*rscale}",
              "rsourcen sourcen inn {625*rscale}",
              "csourcep inp 0 {3f*cscale}",
              "csourcen inn 0 {3f*cscale}",
              "",
              "xdetect inp inn detect vdd 0 signal_detect",
              "* the hysteresis makes the idle operating point hard to find without a guess",
              ".nodeset v(detect)=0",
              "",
              "* aligner wire and the synchroniser",
              "cdetect detect 0 2f",
              "cw1 detect 0 {1f*wire_scale}",
              "",
              ".options chgtol=1e-16",
              f".tran 2p {STOP:.6e} 0 5p",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              *alters,
              "run",
              "wrdata signal_detect.dat v(vdd) v(swing) v(detect) i(vsupply)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def single(edges, window, what):
    found = edges[(edges >= window[0]) & (edges < window[1])]
    if found.size == 0:
        raise DetectError(f"no {what} between {window[0] * 1e9:.2f} and {window[1] * 1e9:.2f} ns")
    return float(found[0])


def measure(waves):
    vdd = waveform.checked_run(waves, ("v(swing)", "v(detect)", "i(vsupply)"), STOP, DetectError)
    time = waves["time"]
    detect = waves["v(detect)"]
    rises = waveform.crossings(time, detect, vdd / 2, "rise")
    falls = waveform.crossings(time, detect, vdd / 2, "fall")

    asserted = single(rises, (SMALL_START, LARGE_START), "assert on the small swing")
    released = single(falls, (IDLE_START, RAMP_START), "release on the idle line")
    ramp_rise = single(rises, (RAMP_START, RAMP_TOP), "assert on the rising ramp")
    ramp_fall = single(falls, (RAMP_TOP, RAMP_END), "release on the falling ramp")
    swing = waves["v(swing)"] * 1e3

    currents = {}
    for state, (start, stop) in CURRENT_WINDOWS.items():
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise DetectError(f"no samples in the {state} current window")
        level = detect[inside]
        wanted = level > vdd / 2 if state == "data" else level < vdd / 2
        if not wanted.all():
            raise DetectError(f"detect is not settled {'high' if state == 'data' else 'low'} in the {state} window")
        currents[state] = -float(np.trapezoid(waves["i(vsupply)"][inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    assert_mvppd = float(np.interp(ramp_rise, time, swing))
    release_mvppd = float(np.interp(ramp_fall, time, swing))
    return {"assert_ps": (asserted - SMALL_START - EDGE / 2) * 1e12,
            "release_ns": (released - IDLE_START - EDGE / 2) * 1e9,
            "assert_mvppd": assert_mvppd,
            "release_mvppd": release_mvppd,
            "hysteresis_mvppd": assert_mvppd - release_mvppd,
            "extra_edges": rises.size + falls.size - EXPECTED_EDGES,
            "idle_ua": currents["idle"] * 1e6,
            "data_ua": currents["data"] * 1e6,
            "current_ua": max(currents.values()) * 1e6}


def report(figures):
    names = ("assert_ps", "release_ns", "assert_mvppd", "release_mvppd", "hysteresis_mvppd", "extra_edges",
             "idle_ua", "data_ua", "current_ua")
    return "\n".join(f"{name} = {figures[name]:.6g}" for name in names)


def lane_alters():
    """The lane's own mismatch draw on the detect's devices, as in the idle bench."""
    return mismatch.alter_lines(mismatch.draw(top="lane"), {"xdetect": "xdetect"})


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist:
        print("signal_detect: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        alters = lane_alters()
        spice.run(deck(header, netlist, alters), "signal_detect", folder, ["signal_detect.dat"], error=DetectError)
        figures = measure(waveform.read_wrdata(folder / "signal_detect.dat"))
    except (DetectError, ValueError) as problem:
        print(f"signal_detect: {problem}", file=sys.stderr)
        return 1
    print(report(figures))
    print(f"cpu_s = {spice.process_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Both aligners started from illegal pointers and fed data edges with load low, on transistors."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import slice as stage  # noqa: E402
from modalyn import spice, waveform  # noqa: E402

PERIOD = 250e-12
STEP = 125e-12 / 8
# phase 0 rises through mid-rail at 6 ps, phase k a step later for each k
PHASE_ZERO = 6e-12
# din rises 4 ps after phase 3 and falls 4 ps after phase 5, so the rising aligner settles at 3 and
# the falling one at 5; from the sixth period din falls after phase 4, where the falling aligner is
# loaded and stays, beside the rising one locked at 3
RISE_AFTER, FALL_AFTER, FALL_LATER, LATER_FROM = 3, 5, 4, 5
EDGE = 12e-12
LOAD = ((0, 150e-12), (1330e-12, 1380e-12))
PRESETS = ((0, 0), (3, 4), (0, 0))
PRESET_CHANGES = (1310e-12, 1420e-12)
STOP = 3.2e-9

# each case forces a pattern on a pointer through 100 ohm while din is high and lets it go before din
# falls; None leaves that pointer free. The third case splits the falling pointer's move from 4 to 5
CASES = (
    {"name": "empty_rising", "force": (330e-12, 430e-12), "rising": (), "falling": (5, 6), "end": 830e-12},
    {"name": "empty_falling", "force": (830e-12, 930e-12), "rising": (2, 3), "falling": (), "end": 1330e-12},
    {"name": "beside_locked", "force": (1580e-12, 1680e-12), "rising": None, "falling": (4, 5), "end": STOP},
)
LOCKED = 3
CLOCKS_FROM = 1450e-12
FORCE_EDGE = 2e-12
# a pointer counts as repaired once both are one-hot for this long
DWELL = 20e-12
CELLS = ("aligner.sp", "aligners.sp")


def rising_edge(number):
    return number * PERIOD + RISE_AFTER * STEP + PHASE_ZERO + 4e-12


def falling_edge(number):
    after = FALL_LATER if number >= LATER_FROM else FALL_AFTER
    return number * PERIOD + 125e-12 + after * STEP + PHASE_ZERO + 4e-12


def data_sources():
    """din and its complement through phase buffers, as the phases reach the aligners."""
    count = int(STOP / PERIOD) + 1
    high, low = ["0 0"], ["0 0", "15p 0", "27p {vdd}"]
    for number in range(count):
        for points, start, end in ((high, "0", "{vdd}"), (low, "{vdd}", "0")):
            middle = rising_edge(number)
            points += [f"{(middle - EDGE / 2) * 1e12:.3f}p {start}", f"{(middle + EDGE / 2) * 1e12:.3f}p {end}"]
            middle = falling_edge(number)
            points += [f"{(middle - EDGE / 2) * 1e12:.3f}p {end}", f"{(middle + EDGE / 2) * 1e12:.3f}p {start}"]
    return [f"vdin dinsource 0 pwl({' '.join(high)})", f"vdinb dinbsource 0 pwl({' '.join(low)})",
            "rdin dinsource dinbuffer 100", "rdinb dinbsource dinbbuffer 100",
            "xdinbuffer dinbuffer din vdd 0 phase_buffer", "xdinbbuffer dinbbuffer dinb vdd 0 phase_buffer"]


def phase_sources():
    """Eight smooth bench phases at 8 GHz through 100 ohm and the phase buffers; phase k rises through
    mid-rail at k steps plus 6 ps, and each starts from zero at its own minimum."""
    lines = []
    for k in range(8):
        rise = k * STEP + PHASE_ZERO
        start = (rise + 93.75e-12) % 125e-12
        lines += [f"bph{k} source{k} 0 v=time < {start:.6g} ? 0 : "
                  f"{{vdd}}/2*(1+tanh(4.6*sin(5.026548246e+10*(time-{rise:.6g})))/0.9997979416)",
                  f"rph{k} source{k} ph{k} 100", f"xbuffer{k} ph{k} c{k} vdd 0 phase_buffer"]
    return lines


def forced(vdd):
    """Every case's pattern on both latches of each pointer bit, through a conductance that rises and
    falls smoothly so it sets no breakpoint."""
    lines = []
    for side, name in (("r", "xrising"), ("f", "xfalling")):
        for k in range(8):
            nodes = ((f"sel{side}{k}", False), (f"xaligners.selb{side}{k}", True),
                     (f"xaligners.{name}.xpointer{k}.master", False),
                     (f"xaligners.{name}.xpointer{k}.masterb", True))
            for node, inverted in nodes:
                terms = []
                for case in CASES:
                    pattern = case["rising" if side == "r" else "falling"]
                    if pattern is None:
                        continue
                    start, end = case["force"]
                    level = vdd if (k in pattern) != inverted else 0.0
                    window = (f"0.5*(tanh((time-{start:.4g})/{FORCE_EDGE:.4g})"
                              f"-tanh((time-{end:.4g})/{FORCE_EDGE:.4g}))")
                    terms.append(f"(v({node})-{level:.4g})/100*{window}")
                if terms:
                    lines.append(f"bforce{len(lines)} {node} 0 i={'+'.join(terms)}")
    return lines


def preset_sources():
    lines = []
    for side, column in (("r", 0), ("f", 1)):
        for k in range(8):
            levels = [int(pair[column] == k) for pair in PRESETS]
            points = [f"0 {{{levels[0]}*vdd}}"]
            for change, before, after in zip(PRESET_CHANGES, levels, levels[1:]):
                points += [f"{change:.4g} {{{before}*vdd}}", f"{change + 20e-12:.4g} {{{after}*vdd}}"]
            lines += [f"vpre{side}{k} pre{side}{k}_source 0 pwl({' '.join(points)})",
                      f"rpre{side}{k} pre{side}{k}_source pre{side}{k} 1k"]
    return lines


def deck(setting):
    vdd = setting["vdd"]
    static = {"off3": 0, "off2": 0, "off1": 0, "off0": 0, "detect": 1}
    lines = stage.head("both aligners started from empty and two-hot pointers, then fed data edges", setting,
                       CELLS)
    lines += ["vsupply vdd 0 {vdd}", "", "* bench phases", *phase_sources(), "", "* data edges", *data_sources(), ""]
    for name, level in static.items():
        lines += stage.held(name, level)
    lines += ["", "* presets, and load for the start and for the third case", *preset_sources()]
    points = ["0 {vdd}"]
    for start, end in LOAD:
        if start > 0:
            points += [f"{start:.4g} 0", f"{start + 20e-12:.4g} {{vdd}}"]
        points += [f"{end:.4g} {{vdd}}", f"{end + 20e-12:.4g} 0"]
    lines += [f"vload load_source 0 pwl({' '.join(points)})", "rload load_source load 1k", "",
              stage.place("xaligners", "aligners", {**{port: port for port in stage.ports("aligners")}, "vss": "0"}),
              "",
              "* interpolator input replicas and lane wire on each composed clock"]
    for clock in ("ccr", "ccrb", "ccf", "ccfb"):
        lines += [f"r{clock}1 {clock} {clock}divider {{8k*rscale}}", f"r{clock}2 {clock}divider vdd {{12k*rscale}}",
                  f"c{clock}1 {clock}divider 0 {{2f*cscale}}", f"r{clock}3 {clock}divider {clock}gate {{5k*rscale}}",
                  f"c{clock}2 {clock}gate 0 {{2f*cscale}}", f"cw{clock} {clock} 0 {{1f*wire_scale}}"]
    lines += ["", "* forced pointers", *forced(vdd), "", ".options klu"]
    probes = ["v(din)", "v(load)", "v(xaligners.loading)", "v(ccr)", "v(ccf)",
              *(f"v(sel{side}{k})" for side in "rf" for k in range(7, -1, -1))]
    # the operating point of two aligners with every latch undecided does not converge, so the run
    # starts from zero (uic) and load sets the presets
    body = [f"tran 5p {STOP:.4g} 0 3p uic", "wrdata pointer_start.dat " + " ".join(probes)]
    lines += stage.control([], body)
    return "\n".join(lines) + "\n"


# measurements

def pointer_indices(data, side, vdd):
    """Index of each pointer at every time point, -1 where it is not one-hot."""
    levels = np.array([data[f"v(sel{side}{k})"] for k in range(8)]) > vdd / 2
    count = levels.sum(axis=0)
    return np.where(count == 1, np.argmax(levels, axis=0), -1)


def repaired(time, indices, start, end):
    """First instant from start, before end, where every pointer is one-hot and stays so for DWELL, or
    None."""
    legal = np.ones(time.size, bool)
    for index in indices:
        legal &= index >= 0
    first = None
    for point in np.flatnonzero((time >= start) & (time < end)):
        if not legal[point]:
            first = None
            continue
        first = point if first is None else first
        if time[point] - time[first] >= DWELL:
            return float(time[first])
    return None


def edges_until(time, din, vdd, start, instant, end):
    """din edges of either sense from start until instant; one more than the case holds if never."""
    edges = np.concatenate([waveform.crossings(time, din, vdd / 2, sense) for sense in ("rise", "fall")])
    if instant is None:
        return int(np.count_nonzero((edges > start) & (edges < end))) + 1
    return int(np.count_nonzero((edges > start) & (edges <= instant)))


def separation(rising, falling):
    apart = np.abs(rising - falling)
    return np.minimum(apart, 8 - apart)


def longest_illegal(time, index, start, end):
    """Longest time in seconds that a pointer is not one-hot between start and end."""
    window = (time >= start) & (time < end)
    bad = np.concatenate([[False], window & (index < 0), [False]]).astype(int)
    edges = np.flatnonzero(np.diff(bad))
    if edges.size == 0:
        return 0.0
    first, last = edges[0::2], edges[1::2]
    stops = np.minimum(last, time.size - 1)
    return float(np.max(time[stops] - time[first]))


def clock_edges(time, clock, vdd, start, end):
    """Rising composed-clock edges missing and extra against a 125 ps period, between the first and the
    last rising edge from start to end."""
    rises = waveform.crossings(time, clock, vdd / 2, "rise")
    rises = rises[(rises > start) & (rises <= end)]
    if rises.size < 2:
        return int(round((end - start) / 125e-12)), 0
    periods = np.diff(rises) * 1e12
    missing = int(np.sum(np.where(periods > 187.5, np.floor(periods / 125 + 0.5) - 1, 0)))
    extra = int(np.count_nonzero(periods < 62.5))
    return missing, extra


def held_pattern(data, time, vdd, case):
    """The forced patterns, and the locked peer where a pointer is left free, just before the release."""
    release = case["force"][1]
    held = (time > release - 20e-12) & (time < release - 5e-12)
    for side in ("rising", "falling"):
        pattern = case[side] if case[side] is not None else (LOCKED,)
        levels = np.array([data[f"v(sel{side[0]}{k})"][held] for k in range(8)]) > vdd / 2
        wanted = np.array([k in pattern for k in range(8)])
        if not np.all(levels == wanted[:, None]):
            raise stage.BlockError(f"pointer_start: the {side} pointer is not at {sorted(pattern)} before the "
                                   f"release of case {case['name']}")


def figures(data, vdd):
    needed = ["time", "v(din)", "v(load)", "v(xaligners.loading)", "v(ccr)", "v(ccf)",
              *(f"v(sel{side}{k})" for side in "rf" for k in range(8))]
    missing = [name for name in needed if name not in data]
    if missing:
        raise stage.BlockError(f"pointer_start: no {', '.join(missing)} in the run's output")
    time = data["time"]
    if time[-1] < CASES[-1]["end"] - 1e-12:
        raise stage.BlockError(f"pointer_start: the run stops at {time[-1]:.4g} s")
    rising, falling = pointer_indices(data, "r", vdd), pointer_indices(data, "f", vdd)
    found, instants = {}, {}
    for case in CASES:
        held_pattern(data, time, vdd, case)
        release, end = case["force"][1], case["end"]
        instant = repaired(time, (rising, falling), release, end)
        instants[case["name"]] = instant
        found[f"{case['name']}_edges"] = edges_until(time, data["v(din)"], vdd, release, instant, end)
        after = end if instant is None else instant
        found[f"{case['name']}_illegal_ps"] = 1e12 * max(longest_illegal(time, index, after, end)
                                                         for index in (rising, falling))
    last = CASES[-1]
    instant = instants[last["name"]]
    # the presets reach the two pointers a few picoseconds apart, so the pair is judged once the
    # repair has let go of both registers
    settled = data["v(xaligners.loading)"] < vdd / 2
    after = (time >= (last["end"] if instant is None else instant)) & (rising >= 0) & (falling >= 0) & settled
    found["start_edges"] = max(found[f"{case['name']}_edges"] for case in CASES[:2])
    found["repair_edges"] = found[f"{last['name']}_edges"]
    found["max_separation"] = int(separation(rising[after], falling[after]).max()) if after.any() else 8
    found["illegal_ps"] = max(found[f"{case['name']}_illegal_ps"] for case in CASES)
    lost = [clock_edges(time, data[f"v({clock})"], vdd, CLOCKS_FROM, last["end"]) for clock in ("ccr", "ccf")]
    found["missing_edges"] = sum(missing for missing, _ in lost)
    found["extra_edges"] = sum(extra for _, extra in lost)
    return found


def main():
    try:
        setting = stage.corner()
        _, data = stage.simulate(setting, deck(setting), "pointer_start")
        found = figures(data, setting["vdd"])
    except (stage.BlockError, ValueError) as problem:
        sys.exit(f"pointer_start: {problem}")
    for name, value in found.items():
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {spice.process_seconds():.1f}")


if __name__ == "__main__":
    main()

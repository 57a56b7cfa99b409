#!/usr/bin/env python3

import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from modalyn import post  # noqa: E402
from modalyn.waveform import crossings, read_wrdata, sample  # noqa: E402

UI = 125e-12
START = 1.3e-9
READ_AFTER = 2 * UI
PAIRING = 40e-12

# flop, data, own phase, complementary phase, output, flop whose bit it retimes
FLOPS = (
    ("c0", "d", "p0", "p2", "s0", None),
    ("c1", "d", "p1", "p3", "s1", None),
    ("c2", "d", "p2", "p0", "s2", None),
    ("r3", "d", "p3", "p1", "q3", None),
    ("r0", "s0", "p3", "p1", "q0", "c0"),
    ("r1", "s1", "p3", "p1", "q1", "c1"),
    ("r2", "s2", "p3", "p1", "q2", "c2"),
)

PROBES = {"lag": "v(lag_probe)", "vdd": "v(vddd)", "clk": "v(clk)", "clksampler": "v(clksampler)",
          "inp": "v(inp)", "inn": "v(inn)", "d": "v(d)",
          "p0": "v(xdemux.p0)", "p1": "v(xdemux.p1)", "p2": "v(xdemux.p2)", "p3": "v(xdemux.p3)",
          "s0": "v(xdemux.s0)", "s1": "v(xdemux.s1)", "s2": "v(xdemux.s2)",
          "q0": "v(q0)", "q1": "v(q1)", "q2": "v(q2)", "q3": "v(q3)"}

EDGE_NAMES = {1: "rising", -1: "falling"}


class TimingError(ValueError):
    pass


def capture_edges(time, own, complement, level, start, stop):
    """Closing instant of a flop's master at each of its edges in [start, stop): the later of its own
    phase rising and its complementary phase falling through level."""
    rises = crossings(time, own, level, "rise")
    falls = crossings(time, complement, level, "fall")
    edges = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        near = falls[np.abs(falls - rise) <= PAIRING]
        if near.size != 1:
            raise TimingError(f"{near.size} falling crossings of the complementary phase within "
                              f"{PAIRING * 1e12:.0f} ps of the rising crossing at {rise:.6g} s")
        edges.append(max(rise, near[0]))
    if not edges:
        raise TimingError(f"no capturing edge between {start:.4g} and {stop:.4g} s")
    return np.array(edges)


def data_changes(time, data, level):
    """Every crossing of data through level in time order, +1 where it rises and -1 where it falls."""
    rises = crossings(time, data, level, "rise")
    falls = crossings(time, data, level, "fall")
    instants = np.concatenate([rises, falls])
    directions = np.concatenate([np.ones(rises.size, dtype=int), -np.ones(falls.size, dtype=int)])
    order = np.argsort(instants, kind="stable")
    return instants[order], directions[order]


def margins(edges, boundaries, instants, directions):
    """Setup and hold margins at each edge as (margin, direction of the data change) pairs. The boundary
    of an edge lies between the arrival of the bit it is meant for and the arrival of the next one,
    so setup runs from the last change before it and hold to the first change after it, and either
    turns negative where the data crosses the edge. An edge with no change on one side gives nothing
    there."""
    setups, holds = [], []
    for edge, boundary in zip(edges, boundaries):
        before = np.flatnonzero(instants < boundary)
        after = np.flatnonzero(instants >= boundary)
        if before.size:
            setups.append((float(edge - instants[before[-1]]), int(directions[before[-1]])))
        if after.size:
            holds.append((float(instants[after[0]] - edge), int(directions[after[0]])))
    return setups, holds


def check_coverage(flop, setups, holds):
    for side, pairs in (("setup", setups), ("hold", holds)):
        seen = {direction for _, direction in pairs}
        for direction in (1, -1):
            if direction not in seen:
                raise TimingError(f"{flop}: no {EDGE_NAMES[direction]} data change measured for {side}")


def worst(per_flop):
    """Smallest margin over {flop: [(margin, direction), ...]} as (margin, flop, direction)."""
    found = None
    for flop, pairs in per_flop.items():
        for margin, direction in pairs:
            if found is None or margin < found[0]:
                found = (margin, flop, direction)
    if found is None:
        raise TimingError("no margin to judge")
    return found


def expected_bits(edges, clock_rises, sampler_rises, lag, time, vin):
    """Sign of the sampler input at the sampler's clock edge that the divider's last rising clock edge
    before each capturing edge stands for (lag earlier), so the bit stays the one the edge is meant
    for when the phases are moved against the data, and the boundary a UI after that clock edge."""
    bits, boundaries = [], []
    for edge in edges:
        earlier = clock_rises[clock_rises < edge]
        if earlier.size == 0 or edge - earlier[-1] > UI:
            raise TimingError(f"no rising clock edge within a UI before the capturing edge at {edge:.6g} s")
        nearest = sampler_rises[np.abs(sampler_rises - (earlier[-1] - lag)) < UI / 2]
        if nearest.size != 1:
            raise TimingError(f"{nearest.size} sampler clock edges within half a UI of "
                              f"{earlier[-1] - lag:.6g} s")
        bits.append(sample(time, vin, nearest[0]) > 0)
        boundaries.append(nearest[0] + UI)
    return np.array(bits), np.array(boundaries)


def retimed_bits(edges, source_edges, source_bits):
    """Bit of the source flop's last capture before each retiming edge, and the boundary half a
    source period after that capture."""
    bits, boundaries = [], []
    for edge in edges:
        earlier = np.flatnonzero(source_edges < edge)
        if earlier.size == 0:
            raise TimingError(f"no capture of the source flop before the retiming edge at {edge:.6g} s")
        bits.append(source_bits[earlier[-1]])
        boundaries.append(source_edges[earlier[-1]] + 2 * UI)
    return np.array(bits), np.array(boundaries)


def same_point(line, previous):
    """Whether line repeats the time of previous with every value within a microvolt."""
    fields, before = line.split(), previous.split()
    if not fields or len(fields) != len(before) or fields[0] != before[0]:
        return False
    try:
        return all(abs(float(a) - float(b)) <= 1e-6 for a, b in zip(fields[1:], before[1:]))
    except ValueError:
        return False


def read_waves(path):
    """Waveform file with repeated time points left out. ngspice can write one time point two or
    three times where breakpoints of the sources meet, with values that differ in the last digits,
    which the reader would refuse as a time that does not increase. A repeated time with values
    further apart still fails."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"{path}: no such waveform file")
    kept = []
    for line in path.read_text().splitlines():
        if not kept or not same_point(line, kept[-1]):
            kept.append(line)
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / path.name
        copy.write_text("\n".join(kept) + "\n")
        try:
            return read_wrdata(copy)
        except ValueError as error:
            raise TimingError(str(error).replace(str(copy), f"{path} (repeated points left out)")) from None


def measure(waves):
    missing = [probe for probe in PROBES.values() if probe not in waves]
    if missing:
        raise TimingError(f"missing column {', '.join(missing)}")
    time = waves["time"]
    trace = {name: waves[probe] for name, probe in PROBES.items()}

    vdd = float(np.median(trace["vdd"]))
    if not 0.5 < vdd < 1.0:
        raise TimingError(f"supply {vdd:.4g} V is not a 0.7 V corner's")
    level = vdd / 2
    stop = time[-1] - READ_AFTER
    clock_rises = crossings(time, trace["clk"], level, "rise")
    sampler_rises = crossings(time, trace["clksampler"], level, "rise")
    vin = trace["inp"] - trace["inn"]
    lag = float(np.median(trace["lag"]))
    if not abs(lag) < UI:
        raise TimingError(f"lag {lag:.4g} s is not within a UI")

    setups, holds, bits, edges_of = {}, {}, {}, {}
    wrong = 0
    checked = 0
    for flop, data, own, complement, output, source in FLOPS:
        # a retiming edge needs a capture of its source flop before it
        first = START if source is None else START + 4 * UI
        edges = capture_edges(time, trace[own], trace[complement], level, first, stop)
        if source is None:
            expected, boundaries = expected_bits(edges, clock_rises, sampler_rises, lag, time, vin)
        else:
            expected, boundaries = retimed_bits(edges, edges_of[source], bits[source])

        instants, directions = data_changes(time, trace[data], level)
        setups[flop], holds[flop] = margins(edges, boundaries, instants, directions)
        check_coverage(flop, setups[flop], holds[flop])

        # captured bits
        captured = sample(time, trace[output], edges + READ_AFTER) > level
        wrong += int(np.count_nonzero(captured != expected))
        checked += edges.size
        bits[flop], edges_of[flop] = expected, edges

    return {"setup": setups, "hold": holds, "worst_setup": worst(setups), "worst_hold": worst(holds),
            "wrong": wrong, "checked": checked}


def report(result):
    lines = []
    for flop, *_ in FLOPS:
        setup = min(result["setup"][flop])
        hold = min(result["hold"][flop])
        lines.append(f"{flop}: setup {setup[0] * 1e12:.2f} ps ({EDGE_NAMES[setup[1]]} data), "
                     f"hold {hold[0] * 1e12:.2f} ps ({EDGE_NAMES[hold[1]]} data)")
    for side in ("setup", "hold"):
        margin, flop, direction = result[f"worst_{side}"]
        lines.append(f"worst {side} at {flop}, {EDGE_NAMES[direction]} data")
    for side in ("setup", "hold"):
        lines.append(f"{side}_margin_ps = {result[f'worst_{side}'][0] * 1e12:.3f}")
    lines.append(f"wrong_captures = {result['wrong']}")
    lines.append(f"captures_checked = {result['checked']}")
    return "\n".join(lines)


def main(argv):
    return post.main(argv, "demux_timing", read_waves, measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3

import importlib.util
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from modalyn import post  # noqa: E402
from modalyn.waveform import crossings  # noqa: E402

_spec = importlib.util.spec_from_file_location("demux_timing", ROOT / "benches/demux_timing.py")
_timing = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_timing)
read_waves = _timing.read_waves

# rst falls at 0.7 ns and clk2g first rises two clock edges later
START = 1.2e-9
DIVISION = 4
# each clock and its divided clock: the 100 ps clock, then the 62.5 ps clock of a repair in lock
CLOCKS = {"": ("v(clk)", "v(clk2g)"), "repair_": ("v(fast)", "v(fastclk2g)")}
PROBES = ("v(vddd)", *(probe for pair in CLOCKS.values() for probe in pair))


def count(time, clock, divided, level):
    falls = crossings(time, clock, level, "fall")
    if falls.size < 2 * DIVISION:
        raise ValueError(f"{falls.size} falling edges of the clock, too few to clock the divider")
    period = float(np.median(np.diff(falls)))
    rises = crossings(time, divided, level, "rise")
    rises = rises[rises >= START]
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising edges of the divided clock after {START * 1e9:.1f} ns")

    # clock periods in each period of the divided clock
    counts = [int(np.count_nonzero((falls >= first) & (falls < second)))
              for first, second in zip(rises[:-1], rises[1:])]
    slips = sum(count != DIVISION for count in counts)

    # a divider that stops after its last rising edge slips too
    after = np.count_nonzero((falls > rises[-1]) & (falls < time[-1] - period))
    stopped = bool(after > DIVISION)
    return {"counts": counts, "slips": slips + int(stopped), "stopped": stopped,
            "periods": len(counts), "clock_period": period}


def measure(waves):
    missing = [probe for probe in PROBES if probe not in waves]
    if missing:
        raise ValueError(f"missing column {', '.join(missing)}")
    time = waves["time"]
    vdd = float(np.median(waves["v(vddd)"]))
    if not 0.5 < vdd < 1.0:
        raise ValueError(f"supply {vdd:.4g} V is not a 0.7 V corner's")
    result = {}
    for prefix, (clock, divided) in CLOCKS.items():
        try:
            result[prefix] = count(time, waves[clock], waves[divided], vdd / 2)
        except ValueError as problem:
            raise ValueError(f"{clock}: {problem}") from None
    return result


def report(result):
    lines = []
    for prefix, (clock, divided) in CLOCKS.items():
        figures = result[prefix]
        lines.append(f"{clock} periods in each {divided} period: " + " ".join(str(count) for count in figures["counts"]))
        if figures["stopped"]:
            lines.append(f"{divided} stopped after its last rising edge")
        lines.append(f"{prefix}clock_period_ps = {figures['clock_period'] * 1e12:.2f}")
        lines.append(f"{prefix}slips = {figures['slips']}")
        lines.append(f"{prefix}periods = {figures['periods']}")
    return "\n".join(lines)


def main(argv):
    return post.main(argv, "divider_period", read_waves, measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

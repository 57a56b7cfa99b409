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
PROBES = ("v(vddd)", "v(clk)", "v(clk2g)")


def measure(waves):
    missing = [probe for probe in PROBES if probe not in waves]
    if missing:
        raise ValueError(f"missing column {', '.join(missing)}")
    time = waves["time"]
    vdd = float(np.median(waves["v(vddd)"]))
    if not 0.5 < vdd < 1.0:
        raise ValueError(f"supply {vdd:.4g} V is not a 0.7 V corner's")
    level = vdd / 2

    falls = crossings(time, waves["v(clk)"], level, "fall")
    if falls.size < 2 * DIVISION:
        raise ValueError(f"{falls.size} falling edges of clk, too few to clock the divider")
    period = float(np.median(np.diff(falls)))
    rises = crossings(time, waves["v(clk2g)"], level, "rise")
    rises = rises[rises >= START]
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising edges of clk2g after {START * 1e9:.1f} ns")

    # clock periods in each period of clk2g
    counts = [int(np.count_nonzero((falls >= first) & (falls < second)))
              for first, second in zip(rises[:-1], rises[1:])]
    slips = sum(count != DIVISION for count in counts)

    # a divider that stops after its last rising edge slips too
    after = np.count_nonzero((falls > rises[-1]) & (falls < time[-1] - period))
    stopped = after > DIVISION
    return {"counts": counts, "slips": slips + int(stopped), "stopped": stopped,
            "periods": len(counts), "clock_period": period}


def report(result):
    lines = ["clock periods in each clk2g period: " + " ".join(str(count) for count in result["counts"])]
    if result["stopped"]:
        lines.append("clk2g stopped after its last rising edge")
    lines.append(f"clock_period_ps = {result['clock_period'] * 1e12:.2f}")
    lines.append(f"slips = {result['slips']}")
    lines.append(f"periods = {result['periods']}")
    return "\n".join(lines)


def main(argv):
    return post.main(argv, "divider_period", read_waves, measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

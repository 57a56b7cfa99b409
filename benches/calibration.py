#!/usr/bin/env python3
"""The slice in the logic's offset-calibration state on transistors."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import slice as stage  # noqa: E402
from modalyn import bits, spice, waveform  # noqa: E402
from model import mismatch  # noqa: E402

# the demux reset falls first, as the logic releases it before termination calibration; load stays high
DEMUX_RELEASE = 0.2e-9
TRIM_SWITCH = 1.25e-9
STOP = 2.7e-9
COUNT_FROM = 0.4e-9
TRIM_LOW, TRIM_HIGH = -32, 31
# a nibble read at a falling clk2g edge holds the decisions of 0.4 to 0.9 ns before it, so the reads
# whose decisions all fall on one side of the trim switch, with the sampling clock running, are taken
NIBBLE_SPAN = (0.4e-9, 0.9e-9)
CLOCK_RUNNING = 0.25e-9
# the rows count edges and read full-swing bits, so the charge tolerance is 2.5 times the lane's. At
# 1e-15 ff_cold stops with 'timestep too small' at 68 ps, with the pointers forced or not, and at 5e-16
# it stops at 90 ps when load also holds the divider
OPTIONS = [".options rshunt=1e9", ".options klu chgtol=2.5e-16", ".options method=gear"]

# pointers with two bits set, forced through 100 ohm while load is low once the clock supply is up. The
# forcing fades out before load returns, so only load can repair them; no din edge arrives.
TWO_HOT = {"r": (0, 4), "f": (3, 7)}
FORCE = (60e-12, 95e-12)
LOAD_LOW = (55e-12, 110e-12)
COLUMNS = ("xflop", "xretime")


def aligner_cells():
    """Aligners without their flop columns, the pair controller whole, and the lane around them. The
    second-column outputs that the registers' taps read are held low."""
    aligner, _ = stage.reduced("aligner", "aligner_calibration", lambda name: not name.startswith(COLUMNS),
                               [f"rretimed{k} retimed{k} vss 1k" for k in range(8)])
    ports = aligner[0].split()[2:]
    kept = stage.ports("aligner")

    def rewired(line):
        words = line.split()
        nets = dict(zip(kept, words[1:-1]))
        return f"{words[0]} {' '.join(nets[port] for port in ports)} aligner_calibration"

    pair = [rewired(line) if line.split()[-1] == "aligner" else line for line in stage.cell_lines("aligners")]
    pair[0] = pair[0].replace(" aligners ", " aligners_calibration ", 1)
    pair[-1] = ".ends aligners_calibration"
    lane = [line.rsplit(" ", 1)[0] + " aligners_calibration" if line.lower().startswith("xaligners ") else line
            for line in stage.cell_lines("lane")]
    lane[0] = lane[0].replace(" lane ", " lane_calibration ", 1)
    lane[-1] = ".ends lane_calibration"
    return [*aligner, *pair, *lane]


def alters(table):
    """The lane's mismatch draw on every device this deck keeps."""
    def kept(path):
        parts = path.split(".")
        return not (parts[0] == "xaligners" and parts[1] in ("xrising", "xfalling") and parts[2].startswith(COLUMNS))
    return mismatch.alter_lines({path: value for path, value in table.items() if kept(path)}, {"xlane": ""})


def trim_source(bit, low, high):
    return [f"vtrim{bit} trim{bit}_source 0 pwl(0 {{{low}*vdd}} {TRIM_SWITCH:.4g} {{{low}*vdd}} "
            f"{TRIM_SWITCH + 20e-12:.4g} {{{high}*vdd}})", f"rtrim{bit} trim{bit}_source trim{bit} 1k"]


def two_hot(vdd):
    """Two bits set in each pointer register, master and slave alike, forced and then let go. An .ic on
    these nodes leaves the operating point without a solution, so they are forced after it, through a
    conductance that rises and falls smoothly so that it sets no breakpoint."""
    start, end = FORCE
    edge = 2e-12
    window = f"0.5*(tanh((time-{start:.4g})/{edge:.4g})-tanh((time-{end:.4g})/{edge:.4g}))"
    lines = []
    for side, name in (("r", "xrising"), ("f", "xfalling")):
        for k in range(8):
            level = vdd if k in TWO_HOT[side] else 0.0
            for node, value in ((f"sel{side}{k}", level), (f"xlane.xaligners.selb{side}{k}", vdd - level),
                                (f"xlane.xaligners.{name}.xpointer{k}.master", level),
                                (f"xlane.xaligners.{name}.xpointer{k}.masterb", vdd - level)):
                lines.append(f"bforce{len(lines)} {node} 0 i=(v({node})-{value:.4g})/100*{window}")
    return lines


def deck(setting, code):
    vdd = setting["vdd"]
    # the lane's code buses, lowest bit first as the sources have always been written
    def bits_of(prefix, value, width):
        return stage.lane.bus(prefix, value, width)[::-1]

    static = [("cal_en", 1), *bits_of("term", code["term"], 5), *bits_of("ctrim", code["ctle_trim"], 2),
              *bits_of("off", 0, 4), *bits_of("prer", 1 << code["preset_rising"], 8),
              *bits_of("pref", 1 << code["preset_falling"], 8)]
    low, high = stage.trim_bits(TRIM_LOW), stage.trim_bits(TRIM_HIGH)
    phases, _ = stage.lane_pieces(setting, STOP)
    cells = aligner_cells()
    ports = next(line for line in cells if line.startswith(".subckt lane_calibration")).split()[2:]
    lines = stage.head("slice in offset calibration: cal_en and load high, idle line, demux running", setting,
                       ["aligner.sp", "aligners.sp"])
    lines += [f'.include "{ROOT / "channel/channel.sp"}"', *cells, "",
              "* idle line", *stage.transmitter("", [(0.0, 0)]),
              "xchannel txp txn padp padn channel_undelayed", "",
              "* supplies; the clock supply ramps up from zero as in the lane",
              "vfe vdd_fe 0 {vdd}", "vck vdd_ck 0 pwl(0 0 50p {vdd})", "vrx vdd_rx 0 {vdd}",
              f"vvref vref_source 0 {stage.VREF}", "rvref vref_source vref 1k"]
    for name, level in static:
        lines += stage.held(name, level)
    for number, (before, after) in zip(range(5, -1, -1), zip(low, high)):
        lines += trim_source(number, before, after)
    low_from, low_to = LOAD_LOW
    lines += [f"vload load_source 0 pwl(0 {{vdd}} {low_from:.4g} {{vdd}} {low_from + 5e-12:.4g} 0 {low_to:.4g} 0 "
              f"{low_to + 5e-12:.4g} {{vdd}})", "rload load_source load 1k",
              f"vdemux demux_source 0 pwl(0 {{vdd}} {DEMUX_RELEASE:.4g} {{vdd}} {DEMUX_RELEASE + 20e-12:.4g} 0)",
              "rdemux demux_source demux_reset 1k", "", "* bench phases as in the lane", *phases,
              "xlane " + " ".join("0" if port == "vss" else port for port in ports) + " lane_calibration",
              *(f"cq{n} q{n} 0 {{2f*wire_scale}}" for n in range(4)),
              *two_hot(vdd), *OPTIONS, f".tran 5p {STOP:.4g} 0 3p", *stage.NO_OP_ITERATION]
    probes = ["v(clk2g)", "v(q3)", "v(q2)", "v(q1)", "v(q0)", "v(xlane.clk)",
              *(f"v(sel{side}{k})" for side in "rf" for k in range(7, -1, -1))]
    lines += stage.control(alters(mismatch.draw()), ["run", "wrdata calibration.dat " + " ".join(probes)])
    return "\n".join(lines) + "\n"


def decision(time, data, vdd, start, stop):
    """Share of ones in the nibbles read at the falling clk2g edges whose decisions all lie between start
    and stop."""
    reads = waveform.crossings(time, data["v(clk2g)"], vdd / 2, "fall")
    reads = reads[(reads - NIBBLE_SPAN[1] > start) & (reads - NIBBLE_SPAN[0] < stop)]
    if reads.size == 0:
        return float("nan")
    levels = [waveform.sample(time, data[f"v(q{n})"], reads) > vdd / 2 for n in range(4)]
    return float(np.mean(levels))


def figures(data, vdd, presets):
    missing = [name for name in ("time", "v(clk2g)", *(f"v(q{n})" for n in range(4)),
                                 *(f"v(sel{side}{k})" for side in "rf" for k in range(8))) if name not in data]
    if missing:
        raise stage.BlockError(f"calibration: no {', '.join(missing)} in the run's output")
    time = data["time"]
    words = waveform.crossings(time, data["v(clk2g)"], vdd / 2, "rise")
    low = decision(time, data, vdd, CLOCK_RUNNING, TRIM_SWITCH)
    high = decision(time, data, vdd, TRIM_SWITCH, STOP)
    pointers = [pointer_bits(time, data, side, time[-1], vdd) for side in "rf"]
    forced = [pointer_bits(time, data, side, LOAD_LOW[1], vdd) for side in "rf"]
    pointers = [bits.onehot_index(levels, vdd / 2) for levels in pointers]
    forced_two_hot = all(sum(level > vdd / 2 for level in levels) == 2 for levels in forced)
    return {"nibbles": int(np.count_nonzero(words > COUNT_FROM)),
            "decision_low_trim": low, "decision_high_trim": high,
            "decisions_differ": int(np.isfinite(low) and np.isfinite(high) and {low, high} == {0.0, 1.0}),
            "pointer_rising": pointers[0], "pointer_falling": pointers[1],
            "pointers_repaired": int(forced_two_hot and tuple(pointers) == tuple(presets))}


def pointer_bits(time, data, side, instant, vdd):
    return [waveform.sample(time, data[f"v(sel{side}{k})"], [instant])[0] for k in range(7, -1, -1)]


def main():
    try:
        setting = stage.corner()
        code = stage.codes(setting["corner"])
        _, data = stage.simulate(setting, deck(setting, code), "calibration")
        found = figures(data, setting["vdd"], (code["preset_rising"], code["preset_falling"]))
    except (stage.BlockError, mismatch.NetlistError, ValueError) as problem:
        sys.exit(f"calibration: {problem}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {spice.process_seconds():.1f}")


if __name__ == "__main__":
    main()

import math
import os
import pathlib
import re
import resource
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import tx  # noqa: E402
from modalyn import bits, energy, eye, spice, waveform  # noqa: E402
from model import timing, voltage  # noqa: E402

UI = 125e-12
STEP = UI / 8
LEAD = 0.25e-9
# the channel's pure delay (2 ns, the lossless line of channel/channel.sp) shifts every bit alike,
# so the deck takes the channel without it and the data reaches the pads right after LEAD
# load and the demultiplexer reset are released into live data, as the logic releases them after
# training: the pattern's first run of zeros keeps din low until 1.13 ns, and after two rising din
# edges (1.13 and 1.88 ns at ss_cold) the pair controller has judged its pointers on data. Released
# at 0.75 ns, before any din edge, the lane started tracking from the check's operating-point level
# and the first edges after that run (doc/failures.rst, lane released into live data)
RELEASE = 2.0e-9
# the aligners step by one select now and then through the run, so the margin and the selects read
# at the end of the run both move with this window
SETTLE_BITS = 16
CHECKED_BITS = 127
VREF = 0.2
# bench phases: one smooth shape with no corners, so the eight sources set no breakpoints; the
# 10-90% edge is 9.6 ps as on a 12 ps ramp, and phase k crosses mid-rail upwards at k*STEP + 6 ps
# plus whole UI. Each phase holds 0 V up to a flat bottom of the shape, the first one after time
# zero, so all of them stand at exactly 0 V at the operating point, as the pulses did.
SHARPNESS = 4.6
# delay from a transmitted bit to its eye centre at the ctle output, searched over
EARLIEST, LATEST = 0.0, 1.5e-9
PROBES = ["v(xlane.outp)", "v(xlane.outn)", "v(q3)", "v(q2)", "v(q1)", "v(q0)", "v(clk2g)", "v(xlane.clk)",
          *(f"v(selr{k})" for k in range(7, -1, -1)), *(f"v(self{k})" for k in range(7, -1, -1)),
          "i(vfe)", "i(vck)", "i(vrx)"]


def codes(corner):
    table = tomllib.loads((ROOT / "tests/cases/lane_codes.toml").read_text())
    if corner not in table:
        raise SystemExit(f"lane: tests/cases/lane_codes.toml has no codes for corner {corner}")
    return table[corner]


def bus(prefix, value, width):
    return [(f"{prefix}{bit}", (value >> bit) & 1) for bit in range(width - 1, -1, -1)]


def deck(corner, code, sent, stop, solver=1):
    static = [("cal_en", 0), *bus("term", code["term"], 5), *bus("trim", code["trim"], 6), *bus("off", code["offset"], 4),
              *bus("ctrim", code["ctle_trim"], 2),
              *bus("prer", 1 << code["preset_rising"], 8), *bus("pref", 1 << code["preset_falling"], 8)]
    lines = [f"lane at {corner}",
             f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f'.include "{ROOT}/circuits/aligner.sp"',
             f'.include "{ROOT}/circuits/aligners.sp"',
             f'.include "{ROOT}/circuits/lane.sp"',
             f'.include "{ROOT}/channel/channel.sp"',
             tx.fragment(tx.levels(sent), LEAD, "prbs7 for the lane"),
             "",
             "* supplies; the clock supply ramps up from zero, so the operating point has a quiet clock",
             "* path and the sampler and the divider a defined state",
             "vfe vdd_fe 0 {vdd}",
             "vck vdd_ck 0 pwl(0 0 50p {vdd})",
             "vrx vdd_rx 0 {vdd}",
             "",
             "* reference and codes",
             f"vvref vref_source 0 {VREF}",
             "rvref vref_source vref 1k"]
    for name, level in static:
        lines += [f"v{name} {name}_source 0 {{{level}*vdd}}", f"r{name} {name}_source {name} 1k"]
    lines += ["", "* load and the demultiplexer reset held until data has arrived",
              f"vload load_source 0 pwl(0 {{vdd}} {RELEASE:.4g} {{vdd}} {RELEASE + 20e-12:.4g} 0)",
              "rload load_source load 1k", "rdemux_reset load_source demux_reset 1k", "", "* bench phases"]
    for k in range(8):
        rise = k * STEP + 6e-12
        bottom = (rise - UI / 4) % UI
        shape = f"tanh({SHARPNESS}*sin({2 * math.pi / UI:.10g}*(time-{rise:.6g})))/{math.tanh(SHARPNESS):.10g}"
        lines += [f"bph{k} ph{k}_source 0 v=time < {bottom:.6g} ? 0 : {{vdd}}/2*(1+{shape})",
                  f"rph{k} ph{k}_source ph{k} 100"]
    ports = ["padp", "padn", "vref", "cal_en", *(name for name, _ in static if name != "cal_en"),
             "load", "demux_reset", *(f"ph{k}" for k in range(7, -1, -1)), "q3", "q2", "q1", "q0", "clk2g", "detect",
             *(f"selr{k}" for k in range(7, -1, -1)), *(f"self{k}" for k in range(7, -1, -1)), "vdd_fe", "vdd_ck", "vdd_rx", "0"]
    lines += ["", "xchannel txp txn padp padn channel_undelayed", "xlane " + " ".join(ports) + " lane",
              *(f"cq{n} q{n} 0 {{2f*wire_scale}}" for n in range(4)),
              "* the divider clocked by a self-biased converter has no isolated operating point, so every node",
              "* gets 1 Gohm to ground; 100 pS of gmin on every device (the first lane's setting) stopped",
              "* the run with 'timestep too small' at the first sampling-clock fall after 1.4 ns at ss_cold",
              ".options rshunt=1e9",
              ".options klu",
              *SOLVERS[solver][0], SOLVERS[solver][1].format(stop=stop), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "run",
              "wrdata lane.dat " + " ".join(PROBES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# integration settings, tried in turn; a run that stops with 'timestep too small' is taken again with
# the next. The default charge tolerance (10 fC) is far above the charge of a lane node (0.1 fC on a
# 0.15 fF wire load), and with it the truncation error never shortens the step where the sampler
# regenerates. The block runs of the model bench have no retry and keep the second entry, the default
# of deck. Trapezoidal integration at 3 ps is cheaper but stops at ff_cold as the sampler decides,
# where the latch regenerates faster than one step (doc/failures.rst)
SOLVERS = [([".options method=gear chgtol=2e-16"], ".tran 5p {stop:.6g} 0 3p"),
           ([".options method=gear chgtol=1e-16"], ".tran 5p {stop:.6g} 0 3p"),
           ([".options method=gear chgtol=1e-16"], ".tran 5p {stop:.6g} 0 2p")]


def window():
    """Start of the checked bits, end of the run, and the first and last bit of the eye."""
    check_from = RELEASE + SETTLE_BITS * UI
    stop = check_from + (CHECKED_BITS + 8) * UI
    first = int((check_from - LEAD - EARLIEST) / UI) + 1
    last = int((stop - LEAD - LATEST) / UI) - 1
    return check_from, stop, first, last


def transmitted(stop):
    return tx.prbs7(int((stop - LEAD) / UI) + 8)


def sampling_phase(time, clock, level, delay, check_from):
    """Rising sampling-clock edges over the checked bits, in UI from the eye centre."""
    return timing.placement(sampling_edges(time, clock, level, check_from) - LEAD, delay, UI)


def sampling_edges(time, clock, level, check_from):
    strobes = waveform.crossings(time, clock, level, "rise")
    return strobes[(strobes > check_from) & (strobes < check_from + CHECKED_BITS * UI)]


def eye_bounds(time, vdiff, sent, first, last):
    """CTLE-output eye and its boundaries at zero and at plus and minus 13 mV, by the model's own
    definitions."""
    delays, opening = eye.opening_curve(time, vdiff, sent, LEAD, UI, EARLIEST, LATEST, first, last)
    return voltage.summary(delays, opening, UI)


def centred_instant(instants, opening):
    """Mean sampling instant against the middle of the plus and minus 13 mV eye, as a distance and a
    signed offset in UI, and its time modulo UI on the axis of the first transmitted bit."""
    if not opening["open_13mv"]:
        return {"instant_ui": math.inf, "instant_offset_ui": math.inf, "instant_ps": math.inf}
    centre = timing.eye_centre(opening["left_13mv"], opening["right_13mv"])
    offset = timing.mean_instant(instants, centre, UI)
    return {"instant_ui": abs(offset), "instant_offset_ui": offset,
            "instant_ps": (centre + offset * UI) % UI * 1e12}


def run(corner, vdd, code, alters=()):
    """One transistor lane run at the given codes, with the mismatch alters applied before it."""
    check_from, stop, first, last = window()
    sent = transmitted(stop)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    stopped = 0.0
    for solver in range(len(SOLVERS)):
        text = deck(corner, code, sent, stop, solver)
        if alters:
            text = text.replace("\nrun\n", "\n" + "\n".join(alters) + "\nrun\n", 1)
        try:
            data = spice.simulate(text, "lane")
            break
        except SystemExit as failure:
            found = re.search(r"timestep too small; time = ([0-9.eE+-]+)", str(failure), re.IGNORECASE)
            if not found or solver == len(SOLVERS) - 1:
                raise
            stopped = stopped or float(found.group(1))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    time = data["time"]

    # recovered bits
    late = time >= check_from
    nibbles = [data[f"v(q{n})"][late] for n in range(4)]
    received = bits.nibble_bits(time[late], nibbles, data["v(clk2g)"][late], vdd / 2)
    result = bits.compare(received, sent, 0, CHECKED_BITS)

    # eye at the ctle output, and the sampling edges against its plus and minus 13 mV boundaries
    vdiff = data["v(xlane.outp)"] - data["v(xlane.outn)"]
    opening = eye_bounds(time, vdiff, sent, first, last)
    strobes = sampling_edges(time, data["v(xlane.clk)"], vdd / 2, check_from)
    if not len(strobes):
        raise SystemExit("lane: the sampling clock has no rising edge in the checked window")
    placement = sampling_phase(time, data["v(xlane.clk)"], vdd / 2, opening["delay"], check_from)
    if opening["open_13mv"]:
        margin = timing.sampling_margin(strobes - LEAD, opening["left_13mv"], opening["right_13mv"], UI)
    else:
        margin = -np.inf
    instant = centred_instant(strobes - LEAD, opening)

    # energy over the checked bits
    checked = (check_from, check_from + CHECKED_BITS * UI)
    supplies = [(vdd, data[f"i({name})"]) for name in ("vfe", "vck", "vrx")]
    spent = energy.energy_per_bit(time, supplies, *checked, 1 / UI)

    # selects at the end of the run
    final = [waveform.sample(time, data[f"v(sel{side}{k})"], [time[-1]])[0] for side in "rf" for k in range(7, -1, -1)]
    return {"errors": result["errors"], "checked_bits": result["checked_bits"],
            "eye_height_mv": opening["height"] * 1e3, "eye_width_ui": opening["width"],
            "eye_width_13mv_ui": opening["width_13mv"], "eye_bits": last - first + 1,
            "energy_pj_per_bit": spent, "select_rising": bits.onehot_index(final[:8], vdd / 2),
            "select_falling": bits.onehot_index(final[8:], vdd / 2), "bit_lag": result["lag"],
            "sampling_phase_ui": float(np.mean(placement)),
            "sampling_phase_spread_ui": float(np.max(placement) - np.min(placement)),
            "sampling_margin_ui": margin, **instant, "lane_cpu_s": cpu, "lane_solver": solver,
            "lane_first_stop_ns": stopped * 1e9}

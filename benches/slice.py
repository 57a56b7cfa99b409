#!/usr/bin/env python3
"""Block measurements at one corner, the figures file they make, and the budget model built on it."""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from channel import tx  # noqa: E402
from modalyn import bits as onehot  # noqa: E402
from modalyn import blocks, energy, spice, waveform  # noqa: E402
from model import aligner, budget, mismatch, timing, voltage  # noqa: E402
from model import edges as model_edges  # noqa: E402
from model import figures as figure_file  # noqa: E402

UI = tx.UI
STEP = UI / 8
CIRCUITS = ROOT / "circuits"
VREF = lane.VREF

# the lane's own draw; make lane-draw sets MODALYN_DRAW to train and run the lane as a chip with
# another draw of the same mismatch
DRAW = int(os.environ.get("MODALYN_DRAW", mismatch.SEED))

# isolated bit of the pulse decks: its start, the record around it and the grid
PULSE_START = 0.1e-9
PULSE_T0 = -0.05e-9
PULSE_DT = 1e-12
PULSE_LENGTH = 2400

# offset against trim code: three codes for a line, then the codes around its zero
SEARCH_SPAN = 0.08

# the loaded clock path run
PATH_DATA = 0.02e-9
PATH_RELEASE = 0.3e-9
PATH_MEASURE = 0.55e-9
# three sampling-clock edges after PATH_MEASURE at every corner; the last one comes at 0.91 ns with
# doubled wire loads at ss_hot
PATH_STOP = 0.92e-9
# the latency moves a few tenths of a ps from cycle to cycle with the sampler's load, so a last step
# under 0.5 ps (0.004 UI) counts as settled
LATENCY_NOISE = 0.5e-12
HARMONICS = (1, 3, 5, 7)

# looser absolute tolerances than the lane's take about 6% off the path run and move the latency by
# 0.015 ps at tt and 0.03 ps at ss_cold
PATH_TOLERANCES = [".options abstol=1e-10 vntol=1e-5"]

# held-select clock cases, as rising and falling selects
CLOCK_CASES = ((3, 3), (3, 4), (3, 5))
CLOCK_STOP = 0.83e-9
CLOCK_MEASURE = 0.57e-9

# first-column flop decision, searched over a span in four runs. The path run places its data with
# the provisional value, as it comes before the flop deck.
FLOP_PROVISIONAL = 2e-12
FLOP_SPAN = 24e-12
FLOP_RUNS = 4

# limiter tracking run: the lane's first PRBS7 bits from an idle line, on a 2 ps grid, and the time
# constants tried, a quarter octave apart
TRACK_START = 0.1e-9
TRACK_BITS = 136
TRACK_GRID = 2e-12
TRACK_FROM = 0.5e-9
TRACK_CONSTANTS = 1e-9 * 2 ** (np.arange(33) / 4)

# the short's divider is read at these frequencies, inside the data band, and the least is kept
SHORT_FREQUENCIES = (1e9, 4e9)

TERM_REFERENCE = 800.0
TERM_STEP = 0.02


# the path deck's operating point fails the plain Newton attempt and is found by gmin stepping, so
# that attempt is skipped. Source stepping would leave a demultiplexer latch in its other state there.
NO_OP_ITERATION = [".options noopiter"]

# the sampler decks, with an operating point for each of their 55 transients, go straight to source
# stepping, which reaches the same operating points as gmin stepping in about a third of the CPU
# time; the trip points are identical to the last digit
SOURCE_STEPPING = [".options noopiter gminsteps=0"]


class BlockError(RuntimeError):
    pass


# corner and codes

def corner():
    names = {"corner": "SIGNOFF_CORNER", "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP",
             "wire_scale": "SIGNOFF_WIRE_SCALE", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "folder": "SIGNOFF_DIR"}
    missing = [variable for variable in names.values() if variable not in os.environ]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set; run through signoff")
    found = {key: os.environ[variable] for key, variable in names.items()}
    for key in ("vdd", "temp", "wire_scale"):
        found[key] = float(found[key])
    return found


def codes(name):
    table = lane.codes(name)
    for key in ("term", "trim", "offset", "preset_rising", "preset_falling"):
        if key not in table:
            raise BlockError(f"tests/cases/lane_codes.toml has no {key} for corner {name}")
    return table


def bits(value, width):
    if not 0 <= value < 1 << width:
        raise BlockError(f"code {value} does not fit in {width} bits")
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def trim_bits(code):
    return bits(code & 0x3F, 6)


# netlist pieces

CELLS = None


def ports(cell):
    global CELLS
    if CELLS is None:
        CELLS = mismatch.read_subcircuits(CIRCUITS)
    if cell not in CELLS:
        raise BlockError(f"no subcircuit {cell} in circuits/")
    return CELLS[cell][0]


def place(name, cell, nets):
    """An instance line with its nets named by port, so a port list that grows fails loudly."""
    missing = [port for port in ports(cell) if port not in nets]
    if missing:
        raise BlockError(f"{name}: no net given for port {', '.join(missing)} of {cell}")
    return f"{name} {' '.join(nets[port] for port in ports(cell))} {cell}"


def cell_lines(cell, netlist=None):
    """Logical lines of a subcircuit, from .subckt to .ends, in the given netlist or in circuits/."""
    for path in [Path(netlist)] if netlist else sorted(CIRCUITS.glob("*.sp")):
        lines = mismatch.logical_lines(path.read_text())
        for start, line in enumerate(lines):
            if line.lower().split()[:2] == [".subckt", cell]:
                end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
                return lines[start:end + 1]
    raise BlockError(f"no subcircuit {cell} in {netlist or 'circuits/'}")


def nodes(line):
    words = [word for word in line.split()[1:] if "=" not in word]
    return words[:-1] if line[0].lower() == "x" else words


def reduced(cell, name, keep, extra=(), netlist=None):
    """Cell under a new name with the instances that keep accepts, the wire loads of the nets still in
    use and extra lines. Ports that nothing inside uses any more leave the port list."""
    lines = cell_lines(cell, netlist)
    body = [line for line in lines[1:-1] if line[0].lower() != "x" or keep(line.split()[0].lower())]
    used = {net for line in [*body, *extra] if line[0].lower() != "c" for net in nodes(line)}
    body = [line for line in body if line[0].lower() != "c" or line.split()[1] in used]
    ports = [port for port in lines[0].split()[2:] if "=" not in port and port in used]
    return [f".subckt {name} {' '.join(ports)}", *body, *extra, f".ends {name}"], ports


def head(title, setting, parents=()):
    lines = [title,
             f'.include "{setting["header"]}"',
             f'.include "{setting["netlist"]}"']
    lines += [f'.include "{CIRCUITS / parent}"' for parent in parents]
    return lines


def held(name, level):
    """A static logic level through 1k, as the codes reach the lane."""
    return [f"v{name} {name}_source 0 {{{level}*vdd}}", f"r{name} {name}_source {name} 1k"]


def control(alters, body):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
            *alters, *body, ".endc", ".end"]


def lane_pieces(setting, stop):
    """Bench phases, solver options and time steps exactly as the lane deck writes them."""
    code = codes(setting["corner"])
    text = lane.deck(setting["corner"], code, tx.prbs7(8), 1e-9)
    phases = [line for line in text.splitlines() if re.match(r"[br]ph\d ", line)]
    options = [line for line in text.splitlines() if line.startswith(".options")]
    steps = re.search(r"^\.tran (\S+) \S+ (\S+) (\S+)\s*$", text, re.MULTILINE)
    if len(phases) != 16 or not options or not steps:
        raise BlockError("the lane deck no longer writes eight bench phases, its options and its .tran as expected")
    return phases, options + [f".tran {steps.group(1)} {stop:.6g} {steps.group(2)} {steps.group(3)}"]


def simulate(setting, text, name, wave=True, extra=()):
    """Run one deck in the bench folder; any figure that its log echoes must be well formed."""
    folder = Path(setting["folder"])
    done = spice.run(text, name, folder, [f"{name}.dat"] if wave else [], extra, error=BlockError)
    echoed = {}
    for line in done.log.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if match:
            try:
                echoed[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BlockError(f"{name}: {line!r} is not a number") from None
    waves = waveform.read_wrdata(folder / f"{name}.dat") if wave else None
    return echoed, waves


def need(echoed, name, deck):
    if name not in echoed or not math.isfinite(echoed[name]):
        raise BlockError(f"{deck}: {name} was not printed")
    return echoed[name]


# front end: termination, bias, both CTLE stages and their loads

FRONT_PLACES = ("xterm", "xbias", "xctle1", "xctle2", "xlimiter")


def front(name):
    nets = {"vdd": "vdd_fe", "vss": "0"}
    lines = [f".subckt {name} txp txn outp outn vref cal_en term4 term3 term2 term1 term0 ctrim1 ctrim0 "
             "vdd_term vdd_bias vdd_fe vdd_lim",
             "xchannel txp txn padp padn channel_undelayed"]
    lines += [place("xterm", "rx_term", {**nets, "vdd": "vdd_term", "padp": "padp", "padn": "padn", "inp": "inp",
                                        "inn": "inn", **{f"term{k}": f"term{k}" for k in range(5)}}),
             place("xbias", "bias", {**nets, "vdd": "vdd_bias", "vref": "vref", "bias_ctle": "bias_ctle",
                                     "bias_interp": "bias_interp"}),
             place("xctle1", "ctle", {**nets, "inp": "inp", "inn": "inn", "cal_en": "cal_en", "outp": "midp",
                                      "outn": "midn", "bias": "bias_ctle", "trim1": "ctrim1", "trim0": "ctrim0"}),
             place("xctle2", "ctle", {**nets, "inp": "midp", "inn": "midn", "cal_en": "0", "outp": "outp",
                                      "outn": "outn", "bias": "bias_ctle", "trim1": "ctrim1", "trim0": "ctrim0"}),
             place("xlimiter", "limiter", {**nets, "vdd": "vdd_lim", "inp": "outp", "inn": "outn", "din": "din",
                                           "dinb": "dinb"}),
             "* aligner din inputs and interpolator tails",
             "cdin din 0 6f", "cdinb dinb 0 6f", "cinterp bias_interp 0 2f"]
    lines += ["* sampler input pair", "csamplerp outp 0 {0.5f*cscale}", "csamplern outn 0 {0.5f*cscale}"]
    lines += [f"cw{number} {net} 0 {{0.15f*wire_scale}}"
              for number, net in enumerate(("inp", "inn", "midp", "midn", "outp", "outn", "bias_ctle", "bias_interp",
                                            "din", "dinb"), 1)]
    lines.append(f".ends {name}")
    return lines


def front_instance(name, cell, suffix):
    shared = "vref cal_en term4 term3 term2 term1 term0 ctrim1 ctrim0"
    return (f"{name} txp{suffix} txn{suffix} outp{suffix} outn{suffix} {shared} "
            f"vdd_term{suffix} vdd_bias vdd_fe{suffix} vdd_lim {cell}")


def code_sources(code):
    lines = [f"vvref vref_source 0 {VREF}", "rvref vref_source vref 1k", *held("cal_en", 0)]
    for number, level in zip(range(4, -1, -1), bits(code["term"], 5)):
        lines += held(f"term{number}", level)
    if "trim1" in ports("ctle") and "ctle_trim" not in code:
        raise BlockError("tests/cases/lane_codes.toml has no ctle_trim for the CTLE's degeneration trim")
    for number, level in zip((1, 0), bits(code.get("ctle_trim", 0), 2)):
        lines += held(f"ctrim{number}", level)
    return lines


def transmitter(suffix, levels):
    """Transmitter legs from a list of (time, level) corners, level -1, 0 or +1."""
    lines = []
    for leg, sign in (("p", 1), ("n", -1)):
        pairs = " ".join(f"{time:.6g} {tx.COMMON_MODE + sign * level * tx.LEG_STEP:.6g}" for time, level in levels)
        lines += [f"vtx{leg}{suffix} tx_src{leg}{suffix} 0 pwl({pairs})",
                  f"rtx{leg}{suffix} tx_src{leg}{suffix} tx{leg}{suffix} {tx.SOURCE_R:g}",
                  f"ctx{leg}{suffix} tx{leg}{suffix} 0 {tx.PAD_C:g}"]
    return lines


def held_transmitter(suffix):
    """Transmitter legs resting at the common mode, driven in antiphase by 1 V differential in an ac run."""
    lines = []
    for leg, phase in (("p", 0), ("n", 180)):
        lines += [f"vtx{leg}{suffix} tx_src{leg}{suffix} 0 dc {tx.COMMON_MODE:.6g} ac 0.5 {phase}",
                  f"rtx{leg}{suffix} tx_src{leg}{suffix} tx{leg}{suffix} {tx.SOURCE_R:g}",
                  f"ctx{leg}{suffix} tx{leg}{suffix} 0 {tx.PAD_C:g}"]
    return lines


def isolated(level, start):
    """Corners of a line resting at level with one bit of the other level starting at start."""
    rise = tx.RAMP / 2
    first = start + rise
    second = first + UI
    return [(0.0, level), (first - rise, level), (first + rise, -level), (second - rise, -level),
            (second + rise, level)]


def front_places(prefix):
    return {f"{prefix}.{name}": name for name in FRONT_PLACES}


def measure_pulse(setting, code, table):
    stop = PULSE_START + PULSE_T0 + PULSE_DT * PULSE_LENGTH + 10e-12
    lines = head("pulse response of the front end to one transmitted bit", setting)
    lines += [f'.include "{ROOT / "channel/channel.sp"}"', *front("front"), "",
              "* the line rests at zeros with one isolated one, and at ones with one isolated zero",
              *transmitter("_one", isolated(-1, PULSE_START)),
              *transmitter("_zero", isolated(1, PULSE_START)),
              front_instance("xone", "front", "_one"), front_instance("xzero", "front", "_zero"),
              "", "* supplies, the termination and equaliser of each copy on their own",
              "vterm_one vdd_term_one 0 {vdd}", "vterm_zero vdd_term_zero 0 {vdd}",
              "vfe_one vdd_fe_one 0 {vdd}", "vfe_zero vdd_fe_zero 0 {vdd}",
              "vbias vdd_bias 0 {vdd}", "vlim vdd_lim 0 {vdd}",
              *code_sources(code),
              ".options klu",
              f".tran 0.5p {stop:.6g} 0 1p"]
    probes = "v(outp_one) v(outn_one) v(outp_zero) v(outn_zero) i(vterm_one) i(vfe_one)"
    alters = mismatch.alter_lines(table, {**front_places("xone"), **front_places("xzero")})
    lines += control(alters, ["run", f"wrdata pulse.dat {probes}"])
    _, data = simulate(setting, "\n".join(lines) + "\n", "pulse")

    time = data["time"]
    one = data["v(outp_one)"] - data["v(outn_one)"]
    zero = data["v(outp_zero)"] - data["v(outn_zero)"]
    response = blocks.pulse_record(time, one, PULSE_START, PULSE_T0, PULSE_DT, PULSE_LENGTH)
    mirror = -blocks.pulse_record(time, zero, PULSE_START, PULSE_T0, PULSE_DT, PULSE_LENGTH)
    peak = float(np.max(np.abs(response)))
    if peak <= 0:
        raise BlockError("pulse: the isolated one gives no response at the CTLE output")
    power = -setting["vdd"] * (data["i(vterm_one)"][0] + data["i(vfe_one)"][0])
    return {"pulse": {"dt": PULSE_DT, "t0": PULSE_T0, "v": [float(value) for value in response]},
            "ctle_baseline": float(one[0]),
            "baseline_mirror": float(zero[0]),
            "common_mode": float((data["v(outp_one)"][0] + data["v(outn_one)"][0]) / 2),
            "asymmetry": float(np.max(np.abs(response - mirror)) / peak),
            "peak": peak,
            "tail": float(np.max(np.abs(response[-100:])) / peak),
            "front_power": float(power)}


# offset of CTLE and sampler with cal_en, against trim code

def measure_ctle(setting, code, table):
    """CTLE output with the line idle, then shorted by cal_en, its differential output resistance, and the
    part of a live line that the short leaves at the CTLE input."""
    lines = head("CTLE output offset and resistance", setting)
    lines += [f'.include "{ROOT / "channel/channel.sp"}"', *front("front"), "",
              "* idle line", *held_transmitter("_one"),
              front_instance("xone", "front", "_one"),
              "vterm vdd_term_one 0 {vdd}", "vfe vdd_fe_one 0 {vdd}",
              "vbias vdd_bias 0 {vdd}", "vlim vdd_lim 0 {vdd}",
              "* test current across the CTLE output",
              "iinj outn_one outp_one dc 0",
              *code_sources(code)]
    body = ["let base = 0", "let common = 0", "let shorted = 0", "let rdiff = 0",
            "op", "let base = v(outp_one)-v(outn_one)", 'echo "baseline = $&base"',
            "let common = (v(outp_one)+v(outn_one))/2", 'echo "common_mode = $&common"', "destroy all",
            f"alter vcal_en dc = {setting['vdd']:.6g}",
            "op", "let shorted = v(outp_one)-v(outn_one)", 'echo "shorted = $&shorted"', "destroy all",
            "alter iinj dc = 10u",
            "op", "let rdiff = (v(outp_one)-v(outn_one)-shorted)/10u", 'echo "rdiff = $&rdiff"', "destroy all",
            "alter iinj dc = 0"]

    # a live line at the CTLE input, open and then shorted; the channel is AC coupled, so no DC level serves
    for short, cal_en in (("open", 0), ("shorted", setting["vdd"])):
        body.append(f"alter vcal_en dc = {cal_en:.6g}")
        for index, frequency in enumerate(SHORT_FREQUENCIES):
            name = f"line_{short}_{index}"
            body += [f"let {name} = 0", f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                     f"let {name} = mag(v(xone.inp)-v(xone.inn))", f'echo "{name} = $&{name}"', "destroy all"]
    alters = mismatch.alter_lines(table, front_places("xone"))
    echoed, _ = simulate(setting, "\n".join(lines + control(alters, body)) + "\n", "ctle", wave=False)
    found = {name: need(echoed, name, "ctle") for name in ("baseline", "common_mode", "shorted", "rdiff")}
    if not 100 < found["rdiff"] < 10e3:
        raise BlockError(f"ctle: differential output resistance {found['rdiff']:.4g} ohm is implausible")
    found["short_pass"] = short_pass(*([need(echoed, f"line_{short}_{index}", "ctle")
                                        for index in range(len(SHORT_FREQUENCIES))] for short in ("open", "shorted")))
    return found


def short_pass(opened, shorted):
    """Least part of the line's swing at the CTLE input that the short leaves, over the frequencies run."""
    if len(opened) != len(SHORT_FREQUENCIES) or len(shorted) != len(SHORT_FREQUENCIES):
        raise BlockError(f"ctle: {len(opened)} and {len(shorted)} line swings for {len(SHORT_FREQUENCIES)} frequencies")
    ratios = []
    for frequency, swing, left in zip(SHORT_FREQUENCIES, opened, shorted):
        if not swing > 1e-3:
            raise BlockError(f"ctle: {swing * 1e3:.4g} mV of the line reaches the CTLE input at {frequency:.3g} Hz")
        ratios.append(left / swing)
        if not 0 < ratios[-1] <= 1:
            raise BlockError(f"ctle: the short leaves {ratios[-1]:.4g} of the line at {frequency:.3g} Hz, outside 0 to 1")
    return min(ratios)


# a decision at 26 ps, read at 100 ps once the clock is low and the output latch holds it
TRIP = """* trim code {trim}
{trim_sources}
let lo = {low}
let hi = {high}
let step = 0
while step lt {steps}
  let mid = (lo+hi)/2
  let up = cm + mid/2
  let down = cm - mid/2
  alter @vp[pwl] = [ 0 $&up ]
  alter @vn[pwl] = [ 0 $&down ]
  tran 1p 105p
  let qv = -1
  meas tran qv find v(q) at=100p
  if qv lt -0.5
    echo trip_failed
  end
  if qv gt half
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let step = step + 1
end
let found = (lo+hi)/2
echo "trip_{index} = $&found"
"""

# decisions at 26, 151, 276 and 401 ps
CHARACTER = """* sensitivity: the least input about the trip point decided against the previous decision
let trip = found
let big = 0.05
let lo = 0
let hi = 0.01
let step = 0
while step lt 6
  let mid = (lo+hi)/2
  let a1 = cm + (trip+big)/2
  let b1 = cm - (trip+big)/2
  let a2 = cm + (trip-mid)/2
  let b2 = cm - (trip-mid)/2
  let a3 = cm + (trip-big)/2
  let b3 = cm - (trip-big)/2
  let a4 = cm + (trip+mid)/2
  let b4 = cm - (trip+mid)/2
  alter @vp[pwl] = [ 0 $&a1 76p $&a1 101p $&a2 201p $&a2 226p $&a3 326p $&a3 351p $&a4 1n $&a4 ]
  alter @vn[pwl] = [ 0 $&b1 76p $&b1 101p $&b2 201p $&b2 226p $&b3 326p $&b3 351p $&b4 1n $&b4 ]
  tran 1p 470p
  let good = 1
  meas tran qv find v(q) at=213.5p
  if qv gt half
    let good = 0
  end
  meas tran qv find v(q) at=463.5p
  if qv lt half
    let good = 0
  end
  if good gt 0
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let step = step + 1
end
echo "sensitivity = $&hi"

* aperture: a 2 ps step from -amp to +amp about a bias of 0.8 amp either way; the step time at
* which the decision at 151 ps flips marks 10% and 90% of the sampling function. amp is 25 mV, so
* the 5 mV left beyond the trip point stays clear of the sensitivity
let amp = 0.025
let side = 0
while side lt 2
  let low = trip - amp + (1.6*side - 0.8)*amp
  let high = trip + amp + (1.6*side - 0.8)*amp
  let lo = 110e-12
  let hi = 190e-12
  let step = 0
  while step lt 7
    let mid = (lo+hi)/2
    let t1 = mid - 1e-12
    let t2 = mid + 1e-12
    let a1 = cm + low/2
    let b1 = cm - low/2
    let a2 = cm + high/2
    let b2 = cm - high/2
    alter @vp[pwl] = [ 0 $&a1 $&t1 $&a1 $&t2 $&a2 1n $&a2 ]
    alter @vn[pwl] = [ 0 $&b1 $&t1 $&b1 $&t2 $&b2 1n $&b2 ]
    tran 1p 230p
    meas tran qv find v(q) at=225p
    meas tran clock when v(clk)=half rise=2
    if qv gt half
      let lo = mid
    else
      let hi = mid
    end
    destroy all
    let step = step + 1
  end
  let found = (lo+hi)/2
  echo "aperture_$&side = $&found"
  let side = side + 1
end
echo "aperture_clock = $&clock"
"""


def sampler_deck(setting, ctle, table, searches, character):
    half_leg = ctle["rdiff"] / 2
    lines = head("sampler trip point against trim code, sensitivity and aperture", setting)
    lines += ["vsup vdd 0 {vdd}",
              "* clock with 12 ps edges through 100 ohm",
              "vclk clk_source 0 pulse(0 {vdd} 20p 12p 12p 50.5p 125p)", "rclk clk_source clk 100",
              "cwclk clk 0 {1f*wire_scale}",
              "* input through the CTLE's own output resistance",
              f"vp ps 0 pwl(0 {ctle['common_mode']:.6g})", f"vn ns 0 pwl(0 {ctle['common_mode']:.6g})",
              f"rp ps inp {half_leg:.6g}", f"rn ns inn {half_leg:.6g}",
              "cwp inp 0 {0.15f*wire_scale}", "cwn inn 0 {0.15f*wire_scale}"]
    for number in range(6):
        lines += held(f"trim{number}", 0)
    lines += [place("xsampler", "sampler", {"inp": "inp", "inn": "inn", "clk": "clk", "q": "q", "qb": "qb",
                                            **{f"trim{k}": f"trim{k}" for k in range(6)}, "vdd": "vdd", "vss": "0"}),
              "* demux data input", "cq q 0 {1.5f*cscale}", "cqb qb 0 {0.15f*wire_scale}",
              *SOURCE_STEPPING]
    # results live in the const plot, so they are made before any analysis
    body = [f"let {name} = 0" for name in ("lo", "hi", "step", "mid", "up", "down", "qv", "found", "trip", "big",
                                            "good", "amp", "side", "low", "high", "t1", "t2", "a1", "b1", "a2",
                                            "b2", "a3", "b3", "a4", "b4", "clock")]
    body += [f"let half = {setting['vdd'] / 2:.6g}", f"let cm = {ctle['common_mode']:.6g}"]
    for trim, low, high, steps in searches:
        sources = "\n".join(f"alter vtrim{number} dc = {level * setting['vdd']:.6g}"
                            for number, level in zip(range(5, -1, -1), trim_bits(trim)))
        body += TRIP.format(trim=trim, trim_sources=sources, low=f"{low:.6g}", high=f"{high:.6g}", steps=steps,
                            index=trim + 32).splitlines()
        if character and trim == 0:
            body += CHARACTER.format().splitlines()
    alters = mismatch.alter_lines(table, {"xsampler": "xsampler"})
    return "\n".join(lines + control(alters, body)) + "\n"


def measure_sampler(setting, ctle, table):
    """Trip point of the sampler against trim code, fed through the CTLE's output resistance; less the
    CTLE output with cal_en, it is the offset of both together at the CTLE output."""
    trips = {}
    echoed = {}
    line = None
    for run in range(2):
        if run == 0:
            searches = [(0, -SEARCH_SPAN, SEARCH_SPAN, 9), (-32, -SEARCH_SPAN, SEARCH_SPAN, 6),
                        (31, -SEARCH_SPAN, SEARCH_SPAN, 6)]
        else:
            # the two codes on either side of the zero of the combined offset
            slope = (trips[31] - trips[-32]) / 63
            below = min(max(int(math.floor(-32 + (ctle["shorted"] - trips[-32]) / slope)), -32), 30)
            searches = [(trim, trips[0] + slope * trim - 0.01, trips[0] + slope * trim + 0.01, 7)
                        for trim in (below, below + 1) if trim not in trips]
            if not searches:
                break
        name = f"sampler_{run}"
        # a decision not read back is flagged in the log
        echoed, _ = simulate(setting, sampler_deck(setting, ctle, table, searches, run == 0), name, wave=False,
                             extra=("trip_failed",))
        for trim, low, high, steps in searches:
            value = need(echoed, f"trip_{trim + 32}", name)
            margin = (high - low) / 2 ** steps
            if not low + margin < value < high - margin:
                raise BlockError(f"{name}: the trip point at trim {trim} lies at the edge of its search")
            trips[trim] = value
        if run == 0:
            line = {key: need(echoed, key, name) for key in ("sensitivity", "aperture_0", "aperture_1",
                                                              "aperture_clock")}
    for key in ("aperture_0", "aperture_1"):
        if not 110.5e-12 < line[key] < 189.5e-12:
            raise BlockError(f"sampler: the decision did not flip inside the aperture search ({key})")
    if not 0 < line["sensitivity"] < 0.0099:
        raise BlockError(f"sampler: sensitivity {line['sensitivity']:.3g} V lies outside its search")
    aperture = line["aperture_1"] - line["aperture_0"]
    if aperture <= 0:
        raise BlockError(f"sampler: aperture {aperture:.3g} s is not positive")
    combined = {trim: value - ctle["shorted"] for trim, value in trips.items()}
    every = blocks.interpolate_codes(combined, range(-32, 32))
    return {"offset": float(combined[0]),
            "trim_step": float((combined[31] - combined[-32]) / 63),
            "trim_codes": list(range(-32, 32)),
            "trim_offset": [float(value) for value in every],
            "aperture": float(aperture), "sensitivity": float(line["sensitivity"]),
            "aperture_delay": float((line["aperture_0"] + line["aperture_1"]) / 2 - line["aperture_clock"]),
            "measured": {str(trim): float(value) for trim, value in sorted(combined.items())}}


# termination comparator and resistance against code

def measure_term_cal(setting, code, table):
    vdd = setting["vdd"]
    lines = head("termination comparator and differential resistance against code", setting)
    lines += ["vsupply vdd 0 {vdd}", "* code bits from one swept level", "vcode code 0 0"]
    for number in range(5):
        level = f"floor((v(code)+0.5)/{2 ** number}) - 2*floor((v(code)+0.5)/{2 ** (number + 1)})"
        lines += [f"bterm{number} term{number}_source 0 v={{vdd}}*({level})",
                  f"rterm{number} term{number}_source term{number} 1k"]
    lines += [*held("swap", 0),
              "* off-chip reference, exact at every corner",
              f"rreference vdd rref {TERM_REFERENCE:g}",
              place("xcal", "term_cal", {"rref": "rref", **{f"term{k}": f"term{k}" for k in range(5)},
                                         "swap": "swap", "enable": "vdd", "cmp": "cmp", "vdd": "vdd",
                                         "vss": "0"}),
              "ccmp cmp 0 {1f*wire_scale}",
              "* pads driven at the centre tap's own level, so only the differential step moves current",
              f"vpadp padp 0 {{0.65*vdd+{TERM_STEP / 2}}}", f"vpadn padn 0 {{0.65*vdd-{TERM_STEP / 2}}}",
              place("xterm", "rx_term", {"padp": "padp", "padn": "padn", "inp": "inp", "inn": "inn",
                                         **{f"term{k}": f"term{k}" for k in range(5)}, "vdd": "vdd", "vss": "0"}),
              "cinp inp 0 {0.15f*wire_scale}", "cinn inn 0 {0.15f*wire_scale}"]

    # one sweep over every code, then again with swap, each point starting from the one before; the
    # comparator has no positive feedback, so this is the operating point that each would have alone
    body = [f"dc vcode 0 31 1 vswap 0 {vdd:.6g} {vdd:.6g}",
            "wrdata term_cal.dat v(code) v(swap) v(cmp) v(padp) v(padn) i(vpadp) i(vpadn)"]
    alters = mismatch.alter_lines(table, {"xterm": "xterm"})
    simulate(setting, "\n".join(lines + control(alters, body)) + "\n", "term_cal", wave=False)
    return term_results(Path(setting["folder"]) / "term_cal.dat", vdd)


def term_results(path, vdd):
    """Comparator decisions in both swap states and the differential resistance, against code."""
    names, rows = sweep_table(path, 64)
    missing = {"v(code)", "v(swap)", "v(cmp)", "v(padp)", "v(padn)", "i(vpadp)", "i(vpadn)"} - set(names)
    if missing:
        raise BlockError(f"{path.name}: no {', '.join(sorted(missing))}")
    column = {name: rows[:, names.index(name)] for name in names}
    result = {"codes": list(range(32)), "cmp": [], "cmp_swapped": [], "r_diff": []}
    for swap, key in ((0, "cmp"), (1, "cmp_swapped")):
        for term in range(32):
            row = swap * 32 + term
            if abs(column["v(code)"][row] - term) > 0.01 or abs(column["v(swap)"][row] - swap * vdd) > 0.01:
                raise BlockError(f"term_cal: row {row} is not code {term} with swap {swap}")
            level = column["v(cmp)"][row]
            if 0.1 * vdd < level < 0.9 * vdd:
                raise BlockError(f"term_cal: comparator output {level:.3f} V at code {term}, swap {swap} is no logic level")
            result[key].append(int(level > vdd / 2))
            if swap == 0:
                current = (column["i(vpadn)"][row] - column["i(vpadp)"][row]) / 2
                result["r_diff"].append(float((column["v(padp)"][row] - column["v(padn)"][row]) / current))
    return result


def sweep_table(path, count):
    """Columns of a wrdata file of a dc sweep, which must hold count rows."""
    if not path.is_file():
        raise BlockError(f"{path.name}: no sweep data")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != count + 1:
        raise BlockError(f"{path.name}: {max(len(lines) - 1, 0)} rows, not {count}")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as problem:
        raise BlockError(f"{path.name}: {problem}") from None
    if rows.shape != (count, len(lines[0])):
        raise BlockError(f"{path.name}: rows of other widths than its {len(lines[0])} names")
    return [name.lower() for name in lines[0]], rows


# limiter delay on the path waveform, used to place the data edges of the path run

def harmonics(pulse):
    """Fourier terms of the CTLE output for a 1010 pattern, from the pulse response."""
    period = 2 * UI
    grid = np.arange(0, period, PULSE_DT)
    record = np.asarray(pulse["v"])
    times = PULSE_T0 + PULSE_DT * np.arange(record.size)
    signal = np.zeros_like(grid)
    for bit in range(-int(times[-1] / UI) - 2, 3):
        signal += (-1) ** (bit % 2) * np.interp(grid - bit * UI, times, record, left=0.0, right=0.0)
    spectrum = np.fft.rfft(signal) / grid.size
    terms = []
    for number in HARMONICS:
        value = spectrum[number]
        terms.append((number, 2 * abs(value), math.atan2(value.imag, value.real)))
    return terms


def data_source(terms, common_mode, baseline, start, shift):
    """Differential B-sources for the 1010 CTLE output, idle before start, through the CTLE loads."""
    omega = 2 * math.pi / (2 * UI)
    series = " + ".join(f"{amplitude:.6g}*cos({number * omega:.10g}*(time-{shift:.6g})+{phase:.6g})"
                        for number, amplitude, phase in terms)
    lines = []
    for leg, sign in (("p", 1), ("n", -1)):
        lines += [f"bdata{leg} data{leg} 0 v = {common_mode:.6g} {'+' if sign > 0 else '-'} "
                  f"({baseline:.6g} + (time < {start:.6g} ? 0 : {series}))/2",
                  f"rdata{leg} data{leg} out{leg} {{625*rscale}}"]
    return lines


def signal_start(terms, shift, after):
    """First zero of the series at or after the time after, so the data starts without a jump."""
    omega = 2 * math.pi / (2 * UI)
    grid = after + np.arange(0, 2 * UI, 0.05e-12)
    values = sum(amplitude * np.cos(number * omega * (grid - shift) + phase) for number, amplitude, phase in terms)
    change = np.flatnonzero(np.sign(values[1:]) != np.sign(values[:-1]))
    if change.size == 0:
        raise BlockError("path: the data waveform has no zero crossing")
    return float(grid[change[0]])


def measure_limiter(setting, front_figures, table):
    terms = harmonics(front_figures["pulse"])
    start = signal_start(terms, 0.0, 50e-12)
    stop = start + 8 * UI
    lines = head("limiter delay on the 1010 CTLE output", setting)
    lines += ["vsupply vdd 0 {vdd}",
              *data_source(terms, front_figures["common_mode"], front_figures["ctle_baseline"], start, 0.0),
              *loaded_limiter(),
              ".options klu", f".tran 1p {stop:.6g} 0 1p"]
    alters = mismatch.alter_lines(table, {"xlimiter": "xlimiter"})
    lines += control(alters, ["run", "wrdata limiter.dat v(outp) v(outn) v(din) v(dinb)"])
    _, data = simulate(setting, "\n".join(lines) + "\n", "limiter")
    delays = limiter_delays(data, setting["vdd"], front_figures["ctle_baseline"], stop - 4 * UI, stop - UI)
    return {"delay_rise": delays[0], "delay_fall": delays[1], "terms": terms}


def loaded_limiter():
    """The limiter on the CTLE outputs, with its loads and wire loads."""
    return [place("xlimiter", "limiter", {"inp": "outp", "inn": "outn", "din": "din", "dinb": "dinb",
                                          "vdd": "vdd", "vss": "0"}),
            "csamplerp outp 0 {0.5f*cscale}", "csamplern outn 0 {0.5f*cscale}",
            "cdin din 0 6f", "cdinb dinb 0 6f",
            "cw1 din 0 {1f*wire_scale}", "cw2 dinb 0 {1f*wire_scale}",
            "cw3 outp 0 {0.15f*wire_scale}", "cw4 outn 0 {0.15f*wire_scale}"]


def limiter_delays(data, vdd, baseline, start, stop):
    """CTLE-output crossing to din rising, and to dinb rising, which clocks the falling aligner."""
    time = data["time"]
    vdiff = data["v(outp)"] - data["v(outn)"] - baseline
    found = []
    for edge, output in (("rise", "v(din)"), ("fall", "v(dinb)")):
        delays = blocks.following_delays(time, vdiff, 0.0, edge, data[output], vdd / 2, "rise", start, stop, UI / 2)
        found.append(float(np.mean(delays)))
    return found


# limiter trip level over a PRBS7 run: its input coupling lets the level follow the local mean

def track_deck(setting, front_figures, table, pulse):
    symbols = np.array(tx.levels(tx.prbs7(TRACK_BITS)), dtype=float)
    grid = np.arange(0.0, TRACK_BITS * UI, TRACK_GRID)
    signal = front_figures["ctle_baseline"] + voltage.superpose(pulse, UI, symbols, grid)
    lines = head("limiter trip level over a PRBS7 run", setting)
    lines += ["vsupply vdd 0 {vdd}"]
    for leg, sign in (("p", 1), ("n", -1)):
        level = front_figures["common_mode"] + sign * signal / 2
        # a behavioural source, because each corner of a PWL voltage source is a breakpoint that
        # costs time points, about twice the CPU for the same waveform
        corners = [f"0, {level[0]:.6g}"] + [f"{TRACK_START + time:.6g}, {value:.6g}" for time, value in zip(grid, level)]
        lines.append(f"bdata{leg} data{leg} 0 v=pwl(time,")
        lines += ["+ " + ", ".join(corners[k:k + 8]) + ("," if k + 8 < len(corners) else "")
                  for k in range(0, len(corners), 8)]
        lines += ["+ )", f"rdata{leg} data{leg} out{leg} {{625*rscale}}"]
    lines += [*loaded_limiter(),
              ".options klu", f".tran 1p {TRACK_START + TRACK_BITS * UI:.6g} 0 1p"]
    alters = mismatch.alter_lines(table, {"xlimiter": "xlimiter"})
    lines += control(alters, ["run", "wrdata track.dat v(din) v(dinb)"])
    return "\n".join(lines) + "\n", symbols


def fit_time_constant(pulse, symbols, rises, falls, start, earliest):
    """Time constant of the limiter's trip level that best explains the din and dinb rising edges,
    each taken against the model's crossing of the low-passed level, and the delays and residue at it."""
    centre = voltage.prbs_eye(pulse, UI)["delay"]
    rises, falls = np.sort(np.asarray(rises, dtype=float)), np.sort(np.asarray(falls, dtype=float))

    # each change has exactly one output edge between the eye centre before it and half a UI after the
    # next one, whatever the threshold
    pairs = []
    for index in range(1, symbols.size - 1):
        if symbols[index] == symbols[index - 1] or start + (index - 1) * UI + centre < earliest:
            continue
        rising = symbols[index] > 0
        outputs = rises if rising else falls
        low = start + (index - 1) * UI + centre
        found = outputs[(outputs >= low) & (outputs < low + 1.5 * UI)]
        if found.size != 1:
            raise BlockError(f"track: {found.size} {'din' if rising else 'dinb'} rising edges after the change "
                             f"at bit {index} ({low * 1e9:.4g} ns)")
        pairs.append((index, rising, found[0]))
    if sum(rising for _, rising, _ in pairs) < 8 or sum(not rising for _, rising, _ in pairs) < 8:
        raise BlockError("track: fewer than eight edges of a kind to fit the limiter's time constant")

    def delays(constant):
        levels = model_edges.Threshold(pulse, UI, constant).levels(symbols)
        found = {True: [], False: []}
        for index, rising, edge in pairs:
            time = model_edges.crossing(pulse, UI, symbols, index, centre, levels[index - 1])
            if time is None:
                return None
            found[rising].append(edge - start - time)
        return np.array(found[True]), np.array(found[False])

    def spread(constant):
        found = delays(constant)
        return math.inf if found is None else float(np.var(found[0]) + np.var(found[1]))

    scores = np.array([spread(constant) for constant in TRACK_CONSTANTS])
    best = int(np.argmin(scores))
    if best in (0, scores.size - 1):
        raise BlockError(f"track: the best time constant lies at the end of the range tried "
                         f"({TRACK_CONSTANTS[best] * 1e9:.3g} ns)")

    # parabola through the best point and its neighbours, in quarter octaves
    low, middle, high = scores[best - 1:best + 2]
    shift = 0.5 * (low - high) / (low - 2 * middle + high) if math.isfinite(low + high) else 0.0
    constant = float(TRACK_CONSTANTS[best] * 2 ** (shift / 4))
    rise, fall = delays(constant)
    return {"time_constant": constant, "delay_rise": float(np.mean(rise)), "delay_fall": float(np.mean(fall)),
            "residue": math.sqrt((np.var(rise) + np.var(fall)) / 2)}


def measure_track(setting, front_figures, table):
    pulse = figure_file.Pulse(dt=front_figures["pulse"]["dt"], t0=front_figures["pulse"]["t0"],
                              v=np.array(front_figures["pulse"]["v"]))
    text, symbols = track_deck(setting, front_figures, table, pulse)
    _, data = simulate(setting, text, "track")
    vdd = setting["vdd"]
    rises = waveform.crossings(data["time"], data["v(din)"], vdd / 2, "rise")
    falls = waveform.crossings(data["time"], data["v(dinb)"], vdd / 2, "rise")
    return fit_time_constant(pulse, symbols, rises, falls, TRACK_START, TRACK_FROM)


# first-column flop decision against its phase edge

# the pair controller's drivers of the first-column clocks and of the update clock, whose input
# also loads din. The rest of the controller does not reach a first-column flop.
PAIR_CLOCKS = ("xrclkbn", "xrclkbp", "xrclkn", "xrclkp", "xfclkbn", "xfclkbp", "xfclkn", "xfclkp",
               "xupdatebn", "xupdatebp", "xuclkn", "xuclkp")


def pair_clocks(netlist=None):
    lines, ports = reduced("aligner_pair", "pair_clocks", lambda name: name in PAIR_CLOCKS, netlist=netlist)
    nets = {port: "0" if port == "vss" else port for port in ports}
    return [*lines, f"xpair {' '.join(nets[port] for port in ports)} pair_clocks",
            *(f"c{net} {net} 0 {{0.15f*wire_scale}}" for net in ("rclk", "rclkb", "fclk", "fclkb"))]


# din rises at 192.5 ps and falls at 257.5 ps, after a first pulse that sets every flop low
FLOP_DIN = ("vdin din_source 0 pwl(0 0 42.5p 0 57.5p {vdd} 98.5p {vdd} 113.5p 0 185p 0 200p {vdd} "
            "250p {vdd} 265p 0)")
FLOP_RISE, FLOP_FALL = 192.5e-12, 257.5e-12


def flop_deck(setting, table, rising_offsets, falling_offsets, edge_time):
    lines = head("first-column flop decision against its phase edge", setting, ["aligner_flop.sp"])
    lines += [".options klu", "vsupply vdd 0 {vdd}",
              "* din and dinb through 500 ohm, the limiter's output drivers", FLOP_DIN, "rdin din_source din 500",
              "vdinb dinb_source 0 pwl(0 {vdd} 42.5p {vdd} 57.5p 0 98.5p 0 113.5p {vdd} 185p {vdd} 200p 0 "
              "250p 0 265p {vdd})", "rdinb dinb_source dinb 500",
              "cdin din 0 {1f*wire_scale}", "cdinb dinb 0 {1f*wire_scale}", *pair_clocks(setting["netlist"]),
              "* rising phase edges as fast as the buffered phases of the path run, through 100 ohm, each flop",
              "* at its own offset from its data edge"]
    ramp = edge_time / 0.8
    places = {f"xpair.{name}": f"xaligners.xpair.{name}" for name in PAIR_CLOCKS}
    for side, clock, edge, offsets, lane_side in (("r", "rclk", FLOP_RISE, rising_offsets, "xrising"),
                                                  ("f", "fclk", FLOP_FALL, falling_offsets, "xfalling")):
        for number, offset in enumerate(offsets):
            middle = edge - offset
            lines += [f"vph{side}{number} ph{side}{number}_source 0 pwl(0 0 {middle - ramp / 2:.6g} 0 "
                      f"{middle + ramp / 2:.6g} {{vdd}})",
                      f"rph{side}{number} ph{side}{number}_source ph{side}{number} 100",
                      f"cph{side}{number} ph{side}{number} 0 {{1f*wire_scale}}",
                      place(f"xflop{side}{number}", "aligner_flop",
                            {"d": f"ph{side}{number}", "clk": clock, "clkb": f"{clock}b", "q": f"q{side}{number}",
                             "vdd": "vdd", "vss": "0"}),
                      f"cq{side}{number} q{side}{number} 0 {{0.6f*wire_scale}}"]
            places[f"xflop{side}{number}"] = f"xaligners.{lane_side}.xflop{number}"
    probes = " ".join(["v(din)", "v(dinb)",
                       *(f"v(ph{side}{number}) v(q{side}{number})" for side in "rf" for number in range(8))])
    # the run starts from zero and the first din pulse sets the flops
    body = ["tran 2p 330p uic", f"wrdata flop.dat {probes}"]
    return "\n".join(lines + control(mismatch.alter_lines(table, places), body)) + "\n"


def flop_captures(data, vdd, side, count):
    # each column is clocked by the rising edge of its own data line
    time = data["time"]
    edges = waveform.crossings(time, data["v(din)" if side == "r" else "v(dinb)"], vdd / 2, "rise")
    edges = edges[edges > 150e-12]
    if edges.size == 0:
        raise BlockError(f"flop: no {'din' if side == 'r' else 'dinb'} rising edge")
    offsets, taken = [], []
    for number in range(count):
        phase = waveform.crossings(time, data[f"v(ph{side}{number})"], vdd / 2, "rise")
        if phase.size != 1:
            raise BlockError(f"flop: phase {side}{number} crosses mid-rail {phase.size} times")
        offsets.append(edges[0] - phase[0])
        taken.append(data[f"v(q{side}{number})"][-1] > vdd / 2)
    return np.array(offsets), np.array(taken)


def measure_flop(setting, table, edge_time):
    """Each of the sixteen flops stands for its own flop of the lane, with that flop's mismatch, and
    its flip is searched by bisection, all sixteen in each run."""
    low = {side: np.full(8, FLOP_PROVISIONAL - FLOP_SPAN / 2) for side in "rf"}
    high = {side: np.full(8, FLOP_PROVISIONAL + FLOP_SPAN / 2) for side in "rf"}
    seen = {side: np.zeros((2, 8), dtype=bool) for side in "rf"}
    late = {}
    for run in range(FLOP_RUNS):
        trial = {side: (low[side] + high[side]) / 2 for side in "rf"}
        _, data = simulate(setting, flop_deck(setting, table, trial["r"], trial["f"], edge_time), "flop")
        for side in "rf":
            offsets, taken = flop_captures(data, setting["vdd"], side, 8)
            low[side], high[side] = blocks.narrow(low[side], high[side], trial[side], taken)
            seen[side][0] |= ~taken
            seen[side][1] |= taken

            # din reaches mid-rail later than its source, so the offsets aimed at are corrected by the
            # offsets measured
            late[side] = offsets - trial[side]
    found = {}
    for side in "rf":
        if not seen[side].all():
            raise BlockError(f"flop: a flop of the {'rising' if side == 'r' else 'falling'} column does not flip "
                             f"within {FLOP_SPAN * 1e12:.0f} ps of {FLOP_PROVISIONAL * 1e12:.0f} ps")
        flips = (low[side] + high[side]) / 2 + late[side]
        found[side] = float(np.mean(flips))
        found[side + "_spread"] = float(np.ptp(flips))
    return found


# held-select clock cases: phase buffers, gating and merge, interpolator, converter, sampler and the
# demux's divider

def divider(netlist=None):
    """The demux less its capture and retime flops, with the names of the instances it keeps. Those
    flops load only the divider's outputs and the held sampler output, not clk: dropping them moved no
    clock case figure by more than 0.01 ps or 0.01 duty points at tt and ss_cold."""
    lines, ports = reduced("demux", "demux_divider", lambda name: not re.match(r"x[cr]\d", name), netlist=netlist)
    nets = {"clk": "clk", "clk2g": "clk2g", "rst": "reset", "vdd": "vdd_rx", "vss": "0"}
    unknown = [port for port in ports if port not in nets]
    if unknown or "clk" not in ports:
        raise BlockError(f"the demux's divider has ports {', '.join(ports)}, not the clock, reset and supplies")
    kept = [line.split()[0].lower() for line in lines[1:-1] if line[0].lower() == "x"]
    return [*lines, f"xdemux {' '.join(nets[port] for port in ports)} demux_divider"], kept


def divider_start(vdd, lines):
    """The reset state a = b = 1 of the divider whose lines divider() gave, as the Newton start of a
    clock deck's operating point."""
    found = {node for line in lines[1:-2] if line[0].lower() == "x" for node in nodes(line)}
    if not {"a", "b"} <= found:
        raise BlockError("the demux's divider no longer has the counter nodes a and b that reset sets")
    return f".nodeset v(xdemux.a)={vdd:.6g} v(xdemux.b)={vdd:.6g}"


def clock_case(setting, number, rising, falling, phases):
    counter = divider(setting["netlist"])[0]
    nets = {"vss": "0"}
    lines = []
    for k in range(8):
        lines.append(place(f"xbuffer{k}", "phase_buffer", {**nets, "in": f"ph{k}", "out": f"c{k}", "vdd": "vdd_ck"}))
    for side, pick, cc in (("r", rising, "ccr"), ("f", falling, "ccf")):
        for k in range(8):
            lines += held(f"heldb{side}{k}_{number}", int(k != pick))
        merge = {**nets, "vdd": "vdd_ck", "cc": cc, "ccb": f"{cc}b",
                 **{f"c{k}": f"c{k}" for k in range(8)}, **{f"heldb{k}": f"heldb{side}{k}_{number}" for k in range(8)}}
        lines.append(place(f"xmerge{side}", "aligner_merge", merge))
    lines += [place("xinterpolator", "interpolator", {**nets, "ap": "ccrb", "an": "ccr", "bp": "ccfb", "bn": "ccf",
                                                      "outp": "clkp", "outn": "clkn", "bias": "bias_interp",
                                                      "vdd": "vdd_ck"}),
              place("xconverter", "cml_to_cmos", {**nets, "inp": "clkp", "inn": "clkn", "clk": "clk", "clkb": "clkb",
                                                   "vdd": "vdd_ck"}),
              place("xsampler", "sampler", {**nets, "inp": "datap", "inn": "datan", "clk": "clk", "q": "d", "qb": "db",
                                            **{f"trim{k}": "0" for k in range(6)}, "vdd": "vdd_rx"}),
              *counter]
    lines += [f"cw{k} c{k} 0 {{1f*wire_scale}}" for k in range(8)]
    lines += [f"cw{net} {net} 0 {{1f*wire_scale}}" for net in ("ccr", "ccrb", "ccf", "ccfb", "clkp", "clkn", "clk", "clkb")]
    lines += [f"cw{net} {net} 0 {{0.15f*wire_scale}}" for net in ("d", "db", "clk2g")]
    text = "\n".join(head(f"sampling clock with held selects {rising} and {falling}", setting) + [
        "vck vdd_ck 0 pwl(0 0 50p {vdd})", "vfe vdd_fe 0 {vdd}", "vrx vdd_rx 0 {vdd}",
        f"vvref vref_source 0 {VREF}", "rvref vref_source vref 1k",
        place("xbias", "bias", {**nets, "vref": "vref", "bias_ctle": "bias_ctle", "bias_interp": "bias_interp",
                                "vdd": "vdd_fe"}),
        "cbias bias_ctle 0 {0.15f*wire_scale}", "cwbias bias_interp 0 {0.15f*wire_scale}",
        "* sampler input held a little above its trip point",
        "vdatap data_sourcep 0 0.455", "vdatan data_sourcen 0 0.445",
        "rdatap data_sourcep datap 1k", "rdatan data_sourcen datan 1k",
        "* divider held in reset until the clock runs. Reset forces a = b = 1, and the operating point",
        "* starts its Newton search there: from zero, gmin and source stepping both failed at ss_cold with",
        "* the sampler's trim pair on one ladder output (doc/failures.rst, clock deck operating point)",
        "vreset reset_source 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0)", "rreset reset_source reset 1k",
        divider_start(setting["vdd"], counter),
        *phases, *lines])
    return text


def clock_places(netlist=None):
    places = {f"xbuffer{k}": f"xbuffer{k}" for k in range(8)}
    places.update({"xmerger": "xaligners.xrising.xmerge", "xmergef": "xaligners.xfalling.xmerge",
                   "xbias": "xbias", "xinterpolator": "xinterpolator", "xconverter": "xconverter",
                   "xsampler": "xsampler"})
    places.update({f"xdemux.{name}": f"xdemux.{name}" for name in divider(netlist)[1]})
    return places


def measure_clock(setting, table):
    phases, options = lane_pieces(setting, CLOCK_STOP)
    vdd = setting["vdd"]
    duties, delays, buffers = [], [], []
    for number, (rising, falling) in enumerate(CLOCK_CASES):
        text = clock_case(setting, number, rising, falling, phases)
        lines = text.splitlines() + options
        probes = " ".join(["v(clk)", "v(ph0)", "v(c0)", *(f"v(ph{k})" for k in sorted({rising, falling}) if k)])
        lines += control(mismatch.alter_lines(table, clock_places(setting["netlist"])),
                         ["run", f"wrdata clock_{number}.dat {probes}"])
        _, data = simulate(setting, "\n".join(lines) + "\n", f"clock_{number}")
        time = data["time"]
        duties.append(blocks.duty(time, data["v(clk)"], vdd / 2, CLOCK_MEASURE, CLOCK_STOP))
        clock = waveform.crossings(time, data["v(clk)"], vdd / 2, "rise")
        clock = clock[clock >= CLOCK_MEASURE]
        first = waveform.crossings(time, data[f"v(ph{rising})"], vdd / 2, "rise")
        second = waveform.crossings(time, data[f"v(ph{falling})"], vdd / 2, "rise")
        delays.append(blocks.latency(clock, first[first >= CLOCK_MEASURE - UI], second[second >= CLOCK_MEASURE - UI], UI))
        buffers.append(float(np.mean(blocks.following_delays(time, data["v(ph0)"], vdd / 2, "rise", data["v(c0)"], vdd / 2,
                                                             "rise", CLOCK_MEASURE, CLOCK_STOP, UI / 2))))
        rises = waveform.crossings(time, data["v(ph0)"], vdd / 2, "rise")
        phase0 = blocks.circular_mean(rises[rises >= CLOCK_MEASURE], UI)
    errors = [float(blocks.wrap(delay - delays[0], UI) / UI) for delay in delays]
    return {"duty_pct": blocks.worst_from_half(duties), "phase_error_ui": errors, "duties": duties,
            "latencies": delays, "buffer_delay": float(np.mean(buffers)), "phase0": phase0}


# the loaded run: limiter, phase buffers, both aligners, interpolator, converter, sampler and demux

FRONT_END = ("xterm", "xctle1", "xctle2")


def path_subckt():
    """The lane subcircuit less its termination and CTLE stages, with the CTLE outputs as ports."""
    lines = mismatch.logical_lines((CIRCUITS / "lane.sp").read_text())
    words = lines[0].split()
    if words[:2] != [".subckt", "lane"] or not lines[-1].lower().startswith(".ends"):
        raise BlockError("circuits/lane.sp no longer holds the lane subcircuit alone")
    outer = [word for word in words[2:] if "=" not in word]
    kept = [line for line in lines[1:-1] if line.split()[0].lower() not in FRONT_END]
    instances = [line.split() for line in kept if line.lower().startswith("x")]
    used = {net for words in instances for net in words[1:-1]}
    kept = [line for line in kept if not line.lower().startswith("c") or line.split()[1] in used]
    names = [words[0].lower() for words in instances]
    return [".subckt clock_path " + " ".join(outer + ["outp", "outn"]), *kept, ".ends clock_path"], outer, names


def path_nets(outer, code, presets):
    """Sources for every port of the lane that the path run drives, and the line that places it."""
    levels = {"cal_en": 0}
    for prefix, value, width in (("term", code["term"], 5), ("trim", code["trim"] & 0x3F, 6), ("off", 0, 4),
                                 ("ctrim", code.get("ctle_trim", 0), 2), ("prer", 1 << presets[0], 8),
                                 ("pref", 1 << presets[1], 8)):
        for bit in range(width):
            levels[f"{prefix}{bit}"] = (value >> bit) & 1
    supplies = {"vdd_fe": "vfe", "vdd_ck": "vck", "vdd_rx": "vrx"}
    lines, nets = [], []
    for port in outer:
        if port in levels:
            lines += held(port, levels[port])
        elif port in ("padp", "padn"):
            lines.append(f"r{port} {port} 0 1k")
        elif port == "vss":
            port = "0"
        elif port == "demux_reset":
            port = "load"
        elif not (port in supplies or port in ("vref", "load", "clk2g", "detect") or re.fullmatch(r"(ph|q|selr|self)\d", port)):
            raise BlockError(f"the path run does not know what drives lane port {port}")
        nets.append(port)
    return lines, nets


def placement(clock, limiter, pointer):
    """Time shift of the 1010 waveform that puts rising din edges in the window of pointer, and the falling
    ones as far inside their own window. The limiter's idle offset moves falling din edges about half a
    step ahead of rising ones, so the two sit either side of the window's middle, half their skew apart."""
    phase0 = clock["phase0"]
    decision = FLOP_PROVISIONAL + clock["buffer_delay"]
    omega = 2 * math.pi / (2 * UI)
    grid = np.arange(0, 2 * UI, 0.05e-12)
    values = sum(amplitude * np.cos(number * omega * grid + phase) for number, amplitude, phase in limiter["terms"])
    rising = grid[np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))]
    falling = grid[np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))]
    if rising.size != 1 or falling.size != 1:
        raise BlockError(f"path: the 1010 waveform crosses {rising.size} times upwards and {falling.size} times "
                         "downwards a period")
    skew = (falling[0] + limiter["delay_fall"] - rising[0] - limiter["delay_rise"] + UI / 2) % UI - UI / 2
    target = phase0 + (pointer + 0.5) * STEP + decision - skew / 2
    return float((target - rising[0] - limiter["delay_rise"]) % UI)


def settled_pointer(edge, phase0, decision):
    column = aligner.capture(edge, phase0, decision, UI)
    stable = [k for k in range(8) if column[k] and not column[(k + 1) % 8]]
    if len(stable) != 1:
        raise BlockError(f"path: the capture {column} holds {len(stable)} one-to-zero boundaries")
    return stable[0]


def measure_path(setting, code, table, front_figures, clock, limiter):
    subckt, outer, names = path_subckt()
    pointer = code["preset_rising"]
    shift = placement(clock, limiter, pointer)
    start = signal_start(limiter["terms"], shift, PATH_DATA)
    omega = 2 * math.pi / (2 * UI)
    grid = start + np.arange(0, 2 * UI, 0.05e-12)
    values = sum(amplitude * np.cos(number * omega * (grid - shift) + phase) for number, amplitude, phase in limiter["terms"])
    falling = grid[np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))][0] + limiter["delay_fall"]
    presets = (pointer, settled_pointer(falling, clock["phase0"], FLOP_PROVISIONAL + clock["buffer_delay"]))
    sources, nets = path_nets(outer, code, presets)
    phases, options = lane_pieces(setting, PATH_STOP)

    lines = head("clock path under load, from the CTLE outputs to the sampling clock", setting,
                 ["aligner.sp", "aligners.sp"])
    lines += [*subckt, "", "* supplies; the clock supply ramps up from zero as in the lane",
              "vfe vdd_fe 0 {vdd}", "vck vdd_ck 0 pwl(0 0 50p {vdd})", "vrx vdd_rx 0 {vdd}",
              f"vvref vref_source 0 {VREF}", "rvref vref_source vref 1k", *sources,
              "* load held until the data edges arrive",
              f"vload load_source 0 pwl(0 {{vdd}} {PATH_RELEASE:.4g} {{vdd}} {PATH_RELEASE + 20e-12:.4g} 0)",
              "rload load_source load 1k", "* bench phases as in the lane", *phases,
              "* CTLE outputs for a 1010 pattern, from the pulse response, through the CTLE loads",
              *data_source(limiter["terms"], front_figures["common_mode"], front_figures["ctle_baseline"], start, shift),
              "xpath " + " ".join(nets + ["outp", "outn"]) + " clock_path",
              *(f"cq{n} q{n} 0 {{2f*wire_scale}}" for n in range(4)),
              *options, *NO_OP_ITERATION, *PATH_TOLERANCES]
    probes = ["v(outp)", "v(outn)", "v(xpath.din)", "v(xpath.dinb)", "v(xpath.clk)", *(f"v(ph{k})" for k in range(8)),
              *(f"v(xpath.c{k})" for k in range(8)), *(f"v(sel{side}{k})" for side in "rf" for k in range(7, -1, -1)),
              "i(vfe)", "i(vck)", "i(vrx)"]
    places = {f"xpath.{name}": name for name in names}
    lines += control(mismatch.alter_lines(table, places), ["run", "wrdata path.dat " + " ".join(probes)])
    _, data = simulate(setting, "\n".join(lines) + "\n", "path")
    return path_figures(data, setting["vdd"], front_figures["ctle_baseline"], presets, shift)


def selects_at(data, instant, vdd):
    time = data["time"]
    levels = [waveform.sample(time, data[f"v(sel{side}{k})"], instant) for side in "rf" for k in range(7, -1, -1)]
    found = onehot.onehot_index(levels[:8], vdd / 2), onehot.onehot_index(levels[8:], vdd / 2)
    if -1 in found:
        raise BlockError(f"path: a select is not one-hot at {instant:.4g} s")
    return found


def path_figures(data, vdd, baseline, presets, shift):
    time = data["time"]
    window = (PATH_MEASURE, time[-1] - 1e-12)

    # selects must hold still over the measured window
    selects = selects_at(data, window[0], vdd)
    last = selects_at(data, window[1], vdd)
    if selects != last:
        raise BlockError(f"path: the selects moved from {selects} to {last} in the measured window")

    # bench phase 0 and the phase buffer delay
    rises = waveform.crossings(time, data["v(ph0)"], vdd / 2, "rise")
    phase0 = blocks.circular_mean(rises[rises >= window[0]], UI)
    buffer, edge = [], []
    for k in range(8):
        buffer += list(blocks.following_delays(time, data[f"v(ph{k})"], vdd / 2, "rise", data[f"v(xpath.c{k})"],
                                               vdd / 2, "rise", window[0], window[1] - UI / 2, UI / 2))
        edge += list(blocks.following_delays(time, data[f"v(xpath.c{k})"], 0.1 * vdd, "rise", data[f"v(xpath.c{k})"],
                                             0.9 * vdd, "rise", window[0], window[1] - UI / 2, UI / 2))
    buffer = float(np.mean(buffer))

    # limiter under its real load
    rise, fall = limiter_delays({"time": time, "v(outp)": data["v(outp)"], "v(outn)": data["v(outn)"],
                                 "v(din)": data["v(xpath.din)"], "v(dinb)": data["v(xpath.dinb)"]},
                                vdd, baseline, window[0], window[1] - UI / 2)

    # sampling clock after the mean of the two selected phases, offset 0
    rotated = aligner.rotate(*selects, 0)
    clock = waveform.crossings(time, data["v(xpath.clk)"], vdd / 2, "rise")
    clock = clock[(clock >= window[0]) & (clock < window[1])]
    first = waveform.crossings(time, data[f"v(ph{rotated[0]})"], vdd / 2, "rise")
    second = waveform.crossings(time, data[f"v(ph{rotated[1]})"], vdd / 2, "rise")

    # the converter's self-bias is still settling at the end of the run, so the latency is the limit of
    # its last three cycles
    each = blocks.latencies(clock, first[first >= window[0] - UI], second[second >= window[0] - UI], UI)
    latency = blocks.settled(each, LATENCY_NOISE) % UI or UI

    supplies = [(vdd, data[f"i({name})"]) for name in ("vfe", "vck", "vrx")]
    spent = energy.energy_per_bit(time, supplies, window[0], window[1], 1 / UI)
    return {"phase0": phase0, "phase_edge": float(np.mean(edge)), "latency": latency,
            "latency_cycles": [float(value) for value in each], "selects": list(selects), "presets": list(presets),
            "buffer_delay": buffer, "limiter": {"delay_rise": rise, "delay_fall": fall}, "pj_per_bit": spent,
            "shift": shift}


# the model and the codes it is run with

def trained_codes(path, code):
    """The C training cases on this corner's figures, printed, and the codes of its cold training. The
    libraries are built from the sources into the bench folder, because benches share no build. Where the
    cold training does not lock, the lane's fixed codes stay and training_failures shows the miss."""
    from sw import train
    try:
        build = train.build_libraries(Path(path).parent / "sw")
        lines, rows, trained = train.bench(path, code.get("ctle_trim", 0), build)
    except train.TrainingError as problem:
        raise BlockError(f"training: {problem}") from None
    for line in lines:
        print(line)
    if trained is None:
        print("slice: cold training did not lock, so the model rows use the lane's fixed codes", file=sys.stderr)
        return code, rows
    return {**code, **trained}, rows


def model_rows(path, code):
    figures = figure_file.load(path)
    codes, rows = trained_codes(path, code)
    return {**rows, **budget.run(figures, {name: codes[name] for name in budget.CODE_NAMES})}


def agreement(model, lane_value):
    """Model against transistors, in percent of the transistor figure."""
    if not np.isfinite(model) or not np.isfinite(lane_value) or lane_value == 0:
        return float("inf")
    return 100 * abs(model - lane_value) / abs(lane_value)


def lane_rows(setting, path, code):
    """The whole transistor lane from the trained codes, with the lane's own mismatch draw, and the
    model run at the same codes beside it."""
    figures = figure_file.load(path)
    codes, training = trained_codes(path, code)
    predicted = budget.run(figures, {name: codes[name] for name in budget.CODE_NAMES})
    alters = mismatch.alter_lines(mismatch.draw(DRAW), {"xlane": ""})
    measured = lane.run(setting["corner"], setting["vdd"], codes, alters)
    rows = {**{f"model_{name}": value for name, value in training.items()}, **measured}
    rows["eye_agreement_pct"] = agreement(predicted["eye_height_mv"], measured["eye_height_mv"])
    rows["margin_agreement_pct"] = agreement(predicted["sampling_margin_ui"], measured["sampling_margin_ui"])
    rows["instant_agreement_ui"] = timing.distance(measured["instant_ps"] * 1e-12, predicted["instant_ps"] * 1e-12, UI)
    for name in ("eye_height_mv", "eye_width_13mv_ui", "sampling_phase_ui", "sampling_margin_ui", "timing_margin_ui",
                 "instant_offset_ui", "instant_ps", "select_rising", "select_falling", "errors"):
        rows[f"model_{name}"] = predicted[name]
    for name in ("term", "trim", "offset", "ctle_trim", "preset_rising", "preset_falling"):
        rows[f"code_{name}"] = codes[name]
    return rows


# the block stage

def block_stage(setting):
    code = codes(setting["corner"])
    table = mismatch.draw(DRAW)
    began = spice.spent
    front_figures = measure_pulse(setting, code, table)
    ctle = measure_ctle(setting, code, table)
    sampler = measure_sampler(setting, ctle, table)
    term_cal = measure_term_cal(setting, code, table)
    clock = measure_clock(setting, table)
    limiter = measure_limiter(setting, front_figures, table)
    track = measure_track(setting, front_figures, table)
    path = measure_path(setting, code, table, front_figures, clock, limiter)
    flop = measure_flop(setting, table, path["phase_edge"])
    path["decision"] = flop["r"] + path["buffer_delay"]
    path["decision_fall"] = flop["f"] + path["buffer_delay"]
    cpu = spice.spent - began

    figures = {
        "corner": setting["corner"], "vdd": setting["vdd"], "temp": setting["temp"],
        "wire_scale": setting["wire_scale"], "ui": UI,
        "generated_by": f"python3 benches/slice.py model, corner {setting['corner']}",
        "mismatch_seed": DRAW,
        "pulse": front_figures["pulse"],
        "ctle_baseline": front_figures["ctle_baseline"],
        "ctle_short_pass": ctle["short_pass"],
        "limiter": {**path["limiter"], "time_constant": track["time_constant"]},
        "path": {key: path[key] for key in ("phase0", "decision", "decision_fall", "latency", "selects")},
        "clock": {"duty_pct": clock["duty_pct"], "phase_error_ui": clock["phase_error_ui"]},
        "sampler": {key: sampler[key] for key in ("offset", "trim_step", "trim_codes", "trim_offset", "aperture",
                                                  "sensitivity", "aperture_delay")},
        "term_cal": term_cal,
        "energy": {"pj_per_bit": front_figures["front_power"] * UI * 1e12 + path["pj_per_bit"]},
    }
    folder = Path(setting["folder"])
    (folder / "figures.json.part").write_text(json.dumps(figures, indent=1) + "\n")
    (folder / "figures.json.part").replace(folder / "figures.json")

    rows = {
        "pulse_peak_mv": front_figures["peak"] * 1e3,
        "pulse_asymmetry_pct": front_figures["asymmetry"] * 100,
        "pulse_tail_pct": front_figures["tail"] * 100,
        "ctle_baseline_mv": front_figures["ctle_baseline"] * 1e3,
        "limiter_rise_ps": path["limiter"]["delay_rise"] * 1e12,
        "limiter_fall_ps": path["limiter"]["delay_fall"] * 1e12,
        "limiter_time_constant_ns": track["time_constant"] * 1e9,
        "limiter_track_rise_ps": track["delay_rise"] * 1e12,
        "limiter_track_fall_ps": track["delay_fall"] * 1e12,
        "limiter_track_residue_ps": track["residue"] * 1e12,
        "phase0_ps": path["phase0"] * 1e12,
        "decision_ps": path["decision"] * 1e12,
        "decision_fall_ps": path["decision_fall"] * 1e12,
        "buffer_delay_ps": path["buffer_delay"] * 1e12,
        "phase_edge_ps": path["phase_edge"] * 1e12,
        "decision_spread_ps": flop["r_spread"] * 1e12,
        "decision_fall_spread_ps": flop["f_spread"] * 1e12,
        "latency_ps": path["latency"] * 1e12,
        "path_select_rising": path["selects"][0],
        "path_select_falling": path["selects"][1],
        "path_preset_rising": path["presets"][0],
        "path_preset_falling": path["presets"][1],
        "block_duty_pct": clock["duty_pct"],
        **{f"block_phase_error_{k}_ui": value for k, value in enumerate(clock["phase_error_ui"])},
        "sampler_offset_mv": sampler["offset"] * 1e3,
        "sampler_trim_step_mv": sampler["trim_step"] * 1e3,
        "ctle_shorted_mv": ctle["shorted"] * 1e3,
        "ctle_short_pass_pct": ctle["short_pass"] * 100,
        "aperture_ps": sampler["aperture"] * 1e12,
        "aperture_delay_ps": sampler["aperture_delay"] * 1e12,
        "sensitivity_mv": sampler["sensitivity"] * 1e3,
        "term_cal_flips": sum(1 for a, b in zip(term_cal["cmp"], term_cal["cmp"][1:]) if a != b),
        "block_pj_per_bit": figures["energy"]["pj_per_bit"],
        "mismatch_seed": DRAW,
        "blocks_cpu_s": cpu,
    }
    for name, value in rows.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return folder / "figures.json", code


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    try:
        if mode in ("model", "lane"):
            setting = corner()
            path, code = block_stage(setting)
            rows = model_rows(path, code) if mode == "model" else lane_rows(setting, path, code)
            for name, value in rows.items():
                print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
            print(f"cpu_s = {spice.process_seconds():.1f}")
        elif mode == "collect":
            collect(*sys.argv[2:])
        else:
            raise BlockError("usage: slice.py model | lane | collect FIGURES OUT COMMAND")
    except (BlockError, blocks.MeasureError, mismatch.NetlistError, ValueError) as problem:
        sys.exit(f"slice: {problem}")


def collect(source, target, command):
    """Copy a corner's figures into a committed test input, validated and marked with its command."""
    figure_file.load(source)
    data = json.loads(Path(source).read_text())
    Path(target).write_text(json.dumps({"generated_by": command, **{key: value for key, value in data.items()
                                                                    if key != "generated_by"}}, indent=1) + "\n")


if __name__ == "__main__":
    main()

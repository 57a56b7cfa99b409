#!/usr/bin/env python3
"""Pointer hold on an idle line: limiter, signal detect, both aligners' flop columns, pointer registers and
the pair controller, fed with data, an idle line and data again."""

import argparse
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
STEP = UI / 8
EDGE = 30e-12
COMMON_MODE = 0.45
SWING_MVPPD = 120.0

# line plan, from the first data edge at 0
IDLE_START = 20 * UI
DATA_RETURN = 52 * UI
STOP = 70 * UI
LOAD_RELEASE = 0.3e-9

# pointers preset at their lock at tt, where din rises between phases 0 and 1; the pattern starts 64
# bits into PRBS7, where its first 20 bits hold seven rising edges
PRESET = 0
PATTERN_OFFSET = 64

# while detect is low the bench drives din with seeded noise edges, because the limiter holds din
# low on an idle line and a quiet din would never test the hold
NOISE_SEED = mismatch.SEED
NOISE_MEAN = 90e-12
NOISE_SHORTEST = 30e-12
NOISE_EDGE = 10e-12

SIDES = ("rising", "falling")

# longest time a pointer may spend between two one-hot values in one move
MOVE_TIME = 60e-12

# quiet idle: din rests at the limiter's own idle output with no edge, and the run starts from the
# levels that the pointer check and the repair flop leak to over a long idle. The preset register
# is rewritten two steps from the lock after load, so a repair on the return of data would show as
# a jump of two steps
QUIET_RETURN = 1.0e-9
QUIET_STOP = QUIET_RETURN + 28 * UI
QUIET_PRESET = (PRESET + 2) % 8
QUIET_PRESET_MOVE = 0.5e-9
LEAKED_LOW = ("xpair.check", "xpair.mendm")
LEAKED_HIGH = ("xpair.mendb", "xpair.mend")


class IdleError(ValueError):
    pass


def phase_sources():
    """Bench phases as in the aligner benches: phase k rises through mid-rail at k steps plus 6 ps."""
    lines = []
    for k in range(8):
        centre = k * STEP + 6e-12
        start = (centre - 2 * STEP) % UI
        lines.append(f"bph{k} source{k} 0 v=time < {start:.6g} ? 0 : "
                     f"{{vdd}}/2*(1+tanh(4.6*sin(5.026548246e+10*(time-{centre:.6g})))/0.9997979416)")
        lines.append(f"rph{k} source{k} ph{k} 100")
        lines.append(f"xbuffer{k} ph{k} c{k} vdd 0 phase_buffer")
        lines.append(f"cwphase{k} c{k} 0 {{1f*wire_scale}}")
    return lines


def swing_points(quiet=False):
    if quiet:
        return [(0.0, 0.0), (QUIET_RETURN - EDGE / 2, 0.0), (QUIET_RETURN + EDGE / 2, SWING_MVPPD),
                (QUIET_STOP, SWING_MVPPD)]
    return [(0.0, SWING_MVPPD), (IDLE_START - EDGE / 2, SWING_MVPPD), (IDLE_START + EDGE / 2, 0.0),
            (DATA_RETURN - EDGE / 2, 0.0), (DATA_RETURN + EDGE / 2, SWING_MVPPD), (STOP, SWING_MVPPD)]


def pattern_points(count, offset=PATTERN_OFFSET):
    """PRBS7 from bit offset as +1 and -1 with linear edges of EDGE centred on the bit boundaries."""
    levels = tx.levels(tx.prbs7(count + offset)[offset:])
    points = [(0.0, levels[0])]
    for index in range(1, count):
        if levels[index] != levels[index - 1]:
            points.append((index * UI - EDGE / 2, levels[index - 1]))
            points.append((index * UI + EDGE / 2, levels[index]))
    points.append((count * UI, levels[-1]))
    return points


def noise_edges(seed=NOISE_SEED, start=IDLE_START, stop=STOP):
    """Toggle times of the noise on din: exponential gaps of NOISE_MEAN, none under NOISE_SHORTEST."""
    generator = np.random.default_rng(seed)
    times = []
    now = start
    while True:
        now += NOISE_SHORTEST + generator.exponential(NOISE_MEAN - NOISE_SHORTEST)
        if now >= stop:
            return times
        times.append(now)


def noise_points(edges, vdd_name="{vdd}"):
    level = 0
    points = [("0", "0")]
    for time in edges:
        points.append((f"{time:.6e}", vdd_name if level else "0"))
        level = 1 - level
        points.append((f"{time + NOISE_EDGE:.6e}", vdd_name if level else "0"))
    return points


def pwl(name, node, points):
    pairs = [f"{time} {value}" for time, value in points]
    rows = [" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    if len(rows) == 1:
        return [f"{name} {node} 0 pwl({rows[0]})"]
    return [f"{name} {node} 0 pwl({rows[0]}", *(f"+ {row}" for row in rows[1:-1]), f"+ {rows[-1]})"]


def column_cell():
    """First and second column and pointer register of one aligner, wired and loaded as in aligner."""
    lines = [".subckt idle_column clk clkb uclk updateb masteron masteronb slaveon slaveonb c7 c6 c5 c4 c3 c2 c1 c0",
             "+ load stay up down pre7 pre6 pre5 pre4 pre3 pre2 pre1 pre0 early late",
             "+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 selb7 selb6 selb5 selb4 selb3 selb2 selb1 selb0 vdd vss"]
    for k in range(7, -1, -1):
        lines.append(f"xflop{k} c{k} clk clkb captured{k} vdd vss aligner_flop")
    for k in range(7, -1, -1):
        lines.append(f"xretime{k} captured{k} uclk updateb retimed{k} vdd vss aligner_retime")
    for k in range(7, -1, -1):
        below, above, nextbit = (k - 1) % 8, (k + 1) % 8, (k + 1) % 8
        lines.append(f"xpointer{k} pre{k} sel{below} sel{above} load stay up down")
        lines.append(f"+ masteron masteronb slaveon slaveonb retimed{k} retimed{nextbit} early late sel{k} selb{k} "
                     "vdd vss aligner_register")
    for k in range(8):
        lines.append(f"cwc{k} captured{k} vss {{0.15f*wire_scale}}")
        lines.append(f"cwr{k} retimed{k} vss {{0.15f*wire_scale}}")
    lines.append(".ends idle_column")
    return lines


def aligner_lines(hold, din="dinal", dinb="dinbal"):
    pair_nets = ("rclk rclkb fclk fclkb uclk updateb masteron masteronb slaveon slaveonb loadb loading off3b off2b off1b "
                 "advr advrb advf advfb upr uprb downr downrb stayr stayrb upf upfb downf downfb stayf stayfb")
    detect = "detect" if hold else "vdd"
    selr = " ".join(f"selr{k}" for k in range(7, -1, -1))
    selbr = " ".join(f"selbr{k}" for k in range(7, -1, -1))
    self_ = " ".join(f"self{k}" for k in range(7, -1, -1))
    selbf = " ".join(f"selbf{k}" for k in range(7, -1, -1))
    phases = " ".join(f"c{k}" for k in range(7, -1, -1))
    lines = [f"xpair {din} {dinb} load {detect} 0 0 0 0 earlyr later earlyf latef {selr}",
             f"+ {selbr}", f"+ {self_} {selbf}", f"+ {pair_nets} vdd 0 aligner_pair",
             "xrising rclk rclkb uclk updateb masteron masteronb slaveon slaveonb " + phases,
             "+ loading stayr upr downr " + " ".join(f"prer{k}" for k in range(7, -1, -1)) + " earlyr later",
             f"+ {selr} {selbr} vdd 0 idle_column",
             "xfalling fclk fclkb uclk updateb masteron masteronb slaveon slaveonb " + phases,
             "+ loading stayf upf downf " + " ".join(f"pref{k}" for k in range(7, -1, -1)) + " earlyf latef",
             f"+ {self_} {selbf} vdd 0 idle_column"]
    for index, net in enumerate(pair_nets.split() + ["earlyr", "later", "earlyf", "latef"]):
        lines.append(f"cwpair{index} {net} 0 {{0.15f*wire_scale}}")
    for side in ("r", "f"):
        for k in range(8):
            lines.append(f"cwsel{side}{k} sel{side}{k} 0 {{0.15f*wire_scale}}")
            lines.append(f"cwselb{side}{k} selb{side}{k} 0 {{0.15f*wire_scale}}")
    return lines


def mismatch_alters():
    """The lane's own draw on the limiter, signal detect and aligner devices."""
    places = {"xlimiter": "xlimiter", "xdetect": "xdetect", "xpair": "xaligners.xpair"}
    places.update({f"xbuffer{k}": f"xbuffer{k}" for k in range(8)})
    for side in SIDES:
        for cell in ("xflop", "xretime", "xpointer"):
            places.update({f"x{side}.{cell}{k}": f"xaligners.x{side}.{cell}{k}" for k in range(8)})
    return mismatch.alter_lines(mismatch.draw(top="lane"), places)


# gear stops with 'timestep too small' at ff_cold at 0.42 ns (doc/failures.rst), so a run that stops
# under gear is taken again with trapezoidal integration. Without a path to ground on every node both
# methods stall during the idle line; 1 Tohm gives one and leaks a dynamic node's 1 fF over a
# millisecond, far slower than the devices themselves
METHODS = ("method=gear", "method=trap")
SHUNT = "rshunt=1e12"


def preset_lines(quiet):
    """Preset inputs through 1k; in the quiet case the lock's bits swap with QUIET_PRESET's after load."""
    lines = []
    move = f"{QUIET_PRESET_MOVE - 10e-12:.6e} {{vdd}} {QUIET_PRESET_MOVE + 10e-12:.6e}"
    for side in ("r", "f"):
        for k in range(8):
            if quiet and k == PRESET:
                lines.append(f"vpre{side}{k} presource{side}{k} 0 pwl(0 {{vdd}} {move} 0)")
            elif quiet and k == QUIET_PRESET:
                lines.append(f"vpre{side}{k} presource{side}{k} 0 pwl(0 0 {move.replace('{vdd}', '0')} {{vdd}})")
            else:
                lines.append(f"vpre{side}{k} presource{side}{k} 0 {'{vdd}' if k == PRESET else '0'}")
            lines.append(f"rpre{side}{k} presource{side}{k} pre{side}{k} 1k")
    return lines


def deck(header, netlist, rest, alters, hold=True, method=0, quiet=False, vdd=None):
    stop = QUIET_STOP if quiet else STOP
    count = int(round(stop / UI))
    title = ("quiet idle line, then data, from a leaked pointer check and repair flop" if quiet else
             "idle line between data, pointers held by the signal detect")
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', "", *column_cell(), "",
             "vsupply vdd 0 {vdd}", "", "* bench phases and phase buffers", *phase_sources(), "",
             "* swing in volts ppd, times a +-1 prbs7 pattern, at the ctle output impedance"]
    lines += pwl("vswing", "swing", [(f"{time:.6e}", f"{value * 1e-3:.6g}") for time, value in swing_points(quiet)])
    lines += pwl("vpattern", "pattern", [(f"{time:.6e}", f"{value:g}") for time, value in pattern_points(count)])
    lines += [f"bsourcep sourcep 0 v={COMMON_MODE}+v(swing)*v(pattern)/4",
              f"bsourcen sourcen 0 v={COMMON_MODE}-v(swing)*v(pattern)/4",
              "rsourcep sourcep outp {625*rscale}", "rsourcen sourcen outn {625*rscale}",
              "csourcep outp 0 {3f*cscale}", "csourcen outn 0 {3f*cscale}",
              "csamplerp outp 0 {0.5f*cscale}", "csamplern outn 0 {0.5f*cscale}",
              "cwoutp outp 0 {0.15f*wire_scale}", "cwoutn outn 0 {0.15f*wire_scale}", "",
              "* limiter and signal detect on the ctle outputs",
              "xlimiter outp outn din dinb vdd 0 limiter",
              "xdetect outp outn detect vdd 0 signal_detect",
              "cdin din 0 {1f*wire_scale}", "cdinb dinb 0 {1f*wire_scale}",
              "cdetect detect 0 {1f*wire_scale}", ""]
    if not quiet:
        lines += ["* seeded noise edges replace din and dinb while detect is low, through the limiter's driver",
                  "* resistance"]
        lines += pwl("vnoise", "noise", noise_points(noise_edges()))
        lines += ["bdinmux dinmux 0 v=(v(din)*v(detect)+v(noise)*({vdd}-v(detect)))/{vdd}",
                  "bdinbmux dinbmux 0 v=(v(dinb)*v(detect)+({vdd}-v(noise))*({vdd}-v(detect)))/{vdd}",
                  "rdinmux dinmux dinal 500", "rdinbmux dinbmux dinbal 500",
                  "cwdinal dinal 0 {0.15f*wire_scale}", "cwdinbal dinbal 0 {0.15f*wire_scale}", ""]
    lines += ["* load holds both pointers at their presets until it falls",
              f"vload loadsource 0 pwl(0 {{vdd}} {LOAD_RELEASE - 10e-12:.6e} {{vdd}} {LOAD_RELEASE + 10e-12:.6e} 0)",
              "rload loadsource load 1k", *preset_lines(quiet)]
    pins = ("din", "dinb") if quiet else ("dinal", "dinbal")
    lines += ["", "* pair controller, columns and pointers of both aligners", *aligner_lines(hold, *pins), ""]
    start = dict(rest)
    if quiet:
        if vdd is None:
            raise IdleError("the quiet case needs the corner's supply for its leaked levels")
        start.update({node: 0.0 for node in LEAKED_LOW})
        start.update({node: vdd for node in LEAKED_HIGH})
    probes = "v(vdd) v(load) v(detect) " + ("v(loading)" if quiet else "v(dinal)")
    lines += [f".ic {' '.join(f'v({node})={value:.6g}' for node, value in sorted(start.items()))}",
              f".options klu {SHUNT} {METHODS[method]}",
              f".tran 5p {stop:.6e} 0 3p uic",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              *alters, "run",
              f"wrdata {'idle_quiet' if quiet else 'idle'}.dat {probes} " +
              " ".join(f"v(sel{side}{k})" for side in ("r", "f") for k in range(8)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rest_state(folder, header, netlist, alters):
    """Node voltages of the limiter and signal detect at rest with their mismatch, by name in the main deck.
    The run starts from these, because the limiter's and the detect's coupling would take tens of
    nanoseconds to settle from any other state."""
    own = [line for line in alters if line.startswith(("alter @n.xlimiter.", "alter @n.xdetect."))]
    text = "\n".join([
        "limiter and signal detect at rest",
        f'.include "{header}"', f'.include "{netlist}"',
        "vsupply vdd 0 {vdd}",
        f"vinp outp 0 {COMMON_MODE}", f"vinn outn 0 {COMMON_MODE}",
        "xlimiter outp outn din dinb vdd 0 limiter",
        "xdetect outp outn detect vdd 0 signal_detect",
        ".nodeset v(detect)=0",
        ".control", "set num_threads=1", *own, "op", "print all", ".endc", ".end"]) + "\n"
    done = spice.run(text, "idle_rest", folder, error=IdleError)
    rest = {}
    for line in done.log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            name = words[0]
            if name.startswith(("xlimiter.", "xdetect.")) or name in ("outp", "outn", "din", "dinb", "detect"):
                try:
                    rest[name] = float(words[2])
                except ValueError:
                    raise IdleError(f"idle_rest: {line.strip()!r} is not a number") from None
    if "detect" not in rest or not any(name.startswith("xlimiter.") for name in rest):
        raise IdleError("idle_rest: the operating point printed no limiter or detect node")
    return rest


def indices(waves, side, vdd):
    """Pointer index of one aligner at each sample, or -1 where the pointer is not one-hot. A move passes
    through an instant with two bits or none, so a stretch shorter than MOVE_TIME keeps the index before
    it; a longer one stays -1."""
    time = waves["time"]
    bits = np.array([waves[f"v(sel{side}{k})"] > vdd / 2 for k in range(8)])
    index = np.where(bits.sum(axis=0) == 1, np.argmax(bits, axis=0), -1)
    bad = np.flatnonzero(index < 0)
    if bad.size == 0:
        return index
    filled = index.copy()
    starts = bad[np.r_[True, np.diff(bad) > 1]]
    stops = bad[np.r_[np.diff(bad) > 1, True]]
    for start, stop in zip(starts, stops):
        after = min(stop + 1, time.size - 1)
        if start > 0 and time[after] - time[start - 1] < MOVE_TIME:
            filled[start:stop + 1] = index[start - 1]
    return filled


def distance(first, second):
    apart = abs(first - second) % 8
    return min(apart, 8 - apart)


def moves(index):
    """Changes of a pointer index; a long stretch that is not one-hot counts as a change into it and out."""
    return int(np.count_nonzero(np.diff(index) != 0))


def relock(time, pointers, before, start):
    """UI from start to the instant after which both pointers stay within a step of before, and whether
    that instant comes before the end of the run."""
    after = time >= start
    near = np.ones(np.count_nonzero(after), dtype=bool)
    for side in "rf":
        for position, value in enumerate(pointers[side][after]):
            if value < 0 or distance(int(value), before[side]) > 1:
                near[position] = False
    if not near[-1]:
        return (time[-1] - start) / UI, 0
    away = np.flatnonzero(~near)
    first = time[after][away[-1] + 1] if away.size else start
    return (first - start) / UI, 1


def measure_quiet(waves):
    """Repairs and relock when data returns to a line that was idle with no edge."""
    probes = ["v(load)", "v(detect)", "v(loading)"] + [f"v(sel{side}{k})" for side in "rf" for k in range(8)]
    vdd = waveform.checked_run(waves, probes, QUIET_STOP, IdleError)
    time = waves["time"]

    detect_rises = waveform.crossings(time, waves["v(detect)"], vdd / 2, "rise")
    if np.any(detect_rises < QUIET_RETURN):
        raise IdleError("quiet: detect rises before the data returns, so the line was not idle")
    if detect_rises.size == 0:
        raise IdleError("quiet: detect never rises after the data returns")
    load_falls = waveform.crossings(time, waves["v(load)"], vdd / 2, "fall")
    if load_falls.size != 1 or load_falls[0] > QUIET_PRESET_MOVE:
        raise IdleError("quiet: load does not fall once before the presets move")

    pointers = {side: indices(waves, side, vdd) for side in "rf"}
    lock = {side: int(np.interp(QUIET_RETURN, time, pointers[side])) for side in "rf"}
    if min(lock.values()) < 0:
        raise IdleError(f"quiet: a pointer is not one-hot as data returns ({lock})")

    # a repair is a rise of loading once load itself has let go
    loading = waves["v(loading)"]
    settled = time > load_falls[0] + MOVE_TIME
    if loading[settled][0] > vdd / 2:
        raise IdleError("quiet: loading is still high after load falls")
    repairs = waveform.crossings(time[settled], loading[settled], vdd / 2, "rise")

    relock_ui, relocked = relock(time, pointers, lock, QUIET_RETURN)
    return {"quiet_repairs": int(repairs.size),
            "quiet_relock_ui": relock_ui,
            "quiet_relocked": relocked,
            "quiet_assert_ps": (float(detect_rises[0]) - QUIET_RETURN) * 1e12,
            "quiet_rising_lock": lock["r"], "quiet_falling_lock": lock["f"],
            "quiet_rising_after": int(pointers["r"][-1]), "quiet_falling_after": int(pointers["f"][-1])}


def measure(waves):
    probes = ["v(load)", "v(detect)", "v(dinal)"] + [f"v(sel{side}{k})" for side in "rf" for k in range(8)]
    vdd = waveform.checked_run(waves, probes, STOP, IdleError)
    time = waves["time"]

    detect = waves["v(detect)"]
    falls = waveform.crossings(time, detect, vdd / 2, "fall")
    falls = falls[(falls > IDLE_START) & (falls < DATA_RETURN)]
    rises = waveform.crossings(time, detect, vdd / 2, "rise")
    rises = rises[rises > DATA_RETURN]
    if falls.size == 0:
        raise IdleError("detect never falls on the idle line")
    if rises.size == 0:
        raise IdleError("detect never rises after the data returns")
    released, asserted = float(falls[0]), float(rises[0])
    first_rises = waveform.crossings(time, detect, vdd / 2, "rise")
    first_rises = first_rises[first_rises < IDLE_START]
    if first_rises.size != 1 or np.any(waveform.crossings(time, detect, vdd / 2, "fall") < IDLE_START):
        raise IdleError("detect does not rise once and stay high through the data before the idle line")

    pointers = {side: indices(waves, side, vdd) for side in "rf"}
    before = {side: int(np.interp(released, time, pointers[side])) for side in "rf"}
    if min(before.values()) < 0:
        raise IdleError(f"a pointer is not one-hot as detect falls ({before})")

    held = (time >= released) & (time <= asserted)
    idle_moves = sum(moves(pointers[side][held]) for side in "rf")

    noise = waveform.crossings(time, waves["v(dinal)"], vdd / 2, "rise")
    noise_edges_seen = int(np.count_nonzero((noise > released) & (noise < asserted)))

    relock_ui, relocked = relock(time, pointers, before, DATA_RETURN)

    final = {side: int(pointers[side][-1]) for side in "rf"}
    return {"idle_moves": idle_moves,
            "relock_ui": relock_ui,
            "relocked": relocked,
            "release_ps": (released - IDLE_START) * 1e12,
            "assert_ps": (asserted - DATA_RETURN) * 1e12,
            "held_ns": (asserted - released) * 1e9,
            "noise_edges": noise_edges_seen,
            "rising_before": before["r"], "falling_before": before["f"],
            "rising_after": final["r"], "falling_after": final["f"]}


NAMES = ("idle_moves", "relock_ui", "relocked", "release_ps", "assert_ps", "held_ns", "noise_edges",
         "rising_before", "falling_before", "rising_after", "falling_after")
QUIET_NAMES = ("quiet_repairs", "quiet_relock_ui", "quiet_relocked", "quiet_assert_ps", "quiet_rising_lock",
               "quiet_falling_lock", "quiet_rising_after", "quiet_falling_after")


def report(figures):
    return "\n".join(f"{name} = {figures[name]:.6g}" for name in NAMES + QUIET_NAMES)


def simulate(text, name, folder):
    """One run; a run that stops under gear is taken again with trapezoidal integration."""
    for method in range(len(METHODS)):
        try:
            spice.run(text(method), name, folder, [f"{name}.dat"], error=IdleError)
            return waveform.read_wrdata(folder / f"{name}.dat")
        except IdleError as problem:
            if "timestep too small" not in str(problem).lower() or method == len(METHODS) - 1:
                raise
            print(f"{name}: {METHODS[method]} stopped, taken again with {METHODS[method + 1]}", file=sys.stderr)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-hold", action="store_true",
                        help="tie the pair controller's detect input high, so nothing holds the pointers")
    args = parser.parse_args(argv[1:])
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist:
        print("idle: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", ""))
    except ValueError:
        print("idle: SIGNOFF_VDD must be set to the corner's supply", file=sys.stderr)
        return 2
    try:
        alters = mismatch_alters()
        rest = rest_state(folder, header, netlist, alters)
        hold = not args.no_hold
        figures = measure(simulate(lambda method: deck(header, netlist, rest, alters, hold=hold, method=method),
                                   "idle", folder))
        figures.update(measure_quiet(simulate(
            lambda method: deck(header, netlist, rest, alters, hold=hold, method=method, quiet=True, vdd=vdd),
            "idle_quiet", folder)))
    except (IdleError, ValueError, mismatch.NetlistError) as problem:
        print(f"idle: {problem}", file=sys.stderr)
        return 1
    print(report(figures))
    print(f"cpu_s = {spice.process_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

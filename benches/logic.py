#!/usr/bin/env python3
"""Logic bench: bring-up of modalyn_logic in Icarus through cocotb, closed around the model's cycle face."""
import argparse
import dataclasses
import json
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from modalyn import spice  # noqa: E402
from model import figures as model_figures  # noqa: E402
from model.cycle import Slice  # noqa: E402

TOP = "modalyn_logic"
FILE_LIST = ROOT / "rtl" / "files.f"
RDL = ROOT / "rtl" / "modalyn.rdl"
FIGURES = "figures_{corner}.json"
FIGURES_DIR = ROOT / "tests" / "cases"
FIGURES_ENV = "MODALYN_FIGURES"
RESULTS_ENV = "MODALYN_LOGIC_RESULTS"

CLK_PS = 2000
CLK2G_PS = 500
# the 2 GHz clock starts a quarter period late so that no edge of it meets a 500 MHz edge
CLK2G_DELAY_PS = 125

IDLE, TERM, OFFSET, RELEASE, SWEEP, LOCKED, FAILED = range(7)
STATE_NAMES = ("idle", "term", "offset", "release", "sweep", "locked", "failed")

TRAINING_LIMIT = 6000
# about one word a clk cycle flows while the demultiplexer runs
HELD_CYCLES = 200
FIFO_DRAIN_CYCLES = 16
# pointers left by an earlier lock, a legal pair away from the presets
EARLIER_POINTERS = (5, 6)
LOCKED_CYCLES = 256
OFFSET_LIMIT_V = 8e-3
TERM_TOLERANCE = 0.08
# an offset beyond the trim range, against about 40 mV of reach
OUT_OF_RANGE_V = 0.2
# the line of the late idle case goes quiet this many cycles before the idle wait would end at TIMEOUT
LATE_IDLE_MARGIN = 24
# a detect high of 1.2 ns, as a 1 ns burst gives at ss_hot, placed between two clk edges
SHORT_DETECT_PS = (400, 1200)
# cycles from the rise of cal_en to the first data or detect of the search cases
SEARCH_CYCLES = 20


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    corner: str
    kind: str
    offset_shift: float = 0.0
    reverse_trim: bool = False


CASES = (
    Case("cold_tt", "tt", "cold"),
    Case("cold_ss_hot", "ss_hot", "cold"),
    Case("cold_ss_cold", "ss_cold", "cold"),
    Case("cold_ff_cold", "ff_cold", "cold"),
    Case("offset_above_range", "tt", "offset_range", OUT_OF_RANGE_V),
    Case("offset_below_range", "tt", "offset_range", -OUT_OF_RANGE_V),
    Case("idle_line_sweep", "tt", "idle_sweep"),
    Case("idle_line_sweep_reversed_trim", "tt", "idle_sweep", reverse_trim=True),
    Case("reset_mid_calibration", "tt", "reset"),
    Case("start_overridden", "tt", "overridden"),
    Case("demux_held", "tt", "demux_held"),
    Case("preset_pair_refused", "tt", "preset_pair"),
    Case("soft_reset_on_live_line", "tt", "live_line"),
    Case("detect_during_search", "tt", "detect_during_search"),
    Case("late_idle_in_offset", "tt", "late_idle"),
    Case("short_detect_in_search", "tt", "short_detect"),
    Case("data_during_search", "tt", "data_during_search"),
)


class BenchError(RuntimeError):
    pass


# register map from the RDL source

def register_map(path=RDL):
    from systemrdl import RDLCompiler
    from systemrdl.node import FieldNode

    compiler = RDLCompiler()
    compiler.compile_file(str(path))
    root = compiler.elaborate()
    registers = {}
    for node in root.top.descendants():
        if isinstance(node, FieldNode):
            register = node.parent
            entry = registers.setdefault(register.inst_name, {"address": register.absolute_address, "fields": {}})
            entry["fields"][node.inst_name] = (node.lsb, node.width)
    return registers


# references the logic must reproduce exactly

def reference_term_code(cmp, cmp_swapped):
    """Two binary searches, the second with the comparator inputs swapped, and their rounded mean."""
    def search(table, swapped):
        found = 0
        for bit in range(4, -1, -1):
            trial = found | (1 << bit)
            too_high = (1 - table[trial]) if swapped else table[trial]
            if not too_high:
                found = trial
        return found
    return (search(cmp, False) + search(cmp_swapped, True) + 1) // 2


def reference_offset_code(decision):
    """decision(code) -> 0/1 with the input shorted; None where the sign never changes."""
    low = decision(-32)
    if decision(31) == low:
        return None
    found = 0
    for weight in (32, 16, 8, 4, 2, 1):
        if decision(found + weight - 32) == low:
            found += weight
    return found - 32


def reference_centre(passed):
    """Centre of the widest circular run of clean codes, the lower one for an even run; None if none."""
    run = best = end = 0
    for index in range(32):
        run = min(run + 1, 16) if passed[index % 16] else 0
        if run > best:
            best, end = run, index % 16
    if best == 0:
        return None
    return (end - best // 2) % 16


def load_figures(corner):
    return model_figures.load(Path(os.environ.get(FIGURES_ENV, FIGURES_DIR)) / FIGURES.format(corner=corner))


def shifted(figures, shift):
    sampler = dataclasses.replace(figures.sampler,
                                  offset=figures.sampler.offset + shift,
                                  trim_offset=tuple(value + shift for value in figures.sampler.trim_offset))
    return dataclasses.replace(figures, sampler=sampler)


def reversed_trim(figures):
    sampler = dataclasses.replace(figures.sampler, trim_offset=tuple(reversed(figures.sampler.trim_offset)))
    return dataclasses.replace(figures, sampler=sampler)


def shorted_decision(figures):
    return lambda code: int(0.0 > figures.sampler.offset_at(code))


def format_results(results):
    lines = []
    for result in results:
        verdict = "pass" if result["passed"] else "miss"
        lines.append(f"case {result['name']}: {verdict}" + (f" ({result['detail']})" if result["detail"] else ""))
    failures = sum(not result["passed"] for result in results)
    lines.append(f"failures = {failures}")
    lines.append(f"cases = {len(results)}")
    return lines


def read_results(path, expected):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results from the simulation ({path})")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise BenchError(f"results are not valid JSON ({problem})") from None
    if not isinstance(results, list):
        raise BenchError("results must be a list of cases")
    names = [result.get("name") for result in results if isinstance(result, dict)]
    if names != list(expected):
        raise BenchError(f"cases run {names} differ from the cases listed {list(expected)}")
    for result in results:
        if not isinstance(result.get("passed"), bool) or not isinstance(result.get("detail"), str):
            raise BenchError(f"case {result['name']}: garbled result")
    return results


# cocotb side

try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer
except ImportError:
    cocotb = None


class Bench:
    def __init__(self, dut, registers):
        self.dut = dut
        self.registers = registers
        self.slice = None
        self.lock_seen = False
        self.cycle = 0
        self.alarms = []
        self.idle_nibble = None
        self.words = 0
        self.clk2g_cycles = 0
        self.load_seen = False
        self.cal_en_seen = False
        self.data_at_release = False
        self.loading = True
        self.detect_forced = None

    # The divider in reset holds clk2g low, so the clock is made here from demux_reset. The model still
    # steps every 2 GHz period, because the sampler and the aligners run on while the demux is held.
    async def divider(self):
        dut = self.dut
        await Timer(CLK2G_DELAY_PS, unit="ps")
        while True:
            held = str(dut.demux_reset.value) != "0"
            dut.clk2g.value = int(not held)
            if not held:
                self.clk2g_cycles += 1
            self.drive(held)
            await Timer(CLK2G_PS // 2, unit="ps")
            dut.clk2g.value = 0
            await Timer(CLK2G_PS // 2, unit="ps")

    # model face, one step a 2 GHz cycle, driven at the rising edge so the nibble is settled at the falling one
    def drive(self, held):
        dut = self.dut
        if self.slice is None:
            dut.nibble.value = 0
            dut.signal_detect.value = 0
            return

        # the far end starts its data once the selects are released
        loading = int(dut.align_load.value)
        if self.data_at_release and self.loading and not loading:
            self.slice.line = "prbs"
            self.data_at_release = False
        self.loading = bool(loading)
        controls = {
            "cal_en": int(dut.cal_en.value),
            "offset_trim": dut.offset_trim.value.to_signed(),
            "phase_offset": int(dut.phase_offset.value),
            "align_load": int(dut.align_load.value),
            "preset_rising": int(dut.preset_rising.value),
            "preset_falling": int(dut.preset_falling.value),
        }
        try:
            bits = self.slice.step(controls)
        except ValueError as error:
            self.alarms.append(f"model stopped: {error}")
            self.slice = None
            return
        dut.nibble.value = 0 if held else sum(bit << index for index, bit in enumerate(bits))
        if self.slice.line == "idle":
            self.idle_nibble = bits
        rising, falling = self.slice.selects()
        dut.select_rising.value = rising
        dut.select_falling.value = falling
        dut.signal_detect.value = self.slice.detect() if self.detect_forced is None else self.detect_forced
        # a powered-down term_cal parks its output high
        if int(dut.term_enable.value):
            dut.term_cmp.value = self.slice.comparator(int(dut.term_code.value), int(dut.term_swap.value))
        else:
            dut.term_cmp.value = 1

    async def watch(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            self.cycle += 1
            if dut.u_sequencer.locked.value == 1 and dut.prbs_sync.value == 1:
                self.lock_seen = True
            if dut.word_valid.value == 1:
                self.words += 1
            if dut.align_load.value == 1:
                self.load_seen = True
            if dut.cal_en.value == 1:
                self.cal_en_seen = True

    async def watch_fifo(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk2g)
            if dut.rst_n.value == 1 and dut.u_fifo.write_enable.value == 1 and dut.u_fifo.full.value == 1:
                self.alarms.append(f"FIFO full at a write, cycle {self.cycle}")

    async def reset(self):
        dut = self.dut
        self.slice = None
        dut.rst_n.value = 0
        dut.apb_psel.value = 0
        dut.apb_penable.value = 0
        dut.apb_pwrite.value = 0
        dut.apb_paddr.value = 0
        dut.apb_pwdata.value = 0
        dut.term_cmp.value = 0
        dut.select_rising.value = 0
        dut.select_falling.value = 0
        dut.signal_detect.value = 0
        self.data_at_release = False
        self.loading = True
        self.detect_forced = None
        await ClockCycles(dut.clk, 4)
        dut.rst_n.value = 1
        await ClockCycles(dut.clk, 8)
        self.lock_seen = False
        self.alarms = []
        self.idle_nibble = None

    # APB, one transfer at a time
    async def transfer(self, address, data=None):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.apb_psel.value = 1
        dut.apb_pwrite.value = int(data is not None)
        dut.apb_paddr.value = address
        dut.apb_pwdata.value = data or 0
        await FallingEdge(dut.clk)
        dut.apb_penable.value = 1
        for _ in range(16):
            await RisingEdge(dut.clk)
            await ReadOnly()
            if dut.apb_pready.value == 1:
                break
        else:
            raise BenchError(f"no pready for address {address:#x}")
        value = int(dut.apb_prdata.value)
        error = int(dut.apb_pslverr.value)
        await FallingEdge(dut.clk)
        dut.apb_psel.value = 0
        dut.apb_penable.value = 0
        dut.apb_pwrite.value = 0
        if error:
            raise BenchError(f"pslverr at address {address:#x}")
        return value

    async def read(self, register):
        value = await self.transfer(self.registers[register]["address"])
        fields = {}
        for name, (lsb, width) in self.registers[register]["fields"].items():
            fields[name] = (value >> lsb) & ((1 << width) - 1)
        return fields

    async def write(self, register, **values):
        word = 0
        for name, value in values.items():
            lsb, width = self.registers[register]["fields"][name]
            if not 0 <= value < (1 << width):
                raise BenchError(f"{register}.{name} = {value} does not fit {width} bits")
            word |= value << lsb
        await self.transfer(self.registers[register]["address"], word)

    async def wait_state(self, states, limit):
        start = self.cycle
        while self.cycle - start < limit:
            status = await self.read("STATUS")
            if status["state"] in states:
                return status
        raise BenchError(f"state not in {[STATE_NAMES[s] for s in states]} within {limit} cycles")

    async def train(self):
        start = self.cycle
        await self.write("CTRL", start=1)
        status = await self.wait_state((LOCKED, FAILED), TRAINING_LIMIT)
        return status, self.cycle - start


def signed6(value):
    return value - 64 if value & 0x20 else value


async def check_trained(bench, figures, status, cycles, calibrated=("term_done", "offset_done")):
    problems = []
    if status["state"] != LOCKED or not status["lock"]:
        problems.append(f"ended in {STATE_NAMES[status['state']]} with lock {status['lock']}")
    for flag in ("term_timeout", "offset_timeout", "offset_line_live", "sync_timeout"):
        if status[flag]:
            problems.append(f"{flag} set")
    for flag in ("term_done", "offset_done"):
        if status[flag] != (flag in calibrated):
            problems.append(f"{flag} {status[flag]}")

    # termination against the comparator tables and the specification's 8%
    term = (await bench.read("TERM"))["code"]
    expected = reference_term_code(figures.term_cal.cmp, figures.term_cal.cmp_swapped)
    if term != expected:
        problems.append(f"term code {term}, reference search gives {expected}")
    resistance = figures.term_cal.r_diff[term]
    if abs(resistance - 100.0) > 100.0 * TERM_TOLERANCE:
        problems.append(f"term code {term} gives {resistance:.1f} ohm")

    # offset against the model's decisions with the input shorted
    trim = signed6((await bench.read("OFFSET"))["trim"])
    expected = reference_offset_code(shorted_decision(figures))
    if trim != expected:
        problems.append(f"offset trim {trim}, reference search gives {expected}")
    residual = figures.sampler.offset_at(trim)
    if abs(residual) > OFFSET_LIMIT_V:
        problems.append(f"offset trim {trim} leaves {residual * 1e3:.1f} mV")

    # phase against the logic's own record of clean codes
    passed = [(int(bench.dut.u_phase_sweep.passed.value) >> code) & 1 for code in range(16)]
    phase = (await bench.read("ALIGN"))["phase"]
    centre = reference_centre(passed)
    if phase != centre:
        problems.append(f"phase {phase}, centre of clean codes {passed} is {centre}")

    # checker counts from the entry to lock
    await ClockCycles(bench.dut.clk, LOCKED_CYCLES)
    bits = (await bench.read("PRBS_BITS"))["count"]
    errors = (await bench.read("PRBS_ERRORS"))["count"]
    status = await bench.read("STATUS")
    if not status["lock"]:
        problems.append("lock lost after training")
    if errors != 0:
        problems.append(f"{errors} PRBS errors in {bits} bits after lock")
    if bits < 16 * (LOCKED_CYCLES - 8):
        problems.append(f"only {bits} bits checked after lock")
    clean = "".join(map(str, passed))
    summary = (f"term {term}, trim {trim}, phase {phase}, clean codes {clean} (code 0 first), {cycles} cycles, "
               f"{bits} bits, {errors} errors")
    return problems, summary


def idle_until_release(bench, figures):
    """The line idle from power-up, as offset calibration needs it, with data once the selects are released."""
    bench.slice = Slice(figures, line="idle")
    bench.data_at_release = True


async def case_cold(bench, case):
    figures = load_figures(case.corner)
    idle_until_release(bench, figures)
    status, cycles = await bench.train()
    return await check_trained(bench, figures, status, cycles)


async def case_offset_range(bench, case):
    figures = shifted(load_figures(case.corner), case.offset_shift)
    idle_until_release(bench, figures)
    status, cycles = await bench.train()
    problems = []
    expected = {"state": FAILED, "term_done": 1, "offset_done": 0, "offset_timeout": 1, "offset_line_live": 0,
                "term_timeout": 0, "sync_timeout": 0, "lock": 0}
    for name, value in expected.items():
        if status[name] != value:
            problems.append(f"{name} {status[name]}, expected {value}")
    if bench.lock_seen:
        problems.append("lock was seen")
    # align_load is registered, so it follows the state one cycle later
    await ClockCycles(bench.dut.clk, 2)
    await ReadOnly()
    if int(bench.dut.cal_en.value) or int(bench.dut.align_load.value):
        problems.append("cal_en or align_load left high")
    await FallingEdge(bench.dut.clk)
    trim = signed6((await bench.read("OFFSET"))["trim"])
    if trim != 0:
        problems.append(f"OFFSET written with {trim}")
    return problems, f"{STATE_NAMES[status['state']]} after {cycles} cycles"


async def case_idle_sweep(bench, case):
    figures = load_figures(case.corner)
    if case.reverse_trim:
        figures = reversed_trim(figures)
    bench.slice = Slice(figures, line="idle")
    start = bench.cycle
    await bench.write("CTRL", start=1)
    await bench.wait_state((RELEASE, LOCKED, FAILED), TRAINING_LIMIT)
    status = await bench.wait_state((LOCKED, FAILED), TRAINING_LIMIT)
    problems = []
    expected = {"state": FAILED, "term_done": 1, "offset_done": 1, "sync_timeout": 1,
                "term_timeout": 0, "offset_timeout": 0, "lock": 0, "prbs_sync": 0}
    for name, value in expected.items():
        if status[name] != value:
            problems.append(f"{name} {status[name]}, expected {value}")
    if bench.lock_seen:
        problems.append("lock was seen with the line idle")
    if bench.idle_nibble is None:
        problems.append("the line never went idle")
        return problems, ""
    level = "".join(map(str, reversed(bench.idle_nibble)))
    return problems, f"{STATE_NAMES[status['state']]} after {bench.cycle - start} cycles, idle nibble {level}"


async def case_reset(bench, case):
    figures = load_figures(case.corner)
    idle_until_release(bench, figures)
    dut = bench.dut
    problems = []
    await bench.write("CTRL", start=1)
    await bench.wait_state((OFFSET,), TRAINING_LIMIT)
    await ClockCycles(dut.clk, 20)
    if not int(dut.cal_en.value):
        problems.append("cal_en low in the offset stage")
    if (await bench.read("STATUS"))["prbs_sync"]:
        problems.append("checker in sync on the shorted input")
    await bench.write("CTRL", soft_reset=1)
    await ClockCycles(dut.clk, 2)
    await ReadOnly()
    pins = {name: int(getattr(dut, name).value) for name in ("cal_en", "term_swap", "term_enable")}
    for name, value in pins.items():
        if value:
            problems.append(f"{name} high after soft reset")
    if not int(dut.align_load.value):
        problems.append("align_load low after soft reset")
    # a soft reset does not restart the checker
    await FallingEdge(dut.clk)
    status = await bench.read("STATUS")
    for name, value in status.items():
        if value and name != "prbs_sync":
            problems.append(f"STATUS.{name} = {value} after soft reset")
    await ClockCycles(dut.clk, 100)
    if (await bench.read("STATUS"))["state"] != IDLE:
        problems.append("left idle without a start")

    status, cycles = await bench.train()
    trained, summary = await check_trained(bench, figures, status, cycles)
    return problems + trained, summary


async def start_with_overrides(bench, term_override, offset_override):
    bench.load_seen = False
    start = bench.cycle
    await bench.write("CTRL", start=1, term_override=term_override, offset_override=offset_override)
    status = await bench.wait_state((LOCKED, FAILED), TRAINING_LIMIT)
    return status, bench.cycle - start


async def case_overridden(bench, case):
    """Both calibrations skipped with the reference codes in TERM and OFFSET, first after reset with the
    model's pointers away from the presets, then again from the locked state with only the offset skipped."""
    figures = load_figures(case.corner)
    bench.slice = Slice(figures, line="prbs", pointers=EARLIER_POINTERS)
    problems = []
    await bench.write("TERM", code=reference_term_code(figures.term_cal.cmp, figures.term_cal.cmp_swapped))
    await bench.write("OFFSET", trim=reference_offset_code(shorted_decision(figures)) % 64)
    align = await bench.read("ALIGN")
    presets = (align["preset_rising"], align["preset_falling"])
    if bench.slice.selects() != presets:
        problems.append(f"pointers {bench.slice.selects()} at the start, presets {presets}")

    status, cycles = await start_with_overrides(bench, 1, 1)
    first, summary = await check_trained(bench, figures, status, cycles, calibrated=())
    problems += [f"both overridden: {problem}" for problem in first]

    status, cycles = await start_with_overrides(bench, 0, 1)
    if not bench.load_seen:
        problems.append("no align_load at the restart from lock")
    again, _ = await check_trained(bench, figures, status, cycles, calibrated=("term_done",))
    problems += [f"restart with the offset overridden: {problem}" for problem in again]
    return problems, f"{summary}; restart from lock in {cycles} cycles"


async def count_flow(bench, cycles):
    words, edges = bench.words, bench.clk2g_cycles
    await ClockCycles(bench.dut.clk, cycles)
    return bench.words - words, bench.clk2g_cycles - edges


async def case_demux_held(bench, case):
    bench.slice = Slice(load_figures(case.corner), line="prbs")
    dut = bench.dut
    problems = []
    running = await count_flow(bench, HELD_CYCLES)
    await bench.write("CTRL", demux_hold=1)
    await ClockCycles(dut.clk, FIFO_DRAIN_CYCLES)
    if not int(dut.demux_reset.value):
        problems.append("demux_reset low with CTRL.demux_hold set")
    held = await count_flow(bench, HELD_CYCLES)
    await bench.write("CTRL", demux_hold=0)
    await ClockCycles(dut.clk, FIFO_DRAIN_CYCLES)
    released = await count_flow(bench, HELD_CYCLES)

    if held != (0, 0):
        problems.append(f"{held[0]} words and {held[1]} clk2g cycles while held")
    for name, (words, edges) in (("before the hold", running), ("after the release", released)):
        if words < HELD_CYCLES * 3 // 4 or edges < HELD_CYCLES * 3:
            problems.append(f"only {words} words and {edges} clk2g cycles {name}")
    return problems, (f"words in {HELD_CYCLES} cycles: {running[0]} running, {held[0]} held, "
                      f"{released[0]} released")


PRESET_WRITES = (((0, 2), True), ((0, 3), False), ((7, 1), True), ((1, 6), False), ((6, 0), True),
                 ((4, 0), False), ((2, 2), True), ((7, 3), False))


async def case_preset_pair(bench, case):
    """Pairs up to two steps apart on the eight-phase circle are taken, the others leave ALIGN unchanged."""
    problems = []
    held = (0, 0)
    for pair, legal in PRESET_WRITES:
        await bench.write("ALIGN", phase=9, load=1, preset_rising=pair[0], preset_falling=pair[1])
        align = await bench.read("ALIGN")
        found = (align["preset_rising"], align["preset_falling"])
        if legal:
            held = pair
            if found != pair or align["phase"] != 9 or not align["load"] or align["preset_refused"]:
                problems.append(f"{pair} not taken: {align}")
        elif found != held or align["phase"] or align["load"] or align["preset_refused"] != 1:
            problems.append(f"{pair} not refused: {align}")
        await bench.write("ALIGN", phase=0, load=0, preset_rising=held[0], preset_falling=held[1])
        align = await bench.read("ALIGN")
        if align["phase"] or align["load"] or align["preset_refused"]:
            problems.append(f"the write after {pair} not taken: {align}")
    return problems, f"{len(PRESET_WRITES)} pairs written"


async def expect_line_live(bench, status, trim_before):
    """The offset stage ended on its own flag, never shorted the input for long, and left OFFSET alone."""
    problems = []
    expected = {"state": FAILED, "term_done": 1, "offset_done": 0, "offset_timeout": 0, "offset_line_live": 1,
                "term_timeout": 0, "sync_timeout": 0, "lock": 0}
    for name, value in expected.items():
        if status[name] != value:
            problems.append(f"{name} {status[name]}, expected {value}")
    await ClockCycles(bench.dut.clk, 2)
    await ReadOnly()
    if int(bench.dut.cal_en.value) or int(bench.dut.align_load.value):
        problems.append("cal_en or align_load left high")
    await FallingEdge(bench.dut.clk)
    trim = signed6((await bench.read("OFFSET"))["trim"])
    if trim != trim_before:
        problems.append(f"OFFSET changed from {trim_before} to {trim}")
    return problems


async def case_live_line(bench, case):
    """Trained and locked, a soft reset and a new start with the data still on the line end with
    offset_line_live and no short of the input, and a start once the line is idle trains again."""
    figures = load_figures(case.corner)
    idle_until_release(bench, figures)
    status, cycles = await bench.train()
    problems = []
    if status["state"] != LOCKED:
        return [f"first training ended in {STATE_NAMES[status['state']]}"], ""
    trim = signed6((await bench.read("OFFSET"))["trim"])
    if not (await bench.read("STATUS"))["signal_detect"]:
        problems.append("STATUS.signal_detect low with data on the line")

    await bench.write("CTRL", soft_reset=1)
    bench.cal_en_seen = False
    status, live_cycles = await bench.train()
    problems += await expect_line_live(bench, status, trim)
    if bench.cal_en_seen:
        problems.append("cal_en rose with data on the line")

    bench.slice.line = "idle"
    bench.data_at_release = True
    await ClockCycles(bench.dut.clk, 64)
    if (await bench.read("STATUS"))["signal_detect"]:
        problems.append("STATUS.signal_detect high on an idle line")
    status, again = await bench.train()
    trained, summary = await check_trained(bench, figures, status, again)
    problems += [f"start on the idle line: {problem}" for problem in trained]
    return problems, (f"live line: {STATE_NAMES[FAILED]} with offset_line_live after {live_cycles} cycles, "
                      f"cal_en never high; idle line: {summary}")


async def case_detect_during_search(bench, case):
    """Data seen by the detect while the search runs ends the stage with offset_line_live."""
    figures = load_figures(case.corner)
    idle_until_release(bench, figures)
    dut = bench.dut
    trim = signed6((await bench.read("OFFSET"))["trim"])
    start = bench.cycle
    await bench.write("CTRL", start=1)
    while not int(dut.cal_en.value):
        if bench.cycle - start > TRAINING_LIMIT:
            return ["cal_en never rose"], ""
        await RisingEdge(dut.clk)
    await ClockCycles(dut.clk, 20)
    bench.detect_forced = 1
    status = await bench.wait_state((LOCKED, FAILED), TRAINING_LIMIT)
    bench.detect_forced = None
    problems = await expect_line_live(bench, status, trim)
    return problems, f"{STATE_NAMES[status['state']]} after {bench.cycle - start} cycles"


async def start_search(bench, case):
    """Train from an idle line and return at the cycle SEARCH_CYCLES after cal_en rises, or None."""
    idle_until_release(bench, load_figures(case.corner))
    dut = bench.dut
    start = bench.cycle
    await bench.write("CTRL", start=1)
    while not int(dut.cal_en.value):
        if bench.cycle - start > TRAINING_LIMIT:
            return None
        await RisingEdge(dut.clk)
    await ClockCycles(dut.clk, SEARCH_CYCLES)
    return start


async def case_late_idle(bench, case):
    """A line that goes quiet late in the offset stage gets a whole search, so the stage ends with its own
    result and never with offset_timeout."""
    figures = load_figures(case.corner)
    bench.slice = Slice(figures, line="prbs")
    dut = bench.dut
    timeout = (await bench.read("TIMEOUT"))["cycles"]
    wait = (await bench.read("IDLE_WAIT"))["cycles"]
    await bench.write("CTRL", start=1)
    start = bench.cycle
    while int(dut.u_sequencer.state_code.value) != OFFSET:
        if bench.cycle - start > TRAINING_LIMIT:
            return ["the offset stage never began"], ""
        await RisingEdge(dut.clk)

    # quiet from here, and data again once the selects are released
    entry = bench.cycle
    bench.cal_en_seen = False
    await ClockCycles(dut.clk, timeout - wait - LATE_IDLE_MARGIN)
    if bench.cal_en_seen:
        return ["cal_en rose with data on the line"], ""
    bench.slice.line = "idle"
    bench.data_at_release = True
    while not int(dut.cal_en.value):
        if bench.cycle - entry > 2 * timeout:
            return ["cal_en never rose"], ""
        await RisingEdge(dut.clk)
    search = bench.cycle - entry
    while int(dut.cal_en.value):
        await RisingEdge(dut.clk)
    ended = bench.cycle - entry

    status = await bench.wait_state((LOCKED, FAILED), TRAINING_LIMIT)
    problems, summary = await check_trained(bench, figures, status, bench.cycle - start)
    if ended <= timeout:
        problems.append(f"the search ended {ended} cycles into the stage, inside the first TIMEOUT of {timeout}")
    return problems, f"search from cycle {search} to {ended} of the stage against TIMEOUT {timeout}; {summary}"


async def case_short_detect(bench, case):
    """A detect high shorter than a clk period, between two clk edges, ends the search with offset_line_live."""
    dut = bench.dut
    trim = signed6((await bench.read("OFFSET"))["trim"])
    start = await start_search(bench, case)
    if start is None:
        return ["cal_en never rose"], ""
    await RisingEdge(dut.clk)
    sampled = [int(dut.signal_detect.value)]
    delay, width = SHORT_DETECT_PS
    await Timer(delay, unit="ps")
    bench.detect_forced = 1
    dut.signal_detect.value = 1
    await Timer(width, unit="ps")
    bench.detect_forced = None
    dut.signal_detect.value = bench.slice.detect()
    await RisingEdge(dut.clk)
    sampled.append(int(dut.signal_detect.value))
    await FallingEdge(dut.clk)

    status = await bench.wait_state((LOCKED, FAILED), TRAINING_LIMIT)
    problems = await expect_line_live(bench, status, trim)
    if any(sampled):
        problems.append("a clk edge saw the detect high, so the pulse did not fall between two samples")
    return problems, f"{width} ps high between two clk edges, {STATE_NAMES[status['state']]} after " \
                     f"{bench.cycle - start} cycles"


async def case_data_during_search(bench, case):
    """Data that starts during the search reaches the model's detect through the short, and the stage ends
    with offset_line_live."""
    dut = bench.dut
    trim = signed6((await bench.read("OFFSET"))["trim"])
    start = await start_search(bench, case)
    if start is None:
        return ["cal_en never rose"], ""
    bench.slice.line = "prbs"
    bench.data_at_release = False
    model_detect = False
    while int(dut.cal_en.value):
        model_detect = model_detect or (bench.slice is not None and bool(bench.slice.detect()))
        await RisingEdge(dut.clk)
    status = await bench.wait_state((LOCKED, FAILED), TRAINING_LIMIT)
    problems = await expect_line_live(bench, status, trim)
    if not model_detect:
        problems.append("the model's detect stayed low under cal_en")
    return problems, f"model detect high under cal_en, {STATE_NAMES[status['state']]} after " \
                     f"{bench.cycle - start} cycles"


CASE_RUNNERS = {"cold": case_cold, "offset_range": case_offset_range, "idle_sweep": case_idle_sweep,
                "reset": case_reset, "overridden": case_overridden, "demux_held": case_demux_held,
                "preset_pair": case_preset_pair, "live_line": case_live_line,
                "detect_during_search": case_detect_during_search, "late_idle": case_late_idle,
                "short_detect": case_short_detect, "data_during_search": case_data_during_search}


if cocotb is not None:
    @cocotb.test()
    async def logic_cases(dut):
        bench = Bench(dut, register_map())
        dut.clk2g.value = 0
        cocotb.start_soon(Clock(dut.clk, CLK_PS, unit="ps").start())
        cocotb.start_soon(bench.divider())
        cocotb.start_soon(bench.watch())
        cocotb.start_soon(bench.watch_fifo())

        results = []
        for case in CASES:
            await bench.reset()
            try:
                problems, summary = await CASE_RUNNERS[case.kind](bench, case)
            except (BenchError, model_figures.FigureError, ValueError) as error:
                problems, summary = [f"{type(error).__name__}: {error}"], ""
            problems += bench.alarms[:3]
            detail = "; ".join(problems) if problems else summary
            results.append({"name": case.name, "passed": not problems, "detail": detail})
            dut._log.info("case %s: %s (%s)", case.name, "pass" if not problems else "miss", detail)
        Path(os.environ[RESULTS_ENV]).write_text(json.dumps(results, indent=1))


# command side

def run(workdir, figures_dir):
    from cocotb_tools.runner import get_runner

    for case in CASES:
        path = Path(figures_dir) / FIGURES.format(corner=case.corner)
        if not path.is_file():
            raise BenchError(f"missing model figures {path}")
    if not FILE_LIST.is_file():
        raise BenchError(f"missing file list {FILE_LIST}")
    sources = [ROOT / line.strip() for line in FILE_LIST.read_text().splitlines() if line.strip()]

    workdir = Path(workdir)
    results = workdir / "logic_results.json"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=workdir / "sim_build", timescale=("1ps", "1ps"),
                 log_file=workdir / "build.log")
    runner.test(test_module="logic", hdl_toplevel=TOP, build_dir=workdir / "sim_build", test_dir=workdir,
                extra_env={RESULTS_ENV: str(results), FIGURES_ENV: str(Path(figures_dir).resolve()),
                           "PYTHONPATH": os.pathsep.join([str(ROOT / "benches"), str(ROOT)])},
                log_file=workdir / "test.log")
    return read_results(results, [case.name for case in CASES])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--figures", type=Path, default=FIGURES_DIR, help="folder of figures_<corner>.json")
    args = parser.parse_args(argv)
    try:
        workdir = os.environ.get("SIGNOFF_DIR")
        if workdir:
            results = run(workdir, args.figures)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                results = run(scratch, args.figures)
    except Exception as error:  # a bench that cannot run must fail, whatever stopped it
        print(f"logic: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for line in format_results(results):
        print(line)
    print(f"cpu_s = {spice.process_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

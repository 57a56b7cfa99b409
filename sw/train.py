#!/usr/bin/env python3
"""Cold training by the C code on the RTL under Verilator, closed around the model's cycle face."""
import argparse
import ctypes
import dataclasses
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import figures as model_figures  # noqa: E402
from model.cycle import Slice  # noqa: E402

BUILD = ROOT / "build" / "sw"
RTL_LIBRARY = "libmodalyn_rtl.so"
TRAINING_LIBRARY = "libmodalyn_training.so"
FIGURES_DIR = ROOT / "tests" / "cases"
FIGURES = "figures_{corner}.json"
LANE_CODES = ROOT / "tests" / "cases" / "lane_codes.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

CLK_HZ = 500e6
CLK2G_PER_CLK = 4
# a transfer takes a setup and an access cycle after it is posted at a falling clk edge
BUS_LIMIT_CYCLES = 16
# far beyond the trim reach of about 40 mV
OUT_OF_RANGE_V = 0.2
# clk cycles from the rise of cal_en to the first data of a far end that starts during the search
DATA_IN_SEARCH_CYCLES = 20

ID, STATUS, TIMEOUT = 0x00, 0x02, 0x06
STATE_SWEEP = 4


class TrainingError(RuntimeError):
    pass


def training_us(cycles):
    return cycles / CLK_HZ * 1e6


# shared libraries

class RtlOutputs(ctypes.Structure):
    _fields_ = [(name, ctypes.c_int32 if name == "offset_trim" else ctypes.c_uint32)
                for name in ("term_code", "term_swap", "offset_trim", "cal_en", "phase_offset", "align_load",
                             "preset_rising", "preset_falling", "ctle_trim", "word", "word_valid", "term_enable",
                             "demux_reset")]


READ = ctypes.CFUNCTYPE(ctypes.c_uint32, ctypes.c_void_p, ctypes.c_uint32)
WRITE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)
WAIT = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)


class Bus(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("wait", WAIT), ("context", ctypes.c_void_p)]


class Settings(ctypes.Structure):
    _fields_ = [("timeout_cycles", ctypes.c_uint32), ("ctle_trim", ctypes.c_int32),
                ("poll_interval", ctypes.c_uint32), ("poll_limit", ctypes.c_uint32)]


REPORT_FIELDS = ("code", "id", "status", "state", "term_code", "offset_trim", "phase", "select_rising",
                 "select_falling", "ctle_trim", "polls", "waited_cycles", "readback_address",
                 "readback_written", "readback_found")
SIGNED = ("code", "offset_trim", "ctle_trim")


class Report(ctypes.Structure):
    _fields_ = [(name, ctypes.c_int32 if name in SIGNED else ctypes.c_uint32) for name in REPORT_FIELDS]


def build_libraries(folder):
    """Both libraries from the sources into folder, through the Makefile's sw target."""
    folder = Path(folder).resolve()
    done = subprocess.run(["make", "-s", "-C", str(ROOT), "sw", f"SW_BUILD={folder}"], capture_output=True, text=True)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-20:])
        raise TrainingError(f"make sw into {folder} failed:\n{tail}")
    return folder


def load_library(path):
    path = Path(path)
    if not path.is_file():
        raise TrainingError(f"shared library {path} is missing; build it with `make sw`")
    try:
        return ctypes.CDLL(str(path))
    except OSError as problem:
        raise TrainingError(f"shared library {path} does not load: {problem}") from None


def rtl_library(folder=BUILD):
    library = load_library(Path(folder) / RTL_LIBRARY)
    handle = ctypes.c_void_p
    signatures = {
        "rtl_open": (handle, []),
        "rtl_close": (None, [handle]),
        "rtl_reset": (None, [handle]),
        "rtl_step": (None, [handle, ctypes.c_uint32]),
        "rtl_step_2g": (None, [handle, ctypes.c_uint32]),
        "rtl_clk_cycles": (ctypes.c_uint64, [handle]),
        "rtl_clk2g_cycles": (ctypes.c_uint64, [handle]),
        "rtl_bus_read": (ctypes.c_int, [handle, ctypes.c_uint32]),
        "rtl_bus_write": (ctypes.c_int, [handle, ctypes.c_uint32, ctypes.c_uint32]),
        "rtl_bus_busy": (ctypes.c_int, [handle]),
        "rtl_bus_data": (ctypes.c_uint32, [handle]),
        "rtl_set_inputs": (None, [handle] + [ctypes.c_uint32] * 5),
        "rtl_get_outputs": (None, [handle, ctypes.POINTER(RtlOutputs)]),
    }
    return typed(library, signatures)


def training_library(folder=BUILD):
    library = load_library(Path(folder) / TRAINING_LIBRARY)
    signatures = {
        "modalyn_training_defaults": (None, [ctypes.POINTER(Settings)]),
        "modalyn_train": (ctypes.c_int32, [ctypes.POINTER(Bus), ctypes.POINTER(Settings), ctypes.POINTER(Report)]),
        "modalyn_training_name": (ctypes.c_char_p, [ctypes.c_int32]),
    }
    return typed(library, signatures)


def typed(library, signatures):
    for name, (result, arguments) in signatures.items():
        try:
            function = getattr(library, name)
        except AttributeError:
            raise TrainingError(f"{library._name} has no {name}; rebuild it with `make sw`") from None
        function.restype = result
        function.argtypes = arguments
    return library


# the RTL closed around the model

class Harness:
    """The line is idle from power-up, as offset calibration needs it, and data starts when align_load
    first falls, as from a far end that sends once the receiver releases its selects."""

    def __init__(self, library, figures, line="idle", data_at_release=True, data_in_search=None):
        self.library = library
        self.handle = library.rtl_open()
        self.outputs = RtlOutputs()
        library.rtl_reset(self.handle)
        self.slice = Slice(figures, line) if figures is not None else None
        self.data_at_release = data_at_release
        self.loading = True
        self.data_in_search = data_in_search
        self.search_steps = 0
        self.detect_in_search = False

    def close(self):
        if self.handle:
            self.library.rtl_close(self.handle)
            self.handle = None

    def __enter__(self):
        return self

    def __exit__(self, *problem):
        self.close()

    @property
    def clk_cycles(self):
        return self.library.rtl_clk_cycles(self.handle)

    @property
    def clk2g_cycles(self):
        return self.library.rtl_clk2g_cycles(self.handle)

    def pins(self):
        self.library.rtl_get_outputs(self.handle, ctypes.byref(self.outputs))
        return {name: getattr(self.outputs, name) for name, _ in RtlOutputs._fields_}

    # one model step a clk2g cycle, with the nibble driven after the rising edge for the falling one
    def cycle_2g(self):
        if self.slice is not None:
            pins = self.pins()
            if self.data_at_release and self.loading and not pins["align_load"]:
                self.slice.line = "prbs"
                self.data_at_release = False
            self.loading = bool(pins["align_load"])

            # a far end that starts during the offset search
            if self.data_in_search is not None and pins["cal_en"]:
                if self.search_steps == self.data_in_search * CLK2G_PER_CLK:
                    self.slice.line = "prbs"
                self.search_steps += 1

            controls = {name: pins[name] for name in ("cal_en", "offset_trim", "phase_offset", "align_load",
                                                      "preset_rising", "preset_falling")}
            bits = self.slice.step(controls)
            if pins["cal_en"] and self.slice.detect():
                self.detect_in_search = True

            # the sampler and the aligners run on while the demultiplexer is held, but no nibble leaves it
            nibble = 0 if pins["demux_reset"] else sum(bit << index for index, bit in enumerate(bits))
            rising, falling = self.slice.selects()
            # a powered-down term_cal parks its output high
            comparator = self.slice.comparator(pins["term_code"], pins["term_swap"]) if pins["term_enable"] else 1
            self.library.rtl_set_inputs(self.handle, nibble, comparator, rising, falling, self.slice.detect())
        self.library.rtl_step_2g(self.handle, 1)

    def wait(self, cycles):
        for _ in range(cycles * CLK2G_PER_CLK):
            self.cycle_2g()

    def transfer(self, address, value=None):
        if value is None:
            posted = self.library.rtl_bus_read(self.handle, address)
        else:
            posted = self.library.rtl_bus_write(self.handle, address, value)
        if posted != 0:
            raise TrainingError(f"bus busy at a transfer to word {address:#x}")
        for _ in range(BUS_LIMIT_CYCLES * CLK2G_PER_CLK):
            self.cycle_2g()
            if not self.library.rtl_bus_busy(self.handle):
                return self.library.rtl_bus_data(self.handle)
        raise TrainingError(f"no pready within {BUS_LIMIT_CYCLES} cycles at word {address:#x}")

    def read(self, address):
        return self.transfer(address)

    def write(self, address, value):
        self.transfer(address, value)


# faults on the test side of the callbacks

def wrong_id(read, write):
    def faulty(address):
        value = read(address)
        return value ^ (1 << 8) if address == ID else value
    return faulty, write


def dropped_timeout_write(read, write):
    def faulty(address, value):
        if address != TIMEOUT:
            write(address, value)
    return read, faulty


def status_never_settles(read, write):
    def faulty(address):
        value = read(address)
        return STATE_SWEEP if address == STATUS else value
    return faulty, write


FAULTS = {"wrong_id": wrong_id, "dropped_timeout_write": dropped_timeout_write,
          "status_never_settles": status_never_settles}


def train(training, harness, ctle_trim, fault=None):
    """One run of modalyn_train, as its report and the clk cycles that the call took."""
    read, write = harness.read, harness.write
    if fault is not None:
        read, write = FAULTS[fault](read, write)

    # an exception cannot cross the C frames, so the first one is kept and the bus goes quiet until return
    problems = []

    def guarded(function, quiet):
        def call(_context, *arguments):
            if problems:
                return quiet
            try:
                return function(*arguments)
            except Exception as problem:  # re-raised once the C code returns
                problems.append(problem)
                return quiet
        return call

    bus = Bus(READ(guarded(read, 0)), WRITE(guarded(write, None)), WAIT(guarded(harness.wait, None)), None)
    settings = Settings()
    training.modalyn_training_defaults(ctypes.byref(settings))
    settings.ctle_trim = ctle_trim
    report = Report()
    start = harness.clk_cycles
    training.modalyn_train(ctypes.byref(bus), ctypes.byref(settings), ctypes.byref(report))
    cycles = harness.clk_cycles - start
    if problems:
        raise problems[0]
    found = {name: getattr(report, name) for name in REPORT_FIELDS}
    found["name"] = training.modalyn_training_name(report.code).decode()
    if found["waited_cycles"] > cycles:
        raise TrainingError(f"the training code waited {found['waited_cycles']} cycles but only {cycles} passed")
    return found, cycles


# cases

@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    corner: str
    expected: str
    cold: bool = False
    offset_shift: float = 0.0
    fault: str = None
    live_line: bool = False
    data_in_search: bool = False


def cases(corners):
    first = corners[0]
    return ([Case(f"cold_{corner}", corner, "locked", cold=True) for corner in corners] +
            [Case("offset_above_range", first, "offset_timeout", offset_shift=OUT_OF_RANGE_V),
             Case("offset_below_range", first, "offset_timeout", offset_shift=-OUT_OF_RANGE_V),
             Case("offset_on_live_line", first, "offset_line_live", live_line=True),
             Case("data_during_search", first, "offset_line_live", data_in_search=True),
             Case("wrong_id", first, "wrong_id", fault="wrong_id"),
             Case("readback_mismatch", first, "readback_mismatch", fault="dropped_timeout_write"),
             Case("status_never_settles", first, "poll_timeout", fault="status_never_settles")])


def shifted(figures, shift):
    sampler = dataclasses.replace(figures.sampler, offset=figures.sampler.offset + shift,
                                  trim_offset=tuple(value + shift for value in figures.sampler.trim_offset))
    return dataclasses.replace(figures, sampler=sampler)


def run_case(case, figures, ctle_trim, rtl, training):
    if case.offset_shift:
        figures = shifted(figures, case.offset_shift)
    result = {"case": case.name, "corner": case.corner, "expected": case.expected, "cold": case.cold}

    # a model or bus stop ends this case as a miss and the others still run
    try:
        line = "prbs" if case.live_line else "idle"
        data_in_search = DATA_IN_SEARCH_CYCLES if case.data_in_search else None
        with Harness(rtl, figures, line, data_in_search=data_in_search) as harness:
            found, cycles = train(training, harness, ctle_trim, case.fault)
    except (ValueError, TrainingError) as problem:
        return {**result, "found": "stopped", "passed": False, "cycles": 0, "report": None, "problem": str(problem)}

    # data during the search must reach the model's own detect through the short, as on the transistors
    passed = found["name"] == case.expected
    if case.data_in_search:
        result["model_detect"] = harness.detect_in_search
        passed = passed and harness.detect_in_search
    return {**result, "found": found["name"], "passed": passed, "cycles": cycles, "report": found}


def run(figures_by_corner, ctle_trims, build=BUILD):
    """figures_by_corner: corner -> Figures, the first corner also serving the flagged cases."""
    rtl = rtl_library(build)
    training = training_library(build)
    results = []
    for case in cases(list(figures_by_corner)):
        if case.corner not in ctle_trims:
            raise TrainingError(f"no CTLE trim for corner {case.corner}")
        results.append(run_case(case, figures_by_corner[case.corner], ctle_trims[case.corner], rtl, training))
    return results


def summary(results):
    rows = {"training_failures": sum(not result["passed"] for result in results), "training_cases": len(results)}
    locked = [result["cycles"] for result in results if result["cold"] and result["passed"]]
    if locked:
        rows["training_us"] = training_us(max(locked))
    return rows


def describe(result):
    report = result["report"]
    if report is None:
        return f"case {result['case']} ({result['corner']}): stopped, expected {result['expected']}, miss " \
               f"({result['problem']})"
    verdict = "pass" if result["passed"] else "miss"
    codes = (f"term {report['term_code']}, trim {report['offset_trim']}, phase {report['phase']}, "
             f"selects {report['select_rising']} {report['select_falling']}, ctle {report['ctle_trim']}, "
             f"status {report['status']:#05x}, {report['polls']} polls, {result['cycles']} cycles")
    if result["found"] == "readback_mismatch":
        codes += (f", word {report['readback_address']:#x} written {report['readback_written']:#x} "
                  f"read {report['readback_found']:#x}")
    if result["found"] == "wrong_id":
        codes = f"id {report['id']:#010x}, {result['cycles']} cycles"
    if "model_detect" in result:
        codes += f", model detect {'high' if result['model_detect'] else 'low'} under cal_en"
    return f"case {result['case']} ({result['corner']}): {result['found']}, expected {result['expected']}, " \
           f"{verdict} ({codes})"


def lines(results):
    text = [describe(result) for result in results]
    for name, value in summary(results).items():
        text.append(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return text


def trained_codes(results):
    """Codes of the first cold training that locked, named as the lane's code table names them."""
    for result in results:
        if result["cold"] and result["passed"]:
            report = result["report"]
            return {"term": report["term_code"], "trim": report["offset_trim"], "offset": report["phase"],
                    "ctle_trim": report["ctle_trim"], "preset_rising": report["select_rising"],
                    "preset_falling": report["select_falling"]}
    return None


def bench(path, ctle_trim, build=BUILD):
    """Model bench step: every case on one corner's measured figures. Returns the case lines, the
    three training figures (training_us only when the cold training locked) and the trained codes."""
    figures = model_figures.load(path)
    results = run({figures.corner: figures}, {figures.corner: ctle_trim}, build)
    return [describe(result) for result in results], summary(results), trained_codes(results)


# command line

def lane_ctle_trims(path=LANE_CODES):
    table = tomllib.loads(Path(path).read_text())
    return {corner: codes["ctle_trim"] for corner, codes in table.items() if "ctle_trim" in codes}


def load_corners(folder, corners):
    found = {}
    for corner in corners:
        path = Path(folder) / FIGURES.format(corner=corner)
        if not path.is_file():
            raise TrainingError(f"figures file {path} is missing; the block stage writes it (make figures)")
        found[corner] = model_figures.load(path)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--figures", type=Path, default=FIGURES_DIR, help="folder of figures_<corner>.json")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="corner to train (default: all four)")
    parser.add_argument("--build", type=Path, default=BUILD, help="folder of the shared libraries")
    args = parser.parse_args(argv)
    try:
        figures = load_corners(args.figures, args.corner or CORNERS)
        results = run(figures, lane_ctle_trims(), args.build)
    except (TrainingError, model_figures.FigureError, ValueError, OSError) as problem:
        print(f"train: {problem}", file=sys.stderr)
        return 1
    for line in lines(results):
        print(line)
    if "training_us" not in summary(results):
        print("train: no cold training locked, so training_us has no value", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

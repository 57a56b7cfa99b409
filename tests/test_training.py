import ctypes
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from hand_figures import figures_dict  # noqa: E402
from model import figures as model_figures  # noqa: E402
from sw import train  # noqa: E402

# hand numbers, not a measurement: the trim offset of the hand figures changes sign at code 10
HAND_TRIM = 10
CTLE_TRIM = 1


@pytest.fixture(scope="module")
def build():
    done = subprocess.run(["make", "-s", "sw"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, f"make sw failed:\n{done.stdout}{done.stderr}"
    return train.BUILD


@pytest.fixture(scope="module")
def hand_path(tmp_path_factory):
    path = tmp_path_factory.mktemp("figures") / "figures_tt.json"
    path.write_text(json.dumps(figures_dict()))
    return path


@pytest.fixture(scope="module")
def results(build, hand_path):
    figures = model_figures.load(hand_path)
    return {result["case"]: result for result in train.run({"tt": figures}, {"tt": CTLE_TRIM}, build)}


# cases on the RTL and the model

@pytest.mark.parametrize("case, code", [
    ("cold_tt", "locked"),
    ("offset_above_range", "offset_timeout"),
    ("offset_below_range", "offset_timeout"),
    ("offset_on_live_line", "offset_line_live"),
    ("data_during_search", "offset_line_live"),
    ("wrong_id", "wrong_id"),
    ("readback_mismatch", "readback_mismatch"),
    ("status_never_settles", "poll_timeout"),
])
def test_each_case_ends_with_its_code(results, case, code):
    assert results[case]["found"] == code
    assert results[case]["passed"]


@pytest.mark.parametrize("corner", train.CORNERS)
def test_cold_training_locks_on_each_corner_figures(build, corner):
    figures = train.load_corners(train.FIGURES_DIR, [corner])
    ctle_trim = train.lane_ctle_trims()[corner]
    case = train.Case(f"cold_{corner}", corner, "locked", cold=True)
    result = train.run_case(case, figures[corner], ctle_trim, train.rtl_library(build), train.training_library(build))
    assert result["found"] == "locked", train.describe(result)
    assert result["report"]["ctle_trim"] == ctle_trim


def test_cold_training_reads_back_the_codes(results):
    report = results["cold_tt"]["report"]
    assert report["offset_trim"] == HAND_TRIM
    assert report["ctle_trim"] == CTLE_TRIM
    assert report["status"] & 0x30 == 0x30
    assert report["polls"] < 256


def test_offset_beyond_the_trim_range_leaves_the_trim_and_flags(results):
    for name in ("offset_above_range", "offset_below_range"):
        report = results[name]["report"]
        assert report["state"] == 6
        assert report["status"] & 0x40
        assert report["offset_trim"] == 0


def test_live_line_flags_and_leaves_the_trim(results):
    report = results["offset_on_live_line"]["report"]
    assert report["state"] == 6
    assert report["status"] & 0x800 and report["status"] & 0x1000
    assert not report["status"] & 0x60
    assert report["offset_trim"] == 0


def test_data_during_search_flags_through_the_model_detect(results):
    result = results["data_during_search"]
    assert result["model_detect"]
    assert result["report"]["state"] == 6
    assert result["report"]["status"] & 0x800 and not result["report"]["status"] & 0x60
    assert result["report"]["offset_trim"] == 0


def test_data_during_search_misses_under_an_ideal_short(build):
    figures = model_figures.from_dict(figures_dict(ctle_short_pass=0.05))
    case = next(case for case in train.cases(["tt"]) if case.name == "data_during_search")
    result = train.run_case(case, figures, CTLE_TRIM, train.rtl_library(build), train.training_library(build))
    assert not result["model_detect"]
    assert not result["passed"]


def test_faults_give_distinct_codes(results):
    found = [results[name]["found"] for name in ("cold_tt", "offset_above_range", "offset_on_live_line", "wrong_id",
                                                 "readback_mismatch", "status_never_settles")]
    assert len(set(found)) == len(found)


def test_readback_names_the_register(results):
    report = results["readback_mismatch"]["report"]
    assert report["readback_address"] == train.TIMEOUT
    assert report["readback_written"] != report["readback_found"]


def test_wrong_id_stops_before_any_write(results):
    assert results["wrong_id"]["cycles"] < 8
    assert results["wrong_id"]["report"]["polls"] == 0


def test_a_stop_inside_a_callback_is_a_listed_miss(build, hand_path, monkeypatch):
    def stuck_bus(read, write):
        def faulty(address):
            raise train.TrainingError(f"no pready at word {address:#x}")
        return faulty, write
    monkeypatch.setitem(train.FAULTS, "stuck_bus", stuck_bus)
    case = train.Case("stuck_bus", "tt", "wrong_id", fault="stuck_bus")
    result = train.run_case(case, model_figures.load(hand_path), CTLE_TRIM, train.rtl_library(build),
                            train.training_library(build))
    assert (result["found"], result["passed"]) == ("stopped", False)
    assert "no pready at word 0x0" in train.describe(result)
    assert train.summary([result])["training_failures"] == 1


# flagged failures of the sequencer, on a register file in Python

class Registers:
    def __init__(self, status):
        self.values = {train.ID: 0x4D444C01, train.STATUS: status}

    def read(self, address):
        return self.values.get(address, 0)

    def write(self, address, value):
        if address != 0x01:
            self.values[address] = value

    def wait(self, cycles):
        pass


def train_on(registers, build, **changes):
    library = train.training_library(build)
    bus = train.Bus(train.READ(lambda _, address: registers.read(address)),
                    train.WRITE(lambda _, address, value: registers.write(address, value)),
                    train.WAIT(lambda _, cycles: registers.wait(cycles)), None)
    settings = train.Settings()
    library.modalyn_training_defaults(ctypes.byref(settings))
    for name, value in changes.items():
        setattr(settings, name, value)
    report = train.Report()
    code = library.modalyn_train(ctypes.byref(bus), ctypes.byref(settings), ctypes.byref(report))
    return library.modalyn_training_name(code).decode(), report


@pytest.mark.parametrize("status, code", [
    (0x635, "locked"),
    (0x086, "term_timeout"),
    (0x056, "offset_timeout"),
    (0x816, "offset_line_live"),
    (0x1816, "offset_line_live"),
    (0x136, "sync_timeout"),
    (0x036, "failed_unflagged"),
    (0x035, "no_lock"),
    (0x034, "poll_timeout"),
])
def test_status_maps_to_its_code(build, status, code):
    assert train_on(Registers(status), build)[0] == code


def test_poll_limit_bounds_the_wait(build):
    name, report = train_on(Registers(0x004), build, poll_limit=5, poll_interval=3)
    assert name == "poll_timeout"
    assert (report.polls, report.waited_cycles) == (5, 15)


def test_settings_out_of_range_are_refused(build):
    for changes in ({"poll_limit": 0}, {"timeout_cycles": 0x10000}, {"ctle_trim": 4}):
        assert train_on(Registers(0x635), build, **changes)[0] == "bad_settings"


# model time

def test_training_us_is_clk_cycles_at_500_mhz():
    assert train.training_us(500) == pytest.approx(1.0, rel=1e-12)
    assert train.training_us(801) == pytest.approx(1.602, rel=1e-12)


def test_harness_counts_clk_cycles(build):
    library = train.rtl_library(build)
    with train.Harness(library, None) as harness:
        start = harness.clk_cycles
        library.rtl_step(harness.handle, 10)
        library.rtl_step_2g(harness.handle, 8)
        assert harness.clk_cycles - start == 12


# demultiplexer reset and pointer load on the harness

CTRL = 0x01
DEMUX_HOLD = 1 << 6


def flow(harness, cycles):
    words, start = 0, harness.clk2g_cycles
    for _ in range(cycles):
        harness.wait(1)
        words += harness.pins()["word_valid"]
    return words, harness.clk2g_cycles - start


def test_no_word_while_the_demux_is_held(build, hand_path):
    with train.Harness(train.rtl_library(build), model_figures.load(hand_path)) as harness:
        running = flow(harness, 100)
        harness.write(CTRL, DEMUX_HOLD)
        harness.wait(16)
        assert harness.pins()["demux_reset"] == 1
        held = flow(harness, 100)
        harness.write(CTRL, 0)
        harness.wait(16)
        assert harness.pins()["demux_reset"] == 0
        released = flow(harness, 100)
    assert held == (0, 0)
    for words, clk2g_cycles in (running, released):
        assert words >= 90 and clk2g_cycles == 400


def test_demux_reset_only_from_reset_and_the_hold(build):
    library = train.rtl_library(build)
    handle = library.rtl_open()
    outputs = train.RtlOutputs()
    try:
        library.rtl_step(handle, 4)
        library.rtl_get_outputs(handle, ctypes.byref(outputs))
        assert (outputs.demux_reset, library.rtl_clk2g_cycles(handle)) == (1, 0)
        library.rtl_reset(handle)
        library.rtl_get_outputs(handle, ctypes.byref(outputs))
        assert outputs.demux_reset == 0
    finally:
        library.rtl_close(handle)


def test_harness_line_is_idle_until_the_release(build, hand_path):
    with train.Harness(train.rtl_library(build), model_figures.load(hand_path)) as harness:
        harness.wait(200)
        assert (harness.slice.line, harness.slice.detect()) == ("idle", 0)
        harness.write(0x05, 0x10)
        harness.write(0x05, 0x00)
        harness.wait(200)
        assert harness.pins()["align_load"] == 1
        assert harness.slice.line == "idle"


def test_harness_data_starts_at_the_release(build, hand_path):
    with train.Harness(train.rtl_library(build), model_figures.load(hand_path)) as harness:
        harness.write(0x01, 0x0D)
        harness.wait(200)
        assert harness.pins()["align_load"] == 0
        assert (harness.slice.line, harness.slice.detect()) == ("prbs", 1)
        assert harness.read(0x02) & 0x1000


def test_load_puts_the_model_pointers_on_the_presets(build, hand_path):
    figures = model_figures.load(hand_path)
    with train.Harness(train.rtl_library(build), figures) as harness:
        harness.slice = train.Slice(figures, pointers=(5, 6))
        harness.wait(1)
        assert harness.pins()["align_load"] == 1
        assert harness.slice.selects() == (0, 0)


@pytest.mark.parametrize("order", [(700, 900), (900, 700)])
def test_training_us_takes_the_longest_locked_cold_case(order):
    results = [{"cold": True, "passed": True, "cycles": cycles} for cycles in order]
    results += [{"cold": True, "passed": False, "cycles": 5000}, {"cold": False, "passed": True, "cycles": 4000}]
    rows = train.summary(results)
    assert (rows["training_failures"], rows["training_cases"]) == (1, 4)
    assert rows["training_us"] == pytest.approx(1.8, rel=1e-12)


def test_no_locked_cold_case_gives_no_training_us():
    assert "training_us" not in train.summary([{"cold": True, "passed": False, "cycles": 800}])


# inputs that must fail

def test_missing_library_fails(tmp_path):
    with pytest.raises(train.TrainingError, match=r"libmodalyn_rtl\.so is missing; build it with `make sw`"):
        train.rtl_library(tmp_path)
    with pytest.raises(train.TrainingError, match=r"libmodalyn_training\.so is missing"):
        train.training_library(tmp_path)


def test_missing_figures_fail(tmp_path, build, capsys):
    assert train.main(["--figures", str(tmp_path), "--corner", "ss_hot", "--build", str(build)]) == 1
    assert "figures_ss_hot.json is missing" in capsys.readouterr().err


def test_garbled_figures_fail(tmp_path, build, capsys):
    (tmp_path / "figures_tt.json").write_text(json.dumps(figures_dict(sampler__trim_step="wide")))
    assert train.main(["--figures", str(tmp_path), "--corner", "tt", "--build", str(build)]) == 1
    assert "sampler.trim_step must be a number" in capsys.readouterr().err


def test_bench_step_returns_codes_and_rows(build, hand_path):
    lines, rows, codes = train.bench(hand_path, CTLE_TRIM, build)
    assert len(lines) == rows["training_cases"] == 8
    assert rows["training_failures"] == 0
    assert codes["trim"] == HAND_TRIM and codes["ctle_trim"] == CTLE_TRIM
    assert set(codes) == {"term", "trim", "offset", "ctle_trim", "preset_rising", "preset_falling"}


# selects read after lock: the pair seen most often is reported

class Dithering(Registers):
    ALIGN = 0x05

    def __init__(self, pairs):
        super().__init__(0x635)
        self.pairs = list(pairs)
        self.reads = 0

    def read(self, address):
        if address != self.ALIGN:
            return super().read(address)
        rising, falling = self.pairs[min(self.reads, len(self.pairs) - 1)]
        self.reads += 1
        return (rising << 16) | (falling << 20)


@pytest.mark.parametrize("pairs, expected", [
    ([(7, 0), (6, 0), (0, 0)] * 5 + [(6, 0)], (6, 0)),
    ([(6, 0)] + [(0, 0), (6, 0), (7, 0)] * 5, (6, 0)),
    ([(1, 2)] * 7 + [(3, 4)] * 9, (3, 4)),
    ([(3, 4)] * 9 + [(1, 2)] * 7, (3, 4)),
])
def test_locked_selects_are_the_pair_seen_most(build, pairs, expected):
    # the first read of ALIGN belongs to the codes, so each list starts with one more pair
    registers = Dithering([(5, 5)] + pairs)
    name, report = train_on(registers, build, poll_interval=3)
    assert name == "locked"
    assert (report.select_rising, report.select_falling) == expected
    assert registers.reads == 17
    assert report.waited_cycles == 3 + 16 * 3


def test_selects_read_once_without_lock(build):
    registers = Dithering([(5, 4)] + [(1, 1)] * 16)
    registers.values[train.STATUS] = 0x056
    name, report = train_on(registers, build)
    assert name == "offset_timeout"
    assert (report.select_rising, report.select_falling, registers.reads) == (5, 4, 1)

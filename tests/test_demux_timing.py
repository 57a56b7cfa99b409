import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("demux_timing", ROOT / "benches/demux_timing.py")
demux_timing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(demux_timing)

PS = 1e-12
UI = 125 * PS
VDD = 0.7
STOP = 6.8e-9
TIME = np.arange(0.0, STOP, 0.5 * PS)
RAMP = 10 * PS

# ideal demux, with d 30 ps after each rising clock edge, each flop's own phase 95 ps after
# it and the complementary phase falling 4 ps later, or 9 ps for p3 against p1
D_DELAY = 30 * PS
PHASE_DELAY = 95 * PS
LATE = 4 * PS
P3_LATE = 9 * PS
PATTERN = [1, 0, 1, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0, 1, 0, 1] * 2


def levels(changes, first):
    """Trace that starts at first (0 or 1) and moves to each (instant, value) with a RAMP-long ramp
    centred on the instant."""
    points_t, points_v = [0.0], [first * VDD]
    value = first
    for instant, new in changes:
        if new == value:
            continue
        points_t += [instant - RAMP / 2, instant + RAMP / 2]
        points_v += [value * VDD, new * VDD]
        value = new
    points_t.append(STOP)
    points_v.append(value * VDD)
    return np.interp(TIME, points_t, points_v)


def square(rises, width):
    changes = []
    for rise in rises:
        changes += [(rise, 1), (rise + width, 0)]
    return levels(changes, 0)


def ideal_waves(p3_late=P3_LATE, flip=None, lag=0.0):
    clock = 106 * PS + UI * np.arange(54)
    bits = [PATTERN[k % len(PATTERN)] for k in range(clock.size)]
    vin = levels([(t - UI / 2, b) for t, b in zip(clock, bits)], bits[0]) * 0.02 / VDD - 0.01
    d = levels([(t + D_DELAY, b) for t, b in zip(clock, bits)], 0)

    # phase k rises after clock edge 4m+k, so it captures bit 4m+k
    own = {k: clock[k::4] + PHASE_DELAY + lag for k in range(4)}
    late = {0: LATE, 1: p3_late, 2: LATE, 3: LATE}
    waves = {"time": TIME, "v(vddd)": np.full(TIME.size, VDD), "v(lag_probe)": np.full(TIME.size, lag)}
    waves["v(clk)"] = square(clock + lag - 6 * PS, UI / 2)
    waves["v(clksampler)"] = square(clock - 6 * PS, UI / 2)
    waves["v(inp)"] = 0.45 + vin / 2
    waves["v(inn)"] = 0.45 - vin / 2
    waves["v(d)"] = d
    for k in range(4):
        # phase k+2 falls a little after phase k rises
        complement = (k + 2) % 4
        rises = own[complement]
        falls = own[k] + late[k]
        changes = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
        waves[f"v(xdemux.p{complement})"] = levels(changes, 0)

    # captured and retimed bits
    edges = {k: own[k] + late[k] for k in range(4)}
    captured = {k: [bits[4 * m + k] for m in range(edges[k].size)] for k in range(4)}
    if flip is not None:
        captured[flip][5] ^= 1
    outputs = {}
    for k in range(3):
        outputs[f"v(xdemux.s{k})"] = levels([(t + 20 * PS, b) for t, b in zip(edges[k], captured[k])], 0)
    outputs["v(q3)"] = levels([(t + 20 * PS, b) for t, b in zip(edges[3], captured[3])], 0)
    for k in range(3):
        retimed = [captured[k][m] for m in range(edges[3].size)]
        outputs[f"v(q{k})"] = levels([(t + 20 * PS, b) for t, b in zip(edges[3], retimed)], 0)
    waves.update(outputs)
    return waves


def test_ideal_demux_margins():
    result = demux_timing.measure(ideal_waves())

    # capture: d moves 30 ps after a clock edge, the edge closes 95 + 4 ps after it
    setup, flop, direction = result["worst_setup"]
    assert setup == pytest.approx(PHASE_DELAY + LATE - D_DELAY, abs=0.2 * PS)
    hold, flop, direction = result["worst_hold"]
    assert hold == pytest.approx(UI + D_DELAY - PHASE_DELAY - P3_LATE, abs=0.2 * PS)
    assert flop == "c1"
    assert result["wrong"] == 0
    assert result["checked"] > 60


@pytest.mark.parametrize("lag", [-70 * PS, 40 * PS])
def test_lag_keeps_the_intended_bit(lag):
    result = demux_timing.measure(ideal_waves(lag=lag))
    capture = {flop: result["setup"][flop] for flop in ("c0", "c1", "c2", "r3")}
    assert demux_timing.worst(capture)[0] == pytest.approx(PHASE_DELAY + LATE - D_DELAY + lag, abs=0.2 * PS)
    assert result["worst_hold"][0] == pytest.approx(UI + D_DELAY - PHASE_DELAY - P3_LATE - lag, abs=0.2 * PS)
    assert result["wrong"] == 0


def test_hold_follows_the_complement():
    early = demux_timing.measure(ideal_waves(p3_late=2 * PS))
    late = demux_timing.measure(ideal_waves(p3_late=12 * PS))
    assert early["worst_hold"][0] - late["worst_hold"][0] == pytest.approx(8 * PS, abs=0.2 * PS)
    assert late["worst_hold"][1] == "c1"
    assert early["worst_hold"][1] != "c1"


def test_capture_edge_is_the_later_crossing():
    time = np.arange(0.0, 400 * PS, 0.5 * PS)
    own = np.interp(time, [0, 95 * PS, 105 * PS, 400 * PS], [0, 0, VDD, VDD])
    for delay, expected in ((6 * PS, 106 * PS), (-6 * PS, 100 * PS)):
        centre = 100 * PS + delay
        complement = np.interp(time, [0, centre - 5 * PS, centre + 5 * PS, 400 * PS], [VDD, VDD, 0, 0])
        edges = demux_timing.capture_edges(time, own, complement, VDD / 2, 0.0, 400 * PS)
        assert edges == pytest.approx([expected], abs=0.01 * PS)


def test_unpaired_phase_fails():
    time = np.arange(0.0, 400 * PS, 0.5 * PS)
    own = np.interp(time, [0, 95 * PS, 105 * PS, 400 * PS], [0, 0, VDD, VDD])
    with pytest.raises(demux_timing.TimingError):
        demux_timing.capture_edges(time, own, np.full(time.size, VDD), VDD / 2, 0.0, 400 * PS)


def test_margins_and_directions():
    edges = np.array([100.0, 200.0])
    boundaries = np.array([125.0, 225.0])
    instants = np.array([70.0, 130.0, 180.0, 260.0])
    directions = np.array([1, -1, 1, -1])
    setups, holds = demux_timing.margins(edges, boundaries, instants, directions)
    assert setups == [(30.0, 1), (20.0, 1)]
    assert holds == [(30.0, -1), (60.0, -1)]


def test_data_across_the_edge_gives_negative_hold():
    edges = np.array([100.0])
    instants = np.array([20.0, 95.0])
    directions = np.array([-1, 1])
    setups, holds = demux_timing.margins(edges, np.array([90.0]), instants, directions)
    assert setups == [(80.0, -1)]
    assert holds == [(-5.0, 1)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_smaller_either_way(order):
    flops = [("c0", [(50.0, 1), (40.0, -1)]), ("c1", [(45.0, 1), (38.0, 1)])][::order]
    assert demux_timing.worst(dict(flops)) == (38.0, "c1", 1)


def test_one_way_data_fails():
    with pytest.raises(demux_timing.TimingError):
        demux_timing.check_coverage("c0", [(50.0, 1)], [(40.0, 1), (30.0, -1)])


def test_wrong_bit_is_counted():
    result = demux_timing.measure(ideal_waves(flip=1))
    assert result["wrong"] >= 1


def test_missing_column_fails():
    waves = ideal_waves()
    del waves["v(xdemux.p3)"]
    with pytest.raises(demux_timing.TimingError):
        demux_timing.measure(waves)


def write(path, waves):
    names = ["time"] + [name for name in waves if name != "time"]
    table = np.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table[::4]:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_file_round_trip(tmp_path, capsys):
    path = tmp_path / "demux_timing.dat"
    write(path, ideal_waves())
    assert demux_timing.main(["demux_timing.py", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "hold_margin_ps = " in printed
    assert "worst hold at c1, " in printed


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "demux_timing.dat"
    write(path, ideal_waves())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert demux_timing.main(["demux_timing.py", str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert demux_timing.main(["demux_timing.py", str(tmp_path / "none.dat")]) == 1


def test_repeated_rows_are_left_out(tmp_path):
    path = tmp_path / "demux_timing.dat"
    write(path, ideal_waves())
    lines = path.read_text().splitlines()
    fields = lines[200].split()
    fields[2] = f"{float(fields[2]) + 1e-12:.12e}"
    lines[200:201] = [lines[200], " ".join(fields), lines[200]]
    path.write_text("\n".join(lines) + "\n")
    waves = demux_timing.read_waves(path)
    assert np.all(np.diff(waves["time"]) > 0)


def test_repeated_time_with_other_values_fails(tmp_path):
    path = tmp_path / "demux_timing.dat"
    write(path, ideal_waves())
    lines = path.read_text().splitlines()
    fields = lines[200].split()
    fields[2] = "3.0e-01"
    lines.insert(201, " ".join(fields))
    path.write_text("\n".join(lines) + "\n")
    assert demux_timing.main(["demux_timing.py", str(path)]) == 1

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("signal_detect", ROOT / "benches/signal_detect.py")
signal_detect = importlib.util.module_from_spec(spec)
spec.loader.exec_module(signal_detect)

VDD = 0.7
TIME = np.arange(0.0, signal_detect.STOP + 1e-12, 1e-12)
RAMP = 10e-12


def swing_at(level, start, stop):
    """Time on the ramp (rising between start and stop) where the swing passes level."""
    times = TIME[(TIME >= start) & (TIME <= stop)]
    swing = signal_detect.envelope(times)
    return float(np.interp(level, swing, times)) if swing[0] < swing[-1] else \
        float(np.interp(-level, -swing, times))


def waves(edges, idle_ua=20.0, data_ua=22.0):
    """detect toggling at the given times (first rising), with the supply current following detect."""
    points_t, points_v = [0.0], [0.0]
    level = 0.0
    for edge in edges:
        points_t += [edge - RAMP / 2, edge + RAMP / 2]
        points_v += [level, VDD - level]
        level = VDD - level
    points_t.append(TIME[-1])
    points_v.append(level)
    detect = np.interp(TIME, points_t, points_v)
    current = np.where(detect > VDD / 2, data_ua, idle_ua) * 1e-6
    return {"time": TIME, "v(vdd)": np.full(TIME.size, VDD), "v(swing)": signal_detect.envelope(TIME) * 1e-3,
            "v(detect)": detect, "i(vsupply)": -current}


def plan(assert_level=40.0, release_level=25.0, assert_delay=300e-12, release_delay=0.8e-9):
    small = signal_detect.SMALL_START + signal_detect.EDGE / 2
    idle = signal_detect.IDLE_START + signal_detect.EDGE / 2
    return [small + assert_delay, idle + release_delay,
            swing_at(assert_level, signal_detect.RAMP_START, signal_detect.RAMP_TOP),
            swing_at(release_level, signal_detect.RAMP_TOP, signal_detect.RAMP_END)]


def test_known_answer():
    figures = signal_detect.measure(waves(plan()))
    assert figures["assert_ps"] == pytest.approx(300, abs=1)
    assert figures["release_ns"] == pytest.approx(0.8, abs=0.002)
    assert figures["assert_mvppd"] == pytest.approx(40, abs=0.1)
    assert figures["release_mvppd"] == pytest.approx(25, abs=0.1)
    assert figures["hysteresis_mvppd"] == pytest.approx(15, abs=0.2)
    assert figures["extra_edges"] == 0
    assert figures["idle_ua"] == pytest.approx(20, rel=1e-3)
    assert figures["data_ua"] == pytest.approx(22, rel=1e-3)
    assert figures["current_ua"] == pytest.approx(22, rel=1e-3)


def test_doubled_levels_and_times():
    figures = signal_detect.measure(waves(plan(80.0, 50.0, 600e-12, 1.6e-9)))
    assert figures["assert_mvppd"] == pytest.approx(80, abs=0.1)
    assert figures["release_mvppd"] == pytest.approx(50, abs=0.1)
    assert figures["assert_ps"] == pytest.approx(600, abs=1)
    assert figures["release_ns"] == pytest.approx(1.6, abs=0.002)


def test_current_picks_the_larger_in_both_orders():
    assert signal_detect.measure(waves(plan(), 30.0, 22.0))["current_ua"] == pytest.approx(30, rel=1e-3)
    assert signal_detect.measure(waves(plan(), 20.0, 35.0))["current_ua"] == pytest.approx(35, rel=1e-3)


def test_release_above_assert_gives_negative_hysteresis():
    assert signal_detect.measure(waves(plan(30.0, 45.0)))["hysteresis_mvppd"] == pytest.approx(-15, abs=0.2)


def test_chatter_counts_extra_edges():
    edges = plan()
    chatter = edges[3] + 0.5e-9
    figures = signal_detect.measure(waves(edges[:3] + [edges[3], chatter, chatter + 0.3e-9]))
    assert figures["extra_edges"] == 2


def test_inverted_detect_fails():
    inverted = waves(plan())
    inverted["v(detect)"] = VDD - inverted["v(detect)"]
    with pytest.raises(ValueError):
        signal_detect.measure(inverted)


def test_no_release_on_idle_line_fails():
    edges = plan()
    with pytest.raises(ValueError, match="release on the idle line"):
        signal_detect.measure(waves([edges[0], edges[2] + 1e-9]))


def test_missing_column_fails():
    broken = waves(plan())
    del broken["v(swing)"]
    with pytest.raises(ValueError, match="missing column"):
        signal_detect.measure(broken)


def test_short_run_fails():
    short = {name: values[: values.size // 2] for name, values in waves(plan()).items()}
    with pytest.raises(ValueError, match="ends at"):
        signal_detect.measure(short)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "signal_detect.dat"
    path.write_text("time v(vdd) v(swing) v(detect) i(vsupply)\n0 0.7 0 zero 0\n")
    with pytest.raises(ValueError):
        signal_detect.waveform.read_wrdata(path)


def test_deck_has_the_plan_and_the_detect():
    text = signal_detect.deck("header.spice", "cells.spice", ["alter @n.xdetect.xfirstp.n1[delvtrand]=1e-3"])
    assert "xdetect inp inn detect vdd 0 signal_detect" in text
    assert "alter @n.xdetect.xfirstp.n1[delvtrand]=1e-3" in text
    assert f".tran 2p {signal_detect.STOP:.6e} 0 5p" in text


def test_mismatch_is_the_lane_draw():
    from model import mismatch

    lane = mismatch.draw(top="lane")
    lines = signal_detect.lane_alters()
    values = {line.split("[delvtrand]=")[0][len("alter @n."):-len(".n1")]: float(line.split("=")[-1]) for line in lines}
    expected = {path: value for path, value in lane.items() if path.startswith("xdetect.")}
    assert len(values) == len(expected) == 16
    assert values == pytest.approx(expected, rel=1e-5)

    # the detect's own draw, keyed by paths inside the cell, is a different one
    own = mismatch.draw(top="signal_detect")
    assert any(abs(values["xdetect." + path] - value) > 1e-3 for path, value in own.items())

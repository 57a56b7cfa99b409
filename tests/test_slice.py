import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import slice as block_stage  # noqa: E402

UI = 125e-12
PS = 1e-12


def test_harmonics_of_a_rectangular_bit():
    # one bit of height 1 gives a 1010 square wave of +-1, whose odd harmonics are 4/(n pi)
    pulse = {"dt": PS, "t0": block_stage.PULSE_T0, "v": [0.0] * 50 + [1.0] * 125 + [0.0] * 300}
    terms = block_stage.harmonics(pulse)
    amplitudes = {number: amplitude for number, amplitude, phase in terms}
    assert amplitudes[1] == pytest.approx(4 / math.pi, rel=0.01)
    assert amplitudes[3] == pytest.approx(4 / (3 * math.pi), rel=0.02)


def test_harmonics_follow_the_sign_of_the_pulse():
    pulse = {"dt": PS, "t0": block_stage.PULSE_T0, "v": [0.0] * 50 + [1.0] * 125 + [0.0] * 300}
    upright = block_stage.harmonics(pulse)[0]
    inverted = block_stage.harmonics({**pulse, "v": [-value for value in pulse["v"]]})[0]
    assert abs(abs(upright[2] - inverted[2]) - math.pi) < 1e-6


def test_settled_pointer_sits_at_the_boundary():
    # phase k rises at phase0 + k*step; an instant half a step after phase 5 leaves 5 high and 6 low
    phase0, decision = 6 * PS, 13 * PS
    edge = phase0 + 5.5 * UI / 8 + decision
    assert block_stage.settled_pointer(edge, phase0, decision) == 5
    assert block_stage.settled_pointer(edge + UI / 8, phase0, decision) == 6
    assert block_stage.settled_pointer(edge - 2 * UI / 8 + 3 * UI, phase0, decision) == 3


def test_path_subckt_drops_the_front_end_only():
    lines, outer, names = block_stage.path_subckt()
    assert lines[0].startswith(".subckt clock_path ") and lines[0].endswith(" outp outn")
    assert not {"xterm", "xctle1", "xctle2"} & set(names)
    assert {"xlimiter", "xaligners", "xinterpolator", "xconverter", "xsampler"} <= set(names)
    loads = {line.split()[1] for line in lines if line.startswith("cw")}
    assert "outp" in loads and "din" in loads
    assert not {"inp", "inn", "midp", "midn"} & loads


def test_pair_clocks_hold_the_clock_drivers_only():
    lines = block_stage.pair_clocks()
    devices = {line.split()[0] for line in lines if line.startswith("x") and not line.startswith("xpair ")}
    assert devices == set(block_stage.PAIR_CLOCKS)
    instance = next(line.split() for line in lines if line.startswith("xpair "))
    assert instance[1:3] == ["din", "dinb"] and instance[-1] == "pair_clocks" and "0" in instance


def test_path_nets_refuse_an_unknown_port():
    code = {"term": 16, "trim": 0, "offset": 0, "preset_rising": 5, "preset_falling": 5}
    lines, nets = block_stage.path_nets(["padp", "load", "ph0", "vdd_ck", "vss"], code, (5, 5))
    assert nets == ["padp", "load", "ph0", "vdd_ck", "0"]
    with pytest.raises(block_stage.BlockError):
        block_stage.path_nets(["padp", "mystery"], code, (5, 5))


def test_presets_drive_one_hot_lines():
    code = {"term": 16, "trim": -3, "offset": 0, "preset_rising": 5, "preset_falling": 2}
    lines, _ = block_stage.path_nets(["prer5", "prer4", "pref2", "pref3", "trim5", "trim0"], code, (5, 2))
    text = "\n".join(lines)
    assert "vprer5 prer5_source 0 {1*vdd}" in text
    assert "vprer4 prer4_source 0 {0*vdd}" in text
    assert "vpref2 pref2_source 0 {1*vdd}" in text
    assert "vtrim5 trim5_source 0 {1*vdd}" in text
    assert "vtrim0 trim0_source 0 {1*vdd}" in text


def test_place_names_every_port():
    line = block_stage.place("xbuffer3", "phase_buffer", {"in": "ph3", "out": "c3", "vdd": "vdd_ck", "vss": "0",
                                                          "spare": "x"})
    assert line == "xbuffer3 ph3 c3 vdd_ck 0 phase_buffer"
    with pytest.raises(block_stage.BlockError):
        block_stage.place("xbuffer3", "phase_buffer", {"in": "ph3", "vdd": "vdd_ck", "vss": "0"})


def test_trim_bits_are_twos_complement():
    assert block_stage.trim_bits(-32) == [1, 0, 0, 0, 0, 0]
    assert block_stage.trim_bits(-1) == [1, 1, 1, 1, 1, 1]
    assert block_stage.trim_bits(31) == [0, 1, 1, 1, 1, 1]
    with pytest.raises(block_stage.BlockError):
        block_stage.bits(32, 5)


def test_collect_refuses_a_broken_figures_file(tmp_path):
    source = tmp_path / "figures.json"
    source.write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(ValueError):
        block_stage.collect(str(source), str(tmp_path / "out.json"), "make figures")
    assert not (tmp_path / "out.json").exists()


def test_collect_marks_its_command(tmp_path):
    cases = sorted((ROOT / "tests" / "cases").glob("figures_*.json"))
    assert cases, "tests/cases holds no figures file"
    target = tmp_path / "out.json"
    block_stage.collect(str(cases[0]), str(target), "make figures")
    data = json.loads(target.read_text())
    assert next(iter(data)) == "generated_by" and data["generated_by"] == "make figures"
    assert np.isfinite(data["path"]["latency"])


# the part of a live line that the input short leaves

def test_short_pass_known_answer():
    assert block_stage.short_pass([0.5, 0.4], [0.48, 0.39]) == pytest.approx(0.96)


@pytest.mark.parametrize("opened, shorted", [([0.5, 0.5], [0.45, 0.49]), ([0.5, 0.5], [0.49, 0.45])])
def test_short_pass_keeps_the_least_in_either_order(opened, shorted):
    assert block_stage.short_pass(opened, shorted) == pytest.approx(0.9)


@pytest.mark.parametrize("opened, shorted", [([0.5, 0.5], [-0.48, 0.48]), ([0.5, 0.5], [0.6, 0.48]),
                                             ([0.0, 0.5], [0.0, 0.48]), ([0.5], [0.48]), ([0.5, 0.5], [0.48])])
def test_short_pass_refuses_an_impossible_or_missing_swing(opened, shorted):
    with pytest.raises(block_stage.BlockError):
        block_stage.short_pass(opened, shorted)


# limiter time constant from din and dinb edges of a PRBS7 run

def track_edges(time_constant, rise=25 * PS, fall=28 * PS, start=0.1e-9):
    from channel import tx
    from model import edges, voltage
    from model.figures import Pulse
    sys.path.insert(0, str(ROOT / "tests"))
    from hand_figures import PULSE
    pulse = Pulse(dt=PS, t0=0.0, v=np.array(PULSE))
    symbols = np.array(tx.levels(tx.prbs7(136)), dtype=float)
    centre = voltage.prbs_eye(pulse, UI)["delay"]
    levels = edges.Threshold(pulse, UI, time_constant).levels(symbols)
    rises, falls = [], []
    for index in range(1, symbols.size):
        time = edges.crossing(pulse, UI, symbols, index, centre, levels[index - 1])
        if time is not None:
            (rises if symbols[index] > 0 else falls).append(start + time + (rise if symbols[index] > 0 else fall))
    return pulse, symbols, rises, falls


@pytest.mark.parametrize("time_constant", [4e-9, 8e-9, 16e-9])
def test_time_constant_found_from_its_edges(time_constant):
    pulse, symbols, rises, falls = track_edges(time_constant)
    found = block_stage.fit_time_constant(pulse, symbols, rises, falls, 0.1e-9, 0.5e-9)
    assert found["time_constant"] == pytest.approx(time_constant, rel=0.05)
    assert found["delay_rise"] == pytest.approx(25 * PS, abs=0.2 * PS)
    assert found["delay_fall"] == pytest.approx(28 * PS, abs=0.2 * PS)
    assert found["residue"] < 0.3 * PS


def test_time_constant_keeps_rising_and_falling_apart():
    # the delays swapped give the swapped means, so the din and dinb edges are not mixed up
    pulse, symbols, rises, falls = track_edges(8e-9, rise=30 * PS, fall=20 * PS)
    found = block_stage.fit_time_constant(pulse, symbols, rises, falls, 0.1e-9, 0.5e-9)
    assert (found["delay_rise"], found["delay_fall"]) == (pytest.approx(30 * PS, abs=0.2 * PS),
                                                         pytest.approx(20 * PS, abs=0.2 * PS))


def test_time_constant_needs_every_edge():
    pulse, symbols, rises, falls = track_edges(8e-9)
    with pytest.raises(block_stage.BlockError, match="dinb rising edges"):
        block_stage.fit_time_constant(pulse, symbols, rises, falls[:-3], 0.1e-9, 0.5e-9)
    with pytest.raises(block_stage.BlockError):
        block_stage.fit_time_constant(pulse, symbols, rises, [], 0.1e-9, 0.5e-9)


def test_time_constant_beyond_the_range_fails():
    pulse, symbols, rises, falls = track_edges(1.0)
    with pytest.raises(block_stage.BlockError, match="end of the range"):
        block_stage.fit_time_constant(pulse, symbols, rises, falls, 0.1e-9, 0.5e-9)


def test_limiter_delays_end_on_din_and_dinb_rising():
    # a 1010 CTLE output crossing zero every UI; din rises 25 ps after an upward crossing and falls
    # 40 ps after a downward one, and dinb rises 20 ps after a downward crossing
    time = np.arange(0, 8 * UI, 0.25 * PS)
    vdiff = 0.1 * np.sin(math.pi * time / UI) + 0.002
    crossings = np.arange(8) * UI

    def square(rise, fall, first_high):
        level = np.zeros_like(time)
        for k, edge in enumerate(crossings):
            delay = rise if (k % 2 == 0) == first_high else fall
            level = np.where(time >= edge + delay, 0.7 if (k % 2 == 0) == first_high else 0.0, level)
        return level

    data = {"time": time, "v(outp)": 0.5 + vdiff / 2, "v(outn)": 0.5 - vdiff / 2,
            "v(din)": square(25 * PS, 40 * PS, True), "v(dinb)": square(20 * PS, 30 * PS, False)}
    rise, fall = block_stage.limiter_delays(data, 0.7, 0.002, 1.5 * UI, 6.5 * UI)
    assert rise == pytest.approx(25 * PS, abs=0.3 * PS)
    assert fall == pytest.approx(20 * PS, abs=0.3 * PS)


# termination sweep: 32 codes, then 32 codes with swap

def sweep_file(path, vdd=0.7, order=None, cmp=None, names=None):
    names = names or ["v-sweep", "v(code)", "v(swap)", "v(cmp)", "v(padp)", "v(padn)", "i(vpadp)", "i(vpadn)"]
    rows = []
    for row in order or range(64):
        swap, code = divmod(row, 32)
        resistance = 120.0 - code
        level = cmp(code, swap) if cmp else vdd * ((code >= 12) != bool(swap))
        rows.append([code, code, swap * vdd, level, 0.465, 0.445, -0.02 / resistance, 0.02 / resistance])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row[:len(names)]) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_term_results_known_answer(tmp_path):
    found = block_stage.term_results(sweep_file(tmp_path / "term_cal.dat"), 0.7)
    assert found["cmp"] == [int(code >= 12) for code in range(32)]
    assert found["cmp_swapped"] == [int(code < 12) for code in range(32)]
    assert found["r_diff"][0] == pytest.approx(120.0) and found["r_diff"][31] == pytest.approx(89.0)


def test_term_results_refuse_rows_out_of_order(tmp_path):
    order = list(range(32, 64)) + list(range(32))
    with pytest.raises(block_stage.BlockError, match="not code 0 with swap 0"):
        block_stage.term_results(sweep_file(tmp_path / "term_cal.dat", order=order), 0.7)


def test_term_results_refuse_an_undecided_comparator(tmp_path):
    path = sweep_file(tmp_path / "term_cal.dat", cmp=lambda code, swap: 0.35 if code == 7 else 0.0)
    with pytest.raises(block_stage.BlockError, match="code 7"):
        block_stage.term_results(path, 0.7)


@pytest.mark.parametrize("text", ["", "v-sweep v(code)\n", "v-sweep v(code)\n0 1.2.3\n"])
def test_sweep_table_refuses_short_or_garbled_files(tmp_path, text):
    (tmp_path / "term_cal.dat").write_text(text)
    with pytest.raises(block_stage.BlockError):
        block_stage.sweep_table(tmp_path / "term_cal.dat", 64)


def test_term_results_need_every_column_and_the_file(tmp_path):
    names = ["v-sweep", "v(code)", "v(swap)", "v(cmp)", "v(padp)", "v(padn)", "i(vpadp)"]
    with pytest.raises(block_stage.BlockError, match="i\\(vpadn\\)"):
        block_stage.term_results(sweep_file(tmp_path / "term_cal.dat", names=names), 0.7)
    with pytest.raises(block_stage.BlockError):
        block_stage.term_results(tmp_path / "none.dat", 0.7)


def test_pair_clocks_come_from_the_netlist_given(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt aligner_pair din dinb rclk rclkb masteron vdd vss\n"
                       "xrclkbn rclkb din vss vss nlvt nfin=7\n"
                       "xmasterbn masteron rclk vss vss nlvt nfin=1\n"
                       ".ends aligner_pair\n")
    lines = block_stage.pair_clocks(netlist)
    assert lines[:3] == [".subckt pair_clocks din rclkb vss", "xrclkbn rclkb din vss vss nlvt nfin=7",
                         ".ends pair_clocks"]
    (tmp_path / "empty.spice").write_text("")
    with pytest.raises(block_stage.BlockError, match="no subcircuit aligner_pair"):
        block_stage.pair_clocks(tmp_path / "empty.spice")


def test_divider_keeps_every_device_on_clk():
    lines, kept = block_stage.divider()
    assert lines[0] == ".subckt demux_divider clk clk2g rst vdd vss"
    assert lines[-1] == "xdemux clk clk2g reset vdd_rx 0 demux_divider"
    assert {"xkp", "xkn", "xdaan", "xdbin", "xp0p", "xcgn"} <= set(kept)
    assert not {"xc0an", "xc2ip", "xr0an", "xr3ip"} & set(kept)
    clocked = {line.split()[0].lower() for line in block_stage.cell_lines("demux")
               if line[0].lower() == "x" and "clk" in block_stage.nodes(line)}
    assert clocked and clocked <= set(kept)


def demux_netlist(folder, *devices):
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join([".subckt demux d clk q0 rst vdd vss", *devices, ".ends demux"]) + "\n")
    return netlist


def test_divider_needs_its_clock(tmp_path):
    netlist = demux_netlist(tmp_path, "xc0an d clk q0 vss nlvt nfin=1", "xr0an q0 rst vss vss nlvt nfin=1")
    with pytest.raises(block_stage.BlockError, match="divider"):
        block_stage.divider(netlist)


def test_clock_places_name_no_dropped_demux_device():
    places = block_stage.clock_places()
    demux = [place for place in places if place.startswith("xdemux")]
    assert "xdemux" not in places and len(demux) == 54
    assert all(place == lane for place, lane in places.items() if place.startswith("xdemux."))


def test_divider_start_sets_both_counter_nodes_at_the_supply():
    counter = block_stage.divider()[0]
    assert block_stage.divider_start(0.665, counter) == ".nodeset v(xdemux.a)=0.665 v(xdemux.b)=0.665"
    assert block_stage.divider_start(0.7, counter).endswith("v(xdemux.b)=0.7")


def test_divider_start_needs_the_counter_nodes(tmp_path):
    netlist = demux_netlist(tmp_path, "xkp clkn clk vdd vdd plvt nfin=4", "xdagp x ab vdd vdd plvt nfin=2")
    with pytest.raises(block_stage.BlockError, match="counter nodes"):
        block_stage.divider_start(0.7, block_stage.divider(netlist)[0])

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

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from hand_figures import FIGURES, figures_dict  # noqa: E402
from model.figures import FigureError, from_dict, load  # noqa: E402


def test_hand_figures_load():
    figures = from_dict(figures_dict())
    assert figures.corner == "tt"
    assert figures.path.selects == (5, 5)
    assert figures.sampler.offset_at(-32) == pytest.approx(0.042)
    assert figures.sampler.offset_at(31) == pytest.approx(-0.021)
    assert figures.pulse.at(125e-12) == pytest.approx(0.1)
    assert figures.pulse.at(-1e-12) == 0.0
    assert figures.pulse.at(400e-12) == 0.0


def test_file_round_trip(tmp_path):
    path = tmp_path / "figures_tt.json"
    path.write_text(json.dumps(FIGURES))
    assert load(path).limiter.delay_rise == pytest.approx(20e-12)


def test_phase0_taken_modulo_ui():
    figures = from_dict(figures_dict(path__phase0=131e-12))
    assert figures.path.phase0 == pytest.approx(6e-12)


def without(name):
    data = figures_dict()
    *sections, key = name.split(".")
    table = data
    for section in sections:
        table = table[section]
    del table[key]
    return data


@pytest.mark.parametrize("name", ["corner", "ui", "pulse", "pulse.v", "ctle_baseline", "ctle_short_pass",
                                  "limiter.delay_fall",
                                  "path.latency", "path.decision_fall", "path.selects", "clock.phase_error_ui", "sampler.trim_offset", "sampler.aperture_delay",
                                  "term_cal.cmp_swapped", "energy.pj_per_bit"])
def test_missing_figure_named(name):
    with pytest.raises(FigureError, match=rf"{name} is missing"):
        from_dict(without(name))


@pytest.mark.parametrize("change, message", [
    ({"limiter__delay_rise": "20p"}, r"limiter\.delay_rise must be a number"),
    ({"path__latency": True}, r"path\.latency must be a number"),
    ({"vdd": math.nan}, r"vdd is nan"),
    ({"path__decision": math.inf}, r"path\.decision is inf"),
    ({"clock__phase_error_ui": [0.0, 0.01]}, r"clock\.phase_error_ui has 2 entries, not 3"),
    ({"sampler__trim_offset": [0.0] * 63}, r"sampler\.trim_offset has 63 entries, not 64"),
    ({"term_cal__r_diff": [100.0] * 33}, r"term_cal\.r_diff has 33 entries, not 32"),
    ({"limiter__delay_fall": -20e-12}, r"limiter\.delay_fall must be positive"),
    ({"path__latency": -150e-12}, r"path\.latency must be positive"),
    ({"ui": 0.0}, r"ui must be positive"),
    ({"sampler__aperture": -1e-12}, r"sampler\.aperture must not be negative"),
    ({"term_cal__r_diff": [100.0] * 31 + [-100.0]}, r"term_cal\.r_diff\[31\] must be positive"),
    ({"path__selects": [5, 8]}, r"path\.selects\[1\] must be one of 0\.\.7"),
    ({"path__selects": [5.0, 5]}, r"path\.selects\[0\] must be one of 0\.\.7"),
    ({"term_cal__cmp": [2] + [0] * 31}, r"term_cal\.cmp\[0\] must be one of 0\.\.1"),
    ({"sampler__trim_codes": list(range(31, -33, -1))}, r"sampler\.trim_codes must run from -32 to 31"),
    ({"pulse": [0.0, 0.1]}, r"pulse must be an object"),
    ({"pulse__v": [0.0, -0.1, 0.0]}, r"pulse\.v has no positive sample"),
    ({"clock__duty_pct": 150.0}, r"clock\.duty_pct must be below 100"),
    ({"sampler__trim_step": 0.0}, r"sampler\.trim_step is zero"),
    ({"ctle_short_pass": 0.0}, r"ctle_short_pass must be positive"),
    ({"ctle_short_pass": 1.2}, r"ctle_short_pass must be at most 1"),
    ({"ctle_short_pass": "0.96"}, r"ctle_short_pass must be a number"),
])
def test_garbled_figure_named(change, message):
    with pytest.raises(FigureError, match=message):
        from_dict(figures_dict(**change))


def test_nan_inside_pulse_named():
    pulse = list(FIGURES["pulse"]["v"])
    pulse[12] = math.nan
    with pytest.raises(FigureError, match=r"pulse\.v\[12\] is nan"):
        from_dict(figures_dict(pulse__v=pulse))


def test_error_names_corner():
    with pytest.raises(FigureError, match=r"\(ss_hot\): path\.latency is missing"):
        data = without("path.latency")
        data["corner"] = "ss_hot"
        from_dict(data)


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(FigureError, match="no such figures file"):
        load(tmp_path / "figures_nokit.json")
    path = tmp_path / "figures_tt.json"
    path.write_text('{"corner": "tt", "vdd": 0.7,')
    with pytest.raises(FigureError, match="not valid JSON"):
        load(path)

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from hand_figures import figures_dict  # noqa: E402
from model import detect  # noqa: E402
from model.cycle import Slice  # noqa: E402
from model.figures import from_dict  # noqa: E402

LOADED = {"cal_en": 0, "offset_trim": 0, "phase_offset": 0, "align_load": 1, "preset_rising": 0, "preset_falling": 0}


def levels(slice_, steps, **changes):
    controls = {**LOADED, **changes}
    found = []
    for _ in range(steps):
        slice_.step(controls)
        found.append(slice_.detect())
    return found


# the detector alone

def test_envelope_halves_in_hold_times_ln2():
    unit = detect.Detect(assert_v=0.05, release_v=0.03, hold_s=10e-9)
    unit.update(0.08, 1e-12)
    unit.update(0.0, 10e-9 * math.log(2))
    assert unit.envelope == pytest.approx(0.04, rel=1e-9)


def test_hysteresis_holds_between_the_thresholds():
    unit = detect.Detect(assert_v=0.05, release_v=0.03, hold_s=1.0)
    assert [unit.update(value, 0.0) for value in (0.04, 0.05)] == [0, 1]
    unit.envelope = 0.04
    assert unit.update(0.0, 0.0) == 1
    unit.envelope = 0.029
    assert unit.update(0.0, 0.0) == 0


@pytest.mark.parametrize("signal", [0.06, -0.06])
def test_either_sign_asserts(signal):
    assert detect.Detect().update(signal, 1e-12) == 1


@pytest.mark.parametrize("assert_v, release_v, hold_s", [(0.03, 0.05, 1e-9), (0.05, 0.05, 1e-9),
                                                         (0.05, 0.0, 1e-9), (0.05, 0.03, 0.0)])
def test_bad_settings_fail(assert_v, release_v, hold_s):
    with pytest.raises(ValueError):
        detect.Detect(assert_v, release_v, hold_s)


# the detect on the model's line

def test_prbs_line_asserts_and_idle_line_releases():
    slice_ = Slice(from_dict(figures_dict()), "prbs")
    assert levels(slice_, 50)[-1] == 1
    slice_.line = "idle"
    found = levels(slice_, 200)
    assert found[0] == 1 and found[-1] == 0
    assert found.index(0) < 100


def test_idle_line_never_asserts():
    assert set(levels(Slice(from_dict(figures_dict()), "idle"), 200)) == {0}


def test_short_leaves_a_live_line_live():
    slice_ = Slice(from_dict(figures_dict()), "prbs")
    levels(slice_, 50)
    assert set(levels(slice_, 200, cal_en=1)) == {1}


def test_short_leaves_an_idle_line_idle():
    assert set(levels(Slice(from_dict(figures_dict()), "idle"), 200, cal_en=1)) == {0}


def test_short_scales_the_line_by_its_pass():
    envelopes = []
    for short_pass in (1.0, 0.5):
        slice_ = Slice(from_dict(figures_dict(ctle_short_pass=short_pass)), "prbs")
        levels(slice_, 60, cal_en=1)
        envelopes.append(slice_.receiver.detect.envelope)
    assert envelopes[1] == pytest.approx(envelopes[0] / 2, rel=1e-9)


def test_short_without_pass_reads_as_idle():
    slice_ = Slice(from_dict(figures_dict(ctle_short_pass=0.05)), "prbs")
    assert levels(slice_, 50)[-1] == 1
    assert levels(slice_, 200, cal_en=1)[-1] == 0

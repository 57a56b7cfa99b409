import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("frontend_mismatch", ROOT / "benches/frontend_mismatch.py")
frontend_mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(frontend_mismatch)

VDD = 0.7


def point_line(name, input_cm=0.455, ctle1_cm=0.45, ctle2_cm=0.44, bias=0.35):
    return f"point case={name} input_cm={input_cm} ctle1_cm={ctle1_cm} ctle2_cm={ctle2_cm} bias_ctle={bias}"


def test_points_read_back():
    log = "\n".join(["Note: gmin stepping", point_line("nominal"), point_line("seed1", ctle1_cm=3.5e-1)])
    points = frontend_mismatch.parse_points(log, ["nominal", "seed1"])
    assert points["seed1"] == {"input_cm": 0.455, "ctle1_cm": 0.35, "ctle2_cm": 0.44, "bias_ctle": 0.35}


def test_missing_case_fails():
    with pytest.raises(frontend_mismatch.MismatchError, match="seed2"):
        frontend_mismatch.parse_points(point_line("seed1"), ["seed1", "seed2"])


def test_empty_values_fail():
    # a failed operating point leaves the echo with no numbers
    log = point_line("seed1") + "\npoint case=seed2 input_cm= ctle1_cm= ctle2_cm= bias_ctle="
    with pytest.raises(frontend_mismatch.MismatchError, match="seed2"):
        frontend_mismatch.parse_points(log, ["seed1", "seed2"])


def test_repeated_and_unknown_cases_fail():
    with pytest.raises(frontend_mismatch.MismatchError, match="twice"):
        frontend_mismatch.parse_points(point_line("seed1") + "\n" + point_line("seed1"), ["seed1"])
    with pytest.raises(frontend_mismatch.MismatchError, match="seed9"):
        frontend_mismatch.parse_points(point_line("seed1") + "\n" + point_line("seed9"), ["seed1"])


def test_load_drop_is_supply_less_common_mode():
    drops = frontend_mismatch.load_drops({"seed1": {"ctle1_cm": 0.45, "ctle2_cm": 0.42}}, VDD)
    assert drops["seed1"] == pytest.approx((0.25, 0.28))


@pytest.mark.parametrize("order", [(0.30, 0.20), (0.20, 0.30)])
def test_extremes_in_both_orders(order):
    drops = {"nominal": (0.5, 0.5), "seed3": (order[0], 0.25), "seed4": (order[1], 0.25), "seed5": (0.25, 0.1)}
    highest, lowest = frontend_mismatch.extremes(drops)
    assert (highest, lowest) == ((3, 4) if order[0] > order[1] else (4, 3))


def test_summary_over_draws_only():
    points = {"nominal": {"input_cm": 0.455, "ctle1_cm": 0.10, "ctle2_cm": 0.10, "bias_ctle": 0.9}}
    for name in frontend_mismatch.NAMED_CASES:
        points[name] = {"input_cm": 0.455, "ctle1_cm": 0.20, "ctle2_cm": 0.40, "bias_ctle": 0.5}
    points["seed1"] = {"input_cm": 0.455, "ctle1_cm": 0.48, "ctle2_cm": 0.44, "bias_ctle": 0.34}
    points["seed2"] = {"input_cm": 0.455, "ctle1_cm": 0.42, "ctle2_cm": 0.46, "bias_ctle": 0.36}
    figures = frontend_mismatch.summary(points, VDD)
    assert figures["draws"] == 2
    assert figures["ctle1_load_drop_max_v"] == pytest.approx(0.28)
    assert figures["ctle1_load_drop_min_v"] == pytest.approx(0.22)
    assert figures["ctle2_load_drop_max_v"] == pytest.approx(0.26)
    assert figures["ctle2_load_drop_min_v"] == pytest.approx(0.24)
    assert figures["ctle1_load_drop_sigma_mv"] == pytest.approx(1e3 * 0.06 / math.sqrt(2))
    assert figures["bias_ctle_max_v"] == pytest.approx(0.36)
    assert figures["nominal_ctle1_load_drop_v"] == pytest.approx(0.60)
    assert (figures["highest_seed"], figures["lowest_seed"]) == (2, 1)
    for name in frontend_mismatch.NAMED_CASES:
        assert figures[f"{name}_ctle1_load_drop_v"] == pytest.approx(0.50)


def test_named_offsets_scale_with_fins():
    table = frontend_mismatch.named_table({"xbias.a": 1.5, "xbias.b": -1.0}, {"xbias.a": 4, "xbias.b": 1, "xbias.c": 2})
    assert table == pytest.approx({"xbias.a": 7.5e-3, "xbias.b": -10e-3, "xbias.c": 0.0})


def test_named_case_of_a_missing_device_fails():
    with pytest.raises(frontend_mismatch.MismatchError, match="xbias.gone"):
        frontend_mismatch.named_table({"xbias.gone": 1.5}, {"xbias.a": 4})


def test_cases_cover_the_front_end():
    devices = frontend_mismatch.front_devices(frontend_mismatch.OP_PLACES)
    assert any(path.startswith("xbias.") for path in devices)
    assert not any(path.startswith(("xlimiter.", "xsampler.")) for path in devices)
    tables = frontend_mismatch.cases(devices)
    assert len(tables) == 1 + len(frontend_mismatch.NAMED_CASES) + len(frontend_mismatch.SEEDS)
    assert all(set(table) == set(devices) for table in tables.values())
    assert tables["seed1"] != tables["seed2"]
    assert all(value == 0.0 for value in tables["nominal"].values())


@pytest.mark.parametrize("order", [(10e-3, 20e-3), (20e-3, 10e-3)])
def test_smallest_eye_in_both_orders(order):
    eyes = {7: {"height": order[0], "width": 0.6}, 9: {"height": order[1], "width": 0.5}}
    found = frontend_mismatch.smallest_eye(eyes)
    assert found["eye_height_mv"] == pytest.approx(10)
    assert found["eye_height_seed"] == (7 if order[0] < order[1] else 9)
    assert found["eye_width_ui"] == pytest.approx(0.5)
    assert found["eye_width_seed"] == 9


def test_no_eye_fails():
    with pytest.raises(frontend_mismatch.MismatchError):
        frontend_mismatch.smallest_eye({})

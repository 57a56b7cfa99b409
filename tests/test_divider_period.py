import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("divider_period", ROOT / "benches/divider_period.py")
divider_period = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider_period)

PS = 1e-12
VDD = 0.665
PERIOD = 100 * PS
REPAIR_PERIOD = 62.5 * PS
STOP = 5.3e-9
TIME = np.arange(0.0, STOP, 0.5 * PS)
RAMP = 10 * PS
DELAY = 50 * PS


def square(rises, width):
    points_t, points_v = [0.0], [0.0]
    for rise in rises:
        points_t += [rise - RAMP / 2, rise + RAMP / 2, rise + width - RAMP / 2, rise + width + RAMP / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    points_t.append(STOP)
    points_v.append(0.0)
    return np.interp(TIME, points_t, points_v)


def waves(divisions, first=0.9e-9, period=PERIOD):
    """clk, and clk2g rising DELAY after a clock fall near first and then after every fall that the
    counts in divisions step on to. The rise near first comes before START and is not measured."""
    clock = 100 * PS + period * np.arange(int(STOP / period))
    falls = clock + period / 2
    picked = [first]
    index = int(np.argmin(np.abs(falls - first)))
    for count in divisions:
        index += count
        if index >= falls.size:
            break
        picked.append(falls[index])
    divided = np.array(picked) + DELAY
    return {"time": TIME, "v(vddd)": np.full(TIME.size, VDD), "v(clk)": square(clock, period / 2),
            "v(clk2g)": square(divided, 2 * period)}


def both(divisions, repair_divisions=None):
    """The 100 ps clock and the 62.5 ps clock, each with its divided clock."""
    trace = waves(divisions)
    fast = waves([4] * 40 if repair_divisions is None else repair_divisions, period=REPAIR_PERIOD)
    trace["v(fast)"] = fast["v(clk)"]
    trace["v(fastclk2g)"] = fast["v(clk2g)"]
    return trace


def test_divide_by_four():
    result = divider_period.measure(both([4] * 20))
    assert result[""]["slips"] == result["repair_"]["slips"] == 0
    assert result[""]["periods"] == 9
    assert result["repair_"]["periods"] == 15
    assert set(result[""]["counts"]) == set(result["repair_"]["counts"]) == {4}
    assert result[""]["clock_period"] == pytest.approx(PERIOD, rel=1e-3)
    assert result["repair_"]["clock_period"] == pytest.approx(REPAIR_PERIOD, rel=1e-3)


def test_divide_by_five_every_period():
    result = divider_period.measure(both([5] * 20))
    assert result[""]["slips"] == result[""]["periods"] == 7
    assert set(result[""]["counts"]) == {5}
    assert result["repair_"]["slips"] == 0


def test_divide_by_two():
    result = divider_period.measure(both([2] * 40))
    assert result[""]["slips"] == result[""]["periods"]
    assert set(result[""]["counts"]) == {2}


def test_one_slip_either_way():
    longer = divider_period.measure(both([4, 4, 5, 4, 4, 4, 4, 4, 4, 4]))
    shorter = divider_period.measure(both([4, 4, 3, 4, 4, 4, 4, 4, 4, 4]))
    assert longer[""]["slips"] == shorter[""]["slips"] == 1
    assert longer[""]["counts"][:2] == [4, 5]
    assert shorter[""]["counts"][:2] == [4, 3]


def test_slip_of_the_repair_clock_is_its_own():
    fast = divider_period.measure(both([4] * 20, [4] * 5 + [5] + [4] * 30))
    slow = divider_period.measure(both([4, 4, 5] + [4] * 20))
    assert (fast[""]["slips"], fast["repair_"]["slips"]) == (0, 1)
    assert (slow[""]["slips"], slow["repair_"]["slips"]) == (1, 0)


def test_repair_clock_divided_by_three():
    result = divider_period.measure(both([4] * 20, [3] * 60))
    assert result["repair_"]["slips"] == result["repair_"]["periods"] > 8
    assert set(result["repair_"]["counts"]) == {3}


def test_stopped_divider_slips():
    result = divider_period.measure(both([4, 4, 4, 100]))
    assert result[""]["stopped"]
    assert result[""]["slips"] == 1
    assert result[""]["periods"] == 2


def test_report_names_both_clocks():
    text = divider_period.report(divider_period.measure(both([4] * 20, [4] * 5 + [5] + [4] * 30)))
    assert "\nslips = 0\n" in text
    assert "\nrepair_slips = 1\n" in text
    assert "clock_period_ps = 100.00" in text
    assert "repair_clock_period_ps = 62.50" in text


@pytest.mark.parametrize("column", ["v(clk2g)", "v(fastclk2g)", "v(fast)"])
def test_missing_column_fails(column):
    trace = both([4] * 20)
    del trace[column]
    with pytest.raises(ValueError, match="missing column"):
        divider_period.measure(trace)


@pytest.mark.parametrize("clock, divided", [("v(clk)", "v(clk2g)"), ("v(fast)", "v(fastclk2g)")])
def test_no_divided_clock_fails(clock, divided):
    trace = both([4] * 20)
    trace[divided] = np.zeros(TIME.size)
    with pytest.raises(ValueError, match=rf"{re.escape(clock)}: 0 rising edges"):
        divider_period.measure(trace)


def test_supply_outside_a_corner_fails():
    trace = both([4] * 20)
    trace["v(vddd)"] = np.zeros(TIME.size)
    with pytest.raises(ValueError, match="supply"):
        divider_period.measure(trace)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "divider_period.dat"
    path.write_text("time v(vddd) v(clk) v(clk2g) v(fast) v(fastclk2g)\n0 0.665 0 0 0 0\n1e-12 0.665 x 0 0 0\n")
    assert divider_period.main(["divider_period.py", str(path)]) == 1
    assert divider_period.main(["divider_period.py", str(tmp_path / "none.dat")]) == 1

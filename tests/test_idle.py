import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("idle", ROOT / "benches/idle.py")
idle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(idle)

VDD = 0.665
TIME = np.arange(0.0, idle.STOP + 1e-12, 1e-12)
RAMP = 8e-12
RELEASE = idle.IDLE_START + 600e-12
ASSERT = idle.DATA_RETURN + 300e-12


def level(edges, first=0.0, time=TIME):
    """A rail-to-rail signal starting at first (0 or VDD) that toggles at each edge."""
    points_t, points_v = [0.0], [first]
    now = first
    for edge in edges:
        points_t += [edge - RAMP / 2, edge + RAMP / 2]
        points_v += [now, VDD - now]
        now = VDD - now
    points_t.append(time[-1])
    points_v.append(now)
    return np.interp(time, points_t, points_v)


def pointer(changes, start, time=TIME):
    """One-hot pointer bits: index start, then each (time, index) of changes, with a 20 ps overlap of
    both bits at every move."""
    bits = {k: [] for k in range(8)}
    current, since = start, 0.0
    for when, index in changes:
        bits[current].append((since, when + 10e-12))
        current, since = index, when - 10e-12
    bits[current].append((since, time[-1] + 1e-12))
    waves = {}
    for k in range(8):
        edges = [edge for span in bits[k] for edge in span if 0 < edge < time[-1]]
        waves[k] = level(edges, VDD if bits[k] and bits[k][0][0] == 0.0 else 0.0, time)
    return waves


def waves(rising=(), falling=(), start=(3, 2), noise=12, detect=(0.3e-9, RELEASE, ASSERT)):
    result = {"time": TIME, "v(vdd)": np.full(TIME.size, VDD), "v(load)": level([idle.LOAD_RELEASE], VDD),
              "v(detect)": level(list(detect))}
    edges = np.linspace(RELEASE + 50e-12, ASSERT - 50e-12, 2 * noise)
    result["v(dinal)"] = level(list(edges))
    for side, changes, first in (("r", rising, start[0]), ("f", falling, start[1])):
        for k, bit in pointer(changes, first).items():
            result[f"v(sel{side}{k})"] = bit
    return result


def test_held_pointers():
    figures = idle.measure(waves())
    assert figures["idle_moves"] == 0
    assert figures["relocked"] == 1
    assert figures["relock_ui"] == 0
    assert figures["release_ps"] == pytest.approx(600, abs=1)
    assert figures["assert_ps"] == pytest.approx(300, abs=1)
    assert figures["noise_edges"] == 12
    assert (figures["rising_before"], figures["falling_before"]) == (3, 2)


def test_moves_while_idle_are_counted_for_each_aligner():
    figures = idle.measure(waves(rising=[(RELEASE + 0.5e-9, 4), (RELEASE + 1.0e-9, 5)],
                                 falling=[(RELEASE + 0.7e-9, 1)]))
    assert figures["idle_moves"] == 3


def test_relock_time_known_answer():
    # two steps away while idle, back to one step 10 UI after data returns
    back = idle.DATA_RETURN + 10 * idle.UI
    figures = idle.measure(waves(rising=[(RELEASE + 0.5e-9, 4), (RELEASE + 1.0e-9, 5), (back, 4)]))
    assert figures["relocked"] == 1
    assert figures["relock_ui"] == pytest.approx(10, abs=0.2)


def test_relock_picks_the_later_aligner_in_both_orders():
    back_early = idle.DATA_RETURN + 4 * idle.UI
    back_late = idle.DATA_RETURN + 9 * idle.UI
    away = [(RELEASE + 0.5e-9, 4), (RELEASE + 1.0e-9, 5)]
    first = idle.measure(waves(rising=away + [(back_early, 4)], falling=[(RELEASE + 0.5e-9, 0), (back_late, 1)]))
    second = idle.measure(waves(rising=away + [(back_late, 4)], falling=[(RELEASE + 0.5e-9, 0), (back_early, 1)]))
    assert first["relock_ui"] == pytest.approx(9, abs=0.2)
    assert second["relock_ui"] == pytest.approx(9, abs=0.2)


def test_pointer_that_never_returns():
    figures = idle.measure(waves(rising=[(RELEASE + 0.5e-9, 4), (RELEASE + 1.0e-9, 5)]))
    assert figures["relocked"] == 0


def test_wrap_around_is_one_step():
    figures = idle.measure(waves(rising=[(idle.DATA_RETURN + 2 * idle.UI, 0)], start=(7, 6)))
    assert figures["relocked"] == 1 and figures["relock_ui"] == 0


def test_long_empty_pointer_is_away():
    broken = waves()
    gap = (TIME > ASSERT + 0.2e-9) & (TIME < ASSERT + 0.5e-9)
    broken["v(selr3)"] = np.where(gap, 0.0, broken["v(selr3)"])
    figures = idle.measure(broken)
    assert figures["relock_ui"] > 2


def test_inverted_detect_fails():
    broken = waves()
    broken["v(detect)"] = VDD - broken["v(detect)"]
    with pytest.raises(ValueError):
        idle.measure(broken)


def test_missing_column_fails():
    broken = waves()
    del broken["v(self5)"]
    with pytest.raises(ValueError, match="missing column"):
        idle.measure(broken)


def test_short_run_fails():
    short = {name: values[: values.size // 2] for name, values in waves().items()}
    with pytest.raises(ValueError, match="ends at"):
        idle.measure(short)


def test_noise_is_seeded():
    assert idle.noise_edges() == idle.noise_edges()
    assert idle.noise_edges() != idle.noise_edges(seed=idle.NOISE_SEED + 1)
    gaps = np.diff(idle.noise_edges())
    assert gaps.min() >= idle.NOISE_SHORTEST


def test_deck_ties_detect_high_without_the_hold():
    held = idle.deck("h", "n", {"detect": 0.0}, [], hold=True)
    free = idle.deck("h", "n", {"detect": 0.0}, [], hold=False)
    assert "xpair dinal dinbal load detect " in held
    assert "xpair dinal dinbal load vdd " in free


QUIET_TIME = np.arange(0.0, idle.QUIET_STOP + 1e-12, 1e-12)
QUIET_ASSERT = idle.QUIET_RETURN + 300e-12


def quiet_waves(repairs=(), rising=(), falling=(), detect=QUIET_ASSERT):
    loading_edges = [idle.LOAD_RELEASE] + [edge for start in repairs for edge in (start, start + 200e-12)]
    result = {"time": QUIET_TIME, "v(vdd)": np.full(QUIET_TIME.size, VDD),
              "v(load)": level([idle.LOAD_RELEASE], VDD, QUIET_TIME), "v(detect)": level([detect], time=QUIET_TIME),
              "v(loading)": level(loading_edges, VDD, QUIET_TIME)}
    for side, changes in (("r", rising), ("f", falling)):
        for k, bit in pointer(changes, idle.PRESET, QUIET_TIME).items():
            result[f"v(sel{side}{k})"] = bit
    return result


def test_quiet_return_without_repair():
    figures = idle.measure_quiet(quiet_waves())
    assert figures["quiet_repairs"] == 0
    assert figures["quiet_relocked"] == 1 and figures["quiet_relock_ui"] == 0
    assert figures["quiet_assert_ps"] == pytest.approx(300, abs=1)
    assert (figures["quiet_rising_lock"], figures["quiet_falling_lock"]) == (idle.PRESET, idle.PRESET)


def test_quiet_repair_jumps_to_the_presets_and_back():
    jump = QUIET_ASSERT + 20e-12
    back = idle.QUIET_RETURN + 10 * idle.UI
    figures = idle.measure_quiet(quiet_waves(repairs=[jump], rising=[(jump + 50e-12, idle.QUIET_PRESET),
                                                                     (back, idle.PRESET)]))
    assert figures["quiet_repairs"] == 1
    assert figures["quiet_relock_ui"] == pytest.approx(10, abs=0.2)


def test_quiet_repairs_are_each_counted():
    first = QUIET_ASSERT + 20e-12
    second = first + 8 * idle.UI
    figures = idle.measure_quiet(quiet_waves(repairs=[first, second]))
    assert figures["quiet_repairs"] == 2


def test_quiet_relock_takes_the_later_aligner_in_both_orders():
    jump = QUIET_ASSERT + 20e-12
    early, late = idle.QUIET_RETURN + 5 * idle.UI, idle.QUIET_RETURN + 12 * idle.UI
    away = [(jump, idle.QUIET_PRESET)]
    first = idle.measure_quiet(quiet_waves(rising=away + [(early, idle.PRESET)], falling=away + [(late, idle.PRESET)]))
    second = idle.measure_quiet(quiet_waves(rising=away + [(late, idle.PRESET)], falling=away + [(early, idle.PRESET)]))
    assert first["quiet_relock_ui"] == pytest.approx(12, abs=0.2)
    assert second["quiet_relock_ui"] == pytest.approx(12, abs=0.2)


def test_quiet_pointer_left_at_the_presets_never_relocks():
    figures = idle.measure_quiet(quiet_waves(rising=[(QUIET_ASSERT + 50e-12, idle.QUIET_PRESET)]))
    assert figures["quiet_relocked"] == 0


def test_quiet_detect_before_the_data_fails():
    with pytest.raises(ValueError, match="not idle"):
        idle.measure_quiet(quiet_waves(detect=idle.QUIET_RETURN - 200e-12))


def test_quiet_loading_stuck_high_fails():
    broken = quiet_waves()
    broken["v(loading)"] = np.full(QUIET_TIME.size, VDD)
    with pytest.raises(ValueError, match="loading"):
        idle.measure_quiet(broken)


def test_quiet_missing_loading_fails():
    broken = quiet_waves()
    del broken["v(loading)"]
    with pytest.raises(ValueError, match="missing column"):
        idle.measure_quiet(broken)


def test_quiet_deck_starts_from_the_leaked_levels():
    text = idle.deck("h", "n", {"detect": 0.0}, [], quiet=True, vdd=0.7)
    assert "v(xpair.check)=0 " in text and "v(xpair.mend)=0.7" in text
    assert "xpair din dinb load detect " in text and "vnoise" not in text
    assert f"vprer{idle.QUIET_PRESET} " in text and "pwl(" in text.split(f"vprer{idle.QUIET_PRESET} ")[1].splitlines()[0]
    with pytest.raises(ValueError):
        idle.deck("h", "n", {"detect": 0.0}, [], quiet=True)

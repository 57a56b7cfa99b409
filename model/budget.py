#!/usr/bin/env python3
import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if __package__ in (None, ""):
    sys.path.insert(0, str(ROOT))

from channel import tx  # noqa: E402
from modalyn import bits  # noqa: E402
from model import figures as figure_file  # noqa: E402
from model import edges, timing, voltage  # noqa: E402
from model.receiver import Receiver  # noqa: E402

# the lane's run, counted from its first bit (the lane has 0.25 ns of lead-in before it)
LEAD = 0.25e-9
RELEASE = 2.0e-9  # as the lane bench: load released into live data
SETTLE_BITS = 16
CHECKED_BITS = 127
EXTRA_BITS = 8
EARLIEST, LATEST = 0.0, 1.5e-9
CODE_NAMES = ("offset", "trim", "preset_rising", "preset_falling")


def lane_window(ui):
    # the same sums as the lane script, so both pick the same eye bits
    check_from = RELEASE + SETTLE_BITS * ui
    stop = check_from + (CHECKED_BITS + EXTRA_BITS) * ui
    first = int((check_from - LEAD - EARLIEST) / ui) + 1
    last = int((stop - LEAD - LATEST) / ui) - 1
    return check_from - LEAD, stop - LEAD, first, last


def check_codes(codes):
    ranges = {"offset": range(16), "trim": range(-32, 32), "preset_rising": range(8), "preset_falling": range(8)}
    for name, allowed in ranges.items():
        if name not in codes:
            raise ValueError(f"codes: {name} is missing")
        if isinstance(codes[name], bool) or codes[name] not in allowed:
            raise ValueError(f"codes: {name} must be {allowed.start}..{allowed.stop - 1}, not {codes[name]!r}")
    return {name: int(codes[name]) for name in ranges}


def run(figures, codes):
    codes = check_codes(codes)
    ui = figures.ui
    check_from, stop, first, last = lane_window(ui)
    presets = (codes["preset_rising"], codes["preset_falling"])

    # eyes at the CTLE output over the lane's bits
    sent = tx.prbs7(int(stop / ui) + EXTRA_BITS)
    symbols = np.array(tx.levels(sent), dtype=float)
    eye = voltage.prbs_eye(figures.pulse, ui, symbols, np.arange(first, last + 1), periodic=False)
    worst = voltage.worst_eye(figures.pulse, ui)
    found = edges.pattern_edges(figures)
    rising_edges = [din for _, _, din, rising in found if rising]
    falling_edges = [din for _, _, din, rising in found if not rising]

    # load held until the release, then the selects settle and the bits are checked
    receiver = Receiver(figures, "prbs", presets)
    controls = {"cal_en": 0, "offset_trim": codes["trim"], "phase_offset": codes["offset"],
                "preset_rising": presets[0], "preset_falling": presets[1]}
    instants, decisions = [], []
    while receiver.instant < stop:
        controls["align_load"] = int(receiver.instant + ui < RELEASE - LEAD)
        decisions.append(receiver.sample(controls))
        instants.append(receiver.instant)
    instants = np.array(instants)
    first_checked = int(np.searchsorted(instants, check_from, side="right"))
    if instants.size - first_checked < CHECKED_BITS:
        raise ValueError(f"only {instants.size - first_checked} sampling edges after the settling bits")
    result = bits.compare(decisions[first_checked:], sent, 0, CHECKED_BITS)

    # sampling instant and margins over the checked bits
    strobes = instants[first_checked:first_checked + CHECKED_BITS]
    phase = timing.placement(strobes, eye["delay"], ui)
    if eye["open_13mv"]:
        margin = timing.sampling_margin(strobes, eye["left_13mv"], eye["right_13mv"], ui)
        centre = timing.eye_centre(eye["left_13mv"], eye["right_13mv"])
        offset = timing.mean_instant(strobes, centre, ui)
        instant = (centre + offset * ui) % ui
    else:
        margin = -np.inf
        offset, instant = np.inf, np.inf
    return {
        "eye_height_mv": eye["height"] * 1e3,
        "eye_width_ui": eye["width"],
        "eye_width_13mv_ui": eye["width_13mv"],
        "worst_height_mv": worst["height"] * 1e3,
        "worst_width_ui": worst["width"],
        "worst_width_13mv_ui": worst["width_13mv"],
        "din_rising_spread_ui": edges.spread(rising_edges, ui),
        "din_falling_spread_ui": edges.spread(falling_edges, ui),
        "select_rising": receiver.pointers()[0],
        "select_falling": receiver.pointers()[1],
        "sampling_phase_ui": float(np.mean(phase)),
        "sampling_phase_spread_ui": float(np.max(phase) - np.min(phase)),
        "sampling_margin_ui": margin,
        "instant_ui": abs(offset),
        "instant_offset_ui": offset,
        "instant_ps": instant * 1e12,
        "timing_margin_ui": timing.timing_margin(margin, ui, figures.sampler.aperture),
        "errors": result["errors"],
        "checked_bits": result["checked_bits"],
    }


def sweep(figures, codes):
    return [run(figures, {**codes, "offset": offset}) for offset in range(16)]


def drift(trained, present, codes):
    """Movement of the sampling instant when the corner drifts from the trained figures, codes held."""
    before = run(trained, codes)
    after = run(present, codes)
    return {
        "latency_change_ui": (present.path.latency - trained.path.latency) / present.ui,
        "instant_drift_ui": after["sampling_phase_ui"] - before["sampling_phase_ui"],
        "sampling_margin_ui": after["sampling_margin_ui"],
        "timing_margin_ui": after["timing_margin_ui"],
    }


def main():
    parser = argparse.ArgumentParser(description="budget model of one corner: eye, selects, sampling instant and margins")
    parser.add_argument("figures", type=Path, help="block figures of the corner (JSON)")
    parser.add_argument("--codes", type=Path, default=ROOT / "tests/cases/lane_codes.toml",
                        help="codes by corner (TOML); the figures' corner is taken")
    for name in CODE_NAMES:
        parser.add_argument("--" + name.replace("_", "-"), type=int, help=f"{name} in place of the file's")
    parser.add_argument("--sweep", action="store_true", help="also print the margins at every phase offset")
    parser.add_argument("--trained", type=Path, help="figures the codes were trained on, to print the drift")
    args = parser.parse_args()

    try:
        figures = figure_file.load(args.figures)
        table = tomllib.loads(args.codes.read_text())
        if figures.corner not in table:
            raise ValueError(f"{args.codes} has no codes for corner {figures.corner}")
        codes = {name: table[figures.corner].get(name) for name in CODE_NAMES}
        codes.update({name: getattr(args, name) for name in CODE_NAMES if getattr(args, name) is not None})
        result = run(figures, codes)
        for name, value in result.items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
        if args.sweep:
            for offset, swept in enumerate(sweep(figures, codes)):
                print(f"offset_{offset}_margin_ui = {swept['sampling_margin_ui']:.4f}")
        if args.trained:
            for name, value in drift(figure_file.load(args.trained), figures, codes).items():
                print(f"{name} = {value:.4f}")
    except (OSError, ValueError, tomllib.TOMLDecodeError) as problem:
        sys.exit(f"budget: {problem}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Eye of the CTLE output from lane runs: python3 benches/plot_eye.py OUT.png CORNER=lane.dat [CORNER=lane.dat ...]"""

import importlib.util
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from modalyn import eye, waveform  # noqa: E402

spec = importlib.util.spec_from_file_location("lane", ROOT / "benches/lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)


def panel(axes, corner, path):
    data = waveform.read_wrdata(path)
    time = data["time"]
    vdiff = data["v(xlane.outp)"] - data["v(xlane.outn)"]
    check_from, stop, first, last = lane.window()
    sent = lane.transmitted(stop)
    opening = eye.eye(time, vdiff, sent, lane.LEAD, lane.UI, lane.EARLIEST, lane.LATEST, first, last)

    # two UI a trace, centred on the best sampling delay
    offsets = np.linspace(-lane.UI, lane.UI, 251)
    for bit in range(first, last + 1):
        centre = lane.LEAD + bit * lane.UI + opening["delay"]
        axes.plot(offsets / lane.UI, 1e3 * waveform.sample(time, vdiff, centre + offsets), color="tab:blue", alpha=0.15, lw=0.8)

    # sampling clock edges folded onto the same axis
    clock = data["v(xlane.clk)"]
    for spot in lane.sampling_phase(time, clock, float(clock.max()) / 2, opening["delay"], check_from):
        axes.axvline(spot, color="tab:red", alpha=0.2, lw=0.8)
    axes.set_title(f"{corner}: {1e3 * opening['height']:.0f} mVppd, {opening['width']:.2f} UI", fontsize=9)
    axes.set_xlabel("time from eye centre (UI)")
    axes.grid(alpha=0.3)


def main():
    if len(sys.argv) < 3 or not all("=" in word for word in sys.argv[2:]):
        raise SystemExit(__doc__)
    runs = [word.split("=", 1) for word in sys.argv[2:]]
    figure, panels = plt.subplots(1, len(runs), figsize=(3.4 * len(runs), 3.0), sharey=True, squeeze=False)
    for axes, (corner, path) in zip(panels[0], runs):
        panel(axes, corner, path)
    panels[0][0].set_ylabel("CTLE output (mV differential)")
    figure.tight_layout()
    figure.savefig(sys.argv[1], dpi=70)


if __name__ == "__main__":
    main()

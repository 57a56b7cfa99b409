#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from channel import response

ROOT = Path(__file__).resolve().parents[1]


def main():
    parser = argparse.ArgumentParser(description="plot SDD21 of the channel from an ngspice ac run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "channel_loss.png")
    args = parser.parse_args()

    freqs = np.logspace(7, 10, 301)
    loss = 20 * np.log10(np.abs(response.s21(freqs)))
    marked = 20 * np.log10(np.abs(response.s21([4e9])[0]))

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(freqs, loss, color="tab:blue")
    axes.plot([4e9], [marked], "o", color="tab:red")
    axes.annotate(f"{marked:.2f} dB at 4 GHz", (4e9, marked), xytext=(-130, -12),
                  textcoords="offset points", color="tab:red")
    axes.set_xlim(1e7, 1e10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_title("Channel with 200 fF pads, 100 ohm differential ports")
    axes.grid(True, which="both", linewidth=0.4)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}, SDD21 at 4 GHz = {marked:.2f} dB")


if __name__ == "__main__":
    main()

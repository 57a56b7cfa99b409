#!/usr/bin/env python3
"""PRBS7 eye at the CTLE outputs through the transmitter model, channel, termination and both CTLE stages."""

import argparse
import os
import pathlib
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import tx  # noqa: E402
from modalyn import energy, eye, spice, waveform  # noqa: E402

UI = tx.UI
LEAD = 0.25e-9
SETTLE_BITS = 20
CHECKED_BITS = 127
TAIL_BITS = 28
TERM_CODE = 16
VREF = 0.2
EARLIEST, LATEST = 1.8e-9, 3.2e-9
INNER = 0.013


def ctle_trim(corner):
    table = tomllib.loads((ROOT / "tests/cases/lane_codes.toml").read_text())
    if "ctle_trim" not in table.get(corner, {}):
        raise SystemExit(f"frontend_eye: tests/cases/lane_codes.toml has no ctle_trim for corner {corner}")
    return table[corner]["ctle_trim"]


def static_sources(term, trim):
    """Supply, reference, and the termination and degeneration trim codes through 1 kohm."""
    lines = ["* supplies, reference and codes",
             "vsupply vdd 0 {vdd}",
             f"vvref vref_source 0 {VREF}",
             "rvref vref_source vref 1k",
             "rcal 0 cal_en 1k"]
    for bit in range(4, -1, -1):
        level = (term >> bit) & 1
        lines += [f"vterm{bit} term{bit}_source 0 {{{level}*vdd}}", f"rterm{bit} term{bit}_source term{bit} 1k"]
    for bit in (1, 0):
        level = (trim >> bit) & 1
        lines += [f"vctrim{bit} ctrim{bit}_source 0 {{{level}*vdd}}", f"rctrim{bit} ctrim{bit}_source ctrim{bit} 1k"]
    return lines


def deck(sent, stop, trim, swing=tx.SWING):
    lines = ["front end eye through the channel",
             f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f'.include "{ROOT}/channel/channel.sp"',
             tx.fragment(tx.levels(sent), LEAD, f"prbs7, {len(sent)} bits", swing),
             *static_sources(TERM_CODE, trim),
             "",
              "* channel and front end",
              "xchannel txp txn padp padn channel",
              "xterm padp padn inp inn term4 term3 term2 term1 term0 vdd 0 rx_term",
              "xbias vref bias_ctle bias_interp vdd 0 bias",
              "xctle1 inp inn cal_en midp midn bias_ctle ctrim1 ctrim0 vdd 0 ctle",
              "xctle2 midp midn 0 outp outn bias_ctle ctrim1 ctrim0 vdd 0 ctle",
              "xlimiter outp outn din dinb vdd 0 limiter",
              "",
              "* sampler input pair, aligner din inputs and interpolator tails",
              "csamplerp outp 0 {0.5f*cscale}",
              "csamplern outn 0 {0.5f*cscale}",
              "cdin din 0 6f",
              "cdinb dinb 0 6f",
              "cinterp bias_interp 0 2f",
              "",
              "* wire loads"]
    for number, net in enumerate(("inp", "inn", "midp", "midn", "outp", "outn", "bias_ctle", "bias_interp"), 1):
        lines.append(f"cw{number} {net} 0 {{0.15f*wire_scale}}")
    lines += ["cw9 din 0 {1f*wire_scale}", "cw10 dinb 0 {1f*wire_scale}",
              "* a charge tolerance near the charge of a wire load, so the truncation error sets the step",
              "* at every edge under the 3 ps limit",
              ".options chgtol=1e-16",
              f".tran 1p {stop:.6g} 0 3p", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata eye.dat v(midp) v(midn) v(outp) v(outn) v(din) v(dinb) i(vsupply)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def swings(time, vdiff, sent, delay, first, last):
    """Peak-to-peak of the checked bits, and twice their mean magnitude at the eye's delay.

    A clean PRBS7 of swing S gives S for both, the figure that the signal detect bench sets."""
    start = LEAD + first * UI + delay - UI / 2
    inside = (time >= start) & (time <= start + (last + 1 - first) * UI)
    if np.count_nonzero(inside) < 2:
        raise SystemExit("frontend_eye: no samples over the checked bits")
    bits = np.arange(first, last + 1)
    sampled = np.interp(LEAD + bits * UI + delay, time, vdiff)
    signs = 2 * np.asarray(sent)[bits] - 1
    return {"swing_mvppd": float(vdiff[inside].max() - vdiff[inside].min()) * 1e3,
            "level_mvppd": float(2 * np.mean(sampled * signs)) * 1e3}


def arguments(argv):
    parser = argparse.ArgumentParser(description="PRBS7 eye at the CTLE outputs")
    parser.add_argument("--swing", type=float, default=tx.SWING * 1e3,
                        help="transmitter swing in mVppd into 100 ohm (default %(default)g)")
    return parser.parse_args(argv)


def main(argv=None):
    swing = arguments(argv).swing * 1e-3
    count = SETTLE_BITS + CHECKED_BITS + TAIL_BITS
    sent = tx.prbs7(count)
    stop = LEAD + count * UI
    trim = ctle_trim(os.environ.get("SIGNOFF_CORNER", "tt"))
    data = spice.simulate(deck(sent, stop, trim, swing), "eye")
    time = data["time"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    first, last = SETTLE_BITS, SETTLE_BITS + CHECKED_BITS - 1
    window = (LEAD + first * UI, LEAD + (first + CHECKED_BITS) * UI)

    # eyes after each stage, opening at zero and width at plus and minus 13 mV
    for name, positive, negative in (("", "outp", "outn"), ("stage1_", "midp", "midn")):
        vdiff = data[f"v({positive})"] - data[f"v({negative})"]
        span = (vdiff, sent, LEAD, UI, EARLIEST, LATEST, first, last)
        opening = eye.eye(time, *span)
        inner = eye.eye(time, *span, threshold=INNER)
        print(f"{name}eye_height_mv = {opening['height'] * 1e3:.2f}")
        print(f"{name}eye_width_ui = {opening['width']:.4f}")
        print(f"{name}eye_width_13mv_ui = {inner['width']:.4f}")
        print(f"{name}eye_delay_ps = {opening['delay'] * 1e12:.1f}")
        if not name:
            for figure, value in swings(time, vdiff, sent, opening["delay"], first, last).items():
                print(f"{figure} = {value:.2f}")

    # limiter edges over one pattern period
    rises = waveform.crossings(time, data["v(din)"], vdd / 2, "rise")
    inside = (rises >= window[0]) & (rises < window[1])
    print(f"din_rising_edges = {int(inside.sum())}")

    # front-end energy over the same bits
    spent = energy.energy_per_bit(time, [(vdd, data["i(vsupply)"])], *window, 1 / UI)
    print(f"energy_pj_per_bit = {spent:.4f}")
    print(f"checked_bits = {CHECKED_BITS}")
    print(f"term_code = {TERM_CODE}")
    print(f"ctle_trim = {trim}")
    print(f"tx_swing_mvppd = {swing * 1e3:.2f}")
    print(f"cpu_s = {spice.process_seconds():.1f}")


if __name__ == "__main__":
    main()

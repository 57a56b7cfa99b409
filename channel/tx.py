#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from channel.spice import format_value, value

UI = 125e-12
SWING = 0.45
COMMON_MODE = 0.35
EDGE = 25e-12
RAMP = EDGE / 0.6
SOURCE_R = 50.0
PAD_C = 200e-15
STATE = 0x7F

# the open-circuit source swings twice the pad swing, because the matched
# 100 ohm load halves it
LEG_STEP = SWING / 2


def prbs7(count, state=STATE):
    if count < 0:
        raise ValueError(f"bit count {count} is negative")
    if not 0 < state < 128:
        raise ValueError(f"PRBS7 state {state} must be 1 to 127")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def levels(bits):
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    return [2 * bit - 1 for bit in bits]


def edge_centre(index, lead):
    return lead + RAMP / 2 + index * UI


def bit_centres(count, lead):
    return [edge_centre(index, lead) + UI / 2 for index in range(count)]


def waveform(symbols, lead):
    """Breakpoints of the differential level (-1, 0 or +1 per bit, 0 for mid)."""
    if lead < 0:
        raise ValueError(f"lead-in {lead} s is negative")
    if any(symbol not in (-1, 0, 1) for symbol in symbols):
        raise ValueError("symbols must be -1, 0 or +1")

    # every change is one linear ramp centred on the bit boundary, whatever its
    # size, so the waveform is an exact sum of one shifted pulse per bit
    points = [(0.0, 0)]
    previous = 0
    for index, symbol in enumerate(symbols):
        if symbol == previous:
            continue
        centre = edge_centre(index, lead)
        points.append((centre - RAMP / 2, previous))
        points.append((centre + RAMP / 2, symbol))
        previous = symbol
    if len(points) > 1 and points[1][0] <= 0:
        points.pop(0)
    return points


def fragment(symbols, lead, note="", swing=SWING):
    if not 0 < swing <= 2 * COMMON_MODE:
        raise ValueError(f"transmitter swing {swing} V ppd is outside 0 to {2 * COMMON_MODE} V")
    points = waveform(symbols, lead)
    step = swing / 2
    lines = [f"* transmitter model written by channel/tx.py{': ' + note if note else ''}",
             f"* {UI * 1e12:g} ps per bit, first edge centred at {edge_centre(0, lead) * 1e12:.1f} ps, "
             f"{swing:g} vppd into 100 ohm, {EDGE * 1e12:g} ps 20-80% edges, "
             f"common mode {COMMON_MODE} v"]
    for leg, sign in (("p", 1), ("n", -1)):
        pairs = [f"{format_value(time, 7)} {COMMON_MODE + sign * level * step:.6g}"
                 for time, level in points]
        rows = [" ".join(pairs[start:start + 4]) for start in range(0, len(pairs), 4)]
        lines.append(f"vtx{leg} tx_src{leg} 0 pwl(" + rows[0])
        lines += ["+ " + row for row in rows[1:]]
        lines[-1] += ")"
        lines.append(f"rtx{leg} tx_src{leg} tx{leg} {format_value(SOURCE_R)}")
        lines.append(f"ctx{leg} tx{leg} 0 {format_value(PAD_C)}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(
        description="write the PRBS7 transmitter as PWL sources with 50 ohm and pad per leg")
    parser.add_argument("--bits", type=int, required=True, help="number of bits to send")
    parser.add_argument("--lead", default="0", help="time at the mid level before the first edge")
    parser.add_argument("--out", type=Path, required=True, help="SPICE fragment to write")
    parser.add_argument("--sequence", type=Path,
                        help="also write the sent bits, one line of 0 and 1")
    args = parser.parse_args()

    try:
        lead = value(args.lead)
        bits = prbs7(args.bits)
        text = fragment(levels(bits), lead,
                        f"prbs7 x^7 + x^6 + 1 from state {STATE:07b}, {args.bits} bits")
    except ValueError as problem:
        parser.error(str(problem))

    args.out.write_text(text)
    if args.sequence:
        args.sequence.write_text("".join(map(str, bits)) + "\n")


if __name__ == "__main__":
    main()

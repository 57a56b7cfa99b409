#!/usr/bin/env python3
"""CTLE operating point over fixed mismatch draws of the front end, and the CTLE-output eye through
the channel at the two draws that move the first stage's load drop furthest."""

import math
import os
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import frontend_eye  # noqa: E402
import lane  # noqa: E402
from channel import tx  # noqa: E402
from modalyn import eye, spice  # noqa: E402
from model import mismatch  # noqa: E402

# seeds 1 to 50, so a draw that one chip in ten would carry turns up about five times
SEEDS = tuple(range(1, 51))

# the limiter is AC-coupled and the detect takes the CTLE outputs on gates, so neither draws DC
# current from the stages whose operating point is taken; the eye runs take the limiter as load
OP_PLACES = ("xterm", "xbias", "xctle1", "xctle2")
EYE_PLACES = ("xterm", "xbias", "xctle1", "xctle2", "xlimiter")

# threshold offsets in sigmas of each device, every other device of the front end at zero: the
# three bias devices that move the ctle current most, each towards a larger current
NAMED_CASES = {
    "bias_high": {"xbias.xnctle": -1.5, "xbias.xpctle": 1.5, "xbias.xnamp": -1.5},
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIELDS = ("input_cm", "ctle1_cm", "ctle2_cm", "bias_ctle")
POINT = re.compile(r"^point case=(\S+) " + " ".join(f"{field}=({NUMBER})" for field in FIELDS) + r"\s*$",
                   re.MULTILINE)


class MismatchError(ValueError):
    pass


def front_devices(places):
    """Devices under the given lane instances: lane path -> fins."""
    found = {path: fins for path, (kind, fins) in mismatch.devices("lane").items()
             if path.split(".", 1)[0] in places}
    if not found:
        raise MismatchError(f"the lane holds no device under {', '.join(places)}")
    return found


def named_table(offsets, devices):
    """Threshold offsets in volts: the named devices at their sigmas, every other device at zero."""
    unknown = sorted(set(offsets) - set(devices))
    if unknown:
        raise MismatchError(f"a named case moves devices the front end does not hold: {', '.join(unknown)}")
    return {path: offsets.get(path, 0.0) * mismatch.SIGMA_ONE_FIN / math.sqrt(fins)
            for path, fins in devices.items()}


def drawn_table(seed, devices):
    table = mismatch.draw(seed)
    return {path: table[path] for path in devices}


def cases(devices):
    """Case name -> threshold table: the front end without mismatch, the named cases, then each seed."""
    found = {"nominal": {path: 0.0 for path in devices}}
    found.update({name: named_table(offsets, devices) for name, offsets in NAMED_CASES.items()})
    found.update({f"seed{seed}": drawn_table(seed, devices) for seed in SEEDS})
    return found


def op_deck(code, tables):
    lines = ["ctle operating point over mismatch draws",
             f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             "",
             *frontend_eye.static_sources(code["term"], code["ctle_trim"]),
             "",
             "* idle line, board coupling and the transmitter's 50 ohm",
             "rsourcep boardp 0 50",
             "rsourcen boardn 0 50",
             "ccouplep boardp padp 100n",
             "ccouplen boardn padn 100n",
             "",
             "* front end as placed in the lane",
             "xterm padp padn inp inn term4 term3 term2 term1 term0 vdd 0 rx_term",
             "xbias vref bias_ctle bias_interp vdd 0 bias",
             "xctle1 inp inn cal_en midp midn bias_ctle ctrim1 ctrim0 vdd 0 ctle",
             "xctle2 midp midn 0 outp outn bias_ctle ctrim1 ctrim0 vdd 0 ctle",
             "",
             "* interpolator tails, four fins at a 0.2 v drain",
             "xinterp interp_drain bias_interp 0 0 nlvt nfin=4",
             "vinterp interp_drain 0 0.2",
             "",
             "* wire loads"]
    for number, net in enumerate(("inp", "inn", "midp", "midn", "outp", "outn", "bias_ctle", "bias_interp"), 1):
        lines.append(f"cw{number} {net} 0 {{0.15f*wire_scale}}")
    lines += ["", ".control", "set num_threads=1"]
    for name, table in tables.items():
        lines += mismatch.alter_lines(table, {place: place for place in OP_PLACES})
        lines += ["op",
                  "let input_cm = (v(inp)+v(inn))/2",
                  "let ctle1_cm = (v(midp)+v(midn))/2",
                  "let ctle2_cm = (v(outp)+v(outn))/2",
                  "let bias_level = v(bias_ctle)",
                  f"echo point case={name} input_cm=$&input_cm ctle1_cm=$&ctle1_cm ctle2_cm=$&ctle2_cm "
                  "bias_ctle=$&bias_level",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_points(log, names):
    """Operating points by case name from the deck's echo lines, each case exactly once."""
    found = {}
    for match in POINT.finditer(log):
        name = match.group(1)
        if name in found:
            raise MismatchError(f"case {name} reported twice")
        values = dict(zip(FIELDS, map(float, match.groups()[1:])))
        if not all(math.isfinite(value) for value in values.values()):
            raise MismatchError(f"case {name}: a figure is not finite")
        found[name] = values
    missing = [name for name in names if name not in found]
    if missing:
        raise MismatchError(f"no operating point for {', '.join(missing[:4])}")
    extra = sorted(set(found) - set(names))
    if extra:
        raise MismatchError(f"operating point for a case that was not run: {extra[0]}")
    return found


def load_drops(points, vdd):
    """Case -> (first-stage load drop, second-stage load drop), in volts."""
    return {name: (vdd - point["ctle1_cm"], vdd - point["ctle2_cm"]) for name, point in points.items()}


def extremes(drops):
    """Seeds of the drawn cases with the largest and the smallest first-stage load drop."""
    drawn = {int(name[4:]): value[0] for name, value in drops.items() if name.startswith("seed")}
    if not drawn:
        raise MismatchError("no drawn case")
    return max(drawn, key=drawn.get), min(drawn, key=drawn.get)


def summary(points, vdd):
    drops = load_drops(points, vdd)
    drawn = [name for name in drops if name.startswith("seed")]
    first = [drops[name][0] for name in drawn]
    second = [drops[name][1] for name in drawn]
    highest, lowest = extremes(drops)
    figures = {
        "draws": len(drawn),
        "ctle1_load_drop_max_v": max(first),
        "ctle1_load_drop_min_v": min(first),
        "ctle1_load_drop_sigma_mv": 1e3 * statistics.stdev(first),
        "ctle2_load_drop_max_v": max(second),
        "ctle2_load_drop_min_v": min(second),
        "ctle1_cm_min_v": min(points[name]["ctle1_cm"] for name in drawn),
        "ctle1_cm_max_v": max(points[name]["ctle1_cm"] for name in drawn),
        "bias_ctle_max_v": max(points[name]["bias_ctle"] for name in drawn),
        "nominal_ctle1_load_drop_v": drops["nominal"][0],
        "highest_seed": highest,
        "lowest_seed": lowest,
    }
    for name in NAMED_CASES:
        figures[f"{name}_ctle1_load_drop_v"] = drops[name][0]
        figures[f"{name}_ctle2_load_drop_v"] = drops[name][1]
        figures[f"{name}_bias_ctle_v"] = points[name]["bias_ctle"]
    return figures


def eye_at(seed, code):
    """CTLE-output eye through the channel with one seed's draw on the front end."""
    count = frontend_eye.SETTLE_BITS + frontend_eye.CHECKED_BITS + frontend_eye.TAIL_BITS
    sent = tx.prbs7(count)
    stop = frontend_eye.LEAD + count * tx.UI
    alters = mismatch.alter_lines(drawn_table(seed, front_devices(EYE_PLACES)),
                                  {place: place for place in EYE_PLACES})
    text = frontend_eye.deck(sent, stop, code["ctle_trim"])
    if "\nrun\n" not in text or "wrdata eye.dat" not in text:
        raise MismatchError("the eye deck has no run or wrdata line to take the draw")
    name = f"eye_seed{seed}"
    text = text.replace("\nrun\n", "\n" + "\n".join(alters) + "\nrun\n", 1).replace("wrdata eye.dat", f"wrdata {name}.dat")
    data = spice.simulate(text, name)
    first = frontend_eye.SETTLE_BITS
    last = first + frontend_eye.CHECKED_BITS - 1
    vdiff = data["v(outp)"] - data["v(outn)"]
    return eye.eye(data["time"], vdiff, sent, frontend_eye.LEAD, tx.UI, frontend_eye.EARLIEST, frontend_eye.LATEST,
                   first, last)


def smallest_eye(eyes):
    """eyes: seed -> eye; the smallest height and the smallest width, each with its seed."""
    if not eyes:
        raise MismatchError("no eye was run")
    low = min(eyes, key=lambda seed: eyes[seed]["height"])
    narrow = min(eyes, key=lambda seed: eyes[seed]["width"])
    return {"eye_height_mv": eyes[low]["height"] * 1e3, "eye_height_seed": low,
            "eye_width_ui": eyes[narrow]["width"], "eye_width_seed": narrow}


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    code = lane.codes(corner)
    tables = cases(front_devices(OP_PLACES))
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    done = spice.run(op_deck(code, tables), "points", folder, error=MismatchError)
    figures = summary(parse_points(done.log, list(tables)), vdd)

    # eyes at both ends of the first stage's load drop
    eyes = {seed: eye_at(seed, code) for seed in (figures["highest_seed"], figures["lowest_seed"])}
    figures.update(smallest_eye(eyes))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {spice.process_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MismatchError, mismatch.NetlistError, ValueError, KeyError) as problem:
        sys.exit(f"frontend_mismatch: {problem}")

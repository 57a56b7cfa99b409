#!/usr/bin/env python3
"""Record of the doubled-wire sweep: every row, and the figures that the lane and model benches print,
at wire_scale 1 from a whole run beside wire_scale 2 from make wire2x."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from modalyn import results  # noqa: E402

CONFIG = "signoff/lane.toml"
BLOCK_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LANE_CORNERS = ("ss_hot", "ss_cold")
SCALE = "2.0"

# the interpolator and the clock path lead the record
CLOCK_PATH = ("block_phase_error_0_ui", "block_phase_error_1_ui", "block_phase_error_2_ui", "block_duty_pct",
              "latency_ps", "buffer_delay_ps", "phase_edge_ps", "phase0_ps", "decision_ps", "decision_fall_ps",
              "path_select_rising", "path_select_falling")
FIRST_BENCHES = ("clock", "aligner_step", "aligner_bound", "aligner_flop", "model")
COMMAND_BENCHES = ("model", "lane")
PROBLEM = re.compile(r"error|abort|fail|too small|traceback|^slice:|^lane:|refuse", re.IGNORECASE)
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): [^;]* at (\S+)[^;]*?(?:; (.*))?$")
OUTSIDE = re.compile(r"(\d+) values .*, (\d+) outside")
SECTIONS = ("clock path", "rows", "model figures", "lane figures")


def swept_benches(config):
    """Every bench with rows that a transistor corner bears on, less the lane and the planted-edge checks."""
    rows, homes = results.read_config(config, ROOT)
    benches = {row.bench for row in rows.values()} & set(homes) - results.fixed_benches(config, ROOT) - {"lane"}
    ordered = [name for name in FIRST_BENCHES if name in benches]
    return ordered + sorted(benches - set(ordered)), rows


def folder_of(spec, bench, corner, scale=None):
    return Path(spec) / bench / (f"{corner}_wire_scale_{scale}" if scale else corner)


def bench_log(folder):
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return folder / name
    return None


def reason(folder, ended=True):
    """Why a bench folder holds no value: the last problem line of its log."""
    if not ended:
        return "the sim had not ended when this record was written"
    if not folder.is_dir():
        return "no run folder, so the bench did not run"
    log = bench_log(folder)
    if log is None:
        return "no log in the run folder"
    problems = [line.strip() for line in log.read_text(errors="replace").splitlines()
                if PROBLEM.search(line) and not results.PRINTED.match(line.strip())]
    if not problems:
        return f"{log.name} printed no value for it"
    return f"{log.name}: {problems[-1][:160]}"


def statuses(log):
    """signoff's verdict on each row over the corners it ran, from the sim's own output."""
    found = {}
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            match = ROW_LINE.match(line.strip())
            if not match:
                continue
            verdict = match.group(2)
            if verdict == "not measured":
                found[match.group(1)] = "not measured"
                found[(match.group(1), "why")] = line.strip().split(": ", 1)[1]
                continue
            outside = OUTSIDE.search(match.group(4) or "")
            if outside:
                verdict += f", {outside.group(2)} of {outside.group(1)} outside, worst {match.group(3)}"
            found[match.group(1)] = verdict
    return found


def by_figure(values, rows, scale):
    """(figure, corner) to value at one wire scale, whichever row printed it."""
    found = {}
    for value in values:
        row = rows.get(value.row)
        if row is None or set(value.settings) - {"wire_scale"}:
            continue
        if abs(value.wire_scale - scale) < 1e-9:
            found[(row.figure, value.corner)] = value
    return found


def change(first, second):
    if first is None or second is None:
        return None
    return second - first


def signed(value):
    if value is None:
        return "missing"
    return "+" + results.number(value) if value > 0 else results.number(value)


def table(header, lines):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *lines)]
    return ["  ".join(str(item).ljust(width) for item, width in zip(line, widths)).rstrip()
            for line in [header, *lines]]


def record(sweep, base, config=CONFIG, asked=None):
    sweep, base = Path(sweep), Path(base)
    benches, rows = swept_benches(config)
    asked = list(asked) if asked else benches
    missing = [f"{bench}: has rows at every corner but was not in the sweep" for bench in benches
               if bench not in asked]

    # header
    commit = (sweep / "commit.txt").read_text().split("\n") if (sweep / "commit.txt").is_file() else ["unknown"]
    commit = " ".join(line for line in commit if line)
    status = {part: (sweep / f"{part}.status").read_text().strip() if (sweep / f"{part}.status").is_file()
              else "missing" for part in ("blocks", "lane")}
    base_name = results.run_name(base) or "unnamed"
    text = [f"# generated by benches/wire2x.py from make wire2x at {commit}",
            f"# wire_scale 2: signoff sim -j 2 {config} {' '.join(asked)} --corner {','.join(BLOCK_CORNERS)} "
            f"--at wire_scale={SCALE} (exit {status['blocks']})",
            f"#               signoff sim -j 2 {config} lane --corner {','.join(LANE_CORNERS)} "
            f"--at wire_scale={SCALE} (exit {status['lane']})",
            f"# wire_scale 1: whole run of {base_name} (signoff run {config}), its values.csv and bench logs",
            "# margin is the distance to the nearer limit, positive when met; every change is wire_scale 2 less 1",
            "# rows that set wire_scale themselves are the wire_scale 2 entries of the row with their figure", ""]

    base_values = results.read_values(base / "values.csv")
    swept = {}
    verdicts = {}
    for part in ("blocks", "lane"):
        path = sweep / part / "spec" / "values.csv"
        if path.is_file():
            for value in results.read_values(path, allow_empty=True):
                swept[(value.row, value.corner)] = value
        else:
            missing.append(f"{part}: no values.csv ({reason(sweep / part / 'spec', status[part] != 'missing')})")
        verdicts.update(statuses(sweep / f"{part}.log"))
    scale_one = by_figure(base_values, rows, 1.0)

    # figures printed by the command benches
    printed = {}
    for bench, corners, part in (("model", BLOCK_CORNERS, "blocks"), ("lane", LANE_CORNERS, "lane")):
        for corner in corners:
            for scale, folder in ((1, folder_of(base, bench, corner)),
                                  (2, folder_of(sweep / part / "spec", bench, corner, SCALE))):
                log = folder / "command.log"
                if log.is_file():
                    printed[(bench, corner, scale)] = results.printed_figures(log.read_text(errors="replace"))
                    stopped = reason(folder)
                    if not stopped.endswith("printed no value for it"):
                        missing.append(f"{bench} {corner} wire_scale {scale}: {stopped}, "
                                       "and it printed no figure after that")
                else:
                    printed[(bench, corner, scale)] = None
                    missing.append(f"{bench} {corner} wire_scale {scale}: "
                                   f"{reason(folder, scale == 1 or status[part] != 'missing')}")

    def figure_lines(bench, corners, names=None):
        lines = []
        order = names
        if order is None:
            seen = []
            for corner in corners:
                for scale in (1, 2):
                    for name in printed.get((bench, corner, scale)) or {}:
                        if name not in seen:
                            seen.append(name)
            order = seen
        for name in order:
            for corner in corners:
                pair = []
                for scale in (1, 2):
                    found = printed.get((bench, corner, scale))
                    pair.append(found[name][-1] if found and name in found else None)
                lines.append([name, corner, results.number(pair[0]), results.number(pair[1]),
                              signed(change(*pair))])
        return lines

    text += ["[clock path]", "model bench block figures of the interpolator, aligners and clock path"]
    text += table(["figure", "corner", "wire_scale_1", "wire_scale_2", "change"],
                  figure_lines("model", BLOCK_CORNERS, CLOCK_PATH)) + [""]

    # every row of the swept benches
    lines = []
    for bench in benches + ["lane"]:
        corners = LANE_CORNERS if bench == "lane" else BLOCK_CORNERS
        for row in rows.values():
            if row.bench != bench or "wire_scale" in row.at:
                continue
            for corner in corners:
                first = scale_one.get((row.figure, corner))
                second = swept.get((row.name, corner))
                if second is None:
                    part = "lane" if bench == "lane" else "blocks"
                    folder = folder_of(sweep / part / "spec", bench, corner, SCALE)
                    why = verdicts.get((row.name, "why"))
                    missing.append(f"{row.name} {corner} wire_scale 2: "
                                   + (f"signoff: {why}" if why else reason(folder, status[part] != "missing")))
                if first is None:
                    missing.append(f"{row.name} {corner} wire_scale 1: the whole run has no {row.figure} here")
                one = first.value if first else None
                two = second.value if second else None
                verdict = verdicts.get(row.name, "missing")
                lines.append([row.name, corner, row.unit, row.limit(), results.number(one), results.number(two),
                              signed(change(one, two)), signed(change(row.margin(one), row.margin(two))),
                              verdict + (" (stretch)" if row.stretch else "")])
    text += ["[rows]", "every row of the swept benches, with signoff's verdict on the row over its corners at wire_scale 2"]
    text += table(["row", "corner", "unit", "limit", "wire_scale_1", "wire_scale_2", "change", "margin_change",
                   "row_at_wire_scale_2"], lines) + [""]

    text += ["[model figures]", "every figure that the model bench prints"]
    text += table(["figure", "corner", "wire_scale_1", "wire_scale_2", "change"],
                  figure_lines("model", BLOCK_CORNERS)) + [""]
    text += ["[lane figures]", "every figure that the lane bench prints"]
    text += table(["figure", "corner", "wire_scale_1", "wire_scale_2", "change"],
                  figure_lines("lane", LANE_CORNERS)) + [""]

    text += ["[missing]"]
    text += sorted(set(missing)) or ["none"]
    return "\n".join(text) + "\n"


def read_record(path):
    """Sections of a record as lists of dicts by column name; a record without its sections raises."""
    path = Path(path)
    if not path.is_file():
        raise results.ResultError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by benches/wire2x.py"):
        raise results.ResultError(f"{path} was not written by benches/wire2x.py")
    sections, name, header = {}, None, None
    for line in lines[1:]:
        if line.startswith("#"):
            continue
        found = re.fullmatch(r"\[(.+)\]", line.strip())
        if found:
            name, header = found.group(1), None
            sections[name] = []
            continue
        if name is None or not line.strip() or name == "missing":
            if name == "missing" and line.strip():
                sections[name].append({"text": line.strip()})
            continue
        fields = re.split(r"\s{2,}", line.strip())
        if header is None:
            if len(fields) == 1:
                continue
            header = fields
            continue
        if len(fields) != len(header):
            raise results.ResultError(f"{path}: cannot read {line.strip()!r} in section {name}")
        sections[name].append(dict(zip(header, fields)))
    for section in SECTIONS:
        if section not in sections:
            raise results.ResultError(f"{path} has no [{section}] section")
    return sections


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", type=Path, help="folder that make wire2x fills (build/wire2x)")
    parser.add_argument("--base", type=Path, required=True, help="spec folder of a whole run at wire_scale 1")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--benches", help="the block benches that the sweep ran, separated by spaces")
    args = parser.parse_args()
    try:
        sys.stdout.write(record(args.sweep, args.base, args.config, args.benches.split() if args.benches else None))
    except (OSError, results.ResultError) as problem:
        sys.exit(f"wire2x: {problem}")


if __name__ == "__main__":
    main()

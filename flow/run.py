#!/usr/bin/env python3
"""Run the logic through the stock OpenROAD flow on asap7 and print slack and routing figures."""
import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from modalyn.spice import process_seconds  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
STAGES = ROOT / "flow" / "stages.tcl"

CORNERS = ("slow", "fast")
THREADS = 1
STAGE_PATH = Path("asap7") / "modalyn" / "base"
NETLIST = "1_2_yosys.v"
RUN_NAME = "2_place_route"
SLACK_REPORT = "6_modalyn_flow.rpt"
ROUTE_METRICS = RUN_NAME + ".json"
DRC_METRIC = "detailedroute__route__drc_errors"
TIME_UNITS_NS = {"ps": 1e-3, "ns": 1.0}


class FlowError(RuntimeError):
    pass


def parse_slack_report(text, corners=CORNERS):
    """Read the report that flow/report.tcl writes: slack in ns by kind and corner, and net counts."""
    unit = None
    slack = {"setup": {}, "hold": {}}
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        key = fields[0]
        try:
            if key == "time_unit" and len(fields) == 2:
                if fields[1] not in TIME_UNITS_NS:
                    raise FlowError(f"slack report line {number}: unknown time unit {fields[1]!r}")
                unit = TIME_UNITS_NS[fields[1]]
            elif key in ("setup_slack", "hold_slack") and len(fields) == 3:
                kind = key.split("_")[0]
                if fields[1] in slack[kind]:
                    raise FlowError(f"slack report line {number}: {key} {fields[1]} given twice")
                slack[kind][fields[1]] = float(fields[2])
            elif key in ("signal_nets", "unrouted_nets") and len(fields) == 2:
                counts[key] = int(fields[1])
            else:
                raise FlowError(f"slack report line {number} not understood: {line.strip()!r}")
        except ValueError:
            raise FlowError(f"slack report line {number} has no number: {line.strip()!r}") from None

    if unit is None:
        raise FlowError("slack report has no time_unit line")
    for kind, values in slack.items():
        for corner in corners:
            if corner not in values:
                raise FlowError(f"slack report has no {kind}_slack for corner {corner}")
        extra = set(values) - set(corners)
        if extra:
            raise FlowError(f"slack report has {kind}_slack for unexpected corners {sorted(extra)}")
    for key in ("signal_nets", "unrouted_nets"):
        if key not in counts:
            raise FlowError(f"slack report has no {key} line")
    if counts["signal_nets"] == 0:
        raise FlowError("slack report counts no signal nets")

    # openroad writes an unconstrained corner as a huge slack, which must not pass for a met one
    for kind, values in slack.items():
        for corner, value in values.items():
            if abs(value) > 1e6:
                raise FlowError(f"{kind} slack at {corner} is {value}: no constrained path")
    return {
        "setup": {corner: value * unit for corner, value in slack["setup"].items()},
        "hold": {corner: value * unit for corner, value in slack["hold"].items()},
        "signal_nets": counts["signal_nets"],
        "unrouted_nets": counts["unrouted_nets"],
    }


def worst(values):
    """Corner and value of the smallest slack."""
    if not values:
        raise FlowError("no slack to pick from")
    corner = min(values, key=values.get)
    return corner, values[corner]


def parse_route_metrics(text):
    """Violations left after detailed routing, from the metrics json of that step."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not json: {error}") from None
    if DRC_METRIC not in metrics:
        raise FlowError(f"route metrics have no {DRC_METRIC}")
    value = metrics[DRC_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"route metrics give {DRC_METRIC} = {value!r}")
    return value


def figures(slack_text, route_text):
    report = parse_slack_report(slack_text)
    drc = parse_route_metrics(route_text)
    setup_corner, setup = worst(report["setup"])
    hold_corner, hold = worst(report["hold"])
    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = report["setup"][corner]
        result[f"hold_slack_{corner}_ns"] = report["hold"][corner]
    result["setup_slack_ns"] = setup
    result["hold_slack_ns"] = hold
    result["drc_violations"] = drc
    result["unrouted_nets"] = report["unrouted_nets"]
    result["route_violations"] = drc + report["unrouted_nets"]
    notes = [f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner",
             f"{report['signal_nets']} signal nets"]
    return result, notes


def run_flow(work, gds=False):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    if shutil.which("openroad") is None or shutil.which("yosys") is None:
        raise FlowError("openroad or yosys is not on PATH")

    # every run starts from the sources, so stale stages are never reused
    if work.exists():
        if any(work.iterdir()) and not (work / "flow.log").is_file():
            raise FlowError(f"{work} is not empty and holds no earlier flow run, so it is left alone")
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # yosys through the stock make target, then every later stage in one openroad process
    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    metrics = work / "logs" / STAGE_PATH / ROUTE_METRICS
    steps = [[str(work / "results" / STAGE_PATH / NETLIST)],
             ["run", f"RUN_SCRIPT={STAGES}", f"RUN_LOG_NAME_STEM={RUN_NAME}", f"OR_ARGS=-metrics {metrics}"]]
    if gds:
        steps.append(["do-gds"])

    log = work / "flow.log"
    with open(log, "w") as handle:
        for targets in steps:
            status = subprocess.run(make + targets, cwd=work, stdout=handle,
                                    stderr=subprocess.STDOUT).returncode
            if status != 0:
                break
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"the flow stopped with exit code {status}, see {log}:\n" + "\n".join(tail))


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def default_work():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, default=None, help="flow work folder, emptied first")
    parser.add_argument("--report-only", action="store_true",
                        help="read the reports of an earlier run in the work folder")
    parser.add_argument("--gds", action="store_true", help="also write the final GDS (6_final.gds)")
    arguments = parser.parse_args(argv)
    work = (arguments.work or default_work()).resolve()

    try:
        if not arguments.report_only:
            run_flow(work, gds=arguments.gds)
        slack_text = read(work / "reports" / STAGE_PATH / SLACK_REPORT)
        route_text = read(work / "logs" / STAGE_PATH / ROUTE_METRICS)
        result, notes = figures(slack_text, route_text)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"# {note}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {process_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

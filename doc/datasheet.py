#!/usr/bin/env python3
"""Write doc/datasheet.rst from a whole sign-off run, runs/wire2x.txt and the project's sources."""

import argparse
import re
import subprocess
import sys
import tomllib
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from modalyn import results  # noqa: E402
from modalyn.results import load_module  # noqa: E402

CONFIG = "signoff/lane.toml"
LIMITS = "signoff/lane.limits.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
UI_PS = 125.0
PLOTS = (("eye_wire2x.png", "CTLE-output eye of the transistor lane at ss_hot and ss_cold, wire_scale 1 "
          "(upper row) and 2 (lower row), with the sampling clock's rising edges in red."),
         ("margin_scan.png", "Sampling margin of the model against the phase offset code at each corner, "
          "with the trained code and the transistor lane's margin at that code marked."),
         ("training_sweep.png", "Phase sweep of cold training on the model, the RTL under Verilator and the C "
          "code: each code is clean or has PRBS7 errors, and the code that training chose is outlined."))

# tables of the pins that no source describes in words
SLICE_PORTS = {
    "padp, padn": ("in", "receive pads, AC-coupled differential line"),
    "vref": ("in", "bias reference, 0.2 V, at which every figure was measured (the benches drive it through "
                   "1 kohm). The CTLE and interpolator currents scale with it, so it must be held at 0.2 V."),
    "cal_en": ("in", "shorts the CTLE input for offset calibration"),
    "term[4:0]": ("in", "termination trim, from the logic"),
    "trim[5:0]": ("in", "sampler offset trim, two's complement"),
    "off[3:0]": ("in", "phase offset in sixteenths of a UI"),
    "ctrim[1:0]": ("in", "CTLE degeneration capacitor trim"),
    "prer[7:0], pref[7:0]": ("in", "rising and falling pointer presets, one-hot"),
    "load": ("in", "holds both pointers at their presets, with no din edge needed"),
    "demux_reset": ("in", "holds the demultiplexer's divider in reset, from the logic"),
    "ph[7:0]": ("in", "eight 8 GHz phases, 15.6 ps apart"),
    "q[3:0]": ("out", "demultiplexed decisions, q0 oldest"),
    "clk2g": ("out", "2 GHz divided clock, q valid at its falling edge"),
    "detect": ("out", "signal detect, high while the CTLE output carries data; holds both pointers while low"),
    "selr[7:0], self[7:0]": ("out", "rising and falling aligner pointers, one-hot"),
    "vdd_fe": ("supply", "termination, bias, CTLE, limiter and signal detect"),
    "vdd_ck": ("supply", "phase buffers, aligners, interpolator and converter"),
    "vdd_rx": ("supply", "sampler and demultiplexer"),
    "vss": ("supply", "ground"),
}
LOGIC_PORTS = {
    "clk": "500 MHz system clock",
    "clk2g": "2 GHz divided clock from the demultiplexer",
    "rst_n": "asynchronous reset, active low",
    "apb_psel, apb_penable, apb_pwrite": "APB3 control",
    "apb_paddr[5:0]": "byte address, four times the word address",
    "apb_pwdata[31:0]": "write data",
    "apb_pready, apb_prdata[31:0], apb_pslverr": "APB3 response, apb_pslverr always 0",
    "nibble[3:0]": "demultiplexer outputs q3 to q0, nibble[0] oldest",
    "term_cmp": "term_cal comparator, 1 when the replica leg is above the reference resistor. rref takes an "
                "800 ohm resistor from vdd, off chip. The calibrated termination follows it one for one, so its "
                "tolerance adds to the termination's.",
    "term_swap": "exchanges the comparator inputs",
    "term_enable": "powers term_cal up while the termination is calibrated",
    "term_code[4:0]": "termination trim",
    "offset_trim[5:0]": "sampler trim, two's complement",
    "cal_en": "shorts the CTLE input",
    "signal_detect": "signal detect, high while the line carries data, asynchronous",
    "phase_offset[3:0]": "rotation of the aligner selects in sixteenths of a UI",
    "align_load": "holds both pointers at their presets, from reset until the select release",
    "demux_reset": "holds the demultiplexer's divider in reset, in reset and while CTRL.demux_hold is set",
    "preset_rising[2:0], preset_falling[2:0]": "pointer presets, binary",
    "select_rising[2:0], select_falling[2:0]": "aligner pointers, binary, asynchronous",
    "ctle_trim[1:0]": "CTLE degeneration capacitor trim",
    "word[15:0], word_valid": "received words in the clk domain, word[0] oldest",
}
SUPPLIES = (("vfe", "vdd_fe", "termination, bias, CTLE, limiter, signal detect"),
            ("vck", "vdd_ck", "phase buffers, aligners, interpolator, converter"),
            ("vrx", "vdd_rx", "sampler, demultiplexer"))

# the plan's timing budget at the slow corner, in UI (the plan, Budgets)
BUDGET = (("aligner quantisation after training", 0.0625),
          ("select dither (one step, halved by interpolation)", 0.0625),
          ("interpolator phase error", 0.05),
          ("phase offset residue (sixteenth-UI steps)", 0.031),
          ("sampler aperture", 0.03))
JITTER_UI = 0.056
RETRAIN_C = 50
GROUPS = {"lane": "Lane", "frontend": "Front end", "termination": "Termination", "sampler": "Sampler and demultiplexer",
          "aligner": "Aligners", "clock": "Sampling clock", "model": "Budget model", "logic": "Logic",
          "calibration": "Offset calibration", "idle": "Idle line and signal detect", "pointer_start": "Pointer start",
          "demux": "Demultiplexer", "flow": "Logic flow"}

BLOCK_DIAGRAM = r"""
TX model --> channel --> pads --> rx_term --> ctle --> ctle --+--> sampler --> demux --> q[3:0], clk2g --> logic
0.45 Vppd    RLGC, vias,          100 ohm     7.5 dB at       |    StrongARM    1:4                        4:16 gearbox,
25 ps        14 dB at 4 GHz       5-bit trim  4 GHz each      |    offset trim   ^                         PRBS7 checker,
                                                              |                  | clk                     sequencer,
                                                              +--> limiter       |                         registers
                                                              +--> signal_detect --> detect to the pair controller and the logic
                                                                     |           |                           |
                                                                 din, dinb       |                           v
                                                                     v           |                   codes to the slice
ph[7:0], 8 GHz --> phase_buffer x8 --> rising and falling aligners --> interpolator --> cml_to_cmos
                                       and their pair controller   ccr, ccf
"""


class DatasheetError(RuntimeError):
    pass


# text helpers

def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    text.append("")
    for line in [header, *lines]:
        for number, cell in enumerate(line):
            cell = str(cell).replace("\n", " ")
            text.append(f"   {'* -' if number == 0 else '  -'} {cell}".rstrip())
    return text + [""]


def csv_table(header, lines, widths=None):
    """Results tables are long, so they are written one line a row."""
    def quoted(line):
        return ", ".join('"' + str(item).replace('"', '""') + '"' for item in line)

    text = [".. csv-table::", f"   :header: {quoted(header)}"]
    if widths:
        text.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    return text + [""] + ["   " + quoted(line) for line in lines] + [""]


def heading(title, mark="-"):
    return [title, mark * len(title), ""]


def cell(value):
    return results.number(value)


def signed(value):
    if value is None:
        return "missing"
    return "+" + results.number(value) if value > 0 else results.number(value)


def run_label(folder):
    """Commit and spec folder of a run, the folder relative to the work tree that holds it."""
    folder = Path(folder).resolve()
    commit = results.run_name(folder)
    top = subprocess.run(["git", "-C", str(folder), "rev-parse", "--show-toplevel"], capture_output=True, text=True)
    shown = folder
    if top.returncode == 0:
        try:
            shown = folder.relative_to(top.stdout.strip())
        except ValueError:
            pass
    return f"signoff run {CONFIG} at {commit or 'an unknown commit'} ({shown})"


# sources

def slice_ports(netlist=ROOT / "circuits/lane.sp"):
    text = netlist.read_text()
    found = re.search(r"^\.subckt lane (.*?)(?=^[^+])", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise DatasheetError(f"{netlist} holds no .subckt lane")
    ports = found.group(1).replace("\n+", " ").split()
    named = set()
    for key in SLICE_PORTS:
        for part in key.split(", "):
            bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", part)
            if bus:
                named |= {f"{bus.group(1)}{k}" for k in range(int(bus.group(3)), int(bus.group(2)) + 1)}
            else:
                named.add(part)
    unnamed = [port for port in ports if port not in named]
    absent = sorted(named - set(ports))
    if unnamed or absent:
        raise DatasheetError(f"circuits/lane.sp ports and the datasheet's port table differ: "
                             f"not described {unnamed}, not in the netlist {absent}")
    return [(key, *value) for key, value in SLICE_PORTS.items()]


def logic_ports(source=ROOT / "rtl/modalyn_logic.sv"):
    text = source.read_text()
    header = re.search(r"module modalyn_logic\s*\((.*?)\);", text, re.DOTALL)
    if not header:
        raise DatasheetError(f"{source} holds no modalyn_logic port list")
    ports = {}
    for line in header.group(1).splitlines():
        found = re.match(r"\s*(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", line)
        if found:
            ports[found.group(3)] = (found.group(1), f"{found.group(3)}{found.group(2) or ''}")
    lines = []
    described = set()
    for key, description in LOGIC_PORTS.items():
        names = [re.sub(r"\[.*\]", "", part) for part in key.split(", ")]
        present = [name for name in names if name in ports]
        described |= set(names)
        if not present:
            continue
        directions = sorted({ports[name][0] for name in present})
        shown = ", ".join(ports[name][1] for name in present)
        lines.append((shown, "/".join(directions).replace("input", "in").replace("output", "out"), description))
    unnamed = sorted(set(ports) - described)
    if unnamed:
        raise DatasheetError(f"rtl/modalyn_logic.sv has ports that the datasheet does not describe: {unnamed}")
    return lines


def registers(source=ROOT / "rtl/modalyn.rdl"):
    from systemrdl import RDLCompiler, RDLCompileError

    compiler = RDLCompiler()
    try:
        compiler.compile_file(str(source))
        top = compiler.elaborate().top
    except RDLCompileError as problem:
        raise DatasheetError(f"{source}: {problem}") from None
    lines = []
    for register in top.registers():
        first = True
        for field in sorted(register.fields(), key=lambda field: field.lsb):
            access = field.get_property("sw").name
            if field.get_property("singlepulse"):
                access = "w, pulse"
            elif field.get_property("hw").name in ("w", "rw") and access == "r":
                access = "r, hardware"
            elif field.get_property("hw").name in ("w", "rw"):
                access = "rw, hardware"
            reset = field.get_property("reset")
            bits = f"{field.msb}:{field.lsb}" if field.msb != field.lsb else str(field.lsb)
            description = field.get_property("desc") or field.get_property("name") or ""
            address = register.absolute_address
            lines.append((f"0x{address // 4:02X}" if first else "", f"0x{address:02X}" if first else "",
                          register.inst_name if first else "", bits, field.inst_name, access,
                          "none" if reset is None else f"0x{reset:X}", " ".join(description.split())))
            first = False
    return lines, " ".join((top.get_property("desc") or "").split())


def corners(limits=ROOT / LIMITS):
    data = tomllib.loads(Path(limits).read_text())
    return data.get("corner", [])


def pending(path=ROOT / "signoff/pending"):
    if not Path(path).is_file():
        raise DatasheetError(f"{path} is missing")
    lines = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}:{number}: {key} has no reason")
        lines.append((key, reason.strip()))
    return lines


# run outputs

def bench_figures(run, bench, corner):
    log = Path(run) / bench / corner / "command.log"
    if not log.is_file():
        return None
    return results.printed_figures(log.read_text(errors="replace"))


def trained_codes(run, corner):
    """Codes of the model bench's cold training at a corner, named as the budget model names them."""
    log = Path(run) / "model" / corner / "command.log"
    if not log.is_file():
        return None
    found = re.search(rf"^case cold_\w+ \({corner}\): locked, .*?\(term (\d+), trim (-?\d+), phase (\d+), "
                      r"selects (\d+) (\d+)", log.read_text(errors="replace"), re.MULTILINE)
    if not found:
        return None
    return {"offset": int(found.group(3)), "trim": int(found.group(2)), "preset_rising": int(found.group(4)),
            "preset_falling": int(found.group(5))}


def value_index(values, rows):
    """(figure, corner, wire_scale) to the value and its netlist mark, whichever row printed it."""
    found = {}
    for value in values:
        row = rows.get(value.row)
        if row is None or set(value.settings) - {"wire_scale"}:
            continue
        found.setdefault((row.figure, value.corner, value.wire_scale), value)
    return found


def record_index(record):
    return {(line["row"], line["corner"]): line for line in record["rows"]}


def figure_table(rows, names, index, record, marks, fixed=frozenset()):
    """Table lines of some rows at their corners, wire_scale 1 from the run and 2 from the run or the record.
    A bench in fixed has no wire load, so its wire_scale 2 entry does not apply."""
    lines = []
    for name in names:
        row = rows[name]
        for corner in row.corners or CORNERS:
            first = index.get((row.figure, corner, 1.0))
            second = index.get((row.figure, corner, 2.0))
            one = first.value if first else None
            if row.bench in fixed:
                two, made = "does not apply", None
            elif second is not None:
                two, made = second.value, "1"
            else:
                entry = record.get((name, corner))
                text = entry["wire_scale_2"] if entry else "missing"
                two = None if text == "missing" else float(text)
                made = "2" if two is not None else "none"
            mark = first or second
            source = results.source_mark(row, mark.netlist) if mark else "missing"
            marks.add(source)
            described = (row.about + (" (stretch)" if row.stretch else ""), row.unit, row.limit())
            lines.append((*(described if corner == (row.corners or CORNERS)[0] else ("", "", "")), corner,
                          cell(one), two if isinstance(two, str) else cell(two),
                          two if isinstance(two, str) else signed(None if one is None or two is None
                                                                  else row.margin(two) - row.margin(one)),
                          source, "1" if made is None else f"1, {made}"))
    return lines


def energy_split(run, printed):
    """Energy of each supply over the checked bits of the lane at tt, from the lane's waveforms."""
    data_file = Path(run) / "lane" / "tt" / "lane.dat"
    if not data_file.is_file() or printed is None:
        return None, f"the lane's waveforms at tt ({data_file.name}) are not in the run"
    lane = load_module("lane_bench", ROOT / "benches/lane.py")
    from modalyn import energy, waveform

    data = waveform.read_wrdata(data_file)
    vdd = next(corner["vdd"] for corner in corners() if corner["name"] == "tt")
    check_from = lane.window()[0]
    span = (check_from, check_from + lane.CHECKED_BITS * lane.UI)
    split = []
    for source, net, blocks in SUPPLIES:
        key = f"i({source})"
        if key not in data:
            return None, f"{data_file.name} has no {key}"
        split.append((net, blocks, energy.energy_per_bit(data["time"], [(vdd, data[key])], *span, 1 / lane.UI)))
    total = printed.get("energy_pj_per_bit", [None])[-1]
    if total is None or abs(sum(part for _, _, part in split) - total) > 0.002:
        return None, (f"the supplies' sum {sum(part for _, _, part in split):.4f} pJ/bit does not match the "
                      f"lane's printed energy_pj_per_bit ({total})")
    return split, None


def drift_rows(run):
    """Codes trained at one slow corner, run on the other slow corner's figures, both ways."""
    from model import budget
    from model import figures as figure_file

    lines, problems = [], []
    for trained, present in (("ss_cold", "ss_hot"), ("ss_hot", "ss_cold")):
        paths = [Path(run) / "model" / corner / "figures.json" for corner in (trained, present)]
        codes = trained_codes(run, trained)
        if not all(path.is_file() for path in paths) or codes is None:
            lines.append((trained, present, "missing", "missing", "missing", "missing"))
            continue
        try:
            moved = budget.drift(figure_file.load(paths[0]), figure_file.load(paths[1]), codes)
        except ValueError as problem:
            problems.append(f"{trained} on {present}: " + str(problem).replace(str(Path(run)), "run 1"))
            lines.append((trained, present, "missing", "missing", "missing", "missing"))
            continue
        lines.append((trained, present, f"{moved['latency_change_ui']:+.4f}", f"{moved['instant_drift_ui']:+.4f}",
                      cell(moved["sampling_margin_ui"]), cell(moved["timing_margin_ui"])))
    return lines, problems


def png_source(path):
    """The Source text that doc/plots.py writes into a PNG."""
    data = Path(path).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{path} is not a PNG")
    position = 8
    while position + 8 <= len(data):
        length = int.from_bytes(data[position:position + 4], "big")
        kind = data[position + 4:position + 8]
        body = data[position + 8:position + 8 + length]
        if kind == b"tEXt" and body.startswith(b"Source\x00"):
            return body.split(b"\x00", 1)[1].decode("latin-1")
        if kind == b"zTXt" and body.startswith(b"Source\x00"):
            return zlib.decompress(body.split(b"\x00", 1)[1][1:]).decode("latin-1")
        position += 12 + length
    return None


# the document

def write(run, record_path, out=None):
    run = Path(run)
    label = run_label(run)
    rows, homes = results.read_config(ROOT / CONFIG, ROOT)
    fixed = results.fixed_benches(ROOT / CONFIG, ROOT)
    values = results.read_values(run / "values.csv")
    index = value_index(values, rows)
    wire2x = load_module("wire2x", ROOT / "benches/wire2x.py")

    record_file = Path(record_path)
    record = record_index(wire2x.read_record(record_file))
    record_head = record_file.read_text().splitlines()[0].removeprefix("# generated by benches/wire2x.py from ")
    shown_record = record_file.resolve().relative_to(ROOT) if record_file.resolve().is_relative_to(ROOT) else record_file

    text = [f".. generated by doc/datasheet.py from {label}; do not edit", ""]
    text += ["Modalyn datasheet", "=================", ""]
    text += ["Modalyn is an 8 Gb/s NRZ receive slice for links between accelerators on one carrier board, on the "
             "ASAP7 FinFET predictive models at 0.7 V. The analog slice is a set of hand-written ngspice "
             "subcircuits with no layout. It terminates and equalises the line, samples it with a StrongARM "
             "latch at full rate and hands 2 GHz nibbles to the logic, which builds 16-bit words at 500 MHz. "
             "The sampling clock comes from two digital phase aligners, one on rising and one on falling data "
             "edges, that pick among eight 8 GHz phases, and a current-mode interpolator that averages the two "
             "picks. The logic trains the slice at power-up through its register map, and the C training code "
             "drives the same registers.", ""]
    text += ["::", "", *("   " + line for line in BLOCK_DIAGRAM.strip("\n").splitlines()), ""]

    # pins and registers
    text += heading("Pins")
    text += ["The analog slice is the subcircuit lane in circuits/lane.sp.", ""]
    text += list_table(("port", "direction", "description"), slice_ports(), (30, 12, 58))
    text += ["The logic is the module modalyn_logic in rtl/.", ""]
    text += list_table(("port", "direction", "description"), logic_ports(), (38, 12, 50))
    register_lines, map_text = registers()
    text += heading("Registers")
    text += [f"{map_text} The table is read from rtl/modalyn.rdl by systemrdl-compiler. Fields written by "
             "hardware have no reset value of their own.", ""]
    text += list_table(("word", "byte", "register", "bits", "field", "access", "reset", "description"),
                       register_lines, (6, 6, 11, 6, 14, 10, 9, 38))

    # operating conditions
    text += heading("Operating conditions")
    text += ["The supply is 0.7 V within 5% and the temperature 0 to 100 C. Resistors and capacitors "
             "are ideal, scaled by rscale and cscale to cover a 20% spread. Every internal net carries "
             "0.15 fF of wire load and every phase net 1 fF, both times wire_scale. The four corners are:", ""]
    text += list_table(("corner", "process", "vdd (V)", "temperature (C)", "rscale", "cscale", "wire_scale"),
                       [(corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                         *(f"{corner['params'][key]:g}" for key in ("rscale", "cscale", "wire_scale")))
                        for corner in corners()])
    text += ["A doubled wire load (wire_scale 2) stands in for layout, which has not been drawn. The passive "
             "spread does not cross the transistor corners in sign-off, and runs/crossings.txt records the "
             "crossed cases.", ""]

    # results
    marks = set()
    text += heading("Results")
    text += [f"Every figure is read from two runs. Run 1 is {label}. Its values.csv holds every row at wire_scale "
             "1, and the sampling clock and budget model rows also at wire_scale 2. Run 2 is "
             f"{shown_record}, made by {record_head}, which gives wire_scale 2 for the other benches. The "
             "runs column names the run of each value, and none where there is no value. The margin change is "
             "the distance to the nearer limit at wire_scale 2 less that at wire_scale 1, so a negative change "
             "is lost margin.", ""]
    text += ["The source column says where a figure comes from: schematic for the transistor netlists of "
             "circuits/ in ngspice with estimated wire loads, model for the budget model built from those "
             "netlists' block figures, and configured for a bench with no transistor cell (the logic under "
             "Icarus and the checks on planted edges). No figure comes from an extracted layout.", ""]
    header = ("figure", "unit", "limit", "corner", "wire_scale 1", "wire_scale 2", "margin change", "source", "runs")
    widths = (30, 7, 12, 8, 8, 8, 8, 9, 6)
    order = ["lane", "frontend", "termination", "sampler", "aligner", "clock", "model", "logic"]
    grouped = {}
    for name, row in rows.items():
        if "wire_scale" in row.at:
            continue
        grouped.setdefault(homes.get(row.bench, row.bench), []).append(name)
    for group in order + sorted(set(grouped) - set(order)):
        if group not in grouped:
            continue
        text += heading(GROUPS.get(group, group.capitalize()), "~")
        text += csv_table(header, figure_table(rows, grouped[group], index, record, marks, fixed), widths)

    # energy
    text += heading("Energy")
    printed = bench_figures(run, "lane", "tt")
    split, problem = energy_split(run, printed)
    total = printed.get("energy_pj_per_bit", [None])[-1] if printed else None
    if split:
        text += [f"The lane bench prints only the total energy (energy_pj_per_bit, {cell(total)} pJ/bit at tt, "
                 "schematic, run 1, against the specification's 1.8 pJ/bit), so a per-supply figure is missing "
                 "from its output. The split below is computed by doc/datasheet.py from the supply currents in the "
                 "lane's waveforms of run 1 over the same 127 checked bits, and its sum matches the printed total "
                 "within 0.002 pJ/bit.", ""]
        text += list_table(("supply", "blocks", "pJ/bit"), [(net, blocks, f"{part:.4f}") for net, blocks, part in split])
    else:
        text += [f"The lane's total at tt is {cell(total)} pJ/bit (energy_pj_per_bit, schematic, run 1). The lane "
                 f"bench prints no per-supply energy, and no split is given because {problem}.", ""]

    # timing budget
    text += heading("Timing budget")
    text += [f"The plan (Budgets) sums the terms below on each side of the eye centre at the slow corner, from "
             f"the eye width at plus and minus 13 mV, and takes {JITTER_UI} UI for 1 ps rms random jitter at "
             "1e-12 (Q = 7.03).", ""]
    text += list_table(("term", "UI"), [*((term, f"{size:g}") for term, size in BUDGET),
                                        ("sum, each side of the centre", f"{sum(size for _, size in BUDGET):.3f}"),
                                        ("random jitter at 1e-12", f"{JITTER_UI:g}")])
    budget_lines = []
    per_corner = {corner: bench_figures(run, "model", corner) for corner in CORNERS}

    def model_value(corner, name, scale=1.0):
        figures = per_corner[corner]
        return figures[name][-1] if figures and name in figures else None

    names = (("eye width at plus and minus 13 mV (UI)", "eye_width_13mv_ui"),
             ("interpolator phase error, worst held case (UI)", None),
             ("sampler aperture (UI)", "aperture_ps"),
             ("sampling instant spread over the checked bits (UI)", "sampling_phase_spread_ui"),
             ("sampling margin to the plus and minus 13 mV eye (UI)", "sampling_margin_ui"),
             ("timing margin at 1e-12 (UI)", "timing_margin_ui"))
    for title, name in names:
        line = [title]
        for corner in CORNERS:
            if name is None:
                errors = [model_value(corner, f"block_phase_error_{k}_ui") for k in range(3)]
                line.append(cell(max(errors)) if None not in errors else "missing")
            elif name == "aperture_ps":
                aperture = model_value(corner, name)
                line.append(cell(aperture / UI_PS) if aperture is not None else "missing")
            else:
                line.append(cell(model_value(corner, name)))
        budget_lines.append(line)
    planned = ["timing margin by the plan's sum from this eye (UI)"]
    for corner in CORNERS:
        width = model_value(corner, "eye_width_13mv_ui")
        planned.append(cell(width / 2 - sum(size for _, size in BUDGET) - JITTER_UI) if width is not None else "missing")
    budget_lines.append(planned)
    text += ["The model's own figures at each corner, from the model bench of run 1 at the codes its cold "
             "training found:", ""]
    text += list_table(("figure (model)", *CORNERS), budget_lines, (40, 15, 15, 15, 15))
    text += ["The drift after training is taken by running the codes trained at one slow corner on the model "
             "built from the other slow corner's block figures, which is 100 C away at the same supply. The "
             f"plan calls for re-training after a temperature change of {RETRAIN_C} C. The margins are those "
             "left after the drift.", ""]
    drift, problems = drift_rows(run)
    text += list_table(("trained at", "run at", "latency change (UI)", "instant drift (UI)", "sampling margin (UI)",
                        "timing margin (UI)"), drift)
    if problems:
        text += ["The budget model could not be run on the figures of run 1 for the missing entries: "
                 + "; ".join(problems) + ".", ""]

    # known limits
    text += heading("Known limits")
    text += ["Every open item of signoff/pending at the time of writing, with its reason:", ""]
    text += list_table(("item", "reason"), pending(), (25, 75))

    # plots
    text += heading("Plots")
    for name, caption in PLOTS:
        path = ROOT / "doc" / name
        if not path.is_file():
            text += [f"{name} is missing, because doc/plots.py has not drawn it from a run with the outputs it "
                     "needs.", ""]
            continue
        source = png_source(path) or "an unnamed run"
        text += [f".. figure:: {name}", "", f"   {caption} Drawn by doc/plots.py from {source}.", ""]

    unknown = marks - {"schematic", "model", "configured", "missing"}
    if unknown:
        text += [f"Other source marks in run 1: {', '.join(sorted(unknown))}.", ""]
    output = "\n".join(text).rstrip() + "\n"
    if out:
        Path(out).write_text(output)
    return output


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/lane/spec",
                        help="spec folder of a whole signoff run (default: the last one)")
    parser.add_argument("--wire2x", type=Path, default=ROOT / "runs/wire2x.txt", help="record of make wire2x")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet.rst")
    args = parser.parse_args()
    try:
        write(args.run, args.wire2x, args.out)
    except (OSError, ValueError, RuntimeError) as problem:
        sys.exit(f"datasheet: {problem}")


if __name__ == "__main__":
    main()

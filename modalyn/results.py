import csv
import importlib.util
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PRINTED = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf)\s*$")


class ResultError(ValueError):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    settings: dict
    value: float
    unit: str
    netlist: str

    @property
    def wire_scale(self):
        return float(self.settings.get("wire_scale", 1.0))


@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    minimum: float = None
    maximum: float = None
    corners: list = None
    at: dict = field(default_factory=dict)
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def figure_name(self):
        return self.figure.split(".", 1)[1]

    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return ", ".join(parts)

    def margin(self, value):
        """Distance from the value to the nearer limit, positive when the row is met."""
        if value is None or math.isnan(value):
            return None
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        if not margins:
            raise ResultError(f"row {self.name} has no limit")
        return min(margins)


def parse_where(text, context="where"):
    """'ss_hot' or 'ss_hot wire_scale=2.0 vdd=0.735' as the corner and its settings."""
    words = text.split()
    if not words or "=" in words[0]:
        raise ResultError(f"{context}: no corner in {text!r}")
    settings = {}
    for word in words[1:]:
        name, equals, setting = word.partition("=")
        if not equals or not name or not setting:
            raise ResultError(f"{context}: cannot read {word!r} in {text!r}")
        settings[name] = setting
    return words[0], settings


def read_values(path, allow_empty=False):
    """signoff's values.csv, every line checked; a garbled file raises, and so does one with no values
    unless allow_empty is set (a sim whose every row went unmeasured writes the header alone)."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise ResultError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        context = f"{path}:{number}"
        if len(line) != len(VALUES_HEADER):
            raise ResultError(f"{context}: {len(line)} fields where {len(VALUES_HEADER)} belong")
        row, where, text, unit, netlist = (item.strip() for item in line)
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", row):
            raise ResultError(f"{context}: bad row name {row!r}")
        try:
            number_value = float(text)
        except ValueError:
            raise ResultError(f"{context}: value {text!r} is not a number") from None
        if math.isnan(number_value):
            raise ResultError(f"{context}: value is nan")
        if not netlist:
            raise ResultError(f"{context}: no netlist mark")
        corner, settings = parse_where(where, context)
        values.append(Value(row, corner, settings, number_value, unit, netlist))
    if not values and not allow_empty:
        raise ResultError(f"{path} holds no values")
    return values


def read_config(path, root=None):
    """Rows and bench files of a signoff configuration and the files it includes."""
    root = Path(root) if root else Path(path).resolve().parent.parent
    rows, benches = {}, {}

    def load(relative):
        file = root / relative
        if not file.is_file():
            raise ResultError(f"{file} is missing")
        data = tomllib.loads(file.read_text())
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(name)
        for bench in data.get("bench", []):
            benches[bench["name"]] = Path(relative).stem
        for spec in data.get("spec", []):
            rows[spec["name"]] = Row(spec["name"], spec["figure"], spec.get("unit", ""), spec.get("about", ""),
                                     spec.get("min"), spec.get("max"), spec.get("corners"), spec.get("at", {}),
                                     bool(spec.get("stretch", False)))

    load(Path(path).resolve().relative_to(root) if Path(path).is_absolute() else path)
    return rows, benches


def fixed_benches(path, root=None):
    """Benches that no transistor corner or wire load bears on: those with no_corners or with no cell."""
    root = Path(root) if root else Path(path).resolve().parent.parent
    fixed = set()

    def load(relative):
        data = tomllib.loads((root / relative).read_text())
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(name)
        for bench in data.get("bench", []):
            if "no_corners" in bench or bench.get("cell") == []:
                fixed.add(bench["name"])

    load(Path(path).resolve().relative_to(root) if Path(path).is_absolute() else path)
    return fixed


def printed_figures(text):
    """Every 'name = number' line of a bench log, in order, as name to list of values."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def source_mark(row, netlist):
    """model for a figure that the budget model computes, otherwise signoff's netlist mark."""
    name = row.figure_name if isinstance(row, Row) else str(row).split(".", 1)[-1]
    bench = row.bench if isinstance(row, Row) else str(row).split(".", 1)[0]
    if bench == "model" or name.startswith("model_"):
        return "model"
    return netlist


def run_name(folder):
    """The commit of the work tree that holds a run folder, with a note when the tree was changed."""
    folder = Path(folder).resolve()
    probe = folder if folder.is_dir() else folder.parent
    head = subprocess.run(["git", "-C", str(probe), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        return None
    status = subprocess.run(["git", "-C", str(probe), "status", "--porcelain"], capture_output=True, text=True)
    commit = head.stdout.strip()
    return f"{commit} with uncommitted changes" if status.stdout.strip() else commit


def number(value, digits=4):
    if value is None:
        return "missing"
    if math.isinf(value):
        return "-inf" if value < 0 else "inf"
    return f"{value:.{digits}g}"


def load_module(name, path):
    """A script of the project loaded as a module, for the pieces of a bench that a report reuses."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module

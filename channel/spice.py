import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")

# ngspice says "error" in several forms and can still exit with status 0
FAILURES = re.compile(r"error|abort|fatal|singular|timestep too small|no such", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def format_value(number, digits=4):
    if number == 0:
        return "0"
    for suffix, scale in (("g", 1e9), ("meg", 1e6), ("k", 1e3), ("", 1.0), ("m", 1e-3),
                          ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(number) >= scale * 0.9995:
            break
    mantissa = f"{number / scale:.{digits}g}"
    return mantissa + suffix


def run(deck, outputs):
    """Run a deck in a scratch folder and return the text of its output files."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix="channel_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        if result.returncode != 0 or FAILURES.search(log):
            tail = "\n".join(log.strip().splitlines()[-15:])
            raise RuntimeError(f"ngspice failed (status {result.returncode}):\n{tail}")
        texts = {}
        for name in outputs:
            path = folder / name
            if not path.is_file():
                raise RuntimeError(f"ngspice wrote no {name}")
            texts[name] = path.read_text()
        return texts


def table(text, columns):
    """Parse wrdata output into an array, checking the column count."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not re.match(r"^[+-]?[\d.]", fields[0]):
            continue
        if len(fields) != columns:
            raise RuntimeError(f"expected {columns} columns in simulator output, got {len(fields)}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise RuntimeError("simulator output holds no data")
    return np.array(rows)

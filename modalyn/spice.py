import os
import pathlib
import subprocess

from modalyn import waveform

# ngspice can report these and still exit with status 0
FAILURES = ("error", "aborted", "timestep too small", "singular matrix", "no such vector", "unknown subckt", "undefined")


def simulate(text, name):
    """Run a deck in $SIGNOFF_DIR and return the vectors that it wrote with wrdata to NAME.dat."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    report = (folder / f"{name}.log").read_text(errors="replace")
    bad = [line for line in report.splitlines() if any(word in line.lower() for word in FAILURES) and "warning" not in line.lower()]
    if done.returncode or bad or not (folder / f"{name}.dat").exists():
        raise SystemExit(f"{name}: ngspice failed (exit {done.returncode}): {bad[:2]}; see {folder}/{name}.log")
    return waveform.read_wrdata(folder / f"{name}.dat")

import collections
import os
import pathlib
import resource
import subprocess

from modalyn import waveform

# ngspice can report these and still exit with status 0. Warnings name some of them on the way to a
# recovery (gmin stepping meets a singular matrix and goes on), so warning lines are passed over.
FAILURES = ("error", "abort", "fatal", "timestep too small", "singular matrix", "no such vector", "unknown subckt",
            "undefined", "stepping failed", "iteration limit")

Run = collections.namedtuple("Run", "log cpu")

# ngspice CPU seconds of every run of this process
spent = 0.0


class SpiceError(RuntimeError):
    pass


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def process_seconds():
    """CPU seconds of this process and every child it waited for, the figure a bench prints as cpu_s."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + children_seconds()


def failures(log, extra=()):
    """Lines of an ngspice log that name a failure, and any line that holds one of the extra words."""
    words = FAILURES + tuple(extra)
    return [line.strip() for line in log.splitlines()
            if any(word in line.lower() for word in words) and "warning" not in line.lower()]


def init_text(osdi=True):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    if osdi:
        if "PDK_ROOT" not in os.environ:
            raise SpiceError("PDK_ROOT is not set, so the BSIM-CMG models cannot be loaded")
        lines.append(f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi")
    return "\n".join(lines) + "\n"


def run(text, name, folder, outputs=(), extra=(), error=SpiceError, osdi=True):
    """Run deck NAME single-threaded in folder. A non-zero exit, a failure line in the log (or one holding
    an extra word) and a missing output file each raise error. The CPU seconds go to cpu.txt in the folder."""
    global spent
    folder = pathlib.Path(folder)
    init = folder / ".spiceinit"
    if not init.exists():
        try:
            init.write_text(init_text(osdi))
        except SpiceError as problem:
            raise error(f"{name}: {problem}") from None
    (folder / f"{name}.sp").write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    before = children_seconds()
    try:
        with open(folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    except OSError as problem:
        raise error(f"{name}: ngspice did not start ({problem})") from None
    cpu = children_seconds() - before
    spent += cpu
    with open(folder / "cpu.txt", "a") as book:
        book.write(f"{name} {cpu:.3f}\n")

    report = (folder / f"{name}.log").read_text(errors="replace")
    bad = failures(report, extra)
    missing = [output for output in outputs if not (folder / output).is_file()]
    if done.returncode or bad or missing:
        lost = f"; no {', '.join(missing)}" if missing else ""
        raise error(f"{name}: ngspice failed (exit {done.returncode}): {bad[:2]}{lost}; see {folder}/{name}.log")
    return Run(report, cpu)


def simulate(text, name):
    """Run a deck in $SIGNOFF_DIR and return the vectors that it wrote with wrdata to NAME.dat."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    run(text, name, folder, [f"{name}.dat"], error=SystemExit)
    return waveform.read_wrdata(folder / f"{name}.dat")

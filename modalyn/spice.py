import collections
import hashlib
import os
import pathlib
import re
import resource
import shutil
import subprocess

from modalyn import waveform

# ngspice can report these and still exit with status 0. Warnings name some of them on the way to a
# recovery (gmin stepping meets a singular matrix and goes on), so warning lines are passed over.
FAILURES = ("error", "abort", "fatal", "timestep too small", "singular matrix", "no such vector", "unknown subckt",
            "undefined", "stepping failed", "iteration limit")

Run = collections.namedtuple("Run", "log cpu")

# ngspice CPU seconds of every run of this process
spent = 0.0

# simulations kept for reuse by a later run of the same deck, in this build only
KEPT = pathlib.Path(__file__).resolve().parent.parent / "build" / "simulations"
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+\"?([^\"\s]+)\"?", re.IGNORECASE)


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


def expanded(text, folder, depth=0):
    """Deck text with every included file in place and comment lines dropped: what ngspice reads."""
    if depth > 8:
        raise SpiceError("includes nested more than eight deep")
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        found = INCLUDE.match(line)
        if found:
            path = pathlib.Path(found.group(2))
            path = path if path.is_absolute() else folder / path
            if path.suffix == ".osdi" or not path.is_file():
                lines.append(f"{line} {digest(path)}")
            else:
                lines.append(expanded(path.read_text(errors="replace"), path.parent, depth + 1))
            continue
        lines.append(stripped)
    return "\n".join(lines)


def digest(path):
    path = pathlib.Path(path)
    return hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else "missing"


def run_key(text, name, folder):
    """Name of a run by what decides its result: the deck below its title line with its includes,
    .spiceinit, the OSDI models it loads and the simulator."""
    init = (folder / ".spiceinit").read_text()
    models = [digest(word) for line in init.splitlines() if line.startswith("osdi") for word in line.split()[1:]]
    simulator = shutil.which("ngspice")
    stamp = os.stat(simulator) if simulator else None
    body = text.split("\n", 1)[1] if "\n" in text else ""
    parts = [name, expanded(body, folder), init, *models,
             f"{simulator} {stamp.st_size} {stamp.st_mtime_ns}" if stamp else "no ngspice"]
    return hashlib.sha256("\0".join(parts).encode()).hexdigest()


def files(folder):
    return {path.name: (path.stat().st_mtime_ns, path.stat().st_size) for path in folder.iterdir() if path.is_file()}


def run(text, name, folder, outputs=(), extra=(), error=SpiceError, osdi=True, reuse=False):
    """Run deck NAME single-threaded in folder. A non-zero exit, a failure line in the log (or one holding
    an extra word) and a missing output file each raise error. The CPU seconds go to cpu.txt in the folder.
    With reuse, a deck that an earlier run of this build simulated cleanly, with the same includes, is not
    simulated again: that run's log and written files are copied in."""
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

    kept = KEPT / run_key(text, name, folder) if reuse else None
    reused = bool(kept) and (kept / "done").is_file()
    if reused:
        for path in kept.iterdir():
            if path.name != "done":
                shutil.copyfile(path, folder / path.name)
        cpu = 0.0
        with open(folder / "cpu.txt", "a") as book:
            book.write(f"{name} {cpu:.3f} reused {kept.name[:12]}\n")
        done = subprocess.CompletedProcess([], 0)
    else:
        before_files = files(folder)
        before = children_seconds()
        try:
            with open(folder / f"{name}.log", "w") as log:
                done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                      stderr=subprocess.STDOUT)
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
    if kept and not reused:
        keep(kept, folder, [f"{name}.log", *written(before_files, files(folder), name)])
    return Run(report, cpu)


def written(before, after, name):
    skip = {f"{name}.sp", "cpu.txt", ".spiceinit"}
    return [file for file, stamp in after.items() if file not in skip and before.get(file) != stamp]


def keep(kept, folder, names):
    """Store a clean run's files under its key; a run that another bench stored first is left as it is."""
    partial = kept.with_name(f"{kept.name}.{os.getpid()}")
    shutil.rmtree(partial, ignore_errors=True)
    partial.mkdir(parents=True)
    for file in dict.fromkeys(names):
        shutil.copyfile(folder / file, partial / file)
    (partial / "done").write_text("")
    try:
        partial.rename(kept)
    except OSError:
        shutil.rmtree(partial, ignore_errors=True)


def simulate(text, name):
    """Run a deck in $SIGNOFF_DIR and return the vectors that it wrote with wrdata to NAME.dat."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    run(text, name, folder, [f"{name}.dat"], error=SystemExit)
    return waveform.read_wrdata(folder / f"{name}.dat")

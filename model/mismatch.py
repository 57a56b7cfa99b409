import hashlib
import math
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
SEED = 20261219
SIGMA_ONE_FIN = 10e-3


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subcircuits(folder=CIRCUITS):
    """Every subcircuit in folder/*.sp: name -> (ports, parameters, instances)."""
    cells = {}
    for path in sorted(Path(folder).glob("*.sp")):
        current = None
        for line in logical_lines(path.read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{path.name}: .subckt {words[1]} inside {current[0]}")
                ports = [word.lower() for word in words[2:] if "=" not in word]
                defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
                current = (words[1].lower(), ports, defaults, [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{path.name}: .ends without .subckt")
                name, ports, defaults, instances = current
                if name in cells:
                    raise NetlistError(f"{path.name}: subcircuit {name} defined twice")
                cells[name] = (ports, defaults, instances)
                current = None
            elif current is not None and keyword[0] in "xn":
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                if not nodes:
                    raise NetlistError(f"{path.name}: instance {words[0]} has no cell")
                current[3].append((words[0].lower(), nodes[-1], nodes[:-1], parameters))
        if current is not None:
            raise NetlistError(f"{path.name}: .subckt {current[0]} has no .ends")
    return cells


def wrappers(cells):
    """Device wrappers: subcircuits holding one BSIM-CMG device (an N line) and an nfin parameter."""
    return {name for name, (ports, defaults, instances) in cells.items()
            if "nfin" in defaults and len(instances) == 1 and instances[0][0].startswith("n")}


def fins(value):
    try:
        number = float(value)
    except ValueError:
        raise NetlistError(f"nfin={value} is not a number") from None
    if number < 1 or number != int(number):
        raise NetlistError(f"nfin={value} is not a whole number of fins")
    return int(number)


def devices(top="lane", folder=CIRCUITS):
    """Every device under top: instance path (xctle1.xinp) -> (wrapper, nfin)."""
    cells = read_subcircuits(folder)
    kinds = wrappers(cells)
    if top not in cells:
        raise NetlistError(f"no subcircuit {top} in {folder}")
    found = {}

    def walk(cell, prefix):
        for name, child, nodes, parameters in cells[cell][2]:
            path = f"{prefix}.{name}" if prefix else name
            if child in kinds:
                found[path] = (child, fins(parameters.get("nfin", cells[child][1]["nfin"])))
            elif child in cells:
                walk(child, path)
            elif name.startswith("x"):
                raise NetlistError(f"{cell}: instance {name} of unknown subcircuit {child}")

    walk(top, "")
    if not found:
        raise NetlistError(f"{top} holds no device")
    return found


def stream(seed, path):
    # each device has its own stream, so a device added elsewhere leaves every other draw alone
    digest = hashlib.sha256(path.encode()).digest()
    return np.random.default_rng([seed, int.from_bytes(digest[:8], "little")])


def draw(seed=SEED, top="lane", folder=CIRCUITS):
    """Threshold offset in volts for every device under top, 10 mV for one fin over sqrt(nfin)."""
    return {path: SIGMA_ONE_FIN / math.sqrt(nfin) * float(stream(seed, path).standard_normal())
            for path, (kind, nfin) in sorted(devices(top, folder).items())}


def alter_lines(table, places):
    """ngspice alter commands that set delvtrand of the devices under each lane path.

    places maps an instance path of the deck to the lane path it stands for, for example
    {"xone.xctle1": "xctle1"}; an empty lane path takes the whole lane.
    """
    lines = []
    for deck_path, lane_path in places.items():
        chosen = [path for path in table if lane_path == "" or path == lane_path or path.startswith(lane_path + ".")]
        if not chosen:
            raise NetlistError(f"the mismatch table holds no device under {lane_path!r}")
        for path in chosen:
            inside = path[len(lane_path):].lstrip(".") if lane_path else path
            target = ".".join(part for part in (deck_path, inside) if part)
            lines.append(f"alter @n.{target}.n1[delvtrand]={table[path]:.6e}")
    return lines


def main():
    table = draw()
    values = np.array(list(table.values()))
    print(f"devices = {len(table)}")
    print(f"seed = {SEED}")
    print(f"largest_mv = {1e3 * np.max(np.abs(values)):.3f}")
    for path, value in table.items():
        print(f"{path} {1e3 * value:+.3f} mV")


if __name__ == "__main__":
    main()

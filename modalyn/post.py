import os
import sys
from pathlib import Path


def main(argv, name, read, measure, report):
    """A deck's post script: the waveform file from the command line or $SIGNOFF_DIR/NAME.dat, its figures
    printed. Exit 1 when the file is missing or garbled, 2 on a wrong call."""
    if len(argv) > 2:
        print(f"usage: {name}.py [waveform file]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        path = Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print(f"{name}: SIGNOFF_DIR is not set and no waveform file was given", file=sys.stderr)
            return 2
        path = Path(folder) / f"{name}.dat"
    try:
        result = measure(read(path))
    except ValueError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

README = ROOT / "rtl" / "README.rst"


def table_rows(text, heading):
    section = text.split(f"\n{heading}\n", 1)[1]
    table = section.split(".. list-table::", 1)[1]
    rows, row = [], None
    for line in table.splitlines()[2:]:
        if line and not line.startswith(" "):
            break
        cell = re.match(r"^   ([* ]) - ?(.*)$", line)
        if not cell:
            continue
        if cell.group(1) == "*":
            row = []
            rows.append(row)
        row.append(cell.group(2).strip())
    return rows[1:]


def readme_fields():
    fields = {}
    register = None
    for word, byte, name, bits, names, *_ in table_rows(README.read_text(), "Registers\n---------"):
        if name:
            register = name
            assert int(byte, 16) == 4 * int(word, 16), name
            fields[register] = {"address": int(byte, 16), "fields": {}}
        for part, field in zip(bits.split(", "), names.split(", ")):
            high, _, low = part.partition(":")
            low = low or high
            fields[register]["fields"][field] = (int(low), int(high) - int(low) + 1)
    return fields


def test_register_table_matches_rdl():
    assert readme_fields() == logic.register_map()

import importlib.util
from pathlib import Path

import pytest

from modalyn import results

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("readme_results", ROOT / "doc/readme_results.py")
readme_results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(readme_results)

CONFIG = """
[[spec]]
name = "eye"
figure = "lane.eye_height_mv"
min = 40
unit = "mVppd"

[[spec]]
name = "phase"
figure = "clock.phase_error_ui"
max = 0.05
unit = "UI"
corners = ["ss_hot", "ss_cold"]

[[spec]]
name = "margin"
figure = "model.timing_margin_ui"
min = 0.15
unit = "UI"
"""

VALUES = """row,where,value,unit,netlist
eye,tt,146.5,mVppd,schematic
eye,ss_hot,131.0,mVppd,schematic
eye,ff_cold,151.6,mVppd,schematic
phase,ss_cold,0.019,UI,schematic
phase,ss_hot,0.020,UI,schematic
margin,tt,0.151,UI,schematic
margin,tt wire_scale=2.0,0.188,UI,schematic
"""


def rows_and_values(tmp_path, values=VALUES):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/lane.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text(values)
    rows, _ = results.read_config(tmp_path / "signoff/lane.toml", tmp_path)
    return rows, results.read_values(tmp_path / "values.csv")


def test_every_row_at_its_corners(tmp_path):
    rows, values = rows_and_values(tmp_path)
    lines = readme_results.table(values, rows)
    by_row = {(line.split("|")[1].strip(), line.split("|")[3].strip()): [cell.strip() for cell in line.split("|")[4:10]]
              for line in lines[2:]}
    assert by_row["eye", ""] == ["146.5", "131", "missing", "151.6", "mVppd", "schematic"]
    # ss_cold before ss_hot in the file, columns still in corner order
    assert by_row["phase", ""] == ["", "0.02", "0.019", "", "UI", "schematic"]
    assert by_row["margin", ""][0] == "0.151"
    assert by_row["margin", "wire_scale=2.0"][0] == "0.188"
    assert by_row["margin", ""][-1] == "model"


def test_garbled_values_fail(tmp_path):
    with pytest.raises(results.ResultError):
        rows_and_values(tmp_path, VALUES.replace("146.5", "14x6.5"))


def test_readme_without_place_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# title\n")
    with pytest.raises(results.ResultError):
        readme_results.insert(readme, ["| a |"], "a run")


def test_table_replaces_the_old_one(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"before\n{readme_results.BEGIN} from old -->\n| old |\n{readme_results.END}\nafter\n")
    readme_results.insert(readme, ["| new |"], "run b")
    text = readme.read_text()
    assert "| old |" not in text and "| new |" in text and "from run b" in text
    assert text.startswith("before\n") and text.endswith("after\n")

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import mismatch

ROOT = Path(__file__).resolve().parents[1]

PAIR = """.subckt pair da db g vss
xa da g vss vss nlvt nfin=1
xb db g vss vss nlvt nfin=4
.ends pair
"""

# the same pair in two decks that differ in seed, instance names, device order and extra devices
FIRST = """first deck
.option seed=3
.include {models}
.include {devices}
.include {pair}
vd d 0 0.7
vg g 0 0.4
va d a 0
vb d b 0
xpair a b g 0 pair
.control
set num_threads=1
op
echo nominal $&i(va) $&i(vb)
{alters}
op
echo altered $&i(va) $&i(vb)
.endc
.end
"""

SECOND = """second deck
.option seed=9
.include {models}
.include {devices}
.include {pair}
vd d 0 0.7
vg g 0 0.4
xfirst d g 0 0 nlvt nfin=2
xsecond d g 0 0 plvt nfin=3
vb d b 0
va d a 0
xother a b g 0 pair
.control
set num_threads=1
{alters}
op
echo altered $&i(va) $&i(vb)
.endc
.end
"""


def run(folder, text):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nosdi " + os.environ["PDK_ROOT"] + "/asap7/models/osdi/bsimcmg.osdi\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    report = done.stdout + done.stderr
    assert done.returncode == 0, report
    assert "error" not in report.lower(), report
    found = {}
    for tag in ("nominal", "altered"):
        match = re.search(tag + r" (\S+) (\S+)", report)
        if match:
            found[tag] = (float(match.group(1)), float(match.group(2)))
    return found


@pytest.fixture
def pair(tmp_path):
    folder = tmp_path / "circuits"
    folder.mkdir()
    shutil.copy(ROOT / "circuits" / "devices.sp", folder)
    (folder / "pair.sp").write_text(PAIR)
    return folder


def fill(template, folder, alters):
    return template.format(models=Path(os.environ["PDK_ROOT"]) / "asap7/models/ngspice/7nm_TT.pm",
                           devices=folder / "devices.sp", pair=folder / "pair.sp", alters="\n".join(alters))


def test_alter_shifts_exactly_the_named_device(pair, tmp_path):
    table = {"xa": 0.02, "xb": 0.0}
    found = run(tmp_path, fill(FIRST, pair, mismatch.alter_lines(table, {"xpair": ""})))
    nominal_a, nominal_b = found["nominal"]
    altered_a, altered_b = found["altered"]
    assert abs(altered_a - nominal_a) / abs(nominal_a) > 0.05
    assert altered_b == nominal_b


def test_same_table_gives_the_same_shift_in_another_deck(pair, tmp_path):
    table = mismatch.draw(seed=5, top="pair", folder=pair)
    assert set(table) == {"xa", "xb"}
    first = run(tmp_path, fill(FIRST, pair, mismatch.alter_lines(table, {"xpair": ""})))
    second = run(tmp_path, fill(SECOND, pair, mismatch.alter_lines(table, {"xother": ""})))
    assert first["altered"] == second["altered"]
    assert first["altered"][0] != first["nominal"][0]
    assert first["altered"][1] != first["nominal"][1]


def test_wrong_instance_path_fails_in_ngspice(pair, tmp_path):
    table = {"xa": 0.02, "xb": 0.0}
    with pytest.raises(AssertionError):
        run(tmp_path, fill(FIRST, pair, mismatch.alter_lines(table, {"xnone": ""})))


def test_draw_repeats_and_scales_with_fins(tmp_path):
    lines = [".subckt many g vss"]
    lines += [f"xone{k} g g vss vss nlvt nfin=1" for k in range(1500)]
    lines += [f"xfour{k} g g vss vss nlvt nfin=4" for k in range(1500)]
    lines += [".ends many"]
    shutil.copy(ROOT / "circuits" / "devices.sp", tmp_path)
    (tmp_path / "many.sp").write_text("\n".join(lines) + "\n")
    table = mismatch.draw(seed=1, top="many", folder=tmp_path)
    assert table == mismatch.draw(seed=1, top="many", folder=tmp_path)
    assert table != mismatch.draw(seed=2, top="many", folder=tmp_path)
    one = np.array([value for path, value in table.items() if path.startswith("xone")])
    four = np.array([value for path, value in table.items() if path.startswith("xfour")])
    assert np.std(one) == pytest.approx(10e-3, rel=0.08)
    assert np.std(four) == pytest.approx(5e-3, rel=0.08)


def test_a_new_device_leaves_the_other_draws_alone(tmp_path):
    shutil.copy(ROOT / "circuits" / "devices.sp", tmp_path)
    (tmp_path / "top.sp").write_text(".subckt top g vss\nxa g g vss vss nlvt nfin=1\nxb g g vss vss nlvt nfin=2\n.ends top\n")
    before = mismatch.draw(seed=1, top="top", folder=tmp_path)
    (tmp_path / "top.sp").write_text(
        ".subckt top g vss\nxnew g g vss vss plvt nfin=1\nxa g g vss vss nlvt nfin=1\nxb g g vss vss nlvt nfin=2\n.ends top\n")
    after = mismatch.draw(seed=1, top="top", folder=tmp_path)
    assert {path: after[path] for path in before} == before


def test_lane_table_covers_every_block():
    table = mismatch.draw()
    blocks = {path.split(".")[0] for path in table}
    assert {"xctle1", "xctle2", "xsampler", "xlimiter", "xaligners", "xinterpolator", "xconverter"} <= blocks


@pytest.mark.parametrize("text, problem", [
    (".subckt top g vss\nxa g vss nosuch\n.ends top\n", "unknown subcircuit"),
    (".subckt top g vss\nxa g g vss vss nlvt nfin=1\n", "no .ends"),
    (".subckt top g vss\nxa g g vss vss nlvt nfin=1.5\n.ends top\n", "whole number"),
])
def test_broken_netlist_fails(tmp_path, text, problem):
    shutil.copy(ROOT / "circuits" / "devices.sp", tmp_path)
    (tmp_path / "top.sp").write_text(text)
    with pytest.raises(mismatch.NetlistError, match=problem):
        mismatch.devices("top", tmp_path)


def test_place_with_no_device_fails():
    with pytest.raises(mismatch.NetlistError):
        mismatch.alter_lines({"xctle1.xinp": 0.001}, {"xone": "xsampler"})

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# two identical one-fin devices at the same bias, so with mismatch on their currents differ only
# by their own threshold draws. The second seed line stands for the one in the sign-off header,
# which the offset bench includes after its own.
DECK = """* two-instance mismatch draw
.option seed={seed}
.include {pdk}/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.include {devices}
.param mismatch={mismatch} vg=0.4
vd d 0 0.7
vg g 0 {{vg}}
va d a 0
vb d b 0
xa a g 0 0 nlvt nfin=1
xb b g 0 0 nlvt nfin=1
.control
set num_threads=1
op
echo draw_first $&i(va) $&i(vb)
alterparam vg=0.4
reset
op
echo draw_again $&i(va) $&i(vb)
.endc
.end
"""


def currents(tmp_path, seed, mismatch=1):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nosdi " + os.environ["PDK_ROOT"] + "/asap7/models/osdi/bsimcmg.osdi\n")
    (tmp_path / "deck.sp").write_text(
        DECK.format(devices=ROOT / "circuits" / "devices.sp", seed=seed, mismatch=mismatch,
                    pdk=os.environ["PDK_ROOT"]))
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, check=True).stdout
    found = {}
    for tag in ("draw_first", "draw_again"):
        match = re.search(tag + r" (\S+) (\S+)", out)
        assert match, f"{tag} missing from the ngspice output"
        found[tag] = (float(match.group(1)), float(match.group(2)))
    return found


def test_each_instance_draws_its_own_offset(tmp_path):
    first_a, first_b = currents(tmp_path, 11)["draw_first"]
    assert abs(first_a - first_b) / abs(first_a) > 0.01


def test_same_seed_repeats_and_reset_keeps_the_draw(tmp_path):
    one = currents(tmp_path, 11)
    two = currents(tmp_path, 11)
    assert one["draw_first"] == two["draw_first"]
    assert one["draw_again"] == one["draw_first"]


def test_own_seed_line_ahead_of_the_header_wins(tmp_path):
    assert currents(tmp_path, 11)["draw_first"] != currents(tmp_path, 12)["draw_first"]


def test_mismatch_off_gives_equal_devices(tmp_path):
    a, b = currents(tmp_path, 11, mismatch=0)["draw_first"]
    assert a == pytest.approx(b, rel=1e-9)

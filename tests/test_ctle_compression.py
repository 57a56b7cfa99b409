import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = (ROOT / "benches/ctle_compression.sp").read_text()
CONTROL = DECK[DECK.index(".control"):DECK.index(".endc") + len(".endc")]

# stand-in for the front end: a tanh limiter with a known gain loss
STAGE = """compression measure on a known limiter
.param amp=5m freq=4g
vinp inp 0 sin(0 {amp} {freq})
vinn inn 0 sin(0 {-amp} {freq})
bout outp 0 v=LEVEL*tanh((v(inp)-v(inn))/KNEE)
rout outp 0 1k
rref outn 0 1k
"""


def run(tmp_path, circuit):
    deck = tmp_path / "compression.sp"
    deck.write_text(circuit + CONTROL + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", done.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}, done.stdout + done.stderr


def expected(small, large, knee):
    def gain(amp):
        return math.tanh(2 * amp / knee) / (2 * amp)
    return 20 * math.log10(gain(small) / gain(large))


def test_known_limiter(tmp_path):
    figures, _ = run(tmp_path, STAGE.replace("LEVEL", "0.3").replace("KNEE", "0.1"))
    assert figures["compression_4g_db"] == pytest.approx(expected(5e-3, 50e-3, 0.1), abs=0.02)
    assert figures["compression_slow_db"] == pytest.approx(expected(5e-3, 125e-3, 0.1), abs=0.02)
    assert figures["input_4g_mvpp"] == pytest.approx(200, rel=0.01)
    assert figures["output_slow_mvpp"] == pytest.approx(600 * math.tanh(2.5), rel=0.01)


def test_linear_stage_reads_zero(tmp_path):
    figures, _ = run(tmp_path, STAGE.replace("LEVEL*tanh((v(inp)-v(inn))/KNEE)", "3*(v(inp)-v(inn))"))
    assert figures["compression_4g_db"] == pytest.approx(0, abs=0.01)
    assert figures["compression_slow_db"] == pytest.approx(0, abs=0.01)


def test_expansion_reads_negative(tmp_path):
    circuit = STAGE.replace("LEVEL*tanh((v(inp)-v(inn))/KNEE)", "(v(inp)-v(inn))*(1+20*(v(inp)-v(inn))*(v(inp)-v(inn)))")
    figures, _ = run(tmp_path, circuit)
    assert figures["compression_4g_db"] < -0.5


def test_missing_output_gives_no_figure(tmp_path):
    circuit = STAGE.replace("bout outp", "bout other").replace("rout outp", "rout other")
    figures, log = run(tmp_path, circuit)
    assert "compression_4g_db" not in figures
    assert "error" in log.lower()

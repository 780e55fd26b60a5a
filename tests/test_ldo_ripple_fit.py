import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ldo.sp"
FIRST = "* the 1 MHz component over the last whole microsecond"
LAST = "* the divider must still divide by three through the ripple run"


def fit_block():
    text = BENCH.read_text()
    start, stop = text.index(FIRST), text.index(LAST)
    return text[start:stop]


def run_fit(tmp_path, vreg_source, supply_source="vsupply vdd 0 1.8"):
    deck = f"""ripple fit check
{vreg_source}
{supply_source}
rvdd vdd 0 1k
vamp vdd vload 0
rload vload 0 1k
vcopy vrega 0 1.2
rcopy vrega 0 1k
vclock d3 0 pulse(0 1.8 0 10p 10p 615p 1.25n)
rclock d3 0 1k
.control
tran 16p 1.15u 0 16p
{fit_block()}
.endc
.end
"""
    path = tmp_path / "fit.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    found = re.findall(r"^ripple_mv = (\S+)", result.stdout, re.MULTILINE)
    return [float(value) for value in found], result


def test_sine_on_a_drifting_level(tmp_path):
    # 0.5 mV at 1 MHz on a 3 mV ramp, the drift the bench sees while the bias settles
    values, _ = run_fit(tmp_path, "bvreg vreg 0 v=1.1 + 3e-3*time/1.15e-6 + 0.5e-3*sin(2*pi*1e6*time + 0.7)\nrvreg vreg 0 1k")
    assert len(values) == 1
    assert values[0] == pytest.approx(0.5, rel=0.02)


def test_amplitude_scales_and_cosine_phase(tmp_path):
    values, _ = run_fit(tmp_path, "bvreg vreg 0 v=1.2 + 1e-3*cos(2*pi*1e6*time)\nrvreg vreg 0 1k")
    assert values[0] == pytest.approx(1.0, rel=0.02)


def test_other_frequency_is_rejected(tmp_path):
    # the ring's 800 MHz and the reference's 100 MHz are not the 1 MHz component
    values, _ = run_fit(tmp_path, "bvreg vreg 0 v=1.2 + 5e-3*sin(2*pi*800e6*time) + 2e-3*sin(2*pi*100e6*time)\nrvreg vreg 0 1k")
    assert values[0] < 0.1


def test_missing_node_fails(tmp_path):
    values, result = run_fit(tmp_path, "bother other 0 v=1.2\nrother other 0 1k")
    assert values == []
    assert "vreg" in result.stdout + result.stderr

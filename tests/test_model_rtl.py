import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests/cases/tb_model_check.sv"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    target = tmp_path_factory.mktemp("model") / "check.vvp"
    sources = sorted(str(path) for path in (ROOT / "model").glob("*_model.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "tb_model_check", str(BENCH)] + sources,
                   check=True, capture_output=True)
    return target


def run(compiled, tmp_path, text="", *arguments):
    parameters = tmp_path / "params.txt"
    parameters.write_text(text)
    result = subprocess.run(["vvp", "-N", str(compiled), f"+model_params={parameters}"] + list(arguments),
                            capture_output=True, text=True)
    return result


def fb_edges(result):
    assert result.returncode == 0, result.stdout
    return np.array([float(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("fb ")])


FIT = "dco_band_fit 15\ndco_f_band_fit_hz 2.4e9\ndco_fine_step_hz 200e3\ndco_dith_step_hz -250e3\n"


def test_locked_fb_is_dco_over_24(compiled, tmp_path):
    edges = fb_edges(run(compiled, tmp_path, FIT))
    assert edges.size >= 10
    assert np.mean(np.diff(edges)) == pytest.approx(10.0, rel=1e-7)


@pytest.mark.parametrize("arguments, change", [(("+units=74",), 10 * 200e3), (("+dith=3",), -2 * 250e3)])
def test_fine_and_dither_steps_move_fb(compiled, tmp_path, arguments, change):
    period = np.mean(np.diff(fb_edges(run(compiled, tmp_path, FIT, *arguments))))
    assert period == pytest.approx(24 / (2.4e9 + change) * 1e9, rel=1e-7)


def test_slow_share_of_a_fine_step(compiled, tmp_path):
    """Half of a 64-unit step at once, the rest with a 100 ns time constant."""
    edges = fb_edges(run(compiled, tmp_path, FIT + "dco_fast 0.5\ndco_rail_tau_ns 100\n", "+switch_units=128"))
    periods = np.diff(edges)
    times = edges[1:]
    first = periods[(times > 2005) & (times < 2025)]
    last = periods[times > 2900]
    full = 24 / (2.4e9 + 64 * 200e3) * 1e9
    half = 24 / (2.4e9 + 32 * 200e3) * 1e9
    assert np.mean(first) == pytest.approx(half, abs=0.005)
    assert np.mean(last) == pytest.approx(full, rel=1e-5)


def test_divider_ratio_knob(compiled, tmp_path):
    edges = fb_edges(run(compiled, tmp_path, FIT + "div_ratio 6\n"))
    assert np.mean(np.diff(edges)) == pytest.approx(20.0, rel=1e-7)


def test_stopped_divider_gives_no_fb(compiled, tmp_path):
    assert fb_edges(run(compiled, tmp_path, FIT + "div_mode 2\n")).size == 0


def test_ring_outside_its_window_runs_free(compiled, tmp_path):
    edges = fb_edges(run(compiled, tmp_path, FIT + "div_window_shift_codes 10\n"))
    assert edges.size >= 5
    assert abs(np.mean(np.diff(edges)) - 10.0) > 0.5


# the ring runs free at 700 MHz at vreg_fit, with its window well above 2.4 GHz
FREE = FIT + ("ldo_vreg_code_21 1.2\ndiv_vreg_fit_v 1.2\ndiv_ring_slope_per_v 2.0\ndiv_free_rate_hz 0.7e9\n"
              "div_window_low_hz 3.0e9\ndiv_window_high_hz 3.5e9\n")


@pytest.mark.parametrize("text, speed", [("", 1.0), ("temp_step_c 50\ndiv_ring_tc_per_c -2e-3\n", 0.9),
                                         ("temp_step_c 50\nldo_vreg_tc_v_per_c 1e-3\n", 1.1),
                                         ("temp_step_c -50\nldo_vreg_tc_v_per_c 1e-3\n", 0.9)])
def test_temperature_moves_the_free_ring(compiled, tmp_path, text, speed):
    edges = fb_edges(run(compiled, tmp_path, FREE + text))
    assert edges.size >= 10
    assert np.mean(np.diff(edges)) == pytest.approx(8 / (0.7e9 * speed) * 1e9, rel=1e-6)


def test_johnson_order(compiled, tmp_path):
    result = run(compiled, tmp_path, FIT)
    states = [line.split()[1] for line in result.stdout.splitlines() if line.startswith("ph ")]
    after = states[states.index("01"):][:8]
    assert after == ["01", "11", "10", "00", "01", "11", "10", "00"]


@pytest.mark.parametrize("text", ["dco_step\n", "no_such_name 1\n", "ldo_vreg_code_64 1\n"])
def test_garbled_parameter_file_stops_the_run(compiled, tmp_path, text):
    result = run(compiled, tmp_path, text)
    assert "FATAL" in result.stdout + result.stderr


def test_missing_parameter_file_stops_the_run(compiled, tmp_path):
    result = subprocess.run(["vvp", "-N", str(compiled), f"+model_params={tmp_path / 'none.txt'}"],
                            capture_output=True, text=True)
    assert "FATAL" in result.stdout + result.stderr


# RELOCK SCHEDULE

@pytest.fixture(scope="module")
def controller(tmp_path_factory):
    target = tmp_path_factory.mktemp("ctrl") / "ctrl.vvp"
    sources = sorted(str(path) for path in (ROOT / "model").glob("*_model.sv"))
    sources += [str(ROOT / "model/tb_model_ctrl.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "tb_model_ctrl"] + sources,
                   check=True, capture_output=True)
    return target


@pytest.mark.parametrize("text", ["0.01\n", "0.01 0.5 7\n", "0.01 half\n", "0.01 1.0\n", "0.01 -0.25\n"])
def test_garbled_schedule_stops_the_run(controller, tmp_path, text):
    (tmp_path / "schedule.txt").write_text("# step shift\n0.01 0.5\n" + text)
    result = subprocess.run(["vvp", "-N", str(controller), f"+schedule={tmp_path / 'schedule.txt'}",
                             f"+log={tmp_path / 'log.txt'}", "+cold_timeout=10"], capture_output=True, text=True)
    assert "FATAL" in result.stdout + result.stderr


def test_missing_schedule_stops_the_run(controller, tmp_path):
    result = subprocess.run(["vvp", "-N", str(controller), f"+schedule={tmp_path / 'none.txt'}",
                             f"+log={tmp_path / 'log.txt'}", "+cold_timeout=10"], capture_output=True, text=True)
    assert "FATAL" in result.stdout + result.stderr

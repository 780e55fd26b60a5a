import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import agreement  # noqa: E402
import measure  # noqa: E402
from spice import SimulationError  # noqa: E402

PS = 1e-12
CYCLES = 10
RECORD = ROOT / "tests/cases/agreement_tt_record.txt"
PARAMETERS = ROOT / "tests/cases/agreement_tt_params.txt"
LIMIT = 20.0


def half(start, slope, count=CYCLES, drift=0.0):
    """A straight walk from start that stops at the first edge past zero and
    then toggles around it, with a drift an edge added throughout."""
    errors = [start]
    while len(errors) < count and np.sign(errors[-1]) == np.sign(start):
        errors.append(errors[-1] + slope)
    while len(errors) < count:
        errors.append(-errors[-1])
    return [error + drift * index for index, error in enumerate(errors)]


def record(late_slope, early_slope, drift=0.0):
    return np.array(half(30 * PS, late_slope * PS, drift=drift * PS)
                    + half(-33 * PS, early_slope * PS, drift=drift * PS))


def toggling(size=10 * PS, drift=0.0):
    """Both halves toggling between +size and -size, late half first, with a
    drift an edge counted from each half's first compared edge, the second
    edge of the early half. Every compared edge then has the same magnitude
    and the common drift is the drift given."""
    late = [size if k % 2 == 0 else -size for k in range(CYCLES)]
    early = list(late)
    return np.array([value + drift * PS * k for k, value in enumerate(late)]
                    + [value + drift * PS * (k - 1) for k, value in enumerate(early)])


def figure(transistor, model):
    return agreement.agreement(transistor, model, CYCLES)


# SLOPE AND CROSSING

def test_crossing_of_a_walk():
    assert agreement.crossing(half(30 * PS, -7 * PS)) == 5
    assert agreement.crossing(half(-33 * PS, 6 * PS)) == 6
    assert agreement.crossing([30 * PS, 20 * PS, 10 * PS]) == 2


def test_slope_of_a_straight_walk():
    assert agreement.approach_slope(half(30 * PS, -7 * PS)) == pytest.approx(-7 * PS)
    assert agreement.approach_slope(half(-33 * PS, 6 * PS)) == pytest.approx(6 * PS)


def test_slope_skips_the_first_interval():
    errors = half(30 * PS, -7 * PS)
    errors[0] = 40 * PS
    assert agreement.approach_slope(errors) == pytest.approx(-7 * PS)


@pytest.mark.parametrize("errors", [[0.0, -1e-12, 1e-12, 2e-12], [30e-12, np.nan, 10e-12], [30e-12, 20e-12]])
def test_slope_refuses_bad_input(errors):
    with pytest.raises(measure.MeasurementError):
        agreement.approach_slope(errors)


def test_common_drift_of_both_halves():
    assert agreement.common_drift(toggling(drift=0.5), CYCLES) == pytest.approx(0.5 * PS, rel=1e-9)
    assert agreement.common_drift(toggling(drift=-0.3), CYCLES) == pytest.approx(-0.3 * PS, rel=1e-9)


# FIGURE

def test_identical_records_agree():
    pct, half_pct, _, _ = figure(record(-7, 6), record(-7, 6))
    assert pct == pytest.approx(0, abs=1e-9)
    assert half_pct == pytest.approx((0, 0), abs=1e-9)


@pytest.mark.parametrize("model, expected", [(lambda t: t + 1 * PS, 10), (lambda t: 2 * t, 100),
                                             (lambda t: 0.75 * t, 25), (lambda t: -t, 200)])
def test_known_differences(model, expected):
    """Every compared edge of the transistor record is 10 ps from the
    balance point, so the figure is the rms difference over 10 ps."""
    pct, half_pct, transistor_drift, model_drift = figure(toggling(), model(toggling()))
    assert pct == pytest.approx(expected, rel=1e-9)
    assert half_pct == pytest.approx((expected, expected), rel=1e-9)
    assert transistor_drift == pytest.approx(0, abs=1e-18)


def test_step_edge_is_not_compared():
    """The early half is placed at its second edge, so its first edge, where
    the code held from the limit cycle still acts, is left out."""
    model = toggling()
    model[CYCLES] += 5 * PS
    pct, _, _, _ = figure(toggling(), model)
    assert pct == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("offset, worse", [((1 * PS, 0), 0), ((0, 1 * PS), 1)])
def test_halves_in_both_orders(offset, worse):
    model = toggling()
    model[:CYCLES] += offset[0]
    model[CYCLES + 1:] += offset[1]
    pct, half_pct, _, _ = figure(toggling(), model)
    assert half_pct[worse] == pytest.approx(10, rel=1e-9)
    assert half_pct[1 - worse] == pytest.approx(0, abs=1e-9)
    assert pct == pytest.approx(10, rel=1e-9)


@pytest.mark.parametrize("drift", [-0.5, 0.5])
def test_common_drift_is_taken_out(drift):
    pct, _, transistor_drift, model_drift = figure(toggling(drift=drift), toggling())
    assert pct == pytest.approx(0, abs=1e-9)
    assert transistor_drift - model_drift == pytest.approx(drift * PS, rel=1e-9)
    kept, _, _, _ = figure(toggling(drift=drift), 0.75 * toggling())
    assert kept == pytest.approx(25, rel=1e-9)


def test_model_one_cycle_late():
    """The walk starts an edge later, so every edge of the walk after the
    first is a whole kick behind."""
    transistor = record(-7, 6)
    late = np.array([30 * PS] + half(30 * PS, -7 * PS, count=CYCLES - 1)
                    + [-33 * PS] + half(-33 * PS, 6 * PS, count=CYCLES - 1))
    pct, half_pct, _, _ = figure(transistor, late)
    assert half_pct[0] > 30 and pct > 30


def test_records_of_the_wrong_length_or_not_finite():
    with pytest.raises(measure.MeasurementError):
        figure(record(-7, 6)[:-1], record(-7, 6))
    with pytest.raises(measure.MeasurementError):
        figure(record(-7, 6), record(-7, 6)[:-2])
    broken = record(-7, 6)
    broken[3] = np.nan
    with pytest.raises(measure.MeasurementError):
        figure(broken, record(-7, 6))


def test_transistors_that_do_not_move():
    flat = np.concatenate([np.full(CYCLES, 30 * PS), record(-7, 6)[CYCLES:]])
    with pytest.raises(measure.MeasurementError, match="late half"):
        figure(flat, record(-7, 6))


# LOG

def write_log(path, edges=4, end=True, extra=""):
    lines = []
    for index in range(edges):
        time = 100.0 + 10.0 * index
        lines += [f"f {time + 0.02:.6f}", f"r {time:.6f}", f"c {time + 7.5:.6f} {80 + index}"]
    text = "\n".join(lines) + "\n" + extra + ("end\n" if end else "")
    path.write_text(text)
    return path


def test_log_is_read(tmp_path):
    ref, fb, found = agreement.read_log(write_log(tmp_path / "log.txt"), 4)
    assert ref == pytest.approx(np.array([100, 110, 120, 130]) * 1e-9)
    assert fb - ref == pytest.approx(np.full(4, 20 * PS))
    assert found == [80, 81, 82, 83]


@pytest.mark.parametrize("options, edges", [
    ({"end": False}, 4),
    ({"extra": "c 140.0\n"}, 4),
    ({"extra": "x 1.0\n"}, 4),
    ({"extra": "r 1e\n"}, 4),
    ({}, 5),
])
def test_garbled_log_fails(tmp_path, options, edges):
    with pytest.raises(measure.MeasurementError):
        agreement.read_log(write_log(tmp_path / "log.txt", **options), edges)


def test_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="no model log"):
        agreement.read_log(tmp_path / "none.txt", 4)


def test_code_read_at_the_wrong_time_fails(tmp_path):
    path = write_log(tmp_path / "log.txt")
    path.write_text(path.read_text().replace("c 107.5", "c 108.5"))
    with pytest.raises(measure.MeasurementError, match="not read"):
        agreement.read_log(path, 4)


# RECORDED RUN

def test_record_without_its_errors_fails(tmp_path):
    broken = tmp_path / "record.txt"
    broken.write_text("\n".join(line for line in RECORD.read_text().splitlines()
                                if not line.startswith("errors_ps")) + "\n")
    with pytest.raises(measure.MeasurementError, match="errors_ps"):
        agreement.read_record(broken)
    with pytest.raises(FileNotFoundError):
        agreement.read_record(tmp_path / "none.txt")


# MODEL BENCH

def test_bench_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module tb_model_agreement; logic x = ; endmodule\n")
    with pytest.raises(SimulationError, match="iverilog failed"):
        agreement.compile_bench(tmp_path, 76, sources=[str(broken)])


def test_bench_without_a_log_name_fails(tmp_path):
    vvp = agreement.compile_bench(tmp_path, 64)
    parameters, lock_phase = agreement.model_inputs(PARAMETERS, tmp_path)
    with pytest.raises(SimulationError, match="failed"):
        agreement.model.run_model(vvp, [f"+model_params={parameters}", *lock_phase], tmp_path, "no_log")


def test_parameters_without_the_lock_phase_fail(tmp_path):
    broken = tmp_path / "params.txt"
    broken.write_text("\n".join(line for line in PARAMETERS.read_text().splitlines()
                                if not line.startswith("div_lag_tau_ns")) + "\n")
    with pytest.raises(measure.MeasurementError, match="div_lag_tau_ns"):
        agreement.model_inputs(broken, tmp_path)


def test_lock_phase_goes_to_the_testbench(tmp_path):
    parameters, lock_phase = agreement.model_inputs(PARAMETERS, tmp_path)
    values = agreement.model.read_parameters(PARAMETERS)
    assert lock_phase == [f"+{name}={values[name]:.9g}" for name in ("div_lag_ps_per_mhz", "div_lag_tau_ns")]
    assert "div_lag" not in parameters.read_text()


@pytest.fixture(scope="module")
def recorded(tmp_path_factory):
    return agreement.recorded(RECORD, PARAMETERS, tmp_path_factory.mktemp("recorded"))


def test_recorded_tt_run_places_both_halves(recorded):
    found = recorded["unaltered"]
    errors = agreement.read_record(RECORD)["errors_ps"]
    assert found.model_errors[0] == pytest.approx(errors[0] * PS, abs=0.1 * PS)
    assert found.model_errors[CYCLES + 1] == pytest.approx(errors[CYCLES + 1] * PS, abs=0.1 * PS)
    assert found.model_drift == pytest.approx(found.transistor_drift, abs=0.1 * PS)


def test_recorded_tt_run_agrees_with_the_fitted_model(recorded):
    assert recorded["unaltered"].pct <= LIMIT


def test_recorded_tt_run_agrees_with_the_fitted_model(recorded):
    assert recorded["unaltered"].pct <= LIMIT


def test_recorded_tt_run_reads_worse_with_the_ring_at_a_fixed_phase(recorded, tmp_path):
    values = agreement.model.read_parameters(PARAMETERS)
    values["div_lag_ps_per_mhz"] = 0.0
    fixed = tmp_path / "params.txt"
    agreement.model.write_parameters(fixed, values)
    record = agreement.read_record(RECORD)
    setup = agreement.setup_from(fixed, record["band"], record["trim"], record["preset"], record["f_preset_hz"])
    found = agreement.compare(tmp_path, setup, np.array(record["errors_ps"]) * PS, CYCLES, record["step_ps"] * PS)
    assert found.pct > recorded["unaltered"].pct + 1


@pytest.mark.parametrize("name", ["gain_1.25", "sign_reversed", "latency_plus_one"])
def test_recorded_tt_run_against_an_altered_model(recorded, name):
    assert recorded[name].pct > LIMIT
    assert recorded[name].pct > recorded["unaltered"].pct

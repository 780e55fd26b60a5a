import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import agreement  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
from spice import SimulationError  # noqa: E402

PS = 1e-12
CYCLES = 10


def half(start, slope, count=CYCLES):
    """A straight walk from start that stops at the first edge past zero and
    then toggles around it."""
    errors = [start]
    while len(errors) < count and np.sign(errors[-1]) == np.sign(start):
        errors.append(errors[-1] + slope)
    while len(errors) < count:
        errors.append(-errors[-1])
    return errors


def record(late_slope, early_slope):
    return np.array(half(30 * PS, late_slope * PS) + half(-33 * PS, early_slope * PS))


# the loop bench's DCO tuning at ff
FF = loop.Tuning(6, 76, 2.399991e9, 188.18e3, 201.9e3, amplitude=1.06, build_up=4e-9, table=[], cpu=0.0)


# SLOPE

def test_slope_of_a_straight_walk():
    assert agreement.approach_slope(half(30 * PS, -7 * PS)) == pytest.approx(-7 * PS)
    assert agreement.approach_slope(half(-33 * PS, 6 * PS)) == pytest.approx(6 * PS)


def test_slope_skips_the_first_interval():
    errors = half(30 * PS, -7 * PS)
    errors[0] = 40 * PS
    assert agreement.approach_slope(errors) == pytest.approx(-7 * PS)


def test_slope_when_the_error_crosses_at_once():
    assert agreement.approach_slope(half(30 * PS, -40 * PS)) == pytest.approx(-40 * PS)


def test_slope_of_a_walk_that_never_crosses():
    assert agreement.approach_slope(half(30 * PS, 7 * PS)) == pytest.approx(7 * PS)


@pytest.mark.parametrize("errors", [[0.0, -1e-12, 1e-12, 2e-12], [30e-12, np.nan, 10e-12], [30e-12, 20e-12]])
def test_slope_refuses_bad_input(errors):
    with pytest.raises(measure.MeasurementError):
        agreement.approach_slope(errors)


# FIGURE

def test_identical_records_agree():
    pct, half_pct, _, _ = agreement.agreement(record(-7, 6), record(-7, 6), CYCLES)
    assert pct == pytest.approx(0, abs=1e-9)
    assert half_pct == pytest.approx((0, 0), abs=1e-9)


@pytest.mark.parametrize("scale, expected", [(2, 100), (0.5, 50)])
def test_model_gain_off_by_two(scale, expected):
    pct, half_pct, transistor, model = agreement.agreement(record(-7, 6), record(-7 * scale, 6 * scale), CYCLES)
    assert pct == pytest.approx(expected)
    assert half_pct == pytest.approx((expected, expected))
    assert model == pytest.approx((-7 * scale * PS, 6 * scale * PS))
    assert transistor == pytest.approx((-7 * PS, 6 * PS))


def test_model_with_the_wrong_sign():
    pct, _, _, _ = agreement.agreement(record(-7, 6), record(7, -6), CYCLES)
    assert pct == pytest.approx(200)


@pytest.mark.parametrize("late, early, halves, gain", [(-7.7, 6.3, (10, 5), 7.0), (-7.35, 6.6, (5, 10), 6.975)])
def test_halves_in_both_orders(late, early, halves, gain):
    pct, half_pct, _, _ = agreement.agreement(record(-7, 6), record(late, early), CYCLES)
    assert half_pct == pytest.approx(halves)
    assert pct == pytest.approx(100 * (gain - 6.5) / 6.5)


@pytest.mark.parametrize("offset", [-1.5, 1.5])
def test_frequency_offset_is_taken_out(offset):
    pct, half_pct, transistor, _ = agreement.agreement(record(-7 + offset, 6 + offset), record(-7, 6), CYCLES)
    assert pct == pytest.approx(0, abs=1e-9)
    assert max(half_pct) > 20
    assert agreement.frequency_offset(transistor) == pytest.approx(offset * PS)
    assert agreement.correction_gain(transistor) == pytest.approx(6.5 * PS)


def test_transistors_that_correct_the_wrong_way():
    """The lock rows judge the transistor loop. Here a model that corrects
    cannot agree with it."""
    pct, half_pct, _, _ = agreement.agreement(record(7, -6), record(-7, 6), CYCLES)
    assert half_pct == pytest.approx((200, 200))
    assert pct == pytest.approx(200)


def test_transistors_whose_halves_walk_alike():
    with pytest.raises(measure.MeasurementError, match="walk alike"):
        agreement.agreement(record(6, 6), record(-7, 6), CYCLES)


def test_transistors_that_do_not_move():
    flat = np.concatenate([np.full(CYCLES, 30 * PS), record(-7, 6)[CYCLES:]])
    with pytest.raises(measure.MeasurementError, match="late half"):
        agreement.agreement(flat, record(-7, 6), CYCLES)


def test_records_of_the_wrong_length():
    with pytest.raises(measure.MeasurementError):
        agreement.agreement(record(-7, 6)[:-1], record(-7, 6), CYCLES)
    with pytest.raises(measure.MeasurementError):
        agreement.agreement(record(-7, 6), record(-7, 6)[:-2], CYCLES)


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
    ref, fb, codes = agreement.read_log(write_log(tmp_path / "log.txt"), 4)
    assert ref == pytest.approx(np.array([100, 110, 120, 130]) * 1e-9)
    assert fb - ref == pytest.approx(np.full(4, 20 * PS))
    assert codes == [80, 81, 82, 83]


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


# MODEL BENCH

def test_bench_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module tb_model_agreement; logic x = ; endmodule\n")
    with pytest.raises(SimulationError, match="iverilog failed"):
        agreement.compile_bench(tmp_path, 76, files=[str(broken)])


def test_bench_without_a_log_name_fails(tmp_path):
    vvp, _ = agreement.compile_bench(tmp_path, FF.preset)
    with pytest.raises(SimulationError):
        agreement.run_bench(vvp, [], tmp_path)


def test_model_walks_at_its_proportional_kick(tmp_path):
    """From 30 ps late the code sits 8 to 10 units above the preset, so the
    error falls by about 8.5 fine steps of phase an edge."""
    errors, codes, _ = agreement.model_run(tmp_path, FF, 30 * PS, CYCLES, 30 * PS)
    assert errors[0] == pytest.approx(30 * PS, abs=0.01 * PS)
    assert codes[0] == FF.preset + 8
    kick = 8.5 * FF.kfine / FF.f_preset * agreement.T_REF
    assert agreement.approach_slope(errors[:CYCLES]) == pytest.approx(-kick, rel=0.1)
    assert agreement.approach_slope(errors[CYCLES:]) == pytest.approx(kick, rel=0.1)


def test_model_against_itself_at_twice_its_gain_and_reversed(tmp_path):
    errors, _, _ = agreement.model_run(tmp_path, FF, 30 * PS, CYCLES, 30 * PS)
    same = agreement.compare(tmp_path, FF, errors, CYCLES, 30 * PS)
    assert same.pct == pytest.approx(0, abs=0.1)
    assert same.model_errors == pytest.approx(list(errors), abs=0.01 * PS)

    double = dataclasses.replace(FF, kfine=2 * FF.kfine, kdith=2 * FF.kdith)
    doubled = agreement.compare(tmp_path, double, errors, CYCLES, 30 * PS)
    assert doubled.pct > 50

    flipped = dataclasses.replace(FF, kfine=-FF.kfine, kdith=-FF.kdith)
    wrong_sign = agreement.compare(tmp_path, flipped, errors, CYCLES, 30 * PS)
    assert wrong_sign.pct > 50

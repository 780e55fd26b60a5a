import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasurementError  # noqa: E402

RATE = 800e6


def clock(rate, count, start=1e-9):
    return start + np.arange(count) / rate


# DIVIDES BY

def divides(edges):
    return measure.divides_by(edges, RATE, 3e-3, 0.03)


def test_divides_by_exact_rate():
    assert divides(clock(RATE, 30))


def test_divides_by_rejects_half_and_double_rate():
    assert not divides(clock(RATE / 2, 30))
    assert not divides(clock(RATE * 2, 30))


def test_divides_by_rejects_small_mean_error():
    assert not divides(clock(RATE * 1.005, 30))
    assert divides(clock(RATE * 1.002, 30))


def test_divides_by_rejects_one_slip_wherever_it_falls():
    for slip in (3, 12):
        intervals = np.full(20, 1 / RATE)
        intervals[slip] += 1 / (3 * RATE)
        intervals[slip + 1] -= 1 / (3 * RATE)
        edges = 1e-9 + np.concatenate(([0.0], np.cumsum(intervals)))
        assert not divides(edges)


def test_divides_by_ignores_early_edges():
    early = clock(RATE * 1.3, 10)
    late = early[-1] + np.cumsum(np.full(20, 1 / RATE))
    assert divides(np.concatenate((early, late)))


def test_divides_by_needs_enough_edges():
    assert not divides(clock(RATE, 16))
    assert not divides([])


def test_divides_by_refuses_bad_input():
    with pytest.raises(MeasurementError):
        divides(clock(RATE, 30)[::-1])
    with pytest.raises(MeasurementError):
        measure.divides_by(clock(RATE, 30), 0, 1e-3, 0.03)


# LONGEST RUN

def test_longest_run_in_either_place():
    codes = [0, 3, 6, 9, 12]
    assert measure.longest_run(codes, [0, 1, 1, 0, 1]) == (3, 6)
    assert measure.longest_run(codes, [1, 0, 1, 1, 0]) == (6, 9)


def test_longest_run_at_the_ends_and_ties():
    codes = [0, 3, 6, 9]
    assert measure.longest_run(codes, [1, 1, 1, 1]) == (0, 9)
    assert measure.longest_run(codes, [1, 0, 0, 1]) == (0, 0)
    assert measure.longest_run(codes, [0, 0, 0, 1]) == (9, 9)


def test_longest_run_none_when_nothing_locks():
    assert measure.longest_run([0, 3, 6], [0, 0, 0]) is None


def test_longest_run_refuses_bad_tables():
    with pytest.raises(MeasurementError):
        measure.longest_run([0, 6, 3], [1, 1, 1])
    with pytest.raises(MeasurementError):
        measure.longest_run([0, 3, 6], [1, 1])
    with pytest.raises(MeasurementError):
        measure.longest_run([], [])


# BALANCE POINT

def test_balance_point_between_the_flip():
    skews = np.arange(-3, 4) * 1e-12
    assert measure.balance_point(skews, [1, 1, 1, 1, 0, 0, 0]) == pytest.approx(0.5e-12)
    assert measure.balance_point(skews, [1, 0, 0, 0, 0, 0, 0]) == pytest.approx(-2.5e-12)


def test_balance_point_refuses_wrong_sense():
    skews = np.arange(4) * 1e-12
    with pytest.raises(MeasurementError):
        measure.balance_point(skews, [0, 0, 1, 1])


def test_balance_point_refuses_several_flips_or_none():
    skews = np.arange(6) * 1e-12
    with pytest.raises(MeasurementError):
        measure.balance_point(skews, [1, 0, 1, 0, 0, 0])
    with pytest.raises(MeasurementError):
        measure.balance_point(skews, [1, 1, 1, 1, 1, 1])
    with pytest.raises(MeasurementError):
        measure.balance_point(skews, [0, 0, 0, 0, 0, 0])


def test_balance_point_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        measure.balance_point([0, 1e-12, 2e-12], [1, 0.5, 0])
    with pytest.raises(MeasurementError):
        measure.balance_point([2e-12, 1e-12, 0], [1, 0, 0])
    with pytest.raises(MeasurementError):
        measure.balance_point([0, 1e-12], [1])


# CORRECTION GAIN

GAIN = -0.83e-12


def loop_errors(codes, before, gain=GAIN, offset=1.2e-12, start=15e-12):
    codes = np.asarray(codes, dtype=float)
    applied = (codes[:-1] + np.concatenate(([before], codes[:-2]))) / 2
    slopes = offset + gain * (applied - 64)
    return start + np.concatenate(([0.0], np.cumsum(slopes)))


def test_correction_gain_recovers_known_gain():
    codes = [72, 72, 56, 56, 72, 56, 56, 72, 72, 56, 72]
    errors = loop_errors(codes, 64)
    assert measure.correction_gain(errors, codes, 64) == pytest.approx(GAIN, rel=1e-9)


def test_correction_gain_sees_sign_and_factor_two():
    codes = [72, 56, 56, 72, 72, 56, 72, 56]
    wrong_way = loop_errors(codes, 64, gain=-GAIN)
    assert measure.correction_gain(wrong_way, codes, 64) == pytest.approx(-GAIN, rel=1e-9)
    double = loop_errors(codes, 64, gain=2 * GAIN)
    assert measure.correction_gain(double, codes, 64) == pytest.approx(2 * GAIN, rel=1e-9)


def test_correction_gain_uses_the_code_before_the_first_edge():
    codes = [72, 56, 72, 56, 72, 56]
    errors = loop_errors(codes, 40)
    assert measure.correction_gain(errors, codes, 40) == pytest.approx(GAIN, rel=1e-9)
    assert measure.correction_gain(errors, codes, 64) != pytest.approx(GAIN, rel=1e-3)


def test_correction_gain_refuses_constant_code_and_bad_input():
    with pytest.raises(MeasurementError):
        measure.correction_gain([1e-12, 2e-12, 3e-12, 4e-12], [64, 64, 64, 64], 64)
    with pytest.raises(MeasurementError):
        measure.correction_gain([1e-12, 2e-12, 3e-12], [64, 72], 64)
    with pytest.raises(MeasurementError):
        measure.correction_gain([1e-12, np.nan, 3e-12, 1e-12], [64, 72, 56, 72], 64)


# BUILD-UP

def test_first_reach_of_a_growing_sine():
    t = np.sort(np.concatenate((np.linspace(0, 20e-9, 4001), [3.3001e-9, 7.7003e-9])))
    envelope = 1e-3 * np.exp(t / 2e-9)
    v = envelope * np.cos(2 * np.pi * 2.4e9 * t)
    reach = measure.first_reach(t, v, 0.5)
    grow = 2e-9 * np.log(0.5 / 1e-3)
    assert grow - 0.01e-9 <= reach <= grow + 1 / (2 * 2.4e9) + 0.01e-9
    assert measure.first_reach(t, v, 1.0) > reach


def test_first_reach_sees_negative_swing_and_never():
    t = np.linspace(0, 1e-9, 101)
    v = np.where(t > 0.5e-9, -1.0, 0.0)
    assert measure.first_reach(t, v, 0.8) == pytest.approx(0.5e-9, abs=0.011e-9)
    assert measure.first_reach(t, v, 2.0) is None


def test_first_reach_refuses_bad_input():
    with pytest.raises(MeasurementError):
        measure.first_reach([0, 1e-9], [0, 1], 0)
    with pytest.raises(MeasurementError):
        measure.first_reach([1e-9, 0], [0, 1], 0.5)
    with pytest.raises(MeasurementError):
        measure.first_reach([0, 1e-9], [0, np.nan], 0.5)

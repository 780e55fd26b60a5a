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


# CYCLE MODEL OF THE IN-LOCK RUN

STEP_PS = 0.83e-12  # phase moved in one reference cycle by one fine step


def bang_bang(start, cycles, step_at=None, step=30e-12, detector=1, dco=1, before=64.0):
    """Errors (fb minus ref, positive when fb lags) at each edge and the code
    applied half a cycle after it, for a Kp = 8, Ki = 1/4 loop. detector = -1
    swaps the decision, dco = -1 makes a higher code slow the DCO."""
    errors, codes = [], []
    error, integral, previous = start, 0.0, before
    for k in range(cycles):
        if k == step_at:
            error -= step
        errors.append(error)
        fast = (error < 0) if detector > 0 else (error >= 0)
        integral += -0.25 if fast else 0.25
        code = before + integral + (-8 if fast else 8)
        codes.append(code)
        applied = (previous + code) / 2
        error -= dco * STEP_PS * (applied - before) + 0.1e-12
        previous = code
    return np.array(errors), np.array(codes)


def judge(errors, codes, cycles=7):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import loop
    return loop.judge_in_lock(errors, codes, 64.0, cycles, 2 * 8 * STEP_PS)


def test_right_loop_passes_from_both_sides():
    errors, codes = bang_bang(30e-12, 14, step_at=7)
    assert errors[0] > 25e-12 and errors[7] < -20e-12
    corrections, settled = judge(errors, codes)
    assert corrections.ok and corrections.late >= 1 and corrections.early >= 1
    assert settled == (True, True)


def test_inverted_detector_fails():
    errors, codes = bang_bang(30e-12, 14, step_at=7, detector=-1)
    corrections, settled = judge(errors, codes)
    assert not corrections.ok
    assert 0 in corrections.wrong
    assert settled != (True, True)


def test_inverted_bank_fails_on_the_limit_cycle():
    # the code moves the right way, but the DCO answers the wrong way round
    errors, codes = bang_bang(30e-12, 14, step_at=7, dco=-1)
    corrections, settled = judge(errors, codes)
    assert settled != (True, True)
    assert abs(errors[6]) > 30e-12


def test_one_side_only_is_not_enough():
    errors, codes = bang_bang(30e-12, 14)
    corrections, _ = judge(errors, codes)
    assert corrections.early == 0 or corrections.late == 0 or corrections.ok
    late_only = measure.correction_signs(errors[:3], codes[:3], 64.0, 5e-12, 4)
    assert late_only.late >= 1 and late_only.early == 0 and not late_only.ok


def test_gain_of_the_run_with_the_step_taken_out():
    errors, codes = bang_bang(30e-12, 14, step_at=7)
    continuous = errors.copy()
    continuous[7:] += 30e-12
    gain = measure.correction_gain(continuous, codes, 64.0)
    assert gain == pytest.approx(-STEP_PS, rel=1e-6)
    errors, codes = bang_bang(30e-12, 14, step_at=7, dco=-1)
    continuous = errors.copy()
    continuous[7:] += 30e-12
    assert measure.correction_gain(continuous, codes, 64.0) == pytest.approx(STEP_PS, rel=1e-6)


def test_judge_refuses_a_short_record():
    errors, codes = bang_bang(30e-12, 12, step_at=7)
    with pytest.raises(MeasurementError):
        judge(errors, codes)


# CORRECTION SIGNS

def test_correction_signs_pick_moves_and_signs():
    errors = np.array([20, 12, 4, -8, -6, 3]) * 1e-12
    codes = [72, 72.25, 73, 57, 57.5, 73]
    found = measure.correction_signs(errors, codes, 64, 5e-12, 4)
    assert (found.late, found.early, found.wrong) == (2, 2, ())
    flipped = measure.correction_signs(-errors, codes, 64, 5e-12, 4)
    assert flipped.wrong == (0, 1, 3, 4) and not flipped.ok


def test_correction_signs_from_the_held_code():
    # the same codes are right about 64 and wrong about 80
    errors = [20e-12, -20e-12]
    assert measure.correction_signs(errors, [72, 56], 64, 5e-12, 4).ok
    assert measure.correction_signs(errors, [72, 56], 80, 5e-12, 4).wrong == (0,)


def test_correction_signs_ignore_small_errors_and_moves():
    found = measure.correction_signs([4e-12, -4e-12, 9e-12], [72, 56, 66], 64, 5e-12, 4)
    assert (found.late, found.early, found.wrong) == (0, 0, ())
    assert not found.ok


def test_correction_signs_refuse_garbled_input():
    with pytest.raises(MeasurementError):
        measure.correction_signs([1e-12, 2e-12], [64], 64, 5e-12, 4)
    with pytest.raises(MeasurementError):
        measure.correction_signs([1e-12, np.nan], [64, 72], 64, 5e-12, 4)
    with pytest.raises(MeasurementError):
        measure.correction_signs([1e-12], [64], 64, 0, 4)


# SETTLING BY PART

def settling_record():
    times = np.arange(200) * 10e-9
    errors = 30e-12 * np.exp(-np.arange(200) / 3.0)
    errors[80:] += 20e-12 * np.exp(-np.arange(120) / 2.0)
    errors[150] = 15e-12  # the gear shift's own transient
    return times, errors


def test_acquisition_and_step_each_from_their_own_part():
    times, errors = settling_record()
    acquired = measure.part_settle_time(times, errors, 10e-12, times[0], times[80])
    recovered = measure.part_settle_time(times, errors, 10e-12, times[80], times[150])
    # 30 exp(-k/3) falls to 10 ps after k = 3 ln 3 = 3.3, and 20 exp(-k/2) after k = 2 ln 2 = 1.4
    assert acquired == pytest.approx(times[4])
    assert recovered == pytest.approx(times[82])
    assert measure.settle_time(times, errors, 10e-12) == pytest.approx(times[151])


def test_part_settle_time_none_when_the_part_ends_outside():
    times, errors = settling_record()
    assert measure.part_settle_time(times, errors, 10e-12, times[0], times[2]) is None


def test_part_settle_time_refuses_empty_parts():
    times, errors = settling_record()
    with pytest.raises(MeasurementError):
        measure.part_settle_time(times, errors, 10e-12, times[50], times[50])
    with pytest.raises(MeasurementError):
        measure.part_settle_time(times, errors, 10e-12, 5e-6, 6e-6)


# DECISION BOUNDARY

def test_decision_boundary_in_a_limit_cycle():
    errors = np.array([52, 47, 55, 49, 44, 53, 50.5, 48]) * 1e-12
    decisions = (errors < 50.2e-12).astype(int)
    boundary, disagree = measure.decision_boundary(errors, decisions)
    assert boundary == pytest.approx(49.75e-12)
    assert disagree == 0
    reordered = measure.decision_boundary(errors[::-1], decisions[::-1])
    assert reordered[0] == pytest.approx(boundary)


def test_decision_boundary_counts_a_noisy_decision():
    errors = np.array([40, 45, 48, 51, 55, 60]) * 1e-12
    boundary, disagree = measure.decision_boundary(errors, [1, 1, 0, 1, 0, 0])
    assert disagree == 1
    assert 45e-12 <= boundary <= 53e-12


def test_decision_boundary_refuses_one_sided_or_garbled_records():
    with pytest.raises(MeasurementError):
        measure.decision_boundary([1e-12, 2e-12, 3e-12], [1, 1, 1])
    with pytest.raises(MeasurementError):
        measure.decision_boundary([1e-12, 2e-12], [1, 2])
    with pytest.raises(MeasurementError):
        measure.decision_boundary([1e-12, np.nan], [1, 0])
    with pytest.raises(MeasurementError):
        measure.decision_boundary([1e-12], [1])


# REPEATED TIME POINTS

def test_repeated_times_keep_the_last_sample(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text(" 1.0e-9 0.1\n 2.0e-9 0.2\n 2.0e-9 0.3\n 2.0e-9 0.4\n 3.0e-9 0.5\n")
    t, wave = measure.read_wrdata(path, ["v"], repeated_times=True)
    assert t.tolist() == [1e-9, 2e-9, 3e-9]
    assert wave["v"].tolist() == [0.1, 0.4, 0.5]
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, ["v"])


def test_repeated_times_still_refuse_time_going_back(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text(" 1.0e-9 0.1\n 2.0e-9 0.2\n 1.5e-9 0.3\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, ["v"], repeated_times=True)


# SETTLING JUDGE
# A record of the settling run built from its phase errors: ref edges every
# 10 ns, fb edges the error later, the detector's decision held between edges,
# and gear and lock as levels.

VDD = 1.8
BALANCE = 52e-12


def load_loop():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import loop
    return loop


def square(edges, width=5e-9, ramp=20e-12):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - ramp / 2, 0.0), (edge + ramp / 2, VDD), (edge + width - ramp / 2, VDD),
                   (edge + width + ramp / 2, 0.0)]
    return points


def level(changes, ramp=20e-12):
    """A level that starts low and steps at each (time, high) pair."""
    points, current = [(0.0, 0.0)], 0.0
    for time, high in changes:
        target = VDD if high else 0.0
        points += [(time, current), (time + ramp, target)]
        current = target
    return points


def settling_wave(errors, shift_cycle=120, lock_at=10, lock_end=True):
    loop = load_loop()
    cycles = len(errors)
    ref = 1.1e-9 + loop.T_REF * np.arange(cycles)
    fb = ref + BALANCE + np.asarray(errors)
    decisions = [(edge + 1e-9, error < 0) for edge, error in zip(ref, errors)]
    lock = [(ref[lock_at] + 5e-9, True)]
    if not lock_end:
        lock.append((ref[-3] + 5e-9, False))
    signals = {"ref": square(ref), "fb": square(fb), "out": level(decisions), "lock": level(lock),
               "gear": level([] if shift_cycle is None else [(ref[shift_cycle] + 5e-9, True)]),
               "code": [(0.0, 64.0)]}
    end = ref[-1] + loop.T_REF
    t = np.unique(np.concatenate([[time for time, _ in points] for points in signals.values()] + [[end]]))
    wave = {}
    for name, points in signals.items():
        times, values = zip(*points)
        wave[name] = np.interp(t, times, values)
    return t, wave


def settling_errors(cycles=200):
    """40 ps at the first active edge, inside 10 ps from the fourth on, a
    20 ps reference step at cycle 80, recovered two edges later, and a
    limit cycle of +-2 ps, then +-1 ps in tracking."""
    errors = np.array([2e-12 if k % 2 else -2e-12 for k in range(cycles)])
    errors[3:8] = [40e-12, 30e-12, 20e-12, 12e-12, 6e-12]
    errors[80:83] = [-20e-12, -14e-12, -8e-12]
    errors[121:] /= 2
    return errors


def test_settling_judge_on_a_locked_record():
    loop = load_loop()
    settling = loop.judge_settling(*settling_wave(settling_errors()), VDD, 0.0)
    assert settling.verdict.locked
    assert settling.balance == pytest.approx(BALANCE, abs=0.1e-12)
    assert settling.start_error == pytest.approx(40e-12, abs=0.1e-12)
    assert settling.settle_ns == pytest.approx(40.0, abs=0.1)
    assert settling.step_settle_ns == pytest.approx(20.0, abs=0.1)
    assert settling.shift_cycle == 118
    assert settling.tracking_cycles == 79
    assert settling.tracking_worst == pytest.approx(1e-12, abs=0.1e-12)


def test_settling_judge_fails_on_an_11_ps_tracking_error():
    loop = load_loop()
    errors = settling_errors()
    errors[125] = 11e-12
    settling = loop.judge_settling(*settling_wave(errors), VDD, 0.0)
    assert settling.tracking_worst == pytest.approx(11e-12, abs=0.1e-12)
    assert not settling.verdict.locked


def test_settling_judge_fails_without_a_gear_shift():
    loop = load_loop()
    settling = loop.judge_settling(*settling_wave(settling_errors(), shift_cycle=None), VDD, 0.0)
    assert settling.shift_cycle == -1
    assert not settling.verdict.locked


def test_settling_judge_fails_with_lock_low_at_the_end():
    loop = load_loop()
    settling = loop.judge_settling(*settling_wave(settling_errors(), lock_end=False), VDD, 0.0)
    assert settling.tracking_worst == pytest.approx(1e-12, abs=0.1e-12)
    assert not settling.verdict.locked


def test_settling_judge_refuses_a_record_without_fb():
    loop = load_loop()
    t, wave = settling_wave(settling_errors())
    wave["fb"] = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        loop.judge_settling(t, wave, VDD, 0.0)


def test_whole_loop_length_from_the_settling_run():
    loop = load_loop()
    settling = loop.judge_settling(*settling_wave(settling_errors()), VDD, 0.0)
    assert loop.full_loop_cycles(settling) == 118 + loop.TRACKING_HOLD


def test_whole_loop_length_unknown_without_a_gear_shift():
    loop = load_loop()
    settling = loop.judge_settling(*settling_wave(settling_errors(), shift_cycle=None), VDD, 0.0)
    with pytest.raises(MeasurementError):
        loop.full_loop_cycles(settling)

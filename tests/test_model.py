import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
from measure import MeasurementError  # noqa: E402

PS = 1e-12
NS = 1e-9
T = model.T_REF


# PARAMETER FILE

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model.write_parameters(path, {"dco_fine_step_hz": 200.1e3, "bbpd_offset_ps": -36.5})
    assert model.read_parameters(path) == {"dco_fine_step_hz": 200.1e3, "bbpd_offset_ps": -36.5}

# the ring's lag behind a DCO step, as benches/fb_response.py returns it
LOCK_PHASE = type("Response", (), {"lag_per_hz": 0.4e-18, "tau": 2.5e-9})()


def test_parameters_skip_comments(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# fit\n\nldo_tau_ns 35\n")
    assert model.read_parameters(path) == {"ldo_tau_ns": 35.0}


@pytest.mark.parametrize("text", ["ldo_tau_ns\n", "ldo_tau_ns 3 5\n", "ldo_tau_ns fast\n", "# only\n"])
def test_parameters_garbled(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        model.read_parameters(path)


def test_parameters_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_parameters(tmp_path / "none.txt")


def test_window_edges_not_swapped():
    """The lowest DCO rate that locks comes from the upper vreg edge."""
    window = model.Window(1.0, 1.2, 180e-6, False)
    divider = model.DividerFit([0.8, 1.0, 1.1, 1.2], [0.0, 500e6, 600e6, 700e6], window,
                               [0.9 + 0.01 * code for code in range(64)], 35e-9, 90e-12, 200e-12, 0.0,
                               lock_phase=LOCK_PHASE)
    dco = model.DcoFit(2.2e9, 2.65e9, 15, {14: 2.386e9, 15: 2.4e9, 16: 2.414e9}, 200e3, 230e3, 0.1, 760e-9,
                       15, 64, 1.1, 5e-9, 0.0)
    detector = model.DetectorFit(36e-12, 0.0, 1e-12, 450e-12, 0.0)
    corner = type("Corner", (), {"vdd": 1.8})()
    values = model.model_parameters(corner, dco, divider, detector)
    # speed 1 + (1/6 per 100 mV) around 1.1 V, so the edges sit at 5/6 and 7/6
    assert values["div_window_low_hz"] == pytest.approx(2.4e9 / (7 / 6), rel=1e-9)
    assert values["div_window_high_hz"] == pytest.approx(2.4e9 / (5 / 6), rel=1e-9)
    assert values["div_free_rate_hz"] == pytest.approx(600e6)
    assert values["ldo_vreg_code_10"] == pytest.approx(1.0)
    assert values["bbpd_offset_ps"] == pytest.approx(36.0)
    assert values["dco_rail_tau_ns"] == pytest.approx(760.0)


# BLOCK FITS

def test_read_wave_drops_a_repeated_time(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0\n 1e-9 2.0\n 1e-9 2.0000001\n 2e-9 3.0\n")
    t, wave = model.read_wave(path, ["v"])
    assert t.tolist() == [0.0, 1e-9, 2e-9]
    assert wave["v"].tolist() == [1.0, 2.0, 3.0]


def test_read_wave_still_refuses_time_going_back(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0\n 2e-9 2.0\n 1e-9 3.0\n")
    with pytest.raises(MeasurementError):
        model.read_wave(path, ["v"])


def test_read_wave_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_wave(tmp_path / "none.txt", ["v"])


def test_ring_speed_known_line():
    rate, slope = model.ring_speed([1.0, 1.2, 1.4], [500e6, 700e6, 900e6], 1.2)
    assert rate == pytest.approx(700e6)
    assert slope == pytest.approx(1e9 / 700e6)


def test_ring_speed_needs_two_running():
    with pytest.raises(MeasurementError):
        model.ring_speed([1.0, 1.2], [0.0, 700e6], 1.2)


def test_locked_spans_sees_a_slip():
    period = 1 / 800e6
    edges = list(np.arange(40) * period)
    # a whole input cycle lost after edge 40, then locked again
    edges += list(edges[-1] + period * 4 / 3 + np.arange(40) * period)
    spans = model.locked_spans(np.array(edges), 800e6)
    assert len(spans) == 2
    assert spans[0][1] < edges[40] <= spans[1][0]


def test_plateau_from_ramp_finds_the_locked_span():
    step = 20 * PS
    t = np.arange(0, 400 * NS, step)
    vreg = 1.0 + (t / (400 * NS)) * 0.4
    locked = (vreg > 1.1) & (vreg < 1.3)
    # d3 divides 2.4 GHz by three inside, and runs 20% slow outside
    rate = np.where(locked, 800e6, 640e6)
    phase = np.cumsum(rate) * step
    d3 = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    window = model.plateau_from_ramp(t, vreg, d3, d3 * vreg / 1.8, -np.full_like(t, 1e-4), 1.8, 20 * NS)
    assert window.low == pytest.approx(1.1, abs=0.01)
    assert window.high == pytest.approx(1.3, abs=0.01)
    assert window.ring_current == pytest.approx(1e-4)
    assert not window.truncated


def test_time_constant_known_exponential():
    t = np.linspace(0, 1000 * NS, 20001)
    v = np.where(t < 50 * NS, 1.0, 1.05 - 0.05 * np.exp(-(t - 50 * NS) / (40 * NS)))
    assert model.time_constant(t, v, 50 * NS) == pytest.approx(40 * NS, rel=0.01, abs=0)


def test_time_constant_needs_a_step():
    t = np.linspace(0, 100 * NS, 101)
    with pytest.raises(MeasurementError):
        model.time_constant(t, np.ones_like(t), 50 * NS)


def test_following_delay():
    causes = np.arange(10) * 1.25 * NS
    effects = causes[::2] + 90 * PS
    assert model.following_delay(causes, effects, 0.6 * NS) == pytest.approx(90 * PS, rel=1e-6, abs=0)


def test_parse_echo():
    text = "vreg_code 1 0.91\nnoise\nvreg_code 0 0.9\n"
    assert model.parse_echo(text, "vreg_code", 2) == [0.9, 0.91]
    with pytest.raises(MeasurementError):
        model.parse_echo(text, "vreg_code", 3)
    with pytest.raises(MeasurementError):
        model.parse_echo(text + "vreg_code 1 0.92\n", "vreg_code", 2)


def test_band_law_knot_needs_both_neighbours():
    bands = {13: 2.37e9, 14: 2.386e9, 15: 2.4e9, 16: 2.414e9}
    dco = model.DcoFit(2.2e9, 2.65e9, 15, bands, 200e3, 230e3, 1.0, 0.0, 14, 70, 1.1, 5e-9, 0.0)
    assert dco.knot == 14
    dco.chosen = 13
    assert dco.knot == 15


def test_rail_response_known_split():
    # a 64-unit step of 12.8 MHz, a tenth at once, the rest with 760 ns
    fast, tau = model.rail_response(2.39e9, 2.4028e9, 2.39e9 + 1.28e6, 5e12, 5e12 + 0.9 * 12.8e6 / 760e-9, 64)
    assert fast == pytest.approx(0.1)
    assert tau == pytest.approx(760e-9, rel=1e-6, abs=0)


def test_rail_response_whole_step_at_once():
    assert model.rail_response(2.39e9, 2.4028e9, 2.4027e9, 0.0, 0.0, 64) == (1.0, 0.0)


def test_rail_response_fast_rest_counts_as_at_once():
    assert model.rail_response(2.39e9, 2.4028e9, 2.40107e9, 0.0, 0.1 * 12.8e6 / 1e-9, 64) == (1.0, 0.0)


def test_rail_response_wrong_sign():
    with pytest.raises(MeasurementError):
        model.rail_response(2.4028e9, 2.39e9, 2.39e9, 0.0, 0.0, 64)


def test_band_choice():
    assert model.band_near(2.2e9, 2.43e9, 2.65e9) == 14
    with pytest.raises(MeasurementError):
        model.band_near(2.2e9, 2.1e9, 2.65e9)
    bands = {14: 2.384e9, 15: 2.398e9, 16: 2.412e9}
    assert model.choose_band(bands, 200e3, 2.398e9) == (15, 74)
    assert model.choose_band({14: 2.372e9, 15: 2.386e9, 16: 2.401e9}, 200e3, 2.386e9)[0] == 16
    assert model.choose_band({17: 2.399e9, 18: 2.413e9, 19: 2.427e9}, 200e3, 2.413e9)[0] == 17
    with pytest.raises(MeasurementError):
        model.choose_band({14: 2.28e9, 15: 2.30e9, 16: 2.32e9}, 200e3, 2.30e9)


def test_flip_points_hysteresis_sign():
    skews = np.array([0, 1, 2, 3, 3, 2, 1, 0]) * PS
    # flips at 1.5 ps walking up after ones, at 0.5 ps walking down after zeros
    decisions = np.array([1, 1, 0, 0, 0, 0, 0, 1])
    after_one, after_zero = model.flip_points(skews, decisions, 4)
    assert after_one == pytest.approx(1.5 * PS, abs=0)
    assert after_zero == pytest.approx(0.5 * PS, abs=0)


def test_flip_points_wrong_length():
    with pytest.raises(MeasurementError):
        model.flip_points(np.zeros(7), np.zeros(7), 4)


# MODEL LOG

def write_log(path, ref, fb, cycles, extra=""):
    lines = [f"r {edge / NS:.6f}" for edge in ref] + [f"f {edge / NS:.6f}" for edge in fb]
    lines += [f"c {row[0] / NS:.6f} " + " ".join(str(int(value)) for value in row[1:]) for row in cycles]
    path.write_text("\n".join(lines) + "\n" + extra)


def test_log_and_detector_error_sign(tmp_path):
    ref = 1 * NS + np.arange(20) * T
    fb = ref + 40 * PS
    cycles = [[edge + T / 2, 0, 0, 0, 64, 1, 0] for edge in ref]
    write_log(tmp_path / "log.txt", ref, fb, cycles, "s 150.0 0 0.01 0.5\n")
    log = model.read_log(tmp_path / "log.txt")
    assert len(log.steps) == 1
    assert log.steps[0][0] / NS == pytest.approx(150.0)
    assert log.steps[0][1:] == (0, 0.01)
    times, errors, missed = model.detector_errors(log, 36 * PS)
    assert np.allclose(errors / PS, 4.0)
    assert missed.size == 0


@pytest.mark.parametrize("line", ["c 1.0 0 0 0 64 1\n", "q 1.0\n", "r one\n", "m 1.0 high\n", "d 1.0\n"])
def test_log_garbled(tmp_path, line):
    ref = 1 * NS + np.arange(5) * T
    write_log(tmp_path / "log.txt", ref, ref, [[ref[0], 0, 0, 0, 64, 1, 0]], line)
    with pytest.raises(MeasurementError):
        model.read_log(tmp_path / "log.txt")


def test_log_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_log(tmp_path / "none.txt")


def test_peak_to_peak_known_cycle():
    times = np.arange(400) * T
    errors = 0.5 * PS * np.sin(2 * np.pi * np.arange(400) / 7) + np.where(times < 100 * T, 30 * PS, 0)
    assert model.peak_to_peak(times, errors, 100 * T) == pytest.approx(1.0 * PS, rel=0.03, abs=0)


def test_peak_to_peak_empty_and_bad():
    with pytest.raises(MeasurementError):
        model.peak_to_peak([0.0, T], [0.0, 1.0], 5 * T)
    with pytest.raises(MeasurementError):
        model.peak_to_peak([0.0, T, 2 * T], [0.0, np.nan, 1.0], 0.0)


# JITTER TRANSFER

def modulated(frequency, amplitude, gain, lag, cycles=2000, offset=0.0):
    index = np.arange(cycles)
    nominal = 1 * NS + index * T
    ref = nominal + amplitude * np.sin(2 * np.pi * frequency * nominal)
    fb = nominal * (1 + offset) + 30 * PS + gain * amplitude * np.sin(2 * np.pi * frequency * nominal - lag)
    return ref, fb


def test_transfer_known_gain_and_lag():
    ref, fb = modulated(1e6, 1 * PS, 0.5, math.radians(30))
    gain = model.transfer(ref, fb, 1e6, ref[0], 15)
    assert abs(gain) == pytest.approx(0.5, rel=0.01)
    assert math.degrees(np.angle(gain)) == pytest.approx(-30, abs=0.5)


def test_transfer_unity_despite_frequency_offset():
    ref, fb = modulated(2e6, 1 * PS, 1.0, 0.0, offset=1e-6)
    assert abs(model.transfer(ref, fb, 2e6, ref[0], 30)) == pytest.approx(1.0, rel=0.01)


def test_transfer_missing_fb():
    ref, fb = modulated(1e6, 1 * PS, 0.5, 0.0)
    with pytest.raises(MeasurementError):
        model.transfer(ref, np.delete(fb, 100), 1e6, ref[0], 15)


def test_corner_frequency_first_order():
    frequencies = np.array([0.25, 0.5, 1, 1.5, 2, 3, 4]) * 1e6
    gains = 1 / np.sqrt(1 + (frequencies / 1.2e6) ** 2)
    assert model.corner_frequency(frequencies, gains) == pytest.approx(1.2e6, rel=0.05)


def test_corner_frequency_never_below():
    assert model.corner_frequency([1e6, 2e6], [1.0, 0.9]) is None


def test_corner_frequency_bad_input():
    with pytest.raises(MeasurementError):
        model.corner_frequency([2e6, 1e6], [1.0, 0.5])
    with pytest.raises(MeasurementError):
        model.corner_frequency([1e6, 2e6], [0.5, 0.4])
    with pytest.raises(MeasurementError):
        model.corner_frequency([1e6], [1.0])


# RELOCK

def test_settle_after_known_relock():
    times = np.arange(300) * T
    errors = np.where(times < 120 * T, 200 * PS, 2 * PS)
    assert model.settle_after(times, errors, 50 * T, 300 * T) == pytest.approx(70 * T, abs=0)


def test_settle_after_stopped_fb():
    times = np.arange(100) * T
    assert model.settle_after(times, np.zeros(100), 50 * T, 300 * T) is None


def test_relock_is_judged_up_to_the_temperature_step(tmp_path):
    ref = 1 * NS + np.arange(400) * T
    # a step at edge 50 settles by edge 120; the temperature step at edge 300
    # throws the error out again
    late = np.where((np.arange(400) >= 50) & (np.arange(400) < 120), 200 * PS, 0.0)
    late = np.where(np.arange(400) >= 300, 300 * PS, late)
    cycles = [[edge + T / 2, 0, 2, 1, 64, 1, 9] for edge in ref]
    extra = f"s {(ref[50] - T / 2) / NS:.6f} 0 0.01 0\nd {(ref[300] - T / 2) / NS:.6f} -165\n"
    write_log(tmp_path / "log.txt", ref, ref + 36 * PS + late, cycles, extra)
    found = model.relocks(model.read_log(tmp_path / "log.txt"), 36 * PS)
    assert len(found) == 1
    assert found[0].time == pytest.approx(70.5 * T, abs=1e-15)


def test_stage_times_detect_then_band():
    cycles = np.array([[k * T, 0, 0, 0, 64, 1, 9 if k < 10 or k >= 30 else 5] for k in range(40)], dtype=float)
    stages = model.stage_times(cycles, 0.0, 40 * T)
    assert stages["detect"] == pytest.approx(10 * T, abs=0)
    assert stages["band"] == pytest.approx(20 * T, abs=0)
    assert stages["track"] == pytest.approx(10 * T, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_relock_either_order(order):
    found = [model.Relock(0, 0.01, 0.0, 12e-6, {}), model.Relock(1, -0.01, 0.0, 15e-6, {})][::order]
    assert model.worst(found).time == 15e-6


@pytest.mark.parametrize("order", [1, -1])
def test_worst_relock_never_settled(order):
    found = [model.Relock(0, 0.01, 0.0, 12e-6, {}), model.Relock(1, -0.01, 0.0, None, {})][::order]
    assert model.worst(found).time is None


def test_worst_relock_empty():
    with pytest.raises(MeasurementError):
        model.worst([])


def test_relock_error_is_relative_to_the_step_in_force(tmp_path):
    ref = 1 * NS + np.arange(200) * T
    cycles = [[edge + T / 2, 0, 2, 1, 64, 1, 9] for edge in ref]
    extra = (f"s {(ref[20] - T / 2) / NS:.6f} 0 0.005 0\n"
             f"s {(ref[100] - T / 2) / NS:.6f} 1 {1.005 * 0.99 - 1:.12g} 0\n")
    write_log(tmp_path / "log.txt", ref, ref + 36 * PS, cycles, extra)
    found = model.relocks(model.read_log(tmp_path / "log.txt"), 36 * PS)
    assert [relock.error for relock in found] == pytest.approx([0.005, -0.01], abs=1e-12)


def test_first_preset_is_taken_at_the_entry_to_acquire():
    states = [9] * 5 + [5] * 10 + [8] * 5 + [9] * 5
    fine = [64] * 15 + [23, 25, 27, 29, 31] + [40] * 5
    cycles = np.array([[k * T, 0, 0, 0, fine[k], 0, states[k]] for k in range(25)], dtype=float)
    assert model.first_preset(cycles, 0.0, 25 * T) == 23
    assert model.first_preset(cycles, 0.0, 15 * T) is None


def scheduled(*judged):
    return [model.ScheduledStep(0.0, 0.0, flag) for flag in judged]


@pytest.mark.parametrize("order", [1, -1])
def test_a_slow_setup_step_is_not_judged(order):
    found = [model.Relock(0, 0.01, 0.0, 12e-6, {}), model.Relock(1, -0.004, 0.0, 19e-6, {}),
             model.Relock(2, -0.01, 0.0, 15e-6, {})][::order]
    judged, missed = model.judged_relocks(found, scheduled(True, False, True)[::order])
    assert model.worst(judged).time == 15e-6
    assert missed == []


def test_a_setup_step_that_never_settles_is_reported():
    found = [model.Relock(0, 0.01, 0.0, 12e-6, {}), model.Relock(1, -0.004, 0.0, None, {})]
    assert model.judged_relocks(found, scheduled(True, False))[1] == [1]


@pytest.mark.parametrize("found, flags", [
    ([model.Relock(0, 0.012, 0.0, 12e-6, {})], (True,)),
    ([model.Relock(0, 0.01, 0.0, 12e-6, {})], (True, False)),
    ([model.Relock(0, 0.004, 0.0, 12e-6, {})], (False,)),
])
def test_judged_relocks_refuse_a_mismatch(found, flags):
    with pytest.raises(MeasurementError):
        model.judged_relocks(found, scheduled(*flags))


# RELOCK SCHEDULE

def judged_steps(schedule):
    before, found = 0.0, []
    for item in schedule:
        if item.judged:
            found.append(((1 + item.step) / (1 + before) - 1, item.shift, item.step))
        before = item.step
    return found


def widest_gap(fractions):
    ordered = np.sort(np.mod(fractions, 1.0))
    return float(np.max(np.diff(np.concatenate((ordered, [ordered[0] + 1.0])))))


def test_relock_start_phases_cover_the_period():
    judged = judged_steps(model.relock_schedule(0.006))
    assert len(judged) == 16
    assert widest_gap([shift for _, shift, _ in judged]) == pytest.approx(1 / 16)
    for sign in (1, -1):
        shifts = [shift for error, shift, _ in judged if error * sign > 0]
        assert len(shifts) == 8
        assert widest_gap(shifts) == pytest.approx(1 / 8)


def test_relocks_start_from_exactly_one_percent_both_ways():
    judged = judged_steps(model.relock_schedule(0.006))
    assert sorted(round(error, 12) for error, _, _ in judged) == [-0.01] * 8 + [0.01] * 8


@pytest.mark.parametrize("spacing", [0.004, 0.008])
def test_relocks_end_across_one_band_spacing(spacing):
    """The states each direction ends at move by a band spacing in all, so
    the band search leaves its whole range of residuals."""
    schedule = model.relock_schedule(spacing)
    judged = judged_steps(schedule)
    for sign in (1, -1):
        ends = np.array([end for error, _, end in judged if error * sign > 0])
        assert np.ptp(ends) == pytest.approx(spacing * 7 / 8, rel=0.02)
    assert schedule[-1].step == 0.0 and not schedule[-1].judged


@pytest.mark.parametrize("spacing", [0.0, -0.006, math.nan, 0.2])
def test_relock_schedule_bad_spacing(spacing):
    with pytest.raises(MeasurementError):
        model.relock_schedule(spacing)


def test_schedule_file_round_trip(tmp_path):
    schedule = model.relock_schedule(0.006, positions=2)
    model.write_schedule(tmp_path / "schedule.txt", schedule)
    rows = [line.split() for line in (tmp_path / "schedule.txt").read_text().splitlines()]
    assert [float(value) for row in rows for value in row] == pytest.approx(
        [value for item in schedule for value in (item.step, item.shift)], abs=1e-12)


def test_band_spacing_from_the_knot():
    dco = model.DcoFit(2.2e9, 2.65e9, 15, {14: 2.386e9, 15: 2.4e9, 16: 2.412e9}, 200e3, 230e3, 1.0, 0.0,
                       15, 64, 1.1, 5e-9, 0.0)
    assert model.band_spacing(dco) == pytest.approx(0.005)
    dco.bands = {15: 2.4e9}
    with pytest.raises(MeasurementError):
        model.band_spacing(dco)


# DETECTOR NOISE

def test_feedback_edge_known_slope_and_level():
    t = np.linspace(0, 1 * NS, 10001)
    fb = np.clip(0.9 + 30e9 * (t - 0.5 * NS), 0, 1.8)
    fbb = 1.8 - np.clip(0.8 + 30e9 * (t - 0.5 * NS), 0, 1.8)
    edge = model.feedback_edge(t, fb, fbb)
    assert edge.slope == pytest.approx(60e9, rel=1e-3)
    # fb - fbb crosses zero where fb has risen 50 mV from 0.9 V
    assert edge.level == pytest.approx(0.95, abs=1e-3)


def test_feedback_edge_needs_a_rising_crossing():
    t = np.linspace(0, 1 * NS, 101)
    with pytest.raises(MeasurementError):
        model.feedback_edge(t, np.zeros_like(t), np.full_like(t, 1.8))


def test_integration_time_known_answer():
    t = np.linspace(0, 30 * NS, 300001)
    since = np.mod(t - 1 * NS, T)
    ref = np.where((t > 1 * NS) & (since < T / 2), 1.8, 0.0)
    # both latch nodes fall 2 mV a ps after each ref rise, so 0.4 V takes 200 ps
    latch = np.where((t > 1 * NS) & (since < T / 2), np.clip(1.8 - 2e9 * since, 0, 1.8), 1.8)
    found = model.noise_bench.integration_time(t, ref, latch, latch, 1.8)
    assert found == pytest.approx(200 * PS, rel=0.01)
    # one latch node alone falling takes twice as long on the mean
    found = model.noise_bench.integration_time(t, ref, latch, np.full_like(t, 1.8), 1.8)
    assert found == pytest.approx(400 * PS, rel=0.01)


def test_integration_time_without_a_fall():
    t = np.linspace(0, 30 * NS, 3001)
    ref = np.where((t % T) < T / 2, 1.8, 0.0)
    flat = np.full_like(t, 1.8)
    with pytest.raises(MeasurementError):
        model.noise_bench.integration_time(t, ref, flat, flat, 1.8)
    with pytest.raises(MeasurementError):
        model.noise_bench.integration_time(t, ref[:-1], flat, flat, 1.8)


def test_model_parameters_carry_the_detector_noise():
    window = model.Window(1.0, 1.2, 180e-6, False)
    divider = model.DividerFit([0.8, 1.0, 1.1, 1.2], [0.0, 500e6, 600e6, 700e6], window,
                               [0.9 + 0.01 * code for code in range(64)], 35e-9, 90e-12, 200e-12, 0.0,
                               lock_phase=LOCK_PHASE)
    dco = model.DcoFit(2.2e9, 2.65e9, 15, {14: 2.386e9, 15: 2.4e9, 16: 2.414e9}, 200e3, 230e3, 1.0, 0.0,
                       15, 64, 1.1, 5e-9, 0.0)
    detector = model.DetectorFit(36e-12, 0.0, 1e-12, 450e-12, 0.0, 70e-15)
    values = model.model_parameters(type("Corner", (), {"vdd": 1.8})(), dco, divider, detector)
    assert values["bbpd_noise_ps"] == pytest.approx(0.070)
    assert values["bbpd_seed"] == model.DETECTOR_SEED


# TEMPERATURE

def test_far_end_of_each_corner():
    assert model.far_end(27.0) == 125.0
    assert model.far_end(125.0) == -40.0
    assert model.far_end(-40.0) == 125.0


def test_check_temperature():
    line = "Doing analysis at TEMP = {} and TNOM = 27.000000\n"
    model.check_temperature(line.format("125.000000") * 3, 125.0, "free")
    with pytest.raises(MeasurementError):
        model.check_temperature(line.format("125.000000") + line.format("27.000000"), 125.0, "free")
    with pytest.raises(MeasurementError):
        model.check_temperature("deck done\n", 125.0, "free")
    with pytest.raises(MeasurementError):
        model.check_temperature(line.format("hot"), 125.0, "free")


def test_locking_speed_ratio_known_answer_and_sign():
    # the window's centre 50 mV higher, at 2 a volt: the ring is 10% slower
    assert model.locking_speed_ratio(1.15, 1.20, 2.0) == pytest.approx(1 / 1.1, rel=1e-12)
    assert model.locking_speed_ratio(1.20, 1.15, 2.0) == pytest.approx(1 / 0.9, rel=1e-12)
    assert model.locking_speed_ratio(1.15, 1.15, 2.0) == 1.0


@pytest.mark.parametrize("arguments", [(1.15, 0.5, 2.0), (1.15, math.nan, 2.0), (1.15, 1.2, 0.0), (0.0, 1.2, 2.0)])
def test_locking_speed_ratio_bad_input(arguments):
    with pytest.raises(MeasurementError):
        model.locking_speed_ratio(*arguments)


def test_temperature_coefficients_known_answer_and_sign():
    # warmer: vreg up 44.1 mV over 98 degrees, ring 8% slower
    vreg_tc, ring_tc = model.temperature_coefficients(1.14, 1.1841, 0.92, 98.0)
    assert vreg_tc == pytest.approx(0.45e-3, rel=1e-9)
    assert ring_tc == pytest.approx(-0.08 / 98, rel=1e-9)
    # colder: vreg down and ring faster give the same signs
    vreg_tc, ring_tc = model.temperature_coefficients(1.2, 1.1175, 1.1, -165.0)
    assert vreg_tc == pytest.approx(0.5e-3, rel=1e-9)
    assert ring_tc == pytest.approx(-0.1 / 165, rel=1e-9)


@pytest.mark.parametrize("arguments", [(1.14, 1.18, 0.92, 0.0), (1.14, math.nan, 0.92, 98.0),
                                       (1.14, 1.18, 0.0, 98.0), (0.0, 1.18, 0.92, 98.0)])
def test_temperature_coefficients_bad_input(arguments):
    with pytest.raises(MeasurementError):
        model.temperature_coefficients(*arguments)


def plateau_values(vreg_tc=0.0, ring_tc=0.0):
    values = {"div_ring_slope_per_v": 2.0, "div_vreg_fit_v": 1.2, "div_vreg_min_v": 0.9,
              "div_window_low_hz": 2.4e9 / 1.1, "div_window_high_hz": 2.4e9 / 0.9,
              "ldo_vreg_tc_v_per_c": vreg_tc, "div_ring_tc_per_c": ring_tc}
    values.update({f"ldo_vreg_code_{code}": 0.905 + 0.01 * code for code in range(64)})
    return values


def test_model_plateau_known_answer():
    # the ring locks for speeds 0.9 to 1.1, that is vreg 1.15 to 1.25 V
    assert model.model_plateau(plateau_values(), 0.0) == (25, 34)
    assert model.model_plateau(plateau_values(vreg_tc=1e-3), 30.0) == (22, 31)
    assert model.model_plateau(plateau_values(vreg_tc=1e-3), -30.0) == (28, 37)


def test_model_plateau_slower_ring_needs_a_higher_code():
    # 5% slower: vreg 1.1737 to 1.2789 V
    assert model.model_plateau(plateau_values(ring_tc=-1e-3), 50.0) == (27, 37)
    assert model.model_plateau(plateau_values(ring_tc=-1e-3), -50.0)[0] < 25


def test_model_plateau_none_and_missing():
    assert model.model_plateau(plateau_values(), 0.0, frequency=5.0e9) is None
    values = plateau_values()
    del values["div_ring_tc_per_c"]
    with pytest.raises(MeasurementError):
        model.model_plateau(values, 0.0)


def plain_fits():
    """A corner and block fits with round figures."""
    window = model.Window(1.0, 1.2, 180e-6, False)
    divider = model.DividerFit([0.8, 1.0, 1.1, 1.2], [0.0, 500e6, 600e6, 700e6], window,
                               [0.9 + 0.01 * code for code in range(64)], 35e-9, 90e-12, 200e-12, 0.0,
                               lock_phase=LOCK_PHASE)
    dco = model.DcoFit(2.2e9, 2.65e9, 15, {14: 2.386e9, 15: 2.4e9, 16: 2.414e9}, 200e3, 230e3, 1.0, 0.0,
                       15, 64, 1.1, 5e-9, 0.0)
    detector = model.DetectorFit(36e-12, 0.0, 1e-12, 450e-12, 0.0)
    return type("Corner", (), {"vdd": 1.8})(), dco, divider, detector


def test_model_parameters_carry_the_temperature_fit():
    corner, dco, divider, detector = plain_fits()
    fit = model.TemperatureFit(27.0, 125.0, 15, (1.05, 1.09), 0.4e-3, -800e-6, divider.window, 0.0)
    values = model.model_parameters(corner, dco, divider, detector, fit)
    assert values["ldo_vreg_tc_v_per_c"] == pytest.approx(0.4e-3)
    assert values["div_ring_tc_per_c"] == pytest.approx(-800e-6)
    assert fit.span == 98.0
    assert "div_ring_tc_per_c" not in model.model_parameters(corner, dco, divider, detector)


def temperature_log(path, states, trims, step_at=100, errors=None, extra=""):
    """One logic update a reference cycle in the given states, fb 36 ps after
    ref except where errors says, the temperature step at edge step_at."""
    count = len(states)
    ref = 1 * NS + np.arange(count) * T
    late = np.zeros(count) if errors is None else np.asarray(errors)
    fb = ref + 36 * PS + late
    cycles = [[edge + T / 2, 0, 2 if state == 9 else 0, int(state in (8, 9)), 64, 1, state]
              for edge, state in zip(ref, states)]
    lines = "".join(f"m {ref[index] / NS:.6f} {code}\n" for index, code in trims)
    lines += f"d {(ref[step_at] - T / 2) / NS:.6f} 98\n"
    write_log(path, ref, fb, cycles, lines + extra)
    return model.read_log(path)


def test_temperature_case_with_a_retrim(tmp_path):
    states = [9] * 100 + [9] * 5 + [5] * 20 + [2] * 40 + [6] * 10 + [7] * 2 + [8] * 20 + [9] * 60
    errors = np.where((np.arange(257) >= 103) & (np.arange(257) < 200), 300 * PS, 1 * PS)
    log = temperature_log(tmp_path / "log.txt", states, [(0, 27), (130, 30), (170, 39)], errors=errors)
    case = model.temperature_case(log, 36 * PS)
    assert case.relocked and case.misses == []
    assert case.retrims == 1
    assert (case.trim_before, case.trim_after) == (27, 39)
    # the step half a cycle before edge 100, settled from edge 200
    assert case.time == pytest.approx(100.5 * T, abs=1e-15)
    assert case.stages["trim"] == pytest.approx(40 * T, abs=1e-15)


def test_temperature_case_without_a_retrim(tmp_path):
    log = temperature_log(tmp_path / "log.txt", [9] * 200, [(0, 27)])
    case = model.temperature_case(log, 36 * PS)
    assert case.relocked
    assert case.retrims == 0
    assert (case.trim_before, case.trim_after) == (27, 27)
    assert case.time == pytest.approx(0.5 * T, abs=1e-15)


def test_temperature_case_ending_in_a_failure(tmp_path):
    states = [9] * 105 + [5] * 20 + [2] * 40 + [11] * 35
    errors = np.where(np.arange(200) >= 103, 300 * PS, 0.0)
    log = temperature_log(tmp_path / "log.txt", states, [(0, 27), (130, 63)], errors=errors)
    case = model.temperature_case(log, 36 * PS)
    assert not case.relocked
    assert case.time is None
    assert any("trim_fail" in miss for miss in case.misses)


def test_temperature_case_wait_ran_out(tmp_path):
    log = temperature_log(tmp_path / "log.txt", [9] * 200, [(0, 27)], extra="t 1500.0 1\n")
    assert not model.temperature_case(log, 36 * PS).relocked


def test_temperature_case_absent_or_doubled(tmp_path):
    ref = 1 * NS + np.arange(20) * T
    write_log(tmp_path / "log.txt", ref, ref + 36 * PS, [[edge, 0, 2, 1, 64, 1, 9] for edge in ref], "m 1.0 27\n")
    assert model.temperature_case(model.read_log(tmp_path / "log.txt"), 36 * PS) is None
    log = temperature_log(tmp_path / "log.txt", [9] * 200, [(0, 27)], extra="d 1500.0 98\n")
    with pytest.raises(MeasurementError):
        model.temperature_case(log, 36 * PS)


def test_temperature_case_needs_a_trim_record(tmp_path):
    log = temperature_log(tmp_path / "log.txt", [9] * 200, [])
    with pytest.raises(MeasurementError):
        model.temperature_case(log, 36 * PS)


# NETLIST HELPERS

def test_instance_ties_reset_and_refuses_unknown_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tspc_div4 vdd vss clk ph0\n+ ph1 rst\n.ends\n")
    line = model.instance(netlist, "xdiv4", "tspc_div4",
                          {"vdd": "vdd", "vss": "0", "clk": "d3", "ph0": "ph0", "ph1": "ph1"})
    assert line == "xdiv4 vdd 0 d3 ph0 ph1 0 tspc_div4"
    with pytest.raises(model.SimulationError):
        model.instance(netlist, "xdiv4", "tspc_div4", {"vdd": "vdd"})
    with pytest.raises(model.SimulationError):
        model.instance(netlist, "xdiv4", "tspc_div4", {"vdd": "vdd", "vss": "0", "clk": "d3", "ph0": "a",
                                                       "ph1": "b", "reset_n": "c"})


def frozen_log(levels, skip=None):
    lines = []
    for level in levels:
        lines.append(f"detector level {level}")
        for node, value in (("op", 1.7), ("on", 1.7), ("dp", 1.2), ("dn", 1.2)):
            if (level, node) != skip:
                lines.append(f"v(xpd.{node}) = {value}")
    return "\n".join(lines)


def test_frozen_detector_states_read_back():
    states = model.noise_bench.detector_states(frozen_log(model.noise_bench.DETECTOR_LEVELS))
    assert states[0.8] == {"op": 1.7, "on": 1.7, "dp": 1.2, "dn": 1.2}


@pytest.mark.parametrize("case", ["level missing", "node missing"])
def test_frozen_detector_states_incomplete(case):
    levels = model.noise_bench.DETECTOR_LEVELS
    log = frozen_log(levels[:-1]) if case == "level missing" else frozen_log(levels, skip=(0.8, "dn"))
    with pytest.raises(model.SimulationError):
        model.noise_bench.detector_states(log)


def test_model_parameters_carry_the_ring_lag():
    corner, dco, divider, detector = plain_fits()
    values = model.model_parameters(corner, dco, divider, detector)
    assert values["div_lag_ps_per_mhz"] == pytest.approx(0.4)
    assert values["div_lag_tau_ns"] == pytest.approx(2.5)
    with pytest.raises(MeasurementError):
        model.model_parameters(corner, dco, dataclasses.replace(divider, lock_phase=None), detector)

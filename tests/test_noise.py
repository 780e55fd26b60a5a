import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

_spec = importlib.util.spec_from_file_location(
    "noise_model", Path(__file__).resolve().parents[1] / "model/noise.py")
noise = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(noise)
NoiseError = noise.NoiseError

CARRIER = 2.4e9
RATE = 100e6
PS = 1e-12


# UNITS AND INTEGRALS

def test_reference_floor_in_time_units():
    expected = 2e-15 / (2 * math.pi * RATE) ** 2
    assert noise.dbc_to_jitter(-150, RATE) == pytest.approx(expected, rel=1e-12)
    assert noise.jitter_to_dbc(expected, RATE) == pytest.approx(-150, abs=1e-9)


def test_white_phase_noise_integrates_to_its_known_jitter():
    offsets = np.geomspace(1e3, 1e8, 50)
    psd = np.full_like(offsets, noise.dbc_to_jitter(-120, CARRIER))
    expected = math.sqrt(2e-12 * (50e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert noise.integrated_rms(offsets, psd) == pytest.approx(expected, rel=1e-3)
    assert noise.integrated_rms(offsets, 2 * psd) == pytest.approx(expected * math.sqrt(2), rel=1e-3)


def test_one_over_f_squared_integrates_to_its_known_jitter():
    offsets = np.geomspace(1e3, 1e8, 30)
    level = noise.dbc_to_jitter(-100, CARRIER)
    psd = level * (1e6 / offsets) ** 2
    expected = math.sqrt(level * 1e12 * (1 / 10e3 - 1 / 50e6))
    assert noise.integrated_rms(offsets, psd) == pytest.approx(expected, rel=1e-3)


def test_spectrum_short_of_the_band_fails():
    offsets = np.geomspace(1e5, 1e8, 30)
    with pytest.raises(NoiseError, match="covers"):
        noise.integrated_rms(offsets, np.ones_like(offsets))


def test_spectrum_with_nan_fails():
    offsets = np.geomspace(1e3, 1e8, 30)
    psd = np.ones_like(offsets)
    psd[4] = np.nan
    with pytest.raises(NoiseError):
        noise.integrated_rms(offsets, psd)


def test_sampled_white_noise_holds_its_variance_below_half_the_rate():
    sigma = 0.1 * PS
    psd = noise.sampled_white(sigma, RATE)
    assert psd * RATE / 2 == pytest.approx(sigma ** 2, rel=1e-12)


# LOOP

def test_proportional_loop_has_its_known_bandwidth():
    gain_per_cycle = 0.06
    step = 0.8 * PS
    loop = noise.Loop(RATE, kp=1 / 16, ki=0.0, step_time=step, latency=0.0)
    detector = gain_per_cycle / (loop.kp * step)

    # H = g / (z - 1 + g), so |H| = 1/sqrt(2) where |z - (1 - g)| = g sqrt(2)
    pole = 1 - gain_per_cycle
    cosine = (1 + pole ** 2 - 2 * gain_per_cycle ** 2) / (2 * pole)
    expected = math.acos(cosine) / (2 * math.pi) * RATE
    assert loop.bandwidth(detector) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(gain_per_cycle * RATE / (2 * math.pi), rel=0.05)
    assert loop.bandwidth(2 * detector) == pytest.approx(2 * expected, rel=0.05)


def test_transfers_add_to_one_and_pass_the_right_ends():
    loop = noise.Loop(RATE, 1 / 16, 1 / 1024, 0.83 * PS, 0.5)
    detector = noise.detector_gain(0.7 * PS)
    low, high = np.array([1e3]), np.array([40e6])
    total = loop.input_transfer(low, detector) + loop.dco_transfer(low, detector)
    assert total[0] == pytest.approx(1.0, abs=1e-12)
    assert abs(loop.input_transfer(low, detector)[0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(loop.dco_transfer(low, detector)[0]) < 1e-3
    assert abs(loop.dco_transfer(high, detector)[0]) == pytest.approx(1.0, abs=0.1)


def test_tracking_gear_gives_about_one_megahertz():
    loop = noise.Loop(RATE, 1 / 16, 1 / 1024, 0.83 * PS, 0.5)
    bandwidth = loop.bandwidth(noise.detector_gain(0.7 * PS))
    assert 0.7e6 < bandwidth < 1.6e6


def test_latency_out_of_range_fails():
    loop = noise.Loop(RATE, 1 / 16, 1 / 1024, 0.83 * PS, 1.5)
    with pytest.raises(NoiseError, match="latency"):
        loop.open_loop([1e6], 1e12)


def test_detector_gain_of_a_gaussian_error():
    assert noise.detector_gain(1 * PS) == pytest.approx(math.sqrt(2 / math.pi) * 1e12, rel=1e-12)
    with pytest.raises(NoiseError):
        noise.detector_gain(0.0)


def test_detector_error_is_self_consistent():
    loop = noise.Loop(RATE, 1 / 16, 1 / 1024, 0.83 * PS, 0.5)
    level = noise.sampled_white(0.2 * PS, RATE)
    dither = 0.24 * PS
    sigma, gain = noise.settle_detector(loop, lambda f: np.full_like(f, level), np.zeros_like, dither)
    frequencies = noise.grid(RATE)
    error = level * np.abs(loop.dco_transfer(frequencies, gain)) ** 2
    expected = math.sqrt(np.trapezoid(error, frequencies) + dither ** 2)
    assert sigma == pytest.approx(expected, rel=1e-4)
    assert gain == pytest.approx(noise.detector_gain(sigma), rel=1e-12)


def test_largest_part_in_both_orders():
    assert noise.largest({"reference": 1.0, "DCO": 3.0}) == "DCO"
    assert noise.largest({"DCO": 3.0, "reference": 1.0}) == "DCO"
    with pytest.raises(NoiseError):
        noise.largest({})


# IMPULSE SENSITIVITY FUNCTION

def synthetic_crossings(sensitivity, charge, kicks=24, period=1 / CARRIER, spacing=3e-9, drift=0.0):
    """Crossings of an oscillator whose kicks advance it by sensitivity(phase) * charge."""
    kick_times = 5.05e-9 + np.arange(kicks) * (spacing + period / kicks)
    count = int((kick_times[-1] + spacing) / period)
    crossings = np.arange(count) * period + drift * (np.arange(count) / count) ** 2
    for kick in kick_times:
        previous = crossings[crossings <= kick][-1]
        phase = 2 * math.pi * (kick - previous) / period
        crossings[crossings > kick] -= sensitivity(phase) * charge / (2 * math.pi) * period
    return crossings, kick_times


def test_isf_of_a_known_oscillator():
    charge = 30e-15
    crossings, kicks = synthetic_crossings(lambda phase: 4e11 * math.cos(phase), charge, drift=2e-12)
    found = noise.isf_from_crossings(crossings, kicks, charge, settle=1.5e-9)
    expected = 4e11 * np.cos(found.phases)
    assert np.max(np.abs(found.sensitivity - expected)) < 5e-3 * 4e11
    assert found.period == pytest.approx(1 / CARRIER, rel=1e-4)
    assert found.at([0.0])[0] == pytest.approx(4e11, rel=1e-2)


def test_isf_sign_follows_the_kick():
    charge = 30e-15
    advancing, kicks = synthetic_crossings(lambda phase: 3e11, charge)
    delaying, _ = synthetic_crossings(lambda phase: -3e11, charge)
    assert np.all(noise.isf_from_crossings(advancing, kicks, charge, 1.5e-9).sensitivity > 2.9e11)
    assert np.all(noise.isf_from_crossings(delaying, kicks, charge, 1.5e-9).sensitivity < -2.9e11)


def test_isf_with_a_missing_crossing_fails():
    crossings, kicks = synthetic_crossings(lambda phase: 1e11, 30e-15)
    with pytest.raises(NoiseError, match="one a period"):
        noise.isf_from_crossings(np.delete(crossings, 40), kicks, 30e-15, 1.5e-9)


def test_isf_with_too_few_crossings_fails():
    crossings, kicks = synthetic_crossings(lambda phase: 1e11, 30e-15)
    with pytest.raises(NoiseError, match="too few"):
        noise.isf_from_crossings(crossings[:30], kicks, 30e-15, 1.5e-9)


# DCO DEVICE NOISE

def held(tp, tn, both, points=16, frequencies=None):
    frequencies = np.geomspace(1e3, 1e10, 29) if frequencies is None else frequencies
    shape = (points, frequencies.size)
    return noise.HeldNoise(frequencies, np.broadcast_to(tp, shape).copy(),
                           np.broadcast_to(tn, shape).copy(), np.broadcast_to(both, shape).copy())


def test_white_current_on_a_sinusoidal_isf():
    density, peak = 1e-22, 2e11
    phases = 2 * math.pi * np.arange(16) / 16
    source = held(density, 0.0, density)
    psd = noise.dco_jitter_psd(source, peak * np.cos(phases), -peak * np.cos(phases), [1e6], CARRIER)
    expected = peak ** 2 * density / 2 / (2 * math.pi * 1e6) ** 2 / (2 * math.pi * CARRIER) ** 2
    assert psd[0] == pytest.approx(expected, rel=1e-6)


def test_flicker_current_on_the_isf_mean():
    frequencies = np.geomspace(1e3, 1e10, 29)
    flicker = 1e-20 * 1e6 / frequencies
    mean = 5e10
    source = held(flicker, 0.0, flicker, frequencies=frequencies)
    psd = noise.dco_jitter_psd(source, np.full(16, mean), np.zeros(16), [1e6], CARRIER)
    expected = mean ** 2 * 1e-20 / (2 * math.pi * 1e6) ** 2 / (2 * math.pi * CARRIER) ** 2
    assert psd[0] == pytest.approx(expected, rel=1e-3)


def test_differential_source_adds_on_opposite_sensitivities():
    density, peak = 1e-22, 2e11
    phases = 2 * math.pi * np.arange(16) / 16
    weight_p, weight_n = peak * np.cos(phases), -peak * np.cos(phases)
    opposite = noise.dco_jitter_psd(held(density, density, 0.0), weight_p, weight_n, [1e6], CARRIER)
    common = noise.dco_jitter_psd(held(density, density, 4 * density), weight_p, weight_n, [1e6], CARRIER)
    single = noise.dco_jitter_psd(held(density, 0.0, density), weight_p, weight_n, [1e6], CARRIER)
    assert opposite[0] == pytest.approx(4 * single[0], rel=1e-6)
    assert common[0] == pytest.approx(0.0, abs=1e-6 * single[0])


@pytest.mark.parametrize("first", ["tp", "tn"])
def test_a_side_that_carries_almost_nothing_never_flips_the_other(first):
    # a tail's noise: all into one side at the first half of the points and all
    # into the other at the rest, with a trace on the idle side whose cross term
    # came out negative
    density, trace = 1e-22, 1e-34
    points = 8
    large = np.array([density] * 4 + [trace] * 4)
    small = large[::-1].copy()
    tp, tn = (large, small) if first == "tp" else (small, large)
    both = tp + tn - 2 * trace
    frequencies = np.geomspace(1e3, 1e10, 29)
    shape = (points, frequencies.size)
    source = noise.HeldNoise(frequencies, np.repeat(tp[:, None], 29, axis=1), np.repeat(tn[:, None], 29, axis=1),
                             np.repeat(both[:, None], 29, axis=1))
    amplitude_p, amplitude_n = noise.signed_currents(source)
    assert amplitude_p.shape == shape
    assert np.all(amplitude_p + amplitude_n > 0.99 * math.sqrt(density))


def test_held_noise_with_a_negative_density_fails():
    with pytest.raises(NoiseError, match="negative"):
        noise.signed_currents(held(-1e-22, 0.0, 1e-22))


def test_bias_points_must_match_the_sensitivity():
    with pytest.raises(NoiseError, match="bias points"):
        noise.dco_jitter_psd(held(1e-22, 0.0, 1e-22, points=8), np.ones(16), np.ones(16), [1e6], CARRIER)


# SIMULATOR FILES

def write(path, text):
    path.write_text(text)
    return path


def test_noise_table_by_device(tmp_path):
    header = ("frequency inoise_spectrum onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8 "
              "onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8.id onoise_r.xcoil.rp onoise_r.xcoil.rp_thermal "
              "onoise_r.xout.xrbp.rbody onoise_r.xout.xrbp.rhead onoise_rdummy onoise_spectrum")
    rows = ["1e3 0 3e-12 2e-12 4e-12 4e-12 1e-12 2e-12 7 9", "1e4 0 1e-12 1e-12 4e-12 4e-12 1e-12 2e-12 7 9"]
    table = noise.read_table(write(tmp_path / "held.txt", header + "\n" + "\n".join(rows) + "\n"))
    found = noise.device_spectra(table)
    assert set(found) == {"xcore.xm1", "xcoil", "xout.xrbp"}
    assert found["xcore.xm1"][0] == pytest.approx(9e-24)
    assert found["xout.xrbp"][0] == pytest.approx(5e-24)


def test_missing_noise_table_fails(tmp_path):
    with pytest.raises(NoiseError, match="does not exist"):
        noise.read_table(tmp_path / "absent.txt")


def test_garbled_noise_table_fails(tmp_path):
    path = write(tmp_path / "bad.txt", "frequency onoise_spectrum\n1e3 2e-9\n1e4 abc\n")
    with pytest.raises(NoiseError, match="not numbers"):
        noise.read_table(path)


def test_short_row_fails(tmp_path):
    path = write(tmp_path / "short.txt", "frequency onoise_spectrum\n1e3 2e-9\n1e4\n")
    with pytest.raises(NoiseError):
        noise.read_table(path)


def test_nan_in_noise_table_fails(tmp_path):
    path = write(tmp_path / "nan.txt", "frequency onoise_spectrum\n1e3 nan\n")
    with pytest.raises(NoiseError):
        noise.read_table(path)


def test_table_without_devices_fails(tmp_path):
    table = noise.read_table(write(tmp_path / "empty.txt", "frequency onoise_spectrum\n1e3 1e-9\n"))
    with pytest.raises(NoiseError, match="no device"):
        noise.device_spectra(table)


def test_isf_with_clustered_kicks_fails():
    period = 1 / CARRIER
    crossings, kicks = synthetic_crossings(lambda phase: 1e11, 30e-15, spacing=7 * period - period / 24)
    with pytest.raises(NoiseError, match="unsampled"):
        noise.isf_from_crossings(crossings, kicks, 30e-15, 1.5e-9)


def test_loop_that_cannot_hold_its_noise_fails():
    loop = noise.Loop(RATE, 1 / 16, 1 / 1024, 0.83 * PS, 0.5)
    with pytest.raises(NoiseError, match="agrees"):
        noise.settle_detector(loop, lambda f: np.full_like(f, 1e-10), np.zeros_like, 0.0)


# DETECTOR

def test_detector_sigma_known_answer():
    frequencies = np.geomspace(1e3, 1e12, 46)
    psd = np.full_like(frequencies, (40e-9) ** 2)
    sigma, density, bandwidth = noise.detector_sigma(frequencies, psd, 50 * PS, 50e9)
    assert bandwidth == pytest.approx(10e9)
    assert density == pytest.approx(1.6e-15)
    # 40 nV/rtHz over 10 GHz is 4 mV, which is 80 fs at 50 V/ns
    assert sigma == pytest.approx(80e-15, rel=1e-9)


def test_detector_sigma_scales_with_slope_and_time():
    frequencies = np.geomspace(1e3, 1e12, 46)
    psd = np.full_like(frequencies, 1e-15)
    base, _, _ = noise.detector_sigma(frequencies, psd, 50 * PS, 50e9)
    assert noise.detector_sigma(frequencies, psd, 50 * PS, 100e9)[0] == pytest.approx(base / 2)
    assert noise.detector_sigma(frequencies, psd, 200 * PS, 50e9)[0] == pytest.approx(base / 2)


@pytest.mark.parametrize("arguments", [(50 * PS, 0.0), (0.0, 50e9), (math.nan, 50e9), (1 * PS, 50e9)])
def test_detector_sigma_bad_input(arguments):
    frequencies = np.geomspace(1e3, 1e10, 36)
    with pytest.raises(NoiseError):
        noise.detector_sigma(frequencies, np.full_like(frequencies, 1e-15), *arguments)


def test_detector_sigma_missing_table(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_table(tmp_path / "frozen_0.8.txt")


# RING

def ring_edges(shifts, period=1.25e-9, segment=10e-9):
    """d3 edges that sit at each shift in turn, one segment each."""
    edges = []
    for index, shift in enumerate(shifts):
        count = int(round(segment / period))
        edges += list(index * segment + np.arange(count) * period + 0.3e-9 + shift)
    return np.array(edges)


def test_ring_sensitivities_known_answer_and_sign():
    # baseline, then n1 with +1 uA moving d3 3 ps late and -1 uA 3 ps early,
    # then n2 the other way round by 1 ps
    edges = ring_edges([0.0, 3 * PS, -3 * PS, -1 * PS, 1 * PS])
    segments = [({"n1": 1}, 10e-9, 20e-9), ({"n1": -1}, 20e-9, 30e-9), ({"n2": 1}, 30e-9, 40e-9),
                ({"n2": -1}, 40e-9, 50e-9)]
    found = noise.ring_sensitivities(edges, 1.25e-9, segments, 1e-6, 5e-9, (0.0, 10e-9))
    assert found["n1"] == pytest.approx(3e-6, rel=1e-6)
    assert found["n2"] == pytest.approx(-1e-6, rel=1e-6)


def test_ring_sensitivities_from_hadamard_segments():
    signs = [(1, 1, 1, 1), (1, -1, 1, -1), (1, 1, -1, -1), (1, -1, -1, 1)]
    nodes = ["n1", "n2", "n3", "g"]
    truth = np.array([-3e-6, -1e-6, -16e-6, 22e-6])
    shifts = [0.0] + [float(np.dot(row, truth)) * 1e-6 for row in signs]
    edges = ring_edges(shifts)
    segments = [(dict(zip(nodes, row)), 10e-9 * (index + 1), 10e-9 * (index + 2)) for index, row in enumerate(signs)]
    found = noise.ring_sensitivities(edges, 1.25e-9, segments, 1e-6, 5e-9, (0.0, 10e-9))
    assert [found[node] for node in nodes] == pytest.approx(truth.tolist(), rel=1e-6)


def test_ring_sensitivities_wrap_around_the_period():
    """A baseline edge just before a grid line and a shift across it."""
    edges = ring_edges([0.0, 0.62e-9, -0.62e-9 + 1.25e-9])
    segments = [({"g": 1}, 10e-9, 20e-9), ({"g": -1}, 20e-9, 30e-9)]
    found = noise.ring_sensitivities(edges, 1.25e-9, segments, 1e-6, 5e-9, (0.0, 10e-9))
    assert found["g"] == pytest.approx(0.62e-9 / 1e-6, rel=1e-6)


def test_ring_sensitivities_need_separable_segments_and_edges():
    edges = ring_edges([0.0, 3 * PS, 3 * PS])
    segments = [({"n1": 1, "n2": 1}, 10e-9, 20e-9), ({"n1": -1, "n2": -1}, 20e-9, 30e-9)]
    with pytest.raises(NoiseError):
        noise.ring_sensitivities(edges, 1.25e-9, segments, 1e-6, 5e-9, (0.0, 10e-9))
    segments = [({"n1": 1}, 10e-9, 20e-9), ({"n1": -1}, 20e-9, 30e-9), ({"n2": 1}, 30e-9, 40e-9)]
    with pytest.raises(NoiseError):
        noise.ring_sensitivities(edges, 1.25e-9, segments, 1e-6, 5e-9, (0.0, 10e-9))


def test_ring_jitter_psd_known_answer():
    frequencies = np.geomspace(1e3, 1e10, 8)
    spectra = {"n1": np.array([np.full(8, 1e-22), np.full(8, 3e-22)]), "g": np.full((2, 8), 1e-24)}
    psd = noise.ring_jitter_psd(frequencies, spectra, {"n1": 2e-6, "g": -10e-6})
    # 2e-22 A^2/Hz mean at 2 ps/uA, and 1e-24 at 10 ps/uA
    assert psd == pytest.approx(np.full(8, 4e-12 * 2e-22 + 1e-10 * 1e-24), rel=1e-12)


@pytest.mark.parametrize("case", ["missing sensitivity", "short row", "negative", "nan", "empty"])
def test_ring_jitter_psd_bad_input(case):
    frequencies = np.geomspace(1e3, 1e10, 8)
    spectra = {"n1": np.full((2, 8), 1e-22)}
    sensitivity = {"n1": 1e-6}
    if case == "missing sensitivity":
        sensitivity = {"n2": 1e-6}
    elif case == "short row":
        spectra["n1"] = np.full((2, 7), 1e-22)
    elif case == "negative":
        spectra["n1"][1, 3] = -1e-22
    elif case == "nan":
        spectra["n1"][0, 0] = math.nan
    else:
        spectra = {}
    with pytest.raises(NoiseError):
        noise.ring_jitter_psd(frequencies, spectra, sensitivity)


def test_ring_jitter_psd_falls_off_at_the_lock_bandwidth():
    frequencies = np.array([1e6, 30e6, 3e9])
    spectra = {"n3": np.full((1, 3), 1e-24)}
    psd = noise.ring_jitter_psd(frequencies, spectra, {"n3": 1e-5}, 30e6)
    assert psd == pytest.approx(1e-34 / np.array([1 + 1 / 900, 2, 1 + 1e4]), rel=1e-12)
    with pytest.raises(NoiseError):
        noise.ring_jitter_psd(frequencies, spectra, {"n3": 1e-5}, 0.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_response_time_known_exponential(sign):
    period = 1.25e-9
    count = 80
    times = 0.3e-9 + np.arange(count) * period
    step = times[30] - period / 2
    move = np.where(times > step, sign * 10 * PS * (1 - np.exp(-(times - step) / 4e-9)), 0.0)
    # the TSPC load's pattern of four edges, which the averaging takes out
    pattern = np.tile([1.0, -1.0, 0.5, -0.5], count // 4) * PS
    found = noise.response_time(times + move + pattern, period, step, times[-1] + period / 2, 5e-9)
    assert found == pytest.approx(4e-9, abs=period)


def test_response_time_without_a_move_or_edges():
    period = 1.25e-9
    times = 0.3e-9 + np.arange(80) * period
    with pytest.raises(NoiseError):
        noise.response_time(times, period, 40e-9, 100e-9, 5e-9)
    with pytest.raises(NoiseError):
        noise.response_time(times[:6], period, 4e-9, 8e-9, 5e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_change_in_both_orders(order):
    sensitivity = {"g": 30e-6, "n3": -17e-6}
    rows = [{"g": 1, "n3": 1}, {"g": 1, "n3": -1}][::order]
    segments = [(rows[0], 10e-9, 20e-9), (rows[1], 20e-9, 30e-9)]
    # from none to the first row, then to the second: +13 then +34 ps/uA in
    # one order, +47 then -34 in the other
    assert noise.largest_change(segments, sensitivity) == ((20e-9, 30e-9) if order == 1 else (10e-9, 20e-9))

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VECTORS = ["v(clk)", "v(out)", "i(vdd)"]
PS = 1e-12
NS = 1e-9


def uneven_grid(start, stop, typical_step, seed=1):
    generator = np.random.default_rng(seed)
    steps = typical_step * generator.uniform(0.2, 1.8, int(2 * (stop - start) / typical_step))
    grid = start + np.concatenate(([0.0], np.cumsum(steps)))
    return grid[grid <= stop]


def square_wave(t, period, delay, transition=200 * PS, high=1.8):
    """Trapezoid clock whose rising edges cross high / 2 at delay + k * period."""
    phase = np.mod(t - delay + transition / 2, period)
    rising = np.clip(phase / transition, 0, 1)
    falling = np.clip((phase - period / 2) / transition, 0, 1)
    return high * (rising - falling)


# WRDATA FILES FROM NGSPICE

@pytest.mark.parametrize("name", ["wrdata_multi.txt", "wrdata_single.txt", "wrdata_named.txt"])
def test_read_wrdata_layouts(name):
    time, vectors = measure.read_wrdata(CASES / name, VECTORS)
    assert list(vectors) == VECTORS
    assert time[0] == 0 and time[-1] == pytest.approx(5 * NS)
    assert np.all(vectors["i(vdd)"] == -10e-3)
    assert measure.average_power(time, 1.8, vectors["i(vdd)"], 0, 5 * NS) == pytest.approx(18e-3, rel=1e-12)

    rises = measure.crossings(time, vectors["v(clk)"], 0.9, "rise")
    falls = measure.crossings(time, vectors["v(clk)"], 0.9, "fall")
    np.testing.assert_allclose(rises, [1.05 * NS, 3.05 * NS], atol=1e-3 * PS)
    np.testing.assert_allclose(falls, [2.05 * NS, 4.05 * NS], atol=1e-3 * PS)
    assert measure.frequency(rises) == pytest.approx(500e6, rel=1e-9)


def test_layouts_agree():
    multi = measure.read_wrdata(CASES / "wrdata_multi.txt", VECTORS)
    single = measure.read_wrdata(CASES / "wrdata_single.txt", VECTORS)
    np.testing.assert_array_equal(multi[0], single[0])
    for name in VECTORS:
        np.testing.assert_array_equal(multi[1][name], single[1][name])


def test_installed_ngspice_writes_the_same_layout(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "wrdata.cir", tmp_path)
    subprocess.run([ngspice, "-b", "wrdata.cir"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    for name in ["wrdata_multi.txt", "wrdata_single.txt", "wrdata_named.txt"]:
        fresh = measure.read_wrdata(tmp_path / name, VECTORS)
        kept = measure.read_wrdata(CASES / name, VECTORS)
        np.testing.assert_allclose(fresh[0], kept[0], rtol=1e-6)
        for vector in VECTORS:
            np.testing.assert_allclose(fresh[1][vector], kept[1][vector], rtol=1e-6, atol=1e-9)


# BAD FILES

def write(folder, text):
    path = folder / "wave.txt"
    path.write_text(text)
    return path


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="no such waveform file"):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


@pytest.mark.parametrize("text, names, message", [
    ("", ["v(a)"], "empty"),
    ("\n  \n", ["v(a)"], "empty"),
    (" 0 1 2 3 4\n 1e-9 1 2 3 4\n", ["v(a)", "v(b)"], "5 columns, expected 4"),
    (" 0 1 0 2\n 1e-9 1 1e-9 2\n", ["v(a)", "v(b)", "v(c)"], "time before each of 2 vectors"),
    (" 0 1 2\n 1e-9 1\n", ["v(a)", "v(b)"], "2 columns where"),
    (" 0 1 2\n 1e-9 1.5e-3 x\n", ["v(a)", "v(b)"], "wave.txt:2: non-numeric value 'x'"),
    (" 0 1 2\n 1e-9 nan 2\n", ["v(a)", "v(b)"], "wave.txt:2: value is not finite"),
    (" 0 1 2\n 1e-9 1 2\n 1e-9 1 2\n", ["v(a)", "v(b)"], "wave.txt:3: time .* does not increase"),
    (" 0 1 2\n 2e-9 1 2\n 1e-9 1 2\n", ["v(a)", "v(b)"], "does not increase"),
    (" 0 1 0 2\n 1e-9 1 2e-9 2\n", ["v(a)", "v(b)"], "time column"),
    (" time v(a) v(c)\n 0 1 2\n", ["v(a)", "v(b)"], "header"),
    (" time v(a) v(b)\n", ["v(a)", "v(b)"], "no data"),
])
def test_garbled_file_raises(tmp_path, text, names, message):
    with pytest.raises(MeasurementError, match=message):
        measure.read_wrdata(write(tmp_path, text), names)


def test_truncated_ngspice_file_raises(tmp_path):
    text = (CASES / "wrdata_multi.txt").read_text()
    cut = text[: len(text) // 2].rsplit(" ", 2)[0]
    with pytest.raises(MeasurementError, match="columns where"):
        measure.read_wrdata(write(tmp_path, cut), VECTORS)


def test_wrong_vector_count_raises():
    with pytest.raises(MeasurementError, match="columns, expected"):
        measure.read_wrdata(CASES / "wrdata_multi.txt", VECTORS[:2])


# CROSSINGS AND FREQUENCY

def test_sine_crossings_on_uneven_grid():
    f, phase = 1.3e9, 0.7
    t = uneven_grid(0, 10 * NS, 5 * PS)
    v = np.sin(2 * np.pi * f * t + phase)

    def expected(angle):
        times = (np.arange(20) + (angle - phase) / (2 * np.pi)) / f
        return times[(times > t[0]) & (times < t[-1])]

    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    np.testing.assert_allclose(rises, expected(2 * np.pi), atol=1e-3 * PS)
    np.testing.assert_allclose(falls, expected(np.pi), atol=1e-3 * PS)
    np.testing.assert_allclose(measure.crossings(t, v, 0.5, "rise"), expected(2 * np.pi + np.pi / 6),
                               atol=0.1 * PS)
    np.testing.assert_allclose(measure.crossings(t, v, 0.5, "fall"), expected(np.pi - np.pi / 6),
                               atol=0.1 * PS)
    assert measure.frequency(rises) == pytest.approx(f, rel=1e-7)


def test_rise_and_fall_counts_differ():
    t = np.arange(8.0)
    v = np.array([1, 0, 1, 0, 1, 0, 0, 0], dtype=float)
    assert measure.crossings(t, v, 0.5, "rise").tolist() == [1.5, 3.5]
    assert measure.crossings(t, v, 0.5, "fall").tolist() == [0.5, 2.5, 4.5]


def test_crossings_rejects_bad_input():
    with pytest.raises(MeasurementError, match="'rise' or 'fall'"):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(MeasurementError, match="shapes differ"):
        measure.crossings([0, 1, 2], [0, 1], 0.5, "rise")
    with pytest.raises(MeasurementError, match="does not increase"):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5, "rise")


def test_frequency_is_exact_for_clean_edges():
    edges = 3.2 * NS + np.arange(40) / 2.4e9
    assert measure.frequency(edges) == pytest.approx(2.4e9, rel=1e-12)


def test_frequency_ignores_symmetric_jitter_and_needs_two_edges():
    edges = np.arange(11) * 10 * NS + np.array([1, -1] * 5 + [1]) * 3 * PS
    assert measure.frequency(edges) == pytest.approx(100e6, rel=1e-5)
    with pytest.raises(MeasurementError, match="two edges"):
        measure.frequency([1e-9])


def test_high_share_of_a_clock_high_for_70_percent():
    # 800 MHz, high for 875 ps of 1.25 ns; the falls passed as rises give the low share
    period = 1.25 * NS
    t = uneven_grid(0, 12 * period, 5 * PS, seed=5)
    wave = np.where((t % period) < 0.7 * period, 1.8, 0.0)
    rises = measure.crossings(t, wave, 0.9, "rise")
    falls = measure.crossings(t, wave, 0.9, "fall")
    assert measure.high_share(rises, falls) == pytest.approx(0.7, abs=0.01)
    assert measure.high_share(falls, rises) == pytest.approx(0.3, abs=0.01)


def test_high_share_rejects_missing_and_garbled_edges():
    rises = np.arange(6) * 1.25 * NS
    falls = rises + 0.8 * NS
    with pytest.raises(MeasurementError, match="two rising edges"):
        measure.high_share(rises[:1], falls)
    with pytest.raises(MeasurementError, match="do not alternate"):
        measure.high_share(rises, falls[::2])
    with pytest.raises(MeasurementError, match="increasing order"):
        measure.high_share(rises[::-1], falls)


# PHASE ERROR AND EDGE COUNT

def ref_and_fb(lag, cycles=20, drop=None):
    period = 10 * NS
    t = uneven_grid(0, cycles * period, 20 * PS, seed=3)
    ref = measure.crossings(t, square_wave(t, period, 1 * NS), 0.9, "rise")
    fb = measure.crossings(t, square_wave(t, period, 1 * NS + lag), 0.9, "rise")
    if drop is not None:
        fb = np.delete(fb, drop)
    return ref, fb


@pytest.mark.parametrize("lag", [7 * PS, -7 * PS])
def test_phase_error_sign_and_size(lag):
    ref, fb = ref_and_fb(lag)
    result = measure.phase_errors(ref, fb)
    assert result.missed.size == 0
    np.testing.assert_allclose(result.times, ref)
    np.testing.assert_allclose(result.errors, lag, atol=0.01 * PS)


def test_missing_fb_edge_is_reported():
    ref, fb = ref_and_fb(7 * PS, drop=5)
    result = measure.phase_errors(ref, fb)
    np.testing.assert_allclose(result.missed, [ref[5]])
    assert result.errors.size == ref.size - 1
    assert ref[5] not in result.times


def test_fb_beyond_half_period_is_not_matched():
    period = 10 * NS
    ref = np.arange(1, 6) * period
    fb = ref + 0.6 * period
    result = measure.phase_errors(ref, fb)
    np.testing.assert_allclose(result.errors[1:], -0.4 * period)
    np.testing.assert_allclose(result.missed, [ref[0]])


def test_record_limits_which_ref_edges_are_judged():
    period = 10 * NS
    ref = np.arange(0, 6) * period
    fb = ref[1:5] + 7 * PS
    result = measure.phase_errors(ref, fb, record=(0, 50 * NS))
    assert result.missed.size == 0
    np.testing.assert_allclose(result.times, ref[1:5])


def test_edge_count_with_dithering_fb():
    period = 10 * NS
    ref = np.arange(30) * period
    fb = ref + np.array([-2, 3] * 15) * PS
    count = measure.edge_count_check(ref, fb, 5 * period, 25 * period)
    assert count.ok and count.fb_per_ref == 1.0
    np.testing.assert_array_equal(count.counts, np.ones(21))


def test_edge_count_catches_double_and_missing_edges():
    period = 10 * NS
    ref = np.arange(30) * period
    double = np.sort(np.concatenate((ref, ref + period / 4)))
    count = measure.edge_count_check(ref, double, 5 * period, 25 * period)
    assert not count.ok and count.fb_per_ref == 2.0

    missing = np.delete(ref + 5 * PS, 12)
    count = measure.edge_count_check(ref, missing, 5 * period, 25 * period)
    assert not count.ok
    assert count.counts.tolist() == [1] * 7 + [0] + [1] * 13


def test_edge_count_rejects_empty_window():
    ref = np.arange(10) * 10 * NS
    with pytest.raises(MeasurementError, match="no ref edge"):
        measure.edge_count_check(ref, ref, 200 * NS, 300 * NS)


# SETTLING AND LOCK

def test_worst_abs_in_both_orders():
    assert measure.worst_abs([3.0, -5.0]) == 5.0
    assert measure.worst_abs([-5.0, 3.0]) == 5.0
    assert measure.worst_abs([5.0, -3.0]) == 5.0
    assert measure.worst_abs([-3.0, 5.0]) == 5.0
    with pytest.raises(MeasurementError):
        measure.worst_abs([])


def test_settle_time():
    times = np.arange(10) * 10 * NS
    errors = np.array([30, -20, 12, -8, 4, -2, 1, -1, 2, -1]) * PS
    assert measure.settle_time(times, errors, 5 * PS) == times[4]
    assert measure.settle_time(times, errors, 4 * PS) == times[4]
    assert measure.settle_time(times, errors, 3.9 * PS) == times[5]
    assert measure.settle_time(times, errors, 50 * PS) == times[0]


def test_settle_time_after_late_excursion_and_never():
    times = np.arange(8) * 10 * NS
    late = np.array([30, 2, 1, -1, 6, 1, -1, 1]) * PS
    assert measure.settle_time(times, late, 5 * PS) == times[5]
    never = np.array([30, 2, 1, -1, 1, 1, -1, 6]) * PS
    assert measure.settle_time(times, never, 5 * PS) is None


def test_settle_time_rejects_bad_input():
    with pytest.raises(MeasurementError, match="no phase errors"):
        measure.settle_time([], [], 1.0)
    with pytest.raises(MeasurementError, match="shapes differ"):
        measure.settle_time([0, 1], [0], 1.0)
    with pytest.raises(MeasurementError, match="band"):
        measure.settle_time([0, 1], [0, 0], 0.0)


def lock_record(tail):
    errors = np.concatenate((np.array([30, -20, 12, -8]) * PS, np.asarray(tail) * PS))
    return np.arange(errors.size) * 10 * NS, errors


@pytest.mark.parametrize("tail, worst", [([3, -1, 2, -4, 1, 0], 4), ([-4, 1, 2, 3, -1, 0], 4),
                                         ([1, 4.5, -2, 1, 0, 0], 4.5), ([1, -2, -4.5, 1, 0, 0], 4.5)])
def test_lock_verdict_locked(tail, worst):
    times, errors = lock_record(tail)
    verdict = measure.lock_verdict(times, errors, 5 * PS, 0, 5)
    assert verdict.locked
    assert verdict.settle_time == times[4]
    assert verdict.cycles_held == 5
    assert verdict.worst_error == pytest.approx(worst * PS)


def test_lock_verdict_needs_enough_cycles():
    times, errors = lock_record([3, -1, 2, -4, 1, 0])
    verdict = measure.lock_verdict(times, errors, 5 * PS, 0, 6)
    assert not verdict.locked and verdict.settle_time == times[4]


def test_lock_verdict_unsettled_end():
    times, errors = lock_record([3, -1, 2, -4, 1, 9])
    verdict = measure.lock_verdict(times, errors, 5 * PS, 0, 1)
    assert not verdict.locked and verdict.settle_time is None
    assert verdict.worst_error == pytest.approx(30 * PS)


def test_lock_verdict_hold_from_skips_start():
    times, errors = lock_record([3, -1, 2, -4, 1, 0])
    verdict = measure.lock_verdict(times, errors, 5 * PS, times[6], 3)
    assert verdict.locked and verdict.settle_time == times[6]
    assert verdict.worst_error == pytest.approx(4 * PS)
    with pytest.raises(MeasurementError, match="no phase error at or after"):
        measure.lock_verdict(times, errors, 5 * PS, times[-1] + 1, 1)


def test_lock_verdict_missed_edge_after_settling():
    times, errors = lock_record([3, -1, 2, -4, 1, 0])
    early = measure.lock_verdict(times, errors, 5 * PS, 0, 5, missed=[times[1] + 5 * NS])
    assert early.locked and early.missed == 0
    late = measure.lock_verdict(times, errors, 5 * PS, 0, 5, missed=[times[6] + 5 * NS])
    assert not late.locked and late.missed == 1


# POWER

def test_power_from_constant_supply():
    t = uneven_grid(0, 100 * NS, 1 * NS)
    current = np.full(t.size, -5e-3)
    assert measure.average_power(t, 2.0, current, t[3], t[-5]) == pytest.approx(10e-3, rel=1e-12)
    assert measure.average_power(t, 2.0, -current, t[3], t[-5]) == pytest.approx(-10e-3, rel=1e-12)


def test_power_uses_the_uneven_grid():
    t = np.concatenate((np.linspace(0, 1 * NS, 200, endpoint=False), np.linspace(1 * NS, 10 * NS, 10)))
    current = -1e-3 * t / (10 * NS)
    assert measure.average_power(t, 1.8, current, 0, 10 * NS) == pytest.approx(0.9e-3, rel=1e-12)


def test_power_window_between_samples():
    t = np.array([0, 1, 3, 4]) * NS
    voltage = np.full(4, 1.8)
    current = np.array([0, -2, -2, 0]) * 1e-3
    expected = 1.8 * (0.75 + 4 + 0.75) * 1e-3 / 3
    assert measure.average_power(t, voltage, current, 0.5 * NS, 3.5 * NS) == pytest.approx(expected, rel=1e-12)


def test_power_rejects_bad_window_and_shapes():
    t = np.array([0, 1, 2]) * NS
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.average_power(t, 1.8, [-1e-3] * 3, 0, 3 * NS)
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.average_power(t, 1.8, [-1e-3] * 3, 2 * NS, 1 * NS)
    with pytest.raises(MeasurementError, match="supply voltage shape"):
        measure.average_power(t, [1.8, 1.8], [-1e-3] * 3, 0, 2 * NS)

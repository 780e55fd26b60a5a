import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spur  # noqa: E402
from measure import MeasurementError  # noqa: E402

CARRIER = 2.4013e9
START = spur.SETTLE


def simulator_times(stop=spur.RUN_STOP, seed=3):
    """Uneven steps of 5 to 8 ps, like the transient's own."""
    steps = np.random.default_rng(seed).uniform(5e-12, 8e-12, int(stop / 5e-12) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop + 20e-12]


def levels(t, v):
    return spur.sidebands(t, v, START, spur.RECORD, spur.OFFSETS)


def bessel_j(order, x):
    return sum((-1) ** k * (x / 2) ** (2 * k + order) / (math.factorial(k) * math.factorial(k + order))
               for k in range(12))


# KNOWN TONES

def test_sine_fm_sideband_at_bessel_level():
    t = simulator_times()
    for beta in (2.5e-3, 5e-3):
        v = np.sin(2 * np.pi * CARRIER * t + beta * np.sin(2 * np.pi * 50e6 * t))
        expected = 20 * math.log10(bessel_j(1, beta) / bessel_j(0, beta))
        found = levels(t, v)
        assert found.lower[50e6] == pytest.approx(expected, abs=0.2)
        assert found.upper[50e6] == pytest.approx(expected, abs=0.2)
        assert found.worst(100e6) < expected - 40


def test_doubled_deviation_reads_6_db_higher():
    t = simulator_times()
    single = levels(t, np.sin(2 * np.pi * CARRIER * t + 2.5e-3 * np.sin(2 * np.pi * 100e6 * t)))
    double = levels(t, np.sin(2 * np.pi * CARRIER * t + 5e-3 * np.sin(2 * np.pi * 100e6 * t)))
    assert double.worst(100e6) - single.worst(100e6) == pytest.approx(6.02, abs=0.2)


def test_square_fm_of_one_fine_step():
    # +-100 kHz toggling at 50 MHz: a triangle of phase, first sideband 2 df / (pi fm)
    t = simulator_times()
    deviation, rate = 100e3, 50e6
    triangle = 2 * np.pi * deviation * (0.25 - np.abs((t * rate) % 1 - 0.5)) / rate
    found = levels(t, np.sin(2 * np.pi * CARRIER * t + triangle))
    assert found.worst(50e6) == pytest.approx(20 * math.log10(2 * deviation / (np.pi * rate)), abs=0.3)
    assert found.worst(50e6) == pytest.approx(-57.9, abs=0.3)
    assert found.worst(100e6) < -85


def test_am_tone():
    t = simulator_times()
    depth = 0.01
    v = (1 + depth * np.cos(2 * np.pi * 100e6 * t)) * np.cos(2 * np.pi * CARRIER * t)
    found = levels(t, v)
    assert found.lower[100e6] == pytest.approx(20 * math.log10(depth / 2), abs=0.2)
    assert found.upper[100e6] == pytest.approx(20 * math.log10(depth / 2), abs=0.2)


def test_square_wave_carrier_reads_its_fundamental():
    t = simulator_times()
    phase = 2 * np.pi * CARRIER * t + 2.5e-3 * np.sin(2 * np.pi * 50e6 * t)
    clock = 0.9 + 0.9 * np.tanh(8 * np.sin(phase))
    expected = 20 * math.log10(bessel_j(1, 2.5e-3) / bessel_j(0, 2.5e-3))
    assert levels(t, clock).worst(50e6) == pytest.approx(expected, abs=0.3)


def test_clean_carrier_leaves_90_db_of_range():
    t = simulator_times()
    found = levels(t, np.sin(2 * np.pi * CARRIER * t))
    assert found.carrier == pytest.approx(CARRIER, rel=1e-5)
    for offset in spur.OFFSETS:
        assert found.worst(offset) < -90


# UPPER AGAINST LOWER

@pytest.mark.parametrize("upper_db, lower_db", [(-50.0, -60.0), (-60.0, -50.0)])
def test_unequal_sidebands_in_both_orders(upper_db, lower_db):
    t = simulator_times()
    v = np.cos(2 * np.pi * CARRIER * t)
    for offset in spur.OFFSETS:
        v = v + 10 ** (upper_db / 20) * np.cos(2 * np.pi * (CARRIER + offset) * t)
        v = v + 10 ** (lower_db / 20) * np.cos(2 * np.pi * (CARRIER - offset) * t)
    found = levels(t, v)
    for offset in spur.OFFSETS:
        assert found.upper[offset] == pytest.approx(upper_db, abs=0.2)
        assert found.lower[offset] == pytest.approx(lower_db, abs=0.2)
        assert found.worst(offset) == pytest.approx(max(upper_db, lower_db), abs=0.2)


# FAULTY INPUT

def test_record_shorter_than_the_window_fails():
    t = simulator_times(stop=spur.RUN_STOP - 5e-9)
    with pytest.raises(MeasurementError):
        levels(t, np.sin(2 * np.pi * CARRIER * t))


@pytest.mark.parametrize("length", [120e-9, spur.RECORD - 5e-9])
def test_window_too_short_to_separate_50_mhz_fails(length):
    t = simulator_times()
    with pytest.raises(MeasurementError):
        spur.sidebands(t, np.sin(2 * np.pi * CARRIER * t), START, length, spur.OFFSETS)


def test_bad_samples_fail():
    t = simulator_times()
    v = np.sin(2 * np.pi * CARRIER * t)
    broken = v.copy()
    broken[len(v) // 2] = np.nan
    with pytest.raises(MeasurementError):
        levels(t, broken)
    backwards = t.copy()
    backwards[100], backwards[101] = backwards[101], backwards[100]
    with pytest.raises(MeasurementError):
        levels(backwards, v)
    with pytest.raises(MeasurementError):
        levels(t, v[:-1])


def write_record(path, t, rows=None):
    columns = [t] + [np.sin(2 * np.pi * CARRIER * t)] * len(spur.RECORD_VECTORS)
    lines = [" ".join(["time"] + spur.RECORD_VECTORS)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    if rows:
        lines[rows[0]] = rows[1]
    path.write_text("\n".join(lines) + "\n")


def test_record_file_read(tmp_path):
    t = np.linspace(0, spur.RUN_STOP, 2000)
    write_record(tmp_path / "spur.txt", t)
    times, wave = spur.read_record(tmp_path / "spur.txt")
    assert times[-1] == pytest.approx(spur.RUN_STOP)
    assert set(wave) == set(spur.RECORD_VECTORS)


def test_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spur.read_record(tmp_path / "spur.txt")


def test_garbled_record_fails(tmp_path):
    t = np.linspace(0, spur.RUN_STOP, 2000)
    write_record(tmp_path / "spur.txt", t, rows=(500, "1.0e-9 0.5 nan?"))
    with pytest.raises(MeasurementError):
        spur.read_record(tmp_path / "spur.txt")


def test_truncated_record_fails(tmp_path):
    write_record(tmp_path / "spur.txt", np.linspace(0, 0.6 * spur.RUN_STOP, 2000))
    with pytest.raises(MeasurementError):
        spur.read_record(tmp_path / "spur.txt")


def test_main_deck_runs_to_the_end_of_the_record():
    deck = (Path(__file__).resolve().parents[1] / "benches/spur.sp").read_text()
    tran = [line.split() for line in deck.splitlines() if line.startswith("tran ")]
    assert len(tran) == 1
    step, stop, _, limit = tran[0][1:]
    assert step == limit == spur.STEP
    assert float(stop.rstrip("n")) * 1e-9 == pytest.approx(spur.RUN_STOP)


# SET-UP RULES

@pytest.mark.parametrize("base, unit", [(1.8e-12, 0.02e-12), (2.5e-12, -0.02e-12)])
def test_band_rule_finds_the_nearest_band_either_way(base, unit):
    def frequency(band):
        return 1 / (2 * np.pi * np.sqrt(2e-9 * (base + band * unit)))
    table = [frequency(band) for band in range(32)]
    nearest = int(np.argmin(np.abs(np.array(table) - spur.F_TARGET)))
    assert 3 < nearest < 28
    assert spur.band_rule(table[0], table[31]) == nearest


def test_band_rule_rejects_a_dead_bank():
    with pytest.raises(MeasurementError):
        spur.band_rule(2.4e9, 2.4e9)
    with pytest.raises(MeasurementError):
        spur.band_rule(float("nan"), 2.4e9)


def test_divides_by_three_needs_the_ring_node_too():
    t = np.arange(0, 40e-9, 5e-12)
    d3 = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 800e6 * t))
    ring = 0.6 + 0.6 * np.sin(2 * np.pi * 800e6 * t)
    fast_ring = 0.6 + 0.6 * np.sin(2 * np.pi * 1600e6 * t)
    assert spur.divides_by_three(t, d3, ring, 1.8, 1.2, 2.4e9)
    assert not spur.divides_by_three(t, d3, fast_ring, 1.8, 1.2, 2.4e9)


# FINE STEP

def stepped_carrier(step, drift=5e12, stop=spur.RECORD, toggle=10e-9):
    """Rising edges of a carrier whose rate drifts and moves by step while the
    line is high, and the line's own edges."""
    t = np.arange(0, stop, 1e-12)
    high = (np.floor(t / toggle) % 2) == 1
    rate = CARRIER + drift * t + np.where(high, step / 2, -step / 2)
    cycles = np.cumsum(rate) * 1e-12
    whole = np.arange(1, int(cycles[-1]))
    edges = np.interp(whole, cycles, t)
    marks = np.arange(toggle, stop, toggle)
    return edges, marks[0::2], marks[1::2]


@pytest.mark.parametrize("step", [200e3, -200e3, 15e3])
def test_toggle_step_with_drift(step):
    edges, rises, falls = stepped_carrier(step)
    assert spur.toggle_step(edges, rises, falls) == pytest.approx(step, rel=0.05, abs=500)


def test_toggle_step_needs_alternating_edges():
    edges, rises, falls = stepped_carrier(200e3)
    with pytest.raises(MeasurementError):
        spur.toggle_step(edges, rises, [])
    with pytest.raises(MeasurementError):
        spur.toggle_step(edges, rises[:2], falls[:1])


# SETTLED RECORD

def swelling_carrier(first, last, stop=spur.RUN_STOP):
    """Carrier whose amplitude moves linearly from first at the start of the
    record to last at its end."""
    t = simulator_times(stop)
    amplitude = first + (last - first) * np.clip((t - START) / (stop - START), 0, 1)
    return t, amplitude * np.sin(2 * np.pi * CARRIER * t)


@pytest.mark.parametrize("first, last", [(1.0, 1.0), (0.8, 1.0), (1.0, 0.8)])
def test_swing_change_reads_a_linear_envelope(first, last):
    t, v = swelling_carrier(first, last)
    span, stop = spur.SWING_SPAN, spur.RUN_STOP
    # mean envelope over the first and the last span
    share = span / 2 / (stop - START)
    expected = (first + (last - first) * share) / (last - (last - first) * share) - 1
    assert spur.swing_change(t, v, START, stop) == pytest.approx(expected, abs=2e-3)


def test_swing_change_flags_a_start_up():
    t, v = swelling_carrier(0.5, 1.0)
    assert spur.swing_change(t, v, START, spur.RUN_STOP) < -spur.SWING_TOLERANCE
    t, v = swelling_carrier(1.0, 0.5)
    assert spur.swing_change(t, v, START, spur.RUN_STOP) > spur.SWING_TOLERANCE


def test_swing_change_with_bad_input_fails():
    t, v = swelling_carrier(1.0, 1.0)
    broken = v.copy()
    broken[len(v) // 3] = np.inf
    with pytest.raises(MeasurementError):
        spur.swing_change(t, broken, START, spur.RUN_STOP)
    with pytest.raises(MeasurementError):
        spur.swing_change(t, v[:-1], START, spur.RUN_STOP)
    with pytest.raises(MeasurementError):
        spur.swing_change(t, v, START, spur.RUN_STOP + 10e-9)
    with pytest.raises(MeasurementError):
        spur.swing_change(t, v, START, START + 30e-9)
    with pytest.raises(MeasurementError):
        spur.swing_change(t, np.zeros_like(v), START, spur.RUN_STOP)

import math
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco  # noqa: E402
from measure import MeasurementError  # noqa: E402
from spice import SimulationError  # noqa: E402

NS = 1e-9
L_DIFF = 2e-9


def tone(frequency, amplitude, stop=20 * NS, step=4e-12, growth=0.0, phase=0.3):
    t = np.arange(0, stop, step)
    return t, amplitude * np.exp(growth * t) * np.sin(2 * math.pi * frequency * t + phase)


def lc_frequency(capacitance):
    return 1 / (2 * math.pi * math.sqrt(L_DIFF * capacitance))


def tuning_law(bands=32, fixed=1.6e-12, unit=30e-15, fine=0.3e-15):
    """Frequencies of an ideal tank at both fine ends of every band, with the
    band adding unit and a fine code removing fine from the capacitance."""
    low, high = [], []
    for band in range(bands):
        base = fixed + (bands - 1 - band) * unit
        low.append(lc_frequency(base + 128 * fine))
        high.append(lc_frequency(base))
    return np.array(low), np.array(high)


# OSCILLATION

def test_oscillation_frequency_and_amplitude():
    t, vd = tone(2.4e9, 0.55)
    frequency, amplitude = dco.oscillation(t, vd)
    assert frequency == pytest.approx(2.4e9, rel=1e-5)
    assert amplitude == pytest.approx(0.55, rel=2e-3)


def test_oscillation_tells_half_the_rate():
    t, vd = tone(1.2e9, 0.55)
    assert dco.oscillation(t, vd)[0] == pytest.approx(1.2e9, rel=1e-5)


def test_oscillation_fails_without_crossings():
    t = np.linspace(0, 10 * NS, 1000)
    with pytest.raises(MeasurementError):
        dco.oscillation(t, 1e-3 + 0 * t)


# OUTPUT CLOCK

def trapezoid(t, period, rise, fall, high_time, vdd=1.8):
    """Clock whose rising edge starts at each multiple of period, ramps
    linearly over rise, and falls (over fall) high_time after its midpoint."""
    phase = np.mod(t, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - rise / 2 - high_time + fall / 2) / fall, 0, 1)
    return vdd * (up - down)


@pytest.mark.parametrize("rise, fall", [(40e-12, 60e-12), (60e-12, 40e-12)])
def test_clock_edges_known_clock(rise, fall):
    period = 1 / 2.4e9
    t = np.arange(0, 10 * NS, 0.5e-12)
    v = trapezoid(t, period, rise, fall, 0.52 * period)
    found_rise, found_fall, duty = dco.clock_edges(t, v, 1.8)
    assert found_rise == pytest.approx(0.8 * rise, rel=0.01)
    assert found_fall == pytest.approx(0.8 * fall, rel=0.01)
    assert duty == pytest.approx(0.52, abs=2e-3)


def test_clock_edges_fail_on_a_stuck_clock():
    t = np.arange(0, 2 * NS, 1e-12)
    with pytest.raises(MeasurementError):
        dco.clock_edges(t, 0.9 + 0.0 * t, 1.8)


# GATE OXIDE

def test_oxide_takes_each_terminal():
    t = np.linspace(0, 2 * NS, 2001)
    tank = 1.8 + 0.6 * np.sin(2 * math.pi * 2.4e9 * t)
    waves = {"tp": tank, "line": np.full_like(t, 1.8), "rail": 0.9 + 0.55 * np.sin(2 * math.pi * 2.4e9 * t)}
    devices = [("on_tank", "tp", "line", "line", "0"), ("on_rail", "rail", "line", "line", "0")]
    stress = dco.oxide_stress(waves, devices)
    assert stress["on_tank"] == pytest.approx(2.4, abs=1e-3)       # gate to body
    assert stress["on_rail"] == pytest.approx(1.8 - 0.35, abs=1e-3)  # line above the rail's trough


@pytest.mark.parametrize("order", [1, -1])
def test_oxide_worst_in_both_orders(order):
    t = np.linspace(0, 1 * NS, 101)
    waves = {"a": np.full_like(t, 1.0), "b": np.full_like(t, 1.5)}
    devices = [("low", "a", "0", "0", "0"), ("high", "b", "0", "0", "0")][::order]
    stress = dco.oxide_stress(waves, devices)
    assert max(stress, key=stress.get) == "high"
    assert stress["low"] == pytest.approx(1.0)


def test_oxide_fails_on_a_missing_node():
    t = np.linspace(0, 1 * NS, 11)
    with pytest.raises(MeasurementError):
        dco.oxide_stress({"g": t}, [("m", "g", "d", "0", "0")])


def test_probe_nodes_cover_every_device_once():
    devices = dco.oxide_devices()
    nodes = dco.probe_nodes(devices)
    assert len(nodes) == len(set(nodes))
    assert all(node in nodes or node == "0" for device in devices for node in device[1:])


# START-UP

def test_growth_rate_of_a_rising_and_a_falling_envelope():
    t, vd = tone(2.2e9, 1e-3, growth=1.5e9, stop=4 * NS)
    assert dco.growth_rate(t, vd, 2e-3, 0.1) == pytest.approx(1.5e9, rel=0.02)
    t, vd = tone(2.2e9, 0.1, growth=-0.5e9, stop=4 * NS)
    assert dco.growth_rate(t, vd, 1e-3, 0.1) == pytest.approx(-0.5e9, rel=0.02)


def test_growth_rate_fails_without_peaks_in_range():
    t, vd = tone(2.2e9, 1e-3, stop=4 * NS)
    with pytest.raises(MeasurementError):
        dco.growth_rate(t, vd, 2e-3, 0.1)


def test_startup_margin_from_a_known_tank():
    frequency, gm, rp = 2.2e9, 25e-3, 300.0
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * L_DIFF)
    growth = (gm / 2 - 1 / rp) / (2 * capacitance)
    assert dco.startup_margin(gm, growth, frequency) == pytest.approx(gm * rp / 2, rel=1e-9)


def test_startup_margin_rejects_impossible_growth():
    with pytest.raises(MeasurementError):
        dco.startup_margin(25e-3, 1e12, 2.2e9)
    with pytest.raises(MeasurementError):
        dco.startup_margin(-1e-3, 1e9, 2.2e9)


def test_printed_value():
    log = "Doing analysis\n@m.x[gm] = 2.5e-02\nother = 1\n"
    assert dco.printed_value(log, "@m.x[gm]") == pytest.approx(0.025)
    with pytest.raises(SimulationError):
        dco.printed_value(log + "@m.x[gm] = 3e-02\n", "@m.x[gm]")
    with pytest.raises(SimulationError):
        dco.printed_value("@m.x[gm] = nan-ish\n", "@m.x[gm]")
    with pytest.raises(SimulationError):
        dco.printed_value("", "@m.x[gm]")


# BAND TABLE

def test_band_table_of_an_ideal_tank():
    low, high = tuning_law()
    found = dco.band_table(low, high)
    assert found.fmin == low[0] and found.fmax == high[-1]
    assert found.monotonic

    # expected figures straight from the law
    span = high - low
    overlap = 100 * (high[:-1] - low[1:]) / span[1:]
    assert found.overlap_pct == pytest.approx(overlap.min(), rel=1e-9)
    step = (low[1:] - low[:-1] + high[1:] - high[:-1]) / 2
    assert found.span_steps == pytest.approx(np.min(span[:-1] / step), rel=1e-9)
    assert 1.2 < found.span_steps < 1.4 and 20 < found.overlap_pct < 30


@pytest.mark.parametrize("band", [3, 27])
def test_band_table_finds_the_gap(band):
    low, high = tuning_law()
    low[band + 1] += 0.8 * (high[band] - low[band + 1])
    found = dco.band_table(low, high)
    assert found.overlap_band == band
    assert found.span_band == band
    assert found.overlap_pct < 10


def test_band_table_sees_a_band_out_of_order():
    low, high = tuning_law()
    low[10], low[11] = low[11], low[10]
    assert not dco.band_table(low, high).monotonic


def test_band_table_fails_on_missing_bands():
    low, high = tuning_law()
    low[4] = np.nan
    with pytest.raises(MeasurementError):
        dco.band_table(low, high)
    with pytest.raises(MeasurementError):
        dco.band_table(low[:-1], high)


# FINE STEP

def test_fine_step_from_band_averages():
    low, high = tuning_law()
    codes = np.arange(0, 129, 8)
    sweep = np.linspace(low[-1], high[-1], codes.size)
    step, where = dco.largest_fine_step(low, high, codes, sweep)
    assert step == pytest.approx((high[-1] - low[-1]) / 128, rel=1e-9)
    assert where in ("band 31 average", "code sweep")


@pytest.mark.parametrize("curvature", [1.0, -1.0])
def test_sweep_slope_takes_the_steeper_end(curvature):
    codes = np.array(dco.SWEEP_CODES, dtype=float)
    frequencies = 2.6e9 + 200e3 * codes + curvature * 100.0 * codes ** 2
    slope, residual = dco.sweep_slope(codes, frequencies)
    steeper = 200e3 + max(0.0, curvature * 2 * 100.0 * 128)
    assert slope == pytest.approx(steeper, rel=1e-6)
    assert residual < 1.0


@pytest.mark.parametrize("point", [1, 2, 3])
def test_sweep_slope_of_the_bench_codes_averages_a_noisy_point(point):
    codes = np.array(dco.SWEEP_CODES, dtype=float)
    frequencies = 2.6e9 + 250e3 * codes
    frequencies[point] += 30e3
    slope, residual = dco.sweep_slope(codes, frequencies)
    assert slope == pytest.approx(250e3, rel=0.005)
    assert 10e3 < residual < 30e3


def test_fine_step_of_the_bench_sweep_doubles_with_the_unit():
    steps = []
    for unit in (0.3e-15, 0.6e-15):
        low, high = tuning_law(fine=unit)
        sweep = [lc_frequency(1.6e-12 + (128 - code) * unit) for code in dco.SWEEP_CODES]
        step, where = dco.largest_fine_step(low, high, dco.SWEEP_CODES, sweep)
        assert where == "code sweep"
        assert step == pytest.approx(lc_frequency(1.6e-12) - lc_frequency(1.6e-12 + unit), rel=0.01)
        steps.append(step)
    assert steps[1] / steps[0] == pytest.approx(2, rel=0.01)


def test_fine_step_takes_a_steep_sweep_over_the_bands():
    low, high = tuning_law()
    codes = np.arange(0, 129, 8)
    sweep = 2.6e9 + 1e6 * codes
    step, where = dco.largest_fine_step(low, high, codes, sweep)
    assert step == pytest.approx(1e6, rel=1e-6) and where == "code sweep"


def test_fine_step_fails_on_a_garbled_sweep():
    low, high = tuning_law()
    with pytest.raises(MeasurementError):
        dco.largest_fine_step(low, high, [0, 8, 8, 16], [1.0, 2.0, 3.0, 4.0])
    with pytest.raises(MeasurementError):
        dco.largest_fine_step(low, high, [0, 8, 16, 24], [1.0, 2.0, 3.0])
    with pytest.raises(MeasurementError):
        dco.largest_fine_step(low, high, [0, 8, 16, 24], [1.0, np.nan, 3.0, 4.0])


def test_nearest_band_prefers_the_middle_of_a_span():
    low = np.array([2.380e9, 2.390e9, 2.398e9])
    high = low + 20e6
    band, code = dco.nearest_band(low, high, 2.400e9)
    assert band == 1
    assert code == round(128 * 10 / 20)
    with pytest.raises(MeasurementError):
        dco.nearest_band(low, high, 2.5e9)


@pytest.mark.parametrize("low", [[2.380e9, 2.392e9, 2.406e9], [2.380e9, 2.394e9, 2.406e9]])
def test_search_residual_takes_the_larger_step(low):
    low = np.array(low)
    high = low + 25.6e6
    # larger neighbouring step 14 MHz, fine step 200 kHz
    expected = (7e6 + 2.4e9 / (8 * 192)) / 200e3 + 8
    assert dco.search_residual(low, high, 1) == pytest.approx(expected, rel=1e-9)


def test_search_residual_at_the_end_of_the_table():
    low = np.array([2.380e9, 2.392e9, 2.406e9])
    assert dco.search_residual(low, low + 25.6e6, 0) == pytest.approx((6e6 + 1.5625e6) / 200e3 + 8)


def test_search_residual_fails_outside_the_table():
    low = np.array([2.380e9, 2.392e9])
    with pytest.raises(MeasurementError):
        dco.search_residual(low, low + 25.6e6, 2)
    with pytest.raises(MeasurementError):
        dco.search_residual(low, low, 0)


# TOP BAND ALONE

def top_band_sweep(unit, fixed=1.6e-12):
    return [lc_frequency(fixed + (128 - code) * unit) for code in dco.SWEEP_CODES]


def test_top_band_step_of_a_known_tank_doubles_with_the_unit():
    steps = []
    for unit in (0.3e-15, 0.6e-15):
        step, where = dco.top_band_step(dco.SWEEP_CODES, top_band_sweep(unit))
        assert step == pytest.approx(lc_frequency(1.6e-12) - lc_frequency(1.6e-12 + unit), rel=0.01)
        assert where in ("code sweep", "band 31 average")
        steps.append(step)
    assert steps[1] / steps[0] == pytest.approx(2, rel=0.01)


def test_top_band_step_fails_on_a_partial_or_garbled_sweep():
    sweep = top_band_sweep(0.3e-15)
    with pytest.raises(MeasurementError):
        dco.top_band_step(dco.SWEEP_CODES[1:], sweep[1:])
    with pytest.raises(MeasurementError):
        dco.top_band_step(dco.SWEEP_CODES[:-1], sweep[:-1])
    with pytest.raises(MeasurementError):
        dco.top_band_step(dco.SWEEP_CODES, sweep[:-1])
    with pytest.raises(MeasurementError):
        dco.top_band_step(dco.SWEEP_CODES, sweep[:2] + [np.nan] + sweep[3:])
    with pytest.raises(MeasurementError):
        dco.top_band_step([], [])


def test_top_band_settings_hold_every_unit_off_at_each_sweep_code():
    settings = dco.top_band_settings()
    assert [setting.fine for setting in settings] == dco.SWEEP_CODES
    assert {(setting.band, setting.dither) for setting in settings} == {(31, 0)}
    corner = SimpleNamespace(vdd=1.8)
    lines = dco.setting_lines(corner, settings[0])
    assert all(f"alter vband{bit} dc = 1.8" in lines for bit in range(5))


@pytest.mark.parametrize("arguments, code", [(["--fine-step"], 1), (["--fine"], 2), ([], 1)])
def test_bench_fails_outside_signoff_and_on_unknown_arguments(arguments, code):
    script = Path(dco.__file__)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(script), *arguments], capture_output=True, text=True,
                          env=environment, timeout=60)
    assert done.returncode == code
    assert "dco:" in done.stderr


# DECKS

def test_bands_deck_runs_the_start_up_first(tmp_path):
    corner = SimpleNamespace(name="tt", vdd=1.8, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice")
    nodes = dco.probe_nodes(dco.oxide_devices())
    settings = [dco.Setting(0, 0, 0), dco.Setting(0, 128, 0)]
    deck = dco.sweep_deck(corner, "bands", settings, [dco.WINDOW] * 2, nodes, startup=True)
    assert f"pulse(0 {dco.STARTUP_KICK} " in deck
    order = [deck.index(text) for text in ("\nop\n", "wrdata startup.txt", "alter @ikick[pulse]",
                                           "wrdata bands_0.txt", "wrdata bands_1.txt")]
    assert order == sorted(order)
    assert deck.count("\ntran ") == 3 and deck.count("\nop\n") == 1

    plain = dco.sweep_deck(corner, "fine", settings, [dco.WINDOW] * 2, nodes, first=40)
    assert f"pulse(0 {dco.KICK} " in plain and "startup" not in plain
    assert "wrdata fine_40.txt" in plain and "wrdata fine_41.txt" in plain and "fine_0.txt" not in plain
    with pytest.raises(SimulationError):
        dco.sweep_deck(corner, "fine", [dco.Setting(31, 12, 0)], [dco.WINDOW], nodes)


def test_startup_figures_of_a_known_record_and_of_missing_inputs(tmp_path):
    corner = SimpleNamespace(work=tmp_path)
    log = "@m.xcore.xm1.msky130_fd_pr__nfet_01v8[gm] = 2.4e-02\n@m.xcore.xm2.msky130_fd_pr__nfet_01v8[gm] = 2.4e-02\n"
    with pytest.raises(FileNotFoundError):
        dco.startup_figures(corner, log)
    t, carrier = tone(2.2e9, 1.0, stop=dco.STARTUP_STOP)
    vd = np.minimum(1e-3 * np.exp(1e9 * t), 0.9) * carrier
    np.savetxt(tmp_path / "startup.txt", np.column_stack([t, vd]), header="time v(tp)-v(tn)", comments=" ")
    gm, growth, frequency, amplitude, build_up = dco.startup_figures(corner, log)
    assert gm == pytest.approx(0.024)
    assert frequency == pytest.approx(2.2e9, rel=1e-4)
    assert growth == pytest.approx(1e9, rel=0.05)
    assert amplitude == pytest.approx(0.9, rel=1e-3)
    assert math.log(810) * NS <= build_up <= math.log(810) * NS + 1 / 2.2e9
    with pytest.raises(SimulationError):
        dco.startup_figures(corner, log.splitlines()[0])


# PARTITION

def test_partition_of_the_bands_sweep():
    run = dco.SETTLE + dco.WINDOW
    assert dco.partition([run] * 64, 3, dco.STARTUP_WEIGHT) == [(0, 20), (20, 42), (42, 64)]
    assert dco.partition([run] * 64, 3, dco.STARTUP_STOP) == [(0, 19), (19, 42), (42, 64)]


def test_partition_of_the_fine_sweep():
    runs = [dco.SETTLE + dco.WINDOW] * 3 + [dco.SETTLE + dco.DITHER_WINDOW] * 2
    assert dco.partition(runs, 3) == [(0, 2), (2, 4), (4, 5)]


@pytest.mark.parametrize("durations", [[1.0, 1.0, 4.0, 1.0, 1.0], [4.0, 1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, 4.0]])
def test_partition_covers_every_run_once_in_order(durations):
    groups = dco.partition(durations, 3)
    assert groups[0][0] == 0 and groups[-1][1] == len(durations)
    assert all(previous[1] == following[0] for previous, following in zip(groups, groups[1:]))
    assert all(stop > start for start, stop in groups)
    assert max(sum(durations[start:stop]) for start, stop in groups) <= 4.0 + 1.0


def test_partition_keeps_the_start_up_deck_and_drops_empty_ones():
    assert dco.partition([1.0], 3) == [(0, 1)]
    assert dco.partition([1.0, 1.0], 3, head=100.0) == [(0, 0), (0, 2)]
    assert dco.partition([1.0, 1.0], 1, head=1.0) == [(0, 2)]



def test_partition_fails_on_garbled_input():
    with pytest.raises(SimulationError):
        dco.partition([1.0, 0.0], 3)
    with pytest.raises(SimulationError):
        dco.partition([1.0, float("nan")], 3)
    with pytest.raises(SimulationError):
        dco.partition([1.0], 0)


# RUN FILES

def test_read_run_fails_on_missing_and_garbled_files(tmp_path):
    corner = SimpleNamespace(work=tmp_path)
    devices = dco.oxide_devices()
    nodes = dco.probe_nodes(devices)
    with pytest.raises(FileNotFoundError):
        dco.read_run(corner, "run0.txt", nodes, devices)

    names = dco.vectors(nodes)
    header = " time " + " ".join(names)
    (tmp_path / "run0.txt").write_text(header + "\n0 " + " ".join(["1.0"] * (len(names) - 1)) + "\n")
    with pytest.raises(MeasurementError):
        dco.read_run(corner, "run0.txt", nodes, devices)

    (tmp_path / "run0.txt").write_text(header.replace("v(xfine.fp)", "v(xfine.fq)") + "\n")
    with pytest.raises(MeasurementError):
        dco.read_run(corner, "run0.txt", nodes, devices)

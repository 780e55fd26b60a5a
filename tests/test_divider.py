import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import divider  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from spice import SimulationError  # noqa: E402

F_IN = 2.4e9


def clock(rate, count=20, start=1e-9):
    return start + np.arange(count) / rate


# DIVIDER STATE

def test_state_third_when_ring_and_d3_run_at_a_third():
    assert divider.ring_state(clock(F_IN / 3), clock(F_IN / 3, start=1.1e-9), F_IN) == "third"


def test_state_island_when_ring_runs_at_two_thirds():
    # the restorer drops every other cycle, so d3 alone looks right
    ring = clock(2 * F_IN / 3, count=40)
    assert divider.ring_state(ring, clock(F_IN / 3), F_IN) == "island"


def test_state_island_a_little_off_two_thirds():
    # ff, codes 45 to 63: the ring held at 1.602 to 1.603 GHz
    assert divider.ring_state(clock(1.603e9, count=40), clock(0.8e9), F_IN) == "island"
    assert divider.ring_state(clock(1.603e9, count=40), clock(1.6e9, count=40), F_IN) == "island"
    assert divider.ring_state(clock(1.39e9, count=40), clock(1.39e9, count=40), F_IN) == "none"


def test_state_island_with_alternating_intervals():
    # ff, code 50: two ring periods of 1.114 and 0.886 of 1/1.6 GHz, three input cycles together
    steps = np.tile([1.114, 0.886], 20) / 1.6e9
    ring = 1e-9 + np.concatenate([[0.0], np.cumsum(steps)])
    assert divider.ring_state(ring, clock(0.8e9), F_IN) == "island"
    assert divider.ring_state(ring * 1.05, clock(0.8e9), F_IN) == "none"


def test_state_none_for_other_ratios():
    assert divider.ring_state(clock(F_IN / 2), clock(F_IN / 2), F_IN) == "none"
    assert divider.ring_state(clock(F_IN / 6), clock(F_IN / 6), F_IN) == "none"
    assert divider.ring_state(clock(0.81e9), clock(0.81e9), F_IN) == "none"


def test_state_needs_d3_as_well_as_the_ring():
    # ring and d3 swapped in rate: d3 at two thirds is no divide-by-three
    assert divider.ring_state(clock(F_IN / 3), clock(2 * F_IN / 3, count=40), F_IN) == "none"
    assert divider.ring_state(clock(F_IN / 3), clock(F_IN / 6), F_IN) == "none"


# RING EDGES

def periodic(points, period, stop=10e-9, step=5e-12):
    """Piecewise-linear wave through (fraction of a period, level) points."""
    t = np.arange(0, stop, step)
    phase = (t / period) % 1
    x, y = zip(*points)
    return t, np.interp(phase, x, y)


def test_full_swing_rises_of_a_clean_ring_at_their_times():
    t = np.arange(0, 10e-9, 5e-12)
    ring = 0.5 + 0.5 * np.sin(2 * np.pi * 0.8e9 * t)
    rises = divider.full_swing_rises(t, ring, 0.4, 0.6)
    # rising through 0.5 at whole periods, not at the half periods where it falls
    assert rises == pytest.approx(np.arange(1, 8) / 0.8e9, abs=1e-13)


def test_full_swing_rises_skip_the_shoulder_near_the_plateau_end():
    # ff, code 11: up to 0.98, down to 0.46, a shoulder up to 0.58, down to -0.02 (of vreg)
    shoulder = [(0, -0.02), (0.3, 0.98), (0.55, 0.46), (0.7, 0.58), (1.0, -0.02)]
    t, ring = periodic(shoulder, 1 / 0.8e9)
    assert measure.frequency(measure.crossings(t, ring, 0.5, "rise")) == pytest.approx(1.6e9, rel=0.05)
    rises = divider.full_swing_rises(t, ring, 0.4, 0.6)
    assert measure.frequency(rises) == pytest.approx(0.8e9, rel=1e-6)
    assert divider.ring_state(rises, clock(0.8e9), F_IN) == "third"


def test_full_swing_rises_keep_a_ring_held_at_two_thirds():
    # ff, 1.35 V on a stiff supply: two full swings in three input cycles, to 0.84 and 0.96
    # and down to 0.02 and 0.28
    island = [(0, 0.02), (0.28, 0.84), (0.56, 0.28), (0.78, 0.96), (1.0, 0.02)]
    t, ring = periodic(island, 3 / F_IN)
    rises = divider.full_swing_rises(t, ring, 0.4, 0.6)
    # two rises in every period of three input cycles
    assert len(rises) == 16
    assert (rises[14] - rises[0]) / 7 == pytest.approx(3 / F_IN, rel=1e-6)
    assert divider.ring_state(rises, clock(0.8e9), F_IN) == "island"


def test_full_swing_rises_scale_with_the_levels():
    t = np.arange(0, 10e-9, 5e-12)
    ring = 1.2 * (0.5 + 0.5 * np.sin(2 * np.pi * 0.8e9 * t))
    assert len(divider.full_swing_rises(t, ring, 0.48, 0.72)) == 7
    # levels that the wave never leaves give no edge at all
    assert len(divider.full_swing_rises(t, ring, 0.01, 1.19)) == 7
    assert len(divider.full_swing_rises(t, ring, -0.1, 1.3)) == 0


def test_full_swing_rises_reject_garbled_input():
    t = np.arange(0, 10e-9, 5e-12)
    ring = 0.5 + 0.5 * np.sin(2 * np.pi * 0.8e9 * t)
    with pytest.raises(measure.MeasurementError):
        divider.full_swing_rises(t, ring, 0.6, 0.4)
    with pytest.raises(measure.MeasurementError):
        divider.full_swing_rises(t[:-1], ring, 0.4, 0.6)
    broken = ring.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        divider.full_swing_rises(t, broken, 0.4, 0.6)


def test_state_none_for_a_stopped_ring():
    assert divider.ring_state(np.array([]), np.array([]), F_IN) == "none"


def test_state_rejects_garbled_edges_and_input_rate():
    with pytest.raises(measure.MeasurementError):
        divider.ring_state(clock(F_IN / 3)[::-1], clock(F_IN / 3), F_IN)
    with pytest.raises(measure.MeasurementError):
        divider.ring_state(clock(F_IN / 3), clock(F_IN / 3), 0)


# LOCK EDGES

def fake_range(low, high, islands=()):
    calls = []

    def test(f_in):
        calls.append(f_in)
        return low <= f_in <= high or any(a <= f_in <= b for a, b in islands)
    return test, calls


def test_edges_found_on_both_sides_to_the_bisection_step():
    test, _ = fake_range(2.21e9, 2.61e9)
    low, low_bad, _ = divider.lock_edge(test, F_IN, -0.05, -0.03, 4)
    high, high_bad, _ = divider.lock_edge(test, F_IN, 0.05, 0.03, 4)
    assert low_bad < 2.21e9 <= low < 2.21e9 + 0.03 * F_IN / 16 + 1e6
    assert high_bad > 2.61e9 >= high > 2.61e9 - 0.03 * 2.6e9 / 16 - 1e6


def test_edge_bisects_below_the_first_step_when_it_fails():
    test, calls = fake_range(2.35e9, 2.45e9)
    low, bad, tried = divider.lock_edge(test, F_IN, -0.05, -0.03, 4)
    assert calls[0] == pytest.approx(2.28e9)
    assert 2.35e9 <= low < 2.35e9 + 0.12e9 / 16 + 1e6
    assert len(tried) == 5


def test_edge_ignores_an_island_beyond_the_first_failure():
    test, _ = fake_range(2.25e9, 2.55e9, islands=[(1.9e9, 2.1e9)])
    low, _, _ = divider.lock_edge(test, F_IN, -0.05, -0.03, 4)
    assert 2.25e9 <= low < 2.26e9


def test_edge_reports_a_range_that_never_ends():
    test, _ = fake_range(0, 1e12)
    good, bad, tried = divider.lock_edge(test, F_IN, 0.05, 0.03, 4, steps_max=3)
    assert bad is None and len(tried) == 3 and good > F_IN


def test_bench_edge_stops_one_step_past_the_limit():
    test, calls = fake_range(2.0e9, 2.9e9)
    low, bad, _ = divider.lock_edge(test, F_IN, -divider.FIRST_STEP, -divider.EDGE_STEP,
                                    divider.BISECTIONS, divider.OUTWARD_STEPS)
    high, high_bad, _ = divider.lock_edge(test, F_IN, divider.FIRST_STEP, divider.EDGE_STEP,
                                          divider.BISECTIONS, divider.OUTWARD_STEPS)
    assert bad is None and low == pytest.approx(2.166e9)
    assert high_bad is None and high == pytest.approx(2.646e9)
    assert len(calls) == 4


def test_bench_edge_bisects_once_past_the_limit():
    test, calls = fake_range(2.2e9, 2.55e9)
    low, bad, _ = divider.lock_edge(test, F_IN, -0.05, -0.05, 1, 2)
    high, high_bad, _ = divider.lock_edge(test, F_IN, 0.05, 0.05, 1, 2)
    assert low == pytest.approx(2.223e9) and bad == pytest.approx(2.166e9)
    assert high == pytest.approx(2.52e9) and high_bad == pytest.approx(2.583e9)
    assert len(calls) == 6


def test_edge_that_fails_at_the_limit_fails_the_row():
    test, calls = fake_range(2.3e9, 2.5e9)
    low, bad, _ = divider.lock_edge(test, F_IN, -0.05, -0.05, 0, 2)
    assert low == F_IN and bad == pytest.approx(2.28e9) and len(calls) == 1
    low, bad, _ = divider.lock_edge(test, F_IN, -0.05, -0.05, 1, 2)
    assert 2.3e9 <= low < 2.4e9 and len(calls) == 3


def test_edge_rejects_mixed_steps():
    test, _ = fake_range(2.2e9, 2.6e9)
    with pytest.raises(measure.MeasurementError):
        divider.lock_edge(test, F_IN, -0.05, 0.03, 4)
    with pytest.raises(measure.MeasurementError):
        divider.lock_edge(test, F_IN, 0, 0.03, 4)


# DECKS AND RUNS

def setup(tmp_path):
    return divider.Setup("tt", 1.8, 27.0, tmp_path / "header", tmp_path / "cells", tmp_path, False)


NAMES = ["v(vreg)", "v(vref)", "v(d3)", "v(xdiv3.n1)"]


def write_run(tmp_path, name, log_shifts, vref=0.6):
    t = np.linspace(0, 10e-9, 101)
    rows = np.column_stack([t, np.full_like(t, 1.2), np.full_like(t, vref), np.sin(t * 1e9), np.cos(t * 1e9)])
    header = "time " + " ".join(NAMES)
    np.savetxt(tmp_path / f"{name}.txt", rows, header=header, comments="")
    return "\n".join(f"@m.xdiv3.{device}.msky130_fd_pr__nfet_01v8_lvt[delvto] = {shift}"
                     for device, shift in zip(divider.RING_DEVICES, log_shifts))


def test_read_run_returns_waves_and_threshold_shifts(tmp_path):
    log = write_run(tmp_path, "run", [-0.01, 0.002, 0.004])
    t, wave, shifts = divider.read_run(setup(tmp_path), "run", log, NAMES)
    assert shifts == (-0.01, 0.002, 0.004)
    assert wave["v(vreg)"][0] == pytest.approx(1.2) and t.size == 101


def test_read_run_fails_without_its_shifts_or_its_file(tmp_path):
    log = write_run(tmp_path, "run", [0.0, 0.0, 0.0])
    with pytest.raises(SimulationError):
        divider.read_run(setup(tmp_path), "run", "\n".join(log.splitlines()[:2]), NAMES)
    with pytest.raises(SimulationError):
        divider.read_run(setup(tmp_path), "run", log + "\n" + log, NAMES)
    with pytest.raises(FileNotFoundError):
        divider.read_run(setup(tmp_path), "missing", log, NAMES)
    with pytest.raises(measure.MeasurementError):
        divider.read_run(setup(tmp_path), "run", log, NAMES[::-1])


def test_read_run_fails_when_the_bias_started_in_its_other_state(tmp_path):
    log = write_run(tmp_path, "run", [0.0, 0.0, 0.0], vref=1.21)
    with pytest.raises(SimulationError):
        divider.read_run(setup(tmp_path), "run", log, NAMES)


def test_window_measures_both_clocks_and_the_supply():
    t = np.arange(0, 40e-9, 10e-12)
    wave = {"v(xdiv3.n1)": 0.6 + 0.5 * np.sin(2 * np.pi * 0.8e9 * t),
            "v(d3)": 0.9 + 0.9 * np.sin(2 * np.pi * 0.8e9 * t),
            "v(vreg)": np.full_like(t, 1.2)}
    ring, d3, vreg = divider.window(t, wave, 20.1e-9, 40e-9, 1.8)
    assert vreg == pytest.approx(1.2)
    assert measure.frequency(ring) == pytest.approx(0.8e9, rel=1e-4)
    assert len(d3) == 15
    with pytest.raises(measure.MeasurementError):
        divider.window(t, wave, 50e-9, 60e-9, 1.8)



# RELEASE OF THE DIVIDE-BY-8

def square(t, rate, high, start=0.0):
    """A 0 to 1.8 V clock at `rate`, high for the share `high` of each period
    from `start`, low before it."""
    phase = ((t - start) * rate) % 1
    return np.where((t >= start) & (phase < high), 1.8, 0.0)


def release_wave(fb_rate, d3_high=0.69, release=divider.RELEASE_AT, stop=330e-9):
    t = np.arange(0, stop, 10e-12)
    ring = 0.6 + 0.6 * np.sin(2 * np.pi * 0.8e9 * t)
    wave = {"v(xdiv3.n1)": ring, "v(d3)": square(t, 0.8e9, d3_high), "v(vreg)": np.full_like(t, 1.2),
            "v(ph0)": square(t, 2 * fb_rate, 0.5, release + 1e-9) if fb_rate else np.zeros_like(t),
            "v(fb)": square(t, fb_rate, 0.5, release + 2e-9) if fb_rate else np.zeros_like(t)}
    return t, wave


def test_release_figures_of_a_divider_that_runs_at_100_mhz():
    found = divider.release_figures(*release_wave(100e6), 1.8)
    assert found["ring"] == "third"
    assert found["d3_high"] == pytest.approx(0.69, abs=0.01)
    assert found["ph0_hz"] == pytest.approx(200e6, rel=1e-3)
    assert found["fb_hz"] == pytest.approx(100e6, rel=1e-3)
    assert found["fb_divides"]


def test_release_figures_refuse_a_stopped_or_wrong_divider():
    stopped = divider.release_figures(*release_wave(0), 1.8)
    assert stopped["fb_hz"] == 0 and stopped["ph0_hz"] == 0 and not stopped["fb_divides"]
    by_ten = divider.release_figures(*release_wave(80e6), 1.8)
    assert by_ten["fb_hz"] == pytest.approx(80e6, rel=1e-3) and not by_ten["fb_divides"]
    by_four = divider.release_figures(*release_wave(200e6), 1.8)
    assert not by_four["fb_divides"]


def test_release_figures_read_d3_high_share_the_right_way_round():
    found = divider.release_figures(*release_wave(100e6, d3_high=0.31), 1.8)
    assert found["d3_high"] == pytest.approx(0.31, abs=0.01)


def test_release_figures_fail_on_a_short_or_missing_record():
    t, wave = release_wave(100e6, stop=205e-9)
    with pytest.raises(measure.MeasurementError):
        divider.release_figures(t, wave, 1.8)
    t, wave = release_wave(100e6)
    del wave["v(fb)"]
    with pytest.raises((measure.MeasurementError, KeyError)):
        divider.release_figures(t, wave, 1.8)

def element_names(text):
    return [line.split()[0] for line in text.splitlines()
            if line[:1].isalpha() and not line.startswith(("divider", "set", "option", "tran",
                                                           "wrdata", "print", "echo", "optran"))]


def test_deck_keeps_its_elements_for_every_run(tmp_path):
    one = divider.deck(setup(tmp_path), "a", 3, 50e-9, 2.3e9)
    two = divider.deck(setup(tmp_path), "b", 41, 80e-9, 2.5e9, temp=125)
    assert element_names(one) == element_names(two)
    assert "option temp=125" in two and "option temp" not in one
    # code 41 is 101001 from bit 0 up
    assert [line for line in two.splitlines() if line.startswith("vtrim")] == [
        "vtrim0 trim0 0 1.8", "vtrim1 trim1 0 0.0", "vtrim2 trim2 0 0.0",
        "vtrim3 trim3 0 1.8", "vtrim4 trim4 0 0.0", "vtrim5 trim5 0 1.8"]


def test_stiff_deck_puts_the_chain_first_in_the_ramp_run_order(tmp_path):
    text = divider.stiff_deck(setup(tmp_path), "s", 1.234, 50e-9, 2.4e9)
    chain = [name for name in element_names(text) if name.startswith("x")]
    assert chain == ["xinj", "xdiv3", "xdiv4"]
    assert "vsup vregs 0 1.23400" in text
    assert "xbias" not in text and "xldo" not in text


# OPERATING POINT

def test_log_with_a_singular_matrix_inside_completed_source_stepping_is_accepted():
    text = ("Note: Starting source stepping\nWarning: singular matrix:  check node xinj.gp\n"
            "Note: Source stepping completed\ndeck done\n")
    assert divider.accepted_log(text)


def test_log_with_a_singular_matrix_elsewhere_or_unfinished_is_refused():
    assert not divider.accepted_log("Warning: singular matrix:  check node x\ndeck done\n")
    assert not divider.accepted_log("Note: Starting source stepping\nWarning: singular matrix:  check node x\n"
                                    "Warning: source stepping failed\ndeck done\n")
    assert not divider.accepted_log("Note: Starting source stepping\nWarning: singular matrix:  check node x\n"
                                    "Note: Source stepping completed\n")
    assert not divider.accepted_log("Note: Starting source stepping\nNote: Source stepping completed\n"
                                    "Error: timestep too small\ndeck done\n")


def failing_run(message, log_text):
    def run(text, name, work):
        (Path(work) / f"{name}.log").write_text(log_text)
        raise SimulationError(message)
    return run


def test_run_deck_tells_a_failed_search_from_other_failures(tmp_path, monkeypatch):
    stepping = "Note: Starting source stepping\nWarning: singular matrix:  check node x\n"
    monkeypatch.setattr(divider, "run_ngspice", failing_run("x.sp: Warning: singular matrix",
                                                    stepping + "Warning: source stepping failed\ndeck done\n"))
    with pytest.raises(divider.OperatingPointError):
        divider.run_deck("deck", "x", tmp_path)
    monkeypatch.setattr(divider, "run_ngspice", failing_run("x.sp: Error: timestep too small", "deck done\n"))
    with pytest.raises(SimulationError) as caught:
        divider.run_deck("deck", "x", tmp_path)
    assert not isinstance(caught.value, divider.OperatingPointError)
    monkeypatch.setattr(divider, "run_ngspice", failing_run("x.sp: Warning: singular matrix",
                                                    stepping + "Note: Source stepping completed\ndeck done\n"))
    assert divider.run_deck("deck", "x", tmp_path).endswith("deck done\n")


# EARLY END OF A RUN

STEPPING_FAILED = ("Note: Starting source stepping\nWarning: singular matrix:  check node xinj.gp\n"
                   "Warning: source stepping failed\nNote: Transient op started\n")
START = "Initial Transient Solution\n----\nvdd    1.8\nvref    {}\nvreg    1.09\n"


def test_early_failure_finds_a_failed_search_and_a_false_start():
    assert isinstance(divider.early_failure(STEPPING_FAILED), divider.OperatingPointError)
    assert isinstance(divider.early_failure(START.format(1.21)), divider.StartError)
    assert isinstance(divider.early_failure(START.format(0.2)), divider.StartError)


def test_early_failure_passes_a_sound_or_unfinished_start():
    completed = STEPPING_FAILED.replace("Warning: source stepping failed", "Note: Source stepping completed")
    assert divider.early_failure(completed + START.format(0.6007)) is None
    assert divider.early_failure("Note: Starting source stepping\nWarning: singular matrix:  check node x\n") is None
    assert divider.early_failure("Initial Transient Solution\n----\nvdd    1.8\n") is None
    assert divider.early_failure("") is None


def fake_ngspice(monkeypatch, script):
    monkeypatch.setattr(spice, "NGSPICE", ("sh", "-c", script, "ngspice"))
    monkeypatch.setattr(spice, "WATCH_POLL", 0.05)


def test_run_ngspice_ends_a_run_whose_search_failed(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, f"printf '{STEPPING_FAILED}'; exec sleep 20")
    started = time.time()
    with pytest.raises(divider.OperatingPointError):
        divider.run_ngspice("deck", "x", tmp_path)
    assert time.time() - started < 10
    fake_ngspice(monkeypatch, f"printf '{START.format(1.21)}'; exec sleep 20")
    with pytest.raises(divider.StartError):
        divider.run_ngspice("deck", "x", tmp_path)
    assert time.time() - started < 20


def test_run_ngspice_names_a_failed_search_that_ends_between_looks(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, f"printf '{STEPPING_FAILED}'; exit 1")
    monkeypatch.setattr(spice, "WATCH_POLL", 5.0)
    with pytest.raises(divider.OperatingPointError):
        divider.run_ngspice("deck", "x", tmp_path)


def test_run_ngspice_returns_a_finished_log_and_refuses_a_bad_one(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, f"printf '{START.format(0.6)}'; sleep 0.2; echo deck done")
    assert divider.run_ngspice("deck", "x", tmp_path).endswith("deck done\n")
    assert (tmp_path / "x.sp").read_text() == "deck"
    fake_ngspice(monkeypatch, "echo deck done; exit 1")
    with pytest.raises(SimulationError):
        divider.run_ngspice("deck", "x", tmp_path)
    fake_ngspice(monkeypatch, "echo 'Error: timestep too small'; echo deck done")
    with pytest.raises(SimulationError):
        divider.run_ngspice("deck", "x", tmp_path)
    fake_ngspice(monkeypatch, "echo running")
    with pytest.raises(SimulationError):
        divider.run_ngspice("deck", "x", tmp_path)


# ISLANDS ON THE RAMP

def test_island_codes_take_the_nearest_window():
    law = [0.9 + 0.0073 * code for code in range(64)]
    rows = [(0.9 + 0.0125 * index, 1.30 <= 0.9 + 0.0125 * index <= 1.33) for index in range(48)]
    codes = divider.island_codes(law, rows)
    # windows at 1.300, 1.3125 and 1.325 V hold the codes from 1.29375 V up to 1.33125 V
    assert codes == list(range(54, 60))
    assert divider.island_codes(law, [(vreg, False) for vreg, _ in rows]) == []
    with pytest.raises(measure.MeasurementError):
        divider.island_codes(law, [])


def test_ramp_islands_find_a_ring_at_two_thirds():
    t = np.arange(0, 40e-9, 5e-12)
    rate = np.where(t < 20e-9, 0.8e9, 1.6e9)
    phase = np.cumsum(rate) * 5e-12
    wave = {"vreg": np.full_like(t, 1.2), "ring": 0.6 + 0.6 * np.sin(2 * np.pi * phase)}
    windows = [(t > end - 10e-9) & (t <= end) for end in (10e-9, 20e-9, 30e-9, 40e-9)]
    assert [flag for _, flag in divider.ramp_islands(t, wave, windows)] == [False, False, True, True]


# GATE OXIDE

CELLS = (Path(__file__).parent / "cases" / "divider_oxide_cells.sp").read_text()
TEST_CHAIN = (("xa", "buffer", ("vreg", "0", "tp", "mid")), ("xb", "stage", ("vdd", "0", "mid", "out")))


def test_oxide_devices_map_ports_and_skip_other_devices():
    devices = dict(divider.oxide_devices(CELLS, TEST_CHAIN))
    assert sorted(devices) == ["xa.xn", "xa.xp", "xb.xs"]
    every = dict(divider.oxide_devices(CELLS, TEST_CHAIN, models=None))
    assert sorted(every) == ["xa.xn", "xa.xp", "xb.xh", "xb.xs"]
    assert every["xb.xh"] == {"drain": "xb.mid", "gate": "mid", "source": "0", "body": "0"}
    assert devices["xa.xn"] == {"drain": "mid", "gate": "xa.g", "source": "0", "body": "0"}
    assert devices["xa.xp"] == {"drain": "mid", "gate": "xa.g", "source": "vreg", "body": "vreg"}
    assert devices["xb.xs"] == {"drain": "out", "gate": "xb.mid", "source": "vdd", "body": "vdd"}
    assert divider.oxide_nodes(list(devices.items())) == ["mid", "xa.g", "vreg", "out", "xb.mid", "vdd"]


def test_oxide_devices_of_the_project_cells():
    root = Path(__file__).resolve().parents[1] / "spice"
    text = "\n".join((root / f"{cell}.sp").read_text() for cell in ("injbuf", "div3", "tspc_div4"))
    devices = dict(divider.oxide_devices(text))
    assert devices["xdiv3.xlp1"] == {"drain": "xdiv3.n1", "gate": "xdiv3.g", "source": "vreg", "body": "vreg"}
    assert devices["xdiv4.xcbp"]["gate"] == "d3"
    assert len([name for name in devices if name.startswith("xdiv4.")]) == 46
    # the level shifter's thick-oxide pull-ups are not 1.8 V devices
    assert "xdiv3.xsp1" not in devices and "xdiv3.xsn1" in devices


def test_oxide_devices_refuse_garbled_netlists():
    with pytest.raises(measure.MeasurementError):
        divider.oxide_devices(CELLS, (("xa", "missing", ("a",)),))
    with pytest.raises(measure.MeasurementError):
        divider.oxide_devices(CELLS, (("xa", "buffer", ("vreg", "0", "tp")),))
    with pytest.raises(measure.MeasurementError):
        divider.oxide_devices(CELLS.replace("xn out g vss vss", "xn out g vss"), TEST_CHAIN)
    with pytest.raises(measure.MeasurementError):
        divider.oxide_devices(CELLS.replace("sky130_fd_pr__pfet_01v8 w=1", "inverter"), TEST_CHAIN)
    with pytest.raises(measure.MeasurementError):
        divider.oxide_devices(CELLS.replace(".ends stage", ""), TEST_CHAIN)
    with pytest.raises(measure.MeasurementError):
        divider.oxide_devices("+ w=1\n" + CELLS, TEST_CHAIN)


def load_gate(swing, vreg=1.4, drain_high=None):
    t = np.linspace(0, 2e-9, 401)
    gate = swing * np.sin(2 * np.pi * 2.4e9 * t)
    drain = (vreg / 2) * (1 + np.sin(2 * np.pi * 0.8e9 * t)) if drain_high is None else np.full_like(t, drain_high)
    return {"vreg": np.full_like(t, vreg), "g": gate, "n": drain}


LOAD = ("load", {"drain": "n", "gate": "g", "source": "vreg", "body": "vreg"})
DRIVER = ("driver", {"drain": "m", "gate": "h", "source": "0", "body": "0"})


def test_oxide_stress_of_a_load_gate_is_vreg_plus_the_swing():
    stress = divider.oxide_stress(load_gate(0.48), [LOAD])
    assert stress["load"][0] == pytest.approx(1.88, abs=2e-3)
    assert stress["load"][1] == "gate to source"
    # a drain held above the source sets the gate to drain pair instead
    stress = divider.oxide_stress(load_gate(0.3, drain_high=1.7), [LOAD])
    assert stress["load"] == (pytest.approx(2.0, abs=2e-3), "gate to drain")


def test_oxide_stress_sees_drain_to_source():
    waves = load_gate(0.3)
    waves["m"] = np.linspace(-0.1, 1.9, waves["n"].size)
    waves["h"] = np.full_like(waves["n"], 0.9)
    stress = divider.oxide_stress(waves, [DRIVER])
    assert stress["driver"] == (pytest.approx(1.9), "drain to source")


def test_worst_oxide_in_both_orders():
    waves = load_gate(0.5)
    waves["n"] = np.full_like(waves["n"], 1.0)
    waves["h"] = np.full_like(waves["n"], 0.9)
    waves["m"] = np.full_like(waves["n"], 1.85)
    for devices in ([LOAD, DRIVER], [DRIVER, LOAD]):
        name, volts, pair = divider.worst_oxide(divider.oxide_stress(waves, devices))
        assert name == "load" and volts == pytest.approx(1.9, abs=2e-3) and pair == "gate to source"
    waves["m"] = np.full_like(waves["n"], 1.95)
    waves["g"] = 0.9 * waves["g"]
    for devices in ([LOAD, DRIVER], [DRIVER, LOAD]):
        name, volts, pair = divider.worst_oxide(divider.oxide_stress(waves, devices))
        assert name == "driver" and volts == pytest.approx(1.95) and pair == "drain to source"


def test_oxide_stress_refuses_missing_or_garbled_waves():
    waves = load_gate(0.4)
    del waves["g"]
    with pytest.raises(measure.MeasurementError):
        divider.oxide_stress(waves, [LOAD])
    waves = load_gate(0.4)
    waves["g"][10] = np.nan
    with pytest.raises(measure.MeasurementError):
        divider.oxide_stress(waves, [LOAD])
    with pytest.raises(measure.MeasurementError):
        divider.worst_oxide({})


def test_vdd_domain_follows_channels_from_the_supply():
    text = "\n".join((Path(__file__).resolve().parents[1] / "spice" / f"{cell}.sp").read_text()
                     for cell in ("injbuf", "div3", "tspc_div4"))
    devices = divider.oxide_devices(text, models=None)
    high = divider.vdd_domain(devices)
    assert {"xdiv3.xsp1", "xdiv3.xsn1", "xdiv3.xsn2", "xdiv3.xtn", "xdiv3.xbp", "xdiv3.xon", "xdiv3.xop", "xdiv4.xcbp",
            "xdiv4.xs1in"} <= high
    assert not high & {"xdiv3.xlp1", "xdiv3.xdn1", "xdiv3.xan1", "xdiv3.xgn2", "xinj.xnp", "xinj.xld1"}
    assert len(high) == 46 + 10
    # without the thick-oxide pull-ups the level shifter's pull-downs lose their path to vdd
    assert "xdiv3.xsn1" not in divider.vdd_domain(divider.oxide_devices(text))


def test_vdd_domain_of_a_small_chain():
    devices = [("top", {"drain": "a", "gate": "g", "source": "vdd", "body": "vdd"}),
               ("middle", {"drain": "b", "gate": "g", "source": "a", "body": "vdd"}),
               ("bottom", {"drain": "b", "gate": "g", "source": "0", "body": "0"}),
               ("other", {"drain": "c", "gate": "b", "source": "0", "body": "0"}),
               ("load", {"drain": "c", "gate": "g", "source": "vreg", "body": "vreg"})]
    assert divider.vdd_domain(devices) == {"top", "middle", "bottom"}
    assert divider.vdd_domain(devices[::-1]) == {"top", "middle", "bottom"}
    assert divider.vdd_domain(devices, supply="vreg") == {"other", "load"}

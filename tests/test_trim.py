import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim  # noqa: E402
from measure import MeasurementError  # noqa: E402
from spice import SimulationError  # noqa: E402


# RING WINDOW

def window_rows(flags, start=0.8, step=0.01):
    return [(start + step * index, 1e-4 + 1e-7 * index, flag) for index, flag in enumerate(flags)]


def test_lock_window_takes_the_longest_run():
    flags = [False] * 5 + [True] * 3 + [False] * 4 + [True] * 11 + [False] * 6
    low, high, current = trim.lock_window(window_rows(flags))
    assert (low, high) == pytest.approx((0.92, 1.02))
    assert current == pytest.approx(1e-4 + 1e-7 * 17)


@pytest.mark.parametrize("flags", [[True] * 6 + [False] * 10, [False] * 10 + [True] * 6, [False] * 16])
def test_lock_window_at_a_ramp_end_or_nowhere_fails(flags):
    with pytest.raises(MeasurementError):
        trim.lock_window(window_rows(flags))


def test_lock_window_on_a_falling_supply_fails():
    rows = window_rows([False] * 3 + [True] * 4 + [False] * 3)
    rows[5], rows[6] = rows[6], rows[5]
    with pytest.raises(MeasurementError):
        trim.lock_window(rows)


# RING DELAY AGAINST ITS SUPPLY

def test_edge_phase_of_late_edges():
    period = 1 / 2.4e9
    edges = [k * 3 * period + 10e-12 for k in range(8)]
    assert trim.edge_phase(edges, period) == pytest.approx(2 * math.pi * 10e-12 / period)
    assert trim.edge_phase([edge - 20e-12 for edge in edges], period) == pytest.approx(-2 * math.pi * 10e-12 / period)


def test_delay_slope_across_a_phase_wrap():
    period = 1 / 2.4e9
    levels = [1.00 + 0.01 * index for index in range(12)]
    # 2 ps less delay every 10 mV, wrapping past half a period
    phases = [math.remainder(2 * math.pi * (215e-12 - 0.2e-9 * (vreg - 1.0)) / period, 2 * math.pi)
              for vreg in levels]
    slope = trim.delay_per_volt(list(zip(levels, phases)), 1.02, 1.09)
    assert slope == pytest.approx(-0.2e-9, rel=1e-6)


def test_delay_slope_from_too_few_or_empty_windows_fails():
    rows = [(1.0, 0.1), (1.01, 0.2), (1.02, math.nan), (1.03, 0.4)]
    with pytest.raises(MeasurementError):
        trim.delay_per_volt(rows, 1.0, 1.01)
    with pytest.raises(MeasurementError):
        trim.delay_per_volt(rows, 1.0, 1.03)


# REGULATOR LAW

def law_log(values):
    return "\n".join(f"code {code} {value}" for code, value in enumerate(values)) + "\n"


def test_regulator_law_read_in_code_order():
    values = [0.8 + 0.0125 * code for code in range(64)]
    assert trim.read_law(law_log(values)) == pytest.approx(values)
    assert trim.read_law(law_log(values[::-1])) == pytest.approx(values[::-1])


def test_regulator_law_with_a_missing_or_garbled_code_fails():
    values = [f"{0.8 + 0.0125 * code:.4e}" for code in range(64)]
    with pytest.raises(MeasurementError):
        trim.read_law(law_log(values[:63]))
    with pytest.raises(MeasurementError):
        trim.read_law(law_log(values) + "v(vreg) = 1.2\n")
    for garbled in ("nan?", "nan"):
        values[17] = garbled
        with pytest.raises(MeasurementError):
            trim.read_law(law_log(values))


# CODE CHOICE

LAW = [0.8 + 0.0125 * code for code in range(64)]


def test_code_nearest_the_window_middle():
    # middle 1.1525 V lies between code 28 (1.15) and code 29 (1.1625)
    assert trim.choose_code(LAW, 1.09, 1.215) == 28
    assert trim.choose_code(LAW, 1.10, 1.215) == 29
    assert trim.choose_code(LAW[::-1], 1.09, 1.215) == 63 - 28


def test_window_out_of_the_law_fails():
    with pytest.raises(SimulationError):
        trim.choose_code(LAW, 1.70, 1.75)
    with pytest.raises(SimulationError):
        trim.choose_code(LAW, 0.60, 0.65)


# LOWEST RUNNING CODE

def ramp_record(rates, vdd=1.8, step=10e-12):
    """d3 as a square wave at each window's rate (0 for a stopped ring) on a
    rising vreg, over consecutive 10 ns windows after the ramp's hold."""
    t = np.arange(0, trim.RAMP_HOLD + trim.RAMP_WINDOW * len(rates) + step / 2, step)
    index = np.clip(((t - trim.RAMP_HOLD) // trim.RAMP_WINDOW).astype(int), 0, len(rates) - 1)
    rate = np.array(rates, dtype=float)[index]
    phase = np.cumsum(rate) * step
    d3 = np.where(rate > 0, vdd * (np.sin(2 * math.pi * phase) > 0), 0.0)
    vreg = 0.7 + 0.5 * t / t[-1]
    return t, {"d3": d3, "vreg": vreg}


def test_toggle_rows_count_half_the_800_mhz_edges():
    t, wave = ramp_record([0, 200e6, 500e6, 800e6])
    rows = trim.toggle_rows(t, wave, 1.8)
    # the windows lie half a window apart, so every other one holds a single rate
    assert [flag for _, flag in rows[::2]] == [False, False, True, True]
    levels = [level for level, _ in rows]
    assert all(after > before for before, after in zip(levels, levels[1:]))


def flag_rows(flags, start=0.8, step=0.01):
    return [(start + step * index, flag) for index, flag in enumerate(flags)]


def test_toggle_floor_takes_the_unbroken_run_below_the_window():
    rows = flag_rows([False, True, False, True, True, True, True, False])
    assert trim.toggle_floor(rows, 0.86) == (pytest.approx(0.83), False)
    # the window's edge between two windows takes the lower one
    assert trim.toggle_floor(rows, 0.865) == (pytest.approx(0.83), False)
    assert trim.toggle_floor(flag_rows([True] * 5), 0.84) == (pytest.approx(0.80), True)


def test_toggle_floor_without_toggling_or_on_a_falling_supply_fails():
    with pytest.raises(MeasurementError):
        trim.toggle_floor(flag_rows([True, True, False, True]), 0.825)
    with pytest.raises(MeasurementError):
        trim.toggle_floor(flag_rows([True] * 4), 0.79)
    rows = flag_rows([True] * 4)
    rows[1], rows[2] = rows[2], rows[1]
    with pytest.raises(MeasurementError):
        trim.toggle_floor(rows, 0.83)


def test_lowest_code_reaching_a_level():
    assert trim.lowest_code(LAW, 0.9) == 8
    assert trim.lowest_code(LAW, 0.9001) == 9
    assert trim.lowest_code(LAW, 0.5) == 0
    with pytest.raises(MeasurementError):
        trim.lowest_code(LAW, 1.7)


def test_window_codes_on_a_dipping_law():
    assert trim.window_codes(LAW, 1.09, 1.215) == (24, 33)
    law = list(LAW)
    law[30] = 1.0      # a dip after a carry splits the run
    assert trim.window_codes(law, 1.09, 1.215) == (24, 29)
    with pytest.raises(MeasurementError):
        trim.window_codes(LAW, 1.70, 1.75)

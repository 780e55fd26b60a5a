import math
import sys
from pathlib import Path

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

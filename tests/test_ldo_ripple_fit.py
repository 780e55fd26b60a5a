import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ldo  # noqa: E402
from measure import MeasurementError  # noqa: E402
import spice  # noqa: E402
from spice import SimulationError  # noqa: E402

# RIPPLE FIT

GRID = np.arange(0, 1.15e-6 + 16e-12, 32e-12)


def tone(amplitude, phase=0.7, frequency=1e6):
    return amplitude * np.sin(2 * np.pi * frequency * GRID + phase)


def start_drift():
    # vreg settling after the ring's start, 2.5 mV with 135 ns, as in the quiet run at ss
    return 1.32 + 2.5e-3 * np.exp(-(GRID - 0.15e-6) / 135e-9)


def test_sine_on_a_ramp():
    level = 1.1 + 3e-3 * GRID / 1.15e-6 + tone(0.5e-3)
    assert ldo.tone_amplitude(GRID, level, 0.15e-6) == pytest.approx(0.5e-3, rel=0.02)


def test_amplitude_scales_with_a_cosine():
    assert ldo.tone_amplitude(GRID, 1.2 + tone(1e-3, np.pi / 2), 0.15e-6) == pytest.approx(1e-3, rel=0.02)


def test_other_frequencies_are_rejected():
    level = 1.2 + tone(5e-3, 0.1, 800e6) + tone(2e-3, 0.4, 100e6)
    assert ldo.tone_amplitude(GRID, level, 0.15e-6) < 0.05e-3


def test_window_shorter_than_a_period_or_garbled_fails():
    with pytest.raises(MeasurementError):
        ldo.tone_amplitude(GRID, tone(1e-3), 0.2e-6)
    level = tone(1e-3)
    level[500] = np.nan
    with pytest.raises(MeasurementError):
        ldo.tone_amplitude(GRID, level, 0.15e-6)


def runs(vreg_quiet, vreg, supply=20e-3, quiet_supply=0.0):
    return (GRID, vreg_quiet, 1.71 + tone(quiet_supply, 0.0)), (GRID, vreg, 1.71 + tone(supply, 0.0))


def test_ripple_is_the_difference_of_the_two_runs():
    drift = start_drift()
    found = ldo.ripple_figures(*runs(drift, drift + tone(0.45e-3, 1.4)))
    assert found["ripple_mv"] == pytest.approx(0.45, rel=0.02)
    assert found["supply_ripple_mv"] == pytest.approx(20, rel=0.01)
    # the drift alone reads as a tone, so the rippled run by itself reads high
    assert found["ripple_quiet_mv"] > 0.1
    assert found["ripple_raw_mv"] > found["ripple_mv"] + 0.1


@pytest.mark.parametrize("case", [dict(supply=0.0), dict(supply=10e-3), dict(quiet_supply=20e-3)])
def test_supply_without_its_ripple_or_a_rippled_quiet_run_fails(case):
    drift = start_drift()
    with pytest.raises(MeasurementError):
        ldo.ripple_figures(*runs(drift, drift + tone(0.45e-3), **case))


def test_runs_on_different_grids_fail():
    drift = start_drift()
    quiet, rippled = runs(drift, drift)
    with pytest.raises(MeasurementError):
        ldo.ripple_figures((quiet[0][:-1], quiet[1][:-1], quiet[2][:-1]), rippled)


# DECK FIGURES

LOG = """Circuit: pecsamp ldo
vref_v = 0.6016
loop_gain_db_stopped       =  6.640000e+01
own_ua = 41.5
own_ua = 42.2
"""


def test_figures_read_the_last_of_each():
    found = ldo.read_figures(LOG, ["vref_v", "loop_gain_db_stopped", "own_ua"])
    assert found == {"vref_v": pytest.approx(0.6016), "loop_gain_db_stopped": pytest.approx(66.4),
                     "own_ua": pytest.approx(42.2)}


@pytest.mark.parametrize("log", [LOG.replace("vref_v = 0.6016", ""), LOG.replace("0.6016", "nan"),
                                 LOG.replace("0.6016", "failed")])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(MeasurementError):
        ldo.read_figures(log, ["vref_v", "own_ua"])


def test_parameters_set_once_or_fail():
    text = ".param SUPPLY=1.8\n.param T0=0 T1=1\n"
    assert spice.set_parameters(text, {"T1": 0, "SUPPLY": 1.71}, "deck") == ".param SUPPLY=1.71\n.param T0=0 T1=0\n"
    with pytest.raises(SimulationError):
        spice.set_parameters(text, {"T7": 1}, "deck")


# DIVIDER THROUGH THE RIPPLE RUN

STEP = 25e-12
RATE = 800e6


def square(t, rate, stop=None):
    wave = np.where(np.sin(2 * np.pi * rate * t + 0.3) > 0, 1.8, 0.0)
    if stop is not None:
        wave[t > stop] = 0.0
    return wave


def divider_record(d3_rate=RATE, ring_rate=RATE, d3_stop=None, slip_at=None):
    t = np.arange(0, 1.15e-6 + STEP / 2, STEP)
    shifted = t if slip_at is None else np.where(t > slip_at, t + 1 / 2.4e9, t)
    d3 = square(shifted, d3_rate, d3_stop)
    ring = square(shifted, ring_rate) - 0.9
    return t, d3, ring


def test_divider_on_every_cycle():
    assert ldo.divides_throughout(*divider_record(), 1.8, 0.15e-6, 1.15e-6)


@pytest.mark.parametrize("case", [dict(d3_stop=1.0e-6), dict(ring_rate=2 * RATE), dict(d3_rate=RATE * 2 / 3),
                                  dict(d3_rate=RATE / 2), dict(slip_at=0.6e-6), dict(d3_rate=RATE * 1.002)])
def test_divider_that_stops_slips_or_runs_off_rate_fails(case):
    assert not ldo.divides_throughout(*divider_record(**case), 1.8, 0.15e-6, 1.15e-6)


def test_short_or_garbled_divider_record_fails():
    t, d3, ring = divider_record()
    keep = t < 1.0e-6
    with pytest.raises(MeasurementError):
        ldo.divides_throughout(t[keep], d3[keep], ring[keep], 1.8, 0.15e-6, 1.15e-6)
    d3[100] = np.nan
    with pytest.raises(MeasurementError):
        ldo.divides_throughout(t, d3, ring, 1.8, 0.15e-6, 1.15e-6)

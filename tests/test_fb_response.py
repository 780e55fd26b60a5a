import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import fb_response  # noqa: E402
import measure  # noqa: E402

PS = 1e-12
NS = 1e-9
F_DCO = 2.4e9
STEP = 1.6e6
STEP_AT = 50 * NS
TSPC_DELAY = 300 * PS
SLOPE = STEP / F_DCO        # lead gained a second after the step


def tank_edges(step):
    """Rising edges of a DCO at F_DCO that steps by `step` at STEP_AT, at once."""
    stop = STEP_AT + fb_response.RECORD
    before = np.arange(1, int(STEP_AT * F_DCO) + 1) / F_DCO
    count = int(stop * (F_DCO + step))
    cycles = np.arange(before.size + 1, count)
    after = STEP_AT + (cycles - STEP_AT * F_DCO) / (F_DCO + step)
    return np.concatenate([before, after[after < stop]])


def edges(step, lag, tau, delay=0.0):
    """Tank, d3 and fb edges of one run: d3 on every third tank edge behind a
    fixed delay and a lag that approaches `lag` with `tau` after the step."""
    tank = tank_edges(step)
    d3 = tank[::3] + delay
    since = np.clip(d3 - STEP_AT, 0, None)
    d3 = d3 + lag * (1 - np.exp(-since / tau))
    return {"tank": tank, "d3": d3, "fb": d3[::8] + TSPC_DELAY}


def found(lag=0.8 * PS, tau=2 * NS, step=STEP, delay=0.0):
    return fb_response.response(edges(0.0, 0.0, tau, delay), edges(step, lag, tau, delay), STEP_AT, F_DCO)


# KNOWN ANSWERS

def test_lag_of_a_known_ring():
    result = found()
    assert result.frequency_step == pytest.approx(STEP, rel=0.01)
    assert result.lag == pytest.approx(0.8 * PS, rel=0.03)
    assert result.tau == pytest.approx(2 * NS, rel=0.1)
    assert result.lag_per_hz == pytest.approx(0.8 * PS / STEP, rel=0.04)
    assert abs(result.tank_lag) < 0.05 * PS


def test_twice_the_lag_reads_twice():
    assert found(lag=1.6 * PS).lag == pytest.approx(2 * found().lag, rel=0.03)


def test_a_slower_ring_reads_its_time_constant():
    assert found(tau=6 * NS).tau == pytest.approx(6 * NS, rel=0.1)


def test_fb_ahead_reads_a_negative_lag():
    result = found(lag=-0.8 * PS)
    assert result.lag == pytest.approx(-0.8 * PS, rel=0.03)
    assert result.lag_per_hz < 0


def test_fb_lags_follow_the_d3_lag():
    # fb is read against the DCO's phase at its own edge, so the lead gained
    # over the dividers' delay adds to its lag
    result = found()
    expected = 0.8 * PS * (1 - np.exp(-(result.fb_times - TSPC_DELAY) / (2 * NS))) + SLOPE * TSPC_DELAY
    assert np.allclose(result.fb_lags, expected, atol=0.02 * PS)


def test_the_ring_delay_adds_the_lead_gained_over_it():
    # the model's ring edges fall on the DCO's phase, so a transistor ring
    # that follows its tank edge by a delay lags the model by the lead gained
    assert found(delay=300 * PS).lag == pytest.approx(0.8 * PS + SLOPE * 300 * PS, rel=0.05)


def test_a_ring_that_follows_at_once_reads_no_lag():
    result = found(lag=0.0)
    assert result.lag == 0.0
    assert result.lag_per_hz == 0.0


# BAD INPUT

def test_a_step_that_lowers_the_frequency_fails():
    with pytest.raises(measure.MeasurementError, match="does not raise"):
        found(step=-STEP)


def test_runs_that_differ_before_the_step_fail():
    held, stepped = edges(0.0, 0.0, 2 * NS), edges(STEP, 0.8 * PS, 2 * NS)
    stepped["fb"] = stepped["fb"] + np.where(stepped["fb"] < STEP_AT, 1 * PS, 0.0)
    with pytest.raises(measure.MeasurementError, match="differ before the step"):
        fb_response.response(held, stepped, STEP_AT, F_DCO)


def test_a_slipped_ring_fails():
    held, stepped = edges(0.0, 0.0, 2 * NS), edges(STEP, 0.8 * PS, 2 * NS)
    stepped["d3"] = np.where(stepped["d3"] > STEP_AT + 10 * NS, stepped["d3"] - 3 / F_DCO, stepped["d3"])
    with pytest.raises(measure.MeasurementError, match="drift apart"):
        fb_response.response(held, stepped, STEP_AT, F_DCO)


def test_a_record_that_ends_at_the_step_fails():
    held, stepped = edges(0.0, 0.0, 2 * NS), edges(STEP, 0.8 * PS, 2 * NS)
    for run in (held, stepped):
        run["d3"] = run["d3"][run["d3"] < STEP_AT + 3 * NS]
    with pytest.raises(measure.MeasurementError, match="too few"):
        fb_response.response(held, stepped, STEP_AT, F_DCO)


def test_no_edges_before_the_step_fails():
    held, stepped = edges(0.0, 0.0, 2 * NS), edges(STEP, 0.8 * PS, 2 * NS)
    for run in (held, stepped):
        run["fb"] = run["fb"][run["fb"] > STEP_AT]
    with pytest.raises(measure.MeasurementError, match="before the step"):
        fb_response.response(held, stepped, STEP_AT, F_DCO)


def test_a_missing_wave_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        fb_response.read_edges(tmp_path / "held.txt", 1.8)


def test_a_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("0 0 0 0 0 0\n1e-12 0.1 1e-12 x 1e-12 0\n")
    with pytest.raises(measure.MeasurementError):
        fb_response.read_edges(path, 1.8)

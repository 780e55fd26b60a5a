import argparse
import dataclasses
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from spice import ROOT, SimulationError  # noqa: E402

RATIO = 24                  # DCO cycles an fb cycle
BAND_BITS = 5
FINE_UNITS = 128
TRIM_BITS = 6
STEP_UNITS = 8              # the acquisition gear's proportional kick
LINE_EDGE = 50e-12
# The held run takes out the start-up, so the step need not wait for the
# regulator to settle. At tt a step at 106 ns put fb 0.71 to 0.80 ps behind
# the DCO's phase, and one at 206 ns 0.76 to 0.85 ps.
STEP_AT = 106e-9
RECORD = 40e-9              # after the step
# The first ring edge after the step still carries the lines' own edges,
# which kick the tank's phase before the ring can follow.
FIT_FROM = 1.5e-9
SAME_BEFORE = 0.05e-12      # both runs must agree this well before the step
MIN_LAG = 0.2e-12           # a lag below this is read as none
TAU_RANGE = (0.3e-9, 200e-9)
VECTORS = ["vd", "d3", "fb"]


# DECK
# The whole analog top at fixed band and trim, with the fine lines that the
# step moves driven by kit inverters as in the loop, and the coil and output
# load outside. One run steps the lines, the other holds them, and both
# carry the same breakpoints so that their time steps agree up to the step.

def bus(name, count):
    return [f"{name}{index}" for index in range(count)]


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def subckt_ports(path, name):
    text = Path(path).read_text()
    found = re.search(rf"^\.subckt\s+{name}\b(.*?)^(?!\+)", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if found is None:
        raise SimulationError(f"{path} has no subcircuit {name}")
    return [word for word in found.group(1).replace("\n+", " ").split() if "=" not in word]


def deck(corner, cells, band, preset, trim, stepped, step_at=STEP_AT, units=STEP_UNITS):
    vdd = corner.vdd
    stop = step_at + RECORD
    levels = {f"band{bit}": level for bit, level in enumerate(bits(band, BAND_BITS))}
    levels.update({f"trim{bit}": level for bit, level in enumerate(bits(trim, TRIM_BITS))})
    levels.update({f"fine{unit}": int(unit < preset) for unit in range(FINE_UNITS)})
    levels.update({"dith0": 0, "dith1": 0, "en": 1, "ref": 0, "div_reset": 0})
    moved = range(preset, preset + units)
    sources = [f"v{name} {name} 0 {vdd * level}" for name, level in levels.items()
               if not name.startswith("fine") or int(name[4:]) not in moved]
    # an inverter drives each moved line, so its input falls to raise the code
    after = 0 if stepped else vdd
    for unit in moved:
        sources.append(f"vin{unit} in{unit} 0 pwl(0 {vdd} {step_at:.5e} {vdd} {step_at + LINE_EDGE:.5e} {after})")
        sources.append(f"xdrv{unit} in{unit} 0 0 vdd vdd fine{unit} sky130_fd_sc_hd__inv_1")
    ports = subckt_ports(ROOT / "spice/pecsamp_analog.sp", "pecsamp_analog")
    known = {"vss": "0", **{port: port for port in levels},
             **{port: port for port in ("vdd", "coilp", "coiln", "clk_out", "bbpd_out", "ph0", "ph1", "fb")}}
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise SimulationError(f"pecsamp_analog has ports this bench does not know: {unknown}")
    words = [known[port] for port in ports]
    instance = "xip " + "\n+ ".join(" ".join(words[k:k + 16]) for k in range(0, len(words), 16)) + " pecsamp_analog"
    loads = [f"xload_{name} {name} 0 0 vdd vdd {name}_in sky130_fd_sc_hd__buf_1" for name in ("fb", "ph0", "ph1")]
    return f"""pecsamp fb response: {STEP_UNITS if stepped else 0} fine units at {step_at * 1e9:.1f} ns at {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {ROOT / "spice/pecsamp_analog.sp"}
.include {ROOT / "spice/coil_pi.sp"}
.include {cells}

* SUPPLY AND CODES
vdd vdd 0 {vdd}
{chr(10).join(sources)}

* IP, COIL AND LOADS
{instance}
xcoil coilp coiln vdd coil_pi
cload clk_out 0 150f
{chr(10).join(loads)}

* start-up kick, with vreg at the regulator's own operating point as in the in-lock run
.ic v(coilp)={vdd + 0.0005} v(coiln)={vdd - 0.0005}

.control
set num_threads=1
set numdgt=12
option method=trap
save coilp coiln xip.d3 fb
tran 8p {stop * 1e9:.2f}n 0 8p
let vd = v(coilp) - v(coiln)
wrdata {"stepped" if stepped else "held"}.txt vd v(xip.d3) v(fb)
echo deck done
.endc
.end
"""


# RESPONSE
# Both runs are the same circuit up to the step, so the lead of the stepped
# run's edges over the held run's is the step's own effect, with the start-up
# of tank, ring and regulator taken out. An ideal edge follows the DCO's
# phase, so its lead is the tank's at the same instant, and the lag is what
# an edge falls behind that. The fit uses d3, because the model's d3 edges
# fall on the DCO's phase. fb also carries the lead gained over the dividers'
# delay.

@dataclass
class Response:
    lag: float            # s, d3 behind the ideal once settled
    tau: float            # s, time constant of the lag
    lag_per_hz: float     # s a Hz of DCO step
    frequency_step: float  # Hz, settled DCO step at the tank
    tank_lag: float       # s, the tank's own lag against its settled step
    times: np.ndarray     # s after the step, of each d3 edge
    lags: np.ndarray      # s
    fb_times: np.ndarray
    fb_lags: np.ndarray
    cpu: float


def leads(held, stepped, step_at, name):
    """Lead of each stepped edge over the held run's edge of the same number,
    from the last edge before the step on. The runs must agree before it."""
    held, stepped = np.asarray(held, dtype=float), np.asarray(stepped, dtype=float)
    count = min(held.size, stepped.size)
    before = np.flatnonzero(held[:count] < step_at)
    if before.size < 2:
        raise measure.MeasurementError(f"the {name} has fewer than two edges before the step")
    first = before[-1]
    if np.max(np.abs(held[:first + 1] - stepped[:first + 1])) > SAME_BEFORE:
        raise measure.MeasurementError(f"the {name} edges of the two runs differ before the step")
    period = np.median(np.diff(held[:first + 1]))
    lead = held[first:count] - stepped[first:count]
    if np.any(np.abs(lead) > period / 4):
        raise measure.MeasurementError(f"the {name} edges of the two runs drift apart by more than a quarter period")
    return held[first:count], lead


def lag_curve(times, tau, lag):
    return lag * (1 - np.exp(-times / tau))


def fit_lag(times, lags):
    """Settled lag and its time constant, from the lag of each d3 edge after
    the step, as a first-order approach that starts at the step. The fit runs
    in ns and ps, where both unknowns are near 1."""
    times, lags = np.asarray(times, dtype=float), np.asarray(lags, dtype=float)
    if times.size < 8 or not np.all(np.isfinite(lags)):
        raise measure.MeasurementError(f"{times.size} edges after the step, too few to fit")
    end = lags[-times.size // 4:].mean()
    if abs(end) < MIN_LAG:
        return 0.0, 0.0
    best = None
    for tau in (1.0, 5.0, 20.0):
        try:
            found, _ = curve_fit(lag_curve, times * 1e9, lags * 1e12, p0=(tau, end * 1e12),
                                 bounds=([TAU_RANGE[0] * 1e9, -1e3], [TAU_RANGE[1] * 1e9, 1e3]))
        except RuntimeError:
            continue
        residual = float(np.sum((lag_curve(times * 1e9, *found) - lags * 1e12) ** 2))
        if best is None or residual < best[0]:
            best = (residual, found)
    if best is None:
        raise measure.MeasurementError("no first-order lag fits the d3 record")
    tau, lag = best[1]
    return float(lag) * 1e-12, float(tau) * 1e-9


def response(held, stepped, step_at, f_dco):
    """The lag of the ring's output d3 behind the DCO's phase after the step,
    fitted, with the lag of fb at its own edges, from the tank, d3 and fb
    edges of the held and stepped runs (s). f_dco is the held run's
    frequency before the step."""
    tank_times, tank_lead = leads(held["tank"], stepped["tank"], step_at, "tank")
    late = tank_times > tank_times[-1] - RECORD / 2
    slope = np.polyfit(tank_times[late], tank_lead[late], 1)
    frequency_step = float(slope[0]) * f_dco
    if not frequency_step > 0:
        raise measure.MeasurementError(f"the step does not raise the DCO's frequency: {frequency_step:.3e} Hz")
    # the tank's own lag: how far its lead stays behind its settled slope
    tank_lag = -float(np.polyval(slope, step_at))

    def lags(name):
        times, lead = leads(held[name], stepped[name], step_at, name)
        after = times > step_at + FIT_FROM
        return times[after] - step_at, np.interp(times[after], tank_times, tank_lead) - lead[after]

    times, d3_lags = lags("d3")
    lag, tau = fit_lag(times, d3_lags)
    fb_times, fb_lags = lags("fb")
    return Response(lag, tau, lag / frequency_step, frequency_step, tank_lag, times, d3_lags, fb_times, fb_lags,
                    0.0)


def read_edges(path, vdd):
    t, wave = measure.read_wrdata(path, VECTORS)
    # tspc_div4 steps on the falling edge of d3, so that edge carries the lag to fb
    found = {"d3": measure.crossings(t, wave["d3"], vdd / 2, "fall"), "fb": measure.crossings(t, wave["fb"], vdd / 2, "rise")}
    found["tank"] = measure.crossings(t, wave["vd"], 0.0, "rise")
    return found


def run_pair(corner, band, preset, trim, step_at=STEP_AT):
    """Held and stepped runs side by side. Returns their edges, the held
    run's DCO frequency before the step and the CPU seconds."""
    cells = spice.stdcell_library(["buf_1", "inv_1"], corner.work)

    def one(stepped):
        name = "stepped" if stepped else "held"
        _, cpu = spice.run(deck(corner, cells, band, preset, trim, stepped, step_at), f"fb_response_{name}",
                           corner.work)
        return read_edges(corner.work / f"{name}.txt", corner.vdd), cpu

    (held, cpu_held), (stepped, cpu_stepped) = spice.side_by_side([lambda: one(False), lambda: one(True)], 2)
    window = held["tank"][(held["tank"] > step_at - 20e-9) & (held["tank"] < step_at)]
    return held, stepped, measure.frequency(window), cpu_held + cpu_stepped


def fb_response(corner, band, preset, trim, step_at=STEP_AT):
    """The lag of fb behind the DCO's own phase after a step of the fine
    bank, at the corner's band, preset and trim code, in a folder of its own
    under the corner's."""
    corner = dataclasses.replace(corner, work=corner.work / "fb_response")
    corner.work.mkdir(exist_ok=True)
    held, stepped, f_dco, cpu = run_pair(corner, band, preset, trim, step_at)
    found = dataclasses.replace(response(held, stepped, step_at, f_dco), cpu=cpu)
    print_response(found)
    return found


def print_response(found):
    for name, times, lags in (("d3", found.times[::4], found.lags[::4]), ("fb", found.fb_times, found.fb_lags)):
        print(f"# {name} behind the DCO's phase after the step (ns: ps): "
              + " ".join(f"{time * 1e9:.1f}: {lag * 1e12:.2f}" for time, lag in zip(times, lags)))
    print(f"fb_step_khz = {found.frequency_step / 1e3:.1f}")
    print(f"fb_tank_lag_ps = {found.tank_lag * 1e12:.2f}")
    print(f"fb_lag_ps = {found.lag * 1e12:.2f}")
    print(f"fb_lag_tau_ns = {found.tau * 1e9:.2f}")
    print(f"fb_lag_ps_per_mhz = {found.lag_per_hz * 1e18:.3f}")
    print(f"fb_response_cpu_s = {found.cpu:.1f}")


def main():
    parser = argparse.ArgumentParser(description="lag of fb behind the DCO's phase after a fine-bank step")
    parser.add_argument("band", type=int)
    parser.add_argument("preset", type=int)
    parser.add_argument("trim", type=int)
    parser.add_argument("--step-at", type=float, default=STEP_AT * 1e9, help="ns")
    options = parser.parse_args()
    fb_response(spice.Corner.from_environment(), options.band, options.preset, options.trim, options.step_at * 1e-9)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError, FileNotFoundError) as error:
        print(f"fb_response: {error}", file=sys.stderr)
        sys.exit(1)

import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from trim import divides_by_three, trim_search  # noqa: E402
from measure import MeasurementError  # noqa: E402
from spice import ROOT, SimulationError  # noqa: E402

F_TARGET = 2.4e9
BAND_BITS = 5
TRIM_BITS = 6
OFFSETS = (50e6, 100e6)

# main run, as written in benches/spur.sp
STEP = "8.33p"  # 50 points a 2.4 GHz cycle
SETTLE = 5e-9
RECORD = 150e-9
RUN_STOP = SETTLE + RECORD
SWING_SPAN = 20e-9
SWING_TOLERANCE = 0.05
RECORD_VECTORS = ["clk_out", "tank", "fine64", "d3", "ring", "fb", "ref", "vreg"]


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


# SPECTRUM

BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
RESAMPLE_STEP = 4e-12
HALF_WIDTH = 3
CARRIER_GUARD = 4.5


def blackman_harris(count):
    phase = 2 * np.pi * np.arange(count) / count
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def resample(t, v, times):
    """Cubic Lagrange interpolation through the four samples around each
    point. Linear interpolation would leave an error that follows the
    simulator's step pattern, which repeats with the reference edges and so
    lands on the offsets being measured."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.asarray(times, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise MeasurementError(f"need equal flat lists of four or more samples, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("the record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase through the record")
    if times.size == 0 or times[0] < t[0] or times[-1] > t[-1]:
        raise MeasurementError(f"points from {times[0]:.4e} to {times[-1]:.4e} s lie outside the "
                               f"record from {t[0]:.4e} to {t[-1]:.4e} s")
    index = np.clip(np.searchsorted(t, times, side="right") - 2, 0, t.size - 4)
    nodes = np.stack([t[index + k] for k in range(4)])
    values = np.stack([v[index + k] for k in range(4)])
    result = np.zeros_like(times)
    for j in range(4):
        weight = np.ones_like(times)
        for m in range(4):
            if m != j:
                weight *= (times - nodes[m]) / (nodes[j] - nodes[m])
        result += weight * values[j]
    return result


@dataclass(frozen=True)
class Sidebands:
    carrier: float
    lower: dict
    upper: dict

    def worst(self, offset):
        return max(self.lower[offset], self.upper[offset])


def sidebands(t, v, start, length, offsets, step=RESAMPLE_STEP, half_width=HALF_WIDTH):
    """Levels in dBc of the lower and upper sidebands at each offset from the
    strongest tone of v over [start, start + length].

    The record is resampled on a uniform grid and windowed with a four-term
    Blackman-Harris window (sidelobes at -92 dB, main lobe 4 bins either
    side). Carrier and sidebands are each the power summed over 2 * half_width
    + 1 bins, which holds their whole main lobe whatever their position
    between bins, so the ratio needs no scalloping correction."""
    if length <= 0 or step <= 0 or half_width < 1:
        raise MeasurementError(f"length, step and half_width must be positive: {length}, {step}, {half_width}")
    count = int(round(length / step))
    times = start + step * np.arange(count)
    samples = resample(t, v, times)
    resolution = 1 / (count * step)

    offsets = list(offsets)
    for offset in offsets:
        if offset / resolution < half_width + CARRIER_GUARD:
            raise MeasurementError(f"{length * 1e9:.1f} ns cannot separate {offset / 1e6:.1f} MHz "
                                   f"from the carrier (bins of {resolution / 1e6:.2f} MHz)")

    power = np.abs(np.fft.rfft((samples - samples.mean()) * blackman_harris(count))) ** 2
    lowest = half_width + 2
    peak = lowest + int(np.argmax(power[lowest:-lowest]))
    if power[peak] <= 0:
        raise MeasurementError("the record holds no tone")

    # carrier between bins, from the three bins around the peak in dB
    left, centre, right = np.log(power[peak - 1:peak + 2])
    curvature = left - 2 * centre + right
    shift = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    carrier = (peak + shift) * resolution

    def band_power(frequency):
        middle = int(round(frequency / resolution))
        if middle - half_width < 1 or middle + half_width >= power.size:
            raise MeasurementError(f"{frequency / 1e9:.4f} GHz lies outside the spectrum")
        return float(np.sum(power[middle - half_width:middle + half_width + 1]))

    reference = band_power(carrier)
    lower, upper = {}, {}
    for offset in offsets:
        lower[offset] = 10 * math.log10(max(band_power(carrier - offset), 1e-300) / reference)
        upper[offset] = 10 * math.log10(max(band_power(carrier + offset), 1e-300) / reference)
    return Sidebands(carrier, lower, upper)


def swing_change(t, v, start, stop, span=SWING_SPAN):
    """Rms swing of v over the first span of [start, stop] relative to the
    last span, less one."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("the record holds a value that is not finite")
    if span <= 0 or 2 * span > stop - start:
        raise MeasurementError(f"two spans of {span * 1e9:.1f} ns do not fit in "
                               f"{(stop - start) * 1e9:.1f} ns")
    if t.size < 2 or t[0] > start or t[-1] < stop:
        raise MeasurementError(f"the record does not cover {start:.4e} to {stop:.4e} s")

    def rms(begin):
        inside = (t >= begin) & (t <= begin + span)
        if np.count_nonzero(inside) < 8:
            raise MeasurementError(f"fewer than 8 samples from {begin:.4e} s")
        times = t[inside]
        return math.sqrt(np.trapezoid(v[inside] ** 2, times) / (times[-1] - times[0]))

    first, last = rms(start), rms(stop - span)
    if last <= 0:
        raise MeasurementError("the record ends with no swing")
    return first / last - 1


def toggle_step(edges, rises, falls, guard=1e-9):
    """Frequency step in Hz that the toggling line makes, positive when the
    line high runs faster. Each stretch between line edges, less a guard after
    each edge, gives a mean frequency, and comparing every stretch with the mean
    of its two neighbours cancels a drift that is linear in time."""
    edges = np.asarray(edges, dtype=float)
    marks = sorted([(float(time), 1) for time in rises] + [(float(time), -1) for time in falls])
    if len(marks) < 4:
        raise MeasurementError(f"{len(marks)} line edges, the step needs at least four")
    if any(first[1] == second[1] for first, second in zip(marks, marks[1:])):
        raise MeasurementError("the line edges do not alternate between rising and falling")
    stretches = []
    for (start, level), (end, _) in zip(marks, marks[1:]):
        inside = edges[(edges >= start + guard) & (edges <= end)]
        if inside.size < 4:
            raise MeasurementError(f"only {inside.size} carrier edges between {start:.4e} and {end:.4e} s")
        stretches.append((measure.frequency(inside), level))
    steps = [level * (f - (before + after) / 2)
             for (before, _), (f, level), (after, _) in zip(stretches, stretches[1:], stretches[2:])]
    return float(np.mean(steps))


# RUN FOLDER

def link_inputs(corner):
    """The main deck includes its inputs by names of its own, so that it also
    runs by hand from a folder laid out the same way."""
    spice.stdcell_library(["buf_1", "buf_2", "inv_1"], corner.work)
    spice.link_inputs(corner.work, (("spur_header.inc", corner.header), ("spur_blocks.inc", corner.netlist),
                                    ("spur_top.inc", ROOT / "spice/pecsamp_analog.sp"),
                                    ("spur_coil.inc", ROOT / "spice/coil_pi.sp")))


def code_lines(names, levels, vdd):
    return "\n".join(f"v{name} {name} 0 {vdd * level}" for name, level in zip(names, levels))


# TRIM
# The settled trim search of benches/trim.py, shared with the loop bench.


# BAND
# The whole analog top at band 0 and at band 31, each from its own operating
# point, because a band switched inside a transient takes more than 10 ns to
# settle. The coarse units are equal, so 1/f^2 is close to linear in the band
# and the band nearest 2.4 GHz follows from the two ends.

BAND_STOP = 8e-9
BAND_WINDOW = (4e-9, 8e-9)


@dataclass
class Band:
    band: int
    ends: tuple
    cpu: float


def band_end(corner, trim, band):
    vdd = corner.vdd
    fine = " ".join(["fhi"] * 64 + ["flo"] * 64)
    deck = f"""pecsamp spur: DCO at band {band} at {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {ROOT / "spice/pecsamp_analog.sp"}
.include {ROOT / "spice/coil_pi.sp"}
.include {corner.work / "stdcells.spice"}

* SUPPLIES AND CODES
vdd vdd 0 {vdd}
ven en 0 {vdd}
vfhi fhi 0 {vdd}
vflo flo 0 0
{code_lines([f"band{bit}" for bit in range(BAND_BITS)], bits(band, BAND_BITS), vdd)}
{code_lines([f"trim{bit}" for bit in range(TRIM_BITS)], bits(trim.code, TRIM_BITS), vdd)}

* IP AND COIL
xip vdd 0 en ref coilp coiln clk_out band0 band1 band2 band3 band4
+ {fine} fhi flo
+ trim0 trim1 trim2 trim3 trim4 trim5 bbpd_out ph0 ph1 fb 0 pecsamp_analog
xcoil coilp coiln vdd coil_pi
cload clk_out 0 150f
.ic v(coilp)={vdd + 0.0005} v(coiln)={vdd - 0.0005} v(xip.vreg)={trim.vreg:.4f}

* REFERENCE HELD LOW
* Driven through the main run's cell, because with ref tied to a source the
* operating point at tt fell back to gmin stepping, a third of the run's CPU time.
xrefdrv 0 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2

.control
set num_threads=1
option method=trap klu
save v(coilp) v(coiln)
tran {STEP} {BAND_STOP * 1e9:.1f}n 0 {STEP}
let tank = v(coilp) - v(coiln)
wrdata band{band}.txt tank
echo deck done
.endc
.end
"""
    _, cpu = spice.run(deck, f"band{band}", corner.work)
    t, wave = measure.read_wrdata(corner.work / f"band{band}.txt", ["tank"])
    edges = measure.crossings(t, wave["tank"], 0.0, "rise")
    start, end = BAND_WINDOW
    return measure.frequency(edges[(edges >= start) & (edges <= end)]), cpu


def band_search(corner, trim):
    spice.stdcell_library(["buf_1", "buf_2", "inv_1"], corner.work)
    (f_first, cpu_first), (f_last, cpu_last) = (band_end(corner, trim, band) for band in (0, 31))
    return Band(band_rule(f_first, f_last), (f_first, f_last), cpu_first + cpu_last)


def band_rule(f_first, f_last, target=F_TARGET, top=31):
    """Band nearest the target, from the frequencies at band 0 and the top
    band, taking 1/f^2 as linear in the band."""
    if not (0 < f_first < math.inf and 0 < f_last < math.inf) or f_first == f_last:
        raise MeasurementError(f"band 0 at {f_first:.4e} Hz and band {top} at {f_last:.4e} Hz "
                               f"do not give a tuning law")
    share = (f_first ** -2 - target ** -2) / (f_first ** -2 - f_last ** -2)
    return int(min(top, max(0, round(share * top))))


# MAIN RUN

@dataclass
class SpurRun:
    clk_out: Sidebands
    tank: Sidebands
    step: float
    swing: float
    divides: bool
    cpu: float


def read_record(path):
    t, wave = measure.read_wrdata(path, RECORD_VECTORS)
    if t[0] > 0 or t[-1] < RUN_STOP * (1 - 1e-6):
        raise MeasurementError(f"{path}: the record runs from {t[0]:.4e} to {t[-1]:.4e} s, "
                               f"not from 0 to {RUN_STOP:.4e} s")
    return t, wave


def spur_run(corner, trim, band):
    link_inputs(corner)
    values = {f"B{bit}": level for bit, level in enumerate(bits(band.band, BAND_BITS))}
    values.update({f"T{bit}": level for bit, level in enumerate(bits(trim.code, TRIM_BITS))})
    values["SUPPLY"] = corner.vdd
    values["VREG0"] = f"{trim.vreg:.4f}"
    deck = spice.set_parameters((ROOT / "benches/spur.sp").read_text(), values, "benches/spur.sp")
    _, cpu = spice.run(deck, "spur", corner.work)
    t, wave = read_record(corner.work / "spur.txt")

    start = SETTLE
    inside = t >= start
    vreg = float(np.mean(wave["vreg"][inside]))
    clk_out = sidebands(t, wave["clk_out"], start, RECORD, OFFSETS)
    tank = sidebands(t, wave["tank"], start, RECORD, OFFSETS)
    if abs(clk_out.carrier - tank.carrier) > 1 / RECORD:
        raise MeasurementError(f"clk_out peaks at {clk_out.carrier / 1e9:.4f} GHz, "
                               f"not at the tank's {tank.carrier / 1e9:.4f} GHz")
    fb_edges = measure.crossings(t[inside], wave["fb"][inside], corner.vdd / 2, "rise")
    line_rises = measure.crossings(t[inside], wave["fine64"][inside], corner.vdd / 2, "rise")
    line_falls = measure.crossings(t[inside], wave["fine64"][inside], corner.vdd / 2, "fall")
    tank_edges = measure.crossings(t[inside], wave["tank"][inside], 0.0, "rise")
    step = toggle_step(tank_edges, line_rises, line_falls)
    swing = swing_change(t, wave["tank"], start, min(t[-1], RUN_STOP))
    divides = (divides_by_three(t[inside], wave["d3"][inside], wave["ring"][inside], corner.vdd, vreg,
                                tank.carrier, periods=64)
               and measure.divides_by(fb_edges, tank.carrier / 24, 3e-3, 0.01, periods=8))
    return SpurRun(clk_out, tank, step, swing, divides, cpu)


def main():
    started = time.time()
    corner = spice.Corner.from_environment()

    # SET-UP
    trim = trim_search(corner)
    print(f"# ring divides by three from {trim.window[0]:.4f} to {trim.window[1]:.4f} V")
    print("# regulator law (V by code): " + " ".join(f"{level:.4f}" for level in trim.law))
    print(f"trim_code = {trim.code}")
    print(f"trim_vreg = {trim.vreg:.4f}")
    print(f"# trim search took {trim.cpu:.1f} CPU seconds")

    band = band_search(corner, trim)
    print(f"# band 0 at {band.ends[0] / 1e9:.4f} GHz, band 31 at {band.ends[1] / 1e9:.4f} GHz")
    print(f"band = {band.band}")
    print(f"# band runs took {band.cpu:.1f} CPU seconds")

    # SPECTRUM
    run = spur_run(corner, trim, band)
    if not run.divides:
        raise SimulationError("the divider does not divide the carrier by 24 in the spur run")
    print(f"# tank swing over the first {SWING_SPAN * 1e9:.0f} ns of the record is {run.swing:+.2%} "
          f"against the last")
    if abs(run.swing) > SWING_TOLERANCE:
        raise SimulationError(f"the tank's swing changes by {run.swing:+.1%} across the record, "
                              f"so the record does not start settled")
    print(f"carrier_ghz = {run.clk_out.carrier / 1e9:.5f}")
    print(f"fine_step_khz = {run.step / 1e3:.2f}")
    for label, found in (("", run.clk_out), ("tank_", run.tank)):
        for offset in OFFSETS:
            name = f"{label}spur{int(offset / 1e6)}"
            print(f"{name}_lower_dbc = {found.lower[offset]:.2f}")
            print(f"{name}_upper_dbc = {found.upper[offset]:.2f}")
            print(f"{name}_dbc = {found.worst(offset):.2f}")
    print(f"# spur run took {run.cpu:.1f} CPU seconds")
    print(f"cpu_s = {trim.cpu + band.cpu + run.cpu:.1f}")
    print(f"# wall {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, FileNotFoundError) as error:
        print(f"spur: {error}", file=sys.stderr)
        sys.exit(1)

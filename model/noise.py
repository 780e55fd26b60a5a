import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import integrate, interpolate, optimize

BOLTZMANN = 1.380649e-23
BAND = (10e3, 50e6)


class NoiseError(RuntimeError):
    pass


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} is empty or holds a value that is not a finite number")
    return values


# UNITS
# Every spectrum below is one-sided. Jitter spectra are in s^2/Hz, so that the
# DCO, the divider and the reference can be added at any point of the loop.

def dbc_to_jitter(level_dbc, carrier):
    """S_t in s^2/Hz from L(f) in dBc/Hz of a carrier (S_phi = 2 L)."""
    return 2 * 10 ** (np.asarray(level_dbc, dtype=float) / 10) / (2 * math.pi * carrier) ** 2


def jitter_to_dbc(jitter_psd, carrier):
    psd = np.maximum(np.asarray(jitter_psd, dtype=float), 1e-300)
    return 10 * np.log10(psd * (2 * math.pi * carrier) ** 2 / 2)


def sampled_white(sigma, rate):
    """Spectrum of a white timing error of sigma rms taken once a cycle at rate."""
    return 2 * sigma ** 2 / rate


def interpolate_loglog(frequencies, psd, at):
    frequencies = _finite("frequency grid", frequencies)
    psd = _finite("spectrum", psd)
    if frequencies.size != psd.size or frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise NoiseError("a spectrum needs two or more points on a rising frequency grid")
    if np.any(psd < 0):
        raise NoiseError("a spectrum holds a negative density")
    floor = np.maximum(psd, 1e-300)
    line = interpolate.interp1d(np.log(frequencies), np.log(floor), bounds_error=False,
                                fill_value=(np.log(floor[0]), np.log(floor[-1])))
    return np.exp(line(np.log(np.asarray(at, dtype=float))))


def integrated_rms(frequencies, psd, low=BAND[0], high=BAND[1], points=2000):
    """Root of the integral of a spectrum between two offsets, log-log interpolated."""
    frequencies = _finite("frequency grid", frequencies)
    if low <= 0 or high <= low or frequencies[0] > low * 1.0001 or frequencies[-1] < high / 1.0001:
        raise NoiseError(f"the spectrum covers {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz, "
                         f"not {low:.3g} to {high:.3g} Hz")
    grid = np.geomspace(low, high, points)
    return math.sqrt(integrate.trapezoid(interpolate_loglog(frequencies, psd, grid), grid))


# IMPULSE SENSITIVITY FUNCTION
# Each kick moves every later zero crossing by the same time. A line with one
# slope and a step at the kick is fitted to the settled crossings on either
# side of it, so that the oscillator's slow drift (bias and ring supply still
# settling) stays out of the step.

@dataclass
class Isf:
    phases: np.ndarray       # kick phase after the rising crossing, rad
    sensitivity: np.ndarray  # phase advance per injected charge, rad/C
    period: float
    residual: float          # rms misfit of the crossings, s

    def series(self, harmonics=5):
        """Fourier coefficients [a0, a1, b1, a2, b2, ...] fitted to the kicks."""
        if self.phases.size < 2 * harmonics + 3:
            raise NoiseError(f"{self.phases.size} kicks cannot carry {harmonics} harmonics")
        basis = _fourier_basis(self.phases, harmonics)
        coefficients, *_ = np.linalg.lstsq(basis, self.sensitivity, rcond=None)
        return coefficients

    def at(self, phases, harmonics=5):
        return _fourier_basis(np.asarray(phases, dtype=float), harmonics) @ self.series(harmonics)


def _fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.column_stack(columns)


def isf_from_crossings(crossings, kicks, charge, settle):
    crossings = np.sort(_finite("zero crossings", crossings))
    kicks = np.sort(_finite("kick times", kicks))
    if charge == 0 or not math.isfinite(charge):
        raise NoiseError("the kick charge must be a finite, non-zero number")
    if crossings.size < 4 * kicks.size + 4:
        raise NoiseError(f"{crossings.size} crossings are too few for {kicks.size} kicks")
    spacing = np.diff(crossings)
    period = float(np.median(spacing))
    if np.any(np.abs(spacing / period - 1) > 0.2):
        raise NoiseError("the crossings are not one a period: the oscillator stopped or a crossing is missing")

    # a crossing during the kick itself moves by part of the step, so a guard
    # of a tenth of a period before each kick is left out as well
    guard = 0.1 * period
    gaps = np.diff(kicks)
    typical = float(np.median(gaps)) if gaps.size else 2 * settle
    phases, steps, misfits = [], [], []
    for index, kick in enumerate(kicks):
        start = kicks[index - 1] + settle if index else kick - typical + settle
        stop = kicks[index + 1] - guard if index + 1 < kicks.size else kick + typical - guard
        before = crossings[(crossings >= start) & (crossings < kick - guard)]
        after = crossings[(crossings >= kick + settle) & (crossings < stop)]
        if before.size < 2 or after.size < 2:
            raise NoiseError(f"the kick at {kick:.4e} s needs two settled crossings on each side")
        times = np.concatenate((before, after))
        cycles = np.round((times - before[0]) / period)
        side = np.concatenate((np.zeros(before.size), np.ones(after.size)))
        basis = np.column_stack((np.ones_like(cycles), cycles, side))
        solution, *_ = np.linalg.lstsq(basis, times, rcond=None)
        local = solution[1]
        steps.append(solution[2] / local)
        misfits.append(basis @ solution - times)
        phases.append(2 * math.pi * ((kick - before[-1]) / local % 1.0))
    residual = float(np.sqrt(np.mean(np.concatenate(misfits) ** 2)))
    ordered = np.sort(phases)
    widest = np.max(np.diff(np.concatenate((ordered, [ordered[0] + 2 * math.pi]))))
    if widest > math.pi / 3:
        raise NoiseError(f"the kicks leave {math.degrees(widest):.0f} degrees of the cycle unsampled")
    sensitivity = -2 * math.pi * np.array(steps) / charge
    return Isf(np.array(phases), sensitivity, period, residual)


# DCO DEVICE NOISE
# At each bias point k the tank nodes are held, and .noise gives every device's
# current into tp, into tn and into both together. The last one gives the sign
# of the tn part against the tp part. Each device's sensitivity-weighted
# current A_k is then averaged over the cycle: its mean carries the device's
# flicker noise to the carrier, and its spread over the cycle the white noise
# folded down from the harmonics.

@dataclass
class HeldNoise:
    frequencies: np.ndarray
    tp: np.ndarray    # [point, frequency] A^2/Hz into tp
    tn: np.ndarray
    both: np.ndarray


def signed_currents(held):
    """Signed amplitudes (a_p, a_n) of one device, with the larger side positive
    at each bias point and frequency."""
    for name in ("tp", "tn", "both"):
        values = _finite(f"held-node noise {name}", getattr(held, name))
        if np.any(values < 0):
            raise NoiseError(f"held-node noise {name} holds a negative density")
    amplitude_p, amplitude_n = np.sqrt(held.tp), np.sqrt(held.tn)
    cross = held.both - held.tp - held.tn
    sign = np.where(cross < 0, -1.0, 1.0)
    # The sign goes on the smaller side point by point. Where one side carries
    # almost nothing, as a tail's noise at the points where one device of the
    # pair is off, the cross term is rounding and must not flip the other side.
    p_smaller = held.tp < held.tn
    return np.where(p_smaller, sign * amplitude_p, amplitude_p), np.where(p_smaller, amplitude_n, sign * amplitude_n)


def dco_jitter_psd(held, weight_p, weight_n, offsets, carrier):
    """Free-running jitter spectrum (s^2/Hz) that one device adds to the DCO.

    weight_p and weight_n are the sensitivities (rad/C) of tp and tn at the
    bias points."""
    weight_p = _finite("tp sensitivity", weight_p)[:, None]
    weight_n = _finite("tn sensitivity", weight_n)[:, None]
    if held.tp.shape[0] != weight_p.shape[0]:
        raise NoiseError(f"{held.tp.shape[0]} bias points of noise against "
                         f"{weight_p.shape[0]} of sensitivity")
    amplitude_p, amplitude_n = signed_currents(held)
    weighted = weight_p * amplitude_p + weight_n * amplitude_n
    logs = np.log(held.frequencies)
    offsets = np.asarray(offsets, dtype=float)

    # coherent part at the offset, and the white part folded from the harmonics
    mean = np.array([np.interp(np.log(offsets), logs, row) for row in weighted])
    coherent = np.mean(mean, axis=0) ** 2
    at_carrier = np.array([np.interp(math.log(carrier), logs, row) for row in weighted])
    folded = max(float(np.mean(at_carrier ** 2) - np.mean(at_carrier) ** 2), 0.0)

    phase_psd = (coherent + folded) / (2 * math.pi * offsets) ** 2
    return phase_psd / (2 * math.pi * carrier) ** 2


# DETECTOR
# A StrongARM decides on the input difference integrated over its integration
# time T, so its input-referred density is read over a bandwidth of 1/(2T) at
# that frequency, and the voltage goes to time at the slope of fb - fbb.

def detector_sigma(frequencies, psd, integration, slope):
    """Timing noise in s rms, with the density in V^2/Hz and the bandwidth
    it was read over."""
    if not (math.isfinite(integration) and integration > 0):
        raise NoiseError(f"the integration time must be positive, not {integration}")
    if not (math.isfinite(slope) and slope > 0):
        raise NoiseError(f"the input slope must be positive, not {slope}")
    bandwidth = 1 / (2 * integration)
    frequencies = _finite("frequency grid", frequencies)
    if not frequencies[0] <= bandwidth <= frequencies[-1]:
        raise NoiseError(f"the noise table covers {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz, "
                         f"not {bandwidth:.3g} Hz")
    density = float(interpolate_loglog(frequencies, psd, [bandwidth])[0])
    return math.sqrt(density * bandwidth) / slope, density, bandwidth


# RING
# The ring is held by its injection, so a steady current into one of its
# nodes moves the phase of d3 by a fixed time, the node's sensitivity. Each
# node's current noise, its power averaged over the cycle's bias points, then
# moves d3 by that sensitivity at every offset up to the ring's lock bandwidth.

def ring_sensitivities(edges, period, segments, current, judged, baseline):
    """Sensitivity of the d3 phase to current into each node, in s/A.

    segments holds (levels, start, end), where levels maps each node to the
    sign of the current pushed into it from start to end. The phase of a
    segment is the mean of its d3 edges over its last `judged` seconds,
    against the grid of the first edge of the baseline window, and the
    sensitivities are fitted to the phases' moves from the baseline by
    least squares."""
    edges = np.sort(_finite("d3 edges", edges))
    if not (current > 0 and judged > 0 and period > 0):
        raise NoiseError("the current, the judged time and the period must be positive")

    def inside(start, end):
        found = edges[(edges >= start) & (edges < end)]
        if found.size < 2:
            raise NoiseError(f"{found.size} d3 edges between {start:.4e} and {end:.4e} s")
        return found

    reference = inside(*baseline)[0]

    def phase(start, end):
        offset = (inside(start, end) - reference) / period
        return float(np.mean(offset - np.round(offset))) * period

    rest = phase(*baseline)
    nodes = sorted({node for levels, _, _ in segments for node in levels})
    if not nodes:
        raise NoiseError("no current segments")
    design = np.array([[levels.get(node, 0) * current for node in nodes] for levels, _, _ in segments], dtype=float)
    if np.linalg.matrix_rank(design) < len(nodes):
        raise NoiseError(f"the current segments cannot separate the nodes {nodes}")
    moves = np.array([phase(end - judged, end) - rest for _, _, end in segments])
    solution, *_ = np.linalg.lstsq(design, moves, rcond=None)
    return dict(zip(nodes, (float(value) for value in solution)))


def largest_change(segments, sensitivity):
    """(start, end) of the segment whose start moves the d3 phase most, from
    the one before it or, for the first, from no current."""
    if not segments:
        raise NoiseError("no current segments")

    def phase(levels):
        return sum(sign * sensitivity[node] for node, sign in levels.items())

    before, best, found = 0.0, -1.0, None
    for levels, start, end in segments:
        move = abs(phase(levels) - before)
        if move > best:
            best, found = move, (start, end)
        before = phase(levels)
    return found


def response_time(edges, period, step, end, judged, smoothing=4):
    """Time from step until the d3 phase, averaged over `smoothing` edges,
    has covered 63% of its move between the settled phase of the `judged`
    seconds before the step and that of the last `judged` seconds to end."""
    edges = np.sort(_finite("d3 edges", edges))
    edges = edges[(edges >= step - judged) & (edges < end)]
    if edges.size < 2 * smoothing + 2:
        raise NoiseError(f"{edges.size} d3 edges around the step at {step:.4e} s")
    offsets = (edges - edges[0]) / period
    offsets = (offsets - np.round(offsets)) * period
    before = float(np.mean(offsets[edges < step]))
    after = float(np.mean(offsets[edges >= end - judged]))
    if abs(after - before) < 1e-15:
        raise NoiseError("the d3 phase does not move at the step")
    kernel = np.ones(smoothing) / smoothing
    times = np.convolve(edges, kernel, mode="valid")
    progress = (np.convolve(offsets, kernel, mode="valid") - before) / (after - before)
    reached = np.flatnonzero((times > step) & (progress >= 1 - math.exp(-1)))
    if reached.size == 0:
        raise NoiseError("the d3 phase never covers 63% of its move")
    return float(times[reached[0]] - step)


def ring_jitter_psd(frequencies, spectra, sensitivity, corner=math.inf):
    """d3 timing spectrum (s^2/Hz) from each node's current noise
    (rows of bias points, A^2/Hz) and its sensitivity (s/A), which falls off
    as a single pole at `corner` Hz, the ring's lock bandwidth."""
    frequencies = _finite("frequency grid", frequencies)
    if not spectra:
        raise NoiseError("no ring node noise")
    total = np.zeros_like(frequencies)
    for node, rows in spectra.items():
        if node not in sensitivity:
            raise NoiseError(f"no sensitivity for ring node {node}")
        rows = _finite(f"noise of ring node {node}", rows)
        if rows.ndim != 2 or rows.shape[1] != frequencies.size:
            raise NoiseError(f"the noise of ring node {node} is not one row a bias point on the frequency grid")
        if np.any(rows < 0):
            raise NoiseError(f"the noise of ring node {node} holds a negative density")
        total = total + sensitivity[node] ** 2 * rows.mean(axis=0)
    if not corner > 0:
        raise NoiseError(f"the lock bandwidth must be positive, not {corner}")
    return total / (1 + (frequencies / corner) ** 2)


# LOOP
# Sampled model at the reference rate, in time units. The detector's gain comes
# from the timing error that it sees, the controller is Kp + Ki / (1 - 1/z) in
# fine steps, and a code reaches the DCO a fraction of a cycle after the
# decision.

@dataclass
class Loop:
    rate: float          # reference, Hz
    kp: float            # fine steps a decision
    ki: float
    step_time: float     # fb edge move per fine step per reference cycle, s
    latency: float       # cycles from the decision to the DCO

    def open_loop(self, frequencies, detector_gain):
        if not 0 <= self.latency <= 1:
            raise NoiseError("the model takes a latency between 0 and 1 cycle")
        z = np.exp(2j * math.pi * np.asarray(frequencies, dtype=float) / self.rate)
        controller = self.kp + self.ki / (1 - 1 / z)
        plant = self.step_time * ((1 - self.latency) / z + self.latency / z ** 2) / (1 - 1 / z)
        return detector_gain * controller * plant

    def input_transfer(self, frequencies, detector_gain):
        """From the reference, detector or divider timing to the output."""
        gain = self.open_loop(frequencies, detector_gain)
        return gain / (1 + gain)

    def dco_transfer(self, frequencies, detector_gain):
        return 1 / (1 + self.open_loop(frequencies, detector_gain))

    def bandwidth(self, detector_gain):
        """Offset at which the input transfer falls to -3 dB."""
        def excess(frequency):
            return abs(self.input_transfer(frequency, detector_gain)) - 1 / math.sqrt(2)
        grid = np.geomspace(1e3, self.rate / 2, 400)
        values = np.array([excess(frequency) for frequency in grid])
        above = np.nonzero(values > 0)[0]
        if above.size == 0 or above[-1] == grid.size - 1:
            raise NoiseError("the loop's -3 dB point is outside 1 kHz to half the reference")
        last = above[-1]
        return optimize.brentq(excess, grid[last], grid[last + 1], xtol=1.0)


def detector_gain(sigma):
    """Decisions (+1 or -1) per second of error, for a Gaussian error of sigma rms."""
    if not sigma > 0:
        raise NoiseError("the detector gain needs a positive timing error")
    return math.sqrt(2 / math.pi) / sigma


def grid(rate):
    return np.geomspace(1e3, rate / 2, 600)


def settle_detector(loop, input_psd, dco_psd, dither_rms):
    """Timing error at the detector and its gain, solved together.

    input_psd and dco_psd are callables of offset. The error integrates from
    1 kHz to half the reference, where the loop's own error spectrum lives."""
    frequencies = grid(loop.rate)
    inputs, dco = input_psd(frequencies), dco_psd(frequencies)

    def error(sigma):
        shaped = (inputs + dco) * np.abs(loop.dco_transfer(frequencies, detector_gain(sigma))) ** 2
        return math.sqrt(integrate.trapezoid(shaped, frequencies) + dither_rms ** 2)

    def excess(log_sigma):
        return math.log(error(math.exp(log_sigma))) - log_sigma

    # the smallest agreeing error is the one the loop settles into from lock
    logs = np.linspace(math.log(1e-16), math.log(1e-6), 121)
    signs = np.array([excess(value) > 0 for value in logs])
    if not signs[0] or np.all(signs):
        raise NoiseError("no detector error between 0.1 fs and 1 us agrees with the loop it sets")
    first = int(np.argmin(signs))
    sigma = math.exp(optimize.brentq(excess, logs[first - 1], logs[first], xtol=1e-9))
    return sigma, detector_gain(sigma)


def closed_loop_parts(loop, gain, inputs, dco, frequencies):
    """Output jitter spectrum of each source. inputs and dco map names to callables."""
    to_output = np.abs(loop.input_transfer(frequencies, gain)) ** 2
    from_dco = np.abs(loop.dco_transfer(frequencies, gain)) ** 2
    parts = {name: psd(frequencies) * to_output for name, psd in inputs.items()}
    parts.update({name: psd(frequencies) * from_dco for name, psd in dco.items()})
    return parts


def largest(parts):
    """Name of the part with the largest value."""
    if not parts:
        raise NoiseError("no parts to compare")
    return max(parts, key=lambda name: parts[name])


# SIMULATOR FILES

def read_table(path):
    """A wrdata file written with wr_vecnames and wr_singlescale: names and columns."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} does not exist")
    with path.open(errors="replace") as handle:
        names = handle.readline().split()
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise NoiseError(f"{path}: a line is not numbers or is short ({error})") from None
    if not names or rows.size == 0:
        raise NoiseError(f"{path} holds no data")
    if rows.shape[1] != len(names):
        raise NoiseError(f"{path}: the rows do not match the {len(names)} names")
    _finite(str(path), rows)
    return dict(zip(names, rows.T))


DEVICE_VECTOR = re.compile(r"^onoise(?:\.m\.(?P<mos>.+)\.m[^.]+|_r\.(?P<res>.+))$")


def device_spectra(table):
    """Per-device output noise (squared) from a .noise table, by instance path."""
    found = {}
    for name, column in table.items():
        match = DEVICE_VECTOR.match(name)
        if not match or name.endswith(("_thermal", "_1overf")):
            continue
        path = match.group("mos") or match.group("res").rsplit(".", 1)[0]
        found[path] = found.get(path, 0) + column ** 2
    if not found:
        raise NoiseError("the noise table holds no device contributions")
    return found

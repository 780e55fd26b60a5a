import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fb_response  # noqa: E402
import measure  # noqa: E402
import noise as noise_bench  # noqa: E402
import spice  # noqa: E402
from spice import ROOT, SimulationError  # noqa: E402

F_TARGET = 2.4e9
T_REF = 10e-9
BAND_BITS = 5
FINE_UNITS = 128
TRIM_BITS = 6
TRIM_CODES = 64
TANK_SWING = 0.55
TANK_RESISTANCE = 140
EDGE = 50e-12


def simulate(deck, name, work):
    """spice.run, with the run's CPU time printed for the record."""
    text, cpu = spice.run(deck, name, work)
    print(f"# {name}: {cpu:.1f} s of CPU")
    return text, cpu


def read_wave(path, names):
    """measure.read_wrdata, after dropping a line whose time repeats the line
    before, which ngspice writes at some breakpoints."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such waveform file")
    kept, previous = [], None
    for line in path.read_text().splitlines():
        words = line.split()
        if words and previous is not None and words[0] == previous:
            continue
        kept.append(line)
        previous = words[0] if words else previous
    clean = path.with_suffix(".clean.txt")
    clean.write_text("\n".join(kept) + "\n")
    return measure.read_wrdata(clean, names)


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def bus(name, count):
    return [f"{name}{index}" for index in range(count)]


def include_lines(corner, *extra):
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {path}" for path in extra]
    return "\n".join(lines)


def subckt_ports(netlist, cell):
    """Port names of a subcircuit as the netlist defines it, continuation
    lines included."""
    lines = Path(netlist).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise SimulationError(f"{netlist} has no subcircuit {cell}")


def instance(netlist, name, cell, nets):
    """Instance line with nets given by port name. A reset port left out is
    tied low, and any other port left out is an error, so a cell whose ports
    change fails here rather than being wired wrongly."""
    ports = subckt_ports(netlist, cell)
    unknown = set(nets) - set(ports)
    if unknown:
        raise SimulationError(f"{cell} has no port {sorted(unknown)}")
    wired = []
    for port in ports:
        if port in nets:
            wired.append(nets[port])
        elif port in ("rst", "reset"):
            wired.append("0")
        else:
            raise SimulationError(f"port {port} of {cell} is not wired in the model bench")
    return f"{name} {' '.join(wired)} {cell}"


def stepped_sources(names, states, vdd):
    """PWL sources for logic lines stepping through states, a list of
    (start time, {name: level}), with 50 ps edges."""
    lines = []
    for name in names:
        points = [f"0 {vdd * states[0][1][name]}"]
        for (_, before), (start, after) in zip(states, states[1:]):
            if before[name] != after[name]:
                points.append(f"{start:.4e} {vdd * before[name]}")
                points.append(f"{start + EDGE:.4e} {vdd * after[name]}")
        lines.append(f"v{name} {name} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


# DIVIDER
# The ring and its injection buffer on a supply that ramps through the trim
# range, with the first TSPC divider as load. The regulator
# is left out because its 64-tap ladder would cost more than the ring, and it
# gets its own run below. The tank is a 2.4 GHz sine through half the tank's
# parallel resistance.

RAMP_SETTLE = 20e-9


def temperature_option(temp):
    return "" if temp is None else f"option temp={temp:g}\n"


def divider_deck(corner, points, swing, name, temp=None):
    """points: (time, vreg) corners of the supply's PWL."""
    netlist = corner.netlist
    # the run ends 1 ns after the last corner of the supply, because ngspice
    # can write a breakpoint at the stop time twice
    stop = points[-1][0] + 1e-9
    supply = " ".join(f"{time_point:.4e} {level:.4f}" for time_point, level in points)
    tank = (f"vtp tps 0 sin({corner.vdd} {swing} {F_TARGET})\n"
            f"vtn tns 0 sin({corner.vdd} {-swing} {F_TARGET})") if swing > 0 else (
            f"vtp tps 0 {corner.vdd}\nvtn tns 0 {corner.vdd}")
    return f"""pecsamp model: divider against its supply at {corner.name}
{include_lines(corner)}

* SUPPLIES
vdd vdd 0 {corner.vdd}
vvreg vreg 0 pwl({supply})

* TANK
{tank}
rtp tps tp {TANK_RESISTANCE}
rtn tns tn {TANK_RESISTANCE}

* BLOCKS
xinj vreg 0 tp tn inj injbuf
xdiv3 vreg vdd 0 inj d3 div3
{instance(netlist, "xdiv4", "tspc_div4", {"vdd": "vdd", "vss": "0", "clk": "d3", "ph0": "ph0", "ph1": "ph1"})}
cl_ph0 ph0 0 2f

* WIRE LOADS
cw_d3 d3 0 3f
cw_ph0 ph0 0 4f
cw_ph1 ph1 0 4f
cw_inj inj 0 2f

.control
set num_threads=1
set numdgt=12
{temperature_option(temp)}option method=trap
tran 8p {stop * 1e9:.2f}n 0 8p
wrdata {name}.txt v(d3) v(xdiv3.n1) v(vreg) i(vvreg)
rusage cputime
echo deck done
.endc
.end
"""


@dataclass
class Window:
    low: float          # vreg where the ring starts dividing by three, V
    high: float         # vreg where it stops
    ring_current: float  # mean supply current of the ring and buffer while locked, A
    truncated: bool     # the plateau reached an end of the ramp


RAMP_RATE = 2.5e6      # V/s, about a fifth of a trim code a d3 period
RAMP_JUDGED = 10       # d3 periods a lock decision


def locked_spans(edges, rate, tolerance=0.02, spread=0.03, periods=RAMP_JUDGED):
    """Runs of edges over which every window of `periods` intervals divides at
    `rate`, as (first edge time, last edge time) pairs. On a ramp a locked
    ring's phase moves with its supply, which shortens every interval by up to
    1.5% near the lower edge, so the mean is allowed 2%. A slip is a whole
    input cycle, or 33%."""
    edges = np.asarray(edges, dtype=float)
    spans, start = [], None
    for index in range(edges.size - periods):
        ok = measure.divides_by(edges[index:index + periods + 1], rate, tolerance, spread, periods)
        if ok and start is None:
            start = index
        elif not ok and start is not None:
            spans.append((edges[start], edges[index + periods - 1]))
            start = None
    if start is not None:
        spans.append((edges[start], edges[-1]))
    return spans


def plateau_from_ramp(t, vreg, d3, ring, current, vdd, ramp_start):
    """vreg at the two ends of the longest locked span of an upward ramp.
    Both d3 and the ring node must divide by three."""
    d3_edges = measure.crossings(t, d3, vdd / 2, "rise")
    ring_edges = measure.crossings(t, ring, float(np.median(vreg)) / 2, "rise")
    d3_edges = d3_edges[d3_edges > ramp_start]
    ring_edges = ring_edges[ring_edges > ramp_start]
    spans = []
    for first, last in locked_spans(d3_edges, F_TARGET / 3):
        for ring_first, ring_last in locked_spans(ring_edges, F_TARGET / 3):
            low, high = max(first, ring_first), min(last, ring_last)
            if high > low:
                spans.append((low, high))
    if not spans:
        return None
    low, high = max(spans, key=lambda span: span[1] - span[0])
    inside = (t >= low) & (t <= high)
    truncated = bool(low <= d3_edges[0] + RAMP_JUDGED * 1.25e-9 or high >= d3_edges[-1] - 1.25e-9)
    return Window(float(np.interp(low, t, vreg)), float(np.interp(high, t, vreg)),
                  float(-np.mean(current[inside])), truncated)


def window_run(corner, low, high, swing=TANK_SWING, temp=None, name="window"):
    points = [(0.0, low), (RAMP_SETTLE, low), (RAMP_SETTLE + (high - low) / RAMP_RATE, high)]
    text, cpu = simulate(divider_deck(corner, points, swing, name, temp), name, corner.work)
    if temp is not None:
        check_temperature(text, temp, name)
    t, wave = read_wave(corner.work / f"{name}.txt", ["d3", "ring", "vreg", "i"])
    window = plateau_from_ramp(t, wave["vreg"], wave["d3"], wave["ring"], wave["i"], corner.vdd, RAMP_SETTLE)
    return window, cpu


# The same deck with the tank at rest gives the ring's own rate at a few
# supplies, from which only the slope is used.

FREE_SEGMENT = 15e-9
FREE_JUDGED = 8e-9


def free_run(corner, levels):
    points = []
    for index, level in enumerate(levels):
        points += [(index * FREE_SEGMENT + (EDGE if index else 0.0), level), ((index + 1) * FREE_SEGMENT, level)]
    _, cpu = simulate(divider_deck(corner, points, 0.0, "free"), "free", corner.work)
    t, wave = read_wave(corner.work / "free.txt", ["d3", "ring", "vreg", "i"])
    edges = measure.crossings(t, wave["d3"], corner.vdd / 2, "rise")
    rates = []
    for index in range(len(levels)):
        end = (index + 1) * FREE_SEGMENT
        inside = edges[(edges > end - FREE_JUDGED) & (edges <= end)]
        rates.append(measure.frequency(inside) if inside.size >= 4 else 0.0)
    return rates, cpu


def ring_speed(levels, rates, centre):
    """Rate at centre and the relative slope a volt, by a straight line
    through the running points. At least two must run."""
    levels = np.asarray(levels, dtype=float)
    rates = np.asarray(rates, dtype=float)
    running = rates > 0
    if np.sum(running) < 2:
        raise measure.MeasurementError(f"the ring runs free at fewer than two supplies: {rates.tolist()}")
    slope, intercept = np.polyfit(levels[running], rates[running], 1)
    rate = slope * centre + intercept
    if not rate > 0:
        raise measure.MeasurementError(f"ring rate at {centre:.3f} V is not positive: {rate:.3e}")
    return float(rate), float(slope / rate)


# REGULATOR
# Bias and regulator alone, loaded by a resistor that draws the ring's
# running current at the plateau, one operating point a code.

def regulator_deck(corner, load, codes, temp=None):
    # The values are echoed after the last operating point, because a note
    # that ngspice writes during one can land inside an echoed line.
    lines = []
    for code in codes:
        for bit, level in enumerate(bits(code, TRIM_BITS)):
            lines.append(f"alter vtrim{bit} dc={corner.vdd * level}")
        lines += ["op", "let level = v(vreg)", f"set level{code} = $&level"]
    lines += [f"echo vreg_code {code} $level{code}" for code in codes]
    return f"""pecsamp model: regulator operating points at {corner.name}
{include_lines(corner)}

vdd vdd 0 {corner.vdd}
ven en 0 {corner.vdd}
{chr(10).join(f"vtrim{bit} trim{bit} 0 0" for bit in range(TRIM_BITS))}
xbias vdd 0 en vbn vref bias
xldo vdd 0 en vbn vref {" ".join(bus("trim", TRIM_BITS))} vreg ldo
rload vreg 0 {load:.1f}

.control
set num_threads=1
{temperature_option(temp)}{chr(10).join(lines)}
rusage cputime
echo deck done
.endc
.end
"""


def parse_echo(text, key, count):
    """Values of lines 'key index value', which must cover 0 to count - 1
    exactly once each."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == key:
            try:
                index, value = int(words[1]), float(words[2])
            except ValueError:
                raise measure.MeasurementError(f"unreadable line {line!r}") from None
            if index in values:
                raise measure.MeasurementError(f"{key} {index} printed twice")
            values[index] = value
    if sorted(values) != list(range(count)):
        raise measure.MeasurementError(f"{key}: expected indices 0 to {count - 1}, got {sorted(values)}")
    return [values[index] for index in range(count)]


def regulator_run(corner, load, temp=None, name="regulator"):
    codes = list(range(TRIM_CODES))
    text, cpu = simulate(regulator_deck(corner, load, codes, temp), name, corner.work)
    if temp is not None:
        check_temperature(text, temp, name)
    return parse_echo(text, "vreg_code", TRIM_CODES), cpu


def settling_deck(corner, load, before, after):
    states = [(0.0, dict(zip(bus("trim", TRIM_BITS), bits(before, TRIM_BITS)))),
              (50e-9, dict(zip(bus("trim", TRIM_BITS), bits(after, TRIM_BITS))))]
    return f"""pecsamp model: regulator settling at {corner.name}
{include_lines(corner)}

vdd vdd 0 {corner.vdd}
ven en 0 {corner.vdd}
{stepped_sources(bus("trim", TRIM_BITS), states, corner.vdd)}
xbias vdd 0 en vbn vref bias
xldo vdd 0 en vbn vref {" ".join(bus("trim", TRIM_BITS))} vreg ldo
rload vreg 0 {load:.1f}

.control
set num_threads=1
set numdgt=12
option method=trap
tran 0.1n 1050n 0 0.5n
wrdata settling.txt v(vreg)
rusage cputime
echo deck done
.endc
.end
"""


def time_constant(t, v, step_time):
    """Time from step_time until v has covered 63% of its change, taking the
    level just before the step and the mean of the last tenth as the ends."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    before = float(np.interp(step_time, t, v))
    tail = t >= t[-1] - (t[-1] - step_time) / 10
    after = float(np.mean(v[tail]))
    change = after - before
    if abs(change) < 1e-4:
        raise measure.MeasurementError(f"the step moved the output by only {change * 1e3:.3f} mV")
    progress = (v - before) / change
    later = t > step_time
    reached = measure.first_reach(t[later], np.where(progress[later] > 0, progress[later], 0.0), 1 - math.exp(-1))
    if reached is None:
        raise measure.MeasurementError("the output never covered 63% of its step")
    return reached - step_time


def settling_run(corner, load, code):
    before, after = max(0, code - 2), min(TRIM_CODES - 1, code + 2)
    _, cpu = simulate(settling_deck(corner, load, before, after), "settling", corner.work)
    t, wave = read_wave(corner.work / "settling.txt", ["vreg"])
    return time_constant(t, wave["vreg"], 50e-9 + EDGE / 2), cpu


# TSPC DIVIDERS
# Both dividers at 800 MHz from a source with the restorer's edges through
# 200 ohm, loaded by the detector and the logic.

def tspc_deck(corner, cells):
    netlist = corner.netlist
    period = 3 / F_TARGET
    return f"""pecsamp model: TSPC delays at {corner.name}
{include_lines(corner, cells)}

vdd vdd 0 {corner.vdd}
vddd vddd 0 {corner.vdd}
vref ref 0 0
vclk clks 0 pulse(0 {corner.vdd} 1n 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})
rclk clks d3 200
cw_d3 d3 0 3f
{instance(netlist, "xdiv4", "tspc_div4", {"vdd": "vdd", "vss": "0", "clk": "d3", "ph0": "ph0", "ph1": "ph1"})}
{instance(netlist, "xdiv2", "tspc_div2", {"vdd": "vdd", "vss": "0", "clk": "ph0", "fb": "fb", "fbb": "fbb"})}
xpd vdd 0 ref fb fbb out bbpd
cw_ph0 ph0 0 4f
cw_ph1 ph1 0 4f
cw_fb fb 0 4f
cw_fbb fbb 0 3f
cl_out out 0 5f
xload_fb fb 0 0 vddd vddd fb_in sky130_fd_sc_hd__buf_1
xload_ph0 ph0 0 0 vddd vddd ph0_in sky130_fd_sc_hd__buf_1
xload_ph1 ph1 0 0 vddd vddd ph1_in sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set numdgt=12
option method=trap
tran 8p 22n 0 8p
wrdata tspc.txt v(d3) v(ph0) v(fb) v(fbb)
rusage cputime
echo deck done
.endc
.end
"""


def following_delay(causes, effects, limit):
    """Median delay from each cause edge to the first effect edge after it,
    over the causes that have one within limit."""
    causes, effects = np.asarray(causes, dtype=float), np.asarray(effects, dtype=float)
    delays = []
    for cause in causes:
        later = effects[(effects > cause) & (effects < cause + limit)]
        if later.size:
            delays.append(later[0] - cause)
    if len(delays) < 2:
        raise measure.MeasurementError(f"fewer than two effects follow their causes within {limit:.2e} s")
    return float(np.median(delays))


@dataclass
class FeedbackEdge:
    slope: float    # of fb - fbb where it rises through zero, V/s
    level: float    # fb at that crossing, V


def feedback_edge(t, fb, fbb):
    """Slope of fb - fbb at its rising zero crossings and the common level
    there, medians over the crossings."""
    t, fb, fbb = (np.asarray(values, dtype=float) for values in (t, fb, fbb))
    difference = fb - fbb
    crossings = measure.crossings(t, difference, 0.0, "rise")
    if crossings.size < 1:
        raise measure.MeasurementError("fb never rises through fbb")
    slope = float(np.median(np.interp(crossings, t, np.gradient(difference, t))))
    if not slope > 0:
        raise measure.MeasurementError(f"fb - fbb rises at {slope:.3e} V/s")
    return FeedbackEdge(slope, float(np.median(np.interp(crossings, t, fb))))


def tspc_run(corner):
    cells = spice.stdcell_library(["buf_1"], corner.work)
    _, cpu = simulate(tspc_deck(corner, cells), "tspc", corner.work)
    t, wave = read_wave(corner.work / "tspc.txt", ["d3", "ph0", "fb", "fbb"])
    half = corner.vdd / 2
    late = t > 5e-9
    # tspc_div4 steps on the falling edge of d3
    d3 = measure.crossings(t[late], wave["d3"][late], half, "fall")
    ph0 = np.sort(np.concatenate([measure.crossings(t[late], wave["ph0"][late], half, edge)
                                  for edge in ("rise", "fall")]))
    ph0_rise = measure.crossings(t[late], wave["ph0"][late], half, "rise")
    fb = measure.crossings(t[late], wave["fb"][late], half, "rise")
    limit = 1 / (F_TARGET / 3) / 2
    edge = feedback_edge(t[late], wave["fb"][late], wave["fbb"][late])
    return following_delay(d3, ph0, limit), following_delay(ph0_rise, fb, 2 * limit), edge, cpu


# DCO
# The tank with both banks, the coil, the output buffer on 150 fF and the
# injection buffer driving the ring, with the ring's supply held at its
# plateau. Codes step from one segment to the next, and each frequency comes
# from the zero crossings of the last part of its segment.

@dataclass
class Segment:
    start: float
    band: int
    fine: int
    dither: int
    judged_from: float


def dco_deck(corner, segments, stop, vreg, name):
    netlist = corner.netlist
    names = bus("band", BAND_BITS) + bus("fine", FINE_UNITS) + bus("dith", 2)
    states = []
    for segment in segments:
        levels = dict(zip(bus("band", BAND_BITS), bits(segment.band, BAND_BITS)))
        levels.update({f"fine{unit}": int(unit < segment.fine) for unit in range(FINE_UNITS)})
        levels.update({f"dith{unit}": int(unit < segment.dither) for unit in range(2)})
        states.append((segment.start, levels))
    fine_nets = {port: port for port in bus("fine", FINE_UNITS) + bus("dith", 2)}
    fine_nets.update({"tp": "tp", "tn": "tn", "vdd": "vdd", "vss": "0"})
    coarse_nets = {port: port for port in bus("band", BAND_BITS)}
    coarse_nets.update({"tp": "tp", "tn": "tn", "vdd": "vdd", "vss": "0"})
    return f"""pecsamp model: DCO tuning at {corner.name}
{include_lines(corner, ROOT / "spice/coil_pi.sp")}

* SUPPLIES AND CODES
vdd vdd 0 {corner.vdd}
ven en 0 {corner.vdd}
vvreg vreg 0 {vreg:.4f}
{stepped_sources(names, states, corner.vdd)}

* TANK
xbias vdd 0 en vbn vref bias
xcore vdd 0 en vbn tp tn dco_core
{instance(netlist, "xcoarse", "dco_coarse", coarse_nets)}
{instance(netlist, "xfine", "dco_fine", fine_nets)}
xcoil tp tn vdd coil_pi

* LOADS
xout vdd 0 vbn tp tn clk_out outbuf
cload clk_out 0 150f
xinj vreg 0 tp tn inj injbuf
xdiv3 vreg vdd 0 inj d3 div3
cw_inj inj 0 2f
cw_d3 d3 0 5f

* START-UP KICK
* A current pulse rather than an .ic on the tank, which would also charge the
* fine bank's coupling capacitors and leave its rails off their level.
ikick tn tp pulse(0 20u 0 10p 10p 100p 1)

.control
set num_threads=1
set numdgt=12
option method=trap
tran 8p {stop * 1e9:.2f}n 0 8p
let vd = v(tp) - v(tn)
wrdata {name}.txt vd
rusage cputime
echo deck done
.endc
.end
"""


def dco_segments_run(corner, segments, stop, vreg, name):
    _, cpu = simulate(dco_deck(corner, segments, stop, vreg, name), name, corner.work)
    t, wave = read_wave(corner.work / f"{name}.txt", ["vd"])
    edges = measure.crossings(t, wave["vd"], 0.0, "rise")
    ends = [segment.start for segment in segments[1:]] + [stop]
    found = []
    for segment, end in zip(segments, ends):
        inside = edges[(edges >= segment.judged_from) & (edges <= end)]
        window = (t >= segment.judged_from) & (t <= end)
        found.append((measure.frequency(inside), float(np.max(wave["vd"][window]))))
    return found, (t, wave["vd"], edges), cpu


def drift(edges, start, end):
    """Rate of change of the frequency over [start, end], from its two halves."""
    middle = (start + end) / 2
    first = edges[(edges >= start) & (edges <= middle)]
    second = edges[(edges >= middle) & (edges <= end)]
    return (measure.frequency(second) - measure.frequency(first)) / (middle - start)


@dataclass
class DcoFit:
    f_band_low: float
    f_band_high: float
    band: int           # band of the step measurement
    bands: dict         # band to frequency at FINE_REF units and no dither, around it
    fine_step: float    # at band, settled
    dith_step: float
    fast: float         # share of a fine step that arrives at once
    rail_tau: float     # s, the rest follows with this
    chosen: int         # band of the loop runs
    preset: int         # fine code for 2.4 GHz there
    amplitude: float
    startup: float
    cpu: float

    @property
    def knot(self):
        """Middle of the three bands handed to the model's band law: the
        chosen band where both its neighbours were read."""
        if self.chosen - 1 in self.bands and self.chosen + 1 in self.bands:
            return self.chosen
        return self.band


FINE_REF = 64
FINE_HIGH = 96
FINE_LOW = 32


def band_near(f_low, f_middle, f_high, target=F_TARGET):
    """Band nearest the target, with 1/f^2 linear in the band code between
    bands 0, 16 and 31. The segmented bank departs from that law by up to a
    band, so the run also measures the bands on either side."""
    if not f_high > f_middle > f_low > 0:
        raise measure.MeasurementError(f"bands 0, 16 and 31 are not increasing: "
                                       f"{f_low:.4e}, {f_middle:.4e} and {f_high:.4e} Hz")
    codes = [0, 16, 31]
    inverse = [1 / frequency ** 2 for frequency in (f_low, f_middle, f_high)]
    position = np.interp(-1 / target ** 2, [-value for value in inverse], codes)
    return int(min(30, max(1, round(float(position)))))


def choose_band(bands, fine, f_fit, target=F_TARGET):
    """The measured band whose fine preset for the target lies nearest the
    middle of the bank, and that preset. bands maps each band to its
    frequency at FINE_REF units, and the step measured at f_fit is scaled as
    f^3."""
    presets = []
    for code, frequency in bands.items():
        step = fine * (frequency / f_fit) ** 3
        presets.append((abs(target - frequency) / step, code, FINE_REF + (target - frequency) / step))
    _, code, preset = min(presets)
    if not 1 <= preset <= FINE_UNITS:
        listed = ", ".join(f"{band} at {frequency:.5e} Hz" for band, frequency in sorted(bands.items()))
        raise measure.MeasurementError(f"no measured band reaches {target:.4e} Hz inside the fine bank ({listed})")
    return code, int(round(preset))


def rail_response(f_low, f_high, f_switched, drift_before, drift_after, units):
    """Share of a fine step that reaches the tank at once, and the time
    constant of the rest, from a switch of `units` units. The run starts at
    f_low with settled rails, the settled code above gives f_high, and the
    switch reaches f_switched at once. The rest arrives at the rate
    drift_after, less the drift already there before the switch."""
    step = f_high - f_low
    if not step > 0:
        raise measure.MeasurementError(f"{units} fine units do not raise the frequency: {step:.3e} Hz")
    fast = (f_switched - f_low) / step
    rate = drift_after - drift_before
    if fast >= 0.95 or rate <= 0:
        return 1.0, 0.0
    tau = (1 - fast) * step / rate
    # a rest that arrives within a reference cycle acts as if at once
    if tau < T_REF:
        return 1.0, 0.0
    return float(fast), float(tau)


def dco_run(corner, vreg):
    # BAND LAW
    # a band change takes about 6 ns to settle, while the bank's switch
    # bias nodes slew, and each reading is the 4 ns after that
    ends = [Segment(0.0, 0, FINE_REF, 0, 8e-9), Segment(12e-9, 16, FINE_REF, 0, 18e-9),
            Segment(22e-9, 31, FINE_REF, 0, 28e-9)]
    found, (t, vd, _), cpu = dco_segments_run(corner, ends, 32e-9, vreg, "dco_ends")
    (f_low, amplitude), (f_middle, _), (f_high, _) = found
    startup = measure.first_reach(t, vd, 0.9 * amplitude)
    if startup is None:
        raise measure.MeasurementError("the tank never reached 90% of its swing")
    band = band_near(f_low, f_middle, f_high)

    # FINE AND DITHER STEPS, BANDS NEAR THE TARGET
    # The fine lines act through an AC-coupled rail, so each code is read from
    # a run of its own that starts with the rail settled. The first run then
    # switches to the second's code, which shows the share of the step that
    # arrives at once, and the second goes on to the neighbouring bands.
    settled, switch, stop = 8e-9, 12e-9, 18e-9
    low = [Segment(0.0, band, FINE_LOW, 0, settled), Segment(switch, band, FINE_HIGH, 0, switch + 2e-9)]
    found, (_, _, edges), spent = dco_segments_run(corner, low, stop, vreg, "dco_fine_low")
    cpu += spent
    f_32, f_switched = found[0][0], found[1][0]
    drifts = drift(edges, settled, switch), drift(edges, switch + 2e-9, stop)

    visits = [Segment(0.0, band, FINE_HIGH, 0, settled), Segment(switch, band + 1, FINE_HIGH, 0, switch + 6e-9),
              Segment(switch + 10e-9, band - 1, FINE_HIGH, 0, switch + 16e-9)]
    found, _, spent = dco_segments_run(corner, visits, switch + 20e-9, vreg, "dco_fine_high")
    cpu += spent
    (f_96, amplitude), (f_above, _), (f_below, _) = found

    # a switch of a few units is lost in the tank's settling after the line
    # edges, so the dither units are read from a run of their own as well
    found, _, spent = dco_segments_run(corner, [Segment(0.0, band, FINE_HIGH, 2, settled)], switch, vreg,
                                       "dco_dither")
    cpu += spent
    f_dithered = found[0][0]

    fine = (f_96 - f_32) / (FINE_HIGH - FINE_LOW)
    dither = (f_dithered - f_96) / 2
    fast, tau = rail_response(f_32, f_96, f_switched, *drifts, FINE_HIGH - FINE_LOW)
    to_reference = fine * (FINE_HIGH - FINE_REF)
    bands = {band: f_96 - to_reference, band + 1: f_above - to_reference, band - 1: f_below - to_reference}

    # The law from three bands can still be two or three bands out at the
    # corners, so the bench looks further when no band it has read reaches
    # the target.
    direction = (-1 if F_TARGET < bands[band - 1] - FINE_REF * fine
                 else 1 if F_TARGET > bands[band + 1] + (FINE_UNITS - FINE_REF) * fine else 0)
    further = [band + direction * distance for distance in (2, 3, 4) if 0 <= band + direction * distance <= 31]
    if direction and further:
        segments = [Segment(0.0, further[0], FINE_HIGH, 0, settled)]
        segments += [Segment(switch + 10e-9 * index, code, FINE_HIGH, 0, switch + 10e-9 * index + 6e-9)
                     for index, code in enumerate(further[1:])]
        found, _, spent = dco_segments_run(corner, segments, switch + 10e-9 * (len(further) - 1), vreg,
                                           "dco_bands_further")
        cpu += spent
        bands.update({code: frequency - to_reference for code, (frequency, _) in zip(further, found)})
    for code, frequency in sorted(bands.items()):
        print(f"# band {code} at {FINE_REF} fine units: {frequency / 1e9:.5f} GHz")
    print(f"fine_step_khz = {fine / 1e3:.2f}")
    print(f"dither_step_khz = {dither / 1e3:.2f}")
    print(f"fine_fast_share = {fast:.3f}")
    print(f"fine_rail_tau_ns = {tau * 1e9:.0f}")

    codes = sorted(bands)
    if not all(bands[low] < bands[high] for low, high in zip(codes, codes[1:])):
        raise measure.MeasurementError(f"the bands read are not monotonic: {bands}")
    chosen, preset = choose_band(bands, fine, bands[band])
    return DcoFit(f_low, f_high, band, bands, fine, dither, fast, tau, chosen, preset, amplitude, startup, cpu)


# DETECTOR
# fb walks past ref one cycle at a time. A coarse pass finds the flip, then a
# fine pass walks up through it and back down, so the flip is seen once after
# a 1 and once after a 0.

DETECTOR_EDGE = 35e-12
DETECTOR_FIRST = 2e-9
COARSE_SKEWS = [20e-12 + 12e-12 * index for index in range(10)]
FINE_SPAN = 6e-12
FINE_STEP = 1e-12
DETECTOR_STEP = 5e-12


def detector_deck(corner, cells, skews, name):
    """One reference cycle a skew; skews are from the reference source's edge
    to the fb source's edge."""
    vdd = corner.vdd
    fb_points, fbb_points = ["0 0"], [f"0 {vdd}"]
    for index, skew in enumerate(skews):
        rise = DETECTOR_FIRST + index * T_REF + skew
        # fb falls early, so that its breakpoints never crowd those of the
        # reference's falling edge
        fall = rise + 0.4 * T_REF
        for at, level in ((rise, vdd), (fall, 0.0)):
            first, last = (at - DETECTOR_EDGE / 2) * 1e12, (at + DETECTOR_EDGE / 2) * 1e12
            fb_points += [f"{first:.3f}p {vdd - level}", f"{last:.3f}p {level}"]
            fbb_points += [f"{first:.3f}p {level}", f"{last:.3f}p {vdd - level}"]
    stop = DETECTOR_FIRST + (len(skews) + 0.5) * T_REF
    return f"""pecsamp model: detector flip point at {corner.name}
{include_lines(corner, cells)}

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* REFERENCE THROUGH A STANDARD CELL
vrefsrc refn 0 pulse({vdd} 0 {DETECTOR_FIRST - 30e-12:.4e} 60p 60p {T_REF / 2 - 60e-12:.4e} {T_REF})
xrefdrv refn 0 0 vddd vddd ref sky130_fd_sc_hd__inv_2

* FEEDBACK THROUGH THE DIVIDER'S SOURCE IMPEDANCE
vfb fbs 0 pwl({" ".join(fb_points)})
vfbb fbbs 0 pwl({" ".join(fbb_points)})
rfb fbs fb 200
rfbb fbbs fbb 200
cw_fb fb 0 4f
cw_fbb fbb 0 3f

xpd vdd 0 ref fb fbb out bbpd
cl_out out 0 5f

.control
set num_threads=1
set numdgt=12
option method=trap
tran 2p {stop * 1e9:.2f}n 0 {DETECTOR_STEP * 1e12:.0f}p
wrdata {name}.txt v(ref) v(fb) v(out) v(xpd.op) v(xpd.on)
rusage cputime
echo deck done
.endc
.end
"""


@dataclass
class Sweep:
    skews: np.ndarray      # fb after ref at the pins, s
    decisions: np.ndarray  # out 3 ns after each ref edge
    delays: np.ndarray     # ref edge to the out crossing, where out changed


def read_sweep(t, ref, fb, out, vdd, count):
    half = vdd / 2
    ref_edges = measure.crossings(t, ref, half, "rise")
    fb_edges = measure.crossings(t, fb, half, "rise")
    if ref_edges.size < count:
        raise measure.MeasurementError(f"{ref_edges.size} reference edges where {count} were driven")
    ref_edges = ref_edges[:count]
    found = measure.phase_errors(ref_edges, fb_edges, period=T_REF)
    if found.missed.size:
        raise measure.MeasurementError(f"{found.missed.size} reference edges have no fb edge")
    decisions = np.array([int(np.interp(edge + 3e-9, t, out) > half) for edge in ref_edges])
    changes = np.sort(np.concatenate([measure.crossings(t, out, half, edge) for edge in ("rise", "fall")]))
    delays = []
    for edge in ref_edges:
        inside = changes[(changes > edge) & (changes < edge + 3e-9)]
        if inside.size:
            delays.append(inside[-1] - edge)
    return Sweep(found.errors, decisions, np.array(delays))


@dataclass
class DetectorFit:
    offset: float       # flip point, mean of the two directions
    hysteresis: float   # after a 1 less after a 0
    window: float       # resolution of the fine pass
    delay: float        # slowest settling seen
    cpu: float
    noise: float = 0.0  # input-referred, s rms at the fb edge
    noise_fit: object = None


@dataclass
class DetectorNoise:
    level: float        # reference gate of the frozen copy, V
    density: float      # input-referred at the end of the integration, V^2/Hz
    bandwidth: float    # Hz, 1/(2T)
    integration: float  # T, s
    slope: float        # fb - fbb at its crossing, V/s
    sigma: float        # s rms

    @property
    def voltage(self):
        return math.sqrt(self.density * self.bandwidth)


def detector_noise(corner, edge, integration):
    """Input-referred noise of a detector copy frozen in its integration
    phase (the noise bench's deck), over 1/(2T) and at the fb edge's slope."""
    level, (frequencies, psd), cpu = noise_bench.detector_noise(corner, edge.level)
    sigma, density, bandwidth = noise_bench.model.detector_sigma(frequencies, psd, integration, edge.slope)
    return DetectorNoise(level, density, bandwidth, integration, edge.slope, sigma), cpu


def detector_run(corner, edge=None):
    """Flip point, hysteresis and delay, and with edge (the fb edge of the
    TSPC run) also the detector's noise at that edge."""
    cells = spice.stdcell_library(["inv_2"], corner.work)
    _, cpu = simulate(detector_deck(corner, cells, COARSE_SKEWS, "detector_coarse"), "detector_coarse", corner.work)
    t, wave = read_wave(corner.work / "detector_coarse.txt", ["ref", "fb", "out", "op", "on"])
    coarse = read_sweep(t, wave["ref"], wave["fb"], wave["out"], corner.vdd, len(COARSE_SKEWS))
    flip = measure.balance_point(coarse.skews, coarse.decisions)
    source_flip = flip - float(np.median(coarse.skews - np.array(COARSE_SKEWS)))

    count = int(round(2 * FINE_SPAN / FINE_STEP)) + 1
    upward = [source_flip - FINE_SPAN + FINE_STEP * index for index in range(count)]
    skews = upward + upward[::-1]
    _, spent = simulate(detector_deck(corner, cells, skews, "detector_fine"), "detector_fine", corner.work)
    t, wave = read_wave(corner.work / "detector_fine.txt", ["ref", "fb", "out", "op", "on"])
    fine = read_sweep(t, wave["ref"], wave["fb"], wave["out"], corner.vdd, len(skews))
    after_one, after_zero = flip_points(fine.skews, fine.decisions, count)
    delays = np.concatenate([coarse.delays, fine.delays])
    if delays.size == 0:
        raise measure.MeasurementError("the detector output never changed")
    found = DetectorFit((after_one + after_zero) / 2, after_one - after_zero, FINE_STEP,
                        float(delays.max()), cpu + spent)
    if edge is None:
        return found

    # NOISE
    # The fine pass holds fb within a few ps of the flip, which is the bias
    # point of a decision in lock.
    integration = noise_bench.integration_time(t, wave["ref"], wave["op"], wave["on"], corner.vdd)
    noise, spent = detector_noise(corner, edge, integration)
    found.noise = noise.sigma
    found.noise_fit = noise
    found.cpu += spent
    return found


def flip_points(skews, decisions, count):
    """Flip points of a sweep that walks up through the flip in its first
    count cycles and back down in the rest: the first is taken after a 1, the
    second after a 0."""
    skews, decisions = np.asarray(skews, dtype=float), np.asarray(decisions)
    if skews.size != 2 * count or decisions.size != 2 * count:
        raise measure.MeasurementError(f"expected {2 * count} decisions, got {skews.size} and {decisions.size}")
    after_one = measure.balance_point(skews[:count], decisions[:count])
    after_zero = measure.balance_point(skews[count:][::-1], decisions[count:][::-1])
    return after_one, after_zero


# TEMPERATURE
# The window and regulator runs again at the end of the temperature range
# farther from the corner's, for the coefficients of vreg at the trim code
# and of the ring's speed at the plateau centre. The ring's speed is taken
# from where its lock window moves, not from its free-running rate, because
# the two need not move together (at tt they move in opposite directions).

TEMPERATURE_ENDS = (-40.0, 125.0)
ANALYSIS_TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
# Ramp margins around the corner's window, in V below and above it. The
# upper edge moves most, upwards as the die warms.
MARGINS_WARMER = (0.06, 0.12)
MARGINS_COOLER = (0.10, 0.06)


def far_end(temp, ends=TEMPERATURE_ENDS):
    return max(ends, key=lambda end: abs(end - temp))


def check_temperature(text, temp, name):
    """Every analysis in an ngspice log must have run at temp. The option is
    set inside the control block, and a deck where it did not take would
    give the corner's own figures."""
    found = []
    for value in ANALYSIS_TEMPERATURE.findall(text):
        try:
            found.append(float(value))
        except ValueError:
            raise measure.MeasurementError(f"{name}: unreadable analysis temperature {value!r}") from None
    if not found:
        raise measure.MeasurementError(f"{name}: the log names no analysis temperature")
    wrong = sorted({value for value in found if abs(value - temp) > 1e-6})
    if wrong:
        raise measure.MeasurementError(f"{name}: analyses at {wrong} C where {temp:g} C was set")


def locking_speed_ratio(centre, other_centre, slope):
    """Ring speed at fixed vreg at the other temperature over the speed at
    the corner's. The window's centre sits where the ring's speed puts
    2.4 GHz in the middle of its lock range, so a centre that moves up by dv
    means a ring slower by the speed that dv buys."""
    for name, value in (("centre", centre), ("other centre", other_centre), ("slope", slope)):
        if not (math.isfinite(value) and value > 0):
            raise measure.MeasurementError(f"{name} is {value}, not a positive number")
    speed = 1 + slope * (other_centre - centre)
    if not speed > 0:
        raise measure.MeasurementError(f"the window moved by {(other_centre - centre) * 1e3:.0f} mV, "
                                       f"beyond the ring's speed law")
    return 1 / speed


def temperature_coefficients(vreg, other_vreg, ratio, span):
    """vreg change in V a degree and relative ring speed change a degree,
    from the corner to an end span degrees away."""
    if not (math.isfinite(span) and span != 0):
        raise measure.MeasurementError(f"no temperature span to fit over: {span}")
    for name, value in (("vreg", vreg), ("other vreg", other_vreg), ("speed ratio", ratio)):
        if not (math.isfinite(value) and value > 0):
            raise measure.MeasurementError(f"{name} is {value}, not a positive number")
    return (other_vreg - vreg) / span, (ratio - 1) / span


@dataclass
class TemperatureFit:
    temp: float         # corner, degC
    other: float        # the other end, degC
    code: int           # trim code of the vreg fit
    vregs: tuple        # vreg at code at temp and at other, V
    vreg_tc: float      # V/degC
    ring_tc: float      # 1/degC, at fixed vreg
    window: Window      # at other
    cpu: float

    @property
    def span(self):
        return self.other - self.temp


def temperature_fits(corner, divider):
    other = far_end(corner.temp)
    suffix = f"{other:.0f}".replace("-", "m")
    below, above = MARGINS_WARMER if other > corner.temp else MARGINS_COOLER
    low = max(0.8, divider.window.low - below)
    high = min(corner.vdd - 0.1, divider.window.high + above)
    window, cpu_window = window_run(corner, low, high, temp=other, name=f"window_{suffix}")
    if window is None:
        raise SimulationError(f"at {other:g} C the ring never divides 2.4 GHz by three "
                              f"between {low:.3f} and {high:.3f} V")
    if window.truncated:
        raise measure.MeasurementError(f"at {other:g} C the divide-by-three window reaches an end of the ramp "
                                       f"({low:.3f} to {high:.3f} V), so its centre is not known")
    load = divider.centre / divider.window.ring_current
    vregs, cpu_regulator = regulator_run(corner, load, other, f"regulator_{suffix}")
    low_code, high_code = divider.plateau
    code = (low_code + high_code) // 2
    _, slope = divider.speed()
    ratio = locking_speed_ratio(divider.centre, (window.low + window.high) / 2, slope)
    vreg_tc, ring_tc = temperature_coefficients(divider.vregs[code], vregs[code], ratio, other - corner.temp)
    return TemperatureFit(corner.temp, other, code, (divider.vregs[code], vregs[code]), vreg_tc, ring_tc,
                          window, cpu_window + cpu_regulator)


def print_temperature_fit(fit, values):
    print(f"# vreg at code {fit.code}: {fit.vregs[0]:.4f} V at {fit.temp:g} C, {fit.vregs[1]:.4f} V at {fit.other:g} C")
    print(f"temperature_other_c = {fit.other:g}")
    print(f"div_window_other_low_v = {fit.window.low:.4f}")
    print(f"div_window_other_high_v = {fit.window.high:.4f}")
    print(f"vreg_tc_mv_per_c = {fit.vreg_tc * 1e3:.4f}")
    print(f"ring_tc_ppm_per_c = {fit.ring_tc * 1e6:.1f}")
    for step in (0.0, fit.span):
        found = model_plateau(values, step)
        codes = "none" if found is None else f"{found[0]} to {found[1]}"
        print(f"# trim codes that lock in the fitted model at {fit.temp + step:g} C: {codes}")
    print(f"temperature_fit_cpu_s = {fit.cpu:.1f}")


def model_plateau(values, temperature_step, frequency=F_TARGET):
    """The longest run of trim codes at which the fitted model's ring divides
    frequency by three, temperature_step degrees from the corner, as (first,
    last), or None. The law is that of div3_model and ldo_model."""
    names = ["div_ring_slope_per_v", "div_vreg_fit_v", "div_vreg_min_v", "div_window_low_hz",
             "div_window_high_hz", "ldo_vreg_tc_v_per_c", "div_ring_tc_per_c"]
    names += [f"ldo_vreg_code_{code}" for code in range(TRIM_CODES)]
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasurementError(f"model parameters missing: {', '.join(missing[:4])}")
    scale = 1 + values["div_ring_tc_per_c"] * temperature_step
    runs, start = [], None
    for code in range(TRIM_CODES + 1):
        locks = False
        if code < TRIM_CODES:
            vreg = values[f"ldo_vreg_code_{code}"] + values["ldo_vreg_tc_v_per_c"] * temperature_step
            speed = (1 + values["div_ring_slope_per_v"] * (vreg - values["div_vreg_fit_v"])) * scale
            locks = (vreg >= values["div_vreg_min_v"] and speed > 0
                     and values["div_window_low_hz"] * speed <= frequency <= values["div_window_high_hz"] * speed)
        if locks and start is None:
            start = code
        elif not locks and start is not None:
            runs.append((start, code - 1))
            start = None
    if not runs:
        return None
    return max(runs, key=lambda run: run[1] - run[0])


# PARAMETER FILE

def write_parameters(path, values):
    lines = [f"{name} {value:.10g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """name value lines, as the model reads them: blank lines and lines
    starting with # are skipped, anything else must be a name and a number."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise measure.MeasurementError(f"{path}:{number}: not a name and a number")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise measure.MeasurementError(f"{path}:{number}: {words[1]!r} is not a number") from None
    if not values:
        raise measure.MeasurementError(f"{path}: no parameters")
    return values


@dataclass
class DividerFit:
    free_levels: list
    free_rates: list
    window: Window
    vregs: list
    tau: float
    div4_delay: float
    div2_delay: float
    cpu: float
    lock_phase: object = None    # fb_response.Response, the ring's lag behind a DCO step

    @property
    def centre(self):
        return (self.window.low + self.window.high) / 2

    def speed(self):
        return ring_speed(*self.running_points(), self.centre)

    def running_points(self):
        """Free-running points above the lowest level, which only tells
        whether the ring starts."""
        return self.free_levels[1:], self.free_rates[1:]

    @property
    def vreg_min(self):
        if self.free_rates[0] > 0:
            return self.free_levels[0]
        return (self.free_levels[0] + self.free_levels[1]) / 2

    @property
    def plateau(self):
        codes = [code for code, vreg in enumerate(self.vregs) if self.window.low <= vreg <= self.window.high]
        if not codes:
            raise measure.MeasurementError(f"no trim code puts vreg inside the window "
                                           f"{self.window.low:.3f} to {self.window.high:.3f} V")
        return codes[0], codes[-1]

    @property
    def step(self):
        low, high = self.plateau
        codes = np.arange(max(0, low - 4), min(TRIM_CODES, high + 5))
        return float(np.polyfit(codes, np.asarray(self.vregs)[codes], 1)[0])


# The detector run cannot resolve its metastable window, so the model uses
# the resolution that the detector is designed for, 0.1 ps either side.
BBPD_WINDOW = 0.2e-12
DETECTOR_SEED = 1


def model_parameters(corner, dco, divider, detector, temperature=None):
    rate, slope = divider.speed()

    def speed(level):
        return 1 + slope * (level - divider.centre)

    values = {
        "corner_vdd_v": corner.vdd,
        "dco_fine_units": FINE_UNITS,
        "dco_f_band_low_hz": dco.f_band_low,
        "dco_f_band_high_hz": dco.f_band_high,
        "dco_band_fit": dco.knot,
        "dco_f_band_below_hz": dco.bands[dco.knot - 1],
        "dco_f_band_fit_hz": dco.bands[dco.knot],
        "dco_f_band_next_hz": dco.bands[dco.knot + 1],
        "dco_fine_ref": FINE_REF,
        "dco_fine_step_hz": dco.fine_step,
        "dco_dith_step_hz": dco.dith_step,
        "dco_fast": dco.fast,
        "dco_rail_tau_ns": dco.rail_tau * 1e9,
        "dco_startup_ns": dco.startup * 1e9,
        "ldo_vreg_step_v": divider.step,
        "ldo_tau_ns": divider.tau * 1e9,
        "div_window_low_hz": F_TARGET / speed(divider.window.high),
        "div_window_high_hz": F_TARGET / speed(divider.window.low),
        "div_vreg_fit_v": divider.centre,
        "div_ring_slope_per_v": slope,
        "div_free_rate_hz": rate,
        "div_vreg_min_v": divider.vreg_min,
        "tspc_div4_delay_ps": divider.div4_delay * 1e12,
        "tspc_div2_delay_ps": divider.div2_delay * 1e12,
        "bbpd_offset_ps": detector.offset * 1e12,
        "bbpd_hysteresis_ps": detector.hysteresis * 1e12,
        "bbpd_window_ps": BBPD_WINDOW * 1e12,
        "bbpd_delay_ps": detector.delay * 1e12,
        "bbpd_noise_ps": detector.noise * 1e12,
        "bbpd_seed": DETECTOR_SEED,
    }
    values.update({f"ldo_vreg_code_{code}": vreg for code, vreg in enumerate(divider.vregs)})
    if divider.lock_phase is None:
        raise measure.MeasurementError("the divider fit has no lock-phase run, so the ring's lag is unknown")
    values["div_lag_ps_per_mhz"] = divider.lock_phase.lag_per_hz * 1e18
    values["div_lag_tau_ns"] = divider.lock_phase.tau * 1e9
    if temperature is not None:
        values["ldo_vreg_tc_v_per_c"] = temperature.vreg_tc
        values["div_ring_tc_per_c"] = temperature.ring_tc
    return values



# MODEL RUNS
# The model around the RTL in Icarus. Every run writes one line an event:
# "r T" for a reference rise, "f T" for an fb rise, "c T bbpd gear lock fine
# dith state" for each logic update, "s T index step shift" for a frequency
# step, "t T index" for a wait that ran out, "m T code" for each trim code
# and "d T degrees" for a temperature step, times in ns.

def model_sources(bench):
    """The block models, the chosen testbench and the RTL. The loop bench
    leaves pecsamp_ctrl out, so that it runs while the controller is being
    written."""
    blocks = sorted((ROOT / "model").glob("*_model.sv"))
    if not any(path.name == "pecsamp_model.sv" for path in blocks):
        raise SimulationError(f"{ROOT / 'model'} has no pecsamp_model.sv")
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if bench == "tb_model_loop":
        rtl = [path for path in rtl if path.name != "pecsamp_ctrl.sv"]
    return [str(path) for path in blocks + [ROOT / "model" / f"{bench}.sv"] + rtl]


def compile_model(work, top, sources, name, parameters=()):
    target = Path(work) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), "-s", top]
    for parameter in parameters:
        command += ["-P", f"{top}.{parameter}"]
    status = subprocess.run(command + list(sources), capture_output=True, text=True)
    if status.returncode != 0:
        raise SimulationError(f"iverilog failed for {top}: {status.stderr.strip()[-2000:]}")
    return target


def run_model(vvp, arguments, work, name):
    """Run a compiled bench and return its CPU seconds. A non-zero exit or an
    error line is a failed run."""
    log = Path(work) / f"{name}.vvp.log"
    with log.open("w") as out:
        process = subprocess.Popen(["vvp", "-N", str(vvp)] + list(arguments), cwd=work, stdout=out,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if code != 0 or "FATAL" in text or "ERROR" in text:
        raise SimulationError(f"{vvp.name} {' '.join(arguments)} failed (exit {code}), see {log}")
    return usage.ru_utime + usage.ru_stime


@dataclass
class ModelLog:
    ref: np.ndarray      # s
    fb: np.ndarray       # s
    cycles: np.ndarray   # time s, bbpd, gear, lock, fine, dith, state per logic update
    steps: list          # (time s, index, relative DCO step now applied) of each step
    timeouts: list       # (time s, index) of each wait that ran out
    trims: list          # (time s, code) from the reset release and at each change
    temperatures: list   # (time s, degC from the corner) of each temperature step


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such model log")
    ref, fb, cycles, steps, timeouts, trims, temperatures = [], [], [], [], [], [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            if words[0] == "r" and len(words) == 2:
                ref.append(float(words[1]))
            elif words[0] == "f" and len(words) == 2:
                fb.append(float(words[1]))
            elif words[0] == "c" and len(words) == 8:
                cycles.append([float(words[1])] + [int(word) for word in words[2:]])
            elif words[0] == "s" and len(words) == 5:
                steps.append((float(words[1]) * 1e-9, int(words[2]), float(words[3])))
            elif words[0] == "t" and len(words) == 3:
                timeouts.append((float(words[1]) * 1e-9, int(words[2])))
            elif words[0] == "m" and len(words) == 3:
                trims.append((float(words[1]) * 1e-9, int(words[2])))
            elif words[0] == "d" and len(words) == 3:
                temperatures.append((float(words[1]) * 1e-9, float(words[2])))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise measure.MeasurementError(f"{path}:{number}: unreadable line {line!r}") from None
    if len(ref) < 2 or len(fb) < 2 or not cycles:
        raise measure.MeasurementError(f"{path}: {len(ref)} ref, {len(fb)} fb and {len(cycles)} logic lines")
    cycles = np.array(cycles, dtype=float)
    cycles[:, 0] *= 1e-9
    return ModelLog(np.array(ref) * 1e-9, np.array(fb) * 1e-9, cycles, steps, timeouts, trims, temperatures)


def detector_errors(log, offset):
    """Phase error at the detector, fb after ref less the balance point, at
    every ref edge after the first fb edge."""
    end = max(float(log.ref[-1]), float(log.fb[-1]), float(log.cycles[-1, 0]))
    found = measure.phase_errors(log.ref, log.fb, period=T_REF, record=(float(log.fb[0]), end))
    return found.times, found.errors - offset, found.missed


def tracking_start(log):
    """Time of the first logic update in the tracking gear, or None."""
    tracking = np.flatnonzero(log.cycles[:, 2] > 0)
    return None if tracking.size == 0 else float(log.cycles[tracking[0], 0])


def peak_to_peak(times, errors, start):
    """Peak-to-peak error from start to the end of the record."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    judged = errors[times >= start]
    if judged.size < 2:
        raise measure.MeasurementError(f"fewer than two errors after {start:.3e} s")
    if not np.all(np.isfinite(judged)):
        raise measure.MeasurementError("errors contain a value that is not finite")
    return float(np.ptp(judged))


def edge_deviation(edges, period):
    """Edge times less the best straight line through them, which takes out
    any static frequency offset."""
    edges = np.asarray(edges, dtype=float)
    index = np.arange(edges.size, dtype=float)
    slope, intercept = np.polyfit(index, edges, 1)
    if abs(slope / period - 1) > 0.01:
        raise measure.MeasurementError(f"edges run {slope / period - 1:+.2%} off the {period:.3e} s period")
    return edges - (slope * index + intercept)


def tone(times, values, frequency):
    """Complex amplitude of one tone in a series that holds a whole number of
    its periods."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.size < 8:
        raise measure.MeasurementError("fewer than eight samples for a tone")
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * times))


def transfer(ref_edges, fb_edges, frequency, start, periods, period=T_REF):
    """Jitter transfer at one modulation frequency: the fb phase tone over the
    ref phase tone, over a whole number of modulation periods from start.
    Each fb edge is paired with the nearest ref edge, and a straight line is
    taken out of the errors, so a slow frequency offset does not leak in."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    length = periods / frequency
    ref = ref_edges[(ref_edges >= start) & (ref_edges < start + length - period / 2)]
    if ref.size < 8:
        raise measure.MeasurementError(f"{ref.size} ref edges in the transfer window")
    found = measure.phase_errors(ref, fb_edges, period=period)
    if found.missed.size:
        raise measure.MeasurementError(f"{found.missed.size} ref edges without an fb edge in the transfer window")
    ref_phase = edge_deviation(ref, period)
    stimulus = tone(ref, ref_phase, frequency)
    if abs(stimulus) == 0:
        raise measure.MeasurementError("the reference carries no modulation")
    index = np.arange(found.errors.size, dtype=float)
    errors = found.errors - np.polyval(np.polyfit(index, found.errors, 1), index)
    return tone(ref, ref_phase + errors, frequency) / stimulus


def corner_frequency(frequencies, gains, level=1 / math.sqrt(2)):
    """First frequency at which the gain magnitude falls through level,
    interpolated in log frequency and dB. None when it never does."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.abs(np.asarray(gains, dtype=complex))
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or frequencies.size < 2:
        raise measure.MeasurementError("frequencies and gains must be equal lists of two or more")
    if np.any(np.diff(frequencies) <= 0):
        raise measure.MeasurementError("frequencies are not in increasing order")
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise measure.MeasurementError("gains must be finite and positive")
    below = np.flatnonzero(gains < level)
    if below.size == 0:
        return None
    index = below[0]
    if index == 0:
        raise measure.MeasurementError(f"the gain is already below {level:.3f} at the lowest frequency")
    x0, x1 = np.log(frequencies[index - 1]), np.log(frequencies[index])
    y0, y1 = np.log(gains[index - 1]), np.log(gains[index])
    return float(np.exp(x0 + (np.log(level) - y0) * (x1 - x0) / (y1 - y0)))


# RELOCK AND COLD START

LOCK_BAND = 10e-12
STATES = {0: "off", 1: "power", 2: "trim", 3: "walk", 4: "recentre", 5: "band", 6: "centre",
          7: "release", 8: "acquire", 9: "track", 10: "manual", 11: "trim_fail", 12: "band_fail",
          13: "lock_fail"}


def stage_times(cycles, start, end):
    """Time spent in each sequencer state between start and end, in the
    order first entered."""
    times, states = cycles[:, 0], cycles[:, 6].astype(int)
    inside = (times >= start) & (times < end)
    stages, left_tracking = {}, False
    for time_point, following, state in zip(times[inside], np.append(times[inside][1:], end), states[inside]):
        name = STATES.get(int(state), f"state{state}")
        # tracking before the sequencer first reacts is the loss detection
        if name == "track" and not left_tracking:
            name = "detect"
        else:
            left_tracking = True
        stages[name] = stages.get(name, 0.0) + (following - time_point)
    return stages


def settle_after(times, errors, start, end, band=LOCK_BAND):
    """Time from start until the error stays inside the band up to end, or
    None when it is outside at the end or fb has stopped."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if end <= start:
        raise measure.MeasurementError(f"empty window from {start:.4e} to {end:.4e} s")
    inside = (times > start) & (times < end)
    if np.sum(inside) < 2 or times[inside][-1] < end - 2 * T_REF:
        return None
    settled = measure.settle_time(times[inside], errors[inside], band)
    return None if settled is None else settled - start


@dataclass
class Relock:
    index: int
    error: float      # relative DCO frequency error that the relock starts from
    start: float      # s
    time: float | None  # s to within the band, None when never
    stages: dict
    preset: int | None = None  # fine code that acquisition starts from


def first_preset(cycles, start, end, acquire=8):
    """Fine code at the first logic update in ACQUIRE between start and end,
    or None when the sequencer never got there."""
    inside = np.flatnonzero((cycles[:, 0] >= start) & (cycles[:, 0] < end) & (cycles[:, 6] == acquire))
    return None if inside.size == 0 else int(cycles[inside[0], 4])


def relocks(log, offset):
    """Every relock of a run: from each frequency step to the time its error
    stays inside 10 ps, up to the next step, the temperature step or the end
    of the record."""
    times, errors, _ = detector_errors(log, offset)
    starts = [step[0] for step in log.steps]
    ends = starts[1:] + [log.temperatures[0][0] if log.temperatures else float(log.ref[-1])]
    found, applied = [], 0.0
    for (start, index, step), end in zip(log.steps, ends):
        took = settle_after(times, errors, start, end)
        found.append(Relock(index, (1 + step) / (1 + applied) - 1, start, took,
                            stage_times(log.cycles, start, end if took is None else start + took),
                            first_preset(log.cycles, start, end)))
        applied = step
    return found


# RELOCK SCHEDULE
# Every judged relock starts from exactly 1% in one direction, and ends at a
# DCO offset that moves across one band spacing from one relock of that
# direction to the next, so the band search is left with every residual it
# can leave, both ends among them. A setup step places each start and is not
# judged. The reference steps by a fraction of a period with each judged step,
# and these fractions cover the period in each direction.

RELOCK_SIZE = 0.01
RELOCK_POSITIONS = 8     # band positions a direction
PHASE_STRIDE = 7


@dataclass
class ScheduledStep:
    step: float     # relative DCO step in force after it
    shift: float    # reference phase step, periods
    judged: bool


def relock_schedule(spacing, positions=RELOCK_POSITIONS, size=RELOCK_SIZE):
    """spacing is the relative frequency step between neighbouring bands."""
    if not (math.isfinite(spacing) and 0 < spacing < 0.1):
        raise measure.MeasurementError(f"band spacing of {spacing} is not a small positive fraction")
    if positions < 1:
        raise measure.MeasurementError("at least one band position a direction")
    count = 2 * positions
    stride = PHASE_STRIDE if math.gcd(PHASE_STRIDE, count) == 1 else 1
    schedule, current = [], 0.0
    for index in range(count):
        direction = 1 if index % 2 == 0 else -1
        start = -direction * spacing * (index // 2) / positions
        if abs(start - current) > 1e-12:
            schedule.append(ScheduledStep(start, 0.0, False))
        current = (1 + start) * (1 + direction * size) - 1
        schedule.append(ScheduledStep(current, (stride * index % count) / count, True))
    schedule.append(ScheduledStep(0.0, 0.0, False))
    return schedule


def write_schedule(path, schedule):
    Path(path).write_text("".join(f"{item.step:.12g} {item.shift:.12g}\n" for item in schedule))


def band_spacing(dco):
    """Relative step between the fitted band and the band above it."""
    below, above = dco.bands.get(dco.knot), dco.bands.get(dco.knot + 1)
    if below is None or above is None or not above > below > 0:
        raise measure.MeasurementError(f"no band spacing at band {dco.knot}: {dco.bands}")
    return above / below - 1


def judged_relocks(found, schedule):
    """The judged relocks, and the indices of setup steps that never
    settled. Each relock must match its scheduled step."""
    if len(found) != len(schedule):
        raise measure.MeasurementError(f"{len(found)} relocks for {len(schedule)} scheduled steps")
    judged, missed = [], []
    for relock, item in zip(found, schedule):
        if item.judged:
            if abs(abs(relock.error) - RELOCK_SIZE) > 1e-6:
                raise measure.MeasurementError(f"relock {relock.index} starts from {relock.error:+.4%}, "
                                               f"not {RELOCK_SIZE:.0%}")
            judged.append(relock)
        elif relock.time is None:
            missed.append(relock.index)
    if not judged:
        raise measure.MeasurementError("no judged relock")
    return judged, missed


def worst(relocks_found):
    """The slowest relock; one that never settled is the worst of all."""
    if not relocks_found:
        raise measure.MeasurementError("no relock to judge")
    return max(relocks_found, key=lambda relock: math.inf if relock.time is None else relock.time)


# TEMPERATURE STEP

TRACK, TRIM = 9, 2


@dataclass
class TemperatureCase:
    start: float         # s, the step
    degrees: float       # from the corner
    trim_before: int
    trim_after: int
    retrims: int         # entries into TRIM after the step
    time: float | None   # s from the step to within the band, None when never
    stages: dict
    misses: list         # what failed, empty when the loop ends tracking and locked

    @property
    def relocked(self):
        return not self.misses


def trim_at(trims, time_point):
    """Trim code in force at time_point, from the (time, code) records."""
    earlier = [code for when, code in trims if when <= time_point]
    if not earlier:
        raise measure.MeasurementError(f"no trim code is recorded before {time_point:.4e} s")
    return earlier[-1]


def temperature_case(log, offset):
    """The loop after the one temperature step of a run, or None when the run
    has none because the loop was not tracking when the step was due."""
    if not log.temperatures:
        return None
    if len(log.temperatures) > 1:
        raise measure.MeasurementError(f"{len(log.temperatures)} temperature steps where one was run")
    start, degrees = log.temperatures[0]
    end = float(log.ref[-1])
    if end <= start + 2 * T_REF:
        raise measure.MeasurementError("the record ends at the temperature step")
    times, errors, _ = detector_errors(log, offset)
    took = settle_after(times, errors, start, end)
    states = log.cycles[:, 6].astype(int)
    after = np.flatnonzero(log.cycles[:, 0] >= start)
    entered = [index for index in after if states[index] == TRIM and (index == 0 or states[index - 1] != TRIM)]
    misses = []
    if any(when > start for when, _ in log.timeouts):
        misses.append("the wait for tracking ran out")
    last = log.cycles[-1]
    if int(last[6]) != TRACK or int(last[3]) != 1 or int(last[2]) != 2:
        misses.append(f"the record ends in state {STATES.get(int(last[6]), int(last[6]))}, "
                      f"lock {int(last[3])}, gear {int(last[2])}")
    if took is None:
        misses.append("the phase error is not within 10 ps at the end")
    stages = stage_times(log.cycles, start, end if took is None else start + took)
    return TemperatureCase(start, degrees, trim_at(log.trims, start), trim_at(log.trims, end), len(entered),
                           took, stages, misses)


# BENCH

FREE_LEVELS = [0.8, 1.0, 1.15, 1.3, 1.45]
DJ_STARTS = [1.0, 6.0]          # ns, first reference edge of each limit-cycle run
DJ_CYCLES = 3000
SETTLE_AFTER_SHIFT = 3e-6       # tracking time before the record is judged
PM_AMPLITUDE = 1e-12
PM_PERIODS = [200, 100, 70, 50, 35, 25]   # reference cycles a modulation period
PM_CYCLES = 3000
RELOCK_TIMEOUT = 6000           # cycles
TEMPERATURE_WATCH = 2000        # cycles after the temperature step before the wait for tracking


def block_fits(corner):
    free_rates, cpu_free = free_run(corner, FREE_LEVELS)
    divider_levels, divider_rates = FREE_LEVELS[1:], free_rates[1:]
    rate, slope = ring_speed(divider_levels, divider_rates, 1.2)

    # the ramp spans ring speeds from 0.45 to 1.25 of the rate at lock
    def level_at(fraction):
        return 1.2 + (fraction * F_TARGET / 3 / rate - 1) / slope
    low = max(0.8, level_at(0.45))
    high = min(corner.vdd - 0.1, level_at(1.25))
    window, cpu_window = window_run(corner, low, high)
    if window is None:
        raise SimulationError(f"the ring never divides 2.4 GHz by three between {low:.3f} and {high:.3f} V")
    if window.truncated:
        print(f"# the divide-by-three window reaches an end of the ramp ({low:.3f} to {high:.3f} V)")

    centre = (window.low + window.high) / 2
    load = centre / window.ring_current
    vregs, cpu_regulator = regulator_run(corner, load)
    partial = DividerFit(FREE_LEVELS, free_rates, window, vregs, 0.0, 0.0, 0.0, 0.0)
    low_code, high_code = partial.plateau
    tau, cpu_settling = settling_run(corner, load, (low_code + high_code) // 2)
    div4_delay, div2_delay, edge, cpu_tspc = tspc_run(corner)
    divider = DividerFit(FREE_LEVELS, free_rates, window, vregs, tau, div4_delay, div2_delay,
                         cpu_free + cpu_window + cpu_regulator + cpu_settling + cpu_tspc)

    dco = dco_run(corner, vregs[(low_code + high_code) // 2])
    lock_phase = fb_response.fb_response(corner, dco.chosen, dco.preset, (low_code + high_code) // 2)
    divider = replace(divider, lock_phase=lock_phase, cpu=divider.cpu + lock_phase.cpu)
    detector = detector_run(corner, edge)
    return dco, divider, detector


def print_fits(dco, divider, detector):
    low_code, high_code = divider.plateau
    rate, slope = divider.speed()
    for level, rate_found in zip(divider.free_levels, divider.free_rates):
        print(f"# ring running free at {level:.3f} V: {rate_found / 1e6:.1f} MHz")
    print(f"div_window_low_v = {divider.window.low:.4f}")
    print(f"div_window_high_v = {divider.window.high:.4f}")
    print(f"div_ring_slope_per_v = {slope:.3f}")
    print(f"div_ring_current_ua = {divider.window.ring_current * 1e6:.1f}")
    print(f"trim_plateau_low = {low_code}")
    print(f"trim_plateau_high = {high_code}")
    print(f"trim_code = {(low_code + high_code) // 2}")
    print(f"vreg_step_mv = {divider.step * 1e3:.2f}")
    print(f"vreg_code0_v = {divider.vregs[0]:.4f}")
    print(f"vreg_code63_v = {divider.vregs[-1]:.4f}")
    print(f"ldo_tau_ns = {divider.tau * 1e9:.1f}")
    print(f"tspc_div4_delay_ps = {divider.div4_delay * 1e12:.1f}")
    print(f"tspc_div2_delay_ps = {divider.div2_delay * 1e12:.1f}")
    print(f"dco_band0_ghz = {dco.f_band_low / 1e9:.5f}")
    print(f"dco_band31_ghz = {dco.f_band_high / 1e9:.5f}")
    print(f"dco_band_fit = {dco.knot}")
    print(f"band = {dco.chosen}")
    print(f"fine_preset = {dco.preset}")
    print(f"dco_startup_ns = {dco.startup * 1e9:.2f}")
    print(f"detector_offset_ps = {detector.offset * 1e12:.2f}")
    print(f"detector_hysteresis_ps = {detector.hysteresis * 1e12:.2f}")
    print(f"detector_delay_ps = {detector.delay * 1e12:.0f}")
    noise = detector.noise_fit
    if noise is not None:
        print(f"# detector frozen with its reference gate at {noise.level} V, integrating for "
              f"{noise.integration * 1e12:.1f} ps, fb - fbb rising at {noise.slope * 1e-9:.2f} V/ns "
              f"through {noise.voltage * 1e3:.2f} mV rms of input noise")
        print(f"detector_noise_nv_rthz = {math.sqrt(noise.density) * 1e9:.2f}")
        print(f"detector_noise_mv = {noise.voltage * 1e3:.3f}")
    print(f"detector_noise_fs = {detector.noise * 1e15:.2f}")


def loop_runs(corner, parameters, dco, divider, detector):
    """Limit cycle and jitter transfer around the fine-control loop, at the
    fitted band, preset and trim code. A figure is None when the loop never
    reached the tracking gear in a run, which the bench reports."""
    low_code, high_code = divider.plateau
    vvp = compile_model(corner.work, "tb_model_loop", model_sources("tb_model_loop"), "model_loop",
                        [f"loop.PRESET={dco.preset}"])
    common = [f"+model_params={parameters}", f"+band={dco.chosen}", f"+trim={(low_code + high_code) // 2}"]
    cpu = 0.0

    # LIMIT CYCLE
    worst_pp = 0.0
    for index, first in enumerate(DJ_STARTS):
        name = f"limit_cycle{index}"
        cpu += run_model(vvp, common + [f"+log={name}.txt", f"+cycles={DJ_CYCLES}", f"+first_ns={first}"],
                         corner.work, name)
        log = read_log(corner.work / f"{name}.txt")
        shift = tracking_start(log)
        if shift is None or shift + SETTLE_AFTER_SHIFT > log.ref[-1] - 100 * T_REF:
            print(f"# limit cycle from a first edge at {first} ns: the loop never settled in the tracking gear")
            worst_pp = None
            break
        times, errors, missed = detector_errors(log, detector.offset)
        judged_from = shift + SETTLE_AFTER_SHIFT
        if np.any(missed >= judged_from):
            raise measure.MeasurementError(f"{name}: reference edges without an fb edge in the tracking gear")
        pp = peak_to_peak(times, errors, judged_from)
        print(f"# limit cycle from a first edge at {first} ns: tracking at {shift * 1e6:.2f} us, "
              f"{pp * 1e12:.3f} ps peak to peak")
        worst_pp = max(worst_pp, pp)

    # JITTER TRANSFER
    frequencies, gains = [], []
    for cycles in PM_PERIODS:
        frequency = 1 / (cycles * T_REF)
        name = f"transfer{cycles}"
        cpu += run_model(vvp, common + [f"+log={name}.txt", f"+cycles={PM_CYCLES}",
                                        f"+pm_amplitude_ps={PM_AMPLITUDE * 1e12}", f"+pm_frequency_hz={frequency}"],
                         corner.work, name)
        log = read_log(corner.work / f"{name}.txt")
        shift = tracking_start(log)
        start = None if shift is None else shift + SETTLE_AFTER_SHIFT
        periods = 0 if start is None else int((log.ref[-2] - start) * frequency)
        if periods < 2:
            print(f"# jitter transfer at {frequency / 1e6:.3f} MHz: the loop never settled in the tracking gear")
            return worst_pp, None, cpu
        gain = transfer(log.ref, log.fb, frequency, start, periods)
        print(f"# jitter transfer at {frequency / 1e6:.3f} MHz: {abs(gain):.3f}, "
              f"{math.degrees(np.angle(gain)):.1f} degrees over {periods} periods")
        frequencies.append(frequency)
        gains.append(gain)
    bandwidth = corner_frequency(frequencies, gains)
    if bandwidth is None:
        print("# the jitter transfer never fell to -3 dB over the frequencies run")
    return worst_pp, bandwidth, cpu


def controller_runs(corner, parameters, temperature, schedule):
    """Cold start, relocks and the step to the other temperature end around
    the whole controller. None when pecsamp_ctrl is not there to run."""
    if not (ROOT / "rtl/pecsamp_ctrl.sv").is_file():
        print("# rtl/pecsamp_ctrl.sv does not exist, so cold start, relock and the temperature step are not run")
        return None
    vvp = compile_model(corner.work, "tb_model_ctrl", model_sources("tb_model_ctrl"), "model_ctrl")
    write_schedule(corner.work / "relock_schedule.txt", schedule)
    cpu = run_model(vvp, [f"+model_params={parameters}", "+log=relock.txt", "+schedule=relock_schedule.txt",
                          f"+timeout={RELOCK_TIMEOUT}", f"+temperature={temperature.span:g}",
                          f"+watch={TEMPERATURE_WATCH}"], corner.work, "relock")
    log = read_log(corner.work / "relock.txt")
    return log, cpu


def main():
    started = time.time()
    corner = spice.Corner.from_environment()

    # BLOCK FITS
    dco, divider, detector = block_fits(corner)
    print_fits(dco, divider, detector)
    block_cpu = dco.cpu + divider.cpu + detector.cpu
    print(f"block_cpu_s = {block_cpu:.1f}")

    # TEMPERATURE COEFFICIENTS
    # With no temperature step the coefficients leave every other run as it
    # was, so they go into the one parameter file.
    temperature = temperature_fits(corner, divider)
    values = model_parameters(corner, dco, divider, detector, temperature)
    print_temperature_fit(temperature, values)
    parameters = corner.work / "model_params.txt"
    write_parameters(parameters, values)

    # LIMIT CYCLE AND BANDWIDTH
    dj, bandwidth, loop_cpu = loop_runs(corner, parameters, dco, divider, detector)
    if dj is not None:
        print(f"dj_pp_ps = {dj * 1e12:.3f}")
    if bandwidth is not None:
        print(f"bw_mhz = {bandwidth / 1e6:.3f}")

    # COLD START AND RELOCK
    # The temperature step follows the last relock in the same run, so it
    # costs no cold start of its own.
    spacing = band_spacing(dco)
    print(f"relock_band_spacing_pct = {spacing * 100:.3f}")
    schedule = relock_schedule(spacing)
    found = controller_runs(corner, parameters, temperature, schedule)
    controller_cpu = 0.0
    if found is not None:
        log, controller_cpu = found
        report_controller(log, detector, schedule)
        report_temperature(log, detector, temperature, controller_cpu)

    model_cpu = loop_cpu + controller_cpu
    print(f"cpu_s = {block_cpu + temperature.cpu + model_cpu:.1f}")
    print(f"# model runs {model_cpu:.1f} s of CPU, wall {time.time() - started:.0f} s")


def report_temperature(log, detector, fit, run_cpu):
    """A case that fails is printed as a miss and does not stop the bench.
    The step's CPU is its share of the run's model time."""
    label = f"temperature step from {fit.temp:g} to {fit.other:g} C"
    case = temperature_case(log, detector.offset)
    if case is None:
        print(f"# MISS {label}: the loop was not tracking after the relocks, so the step was not run")
        print("temperature_relocked = 0")
        return
    end = float(log.ref[-1])
    share = run_cpu * (end - case.start) / (end - float(log.ref[0]))
    print(f"# {label} at {case.start * 1e6:.2f} us, trim {case.trim_before}; "
          f"{(end - case.start) * 1e6:.1f} us of model time after it, about {share:.1f} s of CPU")
    for name, spent in case.stages.items():
        print(f"# after the {label}, {name}: {spent * 1e6:.2f} us")
    print(f"temperature_step_c = {case.degrees:g}")
    print(f"temperature_trim_before = {case.trim_before}")
    print(f"temperature_trim_after = {case.trim_after}")
    print(f"temperature_retrims = {case.retrims}")
    if case.time is not None:
        print(f"temperature_relock_us = {case.time * 1e6:.2f}")
    for miss in case.misses:
        print(f"# MISS {label}: {miss}")
    print(f"temperature_relocked = {int(case.relocked)}")


def report_controller(log, detector, schedule):
    times, errors, _ = detector_errors(log, detector.offset)
    first_step = log.steps[0][0] if log.steps else float(log.ref[-1])
    start = float(log.cycles[0, 0])
    cold = settle_after(times, errors, start, first_step)
    for name, spent in stage_times(log.cycles, start, first_step if cold is None else start + cold).items():
        print(f"# cold start, {name}: {spent * 1e6:.2f} us")
    if cold is None:
        print("# cold start never settled within 10 ps before the first step")
    else:
        print(f"cold_start_us = {cold * 1e6:.2f}")
    if not log.steps:
        print("# the cold start never locked, so no relock was run")
        return

    found = relocks(log, detector.offset)
    if len(found) != len(schedule):
        print(f"# MISS the run made {len(found)} of {len(schedule)} scheduled steps, so lock_time is not printed")
        return
    for relock, item in zip(found, schedule):
        took = "never" if relock.time is None else f"{relock.time * 1e6:.2f} us"
        stages = ", ".join(f"{name} {spent * 1e6:.2f}" for name, spent in relock.stages.items())
        preset = "none" if relock.preset is None else str(relock.preset)
        if item.judged:
            print(f"# relock {relock.index} from {relock.error:+.3%}, reference moved {item.shift:.4f} T, "
                  f"preset {preset}: {took} ({stages} us)")
        else:
            print(f"# setup step {relock.index} to {item.step:+.3%}, preset {preset}: {took}")
    judged, setup_missed = judged_relocks(found, schedule)
    presets = [relock.preset for relock in judged if relock.preset is not None]
    if presets:
        print(f"relock_preset_low = {min(presets)}")
        print(f"relock_preset_high = {max(presets)}")
    for sign, label in ((1, "up"), (-1, "down")):
        group = [relock for relock in judged if relock.error * sign > 0]
        if group:
            slowest = worst(group)
            if slowest.time is not None:
                print(f"lock_time_{label}_us = {slowest.time * 1e6:.2f}")
    slowest = worst(judged)
    if setup_missed:
        print(f"# MISS setup steps {setup_missed} never settled, so the relocks after them started "
              f"out of lock and lock_time is not printed")
    elif slowest.time is None:
        print(f"# relock {slowest.index} never settled within 10 ps, so lock_time is not printed")
    else:
        print(f"lock_time_us = {slowest.time * 1e6:.2f}")
        for name, spent in slowest.stages.items():
            print(f"lock_stage_{name}_us = {spent * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError, noise_bench.model.NoiseError, FileNotFoundError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

import importlib.util
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
import trim as trim_search  # noqa: E402
from spice import ROOT, SimulationError  # noqa: E402

_spec = importlib.util.spec_from_file_location("noise_model", ROOT / "model/noise.py")
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)

F_TARGET = 2.4e9
F_REF = 100e6
FINE_UNITS = 128
BAND_CODE = 15                 # middle of the 32 bands
FINE_CODE = 64
FINE_STEP_UNITS = 32
REFERENCE_FLOOR = -150.0       # dBc/Hz at 100 MHz
LINEAR_LIMIT = 10e-12          # detector error beyond which the loop is not in lock
KP, KI, LATENCY = 1 / 16, 1 / 1024, 0.5

# Kicks into tp, 6.618 periods of the tank apart, so that the golden-ratio
# fraction spreads their phases over the cycle. The period comes from a short
# run without kicks, because a spacing fixed at 2.4 GHz falls near 6.5 periods
# when the tank runs 1.7% slow and leaves half the cycle unsampled.
KICKS = 20
KICK_CHARGE = 60e-15
KICK_FIRST = 8e-9
KICK_PERIODS = 6.618
FREE_WINDOW = 3e-9             # end of the kick-free run measured for the period
KICK_SETTLE = 1.3e-9
KICK_EDGES = (3e-12, 4e-12, 3e-12)

BIAS_POINTS = 8
NOISE_SWEEP = "dec 5 1k 10g 1"
EDGE_SWEEP = "dec 5 1k 1t 1"
FINE_SETTLE = 4e-9

# DCO devices by instance path, first match wins
DCO_SOURCES = [
    ("xcore.xm1", "pair"), ("xcore.xm2", "pair"), ("xcore.xm3", "tail"), ("xcore.xmd", "tail"),
    ("xcore.", "bias"), ("xbias.", "bias"), ("xcoarse.", "coarse bank"),
    ("xfine.", "fine bank"), ("xcoil", "coil"), ("xout.", "buffers"),
    ("xinj.", "buffers"), ("xdiv", "buffers"), ("xldo.", "buffers"), ("xpd.", "buffers"),
    ("xload_", "buffers"), ("xrefdrv", "buffers"),
]


# NETLIST HELPERS


def noise_control(commands):
    """The control block of a .noise deck: its commands, then the CPU time."""
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *commands,
                      "rusage cputime", "echo deck done", ".endc", ".end", ""])


def simulate(deck, name, work):
    """spice.run, with the run's CPU time printed for the record."""
    text, cpu = spice.run(deck, name, work)
    print(f"# {name}: {cpu:.1f} s of CPU")
    return text, cpu


def subckt_ports(netlist, cell):
    lines = netlist.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise SimulationError(f"{netlist} holds no subcircuit {cell}")


def instance(netlist, name, cell, nets):
    """Instance line that connects ports by name. vss and a reset tie to ground."""
    wired = []
    for port in subckt_ports(netlist, cell):
        if port in nets:
            wired.append(nets[port])
        elif port in ("vss", "rst"):
            wired.append("0")
        else:
            raise SimulationError(f"port {port} of {cell} has no net in the noise bench")
    rows = [" ".join(wired[start:start + 16]) for start in range(1, len(wired), 16)]
    return "\n".join([f"{name} {wired[0]}"] + [f"+ {row}" for row in rows] + [f"+ {cell}"])


def code_lines(prefix, count, code, vdd):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(count))


def include_lines(corner, *extra):
    return "\n".join(f".include {path}" for path in (corner.header, corner.netlist, *extra))


def pulse_train(name, node, times, charge):
    rise, flat, fall = KICK_EDGES
    current = charge / (flat + (rise + fall) / 2)
    points = ["0 0"]
    for start in times:
        points += [f"{start:.5e} 0", f"{start + rise:.5e} {current:.5e}",
                   f"{start + rise + flat:.5e} {current:.5e}", f"{start + rise + flat + fall:.5e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


# TRIM
# The settled search of benches/trim.py. Its supply ramp also gives the ring's
# delay behind the injection against vreg, fitted across the window in which
# it divides by three, which is its supply sensitivity.

@dataclass
class Trim:
    code: int
    vreg: float
    delay_per_volt: float
    window: tuple
    law: list
    cpu: float


def trim_run(corner):
    rows, ring_cpu = trim_search.ring_sweep(corner)
    low, high, current = trim_search.lock_window([row[:3] for row in rows])
    law, law_cpu = trim_search.trim_law(corner, current, (low + high) / 2)
    code = trim_search.choose_code(law, low, high)
    slope = trim_search.delay_per_volt([(row[0], row[3]) for row in rows], low, high)
    return Trim(code, law[code], slope, (low, high), law, ring_cpu + law_cpu)


# TANK
# The DCO with the loads it has in the IP: both buffers, the ring and the TSPC
# stages behind the injection buffer, the detector, the regulator and bias, and
# the coil outside the IP.

def tank_circuit(corner, trim, held=None, fine_changes=()):
    netlist = corner.netlist
    fine_nets = {f"fine{unit}": f"fine{unit}" for unit in range(FINE_UNITS)}
    common = {"vdd": "vdd", "en": "en", "vbn": "vbn", "vref": "vref", "vreg": "vreg",
              "tp": "tp", "tn": "tn"}
    lines = [
        "* SUPPLIES AND CODES",
        f"vdd vdd 0 {corner.vdd}",
        f"vddd vddd 0 {corner.vdd}",
        f"ven en 0 {corner.vdd}",
        code_lines("band", 5, BAND_CODE, corner.vdd),
        code_lines("trim", 6, trim.code, corner.vdd),
        f"vdith0 dith0 0 {corner.vdd}",
        "vdith1 dith1 0 0",
    ]
    for unit in range(FINE_UNITS):
        steps = [start for start, units in fine_changes if FINE_CODE <= unit < FINE_CODE + units]
        if steps:
            lines.append(f"vfine{unit} fine{unit} 0 pwl(0 0 {steps[0]:.4e} 0 {steps[0] + 50e-12:.4e} {corner.vdd})")
        else:
            lines.append(f"vfine{unit} fine{unit} 0 {corner.vdd if unit < FINE_CODE else 0}")
    lines += [
        "",
        "* DCO, BUFFERS AND RING",
        instance(netlist, "xbias", "bias", common),
        instance(netlist, "xldo", "ldo", common | {f"trim{bit}": f"trim{bit}" for bit in range(6)}),
        instance(netlist, "xcore", "dco_core", common),
        instance(netlist, "xcoarse", "dco_coarse", common | {f"band{bit}": f"band{bit}" for bit in range(5)}),
        instance(netlist, "xfine", "dco_fine", common | fine_nets | {"dith0": "dith0", "dith1": "dith1"}),
        instance(netlist, "xout", "outbuf", common | {"clk_out": "clk_out"}),
        instance(netlist, "xinj", "injbuf", common | {"inj": "inj"}),
        instance(netlist, "xdiv3", "div3", common | {"inj": "inj", "d3": "d3"}),
        "xcoil tp tn vdd coil_pi",
        "cload clk_out 0 150f",
        "cw_inj inj 0 2f",
        "cw_d3 d3 0 3f",
    ]
    # The held version stops at the ring, because the later stages add nothing
    # to the tank's noise and their latches cost every operating point a gmin
    # stepping.
    if held:
        lines += ["", "* HELD TANK NODES", f"vhp tp 0 {held[0]:.5f}", f"vhn tn 0 {held[1]:.5f}",
                  "hp yp 0 vhp 1", "hn yn 0 vhn 1", "hs1 ys ym vhp 1", "hs2 ym 0 vhn 1",
                  "vdummy dummy 0 dc 0 ac 1", "rdummy dummy 0 1k"]
    else:
        cells = spice.stdcell_library(["buf_1", "inv_2"], corner.work)
        lines += [
            f".include {cells}",
            "",
            "* REFERENCE PARKED LOW",
            "* the detector here is only a load, and its timing comes from its own run",
            "xrefdrv vddd 0 0 vddd vddd ref sky130_fd_sc_hd__inv_2",
            "",
            "* TSPC STAGES AND DETECTOR",
            instance(netlist, "xdiv4", "tspc_div4", common | {"clk": "d3", "ph0": "ph0", "ph1": "ph1"}),
            instance(netlist, "xdiv2", "tspc_div2", common | {"clk": "ph0", "fb": "fb", "fbb": "fbb"}),
            instance(netlist, "xpd", "bbpd", common | {"ref": "ref", "fb": "fb", "fbb": "fbb", "out": "out"}),
            "cw_ph0 ph0 0 4f",
            "cw_fb fb 0 4f",
            "cw_fbb fbb 0 3f",
        ]
        lines += [f"xload_{name} {name} 0 0 vddd vddd {name}_in sky130_fd_sc_hd__buf_1"
                  for name in ("ph0", "ph1", "fb", "out")]
    return "\n".join(lines)


TANK_VECTORS = ["vd", "v(tp)", "v(tn)", "v(d3)", "v(ph0)", "v(fb)", "v(fbb)", "v(vreg)"]
EDGE_NODES = ["ph0", "fb"]
INTEGRATION_DROP = 0.4


@dataclass
class Tank:
    isf: object
    f0: float
    cpu: float
    fine_step: float = 0.0
    phases: np.ndarray = None
    held: list = None
    amplitude: float = 0.0
    slopes: dict = field(default_factory=dict)
    input_slope: float = 0.0
    common_level: float = 0.0


def slope_at(t, v, moments):
    return float(np.median(np.interp(moments, t, np.gradient(v, t))))


def tank_deck(corner, trim, purpose, stop, record, vectors, kicks="", fine_changes=()):
    extra = f"\n* CHARGE KICKS\n{kicks}\n" if kicks else ""
    return f"""pecsamp noise: {purpose} at {corner.name}
{include_lines(corner, ROOT / "spice/coil_pi.sp")}

{tank_circuit(corner, trim, fine_changes=fine_changes)}
{extra}
* start-up kick, ring supply as it runs
.ic v(tp)={corner.vdd + 0.3} v(tn)={corner.vdd - 0.3} v(vreg)={trim.vreg:.4f}

.control
set num_threads=1
option method=trap
tran 5p {stop * 1e9:.3f}n 0 5p
let vd = v(tp) - v(tn)
wrdata {record} {" ".join(vectors)}
rusage cputime
echo deck done
.endc
.end
"""


def tank_period(corner, trim):
    """The tank's period over the last FREE_WINDOW of a kick-free run to KICK_FIRST."""
    deck = tank_deck(corner, trim, "DCO period before the kicks", KICK_FIRST, "free.txt", ["vd"])
    _, cpu = simulate(deck, "free", corner.work)
    t, wave = measure.read_wrdata(corner.work / "free.txt", ["vd"])
    rising = measure.crossings(t, wave["vd"], 0.0, "rise")
    return 1 / measure.frequency(rising[rising > KICK_FIRST - FREE_WINDOW]), cpu


def tank_run(corner, trim):
    period, free_cpu = tank_period(corner, trim)
    kick_times = [KICK_FIRST + index * KICK_PERIODS * period for index in range(KICKS)]
    fine_step = kick_times[-1] + KICK_SETTLE + FINE_SETTLE
    stop = fine_step + 5e-9
    deck = tank_deck(corner, trim, "DCO impulse sensitivity and divider timing", stop, "tank.txt", TANK_VECTORS,
                     kicks=pulse_train("ikick", "tp", kick_times, KICK_CHARGE),
                     fine_changes=[(fine_step, FINE_STEP_UNITS)])
    _, cpu = simulate(deck, "tank", corner.work)
    cpu += free_cpu
    t, wave = measure.read_wrdata(corner.work / "tank.txt", TANK_VECTORS)
    rising = measure.crossings(t, wave["vd"], 0.0, "rise")
    before = rising[(rising > kick_times[0] - 4e-9) & (rising < fine_step)]
    isf = model.isf_from_crossings(before, kick_times, KICK_CHARGE, KICK_SETTLE)
    found = Tank(isf=isf, f0=1 / isf.period, cpu=cpu)

    # fine step from the settled frequencies on either side of it
    f_low = measure.frequency(rising[(rising > fine_step - FINE_SETTLE) & (rising < fine_step)])
    f_high = measure.frequency(rising[rising > fine_step + 2e-9])
    found.fine_step = (f_high - f_low) / FINE_STEP_UNITS
    if not found.fine_step > 0:
        raise SimulationError(f"the fine bank does not raise the frequency ({found.fine_step:.3e} Hz a unit)")

    # bias points over one clean cycle before the first kick
    start = rising[(rising > kick_times[0] - 2e-9) & (rising < kick_times[0])][0]
    found.phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    moments = start + found.phases / (2 * math.pi) * isf.period
    found.held = [(float(np.interp(moment, t, wave["v(tp)"])), float(np.interp(moment, t, wave["v(tn)"])))
                  for moment in moments]
    found.amplitude = float(np.max(wave["vd"][(t > start) & (t < start + isf.period)]))

    half = corner.vdd / 2
    # edge slopes on the feedback path and the detector's integration time
    early = (t > KICK_FIRST) & (t < fine_step)
    for node in EDGE_NODES:
        edges = measure.crossings(t[early], wave[f"v({node})"][early], half, "rise")
        if edges.size < 2:
            raise SimulationError(f"{node} has fewer than two rising edges while the kicks run")
        found.slopes[node] = slope_at(t, wave[f"v({node})"], edges)
    difference = wave["v(fb)"] - wave["v(fbb)"]
    crossing = measure.crossings(t[early], difference[early], 0.0, "rise")
    found.input_slope = slope_at(t, difference, crossing)
    found.common_level = float(np.median(np.interp(crossing, t, wave["v(fb)"])))
    return found


def held_run(corner, trim, held):
    """.noise of the tank's device currents with tp and tn held at each bias point."""
    commands = []
    plot = 0
    for index, (level_p, level_n) in enumerate(held):
        commands += [f"alter vhp = {level_p:.5f}", f"alter vhn = {level_n:.5f}"]
        for side in ("p", "n", "s"):
            plot += 2
            commands += [f"noise v(y{side}) vdummy {NOISE_SWEEP}",
                         f"setplot noise{plot - 1}", f"wrdata held_{index}_{side}.txt all"]
    deck = f"""pecsamp noise: tank device noise at {corner.name}
{include_lines(corner, ROOT / "spice/coil_pi.sp")}
.options sparse

{tank_circuit(corner, trim, held=held[0])}

{noise_control(commands)}"""
    _, cpu = simulate(deck, "held", corner.work)
    devices, frequencies = {}, None
    for index in range(len(held)):
        for side in ("p", "n", "s"):
            table = model.read_table(corner.work / f"held_{index}_{side}.txt")
            frequencies = table["frequency"]
            for path, power in model.device_spectra(table).items():
                devices.setdefault(path, {"p": [], "n": [], "s": []})[side].append(power)
    spectra = {}
    for path, sides in devices.items():
        if any(len(sides[side]) != len(held) for side in sides):
            raise SimulationError(f"device {path} is missing from some held-noise runs")
        spectra[path] = model.HeldNoise(frequencies, np.array(sides["p"]), np.array(sides["n"]),
                                        np.array(sides["s"]))
    return spectra, cpu


def source_of(path):
    for prefix, name in DCO_SOURCES:
        if path.startswith(prefix):
            return name
    return "other"


# DETECTOR TIMING
# fb leads ref by DETECTOR_LEAD with smooth edges of the measured slope, as in
# the loop bench's detector run. The integration lasts until the latch nodes
# have fallen by INTEGRATION_DROP.

DETECTOR_LEAD = 20e-12
DETECTOR_CYCLES = 4


def detector_run(corner, input_slope):
    edge = 60e-12
    first = 2e-9
    cells = spice.stdcell_library(["inv_2"], corner.work)
    sharpness = input_slope / (corner.vdd * 2 * math.pi * F_REF)
    phase = f"sin(2 * pi * (time - {first - DETECTOR_LEAD:.4e}) * {F_REF:.4e})"
    deck = f"""pecsamp noise: detector integration time at {corner.name}
{include_lines(corner, cells)}

* SUPPLIES
vdd vdd 0 {corner.vdd}
vddd vddd 0 {corner.vdd}

* REFERENCE THROUGH A STANDARD CELL
vrefsrc refs 0 pulse({corner.vdd} 0 {first - edge / 2:.4e} {edge} {edge} {1 / F_REF / 2 - edge:.4e} {1 / F_REF:.4e})
rref refs refn 50
xrefdrv refn 0 0 vddd vddd ref sky130_fd_sc_hd__inv_2

* FEEDBACK
* smooth edges without breakpoints, which would crowd those of the reference
bfb fbs 0 v = {corner.vdd / 2} * (1 + tanh({sharpness:.3f} * {phase}))
bfbb fbbs 0 v = {corner.vdd / 2} * (1 - tanh({sharpness:.3f} * {phase}))
rfb fbs fb 200
rfbb fbbs fbb 200
cw_fb fb 0 4f
cw_fbb fbb 0 3f

* DETECTOR
{instance(corner.netlist, "xpd", "bbpd", {"vdd": "vdd", "ref": "ref", "fb": "fb", "fbb": "fbb", "out": "out"})}
cl_out out 0 5f

.control
set num_threads=1
option method=trap
tran 2p {(DETECTOR_CYCLES + 0.5) / F_REF * 1e9:.1f}n 0 5p
wrdata detector.txt v(ref) v(xpd.op) v(xpd.on)
rusage cputime
echo deck done
.endc
.end
"""
    _, cpu = simulate(deck, "detector", corner.work)
    t, wave = measure.read_wrdata(corner.work / "detector.txt", ["ref", "op", "on"])
    return integration_time(t, wave["ref"], wave["op"], wave["on"], corner.vdd), cpu


def integration_time(t, ref, op, on, vdd):
    """Median time from each ref rise until the mean of the latch nodes has
    fallen INTEGRATION_DROP below vdd, over the ref edges that have one
    within a reference period."""
    t, ref, op, on = (np.asarray(values, dtype=float) for values in (t, ref, op, on))
    if not (t.size == ref.size == op.size == on.size) or t.size < 2:
        raise measure.MeasurementError("detector waveforms of unequal or too short length")
    refs = measure.crossings(t, ref, vdd / 2, "rise")
    ends = measure.crossings(t, (op + on) / 2, vdd - INTEGRATION_DROP, "fall")
    spans = []
    for edge in refs:
        later = ends[(ends > edge) & (ends < edge + 1 / F_REF)]
        if later.size:
            spans.append(later[0] - edge)
    if not spans:
        raise measure.MeasurementError("the detector's latch nodes never fall after a reference edge")
    return float(np.median(spans))


# AT REST
# The regulator with its own load, and the TSPC stages with their clock parked
# low (each output then sits on an on device, so its integrated noise is kT/C).
# A detector copy is frozen in its integration phase in a deck of its own.

DETECTOR_LEVELS = [round(0.40 + 0.05 * step, 2) for step in range(17)]
LATCH_HIGH = 0.9


def rest_run(corner, trim):
    netlist = corner.netlist
    common = {"vdd": "vdd", "en": "en", "vbn": "vbn", "vref": "vref", "vreg": "vreg",
              "tp": "tp", "tn": "tn"}

    commands, plot = [], 2
    for node in EDGE_NODES:
        plot += 2
        commands += [f"noise v({node}) vin {EDGE_SWEEP}", f"setplot noise{plot - 1}",
                     f"wrdata rest_{node}.txt onoise_spectrum"]
    deck = f"""pecsamp noise: regulator and dividers at rest at {corner.name}
{include_lines(corner)}
.options sparse

* SUPPLIES
vdd vdd 0 {corner.vdd}
ven en 0 {corner.vdd}
{code_lines("trim", 6, trim.code, corner.vdd)}
vtp tp 0 {corner.vdd}
vtn tn 0 {corner.vdd}

* REGULATOR AND RING
{instance(netlist, "xbias", "bias", common)}
{instance(netlist, "xldo", "ldo", common | {f"trim{bit}": f"trim{bit}" for bit in range(6)})}
{instance(netlist, "xinj", "injbuf", common | {"inj": "inj"})}
{instance(netlist, "xdiv3", "div3", common | {"inj": "inj", "d3": "d3"})}
cw_inj inj 0 2f

* TSPC STAGES, CLOCK PARKED
vclock clk 0 0
{instance(netlist, "xdiv4", "tspc_div4", common | {"clk": "clk", "ph0": "ph0", "ph1": "ph1"})}
{instance(netlist, "xdiv2", "tspc_div2", common | {"clk": "ph0", "fb": "fb", "fbb": "fbb"})}
cw_ph0 ph0 0 4f
cw_fb fb 0 4f
cw_fbb fbb 0 3f

* INPUT FOR THE NOISE ANALYSES
vin in 0 dc 0 ac 1
rin in 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(vreg) vin {NOISE_SWEEP}
setplot noise1
wrdata rest_vreg.txt onoise_spectrum
{chr(10).join(commands)}
rusage cputime
echo deck done
.endc
.end
"""
    _, cpu = simulate(deck, "rest", corner.work)
    found = {"cpu": cpu}
    for name in ["vreg"] + EDGE_NODES:
        table = model.read_table(corner.work / f"rest_{name}.txt")
        found[name] = (table["frequency"], table["onoise_spectrum"] ** 2)
    return found


def detector_noise(corner, common_level):
    """Input-referred density of a detector frozen in its integration phase."""

    # A dynamic detector has no DC state in its integration phase, so the
    # reference gate is swept below vdd, where the precharge devices still hold
    # the latch up while the tail conducts and the pair integrates.
    commands, plot = [], 0
    for level in DETECTOR_LEVELS:
        plot += 2
        commands += [f"alter vrefd = {level}", "op", f"echo detector level {level}",
                     "print v(xpd.op) v(xpd.on) v(xpd.dp) v(xpd.dn)",
                     f"noise v(xpd.op, xpd.on) vin {EDGE_SWEEP}", f"setplot noise{plot - 1}",
                     f"wrdata frozen_{level}.txt inoise_spectrum"]
    deck = f"""pecsamp noise: detector frozen in its integration phase at {corner.name}
{include_lines(corner)}
.options sparse

* SUPPLY AND INPUTS
* inputs equal at the level where fb crosses fbb
vdd vdd 0 {corner.vdd}
vrefd refd 0 {corner.vdd}
vcm fbbd 0 {common_level:.4f}
vin fbd fbbd dc 0 ac 1

* DETECTOR
{instance(corner.netlist, "xpd", "bbpd", {"vdd": "vdd", "ref": "refd", "fb": "fbd", "fbb": "fbbd", "out": "outd"})}
cloadd outd 0 5f

{noise_control(commands)}"""
    log, cpu = simulate(deck, "frozen", corner.work)

    # the highest reference level at which the latch is still high and the
    # pair's drains sit above mid-rail
    chosen = None
    for level, voltages in detector_states(log).items():
        integrating = (min(voltages["op"], voltages["on"]) > LATCH_HIGH * corner.vdd
                       and min(voltages["dp"], voltages["dn"]) > corner.vdd / 2)
        if integrating:
            chosen = level
    if chosen is None:
        raise SimulationError("no reference level holds the detector in its integration phase")
    table = model.read_table(corner.work / f"frozen_{chosen}.txt")
    return chosen, (table["frequency"], table["inoise_spectrum"] ** 2), cpu


def detector_states(log):
    states, level = {}, None
    for line in log.splitlines():
        words = line.split()
        if line.startswith("detector level"):
            level = float(words[2])
            states[level] = {}
        elif level is not None and len(words) == 3 and words[0].startswith("v(xpd.") and words[1] == "=":
            states[level][words[0][6:-1]] = float(words[2])
    if len(states) != len(DETECTOR_LEVELS) or any(len(state) != 4 for state in states.values()):
        raise SimulationError("the detector's operating points were not all printed")
    return states


# RING
# The injection buffer and the ring, locked to a 2.4 GHz tank sine (0.55 V a
# side through 140 ohm) at the trim code's vreg, with the first TSPC stage as
# load. Once settled, a small current is pushed into the ring nodes and the
# load gates, and the mean phase of d3 moves with it. That move over the
# current is each node's sensitivity at d3, the ring's output, where the
# division by three is already made.

RING_NODES = ["n1", "n2", "n3", "g"]
RING_SETTLE = 35e-9
RING_SEGMENT = 20e-9
RING_JUDGED = 5e-9             # four d3 periods, which average out the TSPC load's pattern
RING_CURRENT = 1e-6
RING_STEP = 8e-12              # 52 points a tank cycle, within 0.2% of a 5 ps run's sensitivities
RING_VECTORS = ["v(d3)", "v(tp)", "v(tn)"] + [f"v(xdiv3.{node})" for node in RING_NODES]

# Every segment pushes the current into all four nodes, with the signs of a
# row of a Hadamard matrix, so four segments separate the four sensitivities
# and each can settle for several of the ring's response times.
RING_SIGNS = [(1, 1, 1, 1), (1, -1, 1, -1), (1, 1, -1, -1), (1, -1, -1, 1)]


def ring_segments():
    """(levels, start, end) of each current segment, levels mapping each
    node to its sign."""
    return [(dict(zip(RING_NODES, signs)), RING_SETTLE + index * RING_SEGMENT,
             RING_SETTLE + (index + 1) * RING_SEGMENT) for index, signs in enumerate(RING_SIGNS)]


def ring_deck(corner, trim):
    sources = []
    for node in RING_NODES:
        segments = ring_segments()
        points = ["0 0", f"{segments[0][1]:.4e} 0"]
        for levels, start, end in segments:
            level = levels[node] * RING_CURRENT
            points += [f"{start + 50e-12:.4e} {level:.3e}", f"{end:.4e} {level:.3e}"]
        sources.append(f"i{node} 0 xdiv3.{node} pwl({' '.join(points)})")
    stop = ring_segments()[-1][2]
    return f"""pecsamp noise: ring sensitivity to current at {corner.name}
{include_lines(corner)}

* SUPPLIES
vdd vdd 0 {corner.vdd}
vvreg vreg 0 {trim.vreg:.4f}

* TANK AT 2.4 GHZ
vtp tps 0 sin({corner.vdd} {trim_search.TANK_SWING} {F_TARGET})
vtn tns 0 sin({corner.vdd} {-trim_search.TANK_SWING} {F_TARGET})
rtp tps tp 140
rtn tns tn 140

* RING
{instance(corner.netlist, "xinj", "injbuf", {"vreg": "vreg", "tp": "tp", "tn": "tn", "inj": "inj"})}
{instance(corner.netlist, "xdiv3", "div3", {"vreg": "vreg", "vdd": "vdd", "inj": "inj", "d3": "d3"})}
{instance(corner.netlist, "xdiv4", "tspc_div4", {"vdd": "vdd", "clk": "d3", "ph0": "ph0", "ph1": "ph1"})}
cw_inj inj 0 2f
cw_d3 d3 0 3f
cw_ph0 ph0 0 4f

* CURRENT STEPS
{chr(10).join(sources)}

.control
set num_threads=1
option method=trap
tran {RING_STEP * 1e12:g}p {stop * 1e9:.1f}n 0 {RING_STEP * 1e12:g}p
wrdata ring.txt {" ".join(RING_VECTORS)}
rusage cputime
echo deck done
.endc
.end
"""


@dataclass
class Ring:
    sensitivity: dict    # node to s of d3 phase an ampere into it
    response: float      # s, time constant of the d3 phase after a step of current
    held: list           # bias points, each a dict of node to V
    cpu: float

    @property
    def bandwidth(self):
        return 1 / (2 * math.pi * self.response)


def ring_run(corner, trim):
    _, cpu = simulate(ring_deck(corner, trim), "ring_steps", corner.work)
    names = ["d3", "tp", "tn"] + RING_NODES
    t, wave = measure.read_wrdata(corner.work / "ring.txt", names)
    # tspc_div4 steps on the falling edge of d3, so that edge carries the noise to fb
    edges = measure.crossings(t, wave["d3"], corner.vdd / 2, "fall")
    sensitivity = model.ring_sensitivities(edges, 3 / F_TARGET, ring_segments(), RING_CURRENT, RING_JUDGED,
                                           (RING_SETTLE - RING_JUDGED, RING_SETTLE))

    step, end = model.largest_change(ring_segments(), sensitivity)
    response = model.response_time(edges, 3 / F_TARGET, step, end, RING_JUDGED)

    # bias points over one clean cycle just before the first step
    period = 3 / F_TARGET
    start = edges[(edges > RING_SETTLE - 2 * period - RING_JUDGED) & (edges < RING_SETTLE - period)][0]
    moments = start + np.arange(BIAS_POINTS) / BIAS_POINTS * period
    held = [{name: float(np.interp(moment, t, wave[name])) for name in ["tp", "tn"] + RING_NODES}
            for moment in moments]
    return Ring(sensitivity, response, held, cpu)


def ring_held_run(corner, trim, held):
    """.noise of the current into each ring node and the load gates, with
    them and the tank held at each bias point."""
    commands, plot = [], 0
    for index, levels in enumerate(held):
        commands += [f"alter vh{name} = {levels[name]:.5f}" for name in ["tp", "tn"] + RING_NODES]
        for node in RING_NODES:
            plot += 2
            commands += [f"noise v(y{node}) vdummy {NOISE_SWEEP}", f"setplot noise{plot - 1}",
                         f"wrdata ring_held_{index}_{node}.txt onoise_spectrum"]
    first = held[0]
    holds = [f"vh{name} {name if name in ('tp', 'tn') else 'xdiv3.' + name} 0 {first[name]:.5f}"
             for name in ["tp", "tn"] + RING_NODES]
    senses = [f"h{node} y{node} 0 vh{node} 1" for node in RING_NODES]
    deck = f"""pecsamp noise: ring device noise at {corner.name}
{include_lines(corner)}
.options sparse

* SUPPLIES
vdd vdd 0 {corner.vdd}
vvreg vreg 0 {trim.vreg:.4f}

* RING
{instance(corner.netlist, "xinj", "injbuf", {"vreg": "vreg", "tp": "tp", "tn": "tn", "inj": "inj"})}
{instance(corner.netlist, "xdiv3", "div3", {"vreg": "vreg", "vdd": "vdd", "inj": "inj", "d3": "d3"})}
cw_inj inj 0 2f
cw_d3 d3 0 3f

* HELD NODES
{chr(10).join(holds)}
{chr(10).join(senses)}
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

{noise_control(commands)}"""
    _, cpu = simulate(deck, "ring_held", corner.work)
    frequencies, spectra = None, {}
    for node in RING_NODES:
        rows = []
        for index in range(len(held)):
            table = model.read_table(corner.work / f"ring_held_{index}_{node}.txt")
            frequencies = table["frequency"]
            rows.append(table["onoise_spectrum"] ** 2)
        spectra[node] = np.array(rows)
    return frequencies, spectra, cpu


# PLOT

def draw(path, offsets, parts, dco_free, carrier):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.0, 3.6), dpi=80)
    total = sum(parts.values())
    axes.semilogx(offsets, model.jitter_to_dbc(total, carrier), color="black", linewidth=2, label="total")
    for name, psd in parts.items():
        axes.semilogx(offsets, model.jitter_to_dbc(psd, carrier), linewidth=1, label=name)
    axes.semilogx(offsets, model.jitter_to_dbc(dco_free, carrier), color="grey", linestyle=":",
                  label="DCO free-running")
    axes.set_xlim(model.BAND)
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset from 2.4 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("pecsamp phase noise by source, tt (estimate)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    started = time.time()
    corner = spice.Corner.from_environment()
    print("# estimate: ngspice has no periodic noise analysis and its devices are silent in "
          "transient, so this combines the DCO's impulse sensitivity from charge kicks with .noise "
          "at frozen bias points, and is not a simulated jitter")

    # TRIM
    trim = trim_run(corner)
    print(f"# ring divides by three from {trim.window[0]:.4f} to {trim.window[1]:.4f} V")
    print("# regulator law (V by code): " + " ".join(f"{level:.4f}" for level in trim.law))
    print(f"trim_code = {trim.code}")
    print(f"trim_vreg = {trim.vreg:.4f}")
    print(f"ring_delay_ps_per_mv = {trim.delay_per_volt * 1e12 / 1e3:.4f}")

    # DCO
    tank = tank_run(corner, trim)
    isf = tank.isf
    print(f"f0_ghz = {tank.f0 / 1e9:.5f}")
    print(f"fine_step_khz = {tank.fine_step / 1e3:.2f}")
    print(f"amplitude_v = {tank.amplitude:.3f}")
    print(f"isf_fit_fs = {isf.residual * 1e15:.2f}")
    series = isf.series()
    print(f"# sensitivity of tp: mean {series[0] * 1e-12:.4f}, first harmonic "
          f"{math.hypot(series[1], series[2]) * 1e-12:.4f} rad/pC")
    print("# kicks (phase deg, rad/fC): " + " ".join(
        f"{math.degrees(phase):.0f}:{value * 1e-15:.4f}" for phase, value in zip(isf.phases, isf.sensitivity)))

    spectra, held_cpu = held_run(corner, trim, tank.held)
    weight_p = isf.at(tank.phases)
    weight_n = isf.at(tank.phases + math.pi)
    offsets = np.geomspace(1e3, F_REF / 2, 600)
    dco_parts = {}
    for path, noise in spectra.items():
        psd = model.dco_jitter_psd(noise, weight_p, weight_n, offsets, tank.f0)
        name = source_of(path)
        dco_parts[name] = dco_parts.get(name, 0) + psd
    dco_free = sum(dco_parts.values())
    print(f"dco_pn_100khz_dbc = {float(model.jitter_to_dbc(np.interp(100e3, offsets, dco_free), tank.f0)):.1f}")
    print(f"dco_pn_1mhz_dbc = {float(model.jitter_to_dbc(np.interp(1e6, offsets, dco_free), tank.f0)):.1f}")
    for name, psd in sorted(dco_parts.items()):
        share = float(model.jitter_to_dbc(np.interp(1e6, offsets, psd), tank.f0))
        print(f"# DCO {name}: {share:.1f} dBc/Hz at 1 MHz")

    # REGULATOR, DIVIDERS AND DETECTOR
    integration, detector_cpu = detector_run(corner, tank.input_slope)
    print(f"detector_integration_ps = {integration * 1e12:.1f}")
    rest = rest_run(corner, trim)
    vreg_density = math.sqrt(float(model.interpolate_loglog(*rest["vreg"], [100e3])[0]))
    print(f"# vreg noise {vreg_density * 1e9:.1f} nV/rtHz at 100 kHz")
    level, frozen, frozen_cpu = detector_noise(corner, tank.common_level)
    detector_sigma, density, bandwidth = model.detector_sigma(*frozen, integration, tank.input_slope)
    print(f"# detector frozen with its reference gate at {level} V: "
          f"{math.sqrt(density) * 1e9:.1f} nV/rtHz at the input over {bandwidth / 1e9:.1f} GHz")
    thermal = model.BOLTZMANN * (273.15 + corner.temp)
    edge_sigma = {}
    for node in EDGE_NODES:
        frequencies, psd = rest[node]
        variance = model.integrated_rms(frequencies, psd, frequencies[0], frequencies[-1]) ** 2
        edge_sigma[node] = math.sqrt(variance) / tank.slopes[node]
        print(f"# {node}: {math.sqrt(variance) * 1e6:.1f} uV rms at rest, so C = "
              f"{thermal / variance * 1e15:.2f} fF, slope {tank.slopes[node] * 1e-9:.2f} V/ns, "
              f"{edge_sigma[node] * 1e15:.2f} fs an edge")
    divider_sigma = math.sqrt(sum(sigma ** 2 for sigma in edge_sigma.values()))
    print(f"detector_jitter_fs = {detector_sigma * 1e15:.2f}")
    print(f"divider_jitter_fs = {divider_sigma * 1e15:.2f}")

    # RING
    # Above half the reference the ring's noise folds into the band as white
    # noise, because fb samples d3 once a reference cycle.
    ring = ring_run(corner, trim)
    for node, value in ring.sensitivity.items():
        print(f"ring_sensitivity_{node}_ps_per_ua = {value * 1e12 * 1e-6:.3f}")
    ring_frequencies, ring_spectra, ring_held_cpu = ring_held_run(corner, trim, ring.held)
    print(f"ring_response_ns = {ring.response * 1e9:.2f}")
    ring_psd = model.ring_jitter_psd(ring_frequencies, ring_spectra, ring.sensitivity, ring.bandwidth)
    ring_folded = model.integrated_rms(ring_frequencies, ring_psd, F_REF / 2, ring_frequencies[-1])
    ring_in_band = model.integrated_rms(ring_frequencies, ring_psd, model.BAND[0], model.BAND[1])
    print(f"# ring at d3: {ring_in_band * 1e15:.3f} fs rms from 10 kHz to 50 MHz, "
          f"{ring_folded * 1e15:.3f} fs rms above 50 MHz folded in as white noise")
    print(f"ring_jitter_fs = {math.hypot(ring_in_band, ring_folded) * 1e15:.3f}")

    # LOOP
    step_time = tank.fine_step / tank.f0 / F_REF
    timing = model.Loop(F_REF, KP, KI, step_time, LATENCY)
    inputs = {
        "reference": lambda f: np.full_like(f, model.dbc_to_jitter(REFERENCE_FLOOR, F_REF)),
        "detector": lambda f: np.full_like(f, model.sampled_white(detector_sigma, F_REF)),
        "divider": lambda f: np.full_like(f, model.sampled_white(divider_sigma, F_REF)),
        "regulator": lambda f: trim.delay_per_volt ** 2 * model.interpolate_loglog(*rest["vreg"], f),
        "ring": lambda f: (model.interpolate_loglog(ring_frequencies, ring_psd, f)
                           + model.sampled_white(ring_folded, F_REF)),
    }
    dco = {"DCO": lambda f: np.interp(f, offsets, dco_free)}
    dither = step_time / math.sqrt(12)
    sigma, gain = model.settle_detector(timing, lambda f: sum(psd(f) for psd in inputs.values()),
                                        dco["DCO"], dither)
    print(f"detector_error_ps = {sigma * 1e12:.3f}")
    if sigma > LINEAR_LIMIT:
        print(f"# the timing error at the detector settles at {sigma * 1e12:.0f} ps, so this loop does not "
              f"hold the DCO in lock and the linear estimate below does not apply")
    print(f"bandwidth_mhz = {timing.bandwidth(gain) / 1e6:.3f}")

    parts = model.closed_loop_parts(timing, gain, inputs, dco, offsets)
    for name, psd in parts.items():
        print(f"rj_{name.lower()}_ps = {model.integrated_rms(offsets, psd) * 1e12:.4f}")
    total = sum(parts.values())
    print(f"rj_rms_ps = {model.integrated_rms(offsets, total) * 1e12:.4f}")
    draw(corner.work / "phase_noise.png", offsets, parts, dco_free, tank.f0)

    print(f"cpu_s = {trim.cpu + tank.cpu + held_cpu + detector_cpu + frozen_cpu + rest['cpu'] + ring.cpu + ring_held_cpu:.1f}")
    print(f"# wall {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError, model.NoiseError, FileNotFoundError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)

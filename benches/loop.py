import argparse
import dataclasses
import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import agreement  # noqa: E402
import measure  # noqa: E402
import model as model_bench  # noqa: E402
import spice  # noqa: E402
import trim as trim_search  # noqa: E402
from spice import ROOT, SimulationError  # noqa: E402

F_TARGET = 2.4e9
T_REF = 10e-9
REF_EDGE = 50e-12
BAND_BITS = 5
FINE_UNITS = 128
TRIM_BITS = 6
LOCK_BAND = 10e-12
MAX_LOOP_MINUTES = 30
WORKERS = 2
BRIDGE_WIDTH = 12            # lines a dac_bridge of the logic's outputs
ACQUISITION_KP = 8

# XSPICE drops trtol to 1 when a deck holds A devices, which costs about a
# third more steps for no gain at our maximum step. Every loop deck sets it
# back to the default of the block runs.
XSPICE_TRTOL = "set xtrtol=7"


def bus(name, count):
    return [f"{name}{index}" for index in range(count)]


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def wrap(words, prefix="+ ", width=16):
    return "\n".join(prefix + " ".join(words[k:k + width]) for k in range(0, len(words), width))


def include_lines(corner, *extra):
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {path}" for path in extra]
    return "\n".join(lines)


def subckt_ports(path, name):
    """Port list of a subcircuit, read from its file so that a port added by
    the block's designer shows up here as a clear error, not a wrong net."""
    text = Path(path).read_text()
    found = re.search(rf"^\.subckt\s+{name}\b(.*?)^(?!\+)", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if found is None:
        raise SimulationError(f"{path} has no subcircuit {name}")
    words = found.group(1).replace("\n+", " ").split()
    return [word for word in words if "=" not in word]


def ip_instance(nets=None, name="xip"):
    """Instance of pecsamp_analog with its ports taken from the file. nets
    maps a port to the bench's net where the name differs."""
    nets = {"vss": "0", "div_reset": "0", **(nets or {})}
    ports = subckt_ports(ROOT / "spice/pecsamp_analog.sp", "pecsamp_analog")
    unknown = [port for port in ports if port not in nets and port not in KNOWN_IP_PORTS]
    if unknown:
        raise SimulationError(f"pecsamp_analog has ports the loop bench does not know: {unknown}")
    connected = [nets.get(port, port) for port in ports]
    return f"{name} {connected[0]}\n{wrap(connected[1:])}\n+ pecsamp_analog"


KNOWN_IP_PORTS = set(["vdd", "vss", "en", "ref", "coilp", "coiln", "clk_out", "bbpd_out", "ph0", "ph1", "fb",
                      "dith0", "dith1", "div_reset"]
                     + bus("band", BAND_BITS) + bus("fine", FINE_UNITS) + bus("trim", TRIM_BITS))


def dc_lines(names, levels, vdd, prefix="v"):
    return "\n".join(f"{prefix}{name} {name} 0 {vdd if level else 0}" for name, level in zip(names, levels))


STDCELLS = ["buf_1", "buf_2", "inv_1", "conb_1"]


def stdcells(corner):
    """The kit cells of every deck, copied once into the run folder before any
    two runs go side by side, so that no run reads the file while another
    writes it."""
    path = corner.work / "stdcells.spice"
    if not path.is_file():
        spice.stdcell_library(STDCELLS, corner.work)
    return path


def side_by_side(*jobs):
    return spice.side_by_side(jobs, WORKERS)


# BLOCK FITS
# The model bench's block runs at the corner, in a folder of their own. The
# ring's window and the regulator's law under the ring's load give the trim
# code, and the DCO's band law gives the band of the tuning run below. The
# same fits drive the model in the agreement run, with the ring's lock phase
# from a code step on the analog top (benches/fb_response.py).


@dataclass
class TrimSetting:
    code: int
    vreg: float
    window: tuple
    law: list


@dataclass
class Fits:
    trim: TrimSetting
    band: int
    parameters: Path
    model_trim: int
    cpu: float


def block_fits(corner):
    fits_corner = dataclasses.replace(corner, work=corner.work / "fits")
    fits_corner.work.mkdir(exist_ok=True)
    dco, divider, detector = model_bench.block_fits(fits_corner)
    law = list(divider.vregs)
    code = trim_search.choose_code(law, divider.window.low, divider.window.high)
    trim = TrimSetting(code, law[code], (divider.window.low, divider.window.high), law)
    values = model_bench.model_parameters(fits_corner, dco, divider, detector)
    low, high = divider.plateau
    parameters = fits_corner.work / "model_params.txt"
    model_bench.write_parameters(parameters, values)
    return Fits(trim, dco.chosen, parameters, (low + high) // 2, dco.cpu + divider.cpu + detector.cpu)


# DCO TUNING
# The whole analog top at fixed codes, so the tank carries its real loads.

@dataclass
class Setting:
    band: int
    fine: int
    dither: int


@dataclass
class Tuning:
    band: int
    preset: int
    f_preset: float
    kfine: float
    kdith: float
    amplitude: float
    build_up: float | None
    table: list
    cpu: float


def line_sources(corner, segments):
    """PWL sources for the band, fine and dither lines, stepping from one
    setting to the next at each segment's start with 50 ps edges."""
    def levels(setting):
        values = {f"band{bit}": level for bit, level in enumerate(bits(setting.band, BAND_BITS))}
        values.update({f"fine{unit}": int(unit < setting.fine) for unit in range(FINE_UNITS)})
        values.update({f"dith{unit}": int(unit < setting.dither) for unit in range(2)})
        return values

    names = bus("band", BAND_BITS) + bus("fine", FINE_UNITS) + ["dith0", "dith1"]
    states = [(start, levels(setting)) for start, setting in segments]
    lines = []
    for name in names:
        points = [f"0 {corner.vdd * states[0][1][name]}"]
        for (_, before), (start, after) in zip(states, states[1:]):
            if before[name] != after[name]:
                points.append(f"{start:.4e} {corner.vdd * before[name]}")
                points.append(f"{start + 50e-12:.4e} {corner.vdd * after[name]}")
        lines.append(f"v{name} {name} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def tuning_run(corner, trim, segments, windows, stop, name):
    nets = {"vss": "0", "div_reset": "0"}
    deck = f"""pecsamp loop: DCO tuning at {corner.name}
{include_lines(corner, ROOT / "spice/pecsamp_analog.sp", ROOT / "spice/coil_pi.sp")}

* SUPPLIES
vdd vdd 0 {corner.vdd}
ven en 0 {corner.vdd}
vref ref 0 0

* CODES
{line_sources(corner, segments)}
{dc_lines(bus("trim", TRIM_BITS), bits(trim.code, TRIM_BITS), corner.vdd)}

* IP, COIL AND LOADS
{ip_instance(nets)}
xcoil coilp coiln vdd coil_pi
cload clk_out 0 150f

* start-up kick, ring supply as it runs
.ic v(coilp)={corner.vdd + 0.0005} v(coiln)={corner.vdd - 0.0005} v(xip.vreg)={trim.vreg:.4f}

.control
set num_threads=1
option method=trap
save coilp coiln
tran 8p {stop * 1e9:.1f}n 0 8p
let vd = v(coilp) - v(coiln)
wrdata {name}.txt vd
echo deck done
.endc
.end
"""
    _, cpu = spice.run(deck, name, corner.work)
    t, wave = measure.read_wrdata(corner.work / f"{name}.txt", ["vd"])
    edges = measure.crossings(t, wave["vd"], 0.0, "rise")
    results = []
    for start, end in windows:
        inside = edges[(edges >= start) & (edges <= end)]
        late = (t >= start) & (t <= end)
        results.append((measure.frequency(inside), float(np.max(wave["vd"][late]))))
    build_up = measure.first_reach(t, wave["vd"], 0.9 * results[0][1])
    return results, cpu, build_up


# Windows open 2 ns after a code change, and the first 11 ns after the kick,
# which hold the build-up.
FINE_HIGH, FINE_LOW = 88, 40
FINE_STARTS = [0.0, 20e-9, 28e-9, 38e-9, 46e-9, 56e-9]
FINE_WINDOWS = [(11e-9, 20e-9), (22e-9, 28e-9), (30e-9, 38e-9), (40e-9, 46e-9), (48e-9, 56e-9), (58e-9, 66e-9)]
FINE_STOP = 66e-9
PRESET_RANGE = (24, 104)    # room for Kp and the integral on both sides


def window_centre(index):
    return sum(FINE_WINDOWS[index]) / 2


def dco_runs(corner, trim, band):
    """Fine step, dither step and preset at the fit's band, on the whole
    analog top. The fit's DCO deck lacks the regulator and the rest of the
    top, and its preset for 2.4 GHz can lie some units from the top's,
    so the preset comes from this run. A preset outside PRESET_RANGE moves
    the run one band, once."""
    table, cpu = [], 0.0
    for attempt in range(2):
        # The tank still drifts by about a fine step every 10 ns after
        # start-up, so the high code is taken on both sides of the low one and
        # the dither units in the order 0, 2, 0, which cancels a linear drift.
        settings = [Setting(band, FINE_HIGH, 1), Setting(band, FINE_HIGH, 0), Setting(band, FINE_HIGH, 2),
                    Setting(band, FINE_HIGH, 0), Setting(band, FINE_LOW, 1), Setting(band, FINE_HIGH, 1)]
        found, spent, build_up = tuning_run(corner, trim, list(zip(FINE_STARTS, settings)), FINE_WINDOWS,
                                            FINE_STOP, f"band{band}")
        cpu += spent
        table += [(setting, f, amplitude) for setting, (f, amplitude) in zip(settings, found)]
        f_high = float(np.interp(window_centre(4), [window_centre(0), window_centre(5)],
                                 [found[0][0], found[5][0]]))
        kfine = (f_high - found[4][0]) / (FINE_HIGH - FINE_LOW)
        kdith = (found[2][0] - (found[1][0] + found[3][0]) / 2) / 2
        if not kfine > 0:
            raise SimulationError(f"the fine bank does not raise the frequency at band {band}: "
                                  f"{kfine:.3e} Hz a unit")
        f_high = found[5][0]
        preset = FINE_HIGH + 1 + (F_TARGET - f_high) / kfine
        inside = PRESET_RANGE[0] <= preset <= PRESET_RANGE[1]
        step = 1 if preset > PRESET_RANGE[1] else -1
        if inside or attempt or not 0 <= band + step < 2 ** BAND_BITS:
            break
        band += step
    if not inside:
        raise SimulationError(f"2.4 GHz lies at fine code {preset:.0f} of band {band}, outside "
                              f"{PRESET_RANGE[0]} to {PRESET_RANGE[1]}")
    preset = int(round(preset))
    f_preset = f_high + kfine * (preset - FINE_HIGH - 1)
    return Tuning(band, preset, f_preset, kfine, kdith, found[5][1], build_up, table, cpu)


def divider_instance(name, cell, nets):
    """A TSPC divider with its reset, if it has one, held low."""
    ports = subckt_ports(ROOT / "spice" / f"{cell}.sp", cell)
    known = {"vdd": "vdd", "vss": "0", "rst": "0", **nets}
    missing = [port for port in ports if port not in known]
    if missing:
        raise SimulationError(f"{cell} has ports the loop bench does not know: {missing}")
    return f"{name} {' '.join(known[port] for port in ports)} {cell}"


# REFERENCE AND PLACEMENT
# Every loop deck drives ref from pulse trains in series, through 50 ohm and a
# kit buf_2, with an inv_1 as the logic's clock input. Train A clocks the logic
# in reset while the blocks start. The transient then stops, the control block
# finds the last fb edge and places train B against it, so that fb starts a
# chosen skew from the ref pin, and resumes. Train C repeats B after a step.

TRAIN_A_PULSES = 2
RESET_RELEASE = 3e-9
# the dividers leave reset where the logic's clock rises, on the falling edge
# of the first reference pulse, as the sequencer releases div_reset
DIV_RELEASE = 1e-9 + T_REF / 2
# The in-lock run starts vreg at the regulator's operating point. The ring's
# start pulls vreg 120 mV down, and it comes back with an overshoot that
# decays until about 170 ns at tt. The ring's lock phase follows vreg by
# about 1.6 ps a mV, so fb is placed at 200 ns: placed at 100 ns, fb still
# slipped by up to 2 ps a cycle against the tank over the first record half.
PLACE_AT = 200e-9
PLACE_MARGIN = 1.5e-9
PRESET_PERIODS = 3


def reference_lines(vdd, cycles_b):
    width = T_REF / 2 - REF_EDGE
    return f"""* REFERENCE
vrefa refa 0 pulse(0 {vdd} {1e-9 - REF_EDGE / 2:.4e} {REF_EDGE} {REF_EDGE} {width:.4e} {T_REF} {TRAIN_A_PULSES})
vrefb refb refa pulse(0 {vdd} 1 {REF_EDGE} {REF_EDGE} {width:.4e} {T_REF} {cycles_b})
vrefc refs refb pulse(0 {vdd} 1 {REF_EDGE} {REF_EDGE} {width:.4e} {T_REF})
rref refs refr 50
xrefdrv refr 0 0 vddd vddd ref sky130_fd_sc_hd__buf_2
xclkinv ref 0 0 vddd vddd refn sky130_fd_sc_hd__inv_1
cw_ref ref 0 3f"""


def placement_lines(vdd, fb_period, offset, step, cycles_b, place_at=PLACE_AT):
    """Control lines that stop at place_at, place train B so that the next fb
    edge comes `offset` after the ref pin, and train C `step` later in phase.
    The fb period is the one the DCO was tuned to, because the dividers' own
    edges still carry the start-up: the last three fb periods before 100 ns
    at tt ran 18 ps a period short of the next two, which placed fb 37 ps
    late."""
    half = vdd / 2
    width = T_REF / 2 - REF_EDGE
    window = place_at - T_REF - 0.5e-9
    return f"""stop when time > {place_at:.4e}
tran 8p $&tstop 0 8p

* PLACEMENT
meas tran source_edge when v(refs)={half} rise={TRAIN_A_PULSES}
meas tran pin_edge when v(ref)={half} rise={TRAIN_A_PULSES}
meas tran fb_edge when v(fb)={half} rise=1 td={window:.4e}
let next_fb = fb_edge + {fb_period:.9e} * ceil(({place_at + PLACE_MARGIN:.4e} - fb_edge) / {fb_period:.9e})
let start_b = next_fb - {offset:.6e} - (pin_edge - source_edge) - {REF_EDGE / 2:.4e}
let start_c = start_b + {cycles_b * T_REF + step:.6e}
echo "placement: next fb edge $&next_fb, train B from $&start_b"
alter @vrefb[pulse] = [ 0 {vdd} $&start_b {REF_EDGE} {REF_EDGE} {width:.4e} {T_REF} {cycles_b} ]
alter @vrefc[pulse] = [ 0 {vdd} $&start_c {REF_EDGE} {REF_EDGE} {width:.4e} {T_REF} ]
delete all
resume"""


def first_edges(ref_edges, count, place_at=PLACE_AT):
    """The pin edges of trains B and C: those after train A."""
    late = ref_edges[ref_edges > place_at]
    if late.size < count:
        raise measure.MeasurementError(f"{late.size} ref edges after the placement, expected {count}")
    return late[:count]


# DETECTOR BALANCE
# The StrongARM behind the TSPC dividers' own fb and fbb, with d3 from a kit
# buf_2 that stands for the ring's restorer. d3 runs slow by WALK per reference
# cycle in fb, so the skew at the detector grows by that much every edge and
# the decision flips once, at the balance point of the in-lock run.

WALK = 2.5e-12
WALK_FROM = 20e-12
WALK_CYCLES = 32
# no tank or ring to wait for, only the dividers' first edges
DETECTOR_PLACE_AT = 30e-9


@dataclass
class Detector:
    balance: float
    ref_delay: float
    cpu: float


def detector_run(corner):
    cells = stdcells(corner)
    vdd = corner.vdd
    f_d3 = 8 / (T_REF + WALK)
    div4 = divider_instance("xdiv4", "tspc_div4", {"clk": "d3", "ph0": "ph0", "ph1": "ph1"})
    div2 = divider_instance("xdiv2", "tspc_div2", {"clk": "ph0", "fb": "fb", "fbb": "fbb"})
    stop = DETECTOR_PLACE_AT + PLACE_MARGIN + (WALK_CYCLES + 1) * T_REF
    deck = f"""pecsamp loop: detector balance behind the dividers at {corner.name}
{include_lines(corner, cells)}

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

{reference_lines(vdd, WALK_CYCLES + 1)}

* RING OUTPUT
* 36 ps edges into the restorer's stand-in
bd3 d3s 0 v = {vdd / 2} * (1 + tanh(12 * sin(2 * pi * {f_d3:.9e} * time)))
xrestore d3s 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2

* DIVIDERS AND DETECTOR
{div4}
{div2}
xpd vdd 0 ref fb fbb out bbpd

* LOADS AND WIRES
cw_d3 d3 0 3f
cw_ph0 ph0 0 4f
cw_fb fb 0 4f
cw_fbb fbb 0 3f
xload_fb fb 0 0 vddd vddd fb_in sky130_fd_sc_hd__buf_1
xload_ph0 ph0 0 0 vddd vddd ph0_in sky130_fd_sc_hd__buf_1
xload_ph1 ph1 0 0 vddd vddd ph1_in sky130_fd_sc_hd__buf_1
xload_out out 0 0 vddd vddd out_in sky130_fd_sc_hd__buf_1

.control
set num_threads=1
option method=trap
let tstop = {stop:.6e}
save ref refs fb ph0 out
{placement_lines(vdd, T_REF + WALK, WALK_FROM, 0.0, WALK_CYCLES + 1, DETECTOR_PLACE_AT)}
wrdata detector.txt v(ref) v(refs) v(fb) v(out)
echo deck done
.endc
.end
"""
    _, cpu = spice.run(deck, "detector", corner.work)
    t, wave = measure.read_wrdata(corner.work / "detector.txt", ["ref", "refs", "fb", "out"])
    half = vdd / 2
    ref_edges = measure.crossings(t, wave["ref"], half, "rise")
    source_edges = measure.crossings(t, wave["refs"], half, "rise")
    fb_edges = measure.crossings(t, wave["fb"], half, "rise")
    walk = first_edges(ref_edges, WALK_CYCLES, DETECTOR_PLACE_AT)
    found = measure.phase_errors(walk, fb_edges, period=T_REF)
    if found.missed.size:
        raise measure.MeasurementError(f"{found.missed.size} ref edges of the walk have no fb edge")
    decisions = [int(np.interp(edge + 3e-9, t, wave["out"]) > half) for edge in found.times]
    balance = measure.balance_point(found.errors, decisions)
    ref_delay = float(np.median(ref_edges[:TRAIN_A_PULSES] - source_edges[:TRAIN_A_PULSES]))
    return Detector(balance, ref_delay, cpu)


# LOGIC

def compile_logic(corner, preset):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources.append(str(ROOT / "rtl/tb/pecsamp_ctrl_loop_cosim.sv"))
    target = corner.work / "pecsamp_ctrl_loop.vvp"
    status = subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "pecsamp_ctrl_loop_cosim",
                             "-P", f"pecsamp_ctrl_loop_cosim.PRESET={preset}"] + sources,
                            capture_output=True, text=True)
    if status.returncode != 0:
        raise SimulationError(f"iverilog failed: {status.stderr.strip()}")
    return target


# d_cosim holds the logic's outputs 1 ns by default, which set the bank of the
# in-lock run a nanosecond after the model's logic sets its own. The in-lock
# run takes the input bridge's 10 ps instead. The settling run keeps 1 ns,
# because on its 200 ps steps Icarus' shim then reports time reversals.
LOGIC_DELAY = 10e-12
SETTLING_LOGIC_DELAY = 1e-9


def logic_lines(vdd, inverted, delay):
    """The loop logic in Icarus and a bridge onto lines fin0 to fin127, din0,
    din1. An inverting bridge feeds inverter drivers."""
    digital = [f"f{unit}" for unit in reversed(range(FINE_UNITS))] + ["d1", "d0", "lockd", "geard"]
    analog_in = [f"f{unit}" for unit in range(FINE_UNITS)] + ["d0", "d1", "lockd", "geard"]
    analog_out = [f"fin{unit}" for unit in range(FINE_UNITS)] + ["din0", "din1", "lock", "gear"]
    low, high = (vdd, 0) if inverted else (0, vdd)
    # Bridges of BRIDGE_WIDTH lines each, because ngspice 45 under signoff's
    # compatibility mode dies on a signal at about half of the heap layouts
    # while it reads one bridge of 132 lines on continuation lines.
    bridges = [f"adrive{index} [ {' '.join(analog_in[k:k + BRIDGE_WIDTH])} ] "
               f"[ {' '.join(analog_out[k:k + BRIDGE_WIDTH])} ] driver"
               for index, k in enumerate(range(0, len(analog_in), BRIDGE_WIDTH))]
    return f"""alogic [clk rstn bbpd] [
{wrap(digital, width=8)}
+ ] loop
.model loop d_cosim simulation="ivlng" delay={delay:.3e} sim_args=["pecsamp_ctrl_loop.vvp"]
{chr(10).join(bridges)}
.model driver dac_bridge out_low={low} out_high={high} out_undef={vdd / 2} t_rise=50p t_fall=50p"""


# IN-LOCK RUN ON TRANSISTORS
# Every analog block as transistors, the logic in Icarus. The run starts with
# fb lagging the detector's balance point by INLOCK_START, and after
# INLOCK_CYCLES edges a reference step puts fb the same distance ahead, so one
# run shows the correction from both sides. Each half is 12 edges, because
# at ss the static dividers' latency lets the walk overshoot once past the
# limit band, and ten edges left only one inside it before the step.

INLOCK_START = 30e-12
INLOCK_CYCLES = 12
INLOCK_VECTORS = ["ref", "refs", "fb", "ph0", "bbpd", "code", "logic", "idd"]
# Lines this far from the preset are driven by inverters. The others are
# held by tie cells, because in 14 cycles the acquisition gear moves the
# code by at most Kp plus 14 integral steps of 1/4, and the run checks it.
DRIVEN_SPAN = 16
CORRECTION_THRESHOLD = 5e-12
MIN_MOVE = ACQUISITION_KP / 2
GAIN_WINDOW = (0.8, 1.25)


def driven_units(preset):
    return max(0, preset - DRIVEN_SPAN), min(FINE_UNITS, preset + DRIVEN_SPAN)


def transistor_deck(corner, trim, tuning, offset):
    cells = stdcells(corner)
    vdd = corner.vdd
    low, high = driven_units(tuning.preset)
    ties = []
    for name, level in (list(zip(bus("band", BAND_BITS), bits(tuning.band, BAND_BITS)))
                        + list(zip(bus("trim", TRIM_BITS), bits(trim.code, TRIM_BITS))) + [("en", 1)]
                        + [(f"fine{unit}", int(unit < low)) for unit in range(FINE_UNITS)
                           if not low <= unit < high]):
        upper, lower = (name, f"{name}_nc") if level else (f"{name}_nc", name)
        ties.append(f"xtie_{name} 0 0 vddd vddd {upper} {lower} sky130_fd_sc_hd__conb_1")
    drivers = [f"xdrv_fine{unit} fin{unit} 0 0 vddd vddd fine{unit} sky130_fd_sc_hd__inv_1"
               for unit in range(low, high)]
    drivers += [f"xdrv_dith{unit} din{unit} 0 0 vddd vddd dith{unit} sky130_fd_sc_hd__inv_1"
                for unit in range(2)]
    loads = [f"xload_{name} {name} 0 0 vddd vddd {name}_in sky130_fd_sc_hd__buf_1"
             for name in ("fb", "ph0", "ph1")]
    bank_terms = " + ".join(f"v(fine{unit})" for unit in range(FINE_UNITS))
    logic_terms = " + ".join(f"v(fin{unit})" for unit in range(FINE_UNITS))
    cycles = 2 * INLOCK_CYCLES
    stop = PLACE_AT + PLACE_MARGIN + (cycles + 0.6) * T_REF
    nets = {"vss": "0", "div_reset": "div_reset"}
    return f"""pecsamp loop: closed loop on transistors at {corner.name}
{include_lines(corner, ROOT / "spice/pecsamp_analog.sp", ROOT / "spice/coil_pi.sp", cells)}

* SUPPLIES
* vdd feeds the IP and the coil's centre tap, vddd the standard cells
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

{reference_lines(vdd, INLOCK_CYCLES)}

* RESET
* a pulse rather than a level from time zero, because the logic's
* asynchronous reset acts on an edge that Icarus does not see at start-up
vrst rsts 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + REF_EDGE:.4e} {vdd})
* the dividers' reset stands in for the sequencer's flop, which the loop logic lacks
vdivrst divrsts 0 pwl(0 {vdd} {DIV_RELEASE - REF_EDGE / 2:.4e} {vdd} {DIV_RELEASE + REF_EDGE / 2:.4e} 0)
xdivrst divrsts 0 0 vddd vddd div_reset sky130_fd_sc_hd__buf_1

* LOGIC
abridge [refn rsts bbpd_out] [clk rstn bbpd] threshold
.model threshold adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
{logic_lines(vdd, inverted=True, delay=LOGIC_DELAY)}

* CONTROL LINES
* inverters on the lines the code can reach, ties on the rest
{chr(10).join(drivers)}
{chr(10).join(ties)}

* IP, COIL AND LOADS
{ip_instance(nets)}
xcoil coilp coiln vdd coil_pi
cload clk_out 0 150f
{chr(10).join(loads)}

* PROBES
* code at the bank, and the thermometer count that the logic drives
bcode code 0 v = ({bank_terms} + v(dith0) + v(dith1)) / {vdd}
blogic logic 0 v = {FINE_UNITS} - ({logic_terms}) / {vdd}

* start-up kick
* vreg starts at the regulator's own operating point, not at a set value,
* because the ring slipped for over 200 ns at ss while vreg settled from one
* set 20 to 30 mV low
.ic v(coilp)={vdd + 0.0005} v(coiln)={vdd - 0.0005}

.control
set num_threads=1
{XSPICE_TRTOL}
option method=trap
let tstop = {stop:.6e}
save ref refs fb ph0 bbpd_out code logic vdd#branch
{placement_lines(vdd, 24 / tuning.f_preset, offset + INLOCK_START, INLOCK_START, INLOCK_CYCLES)}
wrdata loop.txt v(ref) v(refs) v(fb) v(ph0) v(bbpd_out) v(code) v(logic) i(vdd)
rusage cputime
echo deck done
.endc
.end
"""


@dataclass
class InLock:
    count_ok: bool
    corrections: measure.Corrections
    settled: tuple
    limit_band: float
    starts: tuple
    gain_ratio: float
    own_balance: float | None
    code_range: tuple
    inside_driven: bool
    errors: list
    codes: list
    f_preset: float     # Hz, DCO at the preset code before the placement
    power: float
    cpu: float
    cpu_per_cycle: float

    @property
    def ok(self):
        return (self.count_ok and self.corrections.ok and all(self.settled) and self.inside_driven
                and GAIN_WINDOW[0] <= self.gain_ratio <= GAIN_WINDOW[1])


def judge_in_lock(errors, codes, before, cycles, limit_band):
    """The two halves of the in-lock run: corrections after every large error
    oppose it, and each half falls into the limit cycle and stays there for
    two or more edges before its end."""
    errors = np.asarray(errors, dtype=float)
    if errors.size != 2 * cycles:
        raise measure.MeasurementError(f"{errors.size} errors where the run has {2 * cycles} edges")
    corrections = measure.correction_signs(errors, codes, before, CORRECTION_THRESHOLD, MIN_MOVE)
    settled = []
    for half in (slice(0, cycles), slice(cycles, 2 * cycles)):
        part = errors[half]
        index = np.arange(part.size, dtype=float)
        verdict = measure.lock_verdict(index, part, limit_band, 0, 2)
        settled.append(verdict.locked)
    return corrections, tuple(settled)


def transistor_run(corner, trim, tuning, detector):
    deck = transistor_deck(corner, trim, tuning, detector.balance)

    _, cpu, crashes = spice.run_retried(deck, "inlock", corner.work)
    for crash in crashes:
        print(f"# in-lock run crashed and runs again with a padded deck: {crash}")
    t, wave = measure.read_wrdata(corner.work / "loop.txt", INLOCK_VECTORS, repeated_times=True)
    half = corner.vdd / 2
    cycles = 2 * INLOCK_CYCLES

    ref_edges = first_edges(measure.crossings(t, wave["ref"], half, "rise"), cycles)
    fb_edges = measure.crossings(t, wave["fb"], half, "rise")
    ph0_edges = measure.crossings(t, wave["ph0"], half, "rise")
    window = (ref_edges[0], ref_edges[-1])
    count = measure.edge_count_check(ref_edges, fb_edges, *window, period=T_REF)
    ph0_per_fb = np.sum((ph0_edges > window[0]) & (ph0_edges <= window[1])) / (ref_edges.size - 1)
    found = measure.phase_errors(ref_edges, fb_edges, period=T_REF)
    count_ok = count.ok and found.missed.size == 0 and abs(ph0_per_fb - 2) < 1e-9
    f_preset = preset_frequency(fb_edges, ref_edges[0])
    if not count_ok:
        return InLock(False, measure.Corrections(0, 0, ()), (False, False), 0.0, (math.nan, math.nan),
                      math.nan, None, (math.nan, math.nan), False, [], [], f_preset, math.nan, cpu,
                      cpu / (t[-1] / T_REF))
    errors = found.errors - detector.balance

    # the code each edge sets is read where every line has settled
    codes = np.array([np.interp(edge + T_REF * 0.75, t, wave["code"]) for edge in ref_edges])
    kp_ps = ACQUISITION_KP * tuning.kfine / f_preset * T_REF
    limit_band = 2 * kp_ps
    corrections, settled = judge_in_lock(errors, codes, tuning.preset, INLOCK_CYCLES, limit_band)

    # correction gain over both halves, with the reference step taken out
    continuous = errors.copy()
    continuous[INLOCK_CYCLES:] += INLOCK_START
    expected = -tuning.kfine * T_REF / f_preset
    gain_ratio = measure.correction_gain(continuous, codes, tuning.preset) / expected

    decisions = [int(np.interp(edge + 3e-9, t, wave["bbpd"]) > half) for edge in ref_edges]
    try:
        own_balance, _ = measure.decision_boundary(found.errors, decisions)
    except measure.MeasurementError:
        own_balance = None

    low, high = driven_units(tuning.preset)
    after = t > ref_edges[0]
    count_logic = wave["logic"][after]
    code_range = (float(np.min(count_logic)), float(np.max(count_logic)))
    inside = low - 0.5 <= code_range[0] and code_range[1] <= high + 0.5

    power = measure.average_power(t, corner.vdd, wave["idd"], *window)
    return InLock(True, corrections, settled, limit_band, (errors[0], errors[INLOCK_CYCLES]), gain_ratio,
                  own_balance, code_range, inside, errors.tolist(), codes.tolist(), f_preset, power, cpu,
                  cpu / (t[-1] / T_REF))


def preset_frequency(fb_edges, first_ref, periods=PRESET_PERIODS):
    """DCO frequency at the preset code, from the fb periods up to the fb
    edge of the first placed reference edge. The logic holds the preset until
    half a cycle after that edge."""
    before = fb_edges[fb_edges < first_ref + T_REF / 2]
    if before.size < periods + 1:
        raise measure.MeasurementError(f"{before.size} fb edges before the placement, expected {periods + 1}")
    period = (before[-1] - before[-1 - periods]) / periods
    return 24 / period


# SETTLING RUN
# Behavioural DCO and dividers fitted to this corner's tuning runs, with their
# own dither gain, around the same logic, and the StrongARM on transistors.
# The behavioural fb leaves through 200 ohm, which stands for the tspc_div2
# drivers. The errors are taken against the detector's own decisions in the
# run, because its balance point depends on the edge it sees.

SETTLE_CYCLES = 640
SETTLE_START = 40e-12
STEP_CYCLE = 80
STEP_SIZE = 20e-12
TRACKING_HOLD = 30
SETTLE_RESET = 25e-9
SETTLE_VECTORS = ["ref", "fb", "gear", "lock", "code", "out"]
# 50 steps an fb cycle, with a breakpoint every GRID_STEP from 40 ps before
# to 120 ps after each ref edge at the pin, where fb crosses and the detector
# decides.
SETTLE_STEP = 200e-12
GRID_STEP = 8e-12
GRID_SPAN = (-40e-12, 120e-12)


@dataclass
class Settling:
    verdict: measure.LockVerdict
    balance: float
    disagree: int
    start_error: float
    settle_ns: float
    step_settle_ns: float
    shift_cycle: int
    tracking_cycles: int
    tracking_worst: float
    cpu: float


def grid_lines(ref_pin):
    start = ref_pin + GRID_SPAN[0]
    count = int(round((GRID_SPAN[1] - GRID_SPAN[0]) / GRID_STEP))
    points = ["0 0"] + [f"{start + index * GRID_STEP:.5e} {index % 2}" for index in range(count + 1)]
    points.append(f"{T_REF:.4e} 0")
    return f"vgrid grid 0 pwl({' '.join(points)}) r=0\nrgrid grid 0 1k"


def settling_deck(corner, tuning, detector):
    cells = stdcells(corner)
    vdd = corner.vdd
    width = T_REF / 2 - REF_EDGE
    first = 1e-9 - REF_EDGE / 2
    # fb leads the balance point by SETTLE_START at the first edge after reset
    lead = SETTLE_START - detector.balance - detector.ref_delay - 1e-9
    gains = [f"gfine{unit} 0 code fin{unit} 0 {1 / vdd:.6e}" for unit in range(FINE_UNITS)]
    gains += [f"gdith{unit} 0 code din{unit} 0 {tuning.kdith / (tuning.kfine * vdd):.6e}" for unit in range(2)]
    return f"""pecsamp loop: settling with the detector on transistors at {corner.name}
{include_lines(corner, cells, ROOT / "benches/loop/dco_behavioural.inc")}

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* REFERENCE
* the second train takes over after STEP_CYCLE edges, STEP_SIZE later
vrefa refa 0 pulse(0 {vdd} {first:.4e} {REF_EDGE} {REF_EDGE} {width:.4e} {T_REF} {STEP_CYCLE})
vrefb refs refa pulse(0 {vdd} {first + STEP_CYCLE * T_REF + STEP_SIZE:.6e} {REF_EDGE} {REF_EDGE} {width:.4e} {T_REF})
rref refs refr 50
xrefdrv refr 0 0 vddd vddd ref sky130_fd_sc_hd__buf_2
xclkinv ref 0 0 vddd vddd refn sky130_fd_sc_hd__inv_1
cw_ref ref 0 3f

* SAMPLING GRID
* The truncation test alone lets the step grow past the fb edge while the
* sense amplifier integrates, which blurs the decision, so breakpoints hold
* the step fine around every ref edge.
{grid_lines(1e-9 + detector.ref_delay)}

* RESET
vrstn rstna 0 pwl(0 0 {SETTLE_RESET:.4e} 0 {SETTLE_RESET + REF_EDGE:.4e} {vdd})
vrun run 0 pwl(0 0 {SETTLE_RESET:.4e} 0 {SETTLE_RESET + REF_EDGE:.4e} 1)

* DETECTOR
xpd vdd 0 ref fb fbb out bbpd
cw_out out 0 2f
abridge [refn rstna out] [clk rstn bbpd] threshold
.model threshold adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p

* LOGIC
{logic_lines(vdd, inverted=False, delay=SETTLING_LOGIC_DELAY)}

* EFFECTIVE CODE
rcode code 0 1
{chr(10).join(gains)}

* DCO AND DIVIDERS
xdco code run fbs fbbs phase dco_behavioural f0={tuning.f_preset:.6e} kfine={tuning.kfine:.6e}
+ code0={tuning.preset} lead={lead:.6e} vdd={vdd}
rfb fbs fb 200
rfbb fbbs fbb 200
cw_fb fb 0 4f
cw_fbb fbb 0 3f
xload_fb fb 0 0 vddd vddd fb_in sky130_fd_sc_hd__buf_1

.control
set num_threads=1
{XSPICE_TRTOL}
option method=trap numdgt=12
save ref fb gear lock code out
tran 20p {SETTLE_CYCLES * T_REF * 1e9:.1f}n 0 {SETTLE_STEP * 1e12:.0f}p uic
wrdata settling.txt v(ref) v(fb) v(gear) v(lock) v(code) v(out)
echo deck done
.endc
.end
"""


def settling_run(corner, tuning, detector):
    # its own folder and copy of the logic, because it runs beside the
    # in-lock run and d_cosim reads the compiled logic from the working folder
    work = corner.work / "settling"
    work.mkdir(exist_ok=True)
    shutil.copy(corner.work / "pecsamp_ctrl_loop.vvp", work)
    _, cpu, crashes = spice.run_retried(settling_deck(corner, tuning, detector), "settling", work)
    for crash in crashes:
        print(f"# settling run crashed and runs again with a padded deck: {crash}")
    t, wave = measure.read_wrdata(work / "settling.txt", SETTLE_VECTORS, repeated_times=True)
    return judge_settling(t, wave, corner.vdd, cpu)


def judge_settling(t, wave, vdd, cpu):
    half = vdd / 2
    ref_edges = measure.crossings(t, wave["ref"], half, "rise")
    ref_edges = ref_edges[ref_edges > SETTLE_RESET]
    fb_edges = measure.crossings(t, wave["fb"], half, "rise")
    found = measure.phase_errors(ref_edges, fb_edges, period=T_REF, record=(t[0], t[-1]))
    decisions = [int(np.interp(edge + 3e-9, t, wave["out"]) > half) for edge in found.times]
    balance, disagree = measure.decision_boundary(found.errors, decisions)
    errors = found.errors - balance
    start = found.times[0]

    # acquisition up to the step, and the step's recovery up to the gear shift
    step_edge = 1e-9 + STEP_CYCLE * T_REF
    step_time = found.times[np.searchsorted(found.times, step_edge)]
    shifts = measure.crossings(t, wave["gear"], half, "rise")
    shift = shifts[0] if shifts.size else t[-1]
    acquired = measure.part_settle_time(found.times, errors, LOCK_BAND, start, step_time)
    recovered = measure.part_settle_time(found.times, errors, LOCK_BAND, step_time, shift)
    verdict = measure.lock_verdict(found.times, errors, LOCK_BAND, start, TRACKING_HOLD, missed=found.missed)

    if shifts.size:
        shift_cycle = int(np.searchsorted(found.times, shifts[0]))
        tracking = errors[found.times > shifts[0]]
    else:
        shift_cycle, tracking = -1, np.array([])
    tracking_worst = measure.worst_abs(tracking) if tracking.size else float("inf")
    lock_end = wave["lock"][-1] > half
    holds = verdict.locked and lock_end and tracking.size >= TRACKING_HOLD and tracking_worst <= LOCK_BAND
    verdict = measure.LockVerdict(holds, verdict.settle_time, verdict.worst_error,
                                  verdict.cycles_held, verdict.missed)
    settle_ns = (acquired - start) * 1e9 if acquired is not None else float("nan")
    step_ns = (recovered - step_time) * 1e9 if recovered is not None else float("nan")
    return Settling(verdict, balance, disagree, float(errors[0]), settle_ns, step_ns, shift_cycle,
                    int(tracking.size), tracking_worst, cpu)


def full_loop_cycles(settling):
    """Cycles that the whole loop on transistors would need: up to the
    settling run's own gear shift, then the tracking hold."""
    if settling.shift_cycle < 0:
        raise measure.MeasurementError("the settling run never shifted gear, so the whole loop's length is unknown")
    return settling.shift_cycle + TRACKING_HOLD


def print_settling(settling):
    print(f"settling_balance_ps = {settling.balance * 1e12:.2f}")
    print(f"settling_disagree = {settling.disagree}")
    print(f"settling_start_ps = {settling.start_error * 1e12:.1f}")
    print(f"settle_ns = {settling.settle_ns:.1f}")
    print(f"step_settle_ns = {settling.step_settle_ns:.1f}")
    print(f"gear_shift_cycle = {settling.shift_cycle}")
    print(f"tracking_cycles = {settling.tracking_cycles}")
    print(f"tracking_worst_ps = {settling.tracking_worst * 1e12:.2f}")
    print(f"settling_locked = {int(settling.verdict.locked)}")


# PROGRESS
# One comment line as each run starts and ends, so a long bench shows where
# it stands.

def note(line):
    """One whole line at a time, because two runs report from two threads."""
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def reported(name, corner, job, cpu_of):
    def run():
        note(f"# {name} at {corner.name}: started")
        begun = time.time()
        result = job()
        note(f"# {name} at {corner.name}: done, {cpu_of(result):.1f} s of CPU, "
             f"{time.time() - begun:.0f} s of wall time")
        return result
    return run


def main():
    parser = argparse.ArgumentParser(description="closed loop at the corner that signoff sets")
    parser.add_argument("--dither-sign", type=int, choices=(1, -1), default=1,
                        help="-1 inverts the dither step in the settling run, which must then lose lock")
    options = parser.parse_args()
    started = time.time()
    corner = spice.Corner.from_environment()
    stale = corner.work / "stdcells.spice"
    if stale.is_file():
        stale.unlink()
    stdcells(corner)

    # BLOCK RUNS
    # the model bench's fits beside the detector's balance behind the dividers
    fits, detector = side_by_side(
        reported("block fits", corner, lambda: block_fits(corner), lambda found: found.cpu),
        reported("detector balance", corner, lambda: detector_run(corner), lambda found: found.cpu))
    trim = fits.trim
    print("# regulator law (V by code): " + " ".join(f"{level:.4f}" for level in trim.law))
    print(f"trim_window_low_v = {trim.window[0]:.4f}")
    print(f"trim_window_high_v = {trim.window[1]:.4f}")
    print(f"trim_code = {trim.code}")
    print(f"trim_vreg = {trim.vreg:.4f}")
    print(f"detector_balance_ps = {detector.balance * 1e12:.2f}")
    print(f"ref_delay_ps = {detector.ref_delay * 1e12:.1f}")
    print(f"fit_band = {fits.band}")

    tuning = reported("tuning run", corner, lambda: dco_runs(corner, trim, fits.band), lambda found: found.cpu)()
    for setting, frequency, amplitude in tuning.table:
        print(f"# band {setting.band} fine {setting.fine} dither {setting.dither}: "
              f"{frequency / 1e9:.5f} GHz, {amplitude:.3f} V peak differential")
    print(f"band = {tuning.band}")
    print(f"fine_preset = {tuning.preset}")
    print(f"f_preset_ghz = {tuning.f_preset / 1e9:.6f}")
    print(f"tuning_fine_step_khz = {tuning.kfine / 1e3:.2f}")
    print(f"dither_ratio = {tuning.kdith / tuning.kfine:.3f}")
    print(f"amplitude_v = {tuning.amplitude:.3f}")
    if tuning.build_up is None:
        raise SimulationError("the DCO never reached 90% of its amplitude in the tuning run")
    print(f"startup_ns = {tuning.build_up * 1e9:.2f}")

    # LOOP RUNS
    # both read the logic compiled here, with the preset as a parameter
    compile_logic(corner, tuning.preset)
    if options.dither_sign < 0:
        inverted = dataclasses.replace(tuning, kdith=-tuning.kdith)
        settling = reported("settling run", corner, lambda: settling_run(corner, inverted, detector),
                            lambda found: found.cpu)()
        print_settling(settling)
        print(f"cpu_s = {fits.cpu + detector.cpu + tuning.cpu + settling.cpu:.1f}")
        return
    settling, inlock = side_by_side(
        reported("settling run", corner, lambda: settling_run(corner, tuning, detector), lambda found: found.cpu),
        reported("in-lock run", corner, lambda: transistor_run(corner, trim, tuning, detector),
                 lambda found: found.cpu))

    print("# in-lock run, errors against the detector's balance point (ps): "
          + " ".join(f"{error * 1e12:.1f}" for error in inlock.errors))
    print("# in-lock run, codes: " + " ".join(f"{code:.2f}" for code in inlock.codes))
    print(f"inlock_count_ok = {int(inlock.count_ok)}")
    print(f"inlock_f_preset_ghz = {inlock.f_preset / 1e9:.6f}")
    print(f"inlock_start_late_ps = {inlock.starts[0] * 1e12:.1f}")
    print(f"inlock_start_early_ps = {inlock.starts[1] * 1e12:.1f}")
    print(f"inlock_moves_late = {inlock.corrections.late}")
    print(f"inlock_moves_early = {inlock.corrections.early}")
    print(f"inlock_wrong_moves = {len(inlock.corrections.wrong)}")
    print(f"inlock_limit_band_ps = {inlock.limit_band * 1e12:.2f}")
    print(f"inlock_settled = {int(all(inlock.settled))}")
    print(f"inlock_gain_ratio = {inlock.gain_ratio:.3f}")
    if inlock.own_balance is not None:
        print(f"inlock_own_balance_ps = {inlock.own_balance * 1e12:.2f}")
    print(f"inlock_code_low = {inlock.code_range[0]:.2f}")
    print(f"inlock_code_high = {inlock.code_range[1]:.2f}")
    print(f"power_mw = {inlock.power * 1e3:.3f}")

    # MODEL AGAINST TRANSISTORS
    # The fitted model of the corner, with the band, the preset and its
    # frequency, and both starts, placed from the in-lock run.
    # The transistor errors are taken against the run's own decisions, as the
    # model's are against its detector's, because near the balance point every
    # later edge turns on them: the detector run's balance lay 2.5 ps off the
    # in-lock run's own at tt.
    compared = None
    if inlock.count_ok and inlock.own_balance is not None:
        setup = agreement.setup_from(fits.parameters, tuning.band, fits.model_trim, tuning.preset, inlock.f_preset)
        own = np.array(inlock.errors) + detector.balance - inlock.own_balance
        print(f"model_trim_code = {fits.model_trim}")
        compared = reported("model agreement run", corner,
                            lambda: agreement.compare(corner.work, setup, own, INLOCK_CYCLES, INLOCK_START),
                            lambda found: found.cpu)()
        agreement.print_agreement(compared)
    else:
        print("# the in-lock run has no errors or no balance of its own, so the model is not compared with it")

    print_settling(settling)

    locked = settling.verdict.locked and inlock.ok
    print(f"locked = {int(locked)}")
    model_cpu = compared.cpu if compared else 0.0
    cpu = fits.cpu + detector.cpu + tuning.cpu + inlock.cpu + settling.cpu + model_cpu
    print(f"# CPU of the runs: block fits {fits.cpu:.0f} s, detector {detector.cpu:.0f} s, "
          f"tuning {tuning.cpu:.0f} s, in-lock {inlock.cpu:.0f} s, settling {settling.cpu:.0f} s, "
          f"model {model_cpu:.1f} s")
    print(f"cpu_s = {cpu:.1f}")
    print(f"# wall {time.time() - started:.0f} s")

    # the figures above are printed first, so that a failed projection still shows them
    full_minutes = inlock.cpu_per_cycle * full_loop_cycles(settling) / 60
    print(f"full_loop_minutes = {full_minutes:.1f}")
    if full_minutes <= MAX_LOOP_MINUTES:
        raise SimulationError(f"the whole transistor loop would take {full_minutes:.1f} minutes here, "
                              f"so it must be run in place of the two-run form")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError, FileNotFoundError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)

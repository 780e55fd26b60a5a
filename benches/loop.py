import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from spice import ROOT, SimulationError  # noqa: E402

F_TARGET = 2.4e9
T_REF = 10e-9
BAND_BITS = 5
FINE_UNITS = 128
TRIM_BITS = 6
LOCK_BAND = 10e-12
FULL_LOOP_CYCLES = 200
INLOCK_CYCLES = 10
MAX_LOOP_MINUTES = 30
WARMUP = 30e-9
IN_LOCK_START = 15e-12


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


def ip_instance(name="xip"):
    ports = (["vdd", "0", "en", "ref", "coilp", "coiln", "clk_out"] + bus("band", BAND_BITS)
             + bus("fine", FINE_UNITS) + ["dith0", "dith1"] + bus("trim", TRIM_BITS)
             + ["bbpd_out", "ph0", "ph1", "fb"])
    return f"{name} {ports[0]}\n{wrap(ports[1:])}\n+ pecsamp_analog"


def dc_lines(names, levels, vdd, prefix="v"):
    return "\n".join(f"{prefix}{name} {name} 0 {vdd if level else 0}" for name, level in zip(names, levels))


# TRIM
# The ring is injected at 2.4 GHz with the tank's swing and the trim is set to
# the middle of the codes at which it divides by exactly three, the plateau
# that the logic's trim search will find once the sequencer exists.

TRIM_CODES = list(range(0, 64, 3))
TANK_SWING = 0.55


TRIM_FIRST = 100e-9
TRIM_SEGMENT = 40e-9


def trim_run(corner):
    # one transient, the code stepping upwards as the logic's first pass does,
    # so the regulator carries the running ring's load into every code
    starts = [0.0] + [TRIM_FIRST + index * TRIM_SEGMENT for index in range(len(TRIM_CODES) - 1)]
    stop = starts[-1] + TRIM_SEGMENT
    lines = []
    for bit in range(TRIM_BITS):
        points = [f"0 {corner.vdd * bits(TRIM_CODES[0], TRIM_BITS)[bit]}"]
        for before, after, start in zip(TRIM_CODES, TRIM_CODES[1:], starts[1:]):
            old, new = bits(before, TRIM_BITS)[bit], bits(after, TRIM_BITS)[bit]
            if old != new:
                points += [f"{start:.4e} {corner.vdd * old}", f"{start + 50e-12:.4e} {corner.vdd * new}"]
        lines.append(f"vtrim{bit} trim{bit} 0 pwl({' '.join(points)})")
    deck = f"""pecsamp loop: divider lock against trim at {corner.name}
{include_lines(corner)}

* SUPPLIES AND CONTROLS
vdd vdd 0 {corner.vdd}
ven en 0 {corner.vdd}
{chr(10).join(lines)}

* TANK AT 2.4 GHZ
* through half the tank's parallel resistance
vtp tps 0 sin({corner.vdd} {TANK_SWING} {F_TARGET})
vtn tns 0 sin({corner.vdd} {-TANK_SWING} {F_TARGET})
rtp tps tp 140
rtn tns tn 140

* DIVIDER
xbias vdd 0 en vbn vref bias
xldo vdd 0 en vbn vref {" ".join(bus("trim", TRIM_BITS))} vreg ldo
xinj vreg 0 tp tn inj injbuf
xdiv3 vreg vdd 0 inj d3 div3
xdiv4 vdd 0 d3 ph0 ph1 tspc_div4

.control
set num_threads=1
option method=trap
tran 8p {stop * 1e9:.1f}n 0 8p
wrdata trim.txt v(d3) v(xdiv3.n1) v(vreg)
echo deck done
.endc
.end
"""
    _, cpu = spice.run(deck, "trim", corner.work)
    t, wave = measure.read_wrdata(corner.work / "trim.txt", ["d3", "ring", "vreg"])
    edges = measure.crossings(t, wave["d3"], corner.vdd / 2, "rise")
    table = []
    for code, start in zip(TRIM_CODES, starts):
        end = start + (TRIM_FIRST if start == 0 else TRIM_SEGMENT)
        late = (t > end - TRIM_SEGMENT / 2) & (t <= end)
        vreg = float(np.mean(wave["vreg"][late]))

        # the ring node itself must run at a third of the input, because the
        # restorer can drop every other cycle of a ring that runs at 1.6 GHz
        ring = measure.crossings(t[late], wave["ring"][late], vreg / 2, "rise")
        judged = edges[(edges > end - TRIM_SEGMENT / 2) & (edges <= end)]
        locked = (measure.divides_by(judged, F_TARGET / 3, 3e-3, 0.03, periods=12)
                  and measure.divides_by(ring, F_TARGET / 3, 3e-3, 0.03, periods=12))
        table.append((code, vreg, locked))
    plateau = measure.longest_run([code for code, _, _ in table], [ok for _, _, ok in table])
    if plateau is None:
        return Trim(None, table, cpu, plateau=None)
    return Trim((plateau[0] + plateau[1]) // 2, table, cpu, plateau=plateau)


@dataclass
class Trim:
    code: int | None
    table: list
    cpu: float
    plateau: tuple | None

    @property
    def vreg(self):
        """Ring supply at the chosen code while the ring divides, for the
        other runs' initial condition: the regulator's 100 pF takes about
        100 ns to reach it from the operating point of a stopped ring."""
        codes = [code for code, _, _ in self.table]
        return float(np.interp(self.code, codes, [vreg for _, vreg, _ in self.table]))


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
{ip_instance()}
xcoil coilp coiln vdd coil_pi
cload clk_out 0 150f

* start-up kick, ring supply as it runs
.ic v(coilp)={corner.vdd + 0.0005} v(coiln)={corner.vdd - 0.0005} v(xip.vreg)={trim.vreg:.4f}

.control
set num_threads=1
option method=trap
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


def dco_runs(corner, trim):
    table = []

    # band from the two ends, linear in 1/f^2 since the coarse units are equal
    ends = [Setting(0, 64, 1), Setting(31, 64, 1)]
    found, cpu, build_up = tuning_run(corner, trim, [(0.0, ends[0]), (35e-9, ends[1])],
                                      [(15e-9, 35e-9), (48e-9, 65e-9)], 65e-9, "band_ends")
    table += [(setting, f, amplitude) for setting, (f, amplitude) in zip(ends, found)]
    inverse = [1 / f ** 2 for f, _ in found]
    guess = (1 / F_TARGET ** 2 - inverse[0]) / (inverse[1] - inverse[0]) * 31
    band = int(min(31, max(0, math.floor(guess))))

    # fine slope, then the dither units in the order 0, 2, 0 so that the drift
    # of the tail and switch bias cancels to first order
    for _ in range(3):
        settings = [Setting(band, 88, 1), Setting(band, 88, 0), Setting(band, 88, 2),
                    Setting(band, 88, 0), Setting(band, 40, 1)]
        segments = list(zip([0.0, 40e-9, 52e-9, 76e-9, 88e-9], settings))
        windows = [(25e-9, 40e-9), (42e-9, 52e-9), (54e-9, 76e-9), (78e-9, 88e-9), (95e-9, 110e-9)]
        found, spent, _ = tuning_run(corner, trim, segments, windows, 110e-9, f"band{band}")
        cpu += spent
        table += [(setting, f, amplitude) for setting, (f, amplitude) in zip(settings, found)]
        f_high, f_low = found[0][0], found[4][0]
        kfine = (f_high - f_low) / (88 - 40)
        kdith = (found[2][0] - (found[1][0] + found[3][0]) / 2) / 2
        preset = 89 + (F_TARGET - f_high) / kfine if kfine > 0 else float("nan")
        if not 24 <= preset <= 104:
            if kfine <= 0 or (preset > 104 and band == 31) or (preset < 24 and band == 0):
                break
            band = band + 1 if preset > 104 else band - 1
            continue
        break
    if not kfine > 0:
        raise SimulationError(f"the fine bank does not raise the frequency at band {band}: {kfine:.3e} Hz a unit")
    preset = int(round(min(FINE_UNITS, max(1, preset))))
    f_preset = f_high + kfine * (preset - 89)
    amplitude = found[0][1]
    return Tuning(band, preset, f_preset, kfine, kdith, amplitude, build_up, table, cpu)


# DETECTOR OFFSET
# fb walks past ref by SWEEP_STEP a cycle, so the cycle where the decision
# flips gives the skew at which the detector balances.

SWEEP_FROM = -40e-12
SWEEP_STEP = 1e-12
SWEEP_CYCLES = 200


def detector_run(corner):
    edge = 60e-12
    first = 2e-9
    cells = spice.stdcell_library(["inv_2"], corner.work)
    period_fb = T_REF + SWEEP_STEP
    deck = f"""pecsamp loop: detector balance point at {corner.name}
{include_lines(corner, cells)}

* SUPPLIES
vdd vdd 0 {corner.vdd}
vddd vddd 0 {corner.vdd}

* REFERENCE THROUGH A STANDARD CELL
vrefsrc refn 0 pulse({corner.vdd} 0 {first - edge / 2} {edge} {edge} {T_REF / 2 - edge} {T_REF})
xrefdrv refn 0 0 vddd vddd ref sky130_fd_sc_hd__inv_2

* FEEDBACK, SLIGHTLY SLOW
* smooth edges without breakpoints, which would crowd those of the reference
bfb fbs 0 v = {corner.vdd / 2} * (1 + tanh(100 * sin(2 * pi * (time - {first + SWEEP_FROM}) / {period_fb})))
bfbb fbbs 0 v = {corner.vdd / 2} * (1 - tanh(100 * sin(2 * pi * (time - {first + SWEEP_FROM}) / {period_fb})))
rfb fbs fb 200
rfbb fbbs fbb 200
cw_fb fb 0 4f
cw_fbb fbb 0 3f

* DETECTOR
xpd vdd 0 ref fb fbb out bbpd
cl_out out 0 5f

.control
set num_threads=1
option method=trap
tran 2p {(SWEEP_CYCLES + 0.5) * T_REF * 1e9:.1f}n 0 5p
wrdata detector.txt v(ref) v(fb) v(out)
echo deck done
.endc
.end
"""
    _, cpu = spice.run(deck, "detector", corner.work)
    t, wave = measure.read_wrdata(corner.work / "detector.txt", ["ref", "fb", "out"])
    half = corner.vdd / 2
    ref_edges = measure.crossings(t, wave["ref"], half, "rise")
    fb_edges = measure.crossings(t, wave["fb"], half, "rise")
    errors = measure.phase_errors(ref_edges, fb_edges)
    decisions = [int(np.interp(ref + 3e-9, t, wave["out"]) > half) for ref in errors.times]
    offset = measure.balance_point(errors.errors, decisions)
    return offset, cpu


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


def logic_lines():
    digital = [f"f{unit}" for unit in reversed(range(FINE_UNITS))] + ["d1", "d0", "lockd", "geard"]
    analog_in = [f"f{unit}" for unit in range(FINE_UNITS)] + ["d0", "d1"]
    analog_out = [f"fin{unit}" for unit in range(FINE_UNITS)] + ["din0", "din1"]
    return f"""alogic [clk rstn bbpd] [
{wrap(digital, width=8)}
+ ] loop
.model loop d_cosim simulation="ivlng" sim_args=["pecsamp_ctrl_loop.vvp"]
adrive [
{wrap(analog_in, width=8)}
+ ] [
{wrap(analog_out, width=8)}
+ ] driver
* The lines are driven by inverters, the cheapest cell, so the bridge inverts.
.model driver dac_bridge out_low={{vdd}} out_high=0 out_undef={{vdd / 2}} t_rise=50p t_fall=50p"""


# TRANSISTOR LOOP
# Every analog block as transistors, the logic in Icarus, each control line
# from a kit standard cell. Train A clocks the logic in reset while the DCO
# and dividers start. Train B is placed against fb as the pre-run found it.

REF_EDGE = 50e-12
TRAIN_A_FIRST = 1e-9
TRAIN_A_PULSES = 3
RESET_RELEASE = 11e-9
LOOP_VECTORS = ["ref", "refs", "fb", "ph0", "bbpd", "code", "idd"]


def transistor_deck(corner, trim, band, stop, train_b=None):
    cells = spice.stdcell_library(["buf_1", "buf_2", "inv_1", "conb_1"], corner.work)
    vdd = corner.vdd
    ties = []
    for name, level in (list(zip(bus("band", BAND_BITS), bits(band, BAND_BITS)))
                        + list(zip(bus("trim", TRIM_BITS), bits(trim.code, TRIM_BITS))) + [("en", 1)]):
        high, low = (name, f"{name}_nc") if level else (f"{name}_nc", name)
        ties.append(f"xtie_{name} 0 0 vddd vddd {high} {low} sky130_fd_sc_hd__conb_1")
    drivers = [f"xdrv_fine{unit} fin{unit} 0 0 vddd vddd fine{unit} sky130_fd_sc_hd__inv_1"
               for unit in range(FINE_UNITS)]
    drivers += [f"xdrv_dith{unit} din{unit} 0 0 vddd vddd dith{unit} sky130_fd_sc_hd__inv_1"
                for unit in range(2)]
    loads = [f"xload_{name} {name} 0 0 vddd vddd {name}_in sky130_fd_sc_hd__buf_1"
             for name in ("fb", "ph0", "ph1")]
    code_terms = " + ".join(f"v(fine{unit})" for unit in range(FINE_UNITS))
    train_b_line = "rrefb refs refa 1m" if train_b is None else (
        f"vrefb refs refa pulse(0 {vdd} {train_b - REF_EDGE / 2} {REF_EDGE} {REF_EDGE} "
        f"{T_REF / 2 - REF_EDGE} {T_REF})")
    return f"""pecsamp loop: closed loop on transistors at {corner.name}
{include_lines(corner, ROOT / "spice/pecsamp_analog.sp", ROOT / "spice/coil_pi.sp", cells)}

* SUPPLIES
* vdd feeds the IP and the coil's centre tap, vddd the standard cells
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* REFERENCE
vrefa refa 0 pulse(0 {vdd} {TRAIN_A_FIRST - REF_EDGE / 2} {REF_EDGE} {REF_EDGE} {T_REF / 2 - REF_EDGE} {T_REF} {TRAIN_A_PULSES})
{train_b_line}
rref refs refr 50
xrefdrv refr 0 0 vddd vddd ref sky130_fd_sc_hd__buf_2
xclkinv ref 0 0 vddd vddd refn sky130_fd_sc_hd__inv_1

* RESET
vrst rsts 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + REF_EDGE} {vdd})

* LOGIC
abridge [refn rsts bbpd_out] [clk rstn bbpd] threshold
.model threshold adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
{logic_lines()}

* CONTROL LINES
{chr(10).join(drivers)}
{chr(10).join(ties)}

* IP, COIL AND LOADS
{ip_instance()}
xcoil coilp coiln vdd coil_pi
cload clk_out 0 150f
{chr(10).join(loads)}

* effective code, a probe only
bcode code 0 v = ({code_terms} + v(dith0) + v(dith1)) / {vdd}

* start-up kick, ring supply as it runs
.ic v(coilp)={vdd + 0.0005} v(coiln)={vdd - 0.0005} v(xip.vreg)={trim.vreg:.4f}

.control
set num_threads=1
option method=trap
tran 8p {stop * 1e9:.3f}n 0 8p
wrdata loop.txt v(ref) v(refs) v(fb) v(ph0) v(bbpd_out) v(code) i(vdd)
rusage cputime
echo deck done
.endc
.end
"""


@dataclass
class InLock:
    count_ok: bool
    gain_ratio: float
    worst_late: float
    errors: list
    power: float
    cpu: float
    cpu_per_cycle: float


def transistor_run(corner, trim, tuning, offset, cycles=INLOCK_CYCLES, start_error=IN_LOCK_START):
    # pre-run: where fb falls with the logic held in reset
    deck = transistor_deck(corner, trim, tuning.band, WARMUP)
    _, cpu_pre = spice.run(deck, "prerun", corner.work)
    t, wave = measure.read_wrdata(corner.work / "loop.txt", LOOP_VECTORS)
    (corner.work / "loop.txt").rename(corner.work / "prerun.txt")
    half = corner.vdd / 2
    fb_edges = measure.crossings(t, wave["fb"], half, "rise")
    ph0_edges = measure.crossings(t, wave["ph0"], half, "rise")
    fb_edges, ph0_edges = fb_edges[fb_edges > WARMUP / 2], ph0_edges[ph0_edges > WARMUP / 2]
    if fb_edges.size < 1 or ph0_edges.size < 3:
        raise SimulationError(f"the dividers do not run in the pre-run ({fb_edges.size} fb and "
                              f"{ph0_edges.size} ph0 edges after {WARMUP / 2:.1e} s)")
    fb_period = 2 / measure.frequency(ph0_edges)
    ref_pin = measure.crossings(t, wave["ref"], half, "rise")
    ref_source = measure.crossings(t, wave["refs"], half, "rise")
    driver_delay = float(np.median(ref_pin[:TRAIN_A_PULSES] - ref_source[:TRAIN_A_PULSES]))

    # train B puts ref at the detector's balance point less the start error
    next_fb = fb_edges[-1] + fb_period * math.ceil((WARMUP + 1.5e-9 - fb_edges[-1]) / fb_period)
    first_ref = next_fb - offset - start_error
    train_b = first_ref - driver_delay
    stop = first_ref + (cycles + 0.6) * T_REF
    deck = transistor_deck(corner, trim, tuning.band, stop, train_b)
    _, cpu = spice.run(deck, "inlock", corner.work)
    t, wave = measure.read_wrdata(corner.work / "loop.txt", LOOP_VECTORS)

    ref_edges = measure.crossings(t, wave["ref"], half, "rise")
    ref_edges = ref_edges[ref_edges > first_ref - T_REF / 4]
    fb_edges = measure.crossings(t, wave["fb"], half, "rise")
    ph0_edges = measure.crossings(t, wave["ph0"], half, "rise")
    window = (ref_edges[0], ref_edges[-1])
    count = measure.edge_count_check(ref_edges, fb_edges, *window, period=T_REF)
    ph0_per_fb = np.sum((ph0_edges > window[0]) & (ph0_edges <= window[1])) / max(1, ref_edges.size - 1)
    found = measure.phase_errors(ref_edges, fb_edges, period=T_REF)
    errors = found.errors - offset
    count_ok = count.ok and found.missed.size == 0 and abs(ph0_per_fb - 2) < 1e-9

    # correction: each fb period follows the code held over it, so the change of
    # the phase slope from cycle to cycle must oppose the change of the code
    codes = np.array([np.interp(edge + T_REF * 0.75, t, wave["code"]) for edge in found.times])
    expected = -tuning.kfine * T_REF / tuning.f_preset
    gain_ratio = measure.correction_gain(errors, codes, tuning.preset) / expected

    power = measure.average_power(t, corner.vdd, wave["idd"], *window)
    worst_late = measure.worst_abs(errors[len(errors) // 2:])
    return InLock(bool(count_ok), gain_ratio, worst_late, errors.tolist(), power,
                  cpu_pre + cpu, cpu / ((stop - 0) / T_REF))


# SETTLING RUN
# Behavioural DCO and dividers fitted to this corner's tuning runs, with their
# own dither gain, around the same logic. The behavioural detector samples fb at
# the ref pin, so its balance point is zero skew.

SETTLE_CYCLES = 800
SETTLE_LEAD = 30e-12
STEP_CYCLE = 80
STEP_SIZE = 20e-12
TRACKING_HOLD = 30
SETTLE_VECTORS = ["v(ref)", "v(fb)", "v(gear)", "v(lock)", "v(code)", "v(decision)"]


@dataclass
class Settling:
    verdict: measure.LockVerdict
    settle_ns: float
    step_settle_ns: float
    shift_cycle: int
    tracking_cycles: int
    tracking_worst: float
    cpu: float


def set_parameters(text, values):
    for name, value in values.items():
        text, count = re.subn(rf"^\.param {name}=.*$", f".param {name}={value}", text, flags=re.MULTILINE)
        if count != 1:
            raise SimulationError(f"the behavioural deck has no single .param {name}")
    return text


def settling_run(corner, tuning):
    source = ROOT / "benches/loop/behavioural.sp"
    text = set_parameters(source.read_text(), {
        "F0": f"{tuning.f_preset:.6e}", "KFINE": f"{tuning.kfine:.6e}", "KDITH": f"{tuning.kdith:.6e}",
        "CODE0": tuning.preset, "LEAD": f"{SETTLE_LEAD:.3e}", "STEP_CYCLE": STEP_CYCLE,
        "STEP": f"{STEP_SIZE:.3e}", "CYCLES": SETTLE_CYCLES, "VDD": corner.vdd})
    text = text.replace(".include dco_behavioural.inc",
                        f".include {ROOT / 'benches/loop/dco_behavioural.inc'}")
    text = text.replace("rusage time elapsed tranpoints", "rusage time elapsed tranpoints\necho deck done")
    _, cpu = spice.run(text, "settling", corner.work)
    t, wave = measure.read_wrdata(corner.work / "loop_behavioural.txt", SETTLE_VECTORS)

    half = corner.vdd / 2
    ref_edges = measure.crossings(t, wave["v(ref)"], half, "rise")
    fb_edges = measure.crossings(t, wave["v(fb)"], half, "rise")
    found = measure.phase_errors(ref_edges, fb_edges, period=T_REF, record=(t[0], t[-1]))
    start = found.times[0]
    verdict = measure.lock_verdict(found.times, found.errors, LOCK_BAND, start, TRACKING_HOLD,
                                   missed=found.missed)
    step_time = found.times[STEP_CYCLE] if found.times.size > STEP_CYCLE else found.times[-1]
    after_step = found.times >= step_time
    step_settle = measure.settle_time(found.times[after_step], found.errors[after_step], LOCK_BAND)

    shifts = measure.crossings(t, wave["v(gear)"], half, "rise")
    if shifts.size:
        shift_cycle = int(np.searchsorted(found.times, shifts[0]))
        tracking = found.errors[found.times > shifts[0]]
    else:
        shift_cycle, tracking = -1, np.array([])
    tracking_worst = measure.worst_abs(tracking) if tracking.size else float("inf")
    lock_end = wave["v(lock)"][-1] > half
    holds = verdict.locked and lock_end and tracking.size >= TRACKING_HOLD and tracking_worst <= LOCK_BAND
    verdict = measure.LockVerdict(holds, verdict.settle_time, verdict.worst_error,
                                  verdict.cycles_held, verdict.missed)
    settle_ns = (verdict.settle_time - start) * 1e9 if verdict.settle_time is not None else float("nan")
    step_ns = (step_settle - step_time) * 1e9 if step_settle is not None else float("nan")
    return Settling(verdict, settle_ns, step_ns, shift_cycle, int(tracking.size), tracking_worst, cpu)


def main():
    started = time.time()
    corner = spice.Corner.from_environment()

    # BLOCK RUNS
    trim = trim_run(corner)
    for code, vreg, ok in trim.table:
        print(f"# trim {code}: vreg {vreg:.4f} V, {'divides by three' if ok else 'not locked'}")
    if trim.code is None:
        print("# no trim code divides 2.4 GHz by three")
        print("locked = 0")
        print(f"cpu_s = {trim.cpu:.1f}")
        return
    print(f"trim_code = {trim.code}")
    print(f"trim_plateau_low = {trim.plateau[0]}")
    print(f"trim_plateau_high = {trim.plateau[1]}")

    tuning = dco_runs(corner, trim)
    for setting, frequency, amplitude in tuning.table:
        print(f"# band {setting.band} fine {setting.fine} dither {setting.dither}: "
              f"{frequency / 1e9:.5f} GHz, {amplitude:.3f} V peak differential")
    print(f"band = {tuning.band}")
    print(f"fine_preset = {tuning.preset}")
    print(f"f_preset_ghz = {tuning.f_preset / 1e9:.6f}")
    print(f"fine_step_khz = {tuning.kfine / 1e3:.2f}")
    print(f"dither_ratio = {tuning.kdith / tuning.kfine:.3f}")
    print(f"amplitude_v = {tuning.amplitude:.3f}")
    if tuning.build_up is None:
        raise SimulationError("the DCO never reached 90% of its amplitude in the tuning run")
    print(f"startup_ns = {tuning.build_up * 1e9:.2f}")

    offset, detector_cpu = detector_run(corner)
    print(f"detector_offset_ps = {offset * 1e12:.2f}")

    # TEN CYCLES ON TRANSISTORS, STARTED IN LOCK
    # both loop runs read the logic compiled here, with the preset as a parameter
    compile_logic(corner, tuning.preset)
    inlock = transistor_run(corner, trim, tuning, offset)
    print("# transistor run, errors against the detector's balance point (ps): "
          + " ".join(f"{error * 1e12:.1f}" for error in inlock.errors))
    print(f"inlock_count_ok = {int(inlock.count_ok)}")
    print(f"inlock_gain_ratio = {inlock.gain_ratio:.3f}")
    print(f"inlock_worst_ps = {inlock.worst_late * 1e12:.2f}")
    print(f"power_mw = {inlock.power * 1e3:.3f}")
    full_minutes = inlock.cpu_per_cycle * (FULL_LOOP_CYCLES + WARMUP / T_REF) / 60
    print(f"full_loop_minutes = {full_minutes:.1f}")
    if full_minutes <= MAX_LOOP_MINUTES:
        raise SimulationError(f"the whole transistor loop would take {full_minutes:.1f} minutes here, "
                              f"so it must be run in place of the two-run form")

    # SETTLING RUN
    settling = settling_run(corner, tuning)
    print(f"settle_ns = {settling.settle_ns:.1f}")
    print(f"step_settle_ns = {settling.step_settle_ns:.1f}")
    print(f"gear_shift_cycle = {settling.shift_cycle}")
    print(f"tracking_cycles = {settling.tracking_cycles}")
    print(f"tracking_worst_ps = {settling.tracking_worst * 1e12:.2f}")
    print(f"settling_locked = {int(settling.verdict.locked)}")

    correction_ok = 0.5 <= inlock.gain_ratio <= 2.0
    locked = settling.verdict.locked and inlock.count_ok and correction_ok
    print(f"locked = {int(locked)}")
    cpu = trim.cpu + tuning.cpu + detector_cpu + inlock.cpu + settling.cpu
    print(f"cpu_s = {cpu:.1f}")
    print(f"# wall {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError, FileNotFoundError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)

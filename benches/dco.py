import math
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
BANDS = 32
BAND_BITS = 5
FINE_UNITS = 128
GROUP = 8                   # fine lines per bench source, so codes step by 8
SWEEP_CODES = list(range(0, FINE_UNITS + 1, 4 * GROUP))
COIL_HENRY = 2e-9           # differential inductance of coil_pi
LINE_OHMS = 2e3             # output resistance of a code line's driver
VREG = 1.2                  # ring supply, the middle of the regulator's range
STEP = 8e-12                # trap, about 50 points a cycle
KICK = 20e-3                # current of the 100 ps start-up pulse, about 0.85 V across the tank
SETTLE = 2.0e-9             # with KICK, every row within 1% of a 12 ns settle at ss and ff
WINDOW = 2.0e-9             # four cycles at 2 GHz, enough rising crossings for a frequency
DITHER_WINDOW = 6e-9
STARTUP_KICK = 20e-6        # about 1 mV across the tank
STARTUP_STOP = 14e-9
STARTUP_WINDOW = 2.5e-9
STARTUP_WEIGHT = STARTUP_STOP / 2   # in the deck split, as the start-up run costs less CPU a ns than a setting
SEARCH_WINDOW = 192         # reference cycles of the band search's last counts
ACQUISITION_KP = 8          # fine steps of the acquisition gear's proportional kick
DECKS = 2                   # ngspice processes side by side in each sweep


# DEVICES ON THE TANK
# name, gate, drain, source, body; the nodes are the bench's, with 0 for vss

def oxide_devices():
    devices = [
        ("xcore.xm1", "tn", "tp", "xcore.tail", "xcore.tail"),
        ("xcore.xm2", "tp", "tn", "xcore.tail", "xcore.tail"),
        ("xcore.xm3", "xcore.gate", "xcore.tail", "xcore.deg", "0"),
    ]
    for bit, unit in enumerate((0, 1, 3, 7, 15)):
        devices.append((f"xcoarse.xu{unit}.xsw", f"xcoarse.on{bit}", f"xcoarse.xu{unit}.plate_p",
                        f"xcoarse.xu{unit}.plate_n", "0"))
    for unit, line in ((0, "fine0"), (127, "fine127")):
        devices.append((f"xfine.xu{unit}.xp", "xfine.fp", line, line, "0"))
        devices.append((f"xfine.xu{unit}.xn", "xfine.fn", line, line, "0"))
    for unit in range(2):
        devices.append((f"xfine.xd{unit}.xp", "xfine.fp", f"dith{unit}", f"dith{unit}", "0"))
        devices.append((f"xfine.xd{unit}.xn", "xfine.fn", f"dith{unit}", f"dith{unit}", "0"))
    devices += [
        ("xout.xm1", "xout.gp", "xout.on", "xout.tail", "xout.tail"),
        ("xout.xm2", "xout.gn", "xout.op", "xout.tail", "xout.tail"),
        ("xinj.xnp", "xinj.gp", "inj", "0", "0"),
        ("xinj.xpp", "xinj.gp", "inj", "vreg", "vreg"),
        ("xinj.xnn", "xinj.gn", "xinj.injd", "0", "0"),
        ("xinj.xpn", "xinj.gn", "xinj.injd", "vreg", "vreg"),
    ]
    return devices


def probe_nodes(devices):
    nodes = []
    for device in devices:
        for node in device[1:]:
            if node != "0" and node not in nodes:
                nodes.append(node)
    return nodes


# MEASUREMENTS

@dataclass
class Setting:
    band: int
    fine: int
    dither: int


@dataclass
class Point:
    setting: Setting
    frequency: float
    amplitude: float
    current: float
    buffer_current: float
    buffer_edges: tuple
    oxide: float
    oxide_device: str


def oxide_stress(waves, devices):
    """Largest of |Vgs|, |Vgd| and |Vgb| of each device over the record, as
    {device: volts}. A node named 0 is ground; any other missing node fails."""
    stress = {}
    for name, gate, drain, source, body in devices:
        def wave(node):
            if node == "0":
                return 0.0
            if node not in waves:
                raise measure.MeasurementError(f"no waveform for node {node} of {name}")
            return np.asarray(waves[node], dtype=float)
        g = wave(gate)
        worst = max(float(np.max(np.abs(g - wave(node)))) for node in (drain, source, body))
        stress[name] = worst
    return stress


def oscillation(t, vd):
    """Frequency and peak differential amplitude of a settled record."""
    edges = measure.crossings(t, vd, 0.0, "rise")
    if edges.size < 4:
        raise measure.MeasurementError(f"only {edges.size} rising crossings: the DCO does not oscillate")
    inside = (t >= edges[0]) & (t <= edges[-1])
    amplitude = (float(np.max(vd[inside])) - float(np.min(vd[inside]))) / 2
    return measure.frequency(edges), amplitude


def growth_rate(t, vd, low, high):
    """Exponential growth rate (1/s) of the envelope of vd while its peaks
    lie between low and high, from a straight line through log(peak)."""
    t, vd = np.asarray(t, dtype=float), np.asarray(vd, dtype=float)
    magnitude = np.abs(vd)
    peaks = np.flatnonzero((magnitude[1:-1] >= magnitude[:-2]) & (magnitude[1:-1] > magnitude[2:])) + 1
    peaks = peaks[(magnitude[peaks] >= low) & (magnitude[peaks] <= high)]
    if peaks.size < 4:
        raise measure.MeasurementError(f"only {peaks.size} envelope peaks between {low} and {high} V")
    slope, _ = np.polyfit(t[peaks], np.log(magnitude[peaks]), 1)
    return float(slope)


def startup_margin(gm, growth, frequency, inductance=COIL_HENRY):
    """Small-signal loop gain gm Rp / 2 of the cross-coupled pair at start-up.
    The envelope grows as exp(growth t) with growth = (gm/2 - 1/Rp) / (2 C),
    where C is the differential tank capacitance at the oscillation frequency."""
    if not gm > 0 or not frequency > 0:
        raise measure.MeasurementError(f"gm {gm} and frequency {frequency} must be positive")
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * inductance)
    loss = gm / 2 - 2 * growth * capacitance
    if not loss > 0:
        raise measure.MeasurementError("growth rate exceeds what the pair's gm allows")
    return (gm / 2) / loss


def clock_edges(t, v, vdd):
    """Mean 10 to 90% rise time, 90 to 10% fall time and duty cycle at vdd/2
    of a CMOS clock, over the whole cycles of the record."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    half = {edge: measure.crossings(t, v, vdd / 2, edge) for edge in ("rise", "fall")}
    if half["rise"].size < 3 or half["fall"].size < 3:
        raise measure.MeasurementError("the clock has fewer than three edges each way")
    times = {}
    for edge, start, end in (("rise", 0.1, 0.9), ("fall", 0.9, 0.1)):
        first = measure.crossings(t, v, start * vdd, edge)
        last = measure.crossings(t, v, end * vdd, edge)
        spans = []
        for middle in half[edge][1:-1]:
            before, after = first[first < middle], last[last > middle]
            if before.size == 0 or after.size == 0:
                raise measure.MeasurementError(f"a {edge} edge at {middle:.4e} s does not reach both levels")
            spans.append(after[0] - before[-1])
        times[edge] = float(np.mean(spans))
    return times["rise"], times["fall"], measure.high_share(half["rise"], half["fall"])


@dataclass
class Tuning:
    fmin: float
    fmax: float
    overlap_pct: float
    overlap_band: int
    span_steps: float
    span_band: int
    band_step: float
    band_step_band: int
    monotonic: bool


def band_table(low, high):
    """Figures of the band runs. low[b] and high[b] are the frequencies of
    band b at fine 0 and fine 128. The overlap of bands b and b+1 is
    f(b, 128) - f(b+1, 0) over the wider of the two spans; the span in coarse
    steps is span(b) over the mean step from b to b+1 at both fine ends."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.shape != high.shape or low.size < 2:
        raise measure.MeasurementError("need both fine ends of at least two bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise measure.MeasurementError("a band frequency is missing")
    span = high - low
    step = ((low[1:] - low[:-1]) + (high[1:] - high[:-1])) / 2
    overlap = 100 * (high[:-1] - low[1:]) / np.maximum(span[:-1], span[1:])
    ratio = span[:-1] / step
    monotonic = bool(np.all(span > 0) and np.all(np.diff(low) > 0) and np.all(np.diff(high) > 0))
    worst_overlap = int(np.argmin(overlap))
    worst_ratio = int(np.argmin(ratio))
    biggest = int(np.argmax(step))
    return Tuning(float(np.min(low)), float(np.max(high)), float(overlap[worst_overlap]), worst_overlap,
                  float(ratio[worst_ratio]), worst_ratio, float(step[biggest]), biggest, monotonic)


def sweep_slope(codes, frequencies):
    """Largest slope (Hz a unit) of a parabola fitted through the code sweep,
    and the largest distance of a point from it. Every unit is the same, so
    the law is smooth, and the fit averages out the few tens of kHz that a
    short window can leave on a point."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.size != frequencies.size or codes.size < 4 or np.any(np.diff(codes) <= 0):
        raise measure.MeasurementError("the code sweep needs four or more increasing codes with one frequency each")
    if not np.all(np.isfinite(frequencies)):
        raise measure.MeasurementError("a frequency of the code sweep is missing")
    fit = np.polyfit(codes, frequencies, 2)
    slope = np.polyder(fit)
    largest = max(float(np.polyval(slope, codes[0])), float(np.polyval(slope, codes[-1])))
    residual = float(np.max(np.abs(frequencies - np.polyval(fit, codes))))
    return largest, residual


def largest_fine_step(low, high, codes, sweep):
    """Largest frequency change per fine unit: each band's span over 128
    units, and the steepest point of the code sweep's fitted law.
    Returns (Hz a unit, where)."""
    steps = [((h - l) / FINE_UNITS, f"band {band} average") for band, (l, h) in enumerate(zip(low, high))]
    slope, _ = sweep_slope(codes, sweep)
    steps.append((slope, "code sweep"))
    value, where = max(steps, key=lambda item: item[0])
    return float(value), where


def nearest_band(low, high, target=F_TARGET):
    """Band whose fine span holds target nearest its middle, with the fine
    code that reaches it on a straight line between the ends."""
    best = None
    for band, (l, h) in enumerate(zip(low, high)):
        if l <= target <= h:
            code = FINE_UNITS * (target - l) / (h - l)
            if best is None or abs(code - FINE_UNITS / 2) < abs(best[1] - FINE_UNITS / 2):
                best = (band, code)
    if best is None:
        raise measure.MeasurementError(f"no band reaches {target / 1e9:.3f} GHz")
    return best[0], int(round(best[1]))


def search_residual(low, high, band, target=F_TARGET):
    """Fine steps that the acquisition gear may need from the middle of the
    bank after the band search: half the larger band step next to band, plus
    the search's count resolution target / (8 W), plus the proportional kick.
    It must stay within half the bank, 64 steps."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if not 0 <= band < low.size or low.size < 2:
        raise measure.MeasurementError(f"band {band} is not in a table of {low.size} bands")
    neighbours = [b for b in (band - 1, band + 1) if 0 <= b < low.size]
    step = max(abs(low[b] - low[band]) for b in neighbours)
    fine = (high[band] - low[band]) / FINE_UNITS
    if not fine > 0:
        raise measure.MeasurementError(f"band {band} has no fine span")
    return (step / 2 + target / (8 * SEARCH_WINDOW)) / fine + ACQUISITION_KP


# DECKS

def partition(durations, decks, head=0.0):
    """Split runs of the given simulated lengths, kept in order, into at most
    decks contiguous groups of about equal simulated time, the first of which
    also carries head seconds of start-up run. Returns (start, stop) pairs,
    one for each group that holds a run, and always the first when head is
    not zero."""
    durations = [float(duration) for duration in durations]
    if decks < 1 or head < 0 or any(not duration > 0 for duration in durations):
        raise SimulationError(f"cannot split {durations} into {decks} decks after {head} s")
    total = head + sum(durations)
    groups, elapsed, start = [], head, 0
    for deck in range(1, decks + 1):
        target = total * deck / decks
        stop = start
        while stop < len(durations) and (deck == decks or elapsed + durations[stop] / 2 <= target):
            elapsed += durations[stop]
            stop += 1
        if stop > start or (deck == 1 and head > 0):
            groups.append((start, stop))
        start = stop
    return groups


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def wrap(words, prefix="+ ", width=16):
    return "\n".join(prefix + " ".join(words[k:k + width]) for k in range(0, len(words), width))


def netlist(corner, kick):
    fine = [f"fine{unit}" for unit in range(FINE_UNITS)]
    lines = ["* CODE LINES"]
    lines += [f"vband{bit} bandsrc{bit} 0 0\nrband{bit} bandsrc{bit} band{bit} {LINE_OHMS:g}"
              for bit in range(BAND_BITS)]
    lines += [f"vgroup{group} groupsrc{group} 0 0" for group in range(FINE_UNITS // GROUP)]
    lines += [f"rfine{unit} groupsrc{unit // GROUP} fine{unit} {LINE_OHMS:g}" for unit in range(FINE_UNITS)]
    lines += [f"vdith{unit} dithsrc{unit} 0 0\nrdith{unit} dithsrc{unit} dith{unit} {LINE_OHMS:g}"
              for unit in range(2)]
    codes = "\n".join(lines)
    return f"""{spice_includes(corner)}

* SUPPLIES
* vdco feeds the DCO cells and the coil's centre tap, vob the output buffer
vdd vdd 0 {corner.vdd}
vdco vdco 0 {corner.vdd}
vob vob 0 {corner.vdd}
ven en 0 {corner.vdd}
vregsrc vregsrc 0 {VREG}
rreg vregsrc vreg 1

* BIAS
xbias vdd 0 en vbn vref bias

{codes}

* TANK
xcoil tp tn vdco coil_pi
xcore vdco 0 en vbn tp tn dco_core
xcoarse tp tn band0 band1 band2 band3 band4 vdco 0 dco_coarse
xfine vdco 0 tp tn
{wrap(fine)}
+ dith0 dith1 dco_fine

* LOADS
xout vob 0 vbn tp tn clk_out outbuf
cload clk_out 0 150f
xinj vreg 0 tp tn inj injbuf
* div3's input, as the injection buffer's copy of it on the dummy side, so both
* halves of the buffer carry the same load
xcinj inj ginj sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcginj ginj 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xrginj ginj 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.5
xlinj1 vreg ginj vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.92 l=0.7 ad=0.27 as=0.27 pd=2.42 ps=2.42
xlinj2 vreg ginj vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.92 l=0.7 ad=0.27 as=0.27 pd=2.42 ps=2.42
xlinj3 vreg ginj vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.92 l=0.7 ad=0.27 as=0.27 pd=2.42 ps=2.42
cwginj ginj 0 2f
cbinj inj 0 1.85f

* START-UP PULSE
* A charge kick, because an .ic on the tank would also charge the bank's coupling
* capacitors and leave the varactor rails off their level for a microsecond.
ikick tn tp pulse(0 {kick} 0 10p 10p 100p 1)
"""


def spice_includes(corner):
    return "\n".join([f".include {corner.header}", f".include {corner.netlist}",
                      f".include {ROOT / 'spice/coil_pi.sp'}"])


def setting_lines(corner, setting):
    lines = [f"alter vband{bit} dc = {corner.vdd * level}"
             for bit, level in enumerate(bits(setting.band, BAND_BITS))]
    lines += [f"alter vgroup{group} dc = {corner.vdd * int(group * GROUP < setting.fine)}"
              for group in range(FINE_UNITS // GROUP)]
    lines += [f"alter vdith{unit} dc = {corner.vdd * int(unit < setting.dither)}" for unit in range(2)]
    return lines


def vectors(nodes):
    return ["v(tp)-v(tn)", "i(vdco)", "i(vob)", "v(clk_out)"] + [f"v({node})" for node in nodes]


def startup_control(corner):
    gm = " ".join(f"@m.xcore.{device}.msky130_fd_pr__nfet_01v8[gm]" for device in ("xm1", "xm2"))
    lines = setting_lines(corner, Setting(0, 0, 0))
    lines += ["op", f"print {gm}",
              f"tran {STEP:.3e} {STARTUP_STOP:.4e} 0 {STEP:.3e}",
              "wrdata startup.txt v(tp)-v(tn)",
              "destroy all",
              f"alter @ikick[pulse] = [ 0 {KICK:g} 0 10p 10p 100p 1 ]"]
    return lines


def record_name(title, index):
    return f"{title.replace(' ', '_')}_{index}.txt"


def sweep_deck(corner, title, settings, windows, nodes, first=0, startup=False):
    # The start-up run goes first in the deck that starts at band 0 to save an
    # ngspice start, then the kick is raised for the settings.
    control = startup_control(corner) if startup else []
    for index, (setting, window) in enumerate(zip(settings, windows), start=first):
        if setting.fine % GROUP:
            raise SimulationError(f"fine code {setting.fine} is not a multiple of {GROUP}")
        control += setting_lines(corner, setting)
        control.append(f"tran {STEP:.3e} {(SETTLE + window):.4e} {SETTLE:.4e} {STEP:.3e}")
        control.append(f"wrdata {record_name(title, index)} {' '.join(vectors(nodes))}")
        control.append("destroy all")
    saves = ["v(tp)", "v(tn)", "i(vdco)", "i(vob)", "v(clk_out)"] + [f"v({node})" for node in nodes]
    if startup:
        saves += [f"@m.xcore.{device}.msky130_fd_pr__nfet_01v8[gm]" for device in ("xm1", "xm2")]
    last = first + len(settings) - 1
    return f"""dco bench: {title}, runs {first} to {last} at {corner.name}
{netlist(corner, STARTUP_KICK if startup else KICK)}
.save {" ".join(saves)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option klu
{chr(10).join(control)}
rusage cputime
echo deck done
.endc
.end
"""


def read_run(corner, record, nodes, devices):
    names = vectors(nodes)
    t, found = measure.read_wrdata(corner.work / record, names)
    waves = {node: found[f"v({node})"] for node in nodes}
    frequency, amplitude = oscillation(t, found[names[0]])
    stress = oxide_stress(waves, devices)
    worst = max(stress, key=stress.get)
    current = -float(np.mean(found["i(vdco)"]))
    buffer_current = -float(np.mean(found["i(vob)"]))
    edges = clock_edges(t, found["v(clk_out)"], corner.vdd)
    return frequency, amplitude, current, buffer_current, edges, stress, worst


def printed_value(log, name):
    """The number that ngspice's print wrote as 'name = value', exactly once."""
    found = []
    for line in log.splitlines():
        left, _, right = line.partition("=")
        if left.strip().lower() == name.lower():
            found.append(right.strip())
    if len(found) != 1:
        raise SimulationError(f"the log holds {len(found)} values of {name}, not one")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"{name} = {found[0]!r} is not a number") from None


def startup_figures(corner, log):
    gm = [printed_value(log, f"@m.xcore.{device}.msky130_fd_pr__nfet_01v8[gm]") for device in ("xm1", "xm2")]
    t, waves = measure.read_wrdata(corner.work / "startup.txt", ["v(tp)-v(tn)"])
    vd = waves["v(tp)-v(tn)"]
    late = t >= STARTUP_STOP - STARTUP_WINDOW
    frequency, amplitude = oscillation(t[late], vd[late])
    growth = growth_rate(t, vd, 4e-3, 0.05)
    build_up = measure.first_reach(t, vd, 0.9 * amplitude)
    if build_up is None:
        raise SimulationError("the DCO never reached 90% of its amplitude in the start-up run")
    return min(gm), growth, frequency, amplitude, build_up


def sweep(corner, title, settings, windows, startup=False, decks=DECKS):
    """Run the settings in up to decks decks side by side. Returns the points,
    the worst oxide stress of each device, the log of the first deck (which
    holds the start-up run) and the CPU seconds of each deck."""
    devices = oxide_devices()
    nodes = probe_nodes(devices)
    name = title.replace(" ", "_")
    groups = partition([SETTLE + window for window in windows], decks, STARTUP_WEIGHT if startup else 0.0)

    def job(part, start, stop):
        deck = sweep_deck(corner, title, settings[start:stop], windows[start:stop], nodes, start,
                          startup and part == 0)
        return lambda: spice.run(deck, f"{name}_deck{part}", corner.work)

    runs = spice.side_by_side([job(part, start, stop) for part, (start, stop) in enumerate(groups)], decks)
    points, stresses = [], {}
    for index, setting in enumerate(settings):
        frequency, amplitude, current, buffer_current, edges, stress, worst = read_run(
            corner, record_name(title, index), nodes, devices)
        points.append(Point(setting, frequency, amplitude, current, buffer_current, edges, stress[worst], worst))
        for device, value in stress.items():
            stresses[device] = max(stresses.get(device, 0.0), value)
    return points, stresses, runs[0][0], [cpu for _, cpu in runs]


def top_band_step(codes, frequencies):
    """Largest fine step of the top band alone, from its code sweep, as
    (Hz a unit, where). The sweep must start at code 0 and end at the full
    bank, so its ends give the band's average step."""
    codes = [int(code) for code in codes]
    if not codes or codes[0] != 0 or codes[-1] != FINE_UNITS:
        raise measure.MeasurementError(f"the top band's sweep must run from code 0 to {FINE_UNITS}, not {codes}")
    value, where = largest_fine_step([frequencies[0]], [frequencies[-1]], codes, frequencies)
    return value, where.replace("band 0 average", f"band {BANDS - 1} average")


def top_band_settings():
    return [Setting(BANDS - 1, code, 0) for code in SWEEP_CODES]


def fine_step_main():
    """The top band's code sweep alone. The fine step grows with the
    frequency, so the top band holds the largest step of the whole bench."""
    started = time.time()
    corner = spice.Corner.from_environment()
    settings = top_band_settings()
    points, _, _, cpu = sweep(corner, "top band", settings, [WINDOW] * len(settings), decks=1)
    frequencies = [point.frequency for point in points]
    for point in points:
        print(f"# band {BANDS - 1} fine {point.setting.fine}: {point.frequency / 1e9:.5f} GHz, {point.amplitude:.3f} V")
    step, where = top_band_step(SWEEP_CODES, frequencies)
    print(f"# largest fine step of band {BANDS - 1} from the {where}")
    print(f"fine_step_khz = {step / 1e3:.1f}")
    print(f"cpu_s = {sum(cpu):.1f}")
    print(f"# wall {time.time() - started:.0f} s")


def main():
    started = time.time()
    corner = spice.Corner.from_environment()

    # START-UP AT BAND 0, THE LOWEST TANK Q, THEN EVERY BAND AT BOTH FINE ENDS
    settings = [Setting(band, fine, 0) for band in range(BANDS) for fine in (0, FINE_UNITS)]
    points, stresses, log, cpu_bands = sweep(corner, "bands", settings, [WINDOW] * len(settings), startup=True)
    bands_wall = time.time() - started
    gm, growth, f_start, amplitude_start, build_up = startup_figures(corner, log)
    margin = startup_margin(gm, growth, f_start)
    print(f"# start-up at band 0, fine 0: {f_start / 1e9:.4f} GHz, growth {growth / 1e9:.3f} per ns, "
          f"settled at {amplitude_start:.3f} V")
    print(f"gm_ms = {gm * 1e3:.2f}")
    print(f"startup_margin = {margin:.2f}")
    print(f"startup_ns = {build_up * 1e9:.2f}")

    low = [point.frequency for point in points if point.setting.fine == 0]
    high = [point.frequency for point in points if point.setting.fine == FINE_UNITS]
    for band in range(BANDS):
        print(f"# band {band}: {low[band] / 1e9:.5f} to {high[band] / 1e9:.5f} GHz, "
              f"{points[2 * band].amplitude:.3f} and {points[2 * band + 1].amplitude:.3f} V")
    tuning = band_table(low, high)
    worst_band = int(np.argmax(np.asarray(high) - np.asarray(low)))
    band, code = nearest_band(low, high)
    code = min(FINE_UNITS - GROUP, max(GROUP, GROUP * round(code / GROUP)))

    # CODE SWEEP AT THE WORST BAND, DITHER NEAR 2.4 GHZ
    sweep_settings = [Setting(worst_band, fine, 0) for fine in SWEEP_CODES[1:-1]]
    dither_settings = [Setting(band, code, dither) for dither in (0, 2)]
    windows = [WINDOW] * len(sweep_settings) + [DITHER_WINDOW] * len(dither_settings)
    found, more_stress, _, cpu_fine = sweep(corner, "fine", sweep_settings + dither_settings, windows)
    for name, value in more_stress.items():
        stresses[name] = max(stresses.get(name, 0.0), value)
    codes_found = found[:len(sweep_settings)]
    sweep_f = [low[worst_band]] + [point.frequency for point in codes_found] + [high[worst_band]]
    for code_point in codes_found:
        print(f"# band {worst_band} fine {code_point.setting.fine}: {code_point.frequency / 1e9:.5f} GHz")
    dither = found[len(sweep_settings):]
    for point in dither:
        print(f"# band {band} fine {code} dither {point.setting.dither}: {point.frequency / 1e9:.6f} GHz, "
              f"{point.amplitude:.3f} V, {point.current * 1e3:.3f} mA")
    dither_step = (dither[1].frequency - dither[0].frequency) / 2
    fine_step, fine_where = largest_fine_step(low, high, SWEEP_CODES, sweep_f)
    _, residual = sweep_slope(SWEEP_CODES, sweep_f)
    steps = np.diff(sweep_f)

    # FIGURES
    print(f"fmin_ghz = {tuning.fmin / 1e9:.4f}")
    print(f"fmax_ghz = {tuning.fmax / 1e9:.4f}")
    print(f"# smallest overlap between bands {tuning.overlap_band} and {tuning.overlap_band + 1}")
    print(f"overlap_pct = {tuning.overlap_pct:.1f}")
    print(f"# largest fine step from the {fine_where}; the sweep at band {worst_band} lies within "
          f"{residual / 1e3:.0f} kHz of its fitted law")
    print(f"fine_step_khz = {fine_step / 1e3:.1f}")
    print(f"# smallest fine span at band {tuning.span_band}")
    print(f"fine_span_steps = {tuning.span_steps:.3f}")
    print(f"band_step_mhz = {tuning.band_step / 1e6:.2f}")
    print(f"monotonic = {int(tuning.monotonic and np.all(steps > 0))}")
    print(f"band_2g4 = {band}")
    print(f"fine_2g4 = {code}")
    print(f"fine_step_2g4_khz = {(high[band] - low[band]) / FINE_UNITS / 1e3:.1f}")
    print(f"search_residual_steps = {search_residual(low, high, band):.1f}")
    print(f"dither_step_khz = {dither_step / 1e3:.1f}")
    print(f"dither_ratio = {dither_step / ((high[band] - low[band]) / FINE_UNITS):.3f}")
    amplitudes = [point.amplitude for point in points]
    print(f"amplitude_v = {dither[0].amplitude:.3f}")
    print(f"amplitude_min_v = {min(amplitudes):.3f}")
    print(f"amplitude_max_v = {max(amplitudes):.3f}")
    print(f"current_ma = {dither[0].current * 1e3:.3f}")
    print(f"power_mw = {dither[0].current * corner.vdd * 1e3:.2f}")
    rise, fall, duty = dither[0].buffer_edges
    print(f"outbuf_power_mw = {dither[0].buffer_current * corner.vdd * 1e3:.2f}")
    print(f"outbuf_rise_ps = {rise * 1e12:.1f}")
    print(f"outbuf_fall_ps = {fall * 1e12:.1f}")
    print(f"outbuf_duty_pct = {duty * 100:.2f}")
    duties = [point.buffer_edges[2] for point in points + found]
    print(f"# output buffer duty cycle over every run: {min(duties) * 100:.2f} to {max(duties) * 100:.2f}%")
    own = {name: value for name, value in stresses.items() if not name.startswith("xinj.")}
    worst = max(own, key=own.get)
    every = max(stresses, key=stresses.get)
    print(f"# oxide set by {every}: {stresses[every]:.3f} V; of the DCO and output buffer, {worst}: {own[worst]:.3f} V")
    groups = {}
    for name, value in stresses.items():
        group = name.rsplit(".", 1)[0] if name.startswith(("xcoarse", "xfine")) else name
        group = group.split(".xu")[0].split(".xd")[0]
        groups[group] = max(groups.get(group, 0.0), value)
    print("# oxide by device: " + ", ".join(f"{name} {value:.3f}" for name, value in groups.items()))
    print(f"oxide_max_v = {stresses[every]:.3f}")
    print(f"oxide_injbuf_v = {max(value for name, value in stresses.items() if name.startswith('xinj.')):.3f}")
    wall = time.time() - started
    print(f"# CPU of the bands decks {', '.join(f'{cpu:.0f}' for cpu in cpu_bands)} s in {bands_wall:.0f} s, "
          f"of the fine decks {', '.join(f'{cpu:.0f}' for cpu in cpu_fine)} s in {wall - bands_wall:.0f} s")
    print(f"cpu_s = {sum(cpu_bands) + sum(cpu_fine):.1f}")
    print(f"# wall {wall:.0f} s")


MODES = {(): main, ("--fine-step",): fine_step_main}

if __name__ == "__main__":
    mode = MODES.get(tuple(sys.argv[1:]))
    if mode is None:
        print(f"dco: unknown arguments {sys.argv[1:]}; give none, or --fine-step", file=sys.stderr)
        sys.exit(2)
    try:
        mode()
    except (SimulationError, measure.MeasurementError, FileNotFoundError) as error:
        print(f"dco: {error}", file=sys.stderr)
        sys.exit(1)

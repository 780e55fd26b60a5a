import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from measure import MeasurementError  # noqa: E402
from spice import SimulationError  # noqa: E402

F_TARGET = 2.4e9
TRIM_BITS = 6


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def code_lines(names, levels, vdd):
    return "\n".join(f"v{name} {name} 0 {vdd * level}" for name, level in zip(names, levels))


# TRIM
# Two cheap runs in place of a walk through the codes, because the regulator
# takes longer to settle than a walk can give each code. First the ring and its
# injection buffer, injected at 2.4 GHz with the tank's swing, run from a slow
# supply ramp, which gives the window of vreg in which they divide by three and
# the current they draw there. Then the regulator's operating point at every
# code, loaded by that current, picks the code nearest the middle of the window.
# Both runs set a code up for the main run and measure nothing that it reports.

RAMP_FROM = 0.7
RAMP_TO = 1.7
RAMP_TIME = 400e-9
RAMP_HOLD = 10e-9
RAMP_WINDOW = 10e-9
TANK_SWING = 0.55


@dataclass
class Trim:
    code: int
    vreg: float
    window: tuple
    law: list
    cpu: float


def ring_window(corner):
    rows, cpu = ring_sweep(corner)
    return lock_window([row[:3] for row in rows]), cpu


def ring_sweep(corner):
    """(vreg, current, divides by three, phase of d3 behind the injection)
    for each window of the supply ramp, in rising vreg, and the CPU."""
    t, wave, cpu = ring_waves(corner)
    return ring_table(t, wave, corner.vdd), cpu


def ring_waves(corner):
    """Time, the ramp run's d3, ring node, vreg and ring current, and the CPU."""
    stop = RAMP_HOLD + RAMP_TIME
    deck = f"""pecsamp trim: ring window against its supply at {corner.name}
.include {corner.header}
.include {corner.netlist}

* SUPPLIES
vdd vdd 0 {corner.vdd}
vramp vreg 0 pwl(0 {RAMP_FROM} {RAMP_HOLD:.4e} {RAMP_FROM} {stop:.4e} {RAMP_TO})

* TANK AT 2.4 GHZ
* through half the tank's parallel resistance
vtp tps 0 sin({corner.vdd} {TANK_SWING} {F_TARGET})
vtn tns 0 sin({corner.vdd} {-TANK_SWING} {F_TARGET})
rtp tps tp 140
rtn tns tn 140

* RING
xinj vreg 0 tp tn inj injbuf
xdiv3 vreg vdd 0 inj d3 div3
xdiv4 vdd 0 d3 ph0 ph1 0 tspc_div4
cw_inj inj 0 2f
cw_d3 d3 0 3f
cw_ph0 ph0 0 4f

.control
set num_threads=1
option method=trap
tran 8p {stop * 1e9:.1f}n 0 8p
let iring = -i(vramp)
wrdata ring.txt v(d3) v(xdiv3.n1) v(vreg) iring
echo deck done
.endc
.end
"""
    _, cpu = spice.run(deck, "ring", corner.work)
    t, wave = measure.read_wrdata(corner.work / "ring.txt", ["d3", "ring", "vreg", "iring"])
    return t, wave, cpu


def ramp_windows(t):
    """Masks of the ramp's windows, half a window apart."""
    for end in np.arange(RAMP_HOLD + RAMP_WINDOW, t[-1] + 1e-12, RAMP_WINDOW / 2):
        yield (t > end - RAMP_WINDOW) & (t <= end)


def ring_table(t, wave, vdd):
    table = []
    for inside in ramp_windows(t):
        vreg = float(np.mean(wave["vreg"][inside]))
        current = float(np.mean(wave["iring"][inside]))
        # the lock phase follows the ramp, which moves the mean period by up to 0.5%
        ok = divides_by_three(t[inside], wave["d3"][inside], wave["ring"][inside], vdd, vreg, F_TARGET,
                              periods=6, tolerance=1e-2)
        edges = measure.crossings(t[inside], wave["d3"][inside], vdd / 2, "rise")
        table.append((vreg, current, ok, edge_phase(edges, 1 / F_TARGET)))
    return table


# LOWEST RUNNING CODE
# d3 counts as toggling in a window with at least half the rising edges that
# 800 MHz gives there.

TOGGLE_SHARE = 0.5


def toggle_rows(t, wave, vdd):
    """(vreg, d3 toggles) for each window of the supply ramp."""
    least = TOGGLE_SHARE * RAMP_WINDOW * F_TARGET / 3
    rows = []
    for inside in ramp_windows(t):
        edges = measure.crossings(t[inside], wave["d3"][inside], vdd / 2, "rise")
        rows.append((float(np.mean(wave["vreg"][inside])), len(edges) >= least))
    return rows


def toggle_floor(rows, low):
    """Lowest vreg from which d3 toggles in every window up to the lock
    window's lower edge low, from (vreg, toggles) rows in rising vreg, and
    whether that run reaches down to the ramp's start, where the floor is
    only a bound."""
    levels = [vreg for vreg, _ in rows]
    if any(after <= before for before, after in zip(levels, levels[1:])):
        raise MeasurementError("the ring supply does not rise through the ramp")
    below = [index for index, level in enumerate(levels) if level <= low]
    if not below:
        raise MeasurementError(f"no window of the ramp lies at or below {low:.3f} V")
    index = below[-1]
    if not rows[index][1]:
        raise MeasurementError(f"d3 does not toggle at {levels[index]:.3f} V, where the ring divides by three")
    while index > 0 and rows[index - 1][1]:
        index -= 1
    return levels[index], index == 0


def lowest_code(law, level):
    """First code whose settled vreg reaches level, or 0 when every code does."""
    for code, vreg in enumerate(law):
        if vreg >= level:
            return code
    raise MeasurementError(f"no trim code reaches {level:.3f} V (code {len(law) - 1} gives {law[-1]:.3f} V)")


def window_codes(law, low, high):
    """First and last code of the longest run of codes whose settled vreg
    lies in the ring's window."""
    run = measure.longest_run(list(range(len(law))), [low <= vreg <= high for vreg in law])
    if run is None:
        raise MeasurementError(f"no trim code sets vreg between {low:.3f} and {high:.3f} V")
    return run


def edge_phase(edges, period):
    """Mean phase of the edges against a clock of the given period, in radians."""
    if len(edges) == 0:
        return math.nan
    return float(np.angle(np.mean(np.exp(2j * math.pi * np.asarray(edges) / period))))


def delay_per_volt(rows, low, high, period=1 / F_TARGET):
    """Slope of d3's delay behind the injection against the ring's supply,
    from (vreg, phase) rows, over the windows from low to high."""
    inside = [(vreg, phase) for vreg, phase in rows if low <= vreg <= high]
    if len(inside) < 3 or not all(math.isfinite(phase) for _, phase in inside):
        raise MeasurementError(f"{len(inside)} windows with a phase between {low:.3f} and {high:.3f} V, "
                               f"too few for the ring's delay against its supply")
    delays = np.unwrap([phase for _, phase in inside]) / (2 * math.pi) * period
    return float(np.polyfit([vreg for vreg, _ in inside], delays, 1)[0])


def lock_window(table):
    """Lowest and highest supply of the longest run of windows that divide by
    three, and the current drawn at its middle, from (vreg, current, divides)
    rows in rising vreg. A run that reaches either end of the ramp fails,
    because the window may go on beyond it."""
    if not table:
        raise MeasurementError("the ring run gave no windows")
    levels = [vreg for vreg, _, _ in table]
    if any(after <= before for before, after in zip(levels, levels[1:])):
        raise MeasurementError("the ring supply does not rise through the ramp")
    run = measure.longest_run(list(range(len(table))), [ok for _, _, ok in table])
    if run is None:
        raise MeasurementError("the ring divides by three nowhere on the supply ramp")
    if run[0] == 0 or run[1] == len(table) - 1:
        raise MeasurementError(f"the ring divides by three up to an end of the ramp "
                               f"({levels[run[0]]:.3f} to {levels[run[1]]:.3f} V)")
    low, high = levels[run[0]], levels[run[1]]
    middle = min(range(run[0], run[1] + 1), key=lambda index: abs(levels[index] - (low + high) / 2))
    return low, high, table[middle][1]


def trim_law(corner, current, target):
    """Regulator output at every code, loaded by the ring's current at the
    target supply, from one operating point a code."""
    load = target / current
    steps = []
    for code in range(2 ** TRIM_BITS):
        steps += [f"alter @vtrim{bit}[dc] = {corner.vdd * level}"
                  for bit, level in enumerate(bits(code, TRIM_BITS))]
        steps += ["op", "let level = v(vreg)", f"echo code {code} $&level >> law.txt"]
    deck = f"""pecsamp trim: regulator law at {corner.name}
.include {corner.header}
.include {corner.netlist}

* SUPPLIES AND TRIM
vdd vdd 0 {corner.vdd}
ven en 0 {corner.vdd}
{code_lines([f"trim{bit}" for bit in range(TRIM_BITS)], [0] * TRIM_BITS, corner.vdd)}

* REGULATOR WITH THE RING'S LOAD
xbias vdd 0 en vbn vref bias
xldo vdd 0 en vbn vref trim0 trim1 trim2 trim3 trim4 trim5 vreg ldo
rload vreg 0 {load:.1f}

.control
set num_threads=1
{chr(10).join(steps)}
echo deck done
.endc
.end
"""
    # ngspice's notes on stderr can split a printed line, so the levels go to a file
    table = corner.work / "law.txt"
    if table.exists():
        table.unlink()
    _, cpu = spice.run(deck, "law", corner.work)
    return read_law(table.read_text()), cpu


def read_law(text):
    """Regulator output by code from the law run's lines 'code N vreg'."""
    law = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) != 3 or words[0] != "code" or not words[1].isdigit():
            raise MeasurementError(f"law line {number}: {line!r} is not 'code N vreg'")
        try:
            level = float(words[2])
        except ValueError:
            level = math.nan
        if not math.isfinite(level):
            raise MeasurementError(f"law line {number}: vreg {words[2]!r} is not a number")
        law[int(words[1])] = level
    if sorted(law) != list(range(2 ** TRIM_BITS)):
        missing = sorted(set(range(2 ** TRIM_BITS)) - set(law))
        raise MeasurementError(f"the regulator law lacks codes {missing[:8]}")
    return [law[code] for code in range(2 ** TRIM_BITS)]


def trim_search(corner):
    (low, high, current), cpu_ring = ring_window(corner)
    law, cpu_law = trim_law(corner, current, (low + high) / 2)
    code = choose_code(law, low, high)
    return Trim(code, law[code], (low, high), law, cpu_ring + cpu_law)


def choose_code(law, low, high):
    """The code whose settled vreg lies nearest the middle of the ring's
    window, which must come within a quarter of the window's width."""
    target = (low + high) / 2
    code = int(np.argmin(np.abs(np.array(law) - target)))
    if abs(law[code] - target) > (high - low) / 4:
        raise SimulationError(f"no trim code comes within a quarter of the ring's window of {target:.3f} V "
                              f"(nearest: code {code} at {law[code]:.3f} V)")
    return code


def divides_by_three(t, d3, ring, vdd, vreg, f_input, periods=8, tolerance=3e-3):
    """Both the restored output and the ring node itself, because the level
    restorer can drop every other cycle of a ring that runs at two thirds of
    the input."""
    rate = f_input / 3
    d3_edges = measure.crossings(t, d3, vdd / 2, "rise")
    ring_edges = measure.crossings(t, ring, vreg / 2, "rise")
    return (measure.divides_by(d3_edges, rate, tolerance, 0.03, periods)
            and measure.divides_by(ring_edges, rate, tolerance, 0.03, periods))

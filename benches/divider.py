import os
import re
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from spice import SimulationError  # noqa: E402

F_TARGET = 2.4e9
TRIM_BITS = 6
CODES = 2 ** TRIM_BITS
TANK_SWING = 0.55           # V peak on each tank node
SOURCE_RES = 140            # about half the tank's parallel resistance
STEPS_PER_CYCLE = 17        # of the input, so 51 a cycle of the ring

# coarse pass, upwards as the logic's first pass
COARSE_CODES = list(range(0, CODES, 4)) + [CODES - 1]
COARSE_FIRST = 60e-9        # regulator start-up
COARSE_SEGMENT = 20e-9

# fine pass, upwards one code at a time
FINE_FIRST = 60e-9          # from the operating point of a stopped ring
FINE_SEGMENT = 30e-9          # the regulator settles from a glitch at a multi-bit step
LAG = 4                     # codes the coarse pass's supply may trail its code
REACH = 8                   # codes the plateau often runs on above the coarse one
BEYOND = 2                  # failing codes past each plateau end
EXTENSION = 8               # codes added above the fine pass in one run

# lock tests at one code, each from the operating point of a stopped ring
TEST_SETTLE = 60e-9
TEST_PERIODS = 8
FIRST_STEP = 0.05           # the row's own limits
EDGE_STEP = 0.05
OUTWARD_STEPS = 2
BISECTIONS = 1

# operating point of the bias, about 0.6 V, and the searches tried in turn
VREF_START = (0.45, 0.75)
OPERATING_POINT = ("noopiter gminsteps=20", "gminsteps=40", "noopiter")

# other temperature ends
TEMPERATURES = (-40.0, 125.0)

# lock verdict on a window of edges
JUDGE = 10e-9
JUDGED_PERIODS = 6
RATE_TOLERANCE = 2e-3
D3_TOLERANCE = 0.02         # the restorer delay follows a moving vreg
INTERVAL_SPREAD = 0.03
ISLAND_TOLERANCE = 0.01     # held at 2/3 it runs up to 0.2% off over a window
ISLAND_SPREAD = 0.25        # and its intervals alternate by 11 to 13%
SWING_LOW = 0.4             # of vreg, a ring cycle must pass below this
SWING_HIGH = 0.6            # and above this

RING_DEVICES = ("xdn1", "xdn2", "xdn3")


def bits(value, count=TRIM_BITS):
    return [(value >> index) & 1 for index in range(count)]


# CLASSIFICATION

def ring_state(ring_edges, d3_edges, f_in, periods=JUDGED_PERIODS):
    """What the divider does in one window: 'third' when the ring node and d3
    both run at f_in/3, 'island' when the ring node runs at 2*f_in/3 (the
    restorer can still give d3 at f_in/3 then), otherwise 'none'."""
    if f_in <= 0:
        raise measure.MeasurementError(f"input frequency must be positive, got {f_in}")
    third = f_in / 3
    ring_third = measure.divides_by(ring_edges, third, RATE_TOLERANCE, INTERVAL_SPREAD, periods)
    d3_third = measure.divides_by(d3_edges, third, D3_TOLERANCE, INTERVAL_SPREAD, periods)
    if ring_third and d3_third:
        return "third"
    if measure.divides_by(ring_edges, 2 * third, ISLAND_TOLERANCE, ISLAND_SPREAD, 2 * periods):
        return "island"
    return "none"


def full_swing_rises(t, v, low, high):
    """Rising crossings of the middle of low and high, each counted only on a
    swing that came from below low and goes on above high. Near the lower end
    of the plateau the ring node carries a shoulder between 0.46 and 0.58 of
    vreg, which crosses the middle once more a cycle and made a ring that
    divides by three look like one at two thirds of the input."""
    if not low < high:
        raise measure.MeasurementError(f"the low level must lie below the high one, got {low} and {high}")
    middle = (low + high) / 2
    measure.crossings(t, v, middle, "rise")     # checks the samples
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    rises = []
    armed, candidate = False, None
    for index in range(1, v.size):
        if v[index] <= low:
            armed, candidate = True, None
            continue
        if armed and v[index - 1] < middle <= v[index]:
            fraction = (middle - v[index - 1]) / (v[index] - v[index - 1])
            candidate = t[index - 1] + fraction * (t[index] - t[index - 1])
        if armed and candidate is not None and v[index] >= high:
            rises.append(candidate)
            armed, candidate = False, None
    return np.array(rises)


def lock_edge(test, good, first, step, bisections, steps_max=6):
    """Edge of the lock range beyond `good`, a point known to lock. The first
    test is at good*(1 + first), then each step is the relative `step` until a
    test fails, and the last locked and first failed points are bisected.
    Returns (last locked, first failed or None, tests). Islands beyond the
    first failure are never reached."""
    if first == 0 or step == 0 or first * step < 0 or bisections < 0:
        raise measure.MeasurementError(f"steps must be nonzero and of one sign, bisections at least 0: "
                                       f"{first}, {step}, {bisections}")
    tried = []
    bad = None
    point = good * (1 + first)
    for _ in range(steps_max):
        locked = test(point)
        tried.append((point, locked))
        if not locked:
            bad = point
            break
        good = point
        point = point * (1 + step)
    if bad is None:
        return good, None, tried
    for _ in range(bisections):
        middle = (good + bad) / 2
        locked = test(middle)
        tried.append((middle, locked))
        if locked:
            good = middle
        else:
            bad = middle
    return good, bad, tried


# DECKS

@dataclass(frozen=True)
class Setup:
    corner: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    work: Path
    sample: bool


def trim_sources(codes, starts, vdd):
    """PWL trim lines stepping from one code to the next with 50 ps edges."""
    lines = []
    for bit in range(TRIM_BITS):
        points = [f"0 {vdd * bits(codes[0])[bit]}"]
        for before, after, start in zip(codes, codes[1:], starts[1:]):
            old, new = bits(before)[bit], bits(after)[bit]
            if old != new:
                points += [f"{start:.5e} {vdd * old}", f"{start + 50e-12:.5e} {vdd * new}"]
        lines.append(f"vtrim{bit} trim{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def deck(setup, name, codes, starts, stop, f_in, temp=None, search=OPERATING_POINT[0]):
    """Every run has the same elements in the same order, so a mismatch
    sample draws the same devices in each."""
    step = 1 / (STEPS_PER_CYCLE * f_in)
    temperature = "" if temp is None else f"option temp={temp}"
    probes = " ".join(f"@m.xdiv3.{device}.msky130_fd_pr__nfet_01v8_lvt[delvto]" for device in RING_DEVICES)
    return f"""divider bench {name} at {setup.corner}
.include {setup.header}
.include {setup.netlist}

* SUPPLIES AND TRIM
vdd vdd 0 {setup.vdd}
ven en 0 {setup.vdd}
{trim_sources(codes, starts, setup.vdd)}

* TANK
vtp tps 0 sin({setup.vdd} {TANK_SWING} {f_in:.6e})
vtn tns 0 sin({setup.vdd} {-TANK_SWING} {f_in:.6e})
rtp tps tp {SOURCE_RES}
rtn tns tn {SOURCE_RES}

* DIVIDER CHAIN
xbias vdd 0 en vbn vref bias
xldo vdd 0 en vbn vref trim0 trim1 trim2 trim3 trim4 trim5 vreg ldo
xinj vreg 0 tp tn inj injbuf
xdiv3 vreg vdd 0 inj d3 div3
xdiv4 vdd 0 d3 ph0 ph1 rst tspc_div4

* WIRES AND NEXT STAGES
* ph0 carries the tspc_div2 clock input, ph1 a logic input
cw_inj inj 0 2f
cw_d3 d3 0 3f
cw_ph0 ph0 0 4f
cdiv2_ph0 ph0 0 4.5f
clogic_ph0 ph0 0 5f
clogic_ph1 ph1 0 5f

* OPERATING POINT
* At many codes the default search ends in a false solution with vref near
* 1.2 V and the regulator's feedback tap at 0 V, from which the reference
* filter would take microseconds to recover. Holding tspc_div4 in reset and
* the nodeset help, the first point of every run is checked, and a run that
* starts wrong is repeated with another search. The transient search that
* ngspice tries last is cut to 2 ns, because its default 10 us ran past the
* bench's time-out in a mismatch sample. optran must come before the option
* line, or it turns the stepped gmin search back into the dynamic one.
vrst rst 0 pwl(0 {setup.vdd} 1n {setup.vdd} 1.1n 0)
.nodeset v(vref)=0.6 v(vreg)=1.0

.control
set num_threads=1
option method=trap
optran 0 1 1 100p 2n 0
option {search}
option bypass=1
{temperature}
tran {step:.4e} {stop:.5e} 0 {step:.4e}
wrdata {name}.txt v(d3) v(xdiv3.n1) v(vreg) v(vref)
print {probes}
echo deck done
.endc
.end
"""


# a matrix that is singular while source stepping scales the supplies, with a
# completed search after it, leaves a sound operating point
STEPPING = re.compile(r"Starting source stepping.*?Source stepping completed", re.DOTALL)

# a failed search, which the finished log would be refused for
FAILED_SEARCH = re.compile(r"singular matrix.*?source stepping failed", re.DOTALL | re.IGNORECASE)

# vref in the initial transient solution
START_VREF = re.compile(r"Initial Transient Solution.*?^vref\s+(\S+)\s*$", re.DOTALL | re.MULTILINE)


class StartError(SimulationError):
    pass


class OperatingPointError(SimulationError):
    pass


def accepted_log(text):
    """A log that the shared runner refused only for a singular matrix met
    inside a completed source-stepping search, with the deck finished."""
    if "deck done" not in text:
        return False
    outside = STEPPING.sub("", text)
    return spice.FATAL.search(outside) is None


def early_failure(log):
    """Why a run that is still going will be refused, or None."""
    if FAILED_SEARCH.search(log):
        return OperatingPointError("the operating-point search failed")
    start = START_VREF.search(log)
    if start and not VREF_START[0] < float(start.group(1)) < VREF_START[1]:
        return StartError(f"vref starts at {float(start.group(1)):.3f} V, a false operating point")
    return None


def run_ngspice(text, name, work):
    """Log of one ngspice run. A search that failed or found the false
    solution shows in the log within a second or two, and the run is ended
    there, so that a mismatch sample does not spend a whole staircase on each
    search that fails."""
    return spice.run(text, name, work, watch=early_failure)[0]


def run_deck(text, name, work):
    """Log of one run. A failed operating-point search raises
    OperatingPointError, so that the run can be tried with another search."""
    try:
        log = run_ngspice(text, name, work)
    except (OperatingPointError, StartError):
        raise
    except SimulationError as error:
        log = (Path(work) / f"{name}.log").read_text(errors="replace")
        if "singular matrix" not in str(error):
            raise
        if not accepted_log(log):
            raise OperatingPointError(str(error)) from error
    return log


def read_run(setup, name, log):
    t, wave = measure.read_wrdata(setup.work / f"{name}.txt", ["d3", "ring", "vreg", "vref"])
    if not VREF_START[0] < wave["vref"][0] < VREF_START[1]:
        raise StartError(f"{name}: vref starts at {wave['vref'][0]:.3f} V, a false operating point")
    shifts = []
    for device in RING_DEVICES:
        key = f"@m.xdiv3.{device}.msky130_fd_pr__nfet_01v8_lvt[delvto] ="
        lines = [line for line in log.splitlines() if line.strip().lower().startswith(key)]
        if len(lines) != 1:
            raise SimulationError(f"{name}: the threshold shift of {device} was not printed once")
        shifts.append(float(lines[0].split("=")[1]))
    return t, wave, tuple(shifts)


def window(t, wave, start, stop, vdd):
    """Edges of d3 and the ring node and the mean ring supply in start..stop."""
    inside = (t > start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError(f"no samples between {start:.3e} and {stop:.3e} s")
    vreg = float(np.mean(wave["vreg"][inside]))
    ring = full_swing_rises(t[inside], wave["ring"][inside], SWING_LOW * vreg, SWING_HIGH * vreg)
    d3 = measure.crossings(t[inside], wave["d3"][inside], vdd / 2, "rise")
    return ring, d3, vreg


class Bench:
    def __init__(self, setup):
        self.setup = setup
        self.cpu = 0.0
        self.runs = 0
        self.shifts = None
        self.table = {}             # code: (vreg, state), the last pass wins
        self.walked = set()         # codes judged in a one-code walk
        self.search = OPERATING_POINT[0]

    def simulate(self, name, codes, starts, stop, f_in, temp=None):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        failure = None

        # the search that worked last goes first
        searches = sorted(OPERATING_POINT, key=lambda search: search != self.search)
        for search in searches:
            self.runs += 1
            text = deck(self.setup, name, codes, starts, stop, f_in, temp, search)
            try:
                t, wave, shifts = read_run(self.setup, name, run_deck(text, name, self.setup.work))
                self.search = search
                break
            except (StartError, OperatingPointError) as error:
                failure = error
        else:
            raise failure
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

        # every run of a sample must see the same devices
        if self.shifts is None:
            self.shifts = shifts
        elif shifts != self.shifts:
            raise SimulationError(f"{name}: ring threshold shifts {shifts} differ from the first run's {self.shifts}")
        return t, wave

    def staircase(self, name, codes, durations):
        """One transient through the codes at 2.4 GHz, each held for its
        duration and judged over the end of it, so the regulator carries the
        running ring from one code to the next."""
        starts = list(np.cumsum([0.0] + durations[:-1]))
        stop = starts[-1] + durations[-1]
        t, wave = self.simulate(name, codes, starts, stop, F_TARGET)
        rows = []
        for code, begin, duration in zip(codes, starts, durations):
            ring, d3, vreg = window(t, wave, begin + duration - JUDGE, begin + duration, self.setup.vdd)
            state = ring_state(ring, d3, F_TARGET)
            rows.append((code, vreg, state))
            self.table[code] = (vreg, state)
        return rows

    def walk(self, name, codes):
        durations = [FINE_FIRST] + [FINE_SEGMENT] * (len(codes) - 1)
        self.walked.update(codes)
        return self.staircase(name, codes, durations)

    def fine(self, low, high):
        """One code at a time upwards, as the logic's first pass, with more
        codes below or above while either of the BEYOND codes at an end still
        divides."""
        rows = self.walk("fine", list(range(low, high + 1)))
        extension = 0
        while low > 0 and any(state == "third" for _, _, state in rows[:BEYOND]):
            first = max(low - 4, 0)
            rows = self.walk(f"lower{extension}", list(range(first, low))) + rows
            low = first
            extension += 1
        while high < CODES - 1 and any(state == "third" for _, _, state in rows[-BEYOND:]):
            last = min(high + EXTENSION, CODES - 1)
            rows = rows[:-1] + self.walk(f"extend{extension}", list(range(high, last + 1)))
            high = last
            extension += 1
        return rows

    def locks(self, code, f_in, temp=None, name=None):
        """One start at a fixed code: locked when the ring node and d3 both run
        at f_in/3 over the last periods."""
        span = TEST_PERIODS * 3 / f_in
        stop = TEST_SETTLE + span
        name = name or f"lock{self.runs}"
        t, wave = self.simulate(name, [code], [0.0], stop, f_in, temp)
        ring, d3, _ = window(t, wave, stop - span, stop, self.setup.vdd)
        state = ring_state(ring, d3, f_in, periods=TEST_PERIODS - 2)
        where = "" if temp is None else f" at {temp:g} C"
        print(f"# code {code}, {f_in / 1e9:.4f} GHz{where}: {state}")
        return state == "third"


def setup_from_environment():
    corner = spice.Corner.from_environment()
    return Setup(corner.name, corner.vdd, corner.temp, corner.header, corner.netlist,
                 corner.work, bool(os.environ.get("SIGNOFF_SEED", "")))


def coarse_plateau(rows):
    codes = [code for code, _, _ in rows]
    states = [state for _, _, state in rows]
    run = measure.longest_run(list(range(len(codes))), [state == "third" for state in states])
    if run is None:
        return None
    return codes[run[0]], codes[run[1]], codes[(run[0] + run[1]) // 2]


def island_walk(table, walked):
    """Codes of a one-code walk across the island codes that no such walk has
    judged yet, starting LAG + 3 codes below the first, or an empty list."""
    islands = sorted(code for code, (_, state) in table.items() if state == "island" and code not in walked)
    if not islands:
        return []
    return list(range(max(islands[0] - LAG - 3, 0), min(islands[-1] + 3, CODES - 1) + 1))


def main():
    started = time.time()
    setup = setup_from_environment()
    bench = Bench(setup)

    # COARSE PASS
    rows = bench.staircase("coarse", COARSE_CODES, [COARSE_FIRST] + [COARSE_SEGMENT] * (len(COARSE_CODES) - 1))
    spread = max(bench.shifts) - min(bench.shifts)
    print(f"ring_vth_spread_mv = {spread * 1e3:.3f}")
    if setup.sample and spread == 0:
        raise SimulationError("a mismatch sample ran with identical ring devices")
    found = coarse_plateau(rows)
    if found is None:
        # a plateau of three codes can fall between coarse codes
        shifted = [code + 2 for code in COARSE_CODES[:-1] if code + 2 < CODES]
        rows = bench.staircase("coarse2", shifted, [COARSE_FIRST] + [COARSE_SEGMENT] * (len(shifted) - 1))
        found = coarse_plateau(rows)

    # FINE PASS
    # The regulator trails a fast staircase, so the plateau can start up to LAG
    # codes below where the coarse pass saw it. After a four-code step the ring
    # often fails to lock where a one-code walk holds it, so the plateau usually
    # ends well above the coarse one, by ten codes at ss.
    if found is not None:
        low, high, _ = found
        walked = bench.fine(max(low - 4 - LAG - BEYOND, 0), min(high + REACH + BEYOND, CODES - 1))

    # ISLAND
    # Only island codes that no one-code walk has judged yet are walked again.
    # A sample leaves the island out, because no row reads it there.
    if not setup.sample:
        codes = island_walk(bench.table, bench.walked)
        if codes:
            bench.walk("island", codes)
    for code in sorted(bench.table):
        vreg, state = bench.table[code]
        print(f"# trim {code}: vreg {vreg:.4f} V, {state}")
    if not setup.sample:
        print(f"island_codes = {sum(state == 'island' for _, state in bench.table.values())}")

    if found is None:
        print("# no trim code divides 2.4 GHz by three")
        print(f"runs = {bench.runs}")
        print(f"cpu_s = {bench.cpu:.1f}")
        return
    plateau = measure.longest_run([code for code, _, _ in walked], [state == "third" for _, _, state in walked])
    if plateau is None:
        raise SimulationError("no code divided by three in the fine pass")
    code = (plateau[0] + plateau[1]) // 2
    vreg = next(value for known, value, _ in walked if known == code)
    print(f"trim_code = {code}")
    print(f"plateau_low = {plateau[0]}")
    print(f"plateau_high = {plateau[1]}")
    print(f"plateau_below = {code - plateau[0]}")
    print(f"plateau_above = {plateau[1] - code}")
    print(f"range_below = {code}")
    print(f"range_above = {CODES - 1 - code}")
    print(f"vreg_v = {vreg:.4f}")

    # LOCK RANGE AT THE TRIM CODE
    def test(f_in):
        return bench.locks(code, f_in)

    low, low_failed, _ = lock_edge(test, F_TARGET, -FIRST_STEP, -EDGE_STEP, BISECTIONS, OUTWARD_STEPS)
    high, high_failed, _ = lock_edge(test, F_TARGET, FIRST_STEP, EDGE_STEP, BISECTIONS, OUTWARD_STEPS)
    print(f"lock_low_ghz = {low / 1e9:.4f}")
    print(f"lock_high_ghz = {high / 1e9:.4f}")
    for name, failed in (("low", low_failed), ("high", high_failed)):
        if failed is None:
            print(f"# the {name} edge was still locked at the last outward step")

    # OTHER TEMPERATURE END
    if not setup.sample:
        ends = [temp for temp in TEMPERATURES if setup.corner == "tt" or temp != setup.temp]
        hold = [bench.locks(code, F_TARGET, temp, f"drift{temp:+.0f}") for temp in ends]
        print(f"drift_hold = {int(all(hold))}")

    print(f"runs = {bench.runs}")
    print(f"cpu_s = {bench.cpu:.1f}")
    print(f"# wall {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError, FileNotFoundError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)

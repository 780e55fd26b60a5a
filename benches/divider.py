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
import trim  # noqa: E402
from spice import SimulationError  # noqa: E402

F_TARGET = 2.4e9
TRIM_BITS = 6
CODES = 2 ** TRIM_BITS
TANK_SWING = 0.55           # V peak on each tank node
SOURCE_RES = 140            # about half the tank's parallel resistance
STEPS_PER_CYCLE = 17        # of the input, so 51 a cycle of the ring

# lock tests, each from the operating point of a stopped ring
TEST_SETTLE = 60e-9
TEST_PERIODS = 8
# The regulator takes about 150 ns to recover from the dip as the ring starts (25 mV
# at ss), so a run on the regulator is judged only after it.
REGULATOR_SETTLE = 200e-9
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
RATE_TOLERANCE = 2e-3
D3_TOLERANCE = 0.02         # the restorer delay follows a moving vreg
INTERVAL_SPREAD = 0.03
ISLAND_TOLERANCE = 0.01     # held at 2/3 it runs up to 0.2% off over a window
ISLAND_SPREAD = 0.25        # and its intervals alternate by 11 to 13%
ISLAND_PERIODS = 12
SWING_LOW = 0.4             # of vreg, a ring cycle must pass below this
SWING_HIGH = 0.6            # and above this

RING_DEVICES = ("xdn1", "xdn2", "xdn3")

# stiff ring supply of the lock tests at the trim code, as the regulator's output capacitor
STIFF_RES = 5
STIFF_CAP = "100p"

# gate oxide of the 1.8 V devices, at the top trim code
OXIDE_CODE = CODES - 1
OXIDE_FROM = 20e-9          # the step of g's mean as the injection starts has decayed
OXIDE_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
                "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt")
TERMINALS = ("drain", "gate", "source", "body")
TERMINAL_PAIRS = (("gate", "source"), ("gate", "drain"), ("drain", "source"), ("gate", "body"))

# the blocks of the divider chain, as the decks instantiate them
CHAIN = (
    ("xinj", "injbuf", ("vreg", "0", "tp", "tn", "inj")),
    ("xdiv3", "div3", ("vreg", "vdd", "0", "inj", "d3")),
    ("xdiv4", "tspc_div4", ("vdd", "0", "d3", "ph0", "ph1", "rst")),
)

# RELEASE OF THE DIVIDE-BY-8
# The release run adds tspc_div2 and the detector behind the chain, holds both
# TSPC stages in reset while the ring pulls in and the regulator recovers, and
# then judges fb, which must run at 100 MHz.
RELEASE_CHAIN = CHAIN + (
    ("xdiv2", "tspc_div2", ("vdd", "0", "ph0", "fb", "fbb", "rst")),
    ("xpd", "bbpd", ("vdd", "0", "ref", "fb", "fbb", "pd_out")),
)
RELEASE_AT = REGULATOR_SETTLE
FB_SETTLE = 10e-9           # from release to the first fb edge judged
FB_PERIODS = 7
F_FB = F_TARGET / 24
RELEASE_RECORD = ("v(d3)", "v(xdiv3.n1)", "v(ph0)", "v(fb)")


def bits(value, count=TRIM_BITS):
    return [(value >> index) & 1 for index in range(count)]


# CLASSIFICATION

def ring_state(ring_edges, d3_edges, f_in, periods=TEST_PERIODS - 2):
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
    if island(ring_edges, f_in, 2 * periods):
        return "island"
    return "none"


def island(ring_edges, f_in, periods=ISLAND_PERIODS):
    """True when the ring node runs at two thirds of the input."""
    return measure.divides_by(ring_edges, 2 * f_in / 3, ISLAND_TOLERANCE, ISLAND_SPREAD, periods)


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


# TRIM PLATEAU ON THE SUPPLY RAMP

def ramp_islands(t, wave, windows):
    """Mean vreg of each window of the ramp run and whether the ring node runs
    at two thirds of the input there."""
    rows = []
    for inside in windows:
        vreg = float(np.mean(wave["vreg"][inside]))
        rises = full_swing_rises(t[inside], wave["ring"][inside], SWING_LOW * vreg, SWING_HIGH * vreg)
        rows.append((vreg, island(rises, F_TARGET)))
    return rows


def island_codes(law, rows):
    """Codes whose settled vreg lies nearest a ramp window with the ring at two
    thirds of its input, from (vreg, island) rows."""
    if not rows:
        raise measure.MeasurementError("the ramp run gave no windows")
    levels = np.array([vreg for vreg, _ in rows])
    codes = []
    for code, vreg in enumerate(law):
        nearest = int(np.argmin(np.abs(levels - vreg)))
        if rows[nearest][1]:
            codes.append(code)
    return codes


# GATE OXIDE

def subcircuits(text):
    """{name: (ports, device lines)} of every .subckt in a netlist, with
    continuation lines joined and end-of-line comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise measure.MeasurementError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise measure.MeasurementError(f"unexpected .subckt line: {line!r}")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            cells[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise measure.MeasurementError(f".ends without a .subckt: {line!r}")
            current = None
        elif current is not None:
            cells[current][1].append(line)
    if current is not None:
        raise measure.MeasurementError(f"subcircuit {current} has no .ends")
    return cells


def oxide_devices(text, chain=CHAIN, models=OXIDE_MODELS):
    """Every FET of the given models (every kit FET for None) in the chain's
    instances, as (name, {terminal: node}) with the bench's node names, node 0
    being ground. Another kit device is skipped, and a subcircuit of our own
    inside a block fails."""
    cells = subcircuits(text)
    devices = []
    for instance, cell, nodes in chain:
        if cell not in cells:
            raise measure.MeasurementError(f"the netlist holds no subcircuit {cell}")
        ports, lines = cells[cell]
        if len(ports) != len(nodes):
            raise measure.MeasurementError(f"{cell} has {len(ports)} ports, the bench connects {len(nodes)}")
        outside = dict(zip(ports, nodes))
        for line in lines:
            words = [word for word in line.split() if "=" not in word]
            if not words[0].lower().startswith("x"):
                continue
            model = words[-1].lower()
            if not model.startswith("sky130_fd_pr__"):
                raise measure.MeasurementError(f"{instance}.{words[0]}: {model} is not a kit device")
            fet = re.match(r"sky130_fd_pr__[np]fet_", model) is not None
            if not fet or (models is not None and model not in models):
                continue
            if len(words) != 6:
                raise measure.MeasurementError(f"{instance}.{words[0]}: a FET needs four nodes: {line!r}")
            terminals = {}
            for terminal, node in zip(TERMINALS, words[1:5]):
                node = node.lower()
                terminals[terminal] = outside.get(node, f"{instance}.{node}")
            devices.append((f"{instance}.{words[0].lower()}", terminals))
    if not devices:
        raise measure.MeasurementError("no FET of the given models in the divider chain")
    return devices


def oxide_nodes(devices):
    nodes = []
    for _, terminals in devices:
        for node in terminals.values():
            if node != "0" and node not in nodes:
                nodes.append(node)
    return nodes


def oxide_stress(waves, devices):
    """Largest of |Vgs|, |Vgd|, |Vds| and |Vgb| of each device over the
    record, as {device: (volts, pair)}. A missing node fails."""
    stress = {}
    for name, terminals in devices:
        def wave(terminal):
            node = terminals[terminal]
            if node == "0":
                return 0.0
            if node not in waves:
                raise measure.MeasurementError(f"no waveform for node {node} of {name}")
            values = np.asarray(waves[node], dtype=float)
            if values.size == 0 or not np.all(np.isfinite(values)):
                raise measure.MeasurementError(f"the waveform of node {node} is empty or not finite")
            return values
        worst = None
        for first, second in TERMINAL_PAIRS:
            value = float(np.max(np.abs(wave(first) - wave(second))))
            if worst is None or value > worst[0]:
                worst = (value, f"{first} to {second}")
        stress[name] = worst
    return stress


def worst_oxide(stress):
    """(device, volts, pair) of the largest stress."""
    if not stress:
        raise measure.MeasurementError("no device to judge")
    name = max(stress, key=lambda device: stress[device][0])
    return name, stress[name][0], stress[name][1]


def vdd_domain(devices, supply="vdd"):
    """Names of the devices whose channels connect, through other channels,
    to the 1.8 V supply: the level shifter, the output driver and the TSPC
    stage. The rest run from vreg or only switch ground. Every FET must be
    given, thick-oxide ones too, or a path through them is lost."""
    links = {}
    for _, terminals in devices:
        drain, source = terminals["drain"], terminals["source"]
        if "0" in (drain, source):
            continue
        links.setdefault(drain, set()).add(source)
        links.setdefault(source, set()).add(drain)
    reached, todo = {supply}, [supply]
    while todo:
        for node in links.get(todo.pop(), ()):
            if node not in reached:
                reached.add(node)
                todo.append(node)
    return {name for name, terminals in devices
            if terminals["drain"] in reached or terminals["source"] in reached}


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


def trim_lines(code, vdd):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {vdd * level}" for bit, level in enumerate(bits(code)))


def tank_lines(vdd, f_in):
    return f"""* TANK
vtp tps 0 sin({vdd} {TANK_SWING} {f_in:.6e})
vtn tns 0 sin({vdd} {-TANK_SWING} {f_in:.6e})
rtp tps tp {SOURCE_RES}
rtn tns tn {SOURCE_RES}"""


CHAIN_WIRES = """cw_inj inj 0 2f
cw_d3 d3 0 3f
cw_ph0 ph0 0 4f"""
LOGIC_LOADS = """clogic_ph0 ph0 0 5f
clogic_ph1 ph1 0 5f"""

NEXT_STAGES = f"""* WIRES AND NEXT STAGES
* ph0 carries the tspc_div2 clock input, ph1 a logic input
{CHAIN_WIRES}
cdiv2_ph0 ph0 0 7.5f
{LOGIC_LOADS}"""


def release_stages(vdd):
    """Loads of pecsamp_analog behind the whole divider, and the detector's
    reference from an ideal 100 MHz source."""
    return f"""* WIRES AND NEXT STAGES, as in pecsamp_analog
* ph0 and ph1 carry logic inputs, fb the logic's input that xcbal stands for on fbb
{CHAIN_WIRES}
cw_fb fb 0 4f
cw_fbb fbb 0 3f
cw_rst rst 0 3f
{LOGIC_LOADS}
clogic_fb fb 0 1.3f
clogic_pd pd_out 0 5f
vrefclk ref 0 pulse(0 {vdd} 2.5n 50p 50p {0.5 / F_FB - 50e-12:.4e} {1 / F_FB:.4e})"""


def chain_lines(chain=CHAIN):
    return "\n".join(f"{instance} {' '.join(nodes)} {cell}" for instance, cell, nodes in chain)


def deck(setup, name, code, stop, f_in, temp=None, search=OPERATING_POINT[0], record=("v(d3)", "v(xdiv3.n1)"),
         release=None):
    """The divider chain on the regulator at one trim code. Every run has the
    same elements in the same order, but the release run, which has the
    whole divider and its loads and holds the reset until `release`."""
    step = 1 / (STEPS_PER_CYCLE * f_in)
    chain, stages, held = (CHAIN, NEXT_STAGES, 1e-9) if release is None else \
        (RELEASE_CHAIN, release_stages(setup.vdd), release)
    temperature = "" if temp is None else f"option temp={temp}"
    probes = " ".join(f"@m.xdiv3.{device}.msky130_fd_pr__nfet_01v8_lvt[delvto]" for device in RING_DEVICES)
    return f"""divider bench {name} at {setup.corner}
.include {setup.header}
.include {setup.netlist}

* SUPPLIES AND TRIM
vdd vdd 0 {setup.vdd}
ven en 0 {setup.vdd}
{trim_lines(code, setup.vdd)}

{tank_lines(setup.vdd, f_in)}

* DIVIDER CHAIN
xbias vdd 0 en vbn vref bias
xldo vdd 0 en vbn vref trim0 trim1 trim2 trim3 trim4 trim5 vreg ldo
{chain_lines(chain)}

{stages}

* OPERATING POINT
* At many codes the default search ends in a false solution with vref near
* 1.2 V and the regulator's feedback tap at 0 V, from which the reference
* filter would take microseconds to recover. Holding tspc_div4 in reset and
* the nodeset help, the first point of every run is checked, and a run that
* starts wrong is repeated with another search. The transient search that
* ngspice tries last is cut to 2 ns, because its default 10 us ran past the
* bench's time-out in a mismatch sample. optran must come before the option
* line, or it turns the stepped gmin search back into the dynamic one.
* The ring's load gates g sit at vss through xrg; without their nodeset, source
* stepping met a singular matrix at g in every search at ff, 1.71 V, -40 C.
vrst rst 0 pwl(0 {setup.vdd} {held:.4e} {setup.vdd} {held + 100e-12:.4e} 0)
.nodeset v(vref)=0.6 v(vreg)=1.0 v(xdiv3.g)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
optran 0 1 1 100p 2n 0
option {search}
option bypass=1
{temperature}
tran {step:.4e} {stop:.5e} 0 {step:.4e}
wrdata {name}.txt v(vreg) v(vref) {' '.join(record)}
print {probes}
echo deck done
.endc
.end
"""


def stiff_deck(setup, name, vreg, stop, f_in):
    """The divider chain on a stiff vreg. Its blocks come first and in the
    order of the trim search's ramp run, so that a mismatch sample draws the
    same ring in both."""
    step = 1 / (STEPS_PER_CYCLE * f_in)
    probes = " ".join(f"@m.xdiv3.{device}.msky130_fd_pr__nfet_01v8_lvt[delvto]" for device in RING_DEVICES)
    return f"""divider bench {name} on a stiff supply at {setup.corner}
.include {setup.header}
.include {setup.netlist}

* SUPPLIES
vdd vdd 0 {setup.vdd}
vsup vregs 0 {vreg:.5f}
rsup vregs vreg {STIFF_RES}
creg vreg 0 {STIFF_CAP}

{tank_lines(setup.vdd, f_in)}

* DIVIDER CHAIN
{chain_lines()}

{NEXT_STAGES}
vrst rst 0 pwl(0 {setup.vdd} 1n {setup.vdd} 1.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran {step:.4e} {stop:.5e} 0 {step:.4e}
wrdata {name}.txt v(vreg) v(d3) v(xdiv3.n1)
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
    there, so that a mismatch sample does not spend a whole run on each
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


def threshold_shifts(name, log):
    shifts = []
    for device in RING_DEVICES:
        key = f"@m.xdiv3.{device}.msky130_fd_pr__nfet_01v8_lvt[delvto] ="
        lines = [line for line in log.splitlines() if line.strip().lower().startswith(key)]
        if len(lines) != 1:
            raise SimulationError(f"{name}: the threshold shift of {device} was not printed once")
        shifts.append(float(lines[0].split("=")[1]))
    return tuple(shifts)


def read_run(setup, name, log, names):
    """Time, {vector: values} and the ring's threshold shifts of one run. A
    run with vref among its vectors must start with the bias at its working
    point."""
    t, wave = measure.read_wrdata(setup.work / f"{name}.txt", names)
    if "v(vref)" in wave and not VREF_START[0] < wave["v(vref)"][0] < VREF_START[1]:
        raise StartError(f"{name}: vref starts at {wave['v(vref)'][0]:.3f} V, a false operating point")
    return t, wave, threshold_shifts(name, log)


def window(t, wave, start, stop, vdd):
    """Edges of d3 and the ring node and the mean ring supply in start..stop."""
    inside = (t > start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError(f"no samples between {start:.3e} and {stop:.3e} s")
    vreg = float(np.mean(wave["v(vreg)"][inside]))
    ring = full_swing_rises(t[inside], wave["v(xdiv3.n1)"][inside], SWING_LOW * vreg, SWING_HIGH * vreg)
    d3 = measure.crossings(t[inside], wave["v(d3)"][inside], vdd / 2, "rise")
    return ring, d3, vreg


class Bench:
    def __init__(self, setup):
        self.setup = setup
        self.cpu = 0.0
        self.runs = 0
        self.shifts = None
        self.search = OPERATING_POINT[0]

    def simulate(self, name, code, stop, f_in, temp=None, record=("v(d3)", "v(xdiv3.n1)"), release=None):
        """One run on the regulator at a trim code, tried with each
        operating-point search in turn, the one that worked last first."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        failure = None
        names = ["v(vreg)", "v(vref)", *record]
        searches = sorted(OPERATING_POINT, key=lambda search: search != self.search)
        for search in searches:
            self.runs += 1
            text = deck(self.setup, name, code, stop, f_in, temp, search, record, release)
            try:
                t, wave, shifts = read_run(self.setup, name, run_deck(text, name, self.setup.work), names)
                self.search = search
                break
            except (StartError, OperatingPointError) as error:
                failure = error
        else:
            raise failure
        self.account(before, name, shifts)
        return t, wave

    def simulate_stiff(self, name, vreg, stop, f_in):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.runs += 1
        text = stiff_deck(self.setup, name, vreg, stop, f_in)
        log = spice.run(text, name, self.setup.work)[0]
        t, wave, shifts = read_run(self.setup, name, log, ["v(vreg)", "v(d3)", "v(xdiv3.n1)"])
        self.account(before, name, shifts)
        return t, wave

    def account(self, before, name, shifts):
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

        # every run of a sample must see the same devices
        if self.shifts is None:
            self.shifts = shifts
        elif shifts != self.shifts:
            raise SimulationError(f"{name}: ring threshold shifts {shifts} differ from the first run's {self.shifts}")

    def locks(self, f_in, code=None, vreg=None, temp=None, name=None):
        """One start at a fixed vreg on the stiff supply, or at a fixed code on
        the regulator: locked when the ring node and d3 both run at f_in/3
        over the last periods."""
        span = TEST_PERIODS * 3 / f_in
        name = name or f"lock{self.runs}"
        if code is None:
            stop = TEST_SETTLE + span
            t, wave = self.simulate_stiff(name, vreg, stop, f_in)
        else:
            stop = REGULATOR_SETTLE + span
            t, wave = self.simulate(name, code, stop, f_in, temp)
        ring, d3, level = window(t, wave, stop - span, stop, self.setup.vdd)
        state = ring_state(ring, d3, f_in)
        where = "" if temp is None else f" at {temp:g} C"
        print(f"# {f_in / 1e9:.4f} GHz{where}, vreg {level:.4f} V: {state}")
        return state == "third"

    def oxide(self, devices):
        """Stress of each device over a run at the top code with the ring
        injected at 2.4 GHz, from OXIDE_FROM on and from the start, and the
        mean vreg over the last ring periods."""
        nodes = oxide_nodes(devices)
        record = [f"v({node})" for node in nodes if node not in ("vreg", "vref")]
        span = TEST_PERIODS * 3 / F_TARGET
        stop = REGULATOR_SETTLE + span
        t, wave = self.simulate("oxide", OXIDE_CODE, stop, F_TARGET, record=record)
        waves = {name[2:-1]: values for name, values in wave.items()}
        running = {node: values[t >= OXIDE_FROM] for node, values in waves.items()}
        vreg = float(np.mean(waves["vreg"][t > stop - span]))
        return oxide_stress(running, devices), oxide_stress(waves, devices), vreg


def setup_from_environment():
    corner = spice.Corner.from_environment()
    return Setup(corner.name, corner.vdd, corner.temp, corner.header, corner.netlist,
                 corner.work, bool(os.environ.get("SIGNOFF_SEED", ""))), corner


def release_figures(t, wave, vdd, release=RELEASE_AT):
    """What the whole divider does around the release of its reset: the ring's
    state and d3's high share over the last ring periods before release, and
    the rates of ph0 and fb and whether fb runs at 100 MHz after it. A stopped
    fb has a rate of 0 and does not divide."""
    span = TEST_PERIODS * 3 / F_TARGET
    ring, d3, vreg = window(t, wave, release - span, release, vdd)
    before = (t > release - span) & (t <= release)
    d3_falls = measure.crossings(t[before], wave["v(d3)"][before], vdd / 2, "fall")
    after = t > release + FB_SETTLE
    if np.count_nonzero(after) < 2:
        raise measure.MeasurementError(f"the record ends {t[-1] * 1e9:.1f} ns, before fb is judged")
    edges = {node: measure.crossings(t[after], wave[f"v({node})"][after], vdd / 2, "rise") for node in ("ph0", "fb")}
    rates = {node: measure.frequency(found) if found.size >= 2 else 0.0 for node, found in edges.items()}
    return {
        "ring": ring_state(ring, d3, F_TARGET),
        "vreg": vreg,
        "d3_high": measure.high_share(d3, d3_falls),
        "ph0_hz": rates["ph0"],
        "fb_hz": rates["fb"],
        "fb_divides": measure.divides_by(edges["fb"], F_FB, RATE_TOLERANCE, INTERVAL_SPREAD, FB_PERIODS),
    }


def trimmed(corner):
    """The settled search of the other benches: the ring's window on a slow
    supply ramp, then the regulator's law loaded by the ring's current.
    Returns the ramp's record, the window, the law, the code and the CPU."""
    t, ramp, cpu_ramp = trim.ring_waves(corner)
    table = trim.ring_table(t, ramp, corner.vdd)
    low, high, current = trim.lock_window([row[:3] for row in table])
    law, cpu_law = trim.trim_law(corner, current, (low + high) / 2)
    code = trim.choose_code(law, low, high)
    print(f"# ring window {low:.4f} to {high:.4f} V on the ramp")
    print(f"trim_code = {code}")
    return t, ramp, (low, high), law, code, (cpu_ramp, cpu_law)


def release_main():
    """At the trimmed code, with the ring pulled in at 2.4 GHz on the
    regulator, div_reset is released and fb must run at 100 MHz."""
    started = time.time()
    setup, corner = setup_from_environment()
    bench = Bench(setup)
    _, _, _, law, code, (cpu_ramp, cpu_law) = trimmed(corner)
    print(f"vreg_v = {law[code]:.4f}")
    stop = RELEASE_AT + FB_SETTLE + (FB_PERIODS + 1.5) / F_FB
    t, wave = bench.simulate("release", code, stop, F_TARGET, record=RELEASE_RECORD, release=RELEASE_AT)
    found = release_figures(t, wave, setup.vdd)
    print(f"# before release at {RELEASE_AT * 1e9:.0f} ns the ring is {found['ring']} at vreg {found['vreg']:.4f} V")
    print(f"d3_high_pct = {found['d3_high'] * 100:.1f}")
    print(f"# after release, from {(RELEASE_AT + FB_SETTLE) * 1e9:.0f} to {stop * 1e9:.0f} ns; "
          f"a rate of 0 is a stage that never rose")
    print(f"ph0_mhz = {found['ph0_hz'] / 1e6:.2f}")
    print(f"fb_mhz = {found['fb_hz'] / 1e6:.2f}")
    print(f"fb_divides = {int(found['fb_divides'])}")
    print(f"runs = {bench.runs}")
    print(f"# CPU of the ramp {cpu_ramp:.1f} s, of the law {cpu_law:.1f} s, of the release run {bench.cpu:.1f} s")
    print(f"cpu_s = {cpu_ramp + cpu_law + bench.cpu:.1f}")
    print(f"# wall {time.time() - started:.0f} s")


def main():
    started = time.time()
    setup, corner = setup_from_environment()
    bench = Bench(setup)

    # TRIM
    t, ramp, (low, high), law, code, (cpu_ramp, cpu_law) = trimmed(corner)
    plateau = trim.window_codes(law, low, high)
    print(f"plateau_low = {plateau[0]}")
    print(f"plateau_high = {plateau[1]}")
    print(f"plateau_below = {code - plateau[0]}")
    print(f"plateau_above = {plateau[1] - code}")
    print(f"range_below = {code}")
    print(f"range_above = {CODES - 1 - code}")
    print(f"vreg_v = {law[code]:.4f}")
    print(f"vreg_top_v = {law[-1]:.4f}")

    # ISLANDS
    # A sample leaves them out, because no row reads them there.
    if not setup.sample:
        islands = island_codes(law, ramp_islands(t, ramp, trim.ramp_windows(t)))
        for index, level in enumerate(law):
            state = "island" if index in islands else ("third" if plateau[0] <= index <= plateau[1] else "none")
            print(f"# trim {index}: vreg {level:.4f} V, {state}")
        print(f"island_codes = {len(islands)}")

    # LOCK RANGE AT THE TRIM CODE
    # On a stiff supply at the code's settled vreg. The deck is the shortest
    # that gives the rows, and a mismatch sample draws the same ring in it as
    # in its ramp run.
    def test(f_in):
        return bench.locks(f_in, vreg=law[code])

    lowest, low_failed, _ = lock_edge(test, F_TARGET, -FIRST_STEP, -EDGE_STEP, BISECTIONS, OUTWARD_STEPS)
    highest, high_failed, _ = lock_edge(test, F_TARGET, FIRST_STEP, EDGE_STEP, BISECTIONS, OUTWARD_STEPS)
    print(f"lock_low_ghz = {lowest / 1e9:.4f}")
    print(f"lock_high_ghz = {highest / 1e9:.4f}")
    for name, failed in (("low", low_failed), ("high", high_failed)):
        if failed is None:
            print(f"# the {name} edge was still locked at the last outward step")
    spread = max(bench.shifts) - min(bench.shifts)
    print(f"ring_vth_spread_mv = {spread * 1e3:.3f}")
    if setup.sample and spread == 0:
        raise SimulationError("a mismatch sample ran with identical ring devices")

    if not setup.sample:
        # OTHER TEMPERATURE END
        # on the regulator, whose output moves with temperature at a fixed code
        ends = [temp for temp in TEMPERATURES if setup.corner == "tt" or temp != setup.temp]
        hold = [bench.locks(F_TARGET, code=code, temp=temp, name=f"drift{temp:+.0f}") for temp in ends]
        print(f"drift_hold = {int(all(hold))}")

        # GATE OXIDE AT THE TOP CODE
        devices = oxide_devices(setup.netlist.read_text())
        stress, whole, vreg_top = bench.oxide(devices)
        print(f"# oxide over {len(devices)} devices at code {OXIDE_CODE} from {OXIDE_FROM * 1e9:.0f} ns on, "
              f"vreg {vreg_top:.4f} V at the end against {law[OXIDE_CODE]:.4f} V settled")
        for instance, cell, _ in CHAIN:
            own = {device: stress[device] for device in stress if device.startswith(instance + ".")}
            device, volts, terminals = worst_oxide(own)
            print(f"# oxide of {cell}: {volts:.3f} V, {device}, {terminals}")
        device, volts, terminals = worst_oxide(whole)
        print(f"# oxide from the start of the run, as the injection steps on: {volts:.3f} V, {device}, {terminals}")
        high = vdd_domain(oxide_devices(setup.netlist.read_text(), models=None))
        for label, members in (("vreg", set(stress) - high), ("vdd", high)):
            device, volts, terminals = worst_oxide({name: stress[name] for name in members if name in stress})
            print(f"# oxide of the {label} domain set by {device}, {terminals}")
            print(f"oxide_{label}_v = {volts:.3f}")
        device, volts, terminals = worst_oxide(stress)
        print(f"# oxide_max_v set by {device}, {terminals}")
        print(f"oxide_max_v = {volts:.3f}")

    print(f"runs = {bench.runs}")
    print(f"# CPU of the ramp {cpu_ramp:.1f} s, of the law {cpu_law:.1f} s, of the divider runs {bench.cpu:.1f} s")
    print(f"cpu_s = {cpu_ramp + cpu_law + bench.cpu:.1f}")
    print(f"# wall {time.time() - started:.0f} s")


MODES = {(): main, ("--release",): release_main}

if __name__ == "__main__":
    mode = MODES.get(tuple(sys.argv[1:]))
    if mode is None:
        print(f"divider: unknown arguments {sys.argv[1:]}; give none, or --release", file=sys.stderr)
        sys.exit(2)
    try:
        mode()
    except (SimulationError, measure.MeasurementError, FileNotFoundError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)

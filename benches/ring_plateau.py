import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from spice import SimulationError  # noqa: E402

# The ring's lock plateau against its supply, with vreg from a stiff source, so
# that the regulator's own law stays out of it. doc/supply.md sets the
# temperature law of vref from this run at both ends of the range.

F_IN = 2.4e9
LEVELS = np.round(np.arange(0.90, 1.60001, 0.025), 4)
FIRST = 60e-9
SEGMENT = 40e-9
TANK_SWING = 0.55


def deck(corner):
    starts = [0.0] + [FIRST + index * SEGMENT for index in range(len(LEVELS) - 1)]
    points = [f"0 {LEVELS[0]}"]
    for before, after, start in zip(LEVELS, LEVELS[1:], starts[1:]):
        points += [f"{start:.4e} {before}", f"{start + 1e-9:.4e} {after}"]
    stop = starts[-1] + SEGMENT
    text = f"""pecsamp ring plateau against vreg at {corner.name}
.include {corner.header}
.include {corner.netlist}

* SUPPLIES
* vreg from a stiff source through the regulator's output capacitor
vsup vregs 0 pwl({' '.join(points)})
rsup vregs vreg 5
creg vreg 0 100p
vdd vdd 0 {corner.vdd}

* TANK AT 2.4 GHZ
* through half the tank's parallel resistance
vtp tps 0 sin({corner.vdd} {TANK_SWING} {F_IN})
vtn tns 0 sin({corner.vdd} {-TANK_SWING} {F_IN})
rtp tps tp 140
rtn tns tn 140

* DIVIDER
xinj vreg 0 tp tn inj injbuf
xdiv3 vreg vdd 0 inj d3 div3
xdiv4 vdd 0 d3 ph0 ph1 0 tspc_div4

.control
set num_threads=1
option method=trap
tran 8p {stop * 1e9:.1f}n 0 8p
wrdata plateau.txt v(d3) v(xdiv3.n1) v(vreg)
echo deck done
.endc
.end
"""
    return text, starts


def plateau(corner):
    text, starts = deck(corner)
    _, cpu = spice.run(text, "plateau", corner.work)
    t, wave = measure.read_wrdata(corner.work / "plateau.txt", ["d3", "ring", "vreg"])
    edges = measure.crossings(t, wave["d3"], corner.vdd / 2, "rise")
    locked = []
    for start in starts:
        end = start + (FIRST if start == 0 else SEGMENT)
        late = (t > end - SEGMENT / 2) & (t <= end)
        vreg = float(np.mean(wave["vreg"][late]))

        # the ring node must run at a third of the input, not only d3
        ring = measure.crossings(t[late], wave["ring"][late], vreg / 2, "rise")
        judged = edges[(edges > end - SEGMENT / 2) & (edges <= end)]
        locked.append(measure.divides_by(judged, F_IN / 3, 3e-3, 0.03, periods=12)
                      and measure.divides_by(ring, F_IN / 3, 3e-3, 0.03, periods=12))
    return measure.longest_run(list(range(len(LEVELS))), locked), locked, cpu


def main():
    corner = spice.Corner.from_environment()
    run, locked, cpu = plateau(corner)
    print("# " + " ".join(f"{level:.3f}:{'L' if ok else '.'}" for level, ok in zip(LEVELS, locked)))
    if run is None:
        raise SimulationError(f"the ring divides by three at no vreg from {LEVELS[0]} to {LEVELS[-1]} V")
    low, high = LEVELS[run[0]], LEVELS[run[1]]
    print(f"plateau_low_v = {low:.3f}")
    print(f"plateau_high_v = {high:.3f}")
    print(f"plateau_mid_v = {(low + high) / 2:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError) as error:
        print(f"ring_plateau: {error}", file=sys.stderr)
        sys.exit(1)

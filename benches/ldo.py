import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
import trim  # noqa: E402
from measure import MeasurementError  # noqa: E402
from spice import SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ldo.sp"
RIPPLE_FROM = 0.15e-6       # s, where the fit window and the divide check start
RIPPLE_STOP = 1.15e-6       # s, end of the ripple runs
RIPPLE_HZ = 1e6
SUPPLY_RIPPLE = 20e-3       # V, amplitude of the supply's sine
LAW_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)

# figures of the main deck, in the order it prints them
DECK_FIGURES = ("vref_v", "own_ua", "loop_gain_db_stopped", "pm_deg_stopped", "crossover_mhz_stopped",
                "regulator_ua", "code_step_mv", "settle_us", "load_ua",
                "loop_gain_db_running", "pm_deg_running", "crossover_mhz_running", "ripple_ac_mv",
                "top_code_169", "dropout_v")


# DECK INPUTS

def link_inputs(corner):
    spice.link_inputs(corner.work, (("ldo_header.inc", corner.header), ("ldo_blocks.inc", corner.netlist)))


# LOG AND RECORD

def read_figures(text, names):
    """{name: value} of the lines 'name = number' that the deck echoes, the
    last of each. A name that is missing or not a finite number fails."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not values:
            raise MeasurementError(f"the ldo deck printed no {name}")
        try:
            value = float(values[-1])
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            raise MeasurementError(f"the ldo deck printed {name} = {values[-1]!r}, not a number")
        found[name] = value
    return found


def tone_amplitude(t, y, start, frequency=RIPPLE_HZ):
    """Amplitude of the tone in y from start to the end of the record, from a
    least-squares fit of offset, slope, sine and cosine, so that a steady
    drift is not read as part of it. The window must hold a whole period, to
    within two samples."""
    t, y = measure._samples(t, y)
    inside = t >= start
    if inside.sum() < 8 or t[-1] - start < 1 / frequency - 2 * float(np.median(np.diff(t))):
        raise MeasurementError(f"the record from {start:.4e} to {t[-1]:.4e} s holds less than one "
                               f"period of {frequency / 1e6:g} MHz")
    times = t[inside]
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.ones(times.size), times - times.mean(), np.sin(phase), np.cos(phase)])
    coefficients = np.linalg.lstsq(basis, y[inside], rcond=None)[0]
    return float(np.hypot(coefficients[2], coefficients[3]))


def ripple_figures(quiet, rippled, start=RIPPLE_FROM):
    """ripple_mv is the tone of vreg in the rippled run less the quiet run,
    because the ring's start from the operating point leaves vreg settling
    through the window in both. Each run is (time, vreg, vdd) on one even grid.
    The supply must carry its sine in the rippled run only."""
    (t_quiet, vreg_quiet, vdd_quiet), (t, vreg, vdd) = quiet, rippled
    if len(t_quiet) != len(t) or not np.allclose(t_quiet, t, rtol=0, atol=1e-15):
        raise MeasurementError("the quiet and rippled runs are not on one time grid")
    supply = tone_amplitude(t, vdd, start)
    quiet_supply = tone_amplitude(t, vdd_quiet, start)
    if abs(supply / SUPPLY_RIPPLE - 1) > 0.05:
        raise MeasurementError(f"the supply carries {supply * 1e3:.3f} mV at 1 MHz in the rippled run, "
                               f"not {SUPPLY_RIPPLE * 1e3:g} mV")
    if quiet_supply > 0.01 * SUPPLY_RIPPLE:
        raise MeasurementError(f"the supply carries {quiet_supply * 1e3:.3f} mV at 1 MHz in the quiet run")
    return {"ripple_mv": tone_amplitude(t, np.asarray(vreg) - np.asarray(vreg_quiet), start) * 1e3,
            "ripple_raw_mv": tone_amplitude(t, vreg, start) * 1e3,
            "ripple_quiet_mv": tone_amplitude(t, vreg_quiet, start) * 1e3,
            "supply_ripple_mv": supply * 1e3}


def divides_throughout(t, d3, ring, vdd, start, stop, rate=trim.F_TARGET / 3):
    """True when d3 and the ring node both run at the rate on every cycle from
    start to stop: an edge within one and a half periods of either end, the
    mean period within 0.1% and every period within 3%. A divider that stops,
    slips a cycle or runs at another rate does not."""
    t, d3 = measure._samples(t, d3)
    _, ring = measure._samples(t, ring)
    if t[0] > start or t[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"the record runs from {t[0]:.4e} to {t[-1]:.4e} s, not over {start:.4e} to {stop:.4e} s")
    inside = (t >= start) & (t <= stop)
    for wave, level in ((d3, vdd / 2), (ring, 0.0)):
        edges = measure.crossings(t[inside], wave[inside], level, "rise")
        if edges.size < 2 or edges[0] - start > 1.5 / rate or stop - edges[-1] > 1.5 / rate:
            return False
        if not measure.divides_by(edges, rate, 1e-3, 0.03, periods=edges.size - 1):
            return False
    return True


# MAIN

def main():
    corner = spice.Corner.from_environment()

    # SETTLED TRIM SEARCH
    t, wave, ring_cpu = trim.ring_waves(corner)
    rows = trim.ring_table(t, wave, corner.vdd)
    low, high, current = trim.lock_window([row[:3] for row in rows])
    law, law_cpu = trim.trim_law(corner, current, (low + high) / 2)
    code = trim.choose_code(law, low, high)
    first, last = trim.window_codes(law, low, high)
    floor, at_start = trim.toggle_floor(trim.toggle_rows(t, wave, corner.vdd), low)
    low_code = trim.lowest_code(law, floor)
    print(f"# ring divides by three from {low:.4f} to {high:.4f} V, drawing {current * 1e6:.1f} uA at the middle")
    print("# regulator law (V by code): " + " ".join(f"{level:.4f}" for level in law))
    print(f"window_low_v = {low:.4f}")
    print(f"window_high_v = {high:.4f}")
    print(f"plateau_low = {first}")
    print(f"plateau_high = {last}")
    print(f"trim_code = {code}")
    print(f"trim_vreg = {law[code]:.4f}")
    print(f"# d3 toggles from {floor:.4f} V" + (", the ramp's start" if at_start else ""))
    print(f"toggle_low_v = {floor:.4f}")
    print(f"low_code = {low_code}")
    print(f"low_margin_codes = {code - low_code}")
    for index in LAW_CODES:
        print(f"law_code{index}_v = {law[index]:.4f}")
    print(f"law_step_mv = {(law[-1] - law[0]) / (len(law) - 1) * 1000:.3f}")
    print(f"# trim search took {ring_cpu + law_cpu:.1f} CPU seconds")

    # RIPPLE, LOOP GAIN AND DROPOUT
    link_inputs(corner)
    values = {"SUPPLY": corner.vdd}
    values.update({f"T{bit}": level for bit, level in enumerate(trim.bits(code, trim.TRIM_BITS))})
    values.update({f"U{bit}": level for bit, level in enumerate(trim.bits(min(code + 1, 63), trim.TRIM_BITS))})
    records = [corner.work / name for name in ("quiet.txt", "supply.txt", "ripple.txt")]
    for record in records:
        if record.exists():
            record.unlink()
    text, deck_cpu = spice.run(spice.set_parameters(DECK.read_text(), values, "benches/ldo.sp"), "ldo", corner.work)
    figures = read_figures(text, DECK_FIGURES)
    runs = []
    for record in records[:2]:
        t, wave = measure.read_wrdata(record, ["vreg", "vdd"])
        runs.append((t, wave["vreg"], wave["vdd"]))
    figures.update(ripple_figures(*runs))
    t, wave = measure.read_wrdata(records[2], ["d3", "ring"], repeated_times=True)
    divides = divides_throughout(t, wave["d3"], wave["ring"], corner.vdd, RIPPLE_FROM, RIPPLE_STOP)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"ripple_run_divides = {int(divides)}")
    top = int(figures["top_code_169"])
    if top >= 0:
        print(f"top_margin_codes = {top - code}")
    print(f"# ripple deck took {deck_cpu:.1f} CPU seconds")
    print(f"cpu_s = {ring_cpu + law_cpu + deck_cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, FileNotFoundError) as error:
        print(f"ldo bench: {error}", file=sys.stderr)
        sys.exit(1)

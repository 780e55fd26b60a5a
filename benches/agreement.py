import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402
from spice import ROOT, SimulationError  # noqa: E402

T_REF = 10e-9
CODE_DELAY = 7.5e-9
TOP = "tb_model_agreement"
# The bench places an edge from two fb edges, to within the 1 fs of its log,
# so a larger miss means the placement failed.
PLACEMENT_TOLERANCE = 0.1e-12
# a transistor half that moves less than this shows no response
MIN_RESPONSE = 0.5e-12
HALVES = ("late", "early")  # the first half starts with fb late
LIMIT = 20.0                # per cent, the specification's
DRIFT_ROUNDS = 6
DRIFT_TOLERANCE = 0.01e-12   # s an edge
MAX_DRIFT_MOVE = 1e-12      # s an edge, about a fine step
PLACEMENT_ROUNDS = 3
# The ring's lock-phase figures reach the model through plusargs of the
# testbench, because the model's own parameter reader stops at names it does
# not know. They are taken out of the file that the model reads.
LOCK_PHASE = ("div_lag_ps_per_mhz", "div_lag_tau_ns")


@dataclass
class Setup:
    """What the model run takes from the transistor run: band, preset code
    and the DCO's frequency there. Everything else comes from the model
    bench's fitted parameters of the corner."""
    parameters: Path
    band: int
    trim: int
    preset: int
    f_preset: float
    offset: float           # s, the model detector's balance point


@dataclass
class Agreement:
    pct: float              # worse half
    half_pct: tuple         # late start, early start
    transistor_drift: float  # s an edge, common to both halves
    model_drift: float
    f_model: float          # Hz, the model's DCO at the preset once its drift matches
    placement_miss: float   # s, the second half's placement
    model_errors: list      # s, against the model detector's balance
    model_codes: list
    cpu: float


# MODEL RUN

def compile_bench(work, preset, sources=None):
    name = "model_agreement"
    parameters = [f"PRESET={int(preset)}"]
    return model.compile_model(Path(work).resolve(), TOP, sources or model.model_sources(TOP), name, parameters)


def read_log(path, edges):
    """Reference edges, fb edges and the code after each reference edge, in
    seconds. The log must end with its closing line and hold one code for
    every one of the edges."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no model log")
    ref, fb, codes, closed = [], [], [], False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            if closed:
                raise ValueError
            if words == ["end"]:
                closed = True
            elif words[0] == "r" and len(words) == 2:
                ref.append(float(words[1]) * 1e-9)
            elif words[0] == "f" and len(words) == 2:
                fb.append(float(words[1]) * 1e-9)
            elif words[0] == "c" and len(words) == 3:
                codes.append((float(words[1]) * 1e-9, int(words[2])))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise measure.MeasurementError(f"{path}:{number}: unreadable line {line!r}") from None
    if not closed:
        raise measure.MeasurementError(f"{path}: the log has no closing line")
    if len(ref) != edges or len(codes) != edges:
        raise measure.MeasurementError(f"{path}: {len(ref)} reference edges and {len(codes)} codes, "
                                       f"expected {edges}")
    ref = np.array(ref)
    code_times = np.array([time for time, _ in codes])
    if np.any(np.abs(code_times - ref - CODE_DELAY) > 1e-12):
        raise measure.MeasurementError(f"{path}: a code is not read {CODE_DELAY * 1e9} ns after its edge")
    return ref, np.array(fb), [code for _, code in codes]


def model_inputs(parameters, work):
    """The parameter file without the lock-phase figures, and those figures
    as plusargs. A file without them is refused, because the model would
    then run with the ring locked at a fixed phase."""
    values = model.read_parameters(parameters)
    missing = [name for name in LOCK_PHASE if name not in values]
    if missing:
        raise measure.MeasurementError(f"{parameters}: no {', '.join(missing)}")
    arguments = [f"+{name}={values.pop(name):.9g}" for name in LOCK_PHASE]
    path = Path(work).resolve() / "model_params_file.txt"
    model.write_parameters(path, values)
    return path, arguments


def model_run(work, vvp, setup, start, cycles, step, extra=()):
    """One run of the compiled bench. Returns the errors against the model
    detector's balance point, the codes and the CPU seconds."""
    work = Path(work).resolve()
    edges = 2 * cycles
    log = work / "model_agreement.txt"
    if log.exists():
        log.unlink()
    parameters, lock_phase = model_inputs(setup.parameters, work)
    arguments = [f"+model_params={parameters}", *lock_phase, f"+log={log.name}", f"+band={setup.band}",
                 f"+trim={setup.trim}", f"+f_preset_hz={setup.f_preset:.9e}", f"+start_ps={start * 1e12:.6f}",
                 f"+step_ps={step * 1e12:.6f}", f"+step_edge={cycles}", f"+edges={edges}", *extra]
    cpu = model.run_model(vvp, arguments, work, "model_agreement")
    ref, fb, codes = read_log(log, edges)
    found = measure.phase_errors(ref, fb, period=T_REF)
    if found.missed.size:
        raise measure.MeasurementError(f"{found.missed.size} model reference edges have no fb edge")
    errors = found.errors - setup.offset
    if abs(errors[0] - start) > PLACEMENT_TOLERANCE:
        raise measure.MeasurementError(f"the model starts {errors[0] * 1e12:.3f} ps late, "
                                       f"not {start * 1e12:.3f} ps")
    return errors, np.array(codes), cpu


def placed_run(work, vvp, setup, transistor_errors, cycles, step, extra=()):
    """The model from the transistor run's first error, with its reference
    step set so that the second half also passes through the transistor
    run's error at its second edge, after the code held before the step has
    acted for half a cycle. The step moves no edge before it, so a run with
    the step corrected by the last run's miss lands on it unless a decision
    at the step edge changes, which only a model far from the transistors
    shows. Returns the miss with the record."""
    start = float(transistor_errors[0])
    errors, codes, cpu = model_run(work, vvp, setup, start, cycles, step, extra)
    for _ in range(PLACEMENT_ROUNDS):
        miss = errors[cycles + 1] - transistor_errors[cycles + 1]
        if abs(miss) <= PLACEMENT_TOLERANCE:
            break
        step += miss
        errors, codes, spent = model_run(work, vvp, setup, start, cycles, step, extra)
        cpu += spent
    return errors, codes, errors[cycles + 1] - transistor_errors[cycles + 1], cpu


def matched_run(work, setup, transistor_errors, cycles, step, extra=()):
    """Placed runs with the model's DCO moved until its record shares the
    transistor record's common drift. The transistor DCO still drifts after
    its frequency was read before the placement, and a drift a fraction of a
    picosecond an edge apart moves every later decision of a bang-bang loop.
    Each move is held to MAX_DRIFT_MOVE."""
    vvp = compile_bench(work, setup.preset)
    target = common_drift(transistor_errors, cycles)
    cpu = 0.0
    for _ in range(DRIFT_ROUNDS):
        errors, codes, placement_miss, spent = placed_run(work, vvp, setup, transistor_errors, cycles, step, extra)
        cpu += spent
        miss = target - common_drift(errors, cycles)
        if abs(miss) <= DRIFT_TOLERANCE:
            break
        # a DCO faster by df shortens every fb period by 24 df / f^2
        miss = float(np.clip(miss, -MAX_DRIFT_MOVE, MAX_DRIFT_MOVE))
        setup = replace(setup, f_preset=setup.f_preset * (1 - miss / T_REF))
    else:
        errors, codes, placement_miss, spent = placed_run(work, vvp, setup, transistor_errors, cycles, step, extra)
        cpu += spent
    return errors, codes, setup.f_preset, placement_miss, cpu


# COMPARISON
# Each half of a record is a response to a phase step: the acquisition gear
# walks the error back by its proportional kick, and the limit cycle
# follows. Both records are compared edge by edge, after each record's own
# common drift is taken out, which the transistor DCO still shows after its
# frequency was read before the placement.

def crossing(errors):
    """Index of the first error with the other sign than the first, or the
    last index when none has."""
    errors = np.asarray(errors, dtype=float)
    crossed = np.flatnonzero(np.sign(errors[1:]) != np.sign(errors[0]))
    return int(crossed[0]) + 1 if crossed.size else errors.size - 1


def approach_slope(errors):
    """Least-squares slope of a half's walk, in seconds an edge, from the
    edge after the start to the first edge past the balance point. The first
    interval still carries the code from before the start for half a cycle,
    so it is used only when the error crosses at once."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 3 or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError(f"a half needs three or more finite errors, got {errors.tolist()}")
    if errors[0] == 0:
        raise measure.MeasurementError("a half starts at the balance point, so it has no approach")
    end = crossing(errors)
    first = 1 if end >= 2 else 0
    index = np.arange(first, end + 1, dtype=float)
    slope, _ = np.polyfit(index, errors[first:end + 1], 1)
    return float(slope)


def halves(cycles):
    """The late half from its first edge, and the early half from its second,
    where both runs pass through the same error after the code held before
    the step has acted. The limit cycle before the step leaves that code
    different in the two runs."""
    return slice(0, cycles), slice(cycles + 1, 2 * cycles)


def common_drift(errors, cycles):
    """Drift an edge that both halves share: the mean of their approach
    slopes. The halves walk in opposite directions, so the loop's own
    correction cancels and a frequency offset of the DCO remains."""
    return float(np.mean([approach_slope(errors[half]) for half in halves(cycles)]))


def without_drift(errors, cycles):
    """The compared edges of each half with the record's common drift taken
    out, counted from the half's first compared edge."""
    drift = common_drift(errors, cycles)
    return [errors[half] - drift * np.arange(errors[half].size) for half in halves(cycles)], drift


def check_record(name, errors, cycles):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size != 2 * cycles:
        raise measure.MeasurementError(f"{errors.size} {name} errors where the run has {2 * cycles} edges")
    if not np.all(np.isfinite(errors)):
        raise measure.MeasurementError(f"the {name} record holds a value that is not finite")
    return errors


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def agreement(transistor_errors, model_errors, cycles):
    """The rms of the difference of the two records over the rms of the
    transistor record, in per cent, in the worse half, with each half's
    figure. A model error that shows in one half only, as an extra cycle of
    latency after the step does, is not diluted by the other."""
    transistor_errors = check_record("transistor", transistor_errors, cycles)
    model_errors = check_record("model", model_errors, cycles)
    for name, half in zip(HALVES, halves(cycles)):
        part = transistor_errors[half]
        if np.ptp(part) < MIN_RESPONSE:
            raise measure.MeasurementError(f"the transistor run's error does not move in its {name} half")
    transistor, transistor_drift = without_drift(transistor_errors, cycles)
    fitted, model_drift = without_drift(model_errors, cycles)
    half_pct = tuple(100 * rms(predicted - measured) / rms(measured) for measured, predicted in zip(transistor, fitted))
    return max(half_pct), half_pct, transistor_drift, model_drift


def compare(work, setup, errors, cycles, step, extra=()):
    """Run the model from the transistor run's starts with the same
    reference step at the same edge, and compare the two responses."""
    errors = check_record("transistor", errors, cycles)
    model_errors, model_codes, f_model, miss, cpu = matched_run(work, setup, errors, cycles, step, extra)
    pct, half_pct, transistor_drift, model_drift = agreement(errors, model_errors, cycles)
    return Agreement(pct, half_pct, transistor_drift, model_drift, f_model, miss, model_errors.tolist(),
                     model_codes.tolist(), cpu)


def print_agreement(result):
    print("# model run, errors against its detector's balance point (ps): "
          + " ".join(f"{error * 1e12:.1f}" for error in result.model_errors))
    print("# model run, codes: " + " ".join(str(int(code)) for code in result.model_codes))
    for index, name in enumerate(HALVES):
        print(f"agreement_{name}_pct = {result.half_pct[index]:.1f}")
    print(f"inlock_drift_ps = {result.transistor_drift * 1e12:.3f}")
    print(f"model_drift_ps = {result.model_drift * 1e12:.3f}")
    print(f"model_f_preset_ghz = {result.f_model / 1e9:.6f}")
    print(f"model_placement_miss_ps = {result.placement_miss * 1e12:.3f}")
    print(f"agreement_pct = {result.pct:.1f}")
    print(f"agreement_cpu_s = {result.cpu:.2f}")


# RECORDED RUN
# A transistor record and the fitted parameters of its corner, kept so the
# figure can be shown against known alterations of the model without the
# transistor run.

ALTERATIONS = {
    "unaltered": {},
    "gain_1.25": {"gain": 1.25},
    "sign_reversed": {"gain": -1.0},
    "latency_plus_one": {"extra": ["+extra_latency=1"]},
}


def read_record(path):
    """name value lines, with errors and codes as lists: the in-lock run's
    settings and its record."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such record")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise measure.MeasurementError(f"{path}:{number}: not a name and numbers") from None
        if not numbers:
            raise measure.MeasurementError(f"{path}:{number}: {words[0]} has no value")
        values[words[0]] = numbers if len(numbers) > 1 else numbers[0]
    wanted = ["band", "trim", "preset", "f_preset_hz", "cycles", "step_ps", "errors_ps"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise measure.MeasurementError(f"{path}: no {', '.join(missing)}")
    return values


def altered_parameters(parameters, gain, path):
    """A copy of the parameter file with the fine and dither steps scaled."""
    values = model.read_parameters(parameters)
    for name in ("dco_fine_step_hz", "dco_dith_step_hz"):
        values[name] *= gain
    model.write_parameters(path, values)
    return path


def setup_from(parameters, band, trim, preset, f_preset):
    values = model.read_parameters(parameters)
    return Setup(Path(parameters), int(band), int(trim), int(preset), float(f_preset),
                 values["bbpd_offset_ps"] * 1e-12)


def recorded(record, parameters, work):
    values = read_record(record)
    cycles = int(values["cycles"])
    errors = np.array(values["errors_ps"]) * 1e-12
    setup = setup_from(parameters, values["band"], values["trim"], values["preset"], values["f_preset_hz"])
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    found = {}
    for name, alteration in ALTERATIONS.items():
        altered = setup
        if "gain" in alteration:
            altered = replace(setup, parameters=altered_parameters(parameters, alteration["gain"],
                                                                   work / f"params_{name}.txt"))
        found[name] = compare(work, altered, errors, cycles, values["step_ps"] * 1e-12,
                              alteration.get("extra", ()))
    return found


def main():
    parser = argparse.ArgumentParser(description="agreement figure of a recorded in-lock run against the model "
                                                 "as fitted and with known alterations")
    parser.add_argument("record", help="in-lock record (name value lines)")
    parser.add_argument("parameters", help="model parameter file of the same corner")
    parser.add_argument("work", help="folder for the model runs")
    options = parser.parse_args()
    misses = []
    for name, result in recorded(options.record, options.parameters, options.work).items():
        halves = ", ".join(f"{pct:.1f}" for pct in result.half_pct)
        print(f"{name}: agreement_pct = {result.pct:.1f} (halves {halves})")
        if (result.pct > LIMIT) == (name == "unaltered"):
            misses.append(name)
    if misses:
        raise measure.MeasurementError(f"over {LIMIT:.0f}% for the fitted model, or within it for an altered "
                                       f"one: {', '.join(misses)}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError, FileNotFoundError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)

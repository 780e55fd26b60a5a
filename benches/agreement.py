import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from spice import ROOT, SimulationError  # noqa: E402

T_REF = 10e-9
CODE_DELAY = 7.5e-9
TOP = "tb_model_agreement"
MODEL_BLOCKS = ["dco_model", "div3_model", "tspc_model", "bbpd_model", "ref_model"]
# The bench places its first edge from two fb edges, to within the 1 fs of its
# log, so a larger miss means the placement failed.
PLACEMENT_TOLERANCE = 0.1e-12
# a transistor slope below this is no walk at all, and no ratio can be formed
MIN_SLOPE = 0.01e-12
HALVES = ("late", "early")  # the first half starts with fb late


@dataclass
class Agreement:
    pct: float                # worse half
    half_pct: tuple           # late start, early start
    transistor_slopes: tuple  # s an edge
    model_slopes: tuple
    model_errors: list        # s, against the model detector's balance
    model_codes: list
    cpu: float


# MODEL RUN

def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    blocks = [ROOT / "model" / f"{name}.sv" for name in MODEL_BLOCKS]
    return [str(path) for path in blocks + [ROOT / "model" / f"{TOP}.sv"] + rtl]


def timed(command, output, work=None):
    """Run a command with its output in a file and return its exit code and
    CPU seconds."""
    with Path(output).open("w") as out:
        try:
            process = subprocess.Popen(command, cwd=work, stdout=out, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL)
        except FileNotFoundError as error:
            raise SimulationError(f"{command[0]} cannot be started: {error}") from None
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def compile_bench(work, preset, files=None):
    """Compile the bench into work and return the target and the CPU
    seconds."""
    target = Path(work) / "model_agreement.vvp"
    output = Path(work) / "model_agreement.iverilog.log"
    command = ["iverilog", "-g2012", "-o", str(target), "-s", TOP, "-P", f"{TOP}.PRESET={int(preset)}"]
    code, cpu = timed(command + list(files or sources()), output)
    if code != 0:
        text = output.read_text(errors="replace").strip()
        raise SimulationError(f"iverilog failed for {TOP}: {text[-2000:]}")
    return target, cpu


def run_bench(vvp, arguments, work):
    """Run the compiled bench and return its CPU seconds. A non-zero exit or
    an error line from an assertion is a failed run."""
    output = Path(work) / "model_agreement.vvp.log"
    code, cpu = timed(["vvp", "-N", str(vvp)] + list(arguments), output, work)
    text = output.read_text(errors="replace")
    if code != 0 or "FATAL" in text or "ERROR" in text:
        raise SimulationError(f"{vvp.name} failed (exit {code}), see {output}")
    return cpu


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


def model_run(work, tuning, start, cycles, step):
    work = Path(work).resolve()
    edges = 2 * cycles
    vvp, cpu = compile_bench(work, tuning.preset)
    log = work / "model_agreement.txt"
    if log.exists():
        log.unlink()
    arguments = [f"+log={log.name}", f"+band={tuning.band}", f"+f_preset_hz={tuning.f_preset:.9e}",
                 f"+kfine_hz={tuning.kfine:.6e}", f"+kdith_hz={tuning.kdith:.6e}",
                 f"+start_ps={start * 1e12:.6f}", f"+step_ps={step * 1e12:.6f}",
                 f"+step_edge={cycles}", f"+edges={edges}"]
    cpu += run_bench(vvp, arguments, work)
    ref, fb, codes = read_log(log, edges)
    found = measure.phase_errors(ref, fb, period=T_REF)
    if found.missed.size:
        raise measure.MeasurementError(f"{found.missed.size} model reference edges have no fb edge")
    errors = found.errors
    if abs(errors[0] - start) > PLACEMENT_TOLERANCE:
        raise measure.MeasurementError(f"the model starts {errors[0] * 1e12:.3f} ps late, "
                                       f"not {start * 1e12:.3f} ps")
    return errors, codes, cpu


# COMPARISON
# Each half of a run starts well away from the balance point and the
# acquisition gear walks the error back by its proportional kick. The slope
# of that walk, in seconds an edge, is fitted by least squares from the
# edge after the start to the first edge past the balance point.

def approach_slope(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 3 or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError(f"a half needs three or more finite errors, got {errors.tolist()}")
    if errors[0] == 0:
        raise measure.MeasurementError("a half starts at the balance point, so it has no approach")
    crossed = np.flatnonzero(np.sign(errors[1:]) != np.sign(errors[0]))
    end = int(crossed[0]) + 1 if crossed.size else errors.size - 1

    # The first interval still carries the code from before the start for half
    # a cycle, so it is used only when the error crosses at once.
    first = 1 if end >= 2 else 0
    index = np.arange(first, end + 1, dtype=float)
    slope, _ = np.polyfit(index, errors[first:end + 1], 1)
    return float(slope)


def agreement(transistor_errors, model_errors, cycles):
    """The model's correction gain against the transistors', in per cent,
    with the per-half figures beside it. The gain is half the difference of
    the two halves' slopes and their mean is a frequency offset, which
    drifts both halves alike: in the loop bench the DCO runs up to about a
    fine step off the tuning run's frequency, which the model cannot know."""
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    model_errors = np.asarray(model_errors, dtype=float)
    for name, errors in (("transistor", transistor_errors), ("model", model_errors)):
        if errors.ndim != 1 or errors.size != 2 * cycles:
            raise measure.MeasurementError(f"{errors.size} {name} errors where the run has {2 * cycles} edges")
    halves = (slice(0, cycles), slice(cycles, 2 * cycles))
    transistor = tuple(approach_slope(transistor_errors[half]) for half in halves)
    model = tuple(approach_slope(model_errors[half]) for half in halves)
    for name, slope in zip(HALVES, transistor):
        if abs(slope) < MIN_SLOPE:
            raise measure.MeasurementError(f"the transistor run's error does not move in its {name} half")
    half_pct = tuple(100 * abs(m - t) / abs(t) for m, t in zip(model, transistor))
    gain_transistor, gain_model = correction_gain(transistor), correction_gain(model)
    if abs(gain_transistor) < MIN_SLOPE:
        raise measure.MeasurementError("the transistor run's halves walk alike, so it shows no correction")
    pct = 100 * abs(gain_model - gain_transistor) / abs(gain_transistor)
    return pct, half_pct, transistor, model


def correction_gain(slopes):
    """Correction an edge from the late and early halves' slopes, positive
    when both walk towards the balance point."""
    late, early = slopes
    return (early - late) / 2


def frequency_offset(slopes):
    late, early = slopes
    return (early + late) / 2


def compare(work, tuning, errors, cycles, step):
    """Run the model from the transistor run's first error with the same
    reference step at the same edge, and compare the two responses."""
    errors = np.asarray(errors, dtype=float)
    if errors.size != 2 * cycles or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError(f"{errors.size} transistor errors where the run has {2 * cycles} edges")
    model_errors, model_codes, cpu = model_run(work, tuning, float(errors[0]), cycles, step)
    pct, half_pct, transistor, model = agreement(errors, model_errors, cycles)
    return Agreement(pct, half_pct, transistor, model, model_errors.tolist(), model_codes, cpu)


def print_agreement(result):
    print("# model run, errors against its detector's balance point (ps): "
          + " ".join(f"{error * 1e12:.1f}" for error in result.model_errors))
    print("# model run, codes: " + " ".join(str(code) for code in result.model_codes))
    for index, name in enumerate(HALVES):
        print(f"inlock_slope_{name}_ps = {result.transistor_slopes[index] * 1e12:.3f}")
        print(f"model_slope_{name}_ps = {result.model_slopes[index] * 1e12:.3f}")
        print(f"agreement_{name}_pct = {result.half_pct[index]:.1f}")
    for name, slopes in (("inlock", result.transistor_slopes), ("model", result.model_slopes)):
        print(f"{name}_gain_ps = {correction_gain(slopes) * 1e12:.3f}")
        print(f"{name}_offset_ps = {frequency_offset(slopes) * 1e12:.3f}")
    print(f"agreement_pct = {result.pct:.1f}")
    print(f"agreement_cpu_s = {result.cpu:.2f}")

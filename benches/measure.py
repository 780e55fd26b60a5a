from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


# FILE INPUT

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _find_fault(lines, offset, columns, path):
    for number, line in enumerate(lines, start=offset + 1):
        tokens = line.split()
        if tokens and len(tokens) != columns:
            raise MeasurementError(
                f"{path}:{number}: {len(tokens)} columns where the file has {columns}")
        for token in tokens:
            if not _is_number(token):
                raise MeasurementError(f"{path}:{number}: non-numeric value {token!r}")
    raise MeasurementError(f"{path}: numeric data could not be read")


def _check_header(header, names, single_scale, path):
    if single_scale:
        expected = ["time"] + list(names)
    else:
        expected = [label for name in names for label in ("time", name)]
    if [label.lower() for label in header] != [label.lower() for label in expected]:
        raise MeasurementError(
            f"{path}: header {' '.join(header)!r} does not match {' '.join(expected)!r}")


def read_wrdata(path, names, repeated_times=False):
    """Read an ngspice wrdata file and return (time, {name: values}).

    Both layouts are accepted: a time column before every vector (the default)
    and one time column first (set wr_singlescale). A header line written under
    set wr_vecnames must name the vectors in the order given. With
    repeated_times, samples that repeat the previous time to the printed
    precision (XSPICE event iterations) are dropped, keeping the last; time
    that goes backwards is still an error.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise MeasurementError("read_wrdata needs at least one vector name")
    if len(set(names)) != len(names):
        raise MeasurementError(f"repeated vector name in {names}")
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such waveform file")

    text_lines = path.read_text().splitlines()
    first = next((index for index, line in enumerate(text_lines) if line.strip()), None)
    if first is None:
        raise MeasurementError(f"{path}: file is empty")

    tokens = text_lines[first].split()
    columns = len(tokens)
    multi_columns = 2 * len(names)
    single_columns = len(names) + 1
    if columns not in (multi_columns, single_columns):
        raise MeasurementError(
            f"{path}:{first + 1}: {columns} columns, expected {multi_columns} "
            f"(time before each vector) or {single_columns} (one time column) "
            f"for {len(names)} vectors")
    single_scale = columns == single_columns

    # Optional header
    if not _is_number(tokens[0]):
        _check_header(tokens, names, single_scale, path)
        first += 1
    body = text_lines[first:]
    if not any(line.strip() for line in body):
        raise MeasurementError(f"{path}: header but no data")

    # Fast read, with a line by line search for the fault when it fails
    try:
        data = np.loadtxt(body, dtype=float, comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != columns:
        _find_fault(body, first, columns, path)
    line_numbers = [number for number, line in enumerate(body, start=first + 1) if line.strip()]
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise MeasurementError(f"{path}:{line_numbers[row]}: value is not finite")

    # Time columns
    time = data[:, 0]
    if single_scale:
        if columns >= 4 and columns % 2 == 0 and all(
                np.array_equal(data[:, index], time) for index in range(2, columns, 2)):
            raise MeasurementError(
                f"{path}: columns look like time before each of {columns // 2} vectors, "
                f"not one time column and {len(names)} vectors")
        vectors = [data[:, 1 + index] for index in range(len(names))]
    else:
        for index in range(1, len(names)):
            if not np.array_equal(data[:, 2 * index], time):
                raise MeasurementError(
                    f"{path}: time column of {names[index]!r} differs from the first")
        vectors = [data[:, 2 * index + 1] for index in range(len(names))]

    if repeated_times:
        keep = np.append(np.diff(time) != 0, True)
        time = time[keep]
        vectors = [vector[keep] for vector in vectors]
        line_numbers = [number for number, kept in zip(line_numbers, keep) if kept]

    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(
            f"{path}:{line_numbers[row]}: time {time[row]:.8e} does not increase "
            f"from {time[row - 1]:.8e}")

    return time, dict(zip(names, vectors))


# ARGUMENT CHECKS

def _samples(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasurementError("need at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("samples contain a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")
    return t, v


def _edges(edges, label):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasurementError(f"{label} edges must be a flat list of times")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{label} edges are not in increasing order")
    return edges


def _reference_period(ref_edges, period):
    if period is not None:
        if period <= 0:
            raise MeasurementError(f"reference period must be positive, got {period}")
        return float(period)
    if ref_edges.size < 2:
        raise MeasurementError("need two reference edges to find the period")
    return float(np.median(np.diff(ref_edges)))


# EDGES AND FREQUENCY

def crossings(t, v, level, edge):
    """Times at which v crosses level upward ('rise') or downward ('fall'),
    interpolated linearly between samples."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, v = _samples(t, v)

    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(edges):
    """Mean frequency of a list of edge times, from the slope of a
    least-squares line through edge time against edge number."""
    edges = _edges(edges, "clock")
    if edges.size < 2:
        raise MeasurementError("need at least two edges for a frequency")
    index = np.arange(edges.size, dtype=float)
    index -= index.mean()
    period = np.dot(index, edges - edges.mean()) / np.dot(index, index)
    return 1.0 / period


def high_share(rises, falls):
    """Share of the period for which a clock is high: the mean time from each
    rise to the next fall over the mean period between the first and the last
    rise. Each interval of rises must hold exactly one fall."""
    rises = _edges(rises, "rising")
    falls = _edges(falls, "falling")
    if rises.size < 2:
        raise MeasurementError("need two rising edges for a duty cycle")
    inside = [np.count_nonzero((falls > start) & (falls < stop)) for start, stop in zip(rises, rises[1:])]
    if any(count != 1 for count in inside):
        raise MeasurementError(f"the rising edges do not alternate with the falling ones ({inside} falls a period)")
    highs = falls[np.searchsorted(falls, rises[:-1], side="right")] - rises[:-1]
    return float(np.mean(highs) / np.mean(np.diff(rises)))


# PHASE ERROR

@dataclass(frozen=True)
class PhaseErrors:
    times: np.ndarray    # ref edge of each error
    errors: np.ndarray   # fb minus ref, positive when fb lags
    missed: np.ndarray   # ref edges with no fb edge in reach


def phase_errors(ref_edges, fb_edges, period=None, record=None):
    """Signed error fb - ref at every ref rising edge, positive when fb lags
    (the DCO is slow).

    The fb edge nearest each ref edge within half a reference period is used.
    A ref edge with none is listed in missed and gets no error. With record
    given as (start, end), ref edges whose half-period window leaves the record
    are not judged at all. The period defaults to the median ref spacing.
    """
    ref_edges = _edges(ref_edges, "ref")
    fb_edges = _edges(fb_edges, "fb")
    half = _reference_period(ref_edges, period) / 2

    if record is not None:
        start, end = record
        inside = (ref_edges - half >= start) & (ref_edges + half <= end)
        ref_edges = ref_edges[inside]

    times, errors, missed = [], [], []
    for ref in ref_edges:
        low = np.searchsorted(fb_edges, ref - half, side="left")
        high = np.searchsorted(fb_edges, ref + half, side="left")
        if low == high:
            missed.append(ref)
            continue
        candidates = fb_edges[low:high]
        nearest = candidates[np.argmin(np.abs(candidates - ref))]
        times.append(ref)
        errors.append(nearest - ref)

    return PhaseErrors(np.array(times), np.array(errors), np.array(missed))


@dataclass(frozen=True)
class EdgeCount:
    ref_times: np.ndarray  # ref edges in the window
    counts: np.ndarray     # fb edges belonging to each

    @property
    def fb_per_ref(self):
        return float(self.counts.mean())

    @property
    def ok(self):
        return bool(np.all(self.counts == 1))


def edge_count_check(ref_edges, fb_edges, t0, t1, period=None):
    """Number of fb rising edges belonging to each ref rising edge in [t0, t1].

    An fb edge belongs to the ref edge nearest to it, so a locked loop whose fb
    dithers around ref still counts exactly one per ref edge. Boundaries are
    the midpoints between ref edges, and half a period beyond the first and
    last ones.
    """
    ref_edges = _edges(ref_edges, "ref")
    fb_edges = _edges(fb_edges, "fb")
    if t1 <= t0:
        raise MeasurementError(f"empty window [{t0}, {t1}]")
    half = _reference_period(ref_edges, period) / 2

    middles = (ref_edges[:-1] + ref_edges[1:]) / 2
    lower = np.concatenate(([ref_edges[0] - half], middles))
    upper = np.concatenate((middles, [ref_edges[-1] + half]))

    chosen = (ref_edges >= t0) & (ref_edges <= t1)
    if not np.any(chosen):
        raise MeasurementError(f"no ref edge in [{t0}, {t1}]")
    counts = (np.searchsorted(fb_edges, upper[chosen], side="left")
              - np.searchsorted(fb_edges, lower[chosen], side="left"))
    return EdgeCount(ref_edges[chosen], counts)


# SETTLING AND LOCK

def worst_abs(values):
    """Largest magnitude in values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values to take the worst of")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("values contain a number that is not finite")
    return float(np.max(np.abs(values)))


def _settle_index(errors, band):
    outside = np.flatnonzero(np.abs(errors) > band)
    if outside.size == 0:
        return 0
    if outside[-1] == errors.size - 1:
        return None
    return int(outside[-1] + 1)


def _error_series(times, errors, band):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise MeasurementError(f"time and error shapes differ: {times.shape} and {errors.shape}")
    if times.size == 0:
        raise MeasurementError("no phase errors to judge")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasurementError("phase errors contain a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("error times do not increase")
    if band <= 0:
        raise MeasurementError(f"band must be positive, got {band}")
    return times, errors


def settle_time(times, errors, band):
    """First time from which |error| <= band holds to the end of the record,
    or None when the last error is outside the band."""
    times, errors = _error_series(times, errors, band)
    index = _settle_index(errors, band)
    return None if index is None else float(times[index])


@dataclass(frozen=True)
class LockVerdict:
    locked: bool
    settle_time: float | None  # None when never settled
    worst_error: float         # largest |error| from settle_time, or from hold_from
    cycles_held: int           # errors after the settling one
    missed: int                # missed fb edges from settle_time, or from hold_from


def lock_verdict(times, errors, band, hold_from, min_cycles, missed=()):
    """Judge lock on the errors at or after hold_from.

    The loop is locked when the errors settle inside the band, stay there to
    the end, at least min_cycles errors follow the settling one, and no fb edge
    is missed from the settling time on (missed takes PhaseErrors.missed).
    """
    times, errors = _error_series(times, errors, band)
    if min_cycles < 1:
        raise MeasurementError(f"min_cycles must be at least 1, got {min_cycles}")
    judged = times >= hold_from
    if not np.any(judged):
        raise MeasurementError(f"no phase error at or after {hold_from}")
    times, errors = times[judged], errors[judged]
    missed = np.asarray(missed, dtype=float)

    index = _settle_index(errors, band)
    if index is None:
        return LockVerdict(False, None, worst_abs(errors), 0, int(np.sum(missed >= hold_from)))

    settled_at = float(times[index])
    cycles_held = errors.size - index - 1
    missed_after = int(np.sum(missed >= settled_at))
    locked = cycles_held >= min_cycles and missed_after == 0
    return LockVerdict(locked, settled_at, worst_abs(errors[index:]), cycles_held, missed_after)


# POWER

def average_power(t, v, i, t0, t1):
    """Mean power delivered by a supply source over [t0, t1], in watts.

    ngspice counts a voltage source's current as positive when it enters the
    positive terminal and flows through the source, so a source that delivers
    power shows a negative current. The result is the mean of -v * i, positive
    for a delivering source. v can be a constant. The power is integrated by
    the trapezoid rule on the simulator's own time points, with the window ends
    interpolated.
    """
    t, i = _samples(t, i)
    v = np.asarray(v, dtype=float)
    if v.shape not in ((), t.shape):
        raise MeasurementError(f"supply voltage shape {v.shape} fits neither a constant nor {t.shape}")
    v = np.broadcast_to(v, t.shape)
    if not np.all(np.isfinite(v)):
        raise MeasurementError("supply voltage contains a value that is not finite")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasurementError(
            f"window [{t0}, {t1}] is empty or outside the record [{t[0]}, {t[-1]}]")

    power = -v * i
    inside = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, power)], power[inside],
                             [np.interp(t1, t, power)]))
    energy = np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2
    return float(energy / (t1 - t0))


# LOOP BENCH

def divides_by(edges, rate, tolerance, spread, periods=16):
    """True when the last `periods` edge intervals run at `rate`: their mean
    within `tolerance` and every one within `spread` (both relative). An
    injection-locked divider whose supply still drifts keeps every interval
    close, while one that slips shows an interval off by a whole input cycle.
    A clock with too few edges does not divide."""
    edges = _edges(edges, "clock")
    if rate <= 0 or tolerance <= 0 or spread <= 0 or periods < 2:
        raise MeasurementError(f"rate, tolerance, spread and periods must be positive: "
                               f"{rate}, {tolerance}, {spread}, {periods}")
    if edges.size < periods + 1:
        return False
    intervals = np.diff(edges[-periods - 1:]) * rate
    return bool(abs(np.mean(intervals) - 1) < tolerance and np.all(np.abs(intervals - 1) < spread))


def longest_run(codes, flags):
    """First and last code of the longest run of consecutive entries whose flag
    is set, from a table in increasing code order; None when no flag is set.
    The lower run wins a tie."""
    codes = np.asarray(codes)
    flags = np.asarray(flags, dtype=bool)
    if codes.ndim != 1 or codes.shape != flags.shape or codes.size == 0:
        raise MeasurementError(f"codes and flags must be equal flat lists, got {codes.shape} and {flags.shape}")
    if np.any(np.diff(codes) <= 0):
        raise MeasurementError("codes are not in increasing order")
    best, start = None, None
    for index, flag in enumerate(np.append(flags, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if best is None or index - start > best[1] - best[0] + 1:
                best = (start, index - 1)
            start = None
    return None if best is None else (codes[best[0]].item(), codes[best[1]].item())


def balance_point(skews, decisions):
    """Skew at which a bang-bang detector's decision flips, from decisions
    taken at increasing skews. Decisions must be 1 (fb leads) up to one point
    and 0 after it; the flip is placed midway between the two skews."""
    skews = np.asarray(skews, dtype=float)
    decisions = np.asarray(decisions)
    if skews.ndim != 1 or skews.shape != decisions.shape or skews.size < 2:
        raise MeasurementError(f"skews and decisions must be equal flat lists, got {skews.shape} and {decisions.shape}")
    if np.any(np.diff(skews) <= 0):
        raise MeasurementError("skews are not in increasing order")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasurementError("decisions must be 0 or 1")
    decisions = decisions.astype(bool)
    flips = np.flatnonzero(decisions[:-1] & ~decisions[1:])
    if flips.size != 1 or not np.all(decisions[:flips[0] + 1]) or np.any(decisions[flips[0] + 1:]):
        raise MeasurementError(f"decisions do not flip once from 1 to 0: {decisions.astype(int).tolist()}")
    return float((skews[flips[0]] + skews[flips[0] + 1]) / 2)


def correction_gain(errors, codes, before):
    """Change of the phase slope per unit of code, by least squares.

    errors[k] is the phase error (fb minus ref) at reference edge k and codes[k]
    the code applied from half a cycle after edge k, so the fb period between
    edges k and k+1 sees the mean of codes[k-1] and codes[k]; before is the
    code ahead of the first edge. A loop that corrects the right way has a
    negative gain, because a higher code shortens the fb period."""
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if errors.ndim != 1 or errors.shape != codes.shape or errors.size < 3:
        raise MeasurementError(f"need three or more errors and codes of equal length, got {errors.shape} and {codes.shape}")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(codes))):
        raise MeasurementError("errors or codes contain a value that is not finite")
    slopes = np.diff(errors)
    applied = (codes[:-1] + np.concatenate(([before], codes[:-2]))) / 2
    if np.ptp(applied) == 0:
        raise MeasurementError("the code never changed, so the gain cannot be fitted")
    design = np.column_stack([np.ones_like(applied), applied])
    fit, *_ = np.linalg.lstsq(design, slopes, rcond=None)
    return float(fit[1])


def first_reach(t, v, level):
    """First time at which |v| reaches level, interpolated between samples;
    None when it never does. An oscillator's build-up time is the first time
    its swing reaches 90% of its settled amplitude."""
    t, v = _samples(t, v)
    if not level > 0:
        raise MeasurementError(f"level must be positive, got {level}")
    magnitude = np.abs(v)
    above = np.flatnonzero(magnitude >= level)
    if above.size == 0:
        return None
    index = above[0]
    if index == 0:
        return float(t[0])
    fraction = (level - magnitude[index - 1]) / (magnitude[index] - magnitude[index - 1])
    return float(t[index - 1] + fraction * (t[index] - t[index - 1]))


# CORRECTION SIGN AND SETTLING BY PART

@dataclass(frozen=True)
class Corrections:
    late: int          # judged moves after edges where fb lagged by more than the threshold
    early: int         # and where it led
    wrong: tuple       # edge indices whose move went the wrong way

    @property
    def ok(self):
        return not self.wrong and self.late > 0 and self.early > 0


def correction_signs(errors, codes, held, threshold, min_move):
    """Check that the code after every large error opposes it.

    errors[k] is fb minus ref less the detector's balance point at edge k,
    positive when fb lags, and codes[k] the code applied from half a cycle
    after edge k. held is the code ahead of the first edge, and each move is
    taken from it, because a proportional kick stands on an integral that
    creeps by a fraction of a step a cycle. A move smaller than min_move is
    not judged. After an edge whose error exceeds the threshold in size the
    move must have the error's sign, because a lagging fb needs a faster DCO
    and so a higher code. Both sides must show a judged move."""
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if errors.ndim != 1 or errors.shape != codes.shape or errors.size == 0:
        raise MeasurementError(f"errors and codes must be equal flat lists, got {errors.shape} and {codes.shape}")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(codes)) and np.isfinite(held)):
        raise MeasurementError("errors or codes contain a value that is not finite")
    if not (threshold > 0 and min_move > 0):
        raise MeasurementError(f"threshold and min_move must be positive, got {threshold} and {min_move}")
    moves = codes - held
    judged = (np.abs(errors) > threshold) & (np.abs(moves) >= min_move)
    wrong = np.flatnonzero(judged & (np.sign(moves) != np.sign(errors)))
    late = int(np.sum(judged & (errors > 0)))
    early = int(np.sum(judged & (errors < 0)))
    return Corrections(late, early, tuple(int(index) for index in wrong))


def part_settle_time(times, errors, band, start, stop):
    """Settling inside one part of a record: the first edge time in
    [start, stop) from which |error| <= band holds up to stop, or None when
    the last error of the part is outside the band. Edges outside the part
    are not looked at, so a later step or gear shift cannot lengthen it."""
    times, errors = _error_series(times, errors, band)
    if not stop > start:
        raise MeasurementError(f"empty part [{start}, {stop})")
    inside = (times >= start) & (times < stop)
    if not np.any(inside):
        raise MeasurementError(f"no phase error in [{start}, {stop})")
    return settle_time(times[inside], errors[inside], band)


def decision_boundary(errors, decisions):
    """Skew at which a bang-bang detector flips, from a closed-loop record of
    errors (fb minus ref) and the decision taken at each (1 when fb leads).

    The boundary is the threshold that the fewest decisions disagree with,
    midway between the two neighbouring errors. Returns (boundary, number of
    decisions that disagree). A record with one kind of decision has none."""
    errors = np.asarray(errors, dtype=float)
    decisions = np.asarray(decisions)
    if errors.ndim != 1 or errors.shape != decisions.shape or errors.size < 2:
        raise MeasurementError(f"errors and decisions must be equal flat lists, got {errors.shape} and {decisions.shape}")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("errors contain a value that is not finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasurementError("decisions must be 0 or 1")
    if np.all(decisions == decisions[0]):
        raise MeasurementError(f"every decision is {int(decisions[0])}, so the detector never flipped")
    order = np.argsort(errors, kind="stable")
    ordered_errors, ordered = errors[order], decisions[order].astype(int)

    # disagreements with the threshold placed after the first k sorted errors
    ones_after = np.concatenate(([0], np.cumsum(ordered[::-1])))[::-1]
    zeros_before = np.concatenate(([0], np.cumsum(1 - ordered)))
    disagree = zeros_before + ones_after
    split = int(np.argmin(disagree[1:-1])) + 1
    boundary = (ordered_errors[split - 1] + ordered_errors[split]) / 2
    return float(boundary), int(disagree[split])

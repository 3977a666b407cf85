"""Waveform measurements"""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or edge train that cannot be measured."""


class Waveforms(dict):
    """Signals by header name, also found by the lower-case name."""

    def _lookup(self, name):
        for key in self.keys():
            if key.lower() == str(name).lower():
                return key
        return None

    def __missing__(self, name):
        key = self._lookup(name)
        if key is None:
            raise MeasureError(f"no signal {name!r}; the file holds {list(self.keys())}")
        return dict.__getitem__(self, key)

    def __contains__(self, name):
        return self._lookup(name) is not None

    def get(self, name, default=None):
        return self[name] if name in self else default


def _finite_array(values, name, minimum=1):
    """A 1-D float array of finite values with at least minimum entries."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} holds {array.size} values, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _increasing(values, name, minimum):
    """A finite, strictly increasing array such as a time axis or an edge train."""
    array = _finite_array(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def _waveform(t, v, name):
    """Check a time axis and one signal sampled on it."""
    time = _increasing(t, "time", 2)
    signal = _finite_array(v, name, 2)
    if signal.size != time.size:
        raise MeasureError(f"{name} has {signal.size} samples but time has {time.size}")
    return time, signal


def _number(value, name):
    """A finite real number."""
    real = isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, bool)
    if not real or not math.isfinite(value):
        raise MeasureError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _positive(value, name):
    if _number(value, name) <= 0:
        raise MeasureError(f"{name} must be positive, got {value!r}")
    return float(value)


def _whole_count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise MeasureError(f"{name} must be a positive whole number, got {value!r}")
    return int(value)


def read_wrdata(path) -> dict[str, np.ndarray]:
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no wrdata file at {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    # header
    names = lines[0]
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: first line must be a header starting with 'time', got {names[0]!r}")
    if len({name.lower() for name in names}) != len(names):
        raise MeasureError(f"{path}: header repeats a name: {names}")

    # rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: non-numeric text {' '.join(fields)!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} data rows, needs at least 2")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds NaN or infinite values")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time is not strictly increasing")

    return Waveforms((name, table[:, column].copy()) for column, name in enumerate(names))


def crossing_times(t, v, level, edge="rise") -> np.ndarray:
    """Times where v crosses level in the given direction, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    time, signal = _waveform(t, v, "signal")
    level = _number(level, "level")

    # side of the level at each sample off the level
    # Samples exactly at the level take no side, so a signal that rests on the level
    # counts once when it leaves on the other side and not at all when it turns back.
    off = np.flatnonzero(signal != level)
    side = np.sign(signal[off] - level)
    change = np.flatnonzero(side[1:] != side[:-1])
    wanted = side[change] < 0 if edge == "rise" else side[change] > 0
    before = off[change[wanted]]

    # interpolate between the last sample off the level and the next one
    after = before + 1
    fraction = (level - signal[before]) / (signal[after] - signal[before])
    return time[before] + fraction * (time[after] - time[before])


def mean_frequency(edges, start=None, stop=None) -> float:
    """Mean frequency (count - 1) / (last - first) of the edges within [start, stop]."""
    edges = _increasing(edges, "edges", 0)
    low = -np.inf if start is None else _number(start, "start")
    high = np.inf if stop is None else _number(stop, "stop")
    if low >= high:
        raise MeasureError(f"window start {start} is not before stop {stop}")
    inside = edges[(edges >= low) & (edges <= high)]
    if inside.size < 2:
        raise MeasureError(f"{inside.size} edges within [{start}, {stop}], need at least 2")
    return (inside.size - 1) / (inside[-1] - inside[0])


def timing_error(edges) -> tuple[float, np.ndarray]:
    """Fit t_i = t0 + i*T; return T and the residuals."""
    edges = _increasing(edges, "edges", 3)
    index = np.arange(edges.size, dtype=float)

    # centred least squares
    index_offset = index - index.mean()
    time_offset = edges - edges.mean()
    period = np.sum(index_offset * time_offset) / np.sum(index_offset**2)
    errors = time_offset - period * index_offset
    return float(period), errors


def spur_dbc(edges, f_ref, cycles=None) -> tuple[float, int]:
    """Largest reference spur of a clock from its edge times: (dBc per sideband, harmonic)."""
    edges = _increasing(edges, "edges", 3)
    f_ref = _positive(f_ref, "f_ref")

    # whole reference cycles at the end of the record
    clock_per_ref = mean_frequency(edges) / f_ref
    if clock_per_ref <= 2:
        raise MeasureError(f"clock is {clock_per_ref:.3g} times f_ref; no harmonic lies below half the clock")
    available = math.floor(edges.size / clock_per_ref + 1e-6)
    cycles = available if cycles is None else _whole_count(cycles, "cycles")
    if cycles < 10:
        raise MeasureError(f"spur needs at least 10 reference cycles, got {cycles}")
    if cycles > available:
        raise MeasureError(f"spur asks for {cycles} reference cycles, the edges hold {available}")
    window = edges[-round(cycles * clock_per_ref):]

    # phase error
    period, errors = timing_error(window)
    phase = 2 * np.pi * errors / period
    index = np.arange(window.size, dtype=float)
    ideal = index * period

    # harmonics up to half the clock frequency
    # Fit all harmonics together with the line the period fit took out, so that the
    # line does not hide part of a slow sine over a short record. Edge times can't tell
    # the sine from the cosine at half the clock, so the harmonic there, within a quarter
    # of f_ref, gets the alternating column alone; a sine column would be nearly zero
    # and turn timing noise into a false spur.
    half = clock_per_ref / 2
    harmonics = np.arange(1, math.floor(half + 0.25) + 1)
    columns = [np.ones_like(index), index - index.mean()]
    spans = []
    for k in harmonics:
        start = len(columns)
        if abs(k - half) < 0.25:
            columns.append((-1.0) ** index)
        else:
            angle = 2 * np.pi * k * f_ref * ideal
            columns += [np.cos(angle), np.sin(angle)]
        spans.append(slice(start, len(columns)))
    coefficients = np.linalg.lstsq(np.column_stack(columns), phase, rcond=None)[0]

    # narrowband sideband level
    beta = np.array([np.linalg.norm(coefficients[span]) for span in spans])
    levels = 20 * np.log10(np.maximum(beta, 1e-12) / 2)
    worst = int(np.argmax(levels))
    return float(levels[worst]), int(harmonics[worst])


def average_power(t, current, volts, start, stop) -> float:
    """Mean of volts*current over [start, stop] in watts, by trapezoid integration."""
    time, current = _waveform(t, current, "current")
    if np.ndim(volts) == 0:
        volts = np.full(time.size, volts, dtype=float)
    time, volts = _waveform(time, volts, "volts")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if start >= stop:
        raise MeasureError(f"window start {start} is not before stop {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window [{start}, {stop}] lies outside the data [{time[0]}, {time[-1]}]")

    # samples inside the window plus both ends
    inside = (time > start) & (time < stop)
    count = np.count_nonzero(inside)
    if count < 2:
        raise MeasureError(f"window [{start}, {stop}] holds {count} samples, needs at least 2")
    power = volts * current
    window_time = np.concatenate(([start], time[inside], [stop]))
    end_power = np.interp([start, stop], time, power)
    window_power = np.concatenate(([end_power[0]], power[inside], [end_power[1]]))

    # trapezoid mean
    energy = np.sum(0.5 * (window_power[1:] + window_power[:-1]) * np.diff(window_time))
    mean_power = energy / (stop - start)
    if mean_power <= 0:
        raise MeasureError(f"mean power {mean_power:.4g} W is not positive; check the supply current sign")
    return float(mean_power)


def phase_errors(ref_edges, clock_edges) -> np.ndarray:
    """Signed time from each reference edge to the nearest clock edge (clock minus reference)."""
    ref_edges = _increasing(ref_edges, "reference edges", 1)
    clock_edges = _increasing(clock_edges, "clock edges", 2)
    period = (clock_edges[-1] - clock_edges[0]) / (clock_edges.size - 1)

    # nearest clock edge on either side
    later = np.clip(np.searchsorted(clock_edges, ref_edges), 0, clock_edges.size - 1)
    earlier = np.clip(later - 1, 0, clock_edges.size - 1)
    late_error = clock_edges[later] - ref_edges
    early_error = clock_edges[earlier] - ref_edges
    errors = np.where(np.abs(late_error) <= np.abs(early_error), late_error, early_error)

    # reference edges with no clock edge near
    far = np.flatnonzero(np.abs(errors) > period / 2)
    if far.size:
        where = ref_edges[far[0]]
        raise MeasureError(f"reference edge at {where:.6g} s has no clock edge within half a clock period")
    return errors


def median_delay(first_edges, second_edges, after, within) -> float:
    """Median time from each first edge after a time to the next second edge, which must follow within a span."""
    first_edges = _increasing(first_edges, "first edges", 1)
    second_edges = _increasing(second_edges, "second edges", 1)
    after = _number(after, "after")
    within = _positive(within, "within")
    starts = first_edges[first_edges > after]
    following = np.searchsorted(second_edges, starts, side="right")
    keep = following < second_edges.size
    delays = second_edges[following[keep]] - starts[keep]
    delays = delays[delays <= within]
    if delays.size < 3:
        raise MeasureError(f"{delays.size} edge pairs after {after:.6g} s within {within:.3g} s, need 3")
    return float(np.median(delays))


def lock_decision(clock_edges, ref_edges, n, errors, ppm=100.0, settle_ps=3.0, cycles=10) -> dict:
    """Lock from the clock frequency and the phase error spread over the last reference cycles."""
    cycles = _whole_count(cycles, "cycles")
    ref_edges = _increasing(ref_edges, "reference edges", cycles + 1)
    clock_edges = _increasing(clock_edges, "clock edges", 2)
    errors = _finite_array(errors, "errors", cycles)
    n = _positive(n, "n")
    ppm = _positive(ppm, "ppm")
    settle_ps = _positive(settle_ps, "settle_ps")

    # frequency over the last reference cycles
    start, stop = ref_edges[-cycles - 1], ref_edges[-1]
    f_ref = cycles / (stop - start)
    f_clock = mean_frequency(clock_edges, start, stop)
    freq_error_ppm = (f_clock / (n * f_ref) - 1) * 1e6

    # settling of the phase error
    recent = errors[-cycles:]
    error_spread_ps = (recent.max() - recent.min()) * 1e12

    locked = abs(freq_error_ppm) <= ppm and error_spread_ps <= settle_ps
    return {
        "locked": int(locked),
        "freq_error_ppm": float(freq_error_ppm),
        "error_spread_ps": float(error_spread_ps),
        "final_error_ps": float(recent[-1] * 1e12),
    }


def rise_time(t, v, low, high) -> float:
    """Median 10-90 style rise time: from the last crossing of low to the next crossing of high, over each rise."""
    low, high = _number(low, "low"), _number(high, "high")
    if high <= low:
        raise MeasureError(f"the high level {high} must lie above the low level {low}")
    starts = crossing_times(t, v, low, "rise")
    ends = crossing_times(t, v, high, "rise")
    times = []
    for start in starts:
        later = ends[ends > start]
        if later.size and not np.any((starts > start) & (starts < later[0])):
            times.append(later[0] - start)
    if not times:
        raise MeasureError("no whole rising edge between the two levels")
    return float(np.median(times))


def corrects_toward(errors, target, control_change) -> bool:
    """Whether a loop corrects with the right sign: its control moves the way the start error asks, and the sampled
    error ends nearer target than it started.

    A positive error asks for a positive control change (an edge late on the reference asks for a faster clock).
    """
    errors = _finite_array(errors, "errors", 2)
    target = _number(target, "target")
    control_change = _number(control_change, "control change")
    start, end = errors[0] - target, errors[-1] - target
    if start == 0:
        raise MeasureError("the errors start at the target, so no correction can be seen")
    return bool(abs(end) < abs(start) and np.sign(control_change) == np.sign(start))


def step_error_pct(model_errors, transistor_errors, settled) -> float:
    """Largest difference of two step responses, each from its own start, in percent of the model's step.

    The step is the model's distance from its first sampled error to its settled error.
    """
    model_errors = _finite_array(model_errors, "model errors", 2)
    transistor_errors = _finite_array(transistor_errors, "transistor errors", 2)
    settled = _number(settled, "settled")
    if model_errors.size != transistor_errors.size:
        raise MeasureError(f"{model_errors.size} model errors against {transistor_errors.size} transistor errors")
    step = model_errors[0] - settled
    if step == 0:
        raise MeasureError("the model starts at its settled error, so there is no step")
    difference = (transistor_errors - transistor_errors[0]) - (model_errors - model_errors[0])
    return float(100 * np.max(np.abs(difference)) / abs(step))


def pulse_count(levels, threshold) -> int:
    """Pulses in a ring at one instant: runs of taps above threshold, counted around the loop."""
    levels = _finite_array(levels, "tap levels", 3)
    high = levels > _number(threshold, "threshold")
    if high.all():
        raise MeasureError("every tap is high, so the pulses cannot be told apart")
    return int(np.count_nonzero(high & ~np.roll(high, 1)))


def band_overlaps(low_ends, high_ends) -> np.ndarray:
    """Overlap of each band with the next, slower one, in percent of the faster band's low end.

    low_ends and high_ends hold each band's frequency at the low and high end of the fine-tune range,
    band 0 first and fastest.
    """
    low = _finite_array(low_ends, "band low ends", 2)
    high = _finite_array(high_ends, "band high ends", 2)
    if low.size != high.size:
        raise MeasureError(f"{low.size} low ends against {high.size} high ends")
    if np.any(low <= 0) or np.any(high <= low):
        raise MeasureError("each band's high end must lie above its positive low end")
    return 100 * (high[1:] - low[:-1]) / low[:-1]


def least_overlap(low_ends, high_ends) -> tuple[int, float]:
    """The band whose overlap with the next band is smallest, and that overlap in percent."""
    overlaps = band_overlaps(low_ends, high_ends)
    band = int(np.argmin(overlaps))
    return band, float(overlaps[band])


def window_period(tap_edges, start, stop) -> float:
    """Ring period inside a window, from the first tap to rise after start to that tap's next rise.

    tap_edges holds one array of rising-edge times for each tap of the ring. The next rise must come
    before stop, so a setting that the window does not hold for a whole cycle gives no figure.
    """
    start, stop = _number(start, "window start"), _number(stop, "window end")
    if stop <= start:
        raise MeasureError(f"window ends at {stop} before it starts at {start}")
    if len(tap_edges) < 2:
        raise MeasureError(f"{len(tap_edges)} taps given, a ring needs several")
    first, tap = math.inf, None
    for index, edges in enumerate(tap_edges):
        edges = np.asarray(edges, dtype=float)
        later = edges[edges >= start]
        if later.size and later[0] < first:
            first, tap = float(later[0]), index
    if tap is None:
        raise MeasureError(f"no tap rises after {start:.4g} s")
    edges = np.asarray(tap_edges[tap], dtype=float)
    following = edges[edges > first]
    if not following.size or following[0] > stop:
        raise MeasureError(f"tap {tap} does not rise again between {first:.4g} s and {stop:.4g} s")
    return float(following[0] - first)


def rises_between(tap_edges, start, stop) -> int:
    """Rising edges of all taps together within [start, stop); one pulse in a ring of n taps gives n a period."""
    start, stop = _number(start, "window start"), _number(stop, "window end")
    if stop <= start:
        raise MeasureError(f"window ends at {stop} before it starts at {start}")
    if len(tap_edges) < 2:
        raise MeasureError(f"{len(tap_edges)} taps given, a ring needs several")
    count = 0
    for edges in tap_edges:
        edges = _finite_array(edges, "tap edges", 0)
        count += int(np.count_nonzero((edges >= start) & (edges < stop)))
    return count


def high_time(rise_edges, fall_edges, start) -> float:
    """Time from the first rise at or after start to the next fall."""
    rises = _finite_array(rise_edges, "rising edges", 0)
    falls = _finite_array(fall_edges, "falling edges", 0)
    start = _number(start, "start")
    later = rises[rises >= start]
    if not later.size:
        raise MeasureError(f"no rise after {start:.4g} s")
    following = falls[falls > later[0]]
    if not following.size:
        raise MeasureError(f"no fall after the rise at {later[0]:.4g} s")
    return float(following[0] - later[0])


def _edge_sets(edge_sets, name, count=4):
    """count strictly increasing edge trains, one for each LO phase."""
    if isinstance(edge_sets, (str, bytes)) or not hasattr(edge_sets, "__len__") or len(edge_sets) != count:
        raise MeasureError(f"{name} must hold {count} edge trains, one for each LO phase")
    return [_increasing(edges, f"{name} of LO{k}", 1) for k, edges in enumerate(edge_sets)]


def lo_gaps(rises, falls, start, stop) -> np.ndarray:
    """Gaps from each LO phase's fall to the next phase's rise, for the pulses that rise within [start, stop).

    rises and falls hold the edge times of LO0 to LO3. Row i, column k is the gap from the fall that ends LOk's
    i-th pulse in the window to the first rise of LO(k+1) after that pulse began (LO3 pairs with LO0). A gap is
    negative where the phases overlap. Pulses are chosen by their rising edge, so that an overlap moves no pulse
    out of the window.
    """
    rises = _edge_sets(rises, "rises")
    falls = _edge_sets(falls, "falls")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if start >= stop:
        raise MeasureError(f"window start {start} is not before stop {stop}")
    if rises[0].size < 2:
        raise MeasureError("LO0 needs at least 2 rising edges for its period")
    period = (rises[0][-1] - rises[0][0]) / (rises[0].size - 1)

    # the fall that ends each pulse rising in the window
    columns = []
    for k in range(4):
        begun = rises[k][(rises[k] >= start) & (rises[k] < stop)]
        after = np.searchsorted(falls[k], begun, side="right")
        if begun.size and after[-1] >= falls[k].size:
            raise MeasureError(f"the last LO{k} pulse in the window has no fall")
        ended = falls[k][after] if begun.size else begun
        if np.any(ended - begun >= period):
            raise MeasureError(f"an LO{k} pulse lasts a whole period or more")

        # the next phase's rise in the same cycle
        following = rises[(k + 1) % 4]
        index = np.searchsorted(following, begun, side="right")
        if begun.size and index[-1] >= following.size:
            raise MeasureError(f"the last LO{k} pulse in the window has no LO{(k + 1) % 4} rise after it")
        next_rise = following[index] if begun.size else begun
        if np.any(next_rise - begun >= period):
            raise MeasureError(f"LO{(k + 1) % 4} does not rise within a period after LO{k}")
        gap = next_rise - ended

        # Beyond these bounds the pairing or the edges are wrong.
        if np.any(gap <= -period / 2) or np.any(gap >= period / 4):
            raise MeasureError(f"a gap after LO{k} lies outside minus half to plus a quarter period")
        columns.append(gap)
    counts = [column.size for column in columns]
    if min(counts) == 0 or len(set(counts)) != 1:
        raise MeasureError(f"the window holds unequal or no pulses of the four phases: {counts}")
    return np.column_stack(columns)


def quadrature_errors(rises, start, stop) -> np.ndarray:
    """Phase errors in degrees of the LO1, LO2 and LO3 rises against 90, 180 and 270 degrees after LO0.

    Each LO0 rise within [start, stop) that has a next LO0 rise gives one row. The phase of LOk's only rise in
    that cycle is taken against the cycle's own period; an error is positive where LOk rises late.
    """
    rises = _edge_sets(rises, "rises")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if start >= stop:
        raise MeasureError(f"window start {start} is not before stop {stop}")
    reference = rises[0]
    cycles = np.flatnonzero((reference[:-1] >= start) & (reference[:-1] < stop))
    if cycles.size == 0:
        raise MeasureError(f"no whole LO0 cycle starts within [{start}, {stop})")

    # each phase's rise in each LO0 cycle
    rows = []
    for i in cycles:
        begin, end = reference[i], reference[i + 1]
        row = []
        for k in (1, 2, 3):
            found = rises[k][(rises[k] > begin) & (rises[k] <= end)]
            if found.size != 1:
                raise MeasureError(f"LO{k} rises {found.size} times in the LO0 cycle at {begin:.6g} s, expected once")
            row.append(360 * (found[0] - begin) / (end - begin) - 90 * k)
        rows.append(row)
    return np.array(rows)


def seen_high(t, v, level, start, stop) -> bool:
    """Whether v lies above level at any point within [start, stop]."""
    time, signal = _waveform(t, v, "signal")
    level = _number(level, "level")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if start >= stop:
        raise MeasureError(f"window start {start} is not before stop {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window [{start}, {stop}] lies outside the data [{time[0]}, {time[-1]}]")
    inside = signal[(time >= start) & (time <= stop)]
    ends = np.interp([start, stop], time, signal)
    return bool(max(inside.max(initial=-np.inf), ends.max()) > level)


def gap_extremes(gap_sets) -> tuple[float, float]:
    """Least and largest gap over several gap tables, such as one for each frequency."""
    if isinstance(gap_sets, np.ndarray) or not gap_sets:
        raise MeasureError("gap_extremes needs a list of gap tables")
    values = np.concatenate([_finite_array(np.ravel(gaps), "gaps", 1) for gaps in gap_sets])
    return float(values.min()), float(values.max())


def worst_abs(values) -> float:
    """Largest magnitude among signed errors."""
    values = _finite_array(np.ravel(values), "errors", 1)
    return float(np.abs(values).max())


def cycle_counts(ref_edges, clock_edges) -> tuple[np.ndarray, np.ndarray]:
    """Signed time from each reference edge to the nearest clock edge, and the clock cycles between those edges.

    Where the count differs from the ratio of the periods, the clock slipped against the reference.
    """
    ref_edges = _increasing(ref_edges, "reference edges", 2)
    clock_edges = _increasing(clock_edges, "clock edges", 2)
    if ref_edges[0] <= clock_edges[0] or ref_edges[-1] >= clock_edges[-1]:
        raise MeasureError("the clock edges do not enclose the reference edges")

    # nearest clock edge on either side, by its index
    later = np.searchsorted(clock_edges, ref_edges)
    earlier = later - 1
    late_error = clock_edges[later] - ref_edges
    early_error = clock_edges[earlier] - ref_edges
    nearest = np.where(np.abs(late_error) <= np.abs(early_error), later, earlier)
    return clock_edges[nearest] - ref_edges, np.diff(nearest)


def slipped_cycles(counts, n) -> int:
    """Reference cycles whose clock count is not n."""
    counts = _finite_array(counts, "cycle counts", 1)
    n = _whole_count(n, "n")
    if np.any(counts != np.round(counts)):
        raise MeasureError("cycle counts must be whole numbers")
    return int(np.count_nonzero(counts != n))


def ramp_window(t, v, low, high, edges) -> tuple[float, float]:
    """Least time from the low level up to each rising edge, and from the edge on to the high level.

    A sample taken less than the first time before such an edge, or less than the second after it, lies on the
    ramp between the two levels.
    """
    time, signal = _waveform(t, v, "signal")
    low, high = _number(low, "low level"), _number(high, "high level")
    if low >= high:
        raise MeasureError(f"low level {low} is not below high level {high}")
    edges = _increasing(edges, "edges", 1)
    lows = crossing_times(time, signal, low, "rise")
    highs = crossing_times(time, signal, high, "rise")
    before, after = [], []
    for edge in edges:
        earlier = lows[lows <= edge]
        later = highs[highs >= edge]
        if not earlier.size or not later.size:
            raise MeasureError(f"the edge at {edge:.6g} s does not rise from {low} to {high} within the data")
        before.append(edge - earlier[-1])
        after.append(later[0] - edge)
    return float(min(before)), float(min(after))


def captured(errors, counts, n, before, after, keep) -> int:
    """1 when no cycle slipped and the last keep errors all lie on the sampled rising ramp.

    errors are clock edge minus sampling instant, so a positive error is sampled below the middle of the ramp.
    """
    keep = _whole_count(keep, "keep")
    errors = _finite_array(errors, "errors", keep)
    before, after = _positive(before, "time before the edge"), _positive(after, "time after the edge")
    last = errors[-keep:]
    inside = bool(np.all((last < before) & (last > -after)))
    return int(slipped_cycles(counts, n) == 0 and inside)


def _cycle_means(taps, refs):
    """Mean ring period of each whole reference cycle of one tap's edges; see settled_period."""
    first = np.searchsorted(taps, refs, side="left")
    whole = int(np.count_nonzero(first < taps.size))
    if whole < 3:
        raise MeasureError(f"the tap edges cover {max(whole - 1, 0)} whole reference cycles, need at least 2")
    means = []
    for k in range(whole - 1):
        count = int(first[k + 1] - first[k])
        if count < 1:
            raise MeasureError(f"reference cycle {k} holds no whole ring period")
        periods = np.diff(taps[first[k]:first[k + 1] + 1])
        mean = (taps[first[k + 1]] - taps[first[k]]) / count
        if np.any(np.abs(periods - mean) >= mean / 4):
            raise MeasureError(f"reference cycle {k} holds a ring period {periods.max() / mean:.2f} times its mean, "
                               "a missed or extra edge")
        means.append(mean)
    return np.array(means)


def settled_period(tap_edges, ref_edges, tolerance=50e-6) -> dict:
    """Mean ring period over the first two successive reference cycles whose mean periods agree within a tolerance.

    tap_edges holds one tap's rising edges, or a list of several taps' edges whose cycle means are averaged, which
    takes the time step's noise on single edges down. Each reference cycle runs from the first tap edge at or after
    one reference edge to the first at or after the next, so its mean takes whole ring periods. Returns the period,
    the cycles read (counted from the first reference edge), the drift left between them (relative, later minus
    earlier) and every cycle's mean. A cycle whose single periods stray from its mean by a quarter period or more
    holds a missed or extra edge, so it fails.
    """
    refs = _increasing(ref_edges, "reference edges", 3)
    tolerance = _positive(tolerance, "tolerance")
    several = isinstance(tap_edges, (list, tuple)) and len(tap_edges) > 0 and np.ndim(tap_edges[0]) == 1
    trains = [_increasing(edges, f"tap edges {k}", 2) for k, edges in enumerate(tap_edges if several else [tap_edges])]

    # mean period of each cycle, over the taps
    per_tap = [_cycle_means(taps, refs) for taps in trains]
    count = min(means.size for means in per_tap)
    means = np.mean([means[:count] for means in per_tap], axis=0)
    if count < 2:
        raise MeasureError(f"the tap edges cover {count} whole reference cycles, need at least 2")

    # first pair that agrees
    drifts = np.diff(means) / means[:-1]
    agreed = np.flatnonzero(np.abs(drifts) <= tolerance)
    if not agreed.size:
        raise MeasureError("no two successive reference cycles agree within "
                           f"{tolerance * 1e6:.0f} ppm: drifts " + ", ".join(f"{d * 1e6:.0f}" for d in drifts) + " ppm")
    k = int(agreed[0])
    return {"period": float((means[k] + means[k + 1]) / 2), "cycles": (k, k + 1), "drift": float(drifts[k]),
            "means": means}


def secant_next(points, target, slope_guess) -> float:
    """Next setting x that should bring y to target, from (x, y) points: the secant through the last two, or the
    guessed slope from a single point."""
    target = _number(target, "target")
    slope_guess = _number(slope_guess, "slope guess")
    if not points:
        raise MeasureError("the secant needs at least one point")
    pairs = [(_number(x, "setting"), _number(y, "result")) for x, y in points]
    x, y = pairs[-1]
    slope = slope_guess
    if len(pairs) > 1:
        (x0, y0), (x1, y1) = pairs[-2], pairs[-1]
        if x1 == x0 or y1 == y0:
            raise MeasureError(f"the last two points ({x0:.6g}, {y0:.6g}) and ({x1:.6g}, {y1:.6g}) give no slope")
        slope = (y1 - y0) / (x1 - x0)
    if slope == 0:
        raise MeasureError("the secant's slope is zero")
    if slope_guess and np.sign(slope) != np.sign(slope_guess):
        raise MeasureError(f"the secant's slope {slope:.4g} has the opposite sign to the guess {slope_guess:.4g}")
    return float(x + (target - y) / slope)


def _levels_and_values(levels, values):
    """Levels sorted upwards with their values; both finite, of equal length, at least two, no level twice."""
    x = _finite_array(levels, "levels", 2)
    y = _finite_array(values, "values", 2)
    if x.size != y.size:
        raise MeasureError(f"{x.size} levels but {y.size} values")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("a level was read twice")
    steps = np.diff(y)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("the values do not rise or fall steadily over the levels: "
                           + ", ".join(f"{v:.6g}" for v in y))
    return x, y


def bracketed_root(levels, values, target) -> tuple[float, float]:
    """Level at which the values reach the target, from levels whose values bracket it; never beyond the levels.

    A quadratic (a straight line for two levels, least squares for more than three) through the points gives the
    level and the slope there. A target outside the values read fails, as do values that do not rise or fall
    steadily. Returns the level and the slope.
    """
    x, y = _levels_and_values(levels, values)
    target = _number(target, "target")
    if not y.min() <= target <= y.max():
        side = "above" if target > y.max() else "below"
        raise MeasureError(f"the target {target:.6g} lies {side} the values read ({y.min():.6g} to {y.max():.6g}), "
                           "so the levels do not bracket it")
    fit = np.polyfit(x, y, min(2, x.size - 1))
    guess = float(np.interp(target, y, x) if y[-1] > y[0] else np.interp(target, y[::-1], x[::-1]))
    span = x[-1] - x[0]
    shifted = fit.copy()
    shifted[-1] -= target
    roots = [float(r.real) for r in np.roots(shifted)
             if abs(r.imag) <= 1e-12 * max(1.0, abs(r.real)) and x[0] - 1e-9 * span <= r.real <= x[-1] + 1e-9 * span]
    if not roots:
        raise MeasureError(f"the fit through the levels does not reach {target:.6g} between them")
    root = float(np.clip(min(roots, key=lambda r: abs(r - guess)), x[0], x[-1]))
    return root, float(np.polyval(np.polyder(fit), root))


def bracketing_levels(levels, values, target, low, high) -> list[float]:
    """Levels at the same spacing, centred on the straight line's estimate from the two end points nearest the
    target, for a target that the levels read do not bracket; kept within [low, high].

    Fails where the levels already bracket the target, where the estimate lies beyond low or high, or where the
    shifted levels would repeat the ones read.
    """
    x, y = _levels_and_values(levels, values)
    target = _number(target, "target")
    if y.min() <= target <= y.max():
        raise MeasureError(f"the levels already bracket {target:.6g}")
    upper = (target > y.max()) == (y[-1] > y[0])
    (x0, y0), (x1, y1) = ((x[-2], y[-2]), (x[-1], y[-1])) if upper else ((x[1], y[1]), (x[0], y[0]))
    estimate = float(x1 + (target - y1) * (x1 - x0) / (y1 - y0))
    if not low <= estimate <= high:
        raise MeasureError(f"the target {target:.6g} lies near {estimate:.4g}, beyond {low:.4g} to {high:.4g}")
    step = float(np.mean(np.diff(x)))
    half = step * (x.size - 1) / 2
    centre = float(np.clip(estimate, low + half, high - half))
    shifted = [centre - half + k * step for k in range(x.size)]
    if np.allclose(shifted, x, rtol=0, atol=1e-6 * step):
        raise MeasureError(f"the levels stand at the end of {low:.4g} to {high:.4g} and still miss {target:.6g}")
    return shifted

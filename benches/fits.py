"""Fits of block runs for the loop model"""

from collections import deque

import numpy as np

import measure


class FitError(ValueError):
    """Block data that cannot be fitted."""


class DriftError(FitError):
    """Two means of a settled read that still drift apart."""


def _array(values, name, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < minimum or not np.all(np.isfinite(array)):
        raise FitError(f"{name} needs at least {minimum} finite values in one dimension")
    return array


def tuning_point(volts, frequencies, target):
    """Vtune where the tuning curve meets target, and Kv/f there; None when a quadratic never meets it.

    The quadratic goes through the three points nearest the crossing of a straight-line interpolation.
    """
    volts = _array(volts, "vtune points", 3)
    frequencies = _array(frequencies, "frequencies", 3)
    if volts.size != frequencies.size or np.any(np.diff(volts) <= 0) or np.any(frequencies <= 0):
        raise FitError("tuning points need rising vtune and positive frequencies of the same count")
    if isinstance(target, bool) or not isinstance(target, (int, float)) or not target > 0:
        raise FitError(f"target must be a positive frequency, got {target!r}")

    # first estimate from the nearest pair
    nearest = int(np.argmin(np.abs(frequencies - target)))
    other = nearest + 1 if nearest + 1 < volts.size else nearest - 1
    if frequencies[other] == frequencies[nearest]:
        return None
    estimate = volts[nearest] + (target - frequencies[nearest]) * (volts[other] - volts[nearest]) / (
        frequencies[other] - frequencies[nearest])
    chosen = np.sort(np.argsort(np.abs(volts - estimate))[:3])

    # quadratic about the middle chosen point
    centre = float(volts[chosen[1]])
    a, b, c = np.polyfit(volts[chosen] - centre, frequencies[chosen], 2)
    roots = np.roots([a, b, c - target]) if a != 0 else np.array([(target - c) / b])
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        return None
    root = float(roots[np.argmin(np.abs(roots + centre - estimate))])
    gain = 2 * a * root + b
    return {"vtune": root + centre, "kv": gain, "kv_rel": gain / target}


def one_period(time, volts, vdd, low, high):
    """One period of a pulse train within [low, high], from mid-low to mid-low, on 200 even points."""
    time = _array(time, "time")
    volts = _array(volts, "volts")
    rises = measure.crossing_times(time, volts, vdd / 2, "rise")
    rises = rises[(rises >= low) & (rises <= high)]
    if rises.size < 3:
        raise FitError(f"{rises.size} rising edges within the window, need 3")
    period = float(np.mean(np.diff(rises)))

    # The window opens in the middle of the low time before the rise, so a pulse of any width up to nearly a
    # period has one rise and one fall in it.
    falls = measure.crossing_times(time, volts, vdd / 2, "fall")
    before = falls[(falls < rises[-2]) & (falls > rises[-2] - period)]
    if before.size == 0:
        raise FitError("no falling edge in the cycle before the last whole one")
    start = (before[-1] + rises[-2]) / 2
    grid = np.linspace(0.0, period, 200)
    shape = np.interp(start + grid, time, volts)
    shape[-1] = shape[0]

    # 10-90% edges and the mid-rail width of the pulse
    window = (time >= start) & (time <= start + period)
    t, v = time[window], volts[window]
    marks = {}
    for name, level in (("low", 0.1 * vdd), ("mid", 0.5 * vdd), ("high", 0.9 * vdd)):
        ups = measure.crossing_times(t, v, level, "rise")
        downs = measure.crossing_times(t, v, level, "fall")
        if ups.size != 1 or downs.size != 1:
            raise FitError(f"the pulse crosses {level:.3g} V more than once each way in one period")
        marks[name] = (ups[0], downs[0])
    return {
        "period": period, "time": grid, "volts": shape,
        "rise": marks["high"][0] - marks["low"][0], "fall": marks["low"][1] - marks["high"][1],
        "width": marks["mid"][1] - marks["mid"][0],
    }


def resistor_path(resistors, start, stop):
    """Resistors (name, node, node, ...) on a path from start to stop, found breadth first."""
    links = {}
    for resistor in resistors:
        for here, there in ((resistor[1], resistor[2]), (resistor[2], resistor[1])):
            links.setdefault(here, []).append((there, resistor))
    previous = {start: None}
    queue = deque([start])
    while queue:
        node = queue.popleft()
        if node == stop:
            break
        for neighbour, resistor in links.get(node, []):
            if neighbour not in previous:
                previous[neighbour] = (node, resistor)
                queue.append(neighbour)
    if stop not in previous:
        return []
    path, node = [], stop
    while previous[node] is not None:
        node, resistor = previous[node]
        path.append(resistor)
    return path[::-1]


def charges(time, current, boundaries):
    """Charge of a current between consecutive boundary times, by trapezoids."""
    time = _array(time, "time")
    current = _array(current, "current")
    boundaries = _array(boundaries, "boundaries", 2)
    if time.size != current.size:
        raise FitError("current and time differ in length")
    if np.any(np.diff(boundaries) <= 0) or boundaries[0] < time[0] or boundaries[-1] > time[-1]:
        raise FitError("boundaries must rise and lie within the record")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    return np.diff(np.interp(boundaries, time, cumulative))


def _window_mean(time, values, low, high):
    """Time average of values over [low, high]."""
    inside = (time > low) & (time < high)
    t = np.concatenate(([low], time[inside], [high]))
    v = np.concatenate(([np.interp(low, time, values)], values[inside], [np.interp(high, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (high - low))


def source_offsets(samples, edges, reference_first, reference_period, tap_first, tap_period):
    """Offsets of tap 0 against each sample from the ideal sources, shifted onto the measured crossings.

    Crossings interpolated on a coarse time grid scatter by a few picoseconds, while the sources step the
    offset exactly, so the sweep takes its offsets from the sources and its mean delay from the crossings.
    """
    samples = _array(samples, "samples", 1)
    cycle = np.round((samples - reference_first) / reference_period)
    return planned_offsets(samples, edges, reference_first + cycle * reference_period, tap_first, tap_period)


def planned_offsets(samples, edges, references, tap_first, tap_period):
    """Offsets of tap 0 against each sample from the planned reference edges, shifted onto the measured crossings.

    references holds the planned reference edge of each sample, in the same order.
    """
    samples = _array(samples, "samples", 1)
    ideal = _array(references, "reference edges", 1)
    if ideal.size != samples.size:
        raise FitError(f"{samples.size} samples against {ideal.size} planned reference edges")
    if np.any(np.abs(samples - ideal) > 0.25 * tap_period + np.median(np.abs(samples - ideal))):
        raise FitError("a sample lies far from its planned reference edge")
    nearest = np.round((ideal - tap_first) / tap_period)
    offsets = tap_first + nearest * tap_period - ideal
    measured = measure.phase_errors(samples, edges)
    return offsets + float(np.median(measured - offsets))


def sampler_sweep(wave, vdd, gm_vector, references, tap_first, tap_period, near=30e-12, settled_near=30e-12):
    """Charge, sampled and held voltages and window per sample against the edge offset; the loop's sampler figures.

    references holds the planned reference edge of each sample.
    """
    time = wave["time"]
    samples = measure.crossing_times(time, wave["v(sample_clk)"], vdd / 2, "rise")
    # The sampler unloads sample_out as it opens, so time the ring by tap 0.
    edges = measure.crossing_times(time, wave["v(tap0)"], vdd / 2, "rise")
    if samples.size < 6:
        raise FitError(f"the sampler sweep holds {samples.size} samples, needs 6")
    if samples.size != len(references):
        raise FitError(f"the sampler sweep holds {samples.size} samples for {len(references)} reference edges")
    period = float(np.median(np.diff(samples)))

    # per sample: offset, charge over the cycle, window, sample on the hold capacitor and held voltage
    offsets = planned_offsets(samples, edges, references, tap_first, tap_period)
    bounds = np.concatenate((samples - 2e-9, [min(samples[-1] + period - 2e-9, time[-1])]))
    charge = charges(time, wave["i(vsense)"], bounds)
    rises = measure.crossing_times(time, wave["v(xsspd.win)"], vdd / 2, "rise")
    falls = measure.crossing_times(time, wave["v(xsspd.win)"], vdd / 2, "fall")
    shares = measure.crossing_times(time, wave["v(xsspd.share)"], vdd / 2, "rise")
    tau, held, gm_pair, sampled, before, moves = [], [], [], [], [], []
    for sample in samples:
        rise = rises[(rises > sample) & (rises < sample + period / 2)]
        if rise.size == 0:
            raise FitError(f"no transconductor window after the sample at {sample:.4g} s")
        fall = falls[falls > rise[0]]
        if fall.size == 0:
            raise FitError(f"the window after {sample:.4g} s never closes")
        share = shares[(shares > sample) & (shares < rise[0])]
        if share.size == 0:
            raise FitError(f"the share switch does not close between the sample at {sample:.4g} s and its window")
        tau.append(fall[0] - rise[0])
        held.append(_window_mean(time, wave["v(xsspd.held)"], rise[0], fall[0]))
        gm_pair.append(_window_mean(time, wave[gm_vector], rise[0], fall[0]))
        moves.append(float(np.interp(fall[0], time, wave["v(xsspd.held)"])
                           - np.interp(rise[0], time, wave["v(xsspd.held)"])))
        # both nodes just before the share switch closes
        sampled.append(float(np.interp(share[0] - SHARE_LEAD, time, wave["v(xsspd.hold)"])))
        before.append(float(np.interp(share[0] - SHARE_LEAD, time, wave["v(xsspd.held)"])))
    values = [np.array(v) for v in (offsets, charge, tau, held, gm_pair, sampled, before, moves)]

    # the first two samples start from an unknown hold state
    offsets, charge, tau, held, gm_pair, sampled, before, moves = (v[2:] for v in values)
    settled = hold_fit(offsets, sampled, before, charge, tau, settled_near)
    result = sampler_figures(offsets, charge, tau, held, gm_pair, near, settled)
    close = _within(offsets, result["zero_offset"], near)
    result["held_moves"] = float(moves[close][np.argmax(np.abs(moves[close]))])
    # samples after the last one that the settled fit reads, counted in the whole sweep
    result["samples_after_fit"] = int(offsets.size - 1 - max(settled["last_close"], int(np.flatnonzero(close)[-1])))
    return result


SHARE_LEAD = 20e-12
SPREAD_MIN = 10e-3
# The sweep samples each offset twice, so two offsets that the sources make equal differ only by rounding. They are
# taken as equal to this grain, in time order, and a sample at the edge of a window near the zero, where the zero
# falls between such a pair, is taken inside it: otherwise the last bits of the tap period decided both.
OFFSET_GRAIN = 1e-15


def _offset_order(offsets):
    """Order of the samples by offset, equal offsets to OFFSET_GRAIN in time order."""
    return np.argsort(np.round(offsets / OFFSET_GRAIN), kind="stable")


def _within(offsets, centre, near):
    """Samples within near of centre, with OFFSET_GRAIN to spare."""
    return np.abs(offsets - centre) <= near + OFFSET_GRAIN


def hold_fit(offsets, sampled, before, charge, tau, near=30e-12):
    """Slope, settled Gm and the shares of the hold capacitor's charge sharing near the zero of the charge.

    Per sample in time order: the tap offset, the voltage on the hold capacitor as the share switch closes, the
    held voltage just before it, the charge of the cycle and the window. The charge is fitted as
    -Gm tau ((1 - b) before + b sampled - held_zero), so Gm is the charge per volt once the held node has settled
    on a sample, and b the share of a new sample that the window sees. The held node's own step to the next
    cycle gives the share a that it keeps, with a constant droop.
    The sweep must repeat offsets (or step unevenly), since a steady ramp leaves before and sampled locked together.
    """
    offsets = _array(offsets, "offsets", 6)
    sampled, before, charge, tau = (_array(values, name, 6) for values, name in
                                    ((sampled, "sampled voltages"), (before, "held voltages"), (charge, "charges"),
                                     (tau, "windows")))
    if len({offsets.size, sampled.size, before.size, charge.size, tau.size}) != 1:
        raise FitError("per-sample arrays differ in length")

    # zero of the charge, for the samples near it
    order = _offset_order(offsets)
    positive = charge[order] > 0
    change = np.flatnonzero(positive[1:] != positive[:-1])
    if change.size != 1:
        raise FitError(f"the charge changes sign {change.size} times over the sweep, expected once")
    k = order[change[0]], order[change[0] + 1]
    guess = offsets[k[0]] - charge[k[0]] * (offsets[k[1]] - offsets[k[0]]) / (charge[k[1]] - charge[k[0]])
    close = _within(offsets, guess, near)
    if np.count_nonzero(close) < 5 or np.unique(offsets[close]).size < 3:
        raise FitError(f"{np.count_nonzero(close)} samples at fewer than three offsets within {near * 1e12:.0f} ps "
                       "of the zero, need five at three")

    # slope of the sample against the offset
    centre = float(np.mean(offsets[close]))
    sample_slope, sample_mean = np.polyfit(offsets[close] - centre, sampled[close], 1)
    slope = -sample_slope
    if slope <= 0:
        raise FitError(f"the sample rises with a later edge ({sample_slope:.3g} V/s); the sampler reads a falling edge")

    # charge against the held voltage before the share and the new sample
    # A steady ramp leaves the step from the held voltage to the sample nearly constant, so that the two shares
    # cannot be told apart; the step must vary by more than SPREAD_MIN apart from its trend.
    step = sampled[close] - before[close]
    trend = np.polyval(np.polyfit(sampled[close], step, 1), sampled[close])
    if np.std(step - trend) < SPREAD_MIN:
        raise FitError(f"the step from the held voltage to the sample varies by {np.std(step - trend) * 1e3:.1f} mV "
                       f"apart from its trend, under {SPREAD_MIN * 1e3:.0f} mV, so the shares cannot be told apart")
    matrix = np.column_stack((before[close], sampled[close], np.ones(np.count_nonzero(close))))
    (a, b, c), *_ = np.linalg.lstsq(matrix, charge[close], rcond=None)
    window = float(np.mean(tau[close]))
    gm = -(a + b) / window
    if gm <= 0:
        raise FitError(f"the settled charge rises with the held voltage ({a + b:.3g} C/V); the loop would push away")
    window_share = b / (a + b)
    held_zero = -c / (a + b)

    # the held node's step to the next cycle: before[n+1] - before[n] = a (sampled[n] - before[n]) + droop
    pairs = np.flatnonzero(close[:-1])
    if pairs.size < 3:
        raise FitError(f"{pairs.size} consecutive samples near the zero, need 3 for the hold share")
    steps = np.column_stack((sampled[pairs] - before[pairs], np.ones(pairs.size)))
    (hold_share, droop), *_ = np.linalg.lstsq(steps, before[pairs + 1] - before[pairs], rcond=None)
    for name, share in (("hold", hold_share), ("window", window_share)):
        if not 0 < share <= 1:
            raise FitError(f"the {name} share {share:.3g} lies outside 0 to 1")
    return {
        "slope": float(slope), "gm": float(gm), "tau": window, "held_zero": float(held_zero),
        "zero_offset": float(centre + (held_zero - sample_mean) / sample_slope),
        "hold_share": float(hold_share), "window_share": float(window_share), "droop": float(droop),
        "last_close": int(np.flatnonzero(close)[-1]),
    }


def sampler_figures(offsets, charge, tau, held, gm_pair, near=30e-12, settled=None):
    """Zero offset, slopes near it and the large-signal Gm curve from per-sample values.

    settled, the result of hold_fit, replaces the slope, Gm, zero and held zero that the held voltage alone gives.
    """
    offsets = _array(offsets, "offsets", 4)
    charge, tau, held, gm_pair = (_array(values, name, 4) for values, name in
                                  ((charge, "charges"), (tau, "windows"), (held, "held voltages"),
                                   (gm_pair, "pair gm")))
    if len({offsets.size, charge.size, tau.size, held.size, gm_pair.size}) != 1:
        raise FitError("per-sample arrays differ in length")
    order = _offset_order(offsets)
    offsets, charge, tau, held, gm_pair = (a[order] for a in (offsets, charge, tau, held, gm_pair))

    # zero of the charge
    positive = charge > 0
    change = np.flatnonzero(positive[1:] != positive[:-1])
    if change.size != 1:
        raise FitError(f"the charge changes sign {change.size} times over the sweep, expected once")
    k = change[0]
    zero = offsets[k] - charge[k] * (offsets[k + 1] - offsets[k]) / (charge[k + 1] - charge[k])

    # slopes near the zero: held voltage against offset, charge against held voltage
    close = _within(offsets, zero, near)
    if np.count_nonzero(close) < 3:
        raise FitError(f"{np.count_nonzero(close)} samples within {near * 1e12:.0f} ps of the zero, need 3")
    held_slope, held_zero = np.polyfit(offsets[close] - zero, held[close], 1)
    slope = -held_slope
    if slope <= 0:
        raise FitError(f"the held voltage rises with a later edge ({held_slope:.3g} V/s); the sampler reads a falling edge")
    window = float(np.mean(tau[close]))
    charge_per_volt = np.polyfit(held[close] - held_zero, charge[close], 1)[0]
    gm = -charge_per_volt / window
    if gm <= 0:
        raise FitError(f"the charge rises with the held voltage ({charge_per_volt:.3g} C/V); the loop would push away")

    if settled is not None:
        zero, slope, gm, held_zero = settled["zero_offset"], settled["slope"], settled["gm"], settled["held_zero"]
        window = settled["tau"]
        close = _within(offsets, zero, near)

    # large-signal Gm over the held swing, and within 0.2 V of the zero
    swing = held_zero - held
    wide = np.abs(swing) > 0.05
    if np.count_nonzero(wide) < 2:
        raise FitError("the sweep reaches no held swing beyond 50 mV")
    ratio = charge / (tau * np.where(wide, swing, 1.0)) / gm
    small = wide & (np.abs(swing) <= 0.2)
    if not np.any(small):
        raise FitError("no sample lies between 50 mV and 0.2 V of the zero")
    return {
        "zero_offset": float(zero), "charge_slope": float(slope * gm * window), "slope": float(slope),
        "tau": window, "gm": float(gm), "held_zero": float(held_zero),
        "gm_pair": float(np.mean(gm_pair[close])),
        "gm_low_pct": float(100 * ratio[wide].min()), "gm_high_pct": float(100 * ratio[wide].max()),
        "gm_near_low_pct": float(100 * ratio[small].min()), "gm_near_high_pct": float(100 * ratio[small].max()),
        "swing_low": float(swing.min()), "swing_high": float(swing.max()),
        **({} if settled is None else {"hold_share": settled["hold_share"], "window_share": settled["window_share"],
                                       "droop": settled["droop"]}),
    }


def dead_zone(offsets, charge, floor, share=0.1):
    """Pump current and dead zone on each side from charge against divider offset."""
    offsets = _array(offsets, "offsets", 4)
    charge = _array(charge, "charges", 4)
    if offsets.size != charge.size:
        raise FitError("offsets and charges differ in length")
    result = {}
    for side, sign in (("up", 1), ("down", -1)):
        on_side = sign * offsets > 0
        largest = np.max(sign * charge[on_side]) if np.any(on_side) else 0.0
        if largest <= 0:
            raise FitError(f"the pump gives no {side} charge on its side of the sweep")
        used = on_side & (sign * charge > share * largest)
        if np.count_nonzero(used) < 2:
            raise FitError(f"fewer than two {side} points above {share:.0%} of the largest charge")
        current, intercept = np.polyfit(sign * offsets[used], sign * charge[used], 1)
        if current <= 0:
            raise FitError(f"the {side} charge falls with a larger offset")
        result[f"current_{side}"] = float(current)
        result[f"dead_zone_{side}"] = float(-intercept / current)
    below = np.abs(offsets) <= floor
    if not np.any(below):
        raise FitError(f"no offset within {floor:.3g} s to check the dead zone")
    result["leak"] = float(np.max(np.abs(charge[below])))
    return result


def filter_impedance(frequencies, r, c1, c2):
    """Impedance of R in series with C1, with C2 across."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    return 1 / (s * c2 + s * c1 / (1 + s * r * c1))


def filter_values(frequencies, impedance, low=1e3, high=100e6, iterations=30):
    """R, C1 and C2 from an impedance sweep, by Gauss-Newton on the log of the impedance."""
    frequencies = _array(frequencies, "frequencies", 10)
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != frequencies.shape or not np.all(np.isfinite(impedance)):
        raise FitError("the impedance must be finite and match the frequencies")
    used = (frequencies >= low) & (frequencies <= high)
    if np.count_nonzero(used) < 10:
        raise FitError(f"fewer than ten points between {low:.3g} and {high:.3g} Hz")
    f, z = frequencies[used], impedance[used]

    # start: total capacitance at the lowest frequency, R and C2 at the highest
    if not z[0].imag < 0:
        raise FitError("the impedance at the lowest frequency is not capacitive")
    total = -1 / (2 * np.pi * f[0] * z[0].imag)
    admittance = 1 / z[-1]
    r = 1 / admittance.real if admittance.real > 0 else 1 / abs(admittance)
    c2 = min(max(admittance.imag / (2 * np.pi * f[-1]), total * 1e-3), total / 2)
    if not (total > 0 and r > 0):
        raise FitError("the impedance is not a capacitive filter")
    x = np.log([r, total - c2, c2])

    def residual(values):
        model = filter_impedance(f, *np.exp(values))
        difference = np.log(model) - np.log(z)
        return np.concatenate((difference.real, difference.imag))

    for _ in range(iterations):
        error = residual(x)
        jacobian = np.empty((error.size, 3))
        for column in range(3):
            nudged = x.copy()
            nudged[column] += 1e-6
            jacobian[:, column] = (residual(nudged) - error) / 1e-6
        step = np.linalg.lstsq(jacobian, -error, rcond=None)[0]
        x = x + np.clip(step, -1, 1)
        if np.max(np.abs(step)) < 1e-9:
            break
    r, c1, c2 = np.exp(x)
    misfit = float(np.sqrt(np.mean(np.abs(filter_impedance(f, r, c1, c2) / z - 1) ** 2)))
    if misfit > 0.05:
        raise FitError(f"the filter model misses the impedance by {misfit:.1%} rms")
    return {"r": float(r), "c1": float(c1), "c2": float(c2), "residual": misfit}


def settled_frequency(edges, group, tolerance, skip):
    """Frequency from the last two means of group periods each, once they agree within tolerance.

    edges are the rising edges of one setting, the first one the first edge after the step. The two means must
    start at least skip whole cycles after that edge. Returns the frequency over both means, their drift (the
    later mean's frequency over the earlier one's, less one) and the first and last cycle read, counted from the
    step.
    """
    edges = _array(edges, "edges", 2)
    if not isinstance(group, int) or group < 1 or not isinstance(skip, int) or skip < 0:
        raise FitError(f"group must be a positive and skip a non-negative whole number, got {group!r} and {skip!r}")
    if not tolerance > 0:
        raise FitError(f"tolerance must be positive, got {tolerance!r}")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise FitError("edges must rise")
    first = periods.size - 2 * group + 1
    if first <= skip:
        raise FitError(f"{periods.size} whole cycles after the step, need {skip} to skip and {2 * group} to read")
    earlier, later = periods[-2 * group:-group].mean(), periods[-group:].mean()
    drift = float(earlier / later - 1)
    if abs(drift) > tolerance:
        raise DriftError(f"cycles {first} to {periods.size} still drift {drift * 1e6:.0f} ppm between two means of "
                       f"{group} cycles, more than {tolerance * 1e6:.0f} ppm")
    return {"frequency": float(1 / periods[-2 * group:].mean()), "drift": drift, "first": first,
            "last": int(periods.size)}

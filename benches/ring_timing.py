"""Pulse gate timing in ring runs"""

import numpy as np

import measure

# Margin that the ring's own pulse and reset must keep at every band, in the plan's change to LO phases from ring
# edges.
GUARD = 60e-12


def _edge_trains(trains, name, count):
    if isinstance(trains, (str, bytes)) or not hasattr(trains, "__len__") or len(trains) != count:
        raise measure.MeasureError(f"{name} must hold {count} edge trains, one for each gate")
    return [measure._increasing(edges, f"{name} of gate {k}", 0) for k, edges in enumerate(trains)]


def gate_margins(tap_rises, tap_falls, reset_rises, reset_falls, begin, end, period):
    """Width and re-arm margins of every gate from one stretch of a ring run at one setting.

    Gate k is driven by tap k-1, drives tap k, and its reset node falls and rises in the given trains. The width W
    is the tap's high time from the first input rise at or after begin whose pulse ends before end. The re-arm
    margin is taken from the end of the gate's reset to the next rise of its input, for the first input rise after a
    reset start at or after begin.

    Returns arrays over the gates: width, low margin W - (T/4 + GUARD), high margin (3T/4 - GUARD) - W, and the
    re-arm margin, the time from the reset's end to the input rise less GUARD.
    """
    count = len(tap_rises) if hasattr(tap_rises, "__len__") and not isinstance(tap_rises, (str, bytes)) else 0
    if count < 3:
        raise measure.MeasureError(f"a ring needs several gates, got {count}")
    rises = _edge_trains(tap_rises, "tap rises", count)
    falls = _edge_trains(tap_falls, "tap falls", count)
    reset_up = _edge_trains(reset_rises, "reset rises", count)
    reset_down = _edge_trains(reset_falls, "reset falls", count)
    begin, end = measure._number(begin, "begin"), measure._number(end, "end")
    period = measure._positive(period, "period")
    if end <= begin:
        raise measure.MeasureError(f"stretch ends at {end} before it begins at {begin}")

    width, rearm = np.full(count, np.nan), np.full(count, np.nan)
    for gate in range(count):
        inputs = rises[(gate - 1) % count]
        launches = inputs[(inputs >= begin) & (inputs < end)]

        # width from the first pulse that ends inside
        for launch in launches:
            rise = rises[gate][rises[gate] > launch]
            if not rise.size or rise[0] >= end:
                break
            # a gate that does not answer within half a period is not running with this input
            if rise[0] - launch > period / 2:
                raise measure.MeasureError(f"gate {gate} answers its input at {launch:.4g} s only after "
                                           f"{(rise[0] - launch) * 1e12:.0f} ps")
            fall = falls[gate][falls[gate] > rise[0]]
            if fall.size and fall[0] < end:
                width[gate] = fall[0] - rise[0]
                break

        # re-arm from the end of the last reset that started before an input rise, negative if it ends after it
        for launch in launches:
            started = reset_down[gate][(reset_down[gate] >= begin) & (reset_down[gate] < launch)]
            if not started.size:
                continue
            ended = reset_up[gate][reset_up[gate] > started[-1]]
            if ended.size and ended[0] < end:
                rearm[gate] = launch - ended[0] - GUARD
            break

        if np.isnan(width[gate]) or np.isnan(rearm[gate]):
            what = "whole pulse" if np.isnan(width[gate]) else "reset end before an input rise"
            raise measure.MeasureError(f"gate {gate} has no {what} between {begin:.4g} and {end:.4g} s")
    return {
        "width": width,
        "low": width - (period / 4 + GUARD),
        "high": (3 * period / 4 - GUARD) - width,
        "rearm": rearm,
    }


def least(margin_sets, name):
    """The least value of one margin over several settings, and the index of the setting and gate that gave it."""
    if not margin_sets:
        raise measure.MeasureError(f"no setting gave a {name} margin")
    worst = None
    for index, margins in enumerate(margin_sets):
        values = measure._finite_array(margins[name], f"{name} margins", 1)
        gate = int(np.argmin(values))
        if worst is None or values[gate] < worst[0]:
            worst = (float(values[gate]), index, gate)
    return worst


def single_pulse_period(tap_rises, start, end):
    """Ring period from the rises of all taps within [start, end): the tap count times their mean spacing.

    This holds for a ring that carries one pulse, whose taps rise one stage apart.
    """
    count = len(tap_rises) if hasattr(tap_rises, "__len__") and not isinstance(tap_rises, (str, bytes)) else 0
    if count < 3:
        raise measure.MeasureError(f"a ring needs several taps, got {count}")
    trains = [measure._increasing(edges, f"rises of tap {k}", 0) for k, edges in enumerate(tap_rises)]
    inside = np.sort(np.concatenate([edges[(edges >= start) & (edges < end)] for edges in trains]))
    return count / measure.mean_frequency(inside)


def settled_period(tap_rises, start, stop, revolutions=1):
    """Ring period read over some revolutions and its drift into the same number of revolutions after them.

    From the first tap rise at or after start, each tap gives its mean period over the next revolutions and over the
    same number after those, and the figure is the mean over the taps, so that one edge's timing error counts a
    twelfth. Every tap must rise 2 * revolutions + 1 times before stop. Returns the period read, the next one, the
    drift (next / read - 1) and the time of the first rise.
    """
    count = len(tap_rises) if hasattr(tap_rises, "__len__") and not isinstance(tap_rises, (str, bytes)) else 0
    if count < 3:
        raise measure.MeasureError(f"a ring needs several taps, got {count}")
    trains = [measure._increasing(edges, f"rises of tap {k}", 0) for k, edges in enumerate(tap_rises)]
    start, stop = measure._number(start, "start"), measure._number(stop, "stop")
    revolutions = measure._whole_count(revolutions, "revolutions")
    if stop <= start:
        raise measure.MeasureError(f"window ends at {stop} before it starts at {start}")
    later = [edges[edges >= start] for edges in trains]
    if any(not edges.size for edges in later):
        raise measure.MeasureError(f"a tap does not rise after {start:.4g} s")
    first = min(float(edges[0]) for edges in later)

    # each tap's rises from the first one on
    read, following = [], []
    for tap, edges in enumerate(later):
        if edges.size < 2 * revolutions + 1 or edges[2 * revolutions] > stop:
            raise measure.MeasureError(f"tap {tap} rises fewer than {2 * revolutions + 1} times between "
                                       f"{first:.4g} and {stop:.4g} s")
        read.append((edges[revolutions] - edges[0]) / revolutions)
        following.append((edges[2 * revolutions] - edges[revolutions]) / revolutions)
    period, after = float(np.mean(read)), float(np.mean(following))
    return {"period": period, "next": after, "drift": after / period - 1, "first": first}

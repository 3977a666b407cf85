"""Ring pulse count and trim step"""

import numpy as np

from measure import MeasureError


def ring_pulses(tap_edges, start, stop) -> np.ndarray:
    """Pulses in the ring, one count for each tap 0 rise within [start, stop) that can be followed once around.

    tap_edges holds the rising-edge times of every tap in ring order. From a tap 0 rise the pulse is followed
    to the next rise of tap 1, then of tap 2, and so on back to tap 0; the count is the number of tap 0 rises
    from the start of that revolution up to its end. One pulse gives 1 wherever the next pulse sits.
    """
    if isinstance(tap_edges, (str, bytes)) or not hasattr(tap_edges, "__len__") or len(tap_edges) < 3:
        raise MeasureError("a ring needs the rising edges of at least 3 taps")
    taps = []
    for index, edges in enumerate(tap_edges):
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasureError(f"the rises of tap {index} are not a finite increasing train")
        taps.append(edges)
    start, stop = float(start), float(stop)
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise MeasureError(f"window [{start}, {stop}) is empty or not finite")

    # follow each pulse once around the loop
    counts = []
    for first in taps[0][(taps[0] >= start) & (taps[0] < stop)]:
        time = first
        for edges in taps[1:] + taps[:1]:
            later = edges[edges > time]
            if not later.size:
                time = None
                break
            time = later[0]
        if time is None:
            continue
        counts.append(int(np.count_nonzero((taps[0] >= first) & (taps[0] < time))))
    if not counts:
        raise MeasureError(f"no pulse from tap 0 within [{start:.4g}, {stop:.4g}) goes once around the ring")
    return np.array(counts)


def trim_step(codes, gaps) -> float:
    """Mean gap change per trim code, positive where a higher code gives a shorter gap.

    codes holds the trim code of each window and gaps the gaps measured in it (one value, or one row a
    window). The step is minus the least-squares slope of the window's mean gap against its code.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 2 or not np.all(np.isfinite(codes)):
        raise MeasureError("the trim step needs the codes of at least 2 windows")
    means = []
    for row in gaps:
        row = np.asarray(row, dtype=float).ravel()
        if not row.size or not np.all(np.isfinite(row)):
            raise MeasureError("every window needs finite gaps")
        means.append(row.mean())
    means = np.array(means)
    if means.size != codes.size:
        raise MeasureError(f"{codes.size} codes against {means.size} windows of gaps")
    if np.unique(codes).size < 2:
        raise MeasureError("the trim step needs at least 2 different codes")
    return float(-np.polyfit(codes, means, 1)[0])

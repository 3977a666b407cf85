"""Phase-noise and jitter budget"""

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import lo_timing  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import ring_runs  # noqa: E402

ESTIMATE = "estimate from simulated sensitivities and device noise"

# ring run
F_TARGET = 500e6
TRIM = 16
VTUNE = 0.9
GATE = 0
PRELUDE = 6
KICK_SPACING = 2
CRIT_KICKS = 20
OUT_KICKS = 10
CRIT_CHARGE = 4e-15
OUT_CHARGE = 2e-15
LINEARITY_FACTOR = 2
KICK_WIDTH = 10e-12
STEPS_PER_CYCLE = 100

# band search: two codes in one run, each for a few cycles of its slowest corner period

# gate noise
# One analysis per decade from 10 kHz; the white density is read at 1 GHz, near the ring's harmonics.
NOISE_FREQUENCIES = (1e4, 1e5, 1e6, 1e7, 1e8, 1e9)
FORCED_INSIDE = ["rst"]
# The kit's thermal noise model (tnoimod 1) can give a closed switch at zero Vds a negative channel density, which
# ngspice writes as NaN. Below this Vds the channel is a conductance in equilibrium, with 4kT gds of noise.
ZERO_VDS = 1e-3
BOLTZMANN = 1.380649e-23
CHANNEL_COLUMN = re.compile(r"^onoise\.(m\..+)\.id$", re.IGNORECASE)

# integration
BAND = (10e3, 25e6)


class NoiseError(ValueError):
    """An input or a simulation that the noise budget cannot use."""


def _array(values, name, minimum=1):
    """A finite 1-D float array of at least minimum values."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size < minimum:
        raise NoiseError(f"{name} must be 1-D with at least {minimum} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} holds NaN or infinite values")
    return array


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise NoiseError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} must be finite and positive, got {value!r}")
    return float(value)


# Kick analysis and the impulse sensitivity function

def kick_shifts(edges, kick_times, prelude=PRELUDE):
    """Phase of each kick and the lasting edge shift it causes.

    edges are the rising edges of the measured tap, kick_times the centres of the kicks, in seconds. The
    period comes from the kick-free prelude edges. After the first kick every edge is fitted, by least squares,
    as the prelude's line plus one step for each kick before it plus a slow drift of the period: a kick's corners
    force time steps, which move the simulated period by a few parts in 1e5, the same for either sign of kick.
    Returns a dict of arrays: phase (rad, 0 at the edge before the kick), shift (s, positive when the edges come
    later), settle (s, the fit's residual on the first edge after the kick, nan when there is only one), the
    period and the drift (s per cycle).
    """
    edges = _array(edges, "edges", prelude + 2)
    kicks = _array(kick_times, "kick times", 1)
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("edges and kick times must be strictly increasing")
    if kicks[0] <= edges[prelude - 1]:
        raise NoiseError(f"the first kick at {kicks[0]:.4g} s falls inside the {prelude} prelude edges")

    # period from the kick-free prelude
    period, _ = measure.timing_error(edges[:prelude])
    deviation = edges - (edges[0] + period * np.arange(edges.size))

    # edges between each kick and the next
    last_before = []
    for k, kick in enumerate(kicks):
        before = np.flatnonzero(edges < kick)
        following = kicks[k + 1] if k + 1 < kicks.size else np.inf
        after = np.flatnonzero((edges > kick) & (edges < following))
        if before.size == 0 or after.size < 1:
            raise NoiseError(f"kick {k} at {kick:.4g} s needs an edge before it and one before the next kick")
        last_before.append(before[-1])
    start = last_before[0]

    # joint fit of the steps and the drift from the last edge before the first kick on
    rows = np.arange(start + 1, edges.size)
    design = np.zeros((rows.size, kicks.size + 1))
    design[:, 0] = rows - start
    for k, kick in enumerate(kicks):
        design[:, k + 1] = edges[rows] > kick
    target = deviation[rows] - deviation[start]
    solution, *_ = np.linalg.lstsq(design, target, rcond=None)
    residual = target - design @ solution

    phases, settles = [], []
    for k, kick in enumerate(kicks):
        last = last_before[k]
        phases.append(2 * np.pi * ((kick - edges[last]) / period % 1.0))
        following = kicks[k + 1] if k + 1 < kicks.size else np.inf
        after = np.flatnonzero((edges[rows] > kick) & (edges[rows] < following))
        settles.append(residual[after[0]] if after.size > 1 else np.nan)
    return {"phase": np.array(phases), "shift": solution[1:], "settle": np.array(settles), "period": period,
            "drift": float(solution[0])}


class Isf:
    """A periodic impulse sensitivity, h(phase) in radians of output phase per coulomb.

    The samples are joined by straight lines around the cycle; rms and dc are taken over one cycle.
    """

    def __init__(self, phases, sensitivity):
        phases = _array(phases, "phases", 4)
        sensitivity = _array(sensitivity, "sensitivity", 4)
        if phases.size != sensitivity.size:
            raise NoiseError(f"{phases.size} phases against {sensitivity.size} sensitivities")
        if np.any(phases < 0) or np.any(phases >= 2 * np.pi):
            raise NoiseError("phases must lie in [0, 2 pi)")
        order = np.argsort(phases)
        if np.any(np.diff(phases[order]) <= 0):
            raise NoiseError("two kicks share one phase")
        self.phases = phases[order]
        self.values = sensitivity[order]

    def __call__(self, phase):
        return np.interp(np.mod(phase, 2 * np.pi), self.phases, self.values, period=2 * np.pi)

    def grid(self, points=2048):
        phase = np.arange(points) * 2 * np.pi / points
        return phase, self(phase)

    @property
    def dc(self):
        return float(np.mean(self.grid()[1]))

    @property
    def rms(self):
        return float(np.sqrt(np.mean(self.grid()[1] ** 2)))


def kick_offset(phases, shifts, charges):
    """The part of each kick's edge shift that does not follow its charge, from the smoothness of h.

    A kick's corners force time steps that move the simulated edges by the same small amount whatever the
    kick's sign. With the sign alternating from one phase to the next, that offset shows as a zigzag in
    shift / charge; each kick's offset is what makes it agree with the line through its two neighbours in phase,
    and the median over the kicks is returned (s).
    """
    phases = _array(phases, "phases", 3)
    shifts = _array(shifts, "shifts", 3)
    charges = _array(charges, "charges", 3)
    if not phases.size == shifts.size == charges.size or np.any(charges == 0):
        raise NoiseError("each kick needs a phase, a shift and a non-zero charge")
    order = np.argsort(phases)
    theta, per_charge, inverse = phases[order], shifts[order] / charges[order], 1 / charges[order]

    # neighbours around the cycle, weighted by their distance in phase
    before = np.roll(np.arange(theta.size), 1)
    after = np.roll(np.arange(theta.size), -1)
    gap_before = np.mod(theta - theta[before], 2 * np.pi)
    gap_after = np.mod(theta[after] - theta, 2 * np.pi)
    weight = gap_before / (gap_before + gap_after)
    a = per_charge - ((1 - weight) * per_charge[before] + weight * per_charge[after])
    b = inverse - ((1 - weight) * inverse[before] + weight * inverse[after])
    usable = np.abs(b) > 0.5 * np.max(np.abs(b))
    if np.count_nonzero(usable) < 3:
        raise NoiseError("too few kicks have neighbours of the other sign to find the offset")
    return float(np.median(a[usable] / b[usable]))


def isf_from_kicks(shifts, charges, period):
    """Sensitivity in rad/C from edge shifts: a later edge is a phase lag, so h = -2 pi shift / (T q)."""
    shifts = _array(shifts, "shifts")
    charges = _array(charges, "charges")
    if shifts.size != charges.size or np.any(charges == 0):
        raise NoiseError("each shift needs its own non-zero kick charge")
    return -2 * np.pi * shifts / (_positive(period, "period") * charges)


# Phase noise of the ring

def ring_phase_noise(offsets, isf, phases, white, flicker, flicker_frequencies, stages):
    """Single-sideband phase noise L(offset) of a ring of equal stages from one node, linear (1/Hz).

    isf is the Isf of the node; phases the bias instants (rad); white[i] the one-sided white current density into
    the node at phases[i] (A^2/Hz, all devices together); flicker maps each device to an array (phases by
    flicker_frequencies) of its 1/f density into the node (A^2/Hz). Hajimiri's model: the white part folds with
    the rms of h times the noise envelope, each device's flicker with the mean of h times its envelope, which is
    read at each frequency and interpolated in log-log between them. Returns (white part, flicker part).
    """
    offsets = _array(offsets, "offsets")
    if np.any(offsets <= 0):
        raise NoiseError("offsets must be positive")
    phases = _array(phases, "bias phases", 2)
    white = _array(white, "white density", 2)
    if white.size != phases.size or np.any(white < 0):
        raise NoiseError("one non-negative white density per bias phase is needed")
    frequencies = _array(flicker_frequencies, "flicker frequencies", 2)
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise NoiseError("flicker frequencies must be positive and increasing")
    if int(stages) != stages or stages < 1:
        raise NoiseError(f"a ring has a whole number of stages, got {stages!r}")

    # white envelope on the grid of h
    grid, h = isf.grid()
    order = np.argsort(phases)
    envelope = np.interp(grid, phases[order], white[order], period=2 * np.pi)
    white_term = np.mean(h**2 * envelope)

    # each device's flicker, one mean of h times its envelope per frequency
    flicker_term = np.zeros(frequencies.size)
    for device, density in flicker.items():
        density = np.asarray(density, dtype=float)
        if density.shape != (phases.size, frequencies.size) or not np.all(np.isfinite(density)) or np.any(density < 0):
            raise NoiseError(f"{device}: flicker densities must be non-negative, a row per phase by frequency")
        for j in range(frequencies.size):
            amplitude = np.interp(grid, phases[order], np.sqrt(density[order, j]), period=2 * np.pi)
            flicker_term[j] += np.mean(h * amplitude) ** 2

    # log-log interpolation across the offsets, the end slopes carried outward
    omega = 2 * np.pi * offsets
    white_part = stages * white_term / (2 * omega**2)
    logs = np.log(np.maximum(flicker_term, 1e-300))
    x = np.log(frequencies)
    slope_low = (logs[1] - logs[0]) / (x[1] - x[0])
    slope_high = (logs[-1] - logs[-2]) / (x[-1] - x[-2])
    xo = np.log(offsets)
    values = np.interp(xo, x, logs)
    values = np.where(xo < x[0], logs[0] + slope_low * (xo - x[0]), values)
    values = np.where(xo > x[-1], logs[-1] + slope_high * (xo - x[-1]), values)
    flicker_part = stages * np.exp(values) / (2 * omega**2)
    return white_part, flicker_part


# Shaping and integration

def integrate(frequencies, density, low=BAND[0], high=BAND[1]):
    """Integral of a one-sided density over [low, high], trapezoids in log-log between the samples."""
    f = _array(frequencies, "frequencies", 2)
    s = _array(density, "density", 2)
    if f.size != s.size:
        raise NoiseError(f"{f.size} frequencies against {s.size} densities")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError("frequencies must be positive and increasing")
    if np.any(s < 0):
        raise NoiseError("a density cannot be negative")
    if low < f[0] * (1 - 1e-9) or high > f[-1] * (1 + 1e-9) or low >= high:
        raise NoiseError(f"band [{low:.4g}, {high:.4g}] Hz is not inside the grid [{f[0]:.4g}, {f[-1]:.4g}] Hz")

    # fine log grid, log-linear interpolation of the density
    fine = np.logspace(math.log10(low), math.log10(high), 4001)
    floor = np.maximum(s, 1e-300)
    values = np.exp(np.interp(np.log(fine), np.log(f), np.log(floor)))
    values[np.interp(np.log(fine), np.log(f), s) == 0] = 0.0
    return float(np.trapezoid(values, fine))


def jitter_from_density(frequencies, time_density, low=BAND[0], high=BAND[1]):
    """Rms jitter in seconds from a one-sided edge-time density (s^2/Hz)."""
    return math.sqrt(integrate(frequencies, time_density, low, high))


# Ring runs

def cpu_seconds():
    """CPU time of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def band_sources(codes, switch_times):
    """Band bits through 200 ohm, stepping through the codes at the given times."""
    lines = []
    for bit in range(6):
        levels = ["{vdd}" if (int(code) >> bit) & 1 else "0" for code in codes]
        points = [f"0 {levels[0]}"]
        for before, after, moment in zip(levels, levels[1:], switch_times):
            points += [f"{moment:.4e} {before}", f"{moment + 0.1e-9:.4e} {after}"]
        lines.append(f"Vb{bit} band{bit}_src 0 pwl(" + " ".join(points) + ")")
        lines.append(f"Rb{bit} band{bit}_src band{bit} 200")
    return "\n".join(lines)


def ring_deck(title, bands, lines, stop, step, saves):
    """The ring with its tap buffers and the LO stage's load, band sources, extra lines and the saved vectors."""
    return spice.deck(
        title,
        "\n".join([
            spice.without_lo(spice.body("ring.cir")),
            bands,
            spice.code_sources("t", "trim", TRIM),
            *lines,
            ".options klu",
            f".tran {step:.3g} {stop:.4g} 0 {step:.3g}",
            ".control", "run", "set wr_singlescale", "set wr_vecnames",
            "wrdata ring.dat " + " ".join(saves), "quit", ".endc",
        ]),
        {"vtune_v": VTUNE, "t_release": "1n", "t_fire": "2n"},
    )


def find_band(env, target=F_TARGET):
    """Band code nearest the target and its period, from the ring runs that restart the ring for each band."""
    code, run = ring_runs.find_band(env, env["dir"] / "band_search", target, TRIM, lambda text: print(text, flush=True))
    return code, run.period()


# Netlist names

def _joined_lines(text):
    """SPICE lines with their + continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt_ports(text, name):
    """Port names of a subcircuit in a netlist text."""
    for line in _joined_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            return [field for field in fields[2:] if "=" not in field]
    raise NoiseError(f"no subcircuit {name} in the netlist")


def instance_nets(text, instance):
    """Nets of one instance line, the subcircuit name last."""
    for line in _joined_lines(text):
        fields = line.split()
        if fields[0].lower() == instance.lower():
            return [field for field in fields[1:] if "=" not in field]
    raise NoiseError(f"no instance {instance} in the netlist")


def gate_vectors():
    """For each port of the measured gate, the vector that holds its voltage in the ring deck."""
    ring_text = (ROOT / "cells" / "pulse_ring.spice").read_text()
    gate_ports = subckt_ports((ROOT / "cells" / "pulse_gate.spice").read_text(), "pulse_gate")
    gate_nets = instance_nets(ring_text, f"Xg{GATE}")[:-1]
    ring_ports = subckt_ports(ring_text, "pulse_ring")
    top_nets = instance_nets(spice.body("ring.cir"), "Xring")[:-1]
    if len(gate_nets) != len(gate_ports) or len(top_nets) != len(ring_ports):
        raise NoiseError("the gate or ring instance does not match its subcircuit's ports")
    vectors = {}
    for port, net in zip(gate_ports, gate_nets):
        if port in ("vdd", "vss"):
            continue
        if net in ring_ports:
            top = top_nets[ring_ports.index(net)]
            vectors[port] = "v(vdd)" if top == "vdd" else ("0" if top == "0" else f"v({top})")
        else:
            vectors[port] = f"v(xring.{net})"
    for node in FORCED_INSIDE:
        if not re.search(rf"\s{node}\s", (ROOT / "cells" / "pulse_gate.spice").read_text()):
            raise NoiseError(f"the pulse gate has no node {node} to hold at its bias")
        vectors["inside:" + node] = f"v(xring.xg{GATE}.{node})"
    return vectors


# Impulse sensitivity run

def kick_phases(wave, node, start, period, count):
    """Kick phases for one node, half of them spread over its transitions, from a planning run."""
    t = wave["time"]
    grid = np.arange(512) / 512
    level = np.interp(start + grid * period, t, wave[node])
    low, high = level.min(), level.max()
    moving = (level > low + 0.05 * (high - low)) & (level < high - 0.05 * (high - low))
    share = max(moving.mean(), 1 / 512)
    weight = 1 + moving * (1 - share) / share
    cumulative = np.concatenate(([0], np.cumsum(weight)))
    cumulative /= cumulative[-1]
    targets = (np.arange(count) + 0.5) / count
    return 2 * np.pi * np.interp(targets, cumulative, np.arange(513) / 512)


def held_phases(wave, crit, reset, start, period, vdd):
    """Phases at 30% and 70% through the longest stretch in which crit is precharged and its reset is off."""
    t = wave["time"]
    grid = np.arange(720) / 720
    crit_level = np.interp(start + grid * period, t, wave[crit])
    reset_level = np.interp(start + grid * period, t, wave[reset])
    held = (crit_level > 0.9 * vdd) & (reset_level > 0.9 * vdd)
    if held.all() or not held.any():
        raise NoiseError("the planning cycle shows no stretch in which crit is held by its keeper alone")

    # longest run of held samples around the cycle
    begin = int(np.argmin(held))
    rolled = np.roll(held, -begin)
    best, length, run_start = (0, 0), 0, 0
    for index, value in enumerate(rolled):
        if value:
            if length == 0:
                run_start = index
            length += 1
            if length > best[1]:
                best = (run_start, length)
        else:
            length = 0
    first, length = best
    return [2 * np.pi * (((begin + first + share * length) / 720) % 1.0) for share in (0.3, 0.7)]


def strided_order(count):
    """A visiting order of count phases that jumps around the cycle, so that kicks next in phase lie apart in time."""
    stride = next(s for s in range(max(3, count // 3) | 1, count + 2, 2) if math.gcd(s, count) == 1)
    return [(stride * j) % count for j in range(count)]


def isf_run(env, code, period):
    """One transient with small charge kicks into crit and out of one gate; returns kick table and bias waves."""
    vdd = env["vdd"]
    vectors = gate_vectors()
    crit, out = vectors["crit"], vectors["out"]
    taps = [f"v(tap{k})" for k in range(12)]
    saved = sorted({v for v in vectors.values() if v.startswith("v(")} | set(taps))

    # planning run at this band for the edge times and node shapes
    folder = env["dir"] / "isf_plan"
    stop = 3e-9 + 6.5 * period * 1.1
    bands = spice.code_sources("b", "band", code)
    spice.run(ring_deck(f"Kick planning, band {code}", bands, [], stop, period / STEPS_PER_CYCLE, saved), folder)
    plan = measure.read_wrdata(folder / "ring.dat")
    edges = measure.crossing_times(plan["time"], plan["v(tap0)"], vdd / 2, "rise")
    if edges.size < 5:
        raise NoiseError(f"the planning run gave {edges.size} tap 0 edges")
    rises = [measure.crossing_times(plan["time"], plan[tap], vdd / 2, "rise") for tap in taps]
    if np.any(lo_timing.ring_pulses(rises, edges[2], edges[-1]) != 1):
        raise NoiseError(f"the planning run at band {code} ran more than one pulse")
    period = measure.mean_frequency(edges[2:]) ** -1
    first = edges[2]

    # kick schedule: crit and out interleaved, phase order strided, sign alternating with phase order
    crit_phases = kick_phases(plan, crit, edges[3], period, CRIT_KICKS)
    out_phases = kick_phases(plan, out, edges[3], period, OUT_KICKS)
    crit_order = strided_order(CRIT_KICKS)
    out_order = strided_order(OUT_KICKS)
    kicks = []
    crit_next, out_next = 0, 0
    total = CRIT_KICKS + OUT_KICKS
    for k in range(total):
        use_out = out_next < OUT_KICKS and (k % 3 == 2 or crit_next == CRIT_KICKS)
        if use_out:
            index = out_order[out_next]
            kicks.append(("out", out_phases[index], OUT_CHARGE * (-1) ** index))
            out_next += 1
        else:
            index = crit_order[crit_next]
            kicks.append(("crit", crit_phases[index], CRIT_CHARGE * (-1) ** index))
            crit_next += 1

    # two crit phases kicked again with twice the charge and the other sign, a check of linearity. They lie where the
    # keeper alone holds crit, since at the end of the reset h turns from zero to its plateau within a few degrees,
    # and they sit inside the sequence, so that each has the same settling as the others.
    crit_indices = [k for k, kick in enumerate(kicks) if kick[0] == "crit"]
    targets = held_phases(plan, crit, vectors["inside:rst"], edges[3], period, vdd)
    chosen = [min(crit_indices, key=lambda k: abs(np.angle(np.exp(1j * (kicks[k][1] - target))))) for target in targets]
    if chosen[0] == chosen[1]:
        raise NoiseError("both linearity repeats fall on the same kick")
    places = {len(kicks) // 3: chosen[0], 2 * len(kicks) // 3: chosen[1]}
    sequence, repeat_of, position = [], [], {}
    for k, kick in enumerate(kicks):
        if k in places:
            original = places[k]
            sequence.append(("crit", kicks[original][1], -LINEARITY_FACTOR * kicks[original][2]))
            repeat_of.append(original)
        position[k] = len(sequence)
        sequence.append(kick)
        repeat_of.append(-1)
    repeat_of = [position[r] if r >= 0 else -1 for r in repeat_of]
    kicks = sequence
    times = [first + (PRELUDE + KICK_SPACING * k) * period + phase / (2 * np.pi) * period
             for k, (_, phase, _) in enumerate(kicks)]
    stop = times[-1] + (KICK_SPACING + 1.5) * period

    # kick sources
    lines = []
    for name, node in (("crit", crit), ("out", out)):
        points = ["0 0"]
        for (target, _, charge), centre in zip(kicks, times):
            if target == name:
                peak = charge / KICK_WIDTH
                points += [f"{centre - KICK_WIDTH:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + KICK_WIDTH:.6e} 0"]
        lines.append(f"Ikick_{name} 0 {node[2:-1]} pwl(" + " ".join(points) + ")")

    print(f"kick run: {len(kicks)} kicks over {(stop - first) / period:.0f} cycles at band {code}", flush=True)
    folder = env["dir"] / "isf"
    text = ring_deck(f"Charge kicks, band {code}", bands, lines, stop, period / STEPS_PER_CYCLE, saved)
    spice.run(text, folder)
    wave = measure.read_wrdata(folder / "ring.dat")
    edges = measure.crossing_times(wave["time"], wave["v(tap0)"], vdd / 2, "rise")
    rises = [measure.crossing_times(wave["time"], wave[tap], vdd / 2, "rise") for tap in taps]
    pulses = lo_timing.ring_pulses(rises, edges[2], edges[-1])
    if np.any(pulses != 1):
        raise NoiseError(f"the kick run at band {code} ran {pulses.max()} pulses, so it gives no sensitivity")
    result = kick_shifts(edges[2:], times)
    nodes = np.array([target for target, _, _ in kicks])
    charges = np.array([charge for _, _, charge in kicks])
    originals = np.array(repeat_of) < 0
    shifts = result["shift"].copy()
    offsets = {}
    for name in ("crit", "out"):
        mine = (nodes == name) & originals
        offsets[name] = kick_offset(result["phase"][mine], shifts[mine], charges[mine])
        shifts[nodes == name] -= offsets[name]
    sensitivity = isf_from_kicks(shifts, charges, result["period"])

    # bias waves over one kick-free cycle of the prelude
    start = edges[2 + PRELUDE - 2]
    return {"nodes": nodes, "charges": charges, "phase": result["phase"], "shift": result["shift"],
            "drift": result["drift"], "repeat_of": np.array(repeat_of), "offsets": offsets,
            "settle": result["settle"], "sensitivity": sensitivity, "period": result["period"],
            "wave": wave, "vectors": vectors, "bias_start": start}


# Device noise at the bias points of the cycle

def read_columns(path, first="frequency", channel_gaps=False):
    """Read a wrdata file of one scale (written with wr_singlescale and wr_vecnames) into named columns.

    With channel_gaps, NaN may stand in MOSFET channel columns (onoise.m....id), for fill_channel to replace; NaN
    anywhere else fails.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no wrdata file at {path}")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) < 2:
        raise NoiseError(f"{path} holds no data rows")
    names = rows[0]
    if names[0].lower() != first:
        raise NoiseError(f"{path}: the first column is {names[0]!r}, expected {first!r}")
    try:
        table = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise NoiseError(f"{path}: non-numeric text in the data") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise NoiseError(f"{path}: rows do not match the {len(names)} header names")
    for column, name in enumerate(names):
        if np.all(np.isfinite(table[:, column])):
            continue
        if not (channel_gaps and CHANNEL_COLUMN.match(name) and not np.any(np.isinf(table[:, column]))):
            raise NoiseError(f"{path} holds NaN or infinite values")
    return measure.Waveforms((name, table[:, column].copy()) for column, name in enumerate(names))


def channel_gaps(wave):
    """Devices whose channel noise column holds NaN, the root of a negative density."""
    gaps = []
    for name in wave.keys():
        match = CHANNEL_COLUMN.match(name)
        if match and not np.all(np.isfinite(wave[name])):
            gaps.append(match.group(1))
    return gaps


def fill_channel(wave, device, channel):
    """Put a channel density (A^2/Hz at the output, one per frequency) in the place of a device's NaN column.

    The device's total and the plot's total hold the negative density that ngspice computed, so both are rebuilt:
    the device from its other mechanisms and the new channel, the plot with the device's old total replaced.
    """
    total_name = f"onoise.{device}"
    column = f"{total_name}.id"
    if column not in wave or total_name not in wave or "onoise_spectrum" not in wave:
        raise NoiseError(f"the noise plot lacks {column}, its device total or onoise_spectrum")
    channel = _array(channel, "channel density", wave[column].size)
    if channel.size != wave[column].size or np.any(channel < 0):
        raise NoiseError(f"the channel density of {device} must be {wave[column].size} values, none negative")
    others = [name for name in wave.keys() if name.lower().startswith(total_name.lower() + ".")
              and name.lower() != column.lower()]
    other = sum((_array(wave[name], name) ** 2 for name in others), np.zeros(channel.size))
    old = _array(wave[total_name], total_name) ** 2

    # the NaN must come from a negative density, which leaves the device's total below its other mechanisms
    if np.any(old - other > 1e-6 * other):
        raise NoiseError(f"{column} is NaN, but the device's total implies a positive channel density")
    device_total = other + channel
    spectrum = _array(wave["onoise_spectrum"], "onoise_spectrum") ** 2 - old + device_total
    if np.any(spectrum <= 0):
        raise NoiseError(f"the plot's total is not positive once {device}'s channel is replaced")
    mended = measure.Waveforms(wave)
    mended[column] = np.sqrt(channel)
    mended[total_name] = np.sqrt(device_total)
    mended["onoise_spectrum"] = np.sqrt(spectrum)
    return mended


def kelvin(env):
    """Corner temperature in kelvin, from the corner or from signoff's SIGNOFF_TEMP."""
    value = env.get("temp", os.environ.get("SIGNOFF_TEMP"))
    if value is None or value == "":
        raise NoiseError("the corner's temperature is unknown (no temp in the corner, no SIGNOFF_TEMP)")
    try:
        celsius = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"the corner's temperature {value!r} is not a number") from None
    if not -273.15 < celsius < 500:
        raise NoiseError(f"the corner's temperature {celsius} C is out of range")
    return celsius + 273.15


def zero_vds_channel(gain, gds, vds, temperature):
    """Channel noise at the output of a switch at zero Vds: 4kT gds through the transfer from its drain-source."""
    gain = _array(gain, "transfer")
    gds = _positive(gds, "gds")
    if not math.isfinite(vds) or abs(vds) > ZERO_VDS:
        raise NoiseError(f"Vds is {vds:.3g} V, beyond the {ZERO_VDS:g} V where the channel is a plain conductance")
    return 4 * BOLTZMANN * _positive(temperature, "temperature") * gds * gain ** 2


def device_densities(wave, frequencies=NOISE_FREQUENCIES):
    """Per-device noise from one ngspice noise1 plot written with wrdata.

    Returns {device: (white, flicker)}: the white density at the highest frequency (its total less its 1/f part,
    A^2/Hz) and the 1/f part at every frequency (array, A^2/Hz).
    """
    found = wave["frequency"]
    if found.size != len(frequencies) or not np.allclose(found, frequencies, rtol=1e-6):
        raise NoiseError(f"the noise plot's frequencies {list(found)} are not {list(frequencies)}")
    if channel_gaps(wave):
        raise NoiseError(f"the noise plot holds NaN channel noise for {', '.join(channel_gaps(wave))}")
    # MOSFETs write onoise.NAME and onoise.NAME.MECHANISM, resistors onoise_NAME and onoise_NAME_MECHANISM
    names = [name for name in wave.keys() if name.lower().startswith(("onoise.", "onoise_"))
             and name.lower() not in ("onoise_spectrum", "onoise_total")]
    if not names:
        raise NoiseError("the noise plot holds no per-device densities")
    known = set(names)
    devices = {}
    for name in names:
        if any(name[:i] in known for i in range(len("onoise_") + 1, len(name)) if name[i] in "._"):
            continue
        flicker = [name + ".1overf", name + "_1overf"]
        one_over_f = next((wave[child] for child in flicker if child in known), np.zeros(found.size))
        white = max(wave[name][-1] ** 2 - one_over_f[-1] ** 2, 0.0)
        devices[name[len("onoise."):]] = (float(white), one_over_f**2)

    # the devices must make up the total
    total_density = wave["onoise_spectrum"][-1] ** 2
    summed = sum(white + flicker[-1] for white, flicker in devices.values())
    if not math.isclose(summed, total_density, rel_tol=0.01):
        raise NoiseError(f"device densities add to {summed:.4g}, the total is {total_density:.4g} A^2/Hz")
    return devices


def gate_noise(env, isf):
    """Noise current into each kicked node of one gate, at the bias of each kick's phase."""
    vectors = isf["vectors"]
    wave = isf["wave"]
    gate_text = (ROOT / "cells" / "pulse_gate.spice").read_text()
    ports = subckt_ports(gate_text, "pulse_gate")
    sensed = ("crit", "out")

    # bias of every held node at each kick phase, from a kick-free cycle
    instants = isf["bias_start"] + isf["phase"] / (2 * np.pi) * isf["period"]
    bias = {}
    for key, vector in vectors.items():
        bias[key] = np.full(instants.size, 0.0) if vector == "0" else np.interp(instants, wave["time"], wave[vector])

    # gate with every port and the listed inside nodes held by sources, crit and out through current sensors
    lines = ["Vdd vdd 0 {vdd}"]
    nodes = []
    for port in ports:
        if port == "vdd":
            nodes.append("vdd")
        elif port == "vss":
            nodes.append("0")
        elif port in sensed:
            nodes.append(f"p_{port}")
            lines += [f"Vf_{port} h_{port} 0 dc {bias[port][0]:.6f}", f"Vs_{port} p_{port} h_{port} 0",
                      f"Hs_{port} s_{port} 0 Vs_{port} 1"]
        else:
            nodes.append(f"p_{port}")
            extra = " ac 1" if port == "in" else ""
            lines.append(f"Vf_{port} p_{port} 0 dc {bias[port][0]:.6f}{extra}")
    for node in FORCED_INSIDE:
        lines.append(f"Vf_inside_{node} xg.{node} 0 dc {bias['inside:' + node][0]:.6f}")
    lines.append("Xg " + " ".join(nodes) + " pulse_gate")
    if "in" not in ports:
        raise NoiseError("the pulse gate has no port 'in' to serve as the noise input")

    # one noise analysis per bias point, on the node that was kicked there
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    alters = control_alters(bias, instants.size)
    for i in range(instants.size):
        control += alters[i]
        node = isf["nodes"][i]
        control += [f"noise v(s_{node}) vf_in dec 1 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[-1]:g} 1",
                    "setplot previous", f"wrdata noise{i:02d}.dat all"]
    control += ["quit", ".endc"]
    folder = env["dir"] / "gate_noise"
    spice.run(spice.deck("Pulse gate noise at the bias points of the cycle", "\n".join(lines + control)), folder)
    waves = [read_columns(folder / f"noise{i:02d}.dat", channel_gaps=True) for i in range(instants.size)]

    # switches at zero Vds whose channel density the kit's model gives negative
    gaps = [(i, device) for i, wave in enumerate(waves) for device in channel_gaps(wave)]
    if gaps:
        channels = zero_vds_channels(env, gate_text, ports, nodes, lines, alters, isf["nodes"], gaps)
        for (i, device), channel in zip(gaps, channels):
            waves[i] = fill_channel(waves[i], device, channel)
        points = ", ".join(str(i) for i, _ in gaps)
        names = ", ".join(sorted({device for _, device in gaps}))
        print(f"note: gate noise at bias points {points}: the kit's thermal noise model gives {names} a negative "
              f"channel density at zero Vds, so its channel noise there is 4kT gds through its AC transfer to the "
              f"kicked node at the same bias", flush=True)
    densities = [device_densities(wave) for wave in waves]
    return densities, len(gaps)


def control_alters(bias, count):
    """The alter lines that set every held source to the bias of each point."""
    alters = []
    for i in range(count):
        point = []
        for key in bias:
            if key.startswith("inside:"):
                point.append(f"alter vf_inside_{key[7:]} dc = {bias[key][i]:.6f}")
            elif key not in ("vdd", "vss"):
                point.append(f"alter vf_{key} dc = {bias[key][i]:.6f}")
        alters.append(point)
    return alters


def zero_vds_channels(env, gate_text, ports, nodes, lines, alters, sensed, gaps):
    """Channel density at the sensed node of each (point, device) gap, for a switch at zero Vds.

    One AC run per gap drives a unit current between the device's drain and source at that point's bias, with the
    gate's noise input silent, and reads the device's gds and Vds from the same operating point.
    """
    probes = {}
    probe_lines = []
    for _, device in gaps:
        if device in probes:
            continue
        parts = device.lower().split(".")
        if len(parts) != 4 or parts[1] != "xg":
            raise NoiseError(f"cannot place a probe across {device}, which is not a device of the gate itself")
        drain, _, source = instance_nets(gate_text, parts[2])[:3]
        ends = [nodes[ports.index(net)] if net in ports else f"xg.{net}" for net in (drain, source)]
        probes[device] = f"iprobe_{len(probes)}"
        probe_lines.append(f"{probes[device]} {ends[0]} {ends[1]} dc 0 ac 0")

    return probe_channels(env, lines + probe_lines, ["alter vf_in acmag = 0"], alters, sensed, gaps, probes,
                          "gate_noise_channel", "Pulse gate switches at zero Vds, transfer from the channel")


def probe_channels(env, lines, setup, alters, sensed, gaps, probes, folder_name, title):
    """Run the AC probes of the (point, device) gaps and return each device's 4kT gds channel density at the output.

    lines hold the circuit with the probe sources (named in probes, acmag 0), setup the control lines that silence the
    noise input, alters the bias of each point and sensed the sensed node of each point.
    """
    control = [".control", "set wr_singlescale", "set wr_vecnames", *setup]
    for k, (i, device) in enumerate(gaps):
        control += alters[i]
        control += [f"alter {probes[device]} acmag = 1",
                    f"ac dec 1 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[-1]:g}",
                    f"let gain = mag(v(s_{sensed[i]}))", f"let gds = @{device}[gds]", f"let vds = @{device}[vds]",
                    f"wrdata channel{k:02d}.dat gain gds vds", f"alter {probes[device]} acmag = 0"]
    control += ["quit", ".endc"]
    folder = env["dir"] / folder_name
    spice.run(spice.deck(title, "\n".join(lines + control)), folder)

    temperature = kelvin(env)
    channels = []
    for k, (i, device) in enumerate(gaps):
        wave = read_columns(folder / f"channel{k:02d}.dat")
        if wave["frequency"].size != len(NOISE_FREQUENCIES) or not np.allclose(wave["frequency"], NOISE_FREQUENCIES,
                                                                               rtol=1e-6):
            raise NoiseError(f"the channel run's frequencies {list(wave['frequency'])} are not the noise runs'")
        try:
            channels.append(zero_vds_channel(wave["gain"], wave["gds"][0], wave["vds"][0], temperature))
        except NoiseError as error:
            raise NoiseError(f"{device} at bias point {i}: {error}") from None
    return channels


# Noise of the loop's other blocks

BLOCK_FREQUENCIES = (1e3, 1e9, 10)
VTUNE_BIAS = 0.9


def block_deck(title, lines, output, points=BLOCK_FREQUENCIES, before=()):
    """A small noise deck: the block's lines, a dummy input, and one noise analysis written to noise.dat."""
    start, stop, per_decade = points
    control = [".control", "set wr_singlescale", "set wr_vecnames", *before,
               f"noise {output} vdummy dec {per_decade} {start:g} {stop:g}",
               "wrdata total.dat onoise_total", "setplot previous", "wrdata noise.dat onoise_spectrum",
               "quit", ".endc"]
    body = ["Vdd vdd 0 {vdd}", "* noise input, unconnected to the output", "Vdummy dummy 0 dc 0 ac 1",
            "Rdummy dummy 0 1k", *lines, *control]
    return spice.deck(title, "\n".join(body))


def current_sensor(node, volts):
    """Hold a node at a voltage through a current sensor whose output s_NODE reads the current, 1 V per A."""
    return [f"Vf_{node} h_{node} 0 dc {volts}", f"Vs_{node} {node} h_{node} 0", f"Hs_{node} s_{node} 0 Vs_{node} 1"]


def run_block_noise(env, name, title, lines, output, before=()):
    """Run a block's noise deck; return frequencies and the one-sided density (unit^2/Hz), and the total."""
    folder = env["dir"] / name
    spice.run(block_deck(title, lines, output, before=before), folder)
    spectrum = read_columns(folder / "noise.dat")
    frequency, density = spectrum["frequency"], spectrum["onoise_spectrum"] ** 2
    if np.any(density <= 0):
        raise NoiseError(f"{name}: the noise density is not positive everywhere")
    total = float(np.loadtxt(folder / "total.dat", skiprows=1, ndmin=2)[0, -1])
    return frequency, density, total


def filter_noise(env):
    """Short-circuit noise current of the loop filter into vtune, preset switch open."""
    lines = ["Vpreset preset 0 0", f"Vvpreset vpreset 0 {VTUNE_BIAS}", *current_sensor("vtune", VTUNE_BIAS),
             "Xfilter vtune preset vpreset vdd 0 loop_filter"]
    frequency, density, _ = run_block_noise(env, "filter_noise", "Loop filter noise into vtune", lines, "v(s_vtune)")
    return frequency, density


def pump_noise(env):
    """Noise current of the charge pump into vtune in lock: enabled, dead zone on, no pulse, fed by the bias block."""
    lines = ["Ven en 0 {vdd}", "Xbias en ib_cp ib_gm vdd 0 bias", "Rgm ib_gm 0 10k",
             "Vup up 0 0", "Vdn dn 0 0", "Vpen pen 0 {vdd}", "Vdz dz_en 0 {vdd}", *current_sensor("vtune", VTUNE_BIAS),
             "Xpump up dn pen dz_en ib_cp vtune pump_pulse vdd 0 charge_pump", "Cpump_pulse pump_pulse 0 2f"]
    frequency, density, _ = run_block_noise(env, "pump_noise", "Charge pump noise into vtune", lines, "v(s_vtune)")
    return frequency, density


# The sampler's band bits set only its window's length, which these runs hold or do not read, so they are tied high.
SAMPLER = "Xsspd sample_out sample_clk en vdd vdd vdd ib_gm icp vdd 0 sspd"


def transconductor_noise(env):
    """Noise current of the sampler's transconductor into vtune while its window is open, held input at the midpoint.

    The window and the held input are inside nodes, held here by sources: in lock the held voltage sits at the
    midpoint replica's level, which a first operating point finds.
    """
    lines = ["Ven en 0 {vdd}", "Xbias en ib_cp ib_gm vdd 0 bias", "Rcp ib_cp 0 10k",
             "Vclk sample_clk 0 {vdd}", "Vsample sample_out 0 {vdd/2}",
             "Vwin xsspd.win 0 {vdd}", "Vwin_b xsspd.win_b 0 0", f"Vheld xsspd.held 0 {VTUNE_BIAS}",
             *current_sensor("icp", VTUNE_BIAS), SAMPLER]
    before = ["op", "let midpoint = v(xsspd.mid)", "alter vheld dc = midpoint"]
    frequency, density, _ = run_block_noise(env, "transconductor_noise", "Transconductor noise into vtune", lines,
                                            "v(s_icp)", before=before)
    return frequency, density


def hold_ktc(env):
    """Rms noise voltage on the hold capacitor while the sampler tracks, integrated to 1 THz: its kT/C."""
    lines = ["Ven en 0 {vdd}", "Xbias en ib_cp ib_gm vdd 0 bias", "Rcp ib_cp 0 10k",
             "Vclk sample_clk 0 0", "Vsample sample_out 0 {vdd/2}", "Vicp icp 0 " + str(VTUNE_BIAS),
             SAMPLER]
    folder = env["dir"] / "hold_ktc"
    spice.run(block_deck("Hold capacitor kT/C while tracking", lines, "v(xsspd.hold)", points=(1e3, 1e12, 10)),
              folder)
    total = float(np.loadtxt(folder / "total.dat", skiprows=1, ndmin=2)[0, -1])
    if not 0 < total < 0.1:
        raise NoiseError(f"hold capacitor noise {total:.4g} V rms is not a plausible kT/C")
    return total


# Edge jitter of the reference buffer and the sampler buffer

EDGE_PERIOD = 2.5e-9
EDGE_WARMUP = 3
EDGE_KICKS = 4
EDGE_CHARGE = 1e-15
EDGE_STEP = 10e-12

# kicked nodes on the sampling edge: vector in the edge deck, edge direction, and the edge that they move
EDGE_NODES = {
    "in_b": ("xref.in_b", "fall", "sample_clk"),
    "in_t": ("xref.in_t", "rise", "sample_clk"),
    "smp_b": ("xref.smp_b", "fall", "sample_clk"),
    "sample_clk": ("sample_clk", "rise", "sample_clk"),
    "lo_tap0": ("lo_tap0", "fall", "sample_out"),
    "sample_out": ("sample_out", "rise", "sample_out"),
}
EDGE_HELD = ["ref_in", "xref.in_b", "xref.in_t", "xref.ref_b", "ref_clk", "xref.smp_b", "sample_clk",
             "tap0", "lo_tap0", "sample_out"]


def edge_circuit(tap_delay):
    """Reference buffer and tap buffers with their loads, both clocked at EDGE_PERIOD."""
    period = EDGE_PERIOD
    taps = " ".join(["tap0"] + [f"tap{k}" for k in range(1, 12)])
    return [
        "Vdd vdd 0 {vdd}",
        "* reference through 50 ohm and the pad, 0.5 ns edges",
        f"Vref ref_src 0 pulse(0 {{vdd}} 0.5n 0.5n 0.5n {period / 2 - 0.5e-9:.4g} {period:.4g})",
        "Rref ref_src ref_in 50", "Cpad ref_in 0 1p",
        "Xref ref_in ref_clk sample_clk vdd 0 ref_buffer",
        "Cw_sample_clk sample_clk 0 8f", "Cw_ref_clk ref_clk 0 8f", "Cref_clk ref_clk 0 4f",
        "* tap 0 from a pulse at the ring's edge rate, the other taps low",
        f"Vtap tap_src 0 pulse(0 {{vdd}} {tap_delay:.4g} 30p 30p {period / 4:.4g} {period:.4g})",
        "Rtap tap_src tap0 300",
        *[f"Rlow{k} tap{k} 0 1k" for k in range(1, 12)],
        f"Xtaps {taps} lo_tap0 lo_tap1 lo_tap2 lo_tap3 sample_out div_out vdd 0 tap_buffers",
        spice.code_sources("t", "trim", TRIM),
        "Xlo lo_tap0 lo_tap1 lo_tap2 lo_tap3 trim0 trim1 trim2 trim3 trim4 trim5 lo0 lo1 lo2 lo3 vdd 0 lo_buffers",
        *[f"XCl{k} lo{k} 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9" for k in range(4)],
        "Cdivide div_out 0 5f",
        "* sampler with its bias, transconductor on, icp held near the loop's vtune",
        "Ven en 0 {vdd}", "Xbias en ib_cp ib_gm vdd 0 bias", "Rcp ib_cp 0 10k",
        f"Vicp icp 0 {VTUNE_BIAS}",
        SAMPLER,
    ]


def edge_deck(title, lines, stop, saves):
    return spice.deck(title, "\n".join([
        *lines, ".options klu", f".tran {EDGE_STEP:.3g} {stop:.4g} 0 {EDGE_STEP:.3g}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata edge.dat " + " ".join(saves), "quit", ".endc"]))


def paired_shifts(edges, positive_kicks, negative_kicks, period):
    """Edge time in each positive kick's cycle less that in its negative twin's cycle, one period later or more.

    The edges of a driven buffer keep no memory of a kick, so each kick moves the one edge of its cycle.
    """
    edges = _array(edges, "edges", 2)
    positive = _array(positive_kicks, "positive kicks", 1)
    negative = _array(negative_kicks, "negative kicks", 1)
    if positive.size != negative.size:
        raise NoiseError(f"{positive.size} positive kicks against {negative.size} negative ones")
    if np.any(np.diff(edges) <= 0):
        raise NoiseError("edges must be strictly increasing")

    def edge_in_cycle(kick):
        cycle = math.floor(kick / period)
        inside = edges[(edges >= cycle * period) & (edges < (cycle + 1) * period)]
        if inside.size != 1:
            raise NoiseError(f"the cycle of the kick at {kick:.4g} s holds {inside.size} edges, expected one")
        return inside[0] - cycle * period

    return np.array([edge_in_cycle(p) - edge_in_cycle(n) for p, n in zip(positive, negative)])


def edge_run(env):
    """Kicks along the sampling edge of both buffers; returns each node's kick offsets and sensitivities (s/C)."""
    vdd = env["vdd"]
    saves = sorted({f"v({vector})" for vector, _, _ in EDGE_NODES.values()} | {f"v({node})" for node in EDGE_HELD})

    # planning run: crossings and transition times of each node
    folder = env["dir"] / "edge_plan"
    spice.run(edge_deck("Edge planning", edge_circuit(0.6e-9), 3 * EDGE_PERIOD, saves), folder)
    plan = measure.read_wrdata(folder / "edge.dat")
    t = plan["time"]
    sample = measure.crossing_times(t, plan["v(sample_clk)"], vdd / 2, "rise")
    out = measure.crossing_times(t, plan["v(sample_out)"], vdd / 2, "rise")
    if sample.size < 2 or out.size < 2:
        raise NoiseError("the edge planning run shows no sampling edge")
    tap_delay = 0.6e-9 + (sample[1] - out[1])

    # the tap pulse moved so that sample_out crosses at the sampling edge, then crossings in the second cycle
    spice.run(edge_deck("Edge planning, aligned", edge_circuit(tap_delay), 3 * EDGE_PERIOD, saves), folder)
    plan = measure.read_wrdata(folder / "edge.dat")
    t = plan["time"]
    windows = {}
    for name, (vector, edge, _) in EDGE_NODES.items():
        wave = plan[f"v({vector})"]
        crossing = measure.crossing_times(t, wave, vdd / 2, edge)
        crossing = crossing[(crossing > EDGE_PERIOD) & (crossing < 2 * EDGE_PERIOD)]
        early = measure.crossing_times(t, wave, vdd * (0.1 if edge == "rise" else 0.9), edge)
        late = measure.crossing_times(t, wave, vdd * (0.9 if edge == "rise" else 0.1), edge)
        early = early[(early > EDGE_PERIOD) & (early < 2 * EDGE_PERIOD)]
        late = late[(late > EDGE_PERIOD) & (late < 2 * EDGE_PERIOD)]
        if crossing.size != 1 or early.size != 1 or late.size != 1:
            raise NoiseError(f"node {name} does not make one clean {edge} in the planning cycle")
        span = late[0] - early[0]
        windows[name] = crossing[0] - EDGE_PERIOD + span * np.linspace(-1.5, 0.5, EDGE_KICKS)

    # one kick a cycle, node after node, each offset once with each sign
    kicks = []
    cycle = EDGE_WARMUP
    for name, offsets in windows.items():
        for offset in offsets:
            for sign in (1, -1):
                kicks.append((name, cycle * EDGE_PERIOD + offset, offset, sign * EDGE_CHARGE))
                cycle += 1
    stop = (cycle + 1) * EDGE_PERIOD
    lines = edge_circuit(tap_delay)
    for name, (vector, _, _) in EDGE_NODES.items():
        points = ["0 0"]
        for target, moment, _, charge in kicks:
            if target == name:
                peak = charge / KICK_WIDTH
                points += [f"{moment - KICK_WIDTH:.6e} 0", f"{moment:.6e} {peak:.6e}", f"{moment + KICK_WIDTH:.6e} 0"]
        lines.append(f"Ikick_{name} 0 {vector} pwl(" + " ".join(points) + ")")
    print(f"edge run: {len(kicks)} kicks on {len(EDGE_NODES)} buffer nodes over {cycle + 1} cycles", flush=True)
    folder = env["dir"] / "edge"
    spice.run(edge_deck("Charge kicks along the sampling edge", lines, stop, saves), folder)
    wave = measure.read_wrdata(folder / "edge.dat")

    # shift of the edge each node drives: the difference of the two signs at each offset, so that the time
    # steps that a kick's corners force, the same for both signs, drop out
    result = {}
    for name, (_, _, moved) in EDGE_NODES.items():
        edges = measure.crossing_times(wave["time"], wave[f"v({moved})"], vdd / 2, "rise")
        mine = [(moment, offset, charge) for target, moment, offset, charge in kicks if target == name]
        positive = paired_shifts(edges, [m for m, _, c in mine if c > 0], [m for m, _, c in mine if c < 0],
                                 EDGE_PERIOD)
        result[name] = {"offset": np.array([o for _, o, c in mine if c > 0]),
                        "times": np.array([m for m, _, c in mine if c > 0]),
                        "sensitivity": positive / (2 * EDGE_CHARGE)}
    return result, wave


def edge_noise(env, kicks, wave):
    """Noise current into each kicked buffer node at the bias of each kick, every listed node held."""
    lines = [line for line in edge_circuit(0.6e-9) if not line.startswith(("Vref", "Vtap", "Rtap"))]
    lines += ["Rtap tap_hold tap0 300", "Vtap_hold tap_hold 0 0"]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    index = 0
    order = []
    for name, data in kicks.items():
        for moment in data["times"]:
            for node in EDGE_HELD:
                value = float(np.interp(moment, wave["time"], wave[f"v({node})"]))
                control.append(f"alter vh_{node.replace('.', '_')} dc = {value:.6f}")
            control += [f"noise v(s_{name}) vdummy dec 1 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[-1]:g} 1",
                        "setplot previous", f"wrdata edge{index:02d}.dat all"]
            order.append(name)
            index += 1
    control += ["quit", ".endc"]

    # held nodes: the kicked ones through current sensors
    held = []
    sensed = {vector: name for name, (vector, _, _) in EDGE_NODES.items()}
    for node in EDGE_HELD:
        source = f"vh_{node.replace('.', '_')}"
        if node in sensed:
            name = sensed[node]
            held += [f"{source} hh_{name} 0 dc 0", f"Vs_{name} {node} hh_{name} 0", f"Hs_{name} s_{name} 0 Vs_{name} 1"]
        else:
            held.append(f"{source} {node} 0 dc 0")
    body = ["* noise input, unconnected to the outputs", "Vdummy dummy 0 dc 0 ac 1", "Rdummy dummy 0 1k",
            "Vref_hold ref_src 0 0", *lines, *held, *control]
    folder = env["dir"] / "edge_noise"
    spice.run(spice.deck("Buffer noise at the bias points of the sampling edge", "\n".join(body)), folder)
    waves = [read_columns(folder / f"edge{i:02d}.dat", channel_gaps=True) for i in range(index)]

    # switches at zero Vds whose channel density the kit's model gives negative, as in the gate's noise
    gaps = [(i, device) for i, wave in enumerate(waves) for device in channel_gaps(wave)]
    if gaps:
        point_alters = [line for line in control if line.startswith("alter vh_")]
        per_point = len(EDGE_HELD)
        alters = [point_alters[i * per_point:(i + 1) * per_point] for i in range(index)]
        channels = edge_zero_vds_channels(env, ["Vref_hold ref_src 0 0", *lines, *held], alters, order, gaps)
        for (i, device), channel in zip(gaps, channels):
            waves[i] = fill_channel(waves[i], device, channel)
        print(f"note: buffer noise at bias points {', '.join(str(i) for i in sorted({i for i, _ in gaps}))}: the kit's "
              f"thermal noise model "
              f"gives {', '.join(sorted({device for _, device in gaps}))} a negative channel density at zero Vds, so "
              f"its channel noise there is 4kT gds through its AC transfer to the kicked node at the same bias",
              flush=True)
    return [device_densities(wave) for wave in waves]


def device_ends(lines, device):
    """Drain and source nets, in the deck's names, of a device one subcircuit level down (m.xinst.xdev.model)."""
    parts = device.lower().split(".")
    if len(parts) != 4 or parts[0] != "m":
        raise NoiseError(f"cannot place a probe across {device}, which is not a device one level down")
    instance = instance_nets("\n".join(lines), parts[1])
    cell_text = (ROOT / "cells" / f"{instance[-1]}.spice").read_text()
    ports = subckt_ports(cell_text, instance[-1])
    if len(ports) != len(instance) - 1:
        raise NoiseError(f"{parts[1]} does not match the ports of {instance[-1]}")
    drain, _, source = instance_nets(cell_text, parts[2])[:3]
    return [instance[ports.index(net)] if net in ports else f"{parts[1]}.{net}" for net in (drain, source)]


def edge_zero_vds_channels(env, lines, alters, sensed, gaps):
    """Channel density at the sensed buffer node of each (point, device) gap, for a switch at zero Vds."""
    probes, probe_lines = {}, []
    for _, device in gaps:
        if device not in probes:
            probes[device] = f"iprobe_{len(probes)}"
            drain, source = device_ends(lines, device)
            probe_lines.append(f"{probes[device]} {drain} {source} dc 0 ac 0")
    return probe_channels(env, lines + probe_lines, [], alters, sensed, gaps, probes, "edge_noise_channel",
                          "Buffer switches at zero Vds, transfer from the channel")


def edge_jitter(kicks, densities):
    """Edge-time density of the sampling instant from both buffers: (white s^2 per edge, flicker s^2/Hz array)."""
    variance = {"ref_buffer": 0.0, "sampler_buffer": 0.0}
    flicker = {"ref_buffer": np.zeros(len(NOISE_FREQUENCIES)), "sampler_buffer": np.zeros(len(NOISE_FREQUENCIES))}
    position = 0
    for name, data in kicks.items():
        group = "ref_buffer" if EDGE_NODES[name][2] == "sample_clk" else "sampler_buffer"
        count = data["times"].size
        mine = densities[position:position + count]
        position += count
        offset, h = data["offset"], data["sensitivity"]
        white = np.array([sum(w for w, _ in d.values()) for d in mine])
        variance[group] += float(np.trapezoid(white / 2 * h**2, offset))
        for device in set().union(*[d.keys() for d in mine]):
            amplitude = np.array([np.sqrt(d[device][1]) if device in d else np.zeros(len(NOISE_FREQUENCIES))
                                  for d in mine])
            flicker[group] += np.trapezoid(h[:, None] * amplitude, offset, axis=0) ** 2
    return variance, flicker


# Closed-loop shaping

LOWEST_GAIN = 0.68
GRID = (1e4, 25e6, 600)


def loop_model():
    """The linear loop model, imported by module name."""
    try:
        import loop_linear
    except ImportError as error:
        raise NoiseError(f"the linear loop model loop_linear cannot be imported: {error}") from None
    return loop_linear


def frequency_grid():
    start, stop, points = GRID
    return np.logspace(math.log10(start), math.log10(stop), points)


def on_grid(frequencies, density, grid):
    """A density sampled at a few frequencies, interpolated in log-log onto the grid."""
    frequencies = _array(frequencies, "frequencies", 2)
    density = _array(density, "density", 2)
    if np.any(density <= 0) or frequencies[0] > grid[0] * (1 + 1e-9) or frequencies[-1] < grid[-1] * (1 - 1e-9):
        raise NoiseError("a block density must be positive and cover the whole grid")
    return np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(density)))


def sampled_white(variance, f_ref, grid):
    """One-sided density of independent samples of the given variance, taken at f_ref: flat to f_ref / 2."""
    return np.full(grid.size, 2 * variance / f_ref)


def gated(frequencies, density, duty, white_frequency=1e8):
    """Density of a noise current passed for a duty share of each cycle.

    The white part scales with the duty, the slow part with its square.
    """
    white = np.interp(math.log(white_frequency), np.log(frequencies), density)
    slow = np.maximum(density - white, 0.0)
    return duty * white + duty**2 * slow


def shaped_sources(sources, loop_params, grid):
    """Edge-time density at the output of each source through its closed-loop transfer.

    sources maps a name to (path, density on grid): path 'oscillator' for an edge-time density of the free ring,
    'reference' for an edge-time density at the sampler, 'current' for a noise current into vtune (A^2/Hz).
    """
    transfers = loop_model().transfer(loop_params, grid)
    for key in ("error", "closed", "current"):
        if key not in transfers or np.shape(transfers[key]) != grid.shape:
            raise NoiseError(f"the loop model returned no {key} transfer on the grid")
    paths = {"oscillator": "error", "reference": "closed", "current": "current"}
    shaped = {}
    for name, (path, density) in sources.items():
        if path not in paths:
            raise NoiseError(f"{name}: unknown path {path!r}")
        shaped[name] = np.asarray(density) * np.abs(transfers[paths[path]]) ** 2
    return shaped


def jitter_table(shaped, grid, low=BAND[0], high=BAND[1]):
    """Rms jitter of each shaped source and the total, in seconds."""
    table = {name: jitter_from_density(grid, density, low, high) for name, density in shaped.items()}
    table["total"] = math.sqrt(sum(value**2 for value in table.values()))
    return table


# The budget

def ring_noise(isf, densities, offsets, stages):
    """Free-running phase noise of the ring, L(offset), white and flicker parts summed over crit and out."""
    parts = {}
    for node in ("crit", "out"):
        chosen = np.flatnonzero((isf["nodes"] == node) & (isf["repeat_of"] < 0))
        sensitivity = Isf(isf["phase"][chosen], isf["sensitivity"][chosen])
        white = np.array([sum(density[0] for density in densities[i].values()) for i in chosen])
        devices = sorted(set().union(*[densities[i].keys() for i in chosen]))
        flicker = {device: np.array([densities[i][device][1] if device in densities[i]
                                     else np.zeros(len(NOISE_FREQUENCIES)) for i in chosen]) for device in devices}
        white_part, flicker_part = ring_phase_noise(offsets, sensitivity, isf["phase"][chosen], white, flicker,
                                                    NOISE_FREQUENCIES, stages)
        parts[node] = {"isf": sensitivity, "white": white_part, "flicker": flicker_part}
    return parts


def linearity(isf):
    """Sensitivity from each repeated kick (twice the charge, other sign) over that of its original."""
    repeats = np.flatnonzero(isf["repeat_of"] >= 0)
    if repeats.size == 0:
        raise NoiseError("the kick run holds no repeated kick to check linearity")
    return isf["sensitivity"][repeats] / isf["sensitivity"][isf["repeat_of"][repeats]]


def stage_count():
    """Number of gates in the ring, from its netlist."""
    text = (ROOT / "cells" / "pulse_ring.spice").read_text()
    count = sum(1 for line in _joined_lines(text) if line.split()[-1].lower() == "pulse_gate")
    if count < 3:
        raise NoiseError(f"the ring holds {count} pulse gates")
    return count


def budget(env, loop_params, f_out=F_TARGET, band=None):
    """Phase noise and jitter of the loop at one corner.

    env is the corner from spice.corner(); loop_params the linear loop model's params dict for this corner; band, if
    given, is the code nearest f_out and a period guess that the caller has measured, which saves the band search.
    Returns a dict of figures (names as printed, jitter in ps, phase noise in dBc/Hz) and, under 'spectra', the
    output phase noise of each source on the frequency grid. Every figure is an estimate from simulated
    sensitivities and device noise.
    """
    start = cpu_seconds()
    if not isinstance(loop_params, dict):
        raise NoiseError(f"loop_params must be a dict, got {type(loop_params).__name__}")
    for key in ("f_ref_hz", "slope_v_per_s", "tau_s", "kv_rel_per_v"):
        _positive(loop_params.get(key), f"loop_params[{key!r}]")
    loop_model().transfer(loop_params, np.array([1e6]))
    grid = frequency_grid()
    stages = stage_count()

    # ring: band, kicks, device noise at the kicks' bias points
    code, period = band if band is not None else find_band(env)
    isf = isf_run(env, code, period)
    f_ring = 1 / isf["period"]
    print(f"ring at band {code}: {f_ring / 1e6:.1f} MHz, {np.count_nonzero(np.isfinite(isf['settle']))} settle checks, "
          f"largest settle change {np.nanmax(np.abs(isf['settle'])) * 1e12:.3f} ps", flush=True)
    table_path = env["dir"] / "kicks.txt"
    np.savetxt(table_path, np.column_stack([isf["nodes"] == "out", isf["phase"], isf["charges"], isf["shift"],
                                            isf["settle"], isf["sensitivity"], isf["repeat_of"]]),
               header="on_out phase_rad charge_c shift_s settle_s sensitivity_rad_per_c repeat_of")
    densities, zero_vds_points = gate_noise(env, isf)
    parts = ring_noise(isf, densities, grid, stages)
    ring_l = sum(part["white"] + part["flicker"] for part in parts.values())
    at_1mhz = {key: float(np.interp(np.log(1e6), np.log(grid), np.log(value)))
               for key, value in (("total", ring_l),
                                  ("white", sum(p["white"] for p in parts.values())),
                                  ("flicker", sum(p["flicker"] for p in parts.values())))}

    # other blocks
    f_ref = loop_params["f_ref_hz"]
    slope = loop_params["slope_v_per_s"]
    duty = loop_params["tau_s"] * f_ref
    ktc_volts = hold_ktc(env)
    sources = {
        "ring": ("oscillator", 2 * ring_l / (2 * np.pi * f_ring) ** 2),
        "sampler_ktc": ("reference", sampled_white((ktc_volts / slope) ** 2, f_ref, grid)),
    }
    frequency, density = transconductor_noise(env)
    sources["transconductor"] = ("current", on_grid(frequency, gated(frequency, density, duty), grid))
    sources["filter"] = ("current", on_grid(*filter_noise(env), grid))
    sources["pump_and_bias"] = ("current", on_grid(*pump_noise(env), grid))

    # reference and sampler buffers, each sampling edge's jitter from kicks and device noise
    edge_kicks, edge_wave = edge_run(env)
    variance, edge_flicker = edge_jitter(edge_kicks, edge_noise(env, edge_kicks, edge_wave))
    for group in ("ref_buffer", "sampler_buffer"):
        slow = on_grid(NOISE_FREQUENCIES, np.maximum(edge_flicker[group], 1e-60), grid)
        sources[group] = ("reference", sampled_white(variance[group], f_ref, grid) + slow)

    # shaping at the given gain and at the lowest gain of the plan's spread
    shaped = shaped_sources(sources, loop_params, grid)
    table = jitter_table(shaped, grid)
    lowest = dict(loop_params, kv_rel_per_v=loop_params["kv_rel_per_v"] * LOWEST_GAIN)
    table_lowest = jitter_table(shaped_sources(sources, lowest, grid), grid)

    figures = {
        "band": code,
        "ring_mhz": f_ring / 1e6,
        "ring_pn_1mhz_dbc": 10 * math.log10(math.exp(at_1mhz["total"])),
        "ring_pn_white_1mhz_dbc": 10 * math.log10(math.exp(at_1mhz["white"])),
        "ring_pn_flicker_1mhz_dbc": 10 * math.log10(math.exp(at_1mhz["flicker"])),
        "isf_crit_rms_rad_per_fc": parts["crit"]["isf"].rms * 1e-15,
        "isf_crit_dc_rad_per_fc": parts["crit"]["isf"].dc * 1e-15,
        "isf_out_rms_rad_per_fc": parts["out"]["isf"].rms * 1e-15,
        "isf_out_dc_rad_per_fc": parts["out"]["isf"].dc * 1e-15,
        "isf_linearity_min": float(np.min(linearity(isf))),
        "isf_linearity_max": float(np.max(linearity(isf))),
        "hold_ktc_mv": ktc_volts * 1e3,
        "ref_buffer_edge_fs": math.sqrt(variance["ref_buffer"]) * 1e15,
        "sampler_buffer_edge_fs": math.sqrt(variance["sampler_buffer"]) * 1e15,
        "kick_drift_ps_per_cycle": isf["drift"] * 1e12,
        "kick_offset_crit_ps": isf["offsets"]["crit"] * 1e12,
        "kick_offset_out_ps": isf["offsets"]["out"] * 1e12,
        "gate_noise_zero_vds_points": zero_vds_points,
        "jitter_ps": table["total"] * 1e12,
        "jitter_lowest_gain_ps": table_lowest["total"] * 1e12,
    }
    for name in sources:
        figures[f"jitter_{name}_ps"] = table[name] * 1e12
        figures[f"jitter_{name}_lowest_gain_ps"] = table_lowest[name] * 1e12
    figures["noise_cpu_s"] = cpu_seconds() - start

    # output phase noise of each source at f_out, for the plot
    to_dbc = (2 * np.pi * f_out) ** 2 / 2
    spectra = {"frequency": grid, "ring_free": ring_l}
    spectra.update({name: density * to_dbc for name, density in shaped.items()})
    spectra["total"] = sum(density * to_dbc for density in shaped.values())
    figures["spectra"] = spectra
    return figures


def write_spectra(path, spectra):
    """Spectra as CSV, frequency first."""
    names = ["frequency"] + [name for name in spectra if name != "frequency"]
    table = np.column_stack([spectra[name] for name in names])
    np.savetxt(path, table, delimiter=",", header=",".join(names), comments="")


def main():
    env = spice.corner()
    loop_params = loop_model().nominal()
    print(f"noise budget at {env['name']}, with the plan's nominal loop from the linear loop model", flush=True)
    figures = budget(env, loop_params)
    write_spectra(env["dir"] / "phase_noise.csv", figures.pop("spectra"))
    print(f"Every figure below is an {ESTIMATE} (schematic, {env['name']}).")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, measure.MeasureError, spice.SimulationError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)

"""Linear model of the sub-sampling loop"""

import math

import numpy as np

REQUIRED = ("slope_v_per_s", "gm_s", "tau_s", "f_ref_hz", "r_ohm", "c1_f", "c2_f", "kv_rel_per_v")
OPTIONAL = ("delay_s", "extra_pole_hz", "hold_share", "window_share")


class LoopError(ValueError):
    """Loop parameters or a transfer that cannot be evaluated."""


def check(params):
    """Validate the params dict; return it as floats with the optional keys filled."""
    if not isinstance(params, dict):
        raise LoopError(f"params must be a dict, got {type(params).__name__}")
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise LoopError("params lack " + ", ".join(missing))
    unknown = [key for key in params if key not in REQUIRED + OPTIONAL]
    if unknown:
        raise LoopError("params hold unknown keys " + ", ".join(unknown))
    values = {}
    for key, value in params.items():
        if value is None and key in OPTIONAL:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise LoopError(f"{key} must be a number, got {value!r}")
        if not math.isfinite(value) or value <= 0:
            raise LoopError(f"{key} must be finite and positive, got {value!r}")
        if key in ("hold_share", "window_share") and value > 1:
            raise LoopError(f"{key} is a share of a step and cannot exceed one, got {value!r}")
        values[key] = float(value)
    values.setdefault("delay_s", 0.5 / values["f_ref_hz"])
    values.setdefault("hold_share", 1.0)
    values.setdefault("window_share", values["hold_share"])
    return values


def hold_transfer(params, s):
    """Charge sharing of the hold capacitor with the held node, as a function of s.

    Each cycle the held node keeps 1 - a of its old voltage and takes a of the new sample (a = hold_share), while
    the transconductor window sees the share b (window_share) of that step:
    G(z) = (b + (a - b) / z) / (1 - (1 - a) / z), with z = exp(s T_ref). It is one at DC and for a = b = 1.
    """
    p = check(params)
    delay = np.exp(-np.asarray(s) / p["f_ref_hz"])
    share, window = p["hold_share"], p["window_share"]
    return (window + (share - window) * delay) / (1 - (1 - share) * delay)


def gain_constant(params):
    """omega_c = S Gm (tau/T_ref) R (Kv/f), rad/s: the crossover between the zero and the third pole."""
    p = check(params)
    return p["slope_v_per_s"] * p["gm_s"] * p["tau_s"] * p["f_ref_hz"] * p["r_ohm"] * p["kv_rel_per_v"]


def transfer(params, frequencies):
    """Open-loop, closed-loop, error and noise transfers on a frequency array in Hz.

    The loop is modelled in continuous time, in units of edge time: every transfer maps an excess time
    (seconds of edge displacement) at its input to an excess time at tap 0. Multiply by 2*pi*f_out to
    get radians of output phase. The reference enters as edge time too, so the reference-to-output
    transfer is one at DC; in radians of output phase it is N times the reference phase.

        sampler and transconductor   I = S * Gm * (tau / T_ref) * dt        (amperes per second of error)
        hold delay                   exp(-s * delay_s), delay_s = T_ref / 2 unless given
        charge sharing               G(s) = (b + (a - b) e^(-sT)) / (1 - (1 - a) e^(-sT)), T = T_ref
        filter                       Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
        oscillator                   (Kv/f) / s                             (seconds of edge time per volt-second)

        open loop                    L(s) = S Gm (tau/T_ref) exp(-s delay) G(s) Z(s) (Kv/f) / s

    Keys of the params dict (SI units throughout):

        slope_v_per_s    S, slope of the sampled edge at the sampling instant, V/s (8 V/ns is 8e9)
        gm_s             Gm of the pulsed transconductor, S
        tau_s            on-time of the transconductor after each sample, s
        f_ref_hz         reference frequency, Hz
        r_ohm            filter series resistor R, ohm
        c1_f             filter series capacitor C1, F
        c2_f             filter shunt capacitor C2, F
        kv_rel_per_v     relative tuning gain Kv/f, 1/V (Kv in Hz/V over the output frequency)
        delay_s          optional, hold delay in s; T_ref / 2 when absent
        extra_pole_hz    optional, one more real pole in the forward path, Hz; none when absent
        hold_share       optional, share a of a new sample that the held node takes each cycle; one when absent
        window_share     optional, share b of that step that the transconductor window sees; a when absent

    transfer(params, frequencies) returns a dict of complex arrays on the frequency array:

        open        L, the open-loop gain
        closed      H = L / (1 + L), reference (and sampler input) to output
        error       1 - H = 1 / (1 + L), oscillator to output
        current     output excess time per ampere of noise current into the vtune node, s/A
        resistor    output excess time per volt of noise in series with R, s/V

    loop_figures(params) returns the scalar figures: crossover_hz, phase_margin_deg, bandwidth_hz
    (-3 dB of |H|), peaking_db (largest |H| in dB, zero when |H| never passes one), zero_hz, pole3_hz
    and gain_rad_per_s (the high-frequency loop gain constant omega_c).
    """
    p = check(params)
    f = np.asarray(frequencies, dtype=float)
    if f.ndim != 1 or f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise LoopError("frequencies must be a non-empty 1-D array of positive finite values")
    s = 2j * np.pi * f

    # filter impedance
    total = p["c1_f"] + p["c2_f"]
    series = p["r_ohm"] * p["c1_f"] * p["c2_f"] / total
    impedance = (1 + s * p["r_ohm"] * p["c1_f"]) / (s * total * (1 + s * series))

    # phase detector, hold delay, oscillator
    detector = p["slope_v_per_s"] * p["gm_s"] * p["tau_s"] * p["f_ref_hz"]
    forward = detector * np.exp(-s * p["delay_s"]) * hold_transfer(p, s)
    if "extra_pole_hz" in p:
        forward = forward / (1 + s / (2 * np.pi * p["extra_pole_hz"]))
    oscillator = p["kv_rel_per_v"] / s
    open_loop = forward * impedance * oscillator

    # closed loop and noise paths
    error = 1 / (1 + open_loop)
    current = impedance * oscillator * error
    resistor = current / (p["r_ohm"] + 1 / (s * p["c1_f"]))
    return {"open": open_loop, "closed": open_loop * error, "error": error,
            "current": current, "resistor": resistor}


def bandwidth(frequencies, closed):
    """-3 dB frequency of a low-pass |H|: the first fall below 1/sqrt(2) of its DC value, log-interpolated."""
    f = np.asarray(frequencies, dtype=float)
    magnitude = np.abs(np.asarray(closed))
    if f.ndim != 1 or f.size < 2 or magnitude.shape != f.shape:
        raise LoopError("bandwidth needs matching 1-D arrays of at least two points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(magnitude))) or np.any(np.diff(f) <= 0):
        raise LoopError("bandwidth needs finite values on increasing frequencies")
    level = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if below.size == 0 or below[0] == 0:
        raise LoopError("the transfer does not fall 3 dB within the frequency array")
    k = below[0]

    # log-log interpolation between the points either side
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0))


def peaking_db(closed):
    """Peaking of |H| above its DC value in dB; zero when it never rises above it."""
    magnitude = np.abs(np.asarray(closed))
    if magnitude.ndim != 1 or magnitude.size < 2 or not np.all(np.isfinite(magnitude)) or magnitude[0] <= 0:
        raise LoopError("peaking needs a finite 1-D transfer with a non-zero first point")
    return max(0.0, 20 * math.log10(float(magnitude.max() / magnitude[0])))


def crossover(frequencies, open_loop):
    """First frequency where |L| falls through one, and the phase margin there in degrees."""
    f = np.asarray(frequencies, dtype=float)
    loop = np.asarray(open_loop)
    magnitude = np.abs(loop)
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0 or below[0] == 0:
        raise LoopError("the open loop does not cross unity within the frequency array")
    k = below[0]
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    fraction = -y0 / (y1 - y0)
    frequency = math.exp(x0 + fraction * (x1 - x0))

    # unwrapped phase, interpolated at the crossing
    phase = np.unwrap(np.angle(loop))
    angle = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return frequency, 180 + math.degrees(angle)


def frequency_grid(params, points=4000):
    """Log grid from well below the zero to the reference frequency."""
    p = check(params)
    zero = 1 / (2 * math.pi * p["r_ohm"] * p["c1_f"])
    return np.logspace(math.log10(zero / 100), math.log10(p["f_ref_hz"]), points)


def loop_figures(params, frequencies=None):
    """Scalar figures of the loop."""
    p = check(params)
    f = frequency_grid(params) if frequencies is None else np.asarray(frequencies, dtype=float)
    paths = transfer(params, f)
    crossing, margin = crossover(f, paths["open"])
    total = p["c1_f"] + p["c2_f"]
    return {
        "gain_rad_per_s": gain_constant(params),
        "crossover_hz": crossing,
        "phase_margin_deg": margin,
        "bandwidth_hz": bandwidth(f, paths["closed"]),
        "peaking_db": peaking_db(paths["closed"]),
        "zero_hz": 1 / (2 * math.pi * p["r_ohm"] * p["c1_f"]),
        "pole3_hz": total / (2 * math.pi * p["r_ohm"] * p["c1_f"] * p["c2_f"]),
    }


def nominal():
    """The plan's loop at tt and 500 MHz, from the loop budget."""
    return {"slope_v_per_s": 8e9, "gm_s": 4.8e-6, "tau_s": 0.5e-9, "f_ref_hz": 50e6,
            "r_ohm": 40e3, "c1_f": 13e-12, "c2_f": 0.65e-12, "kv_rel_per_v": 0.2}


if __name__ == "__main__":
    for key, value in loop_figures(nominal()).items():
        print(f"{key} = {value:.5g}")

"""Short ring runs for the trim and quadrature benches"""

import numpy as np

import lo_timing
import measure
import spice

# At 50 steps a cycle the ring ran 1% slow and the gaps moved by up to 6 ps against 400 steps;
# at 100 steps both came within 0.3% and 1 ps.
STEPS_PER_CYCLE = 100
VTUNE_LOW, VTUNE_HIGH = 0.5, 1.3
# fine-tune gain at mid vtune, about 0.5 per volt on the bands nearest 400 and 650 MHz at every corner
GAIN_GUESS = 0.5
T_RELEASE = 1e-9
T_FIRE = 2e-9
VTUNE_MID = 0.9
LO_NODES = [f"v(lo{k})" for k in range(4)]
TAP_NODES = [f"v(tap{k})" for k in range(12)]

# Band guess only to place the first run: the period at 0.9 V of some bands at each corner, from the tuning bench on
# the gate with 2 by 5 um bank units and precharge on every bit (schematic); a corner not listed takes tt's.
GUESS = {
    "tt": ((0, 8, 11, 14, 17, 20, 23, 26, 29, 32, 35, 38, 41, 42, 63),
           (8.7382e-10, 9.8476e-10, 1.0480e-09, 1.1214e-09, 1.2173e-09, 1.3232e-09, 1.4591e-09, 1.6191e-09, 1.8112e-09,
            2.0377e-09, 2.2828e-09, 2.5365e-09, 2.8102e-09, 2.9010e-09, 4.9098e-09)),
    "ss_hot": ((0, 3, 6, 9, 12, 15, 18, 21, 24, 27, 30, 31, 63),
               (1.1242e-09, 1.1707e-09, 1.2304e-09, 1.3166e-09, 1.4159e-09, 1.5337e-09, 1.7238e-09, 1.8946e-09,
                2.1457e-09, 2.4101e-09, 2.7452e-09, 2.8653e-09, 7.4342e-09)),
    "ff_cold": ((0, 24, 27, 30, 33, 36, 39, 42, 45, 48, 51, 54, 57, 60, 62, 63),
                (6.3079e-10, 8.9058e-10, 9.5621e-10, 1.0269e-09, 1.1361e-09, 1.2308e-09, 1.3511e-09, 1.4802e-09,
                 1.6244e-09, 1.7785e-09, 1.9359e-09, 2.0831e-09, 2.2549e-09, 2.4061e-09, 2.5160e-09, 2.5770e-09)),
}


class Run:
    """Edges of one short ring run."""

    def __init__(self, wave, vdd):
        self.wave = wave
        self.vdd = vdd
        time = wave["time"]
        self.rises = [measure.crossing_times(time, wave[node], vdd / 2, "rise") for node in LO_NODES]
        self.falls = [measure.crossing_times(time, wave[node], vdd / 2, "fall") for node in LO_NODES]
        self.tap_rises = [measure.crossing_times(time, wave[node], vdd / 2, "rise") for node in TAP_NODES]

    def period(self, skip=1):
        """Mean LO0 period after the first skip rising edges."""
        return 1 / measure.mean_frequency(self.rises[0][skip:])

    def pulses(self):
        """Pulses in the ring for each revolution that starts at tap 0 after the fire, which must all be 1."""
        counts = lo_timing.ring_pulses(self.tap_rises, T_FIRE, self.wave["time"][-1])
        if np.any(counts != 1):
            raise measure.MeasureError(f"the ring ran {counts.max()} pulses, so the run gives no figure")
        return int(counts.max())


def lo_run(env, folder, band, trim, vtune, period, cycles, gap=False, temp=None, lo2_rises=None, stop_phase=2,
           steps=STEPS_PER_CYCLE):
    """Run the ring with its buffers until LO2 has risen a given number of times.

    period is the expected ring period, which sets the time step and the longest run; cycles is the number of LO0
    cycles after the first rising edge. The run stops at LO2's rising edge number lo2_rises (default cycles + 1), or
    with stop_phase at that rise of another LO phase. steps sets the time steps a cycle.
    """
    if stop_phase not in range(4):
        raise measure.MeasureError(f"LO phase {stop_phase} does not exist")
    step = period / steps
    lo2_rises = lo2_rises or cycles + 1

    # a slow guess must not cut the run short, so the stop time allows twice the period
    stop = T_FIRE + 1e-9 + 2 * (cycles + 1) * period
    nodes = LO_NODES + TAP_NODES + (["v(gap_short)"] if gap else [])
    lines = [spice.body("ring.cir")]
    if gap:
        lines.append("Xgap lo0 lo1 lo2 lo3 gap_short vdd 0 gap_detector")
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [
        spice.code_sources("b", "band", band),
        spice.code_sources("t", "trim", trim),
        ".options method=trap autostop",
        f".meas tran lo{stop_phase}_last when v(lo{stop_phase})={env['vdd'] / 2:.4g} rise={lo2_rises}",
        f".tran {step:.4g} {stop:.4g}",
        ".save " + " ".join(nodes),
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata lo.dat " + " ".join(nodes), "quit", ".endc",
    ]
    text = spice.deck(
        f"Ring run, band {band}, trim {trim}, vtune {vtune:.4f}",
        "\n".join(lines),
        {"vtune_v": f"{vtune:.5f}", "t_release": f"{T_RELEASE:.3g}", "t_fire": f"{T_FIRE:.3g}"},
    )
    spice.run(text, folder)

    # The .temp line in the body must win over the header's.
    if temp is not None and f"TEMP = {temp:f}" not in (folder / "run.log").read_text():
        raise spice.SimulationError(f"{folder}: the run did not take the temperature {temp:g} C")
    run = Run(measure.read_wrdata(folder / "lo.dat"), env["vdd"])
    try:
        run.pulses()
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{folder.name}: {error}") from None
    return run


def guess_period(code, corner="tt"):
    codes, periods = GUESS.get(corner, GUESS["tt"])
    return float(np.interp(code, codes, periods))


def guess_slope(code, corner="tt"):
    """Guessed period step per code at a code, taken towards the inside of the bank at its ends."""
    if not 0 <= code <= 63:
        raise measure.MeasureError(f"band {code} lies outside the bank")
    other = code + 1 if code < 63 else code - 1
    return (guess_period(other, corner) - guess_period(code, corner)) / (other - code)


def guess_code(period, corner="tt"):
    codes, periods = GUESS.get(corner, GUESS["tt"])
    return float(np.interp(period, periods, codes))


def find_band(env, folder, target, trim, log, temp=None, cycles=2):
    """Band code whose period at mid vtune lies nearest the target frequency, by a secant on the period.

    The period of a binary-weighted bank grows about linearly with the code. Each run lasts cycles LO0 cycles after
    the first rising edge. Returns the code and its run.
    """
    measured = {}
    runs = {}

    def period_at(code):
        if code not in measured:
            run = lo_run(env, folder / f"band{code:02d}", code, trim, VTUNE_MID, guess_period(code, env["name"]),
                         cycles, temp=temp)
            runs[code] = run
            measured[code] = run.period()
            log(f"band {code} at {VTUNE_MID} V runs at {1e-6 / measured[code]:.1f} MHz")
        return measured[code]

    target_period = 1 / target
    code = int(np.clip(round(guess_code(target_period, env["name"])), 0, 63))
    period_at(code)
    for _ in range(4):
        # secant through the two measured codes nearest the target
        codes = sorted(measured, key=lambda c: abs(measured[c] - target_period))
        if len(codes) == 1:
            near = codes[0]
            slope = guess_slope(near, env["name"]) * measured[near] / guess_period(near, env["name"])
        else:
            near, other = codes[0], codes[1]
            slope = (measured[near] - measured[other]) / (near - other)
            if slope <= 0:
                raise measure.MeasureError(f"the period falls from band {other} to band {near}; the bank is not monotonic")
        code = int(np.clip(round(near + (target_period - measured[near]) / slope), 0, 63))
        if code in measured:
            break
        period_at(code)

    # the nearest of the codes run, judged by frequency
    best = min(measured, key=lambda c: abs(1 / measured[c] - target))
    return best, runs[best]


class Tuning:
    """Frequency of one band, log-linear in vtune, to hold it as a locked loop would.

    The trim acts on the LO stage alone, so it does not move the ring.
    """

    def __init__(self, log_f0, gain):
        self.log_f0 = log_f0
        self.gain = gain

    def predict(self, vtune):
        return self.log_f0 + self.gain * (vtune - VTUNE_MID)

    def vtune(self, target):
        """vtune for the target, within the fine-tune range."""
        wanted = VTUNE_MID + (np.log(target) - self.log_f0) / self.gain
        return float(np.clip(wanted, VTUNE_LOW, VTUNE_HIGH))

    def correct(self, vtune, period):
        """Take the error of a run into the offset, as the loop's integrator would."""
        self.log_f0 += -np.log(period) - self.predict(vtune)


"""Short ring runs for the trim and quadrature benches"""

import resource

import numpy as np

import measure
import spice

STEPS_PER_CYCLE = 50
T_RELEASE = 1e-9
T_FIRE = 2e-9
VTUNE_MID = 0.9
LO_NODES = [f"v(lo{k})" for k in range(4)]

# band guess from the tuning bench at tt, only to place the first run
GUESS_PERIOD_CODE0 = 1.0e-9
GUESS_PERIOD_PER_CODE = 42e-12


class Run:
    """Edges of one short ring run."""

    def __init__(self, wave, vdd, cpu):
        self.wave = wave
        self.vdd = vdd
        self.cpu = cpu
        time = wave["time"]
        self.rises = [measure.crossing_times(time, wave[node], vdd / 2, "rise") for node in LO_NODES]
        self.falls = [measure.crossing_times(time, wave[node], vdd / 2, "fall") for node in LO_NODES]

    def period(self, skip=1):
        """Mean LO0 period after the first skip rising edges."""
        return 1 / measure.mean_frequency(self.rises[0][skip:])


def lo_run(env, folder, band, trim, vtune, period, cycles, gap=False, temp=None, lo2_rises=None):
    """Run the ring with its buffers until LO2 has risen a given number of times.

    period is the expected ring period, which sets the time step and the longest run; cycles is the number of LO0
    cycles after the first rising edge. The run stops at LO2's rising edge number lo2_rises (default cycles + 1).
    """
    step = period / STEPS_PER_CYCLE
    lo2_rises = lo2_rises or cycles + 1

    # a slow guess must not cut the run short, so the stop time allows twice the period
    stop = T_FIRE + 1e-9 + 2 * (cycles + 1) * period
    nodes = LO_NODES + (["v(gap_short)"] if gap else [])
    lines = [spice.body("ring.cir")]
    if gap:
        lines.append("Xgap lo0 lo1 lo2 lo3 gap_short vdd 0 gap_detector")
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [
        spice.code_sources("b", "band", band),
        spice.code_sources("t", "trim", trim),
        ".options method=trap autostop",
        f".meas tran lo2_last when v(lo2)={env['vdd'] / 2:.4g} rise={lo2_rises}",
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
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(text, folder)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    # The .temp line in the body must win over the header's.
    if temp is not None and f"TEMP = {temp:f}" not in (folder / "run.log").read_text():
        raise spice.SimulationError(f"{folder}: the run did not take the temperature {temp:g} C")
    return Run(measure.read_wrdata(folder / "lo.dat"), env["vdd"], cpu)


def guess_period(code):
    return GUESS_PERIOD_CODE0 + GUESS_PERIOD_PER_CODE * code


def find_band(env, folder, target, trim, log, temp=None):
    """Band code whose period at mid vtune lies nearest the target frequency, by a secant on the period.

    The period of a binary-weighted bank grows about linearly with the code. Returns the code, its run and the
    CPU seconds spent.
    """
    measured = {}
    runs = {}
    cpu = 0.0

    def period_at(code):
        nonlocal cpu
        if code not in measured:
            run = lo_run(env, folder / f"band{code:02d}", code, trim, VTUNE_MID, guess_period(code), 3, temp=temp)
            cpu += run.cpu
            runs[code] = run
            measured[code] = run.period()
            log(f"band {code} at {VTUNE_MID} V runs at {1e-6 / measured[code]:.1f} MHz")
        return measured[code]

    target_period = 1 / target
    code = int(np.clip(round((target_period - GUESS_PERIOD_CODE0) / GUESS_PERIOD_PER_CODE), 0, 63))
    period_at(code)
    for _ in range(4):
        # secant through the two measured codes nearest the target
        codes = sorted(measured, key=lambda c: abs(measured[c] - target_period))
        if len(codes) == 1:
            slope = GUESS_PERIOD_PER_CODE * measured[codes[0]] / guess_period(codes[0])
            near = codes[0]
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
    return best, runs[best], cpu


def set_vtune(env, folder, band, trim, target, period, log, temp=None, gain=0.2):
    """vtune that puts the band on the target frequency: one step from an assumed gain, then a secant.

    gain is the relative tuning gain per volt assumed for the first step. Returns vtune, the period there and the
    CPU seconds spent.
    """
    points = [(VTUNE_MID, period)]
    cpu = 0.0
    for attempt in range(3):
        vtune, period = points[-1]
        error = period * target - 1
        if abs(error) < 1e-3:
            break
        if len(points) > 1 and points[-1][1] != points[-2][1]:
            (v0, p0), (v1, p1) = points[-2], points[-1]
            vtune = v1 + (1 / target - p1) * (v1 - v0) / (p1 - p0)
        else:
            vtune = vtune + error / gain
        vtune = float(np.clip(vtune, 0.5, 1.3))
        if any(abs(vtune - v) < 1e-4 for v, _ in points):
            log(f"vtune stops at the end of its range, {vtune:.3f} V")
            break
        run = lo_run(env, folder / f"vtune{attempt}", band, trim, vtune, period, 3, temp=temp)
        cpu += run.cpu
        points.append((vtune, run.period()))
        log(f"band {band} at vtune {vtune:.4f} V runs at {1e-6 / points[-1][1]:.2f} MHz")
    vtune, period = min(points, key=lambda point: abs(point[1] * target - 1))
    return vtune, period, cpu

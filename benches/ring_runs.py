"""Short ring runs for the trim and quadrature benches"""

import re
import subprocess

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


def ring_lines(env, band, trim, gap=False, temp=None):
    """Deck lines of a ring run up to its analysis: the ring with its buffers, the band and trim bits and saves."""
    nodes = LO_NODES + TAP_NODES + (["v(gap_short)"] if gap else [])
    lines = [spice.body("ring.cir")]
    if gap:
        lines.append("Xgap lo0 lo1 lo2 lo3 gap_short vdd 0 gap_detector")
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [spice.code_sources("b", "band", band), spice.code_sources("t", "trim", trim)]
    return lines, nodes


def run_stop(period, cycles):
    """Stop time of a ring run: a slow guess must not cut the run short, so it allows twice the period."""
    return T_FIRE + 1e-9 + 2 * (cycles + 1) * period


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

    stop = run_stop(period, cycles)
    lines, nodes = ring_lines(env, band, trim, gap, temp)
    lines += [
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
    return checked(Run(measure.read_wrdata(folder / "lo.dat"), env["vdd"]), folder.name)


def checked(run, name):
    """The run, once it has carried one pulse."""
    try:
        run.pulses()
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{name}: {error}") from None
    return run


def cut_at_rise(wave, vdd, phase, count):
    """The waveforms up to the first time point at or after LO phase's rise number count, where ngspice's autostop
    on that rise would have ended the run; None while the phase has risen fewer times."""
    if f"v(lo{phase})" not in wave:
        raise measure.MeasureError(f"the waveforms hold no LO{phase}")
    rises = measure.crossing_times(wave["time"], wave[f"v(lo{phase})"], vdd / 2, "rise")
    if rises.size < count:
        return None
    last = int(np.searchsorted(wave["time"], rises[count - 1], side="left"))
    return {name: values[:last + 1] for name, values in wave.items()}


class Session:
    """Ring runs of one chip in one interactive ngspice, which reads the models and cells once.

    Each run sets the band, trim and vtune sources and starts a new transient with the time step and stop time that
    lo_run would give it, so that it takes the same time points as lo_run's own deck. A run that stops at the rise
    that the session's autostop measure names ends there as lo_run's does. Any other run pauses at a given time or
    at times estimated from the rises so far, and its waveforms are cut at the rise that ends it; a pause that ngspice
    resumes from moves the later time points a little, so that a run paused once past its last rise matches lo_run.
    """

    def __init__(self, env, folder, band, trim, gap=False, temp=None, vtune=VTUNE_MID, autostop=(2, 3), klu=True,
                 bypass=False):
        self.env, self.folder, self.temp, self.autostop = env, folder, temp, autostop
        self.runs = 0
        folder.mkdir(parents=True, exist_ok=True)
        lines, self.nodes = ring_lines(env, band, trim, gap, temp)
        solver = "klu " if klu else ""
        lines += [f".options method=trap {solver}autostop bypass={int(bypass)}", ".save " + " ".join(self.nodes)]
        if autostop:
            phase, count = autostop
            lines.append(f".meas tran lo{phase}_stop when v(lo{phase})={env['vdd'] / 2:.4g} rise={count}")
        text = spice.deck(f"Ring runs in one session, first band {band}, trim {trim}", "\n".join(lines),
                          {"vtune_v": f"{vtune:.5f}", "t_release": f"{T_RELEASE:.3g}", "t_fire": f"{T_FIRE:.3g}"})
        # 15 digits: steps at a breakpoint print apart
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=15\n")
        (folder / "run.sp").write_text(text)
        self.log = []
        self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send(["set wr_singlescale", "set wr_vecnames"])

    def send(self, commands):
        """Send commands and wait for them to finish; any error in the log fails."""
        marker = f"ring_session_{len(self.log)}"
        start = len(self.log)
        self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        for line in self.process.stdout:
            self.log.append(line)
            if line.strip() == marker:
                break
        else:
            self.close()
            raise spice.SimulationError(f"ngspice in {self.folder} ended before {marker}:\n" + "".join(self.log[-10:]))
        # the session's stop measure fails in a run that pauses before its rise, which the run checks itself
        errors = [line for line in self.log[start:] if re.search(r"\berror\b", line, re.I)
                  and not re.search(r"measure\s+lo\d_stop\b", line)]
        if errors:
            self.close()
            raise spice.SimulationError(f"ngspice in {self.folder} reported:\n" + "".join(errors[:5]))

    def close(self):
        """End ngspice and leave its log; a process that did not end cleanly fails."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.log.append(self.process.stdout.read())
                self.process.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        (self.folder / "run.log").write_text("".join(self.log))
        if self.process.returncode != 0:
            raise spice.SimulationError(f"ngspice in {self.folder} exited with {self.process.returncode}")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        try:
            self.close()
        except spice.SimulationError:
            if kind is None:
                raise

    def bypass(self, on):
        """Let ngspice bypass devices whose inputs did not move, in the runs that follow, or stop it."""
        self.send([f"option bypass={int(bool(on))}"])

    def set_codes(self, band, trim, vtune):
        """alter lines for the band and trim bits and vtune."""
        vdd = self.env["vdd"]
        lines = [f"alter vtune = {vtune:.5f}"]
        for prefix, code in (("b", band), ("t", trim)):
            lines += [f"alter v{prefix}{bit} = {vdd if (int(code) >> bit) & 1 else 0:g}" for bit in range(6)]
        return lines

    def wave(self, name):
        data = self.folder / f"{name}.dat"
        data.unlink(missing_ok=True)
        self.send([f"wrdata {data.name} " + " ".join(self.nodes)])
        return measure.read_wrdata(data)

    def lo_run(self, name, band, trim, vtune, period, cycles, lo2_rises=None, stop_phase=2, steps=STEPS_PER_CYCLE,
               end=None):
        """A ring run as lo_run makes it, in this session; end is a time past the rise that ends it, where known.

        Returns the run.
        """
        if stop_phase not in range(4):
            raise measure.MeasureError(f"LO phase {stop_phase} does not exist")
        count = lo2_rises or cycles + 1
        stop = run_stop(period, cycles)
        vdd = self.env["vdd"]
        auto = self.autostop == (stop_phase, count)
        commands = [*self.set_codes(band, trim, vtune), "delete all"]
        if auto:
            until = stop
            commands += ["option autostop"]
        else:
            # without an end, first pause where the phase has surely not risen count times: it rises after the fire
            until = min(end or T_FIRE + (count - 1) * period, stop)
            commands += ["option autostop=0", f"stop when time > {until:.6e}"]
        commands.append(f"tran {period / steps:.4g} {stop:.4g}")
        self.runs += 1
        for _ in range(8):
            self.send(commands)
            wave = self.wave(name)
            reached = float(wave["time"][-1])
            cut = cut_at_rise(wave, vdd, stop_phase, count)
            if cut is not None:
                break
            if auto or reached >= stop * (1 - 1e-9) or reached < until:
                raise measure.MeasureError(f"{name}: LO{stop_phase} rose fewer than {count} times by "
                                           f"{reached * 1e9:.3f} ns")
            # next pause just past the missing rises, from the rises seen so far
            rises = measure.crossing_times(wave["time"], wave[f"v(lo{stop_phase})"], vdd / 2, "rise")
            seen = measure.crossing_times(wave["time"], wave["v(lo0)"], vdd / 2, "rise")
            cycle = float(np.mean(np.diff(seen[-3:]))) if seen.size >= 2 else period
            last = max(rises[-1], reached - cycle) if rises.size else reached
            until = min(last + (count - rises.size) * cycle + cycle / 20, stop)
            commands = ["delete all", f"stop when time > {until:.6e}", "resume"]
        else:
            raise measure.MeasureError(f"{name}: LO{stop_phase} did not rise {count} times in eight pauses")
        if self.temp is not None and f"TEMP = {self.temp:f}" not in "".join(self.log):
            raise spice.SimulationError(f"{self.folder}: the run did not take the temperature {self.temp:g} C")
        return checked(Run(cut, vdd), name)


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


def find_band(env, folder, target, trim, log, temp=None, cycles=2, session=None):
    """Band code whose period at mid vtune lies nearest the target frequency, by a secant on the period.

    The period of a binary-weighted bank grows about linearly with the code. Each run lasts cycles LO0 cycles after
    the first rising edge, in its own deck or in the given session (whose temperature is its own). Returns the code
    and its run.
    """
    measured = {}
    runs = {}

    def period_at(code):
        if code not in measured:
            if session is None:
                run = lo_run(env, folder / f"band{code:02d}", code, trim, VTUNE_MID, guess_period(code, env["name"]),
                             cycles, temp=temp)
            else:
                # The pause comes past LO2's last rise, (cycles + 1/2) periods after LO0's first rise, which follows
                # the fire edge within a nanosecond, so that the run takes lo_run's time points.
                guess = guess_period(code, env["name"])
                run = session.lo_run(f"band{code:02d}", code, trim, VTUNE_MID, guess, cycles,
                                     end=T_FIRE + 1e-9 + (cycles + 0.75) * guess)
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


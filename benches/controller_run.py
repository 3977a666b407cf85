"""Controller in the transistor loop run through d_cosim"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import cosim  # noqa: E402

TAKEOVER = ROOT / "benches" / "controller_takeover.sv"

# The run starts in lock, and the controller's sequence to lock takes about 150 reference cycles, so the controller
# runs it first on a fast clock of its own and then switches to the loop's clocks.
PREROLL_PERIOD = 180e-12
PREROLL_START = 0.4e-9
PREROLL_END = 34e-9
CLOCK_SWITCH = 35e-9
RESET_CYCLES = 3
WRITE_CYCLE = 5
# Controller outputs leave d_cosim this long after their inputs, so the preset times are sent that much earlier.
OUTPUT_DELAY = 100e-12
EDGE = 100e-12
# The verdict starts once the helper is on and the take-over ramps are over.
SETTLED = 0.5e-9

ADDRESS_CTRL = 0
ADDRESS_DIVIDE = 1
ADDRESS_BAND = 2
ADDRESS_TRIM = 3
# The register block ignores a divide write outside this range.
DIVIDE_LOW, DIVIDE_HIGH = 8, 13
ENABLE = 0b001
MANUAL = 0b100

CONTROLS = ("fb", "fb_b", "idle_b", "fire", "preset", "fll_en", "dz_en", "sspd_en", "bias_en")
START_HIGH = ("fb_b", "preset", "dz_en", "bias_en")
CODES = {"band": 6, "trim": 6, "n": 4}
FLAGS = ("locked", "no_band", "window_end")
FROM_LOOP = ("ref_clk", "div_clk", "gap_short", "lo0", "lo1", "lo2", "lo3", "pump_pulse")
BUS = ["rst_n", "bus_write"] + [f"bus_address{k}" for k in range(3)] + [f"bus_write_data{k}" for k in range(8)]
MARKERS = {"release_time": "t_release", "fire_time": "t_fire", "close_time": "t_close", "count_time": "t_count"}
STIMULUS = BUS + ["fast_clk", "clock_switch", *MARKERS]


class ControllerError(RuntimeError):
    pass


def line_names():
    return [*CONTROLS] + [f"{name}{bit}" for name, width in CODES.items() for bit in range(width)]


def build(folder, band, trim, divide):
    """The controller under its take-over layer as a d_cosim library, with the preset codes built in."""
    parameters = {"Band": f"6'd{int(band)}", "Trim": f"6'd{int(trim)}", "Divide": f"4'd{int(divide)}"}
    library, inputs, outputs = cosim.build(ROOT / "rtl", folder, top=TAKEOVER, parameters=parameters)
    missing = (set(FROM_LOOP) | set(STIMULUS)) - set(inputs)
    missing |= (set(line_names()) | set(FLAGS)) - set(outputs)
    if missing:
        raise ControllerError("the take-over layer lacks the ports " + ", ".join(sorted(missing)))
    return {"library": library, "inputs": inputs, "outputs": outputs}


def writes(band, trim, divide=None):
    """Bus writes of the pre-roll: the divide register when given, the manual band and trim, then enable with
    manual mode."""
    if divide is not None and (isinstance(divide, bool) or int(divide) != divide or not DIVIDE_LOW <= divide <= DIVIDE_HIGH):
        raise ControllerError(f"the divide register takes {DIVIDE_LOW} to {DIVIDE_HIGH}, not {divide!r}")
    first = [] if divide is None else [(ADDRESS_DIVIDE, int(divide))]
    return first + [(ADDRESS_BAND, band), (ADDRESS_TRIM, trim), (ADDRESS_CTRL, ENABLE | MANUAL)]


def stimulus(path, band, trim, times, divide=None):
    """The pre-roll and preset timing as a d_source file: reset, bus writes, fast clock, clock switch and the
    preset times, each sent the output delay early. With divide, the pre-roll writes the divide register first."""
    cycles = int((PREROLL_END - PREROLL_START) / PREROLL_PERIOD)
    state = {name: 0 for name in STIMULUS}
    events = {0: dict(state)}

    def change(time, **levels):
        events.setdefault(round(time * 1e15), {}).update(levels)

    # fast clock, high for the first half of each period
    for cycle in range(cycles):
        rise = PREROLL_START + cycle * PREROLL_PERIOD
        change(rise, fast_clk=1)
        change(rise + PREROLL_PERIOD / 2, fast_clk=0)

    # reset release between edges, then one write a cycle around its rising edge
    change(PREROLL_START + (RESET_CYCLES - 0.5) * PREROLL_PERIOD, rst_n=1)
    for offset, (address, data) in enumerate(writes(band, trim, divide)):
        edge = PREROLL_START + (WRITE_CYCLE + offset) * PREROLL_PERIOD
        levels = {"bus_write": 1}
        levels.update({f"bus_address{k}": (address >> k) & 1 for k in range(3)})
        levels.update({f"bus_write_data{k}": (data >> k) & 1 for k in range(8)})
        change(edge - PREROLL_PERIOD / 2, **levels)
    change(PREROLL_START + (WRITE_CYCLE + len(writes(band, trim, divide)) - 0.5) * PREROLL_PERIOD, bus_write=0)

    change(CLOCK_SWITCH, clock_switch=1)
    for marker, key in MARKERS.items():
        if times[key] - OUTPUT_DELAY <= 0:
            raise ControllerError(f"{key} at {times[key] * 1e9:.3f} ns is earlier than the controller's output delay")
        change(times[key] - OUTPUT_DELAY, **{marker: 1})

    # every line holds every column
    lines = []
    for femtoseconds in sorted(events):
        state.update(events[femtoseconds])
        lines.append(f"{femtoseconds}f " + " ".join(f"{state[name]}s" for name in STIMULUS))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def start_levels(band, trim, divide):
    """Levels of the control lines at time zero."""
    levels = {name: int(name in START_HIGH) for name in CONTROLS}
    for name, value in (("band", band), ("trim", trim), ("n", divide)):
        levels.update({f"{name}{bit}": (int(value) >> bit) & 1 for bit in range(CODES[name])})
    return levels


def lines(built, path, nodes, band, trim, divide):
    """Deck lines: the pre-roll source, the loop's signals into the controller, and its control lines through
    200 ohm, in place of the preset sources. A line that starts high passes an inverting bridge, since the
    take-over layer sends each line as its difference from its level at time zero."""
    inputs, outputs = built["inputs"], built["outputs"]
    codes = [f"{name}{bit}" for name, width in CODES.items() for bit in range(width)]
    analog = {name: (f"c_{name}" if name in FLAGS else f"{name}_src") for name in outputs}
    high = {name for name, level in start_levels(band, trim, divide).items() if level}
    straight = [name for name in outputs if name not in high]
    inverted = [name for name in outputs if name in high]
    text = [
        "* controller through d_cosim",
        ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        f".model to_line dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={EDGE:.3g}"
        f" t_fall={EDGE:.3g})",
        f".model to_line_inverted dac_bridge(out_low={{vdd}} out_high=0 out_undef={{vdd/2}} t_rise={EDGE:.3g}"
        f" t_fall={EDGE:.3g})",
        f'.model preroll d_source(input_file="{path}")',
        f'.model controller d_cosim simulation="{built["library"]}" delay={OUTPUT_DELAY:.3g}',
        "Apreroll [" + " ".join(f"d_{name}" for name in STIMULUS) + "] preroll",
        "Aloop [" + " ".join(nodes[name] for name in FROM_LOOP) + "] ["
        + " ".join(f"d_{name}" for name in FROM_LOOP) + "] to_logic",
        "Acontroller [" + " ".join(f"d_{name}" for name in reversed(inputs)) + "] ["
        + " ".join(f"d_{name}" for name in reversed(outputs)) + "] controller",
        "Alines [" + " ".join(f"d_{name}" for name in straight) + "] ["
        + " ".join(analog[name] for name in straight) + "] to_line",
        "Alines_inverted [" + " ".join(f"d_{name}" for name in inverted) + "] ["
        + " ".join(analog[name] for name in inverted) + "] to_line_inverted",
        "",
        "* code lines, each through 200 ohm",
    ]
    text += [f"R{name} {name}_src {name} 200" for name in codes]
    return "\n".join(text)


def links(controls):
    """Deck lines that hold the control lines at their preset levels, with no controller."""
    return "\n".join(f"V{name}_link {name}_src {name}_preset 0" for name in controls)


def saved():
    """The vectors that a verdict reads."""
    return [f"v(c_{name})" for name in FLAGS] + [f"v({name}_src)" for name in line_names()]


def expected(band, trim, divide):
    """Levels of the control lines in lock: every enable on, feedback mode and preset off, the manual codes."""
    levels = start_levels(band, trim, divide)
    levels.update({name: 0 if name in ("fb", "preset") else 1 for name in CONTROLS})
    return levels


def verdict(wave, vdd, start, levels):
    """Whether the controller held lock from start to the end of a run, which lines it moved, and how many of
    its count windows ended in that time.

    A controller that is not locked at start, or whose lines then differ from the lock levels, means the run did
    not start as the bench meant, so it fails."""
    time = np.asarray(wave["time"], dtype=float)
    if time[-1] <= start:
        raise ControllerError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the take-over")
    first = int(np.argmax(time >= start))
    locked = np.asarray(wave["v(c_locked)"], dtype=float)
    if locked[first] < vdd / 2:
        raise ControllerError(f"the controller was not locked at the take-over ({start * 1e9:.2f} ns)")
    moved = []
    for name, level in levels.items():
        trace = np.asarray(wave[f"v({name}_src)"], dtype=float)[first:]
        high = trace > vdd / 2
        if bool(high[0]) != bool(level):
            raise ControllerError(f"the controller drives {name} {int(high[0])} at the take-over, lock needs {level}")
        changes = np.flatnonzero(high != bool(level))
        if changes.size:
            moved.append((name, float(time[first + changes[0]])))
    no_band = np.asarray(wave["v(c_no_band)"], dtype=float)[first:]
    window = np.asarray(wave["v(c_window_end)"], dtype=float)[first:] > vdd / 2
    windows = int(np.count_nonzero(window[1:] & ~window[:-1]))
    held = bool(np.all(locked[first:] > vdd / 2) and np.all(no_band < vdd / 2) and not moved)
    return {"held": held, "moved": sorted(moved, key=lambda pair: pair[1]), "windows": windows}

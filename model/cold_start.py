"""Cold start of the behavioural loop under the controller"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import behavioural  # noqa: E402
import cosim  # noqa: E402

F_REF = 50e6
T_RESET = 100e-9
T_WRITE = 200e-9
STOP = 25e-6
STEP = 40e-12
V_PRESET = 0.9


def band_table(bands):
    """f_top, band_step and band_curve of 1/f = (1 + step code + curve code^2) / f_top through the survey."""
    codes = np.array(sorted(bands), dtype=float)
    periods = np.array([1 / bands[int(code)] for code in codes])
    if codes.size < 3:
        raise cosim.CosimError("the band table needs at least three surveyed bands")
    base, linear, square = np.linalg.lstsq(np.column_stack([np.ones_like(codes), codes, codes**2]),
                                           periods, rcond=None)[0]
    return {"f_top": 1 / base, "band_step": linear / base, "band_curve": square / base}


def digital(names):
    """XSPICE node list, most significant bit first as d_cosim reads a vector."""
    return " ".join(f"d_{name}" for name in reversed(names))


def deck(env, library, inputs, outputs, table, gain, sampled, filtered, pumped, osdi):
    """Behavioural loop with the controller closed around it, from reset to lock."""
    vdd = env["vdd"]
    blocks = ROOT / "model" / "blocks.spice"

    # inputs the bench drives: reset, and one bus write of enable into ctrl
    driven = {"rst_n": f"pwl(0 0 {T_RESET:.6g} 0 {T_RESET + 50e-12:.6g} {vdd})",
              "bus_write": f"pwl(0 0 {T_WRITE:.6g} 0 {T_WRITE + 50e-12:.6g} {vdd} "
                           f"{T_WRITE + 1 / F_REF:.6g} {vdd} {T_WRITE + 1 / F_REF + 50e-12:.6g} 0)",
              "bus_write_data0": f"{vdd}"}
    from_loop = {"ref_clk", "div_clk", "gap_short", "lo0", "lo1", "lo2", "lo3", "pump_pulse"}
    sources = []
    for name in inputs:
        if name in from_loop:
            continue
        level = driven.get(name, "0")
        sources.append(f"V{name} {name} 0 {level}")
    analog_out = " ".join(outputs)
    lo = {"lo0": "tap0", "lo1": "tap3", "lo2": "tap6", "lo3": "tap9"}
    analog_in = " ".join(lo.get(name, name) for name in inputs)

    return f"""* Cold start with the controller
.param vdd={vdd}
.control
pre_osdi {osdi['pulse_ring']}
pre_osdi {osdi['loop_filter']}
.endc
.include {blocks}
{behavioural.SAMPLER}
.model ring pulse_ring_va f_top={table['f_top']:.6g} band_step={table['band_step']:.6g}
+ band_curve={table['band_curve']:.6g} kv_rel={gain['kv_rel']:.6g} v_center={V_PRESET}
+ f_nominal=500e6 edge_slope={sampled['slope']:.6g}
.model filter loop_filter_va r={filtered['r']:.6g} c1={filtered['c1']:.6g} c2={filtered['c2']:.6g}
.model controller d_cosim simulation="{library}"

* supply and reference
Vdd vdd 0 {vdd}
Vref ref_in 0 PULSE(0 {vdd} 10n 0.5n 0.5n 9.5n {1 / F_REF:.6g})
Xref ref_in ref_clk sample_clk vdd 0 ref_buffer_bhv

* reset and the enable write
{chr(10).join(sources)}

* controller between bridges
Ain [{analog_in}] [{' '.join('d_' + n for n in inputs)}] to_logic
Acontroller [{digital(inputs)}] [{digital(outputs)}] controller
Aout [{' '.join('d_' + n for n in outputs)}] [{analog_out}] to_analog

* ring, LO phases and gap detector
Nring vtune fire fb band0 band1 band2 band3 band4 band5 tap0 tap3 tap6 tap9 sample_out vdd 0 ring
Xgap tap0 tap3 tap6 tap9 gap_short vdd 0 gap_detector_bhv

* helper loop
Xdivider tap6 n0 n1 n2 n3 fll_en div_clk vdd 0 tspc_divider_bhv
Xpfd ref_clk div_clk fll_en up dn vdd 0 pfd_bhv
Xpump up dn fll_en dz_en bias_cp pump_out vdd 0 charge_pump_bhv
+ icp={0.5 * (pumped['current_up'] + pumped['current_down']):.6g}
+ t_dz_ns={0.5e9 * (pumped['dead_zone_up'] + pumped['dead_zone_down']):.6g}
Vhelper_sense pump_out vtune 0
* pump activity for the controller, high while the pump drives more than half its current
Bpump_pulse pump_pulse 0 V = {vdd} * 0.5 * (1 + tanh((abs(i(vhelper_sense)) - 0.5 * {pumped['current_up']:.6g})
+ / (0.05 * {pumped['current_up']:.6g})))

* sampling loop and filter
{behavioural.sampler_line(sampled, "sample_out sample_clk sspd_en bias_gm sspd_out vdd 0")}
Vsspd_sense sspd_out vtune 0
Nfilter vtune preset vpreset vdd 0 filter
Vpreset_level vpreset 0 {V_PRESET}

.ic v(vtune)={V_PRESET} {behavioural.SAMPLER_START.format(half=env['vdd'] / 2)}
.options method=trap
.save v(locked) v(no_band) v(preset) {' '.join(f'v(band{k})' for k in range(6))}
.tran {STEP:.3g} {STOP:.6g} 0 {STEP:.3g}
.control
stop when v(locked) > {vdd / 2}
stop when v(no_band) > {vdd / 2}
run
set wr_singlescale
set wr_vecnames
wrdata cold.dat v(locked) v(no_band) v(preset) {' '.join(f'v(band{k})' for k in range(6))}
quit
.endc
.end
"""


def events(path):
    """Waveforms of a run with digital events, keeping the last of repeated time points."""
    names = Path(path).read_text().split("\n", 1)[0].split()
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != len(names) or names[0] != "time":
        raise cosim.CosimError(f"{path} holds no readable waveforms")
    later = np.concatenate((table[1:, 0] > table[:-1, 0], [True]))
    table = table[later]
    if np.any(np.diff(table[:, 0]) <= 0):
        raise cosim.CosimError(f"{path}: time runs backwards")
    return {name: table[:, k] for k, name in enumerate(names)}


def run(env, rtl, bands, gain, sampled, filtered, pumped):
    """Lock time from the enable write, in microseconds, and the run's CPU seconds per simulated microsecond."""
    library, inputs, outputs = cosim.build(rtl, env["dir"] / "cosim")
    needed = {"ref_clk", "rst_n", "div_clk", "gap_short", "locked", "no_band", "fire", "fb", "preset",
              "fll_en", "dz_en", "sspd_en"} | {f"band{k}" for k in range(6)} | {f"n{k}" for k in range(4)}
    missing = needed - set(inputs) - set(outputs)
    if missing:
        raise cosim.CosimError("the controller lacks the ports " + ", ".join(sorted(missing)))
    osdi = behavioural.compile_models(env["dir"] / "osdi")
    table = band_table(bands)
    text = deck(env, library, inputs, outputs, table, gain, sampled, filtered, pumped, osdi)
    folder = env["dir"] / "cold_start"
    cpu = behavioural.run(text, folder, "cold")
    wave = events(folder / "cold.dat")
    vdd = env["vdd"]
    if np.max(wave["v(no_band)"]) > vdd / 2:
        raise cosim.CosimError("the controller raised no_band in the cold start")
    rises = measure.crossing_times(wave["time"], wave["v(locked)"], vdd / 2, "rise")
    if rises.size == 0:
        raise cosim.CosimError(f"the controller did not declare lock within {wave['time'][-1] * 1e6:.1f} us")
    lock_us = (rises[0] - T_WRITE) * 1e6
    per_us = cpu / (wave["time"][-1] * 1e6)
    print(f"cold start: locked {lock_us:.2f} us after the enable write, {wave['time'][-1] * 1e6:.2f} us simulated "
          f"in {cpu:.0f} s CPU", flush=True)
    return lock_us, per_us

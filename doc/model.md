# Loop model

The loop model stands in for the transistor loop wherever a run of the whole IP would take too long. You get it from the blocks bench, which measures the blocks of the schematic at one corner, fits the model to them and then runs the model. Every figure it prints belongs to that corner alone.

Run it while you work with

```
signoff sim signoff/padpulsering.toml blocks --corner tt
```

The bench reads the corner's models from `$SIGNOFF_HEADER` and the blocks from `$SIGNOFF_NETLIST`, and writes its runs under `$SIGNOFF_DIR`. It uses two ngspice processes at a time and prints its CPU seconds as `cpu_s`. A band that misses its target costs one more gain run.

| Corner | cpu_s before the settled readings | cpu_s with them |
|---|---|---|
| tt | 133 | 213 |
| ss_hot | 136 | 227 |
| ff_cold | 150 | 237 |

Both columns are `signoff sim` runs of the blocks bench at each corner on the same machine, before from the project at e713373 and after from the present bench. The noise budget takes 43 to 55 of these seconds in both. The rest of the rise comes from the gain runs at a 10 ps step with ten cycles a level, and from the sampler run at three frequencies instead of one.

The gain runs are solved with KLU, and the sampler sweeps at 400 and 650 MHz stop after 30 reference cycles. Side by side
with the bench at ddc5b56 on one machine (`signoff sim`, schematic, one ngspice process for each bench, load average
about 7), the bench took these CPU seconds, and the loop fit bench, with the runs it makes now, took 183 against 269 at tt.

| Corner | Bench at ddc5b56 | Present bench |
|---|---|---|
| tt | 1266 | 1195 |
| ff_cold | 1187 | 1100 |

Every figure came out the same except those of the sampler at 650 MHz at tt and at 500 and 650 MHz at ff_cold, and the
loop, model and noise figures that follow from them, which the fix of the sampler fit moves (failure note on the
sampler fit and equal offsets). The present bench did not run at ss_hot side by side.

## What is fitted

| Quantity | Block run | How it is fitted |
|---|---|---|
| Band frequencies | Ring with its buffers, four bands (0, 21, 42, 63) stepped inside one run at vtune 0.9 V | Frequency of LO0 in each step. The model's band table is 1/f = (1 + a·code + b·code²)/f_top through these points |
| Band, lock vtune and Kv/f near 400, 500 and 650 MHz | Ring with its buffers at a 10 ps time step, solved with KLU, one band stepped through four vtune values 0.1 V apart, then the next band at 0.9 V | Each level is read from settled cycles (next section). A quadratic through the three points nearest the target gives the lock vtune and its slope. When the target lies outside 0.5 to 1.3 V, or more than half a step beyond the levels read, the bench moves by the codes that the measured band step suggests, three tries at most |
| Sampled edge slope S, on-time τ, Gm, hold shares a and b at 400, 500 and 650 MHz | At each frequency, tap 0 (edges and width of the ring's tap there) through the tap buffers into the sampler with its band bits at that frequency's band, which set the window (longer on bands 0 to 15), with the reference through its buffer, the sampling edge 10 ps later against the ring every other cycle: 40 reference cycles at 500 MHz, 30 at 400 and 650 MHz, which give no large-signal row (all 40 when fewer than three samples follow the last one read) | Per cycle the bench reads the hold capacitor and the held node as the share switch closes, the window and the charge. S is the slope of the hold capacitor's sample against the tap offset within 30 ps of the zero; the two samples of one offset count as one offset, in time order. The charge is fitted as -Gm·τ·((1 - b)·held + b·sample - zero), so Gm is the charge per volt once the held node has settled on a sample and b the share of a new sample that the window sees. The held node's step to the next cycle gives a |
| Large-signal Gm | The 500 MHz run | Charge per cycle over τ and over the held voltage's distance from its zero, as a share of the settled Gm |
| 2/gm against R_deg | The same run, with copies of the degeneration resistors at 1 µA | gm of the input device during the window, R_deg from the copies |
| Pump current and dead zone | Bias, PFD and pump, divider edge offset from -9 to 9 ns in 1 ns steps, one per reference cycle | A straight line through the charges above 10% of the largest on each side. Its intercept is t_dz |
| R, C1, C2 | AC impedance of the loop filter at vtune, preset open | Gauss-Newton fit of the R-C1 branch with C2 across, 1 kHz to 100 MHz |

## Settled gain readings

The first cycles after a vtune step or a fire from the idle hold run slow, by up to 0.4% on the first whole cycle and about 150 ppm on the second (ring runs at ss_hot, band 22, schematic). The gain runs therefore leave three whole cycles after each step and then read two means of three cycles each. The two means must agree within 50 ppm, which a local gain from levels 0.1 V apart needs. A run whose means drift further apart runs once more at 5 ps steps, and the bench fails only if they drift there too: at 10 ps a settled ring's periods can beat with the step by up to 0.16 ps peak to peak, which the finer step does not repeat, while a ring that is still settling drifts at any step (failure note on the gain runs' step beat). The next band is read for its step per code alone, from two single cycles after two left, within 0.1%. The bench prints the cycles that it read at each level and the drift left, and the row `kv_drift_*_ppm` holds the largest drift of the four levels.

The time step matters as much as the cycles. At 40 ps, the step that the gain runs took before, single periods scatter by about 2 ps and their mean runs 0.6 to 1% long, by a different amount at each level. At 10 ps the scatter was 0.03 ps and the bias a few hundred ppm, nearly the same at every level. These figures come from one ring run at ss_hot, band 22, four levels of twelve cycles each at 10, 15, 20 and 40 ps steps (schematic). Other bands and corners beat with the 10 ps step by more, up to 0.16 ps peak to peak on the drawn ring at ff_cold (band 27, 1.005 V; drawn loads bench by `signoff sim` at c21a462, extracted gate in the schematic ring), hence the run at 5 ps above.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Largest drift left, 400 / 500 / 650 MHz (ppm) | -10.6 / -23.7 / -17.1 | -6.3 / -11.5 / -11.1 | 28.2 / -39.7 / -26.2 |
| Kv/f at the lock point, before (per volt) | 0.4415 / 0.3865 / 0.3608 | 0.4371 / 0.3439 / 0.2548 | 0.4046 / 0.4374 / 0.4861 |
| Kv/f at the lock point, settled (per volt) | 0.4349 / 0.3661 / 0.3444 | 0.4328 / 0.3194 / 0.2689 | 0.3951 / 0.4406 / 0.4576 |

All are `signoff sim` runs of the blocks bench (schematic, model fit), before from the project at e713373 with 40 ps steps and reads from the second cycle on, settled from the present bench.

## Linear loop

`model/loop_linear.py` holds the linear loop. The open-loop gain is

L(s) = S · Gm · (τ/T_ref) · e^(-s·T_ref/2) · G(s) · Z(s) · (Kv/f)/s

where Z(s) is the filter impedance with its zero and third pole. The delay of T_ref/2 stands for the sample and hold. G(s) is the charge sharing of the 30 fF hold capacitor with the held node, which keeps 1 - a of its old voltage each cycle while the window sees the share b of the new step

G(s) = (b + (a - b)·z⁻¹) / (1 - (1 - a)·z⁻¹), z = e^(s·T_ref)

It is one at DC, and one at every frequency when a = b = 1. The params keys are `hold_share` (a) and `window_share` (b); without them the loop has no sharing. The bench fits a, b and S at each of 400, 500 and 650 MHz, and the loop at each frequency takes its own.

| Fit, 400 / 500 / 650 MHz | tt | ss_hot | ff_cold |
|---|---|---|---|
| S (V/ns) | 7.395 / 7.267 / 7.586 | 5.752 / 5.576 / 5.231 | 10.632 / 9.859 / 10.147 |
| a, share that the held node keeps of a new sample | 0.727 / 0.730 / 0.733 | 0.757 / 0.761 / 0.754 | 0.722 / 0.701 / 0.709 |
| b, share that the window sees | 0.580 / 0.636 / 0.588 | 0.705 / 0.821 / 0.793 | 0.463 / 0.416 / 0.449 |

These are the sampler runs of the blocks bench at each corner (`signoff sim`, schematic). S from the single 500 MHz run was 7.624, 5.507 and 10.311 V/ns at tt, ss_hot and ff_cold before. The fits of b scatter by about 0.05 from run to run at one corner, since the sweep holds about a dozen cycles within 30 ps of the zero. The function `transfer(params, frequencies)` returns the open loop, the reference-to-output transfer H, the oscillator-to-output transfer 1 - H, and the transfers of filter-node current noise and resistor noise. Its docstring lists the keys of the params dict. `loop_figures(params)` gives the crossover, phase margin, -3 dB bandwidth of H and its peaking.

| Loop figure, 400 / 500 / 650 MHz | tt | ss_hot | ff_cold |
|---|---|---|---|
| Bandwidth before (MHz) | 2.631 / 2.267 / 2.105 | 2.720 / 2.067 / 1.502 | 2.387 / 2.591 / 2.909 |
| Bandwidth now (MHz) | 2.625 / 2.093 / 2.091 | 2.710 / 1.910 / 1.351 | 2.556 / 2.491 / 2.843 |
| Peaking before (dB) | 1.455 / 1.582 / 1.654 | 1.206 / 1.401 / 1.703 | 1.889 / 1.799 / 1.685 |
| Peaking now (dB) | 1.747 / 1.902 / 1.936 | 1.363 / 1.555 / 1.927 | 2.316 / 2.408 / 2.242 |
| Phase margin now (degrees) | 55.9 / 57.3 / 56.8 | 57.9 / 61.1 / 60.3 | 52.3 / 51.5 / 51.6 |
| Jitter before and now (ps) | 5.135, 5.862 | 4.331, 4.622 | 4.164, 5.050 |
| Cold start before and now (µs) | 12.251, 12.251 | 12.151, 12.151 | 12.251, 12.251 |

Model figures from `signoff sim` runs of the blocks bench, before at e713373 and now with the sharing, the sampler at
each frequency and the settled gain readings. The sharing costs 2 to 9 degrees of phase margin and adds 0.15 to 0.6 dB
of peaking; every bandwidth and peaking row is still met. The dead zone is unchanged (t_dz_ns 3.549, 4.079 and 3.084).
The behavioural loop follows the linear loop within 4.55 to 4.83% of the step at the three corners (5.16 to 5.80%
before).

## Behavioural model

| File | Contents |
|---|---|
| model/pulse_ring.va | Oscillator as a phase integrator. The frequency follows the band table and vtune, the run state is set by fire and cleared by fb, and the outputs are smooth functions of the phase: sample_out rises with slope S at each whole cycle, and taps 0, 3, 6 and 9 are high a quarter cycle each |
| model/loop_filter.va | R with its thermal noise, C1, C2 and the preset switch |
| model/blocks.spice | Sampler, pump, PFD, divider, gap detector and buffers as behavioural subcircuits |
| model/behavioural.py | Compiles the Verilog-A with OpenVAF into the run folder and runs the checks below |
| model/cold_start.py, model/cosim.py | Cold start under the SystemVerilog controller through Verilator and d_cosim |

The cold start runs the same behavioural blocks with the whole bank (the band table above), the divider, PFD, dead-zone pump and gap detector, and the controller from `rtl/` compiled by `ngspice vlnggen` into a d_cosim model. A wrapper packs the controller's ports into one input vector and one output vector and leaves the bus read data open, because d_cosim takes at most 32 bits a vector. The bench resets the controller, writes enable into ctrl, and stops the run when locked or no_band rises.

The bench checks the oscillator twice, at 40 ps and 10 ps time steps, with a vtune step inside the run. It then runs the behavioural loop at 500 MHz (oscillator, filter and the behavioural sampler with the fitted S, Gm, τ, a and b) for 2 µs with a 20 ps reference step, and compares the sampled error at each reference edge with the linear loop's answer from the same start. The behavioural sampler locks at a small static offset of its own, which the comparison fits and prints.

The behavioural sampler with the charge sharing is `sspd_share_bhv`, held in `model/behavioural.py` and used by the loop check and the cold start. Over the first 0.2 ns after the sampling edge its held node moves a of the way to the sample on the hold capacitor, and the node that the transconductor reads moves b of the way from the held node's old voltage. The window opens after that. The runs start the held node at mid-rail, the transconductor's zero.

## Settling run of the loop bench

The loop bench runs the same Verilog-A oscillator in its settling run (`benches/decks/settle.cir`), where the ring and
the divider are models and the tap buffers, reference buffer, sampler, filter, PFD, pump and bias are the schematic's
transistors. The LO stage reads nothing that the loop uses, so its input load stands on the LO taps in its place
(`benches/decks/lo_load.cir`: each tap's start inverter and the NAND inputs of the phase before it). The bench fits the ring model itself, since benches share no results. Its frequency is the whole IP's
open-loop LO0 frequency over the last whole reference cycle of that run, its Kv/f and curvature come from a ring run at
the chosen vtune and 25 mV either side, and its tap edge from tap 0's 10 to 90% rise in the open run (the model's tanh
edge rises 10 to 90% in 2.2 edge times). The divider is `tspc_divider_bhv`, whose first output follows the N-th input
edge after enable, so the bench places its enable N input edges ahead.

The settling run starts from the transistor cycles' first sampled error and runs 60 reference cycles. The bench prints
`step_error_pct`, the largest difference over the ten transistor cycles between the two runs' errors, each taken from
its own start, in percent of the model's step from its first error to its settled error (the mean of its last ten).
The model is not yet within the 20% that the specification asks: 70.9, 162.0 and 79.0% at tt, ss_hot and ff_cold in
the loop bench of the CI rehearsal at e60a85a (schematic against the model; 59.2, 205.7 and 76.3% at e0d2d97), where the transistor error keeps falling
after the loop closes, most at ss_hot (failure notes on model agreement and on the lock at ss_hot). On the earlier ring
of the rehearsal at 8ca8a7f it was 20.1, 48.9 and 18.0%.

## Circuit fault

A circuit fault shows that the fitted model answers to the circuit it is fitted from. The patch
`tests/faults/filter_resistor_decade_short.patch` draws the loop filter's series resistor 2.123 µm long instead of
21.23 µm, a slip of the decimal point. The bench fits R from the filter's AC impedance, so the short resistor reaches
the linear loop. The faults check applies the patch to a copy, reruns the project's row model_peaking_typical
(peaking at 500 MHz, at most 3 dB, typical corner) and expects it to fail. That row holds the same figure as
peaking_500 at the typical corner alone, so that the fault's rerun costs one blocks run. The loop fit bench runs
the survey only as far as the first band that the corner's band guess puts well below 500 MHz (band 42 at tt),
reads no next band after the four levels, and stops its sampler sweep after 30 reference cycles, since it prints
no large-signal row. The bands and samples that it reads run as in the blocks bench, so its figures are the same.

| Figure at tt | Product | With the fault |
|---|---|---|
| Fitted R | 22.09 kΩ | 3.08 kΩ |
| Phase margin at 500 MHz | 57.3° | 9.1° |
| Bandwidth at 500 MHz | 2.09 MHz | 1.06 MHz |
| Peaking at 500 MHz | 1.90 dB | 16.05 dB |

Both columns are model figures from the loop fit bench at tt (`signoff sim`, schematic), the product's from the present
project (49 CPU seconds) and the fault's from the patch applied to a copy of it with `git apply` (48 CPU seconds).
model_peaking_typical fails with the fault, as it must.

## Rows printed

| Row | Meaning |
|---|---|
| bw_400_mhz, bw_500_mhz, bw_650_mhz | -3 dB bandwidth of H at each frequency |
| peaking_400_db, peaking_500_db, peaking_650_db | Peaking of H |
| crossover_*_mhz, phase_margin_*_deg | Crossover and phase margin of L |
| band_*, vtune_*_v, kv_rel_* | Band code, lock vtune and Kv/f at each frequency |
| kv_drift_*_ppm | Largest drift left between the two settled means over the four levels of the gain run |
| slope_*_v_per_ns, hold_share_*, window_share_* | S, a and b of the sampler at each frequency |
| slope_v_per_ns, tau_ns, gm_us, gm_r_deg | S, τ, settled Gm and Gm · R_deg of the sampler at 500 MHz |
| held_moves_mv | Largest move of the held node inside the window within 30 ps of the zero, 500 MHz |
| gm_swing_low_pct, gm_swing_high_pct | Least and largest large-signal Gm over the held swing of the sweep, in percent of the small-signal Gm |
| gm_near_low_pct, gm_near_high_pct | The same within 0.2 V of the zero |
| held_swing_low_v, held_swing_high_v | Held swing that the sweep reached, from its zero |
| two_over_gm_pct | 2/gm of the input pair in percent of R_deg |
| sampler_zero_ps | Tap 0 offset from the sampling edge where the charge is zero |
| pump_up_ua, pump_down_ua, t_dz_ns, t_dz_max_ns | Pump currents and the shorter and longer dead zone |
| dz_leak_fc | Largest charge per cycle for offsets within 2 ns |
| filter_r_kohm, filter_c1_pf, filter_c2_pf | Fitted filter at this corner |
| model_freq_error_ppm, model_phase_error_ps | Worst frequency and last-edge phase of the Verilog-A oscillator against its own law, over both time steps |
| model_linear_step_pct | Largest difference between the behavioural and the linear step response, in percent of the step |
| model_sampler_offset_ps | Static offset of the behavioural sampler |
| model_cpu_per_us_s, model_speedup | CPU seconds of the behavioural loop per simulated microsecond, and how many times faster that is than the transistor loop's 21 CPU-minutes |
| lock_time_us | Cold start from the enable write to locked, printed only when the controller is in `rtl/` |
| cold_cpu_per_us_s, cold_speedup | CPU seconds per simulated microsecond of the cold start with the controller, and its speed against the transistor loop |
| cpu_s, wall_s | CPU and wall seconds of the whole bench |

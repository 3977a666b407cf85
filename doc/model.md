# Loop model

The loop model stands in for the transistor loop wherever a run of the whole IP would take too long. You get it from the blocks bench, which measures the blocks of the schematic at one corner, fits the model to them and then runs the model. Every figure it prints belongs to that corner alone.

Run it while you work with

```
signoff sim signoff/padpulsering.toml blocks --corner tt
```

The bench reads the corner's models from `$SIGNOFF_HEADER` and the blocks from `$SIGNOFF_NETLIST`, and writes its runs under `$SIGNOFF_DIR`. It uses two ngspice processes at a time and prints its CPU seconds as `cpu_s`. Without the cold start it took 294 to 426 CPU seconds a corner, and the cold start with its Verilator build adds about 130 more. A band that misses its target costs one more ring run of about 50 seconds.

## What is fitted

| Quantity | Block run | How it is fitted |
|---|---|---|
| Band frequencies | Ring with its buffers, four bands (0, 21, 42, 63) stepped inside one run at vtune 0.9 V | Frequency of LO0 in each step. The model's band table is 1/f = (1 + a·code + b·code²)/f_top through these points |
| Band, lock vtune and Kv/f near 400, 500 and 650 MHz | Ring with its buffers, one band stepped through four vtune values 0.1 V apart, then the next band at 0.9 V | A quadratic through the three points nearest the target gives the lock vtune and its slope. When the target lies outside 0.5 to 1.3 V, the bench moves by the codes that the measured band step suggests, three tries at most |
| Sampled edge slope S, on-time τ, Gm | Tap 0 (edges and width of the ring's tap at 500 MHz) through the tap buffers into the sampler, with the reference through its buffer, 19 reference cycles, the sampling edge 10 ps later against the ring each cycle | S is the slope of the held voltage against the tap offset near the zero of the charge, τ the width of the transconductor window, Gm the charge per volt of held voltage over τ |
| Large-signal Gm | The same run | Charge per cycle over τ and over the held voltage's distance from its zero, as a share of the small-signal Gm |
| 2/gm against R_deg | The same run, with copies of the degeneration resistors at 1 µA | gm of the input device during the window, R_deg from the copies |
| Pump current and dead zone | Bias, PFD and pump, divider edge offset from -9 to 9 ns in 1 ns steps, one per reference cycle | A straight line through the charges above 10% of the largest on each side. Its intercept is t_dz |
| R, C1, C2 | AC impedance of the loop filter at vtune, preset open | Gauss-Newton fit of the R-C1 branch with C2 across, 1 kHz to 100 MHz |

## Linear loop

`model/loop_linear.py` holds the linear loop. The open-loop gain is

L(s) = S · Gm · (τ/T_ref) · e^(-s·T_ref/2) · Z(s) · (Kv/f)/s

where Z(s) is the filter impedance with its zero and third pole. The delay of T_ref/2 stands for the sample and hold. The function `transfer(params, frequencies)` returns the open loop, the reference-to-output transfer H, the oscillator-to-output transfer 1 - H, and the transfers of filter-node current noise and resistor noise. Its docstring lists the keys of the params dict. `loop_figures(params)` gives the crossover, phase margin, -3 dB bandwidth of H and its peaking.

## Behavioural model

| File | Contents |
|---|---|
| model/pulse_ring.va | Oscillator as a phase integrator. The frequency follows the band table and vtune, the run state is set by fire and cleared by fb, and the outputs are smooth functions of the phase: sample_out rises with slope S at each whole cycle, and taps 0, 3, 6 and 9 are high a quarter cycle each |
| model/loop_filter.va | R with its thermal noise, C1, C2 and the preset switch |
| model/blocks.spice | Sampler, pump, PFD, divider, gap detector and buffers as behavioural subcircuits |
| model/behavioural.py | Compiles the Verilog-A with OpenVAF into the run folder and runs the checks below |
| model/cold_start.py, model/cosim.py | Cold start under the SystemVerilog controller through Verilator and d_cosim |

The cold start runs the same behavioural blocks with the whole bank (the band table above), the divider, PFD, dead-zone pump and gap detector, and the controller from `rtl/` compiled by `ngspice vlnggen` into a d_cosim model. A wrapper packs the controller's ports into one input vector and one output vector and leaves the bus read data open, because d_cosim takes at most 32 bits a vector. The bench resets the controller, writes enable into ctrl, and stops the run when locked or no_band rises.

The bench checks the oscillator twice, at 40 ps and 10 ps time steps, with a vtune step inside the run. It then runs the behavioural loop at 500 MHz (oscillator, filter and the behavioural sampler with the fitted S, Gm and τ) for 2 µs with a 20 ps reference step, and compares the sampled error at each reference edge with the linear loop's answer from the same start. The behavioural sampler locks at a small static offset of its own, which the comparison fits and prints.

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
peaking_500 at the typical corner alone, so that the fault's rerun costs one blocks run.

| Figure at tt | Product | With the fault |
|---|---|---|
| Fitted R | 22.09 kΩ | 3.08 kΩ |
| Phase margin at 500 MHz | 61.9° | 12.9° |
| Bandwidth at 500 MHz | 2.45 MHz | 1.18 MHz |
| Peaking at 400, 500 and 650 MHz | 1.46, 1.51, 2.02 dB | 12.95, 13.19, 15.01 dB |

Both columns are model figures from the blocks bench at tt, the product's from the project as it stands (519 CPU
seconds) and the fault's from the patch applied to a copy of it (788 CPU seconds). The behavioural loop follows the
ringing of the linear loop within 1.7 ps (8.4% of the step), and with the fault the cold start does not lock within
25 µs.

## Rows printed

| Row | Meaning |
|---|---|
| bw_400_mhz, bw_500_mhz, bw_650_mhz | -3 dB bandwidth of H at each frequency |
| peaking_400_db, peaking_500_db, peaking_650_db | Peaking of H |
| crossover_*_mhz, phase_margin_*_deg | Crossover and phase margin of L |
| band_*, vtune_*_v, kv_rel_* | Band code, lock vtune and Kv/f at each frequency |
| slope_v_per_ns, tau_ns, gm_us, gm_r_deg | S, τ, Gm and Gm · R_deg of the sampler |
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

# Sweeps outside CI

This file is written by `make sweeps` (scripts/record_sweeps.py) from `signoff run sweeps/padpulsering_sweeps.toml`. It holds the trim search with mismatch samples at every corner, the tracking of the trim from 27 °C to 85 °C, the handover from a held 0 V and the loop bench at 400 and 650 MHz on the whole transistor IP, which cost too much CPU time for CI. All transistor figures are schematic.

Commit f04744c, verdict: SIGNOFF FAIL padpulsering_sweeps (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least LO gap after the trim search with mismatch samples, 400 and 650 MHz (transistors) | at least 10 | 14.22 | ps | ss_hot sample 1 | 14.22 | 21.89 | met on the schematic |
| Largest LO gap after the trim search with mismatch samples, 400 and 650 MHz (transistors) | at most 50 | 29.1 | ps | tt sample 3 | 16.48 | 29.1 | met on the schematic |
| Least LO gap at 85 C after trimming at 27 C and tracking, 400 and 650 MHz (transistors) | at least 10 | 13.27 | ps | tt | 13.27 | 13.27 | met on the schematic |
| Largest LO gap at 85 C after trimming at 27 C and tracking, 400 and 650 MHz (transistors) | at most 50 | 15.71 | ps | tt | 15.71 | 15.71 | met on the schematic |
| Sampler captures the edge from a held 0 V at 400 MHz without a slipped cycle (transistors) | at least 1 | 0 |  | tt | 0 | 1 | missed on the schematic |
| Closed loop reaches and holds lock at 400 MHz, N = 8 (transistors) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Closed loop reaches and holds lock at 650 MHz, N = 13 (transistors) | at least 1 |  |  |  |  |  | not measured |
| Largest difference between model and transistors in the response to a reference phase step at 400 MHz, as a share of the step | at most 20 | 16.82 | % | ff_cold | 2.68 | 16.82 | met on the schematic |
| Largest difference between model and transistors in the response to a reference phase step at 650 MHz, as a share of the step | at most 20 |  | % |  |  |  | not measured |
| The controller through d_cosim holds lock in the transistor cycles at 400 MHz (transistors) | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| The controller through d_cosim holds lock in the transistor cycles at 650 MHz (transistors) | at least 1, at most 1 |  |  |  |  |  | not measured |
| Reference spur on the LO, locked run at 400 MHz (transistors) | at most -32 | -63.81 | dBc | tt | -66.88 | -63.81 | met on the schematic |
| Reference spur on the LO, locked run at 650 MHz (transistors) | at most -32 |  | dBc |  |  |  | not measured |

## Loop at 400 and 650 MHz

The loop bench at N = 8 and N = 13 at every corner (design review finding M6), ten transistor cycles and the settling run on the ring model as in CI. Each column pair gives the sampled error of each reference cycle on transistors (schematic) and on the model, from the same first error. A run whose log is missing or holds no cycle lines stands as missing.

### 400 MHz, N = 8 (bench loop_400)

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| N (`n`) | 8 | 8 | 8 |
| Reference cycles on transistors (`transistor_cycles`) | 10 | 10 | 10 |
| Locked (`locked`) | 1 | 1 | 1 |
| Controller held lock (`controller_held_lock`) | 1 | 1 | 1 |
| Every cycle counts N ring cycles (`counts_right`) | 1 | 1 | 1 |
| Correction with the right sign (`correction_right_sign`) | 1 | 1 | 1 |
| Settling run on the model locked (`model_locked`) | 1 | 1 | 1 |
| Model against transistors, % of the step (`step_error_pct`) | 10.51 | 2.68 | 16.82 |
| First sampled error, ps (`start_error_ps`) | 15.30 | 20.24 | 17.53 |
| Transistor ring's first cycle from N times 50 MHz, ppm (`first_cycle_ppm`) | -33.9 | -8.7 | -83.9 |
| Last transistor error, ps (`transistor_last_error_ps`) | 6.95 | -0.53 | 0.05 |
| Settled model error, ps (`final_error_ps`) | 3.339 | -5.029 | -14.380 |
| Model frequency error, ppm (`freq_error_ppm`) | 14.76 | 17.00 | 15.31 |
| Model error spread, last ten cycles, ps (`error_spread_ps`) | 2.588 | 2.672 | 1.696 |
| Reference spur, dBc (`spur_dbc`) | -63.81 | -65.38 | -66.88 |
| Power of the analog blocks, mW (`power_mw`) | 12.270 | 9.801 | 16.881 |
| Least LO gap at the bench's trim, ps (`lo_gap_min_ps`) | 38.59 | 46.23 | 32.49 |
| Largest LO gap at the bench's trim, ps (`lo_gap_max_ps`) | 39.83 | 46.84 | 33.90 |
| Band (`band_code`) | 39 | 28 | 63 |
| vtune, V (`vtune_v`) | 1.0092 | 0.9253 | 0.9773 |
| CPU of the transistor run, s (`closed_cpu_s`) | 594 | 473 | 641 |
| CPU of the bench, s (`cpu_time_s`) | 2490 | 2342 | 3017 |

| Cycle | tt transistors, ps | tt model, ps | ss_hot transistors, ps | ss_hot model, ps | ff_cold transistors, ps | ff_cold model, ps |
|---|---|---|---|---|---|---|
| 0 | 15.30 | 15.44 | 20.24 | 20.95 | 17.53 | 17.12 |
| 1 | 16.42 | 17.14 | 20.75 | 21.51 | 20.29 | 18.98 |
| 2 | 15.47 | 16.61 | 19.45 | 19.98 | 18.40 | 17.06 |
| 3 | 14.03 | 15.22 | 16.75 | 17.35 | 16.92 | 14.65 |
| 4 | 14.54 | 13.48 | 13.85 | 14.40 | 15.20 | 11.54 |
| 5 | 12.02 | 11.91 | 10.92 | 11.20 | 10.45 | 8.17 |
| 6 | 10.64 | 10.57 | 8.37 | 8.53 | 9.02 | 5.00 |
| 7 | 9.16 | 9.16 | 5.56 | 6.09 | 6.15 | 1.78 |
| 8 | 8.90 | 7.86 | 3.33 | 4.06 | 2.27 | -0.95 |
| 9 | 7.74 | 7.12 | 1.32 | 2.13 | -0.14 | -3.87 |
| 10 | 6.95 | 6.37 | -0.53 | 0.85 | 0.05 | -5.61 |

### 650 MHz, N = 13 (bench loop_650)

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| N (`n`) | 13 | 13 | missing |
| Reference cycles on transistors (`transistor_cycles`) | 10 | 10 | missing |
| Locked (`locked`) | 1 | 1 | missing |
| Controller held lock (`controller_held_lock`) | 1 | 1 | missing |
| Every cycle counts N ring cycles (`counts_right`) | 1 | 1 | missing |
| Correction with the right sign (`correction_right_sign`) | 1 | 1 | missing |
| Settling run on the model locked (`model_locked`) | 1 | 1 | missing |
| Model against transistors, % of the step (`step_error_pct`) | 35.87 | 14.50 | missing |
| First sampled error, ps (`start_error_ps`) | 18.20 | 19.21 | missing |
| Transistor ring's first cycle from N times 50 MHz, ppm (`first_cycle_ppm`) | 9.1 | -5.2 | missing |
| Last transistor error, ps (`transistor_last_error_ps`) | -1.19 | -7.43 | missing |
| Settled model error, ps (`final_error_ps`) | -17.082 | -16.035 | missing |
| Model frequency error, ppm (`freq_error_ppm`) | 3.07 | 14.39 | missing |
| Model error spread, last ten cycles, ps (`error_spread_ps`) | 1.384 | 2.320 | missing |
| Reference spur, dBc (`spur_dbc`) | -62.62 | -60.83 | missing |
| Power of the analog blocks, mW (`power_mw`) | 15.381 | 12.078 | missing |
| Least LO gap at the bench's trim, ps (`lo_gap_min_ps`) | 39.04 | 49.93 | missing |
| Largest LO gap at the bench's trim, ps (`lo_gap_max_ps`) | 40.57 | 50.58 | missing |
| Band (`band_code`) | 25 | 15 | missing |
| vtune, V (`vtune_v`) | 0.9416 | 0.8897 | missing |
| CPU of the transistor run, s (`closed_cpu_s`) | 501 | 479 | missing |
| CPU of the bench, s (`cpu_time_s`) | 2364 | 2287 | missing |

| Cycle | tt transistors, ps | tt model, ps | ss_hot transistors, ps | ss_hot model, ps | ff_cold transistors, ps | ff_cold model, ps |
|---|---|---|---|---|---|---|
| 0 | 18.20 | 18.99 | 19.21 | 20.28 | missing | missing |
| 1 | 18.45 | 19.11 | 19.69 | 20.64 | missing | missing |
| 2 | 16.11 | 15.92 | 18.15 | 19.26 | missing | missing |
| 3 | 10.22 | 11.30 | 15.39 | 16.76 | missing | missing |
| 4 | 8.45 | 6.23 | 11.66 | 14.01 | missing | missing |
| 5 | 5.91 | 1.55 | 8.91 | 11.44 | missing | missing |
| 6 | 3.26 | -2.47 | 5.85 | 8.53 | missing | missing |
| 7 | -0.11 | -6.27 | 2.19 | 6.00 | missing | missing |
| 8 | -0.69 | -9.31 | -1.50 | 3.56 | missing | missing |
| 9 | -1.06 | -11.86 | -4.77 | 1.03 | missing | missing |
| 10 | -1.19 | -13.64 | -7.43 | -1.22 | missing | missing |

ff_cold is missing: the log holds no cycle lines in build/signoff/padpulsering_sweeps/spec/loop_650/ff_cold/command.log.

# Closed transistor runs of 1 us

This file is written by `make loop-long` (scripts/record_loop_long.py). It holds two runs of the loop bench at tt with 50 reference cycles (1 us) on transistors, at 400 MHz (N = 8) and at 650 MHz (N = 13), each through `signoff sim` with LOOP_N and LOOP_TRANSISTOR_CYCLES set, and the settling run on the ring model from the same first error beside them (design review finding M6). The runs are recorded whether they pass or not. Transistor figures are schematic.

Commit f04744c.

| Run | Exit status of signoff sim |
|---|---|
| 400 MHz, N = 8 | 0 (the bench finished) |
| 650 MHz, N = 13 | 1 (failed) |

| Figure | 400 MHz | 650 MHz |
|---|---|---|
| N (`n`) | 8 | 13 |
| Reference cycles on transistors (`transistor_cycles`) | 50 | 50 |
| Locked (`locked`) | 1 | 1 |
| Controller held lock (`controller_held_lock`) | 1 | 1 |
| Every cycle counts N ring cycles (`counts_right`) | 1 | 1 |
| Correction with the right sign (`correction_right_sign`) | 1 | 1 |
| Settling run on the model locked (`model_locked`) | 1 | 1 |
| Model against transistors, % of the step (`step_error_pct`) | 11.14 | 67.71 |
| First sampled error, ps (`start_error_ps`) | 15.30 | 18.20 |
| Transistor ring's first cycle from N times 50 MHz, ppm (`first_cycle_ppm`) | -33.9 | 9.1 |
| Last transistor error, ps (`transistor_last_error_ps`) | 2.04 | -7.10 |
| Settled model error, ps (`final_error_ps`) | 3.316 | -7.499 |
| Model frequency error, ppm (`freq_error_ppm`) | -1.68 | -10.26 |
| Model error spread, last ten cycles, ps (`error_spread_ps`) | 0.315 | 1.778 |
| Reference spur, dBc (`spur_dbc`) | -64.27 | -65.45 |
| Power of the analog blocks, mW (`power_mw`) | 12.271 | 15.381 |
| Least LO gap at the bench's trim, ps (`lo_gap_min_ps`) | 38.70 | 38.68 |
| Largest LO gap at the bench's trim, ps (`lo_gap_max_ps`) | 39.83 | 40.67 |
| Band (`band_code`) | 39 | 25 |
| vtune, V (`vtune_v`) | 1.0090 | 0.9416 |
| CPU of the transistor run, s (`closed_cpu_s`) | 2029 | 2200 |
| CPU of the bench, s (`cpu_time_s`) | 4258 | 4213 |

| Cycle | 400 MHz transistors, ps | 400 MHz model, ps | 650 MHz transistors, ps | 650 MHz model, ps |
|---|---|---|---|---|
| 0 | 15.30 | 15.44 | 18.20 | 18.99 |
| 1 | 16.42 | 17.14 | 18.45 | 19.11 |
| 2 | 15.47 | 16.61 | 16.11 | 15.92 |
| 3 | 14.03 | 15.22 | 10.22 | 11.30 |
| 4 | 14.54 | 13.48 | 8.45 | 6.23 |
| 5 | 12.02 | 11.91 | 5.91 | 1.55 |
| 6 | 10.64 | 10.57 | 3.26 | -2.47 |
| 7 | 9.16 | 9.16 | -0.11 | -6.27 |
| 8 | 8.90 | 7.86 | -0.69 | -9.31 |
| 9 | 7.74 | 7.12 | -1.06 | -11.86 |
| 10 | 6.95 | 6.37 | -1.19 | -13.64 |
| 11 | 6.34 | 5.78 | -1.37 | -15.23 |
| 12 | 5.72 | 4.70 | -1.33 | -16.41 |
| 13 | 4.36 | 4.47 | -1.34 | -17.42 |
| 14 | 3.31 | 4.02 | -0.75 | -17.93 |
| 15 | 2.75 | 3.91 | -0.55 | -18.24 |
| 16 | 2.24 | 3.47 | -1.16 | -18.42 |
| 17 | 2.01 | 3.29 | -1.08 | -18.48 |
| 18 | 1.88 | 3.18 | -1.21 | -18.25 |
| 19 | 1.79 | 3.29 | -0.87 | -18.13 |
| 20 | 1.79 | 3.17 | -1.06 | -17.79 |
| 21 | 1.80 | 3.27 | -0.49 | -17.62 |
| 22 | 1.80 | 3.22 | -2.05 | -17.12 |
| 23 | 1.87 | 3.12 | -2.91 | -17.00 |
| 24 | 1.78 | 3.08 | -2.88 | -16.23 |
| 25 | 1.82 | 3.07 | -5.22 | -15.71 |
| 26 | 1.85 | 3.03 | -5.25 | -15.62 |
| 27 | 1.78 | 3.00 | -4.52 | -14.80 |
| 28 | 1.85 | 2.97 | -7.42 | -14.28 |
| 29 | 1.79 | 2.96 | -5.27 | -13.80 |
| 30 | 1.76 | 2.97 | -7.03 | -13.26 |
| 31 | 1.81 | 2.98 | -6.68 | -12.75 |
| 32 | 1.74 | 3.00 | -7.07 | -12.69 |
| 33 | 1.79 | 3.01 | -7.35 | -12.15 |
| 34 | 1.76 | 3.01 | -7.29 | -11.69 |
| 35 | 1.78 | 3.02 | -7.03 | -11.18 |
| 36 | 1.81 | 3.02 | -7.26 | -10.66 |
| 37 | 1.76 | 3.02 | -6.78 | -10.31 |
| 38 | 1.85 | 3.03 | -7.35 | -10.00 |
| 39 | 1.81 | 3.04 | -8.00 | -9.73 |
| 40 | 1.77 | 3.06 | -7.42 | -9.45 |
| 41 | 1.79 | 3.08 | -7.52 | -9.28 |
| 42 | 1.76 | 3.11 | -7.43 | -9.02 |
| 43 | 1.88 | 3.16 | -7.00 | -8.78 |
| 44 | 1.91 | 3.27 | -6.90 | -8.68 |
| 45 | 1.93 | 3.29 | -7.53 | -8.29 |
| 46 | 1.96 | 3.32 | -7.52 | -8.15 |
| 47 | 1.98 | 3.39 | -4.43 | -7.88 |
| 48 | 2.00 | 3.17 | -7.06 | -7.75 |
| 49 | 2.02 | 3.23 | -5.46 | -7.72 |
| 50 | 2.04 | 3.32 | -7.10 | -7.50 |

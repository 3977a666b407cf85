# Noise budget

The noise budget in `model/noise_budget.py` estimates the phase noise of the free-running ring and the integrated
jitter of the locked loop from 10 kHz to 25 MHz at 500 MHz. Every figure it gives is an estimate from simulated
sensitivities and device noise. No transient here carries noise, so nothing in it is a measured random jitter.

## Method

You get the ring's phase noise in four steps, after Hajimiri and Lee ("A General Theory of Phase Noise in
Electrical Oscillators").

1. The script finds a band near 500 MHz from one short run that steps the ring between two band codes, and takes
   the code on the straight line through them. A short planning run at that code gives the edge times and the
   shape of each node's waveform.
2. One transient of the ring with its tap and LO buffers carries 32 small charge kicks, each a 20 ps triangle of
   current into one gate. Twenty go into crit (4 fC, under 2% of its charge swing at tt) and ten into the gate's
   output (2 fC, about 4% of its swing). Half of each node's kicks are spread over the cycle and half over that
   node's edges, and the sign alternates from one phase to the next. Two crit phases where the keeper alone holds
   crit (precharged, reset off) are kicked again within the sequence with twice the charge and the other sign,
   which checks that the kicks are small enough to be linear.
3. The kicks come two cycles apart. A least-squares fit of the edges of tap 0 gives the lasting shift of each
   kick together with a slow drift of the simulated period, which the kicks' own time steps cause. The same time
   steps move each kick's edges by a fraction of a picosecond whatever its sign, which shows as a zigzag between
   neighbouring phases, and the script takes out the offset that makes each kick agree with its two neighbours
   (the median over the kicks of each node). The shift per charge, as a function of the kick's phase, is the
   impulse sensitivity function h of that node in radians per coulomb.
4. At the phase of each kick, a `.noise` analysis (default solver, since KLU breaks `.noise`) holds every port of
   one pulse gate and its reset node at the voltages of a kick-free cycle and reads the noise current into the
   kicked node through a current sensor, device by device and with the 1/f part apart. White noise folds with
   the rms of h times the noise envelope, and each device's flicker noise with the mean of h times its own
   envelope, so a node that holds its charge between edges turns flicker into close-in phase noise.

A switch that is fully on at zero Vds needs care in step 4. For a closed switch with no current through it, the
channel density of the kit's thermal noise model (tnoimod 1) can come out negative, which ngspice writes as NaN, and
the device's total then lies below the sum of its other mechanisms. At such a bias point the budget replaces the
device's channel noise by 4kT·gds, the noise of a conductance in equilibrium. A second run at the same bias drives a
unit AC current between the device's drain and source, with the gate's noise input silent, and gives the transfer to
the kicked node together with gds and Vds from the same operating point. The device's total and the node's total are
rebuilt with the new channel density. The budget does this only where Vds is below 1 mV and only for a device of the
gate itself, fails anywhere else, prints a note that names the points and the device, and counts them in
gate_noise_zero_vds_points. Where the kit's density stays positive it is used as it comes.

The other sources come from `.noise` of their own blocks at the bias of lock.

| Source | How it is found | Path to the output |
|---|---|---|
| Ring | impulse sensitivity and gate noise, twelve gates | oscillator, through 1/(1 + G) |
| Reference buffer | paired kicks of both signs along the sampling edge, `.noise` at each kick's bias | reference, through the closed loop |
| Sampler buffer | the same, on the tap inverter and the sampler gate | reference, through the closed loop |
| Hold capacitor | `.noise` of the tracking sampler integrated to 1 THz (its kT/C), over the sampled slope S | reference, through the closed loop |
| Transconductor | `.noise` with its window and held input set by sources, passed for τ of each reference period | current into vtune |
| Filter resistor | short-circuit noise current of the loop filter into vtune | current into vtune |
| Pump and bias | the pump in lock (dead zone on, no pulse) fed by the bias block | current into vtune |

The closed-loop transfers come from the linear loop model (`loop_linear`), which the budget imports by its module
name. The budget integrates each shaped source from 10 kHz to 25 MHz and adds them in power. It gives the figures
at the gain of the loop parameters that it is handed and at 0.68 of that gain, the lowest product of the loop
factors that the architecture allows.

## Running it

The blocks bench calls `budget(env, loop_params)` with the corner from `spice.corner()` and the loop model's
parameters for that corner. It returns a dict of the figures below and, under `spectra`, the output phase noise of
each source. On its own you run the budget as a command bench, which uses the nominal loop of the linear loop model.

```
signoff sim signoff/padpulsering.toml noise --corner tt
python3 scripts/plot_phase_noise.py build/signoff/padpulsering.sim.noise/spec/noise/tt doc/plots/phase_noise.png
```

`make noise` does both at tt. The budget takes 4.5 to 6.5 CPU-minutes a corner, depending on the load of the
machine, and prints its own CPU time.

| Figure | Meaning |
|---|---|
| ring_pn_1mhz_dbc | Free-running ring phase noise at 1 MHz, flicker included, in dBc/Hz |
| ring_pn_white_1mhz_dbc, ring_pn_flicker_1mhz_dbc | Its white and flicker parts |
| isf_crit_rms_rad_per_fc, isf_crit_dc_rad_per_fc | Rms and mean of h on crit, in radians per fC |
| isf_out_rms_rad_per_fc, isf_out_dc_rad_per_fc | The same on the gate's output |
| isf_linearity_min, isf_linearity_max | h from two crit kicks repeated with twice the charge and the other sign, over h from the originals: 1 when the kicks are linear |
| kick_drift_ps_per_cycle | Drift of the simulated period that the fit removed |
| kick_offset_crit_ps, kick_offset_out_ps | Sign-independent shift of each kick that was taken out |
| gate_noise_zero_vds_points | Bias points at which a switch at zero Vds got 4kT·gds in place of the kit's negative channel noise |
| hold_ktc_mv | Rms noise on the hold capacitor |
| ref_buffer_edge_fs, sampler_buffer_edge_fs | Rms white jitter of one sampling edge from each buffer |
| jitter_ps, jitter_lowest_gain_ps | Integrated jitter, 10 kHz to 25 MHz, at the given gain and at 0.68 of it |
| jitter_SOURCE_ps | Each source's share |
| noise_cpu_s | CPU seconds of the whole budget |

## Results

The figures below come from the noise bench at commit 1135f0e on the schematic, each an estimate from simulated
sensitivities and device noise. The loop is the nominal one of the linear loop model (S 8 V/ns, Gm 4.8 µS, τ
0.5 ns, R 40 kΩ, C1 13 pF, C2 0.65 pF, Kv/f 0.2 per volt) at every corner, not the corner's measured loop, which
the blocks bench hands to the budget. The limit on the ring is the design review's -100 dBc/Hz at 1 MHz.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band and ring frequency | 26, 498.0 MHz | 13, 493.2 MHz | 52, 504.7 MHz |
| Ring phase noise at 1 MHz, flicker included | -101.7 dBc/Hz | -100.5 dBc/Hz | -104.3 dBc/Hz |
| White and flicker parts at 1 MHz | -108.0, -102.8 dBc/Hz | -106.8, -101.6 dBc/Hz | -109.3, -106.0 dBc/Hz |
| h on crit, rms and mean | 1.82, -1.37 mrad/fC | 1.84, -1.08 mrad/fC | 1.43, -1.16 mrad/fC |
| h on the gate output, rms and mean | 1.41, 0.88 mrad/fC | 1.66, 0.82 mrad/fC | 1.24, 0.47 mrad/fC |
| Linearity repeats, h over h | 1.10, 1.11 | 0.86, 1.20 | 1.05, 1.60 |
| Jitter, 10 kHz to 25 MHz, nominal gain | 5.09 ps | 5.83 ps | 3.83 ps |
| Jitter at 0.68 of the gain | 6.42 ps | 7.39 ps | 4.71 ps |
| Ring share, nominal and lowest gain | 4.90, 6.31 ps | 5.67, 7.30 ps | 3.57, 4.56 ps |
| Transconductor | 1.06, 0.92 ps | 1.01, 0.87 ps | 1.11, 0.97 ps |
| Filter resistor | 0.89, 0.73 ps | 0.93, 0.77 ps | 0.83, 0.67 ps |
| Reference buffer (90, 116 and 70 fs an edge) | 0.050, 0.046 ps | 0.057, 0.053 ps | 0.044, 0.041 ps |
| Sampler buffer (119, 147 and 116 fs an edge) | 0.043, 0.038 ps | 0.057, 0.051 ps | 0.039, 0.034 ps |
| Hold capacitor kT/C (0.30, 0.30 and 0.28 mV) | 0.012, 0.010 ps | 0.012, 0.011 ps | 0.011, 0.010 ps |
| Pump and bias | 0.001 ps | 0.002 ps | 0.001 ps |
| CPU time of the budget | 284 s | 262 s | 274 s |

The ring dominates, and its close-in noise is flicker: crit holds its charge on the keeper for most of the cycle,
so h on crit has a large mean and the keeper's and input device's 1/f noise turns into phase noise. At ss_hot the
ring is 0.5 dB inside the review's limit, which is less than the estimate's spread: earlier runs of the same ring
with other kick schedules gave -101.4 to -101.7 dBc/Hz at ss_hot and -101.4 to -101.9 dBc/Hz at tt.
`doc/plots/phase_noise.png` shows each source's output phase noise at tt from the same run.

## What the estimate leaves out

At ff_cold the kicks on crit's plateau of the two signs disagree by up to 40% (4 fC kicks of one sign against
the other, and the repeat at 1.60), so h there, and with it the ring's flicker part, is uncertain by about that
much, about 3 dB in phase noise. At tt and ss_hot the repeats agree within 20%.

The zero-Vds treatment of step 4 is taken only where the kit's density is negative. At tt the kit gives the evaluate
foot, closed at zero Vds in the precharge, a positive channel density of 0.56 times 4kT·gds, which the budget keeps.
Its share of crit's noise there is about 1e-8 in power (bias point 3 of the gate noise run of the blocks bench at tt
in the second CI rehearsal, run again with the AC probe), so neither value moves the estimate.

The gate's noise is read with its ports and reset node held, so noise that reaches crit through the reset chain
or the previous gate's input is counted only as that gate's own output noise. The buffers' kick windows span one
and a half transition times before each node's crossing and half of one after it, and sensitivity outside them is
taken as zero. The transconductor's noise is that of the open window at the midpoint, passed for the share τ/T of
each period, with its 1/f part passed as the square of that share. The LO buffers after the sampler tap, the
divider and the helper's phase detector are outside the budget, because they are outside the locked loop or silent
in lock. The reference source and its 50 Ω are outside it too.

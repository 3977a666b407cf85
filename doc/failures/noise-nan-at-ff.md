# Noise budget stops at ff_cold

At ff_cold the .noise runs of the pulse gate returned NaN for the channel thermal noise of the evaluate foot device
at five of the 32 bias points of the cycle (3, 7, 21, 30 and 31), so the budget stopped at the first of them and the
jitter row was not measured at that corner (blocks bench in both CI rehearsals). At those points the input is low and
the reset high, which leaves the foot a closed switch with 6 pV across it and 24 mS of gds (bias point 3 of the second
rehearsal's gate noise run, run again with its operating point printed). There the kit's thermal noise model
(tnoimod 1) gives the channel a negative density, which ngspice writes as NaN, and the device's total lies below the
sum of its other mechanisms, the same trap that the sign-off tool's help names for a fully-on 5 V device. The budget
now gives such a switch (Vds below 1 mV, a device of the gate itself) the 4kT·gds of a conductance in equilibrium,
through the transfer from an AC run at the same bias, prints a note naming the points and counts them in
gate_noise_zero_vds_points, while any other NaN still fails the budget. The blocks bench at ff_cold then prints
jitter_ps = 3.34 ps (model estimate from simulated sensitivities and device noise, 694 CPU seconds), and the same
repair applied to the second rehearsal's gate noise files puts the foot's channel at about 1.2e-16 A/√Hz against
3.4e-12 A/√Hz of crit's total noise at those points.

# Sampler Gm is not linear over the held swing

The blocks bench at tt (schematic) swept the ring edge 180 ps across the sampling edge. Over the held swing that this
reached, 0.37 V above and 0.64 V below the zero, the charge per cycle over the held step and the window came to 72% to
308% of the small-signal Gm, and already to 72% to 128% within 0.2 V of the zero. The charge grows faster than the
step when the held voltage falls, and slower when it rises. At ff_cold the spread is 34% to 300% (34% to 141% within
0.2 V). The transconductor leaves its linear range with the held node towards a rail. The model uses the small-signal
Gm, so its pull-in from large errors is not the transistor loop's.

The complementary pairs of the failure note on the handover from a held 0 V make the two rails alike. The sampler
sweep deck (schematic, vtune 0.9 V) gives +5.7 fC a cycle at a held 0.15 V and -5.8 fC at a held 1.68 V at tt, where
the single pair gave +6.1 fC and -1.6 fC, and +6.7 and -6.8 fC at ss_hot and +4.9 and -4.5 fC at ff_cold. Over the
swing that the blocks bench reaches, the large-signal Gm is 89% to 279% at tt, 84% to 311% at ss_hot and 73% to 223%
at ff_cold, and 89% to 123%, 84% to 116% and 85% to 177% within 0.2 V of the zero. The transfer still is not linear,
but it now grows on both sides of the zero. The model still uses the small-signal Gm.

# Sampler Gm is not linear over the held swing

The blocks bench at tt (schematic) swept the ring edge 180 ps across the sampling edge. Over the held swing that this
reached, 0.37 V above and 0.64 V below the zero, the charge per cycle over the held step and the window came to 72% to
308% of the small-signal Gm, and already to 72% to 128% within 0.2 V of the zero. The charge grows faster than the step
when the held voltage falls, and slower when it rises. At ff_cold the spread is 34% to 300% (34% to 141% within 0.2 V). This is the open finding that the transconductor leaves its
linear range with the held node towards a rail, and no change to the sampler was made here. The model uses the small-signal
Gm, so its pull-in from large errors is not the transistor loop's.

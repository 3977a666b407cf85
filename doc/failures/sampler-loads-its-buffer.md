# Sampler loads its own buffer

The loop bench set vtune 45 mV too low at tt, because the open-loop frequency read 504.4 MHz from the sample_out edges
of a ring running at 500 MHz. Every tenth period of sample_out came out 280 ps long and the next one 290 ps short. The
sampler's transmission gate and 30 fF hold capacitor load sample_out while it tracks, and the sampler buffer in
tap_buffers was sized for about 13 fF, so the edges near each reference edge cross mid-rail late.

The bench now takes the ring frequency from LO0, which the sampler does not load. The loading itself is not fixed. It
lowers the slope that the sampler sees and so the loop gain, and it sets part of the sampler's static offset. The
sampler buffer and its three matching buffers should be sized for the sampler's real input, and this is listed in
signoff/pending.

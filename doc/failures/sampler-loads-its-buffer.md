# Sampler loads its own buffer

The loop bench set vtune 45 mV too low at tt, because the open-loop frequency read 504.4 MHz from the sample_out edges
of a ring running at 500 MHz. Every tenth period of sample_out came out 280 ps long and the next one 290 ps short. The
sampler's transmission gate and 30 fF hold capacitor load sample_out while it tracks, and the sampler buffer in
tap_buffers was sized for about 13 fF, so the edges near each reference edge cross mid-rail late.

The bench now takes the ring frequency from LO0, which the sampler does not load. The loading also cut the slope at
the sampling instant to about 2 V/ns, a quarter of the plan, and left the sampled value near 0.5 to 0.7 V. With that
little gain the 1 us loop runs at tt and ss_hot drifted by about 135 ppm after first settling, and neither was
declared locked. The sampler buffer and its three matching buffers are now four times wider and the dummy loads
45 fF, sized for the sampler while it tracks.

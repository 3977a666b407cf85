# Loop started 43 ps from the reference edge

The first closed-loop run at tt placed the ring's fire time from an open-loop run of the whole IP, and its first
sample came 43 ps after the reference edge instead of 25 ps. Enabling the helper and the sampler disturbs vtune by a
few millivolts, which moves the ring by about 18 ps over the 37 ns before the first sample. The same run also expected
the divider's first edge N input edges after its enable, while the TSPC divider gives it after 8 for every N, so the
divider edge landed 0.8 ns from the reference instead of the 3.2 ns predicted.

The loop bench now trims the fire time with one or two short closed-loop runs up to the first sample, and places the
divider edge from its measured first count of 8. The loop locked in both cases, at a static offset of 69 ps set by the
sampler.

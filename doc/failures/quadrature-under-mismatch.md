# Quadrature error under mismatch from the LO buffers

The quadrature bench at tt with 20 mismatch samples (schematic, untrimmed at code 0, band 26 or 27 near 500 MHz)
gave errors of 0.82 to 3.17 degrees, and 8 of the 20 samples exceeded the 2 degree limit (10 of 20 at ss_hot, up to
3.75 degrees, and 2 of 20 at ff_cold, up to 2.47 degrees). A rerun of sample 8 that also saved the ring taps 0, 3, 6
and 9 showed the taps within 0.85 degrees of quadrature while LO1 and LO2 stood 2.9 and 3.1 degrees late, over five
cycles that agreed within 0.07 degrees. In the rerun of sample 15 the buffers moved LO1 and LO3 by -0.7 and +0.7
degrees against their taps.

Most of the error therefore comes from the mismatch of the tap inverters and LO buffer chains, whose first stages
are 0.6 and 0.7 um wide, not from the ring. This is not fixed yet. Wider buffer stages, whose delays match to about
2 ps (1 degree at 650 MHz is 4.3 ps), would leave mainly the ring's own part, under 0.9 degrees in these two
samples. The quadrature row stays in the pending list until the quadrature bench passes.

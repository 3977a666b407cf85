# LO pulse widths spread under mismatch

The trim bench at tt with three mismatch samples (schematic) ended the 400 MHz search at codes 32, 43 and 21 with
least gaps of 25.7, 30.3 and 27.0 ps but largest gaps of 82.9, 77.0 and 115.3 ps, against at most 50 ps. The four LO
pulses of one chip differed in width by up to 77, 36 and 121 ps (486.8 to 607.3 ps in the third sample), while the
rising edges stayed within 14.4 ps of quadrature. At ff_cold the three samples left largest gaps of 113.5 to 126.6
ps. The nominal chip's widths at tt agree within 4 ps. A rerun of the third sample's final window with the taps
saved gave tap pulses of 477.6 to 587.3 ps, so the spread arises in the ring, not in the buffers.

Each LO pulse is one gate's own pulse, whose width comes from its reset chain of 0.42 um devices, one of them 1.5 um
long. The trim is common to all twelve gates, so the search can only place the shortest gap at the threshold and the
other three follow the width mismatch. This is not fixed yet. The reset chains of the four tap gates need devices
large enough for a width spread of a few picoseconds, or a width that is set by matched edges. The rows
lo_gap_max_mismatch and lo_gap_min_mismatch stay in the pending list until the trim bench passes with mismatch.

# Quadrature over 2 degrees on the gate with every bank bit precharged

On the gate of commit c92d657 the quadrature bench at ss_hot (20 mismatch samples at the band nearest 500 MHz, code 0,
schematic) gave 0.58 to 2.19 degrees, so one sample missed the 2 degrees of the row, and at tt 0.41 to 2.04 degrees,
again in sample 7, while ff_cold stayed within 1.84 degrees (`signoff sim` of the quadrature bench at each corner). In
sample 7 at ss_hot taps 3 and 6 of the ring alone sit 1.45 and 1.57 degrees off, and the LO stage adds 0.62 degrees on
LO2. On the gate before the repair of the range the same bench gave at most 1.40, 1.61 and 1.36 degrees at tt, ss_hot
and ff_cold, with the ring's share at 1.50, 1.60 and 1.08 degrees (CI rehearsal at 91935a3); now the ring's share is
1.50, 1.57 and 1.25 degrees. The ring's share barely moved and the LO stage's share grew, for a cause that was not
isolated. The next step is to measure each gate's delay spread under mismatch
at ss_hot with the bank bits that serve 500 MHz (bits 1, 2 and 4 at band 22), including the minimum-size switch and
precharge devices of the low bits, and to size the devices that set it for matching.

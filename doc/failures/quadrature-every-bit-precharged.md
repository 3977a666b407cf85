# Quadrature over 2 degrees on the gate with every bank bit precharged

On the gate of commit c92d657 the quadrature bench at ss_hot (20 mismatch samples at the band nearest 500 MHz, code 0,
schematic) gave 0.58 to 2.19 degrees, so one sample missed the 2 degrees of the row, and at tt 0.41 to 2.04 degrees,
again in sample 7, while ff_cold stayed within 1.84 degrees (`signoff sim` of the quadrature bench at each corner). In
sample 7 at ss_hot taps 3 and 6 of the ring alone sit 1.45 and 1.57 degrees off, and the LO stage adds 0.62 degrees on
LO2. On the gate before the repair of the range the same bench gave at most 1.40, 1.61 and 1.36 degrees at tt, ss_hot
and ff_cold, with the ring's share at 1.50, 1.60 and 1.08 degrees (CI rehearsal at 91935a3); now the ring's share is
1.50, 1.57 and 1.25 degrees.

Cause: the bench read the phases in the second LO0 cycle after the fire, while the ring was still speeding up from the
idle state. Over the 20 samples of the CI rehearsal at e0d2d97 the errors had a common part, +0.55 degrees on tap 6
and +0.46 on tap 9 at ss_hot (+0.33 and +0.28 at tt, +0.07 and +0.05 at ff_cold), and the mean delay of gates 1 to 7
was about 1 ps longer than that of gates 8 to 0. Run on for six cycles (one pulse in every revolution, counted from
the tap rises), the deck of sample 7 at ss_hot gave periods of 2102, 1965, 1955.5 and then 1955.1 ps, and its worst
error fell from 2.19 degrees in the second cycle to 1.47 in the third and every later one (1.45 to 1.47); at tt,
sample 7 went from 2.04 to 1.78 degrees. The gate with every bit precharged starts a little slower from idle than the
one before, so the second cycle carried more of it.

Fix: the bench's runs last three LO0 cycles after the first rise, and the phases come from the third cycle with the
period after it. With it the bench gives at most 1.722 degrees at tt (sample 7), 1.953 at ss_hot (sample 2) and 1.955
at ff_cold (sample 1), met at every corner (`signoff sim` of the quadrature bench at each corner, schematic). The runs
last about a fifth longer.

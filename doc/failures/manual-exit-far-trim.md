# Leaving manual mode at a far trim took tens of microseconds

Tracking went on from the manual trim at one code a 64-cycle window. Left at trim 0 and at 63 while locked, the gap
was not within 10 to 50 ps in the 20 µs that the case watched, with the trim at 15 and 48 at its end (design review,
finding R20-5; logic bench case `k7_manual_exit_trim` at tt at 5b73795, gap model of the case). At one code a window
the case's gap model needs 21 windows (27 µs) from 0 and 40 (51 µs) from 63, the phases overlapping at first. A
search from code 0 would end sooner, but it jumps the trim by up to 32 codes, which the case
`k5_leaving_manual_mode_keeps_trim` forbids.

Leaving manual mode with the dead zone on now slews the trim one code a cycle from the manual code, up while the gap
is clean and down while it is short, then back past the two codes that the synchroniser hid. From 0 and from 63 the
gap is within 10 to 50 ps after 0.58 and 0.92 µs, and no step is larger than one code.

# The reference watchdog was blind at a half and a quarter of the reference

The watchdog carried a toggle of the reference domain into div_clk and counted divided cycles without a change of it.
With div_clk at 25 or 12.5 MHz, as search windows at some bands and N give, every divided edge sampled the toggle
after an even number of reference edges, so it never saw a change: ref_lost rose with the reference present and the
controller started again (design review, finding R20-1; logic bench case `k7_watchdog_locked_hold` at tt at
5b73795, behavioural loop, div_clk held at 25 and 12.5 MHz each 0.5% either way).

The reference domain now keeps a 3-bit Gray count of its edges, which div_clk reads through two flip-flops. A divided
clock down to an eighth of the reference (6.25 MHz), far below the slowest divided clock of the search, sees it change.

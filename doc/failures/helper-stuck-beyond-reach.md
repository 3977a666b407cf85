# Helper stuck on a band just beyond the fine reach

With the behavioural loop's band 25 9.1% slower than 500 MHz, beyond the 8% fine reach, the helper held the ring at
98.2% of the target, and its 32-cycle windows alternated between counts of 31 and 32. The rule needed two windows of
exactly 32 in a row to hand over and four windows in a row without 32 to move the band, so neither happened, and the
controller stayed in the helper state without raising no_band. The logic bench's case
`helper_beyond_reach_alternating` showed it on both sides, band 25 at N = 10 and band 5 10.5% fast at N = 8, each still
in the helper state after 4,000 cycles. The fix ends the helper's span after eight windows (256 cycles, the plan's
150-cycle acquisition with three windows to spare) and moves the band towards the side of the last window that missed
32. The logic bench at tt then passed all 27 cases, with the helper leaving the band after eight windows and locking one
code nearer the target 829 and 925 cycles after the start.

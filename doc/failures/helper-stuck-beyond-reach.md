# Helper stuck on a band just beyond the fine reach

With the behavioural loop's band 25 9.1% slower than 500 MHz, beyond the 8% fine reach, the helper held the ring at
98.2% of the target, and its 32-cycle windows alternated between counts of 31 and 32. The rule needs two windows of
exactly 32 in a row to hand over and four windows in a row without 32 to move the band, so neither happened, and the
controller stayed in the helper state for the remaining 3,460 cycles of the run without raising no_band. The band had
been reached by a search misled by a 10% count error (a scratch run of the logic bench's loop, not one of its cases).
This is not fixed yet. One fix, not tried, is to count the misses over a longer span instead of in a row.

# One reference disturbance raised no_band

A band judged out of reach moved the band one code; a move out of the bank, or back to the code that the helper had
just left, raised no_band at once, and the third failed reacquisition at code 0 or 63 did the same. With the helper
needing most of its eight windows, one missing or extra reference edge in the first acquisition was enough: no_band
after 8 of 51 disturbance times at band 20 (N = 10, band 21 beyond the reach), 21 at band 0 (N = 13) and 22 at band
63 (N = 8), each followed by a 328 µs park (design review, finding R20-3; logic bench case `k7_noband_transient` at
tt at 5b73795, behavioural loop with the helper at 4% of its gain).

The first such move is now made anyway: the move back to the code it came from, or a new preset at the same bank end.
no_band comes only when the helper leaves that band the same way again. At a bank end the third failed reacquisition
searches the bank once more, as in the middle of the bank.

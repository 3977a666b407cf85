# New N lost during a band change

The register block marks a new N with a one-cycle pulse, and the sequencer acted on it only from the search state to
the locked state. A write that landed in a band-change hold, or in the arm and fire states after it, was dropped, and
the search went on with the bits it had judged at the old N. N = 8, then N = 13 written during the first hold: the
search ended at band 32, 35.74% from 650 MHz, and the helper walked one code at a time to lock 68.24 µs after the
write (design review, finding K2; logic bench case `k2_new_n_during_band_change_hold` at tt at 25216f7, behavioural
loop).

A new N now restarts the search in every state: from the feedback state before the ring runs and when parked, through a
band change to code 32 while it runs (a band change under way starts over), and with a preset at the manual band in
manual mode. At b5c6985 the same write ends the search at band 12, 0.67% from 650 MHz, with lock 11.92 µs after it, and
case `k2_new_n_in_each_state` locks on the nearest band within 11.92 to 13.20 µs of a write seen in each state.

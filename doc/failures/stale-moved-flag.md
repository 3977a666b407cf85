# Stale moved flag gave a false no_band

The helper records its one-code move so that a move back to the code it came from raises no_band, which ends a swing
between two bands. The record lasted past lock. At N = 13 locked on band 1, the ring 11% fast moved the helper to band
2, where it locked; with the ring then 6.5% slow, band 1 was within reach again, but the move back raised no_band at
cycle 1702 (design review, finding K3; logic bench case `k3_moved_flag_cleared_on_lock` at tt at 25216f7, behavioural
loop).

The declaration of lock now clears the record. At b5c6985 the case moves back and locks on band 1 at cycle 1839, and at cc2c709, with the divided count read one cycle later, at cycle 1791.

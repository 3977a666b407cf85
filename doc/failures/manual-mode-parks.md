# Manual mode parked the ring

In manual mode a band out of the helper's reach raised no_band and parked the ring in feedback mode for 328 µs, and
the sequencer could not restart at the manual band in the meantime. A new N written in manual mode at a band out of
its reach, and manual mode entered during a search at a band 20% from the target, both ended in the park (design
review, finding R20-6; logic bench cases `k7_manual_new_n` and `k7_manual_enter_mid_search` at tt at 5b73795).

Manual mode now holds the sequencer at the manual band: a band out of reach presets again and retries the helper, a
failed reacquisition does the same, a search under way gives way to the manual band at once, and manual mode set
in the park ends it and clears no_band. no_band is never raised in manual mode.

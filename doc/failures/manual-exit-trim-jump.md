# Leaving manual mode jumped the trim

The trim output switched from the manual trim to the trim rule's code when manual mode ended, and the rule had tracked on
its own while manual mode held the ring: at N = 11 with manual trim 33, locked, a write of ctrl = 1 took the trim to 63
in one cycle, still locked (design review, finding K5; logic bench case `k5_leaving_manual_mode_keeps_trim` at tt at
25216f7, behavioural loop).

The trim rule now holds the manual trim while manual mode is on, so leaving it starts tracking from that code. At
b5c6985 the trim reads 33 one cycle after manual mode ends and moves one code a window to 39, with lock held.

# Band changed while the ring ran

The controller changed the band bits while the ring ran: every step of the band search, the neighbouring window and
the return from it, the helper's one-code moves and manual band writes. A bank unit switched onto crit that way keeps a
stale voltage and can launch a second pulse (design review, finding G6). Once the logic bench's behavioural ring
launched a second pulse on such a change, the previous sequencer failed 24 of 25 cases, with 182 band changes outside
the idle hold, 183 extra pulses and no lock in the G6 case (logic bench on a copy with the previous RTL).

Every band change now runs an idle hold (3 cycles, new band in the second), releases idle, and fires again with fire
held low through the hold, and each count window opens 4 cycles after the fire. The logic bench at tt then passed 25
of 25 cases, with 18 band changes, none outside the hold, and never more than one pulse in the ring.

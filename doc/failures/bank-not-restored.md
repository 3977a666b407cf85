# Bank not restored within the reset

With the reset taken from the next gate's output, the ring at ff_cold ran band 63 at 745 MHz (schematic ring run,
trim 32, vtune 0.9 V), almost as fast as band 0. Between pulses crit and every bank unit sat at 1.56 V instead of
1.89 V: the reset lasted one pulse width, too short for the 8 um precharge to lift the bank back from about 1.0 V,
and the 0.42 um keeper with L = 0.5 um added little afterwards. Each evaluation then started 0.3 V closer to the trip.

The precharge went to 14 um and the keeper to 1 um at L = 0.15 um, which finishes the recharge between pulses and
costs the evaluate stack a few percent. The same run then gave 334 MHz at vtune 0.9 V and 263 MHz at 0.5 V.

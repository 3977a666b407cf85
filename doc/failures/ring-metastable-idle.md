# Ring parked at mid-rail

With fire low and no feedback mode, the operating point of the ring put every crit node near 0.85 V and every output
near 0.87 V. A PMOS that only pulled crit high could not overcome the evaluate stack, whose inputs sat at mid-rail. On
release all twelve gates fired together, and at ss_hot with band 63 the ring ran with several pulses.

The idle input now drives each gate's reset node low. That turns on the strong reset pull-up and cuts the evaluate
foot, so crit parks at the rail whatever the neighbours do. The start-up bench shows exactly one pulse at tt.

# Gate drawing still carries 24 fF of wire on crit

The bank switches as wide fingers in one row, drawn from the gate of commit 7b0e02e, gave crit 27.9 fF against the
33.4 fF of the drawing of 88f999f, and with the drain bars at their stubs' edge and narrower channels 27.1 fF, where
rho at band 0 was 1.42 at tt and ss_hot and 1.49 at ff_cold (`python3 benches/gate_ratio.py --corner X`, extracted
layout). Crit's 17 stubs, each about 5 um of met2 across a channel, were most of its met2, so the drawing script of
commit 1d144b6 joins the drains on crit in each row with one met2 bar to a spine in the left margin and narrows the
devices, which leaves four stubs and gives crit 23.6 fF, a tap of 21.8 fF and rho 1.33 at band 0 at tt and ss_hot and
1.40 at ff_cold on the gate of commit 655c3e6 (layout guide, Delay ratio). That is far above the schematic's 5 fF
estimate and above 1.189, the largest ratio with which the schematic's top at ss_hot (796 MHz) would still give 650
MHz with 3% to spare. What is left lies in the devices' own contact strips, the output inverter's gate poly, the bars
and the 20 um spine from the NMOS row to the switch row, so the next step is a crit cluster drawn by hand with shared
diffusions, or schematic wire estimates raised to the extracted loads so that the range is sized against them.

# Top band short after the tap inverters grew

With the tap inverters at about 6 fF a ring node, the gate of commit 67befc1 ran band 0 at ss_hot at 736 MHz at vtune
1.3 V, below the 760 MHz aimed for, and a 15 um output PMOS gave only 744 MHz (schematic ring runs on the tuning
bench's plan). With the bank switches drawn as shared-drain fingers (commit db55b42) the top rose to 789 MHz, but
the reset then ended only 91 ps before the next input there, 31 ps beyond the 60 ps required, so the reset path set
the period. Reset devices of 1.2 and 3.5 um on the tap in place of 0.8 and 2.5 um gave 794 MHz with 84 ps to spare.
With the earlier 2 um tune path, 1.6 and 5 um loaded the tap more and gave 788 MHz against 799 MHz at 1.2 and 3.5 um.

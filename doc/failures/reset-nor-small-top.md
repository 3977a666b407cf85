# Small reset NOR held back the top band

With the tap inverters at about 6 fF a ring node, the gate with a 0.8 um reset pull-down and a 2.5 um reset pull-up
on the tap ran band 0 at ss_hot at 736 MHz at vtune 1.3 V, with 55 ps to spare beyond the 60 ps between the reset's
end and the next input (schematic ring runs on the tuning bench's plan). The reset path then set the period: the
foot was not yet fully on when the next input rose. A wider output inverter (15 um) gave 744 MHz, and reset devices
of 1.2 and 3.5 um gave 799 MHz with 78 ps to spare, while 1.6 and 5 um loaded the tap more and gave 788 MHz.

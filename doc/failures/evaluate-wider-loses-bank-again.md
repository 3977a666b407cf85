# Wider evaluate stack lost the bank again

With the reset taken three gates downstream, an input device of 4.5 um and a foot of 9 um in place of 3.5 and 7 um
raised band 0 at ss_hot at vtune 1.3 V from 696 to 736 MHz, but band 63 at ff_cold went from 293 and 440 MHz to 505
and 792 MHz at vtune 0.5 and 1.3 V (schematic ring runs on the tuning bench's plan). Crit again fell to the output
trip before the bank units behind their 0.42 um switches could follow, as in the note on the stronger evaluate stack.
The evaluate stack stays at 3.5 and 7 um, and the speed came from a lighter crit and out instead.

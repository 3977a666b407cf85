# Stronger evaluate stack lost the bank's reach

To reach 800 MHz at the top of ss_hot the input device went from 3 to 4 to 6 um with a wider output PMOS. Band 0 at
ss_hot rose from 565 to 694 and 843 MHz (schematic ring runs), but band 63 at ff_cold rose from 390 to 601 and
1012 MHz: crit now fell to the output trip before the bank units behind their 0.42 um PMOS switches could follow, so
the bank no longer set the delay. Wider switches (0.63 to 1 um a unit) brought the bottom back down only by loading
crit with their junctions, which cost the top again (580 to 720 MHz at ss_hot for 433 to 792 MHz at ff_cold).

The sizing kept is the compromise given in the padpulsering guide, section Pulse ring, with its misses.

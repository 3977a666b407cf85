# Stronger evaluate stack outran the 2 by 3 um bank at ff_cold

With the sizes that the runs on the scaled extraction gave (input 5 um, foot 10 um, bank units of 2 by 3 um, bank
precharge of 4, 2 and 1 um), the drawn gate's schematic ran band 63 at ff_cold at 415 MHz at vtune 0.5 V and 495 MHz
at 0.9 V, over the 400 MHz of the range row, while its extracted ring ran 297 MHz (gate ratio bench at ff_cold on
that drawing). The evaluate stack again pulled crit to the output trip before the units behind their switches could
follow (failure note "Stronger evaluate stack lost the bank's reach"), and the extracted crit, with its wire, falls
slowly enough for the bank to keep up, so the scaled runs did not show it. Units of 2 by 5 um brought band 63 back to
357 MHz at 0.5 V, but with the same precharge bit 5 started each cycle of band 63 at ff_cold and 1.3 V 0.27 V below
the rail, and the band ran at 775 MHz there (ring runs on the ratio bench's deck, schematic). Bank precharge devices
of 10, 5 and 2.5 um, with the reset NOR's idle PMOS at 16 um to carry the heavier rst, kept the bank within 25 mV of
the rail and gave 329, 384 and 478 MHz at 0.5, 0.9 and 1.3 V in the same runs.

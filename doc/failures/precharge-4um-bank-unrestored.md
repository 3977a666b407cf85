# Precharge of 4 um left the bank unrestored at 1.3 V

Once the reset lasted about a quarter period, the precharge went from 14 to 4 um, with a smaller reset NOR and fire
device. Band 0 at ss_hot reached 754 MHz at vtune 1.3 V, but band 63 at ff_cold ran from 306 MHz at 0.5 V to 494 MHz
at 1.3 V, a Kv/f of 0.58 per volt (schematic ring runs), because the faster cycles left the large bank bits short of
the rail. At 8 um the same band ran 296 to 413 MHz for a top of 737 MHz. The gate now has a 6 um precharge on crit
and its own precharge devices on the two largest bank bits, which gave 307 to 413 MHz at ff_cold and 763 MHz at the
top of ss_hot in the same runs with a 1.6 um vtune PMOS.

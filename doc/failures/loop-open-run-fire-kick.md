# Open runs read while the fire kick decays

The whole-IP open run (preset held, sampler and helper off) read over 20 to 60 ns after fire did not settle at tt:
its reference-cycle means moved by 189 to 314 ppm from 20-40 to 40-60 ns and by 46 to 96 ppm from there to 60-80
ns (loop bench at tt, schematic). The fire kicks vtune up by about 2.4 mV, and the preset switch and the filter
take it out with a time constant of about 12 ns, so at the old close time of 39 ns vtune still stood 0.31 mV (tt)
and 0.16 mV (ss_hot) above the preset. The open runs now last five reference cycles and are read from the first
two that agree within 50 ppm, and the loop closes at 59 ns.

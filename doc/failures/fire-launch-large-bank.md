# Fire launch slowed by the larger bank

With the 2 by 5 um bank units and a 1.5 um fire device (gate of commit a7f8a08), a held fire took 1.88 ns from its
edge to the first rise of tap 0 at band 63 at tt, where one stage takes about 0.42 ns (fire bench at tt, schematic).
The planted fault that sets the fire latch from tap 11 then ran one pulse, with a period of 4.59 ns in place of 5.00
ns, so the faults check would no longer catch it: gate 0's reset ends less than 2 ns before the first pulse reaches
tap 11, and so slow a launch cannot start a second pulse in that time. The fire device went to 2 um, which launched
in 1.32 ns and ran two pulses with the same fault at tt (`signoff sim` of the fire bench on a patched copy). Its
extra load on crit cost 0.35% at the top of ss_hot, which the 20 um output PMOS more than made up.

# Fire device too small to launch at low vtune

A 0.5 um fire device, cut from 3.5 um to unload crit, did not launch the ring at vtune 0.5 V at ss_hot, where the
opposing vtune PMOS and the keeper hold crit up. Band 0 gave no cycle there and ran only after the step to 1.3 V,
and band 63, restarted at 0.5 V, never ran (schematic ring run on the tuning bench's plan). At 1 and 1.5 um the ring launched at 0.5 V at ss_hot and
ff_cold, and the gate keeps 1.5 um.

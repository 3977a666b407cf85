# Schematic top at ss_hot short of the drawn gate's ratio

The gate of commit 655c3e6 ran 1.335 times slower drawn than as a schematic at band 0 and 1.3 V at ss_hot, so the
schematic's top there had to reach 894 MHz for the drawn ring to reach 650 MHz with 3% to spare, and it reached 793.9
MHz (tuning bench at ss_hot, schematic), about 596 MHz drawn. The cause is the drawn crit (23.6 fF of wire against a
5 fF estimate) and tap (21.8 fF against 12 fF), which compact drawings brought down but not further (failure notes on
the gate layout). Runs on a scaled extraction then pointed to a stronger evaluate stack, a faster reset NOR and larger
bank units, and three sizings went through the tuning bench at ss_hot (schematic), each against the ratio of its own
drawing (gate ratio bench).

| Sizing | Top at ss_hot | Needed from its ratio | Other findings |
|---|---|---|---|
| Input 5.25 um, foot 10.5 um, 2 by 5 um units, bank precharge 10, 5 and 2.5 um, reset NOR 2.4, 16 and 6 um, tune path 2.5 um, output PMOS 15 um | 898.9 MHz | 890 MHz (rho 1.328) | Kv/f 0.53 per volt at 400 MHz (failure note "Wider tune path raised Kv/f past the plan") |
| The same with a 1.7 um tune path and a 2 um opposing PMOS (commit a7f8a08) | 899.8 MHz | 895 MHz (rho 1.337) | the fire latch fault no longer caught (failure note "Fire launch slowed by the larger bank") |
| The same with a 20 um output PMOS and a 2 um fire device (commit 03791c6) | 926.7 MHz (at commit e5bb866) | 879 MHz (rho 1.313) | every row of the tuning bench met at tt, ss_hot and ff_cold, but steps of 13 to 17% at each carry into bit 3 (failure note "Bank bits without their own precharge weighed less") |
| The same with a precharge device on every bank bit (commit c92d657) | 919.3 MHz (CI rehearsal at e0d2d97) | 895 MHz (rho 1.336) | every row of the tuning bench met; quadrature and lock at ss_hot missed (failure notes "Quadrature over 2 degrees on the gate with every bank bit precharged" and "Lock at ss_hot lost to a frequency step at loop close") |

The last sizing stands, and its drawn ring reaches 692.0 MHz at the top of ss_hot (gate ratio bench at ss_hot,
extracted layout, layout guide).

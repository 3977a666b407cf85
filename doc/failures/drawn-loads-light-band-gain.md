# Loop bandwidth under 1 MHz at 650 MHz at ss_hot on the drawn gate's loads

With the drawn gate's extraction in the ring (24.1 fF on crit and 28.5 fF on each tap, against the schematic's 5 and
12 fF), 650 MHz at ss_hot locked on band 1 at 0.793 V with Kv/f 0.118 per volt, and the fitted loop gave 0.698 MHz
with 3.14 dB of peaking (drawn loads bench by `signoff sim` at ss_hot at b409e47 with the bench added, extracted gate
in the schematic ring, model). The wire adds delay that vtune does not tune, so the fine tune's share of the period
falls on the light bands. A settled sweep of that ring at ss_hot (the even bands 0 to 14 at 0.65 to 1.15 V, ring runs of the
blocks bench's kind at 10 ps steps, run once outside CI) gave Kv/f 0.10 to 0.20 per volt on bands 0 to 6 and
0.18 to 0.29 on bands 8 to 14, where the schematic's bands at 400 to 650 MHz run 0.27 to 0.46. No single loop gain
serves both, since the schematic at ff_cold and 650 MHz gives 2.84 MHz, 4.07 times the drawn figure at ss_hot.

The sampler's transconductor window now closes after 11 delay stages on bands 0 to 7 and after 7 on bands 8 to 15, in
place of 5, decoded in the sampler from band bits 3 to 5. A first try lengthened the window on bands 0 to 7 alone
(1.441 MHz at 650 MHz at ss_hot), and a fresh review then put band 8 at 550 MHz at ss_hot near 1.0 MHz. A second try
named a decode output `mid`, the transconductor's midpoint replica node, and read a Gm of 23.6 µS. With the present
sampler the drawn loads bench gives 1.536, 2.202 and 1.526 MHz at 400, 500 and 650 MHz at ss_hot, and 1.772, 2.100 and
2.551 MHz at 450, 550 and 600 MHz (`signoff sim` at a086390, the last with `DRAWN_TARGETS=450,550,600`).

The bench's first runs also gave no figure at 650 MHz at ff_cold: band 27 of the drawn ring at 1.0 V still drifted 55
and then 53 ppm between two means of three and of four cycles. That drift was the solver's beat with the time step,
not the ring's settling (failure note on the gain runs' step beat).

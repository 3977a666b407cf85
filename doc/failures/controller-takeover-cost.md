# Controller take-over slowed the transistor run

The first way of running the controller in the loop bench's transistor cycles switched its inputs with XSPICE gates
and blended its outputs into the control lines with B sources from the preset levels. A 41 ns start run of the whole
IP took about 330 s against about 80 s before, at tt (schematic). Short runs of 12 ns showed where the time went: 30 s
without the controller, 63 s with the gates and d_cosim, 133 s with the B sources as well, and XSPICE had also lowered
trtol from 7 to 1 for the whole circuit. The fix moves the switching into a SystemVerilog take-over layer around the
controller (`benches/controller_takeover.sv`), so that the deck holds only the d_source, the bridges and d_cosim, sets
`xtrtol` back to 7, and runs the controller in the closed transistor runs, not in the settling run. The loop bench at
tt then ran its ten transistor cycles in 481 s CPU, against 418 s without the controller in the last CI rehearsal, on
a machine that was busier here. The start runs that place the first sample first ran without the controller, and at
ss_hot with the complementary sampler their first sample came 22.9 ps after the reference edge against 10.4 ps in the
closed run with the controller, most likely because the pre-roll's digital events change the time steps and so the
ring's phase. The start runs now carry the controller as well.

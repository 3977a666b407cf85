# Lock at ss_hot lost to a frequency step at loop close

On the gate of commit c92d657 the loop bench's ten transistor cycles at ss_hot started at 25.2 ps and fell by 12 to 14
ps a cycle for five cycles, to -68.3 ps at cycle 10, where the fall had slowed to 3.4 ps a cycle (`signoff sim` of
the loop bench at ss_hot, schematic, band 22 at 0.841 V). That is the ring running about 650 ppm fast from the moment
the sampler closes the loop, although the open run had set vtune to within a few ppm of 500 MHz, and the loop has not
taken it out within ten cycles. The error therefore ends further from the model's settled point than it started, so
the right-sign check fails and the row lock_corners misses at ss_hot. At tt the same run falls by 4 to 8 ps a cycle
(17.6 to -27.3 ps) and at ff_cold by about 1 ps (26.7 to 14.8 ps). On the earlier gate the fall at ss_hot was about
5 ps a cycle (CI rehearsal at f8d4500). The step at close is the effect of finding P3 of the design review (the ring's
own vtune devices and the sampler disturb vtune when the loop closes), which has grown on this gate; it belongs to the
model and loop repairs, and the cause is not yet isolated.

In the loop bench of the CI rehearsal at e60a85a (schematic), whose start runs accept a first error of 15 to 45 ps, the ss_hot transistor cycles
started at 35.8 ps and fell to -72.6 ps, with LO0 running 1,082 ppm above 500 MHz in the first cycle and 109 ppm
in the tenth; lock_corners stays pending there.

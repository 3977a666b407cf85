# LO trim on a node shared by both edges

The second stage drove each output inverter from one NAND of the start node and the next tap, with the trim as
PMOS gate capacitors on that NAND's output. In block runs driven by ideal tap ramps at 500 MHz (schematic,
nominal) the gap was 0 to 5 ps at code 0 at ss_hot and ff_cold and the whole trim moved it by 10 to 15 ps. The
NAND's output carries both edges of its phase, so the capacitors slowed the start of the phase almost as much as
its end. The output stage now has split gates: one NAND drives the pull-up and a second NAND, which carries the
trim, drives the pull-down, so the trim acts on the end of each phase alone.

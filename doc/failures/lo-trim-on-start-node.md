# LO trim on the start node

The first non-overlap stage held the trim as NMOS gate capacitors on the start inverter's output, switched on at
code 0, with a NAND and three inverters to the 100 fF load. In block runs of the stage driven by ideal tap ramps
at 500 MHz (schematic, nominal), tap 0 to LO0 took 320 ps at ff_cold and 483 ps at ss_hot, and the gaps were 113
ps at code 0 and still 65 to 78 ps at code 63 at ff_cold, so the search could never reach 20 ps. The capacitors'
junctions stayed on the start node at every code, so the trim moved the gap by only 26 to 48 ps, and every stage
added delay to both paths. The trim was moved to the path that ends each phase and the driver was cut to one
output stage (failure note "LO trim on a node shared by both edges").

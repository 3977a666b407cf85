* Bias current reference

.subckt bias en ib_cp ib_gm vdd vss

* enable inverter
XMENP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference resistor, 110 kohm at tt
* The resistor feeds an NMOS diode (Vgs about 0.65 V) rather than a PMOS one (Vsg above 1.1 V), so vdd minus
* the diode drop leaves 1.1 V across it and the current follows the resistor more than the supply.
XMTOP rtop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRREF rtop gn vss sky130_fd_pr__res_high_po w=0.69 l=231

* reference diode, long for matching
XMDIO gn gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOFF gn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* mirror into the PMOS diode
XMTURN gp gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPDIO gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPOFF gp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 10 uA outputs
XMCP ib_cp gp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMGM ib_gm gp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

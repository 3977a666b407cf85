* Pulse gate

.subckt pulse_gate in out crit reset fire fb fb_b idle vtune band_b0 band_b1 band_b2 band_b3 band_b4 band_b5 vdd vss

* evaluate stack, foot cut by the reset
* 5.25 um so that the top at ss_hot still clears the drawn crit and tap wires; the bank units grew with it, since
* at 5.5 um band 63 at ff_cold ran 20% faster at 0.5 V on 2 by 4 um units
XMin crit in foot vss sky130_fd_pr__nfet_01v8 w=5.25 l=0.15 ad=1.522 as=1.522 pd=11.08 ps=11.08
* foot twice the input so the stack acts as one device
XMfoot foot rst vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
* fire pulls crit through the foot, only while the fire latch is open
* 1.5 um still beat the keeper and the opposing PMOS at vtune 0.5 V at ss_hot, 0.5 um did not, but with the
* 2 by 5 um bank 1.5 um took 1.9 ns from the fire edge to tap 0 at band 63 at tt
XMfire crit fire foot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regenerative pull-down, cut with the foot, small since it loads out
XMkn crit out foot vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* fine tune, a second evaluate path through vtune
* low threshold, so the path is half on at 0.9 V and vtune acts on both sides of it
* 1.7 um holds Kv/f at the band nearest 400 MHz at ss_hot near 0.36 per volt, where 2.5 um gave 0.53 and no
* more speed at the top
XMtin crit in tune vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMtune tune vtune foot vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
* opposing pull-up, strongest at low vtune, so the reach below 0.9 V matches the reach above
XMtp crit vtune vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
* The reset lasts about a quarter period, so 6 um restores crit and the small bank bits in time and loads crit
* less; at 4 um band 63 ran 20% faster at 1.3 V at ff_cold.
XMrst crit rst vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* keeper, holds crit between pulses, weak against the evaluate stack
XMkeep crit out vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* output inverter, trip near 0.9 V
* 20 um drives the tap, reset and buffer loads; against the 5.25 um evaluate stack it gave 3% more at the top of
* ss_hot than 15 um, and 24 um only 0.4% more again
* 3.5 um NMOS ends the pulse sooner, which ends the reset of the gate three stages back
XMon out crit vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMop out crit vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* crit wire and bank line, about 20 um of met1
Ccrit crit vss 5f

* reset, a NOR of a downstream gate's output and idle
* The output of the gate three stages on starts the reset, so the width is a quarter period plus the reset
* path and follows the band, vtune and the corner. The reset ends when that gate's pulse ends.
* The reset's end against the next input limits the fastest bands, and rst drives the foot and the bank precharge.
* With 2 um down and 8 and 5 um up, rst was back at only 1.48 V when band 0 at ss_hot and 1.3 V gave the next input,
* so the idle PMOS, which loads no tap, is 16 um, and the two on the tap are 2.4 and 6 um.
XMrna rst reset vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMrnb rst idle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrpa rp idle vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMrpb rst reset rp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* feedback gate, minimum size for a few kohm
XMfn out fb crit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfp out fb_b crit vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* band bank slice, units of 2 by 5 um, about 22 fF each
* PMOS switches pass the swing above the output trip, which sets the delay
* fingers of at most 3.36 um, bits 4 and 5 sharing drains on crit; ad to ps from the drawn strips
XSb0 crit band_b0 x0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
XCb0 x0 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=5.0 m=1
XSb1 crit band_b1 x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2604 as=0.2604 pd=2.3 ps=2.3
XCb1 x1 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=5.0 m=2
XSb2 crit band_b2 x2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.5208 as=0.5208 pd=3.98 ps=3.98
XCb2 x2 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=5.0 m=4
XSb3 crit band_b3 x3 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=1.042 as=1.042 pd=7.34 ps=7.34
XCb3 x3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=5.0 m=8
XSb4 crit band_b4 x4 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.5544 as=1.042 pd=3.69 ps=7.34 m=2
XCb4 x4 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=5.0 m=16
XSb5 crit band_b5 x5 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.5544 as=0.798 pd=3.69 ps=5.515 m=4
XCb5 x5 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=5.0 m=32

* bank precharge on every bit, about 0.31 um a unit
* These restore their units from the capacitor side within the reset, behind no switch, so the slow bands
* keep their period at 1.3 V without a wider precharge on crit. At 4, 2 and 1 um bit 5 started band 63 at ff_cold
* and 1.3 V 0.27 V below the rail, and the band ran 52% faster there than at 0.9 V. With precharge on bits 3 to 5
* alone, bits 0 to 2 restored only through their switches and weighed less, so each carry into bit 3 stepped the
* period by 13 to 17%; with every bit precharged the steps at ss_hot are 2 to 5%.
XPx5 x5 rst vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPx4 x4 rst vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPx3 x3 rst vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPx2 x2 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XPx1 x1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XPx0 x0 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

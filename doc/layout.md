# Pulse gate layout

This guide describes the drawn pulse gate, how you draw and check it, and how its extracted stage delay compares with
the schematic's. The gate is drawn with its bank slice, its tap wire and its reset wire, so that the ratio of the two
delays can set the schematic's range targets (the plan, section "Changes after the logic, model and corners", item 2).

## How the gate is drawn

`layout/draw_gate.py` reads `cells/pulse_gate.spice` and draws every device that it finds there, with the schematic's
widths, lengths and multipliers. The schematic is therefore the one place that holds the sizes. The script only adds
its drawing rules: a finger is at most 3.5 um wide, a device with a multiplier gets one finger per unit and at most 16
fingers a piece, and the table `ROWS` gives each device's row and order. A device that the table does not name goes at
the end of its row, so a new device is drawn without an edit, and a device that the table names but the schematic no
longer has is reported. The bank's unit is the drawing's own (`MIM`, 2 by 5 um, and the places of `MIM_PLACES`), so
the script stops unless every bank capacitor in the schematic has that width and length and each bit as many units as
the drawing places for it.

The bank switches are drawn as the schematic gives them, one finger per bit up to bit 3 (0.42 to 3.36 um) and two and
four fingers of 3.36 um for bits 4 and 5, whose fingers share their drains on crit. The schematic's junction areas and
perimeters for these switches are the drawn strips', 0.31 um long at an end and half of 0.33 um between two gates.

| Part | How it is drawn |
|---|---|
| Devices | Fingers at 0.48 um pitch, a poly gate bar on one side, a met1 bar joining the sources on the other, and a met2 bar joining the drains. The drain bar lies at the edge on the side where its net runs, and the source bar reaches 0.75 um past the sources only where the source runs to the gate side |
| Rows | Evaluate and reset NMOS at the bottom, the precharge, keeper, output, reset and bank precharge PMOS above them, then one row of bank switches, all PMOS in one n-well |
| Crit | The devices whose drains are on crit lead each row (the evaluate, fine-tune, fire and regenerative NMOS, the opposing, precharge and keeper PMOS, and all six switches). In each row one met2 bar at the narrowest finger's mid-height joins their drains and runs to a met2 spine in the left margin, which climbs from the NMOS row to the switch row. A met1 track in the channel between the logic rows joins the spine to the output inverter's gates and the feedback gate |
| Routing | Between the rows run channels of met1 tracks, 0.5 um apart, one net a track, reached by met2 stubs at distinct places. A net in two channels is joined by a met2 feed in the right margin |
| Taps | A substrate tap rail at the bottom (vss) and an n-well tap rail (vdd) between the logic and the switch rows |
| Bank slice | 63 MIM units of 2 by 5 um (w 2 um across, l 5 um up) on one met3 bottom plate at vss above the devices, top plates joined per bit on met4 (bit 5 four columns, bit 4 two, bit 3 one, bits 2, 1 and 0 the column at the left) and taken down at the bank's lower edge, each bit near its switch |
| Tap wire | The output's track runs to the cell's right edge and the input's track from the left edge, as in a row of abutted gates |
| Reset wire | The output also runs down the right margin into three met3 passes of one cell width, 0.3 um wide and 1.2 um apart, below the vss rail, the wire back three gate pitches to the gate whose reset it drives. The reset input's track runs to the right edge |
| Ports | Labels on metal in the schematic's port order. Inner nets carry plain labels, so that the extraction names them |

The bank stays above the devices and not over them, because its bottom plate over the routing loaded crit with about
10 fF (failure note "Bank over the gate's devices loaded crit with its bottom plate"). The three passes of the reset
wire belong to one net here. In a ring, the two passes beside each one carry other gates' outputs, so the drawing
leaves out that coupling.

## Running it

`make gate-ratio` draws, checks and extracts the gate, runs LVS, writes `doc/plots/gate_layout.png` and measures the
ratio at tt, ss_hot and ff_cold. You can run the steps alone.

| Command | What it does |
|---|---|
| `python3 layout/draw_gate.py` | Draws the gate in Magic, runs Magic's full DRC and the kit's KLayout deck (front end, back end and grid), extracts it twice (for LVS, and with capacitance and no resistance for simulation) and writes the GDS, all under `build/layout`. It stops on any DRC error |
| `python3 layout/lvs_gate.py` | Compares the extraction with the schematic copy that was drawn, in netgen with the kit's setup. Ccrit, the schematic's wire estimate, is left out of the comparison because the layout carries that wire |
| `python3 layout/plot_gate.py` | Plots the drawn rectangles |
| `python3 benches/gate_ratio.py --corner tt` | Measures the ratio at one corner, with output under `build/gate_ratio/CORNER` |

The drawing script keeps a copy of the schematic it drew from in `build/layout/pulse_gate_schematic.spice`. The ratio
bench simulates that copy, and it stops when `cells/pulse_gate.spice` has changed since the drawing, so that the two
sides of the ratio are always the same gate. Draw again after every change to the gate.

## Checks

All figures come from `make gate-ratio` at commit 5fee3e5 (the drawing script of 2f81497 on the gate of c92d657: a
5.25 um evaluate stack, 2 by 5 um bank units with a precharge device on every bit, a 20 um output PMOS, a 2 um fire
device and a wider reset NOR). The column of the earlier drawing comes from the same command at commit 498a03d, on the
gate of 03791c6 with precharge devices on bits 3 to 5 alone.

| Check | Result |
|---|---|
| Magic DRC, style drc(full) | 0 errors |
| KLayout deck sky130A_mr.drc, front end, back end and grid | 0 errors |
| Netgen LVS against the drawn schematic without Ccrit | match, 35 devices and 27 nets once parallel devices are merged |
| Cell size | 41.0 by 83.7 um, 3431 um2 (the drawing of 03791c6, 33.4 by 80.7 um), of which the bank takes 24 by 47 um |

Antennas, density and the seal ring were not checked, and the drawing is not yet in a signoff configuration.

## Extracted wire loads

Magic extracts each wire's capacitance to the substrate, the wells and the other nets at the nominal corner. The
extracted netlist has no resistance. The table sets the extracted loads against the estimates that the schematic and
the ring carry, and against the earlier drawing of the gate of commit 03791c6.
The tap figure is the output's net with the next gate's input and the reset input of the gate three stages back,
which is what one tap of the ring carries. The figures are sums over the extracted netlist
(`build/layout/pulse_gate_pex.spice`, extracted layout).

| Net | Extracted, this drawing | Extracted, drawing of 03791c6 | Estimate in the schematic |
|---|---|---|---|
| crit | 24.1 fF | 23.9 fF | 5 fF (Ccrit) |
| out, in and reset of one tap | 21.5, 2.1 and 4.9 fF, 28.5 fF in all | 19.3, 2.1 and 4.2 fF, 25.6 fF in all | 12 fF (Cw 3 fF and Cr 9 fF) |
| rst | 16.1 fF | 13.3 fF | none |

The three added precharge devices lengthen the PMOS row, so the tap and reset wires, which run the cell's width, grew
by 3 fF. In the drawing of 03791c6, crit's 23.9 fF went mostly to the n-well (4.8 fF), the substrate (4.7 fF), out (2.4 fF), the source of the largest
bank switch (2.4 fF to x5), the foot (1.7 fF), vtune (1.4 fF) and x4 (1.4 fF). The wider devices left crit where it
was, because the drains on crit share one bar per row, but they lengthened the tap's wire by the wider rows. Crit stays
far above the schematic's 5 fF estimate (failure note "Gate drawing still carries 24 fF of wire on crit").

Two schematic ring runs at tt on band 0, on the drawing of commit 88f999f with its gate and buffers, show how the
delay follows these loads. With Ccrit at 33 fF the period grew from 1076 to 1417 ps, and with the tap estimates raised
to 24.5 fF as well it came to 1550 ps, against 1535 ps for the ring of extracted gates with the same buffers. A
femtofarad on a tap therefore costs about as much delay as one on crit. These two runs are the bench's tt deck for
band 0 with the estimates changed by hand, run once and not part of any bench.

## Delay ratio

The ratio bench runs the same ring deck as the other benches (`benches/decks/ring.cir`, with `cells/pulse_ring.spice`
around the gates and the tap and LO buffers on the taps) twice at each setting. The schematic case has the schematic
gate and the ring as it stands. The extracted case has the extracted gate in place of it and the ring without its 24
tap and reset wire estimates (Cw and Cr), which the drawn gate now carries. The schematic's Ccrit leaves with the
schematic gate. Each run holds vtune at its setting and the LO trim at 0, releases idle at 1 ns and fires at 2 ns,
steps the time at a hundredth of the expected period with trap, and stops at tap 0's fifth rise. The bench follows the
pulse from tap 0's second rise through taps 1 to 11 and back to tap 0, three times. Each turn is one period, and tap 0
must rise exactly once in it, with one rise of every tap, or the run gives no figure. rho is the extracted case's
period over the schematic case's.

Every corner measures bands 0 and 63 at vtune 0.9 V. Because the range targets take the top of the range at 1.3 V at
ss_hot and the bottom at 0.5 V at ff_cold, the bench also measures band 0 at 1.3 V at ss_hot and band 63 at 0.5 V at
ff_cold.

| Corner | Band | vtune | Schematic period | Extracted period | rho | rho, drawing of 03791c6 | Pulses |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.9 V | 867.2 ps | 1156.4 ps | 1.333 | 1.309 | 1 |
| tt | 63 | 0.9 V | 4917.6 ps | 5788.8 ps | 1.177 | 1.168 | 1 |
| ss_hot | 0 | 0.9 V | 1119.4 ps | 1501.8 ps | 1.342 | 1.319 | 1 |
| ss_hot | 0 | 1.3 V | 1081.8 ps | 1445.0 ps | 1.336 | 1.313 | 1 |
| ss_hot | 63 | 0.9 V | 7446.1 ps | 8937.3 ps | 1.200 | 1.193 | 1 |
| ff_cold | 0 | 0.9 V | 623.9 ps | 892.9 ps | 1.431 | 1.408 | 1 |
| ff_cold | 63 | 0.9 V | 2580.3 ps | 3667.8 ps | 1.422 | 1.426 | 1 |
| ff_cold | 63 | 0.5 V | 2831.2 ps | 3998.5 ps | 1.412 | 1.408 | 1 |

Every figure of this drawing comes from `python3 benches/gate_ratio.py --corner X` in `make gate-ratio` at commit
5fee3e5, the extracted case from the extracted layout and the other from the schematic. The ring and the tap and LO
buffers were those of that commit, and both cases of a run load the taps alike. `doc/plots/gate_layout.png` shows the
drawn shapes of the same drawing. One corner took 121 CPU seconds at tt (four ring runs), 181 at ss_hot and 172 at
ff_cold (six ring runs each), two runs at a time.

The extraction is made once at the nominal corner, so at ss_hot and ff_cold the wires keep their nominal capacitance
while the kit's MIM and device capacitances move with the corner. At band 0, rho is larger at ff_cold than at tt, and
the cause was not isolated. At band 63 at ff_cold rho rose from 1.26 to 1.43 with this gate. There the schematic's
evaluate stack pulls crit to the output trip before the 2 by 5 um units behind their switches have followed it, while
the drawn crit, with its wire, falls slowly enough for the bank to keep up (failure note "Stronger evaluate stack
outran the 2 by 3 um bank at ff_cold"). The schematic therefore runs the slow bands at ff_cold faster than the drawn
gate would.

The plan asks that the extracted ring still reach 650 MHz at ss_hot and 400 MHz at ff_cold with 3% to spare. With rho
measured at the ends of the fine tune, the schematic's top at ss_hot (band 0 at 1.3 V) then needs at least 1.03 x 650
MHz x 1.336 = 895 MHz (894.3 rounded up), and its bottom at ff_cold (band 63 at 0.5 V) at most 0.97 x 400 MHz x
1.412 = 547 MHz (548.0 rounded down), which the rows `ring_headroom_top` and `ring_headroom_bottom` hold. In the runs
above the schematic's top at ss_hot is 924.4 MHz (1081.8 ps) and the extracted ring's 692.0 MHz (1445.0 ps), and the
bottom at ff_cold is 353.2 MHz (schematic) and 250.1 MHz (extracted), so both targets are met here. The tuning bench
at ss_hot on the gate of c92d657 (`signoff sim`, schematic) gives a top of 919.2 MHz.

## Loop on the drawn loads

The drawn gate's wire slows the light bands most, so its loads also move the loop's gain. The drawn loads bench
(`signoff sim signoff/padpulsering.toml drawn_loads --corner X`) measures the loop with them at 400, 500 and 650 MHz
at every corner. It draws, checks (Magic and KLayout DRC, netgen LVS) and extracts the gate of its own run's netlist
in its run folder, so a change to the gate reaches it without `make gate-ratio`. It then puts the extraction in place
of the schematic gate, takes the ring's 24 tap and reset wire estimates out as the ratio bench does, and runs the
blocks bench's band survey, tuning gain, sampler and filter into the same linear loop (the guide Loop model). The
sampler runs at each target's band, so bands 0 to 15 take their longer windows. Its rows `l10_bw_*` (1 to 4 MHz)
and `l10_peaking_*` (at most 3 dB) hold every corner. Its gain runs read as the blocks bench's do (the guide Loop
model, section Settled gain readings). To run other targets outside CI, set `DRAWN_TARGETS` to their frequencies in
MHz, separated by commas.

| Corner | Band 0 at 0.9 V | 400 MHz | 500 MHz | 650 MHz |
|---|---|---|---|---|
| tt | 859.7 MHz | band 30, Kv/f 0.343, 2.047 MHz, 2.09 dB | band 23, 0.306, 1.814 MHz, 2.05 dB | band 15, 0.280, 2.556 MHz, 1.64 dB |
| ss_hot | 662.6 MHz | band 19, 0.266, 1.538 MHz, 1.81 dB | band 13, 0.265, 2.245 MHz, 1.40 dB | band 1, 0.119, 1.527 MHz, 1.71 dB |
| ff_cold | 1111.0 MHz | band 46, 0.413, 2.825 MHz, 2.28 dB | band 37, 0.398, 2.427 MHz, 2.42 dB | band 27, 0.331, 1.886 MHz, 2.58 dB |

Kv/f is per volt at the lock point. The figures come from the drawn loads bench in the CI rehearsal at 1452b42
(extracted layout of the gate in the schematic ring, model), which took 507, 507 and 426 CPU seconds at tt, ss_hot
and ff_cold; none of its gain runs needed the second run at 5 ps. Against the rehearsal at a086390, whose gain runs
read two means of four cycles after eight, the bandwidths moved by up to 0.31 MHz (2.825 against 2.513 MHz at 400 MHz
at ff_cold), and both met every row. Runs of one commit already spread so: `signoff sim` of a086390 gave bandwidths
up to 0.20 MHz away from that rehearsal's, with its survey up to 600 ppm apart, and the cause was not traced. Before
the sampler's window followed the band, 650 MHz at ss_hot gave 0.698 MHz and 3.14 dB (failure note "Loop bandwidth under
1 MHz at 650 MHz at ss_hot on the drawn gate's loads"). The ring as a whole is not drawn, so the wiring that only an
assembled ring has (its corners, the vtune and band lines) is not in these figures.

# Pulse gate layout

This guide describes the drawn pulse gate, how you draw and check it, and how its extracted stage delay compares with
the schematic's. The gate is drawn with its bank slice, its tap wire and its reset wire, so that the ratio of the two
delays can set the schematic's range targets (the plan, section "Changes after the logic, model and corners", item 2).

## How the gate is drawn

`layout/draw_gate.py` reads `cells/pulse_gate.spice` and draws every device that it finds there, with the schematic's
widths, lengths and multipliers. The schematic is therefore the one place that holds the sizes. The script only adds
its drawing rules: a finger is at most 3.5 um wide, a switch of more than 16 units is split into pieces, and the table
`ROWS` gives each device's row and order. A device that the table does not name goes at the end of its row, so a new
device is drawn without an edit, and a device that the table names but the schematic no longer has is reported.

| Part | How it is drawn |
|---|---|
| Devices | Fingers at 0.48 um pitch, a poly gate bar on one side, a met1 bar joining the sources on the other, and a met2 bar joining the drains |
| Rows | Evaluate and reset NMOS at the bottom, the precharge, keeper, output and reset PMOS above them, then two rows of bank switches, all PMOS in one n-well |
| Routing | Between the rows run channels of met1 tracks, one net a track, reached by met2 stubs at distinct places. A net in two channels is joined by a met2 feed in a margin. Crit, with its devices together at the left, has one track between the logic rows and one between the two switch rows, joined down the left margin |
| Taps | A substrate tap rail at the bottom (vss) and an n-well tap rail (vdd) between the logic and the switch rows |
| Bank slice | 63 MIM units of 2 by 2 um on one met3 bottom plate at vss, top plates joined per bit on met4 (bit 5 four columns, bit 4 two, bit 3 one, bits 2, 1 and 0 the last column) and taken down beside the bank to the switches |
| Tap wire | The output's track runs to the cell's right edge and the input's track from the left edge, as in a row of abutted gates |
| Reset wire | The output also runs down the right margin into three met3 passes of one cell width below the vss rail, the wire back three gate pitches to the gate whose reset it drives. The reset input's track runs to the right edge |
| Ports | Labels on metal in the schematic's port order. Inner nets carry plain labels, so that the extraction names them |

The three passes of the reset wire belong to one net here. In a ring, the two passes beside each one carry other
gates' outputs, so the drawing leaves out that coupling. The passes are 1.2 um apart to keep it small.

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

All figures come from `python3 layout/draw_gate.py` and `python3 layout/lvs_gate.py` at commit 88f999f, drawn from
the gate of commit 67befc1 (lighter crit and out, bank precharge on the two largest bits).

| Check | Result |
|---|---|
| Magic DRC, style drc(full) | 0 errors |
| KLayout deck sky130A_mr.drc, front end, back end and grid | 0 errors |
| Netgen LVS against the drawn schematic without Ccrit | match, 31 devices and 27 nets once parallel devices are merged |
| Cell size | 32.4 by 65.3 um, 2117 um2, of which the bank takes 24 by 23 um |

Antennas, density and the seal ring were not checked, and the drawing is not yet in a signoff configuration.

## Extracted wire loads

Magic extracts each wire's capacitance to the substrate, the wells and the other nets at the nominal corner. The
extracted netlist has no resistance. The table sets the extracted loads against the estimates that the schematic and
the ring carry. The tap figure is the output's net with the next gate's input and the reset input of the gate three
stages back, which is what one tap of the ring carries. The figures are sums over the extracted netlist of the
drawing above (`build/layout/pulse_gate_pex.spice`, extracted layout).

| Net | Extracted, layout | Estimate in the schematic |
|---|---|---|
| crit | 33.4 fF, of which 3.5 fF to out and 1.0 fF to in | 5 fF (Ccrit) |
| out, in and reset of one tap | 18.0, 2.1 and 4.5 fF, 24.6 fF in all | 12 fF (Cw 3 fF and Cr 9 fF) |
| rst | 9.2 fF | none |

Two schematic ring runs at tt on band 0, with the earlier buffers named below, show where the delay goes. With Ccrit
at 33 fF the period grew from 1076 to 1417 ps, and with the tap estimates raised to 24.5 fF as well it came to
1550 ps, against 1535 ps for the ring of extracted gates with the same buffers. Crit's wire therefore accounts for
about three quarters of the slowdown at band 0, and the tap wires for the rest. These two runs are the bench's tt
deck for band 0 with the estimates changed by hand, run once and not part of any bench.

## Delay ratio

The ratio bench runs the same ring deck as the other benches (`benches/decks/ring.cir`, with `cells/pulse_ring.spice`
around the gates and the tap and LO buffers on the taps) twice at each band. The schematic case has the schematic gate
and the ring as it stands. The extracted case has the extracted gate in place of it and the ring without its 24 tap
and reset wire estimates (Cw and Cr), which the drawn gate now carries. The schematic's Ccrit leaves with the
schematic gate. Each run holds vtune at 0.9 V and the LO trim at 0, releases idle at 1 ns and fires at 2 ns, steps
the time at a hundredth of the expected period with trap, and stops at tap 0's fifth rise. The bench follows the pulse
from tap 0's second rise through taps 1 to 11 and back to tap 0, three times. Each turn is one period, and tap 0 must
rise exactly once in it, with one rise of every tap, or the run gives no figure. rho is the extracted case's period
over the schematic case's.

| Corner | Band | Schematic period | Extracted period | rho | Pulses |
|---|---|---|---|---|---|
| tt | 0 | 1115.9 ps | 1579.0 ps | 1.415 | 1 |
| tt | 63 | 4824.2 ps | 5693.2 ps | 1.180 | 1 |
| ss_hot | 0 | 1467.9 ps | 2061.7 ps | 1.405 | 1 |
| ss_hot | 63 | 7119.2 ps | 8290.0 ps | 1.165 | 1 |
| ff_cold | 0 | 806.0 ps | 1203.5 ps | 1.493 | 1 |
| ff_cold | 63 | 2967.2 ps | 3845.0 ps | 1.296 | 1 |

Every figure comes from `python3 benches/gate_ratio.py --corner X` on that drawing of the gate of commit 67befc1, the
extracted case from the extracted layout and the other from the schematic. `doc/plots/gate_layout.png` shows the
drawn shapes of the same drawing. One corner took 172 CPU seconds at tt, 171 at ss_hot and 226 at ff_cold, for four
ring runs two at a time. The tap and LO buffers on the taps were the working tree's at the time, which differ from
commit 67befc1. An earlier run of the same drawing with the earlier buffers gave rho 1.426 and 1.185 at tt, 1.414
and 1.166 at ss_hot, and 1.504 and 1.304 at ff_cold, so the buffers' load moves rho by about 0.01. The bench copies
the ring and the buffers once into its folder, so both cases of a run load the taps alike.

The extraction is made once at the nominal corner, so at ss_hot and ff_cold the wires keep their nominal
capacitance while the kit's MIM and device capacitances move with the corner. rho at band 63 is larger at ff_cold
(1.296) than at tt (1.180). The cause was not isolated. Fixed wires against MIM units at their low corner are one
candidate.

The plan asks that the extracted ring still reach 650 MHz at ss_hot and 400 MHz at ff_cold with 3% to spare. Taking
rho at 0.9 V for the ends of the fine tune, the schematic's top at ss_hot (band 0 at 1.3 V) then needs at least
1.03 x 650 MHz x 1.405 = 940 MHz, and its bottom at ff_cold (band 63 at 0.5 V) at most 400 MHz x 1.296 / 1.03 =
503 MHz. rho was not measured at 0.5 or 1.3 V.

# padpulsering

padpulsering is a 400 to 650 MHz integer-N sub-sampling PLL for SKY130 at 1.8 V ± 5% from -40 to 85 °C. It clocks the
four-path passive mixer of a mixer-first receiver with four non-overlapping 25% LO phases. Its oscillator is a ring of
twelve self-resetting pulse gates that carries one pulse, after the pulse rotary traveling-wave VCO (Mukim et al.,
"Distributed Pulse Rotary Traveling Wave VCO: Architecture and Design", section III). Taps 0, 3, 6 and 9 drive the LO
buffers. The 50 MHz reference samples the rising edge of tap 0 directly, so the phase detector gain does not depend on N
and the divider stays out of the locked loop. A frequency-locked helper (TSPC divider, PFD and a charge pump with a dead
zone) brings the ring into range.

```
 ref_in ─ ref_buffer ─┬─ sample_clk ─► sspd ◄── sample_out ◄─ tap 0
 (50 Ω)               │                 │ pulsed Gm
                      │                 ▼
                      │  charge_pump ─► vtune ── loop_filter (R, C1, C2, preset switch)
                      │      ▲          │
                      ├─► pfd┘          ▼
                      │   ▲     pulse_ring (12 pulse gates, band bank, trim, fire, feedback, idle)
                      │   └ div_clk ◄─ tspc_divider ◄─ div_out ◄─ tap 6
                      │              taps 0 3 6 9 ─► tap_buffers ─► lo_buffers ─► lo0..lo3 (100 fF each)
                      │                                             lo0..lo3 ─► gap_detector ─► gap_short
                      └─► ref_clk (to the controller)
 bias (res_high_po mirror) ─► sspd, charge_pump
```

## Results

The table gives the rows of the specification that this first loop measures, with the limit, the figure at each
corner and the run that made it. All figures are schematic simulations (transistors of the kit, junction areas,
estimated wire loads); nothing is drawn or extracted yet.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest band frequency | at most 400 MHz | 176.3 MHz | 118.5 MHz | 285.0 MHz | tuning bench, schematic |
| Highest band frequency | at least 650 MHz | 871.6 MHz | 662.3 MHz | 1209.8 MHz | tuning bench, schematic |
| Least band overlap | at least 2% | 15.6% | 15.8% | 18.7% | tuning bench, schematic |
| Closed loop locked at 500 MHz in 1 µs | 1 | 1 (2.6 ps spread, -8.7 ppm) | 1 (1.5 ps, 8.9 ppm) | 1 (1.7 ps, 1.7 ppm) | loop bench, schematic |
| Reference spur | at most -32 dBc | -58.2 dBc | -53.3 dBc | -61.8 dBc | loop bench, schematic |
| Power of the analog blocks | at most 14 mW at tt | 7.32 mW | 6.18 mW | 8.86 mW | loop bench, schematic |
| Pulses after start-up (own row) | exactly 1 | 1 | 1 | 1 | startup bench, schematic, held fire at bands 0, 31 and 63, also 3 mismatch samples at each corner |
| Least LO gap after trim, 400 and 650 MHz | at least 10 ps | -74.4 ps (missed) | -258.5 ps (missed) | 24.4 ps | trim bench, schematic, first pulse gate |
| Largest LO gap after trim, 400 and 650 MHz | at most 50 ps | 29.0 ps | -15.8 ps (an overlap) | 101.5 ps at 430 MHz (missed) | trim bench, schematic, first pulse gate |
| Least and largest LO gap, 3 mismatch samples (own rows) | 10 to 50 ps | -116.5 and 115.3 ps (missed) | -353.8 (missed) and 10.3 ps | 21.4 and 126.6 ps (missed) | trim bench, schematic, first pulse gate |
| Untrimmed quadrature error, 20 mismatch samples at 500 MHz | at most 2° | 3.17° (missed in 8 of 20) | 3.75° (missed in 10 of 20) | 2.47° (missed in 2 of 20) | quadrature bench, schematic, first pulse gate |
| Least and largest LO gap at 85 °C after trim at 27 °C and tracking (own rows) | 10 to 50 ps | -78.2 ps (missed) and 26.0 ps | | | tracking bench, schematic, tt only, first pulse gate |
| Closed-loop bandwidth at 400 MHz | 1 to 4 MHz | 2.18 MHz | 3.43 MHz | not measured (no band reaches 400 MHz) | blocks bench, model fitted to schematic blocks, first pulse gate |
| Closed-loop bandwidth at 500 MHz | 1 to 4 MHz | 2.94 MHz | 1.64 MHz | 3.32 MHz | blocks bench, model fitted to schematic blocks, first pulse gate |
| Closed-loop bandwidth at 650 MHz | 1 to 4 MHz | 1.52 MHz | not measured (no band reaches 650 MHz) | 3.89 MHz | blocks bench, model fitted to schematic blocks, first pulse gate |
| Closed-loop peaking at 400 MHz | at most 3 dB | 1.22 dB | 0.92 dB | not measured | blocks bench, model fitted to schematic blocks, first pulse gate |
| Closed-loop peaking at 500 MHz | at most 3 dB | 1.05 dB | 1.22 dB | 1.19 dB | blocks bench, model fitted to schematic blocks, first pulse gate |
| Closed-loop peaking at 650 MHz | at most 3 dB | 1.51 dB | not measured | 1.11 dB | blocks bench, model fitted to schematic blocks, first pulse gate |

The other rows of the specification (bandwidth, peaking, cold start, jitter, model agreement, and the logic and flow
rows) need the controller or the fitted model, and are not built yet.

The trim bench places the ring, its tap and LO buffers and the gap detector in the band nearest 400 MHz and the band
nearest 650 MHz, and holds each frequency through vtune as the locked loop would. It then runs the controller's trim
search, one short run a step: from code 0 it tries each bit from the top and keeps it unless gap_short was seen high
in the cycle after the ring has settled. At the final code it measures the four gaps, from each LO phase's fall to
the next phase's rise at mid-rail, over two cycles. At 400 MHz the nominal chip ends at code 50 with gaps of 23.4 to
29.0 ps. At 650 MHz every code overlaps the phases, by 69.5 to 74.4 ps at code 0, because the pulse width does not
follow the band. Under mismatch the four pulse widths of one chip differ by up to 121 ps, which the common trim
cannot remove. The bench writes the gap_short sequence and the decisions of each search to its run folder, and
`tests/cases` holds the ones from the tt runs for the controller's logic bench. The tracking bench trims the same
way at 27 °C, heats the chip to 85 °C with the trim held, where the loop needs a new band, and applies the
controller's tracking rule: at 400 MHz the held code 50 leaves gaps of 35.0 to 41.1 ps, and tracking settles at code
58 in 10 windows with 17.7 to 26.0 ps, counting code 59, which the rule tries every other window. The quadrature
bench runs the untrimmed ring at code 0, the code that the controller holds before its trim search, in the band
nearest 500 MHz. Each run takes 233 to 480 CPU seconds for the trim bench, 570 for the tracking bench and 13 to 61
for a quadrature sample (13 to 25 at tt), on a machine shared with other runs.

The loop bench starts the transistor loop 25 ps from the reference edge at the sampler (24.9 ps at tt, 23.8 ps at
ss_hot, 23.1 ps at ff_cold) and runs it for 1 µs. It is declared locked when the LO0 frequency over the last ten
reference cycles is within 100 ppm of 500 MHz and the last ten sampled errors lie within 3 ps of each other. The
sampled error settles at -9 ps (tt), 11 ps (ss_hot) and 3 ps (ff_cold) from the mid-rail crossing, the offset of the
sampler at each corner. Each closed-loop run took 18 to 25 minutes of CPU time (1243 s at tt, 1051 s at ss_hot,
1508 s at ff_cold). The loop, spur and power figures are from the loop bench run with the filter at 50 kΩ, 13 pF and
0.52 pF; the spur figures were computed again from those runs' waveforms after the spur fit was corrected at half the
LO frequency. The loop, spur and power figures were made on the first pulse gate, before its reset was changed
(section Pulse ring), and must be made again on this ring. The tuning and start-up figures come from
`signoff sim` runs of those benches at each corner on the present ring.
`doc/plots/lock.png` shows the tt loop run, and `doc/plots/tuning.png` the measured bands at tt.

The controller is not built yet, so the loop bench holds the control inputs
(band, trim, N, feedback, idle, fire, preset, helper and sampler enables) at preset levels from the testbench, each
through 200 Ω, and steps fire, idle, the helper enable and the preset switch once at the start. Items not met or not
built are listed in `signoff/pending`, which CI prints.

## Pulse ring

Each pulse gate evaluates when its input rises, and resets when the next gate's output rises. The reset lasts until
that output falls, so it scales with the band and ends long after a wide precharge and a keeper have restored crit
and the bank. The pulse width is one stage delay plus the reset path, and so it follows the band, vtune and the
corner, but with a slope of one stage delay where a quarter period would need three. This departs from the changed
plan's timer on the gate's own output with a width bank, which the schematic runs could not make fast enough (failure
notes "Width timer and reset latch too slow for the fast bands" and "Reset taken two gates downstream was too
wide"). The fine tune is a low-threshold
evaluate path through vtune and a PMOS on vtune that opposes the evaluation, so vtune acts on both sides of 0.9 V.

The tuning bench restarts the ring for every band under the idle hold, skips the first revolution, and measures
one period at vtune 0.5 V, 0.9 V (where the band may serve 400 to 650 MHz) and 1.3 V inside that restart. It
measures only the bands that can serve 320 to 780 MHz at its corner, and both end bands, and says which. A window
that misses its cycle is rerun with twice the time, and every window must hold exactly one pulse. The width is
LO0's high time at vtune 0.9 V on the bands nearest 400, 500 and 650 MHz, and the gap is a quarter period minus that
width. All figures below are schematic, from `signoff sim signoff/padpulsering.toml tuning --corner X`.

| Figure | Target | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Top of the range, band 0 at 1.3 V | at least 800 MHz at ss_hot | 871.6 MHz | 662.3 MHz (missed) | 1209.8 MHz |
| Bottom of the range, band 63 at 0.5 V | at most 380 MHz at ff_cold | 176.3 MHz | 118.5 MHz | 285.0 MHz |
| Least overlap of adjacent measured bands | at least 2% | 15.6% | 15.8% | 18.7% |
| Least fine-tune reach, bands that serve 400 to 650 MHz | at least 6% each way | 8.8% | 7.8% | 11.4% |
| Kv/f of band 0 and band 63 | | 0.19 and 0.40 per volt | 0.20 and 0.41 per volt | 0.19 and 0.43 per volt |
| Kv/f over 0.5 to 1.3 V at the bands nearest 650 and 400 MHz | 0.15 to 0.27 per volt (architecture) | 0.27 and 0.41 per volt (missed) | 0.20 and 0.35 per volt (missed) | 0.38 and 0.44 per volt (missed) |
| Windows with other than one pulse | 0 | 0 | 0 | 0 |
| Bands measured | | 51 | 34 | 58 |
| CPU time of the bench | about 480 s | 624 s (missed) | 442 s | 913 s (missed) |

| LO0 high time at trim 0 to 63 | Window | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Band nearest 400 MHz | 575 to 615 ps | 464 to 608 ps, band 27 at 402 MHz (missed by 7 ps) | 537 to 713 ps, band 15 at 406 MHz | 407 to 526 ps, band 49 at 409 MHz (missed by 89 ps) |
| Band nearest 500 MHz | | 424 to 568 ps, band 19 at 496 MHz | 499 to 670 ps, band 8 at 498 MHz | 364 to 483 ps, band 37 at 507 MHz |
| Band nearest 650 MHz | 335 to 375 ps | 382 to 519 ps, band 9 at 650 MHz (missed by 47 ps) | 468 to 594 ps, band 0 at 615 MHz (missed by 133 ps) | 325 to 443 ps, band 25 at 651 MHz |
| Mean trim step | at most 8 ps (5.5 ps at tt) | 2.2 to 2.3 ps | 2.0 to 2.8 ps | 1.9 ps |

At ss_hot the LO phases near 650 MHz overlap at every trim code, by 62 ps at trim 0 on band 0 at 615 MHz, because the
reset path alone takes about 310 ps there. The width's slope of one stage delay also leaves the 400 MHz window out of
reach at ff_cold. Both need a reset path that is shorter at the top of the range and a width that grows faster with
the band, which is the next step for this block. The schematic's top at ss_hot (662 MHz) leaves no headroom for the
layout, which the architecture puts at 0.45 to 0.8 of the schematic.

The fine tune is steeper than the loop's budget on the slower bands, up to 0.44 per volt at 400 MHz at ff_cold
against the 0.15 to 0.27 that the loop's bandwidth and peaking allocation assumes, so the loop gain near 400 MHz is
up to about 1.6 times the plan's highest. The loop runs on this ring should check bandwidth and peaking there.

The startup bench holds fire high from a flip-flop edge to the end of the run at bands 31, 0 and 63, and its row
takes the band furthest from one pulse. Every case gave exactly one pulse at tt, ss_hot and ff_cold, nominal and with
three mismatch samples (schematic, `signoff sim signoff/padpulsering.toml startup --corner X`). The periods were
2748 ps (band 31), 1233 ps (band 0) and 4966 ps (band 63) at tt, 3904, 1630 and 7348 ps at ss_hot, and 1750, 890
and 3017 ps at ff_cold. Released from feedback mode without the idle hold, the ring runs two pulses at every corner,
which is the hazard the hold removes.

## Commands

You need ngspice 45, Python 3.11 with the packages in `requirements.txt`, the SKY130 PDK under `$PDK_ROOT`, and the
`signoff` command, which is the project's sign-off tool. Only a run that ends in `SIGNOFF PASS` is signed off. Until
every item of the specification is built, the run ends in `SIGNOFF OPEN`, with each open item in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lock` | Runs the closed transistor loop at tt (bench `loop`) and writes `doc/plots/lock.png` |
| `make test` | Runs the tests of the measurement code, then `signoff run signoff/padpulsering.toml` whole, and prints `signoff/pending` |

`bash .ci/run` installs the Python packages and runs `make test`. A whole run took 53 and 61 minutes on 8 cores in
the last two rehearsals, with every bench and corner running in parallel.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`. `pulse_ring` and `padpulsering` (the top level) only
instantiate the leaf blocks.

| Block | Ports | Function |
|---|---|---|
| pulse_gate | in out crit reset fire fb fb_b idle vtune band_b[5:0] trim[5:0] | Self-resetting gate: evaluate stack with a foot cut by the reset, regenerative pull-down, fine tune by a low-threshold path and an opposing PMOS on vtune, wide precharge and keeper, reset NOR of the next gate's output and idle, trim gate capacitors on the reset node, feedback transmission gate, PMOS-switched MIM bank slice |
| pulse_ring | tap[11:0] vtune band[5:0] trim[5:0] fb fb_b idle_b fire | Twelve gates in a loop, each reset by the next one's output. A fire latch closed by tap 0 lets a held fire launch one pulse. Band drivers sized with each bit's weight, and the idle driver |
| tap_buffers | tap[11:0] → lo_tap[3:0] sample_out div_out | Equal tap inverter on every stage, sampler, divider and dummy buffers on taps 0, 6, 3 and 9 |
| lo_buffers | lo_tap[3:0] → lo[3:0] | Tapered inverter chains for 100 fF each |
| gap_detector | lo[3:0] → gap_short | Four arbiters on the adjacent phase pairs, ORed |
| ref_buffer | ref_in → ref_clk sample_clk | Squares the reference, separate output branches |
| sspd | sample_out sample_clk en ibias → icp | Sampler with dummy, degenerated transconductor switched on for τ |
| loop_filter | vtune preset vpreset | 50 kΩ (res_high_po) in series with 13 pF, 0.52 pF across (MIM), and the preset switch |
| tspc_divider | div_out n[3:0] en → div_clk | TSPC divider, N from 8 to 13, held in reset while en is low |
| pfd | ref_clk div_clk → up dn | Two sky130_fd_sc_hd flip-flops with a delayed reset |
| charge_pump | up dn en dz_en ibias → vtune | 20 µA pump, dead zone on the difference pulses |
| bias | en → ib_cp ib_gm | res_high_po reference mirrored to 10 µA lines |

The ring is started in this order: feedback mode (fb high), idle (idle_b low), feedback off, idle off, then fire. The
idle input holds every gate's reset on, so crit parks at the rail and the evaluate foot is cut, and no gate can fire by
itself when feedback mode ends. Fire reaches gate 0 through a latch that tap 0 closes, so fire may stay high for as
long as you like and launches exactly one pulse. It must go low before the next launch. Change the band bits only
while idle holds the ring, then release idle and fire again: a bank unit switched while the pulse runs can launch a
second pulse.

Each gate starts its reset when the next gate's output rises and ends it when that output falls. The pulse width is
therefore one stage delay plus the reset path (a NOR, the precharge and the output's fall), and it follows the band,
vtune and the corner by itself. The trim adds up to about 140 ps at tt (six binary gate capacitors on the reset
node).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit per block |
| benches | Command benches (`tuning.py`, `startup.py`, `loop.py`), their decks in `benches/decks`, the measurement code `measure.py`, and block decks used during design |
| model | Behavioural blocks with the transistor blocks' ports, and the behavioural loop deck |
| signoff | The configuration, the locked limits and the pending list |
| doc | Design review, failure notes and plots |
| tests | Tests of the measurement code |

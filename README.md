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
 controller (SystemVerilog) ◄─ ref_clk, div_clk, gap_short, pump_pulse, lo0..lo3 ─► band, trim, fb, idle, fire, enables
```

## Results

The table gives every row of the specification at each corner with the run that made it. Transistor rows are
schematic simulations (the kit's transistors, junction areas, estimated wire loads); nothing is drawn or extracted
yet. Model rows come from the loop model that the blocks bench fits to its own schematic block runs at the same
corner. Every figure below comes from the rehearsal of `.ci/run` on a fresh clone at commit 8ca8a7f, unless the Run column
names another run.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest band frequency | at most 400 MHz | 176.3 MHz | 118.4 MHz | 285.0 MHz | tuning bench, schematic |
| Highest band frequency | at least 650 MHz | 871.7 MHz | 662.1 MHz | 1208.6 MHz | tuning bench, schematic |
| Least band overlap | at least 2% | 15.6% | 15.8% | 18.5% | tuning bench, schematic |
| Least LO gap after trim, 400 and 650 MHz | at least 10 ps | 0.5 ps (missed) | -81.5 ps (missed) | 23.9 ps | trim bench, schematic |
| Largest LO gap after trim, 400 and 650 MHz | at most 50 ps | 27.3 ps | 27.1 ps | 96.2 ps (missed) | trim bench, schematic |
| Untrimmed quadrature error, 20 mismatch samples | at most 2° | 3.42° (8 of 20 over, missed) | 5.64° (13 of 20 over, missed) | 2.14° (1 of 20 over, missed) | quadrature bench, schematic |
| Closed loop locked at 500 MHz | 1 | 1 (settling spread 0.37 ps, -2.6 ppm) | 1 (0.85 ps, -3.8 ppm) | 1 (0.20 ps, -1.8 ppm) | loop bench: ten transistor cycles with the controller through d_cosim (schematic) and the settling run on the ring model |
| Reference spur | at most -32 dBc | -57.7 dBc | -53.7 dBc | -56.5 dBc | loop bench, ten transistor cycles, schematic |
| Power of the analog blocks | at most 14 mW at tt | 8.94 mW | 7.45 mW | 11.01 mW | loop bench, ten transistor cycles, schematic |
| Model against transistors, phase step | at most 20% | 20.1% (missed) | 48.9% (missed) | 18.0% | loop bench, ten transistor cycles (schematic) against the settling run on the ring model |
| Bandwidth at 400, 500 and 650 MHz | 1 to 4 MHz | 2.63, 2.45, 1.54 MHz | 1.94, 1.47, 0.86 MHz (650 MHz missed) | 3.70, 3.44, 3.11 MHz | blocks bench, model |
| Peaking at 400, 500 and 650 MHz | at most 3 dB | 1.46, 1.51, 2.02 dB | 1.46, 1.73, 2.53 dB | 1.49, 1.54, 1.63 dB | blocks bench, model |
| Cold-start lock with band search | at most 20 µs | 12.25 µs | 11.83 µs | 13.11 µs | blocks bench, model with the controller through d_cosim |
| Integrated jitter, 10 kHz to 25 MHz | at most 12 ps | 4.37 ps | 4.95 ps | 3.34 ps | blocks bench, model estimate from simulated sensitivities and device noise |
| Logic bench failures | 0 | 0 of 37 cases | | | logic bench, RTL around a behavioural loop and recorded transistor trim sequences |
| Unknown outputs after reset | 0 | 0 | | | reset test, Icarus |
| Flow rows (route, setup, hold) | 0, at least 0 ns | not built | | | |
| Controller holds lock in the transistor cycles (own row) | 1 | 1 | 1 | 1 | loop bench, ten transistor cycles with the controller through d_cosim, schematic |
| Helper pump dead zone, shorter and longer side (own rows) | 2.5 to 6 ns | 3.55 and 3.61 ns | 4.08 and 4.12 ns | 3.08 and 3.15 ns | blocks bench, schematic |
| Pulses after start-up (own rows) | exactly 1 | 1 | 1 | 1 | startup bench, schematic, bands 31, 0 and 63, nominal and 3 mismatch samples |
| LO gaps with 3 mismatch samples (own rows) | 10 to 50 ps | -83.8 ps to 117.2 ps over all corners (missed) | | | `make sweeps`, trim bench, schematic |
| LO gaps at 85 °C after trim at 27 °C and tracking (own rows) | 10 to 50 ps | -5.4 (missed) and 22.5 ps | | | `make sweeps`, tracking bench, schematic |
| Handover from a held 0 V at 400 MHz, captured without a slip (own row) | at least 1 | 0, one cycle slipped (missed) | 0, no slip, 204 ps off after 1.24 µs (missed) | 0, one cycle slipped, then 681 ps off against the helper (missed) | `signoff sim` of the sweeps' handover bench, schematic |

Rows not met or not built stand in `signoff/pending` with their best figure, and CI prints that list.

The loop bench finds its band and vtune for 500 MHz in stepped ring runs, corrects vtune from an open-loop run of the
whole IP, and moves the fire time until the first sample sees tap 0 about 25 ps late. Because the closed transistor
loop would need well over 30 minutes a corner to settle, the bench uses the two runs that the check allows in its
place. Ten reference cycles run on transistors alone, started at the lock vtune with that phase error and the trim at
20, under the controller's RTL through Verilator and d_cosim, which drives every control line through 200 Ω. Because
that run starts in lock, the controller first goes through its whole sequence in manual mode (band and trim written
over the bus, feedback mode, release, fire, preset, two helper windows and two declare windows) on a fast clock of its
own, and switches to the loop's ref_clk, div_clk, LO phases, gap_short and pump_pulse 5 ns before the first sample.
The lines hold the testbench's preset levels until the sampler starts and the controller's levels from then on. The
settling run starts from the same first error with the ring and the divider as models fitted at the corner (the ring's
law and tap edge from the bench's own ring and open-loop runs) and every other block on transistors, for 60 reference
cycles. The loop is declared locked when the settling run ends within 100 ppm of 500 MHz with its last ten sampled
errors within 3 ps of each other, and the transistor cycles each count exactly N ring cycles and correct with the
right sign (vtune moves the way the start error asks and the error ends nearer the settled error), and the controller
holds lock through the transistor cycles, with no pump pulse inside the dead zone and an exact count in the window
that ends there. Spur, power and the LO gaps come from the transistor cycles. At trim 20 the four LO gaps are about 30
to 35 ps at tt, overlaps of 52 to 58 ps at ss_hot and 96 to 100 ps at ff_cold, since the trim that the controller's
search would choose differs by corner. `doc/plots/lock.png` shows both runs at tt from the rehearsal at 8ca8a7f. The
settling run keeps the testbench's preset levels.

The blocks bench measures, at its corner, the ring's tuning near 400, 500 and 650 MHz, the sampler's slope, on-time
and transconductance, the pump's charge against phase offset and the filter, and fits the loop model (the guide Loop
model). The bandwidth and peaking rows come from the fitted linear loop, which the bench checks against a transient of
the behavioural loop with the Verilog-A oscillator and filter. The cold start runs the controller's RTL through
Verilator and d_cosim on the behavioural loop. The noise budget (the guide Noise budget) combines the ring's impulse
sensitivity from charge kicks with .noise of the gate at the cycle's bias points and of the other blocks, shaped by the
fitted loop. The ring's phase noise at 1 MHz is -101.9 dBc/Hz at tt and -103.4 dBc/Hz at ss_hot, against the -100 dBc/Hz
of the jitter budget.
`doc/plots/phase_noise.png` shows it by source at tt. At ff_cold the evaluate foot sits fully on with picovolts
across it at five bias points of the cycle, where the kit's noise model gives its channel a negative density. The
budget takes 4kT·gds for that device there from a second AC run at the same bias, prints a note naming the points, and
gives 3.34 ps at ff_cold (blocks bench, CI rehearsal).

The trim bench runs the controller's trim search at the bands nearest 400 and 650 MHz and measures the four LO gaps
at the final code. The gaps miss the window at 650 MHz at tt and ss_hot, where the pulse width is longer than a
quarter period less 10 ps even at trim 0, and at 400 MHz at ff_cold, where the widest trim still leaves 96 ps (section
Pulse ring). The quadrature bench measures the untrimmed phases at trim 0 in the band nearest 500 MHz. Its error
under mismatch comes mostly from the tap and LO buffers, since the ring's taps stayed within 0.85° in the samples that
were examined.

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
against the 0.15 to 0.27 that the loop's bandwidth and peaking allocation assumes. The blocks bench fits 0.5 to 0.64
per volt at the lock point, so the loop filter's resistor went from 50 to 22 kΩ, with C1 at 20 pF and C2 at 0.8 pF,
which holds the bandwidth rows at every corner (Results).

The startup bench holds fire high from a flip-flop edge to the end of the run at bands 31, 0 and 63, and its row
takes the band furthest from one pulse. Every case gave exactly one pulse at tt, ss_hot and ff_cold, nominal and with
three mismatch samples (schematic, `signoff sim signoff/padpulsering.toml startup --corner X`). The periods were
2748 ps (band 31), 1233 ps (band 0) and 4966 ps (band 63) at tt, 3904, 1630 and 7348 ps at ss_hot, and 1750, 890
and 3017 ps at ff_cold. Released from feedback mode without the idle hold, the ring runs two pulses at every corner,
which is the hazard the hold removes. The planted fault `tests/faults/fire_latch_wrong_tap.patch` sets the
fire latch from tap 11, gate 0's input, in place of tap 0, so gate 0 launches again until the first pulse reaches
tap 11. On a patched copy the bench gave 3 pulses at tt, ss_hot and ff_cold (bands 31, 0 and 63 gave 3, 2 and 3 at
tt and ss_hot, 2, 2 and 3 at ff_cold, schematic, nominal), and the faults check expects the row to fail with it.

## Commands

You need ngspice 45, Python 3.11 with the packages in `requirements.txt`, Icarus Verilog, Verilator and OpenVAF, the
SKY130 PDK under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off tool. Only a run that ends in
`SIGNOFF PASS` is signed off. Until every item of the specification is built, the run ends in `SIGNOFF OPEN`, with
each open item in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lock` | Runs the loop bench at tt (ten transistor cycles and the settling run on the ring model) and writes `doc/plots/lock.png` |
| `make test` | Runs the tests of the measurement code, then `signoff run signoff/padpulsering.toml` whole, and prints `signoff/pending` |
| `make tuning` | Runs the tuning bench at tt and writes `doc/plots/tuning.png` |
| `make noise` | Runs the blocks bench at tt and writes `doc/plots/phase_noise.png` |
| `make startup-hazard` | Runs the start-up bench at tt, also released without the idle hold |
| `make sweeps` | Runs the trim search with mismatch samples, the trim tracking and the handover from a held 0 V (`sweeps/padpulsering_sweeps.toml`), and records the results in `doc/sweeps.md` whether they pass or not |

Each make target installs the Python packages it needs. `bash .ci/run` checks the tools, runs `make test`, and
prints the CPU time of each bench and of the whole run. `make test` lets signoff run four benches at a time (`JOBS`).
The last rehearsal, at 8ca8a7f on a fresh clone with an empty HOME, ended in `SIGNOFF OPEN` after 43 minutes on 8
cores and spent 164.4 CPU-minutes, inside the 200 that CI may spend: loop 61.0, blocks 37.4 (with the filter fault's
rerun), tuning 20.2, start-up 18.3 (with the fire latch fault's rerun), trim 14.0, quadrature 12.2, logic and reset
0.6. The rehearsal before it, at 3c1d055, spent 184.3 CPU-minutes with the tuning bench before its cut (31.1 minutes)
and without the controller in the loop bench.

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
| loop_filter | vtune preset vpreset | 22 kΩ (res_high_po) in series with 20 pF, 0.8 pF across (MIM), and the preset switch |
| tspc_divider | div_out n[3:0] en → div_clk | TSPC divider, N from 8 to 13, held in reset while en is low |
| pfd | ref_clk div_clk → up dn | Two sky130_fd_sc_hd flip-flops with a delayed reset |
| charge_pump | up dn en dz_en ibias → vtune pump_pulse | 20 µA pump, dead zone on the difference pulses, pump_pulse high while either switch is on |
| bias | en → ib_cp ib_gm | res_high_po reference mirrored to 10 µA lines |
| controller | ref_clk rst_n div_clk gap_short pump_pulse lo[3:0] bus → band trim fb fire preset fll_en dz_en sspd_en n flags | SystemVerilog in `rtl/`: start-up, band search, helper handover, trim, lock and registers (the guide Controller) |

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
| rtl | The controller in SystemVerilog, one module a file |
| tb | The controller's Icarus reset test and Verilator logic bench, with their runners |
| benches | Command benches (`tuning.py`, `startup.py`, `trim.py`, `tracking.py`, `quadrature.py`, `loop.py`, `blocks.py`), their decks in `benches/decks`, the measurement code `measure.py`, and block decks used during design |
| model | Verilog-A oscillator and filter, the linear loop, the behavioural loop and cold start, the noise budget |
| signoff | The configuration, the locked limits and the pending list |
| sweeps | The configuration of the sweeps that run outside CI |
| scripts | Plots, the CPU report of CI and the sweeps record |
| doc | Design review, guides to the model, noise budget and controller, failure notes, the sweeps record and plots |
| tests | Tests of the measurement code, with cases/ and faults/ |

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
                      │   ▲     pulse_ring (12 pulse gates, band bank, fire, feedback, idle)
                      │   └ div_clk ◄─ tspc_divider ◄─ div_out ◄─ tap 6
                      │              taps 0 3 6 9 ─► tap_buffers ─► lo_buffers (trim) ─► lo0..lo3 (100 fF each)
                      │                                             lo0..lo3 ─► gap_detector ─► gap_short
                      └─► ref_clk (to the controller)
 bias (res_high_po mirror) ─► sspd, charge_pump
 controller (SystemVerilog) ◄─ ref_clk, div_clk, gap_short, pump_pulse, lo0..lo3 ─► band, trim, fb, idle, fire, enables
```

## Results

The table gives every row of the specification at each corner with the run that made it. Transistor rows are
schematic simulations (the kit's transistors, junction areas, estimated wire loads); one pulse gate is drawn and
extracted (layout guide), and no extracted netlist is in these rows yet. Model rows come from the loop model that the
blocks bench fits to its own schematic block runs at the same corner; the drawn loads rows come from the same model
fitted to ring runs with the drawn gate's extraction in place of the schematic gate. Every figure below comes from the
rehearsal of `.ci/run` on a fresh clone at commit a086390, unless the Run column names another run.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest band frequency | at most 400 MHz | 187.1 MHz | 123.7 MHz | 353.0 MHz | tuning bench, schematic |
| Highest band frequency | at least 650 MHz | 1185.2 MHz | 919.2 MHz | 1617.0 MHz | tuning bench, schematic |
| Least band overlap | at least 2% | 12.1% | 8.5% | 18.6% | tuning bench, schematic |
| Least LO gap after trim, 400 and 650 MHz | at least 10 ps | 17.3 ps | 13.0 ps | 19.0 ps | trim bench, schematic |
| Largest LO gap after trim, 400 and 650 MHz | at most 50 ps | 20.0 ps | 13.5 ps | 24.7 ps | trim bench, schematic |
| Untrimmed quadrature error, 20 mismatch samples | at most 2° | 1.714° | 1.997° | 1.547° | quadrature bench, schematic |
| Closed loop locked at 500 MHz | 1 | 1 | 1 | 1 | loop bench: ten transistor cycles with the controller through d_cosim (schematic) and the settling run on the ring model |
| Reference spur | at most -32 dBc | -63.2 dBc | -67.2 dBc | -54.7 dBc | loop bench, ten transistor cycles, schematic |
| Power of the analog blocks | at most 14 mW at tt | 13.59 mW | | | loop bench, ten transistor cycles, schematic |
| Model against transistors, phase step | at most 20% | 51.2% (missed) | 6.7% | 11.4% | loop bench, ten transistor cycles (schematic) against the settling run on the ring model |
| Bandwidth at 400, 500 and 650 MHz | 1 to 4 MHz | 2.56, 2.10, 1.98 MHz | 2.70, 1.90, 2.08 MHz | 2.34, 2.48, 2.89 MHz | blocks bench, model |
| Peaking at 400, 500 and 650 MHz | at most 3 dB | 1.76, 1.93, 1.96 dB | 1.37, 1.56, 1.46 dB | 2.44, 2.39, 2.11 dB | blocks bench, model |
| Cold-start lock with band search | at most 20 µs | 11.29 µs | 12.15 µs | 12.25 µs | blocks bench, model with the controller through d_cosim |
| Integrated jitter, 10 kHz to 25 MHz | at most 12 ps | 5.91 ps | 4.64 ps | 5.02 ps | blocks bench, model estimate from simulated sensitivities and device noise |
| Logic bench failures | 0 | 0 of 59 cases on the product build (RaisedGap = 0) with 3 listed misses, and 0 of 2 raised-threshold cases on a build with RaisedGap = 1 (guide Controller, sections Benches and Fresh review cases) | | | `signoff sim` of the logic bench at 4e66fb8, RTL around a behavioural loop and recorded transistor trim sequences |
| Unknown outputs after reset | 0 | 0 | | | reset test, Icarus |
| Flow rows (route, setup, hold) | 0, at least 0 ns | not built | | | |
| Controller holds lock in the transistor cycles (own row) | 1 | 1 | 1 | 1 | loop bench, ten transistor cycles with the controller through d_cosim, schematic |
| Helper pump dead zone, shorter and longer side (own rows) | 2.5 to 6 ns | 3.55 and 3.61 ns | 4.08 and 4.12 ns | 3.08 and 3.15 ns | blocks bench, schematic |
| Bandwidth with 10% margin (own rows) | 1.1 to 3.6 MHz | met | met | met | blocks bench, model |
| Bandwidth and peaking at 400, 500 and 650 MHz on the drawn gate's loads (own rows) | 1 to 4 MHz, at most 3 dB | 2.05, 1.81, 2.56 MHz; 2.09, 2.05, 1.64 dB | 1.54, 2.25, 1.53 MHz; 1.81, 1.40, 1.71 dB | 2.83, 2.43, 1.89 MHz; 2.28, 2.42, 2.58 dB | drawn loads bench in the CI rehearsal at 1452b42, model fitted to the extracted gate in the schematic ring |
| Gate width and re-arm margins, fine-tune reach (own rows) | at least 0 ps, at least 6% | met (section Pulse ring) | met | met | tuning bench, schematic |
| Range ends that the drawn gate's ratio asks for (own rows) | at least 895 MHz at ss_hot, at most 547 MHz at ff_cold | | 919.2 MHz | 353.0 MHz | tuning bench, schematic |
| Pulses after start-up and band changes (own rows) | exactly 1 | 1 | 1 | 1 | startup bench, schematic, nominal and 3 mismatch samples |
| LO trim step (own row) | at most 4 ps | 0.79 ps | 0.99 ps | 0.70 ps | trim bench, schematic |
| LO gaps with 3 mismatch samples (own rows) | 10 to 50 ps | 14.22 to 29.1 ps over the three corners (least at ss_hot sample 1, largest at tt sample 3) | | | trim bench of the sweeps (`signoff run sweeps/padpulsering_sweeps.toml` recorded at f04744c, sweeps record), schematic |
| LO gaps at 85 °C after trim at 27 °C and tracking (own rows) | 10 to 50 ps | 13.27 to 15.71 ps | | | tracking bench of the same sweeps run, schematic |
| Handover from a held 0 V at 400 MHz, captured without a slip (own row) | at least 1 | 0 (missed: no slip, -39.4 ps at cycle 60) | 1 | 0 (missed: no slip, -633.5 ps at cycle 60) | handover bench of the same sweeps run, schematic (sweeps record; failure note on the handover from a held 0 V) |

Rows not met or not built stand in `signoff/pending` with their best figure, and CI prints that list.

The loop bench finds its band and vtune for the target from settled ring runs: a band search that reads each band at
0.5, 0.9 and 1.3 V (the blocks bench's span), from the corner's band guess towards the target until two bands lie on
either side of 0.9 V, and three levels 50 mV apart around the chosen band's estimate, moved until they bracket the
target, so that the preset never lies beyond the levels read (section Which cycles each bench reads). It then
corrects vtune by the secant on open-loop runs of the whole IP, each stopped once two successive reference-cycle
means agree within 50 ppm, until the ring lies within 50 ppm of the target, and moves the fire time in short closed runs until the first sample sees tap 0 15 to 45 ps late. Because the
closed transistor loop would need well over 30 minutes a corner to settle, the bench uses the two runs that the check
allows in its place. Ten reference cycles run on transistors alone, started at that vtune and phase error with the
trim at 20, under the controller's RTL through Verilator and d_cosim, which drives every control line through 200 Ω.
Because that run starts in lock, the controller first goes through its whole sequence in manual mode (band, trim and
N written over the bus, feedback mode, release, fire, preset, two helper windows and two declare windows) on a fast
clock of its own, and switches to the loop's ref_clk, div_clk, LO phases, gap_short and pump_pulse 5 ns before the
first sample. The loop closes at 59 ns, past the tail of the fire's kick on vtune. The settling run starts from the
same first error with the ring and the divider as models and every other block on transistors. The ring model takes
its gain from two of the whole-IP open runs at least 2.5 mV apart, its vtune input carries the ring's vtune line and
tune gates (86 to 124 fF, from the charge of a 20 mV step while the ring runs), and it starts at the transistor
ring's first closed cycle taken back to the start vtune. The settling run stops once its own lock decision holds,
checked every two reference cycles, with 60 cycles as its limit. The loop is declared locked when the settling run
ends within 100 ppm of the target with its last ten sampled errors within 3 ps of each other, the transistor cycles
each count exactly N ring cycles and correct with the right sign, and the controller holds lock through the
transistor cycles, with no pump pulse inside the dead zone and an exact count in the window that ends there. Spur,
power and the LO gaps come from the transistor cycles. N (8 to 13) and the number of transistor cycles come from the
environment (`LOOP_N`, `LOOP_TRANSISTOR_CYCLES`); CI runs N = 10, and the sweeps run N = 8 and 13 at every corner.
The settling run keeps the testbench's preset levels, and of the tap buffers and the LO stage's input load it keeps
only the paths from taps 0 and 6, the two taps that it drives.

`doc/plots/lock.png` shows both runs at tt from the rehearsal at a086390 (schematic and ring model). There the
transistor errors ran 23.1 to -22.8 ps at tt, 19.5 to -3.6 ps at ss_hot and 24.7 to -7.7 ps at ff_cold over the ten
cycles, and the model's settling runs locked after 22, 24 and 22 reference cycles near -10.7, -9.4 and -13.9 ps. At
tt the transistor errors still fall at cycle 10 where the model has turned (failure note on model agreement). At N = 8 and 13 the
sweeps record holds the same runs at every corner, and the long loop record holds 50 transistor cycles (1 µs) at 400
and 650 MHz at tt (design review, finding M6).

The blocks bench measures, at its corner, the ring's tuning near 400, 500 and 650 MHz, the sampler's slope, on-time
and transconductance, the pump's charge against phase offset and the filter, and fits the loop model (the guide Loop
model). The bandwidth and peaking rows come from the fitted linear loop, which the bench checks against a transient of
the behavioural loop with the Verilog-A oscillator and filter. The cold start runs the controller's RTL through
Verilator and d_cosim on the behavioural loop. The noise budget (the guide Noise budget) combines the ring's impulse
sensitivity from charge kicks with .noise of the gate at the cycle's bias points and of the other blocks, shaped by the
fitted loop. The ring's phase noise at 1 MHz is -100.0 dBc/Hz at tt, -102.9 dBc/Hz at ss_hot and -101.4 dBc/Hz at
ff_cold (blocks bench in the rehearsal at a086390, model estimate), against the -100 dBc/Hz of the jitter budget.
`doc/plots/phase_noise.png` shows it by source at tt from an earlier ring. At ff_cold some switches sit fully on with
picovolts across them at a bias point (the gate's evaluate foot, and in the buffer noise the LO stage's output NMOS),
where the kit's noise model gives their channel a negative density. The budget takes 4kT·gds for such a device there
from a second AC run at the same bias and prints a note naming the points.

The trim bench runs the controller's trim search at the bands nearest 400 and 650 MHz and measures the four LO gaps
at the final code, and the quadrature bench measures the untrimmed phases (section LO stage).

## Which cycles each bench reads

A ring run after fire, a restart or a vtune step runs slow for a revolution or two (0.4% in the second revolution
after fire at ss_hot), so each bench reads its figure where the ring has settled to the accuracy that the figure
needs, and prints the drift that remains (design review, findings V1, V2, Q1 and Q2).

| Bench | Cycles read | Settled when | Drift left |
|---|---|---|---|
| tuning | Mean period over the 3rd revolution after a restart, or the 2nd after a vtune step, checked against the next | within 0.1%; else that window alone is rerun over 4 revolutions | at most 740, 468 and 908 ppm at tt, ss_hot and ff_cold |
| quadrature | Mean LO phases over LO0 cycles 5 and 6 (counted from 0 after the 4th rise), checked against cycles 7 and 8, at 200 steps a cycle | within 0.05°; else rerun twice as long over twice the cycles | at most 0.032°, 0.021° and 0.041° |
| trim | Gaps in the two LO0 cycles before the last rise of each window (cycles 3 and 4 after fire) | printed, not gated | 0.78 and 0.18 ps (400 and 650 MHz) at tt, 0.25 and 0.08 ps at ss_hot, 3.43 and 0.38 ps at ff_cold |
| startup, fire | Pulses counted over every window after each launch | exactly one pulse in every window | |
| loop, presets | Mean period of the twelve taps over 5 ns windows from 4 ns after fire, at the whole-IP runs' 20 ps step; the check's three levels must bracket the target | two successive windows within 0.1% | printed with the windows read |
| loop, vtune | Whole-IP open runs, paused after each reference cycle from about 65 ns, frequency of two successive reference cycles | the two within 50 ppm (at most 9 cycles), one pulse in every revolution; secant to within 50 ppm of the target | 2 to 35 ppm after 3 to 4 runs |
| blocks, drawn loads, gain runs | Three cycles skipped after each step, then two 3-cycle means (10 ps steps) | within 50 ppm; else the run is rerun once at 5 ps steps, which must meet it | printed as `kv_drift_*_ppm` |

The drift figures come from `signoff sim` of each bench at each corner at 3ec071d (quadrature, trim), d4b609b
(tuning) and 81cbe37 (loop), schematic. The trim bench's gap at 400 MHz at ff_cold still moves 3.4 ps from cycle to cycle at its
25 ps time step (failure note "Ring runs read slow and noisy at their time step"), which finding V4 of the design
review takes up with the gap's margin.

## Pulse ring

Each pulse gate evaluates when its input rises and resets when the output of the gate three stages downstream rises.
The reset lasts until that output falls, so the gate's own pulse is a quarter period plus the reset path wide and
follows the band, vtune and the corner by itself. That width only has to lie between T/4 + 60 ps and 3T/4 - 60 ps,
and the reset has to end 60 ps before the gate's next input, because the LO phases are cut from ring edges by the LO
stage (section LO stage). The gate carries no trim. Its crit node holds the evaluate stack with a foot cut by the
reset, a regenerative pull-down, the fine tune (a low-threshold evaluate path through vtune and a PMOS on vtune that
opposes the evaluation, so vtune acts on both sides of 0.9 V), a 6 um precharge with one more on every bank bit
(about 0.31 um a unit, so that every bit weighs as its units), a keeper and the bank switches, drawn as wide fingers
per bit, in front of 2 by 5 um MIM units.

The tuning bench restarts the ring for every band under the idle hold, skips the first revolution, and measures one
period at vtune 0.5 V and 1.3 V inside that restart, and at 0.9 V on the bands whose guessed range may serve 400 to
650 MHz (band 0 always, band 63 only where the band guess puts it near the range). It measures both end bands and
every band that reaches 400 to 650 MHz at its corner, with a neighbour beyond each end of that set for the overlap. In the same windows it
reads every gate's width and the end of every gate's reset (its internal rst node), and every window must hold
exactly one pulse. These runs read no LO phase, so the LO stage stands in them as its input load, the start inverter
and the NAND inputs on each LO tap (`benches/decks/lo_load.cir`), as it does in the blocks bench's ring and sampler
runs, the noise budget's kick runs and the loop bench's settling run. In a copy of the tuning bench's widest deck at tt
from the CI rehearsal at f8d4500 (schematic, earlier gate), the load moved the median period by 150 ppm and took 16%
off the CPU time. The trim, quadrature, start-up and fire
benches and the loop bench's transistor runs carry the whole stage. All figures below are schematic, from the tuning
bench in the CI rehearsal at d10f86d.

| Figure | Target | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Top of the range, band 0 at 1.3 V | at least 895 MHz at ss_hot (drawn gate's ratio) | 1185.2 MHz | 919.2 MHz | 1617.0 MHz |
| Bottom of the range, band 63 at 0.5 V | at most 547 MHz at ff_cold (drawn gate's ratio) | 187.1 MHz | 123.7 MHz | 353.0 MHz |
| Least overlap of adjacent measured bands | at least 2% | 12.1% | 8.5% | 18.6% |
| Least fine-tune reach, bands that serve 400 to 650 MHz | at least 6% each way | 10.3% | 8.2% | 9.0% |
| Kv/f over 0.5 to 1.3 V at the bands nearest 400, 500 and 650 MHz | 0.15 to 0.45 per volt (architecture) | 0.35, 0.35, 0.32 | 0.36, 0.32, 0.23 | 0.30, 0.33, 0.35 |
| Least margin of the width above T/4 + 60 ps | at least 0 | 131.8 ps | 185.4 ps | 87.6 ps |
| Least margin of the width below 3T/4 - 60 ps | at least 0 | 355.2 ps | 339.8 ps | 377.2 ps |
| Least time beyond 60 ps from a reset's end to the next input | at least 0 | 162.5 ps | 121.4 ps | 204.1 ps |
| Windows with other than one pulse | 0 | 0 | 0 | 0 |
| Bands measured | | 39 | 33 | 41 |

One gate is drawn with its bank slice, its tap wire and its reset wire (layout guide). Its extracted crit carries
24.1 fF of wire against the 5 fF that the schematic estimates, and a tap 28.5 fF against 12 fF, so the extracted ring
runs 1.33 to 1.43 times slower than the schematic at band 0 (`make gate-ratio` at 5fee3e5). The rows
`ring_headroom_top` and `ring_headroom_bottom` hold the schematic to the range that this ratio asks for: at least 895
MHz at the top of ss_hot and at most 547 MHz at the bottom of ff_cold. The gate now meets both, with an evaluate stack
of 5.25 um, a 20 um output PMOS, a wider reset NOR and larger bank units (failure notes on the top at ss_hot and on
the bank's low bits).

The drawn wire also adds delay that vtune does not tune, so the light bands lose tuning gain: on the drawn loads at
ss_hot, Kv/f runs 0.10 to 0.20 per volt on bands 0 to 6 and 650 MHz lands on band 1 or 2 (settled ring runs of
the extracted gate, run once outside CI; failure note on the drawn gate's loads). The sampler therefore keeps
its transconductor on 2.4 times longer on bands 0 to 7 and 1.5 times longer on bands 8 to 15 (1.243 and 0.773 ns
against 0.528 ns at tt, schematic, a deck of the sampler alone at a086390), which it decodes from band bits 3 to 5. The drawn loads bench measures the loop with the extracted gate in the ring at 400, 500 and 650 MHz
at every corner (layout guide, section Loop on the drawn loads).

The start-up bench starts the ring from feedback mode at band 0 and then changes the band between 0 and 63 both ways
under the controller's shortest hold (40 ns from the new band to the release) and its longest (a restart, 140 ns),
each with a held fire from a flip-flop edge. Every start must hold exactly one pulse, nominal and with three mismatch
samples at every corner (finding L6). Every start gave exactly one pulse at tt, ss_hot and ff_cold, nominal and
in all three samples (start-up bench in the rehearsal at d10f86d, schematic). The launch at band 63 now lasts about a
nanosecond, so ngspice takes steps of at most 20 ps for 3 ns after each fire edge (marks every 50 ps, which give
steps of 5 to 20 ps), where steps of 0.25 ns lost a
launch in a mismatch sample at ff_cold (failure note "Start-up bench lost a slow launch to its long steps at
ff_cold"), and up to 1 ns while the ring is held idle. Released from
feedback mode without the idle hold, the earlier gate ran two pulses at every corner, which is the hazard the hold
removes (`make startup-hazard`, not run on the present gate). Feedback mode alone does not stop a running pulse
(failure note "Feedback mode does not stop a running pulse"). The planted fault
`tests/faults/fire_latch_wrong_tap.patch` sets the fire latch from tap 11 in place of tap 0, so the fire pulse stays
open for most of a revolution. On a patched copy the fire bench (one start at band 63 from feedback mode) ran 2 pulses
at tt (`signoff sim` on the gate of c92d657), and the faults check, which expects its row to fail, caught it in the
rehearsal at d10f86d. The fire device is 2 um, since at 1.5 um the planted fault ran only one pulse on the larger
bank (failure note "Fire launch slowed by the larger bank").

## LO stage

Each LO phase rises with its tap's rising edge and falls with the next LO tap's rising edge, less a trimmed gap:
LO_i = tap(3i) and not tap(3i+3). The edge on lo_tap(i+1) ends LO_i through one NAND and starts LO_i+1 through a
start inverter and the other NAND, so the gap is the start inverter's delay less what the trim adds to the node that
ends LO_i. Six binary PMOS gate capacitors on that node slow only the edge that ends LO_i, so a higher code gives a
shorter gap (about 0.6 to 1.0 ps a code). The quarter period comes from three matched ring stages, and the gap from a
delay difference inside one buffer block, so neither the band nor the gate's width or mismatch reaches it. Every tap
inverter is equal (N 4 um, P 1 um), so each ring node carries the same load. This stage is a change from the source
oscillator besides the two that the specification names (design review, ring and LO part).

The controller's trim search starts at code 0 and keeps each bit unless gap_short is seen, so the shortest of the four
gaps ends just above the detector's threshold. The trim bench runs that search at the bands nearest 400 and 650 MHz
and measures all four gaps at the final code. The quadrature bench measures the untrimmed phases at code 0 in the band
nearest 500 MHz, with 20 mismatch samples, and prints the ring's own share from taps 0, 3, 6 and 9 beside the LO's.

| LO stage figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Gaps after the search, 400 MHz | 10 to 50 ps | 19.1 to 20.0 ps, code 47 | 13.0 to 13.5 ps, code 55 | 21.7 to 24.7 ps, code 42 |
| Gaps after the search, 650 MHz | 10 to 50 ps | 17.3 to 17.5 ps, code 49 | 13.1 to 13.3 ps, code 59 | 19.0 to 19.8 ps, code 44 |
| Mean trim step | at most 4 ps | 0.79 ps | 0.99 ps | 0.70 ps |
| Untrimmed quadrature error, 20 samples | at most 2° | 1.714° | 1.997° | 1.547° |
| The ring's own share, taps 0, 3, 6 and 9 | | 1.293° | 1.651° | 1.314° |

The figures come from the trim and quadrature benches in the CI rehearsal at d10f86d (schematic). The ring's own
taps set most of the quadrature error. The bench reads the phases over LO0 cycles 5 and 6 against 7 and 8 (section
Which cycles each bench reads): the second cycle still ran 0.5% slow from the idle state and put up to 0.7° of
start-up into them (failure note "Quadrature over 2 degrees on the gate with every bank bit precharged"). At ss_hot
the gap detector trips at about 13 ps, below the 15 to 25 ps that the plan gives its threshold, so the trimmed gaps
there sit near 13 ps, inside the window. At code 0 the gap is
about 52 ps at tt, 64 ps at ss_hot and 43 ps at ff_cold, and at code 63 about 4 to 6 ps (`benches/buffers.sp` with
ideal tap ramps at 500 MHz). In that deck the edge mismatch sigma at ss_hot is 1.44 ps on the rising and 1.08 ps on
the falling edge of an LO phase, and the four gaps of one chip lay within 6.0 ps of each other over 20 samples.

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
| `make sweeps` | Runs the trim search with mismatch samples, the trim tracking, the handover from a held 0 V and the loop bench at 400 and 650 MHz (N = 8 and 13) at every corner (`sweeps/padpulsering_sweeps.toml`), and records the results in `doc/sweeps.md` whether they pass or not, with each loop run's transistor and model errors cycle by cycle |
| `make loop-long` | Runs the loop bench at tt with 50 transistor cycles (1 µs) at 400 MHz and then at 650 MHz, and records both runs' figures and cycle-by-cycle errors in `doc/loop_long.md` whether they pass or not |
| `make calibrate` | Runs the fixed calibration deck (`benches/decks/calibration.cir`, the pulse ring with its LO stage at tt for 150 ns) in one thread and writes its CPU seconds to `build/calibration_cpu_s.txt`, the unit of CI's CPU report |
| `make gate-ratio` | Draws one pulse gate, checks it with Magic DRC, the kit's KLayout deck and netgen LVS, extracts it and measures the ratio of its extracted to its schematic period at tt, ss_hot and ff_cold (the layout guide) |
| `make timing` | Synthesises the controller with yosys and times the unplaced netlist with OpenSTA and ideal clocks at ss_100C_1v60 and ff_n40C_1v95, setup, hold, half-cycle paths and each flip-flop's reset source, into `build/timing_unplaced/report.txt` (the controller guide, section Static timing, unplaced) |

Each make target installs the Python packages it needs. `bash .ci/run` checks the tools, runs `make test`, and
prints the CPU time of each bench and of the whole run. `make test` lets signoff run four benches at a time (`JOBS`).
`.ci/run` first times a fixed calibration deck (`make calibrate`) and prints every CPU figure also in units of that
deck's CPU time, since CPU time on this machine moves by a factor of four or more with its load and its host. The
rehearsal at 1452b42 on a fresh clone with an empty HOME ended in `SIGNOFF OPEN` (spec 45 of 49 items, faults 3 of
3, pytest 548 passed) after 38.6 minutes on 8 cores and spent 161.1 CPU-minutes, 104.0 units of a 92.9 CPU-second
calibration run: loop 36.2, blocks 17.7, drawn loads 15.5, quadrature 13.1, tuning 10.0, trim 3.3, start-up 3.1,
loop fit 1.8, logic and reset 0.9, fire 0.1. That is over the 150 CPU-minutes that CI may spend; the rehearsal at
a086390 spent 128.2 units as 115.8 CPU-minutes on a host that ran the calibration deck in 54.2 s, so the budget holds
only on the faster host (`signoff/pending`, row ci_cpu_budget). The failure note "CI past its CPU budget" says where
the time went and what each cut saved.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`. `pulse_ring` and `padpulsering` (the top level) only
instantiate the leaf blocks.

| Block | Ports | Function |
|---|---|---|
| pulse_gate | in out crit reset fire fb fb_b idle vtune band_b[5:0] | Self-resetting gate: evaluate stack with a foot cut by the reset, regenerative pull-down, fine tune by a low-threshold path and an opposing PMOS on vtune, precharge (with one more on every bank bit) and keeper, reset NOR of a downstream gate's output and idle, feedback transmission gate, PMOS-switched MIM bank slice |
| pulse_ring | tap[11:0] vtune band[5:0] fb fb_b idle_b fire | Twelve gates in a loop, each reset by the output of the gate three stages on. A fire latch closed by tap 0 lets a held fire launch one pulse. Band drivers sized with each bit's weight, and the idle driver |
| tap_buffers | tap[11:0] → lo_tap[3:0] sample_out div_out | Equal tap inverter on every stage (N 4 um, P 1 um, sized for matching), sampler, divider and dummy buffers on taps 0, 6, 3 and 9 |
| lo_buffers | lo_tap[3:0] trim[5:0] → lo[3:0] | Non-overlap stage: LO_i = tap(3i) and not tap(3i+3), with the trim on the skew between the edge that ends LO_i and the one that starts LO_i+1, output stages for 100 fF each |
| gap_detector | lo[3:0] → gap_short | Four arbiters on the adjacent phase pairs, ORed |
| ref_buffer | ref_in → ref_clk sample_clk | Squares the reference, separate output branches |
| sspd | sample_out sample_clk en band[5:3] ibias → icp | Sampler with dummy, degenerated transconductor switched on for τ, which is 2.4 times longer on bands 0 to 7 and 1.5 times on bands 8 to 15 |
| loop_filter | vtune preset vpreset | 22 kΩ (res_high_po) in series with 20 pF, 0.8 pF across (MIM), and the preset switch. Drive vpreset at 0.9 V, the centre of the fine tune, from a low-impedance source; the band search judges each band at that level (the blocks bench drives it from an ideal 0.9 V source) |
| tspc_divider | div_out n[3:0] en → div_clk | TSPC divider, N from 8 to 13, held in reset while en is low |
| pfd | ref_clk div_clk → up dn | Two sky130_fd_sc_hd flip-flops with a delayed reset |
| charge_pump | up dn en dz_en ibias → vtune pump_pulse | 20 µA pump, dead zone on the difference pulses, pump_pulse high while either switch is on |
| bias | en → ib_cp ib_gm | res_high_po reference mirrored to 10 µA lines |
| controller | ref_clk rst_n div_clk gap_short pump_pulse lo[3:0] bus → band trim fb fire preset fll_en dz_en sspd_en n flags | SystemVerilog in `rtl/`: start-up, band search, helper handover, trim, lock and registers (the guide Controller) |

The ring is started in this order: feedback mode (fb high), idle (idle_b low), feedback off, idle off, then fire. The
idle input holds every gate's reset on, so crit parks at the rail and the evaluate foot is cut, and no gate can fire by
itself when feedback mode ends. Feedback mode alone does not stop a pulse that is already running, so a restart must
pass through the idle hold. Fire reaches gate 0 through a latch that tap 0 closes, so fire may stay high for as long
as you like and launches exactly one pulse. It must go low before the next launch. Change the band bits only while
idle holds the ring, then release idle and fire again.

Each gate starts its reset when the output of the gate three stages on rises and ends it when that output falls. The
gate's own pulse is therefore a quarter period plus the reset path (a NOR, the precharge and the output's fall) wide,
and it follows the band, vtune and the corner by itself. The LO phases do not take that width: the LO stage cuts each
phase from two ring edges (section LO stage), and the trim acts there.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit per block |
| rtl | The controller in SystemVerilog, one module a file |
| tb | The controller's Icarus reset test and Verilator logic bench, with their runners |
| benches | Command benches (`tuning.py`, `startup.py`, `fire.py`, `trim.py`, `tracking.py`, `quadrature.py`, `loop.py`, `blocks.py`, `loop_fit.py`, `drawn_loads.py`, `gate_ratio.py`), their decks in `benches/decks`, the measurement code (`measure.py`, `ring_timing.py`, `lo_timing.py`), and block decks used during design |
| model | Verilog-A oscillator and filter, the linear loop, the behavioural loop and cold start, the noise budget |
| signoff | The configuration, the locked limits and the pending list |
| sweeps | The configuration of the sweeps that run outside CI |
| scripts | Plots, the CPU report of CI and the sweeps record |
| layout | The script that draws one pulse gate, its LVS and its plot, the first part of the ring's layout script |
| doc | Design review, guides to the model, noise budget, controller and layout, failure notes, the sweeps record and plots |
| tests | Tests of the measurement code, with cases/ and faults/ |

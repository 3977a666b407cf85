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
| Lowest band frequency | at most 400 MHz | 295.6 MHz | 205 MHz | 447 MHz (missed) | tuning bench, schematic |
| Highest band frequency | at least 650 MHz | 846.5 MHz | 621 MHz (missed) | 1158 MHz | tuning bench, schematic |
| Least band overlap | at least 2% | 0.03% (missed) | 0.07% (missed) | 0.18% (missed) | tuning bench, schematic |
| Closed loop locked at 500 MHz in 1 µs | 1 | 1 (2.6 ps spread, -8.7 ppm) | 1 (1.5 ps, 8.9 ppm) | 1 (1.7 ps, 1.7 ppm) | loop bench, schematic |
| Reference spur | at most -32 dBc | -58.2 dBc | -53.3 dBc | -61.8 dBc | loop bench, schematic |
| Power of the analog blocks | at most 14 mW at tt | 7.32 mW | 6.18 mW | 8.86 mW | loop bench, schematic |
| Pulses after start-up (own row) | exactly 1 | 1 | 1 | 1 | startup bench, schematic, also 3 mismatch samples at each corner |
| Closed-loop bandwidth at 400 MHz | 1 to 4 MHz | 2.18 MHz | 3.43 MHz | not measured (no band reaches 400 MHz) | blocks bench, model fitted to schematic blocks |
| Closed-loop bandwidth at 500 MHz | 1 to 4 MHz | 2.94 MHz | 1.64 MHz | 3.32 MHz | blocks bench, model fitted to schematic blocks |
| Closed-loop bandwidth at 650 MHz | 1 to 4 MHz | 1.52 MHz | not measured (no band reaches 650 MHz) | 3.89 MHz | blocks bench, model fitted to schematic blocks |
| Closed-loop peaking at 400 MHz | at most 3 dB | 1.22 dB | 0.92 dB | not measured | blocks bench, model fitted to schematic blocks |
| Closed-loop peaking at 500 MHz | at most 3 dB | 1.05 dB | 1.22 dB | 1.19 dB | blocks bench, model fitted to schematic blocks |
| Closed-loop peaking at 650 MHz | at most 3 dB | 1.51 dB | not measured | 1.11 dB | blocks bench, model fitted to schematic blocks |

The other rows of the specification (LO gaps after trim, quadrature, cold start, jitter, model agreement, and the
logic and flow rows) need the controller, the noise budget or the trim and quadrature benches, and are not built yet.
The guide Loop model describes the blocks bench, which measures the blocks at each corner, fits the loop model and prints the
bandwidth and peaking rows.

The loop bench starts the transistor loop 25 ps from the reference edge at the sampler (24.9 ps at tt, 23.8 ps at
ss_hot, 23.1 ps at ff_cold) and runs it for 1 µs. It is declared locked when the LO0 frequency over the last ten
reference cycles is within 100 ppm of 500 MHz and the last ten sampled errors lie within 3 ps of each other. The
sampled error settles at -9 ps (tt), 11 ps (ss_hot) and 3 ps (ff_cold) from the mid-rail crossing, the offset of the
sampler at each corner. Each closed-loop run took 18 to 25 minutes of CPU time (1243 s at tt, 1051 s at ss_hot,
1508 s at ff_cold). The loop, spur and power figures are from the loop bench run with the filter at 50 kΩ, 13 pF and
0.52 pF; the spur figures were computed again from those runs' waveforms after the spur fit was corrected at half the
LO frequency. The tuning figures at tt come from the last rehearsal of `.ci/run` (the committed design),
those at ss_hot and ff_cold and the start-up figures from bench runs after the last change to the ring and its
buffers.
`doc/plots/lock.png` shows the tt run, and `doc/plots/tuning.png` the bands at tt.

The controller is not built yet, so the loop bench holds the control inputs
(band, trim, N, feedback, idle, fire, preset, helper and sampler enables) at preset levels from the testbench, each
through 200 Ω, and steps fire, idle, the helper enable and the preset switch once at the start. Items not met or not
built are listed in `signoff/pending`, which CI prints.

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
| pulse_gate | in out crit fire fb fb_b idle vtune band_b[5:0] trim[5:0] | Self-resetting gate: evaluate stack with a foot cut by the reset, regenerative pull-down, fine-tune path, reset chain with trim capacitors, feedback transmission gate, PMOS-switched MIM bank slice |
| pulse_ring | tap[11:0] vtune band[5:0] trim[5:0] fb fb_b idle_b fire | Twelve gates in a loop, fire one-shot into gate 0, band and idle drivers |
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
itself when feedback mode ends.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit per block |
| benches | Command benches (`tuning.py`, `startup.py`, `loop.py`), their decks in `benches/decks`, the measurement code `measure.py`, and block decks used during design |
| model | Behavioural blocks with the transistor blocks' ports, and the behavioural loop deck |
| signoff | The configuration, the locked limits and the pending list |
| doc | Design review, failure notes and plots |
| tests | Tests of the measurement code |

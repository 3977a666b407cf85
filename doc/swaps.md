# From the behavioural loop to the transistor loop

`model/swap.py` builds the 500 MHz loop (N = 10, 50 MHz reference) with the blocks you name on transistors and the
rest behavioural, runs it in ngspice and tells you whether it locked. Use it to bring the transistor blocks into the
loop one at a time: when a swap breaks lock, the block you just swapped, or the way the loop starts with it, is the
cause.

## What it does

1. It writes a deck from the kit's models for the corner you ask for (tt, ss_hot or ff_cold, from `$PDK_ROOT`), the
   transistor blocks from `cells/`, the kit's standard cells when the pfd is on transistors, and `model/blocks.spice`
   for the rest. Ports are tied by name, read from each subcircuit, so a block that gains a port (the pfd's `en`) needs
   no change to the deck as long as the port's name is known.
2. It starts the loop the way `model/loop_behavioural.sp` does: band 22 with vtune preset for 500 MHz (band 26,
   trim 28 and vtune 0.922 V when the ring is on transistors), the filter held at the preset until 39 ns, and the
   first sample at 40 ns.
3. It runs short decks up to 43 ns and moves the fire time, by secant steps, until the first sample sees
   sample_out 25 ps late (within 1 ps). With the ring on transistors it first corrects vtune from the LO0
   frequency. From the last start run it enables the divider, pfd and pump together so that the first divider edge
   comes 0.2 ns to one ring period after the first reference edge, which is inside the pump's dead zone.
4. It runs the closed loop and reports, from the waveforms, the sampled error at every reference edge (sample_out
   rising minus sample_clk rising, both at mid-rail), the LO0 frequency over the last ten reference cycles, and the
   lock decision of `benches/measure.py` with its defaults (frequency within 100 ppm and the last ten errors within
   3 ps of each other).

Each ngspice run uses one thread and its own folder with a `.spiceinit`.

## How to run it

```
python3 model/swap.py --corner tt --transistor sspd,charge_pump --stop 0.6u --out /tmp/swap_x
```

`--transistor` takes a comma-separated list of pulse_ring, tap_buffers, lo_buffers, gap_detector, ref_buffer, sspd,
loop_filter, tspc_divider, pfd, charge_pump and bias, or `none` or `all`. `--band` and `--vtune` override the preset.
The script prints each start run, the per-cycle errors and a summary; the run folder keeps the decks, logs, the
waveforms (`closed/loop.dat`), `phase_error.txt` and `summary.txt`.

## Runs at tt

| Blocks on transistors | First error (ps) | Final error (ps) | Spread, last 10 (ps) | Frequency error (ppm) | Locked | CPU s, closed loop | CPU s, start runs | swap.py |
|---|---|---|---|---|---|---|---|---|
| none (all behavioural) | 25.04 | -4.00 | 0.50 | 2.9 | yes | 81 | 5 | c |
| ref_buffer | 25.33 | -4.73 | 0.44 | 3.2 | yes | 117 | 15 | a |
| loop_filter | 25.39 | -4.23 | 1.24 | 8.0 | yes | 103 | 8 | b |
| bias | 25.04 | -3.99 | 0.48 | 2.9 | yes | 129 | 8 | a |
| charge_pump | 25.04 | -4.01 | 0.49 | 2.8 | yes | 149 | 11 | a |
| pfd, cell before its `en` port | 25.04 | -1.04 | 13.57 | -81.6 | no | 219 | 11 | b |
| pfd | 25.03 | -4.01 | 0.48 | 2.8 | yes | 166 | 12 | c |
| tspc_divider | 25.04 | -4.01 | 0.49 | 3.0 | yes | 290 | 16 | c |
| sspd | 24.86 | -11.57 | 2.26 | -12.2 | yes | 220 | 12 | c |
| tap_buffers, lo_buffers, gap_detector | 24.99 | -0.81 | 0.33 | -2.9 | yes | 274 | 48 | d |
| helper side: ref_buffer, pfd, tspc_divider, charge_pump, bias | 25.36 | -4.84 | 0.70 | 3.3 | yes | 565 | 72 | final |
| helper side, sspd, loop_filter | 25.46 | -17.50 | 2.44 | -13.5 | yes | 760 | 121 | final |

All rows are schematic simulations at tt with 0.6 us of simulated time, the ring and everything not listed behavioural,
and the loop filter at 40 kohm and 0.65 pF.

After the filter moved to 50 kohm and 0.52 pF, two rows were run again with the final version and 1 us of
simulated time, also schematic simulations at tt; the other rows were not rerun.

| Blocks on transistors | First error (ps) | Final error (ps) | Spread, last 10 (ps) | Frequency error (ppm) | Locked | CPU s, closed loop | CPU s, start runs |
|---|---|---|---|---|---|---|---|
| none (all behavioural) | 25.04 | -1.39 | 0.52 | -3.1 | yes | 174 | 7 |
| loop_filter | 25.49 | -1.51 | 0.56 | -3.3 | yes | 197 | 8 |

The first error is the sampled error at the first reference edge, the final error the one at the last (580 ns;
980 ns in the second table), the spread that of the last ten errors, and the frequency error that of LO0 over the
last ten reference cycles against 500 MHz. CPU seconds are user plus system time of ngspice on a shared machine, so they compare only roughly.

The script changed while these runs were made, as the failures below were found. The last column says which version
ran:

- final: the committed `swap.py`.
- a: the KLU solver, the pump on from the start and the divider enabled on its own, the sampler turned on at 39 ns,
  start runs to 41 ns.
- b: the default solver, the divider enabled on its own and the pump 0.5 ns after the first divider edge, the sampler
  turned on at 39 ns, start runs to 41 ns.
- c: one enable for divider, pfd and pump as in the final version, the sampler turned on at 39 ns, start runs to
  41 ns.
- d: as final, but the sampler on from the operating point and the fire time corrected by whole steps.

All of them reached the first error within 1 ps of 25 ps in one or two start runs, where the old and the new fire
correction take the same step. In the rows with the behavioural sampler and pfd, the other differences act on
nothing before the first sample. The sspd row turned its kit sampler on 1 ns before the first sample rather than at
1 ns. None of these rows was rerun with the final version.

## What went wrong on the way, and the fixes

- **loop_filter, first try: no result.** With the KLU solver the time step collapsed to about 1e-17 s at the first
  sample, where the kit's loop filter meets the behavioural sampler's 1 nF hold node; sample_out went wrong and the
  waveform file held repeated time points. The deck now keeps ngspice's default sparse solver, and the run locks.
- **pfd: not locked in 0.6 us.** In the pfd as it was then, both flip-flops came out of the operating point with up
  high. With the pump on from the start (version a, stopped early) it drove 20 uA against the preset from time zero.
  With the pump turned on 0.5 ns after the first divider edge (version b) it still drove up for about 1 ns once on,
  and the sampled error fell from 25 ps to -102 ps and was still recovering at 0.6 us (row "pfd, cell before its
  `en` port"). The pfd has since gained an `en` port that holds both flip-flops in reset while the helper is off;
  `swap.py` ties it to the one helper enable of the divider, pfd and pump, as the top level does, and the pfd row
  locks. The behavioural pfd has since gained the same `en` port; none of the runs above used that version.
- **tap_buffers, lo_buffers and gap_detector: no start.** The kit's tap buffers delay div_out by about 0.3 ns more
  than the behavioural ones, so the div_out edge that the helper enable is placed from fell after the end of the
  start runs at 41 ns. The start runs now end at 43 ns.
- **all blocks but the ring: the start did not settle.** Moving the fire time by a step moved the first sampled
  edge by only about a quarter of that step, so five start runs brought the first error from 69 ps only to 42 ps.
  The kit's sampler loads sample_out while it tracks, which is all the time before the first reference edge (the
  sampled buffer peaks at 1.14 V instead of 1.82 V), and it stops loading when it opens part-way up the first
  sampled edge; see also "Sampler loads its own buffer" in doc/failures. The fire correction is now a secant
  step, and the ring frequency is read from LO0, since sample_out read 504.8 MHz with LO0 at 500.0 MHz. With both,
  the four start runs went 69, 56, 22 and 24.9 ps. The sampler is also turned on at 1 ns now, as the behavioural
  deck keeps it on; that alone changed nothing here, and turning it on in the operating point stopped the time step
  at the very start ("Timestep too small" on the behavioural ring's tap 11).

The behavioural blocks in `model/blocks.spice` needed no change for any of these. The `en` port of the behavioural
pfd was added afterwards, to keep its ports equal to the transistor pfd's.

## What was not run

- The cumulative step with every block but the ring on transistors (tap_buffers, lo_buffers and gap_detector added
  to the row above): only its start runs were made; they settled at 24.9 ps with the secant fix above. Its closed
  loop was not run, so whether it locks is not known from this page.
- Any run with the ring on transistors, alone or in the whole loop. The ring presets in `swap.py` (band 26, trim 28,
  vtune 0.922 V and the vtune correction from the LO0 frequency) have not been exercised. The whole transistor loop
  is the `loop` bench run through `signoff`.
- The ss_hot and ff_cold corners. The script builds their model headers, but no run was made there.
- Reruns of the rows marked a, b and c with the final version of the script.
- Runs longer than 0.6 us. The rows with the kit's sampler (sspd, and the helper side with sspd and loop_filter)
  lock by the decision's limits, but their error was still moving by 0.2 to 0.3 ps a cycle at 0.6 us, so where it
  settles was not measured.

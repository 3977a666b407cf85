# Controller

The controller is synthesisable SystemVerilog in `rtl/`, with `controller` as its top module. It starts the pulse ring, finds the band, hands the loop from the frequency helper to the sampler, trims the gap between the LO phases and watches the lock. Everything runs on the rising edge of the 50 MHz reference except the divided-cycle counter and the pump-pulse counter, which run on div_clk and pump_pulse, and the first flip-flop that reads the divided count, which samples on the falling reference edge (section Clock domains). All times below are in reference cycles of 20 ns.

## Modules

| Module | Function |
|---|---|
| controller | Top level: synchronisers, register block, sequencer and trim |
| sequencer | Start-up, band search, helper, handover, lock and no_band |
| trim_search | The trim rule: search during the lock declaration, tracking while locked |
| register_block | Bus registers and flags |
| divided_counter | Gray counter in its own clock domain with its own reset release, used for div_clk and for pump pulses |
| synchroniser | Two-flop synchroniser |
| reset_synchroniser | Asserts at once and releases on the second reference edge |
| gray_decoder | Gray to binary |

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| ref_clk | input | 1 | 50 MHz reference from ref_buffer |
| rst_n | input | 1 | Asynchronous reset, active low |
| div_clk | input | 1 | Divided ring clock from tspc_divider |
| gap_short | input | 1 | Gap detector output, synchronised inside |
| lo | input | 4 | The four LO phases, synchronised inside |
| pump_pulse | input | 1 | The charge pump's difference pulse after its dead zone (see Lock) |
| bus_address, bus_write_data, bus_write | input | 3, 8, 1 | Register writes on the rising reference edge |
| bus_read_data | output | 8 | Register read, combinational from bus_address |
| band, trim, n | output | 6, 6, 4 | Band, trim and divide codes |
| fb, fb_b, idle_b, fire | output | 1 each | Ring start-up controls |
| preset, fll_en, dz_en, sspd_en, bias_en | output | 1 each | Loop controls |
| locked, no_band | output | 1 each | Flags, also in the status register |

Every control output comes from a flip-flop, one cycle after the state that sets it. band comes from a flip-flop of the sequencer in both modes, and trim from a flip-flop through a multiplexer that manual mode switches.

## States

The state register (address 5) holds the state in bits 3 to 0.

| Code | State | fb | idle_b | fire | preset | fll_en | dz_en, sspd_en | Duration |
|---|---|---|---|---|---|---|---|---|
| 0 | off | 1 | 1 | 0 | 1 | 0 | 0 | while enable is low |
| 1 | feedback | 1 | 1 | 0 | 1 | 0 | 0 | 4 |
| 2 | idle | 1 | 0 | 0 | 1 | 0 | 0 | 2 |
| 3 | release | 0 | 0 | 0 | 1 | 0 | 0 | 8 |
| 4 | arm | 0 | 1 | 0 | 1 | 0 | 0 | 1 |
| 5 | fire | 0 | 1 | 1 | 1 | 1 | 0 | 1 |
| 6 | search | 0 | 1 | 1 | 1 | 1 | 0 | 20 or 68 a bit |
| 7 | neighbour | 0 | 1 | 1 | 1 | 1 | 0 | 20 or 68 |
| 8 | preset | 0 | 1 | 1 | 1 | 1 | 0 | 4 |
| 9 | helper | 0 | 1 | 1 | 0 | 1 | 0 | windows of 32, at most eight |
| 10 | declare | 0 | 1 | 1 | 0 | 1 | 1 | two windows of 32 |
| 11 | locked | 0 | 1 | 1 | 0 | 1 | 1 | until a wrong count |
| 12 | no band | 1 | 1 | 0 | 1 | 0 | 0 | until restart, a new N or disable |
| 13 | hold | 0 | 0 | 0 | 1 | 0 | 0 | 3 |

fb_b is always the inverse of fb, and bias_en is high in every state but off and no band. fire is a level held from the fire state on, because the ring's fire latch launches one pulse on each rising edge of fire. fll_en rises with fire because it also enables the divider that the search counts, and the preset switch holds vtune at v_preset until the helper state. The hold state and the arm and fire states after it restart the ring at a new band, as the next section describes.

### Start-up

You start the controller by writing enable. It holds feedback mode, adds idle, releases feedback, releases idle and fires. The first band (code 32, or the manual band) is set in the second cycle of the release state, while idle still holds the ring. From the search state to the locked state it watches two things. When opposite LO phases (lo0 with lo2, or lo1 with lo3) are high together at a reference edge, it sets pulses_wrong and returns to the feedback state. When the divided count does not change for 16 cycles, it returns to the feedback state too.

### Band changes

A bank unit that is switched onto crit while the ring runs keeps a stale voltage and can launch a second pulse. The controller therefore changes the band bits only under the idle hold, which holds every gate's reset on so that crit and the whole bank are precharged, and then fires the ring again. Every band change after the start-up (a step of the band search, the neighbouring window and the return from it, a one-code move of the helper, a new search, and a manual band write) runs the same sequence.

| Step | State | idle_b | fire | fll_en | Reference cycles |
|---|---|---|---|---|---|
| Idle hold on, fire low | hold | 0 | 0 | 0 | 1 |
| Band bits change | hold | 0 | 0 | 0 | 2 |
| Idle released, fire still low | arm | 1 | 0 | 0 | 1 |
| Fire, the latch launches one pulse | fire | 1 | 1 | 1 | 1 |
| Ring and divider restart before the count window | search, neighbour or preset | 1 | 1 | 1 | 4 |

The table gives the outputs, which follow the state by one cycle. The band bits thus change one cycle after idle_b falls and two cycles before it rises, and fire stays low through the whole hold. The restart takes 5 cycles from the decision to the rising edge of fire. A count window opens 4 cycles after that edge. The count that it starts from was sampled on the falling reference edge 1.5 cycles after that edge and reached the sequencer through the synchroniser and the decoded-count register (section Clock domains). The count at the window's end is sampled in the same way, so the window counts the divided edges of 16 or 64 whole cycles of the restarted ring. The helper's windows open after the 4 cycles of preset in the same way. fll_en falls during the hold because the divider has nothing to count while the ring is held.

### Band search

The search is a successive approximation over the six band bits from bit 5 down, with vtune held at v_preset. A higher band code is a slower ring. Each trial code after the first is set by a band change. For each bit the controller then waits 4 cycles and counts divided cycles over 16 cycles. When the count lies within 3 of 16, the same window grows to 64 cycles and is judged against 64. A count above the target means the ring is too fast, so the bit is kept. The controller then changes to the code beside the last trial, on the side of the target, counts one more window there, and keeps whichever of the two counts lies nearer its target. Keeping the last trial takes one more band change. On a tie it keeps the successive approximation's result. The divided count is Gray code in the div_clk domain; section Clock domains says how the reference domain reads it.

### Helper and handover

After 4 cycles of preset the helper runs, and the controller counts windows of 32 cycles from that moment. Two successive windows with a count of exactly 32 switch dz_en and sspd_en on. The band is out of reach after four windows in a row without a count of exactly 32, or when the eighth window ends without a handover. The controller then moves one code towards the target through a band change, and presets again. The move goes up, to a slower code, when the last window that missed 32 counted above 32. It raises no_band and stops instead when that move would leave the bank (slower than code 63 or faster than code 0), when it would move back to the code it came from, or in manual mode.

The limit of eight windows ends the case of a band just beyond the fine-tune reach. There the helper holds the ring about 2% from the target, and its windows alternate between 32 and a count one off, so that neither two exact windows nor four misses in a row ever come. Eight windows (256 cycles) cover the helper acquisition of 150 cycles, two exact windows included, that the plan's lock-time table gives at the lowest loop gain, with three windows to spare. The count of windows starts again at every preset and at every return from the declare or locked state, so a reacquisition has the same limit.

### Lock

After the handover two windows of 32 with a count of exactly 32, with the trim search finished, declare locked. In the declare and locked states a window with any other count, or any pump pulse, is a wrong count. It clears locked, switches dz_en and sspd_en off and returns to the helper state, which reacquires without a preset.

The controller can't see the pump current, so the charge pump must bring out its difference pulse after the dead zone as pump_pulse. The controller counts these pulses in a 3-bit Gray counter clocked by the pulse itself and reads the count through a synchroniser, so a pulse shorter than a reference cycle is never missed. The first two pulses after a reset, which release the counter's own reset, count as well. Pulses in the first 4 cycles after the handover are ignored, since they may belong to the helper's last cycles with the dead zone off. The `charge_pump` cell brings it out, and the top cell `padpulsering` passes it to the controller's pin.

Every wrong count after the handover counts as a failed reacquisition. The third restarts the band search, or raises no_band at code 0 or 63 or in manual mode. A second band search ended this way raises no_band. Both counts clear after 4096 cycles (82 µs) in the locked state. A new valid N restarts the band search at once, and a restart write or a new N clears no_band.

### Trim

The trim rule sits in `trim_search` alone. The search starts at the handover from code 0. For bit 5 down to 0 it applies code | (1 << bit), and keeps the bit unless the synchronised gap_short was high in the 8 cycles that follow. Since the synchroniser delays gap_short by two cycles, each step lasts 10 cycles, and the two samples at the start of a step, which still show the previous code, are not read. The search takes 60 cycles, inside the 64 of the lock declaration.

While locked, the rule looks at gap_short over windows of 64 cycles (the first two samples again unread). After a window with gap_short seen it moves the trim down one code. After a window without it, it tries one code up for one window and goes back if gap_short is seen there. The trim therefore alternates between the last code without a short gap and the one above it.

## Registers

The register block has a 3-bit address and 8-bit data, in the ref_clk domain.

| Address | Name | Bits | Reset | Description |
|---|---|---|---|---|
| 0 | ctrl | 0 enable, 1 restart, 2 manual | 0 | restart is a one-cycle pulse and reads 0; manual takes band and trim from addresses 2 and 3 and skips the search |
| 1 | divide | 3 to 0 | 10 | N. A write outside 8 to 13 changes nothing and sets bad_n |
| 2 | band | 5 to 0 | 0 | Writes the manual band; reads the band in use. In manual mode the ring takes a new band through a band change, at the next start-up or at once while it runs |
| 3 | trim | 5 to 0 | 0 | Writes the manual trim; reads the trim in use |
| 4 | status | 0 locked, 1 lost, 2 no_band, 3 pulses_wrong, 4 bad_n | 0 | lost, pulses_wrong and bad_n stay set until you write a one to their bit; a valid N also clears bad_n |
| 5 | state | 3 to 0 state, 5 to 4 failed reacquisitions, 7 to 6 band searches ended by failures | 0 | The state has its own register |
| 6 | count | 7 to 0 | 0 | The last divided count of a finished window |
| 7 | | | 0 | Reads 0 |

## Clock domains

The controller has three clocks: ref_clk (50 MHz), div_clk (the divided ring, up to about 170 MHz during the search at ff_cold) and pump_pulse (the charge pump's difference pulse, at most one a reference cycle). rst_n is asynchronous to all three. Inside the controller no signal goes from ref_clk into div_clk or pump_pulse: the two counters take only their clock and rst_n. This table lists every crossing.

| Signal | From | To | Bits | Synchroniser |
|---|---|---|---|---|
| rst_n, its release | pin | ref_clk, rising edge | 1 | `reset_synchroniser`: asserts at once, releases on the second rising edge (rst_sync_n) |
| rst_sync_n | ref_clk, rising edge | ref_clk, falling-edge flip-flops | 1 | one rising-edge flip-flop (rst_fall_n), released one rising edge later, half a cycle from the falling edges |
| rst_n, its release | pin | div_clk | 1 | the two release flip-flops in `divided_counter`: assert at once, release the counter on the second div_clk edge |
| rst_n, its release | pin | pump_pulse | 1 | the same in the pump counter, on the second pump pulse |
| divided count | div_clk | ref_clk | 10: 8 Gray bits and 2 release bits | first flip-flop on the falling ref_clk edge, second on the next rising edge with nothing between; then the Gray decoder, the 2 release bits added, and the count registered on the rising edge |
| pump count | pump_pulse | ref_clk | 5: 3 Gray bits and 2 release bits | two-flop synchroniser on the rising edge; a change between two rising edges is one pump event |
| gap_short, lo[3:0] | IP, no clock | ref_clk | 5 | two-flop synchroniser on the rising edge |

Each counter's output changes by one bit an edge of its own clock. The Gray code changes one bit, and the release bits go from 00 to 01 to 11 on the first two edges after a reset while the counter is held at 0. A sample taken during a change therefore reads the old value or the new one, and the two edges that release a counter still count: the decoded count is the Gray count plus the two release bits, which is the number of div_clk edges since the reset, and each of the first two pump pulses is a pump event like any later one.

The first flip-flop of the divided count samples on the falling edge because in lock the divided edges fall on the rising reference edges, so the sample lands half a cycle away from them. From the falling edge to the rising edge the only path is that flip-flop's output into the second flip-flop, with no logic, so a metastable first flip-flop has half a cycle less its delay and setup time to settle (9.05 ns of slack at ss_100C_1v60 below). The Gray decoder, the window subtraction and the search compare run in whole cycles. A divided edge 2 ns after a rising reference edge shows in the registered count 40 ns after that rising edge (case `k6_divided_count_latency`).

The timing check below declares the three clocks asynchronous, so it does not time these crossings; the synchronisers carry them. It does not bound the skew between the bits of a Gray bus, nor the width of pump_pulse: a pump pulse is a clock edge for its counter, so it has to stay high at least as long as the flip-flops' minimum pulse (0.33 ns for `dfrtp_1` with a sharp edge in the ss_100C_1v60 view), which the charge pump's benches do not yet check.

## Timing

| Step | Reference cycles |
|---|---|
| Feedback, idle, release, arm, fire | 16 |
| Band change: hold, arm, fire | 5 |
| Search, each bit | 20, or 68 near the target, after a band change for every bit but the first |
| Neighbouring code | 5 + 20, or 5 + 68 |
| Return to the last trial after the neighbouring code | 5 |
| Preset before the helper | 4 |
| Helper's one-code move | 5, then the preset |
| Helper, to two windows of exactly 32 | at least 64 |
| Helper, until a band is judged out of reach | 128 to 256 |
| Lock declaration with the trim search | 64 |
| Trim tracking window | 64 |
| No divided cycle before a restart | 16 |
| Hold that clears the failure counts | 4096 |

## Static timing, unplaced

You run `make timing` (`python3 scripts/timing_unplaced.py`). It synthesises `rtl/` with yosys (read_slang, mapped on the tt_025C_1v80 view of sky130_fd_sc_hd) and runs OpenSTA on the unplaced netlist at ss_100C_1v60 and ff_n40C_1v95: ideal clocks, ref_clk 20 ns, div_clk 5.88 ns (170 MHz), pump_pulse 20 ns, the three asynchronous to one another, a 5% early and late derate, no input or output delays. ss_100C_1v60 is the slowest view at or beyond the specification's slow corner, since the kit has no 1v71 view. The script writes `build/timing_unplaced/report.txt`, with the worst paths and the design-rule violators in a folder for each corner. It stops with status 2 on a missing file, a tool error or a line that it cannot read, and with status 1 when a setup, recovery, hold or removal check fails, when a clock has more than the two flip-flops of one reset synchroniser taking rst_n directly, or when a flip-flop takes its reset from another clock.

| Figure | Before: RTL of 7b431bb | After: RTL of c2d658a |
|---|---|---|
| Cells, flip-flops, latches | 1,234, 224, 0 | 1,265, 247, 0 |
| Setup and recovery at ss_100C_1v60: worst slack, failing endpoints, total | -5.454 ns, 95 of 408, -352.0 ns | 3.265 ns (div_clk), 0 of 463, 0 |
| Worst ref_clk path at ss_100C_1v60 | falling-edge synchroniser, Gray decoder and search compare: 15.1 ns in a 9.7 ns half cycle, -5.454 ns | window base through the window compare to the search code: 13.5 ns in 19.7 ns, 6.220 ns |
| Half-cycle paths at ss_100C_1v60: worst slack, endpoints | -5.454 ns, 124 | 9.050 ns, 20 (the first flip-flop into the second, and rst_fall_n into the falling-edge flip-flops) |
| Hold and removal at ss_100C_1v60: worst slack | 0.558 ns | 0.029 ns (removal: the pump counter's release into its Gray flip-flops) |
| Setup and recovery at ff_n40C_1v95: worst slack (ref_clk) | 5.067 ns (5.201 ns) | 5.067 ns (9.728 ns) |
| Hold and removal at ff_n40C_1v95: worst slack | 0.170 ns | 0.035 ns (the same removal) |
| Flip-flops taking rst_n directly: ref_clk, div_clk, pump_pulse | 2, 15, 5 | 2, 2, 2 (one reset synchroniser each) |
| Pins over the slew limit, unbuffered, ss_100C_1v60 | 219 | 288 |

Both columns come from the script of bac0057 on the RTL named in the header, with no wires, no clock tree and no buffering. The reset net drives over 200 flip-flops from one flip-flop, so most pins over the slew limit are on it, and paths through such nets are slower here than they will be once placed and buffered. The removal slack at the two counters' release is thin with ideal clocks (29 ps at ss_100C_1v60), so it has to be checked again after the clock tree is built. The flow with its placed and routed rows is not run yet.

## Benches

`tb/run_reset.py` (bench `reset`) builds the controller with Icarus, checks every output and register read during and after reset and 40 cycles after enable, and prints `unknown_outputs`. `tb/run_logic.py` (bench `logic`) builds `tb/bench_top.sv` and `tb/logic_bench.cpp` with Verilator into the run folder. The bench closes the loop around a behavioural ring (f = f0 / (1 + 0.0406 · code), fine reach ± 8%), divider, phase-frequency detector, dead-zone pump and sampler, and prints one line a case and `failures`. The behavioural ring loses its pulse under the idle hold, launches one pulse on a rising edge of fire, and launches one more pulse whenever the band changes while idle_b is high and fb is low, as a stale bank unit would. The case `g6_band_change_under_idle_hold` runs a cold start at N = 10 (search, neighbouring code and the return from it), a search misled by an 11% count error that the helper corrects by a one-code move, and a manual band write while locked. It checks that every band change falls where idle_b was low before and after the edge with fire low, that the ring never holds more than one pulse, and that there are at least as many launches as band changes. The case `helper_beyond_reach_alternating` starts two searches misled by a 10% count error. One ends on band 25, 9.1% slow at N = 10, and the other on band 5, 10.5% fast at N = 8, so that the helper's windows alternate between 32 and 31 or 33. The last of the eight windows on the fast side is exact. The case checks that the controller leaves the band within eight windows, moves one code towards the target and locks there with one pulse and without no_band. The case `helper_pull_in_from_search_error` sets a manual band 5.2% fast and then 5.2% slow, the largest error a search leaves, and checks that the helper hands over within six windows. The case `trim_decisions` reads the project-written gap_short sequence in `tests/cases/trim_gap_sequence.txt`.

`tests/test_clock_domains.py` (part of `make unit`) builds `tb/clock_domains_test.sv` around the controller in Icarus and prints one line a case and `failures`:

| Case | What it checks |
|---|---|
| k6_divided_edges_from_reset | The registered divided count equals the number of div_clk edges since the reset, the two that release the counter included, over bursts of 1, 1, 1 and 3 edges and 300 edges at 170 MHz (a wrap of the 8-bit count) |
| k6_divided_count_latency | An edge 2 ns after a rising reference edge is in the count 41 ns after that rising edge and not at 39 ns: one flip-flop on the rising edge in place of the falling one, or the count without its register, moves it by 20 or 10 ns |
| k6_pump_pulses_from_reset | Each of the first six pump pulses after a reset is exactly one pump event |
| k6_reset_asserts_at_once | rst_n clears both counters and their release bits without a clock edge, and the div_clk counter counts from its third edge |
| k6_lock_with_divided_equal_reference | With div_clk the reference itself, as a locked helper gives, manual mode locks (150 cycles) and the last window counts 32 |

The first three cases failed as they should on three altered copies of the RTL: the count without the release bits, the first flip-flop on the rising edge, and the pump synchroniser without the release bits.

The loop bench (`benches/loop.py`) runs the controller in its ten reference cycles on transistors and in the short closed runs that place their first sample, so that both see the same circuit and time steps. It builds `benches/controller_takeover.sv` around the controller with vlnggen, with the run's band, trim and N as parameters. Because that run starts in lock, a d_source file (`benches/controller_run.py`) first resets the controller, writes the manual band, the manual trim and enable with manual mode, and clocks it with a period of 180 ps up to 34 ns. In the CI rehearsal at 8ca8a7f it had declared lock before the take-over at every corner (loop bench, schematic). The loop bench has not been rerun on the RTL of c2d658a; with div_clk the reference itself, that RTL locks in manual mode in the same 150 reference cycles as the RTL of 7b431bb (case k6_lock_with_divided_equal_reference, Icarus). At 35 ns, between reference edges, the controller's clock switches to the loop's ref_clk and its LO, gap_short and pump_pulse inputs open. Until the loop divider's first edge, div_clk is the reference itself, as a locked helper gives. Every control line keeps the testbench's preset level until the sampler starts and follows the controller from then on, except that the helper's enable also keeps the testbench's start, which places the divider's first edge. Each line leaves the layer as its difference from its level at time zero, through an inverting bridge where that level is high, since d_cosim holds its outputs low through the operating point. The bench fails when the controller is not locked when it takes the lines over, or drives a line to another level than lock needs, and prints `controller_held_lock` (locked stayed high, no_band low and no line moved to the end of the run) and `controller_windows` (count windows that ended in that time).

The replay cases run the gap_short sequences that the trim and tracking benches recorded on transistor runs through `trim_search`, one case for each file `tests/cases/*_bench_*.txt`. At every step the RTL gets the gap_short that the run saw at the code the RTL applies, and the case checks that the RTL tries the same codes and keeps or drops each of them as the benches' rule did, step for step in a search and window for window in tracking. A tracking replay first brings the RTL to the recorded start code with a search that sees gap_short above that code. After a difference the case runs on and notes when the RTL reaches the rule's last code. A code that the run never tried, a file that can't be read, or a missing kind of sequence fails a case. You record the sequences of a new trim or tracking run with `python3 scripts/record_sequences.py RUN_FOLDER`, which writes each file under a first line that names the bench, the corner and the run.

| Case | Recorded by | Steps | Result |
|---|---|---|---|
| replay_trim_bench_search_tt_400 | trim bench at tt on the LO stage's trim, 400 MHz | 6 search steps | pass |
| replay_trim_bench_search_tt_650 | trim bench at tt on the LO stage's trim, 650 MHz | 6 search steps | pass |
| replay_tracking_bench_search_tt_400 | tracking bench at tt on the LO stage's trim, search at 27 C, 400 MHz | 6 search steps | pass |
| replay_tracking_bench_search_tt_650 | tracking bench at tt on the LO stage's trim, search at 27 C, 650 MHz | 6 search steps | pass |
| replay_tracking_bench_tracking_tt_400 | tracking bench at tt on the LO stage's trim, tracking at 85 C from code 48, 400 MHz | 2 windows | pass |
| replay_tracking_bench_tracking_tt_650 | tracking bench at tt on the LO stage's trim, tracking at 85 C from code 48, 650 MHz | 4 windows | pass |
| replay_earlier_ring_trim_bench_search_tt_400 | trim bench at tt on the earlier ring, trim on the gate, 400 MHz | 6 search steps | pass |
| replay_earlier_ring_trim_bench_search_tt_650 | trim bench at tt on the earlier ring, 650 MHz | 6 search steps | pass |
| replay_earlier_ring_trim_bench_search_tt_mismatch3_400 | trim bench at tt on the earlier ring, mismatch sample 3, 400 MHz | 6 search steps | pass |
| replay_earlier_ring_tracking_bench_tracking_tt_400 | tracking bench at tt on the earlier ring, tracking at 85 C from code 50, 400 MHz | 10 windows | pass |

The first line of each file names the run that wrote it. The trim and tracking benches' files come from `signoff sim` runs of those benches at tt on the LO stage's trim, and the earlier ring's from runs whose folders are not kept. On the earlier ring the trim widened each gate's pulse, and on the LO stage it slows the edge that ends each phase, so in both a higher code gives a shorter gap, and the replays of both hold the RTL to the same rule. The logic bench passed every case, 37 in all, in a `signoff sim` run at the commit that restored the earlier ring's files, and again on the RTL of c2d658a. There the sequencer sees the divided count one cycle later than before (section Clock domains), so each count window samples the counter one cycle earlier against the ring's restart and a window's count can move by one, the quantisation of the same rate. At N = 11 and N = 12 one window then no longer lay within 3 of 16, so those searches skipped one 64-cycle window and ended 48 cycles sooner on the same bands. The case `register_reads` reads the state 30 cycles after a restart, inside the first search window whether that window grows or not.

While locked, `trim_search` moves the trim one code down after every 64-cycle window in which gap_short was seen, and one code up after every window without it, so at a steady temperature the code alternates between the last clean code and the one above it. The RTL once held a code for a second window after a clean step up and climbed at half the benches' rate. The replay of the earlier ring's tracking run found the difference, and the RTL now follows the benches' rule.

| Figure | Value | Run |
|---|---|---|
| Failed cases of the logic bench | 0 of 37 | logic bench at tt (`signoff sim`, RTL of c2d658a), RTL with the behavioural loop and recorded transistor sequences |
| Band changes outside the idle hold, case g6_band_change_under_idle_hold | 0 of 18 | logic bench at tt, RTL of c2d658a with the behavioural loop |
| Unknown outputs after reset | 0 | reset bench at tt (`signoff sim`, RTL of c2d658a), RTL in Icarus |
| Cold start to locked, N = 8 to 13 | 564 to 687 cycles (11.3 to 13.7 µs) | logic bench at tt, RTL of c2d658a, behavioural loop |
| Helper windows from a 5.2% band error to the handover | 2 | logic bench at tt, behavioural loop |
| Start to locked after a search misled onto a band beyond the reach, with one helper move | 829 (N = 8) and 877 (N = 10) cycles, 16.6 and 17.5 µs | logic bench at tt, RTL of c2d658a, behavioural loop |
| Cases of the clock-domain test that fail | 0 of 5 | `tests/test_clock_domains.py`, RTL of c2d658a in Icarus |

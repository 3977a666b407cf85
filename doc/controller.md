# Controller

The controller is synthesisable SystemVerilog in `rtl/`, with `controller` as its top module. It starts the pulse ring, finds the band, hands the loop from the frequency helper to the sampler, trims the gap between the LO phases and watches the lock. Everything runs on the rising edge of the 50 MHz reference except the divided-cycle counter and the pump-pulse counter, which run on div_clk and pump_pulse, the reference watchdog, which runs on div_clk, and the first flip-flop that reads the divided count, which samples on the falling reference edge (section Clock domains). All times below are in reference cycles of 20 ns.

## Modules

| Module | Function |
|---|---|
| controller | Top level: synchronisers, register block, sequencer and trim |
| sequencer | Start-up, band search, helper, handover, lock and no_band |
| trim_search | The trim rule: search during the lock declaration, tracking while locked with the detector's raised threshold, the manual trim held in manual mode and the slew when it ends |
| register_block | Bus registers and flags |
| reference_watchdog | Counts divided cycles without a change of the reference edges' Gray count and raises ref_lost (see Reference watchdog) |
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
| gap_raise | output | 1 | Raises the gap detector's threshold by one trim step and a noise margin for one tracking window (see Trim); low unless the parameter RaisedGap is 1 |
| fb, fb_b, idle_b, fire | output | 1 each | Ring start-up controls |
| preset, fll_en, dz_en, sspd_en, bias_en | output | 1 each | Loop controls |
| locked, no_band | output | 1 each | Flags, also in the status register |

Every control output comes from a flip-flop, one cycle after the state that sets it. preset, dz_en, sspd_en and locked then pass one gate with the watchdog's ref_lost flip-flop, which forces preset high and the other three low while the reference is lost. band comes from a flip-flop of the sequencer in both modes, and trim from a flip-flop through a multiplexer that manual mode switches.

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
| 12 | no band | 1 | 1 | 0 | 1 | 0 | 0 | 16384, then a new start-up; or until restart, a new N, manual mode or disable |
| 13 | hold | 0 | 0 | 0 | 1 | 0 | 0 | 3 |

fb_b is always the inverse of fb, and bias_en is high in every state but off and no band. fire is a level held from the fire state on, because the ring's fire latch launches one pulse on each rising edge of fire. fll_en rises with fire because it also enables the divider that the search counts, and the preset switch holds vtune at v_preset until the helper state. Drive vpreset at 0.9 V, the centre of the fine tune, from a low-impedance source; the band search judges each band at that level. The hold state and the arm and fire states after it restart the ring at a new band, as the next section describes.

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

After 4 cycles of preset the helper runs, and the controller counts windows of 32 cycles from that moment. Two successive windows with a count of exactly 32 switch dz_en and sspd_en on. The band is out of reach after four windows in a row without a count of exactly 32, or when the eighth window ends without a handover. The controller then moves one code towards the target through a band change, and presets again. The move goes up, to a slower code, when the last window that missed 32 counted above 32. A move that would leave the bank (slower than code 63 or faster than code 0), or one that would go back to the code the helper came from, is made once anyway, since one missing or extra reference edge in a window can cause it: the helper presets again at the same bank end, or moves back. When the helper then leaves that band the same way again, the controller raises no_band and parks the ring (section Lock gives the retry). In manual mode the helper presets again at the manual band instead (section Manual mode).

The limit of eight windows ends the case of a band just beyond the fine-tune reach. There the helper holds the ring about 2% from the target, and its windows alternate between 32 and a count one off, so that neither two exact windows nor four misses in a row ever come. Eight windows (256 cycles) cover the helper acquisition of 150 cycles, two exact windows included, that the plan's lock-time table gives at the lowest loop gain, with three windows to spare. The count of windows starts again at every preset and at every return from the declare or locked state, so a reacquisition has the same limit.

### Lock

After the handover two windows of 32 with a count of exactly 32, with the trim search finished, declare locked. In the declare and locked states a window with any other count, or any pump pulse, is a wrong count. It clears locked, switches dz_en and sspd_en off and returns to the helper state, which reacquires without a preset.

The controller can't see the pump current, so the charge pump must bring out its difference pulse after the dead zone as pump_pulse. The controller counts these pulses in a 3-bit Gray counter clocked by the pulse itself and reads the count through a synchroniser, so a pulse shorter than a reference cycle is never missed. The first two pulses after a reset, which release the counter's own reset, count as well. Pulses in the first 4 cycles after the handover are ignored, since they may belong to the helper's last cycles with the dead zone off. The `charge_pump` cell brings it out, and the top cell `padpulsering` passes it to the controller's pin.

A wrong count in the locked state starts a reacquisition and is not a failure: a reference phase hit that relocks leaves no trace but the lost flag. A wrong count in the declare state is a failed reacquisition, since the helper handed over and the loop did not reach lock. The third failed reacquisition in a row restarts the band search, at code 0 or 63 too, and a second band search ended this way raises no_band. In manual mode it presets again at the manual band. This is the case of false locks beyond the last band (case c5). The failure count clears when lock is declared, and the count of band searches after 4096 cycles (82 µs) in the locked state.

The declaration of lock also clears the helper's record of its last one-code move and of its one retry, so that a later drift may move the band back to the code it came from. Until lock, a second move back raises no_band, which ends a helper that would swing between two bands.

With no_band raised the ring is parked in feedback mode, and after 16384 cycles (328 µs) the controller runs the start-up and the band search again, and again at that rate for as long as no band reaches the target. no_band stays set through these retries and clears when lock is declared. A restart write, a new N, manual mode or disable also clears it, and manual mode ends the park at once.

### New N

A valid N that differs from the present one restarts the band search whatever the state. Before the ring runs (off, feedback, idle, release) and in the no band state, the controller restarts from the feedback state. With the ring running, it starts a band change to code 32 and searches from there; a band change under way (hold, arm, fire) starts over. In manual mode it presets again at the manual band. The failure and search counts clear.

### Manual mode

Manual mode (ctrl bit 2) holds the sequencer at the band and trim of addresses 2 and 3. The controller then never searches, never raises no_band and never parks the ring:

| Event in manual mode | What the controller does |
|---|---|
| Start-up, restart, reference back | Fires at the manual band and runs the helper there |
| Band out of the helper's reach, or a third failed reacquisition | Presets again at the manual band and runs the helper again |
| A new N | Presets again at the manual band; lock comes once you write a band within reach |
| A manual band write, or manual mode set during a search | A band change to the manual band, then the helper |
| Manual mode set in the no band state | Ends the park, clears no_band and starts up at the manual band |
| Manual mode cleared in the declare or locked state | The trim slews from the manual trim (section Trim); the band stays |

The 20 µs lock after a new N holds in automatic mode only: in manual mode the band is yours to choose.

### Reference watchdog

The watchdog runs on div_clk, which keeps running while the reference is away, since fll_en stays as the frozen reference domain left it. The reference domain keeps a 3-bit Gray count of its edges; the watchdog brings it over through two flip-flops and counts divided cycles in which the carried count did not change. After 16 such cycles it sets ref_lost, on the 18th divided edge after the last reference edge. Three bits let a divided clock at a half or a quarter of the reference (25 or 12.5 MHz, which some search windows give) see a change at every edge; a 1-bit toggle could not. Only a divided clock at an eighth of the reference (6.25 MHz) or a whole fraction of that would miss it, and the slowest divided clock of the search is about 15 MHz by the plan's headroom figures.

| div_clk | 18 divided cycles |
|---|---|
| 170 MHz (fastest search window, ff_cold) | 0.11 µs |
| 50 MHz (lock) | 0.36 µs |
| 15 MHz (slowest search window) | 1.2 µs |

Until then the helper, whose detector sees divided edges and no reference edge, drives vtune towards its rail, so at the stop the ring runs up to the fine tune's reach off. ref_lost at once clears locked, switches dz_en and sspd_en off and holds vtune at v_preset through preset, so that the helper can't rail vtune while no reference edge comes. The ring keeps running at v_preset.

When the reference returns, ref_lost reaches the reference domain through a synchroniser, and its first edge there restarts the controller from the feedback state and sets the sticky ref_lost bit in the status register (and lost, if the controller was locked). The watchdog clears ref_lost once it sees the reference domain's copy high, and the reference domain's copy falls after that, so the handshake does not depend on the ratio of the clocks. The status register's ref_lost bit also reads the watchdog's live flag, so you can read it while the reference is still away. A reference slower than 16 divided cycles a period counts as lost. A stop shorter than the limit leaves the controller to the window counts: the window with the stop in it reads wrong, and the helper reacquires. The watchdog sees a stopped reference wherever the divider runs (from the fire state to the locked state); in the other states the loop is already held at v_preset.

### Trim

The trim rule sits in `trim_search` alone. The search starts at the handover from code 0. For bit 5 down to 0 it applies code | (1 << bit), and keeps the bit unless the synchronised gap_short was high in the 8 cycles that follow. Since the synchroniser delays gap_short by two cycles, each step lasts 10 cycles, and the two samples at the start of a step, which still show the previous code, are not read. The search takes 60 cycles, inside the 64 of the lock declaration.

While locked, the rule looks at gap_short over windows of 64 cycles (the first two samples again unread). It keeps a ceiling, the lowest code that has called short: the search sets it to the lowest code it dropped (the code above the result), and every tracking window with gap_short seen sets it to that window's code and moves the trim down one code. After a window without gap_short the trim moves up one code only where that code lies below the ceiling. Tracking therefore never applies a code that has called short since the last search, and follows a gap that closes one code a window. This keeps the trim off the code whose gap the detector found short, which under the detector's spread can lie under 10 ps (design review, finding V4).

A gap that opens, as it does with temperature, is followed through the detector's raised threshold. After 16 clean windows held under the ceiling, one window sets gap_raise, which asks the detector for its threshold one trim step and a noise margin higher. A clean window there shows that the code above is clean with that margin, so the trim moves up one code and the ceiling moves to the code above the new one; the climb never applies a code that no window has cleared. A short window there changes nothing, and a short gap at the code in use shows in the next window. The first two samples of the raised window and of the one after it are not read. The parameter RaisedGap of `controller` (default 0) switches this window on. Set it only with a gap detector that has the raised threshold: without one, the window would read the usual threshold and the trim would climb onto the code that called short. The gap detector does not have it yet, so the controller is built with RaisedGap = 0, gap_raise stays low, and tracking holds its code when the gap opens, as before. The logic bench runs every case on the controller as built (RaisedGap = 0), and the cases of this rule again on a second build with RaisedGap = 1, whose behavioural detector has the raised threshold (section Benches). The margin must cover the detector's noise: in the case `k7_track_noisy_short` the raised threshold lies 6 ps above the threshold, a 4 ps step and a 2 ps margin, and a gap within 2 ps under a threshold calls short only now and then.

| Tracking window | gap_short seen | Next code | Ceiling |
|---|---|---|---|
| At the threshold | yes | one code down | the code in use |
| At the threshold | no, code + 1 below the ceiling | one code up | unchanged |
| At the threshold | no, 16th in a row under the ceiling | unchanged, the next window raised | unchanged |
| At the raised threshold | no | one code up | the code above the new one |
| At the raised threshold | yes | unchanged | unchanged |

In manual mode the rule holds the manual trim and knows no ceiling. When you leave manual mode in the declare or locked state, the trim slews from the manual code one code a cycle: up while the gap is clean, down while it is short. The sample it reads shows the code of two cycles before, so when it first sees short on the way up it takes that earlier code as the ceiling and steps back down to the code below it, and when it first sees a clean gap on the way down it steps back up to that clean code. Tracking then goes on from there. The trim never jumps, and from trim 0 or 63 the gap is within 10 to 50 ps in under 1 µs (case `k7_manual_exit_trim`). Left in any other state, the trim search at the next handover sets it.

## Registers

The register block has a 3-bit address and 8-bit data, in the ref_clk domain.

| Address | Name | Bits | Reset | Description |
|---|---|---|---|---|
| 0 | ctrl | 0 enable, 1 restart, 2 manual | 0 | restart is a one-cycle pulse and reads 0; manual takes band and trim from addresses 2 and 3, never searches, parks or raises no_band (section Manual mode) |
| 1 | divide | 3 to 0 | 10 | N. A write outside 8 to 13 changes nothing and sets bad_n; a new valid N restarts the band search in every state |
| 2 | band | 5 to 0 | 0 | Writes the manual band; reads the band in use. In manual mode the ring takes a new band through a band change, at the next start-up or at once while it runs |
| 3 | trim | 5 to 0 | 0 | Writes the manual trim; reads the trim in use. The trim slews from the manual trim when manual mode ends in lock |
| 4 | status | 0 locked, 1 lost, 2 no_band, 3 pulses_wrong, 4 bad_n, 5 ref_lost | 0 | lost, pulses_wrong, bad_n and ref_lost stay set until you write a one to their bit; a valid N also clears bad_n. ref_lost also reads high while the watchdog holds the reference lost |
| 5 | state | 3 to 0 state, 5 to 4 failed reacquisitions since the last lock, 7 to 6 band searches ended by failures | 0 | The state has its own register |
| 6 | count | 7 to 0 | 0 | The last divided count of a finished window |
| 7 | | | 0 | Reads 0 |

## Clock domains

The controller has three clocks: ref_clk (50 MHz), div_clk (the divided ring, up to about 170 MHz during the search at ff_cold) and pump_pulse (the charge pump's difference pulse, at most one a reference cycle). rst_n is asynchronous to all three. The two counters take only their clock and rst_n; the watchdog is the one block with a side in each of ref_clk and div_clk. This table lists every crossing.

| Signal | From | To | Bits | Synchroniser |
|---|---|---|---|---|
| rst_n, its release | pin | ref_clk, rising edge | 1 | `reset_synchroniser`: asserts at once, releases on the second rising edge (rst_sync_n) |
| rst_sync_n | ref_clk, rising edge | ref_clk, falling-edge flip-flops | 1 | one rising-edge flip-flop (rst_fall_n), released one rising edge later, half a cycle from the falling edges |
| rst_n, its release | pin | div_clk | 1 | the two release flip-flops in `divided_counter`: assert at once, release the counter on the second div_clk edge |
| rst_n, its release | pin | pump_pulse | 1 | the same in the pump counter, on the second pump pulse |
| divided count | div_clk | ref_clk | 10: 8 Gray bits and 2 release bits | first flip-flop on the falling ref_clk edge, second on the next rising edge with nothing between; then the Gray decoder, the 2 release bits added, and the count registered on the rising edge |
| pump count | pump_pulse | ref_clk | 5: 3 Gray bits and 2 release bits | two-flop synchroniser on the rising edge; a change between two rising edges is one pump event |
| gap_short, lo[3:0] | IP, no clock | ref_clk | 5 | two-flop synchroniser on the rising edge |
| reference edge count | ref_clk | div_clk | 3 Gray bits | two flip-flops on div_clk, a third keeps the last value for the compare |
| ref_lost | div_clk | ref_clk | 1 | two-flop synchroniser on the rising edge; its first edge restarts the controller |
| ref_lost seen back | ref_clk | div_clk | 1 | two flip-flops on div_clk; clears ref_lost |
| ref_lost to preset, dz_en, sspd_en, locked | div_clk | outputs | 1 | one gate, no flip-flop, so the loop parks without a reference edge |

Each counter's output changes by one bit an edge of its own clock. The Gray code changes one bit, and the release bits go from 00 to 01 to 11 on the first two edges after a reset while the counter is held at 0. A sample taken during a change therefore reads the old value or the new one, and the two edges that release a counter still count: the decoded count is the Gray count plus the two release bits, which is the number of div_clk edges since the reset, and each of the first two pump pulses is a pump event like any later one.

The first flip-flop of the divided count samples on the falling edge because in lock the divided edges fall on the rising reference edges, so the sample lands half a cycle away from them. From the falling edge to the rising edge the only path is that flip-flop's output into the second flip-flop, with no logic, so a metastable first flip-flop has half a cycle less its delay and setup time to settle (9.05 ns of slack at ss_100C_1v60 below). The Gray decoder, the window subtraction and the search compare run in whole cycles. A divided edge 2 ns after a rising reference edge shows in the registered count 40 ns after that rising edge (case `k6_divided_count_latency`).

The timing check below declares the three clocks asynchronous, so it does not time these crossings; the synchronisers carry them. It does not bound the skew between the bits of a Gray bus, nor the width of pump_pulse: a pump pulse is a clock edge for its counter, so it has to stay high at least as long as the flip-flops' minimum pulse (0.33 ns for `dfrtp_1` with a sharp edge in the ss_100C_1v60 view), which the charge pump's benches do not yet check.

The pump pulse stays a clock (design review, finding R20-9). A flag set asynchronously by the pulse and cleared from ref_clk would also need a minimum width on its set pin, would need a handshake so that a pulse during the clear is not lost, and would bring a set pin driven by an unclocked input into the timing check. The counter already counts the two pulses that release its reset, and ref_clk reads it as Gray code through two flip-flops, so no binary value races the reference edge. A pulse that starts past the dead zone can still be shorter than the minimum width while the divider's phase walks at a false lock; a later pulse of the walk is wider, and the first one counted clears lock. The pump's output must therefore be stretched to the minimum width at the source, which the charge pump does not do yet. In the logic bench every pulse is counted, from 0.05 ns wide (case `k7_deadzone_walk`), but a zero-delay simulation does not test a minimum width.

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
| Hold that clears the count of band searches | 4096 |
| Retry from the no band state | 16384 (328 µs) |
| Divided cycles without a change of the carried reference count that set ref_lost | 16, on the 18th divided edge after the last reference edge; then 2 reference cycles to the restart once it returns |
| Clean tracking windows before a window at the raised threshold | 16 |
| Slew after manual mode, a code | 1 |

## Static timing, unplaced

You run `make timing` (`python3 scripts/timing_unplaced.py`). It synthesises `rtl/` with yosys (read_slang, mapped on the tt_025C_1v80 view of sky130_fd_sc_hd) and runs OpenSTA on the unplaced netlist at ss_100C_1v60 and ff_n40C_1v95: ideal clocks, ref_clk 20 ns, div_clk 5.88 ns (170 MHz), pump_pulse 20 ns, the three asynchronous to one another, a 5% early and late derate, no input or output delays. ss_100C_1v60 is the slowest view at or beyond the specification's slow corner, since the kit has no 1v71 view. The script writes `build/timing_unplaced/report.txt`, with the worst paths and the design-rule violators in a folder for each corner. It stops with status 2 on a missing file, a tool error or a line that it cannot read, and with status 1 when a setup, recovery, hold or removal check fails, when a clock has more than the two flip-flops of one reset synchroniser taking rst_n directly, or when a flip-flop takes its reset from another clock.

| Figure | Before: RTL of 7b431bb | After: RTL of c2d658a | With the watchdog and fault repairs: RTL of cc2c709 | With the fresh review's repairs: RTL of aab681b, the raised window built in | The same with RaisedGap = 0 (default): RTL of 2b19f45 |
|---|---|---|---|---|---|
| Cells, flip-flops, latches | 1,234, 224, 0 | 1,265, 247, 0 | 1,465, 286, 0 | 1,688, 310, 0 | 1,604, 305, 0 |
| Setup and recovery at ss_100C_1v60: worst slack, failing endpoints, total | -5.454 ns, 95 of 408, -352.0 ns | 3.265 ns (div_clk), 0 of 463, 0 | 2.671 ns (div_clk), 0 of 538, 0 | 3.071 ns (div_clk), 0 of 584, 0 | 3.265 ns (div_clk), 0 of 574, 0 |
| Worst ref_clk path at ss_100C_1v60 | falling-edge synchroniser, Gray decoder and search compare: 15.1 ns in a 9.7 ns half cycle, -5.454 ns | window base through the window compare to the search code: 13.5 ns in 19.7 ns, 6.220 ns | 7.363 ns | 8.986 ns | 7.801 ns |
| Half-cycle paths at ss_100C_1v60: worst slack, endpoints | -5.454 ns, 124 | 9.050 ns, 20 (the first flip-flop into the second, and rst_fall_n into the falling-edge flip-flops) | 9.050 ns, 20 | 9.050 ns, 20 | 9.050 ns, 20 |
| Hold and removal at ss_100C_1v60: worst slack | 0.558 ns | 0.029 ns (removal: the pump counter's release into its Gray flip-flops) | 0.029 ns | 0.029 ns | 0.029 ns |
| Setup and recovery at ff_n40C_1v95: worst slack (ref_clk) | 5.067 ns (5.201 ns) | 5.067 ns (9.728 ns) | 5.001 ns (9.728 ns) | 5.033 ns (9.728 ns) | 5.067 ns (9.728 ns) |
| Hold and removal at ff_n40C_1v95: worst slack | 0.170 ns | 0.035 ns (the same removal) | 0.035 ns | 0.035 ns | 0.035 ns |
| Flip-flops taking rst_n directly: ref_clk, div_clk, pump_pulse | 2, 15, 5 | 2, 2, 2 (one reset synchroniser each) | 2, 2, 2 (the watchdog's div_clk side released by the divided counter's release) | 2, 2, 2 | 2, 2, 2 |
| Pins over the slew limit, unbuffered, ss_100C_1v60 | 219 | 288 | 340 | 320 | 287 |

The columns come from `make timing` (the script of bac0057) on the RTL named in the header (aab681b with the raised-threshold window always built in, as RaisedGap = 1 builds it, the 3-bit watchdog count and the trim slew; 2b19f45 with the default RaisedGap = 0, which the synthesis trims), with no wires, no clock tree and no buffering. The reset net drives over 200 flip-flops from one flip-flop, so most pins over the slew limit are on it, and paths through such nets are slower here than they will be once placed and buffered. The removal slack at the two counters' release is thin with ideal clocks (29 ps at ss_100C_1v60), so it has to be checked again after the clock tree is built. The flow with its placed and routed rows is not run yet.

## Benches

`tb/run_reset.py` (bench `reset`) builds the controller with Icarus, checks every output and register read during and after reset and 40 cycles after enable, and prints `unknown_outputs`. `tb/run_logic.py` (bench `logic`) builds `tb/bench_top.sv` and the bench's C++ files with Verilator twice into the run folder. `bench_top` has a parameter RaisedGap, 0 by default as in the product, which it passes to the controller and to its own copy of `trim_search`:

| Build | RaisedGap | Folder | Cases |
|---|---|---|---|
| Product | 0 (default) | `obj/` | Every case |
| Raised | 1 (`-GRaisedGap=1`) | `obj_raised/` | The cases of the raised-threshold rule: `k7_track_noisy_short` and `k7_tracking_raised_rule` |

The bench takes `--cases NAME,NAME` to run only the cases named, and stops with status 2 without a verdict on a name that is not a case. Each case prints the build it runs on, each build prints its listed misses and its failures, and the runner prints their sum as `failures`. The runner fails when a build fails, when a bench stops with a status other than 0, prints no failures line, or reports another RaisedGap than its build sets.

The bench's files:

| File | Contents |
|---|---|
| `tb/loop_model.h`, `tb/loop_model.cpp` | The behavioural loop, its equations at the top of the header |
| `tb/bench.h`, `tb/bench.cpp` | Register map, case checks and shared steps |
| `tb/logic_cases.cpp` | Start-up, band search, helper, lock and register cases |
| `tb/replay_cases.cpp` | The trim rule on written and recorded gap_short sequences |
| `tb/fault_cases.cpp` | The review's controller faults (k1 to k5), tracking (v4) and the divided edge's place |
| `tb/review_cases.cpp` | The fresh review of the controller repair (k7) |
| `tb/logic_bench.cpp` | The list of cases, the case filter and the verdict |

The bench closes the loop around a behavioural ring (f = f0 / (1 + 0.0406 · code), fine reach ± 8%), divider, phase-frequency detector, dead-zone pump and sampler, and prints one line a case with its build, the listed misses and `failures`. A case can hold div_clk at a fixed rate, scale the helper's gains, widen the pump pulses from one to the next, and give gap_short from its own gap model, at the threshold or at the raised one. A listed miss is a case that the RTL fails for a known reason; the bench prints its figures and does not count it in `failures`. A check of what only the detector's raised threshold gives counts on the raised build and is a listed miss on the product build (section Fresh review cases).

The detector slips whole cycles, so in lock div_clk rises where the helper and the sampler leave it: 0.5 ns (0.025 of a cycle) after the rising reference edge. The placement follows the transistor loop bench, which enables its helper so that the divider's first edge comes 0.5 ns after a rising reference edge (`DIVIDER_LEAD` in `benches/loop.py`), and its take-over layer (`benches/controller_run.py`), which gives the controller the reference itself as div_clk until that edge. The controller samples the divided count on the falling reference edge, half a cycle away. The model before this placement clamped its detector at one cycle, which lost the phase; at N = 8 to 13 it left div_clk at the rising reference edge itself (logic bench model at f26f45d, behavioural). The case `divided_edge_at_sampling_instant` sets div_clk at the falling edge instead, each edge moved up to 5 ps either way.

The behavioural ring loses its pulse under the idle hold, launches one pulse on a rising edge of fire, and launches one more pulse whenever the band changes while idle_b is high and fb is low, as a stale bank unit would. The case `g6_band_change_under_idle_hold` runs a cold start at N = 10 (search, neighbouring code and the return from it), a search misled by an 11% count error that the helper corrects by a one-code move, and a manual band write while locked. It checks that every band change falls where idle_b was low before and after the edge with fire low, that the ring never holds more than one pulse, and that there are at least as many launches as band changes. The case `helper_beyond_reach_alternating` starts two searches misled by a 10% count error. One ends on band 25, 9.1% slow at N = 10, and the other on band 5, 10.5% fast at N = 8, so that the helper's windows alternate between 32 and 31 or 33. The last of the eight windows on the fast side is exact. The case checks that the controller leaves the band within eight windows, moves one code towards the target and locks there with one pulse and without no_band. The case `helper_pull_in_from_search_error` sets a manual band 5.2% fast and then 5.2% slow, the largest error a search leaves, and checks that the helper hands over within six windows. The case `trim_decisions` reads the project-written gap_short sequence in `tests/cases/trim_gap_sequence.txt`.

`tests/test_clock_domains.py` (part of `make unit`) builds `tb/clock_domains_test.sv` around the controller in Icarus and prints one line a case and `failures`:

| Case | What it checks |
|---|---|
| k6_divided_edges_from_reset | The registered divided count equals the number of div_clk edges since the reset, the two that release the counter included, over bursts of 1, 1, 1 and 3 edges and 300 edges at 170 MHz (a wrap of the 8-bit count) |
| k6_divided_count_latency | An edge 2 ns after a rising reference edge is in the count 41 ns after that rising edge and not at 39 ns: one flip-flop on the rising edge in place of the falling one, or the count without its register, moves it by 20 or 10 ns |
| k6_pump_pulses_from_reset | Each of the first six pump pulses after a reset is exactly one pump event |
| k6_reset_asserts_at_once | rst_n clears both counters and their release bits without a clock edge, and the div_clk counter counts from its third edge |
| k6_lock_with_divided_equal_reference | With div_clk the reference itself, as a locked helper gives, manual mode locks (150 cycles) and the last window counts 32 |
| k7_watchdog_divided_submultiples | div_clk at the reference's rate, a half, a third and a quarter of it, rising with the reference edge and 3 or 17 ns after it, 200 divided cycles each: ref_lost never rises |
| k7_watchdog_stop_limit | The reference stops low with div_clk at 50 MHz: ref_lost rises on the 18th divided edge, with locked, dz_en and sspd_en low and preset high |

The first three cases failed as they should on three altered copies of the RTL: the count without the release bits, the first flip-flop on the rising edge, and the pump synchroniser without the release bits. The two k7 cases failed on the watchdog of 5b73795 (a 1-bit toggle, with the RTL otherwise as now): ref_lost rose 181 times at a half and a quarter of the reference, and on the 20th divided edge after the stop.

The loop bench (`benches/loop.py`) runs the controller in its ten reference cycles on transistors and in the short closed runs that place their first sample, so that both see the same circuit and time steps. It builds `benches/controller_takeover.sv` around the controller with vlnggen, with the run's band, trim and N as parameters. Because that run starts in lock, a d_source file (`benches/controller_run.py`) first resets the controller, writes the manual band, the manual trim and enable with manual mode, and clocks it with a period of 180 ps up to 34 ns. In the CI rehearsal at 8ca8a7f it had declared lock before the take-over at every corner (loop bench, schematic). The loop bench has not been rerun on the RTL of c2d658a or cc2c709; with div_clk the reference itself, the RTL of c2d658a locks in manual mode in the same 150 reference cycles as the RTL of 7b431bb (case k6_lock_with_divided_equal_reference, Icarus). At 35 ns, between reference edges, the controller's clock switches to the loop's ref_clk and its LO, gap_short and pump_pulse inputs open. Until the loop divider's first edge, div_clk is the reference itself, as a locked helper gives. Every control line keeps the testbench's preset level until the sampler starts and follows the controller from then on, except that the helper's enable also keeps the testbench's start, which places the divider's first edge. Each line leaves the layer as its difference from its level at time zero, through an inverting bridge where that level is high, since d_cosim holds its outputs low through the operating point. The bench fails when the controller is not locked when it takes the lines over, or drives a line to another level than lock needs, and prints `controller_held_lock` (locked stayed high, no_band low and no line moved to the end of the run) and `controller_windows` (count windows that ended in that time).

The replay cases run the gap_short sequences that the trim and tracking benches recorded on transistor runs through `trim_search`, one case for each file `tests/cases/*_bench_*.txt`. At every step the RTL gets the gap_short that the run saw at the code the RTL applies, and the case checks that the RTL tries the same codes and keeps or drops each of them as the benches' rule did, step for step in a search and window for window in tracking. The tracking files hold the windows of the rule that the benches used when they ran, which climbed to the code above the last clean one every other window. `tb/run_logic.py` therefore gives the bench, for each tracking file, the windows that the present rule (`tracking_raised` in `benches/trim_rules.py`) takes on the file's recorded gap_short answers, as many as the file records, under the rule of the build that replays it, under the file's own titles, in the run folder's `replays/`; a file that can't be read, or one where the present rule would ask for a code the run never tried, goes to the bench as recorded. The replays run on the product build, whose rule holds a code under the ceiling for good; with RaisedGap = 1 the 17th held window would read the raised threshold, which no recorded run answers. A tracking replay first brings the RTL to the recorded start code with a search that sees gap_short above that code, which leaves the code above as the ceiling, as the search at the bench's start temperature did. After a difference the case runs on and notes when the RTL reaches the rule's last code. A code that the run never tried, a file that can't be read, or a missing kind of sequence fails a case. You record the sequences of a new trim or tracking run with `python3 scripts/record_sequences.py RUN_FOLDER`, which writes each file under a first line that names the bench, the corner and the run.

| Case | Recorded by | Steps | Result |
|---|---|---|---|
| replay_trim_bench_search_tt_400 | trim bench at tt on the LO stage's trim, 400 MHz | 6 search steps | pass |
| replay_trim_bench_search_tt_650 | trim bench at tt on the LO stage's trim, 650 MHz | 6 search steps | pass |
| replay_tracking_bench_search_tt_400 | tracking bench at tt on the LO stage's trim, search at 27 C, 400 MHz | 6 search steps | pass |
| replay_tracking_bench_search_tt_650 | tracking bench at tt on the LO stage's trim, search at 27 C, 650 MHz | 6 search steps | pass |
| replay_tracking_bench_tracking_tt_400 | tracking bench at tt on the LO stage's trim, tracking at 85 C from code 48, 400 MHz | 2 windows of the product's rule, held at 48 | pass |
| replay_tracking_bench_tracking_tt_650 | tracking bench at tt on the LO stage's trim, tracking at 85 C from code 48, 650 MHz | 4 windows of the product's rule, held at 48 | pass |
| replay_earlier_ring_trim_bench_search_tt_400 | trim bench at tt on the earlier ring, trim on the gate, 400 MHz | 6 search steps | pass |
| replay_earlier_ring_trim_bench_search_tt_650 | trim bench at tt on the earlier ring, 650 MHz | 6 search steps | pass |
| replay_earlier_ring_trim_bench_search_tt_mismatch3_400 | trim bench at tt on the earlier ring, mismatch sample 3, 400 MHz | 6 search steps | pass |
| replay_earlier_ring_tracking_bench_tracking_tt_400 | tracking bench at tt on the earlier ring, tracking at 85 C from code 50, 400 MHz | 10 windows of the product's rule, held at 50 | pass |

The first line of each file names the run that wrote it. The trim and tracking benches' files come from `signoff sim` runs of those benches at tt on the LO stage's trim, and the earlier ring's from runs whose folders are not kept. On the earlier ring the trim widened each gate's pulse, and on the LO stage it slows the edge that ends each phase, so in both a higher code gives a shorter gap, and the replays of both hold the RTL to the same rule. In all three tracking files the start code was clean at 85 C, so the present rule holds it in every recorded window, where the earlier rule climbed (`signoff sim` of the logic bench at tt at 4e66fb8, product build; before, the replays stopped at the first held window); the tracking bench has not been run again with the present rule, so its tracked gap rows still come from the earlier rule. The project-written sequence `tests/cases/trim_gap_sequence.txt` holds the present rule's tracking windows.

Since the clock-domain repair the sequencer sees the divided count one cycle later than before (section Clock domains), so each count window samples the counter one cycle earlier against the ring's restart and a window's count can move by one, the quantisation of the same rate. At N = 11 and N = 12 one window then no longer lay within 3 of 16, so those searches skipped one 64-cycle window and ended 48 cycles sooner on the same bands. The case `register_reads` reads the state 30 cycles after a restart, inside the first search window whether that window grows or not.

### Review cases

Each finding of the design review (section "Review of the logic, model and corners", and V4 in "Review of the ring and LO repair") on the controller has a case named after it. Every k and v4 case below failed on the RTL before the repair (logic bench at tt at 25216f7, RTL with the behavioural loop) and passes after it (`signoff sim` of the logic bench at tt at b5c6985, and again at cc2c709 with the clock-domain repair, RTL with the behavioural loop). Where the two runs differ, the table gives cc2c709.

| Case | Finding | What it runs | Before the repair | After |
|---|---|---|---|---|
| k1_phase_hits_relock | K1 | Lock, then three reference edges 5 ns late, 300 cycles apart, at manual band 23 (N = 10) and at band 0 (N = 8) | Relocked after 132 and 132 cycles, then no_band on the third hit: state no band, fb = 1, at both bands | Relocked after 132 cycles each time, locked, no failure counted |
| k1_parked_controller_retries | K1 | Band 0 10% slow at N = 8 parks the controller; the ring's supply then brings band 0 within 3% of 400 MHz | Never left the no band state in the 40000 cycles (800 µs) after no_band | Leaves the no band state after 16384 cycles, locked 16894 cycles after parking, no_band cleared |
| k2_new_n_during_band_change_hold | K2 | N = 8, then N = 13 written during the first band-change hold | Search ended at band 32, 35.74% from 650 MHz; lock 68.24 µs after the write | Band 12, 0.67% from 650 MHz; lock 11.92 µs after the write |
| k2_new_n_in_each_state | K2 | N = 8, then N = 13 seen by the sequencer in each state 0 to 13, and in arm and fire of a band change (no band state: slowest band at 440 MHz, so N = 8 parks) | Lock 68.18 to 68.26 µs after the write in hold, and in arm and fire of a band change | Lock on the nearest band within 11.92 to 13.20 µs of the write in every state |
| k3_moved_flag_cleared_on_lock | K3 | N = 13 locked on band 1; ring 11% fast, the helper moves to band 2 and locks; ring then 6.5% slow | no_band at cycle 1702, on band 2 | Locked on band 1 at cycle 1791 |
| k4_reference_stops_and_returns | K4 | Lock at N = 10, ref_clk held low for 200 µs while div_clk runs, then back | locked = 1, dz_en = 1, sspd_en = 1, preset = 0, fine tune at its 8% rail | locked cleared 21 cycles after the stop, dz_en = sspd_en = 0, preset = 1, ref_lost read; fine tune back at v_preset from 4 µs on; locked again 13.24 µs after the reference returns |
| k5_leaving_manual_mode_keeps_trim | K5 | N = 11, manual trim 33, locked, then ctrl = 1 | Trim 63 one cycle after manual mode ends, still locked | Trim 33, then one code a window to 39, lock held |
| v4_tracking_stays_below_short_code | V4 | Lock at N = 10 with gap_short from code 40, 2000 cycles of tracking | 975 of 2000 cycles at code 40, which calls short | None; trim held at 39 |
| divided_edge_place | | div_clk in lock at N = 8, 10 and 13 | | 0.0250 to 0.0251 of a cycle after the rising reference edge |
| divided_edge_at_sampling_instant | | div_clk at the falling edge that samples the count, each edge moved up to 5 ps either way | | Listed miss: lock after 692 cycles, then 2 losses of lock and 1265 of 2000 cycles with a last count other than 32 |

The listed miss shows that the count's sampling instant must stay away from div_clk: a Gray sample taken as the edge arrives is off by one, and a window is judged on an exact count. In the loop div_clk lies 0.5 ns after the rising reference edge, half a cycle from that instant (case divided_edge_place).

The case `phase_hit` checked the earlier rule, in which the hit counted as a failure that only 4096 locked cycles cleared; it now checks that the hit relocks with no failure counted and that lock holds 4200 cycles.

Since the fresh review's repairs (logic bench at 2b19f45), `k4_reference_stops_and_returns` clears locked 19 cycles after the stop (21 before), and `k5_leaving_manual_mode_keeps_trim` reaches code 39 by the slew, one code a cycle, where it took one code a window; both pass with the same checks.

### Fresh review cases

A fresh review of the repaired controller plan (design review, section "Fresh review of the controller repair") gave findings R20-1 to R20-9, each with a case named k7. Before: `signoff sim` of the logic bench at tt at 5b73795 (the cases on the RTL of cc2c709). After: `signoff sim` of the logic bench at tt at 2b19f45, which built the controller with RaisedGap = 1 for every case. Both are RTL with the behavioural loop. Since 4e66fb8 the bench runs every case on the product build (RaisedGap = 0) and the raised-threshold cases again on the raised build; the table after this one gives that run. After the run at 5b73795 the case `k7_noband_transient` changed how it reads the lock time (the last rise of locked within 20 µs of the disturbance, where it had stopped at a lock already held before it), and `k7_track_noisy_short` narrowed its detector's uncertain band from 4 to 2 ps with the raised threshold added; the before figures below come from the run at 5b73795 and its cases.

| Case | Finding | What it runs | Before (5b73795) | After (2b19f45) |
|---|---|---|---|---|
| k7_watchdog_locked_hold | R20-1 | Lock held 200 µs at N = 8, 10 and 13 with div_clk 3 ns before the rising reference edge, at it (each edge 0.1 ns either way) and 3 ns after; then 6000 cycles of search and helper at N = 10 with div_clk held at 50, 25, 16.7 and 12.5 MHz, each 0.5% either way, restarted whenever it parks | Lock held and no ref_lost in all nine; ref_lost at 25 and 12.5 MHz (30 and 25 times at the exact rates) | Lock held and no ref_lost anywhere |
| k7_watchdog_ref_stop | R20-2 | Lock at N = 8 and 13, reference stopped 0.1, 0.3, 1, 5 and 50 µs | Locked, dz_en and sspd_en fell on the 20th divided edge after the stop (limit 16 and 2); search and lock 13.78 (N = 8) and 12.18 µs (N = 13) after the return; the 0.1 and 0.3 µs stops (5 and 14 divided edges) relock by the helper in 3.26 µs | Fell on the 18th divided edge, with preset high; search and lock after the return as before |
| k7_noband_transient | R20-3 | Helper at 4% of the model's gain (about five windows from 5%); one missing reference edge (band 20 at N = 10, searched 6% off with band 21 beyond the reach; band 0 at N = 13) or one extra (band 63 at N = 8), at every eighth cycle of the first 400 after the preset | no_band after 8, 21 and 22 of 51 disturbances, lock 345 to 348 µs later, after the park | No no_band; locked within 11.42, 19.42 and 17.54 µs of the disturbance at worst |
| k7_track_noisy_short | R20-4 | Gap model: shortest gap 15 + 4 (20 − code) + 16 u ps, largest 30 ps more, threshold 12 + u ps, u from 0 (-40 C) to 1 (85 C) and back over 40000-cycle ramps; gap_short at the boundary with p = 1, 0.5 and 0.05 a window | Largest gap up to 61 ps, over 50 ps for 64999 of 110000 cycles at every p | Largest gap at most 49.1 ps, shortest at least 11.0 ps; no window after a move onto a code under the threshold. With p = 0.05 the search kept a code under the threshold, which the noisy detector then let stand: 8045 of 110000 cycles (7.3%) under the threshold, none under 10 ps |
| k7_tracking_raised_rule | R20-4 | The trim rule alone: searched to 20, then clean up to 22 and short at 23, 60 windows | (not in the run at 5b73795) | Raised windows 16, 33 and 50, up to 21 and 22 at their ends, 23 never applied, as `tracking_raised` in `benches/trim_rules.py` |
| k7_manual_exit_trim | R20-5 | Locked in manual mode at N = 11 with trim 0 and 63, then manual mode off; gap model of k7_track_noisy_short at 27 C | Gap never within 10 to 50 ps in the 20 µs that followed (trim 15 and 48 at the end) | Within 10 to 50 ps 0.58 and 0.92 µs after manual mode ended, trim 22 |
| k7_manual_new_n | R20-6 | Manual band 23 locked at N = 10, then N = 13 (out of reach), then the band nearest 650 MHz | no_band and the park in feedback mode; no lock after the band write | No search, no no_band, no park; locked 2.76 µs after the band write |
| k7_manual_enter_mid_search | R20-6 | Manual mode set in the third search step, manual band in reach and 20% off; then manual mode set in the park after no_band (band 63 out of reach at N = 8) | In reach: locked 2.76 µs later; 20% off: no_band and the park (the park check was added after this run; on the sequencer of 5b73795 the park went on and no_band stayed) | In reach as before; 20% off: the helper retries at the manual band, no no_band, no park; in the park: park ended and no_band cleared within 50 cycles, neither again in 5000 |
| k7_new_n_parked | R20-7 | Parked at N = 8 (slowest band at 440 MHz), then N = 13 | Locked 13.20 µs after the write, no later retry in 400 µs | The same |
| k7_divide_write_same_or_bad | R20-8 | Locked at N = 10, then writes of 10, 14, 10, 7, 0, 255, 10, 1000 cycles apart | Lock held | The same |
| k7_deadzone_walk | R20-9 | Lock at N = 8 and 13, the ring then at the harmonic above or below; pump pulses from 0.05, 0.3 and 1 ns wide, each T_ref / N wider than the one before | Every pulse a pump event one cycle later, locked cleared within 3 cycles of the first pulse | The same |

Builds of the cases at 4e66fb8 (`signoff sim` of the logic bench at tt, RTL with the behavioural loop): every case below and above runs on the product build, and `k7_track_noisy_short` and `k7_tracking_raised_rule` run on the raised build too. Every other case, the replays included, printed the same figures on both builds when all 59 ran on each (the two binaries of that run, run by hand on the same inputs). The 59 cases are the 58 of 2b19f45 and `replay_recorded_sequences`, the check that both kinds of recorded sequence are given, which now prints as a case whether it passes or not. On the product build the two cases are listed misses, since the product has no raised threshold; their other checks count there and pass.

| Case | Product build (RaisedGap = 0) | Raised build (RaisedGap = 1) |
|---|---|---|
| k7_track_noisy_short | Listed miss: largest gap up to 61.0 ps, over 50 ps for 64999 of 110000 cycles at p = 1, 0.5 and 0.05, since tracking cannot climb as the gap opens (trim 20 at the end); shortest gap at least 11.0 ps, 0, 65 and 385 cycles under the threshold, no window after a move onto a short code | Pass: largest gap at most 49.1, 48.3 and 47.0 ps at p = 1, 0.5 and 0.05, shortest at least 11.0 ps; 108, 557 and 8045 of 110000 cycles under the threshold, none under 10 ps |
| k7_tracking_raised_rule | Listed miss: no window at the raised threshold and no move in 60 windows, held at 20; code 23 never applied | Pass: raised windows 16, 33 and 50, up to 21 and 22 at their ends, 23 never applied |
| divided_edge_at_sampling_instant | Listed miss, as before: lock after 692 cycles, then 2 losses of lock and 1265 of 2000 cycles with a last count other than 32 | Not run |

The k7 cases R20-7 to R20-9 passed before any change: a new N already ended the park, the divide register already signalled only an accepted N that differs from the present one, and every pump pulse was already counted. The case `c5_false_locks_beyond_last_band` now raises no_band after a second band search, 1194 cycles after the start with 6 handovers, where it took 607 cycles and 3.

| Figure | Value | Run |
|---|---|---|
| Failed cases of the logic bench, product build (RaisedGap = 0) | 0 of 59, with 3 listed misses (divided_edge_at_sampling_instant, k7_track_noisy_short, k7_tracking_raised_rule) | `signoff sim` of the logic bench at tt at 4e66fb8, RTL with the behavioural loop and recorded transistor sequences |
| Failed cases of the logic bench, raised build (RaisedGap = 1) | 0 of 2 (k7_track_noisy_short, k7_tracking_raised_rule) | the same run |
| Failed cases of the logic bench, all on RaisedGap = 1 | 0 of 58, with 1 listed miss (divided_edge_at_sampling_instant) | `signoff sim` of the logic bench at tt at 2b19f45 |
| Failed cases of the logic bench before the fresh review's repairs | 7 of 57 (the k7 cases of R20-1 to R20-6), with the same listed miss | `signoff sim` of the logic bench at tt at 5b73795 |
| Band changes outside the idle hold, case g6_band_change_under_idle_hold | 0 of 18 | logic bench at tt at cc2c709, RTL with the behavioural loop |
| Unknown outputs after reset | 0 | `signoff sim` of the reset bench at tt at 2b19f45, RTL in Icarus |
| Cold start to locked, N = 8 to 13 | 564 to 687 cycles (11.3 to 13.7 µs) | logic bench at tt at cc2c709 and at 2b19f45, behavioural loop |
| Helper windows from a 5.2% band error to the handover | 2 | logic bench at tt, behavioural loop |
| Start to locked after a search misled onto a band beyond the reach, with one helper move | 829 (N = 8) and 877 (N = 10) cycles, 16.6 and 17.5 µs | logic bench at tt, RTL of c2d658a and of cc2c709, behavioural loop |
| Cases of the clock-domain test that fail | 0 of 7 (the two k7 cases added at the fresh review) | `tests/test_clock_domains.py`, RTL of 2b19f45 in Icarus; 0 of 5 on the RTL of c2d658a |

# Controller path in half a reference cycle at the slow corner

Both flip-flops of the divided count's synchroniser ran on the falling reference edge, and the Gray decoder, the window subtraction and the search compare read their output in the rising-edge domain, so that path had half a cycle. Synthesised with yosys on sky130_fd_sc_hd and timed by OpenSTA on the unplaced netlist with ideal clocks and a 5% derate at ss_100C_1v60, it took 15.1 ns in 9.7 ns: setup -5.454 ns at 95 endpoints, -352.0 ns in total (`scripts/timing_unplaced.py` on the RTL of 7b431bb). The div_clk and pump_pulse counters also took rst_n directly, so the release of their reset could fall on an edge of their own clock.

The fix keeps the first flip-flop on the falling edge, where in lock it samples half a cycle from the divided edges, moves the second to the rising edge with nothing between, and registers the decoded count on the rising edge. Each counter releases its reset on its own second edge through two flip-flops, and the reference domain reads those two with the Gray code, so the first two edges after a reset still count. The falling-edge flip-flops are released by a rising-edge flip-flop of their own. At ss_100C_1v60 the worst setup slack is now 3.265 ns and the worst ref_clk path 6.220 ns, and the sequencer sees the divided count one cycle later (RTL of c2d658a, controller guide, sections Clock domains and Static timing, unplaced).

Two steps on the way failed. A plain reset synchroniser in the pump domain swallowed the first two pump pulses after a reset: the logic bench still passed, but its case c1_pump_pulse_after_handover cleared lock 9 cycles after the supply step in place of 7. A reset synchroniser of their own on the falling edge for the falling-edge flip-flops missed removal by 1 ps at ss_100C_1v60, and their release from the rising-edge reset net missed recovery by 0.495 ns through its 220 unbuffered loads.

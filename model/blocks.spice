* Behavioural loop blocks

* Every block has the ports of its transistor block, so one can stand in for the other in a loop deck.
* Logic levels follow the vdd port in the B-sources. The XSPICE bridges use the deck's {vdd} and ground.

* logic level of a node, 0 to 1 over about 40 mV around mid-rail
.func is_high(node_voltage, supply) {0.5*(1 + tanh((node_voltage - supply/2)/0.01))}

* smooth step of x about zero
.func smooth_step(x, width) {0.5*(1 + tanh(x/width))}

* XSPICE bridges and gates
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.model gate_and d_and(rise_delay=5p fall_delay=5p input_load=1e-15)
.model gate_or d_or(rise_delay=5p fall_delay=5p input_load=1e-15)
.model gate_xor d_xor(rise_delay=5p fall_delay=5p input_load=1e-15)
.model gate_xnor d_xnor(rise_delay=5p fall_delay=5p input_load=1e-15)
.model gate_invert d_inverter(rise_delay=5p fall_delay=5p input_load=1e-15)
.model logic_one d_pullup(load=1e-15)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=5p fall_delay=5p)


* Slew-limited buffer
* The output slews at a fixed rate towards the rail its input calls for, so its mid-rail delay is
* vdd/(2*slew) and its 10-90% edge 0.8*vdd/slew. The target moves over 0.2 V of input, a few
* picoseconds on a tap edge, so that trap integrates the start of each slew smoothly.

.subckt slew_buffer in out vdd vss params: slew=30e9 invert=0
* target rail
Btarget target vss V = v(vdd,vss) * (invert + (1 - 2*invert)*smooth_step(v(in,vss) - v(vdd,vss)/2, 0.05))

* slewing state, linear within 0.2 V of the target
Cstate state vss 1p
Bstate vss state I = 1p * slew * tanh((v(target,vss) - v(state,vss))/0.2)

* output
Bout out vss V = v(state,vss)
.ends


* Pulse ring
* A phase integrator: 1 nF takes 1 A per GHz, so v(phase) counts ring cycles since fire.
* Tap k rises at phase k/12 + 1/24 (mod 1) and stays high a quarter cycle.
* fb, fb_b and idle_b are not modelled: the ring holds no idle state and its pulse width is a
* fixed quarter period.

.subckt pulse_ring_bhv tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 vtune
+ band0 band1 band2 band3 band4 band5 fb fb_b idle_b fire vdd vss
.param f0=0.96 band_step=0.041 tuning_gain=0.2 vtune_center=0.9 edge=23p

* quarter-period pulse of a tap, x in cycles from its rising edge, edges of about 2.2*edge
.func tap_pulse(x, ghz) {0.5*(1 + tanh((cos(2*pi*(x - 0.125)) - cos(0.25*pi))/(2*pi*sin(0.25*pi)*ghz*1e9*edge)))}

* band code
Bcode code vss V = is_high(v(band0,vss), v(vdd,vss)) + 2*is_high(v(band1,vss), v(vdd,vss))
+ + 4*is_high(v(band2,vss), v(vdd,vss)) + 8*is_high(v(band3,vss), v(vdd,vss))
+ + 16*is_high(v(band4,vss), v(vdd,vss)) + 32*is_high(v(band5,vss), v(vdd,vss))

* frequency in GHz
Bfrequency frequency vss V = f0/(1 + band_step*v(code,vss)) * (1 + tuning_gain*(v(vtune,vss) - vtune_center))

* phase integrator, runs from the fire edge on
Cphase phase vss 1n
Bphase vss phase I = v(frequency,vss) * max(is_high(v(fire,vss), v(vdd,vss)), u(v(phase,vss) - 1m))
* DC path for the phase node, a leak of 1e-6 cycle per microsecond
Rphase_leak phase vss 1e15

* taps, low until their first rising edge
Btap0 tap0 vss V = v(vdd,vss) * u(v(phase,vss) - 0/12) * tap_pulse(v(phase,vss) - 0/12 - 1/24, v(frequency,vss))
Btap1 tap1 vss V = v(vdd,vss) * u(v(phase,vss) - 1/12) * tap_pulse(v(phase,vss) - 1/12 - 1/24, v(frequency,vss))
Btap2 tap2 vss V = v(vdd,vss) * u(v(phase,vss) - 2/12) * tap_pulse(v(phase,vss) - 2/12 - 1/24, v(frequency,vss))
Btap3 tap3 vss V = v(vdd,vss) * u(v(phase,vss) - 3/12) * tap_pulse(v(phase,vss) - 3/12 - 1/24, v(frequency,vss))
Btap4 tap4 vss V = v(vdd,vss) * u(v(phase,vss) - 4/12) * tap_pulse(v(phase,vss) - 4/12 - 1/24, v(frequency,vss))
Btap5 tap5 vss V = v(vdd,vss) * u(v(phase,vss) - 5/12) * tap_pulse(v(phase,vss) - 5/12 - 1/24, v(frequency,vss))
Btap6 tap6 vss V = v(vdd,vss) * u(v(phase,vss) - 6/12) * tap_pulse(v(phase,vss) - 6/12 - 1/24, v(frequency,vss))
Btap7 tap7 vss V = v(vdd,vss) * u(v(phase,vss) - 7/12) * tap_pulse(v(phase,vss) - 7/12 - 1/24, v(frequency,vss))
Btap8 tap8 vss V = v(vdd,vss) * u(v(phase,vss) - 8/12) * tap_pulse(v(phase,vss) - 8/12 - 1/24, v(frequency,vss))
Btap9 tap9 vss V = v(vdd,vss) * u(v(phase,vss) - 9/12) * tap_pulse(v(phase,vss) - 9/12 - 1/24, v(frequency,vss))
Btap10 tap10 vss V = v(vdd,vss) * u(v(phase,vss) - 10/12) * tap_pulse(v(phase,vss) - 10/12 - 1/24, v(frequency,vss))
Btap11 tap11 vss V = v(vdd,vss) * u(v(phase,vss) - 11/12) * tap_pulse(v(phase,vss) - 11/12 - 1/24, v(frequency,vss))
.ends


* Tap buffers
* sample_out slews at 8 V/ns, so it crosses mid-rail about 111 ps after tap 0 does.

.subckt tap_buffers_bhv tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ lo_tap0 lo_tap1 lo_tap2 lo_tap3 sample_out div_out vdd vss
* equal tap loads, about one tap inverter each
Ctap0 tap0 vss 2f
Ctap1 tap1 vss 2f
Ctap2 tap2 vss 2f
Ctap3 tap3 vss 2f
Ctap4 tap4 vss 2f
Ctap5 tap5 vss 2f
Ctap6 tap6 vss 2f
Ctap7 tap7 vss 2f
Ctap8 tap8 vss 2f
Ctap9 tap9 vss 2f
Ctap10 tap10 vss 2f
Ctap11 tap11 vss 2f

* inverted LO taps
Xlo0 tap0 lo_tap0 vdd vss slew_buffer slew=30e9 invert=1
Xlo1 tap3 lo_tap1 vdd vss slew_buffer slew=30e9 invert=1
Xlo2 tap6 lo_tap2 vdd vss slew_buffer slew=30e9 invert=1
Xlo3 tap9 lo_tap3 vdd vss slew_buffer slew=30e9 invert=1

* sampler and divider copies
Xsample tap0 sample_out vdd vss slew_buffer slew=8e9 invert=0
Xdivider tap6 div_out vdd vss slew_buffer slew=30e9 invert=0
.ends


* LO buffers

* The trim is not modelled: each phase is its tap's quarter-period pulse.
.subckt lo_buffers_bhv lo_tap0 lo_tap1 lo_tap2 lo_tap3 trim0 trim1 trim2 trim3 trim4 trim5 lo0 lo1 lo2 lo3 vdd vss
Xlo0 lo_tap0 lo0 vdd vss slew_buffer slew=30e9 invert=1
Xlo1 lo_tap1 lo1 vdd vss slew_buffer slew=30e9 invert=1
Xlo2 lo_tap2 lo2 vdd vss slew_buffer slew=30e9 invert=1
Xlo3 lo_tap3 lo3 vdd vss slew_buffer slew=30e9 invert=1
.ends


* Gap detector
* Each flip-flop clocks on the rising edge of the next phase and reads the previous phase delayed
* by t_th, so it holds one when that phase fell less than t_th earlier. The bridges resolve an edge
* to one time step, so run with steps well under t_th when the threshold matters.

.subckt gap_detector_bhv lo0 lo1 lo2 lo3 gap_short vdd vss
.model threshold_delay d_buffer(rise_delay=20p fall_delay=20p input_load=1e-15)

* phases to logic
Ain [lo0 lo1 lo2 lo3] [phase0 phase1 phase2 phase3] to_logic

* previous phases delayed by t_th
Adelay0 phase0 late0 threshold_delay
Adelay1 phase1 late1 threshold_delay
Adelay2 phase2 late2 threshold_delay
Adelay3 phase3 late3 threshold_delay

* arbiters on adjacent pairs
Aarbiter01 late0 phase1 NULL NULL short01 short01_b flop
Aarbiter12 late1 phase2 NULL NULL short12 short12_b flop
Aarbiter23 late2 phase3 NULL NULL short23 short23_b flop
Aarbiter30 late3 phase0 NULL NULL short30 short30_b flop

* any short gap
Aany [short01 short12 short23 short30] any_short gate_or
Aout [any_short] [gap_short] to_analog
.ends


* Reference buffer

.subckt ref_buffer_bhv ref_in ref_clk sample_clk vdd vss
* input load
Cin ref_in vss 5f

* separate buffers
Xref ref_in ref_clk vdd vss slew_buffer slew=30e9 invert=0
Xsample ref_in sample_clk vdd vss slew_buffer slew=30e9 invert=0
.ends


* Sub-sampling phase detector
* Tracks sample_out while sample_clk is low and holds it from the clock's mid-rail crossing. The hold
* capacitor is 1 nF so that its charge stands far above chgtol and the step control resolves the
* hold instant; with a few femtofarads the instant falls on the time grid, up to half a step off.
* The 1 ps tracking time constant makes the held value lag sample_out by about 1 ps.
* The transconductor then drives Gm*(vdd/2 - v_held) into icp for tau after the edge.

.subckt sspd_bhv sample_out sample_clk en ibias icp vdd vss
.param gm=4.8u tau_ns=0.5 c_hold=1n t_track=1p

* bias line load, a diode-connected device at about 0.6 V
Rbias ibias vss 60k

* clock level, over a few picoseconds of the clock edge
Bclock clock_high vss V = smooth_step(v(sample_clk,vss) - v(vdd,vss)/2, 0.05)

* track and hold
Chold held vss {c_hold}
Btrack vss held I = c_hold/t_track * (1 - v(clock_high,vss)) * (v(sample_out,vss) - v(held,vss))
Rhold_leak held vss 1e9

* time since the sampling edge, one volt per nanosecond
Cage age vss 1p
Bage vss age I = 1m*v(clock_high,vss) - 10m*(1 - v(clock_high,vss))*v(age,vss)
Rage_leak age vss 1e9

* pulsed transconductor
Bicp vss icp I = gm * (v(vdd,vss)/2 - v(held,vss)) * is_high(v(en,vss), v(vdd,vss))
+ * v(clock_high,vss) * smooth_step(tau_ns - v(age,vss), 0.005)
.ends


* Loop filter

.subckt loop_filter_bhv vtune preset vpreset vdd vss
* series zero
R1 vtune n1 22k
C1 n1 vss 20p

* third pole
C2 vtune vss 0.8p

* preset switch, about 2 kohm on
Bpreset vpreset vtune I = 0.5m * is_high(v(preset,vss), v(vdd,vss)) * (v(vpreset,vss) - v(vtune,vss))
.ends


* Divider
* A counter of div_out rising edges: at each edge it steps to count + 1, or wraps to zero when
* count + 1 equals N, and div_clk goes high for that one input cycle. After en rises, the first
* div_clk rising edge is the N-th rising edge of div_out.

.subckt tspc_divider_bhv div_out n0 n1 n2 n3 en div_clk vdd vss
* inputs to logic
Ain [div_out n0 n1 n2 n3 en] [clock m0 m1 m2 m3 enable] to_logic

* reset while disabled
Areset enable reset gate_invert

* count + 1
Asum0 q0 s0 gate_invert
Asum1 [q1 q0] s1 gate_xor
Acarry2 [q1 q0] c2 gate_and
Asum2 [q2 c2] s2 gate_xor
Acarry3 [q2 q1 q0] c3 gate_and
Asum3 [q3 c3] s3 gate_xor

* terminal count, count + 1 equals N
Aequal0 [s0 m0] e0 gate_xnor
Aequal1 [s1 m1] e1 gate_xnor
Aequal2 [s2 m2] e2 gate_xnor
Aequal3 [s3 m3] e3 gate_xnor
Aterminal [e0 e1 e2 e3] terminal gate_and
Anot_terminal terminal continue gate_invert

* next count, zero at the terminal count
Anext0 [s0 continue] d0 gate_and
Anext1 [s1 continue] d1 gate_and
Anext2 [s2 continue] d2 gate_and
Anext3 [s3 continue] d3 gate_and

* count and output registers
Aq0 d0 clock NULL reset q0 q0_b flop
Aq1 d1 clock NULL reset q1 q1_b flop
Aq2 d2 clock NULL reset q2 q2_b flop
Aq3 d3 clock NULL reset q3 q3_b flop
Aoutput terminal clock NULL reset pulse pulse_b flop
Aout [pulse] [div_clk] to_analog
.ends


* Phase-frequency detector

.subckt pfd_bhv ref_clk div_clk en up dn vdd vss
.model reset_delay d_and(rise_delay=200p fall_delay=5p input_load=1e-15)
.model disable d_inverter(rise_delay=5p fall_delay=5p input_load=1e-15)
.model either d_or(rise_delay=5p fall_delay=5p input_load=1e-15)

* inputs to logic
Ain [ref_clk div_clk en] [reference divided enable] to_logic

* tri-state flip-flops
Aone one logic_one
Aup one reference NULL clear up_state up_b flop
Adn one divided NULL clear dn_state dn_b flop

* reset of both, 200 ps after both are high, and held while en is low
Aboth [up_state dn_state] both reset_delay
Aoff enable disabled disable
Aclear [both disabled] clear either

* outputs
Aout [up_state dn_state] [up dn] to_analog
.ends


* Helper charge pump
* With dz_en high each difference pulse (up and not dn, dn and not up) drives current only for the
* part that outlasts t_dz, as an AND of the pulse with its own delayed copy would.
* ibias is only loaded: the pump current is a fixed 20 uA.

.subckt charge_pump_bhv up dn en dz_en ibias vtune vdd vss
.param icp=20u t_dz_ns=3.5

* bias line load, a diode-connected device at about 0.6 V
Rbias ibias vss 60k

* difference pulses
Bup_only up_only vss V = is_high(v(up,vss), v(vdd,vss)) * (1 - is_high(v(dn,vss), v(vdd,vss)))
Bdn_only dn_only vss V = is_high(v(dn,vss), v(vdd,vss)) * (1 - is_high(v(up,vss), v(vdd,vss)))

* age of each difference pulse, one volt per nanosecond
Cage_up age_up vss 1p
Bage_up vss age_up I = 1m*v(up_only,vss) - 10m*(1 - v(up_only,vss))*v(age_up,vss)
Rage_up_leak age_up vss 1e9
Cage_dn age_dn vss 1p
Bage_dn vss age_dn I = 1m*v(dn_only,vss) - 10m*(1 - v(dn_only,vss))*v(age_dn,vss)
Rage_dn_leak age_dn vss 1e9

* plain pump with dz_en low, dead-zone pump with dz_en high
Bpump vss vtune I = icp * is_high(v(en,vss), v(vdd,vss)) * (
+ (1 - is_high(v(dz_en,vss), v(vdd,vss))) * (is_high(v(up,vss), v(vdd,vss)) - is_high(v(dn,vss), v(vdd,vss)))
+ + is_high(v(dz_en,vss), v(vdd,vss)) * (smooth_step(v(age_up,vss) - t_dz_ns, 0.01) - smooth_step(v(age_dn,vss) - t_dz_ns, 0.01)))
.ends


* Bias

.subckt bias_bhv en ib_cp ib_gm vdd vss
Bcp vdd ib_cp I = 10u * is_high(v(en,vss), v(vdd,vss))
Bgm vdd ib_gm I = 10u * is_high(v(en,vss), v(vdd,vss))
.ends

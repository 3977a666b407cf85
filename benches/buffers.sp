* Tap buffers, LO stage and gap detector

.param period=2n width=700p edge=80p start=500p
.csparam vdd={vdd}
.csparam period={period}
.option method=trap

* supplies, one for each block under test
Vdd vdd 0 {vdd}
Vtap vdd_tap 0 {vdd}
Vlo vdd_lo 0 {vdd}
Vdet vdd_det 0 {vdd}

* ring taps
* Each tap is a ramp through 100 ohm into 30 fF, which stands for the rest of the ring node, so the deck
* shows the stage's own timing without the gates' mismatch.
Vs0 drive0 0 PULSE(0 {vdd} {start+0*period/12} {edge} {edge} {width-edge} {period})
Rs0 drive0 tap0 100
Cring0 tap0 0 30f
Vs1 drive1 0 PULSE(0 {vdd} {start+1*period/12} {edge} {edge} {width-edge} {period})
Rs1 drive1 tap1 100
Cring1 tap1 0 30f
Vs2 drive2 0 PULSE(0 {vdd} {start+2*period/12} {edge} {edge} {width-edge} {period})
Rs2 drive2 tap2 100
Cring2 tap2 0 30f
Vs3 drive3 0 PULSE(0 {vdd} {start+3*period/12} {edge} {edge} {width-edge} {period})
Rs3 drive3 tap3 100
Cring3 tap3 0 30f
Vs4 drive4 0 PULSE(0 {vdd} {start+4*period/12} {edge} {edge} {width-edge} {period})
Rs4 drive4 tap4 100
Cring4 tap4 0 30f
Vs5 drive5 0 PULSE(0 {vdd} {start+5*period/12} {edge} {edge} {width-edge} {period})
Rs5 drive5 tap5 100
Cring5 tap5 0 30f
Vs6 drive6 0 PULSE(0 {vdd} {start+6*period/12} {edge} {edge} {width-edge} {period})
Rs6 drive6 tap6 100
Cring6 tap6 0 30f
Vs7 drive7 0 PULSE(0 {vdd} {start+7*period/12} {edge} {edge} {width-edge} {period})
Rs7 drive7 tap7 100
Cring7 tap7 0 30f
Vs8 drive8 0 PULSE(0 {vdd} {start+8*period/12} {edge} {edge} {width-edge} {period})
Rs8 drive8 tap8 100
Cring8 tap8 0 30f
Vs9 drive9 0 PULSE(0 {vdd} {start+9*period/12} {edge} {edge} {width-edge} {period})
Rs9 drive9 tap9 100
Cring9 tap9 0 30f
Vs10 drive10 0 PULSE(0 {vdd} {start+10*period/12} {edge} {edge} {width-edge} {period})
Rs10 drive10 tap10 100
Cring10 tap10 0 30f
Vs11 drive11 0 PULSE(0 {vdd} {start+11*period/12} {edge} {edge} {width-edge} {period})
Rs11 drive11 tap11 100
Cring11 tap11 0 30f

* trim code, set by the sweep
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 0

* blocks under test
Xtap tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 lo_tap0 lo_tap1 lo_tap2 lo_tap3
+ sample_out div_out vdd_tap 0 tap_buffers
Xlo lo_tap0 lo_tap1 lo_tap2 lo_tap3 trim0 trim1 trim2 trim3 trim4 trim5 lo0 lo1 lo2 lo3 vdd_lo 0 lo_buffers
Xdet lo0 lo1 lo2 lo3 gap_short vdd_det 0 gap_detector

* mixer, sampler and divider loads
XCm0 lo0 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCm1 lo1 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCm2 lo2 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCm3 lo3 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCs sample_out 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Cdiv div_out 0 5f

.save v(tap0) v(tap3) v(lo_tap0) v(lo0) v(lo1) v(lo2) v(lo3) v(gap_short) i(vtap) i(vlo) i(vdet)

.control
let vsup = vdd
let vmid = vdd/2
let v20 = 0.2*vdd
let v80 = 0.8*vdd

* code 0: delays, edges and power
tran 1p 10n
meas tran delay_rise trig v(tap0) val=$&vmid rise=4 targ v(lo0) val=$&vmid rise=4
meas tran delay_fall trig v(tap3) val=$&vmid rise=4 targ v(lo0) val=$&vmid fall=4
meas tran lo0_rise trig v(lo0) val=$&v20 rise=4 targ v(lo0) val=$&v80 rise=4
meas tran lo0_fall trig v(lo0) val=$&v80 fall=4 targ v(lo0) val=$&v20 fall=4
meas tran lo_tap_fall trig v(lo_tap0) val=$&v80 fall=4 targ v(lo_tap0) val=$&v20 fall=4
meas tran i_tap avg i(vtap) from=4n to=10n
meas tran i_lo avg i(vlo) from=4n to=10n
meas tran i_det avg i(vdet) from=4n to=10n
let lo_delay_rise_ps = delay_rise*1e12
let lo_delay_fall_ps = delay_fall*1e12
let lo0_rise_ps = lo0_rise*1e12
let lo0_fall_ps = lo0_fall*1e12
let lo_tap_fall_ps = lo_tap_fall*1e12
let power_tap_mw = -i_tap*$&vsup*1e3
let power_lo_mw = -i_lo*$&vsup*1e3
let power_detector_mw = -i_det*$&vsup*1e3
echo "lo_delay_rise_ps = $&lo_delay_rise_ps"
echo "lo_delay_fall_ps = $&lo_delay_fall_ps"
echo "lo0_rise_ps = $&lo0_rise_ps"
echo "lo0_fall_ps = $&lo0_fall_ps"
echo "lo_tap_fall_ps = $&lo_tap_fall_ps"
echo "power_tap_mw = $&power_tap_mw"
echo "power_lo_mw = $&power_lo_mw"
echo "power_detector_mw = $&power_detector_mw"
destroy all

* codes on both sides of every bit's carry, the four gaps of the third cycle and gap_short at the end
foreach value 0 1 2 3 4 7 8 15 16 31 32 47 48 55 56 62 63
  let code = $value
  let bits = code
  let level = (bits - 2*floor(bits/2))*$&vsup
  alter vtrim0 dc = $&level
  let bits = floor(bits/2)
  let level = (bits - 2*floor(bits/2))*$&vsup
  alter vtrim1 dc = $&level
  let bits = floor(bits/2)
  let level = (bits - 2*floor(bits/2))*$&vsup
  alter vtrim2 dc = $&level
  let bits = floor(bits/2)
  let level = (bits - 2*floor(bits/2))*$&vsup
  alter vtrim3 dc = $&level
  let bits = floor(bits/2)
  let level = (bits - 2*floor(bits/2))*$&vsup
  alter vtrim4 dc = $&level
  let bits = floor(bits/2)
  let level = (bits - 2*floor(bits/2))*$&vsup
  alter vtrim5 dc = $&level
  let bits = floor(bits/2)
  tran 2p 8n
  meas tran g0 trig v(lo0) val=$&vmid fall=3 targ v(lo1) val=$&vmid rise=3
  meas tran g1 trig v(lo1) val=$&vmid fall=3 targ v(lo2) val=$&vmid rise=3
  meas tran g2 trig v(lo2) val=$&vmid fall=3 targ v(lo3) val=$&vmid rise=3
  meas tran g3 trig v(lo3) val=$&vmid fall=3 targ v(lo0) val=$&vmid rise=4
  meas tran short find v(gap_short) at=7.9n
  let g0_ps = g0*1e12
  let g1_ps = g1*1e12
  let g2_ps = g2*1e12
  let g3_ps = g3*1e12
  let called = short > $&vmid
  echo "sweep_code = $&code"
  echo "sweep_gap01_ps = $&g0_ps"
  echo "sweep_gap12_ps = $&g1_ps"
  echo "sweep_gap23_ps = $&g2_ps"
  echo "sweep_gap30_ps = $&g3_ps"
  echo "sweep_gap_short = $&called"
  destroy all
end
.endc
.end

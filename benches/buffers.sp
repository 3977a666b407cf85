* Tap buffers, LO buffers and gap detector

.param period=2n width=480p shift=0 shift_tap=3 edge=80p start=200p
.csparam vdd={vdd}
.csparam period={period}
.csparam width={width}
.option method=trap

* supplies, one for each block under test
Vdd vdd 0 {vdd}
Vtap vdd_tap 0 {vdd}
Vlo vdd_lo 0 {vdd}
Vdet vdd_det 0 {vdd}

* ring taps
* Each tap comes from an inverter like a pulse gate output stage, driven by a pulse through 50 ohm.
* The 8 fF stands for the rest of the ring node.
Vs0 src0 0 PULSE({vdd} 0 {start+0*period/12+(shift_tap==0 ? shift : 0)} {edge} {edge} {width-edge} {period})
Rs0 src0 drive0 50
XMNs0 tap0 drive0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPs0 tap0 drive0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cring0 tap0 0 8f

Vs1 src1 0 PULSE({vdd} 0 {start+1*period/12+(shift_tap==1 ? shift : 0)} {edge} {edge} {width-edge} {period})
Rs1 src1 drive1 50
XMNs1 tap1 drive1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPs1 tap1 drive1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cring1 tap1 0 8f

Vs2 src2 0 PULSE({vdd} 0 {start+2*period/12+(shift_tap==2 ? shift : 0)} {edge} {edge} {width-edge} {period})
Rs2 src2 drive2 50
XMNs2 tap2 drive2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPs2 tap2 drive2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cring2 tap2 0 8f

Vs3 src3 0 PULSE({vdd} 0 {start+3*period/12+(shift_tap==3 ? shift : 0)} {edge} {edge} {width-edge} {period})
Rs3 src3 drive3 50
XMNs3 tap3 drive3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPs3 tap3 drive3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cring3 tap3 0 8f

Vs4 src4 0 PULSE({vdd} 0 {start+4*period/12+(shift_tap==4 ? shift : 0)} {edge} {edge} {width-edge} {period})
Rs4 src4 drive4 50
XMNs4 tap4 drive4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPs4 tap4 drive4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cring4 tap4 0 8f

Vs5 src5 0 PULSE({vdd} 0 {start+5*period/12+(shift_tap==5 ? shift : 0)} {edge} {edge} {width-edge} {period})
Rs5 src5 drive5 50
XMNs5 tap5 drive5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPs5 tap5 drive5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cring5 tap5 0 8f

Vs6 src6 0 PULSE({vdd} 0 {start+6*period/12+(shift_tap==6 ? shift : 0)} {edge} {edge} {width-edge} {period})
Rs6 src6 drive6 50
XMNs6 tap6 drive6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPs6 tap6 drive6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cring6 tap6 0 8f

Vs7 src7 0 PULSE({vdd} 0 {start+7*period/12+(shift_tap==7 ? shift : 0)} {edge} {edge} {width-edge} {period})
Rs7 src7 drive7 50
XMNs7 tap7 drive7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPs7 tap7 drive7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cring7 tap7 0 8f

Vs8 src8 0 PULSE({vdd} 0 {start+8*period/12+(shift_tap==8 ? shift : 0)} {edge} {edge} {width-edge} {period})
Rs8 src8 drive8 50
XMNs8 tap8 drive8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPs8 tap8 drive8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cring8 tap8 0 8f

Vs9 src9 0 PULSE({vdd} 0 {start+9*period/12+(shift_tap==9 ? shift : 0)} {edge} {edge} {width-edge} {period})
Rs9 src9 drive9 50
XMNs9 tap9 drive9 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPs9 tap9 drive9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cring9 tap9 0 8f

Vs10 src10 0 PULSE({vdd} 0 {start+10*period/12+(shift_tap==10 ? shift : 0)} {edge} {edge} {width-edge} {period})
Rs10 src10 drive10 50
XMNs10 tap10 drive10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPs10 tap10 drive10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cring10 tap10 0 8f

Vs11 src11 0 PULSE({vdd} 0 {start+11*period/12+(shift_tap==11 ? shift : 0)} {edge} {edge} {width-edge} {period})
Rs11 src11 drive11 50
XMNs11 tap11 drive11 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPs11 tap11 drive11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cring11 tap11 0 8f

* LO trim code 0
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

.save v(tap0) v(tap3) v(lo0) v(lo1) v(lo2) v(lo3) v(sample_out) v(div_out) v(gap_short)
.save v(xdet.short_held0) v(xdet.short_held1) v(xdet.short_held2) v(xdet.short_held3)
.save i(vtap) i(vlo) i(vdet)

.control
let vsup = vdd
let vmid = vdd/2
let v20 = 0.2*vdd
let v80 = 0.8*vdd
let v45 = 0.45*vdd
let v55 = 0.55*vdd
let vstep = 0.1*vdd
let quarter = period/4
let width_nominal = width
echo "vdd = $&vsup"

* nominal run, 500 MHz, gaps near 25 ps
tran 1p 10n
meas tran tap_rise trig v(tap0) val=$&v20 rise=4 targ v(tap0) val=$&v80 rise=4
meas tran tap_fall trig v(tap0) val=$&v80 fall=4 targ v(tap0) val=$&v20 fall=4
meas tran tap_gap trig v(tap0) val=$&vmid fall=4 targ v(tap3) val=$&vmid rise=4
meas tran lo0_rise trig v(lo0) val=$&v20 rise=4 targ v(lo0) val=$&v80 rise=4
meas tran lo0_fall trig v(lo0) val=$&v80 fall=4 targ v(lo0) val=$&v20 fall=4
meas tran lo1_rise trig v(lo1) val=$&v20 rise=4 targ v(lo1) val=$&v80 rise=4
meas tran lo1_fall trig v(lo1) val=$&v80 fall=4 targ v(lo1) val=$&v20 fall=4
meas tran lo2_rise trig v(lo2) val=$&v20 rise=4 targ v(lo2) val=$&v80 rise=4
meas tran lo2_fall trig v(lo2) val=$&v80 fall=4 targ v(lo2) val=$&v20 fall=4
meas tran lo3_rise trig v(lo3) val=$&v20 rise=4 targ v(lo3) val=$&v80 rise=4
meas tran lo3_fall trig v(lo3) val=$&v80 fall=4 targ v(lo3) val=$&v20 fall=4
meas tran delay_rise trig v(tap0) val=$&vmid rise=4 targ v(lo0) val=$&vmid rise=4
meas tran delay_fall trig v(tap0) val=$&vmid fall=4 targ v(lo0) val=$&vmid fall=4
meas tran gap01 trig v(lo0) val=$&vmid fall=4 targ v(lo1) val=$&vmid rise=4
meas tran gap12 trig v(lo1) val=$&vmid fall=4 targ v(lo2) val=$&vmid rise=4
meas tran gap23 trig v(lo2) val=$&vmid fall=4 targ v(lo3) val=$&vmid rise=4
meas tran gap30 trig v(lo3) val=$&vmid fall=4 targ v(lo0) val=$&vmid rise=5
meas tran sample_window trig v(sample_out) val=$&v45 rise=4 targ v(sample_out) val=$&v55 rise=4
meas tran sample_delay trig v(tap0) val=$&vmid rise=4 targ v(sample_out) val=$&vmid rise=4
meas tran div_rise trig v(div_out) val=$&v20 rise=4 targ v(div_out) val=$&v80 rise=4
meas tran div_fall trig v(div_out) val=$&v80 fall=4 targ v(div_out) val=$&v20 fall=4
meas tran i_tap avg i(vtap) from=4n to=10n
meas tran i_lo avg i(vlo) from=4n to=10n
meas tran i_det avg i(vdet) from=4n to=10n
meas tran short_level find v(gap_short) at=9.9n

* report in ps, V/ns and mW
let tap_rise_ps = tap_rise*1e12
let tap_fall_ps = tap_fall*1e12
let tap_gap_ps = tap_gap*1e12
let lo0_rise_ps = lo0_rise*1e12
let lo0_fall_ps = lo0_fall*1e12
let lo1_rise_ps = lo1_rise*1e12
let lo1_fall_ps = lo1_fall*1e12
let lo2_rise_ps = lo2_rise*1e12
let lo2_fall_ps = lo2_fall*1e12
let lo3_rise_ps = lo3_rise*1e12
let lo3_fall_ps = lo3_fall*1e12
let lo_delay_rise_ps = delay_rise*1e12
let lo_delay_fall_ps = delay_fall*1e12
let gap01_ps = gap01*1e12
let gap12_ps = gap12*1e12
let gap23_ps = gap23*1e12
let gap30_ps = gap30*1e12
let sample_slope_v_ns = $&vstep/sample_window*1e-9
let sample_delay_ps = sample_delay*1e12
let div_rise_ps = div_rise*1e12
let div_fall_ps = div_fall*1e12
let power_tap_mw = -i_tap*$&vsup*1e3
let power_lo_mw = -i_lo*$&vsup*1e3
let power_buffers_mw = power_tap_mw + power_lo_mw
let power_detector_mw = -i_det*$&vsup*1e3
echo "tap_rise_ps = $&tap_rise_ps"
echo "tap_fall_ps = $&tap_fall_ps"
echo "tap_gap_ps = $&tap_gap_ps"
echo "lo0_rise_ps = $&lo0_rise_ps"
echo "lo0_fall_ps = $&lo0_fall_ps"
echo "lo1_rise_ps = $&lo1_rise_ps"
echo "lo1_fall_ps = $&lo1_fall_ps"
echo "lo2_rise_ps = $&lo2_rise_ps"
echo "lo2_fall_ps = $&lo2_fall_ps"
echo "lo3_rise_ps = $&lo3_rise_ps"
echo "lo3_fall_ps = $&lo3_fall_ps"
echo "lo_delay_rise_ps = $&lo_delay_rise_ps"
echo "lo_delay_fall_ps = $&lo_delay_fall_ps"
echo "gap01_ps = $&gap01_ps"
echo "gap12_ps = $&gap12_ps"
echo "gap23_ps = $&gap23_ps"
echo "gap30_ps = $&gap30_ps"
echo "sample_slope_v_ns = $&sample_slope_v_ns"
echo "sample_delay_ps = $&sample_delay_ps"
echo "div_rise_ps = $&div_rise_ps"
echo "div_fall_ps = $&div_fall_ps"
echo "power_tap_mw = $&power_tap_mw"
echo "power_lo_mw = $&power_lo_mw"
echo "power_buffers_mw = $&power_buffers_mw"
echo "power_detector_mw = $&power_detector_mw"
echo "gap_short = $&short_level"

* pulse width lost in the source drivers and the buffers, used to aim the sweep
let offset = gap01 - ($&quarter - $&width_nominal)
let offset_ps = offset*1e12
echo "gap_offset_ps = $&offset_ps"
set offset = $&offset
destroy all

* gap sweep, all four gaps together
* Each run prints the gaps it measured, which are close to the aimed gaps.
set short_max0 = -1
set short_max1 = -1
set short_max2 = -1
set short_max3 = -1
set wide_min0 = 1
set wide_min1 = 1
set wide_min2 = 1
set wide_min3 = 1
foreach aim 40 30 25 23 22 21 20 19 18 17 15 10
  let width_now = $&quarter - $aim*1e-12 + $offset
  alterparam width = $&width_now
  reset
  tran 1p 8n
  meas tran g0 trig v(lo0) val=$&vmid fall=3 targ v(lo1) val=$&vmid rise=3
  meas tran g1 trig v(lo1) val=$&vmid fall=3 targ v(lo2) val=$&vmid rise=3
  meas tran g2 trig v(lo2) val=$&vmid fall=3 targ v(lo3) val=$&vmid rise=3
  meas tran g3 trig v(lo3) val=$&vmid fall=3 targ v(lo0) val=$&vmid rise=4
  meas tran s0 find v(xdet.short_held0) at=7.9n
  meas tran s1 find v(xdet.short_held1) at=7.9n
  meas tran s2 find v(xdet.short_held2) at=7.9n
  meas tran s3 find v(xdet.short_held3) at=7.9n
  meas tran level find v(gap_short) at=7.9n

  * record the widest gap called short and the narrowest called wide
  if s0 > $&vmid
    set call0 = 1
    if g0 > $short_max0
      set short_max0 = $&g0
    end
  else
    set call0 = 0
    if g0 < $wide_min0
      set wide_min0 = $&g0
    end
  end
  if s1 > $&vmid
    set call1 = 1
    if g1 > $short_max1
      set short_max1 = $&g1
    end
  else
    set call1 = 0
    if g1 < $wide_min1
      set wide_min1 = $&g1
    end
  end
  if s2 > $&vmid
    set call2 = 1
    if g2 > $short_max2
      set short_max2 = $&g2
    end
  else
    set call2 = 0
    if g2 < $wide_min2
      set wide_min2 = $&g2
    end
  end
  if s3 > $&vmid
    set call3 = 1
    if g3 > $short_max3
      set short_max3 = $&g3
    end
  else
    set call3 = 0
    if g3 < $wide_min3
      set wide_min3 = $&g3
    end
  end

  let g0_ps = g0*1e12
  let g1_ps = g1*1e12
  let g2_ps = g2*1e12
  let g3_ps = g3*1e12
  echo "sweep_aim_ps = $aim"
  echo "sweep_gap01_ps = $&g0_ps"
  echo "sweep_gap12_ps = $&g1_ps"
  echo "sweep_gap23_ps = $&g2_ps"
  echo "sweep_gap30_ps = $&g3_ps"
  echo "sweep_short01 = $call0"
  echo "sweep_short12 = $call1"
  echo "sweep_short23 = $call2"
  echo "sweep_short30 = $call3"
  echo "sweep_gap_short = $&level"
  destroy all
end

* threshold of each arbiter, midway between the last short and the first wide call
let threshold0_ps = ($short_max0 + $wide_min0)*0.5e12
let threshold1_ps = ($short_max1 + $wide_min1)*0.5e12
let threshold2_ps = ($short_max2 + $wide_min2)*0.5e12
let threshold3_ps = ($short_max3 + $wide_min3)*0.5e12
let resolution0_ps = ($wide_min0 - $short_max0)*1e12
echo "threshold01_ps = $&threshold0_ps"
echo "threshold12_ps = $&threshold1_ps"
echo "threshold23_ps = $&threshold2_ps"
echo "threshold30_ps = $&threshold3_ps"
echo "threshold_step_ps = $&resolution0_ps"

* one early tap: LO1 moved 25 ps early from gaps near 40 ps
let width_now = $&quarter - 40e-12 + $offset
alterparam width = $&width_now
alterparam shift = -25p
alterparam shift_tap = 3
reset
tran 1p 8n
meas tran g0 trig v(lo0) val=$&vmid fall=3 targ v(lo1) val=$&vmid rise=3
meas tran g1 trig v(lo1) val=$&vmid fall=3 targ v(lo2) val=$&vmid rise=3
meas tran g2 trig v(lo2) val=$&vmid fall=3 targ v(lo3) val=$&vmid rise=3
meas tran s0 find v(xdet.short_held0) at=7.9n
meas tran s1 find v(xdet.short_held1) at=7.9n
meas tran s2 find v(xdet.short_held2) at=7.9n
meas tran level find v(gap_short) at=7.9n
let g0_ps = g0*1e12
let g1_ps = g1*1e12
let g2_ps = g2*1e12
let l0 = s0/$&vsup
let l1 = s1/$&vsup
let l2 = s2/$&vsup
echo "shifted_gap01_ps = $&g0_ps"
echo "shifted_gap12_ps = $&g1_ps"
echo "shifted_gap23_ps = $&g2_ps"
echo "shifted_latch01 = $&l0"
echo "shifted_latch12 = $&l1"
echo "shifted_latch23 = $&l2"
echo "shifted_gap_short = $&level"
destroy all

* 650 MHz, gaps near 40 ps and near 12 ps
alterparam shift = 0
alterparam period = 1.54n
foreach aim 40 12
  let width_now = 385e-12 - $aim*1e-12 + $offset
  alterparam width = $&width_now
  reset
  tran 1p 8n
  meas tran g0 trig v(lo0) val=$&vmid fall=3 targ v(lo1) val=$&vmid rise=3
  meas tran g3 trig v(lo3) val=$&vmid fall=3 targ v(lo0) val=$&vmid rise=4
  meas tran lo_rise trig v(lo0) val=$&v20 rise=3 targ v(lo0) val=$&v80 rise=3
  meas tran level find v(gap_short) at=7.9n
  let g0_ps = g0*1e12
  let g3_ps = g3*1e12
  let lo_rise_ps = lo_rise*1e12
  echo "f650_gap01_ps = $&g0_ps"
  echo "f650_gap30_ps = $&g3_ps"
  echo "f650_lo0_rise_ps = $&lo_rise_ps"
  echo "f650_gap_short = $&level"
  destroy all
end
.endc
.end

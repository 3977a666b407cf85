* Behavioural loop at 500 MHz

* Run with blocks.spice copied into the working directory.
.include blocks.spice

* operating point: N = 10, band 22 with vtune for 500 MHz
.param f_target=500e6 f_band=960e6/(1 + 0.041*22) tuning_gain=0.2
.param v_lock={0.9 + (f_target/f_band - 1)/tuning_gain}

* starting errors: sample_out late by phase_error, ring fast by frequency_error
.param phase_error=25p frequency_error=0
.param v_start={v_lock + frequency_error/tuning_gain}
.param f_start={f_band*(1 + tuning_gain*(v_start - 0.9))}

* start-up timing
* The first sampling edge is the reference's mid-rail crossing plus 15.7 ps of reference buffer.
* sample_out trails tap 0 by 110.65 ps of sampler buffer, and the ring starts at fire's mid-rail
* crossing with its first tap 0 edge 1/24 cycle later.
.param t_sample=40.0157n fire_cycles=17
.param t_fire={t_sample + phase_error - 110.65p - 25p - (fire_cycles + 1/24)/f_start}
* The divider's first edge is the tenth div_out edge after enable, about T/2 after the sampling edge.
.param t_divider_enable={t_sample - 9.25/f_start}

* supply
Vdd vdd 0 {vdd}

* 50 MHz reference, 50 ohm source with 0.5 ns edges
Vref ref_source 0 PULSE(0 {vdd} {40n - 0.25n} 0.5n 0.5n 9.5n 20n)
Rref ref_source ref_in 50

* controls
Vfire fire 0 PWL(0 0 {t_fire} 0 {t_fire + 50p} {vdd})
Vdivider_enable divider_enable 0 PWL(0 0 {t_divider_enable} 0 {t_divider_enable + 50p} {vdd})
Vsspd_enable sspd_enable 0 {vdd}
Vpump_enable pump_enable 0 {vdd}
Vdead_zone dead_zone 0 {vdd}
Vbias_enable bias_enable 0 {vdd}
Vpreset preset 0 0
Vpreset_level vpreset 0 {v_lock}
Vfb fb 0 0
Vfb_b fb_b 0 {vdd}
Vidle_b idle_b 0 {vdd}
Vtrim trim 0 0

* band 22 and N = 10
Vband_low band_low 0 0
Vband_high band_high 0 {vdd}
Vn_low n_low 0 0
Vn_high n_high 0 {vdd}

* ring and its buffers
Xring tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 vtune
+ band_low band_high band_high band_low band_high band_low fb fb_b idle_b fire vdd 0
+ pulse_ring_bhv
Xtaps tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ lo_tap0 lo_tap1 lo_tap2 lo_tap3 sample_out div_out vdd 0 tap_buffers_bhv
Xlo lo_tap0 lo_tap1 lo_tap2 lo_tap3 trim trim trim trim trim trim lo0 lo1 lo2 lo3 vdd 0 lo_buffers_bhv
Clo0 lo0 0 100f
Clo1 lo1 0 100f
Clo2 lo2 0 100f
Clo3 lo3 0 100f
Xgap lo0 lo1 lo2 lo3 gap_short vdd 0 gap_detector_bhv

* sampling loop
Xref ref_in ref_clk sample_clk vdd 0 ref_buffer_bhv
Xsspd sample_out sample_clk sspd_enable ib_gm sspd_out vdd 0 sspd_bhv
Vsspd_sense sspd_out vtune 0
Xfilter vtune preset vpreset vdd 0 loop_filter_bhv

* helper loop
Xdivider div_out n_low n_high n_low n_high divider_enable div_clk vdd 0 tspc_divider_bhv
Xpfd ref_clk div_clk divider_enable up dn vdd 0 pfd_bhv
Xpump up dn pump_enable dead_zone ib_cp pump_out vdd 0 charge_pump_bhv
Vhelper_sense pump_out vtune 0
Xbias bias_enable ib_cp ib_gm vdd 0 bias_bhv

* filter starts at the starting vtune
.ic v(vtune)={v_start} v(xfilter.n1)={v_start}

.control
* run 1 us, 10 ps steps are 200 a ring cycle
let stop_time = 1u
tran 10p $&stop_time 0 10p

let half = mean(v(vdd))/2
let lock_tolerance_ps = 5
let cycles = floor((stop_time - 40.1n)/20n)

* sampled phase error at each reference edge
let lock_cycle = 1
let k = 1
while k <= cycles
  meas tran sample_time when v(sample_clk)=$&half rise=$&k
  let search_from = sample_time - 1n
  meas tran edge_delay trig v(sample_clk) val=$&half rise=$&k targ v(sample_out) val=$&half rise=1 td=$&search_from
  let error_ps = edge_delay*1e12
  echo "phase_error_$&k = $&error_ps ps"
  if k = 1
    let first_error_ps = error_ps
  end
  if abs(error_ps) > lock_tolerance_ps
    let lock_cycle = k + 1
  end
  let k = k + 1
end
echo "first_error = $&first_error_ps ps"
echo "final_error = $&error_ps ps"

* lock: every later sample within the tolerance
let lock_time_ns = (lock_cycle - 1)*20
echo "lock_cycle = $&lock_cycle"
echo "lock_time = $&lock_time_ns ns"

* LO0 frequency over the last ten reference cycles
let window_start = sample_time - 200n
meas tran lo_span trig v(lo0) val=$&half rise=1 td=$&window_start targ v(lo0) val=$&half rise=101 td=$&window_start
let lo_frequency_mhz = 100/lo_span/1e6
let lo_error_ppm = (lo_frequency_mhz/500 - 1)*1e6
echo "lo0_frequency = $&lo_frequency_mhz MHz"
echo "lo0_frequency_error = $&lo_error_ppm ppm"

* charge from each path
meas tran helper_charge integ i(vhelper_sense) from=0 to=$&stop_time
meas tran helper_charge_last integ i(vhelper_sense) from=$&window_start to=$&stop_time
meas tran sspd_charge_last integ i(vsspd_sense) from=$&window_start to=$&stop_time
let helper_fc = helper_charge*1e15
let helper_last_fc = helper_charge_last*1e15
let sspd_last_fc = sspd_charge_last*1e15
echo "helper_charge = $&helper_fc fC"
echo "helper_charge_last_ten = $&helper_last_fc fC"
echo "sspd_charge_last_ten = $&sspd_last_fc fC"
meas tran vtune_final find v(vtune) at=$&stop_time
echo "vtune_final = $&vtune_final V"
.endc

.end

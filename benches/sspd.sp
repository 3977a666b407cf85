* Sampling phase detector sweep

.param vtune_v=0.9 offset=0 calibration=0 en_level=1 light=0
.param tap_delay='2n + offset + calibration'

* supply and controls
Vdd vdd 0 {vdd}
Ven en 0 {en_level*vdd}
* band bits 3 to 5, all low on the light bands
Vb3 band3 0 {(1-light)*vdd}
Vb4 band4 0 {(1-light)*vdd}
Vb5 band5 0 {(1-light)*vdd}
Ibias vdd ibias 10u
Vicp icp 0 {vtune_v}

* reference pad: 50 ohm source, 0.5 ns edges, 1 pF pad
Vref ref_source 0 pulse(0 {vdd} 1n 0.5n 0.5n 9.5n 20n)
Rref ref_source ref_in 50
Cpad ref_in 0 1p
Xref ref_in ref_clk sample_clk vdd 0 ref_buffer
* PFD clock pin and controller inputs
Cref ref_clk 0 20f

* ring tap: 25% pulses at 500 MHz through two kit inverters
Vtap tap_source 0 pulse({vdd} 0 {tap_delay} 60p 60p 1.5n 2n)
XNA tap_b tap_source 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPA tap_b tap_source vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* sampler buffer, about 8 V/ns into the sampler and its wire
XNB sample_out tap_b 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XPB sample_out tap_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
Cwire sample_out 0 15f

Xsspd sample_out sample_clk en band3 band4 band5 ibias icp vdd 0 sspd
* the transconductor input keeps its charge between cycles; start it near the midpoint
.ic v(xsspd.held)={vdd/2}

.options method=trap
.control
set num_threads=1

* reference buffer edges and the tap calibration, fifth reference cycle
tran 2p 96n 0 5p
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9
set half = $&half
set low = $&low
set high = $&high
meas tran t_ref_in when v(ref_in)=$half rise=5
meas tran t_ref_clk when v(ref_clk)=$half rise=5
meas tran t_sample_clk when v(sample_clk)=$half rise=5
meas tran ref_clk_rise trig v(ref_clk) val=$low rise=5 targ v(ref_clk) val=$high rise=5
meas tran ref_clk_fall trig v(ref_clk) val=$high fall=2 targ v(ref_clk) val=$low fall=2
meas tran sample_clk_rise trig v(sample_clk) val=$low rise=5 targ v(sample_clk) val=$high rise=5
meas tran sample_clk_fall trig v(sample_clk) val=$high fall=2 targ v(sample_clk) val=$low fall=2
let ref_clk_delay_ps = (t_ref_clk - t_ref_in)*1e12
let sample_clk_delay_ps = (t_sample_clk - t_ref_in)*1e12
let ref_clk_skew_ps = (t_ref_clk - t_sample_clk)*1e12
let rise_ps = ref_clk_rise*1e12
let fall_ps = ref_clk_fall*1e12
echo "ref_clk_delay_ps = $&ref_clk_delay_ps"
echo "sample_clk_delay_ps = $&sample_clk_delay_ps"
echo "ref_clk_skew_ps = $&ref_clk_skew_ps"
echo "ref_clk_rise_ps = $&rise_ps"
echo "ref_clk_fall_ps = $&fall_ps"
let rise_ps = sample_clk_rise*1e12
let fall_ps = sample_clk_fall*1e12
echo "sample_clk_rise_ps = $&rise_ps"
echo "sample_clk_fall_ps = $&fall_ps"
let t_from = t_sample_clk - 1.9n
meas tran t_tap when v(sample_out)=$half rise=1 from=$&t_from
let cal = t_sample_clk - t_tap
alterparam calibration = $&cal
reset

* offset and vtune sweep
foreach vt 0.5 0.9 1.3
  foreach off -1e-9 -250e-12 -100e-12 -50e-12 -25e-12 0 25e-12 50e-12 100e-12 1e-9
    alterparam vtune_v = $vt
    alterparam offset = $off
    reset
    tran 2p 96n 0 5p
    meas tran t_clk when v(sample_clk)=$half rise=5
    let t_from = t_clk + $off - 0.4n
    meas tran t_so when v(sample_out)=$half rise=1 from=$&t_from
    let t_early = t_so - 10p
    let t_late = t_so + 10p
    meas tran v_early find v(sample_out) at=$&t_early
    meas tran v_late find v(sample_out) at=$&t_late
    meas tran q integ i(vicp) from=76n to=96n
    meas tran tau trig v(xsspd.win) val=$half rise=5 targ v(xsspd.win) val=$half fall=5
    meas tran t_win when v(xsspd.win)=$half rise=5
    meas tran v_held find v(xsspd.held) at=$&t_win
    meas tran v_mid find v(xsspd.mid) at=$&t_win
    meas tran v_dump find v(xsspd.dump) at=$&t_win
    meas tran v_tap find v(sample_out) at=$&t_clk
    let offset_ps = (t_so - t_clk)*1e12
    let charge_fc = q*1e15
    let dv = v_held - v_mid
    let gm_us = -q/(tau*dv)*1e6
    let tau_ps = tau*1e12
    let slope_v_per_ns = (v_late - v_early)/20e-12*1e-9
    let dump_error_mv = (v_dump - $vt)*1e3
    echo "vtune_v = $vt"
    echo "offset_ps = $&offset_ps"
    echo "charge_fc = $&charge_fc"
    echo "held_v = $&v_held"
    echo "midpoint_v = $&v_mid"
    echo "tap_at_sample_v = $&v_tap"
    echo "gm_us = $&gm_us"
    echo "tau_ps = $&tau_ps"
    echo "slope_v_per_ns = $&slope_v_per_ns"
    echo "dump_error_mv = $&dump_error_mv"
  end
end

* en low: no charge
alterparam vtune_v = 0.9
alterparam offset = -100e-12
alterparam en_level = 0
reset
tran 2p 96n 0 5p
meas tran q integ i(vicp) from=76n to=96n
let charge_fc = q*1e15
echo "en_low_charge_fc = $&charge_fc"
.endc
.end

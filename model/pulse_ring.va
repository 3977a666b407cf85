// Pulse ring oscillator model

`include "disciplines.vams"
`include "constants.vams"

module pulse_ring_va(vtune, fire, fb, band0, band1, band2, band3, band4, band5,
                     tap0, tap3, tap6, tap9, sample_out, vdd, vss);
  inout vtune, fire, fb, band0, band1, band2, band3, band4, band5;
  inout tap0, tap3, tap6, tap9, sample_out, vdd, vss;
  electrical vtune, fire, fb, band0, band1, band2, band3, band4, band5;
  electrical tap0, tap3, tap6, tap9, sample_out, vdd, vss;

  // excess phase in cycles over a ramp at f_nominal, so that the node stays small near lock
  electrical excess;
  // run state, set by fire and cleared in feedback mode
  electrical started;

  // band table: frequency at v_center is f_top / (1 + band_step * code + band_curve * code^2)
  parameter real f_top = 960e6;
  parameter real band_step = 0.041;
  parameter real band_curve = 0;
  // fine tune: relative gain and its change over vtune
  parameter real kv_rel = 0.2;
  parameter real kv_curve = 0;
  parameter real v_center = 0.9;
  // ramp the excess phase is counted from
  parameter real f_nominal = 500e6;
  // slope of sample_out at its rising mid-rail crossing, V/s
  parameter real edge_slope = 8e9;
  // edge time of the LO taps, s
  parameter real edge_time = 23e-12;
  // logic threshold width of the control inputs, V
  parameter real level_width = 0.02;
  // time constant of the run state, s
  parameter real start_time = 5e-12;

  real supply, drive, firing, feedback, code, offset, frequency, running, cycles, sharpness, width;

  analog begin
    // Guard the divisors, since the first Newton steps of the operating point start from zero volts.
    supply = max(V(vdd, vss), 0.1);

    // band code from the six bits
    code = 0.5 * (1 + tanh((V(band0, vss) - supply / 2) / level_width))
         + 1.0 * (1 + tanh((V(band1, vss) - supply / 2) / level_width))
         + 2.0 * (1 + tanh((V(band2, vss) - supply / 2) / level_width))
         + 4.0 * (1 + tanh((V(band3, vss) - supply / 2) / level_width))
         + 8.0 * (1 + tanh((V(band4, vss) - supply / 2) / level_width))
         + 16.0 * (1 + tanh((V(band5, vss) - supply / 2) / level_width));

    // frequency from the band table and vtune
    offset = V(vtune, vss) - v_center;
    frequency = max(f_top / (1 + band_step * code + band_curve * code * code)
                    * (1 + kv_rel * offset + kv_curve * offset * offset), 1e6);

    // run state: rises to one after a fire edge and holds until feedback mode clears it
    firing = 0.5 * (1 + tanh((V(fire, vss) - supply / 2) / level_width));
    feedback = 0.5 * (1 + tanh((V(fb, vss) - supply / 2) / level_width));
    I(started) <+ start_time * ddt(V(started)) - firing * (1 - feedback) * (1 - V(started)) + feedback * V(started);
    I(started) <+ 1e-12 * V(started);
    running = min(max(V(started), 0), 1);
    cycles = f_nominal * $abstime + V(excess);

    // phase integrator
    // The drive starts with the transient, so the operating point holds the excess phase at zero.
    drive = ($abstime > 0) ? frequency * running - f_nominal : 0;
    I(excess) <+ 1e-9 * ddt(V(excess)) - 1e-9 * drive;
    I(excess) <+ 1e-15 * V(excess);

    // sampled edge, rising as cycles passes a whole number, with the given slope at mid-rail
    sharpness = edge_slope / (`M_PI * frequency * supply);
    V(sample_out, vss) <+ supply / 2 * (1 + tanh(sharpness * sin(2 * `M_PI * cycles))) * running;

    // LO taps, each high a quarter cycle from its rising edge
    width = 2 * `M_PI * sin(`M_PI / 4) * frequency * edge_time;
    V(tap0, vss) <+ supply / 2 * (1 + tanh((cos(2 * `M_PI * (cycles - 0.125)) - cos(`M_PI / 4)) / width)) * running;
    V(tap3, vss) <+ supply / 2 * (1 + tanh((cos(2 * `M_PI * (cycles - 0.375)) - cos(`M_PI / 4)) / width)) * running;
    V(tap6, vss) <+ supply / 2 * (1 + tanh((cos(2 * `M_PI * (cycles - 0.625)) - cos(`M_PI / 4)) / width)) * running;
    V(tap9, vss) <+ supply / 2 * (1 + tanh((cos(2 * `M_PI * (cycles - 0.875)) - cos(`M_PI / 4)) / width)) * running;
  end
endmodule

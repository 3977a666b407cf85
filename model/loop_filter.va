// Loop filter model

`include "disciplines.vams"
`include "constants.vams"

module loop_filter_va(vtune, preset, vpreset, vdd, vss);
  inout vtune, preset, vpreset, vdd, vss;
  electrical vtune, preset, vpreset, vdd, vss;
  electrical n1;

  parameter real r = 50e3;
  parameter real c1 = 13e-12;
  parameter real c2 = 0.52e-12;
  // preset switch on-resistance
  parameter real r_on = 2e3;
  parameter real level_width = 0.02;

  real closed;

  analog begin
    // series resistor with its thermal noise
    I(vtune, n1) <+ V(vtune, n1) / r;
    I(vtune, n1) <+ white_noise(4 * `P_K * $temperature / r, "resistor");

    // capacitors
    I(n1, vss) <+ c1 * ddt(V(n1, vss));
    I(vtune, vss) <+ c2 * ddt(V(vtune, vss));

    // preset switch
    closed = 0.5 * (1 + tanh((V(preset, vss) - V(vdd, vss) / 2) / level_width));
    I(vtune, vpreset) <+ closed * V(vtune, vpreset) / r_on;
  end
endmodule

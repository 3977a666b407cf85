// Controller take-over for the loop runs

module controller_takeover #(
  parameter logic [5:0] Band   = 6'd0,
  parameter logic [5:0] Trim   = 6'd0,
  parameter logic [3:0] Divide = 4'd10
) (
  // pre-roll and preset timing from the testbench
  input  logic       fast_clk,
  input  logic       clock_switch,
  input  logic       release_time,
  input  logic       fire_time,
  input  logic       close_time,
  input  logic       count_time,

  // controller reset and bus
  input  logic       rst_n,
  input  logic [2:0] bus_address,
  input  logic [7:0] bus_write_data,
  input  logic       bus_write,

  // from the loop
  input  logic       ref_clk,
  input  logic       div_clk,
  input  logic       gap_short,
  input  logic [3:0] lo,
  input  logic       pump_pulse,

  // control lines to the loop
  output logic [5:0] band,
  output logic [5:0] trim,
  output logic [3:0] n,
  output logic       fb,
  output logic       fb_b,
  output logic       idle_b,
  output logic       fire,
  output logic       preset,
  output logic       fll_en,
  output logic       dz_en,
  output logic       sspd_en,
  output logic       bias_en,

  // controller flags
  output logic       locked,
  output logic       no_band,
  output logic       window_end
);

  // line levels at time zero: fb, fb_b, idle_b, fire, preset, fll_en, dz_en, sspd_en, bias_en
  localparam logic [8:0] StartLevels = 9'b010010101;

  // controller clocks: the fast pre-roll clock, then the loop's
  logic clock;
  logic divided;
  logic divider_seen;

  assign clock = clock_switch ? ref_clk : fast_clk;

  // Until the loop divider's first edge the divided clock is the reference itself, as a locked helper gives.
  always_ff @(posedge div_clk) begin
    if (count_time) divider_seen <= 1'b1;
  end

  initial divider_seen = 1'b0;

  assign divided = divider_seen ? div_clk : clock;

  // controller, with the loop's observations after the clock switch
  logic [5:0] c_band;
  logic [5:0] c_trim;
  logic [3:0] c_n;
  logic       c_fb;
  logic       c_fb_b;
  logic       c_idle_b;
  logic       c_fire;
  logic       c_preset;
  logic       c_fll_en;
  logic       c_dz_en;
  logic       c_sspd_en;
  logic       c_bias_en;

  /* verilator lint_off PINCONNECTEMPTY */
  controller u_controller (
    .ref_clk       (clock),
    .rst_n         (rst_n),
    .div_clk       (divided),
    .gap_short     (gap_short && clock_switch),
    .lo            (lo & {4{clock_switch}}),
    .pump_pulse    (pump_pulse && clock_switch),
    .bus_address   (bus_address),
    .bus_write_data(bus_write_data),
    .bus_write     (bus_write),
    .bus_read_data (),
    .band          (c_band),
    .trim          (c_trim),
    // the transistor gap detector has no raised threshold; the run ends long before tracking would ask for it
    .gap_raise     (),
    .n             (c_n),
    .fb            (c_fb),
    .fb_b          (c_fb_b),
    .idle_b        (c_idle_b),
    .fire          (c_fire),
    .preset        (c_preset),
    .fll_en        (c_fll_en),
    .dz_en         (c_dz_en),
    .sspd_en       (c_sspd_en),
    .bias_en       (c_bias_en),
    .locked        (locked),
    .no_band       (no_band)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // window ends in the locked state, for the bench's record
  assign window_end = u_controller.u_sequencer.tick == 7'd31;

  // preset levels until the sampler starts, then the controller's lines
  // The helper's enable keeps the bench's start, which places the divider as the helper leaves it.
  logic [5:0] band_line;
  logic [5:0] trim_line;
  logic [3:0] n_line;
  logic [8:0] control_line;

  assign band_line    = close_time ? c_band : Band;
  assign trim_line    = close_time ? c_trim : Trim;
  assign n_line       = close_time ? c_n : Divide;
  assign control_line = {
    close_time ? c_fb : 1'b0,
    close_time ? c_fb_b : 1'b1,
    close_time ? c_idle_b : release_time,
    close_time ? c_fire : fire_time,
    close_time ? c_preset : 1'b1,
    count_time && (close_time ? c_fll_en : 1'b1),
    close_time ? c_dz_en : 1'b1,
    close_time ? c_sspd_en : 1'b0,
    close_time ? c_bias_en : 1'b1
  };

  // Each line leaves as its difference from its level at time zero, and lines that start high pass an inverting
  // bridge, because d_cosim holds every output low until its first evaluation and through the operating point.
  assign band = band_line ^ Band;
  assign trim = trim_line ^ Trim;
  assign n    = n_line ^ Divide;
  assign {fb, fb_b, idle_b, fire, preset, fll_en, dz_en, sspd_en, bias_en} = control_line ^ StartLevels;

endmodule

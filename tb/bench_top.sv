// Logic bench top

module bench_top #(
  // the product's value; 1 only in the build of the raised-threshold cases
  parameter bit RaisedGap = 1'b0
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       div_clk,
  input  logic       gap_short,
  input  logic [3:0] lo,
  input  logic       pump_pulse,
  input  logic [2:0] bus_address,
  input  logic [7:0] bus_write_data,
  input  logic       bus_write,
  output logic [7:0] bus_read_data,
  output logic [5:0] band,
  output logic [5:0] trim,
  output logic       gap_raise,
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
  output logic       locked,
  output logic       no_band,

  // the controller's pump events, as the sequencer sees them
  output logic       pump_event_seen,

  // the build's RaisedGap, read by the bench
  output logic       raised_gap,

  // the trim rule alone, fed a recorded gap_short sequence
  input  logic       trim_start,
  input  logic       trim_track,
  input  logic       trim_gap,
  output logic [5:0] trim_code,
  output logic       trim_raise,
  output logic       trim_done,
  output logic       trim_decision,
  output logic [5:0] trim_decision_code,
  output logic       trim_decision_keep
);

  controller #(.RaisedGap(RaisedGap)) u_controller (.*);

  assign pump_event_seen = u_controller.pump_event;
  assign raised_gap      = RaisedGap;

  logic trim_gap_sync;

  synchroniser #(.Width(1)) u_trim_sync (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .data_async(trim_gap),
    .data_sync (trim_gap_sync)
  );

  trim_search #(.Raised(RaisedGap)) u_trim_rule (
    .clk          (ref_clk),
    .rst_n        (rst_n),
    .start        (trim_start),
    .track        (trim_track),
    .load         (1'b0),
    .load_code    (6'd0),
    .slew         (1'b0),
    .gap_sync     (trim_gap_sync),
    .code         (trim_code),
    .raise        (trim_raise),
    .done         (trim_done),
    .decision     (trim_decision),
    .decision_code(trim_decision_code),
    .decision_keep(trim_decision_keep)
  );

endmodule

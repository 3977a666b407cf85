// padpulsering controller

module controller #(
  // Set only where the gap detector has the raised threshold that gap_raise selects; without it tracking holds its
  // code when the gap opens, and gap_raise stays low.
  parameter bit RaisedGap = 1'b0
) (
  input  logic       ref_clk,
  input  logic       rst_n,

  // from the IP
  input  logic       div_clk,
  input  logic       gap_short,
  input  logic [3:0] lo,
  input  logic       pump_pulse,

  // bus
  input  logic [2:0] bus_address,
  input  logic [7:0] bus_write_data,
  input  logic       bus_write,
  output logic [7:0] bus_read_data,

  // to the IP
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

  // flags
  output logic       locked,
  output logic       no_band
);

  logic rst_sync_n;
  logic rst_fall_n;

  reset_synchroniser u_reset (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .rst_sync_n(rst_sync_n)
  );

  // Falling-edge flip-flops: released one rising edge later, half a cycle from their own edges
  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      rst_fall_n <= 1'b0;
    end else begin
      rst_fall_n <= 1'b1;
    end
  end

  // divided count: Gray code and its counter's reset release, one bit changing a div_clk edge
  logic [1:0] divided_released;
  logic [7:0] divided_gray;
  logic [9:0] divided_first;
  logic [9:0] divided_sync;
  logic [7:0] divided_binary;
  logic [7:0] divided_count;

  divided_counter #(.Width(8)) u_divided (
    .clk       (div_clk),
    .rst_n     (rst_n),
    .released  (divided_released),
    .count_gray(divided_gray)
  );

  // First flop on the falling reference edge, half a cycle from the divided edges in lock
  always_ff @(negedge ref_clk or negedge rst_fall_n) begin
    if (!rst_fall_n) begin
      divided_first <= '0;
    end else begin
      divided_first <= {divided_released, divided_gray};
    end
  end

  // Second flop on the rising edge, nothing between; decoded count registered on the rising edge
  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      divided_sync  <= '0;
      divided_count <= '0;
    end else begin
      divided_sync  <= divided_first;
      divided_count <= divided_binary + {7'b0, divided_sync[8]} + {7'b0, divided_sync[9]};
    end
  end

  gray_decoder #(.Width(8)) u_divided_decode (
    .gray  (divided_sync[7:0]),
    .binary(divided_binary)
  );

  // pump pulses, counted in their own domain so that none is lost between reference edges
  logic [1:0] pump_released;
  logic [2:0] pump_gray;
  logic [4:0] pump_sync;
  logic [4:0] pump_previous;
  logic       pump_event;

  divided_counter #(.Width(3)) u_pump (
    .clk       (pump_pulse),
    .rst_n     (rst_n),
    .released  (pump_released),
    .count_gray(pump_gray)
  );

  // the two pulses that release the counter's reset count too
  synchroniser #(.Width(5)) u_pump_sync (
    .clk       (ref_clk),
    .rst_n     (rst_sync_n),
    .data_async({pump_released, pump_gray}),
    .data_sync (pump_sync)
  );

  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      pump_previous <= '0;
    end else begin
      pump_previous <= pump_sync;
    end
  end

  assign pump_event = pump_sync != pump_previous;

  // LO phases and gap detector
  logic [3:0] lo_sync;
  logic       gap_sync;

  synchroniser #(.Width(5)) u_phase_sync (
    .clk       (ref_clk),
    .rst_n     (rst_sync_n),
    .data_async({gap_short, lo}),
    .data_sync ({gap_sync, lo_sync})
  );

  // reference watchdog: with the reference stopped the loop parks at v_preset, and the start-up runs again
  // once it returns
  logic ref_lost;
  logic ref_lost_sync;
  logic ref_lost_event;

  reference_watchdog u_watchdog (
    .ref_clk       (ref_clk),
    .ref_rst_n     (rst_sync_n),
    .div_clk       (div_clk),
    .div_rst_n     (divided_released[1]),
    .ref_lost      (ref_lost),
    .ref_lost_sync (ref_lost_sync),
    .ref_lost_event(ref_lost_event)
  );

  // registers
  logic       enable;
  logic       restart;
  logic       manual;
  logic       divide_changed;
  logic [5:0] manual_band;
  logic [5:0] manual_trim;
  logic       lost_event;
  logic       pulses_wrong_event;
  logic [7:0] state_code;
  logic [7:0] last_count;

  register_block u_registers (
    .clk               (ref_clk),
    .rst_n             (rst_sync_n),
    .address           (bus_address),
    .write_data        (bus_write_data),
    .write             (bus_write),
    .read_data         (bus_read_data),
    .enable            (enable),
    .restart           (restart),
    .manual            (manual),
    .divide            (n),
    .divide_changed    (divide_changed),
    .manual_band       (manual_band),
    .manual_trim       (manual_trim),
    .locked            (locked),
    .lost_event        (lost_event),
    .no_band           (no_band),
    .pulses_wrong_event(pulses_wrong_event),
    .ref_lost_event    (ref_lost_event),
    .ref_lost          (ref_lost || ref_lost_sync),
    .state             (state_code),
    .last_count        (last_count),
    .band_in_use       (band),
    .trim_in_use       (trim)
  );

  // sequencer and trim
  logic [5:0] trim_code;
  logic       trim_start;
  logic       trim_track;
  logic       trim_done;
  logic       trim_slew;
  logic       manual_before;
  logic       sequencer_preset;
  logic       sequencer_dz_en;
  logic       sequencer_sspd_en;
  logic       sequencer_locked;

  sequencer u_sequencer (
    .clk               (ref_clk),
    .rst_n             (rst_sync_n),
    .enable            (enable),
    .restart           (restart),
    .manual            (manual),
    .divide_changed    (divide_changed),
    .reference_lost    (ref_lost_event),
    .manual_band       (manual_band),
    .divided_count     (divided_count),
    .pump_event        (pump_event),
    .lo_sync           (lo_sync),
    .trim_done         (trim_done || manual),
    .band              (band),
    .fb                (fb),
    .fb_b              (fb_b),
    .idle_b            (idle_b),
    .fire              (fire),
    .preset            (sequencer_preset),
    .fll_en            (fll_en),
    .dz_en             (sequencer_dz_en),
    .sspd_en           (sequencer_sspd_en),
    .bias_en           (bias_en),
    .trim_start        (trim_start),
    .trim_track        (trim_track),
    .locked            (sequencer_locked),
    .lost_event        (lost_event),
    .no_band           (no_band),
    .pulses_wrong_event(pulses_wrong_event),
    .state_code        (state_code),
    .last_count        (last_count)
  );

  // Manual mode left with the dead zone on (declare or locked): the trim slews from the manual code.
  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      manual_before <= 1'b0;
    end else begin
      manual_before <= manual;
    end
  end

  assign trim_slew = manual_before && !manual && sequencer_dz_en;

  /* verilator lint_off PINCONNECTEMPTY */
  trim_search #(.Raised(RaisedGap)) u_trim (
    .clk          (ref_clk),
    .rst_n        (rst_sync_n),
    .start        (trim_start),
    .track        (trim_track),
    .load         (manual),
    .load_code    (manual_trim),
    .slew         (trim_slew),
    .gap_sync     (gap_sync),
    .code         (trim_code),
    .raise        (gap_raise),
    .done         (trim_done),
    .decision     (),
    .decision_code(),
    .decision_keep()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // Manual mode takes the trim from its register. The sequencer applies the manual band, under the idle hold.
  // The trim rule holds the manual trim, so that tracking goes on from it once manual mode ends.
  assign trim = manual ? manual_trim : trim_code;

  // A lost reference parks the loop at v_preset with the dead zone and sampler off, whatever the frozen
  // reference domain holds.
  assign preset  = sequencer_preset || ref_lost;
  assign dz_en   = sequencer_dz_en && !ref_lost;
  assign sspd_en = sequencer_sspd_en && !ref_lost;
  assign locked  = sequencer_locked && !ref_lost;

endmodule

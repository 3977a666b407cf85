// Reference watchdog, clocked by div_clk

module reference_watchdog #(
  parameter int Limit = 16
) (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic div_clk,
  input  logic div_rst_n,
  output logic ref_lost,
  output logic ref_lost_sync,
  output logic ref_lost_event
);

  // ref_clk domain: a toggle on every reference edge, and the lost flag back through a synchroniser
  logic ref_toggle;
  logic ref_lost_seen;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_toggle    <= 1'b0;
      ref_lost_seen <= 1'b0;
    end else begin
      ref_toggle    <= !ref_toggle;
      ref_lost_seen <= ref_lost_sync;
    end
  end

  synchroniser #(.Width(1)) u_lost_sync (
    .clk       (ref_clk),
    .rst_n     (ref_rst_n),
    .data_async(ref_lost),
    .data_sync (ref_lost_sync)
  );

  // the first reference edge that sees the flag
  assign ref_lost_event = ref_lost_sync && !ref_lost_seen;

  // div_clk domain: Limit divided cycles without a toggle set ref_lost; the flag seen back clears it
  logic [2:0] toggle_sync;
  logic [1:0] seen_sync;
  logic [6:0] count;

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      toggle_sync <= '0;
      seen_sync   <= '0;
      count       <= '0;
      ref_lost    <= 1'b0;
    end else begin
      toggle_sync <= {toggle_sync[1:0], ref_toggle};
      seen_sync   <= {seen_sync[0], ref_lost_sync};
      if (toggle_sync[2] != toggle_sync[1]) begin
        count <= '0;
      end else if (count != 7'(Limit)) begin
        count <= count + 1'b1;
      end
      if (seen_sync[1]) begin
        ref_lost <= 1'b0;
      end else if (count == 7'(Limit)) begin
        ref_lost <= 1'b1;
      end
    end
  end

endmodule

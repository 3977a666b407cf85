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

  // ref_clk domain: a 3-bit Gray count of reference edges, and the lost flag back through a synchroniser
  logic [2:0] ref_count;
  logic [2:0] ref_count_next;
  logic [2:0] ref_gray;
  logic       ref_lost_seen;

  assign ref_count_next = ref_count + 1'b1;

  // Three bits, so that a divided clock at a half or a quarter of the reference still sees a change.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_count     <= '0;
      ref_gray      <= '0;
      ref_lost_seen <= 1'b0;
    end else begin
      ref_count     <= ref_count_next;
      ref_gray      <= ref_count_next ^ (ref_count_next >> 1);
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

  // div_clk domain: the Gray count through two flip-flops, then Limit divided cycles without a change of it set
  // ref_lost, on the (Limit + 2)th divided edge after the last reference edge. The flag seen back clears it.
  logic [2:0] gray_first;
  logic [2:0] gray_sync;
  logic [2:0] gray_seen;
  logic [1:0] seen_sync;
  logic [4:0] count;
  logic       changed;

  assign changed = gray_sync != gray_seen;

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      gray_first <= '0;
      gray_sync  <= '0;
      gray_seen  <= '0;
      seen_sync  <= '0;
      count      <= '0;
      ref_lost   <= 1'b0;
    end else begin
      gray_first <= ref_gray;
      gray_sync  <= gray_first;
      gray_seen  <= gray_sync;
      seen_sync  <= {seen_sync[0], ref_lost_sync};
      if (changed) begin
        count <= '0;
      end else if (count != 5'(Limit - 2)) begin
        count <= count + 1'b1;
      end
      if (seen_sync[1]) begin
        ref_lost <= 1'b0;
      end else if (!changed && count == 5'(Limit - 2)) begin
        ref_lost <= 1'b1;
      end
    end
  end

endmodule

// Divided-cycle counter

module divided_counter #(
  parameter int Width = 8
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [1:0]       released,
  output logic [Width-1:0] count_gray
);

  logic [Width-1:0] count;
  logic [Width-1:0] count_next;
  logic             rst_sync_n;

  // Own reset synchroniser: asserts at once, releases on the second edge of clk. Its two flip-flops count
  // those two edges (released goes 01, then 11), so one bit of {released, count_gray} changes an edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      released <= '0;
    end else begin
      released <= {released[0], 1'b1};
    end
  end

  assign rst_sync_n = released[1];
  assign count_next = count + 1'b1;

  // Register the Gray code, so that the ref_clk domain never samples a glitch.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      count      <= '0;
      count_gray <= '0;
    end else begin
      count      <= count_next;
      count_gray <= count_next ^ (count_next >> 1);
    end
  end

endmodule

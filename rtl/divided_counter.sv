// Divided-cycle counter

module divided_counter #(
  parameter int Width = 8
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [Width-1:0] count_gray
);

  logic [Width-1:0] count;
  logic [Width-1:0] count_next;

  assign count_next = count + 1'b1;

  // Register the Gray code, so that the ref_clk domain never samples a glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count      <= '0;
      count_gray <= '0;
    end else begin
      count      <= count_next;
      count_gray <= count_next ^ (count_next >> 1);
    end
  end

endmodule

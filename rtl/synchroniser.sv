// Two-flop synchroniser

module synchroniser #(
  parameter int Width = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [Width-1:0] data_async,
  output logic [Width-1:0] data_sync
);

  logic [Width-1:0] first;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first     <= '0;
      data_sync <= '0;
    end else begin
      first     <= data_async;
      data_sync <= first;
    end
  end

endmodule

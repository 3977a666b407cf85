// Controller port list for the wrapper test

module controller (
  input  logic       ref_clk,
  input  logic       rst_n,
  // from the IP
  input  logic [3:0] lo,
  output logic [5:0] band,
  output logic       fire,
  output logic       locked
);
endmodule

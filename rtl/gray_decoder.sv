// Gray to binary decoder

module gray_decoder #(
  parameter int Width = 8
) (
  input  logic [Width-1:0] gray,
  output logic [Width-1:0] binary
);

  // each binary bit is the parity of the Gray bits above it
  always_comb begin
    binary[Width-1] = gray[Width-1];
    for (int i = Width - 2; i >= 0; i--) begin
      binary[i] = binary[i+1] ^ gray[i];
    end
  end

endmodule

// Register block

module register_block (
  input  logic       clk,
  input  logic       rst_n,

  // bus
  input  logic [2:0] address,
  input  logic [7:0] write_data,
  input  logic       write,
  output logic [7:0] read_data,

  // settings
  output logic       enable,
  output logic       restart,
  output logic       manual,
  output logic [3:0] divide,
  output logic       divide_changed,
  output logic [5:0] manual_band,
  output logic [5:0] manual_trim,

  // status from the sequencer
  input  logic       locked,
  input  logic       lost_event,
  input  logic       no_band,
  input  logic       pulses_wrong_event,
  input  logic       ref_lost_event,
  input  logic       ref_lost,
  input  logic [7:0] state,
  input  logic [7:0] last_count,
  input  logic [5:0] band_in_use,
  input  logic [5:0] trim_in_use
);

  localparam logic [2:0] AddressCtrl   = 3'd0;
  localparam logic [2:0] AddressDivide = 3'd1;
  localparam logic [2:0] AddressBand   = 3'd2;
  localparam logic [2:0] AddressTrim   = 3'd3;
  localparam logic [2:0] AddressStatus = 3'd4;
  localparam logic [2:0] AddressState  = 3'd5;
  localparam logic [2:0] AddressCount  = 3'd6;

  localparam logic [3:0] DivideReset = 4'd10;

  logic lost;
  logic pulses_wrong;
  logic ref_lost_flag;
  logic bad_n;
  logic divide_valid;

  assign divide_valid = (write_data >= 8'd8) && (write_data <= 8'd13);

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b0;
      restart        <= 1'b0;
      manual         <= 1'b0;
      divide         <= DivideReset;
      divide_changed <= 1'b0;
      manual_band    <= '0;
      manual_trim    <= '0;
      bad_n          <= 1'b0;
    end else begin
      restart        <= 1'b0;
      divide_changed <= 1'b0;
      if (write) begin
        unique case (address)
          AddressCtrl: begin
            enable  <= write_data[0];
            restart <= write_data[1];
            manual  <= write_data[2];
          end
          // a value outside 8 to 13 changes nothing but bad_n
          AddressDivide: begin
            if (divide_valid) begin
              divide         <= write_data[3:0];
              divide_changed <= write_data[3:0] != divide;
              bad_n          <= 1'b0;
            end else begin
              bad_n <= 1'b1;
            end
          end
          AddressBand: manual_band <= write_data[5:0];
          AddressTrim: manual_trim <= write_data[5:0];
          AddressStatus: begin
            if (write_data[4]) bad_n <= 1'b0;
          end
          default: ;
        endcase
      end
    end
  end

  // sticky flags, cleared by writing a one to their bit
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lost          <= 1'b0;
      pulses_wrong  <= 1'b0;
      ref_lost_flag <= 1'b0;
    end else begin
      if (write && address == AddressStatus && write_data[1]) begin
        lost <= 1'b0;
      end
      if (write && address == AddressStatus && write_data[3]) begin
        pulses_wrong <= 1'b0;
      end
      if (write && address == AddressStatus && write_data[5]) begin
        ref_lost_flag <= 1'b0;
      end
      if (lost_event) lost <= 1'b1;
      if (pulses_wrong_event) pulses_wrong <= 1'b1;
      if (ref_lost_event) ref_lost_flag <= 1'b1;
    end
  end

  // reads
  always_comb begin
    unique case (address)
      AddressCtrl:   read_data = {5'b0, manual, 1'b0, enable};
      AddressDivide: read_data = {4'b0, divide};
      AddressBand:   read_data = {2'b0, band_in_use};
      AddressTrim:   read_data = {2'b0, trim_in_use};
      AddressStatus: read_data = {2'b0, ref_lost_flag || ref_lost, bad_n, pulses_wrong, no_band, lost, locked};
      AddressState:  read_data = state;
      AddressCount:  read_data = last_count;
      default:       read_data = '0;
    endcase
  end

endmodule

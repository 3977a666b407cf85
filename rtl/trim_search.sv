// Pulse-width trim search and tracking

module trim_search #(
  parameter int Latency     = 2,
  parameter int SearchWait  = 8,
  parameter int TrackWindow = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       track,
  input  logic       load,
  input  logic [5:0] load_code,
  input  logic       gap_sync,
  output logic [5:0] code,
  output logic       done,
  output logic       decision,
  output logic [5:0] decision_code,
  output logic       decision_keep
);

  typedef enum logic [1:0] {
    Hold,
    Search,
    Track
  } mode_t;

  localparam int SearchLast = Latency + SearchWait - 1;
  localparam int TrackLast  = TrackWindow - 1;

  mode_t      mode;
  logic [6:0] tick;
  logic [2:0] bit_index;
  logic       seen;
  logic       seen_now;
  logic       observing;
  logic [5:0] bit_mask;
  logic [6:0] ceiling;
  logic       below_ceiling;

  // The first Latency samples of a step still show the previous code through the synchroniser.
  assign observing = tick >= 7'(Latency);
  assign seen_now  = seen || (observing && gap_sync);
  assign bit_mask  = 6'b1 << bit_index;

  // Tracking never applies a code at or above the lowest code that called short since the search, the ceiling.
  assign below_ceiling = {1'b0, code} + 7'd1 < ceiling;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode          <= Hold;
      tick          <= '0;
      bit_index     <= '0;
      seen          <= 1'b0;
      code          <= '0;
      ceiling       <= 7'd64;
      done          <= 1'b0;
      decision      <= 1'b0;
      decision_code <= '0;
      decision_keep <= 1'b0;
    end else begin
      decision <= 1'b0;
      tick     <= tick + 1'b1;
      seen     <= seen_now;

      if (load) begin
        // manual mode: hold the manual trim, which tracking starts from once manual mode ends
        mode    <= Hold;
        code    <= load_code;
        ceiling <= 7'd64;
        done    <= 1'b1;
      end else if (start) begin
        // search from code 0, bit 5 first
        mode      <= Search;
        code      <= 6'b100000;
        ceiling   <= 7'd64;
        bit_index <= 3'd5;
        tick      <= '0;
        seen      <= 1'b0;
        done      <= 1'b0;
      end else begin
        unique case (mode)
          Hold: begin
            if (track && done) begin
              mode <= Track;
              tick <= '0;
              seen <= 1'b0;
            end
          end

          // keep the bit unless gap_short was seen in the wait
          Search: begin
            if (tick == 7'(SearchLast)) begin
              decision      <= 1'b1;
              decision_code <= code;
              decision_keep <= !seen_now;
              tick          <= '0;
              seen          <= 1'b0;
              if (seen_now && {1'b0, code} < ceiling) ceiling <= {1'b0, code};
              if (bit_index == 3'd0) begin
                code <= seen_now ? (code & ~bit_mask) : code;
                mode <= Hold;
                done <= 1'b1;
              end else begin
                code      <= (seen_now ? (code & ~bit_mask) : code) | (bit_mask >> 1);
                bit_index <= bit_index - 1'b1;
              end
            end
          end

          // down one code on a short gap, that code the new ceiling; otherwise up one code below the ceiling
          Track: begin
            if (!track) begin
              mode <= Hold;
            end else if (tick == 7'(TrackLast)) begin
              decision      <= 1'b1;
              decision_code <= code;
              decision_keep <= !seen_now;
              tick          <= '0;
              seen          <= 1'b0;
              if (seen_now) begin
                code    <= (code == 6'd0) ? code : code - 1'b1;
                ceiling <= {1'b0, code};
              end else if (below_ceiling) begin
                code <= code + 1'b1;
              end
            end
          end

          default: mode <= Hold;
        endcase
      end
    end
  end

endmodule

// Pulse-width trim search and tracking

module trim_search #(
  parameter int Latency     = 2,
  parameter int SearchWait  = 8,
  parameter int TrackWindow = 64,
  parameter int RaiseAfter  = 16,
  // the gap detector has a raised threshold that gap_raise selects
  parameter bit Raised      = 1'b0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       track,
  input  logic       load,
  input  logic [5:0] load_code,
  input  logic       slew,
  input  logic       gap_sync,
  output logic [5:0] code,
  output logic       raise,
  output logic       done,
  output logic       decision,
  output logic [5:0] decision_code,
  output logic       decision_keep
);

  typedef enum logic [1:0] {
    Hold,
    Search,
    Track,
    Slew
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
  logic [3:0] held;
  logic       slew_down;
  logic       slew_return;
  logic [5:0] slew_target;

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
      held          <= '0;
      raise         <= 1'b0;
      slew_down     <= 1'b0;
      slew_return   <= 1'b0;
      slew_target   <= '0;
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
        raise   <= 1'b0;
        done    <= 1'b1;
      end else if (slew) begin
        // manual mode left in lock: slew from the manual trim, up while the gap is clean, down while it is short
        mode        <= Slew;
        tick        <= '0;
        ceiling     <= 7'd64;
        raise       <= 1'b0;
        slew_down   <= gap_sync;
        slew_return <= 1'b0;
      end else if (start) begin
        // search from code 0, bit 5 first
        mode      <= Search;
        code      <= 6'b100000;
        ceiling   <= 7'd64;
        raise     <= 1'b0;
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
              held <= '0;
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

          // Down one code on a short gap, that code the new ceiling; otherwise up one code below the ceiling. Held
          // under the ceiling for RaiseAfter windows, one window reads the detector at its raised threshold (one
          // code's step and a margin above), and a clean one moves up past the ceiling without applying an untried
          // code.
          Track: begin
            if (!track) begin
              mode  <= Hold;
              raise <= 1'b0;
            end else if (tick == 7'(TrackLast)) begin
              tick <= '0;
              seen <= 1'b0;
              held <= '0;
              if (raise) begin
                raise <= 1'b0;
                if (!seen_now && code != 6'd63) begin
                  code    <= code + 1'b1;
                  ceiling <= {1'b0, code} + 7'd2;
                end
              end else begin
                decision      <= 1'b1;
                decision_code <= code;
                decision_keep <= !seen_now;
                if (seen_now) begin
                  code    <= (code == 6'd0) ? code : code - 1'b1;
                  ceiling <= {1'b0, code};
                end else if (below_ceiling) begin
                  code <= code + 1'b1;
                end else if (Raised && held == 4'(RaiseAfter - 1)) begin
                  raise <= code != 6'd63;
                end else if (Raised) begin
                  held <= held + 1'b1;
                end
              end
            end
          end

          // One code a cycle. The sample read now shows the code applied Latency cycles ago.
          Slew: begin
            if (slew_return) begin
              if (code == slew_target) begin
                mode <= Track;
                tick <= '0;
                seen <= 1'b0;
                held <= '0;
              end else begin
                code <= (code < slew_target) ? code + 1'b1 : code - 1'b1;
              end
            end else if (!slew_down && observing && gap_sync) begin
              // short at code - Latency: that code the ceiling, back to the one below it
              ceiling     <= {1'b0, code} - 7'(Latency);
              slew_target <= code - 6'(Latency + 1);
              slew_return <= 1'b1;
            end else if (slew_down && observing && !gap_sync) begin
              // clean at code + Latency: back up to it, the code above the ceiling
              ceiling     <= {1'b0, code} + 7'(Latency + 1);
              slew_target <= code + 6'(Latency);
              slew_return <= 1'b1;
            end else if ((!slew_down && code == 6'd63) || (slew_down && code == 6'd0)) begin
              mode <= Track;
              tick <= '0;
              seen <= 1'b0;
              held <= '0;
            end else begin
              code <= slew_down ? code - 1'b1 : code + 1'b1;
            end
          end

          default: mode <= Hold;
        endcase
      end
    end
  end

endmodule

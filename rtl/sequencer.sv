// Start-up, band search, handover and lock sequencer

module sequencer (
  input  logic       clk,
  input  logic       rst_n,

  // settings
  input  logic       enable,
  input  logic       restart,
  input  logic       manual,
  input  logic       divide_changed,
  input  logic       reference_lost,
  input  logic [5:0] manual_band,

  // observations, all in the ref_clk domain
  input  logic [7:0] divided_count,
  input  logic       pump_event,
  input  logic [3:0] lo_sync,
  input  logic       trim_done,

  // ring and loop controls
  output logic [5:0] band,
  output logic       fb,
  output logic       fb_b,
  output logic       idle_b,
  output logic       fire,
  output logic       preset,
  output logic       fll_en,
  output logic       dz_en,
  output logic       sspd_en,
  output logic       bias_en,
  output logic       trim_start,
  output logic       trim_track,

  // status
  output logic       locked,
  output logic       lost_event,
  output logic       no_band,
  output logic       pulses_wrong_event,
  output logic [7:0] state_code,
  output logic [7:0] last_count
);

  typedef enum logic [3:0] {
    Off       = 4'd0,
    Feedback  = 4'd1,
    Idle      = 4'd2,
    Release   = 4'd3,
    Arm       = 4'd4,
    Fire      = 4'd5,
    Search    = 4'd6,
    Neighbour = 4'd7,
    Preset    = 4'd8,
    Helper    = 4'd9,
    Declare   = 4'd10,
    Locked    = 4'd11,
    NoBand    = 4'd12,
    Hold      = 4'd13
  } state_t;

  // durations in reference cycles
  localparam logic [6:0] FeedbackCycles = 7'd4;
  localparam logic [6:0] IdleCycles     = 7'd2;
  localparam logic [6:0] ReleaseCycles  = 7'd8;
  localparam logic [6:0] HoldCycles     = 7'd3;
  localparam logic [6:0] SettleCycles   = 7'd4;
  localparam logic [6:0] ShortWindow    = 7'd16;
  localparam logic [6:0] LongWindow     = 7'd64;
  localparam logic [6:0] PresetCycles   = 7'd4;
  localparam logic [6:0] LockWindow     = 7'd32;
  localparam logic [6:0] PumpMask       = 7'd4;
  localparam logic [4:0] WatchdogCycles = 5'd16;
  localparam logic [7:0] NearCounts     = 8'd3;
  localparam logic [2:0] HelperWindows  = 3'd4;
  localparam logic [2:0] LastHelperWindow = 3'd7;
  localparam logic [1:0] FailureLimit   = 2'd3;
  localparam logic [1:0] SearchLimit    = 2'd2;
  localparam logic [11:0] LongHold      = 12'd4095;
  localparam logic [13:0] RetryCycles   = 14'd16383;

  state_t      state;
  state_t      resume;
  logic [6:0]  tick;
  logic [7:0]  window_base;
  logic        window_long;
  logic [2:0]  bit_index;
  logic [5:0]  search_code;
  logic [5:0]  next_band;
  logic [5:0]  trial_code;
  logic [9:0]  trial_error;
  logic        trial_fast;
  logic [1:0]  hits;
  logic [2:0]  misses;
  logic [2:0]  helper_window;
  logic        miss_slower;
  logic [1:0]  failures;
  logic [1:0]  searches;
  logic [11:0] hold;
  logic [13:0] retry;
  logic        moved;
  logic        moved_slower;
  logic        retried;
  logic [4:0]  watchdog;
  logic [7:0]  previous_count;
  logic        pump_armed;

  // window measurement
  logic [7:0] window_count;
  logic [7:0] target;
  logic [7:0] distance;
  logic [9:0] scaled_error;
  logic       too_fast;
  logic       count_exact;

  assign window_count = divided_count - window_base;
  assign target       = window_long ? 8'd64 : 8'd16;
  assign too_fast     = window_count > target;
  assign distance     = too_fast ? window_count - target : target - window_count;
  assign scaled_error = window_long ? {2'b0, distance} : {distance, 2'b0};
  assign count_exact  = window_count == 8'd32;

  // start-up monitors
  logic running;
  logic pulses_wrong;
  logic no_cycles;

  assign running      = (state >= Search) && (state <= Locked);
  assign pulses_wrong = (lo_sync[0] && lo_sync[2]) || (lo_sync[1] && lo_sync[3]);
  assign no_cycles    = watchdog == WatchdogCycles - 1'b1;

  // search decisions
  logic [5:0] bit_mask;
  logic [5:0] kept_code;
  logic [5:0] neighbour_code;
  logic       keep_neighbour;

  assign bit_mask       = 6'b1 << bit_index;
  assign kept_code      = too_fast ? search_code : search_code & ~bit_mask;
  assign neighbour_code = too_fast ? ((band == 6'd63) ? band : band + 1'b1) : band - 1'b1;
  assign keep_neighbour = (scaled_error < trial_error) || (scaled_error == trial_error && !trial_fast);

  // The helper's span ends after the eighth window, which covers the plan's 150-cycle acquisition at the lowest
  // loop gain with three windows to spare. A band whose windows alternate between 32 and a miss ends there.
  logic       helper_exact;
  logic       out_of_reach;

  assign helper_exact = count_exact && hits == 2'd1;
  assign out_of_reach = !helper_exact
                        && ((!count_exact && misses == HelperWindows - 1'b1) || helper_window == LastHelperWindow);

  // A move that would leave the bank, or a move back to the previous code, is retried once before no_band.
  logic       move_slower;
  logic       move_out;
  logic       move_back;

  // An exact last window keeps the side of the last miss.
  assign move_slower = count_exact ? miss_slower : window_count > 8'd32;
  assign move_back   = moved && moved_slower != move_slower;
  assign move_out    = (move_slower && band == 6'd63) || (!move_slower && band == 6'd0) || move_back;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state              <= Off;
      resume             <= Off;
      tick               <= '0;
      window_base        <= '0;
      window_long        <= 1'b0;
      bit_index          <= '0;
      search_code        <= '0;
      next_band          <= '0;
      trial_code         <= '0;
      trial_error        <= '0;
      trial_fast         <= 1'b0;
      band               <= '0;
      hits               <= '0;
      misses             <= '0;
      helper_window      <= '0;
      miss_slower        <= 1'b0;
      failures           <= '0;
      searches           <= '0;
      hold               <= '0;
      retry              <= '0;
      moved              <= 1'b0;
      retried            <= 1'b0;
      moved_slower       <= 1'b0;
      retried            <= 1'b0;
      watchdog           <= '0;
      previous_count     <= '0;
      pump_armed         <= 1'b0;
      locked             <= 1'b0;
      no_band            <= 1'b0;
      lost_event         <= 1'b0;
      pulses_wrong_event <= 1'b0;
      trim_start         <= 1'b0;
      last_count         <= '0;
    end else begin
      tick               <= tick + 1'b1;
      lost_event         <= 1'b0;
      pulses_wrong_event <= 1'b0;
      trim_start         <= 1'b0;
      previous_count     <= divided_count;

      // divided cycles seen
      if (!running || divided_count != previous_count) begin
        watchdog <= '0;
      end else begin
        watchdog <= watchdog + 1'b1;
      end

      if (!enable) begin
        state    <= Off;
        locked   <= 1'b0;
        no_band  <= 1'b0;
        failures <= '0;
        searches <= '0;
      end else if (restart || reference_lost || (divide_changed && (state <= Release || state == NoBand))) begin
        // a restart, a reference back after a stop, or a new N before the ring runs or while parked
        state      <= Feedback;
        lost_event <= reference_lost && state == Locked;
        tick       <= '0;
        locked     <= 1'b0;
        no_band    <= 1'b0;
        failures   <= '0;
        searches   <= '0;
      end else if (running && (pulses_wrong || no_cycles)) begin
        // back to feedback mode, which also searches at a new N
        state              <= Feedback;
        tick               <= '0;
        locked             <= 1'b0;
        pulses_wrong_event <= pulses_wrong;
        if (divide_changed) begin
          failures <= '0;
          searches <= '0;
        end
      end else if (divide_changed) begin
        // A new N searches again, or presets again at the manual band, from every state with the ring running.
        // A band change under way goes on to the first search code, or to the preset in manual mode.
        if (manual) begin
          if (state == Hold || state == Arm || state == Fire) begin
            resume <= Preset;
          end else begin
            state <= Preset;
            tick  <= '0;
          end
        end else begin
          state  <= Hold;
          resume <= Search;
          tick   <= '0;
        end
        bit_index   <= 3'd5;
        search_code <= 6'b100000;
        next_band   <= manual ? manual_band : 6'b100000;
        window_long <= 1'b0;
        moved       <= 1'b0;
        retried     <= 1'b0;
        locked      <= 1'b0;
        failures    <= '0;
        searches    <= '0;
      end else if (running && manual && (manual_band != band || state == Search || state == Neighbour)) begin
        // a manual band write, or manual mode entered during a search, restarts the ring at the manual band
        state       <= Hold;
        resume      <= Preset;
        tick        <= '0;
        next_band   <= manual_band;
        moved       <= 1'b0;
        retried     <= 1'b0;
        locked      <= 1'b0;
      end else begin
        unique case (state)
          Off: begin
            state <= Feedback;
            tick  <= '0;
          end

          // feedback mode, idle, feedback off, idle off, fire
          Feedback: begin
            if (tick == FeedbackCycles - 1'b1) begin
              state <= Idle;
              tick  <= '0;
            end
          end
          Idle: begin
            if (tick == IdleCycles - 1'b1) begin
              state <= Release;
              tick  <= '0;
            end
          end
          Release: begin
            // The first band is set under the idle hold, one cycle after feedback mode ends.
            if (tick == 7'd1) begin
              window_long <= 1'b0;
              moved       <= 1'b0;
              retried     <= 1'b0;
              bit_index   <= 3'd5;
              search_code <= 6'b100000;
              band        <= manual ? manual_band : 6'b100000;
              if (manual) begin
                resume <= Preset;
              end else begin
                resume <= Search;
              end
            end
            if (tick == ReleaseCycles - 1'b1) begin
              state <= Arm;
              tick  <= '0;
            end
          end
          Arm: begin
            state <= Fire;
            tick  <= '0;
          end
          Fire: begin
            state       <= resume;
            tick        <= '0;
            window_long <= 1'b0;
          end

          // band change: idle hold, new band one cycle into the hold, then idle off and fire again
          Hold: begin
            if (tick == 7'd1) begin
              band <= next_band;
            end
            if (tick == HoldCycles - 1'b1) begin
              state <= Arm;
              tick  <= '0;
            end
          end

          // successive approximation, one window a bit
          Search: begin
            if (tick == SettleCycles - 1'b1) begin
              window_base <= divided_count;
              window_long <= 1'b0;
            end else if (tick == SettleCycles + ShortWindow - 1'b1 && !window_long
                         && distance <= NearCounts) begin
              window_long <= 1'b1;
            end else if ((tick == SettleCycles + ShortWindow - 1'b1 && !window_long)
                         || tick == SettleCycles + LongWindow - 1'b1) begin
              last_count  <= window_count;
              trial_code  <= band;
              trial_error <= scaled_error;
              trial_fast  <= too_fast;
              search_code <= kept_code;
              tick        <= '0;
              if (bit_index != 3'd0) begin
                bit_index   <= bit_index - 1'b1;
                search_code <= kept_code | (bit_mask >> 1);
                next_band   <= kept_code | (bit_mask >> 1);
                state       <= Hold;
                resume      <= Search;
              end else if (neighbour_code == band) begin
                state <= Preset;
              end else begin
                next_band <= neighbour_code;
                state     <= Hold;
                resume    <= Neighbour;
              end
            end
          end

          // one more window on the neighbouring code, keep the nearer
          Neighbour: begin
            if (tick == SettleCycles - 1'b1) begin
              window_base <= divided_count;
              window_long <= 1'b0;
            end else if (tick == SettleCycles + ShortWindow - 1'b1 && !window_long
                         && distance <= NearCounts) begin
              window_long <= 1'b1;
            end else if ((tick == SettleCycles + ShortWindow - 1'b1 && !window_long)
                         || tick == SettleCycles + LongWindow - 1'b1) begin
              last_count <= window_count;
              tick       <= '0;
              state      <= Preset;
              if (!keep_neighbour) begin
                next_band <= trial_code;
                state     <= Hold;
                resume    <= Preset;
              end
            end
          end

          // vtune back to v_preset, then the helper from that point
          Preset: begin
            if (tick == PresetCycles - 1'b1) begin
              state         <= Helper;
              tick          <= '0;
              window_base   <= divided_count;
              hits          <= '0;
              misses        <= '0;
              helper_window <= '0;
            end
          end

          // helper windows of 32 cycles from helper enable, at most eight
          Helper: begin
            if (tick == LockWindow - 1'b1) begin
              tick          <= '0;
              window_base   <= divided_count;
              last_count    <= window_count;
              helper_window <= helper_window + 1'b1;
              if (count_exact) begin
                misses <= '0;
                hits   <= hits + 1'b1;
              end else begin
                hits        <= '0;
                misses      <= misses + 1'b1;
                miss_slower <= window_count > 8'd32;
              end

              // two exact windows in a row hand over
              if (helper_exact) begin
                state      <= Declare;
                hits       <= '0;
                pump_armed <= 1'b0;
                trim_start <= 1'b1;
              end else if (out_of_reach) begin
                if (manual) begin
                  // manual mode holds the band: preset again and retry the helper there
                  state <= Preset;
                  tick  <= '0;
                end else if (move_out && retried) begin
                  state   <= NoBand;
                  no_band <= 1'b1;
                  retry   <= '0;
                end else if (move_back) begin
                  // A single disturbance can end here: the move back is made once, and a later move away again
                  // raises no_band.
                  retried      <= 1'b1;
                  state        <= Hold;
                  resume       <= Preset;
                  moved_slower <= move_slower;
                  next_band    <= move_slower ? band + 1'b1 : band - 1'b1;
                end else if (move_out) begin
                  // the same at a bank end: preset again at the same band, once
                  retried <= 1'b1;
                  state   <= Preset;
                  tick    <= '0;
                end else begin
                  state        <= Hold;
                  resume       <= Preset;
                  moved        <= 1'b1;
                  moved_slower <= move_slower;
                  next_band    <= move_slower ? band + 1'b1 : band - 1'b1;
                end
              end
            end
          end

          // dead zone and sampler on, trim during two windows of exactly 32
          Declare, Locked: begin
            if (state == Locked && hold != LongHold) begin
              hold <= hold + 1'b1;
            end else if (state == Locked) begin
              failures <= '0;
              searches <= '0;
            end
            // Pump pulses of the helper's last cycles before handover may still be on their way.
            if (tick == PumpMask - 1'b1) begin
              pump_armed <= 1'b1;
            end
            if ((pump_event && pump_armed) || (tick == LockWindow - 1'b1 && !count_exact)) begin
              // a wrong count, or a pump pulse inside the dead zone
              locked      <= 1'b0;
              lost_event  <= state == Locked;
              tick        <= '0;
              window_base   <= divided_count;
              hits          <= '0;
              misses        <= '0;
              helper_window <= '0;
              hold          <= '0;
              if (tick == LockWindow - 1'b1) last_count <= window_count;
              // A loss of lock reacquires; a reacquisition that hands over and loses the loop before lock fails.
              if (state == Locked || failures != FailureLimit - 1'b1) begin
                failures <= failures + (state == Declare ? 2'd1 : 2'd0);
                state    <= Helper;
              end else if (manual) begin
                // manual mode holds the band: preset again and retry the helper there
                failures <= '0;
                state    <= Preset;
              end else if (searches == SearchLimit - 1'b1) begin
                // a second search ended this way, at a bank end too
                failures <= '0;
                state    <= NoBand;
                no_band  <= 1'b1;
                retry    <= '0;
              end else begin
                failures    <= '0;
                searches    <= searches + 1'b1;
                state       <= Hold;
                resume      <= Search;
                bit_index   <= 3'd5;
                search_code <= 6'b100000;
                next_band   <= 6'b100000;
                window_long <= 1'b0;
                moved       <= 1'b0;
                retried     <= 1'b0;
              end
            end else if (tick == LockWindow - 1'b1) begin
              tick        <= '0;
              window_base <= divided_count;
              last_count  <= window_count;
              if (state == Declare) begin
                hits <= (hits == 2'd2) ? hits : hits + 1'b1;
                if (hits != 2'd0 && trim_done) begin
                  // a reacquisition that locks has not failed, and a later move may go back
                  state    <= Locked;
                  locked   <= 1'b1;
                  no_band  <= 1'b0;
                  hold     <= '0;
                  failures <= '0;
                  moved    <= 1'b0;
                  retried  <= 1'b0;
                end
              end
            end
          end

          // parked in feedback mode, a new start-up at a slow rate
          NoBand: begin
            retry <= retry + 1'b1;
            // manual mode never parks, nor keeps no_band
            if (manual) no_band <= 1'b0;
            if (retry == RetryCycles || manual) begin
              state    <= Feedback;
              tick     <= '0;
              failures <= '0;
              searches <= '0;
            end
          end

          default: state <= Off;
        endcase
      end
    end
  end

  // registered controls, one cycle after the state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fb         <= 1'b1;
      fb_b       <= 1'b0;
      idle_b     <= 1'b1;
      fire       <= 1'b0;
      preset     <= 1'b1;
      fll_en     <= 1'b0;
      dz_en      <= 1'b0;
      sspd_en    <= 1'b0;
      bias_en    <= 1'b0;
      trim_track <= 1'b0;
    end else begin
      fb         <= state <= Idle || state == NoBand;
      fb_b       <= !(state <= Idle || state == NoBand);
      idle_b     <= !(state == Idle || state == Release || state == Hold);
      fire       <= state >= Fire && state <= Locked;
      preset     <= !(state >= Helper && state <= Locked);
      fll_en     <= state >= Fire && state <= Locked;
      dz_en      <= state == Declare || state == Locked;
      sspd_en    <= state == Declare || state == Locked;
      bias_en    <= state != Off && state != NoBand;
      trim_track <= state == Locked;
    end
  end

  assign state_code = {searches, failures, state};

endmodule

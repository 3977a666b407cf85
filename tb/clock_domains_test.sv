// Controller clock-domain test

`timescale 1ns / 1ps

module clock_domains_test;

  logic       ref_clk = 1'b0;
  logic       div_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       gap_short = 1'b0;
  logic [3:0] lo = '0;
  logic       pump_pulse = 1'b0;
  logic [2:0] bus_address = '0;
  logic [7:0] bus_write_data = '0;
  logic       bus_write = 1'b0;

  logic [7:0] bus_read_data;
  logic [5:0] band;
  logic [5:0] trim;
  logic [3:0] n;
  logic       fb;
  logic       fb_b;
  logic       idle_b;
  logic       fire;
  logic       preset;
  logic       fll_en;
  logic       dz_en;
  logic       sspd_en;
  logic       bias_en;
  logic       locked;
  logic       no_band;

  // div_clk is the reference itself in the last case
  logic div_is_ref = 1'b0;
  logic div_line;
  assign div_line = div_is_ref ? ref_clk : div_clk;

  controller dut (
    .ref_clk, .rst_n, .div_clk(div_line), .gap_short, .lo, .pump_pulse, .bus_address, .bus_write_data,
    .bus_write, .bus_read_data, .band, .trim, .n, .fb, .fb_b, .idle_b, .fire, .preset, .fll_en, .dz_en,
    .sspd_en, .bias_en, .locked, .no_band
  );

  // 50 MHz reference, rising edges at 10, 30, 50 ns ...; held low while ref_run is low
  logic ref_run = 1'b1;
  always #10 ref_clk = ref_run ? !ref_clk : 1'b0;

  // pump events seen at rising reference edges
  int pump_events = 0;
  always @(posedge ref_clk) if (dut.pump_event) pump_events++;

  int failures = 0;
  int misses = 0;

  task automatic check(input bit good, input string what);
    if (!good) begin
      $display("  miss: %s", what);
      misses++;
    end
  endtask

  task automatic finish_case(input string name);
    if (misses == 0) $display("case %s: pass", name);
    else begin
      $display("case %s: FAIL, %0d misses", name, misses);
      failures++;
    end
    misses = 0;
  endtask

  task automatic div_edges(input int count, input real half_period);
    repeat (count) begin
      div_clk = 1'b1;
      #(half_period);
      div_clk = 1'b0;
      #(half_period);
    end
  endtask

  task automatic pump(input int count);
    repeat (count) begin
      @(posedge ref_clk);
      #3 pump_pulse = 1'b1;
      #1 pump_pulse = 1'b0;
      repeat (4) @(posedge ref_clk);
    end
  endtask

  task automatic reset_cycle();
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #2 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
  endtask

  int total;
  int before_count;
  time edge_time;
  int lost_edges;

  // div_clk rising on rising reference edges at a whole fraction of the reference, or offset from them
  task automatic divided_at(input int ratio, input int cycles, input real offset);
    repeat (cycles) begin
      @(posedge ref_clk);
      #(offset);
      div_clk = 1'b1;
      #(ratio * 10.0);
      div_clk = 1'b0;
      repeat (ratio - 1) @(posedge ref_clk);
    end
  endtask

  int lost_seen = 0;
  int lost_ratios[4] = '{1, 2, 3, 4};
  always @(posedge dut.ref_lost) lost_seen++;

  initial begin
    // k6_divided_edges_from_reset: every divided edge after a reset counts, the two that release the
    // div_clk domain's reset too, through a wrap of the 8-bit count
    reset_cycle();
    check(dut.divided_count == 0, "count not 0 after reset");
    check(dut.u_divided.released == 2'b00, "div_clk domain released without an edge");
    total = 0;
    for (int burst = 1; burst <= 4; burst++) begin
      #7 div_edges(burst == 4 ? 3 : 1, 2.94);
      total += burst == 4 ? 3 : 1;
      repeat (4) @(posedge ref_clk);
      #1 check(dut.divided_count == total, $sformatf("count %0d after %0d edges", dut.divided_count, total));
      if (total == 1) check(dut.u_divided.released == 2'b01, "first edge does not set the first release flop");
      if (total == 2) begin
        check(dut.u_divided.released == 2'b11, "second edge does not release the counter");
        check(dut.u_divided.count_gray == 0, "counter counted the edge that released it");
      end
    end
    // 170 MHz, asynchronous to the reference
    div_edges(300, 2.94);
    total += 300;
    repeat (4) @(posedge ref_clk);
    #1 check(dut.divided_count == total % 256,
             $sformatf("count %0d after %0d edges, %0d expected", dut.divided_count, total, total % 256));
    finish_case("k6_divided_edges_from_reset");

    // k6_divided_count_latency: an edge 2 ns after a rising reference edge is sampled at the next falling
    // edge and reaches the registered count at the second rising edge after that, 40 ns after the edge's
    // own rising edge; an edge sampled on a rising edge would show 20 ns later, a count without the
    // register 10 ns earlier
    @(posedge ref_clk);
    edge_time = $time;
    before_count = dut.divided_count;
    #2 div_edges(1, 1.0);
    #(edge_time + 39 - $time);
    check(dut.divided_count == before_count, "count moved before 40 ns");
    #2 check(dut.divided_count == (before_count + 1) % 256, "count not moved 41 ns after the edge's rising edge");
    finish_case("k6_divided_count_latency");

    // k6_pump_pulses_from_reset: every pump pulse after a reset is one pump event, the two that release
    // the pump_pulse domain's reset too
    reset_cycle();
    pump_events = 0;
    check(dut.u_pump.released == 2'b00, "pump domain released without a pulse");
    for (int pulse = 1; pulse <= 6; pulse++) begin
      pump(1);
      check(pump_events == pulse, $sformatf("%0d pump events after %0d pulses", pump_events, pulse));
    end
    check(dut.u_pump.released == 2'b11 && dut.u_pump.count_gray != 0, "pump counter not counting after two pulses");
    finish_case("k6_pump_pulses_from_reset");

    // k6_reset_asserts_at_once: rst_n clears both counters without a clock, and each releases on its
    // own second edge
    #5 div_edges(5, 2.94);
    #3 rst_n = 1'b0;
    #1 check(dut.u_divided.released == 2'b00 && dut.u_divided.count_gray == 0, "div_clk domain not cleared at once");
    check(dut.u_pump.released == 2'b00 && dut.u_pump.count_gray == 0, "pump domain not cleared at once");
    #50 rst_n = 1'b1;
    #3 div_edges(1, 2.94);
    check(dut.u_divided.released == 2'b01, "div_clk domain released on its first edge");
    div_edges(2, 2.94);
    check(dut.u_divided.released == 2'b11 && dut.u_divided.count_gray == 1, "div_clk counter not counting from its third edge");
    finish_case("k6_reset_asserts_at_once");

    // k6_lock_with_divided_equal_reference: div_clk is the reference itself, as a locked helper gives;
    // manual band 20, N = 10: every window counts 32 and the controller declares lock
    reset_cycle();
    div_is_ref = 1'b1;
    @(negedge ref_clk);
    bus_write = 1'b1;
    bus_address = 3'd2;
    bus_write_data = 8'd20;
    @(negedge ref_clk);
    bus_address = 3'd0;
    bus_write_data = 8'h05;
    @(negedge ref_clk);
    bus_write = 1'b0;
    total = 0;
    while (!locked && total < 400) begin
      @(posedge ref_clk);
      total++;
    end
    #1;
    $display("  locked %0d after %0d reference cycles", locked, total);
    check(locked, "not locked within 400 cycles");
    bus_address = 3'd6;
    #1 check(bus_read_data == 8'd32, $sformatf("last window counted %0d", bus_read_data));
    finish_case("k6_lock_with_divided_equal_reference");

    // k7_watchdog_divided_submultiples: div_clk at the reference's rate, a half, a third and a quarter of it,
    // rising with the reference edge and 3 ns before or after it; the watchdog's 3-bit count never stalls
    div_is_ref = 1'b0;
    reset_cycle();
    lost_seen = 0;
    foreach (lost_ratios[i]) begin
      divided_at(lost_ratios[i], 200, 0.0);
      divided_at(lost_ratios[i], 200, 3.0);
      divided_at(lost_ratios[i], 200, 17.0);
    end
    check(lost_seen == 0, $sformatf("ref_lost raised %0d times with the reference present", lost_seen));
    finish_case("k7_watchdog_divided_submultiples");

    // k7_watchdog_stop_limit: the reference stops low, div_clk runs at 50 MHz; ref_lost rises on the 18th divided
    // edge after the last reference edge, the limit of 16 and the synchroniser's 2
    divided_at(1, 20, 0.5);
    @(posedge ref_clk);
    #0.5 ref_run = 1'b0;
    lost_edges = 0;
    while (!dut.ref_lost && lost_edges < 40) begin
      #0.5 div_clk = 1'b1;
      lost_edges++;
      #10 div_clk = 1'b0;
      #9.5;
    end
    $display("  ref_lost after %0d divided edges", lost_edges);
    check(lost_edges == 18, $sformatf("ref_lost after %0d divided edges, 18 expected", lost_edges));
    check(!locked && preset && !dz_en && !sspd_en, "outputs not parked with ref_lost");
    ref_run = 1'b1;
    finish_case("k7_watchdog_stop_limit");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

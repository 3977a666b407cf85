// Controller reset test

`timescale 1ns / 1ps

module reset_test;

  logic       ref_clk = 1'b0;
  logic       div_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       gap_short = 1'b0;
  logic [3:0] lo = '0;
  logic       pump_pulse = 1'b0;
  logic [2:0] bus_address = '0;
  logic [7:0] bus_write_data = '0;
  logic       bus_write = 1'b0;

  logic [7:0] bus_read_data;
  logic [5:0] band;
  logic [5:0] trim;
  logic       gap_raise;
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

  controller dut (.*);

  // 50 MHz reference, divided clock unrelated
  always #10 ref_clk = !ref_clk;
  always #9.3 div_clk = !div_clk;

  // Count the output bits that are x or z.
  function automatic int unknown_bits();
    logic [47:0] outputs;
    int count;
    outputs = {bus_read_data, band, trim, gap_raise, n, fb, fb_b, idle_b, fire, preset, fll_en, dz_en, sspd_en,
               bias_en, locked, no_band, 8'b0};
    count = 0;
    for (int i = 0; i < 48; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    end
    return count;
  endfunction

  int unknown_during;
  int unknown_after;
  int unknown_reads;
  int unknown_running;

  initial begin
    // reset held over three reference cycles
    #1;
    $display("reset asserted");
    #60;
    unknown_during = unknown_bits();
    $display("outputs unknown during reset: %0d", unknown_during);

    // released, outputs and every register read
    rst_n = 1'b1;
    #100;
    unknown_after = unknown_bits();
    $display("outputs unknown after release: %0d", unknown_after);
    unknown_reads = 0;
    for (int address = 0; address < 8; address++) begin
      bus_address = address[2:0];
      #1;
      for (int i = 0; i < 8; i++) begin
        if (bus_read_data[i] !== 1'b0 && bus_read_data[i] !== 1'b1) unknown_reads++;
      end
      $display("register %0d reads %b", address, bus_read_data);
    end
    // enabled for 40 cycles, so that any flip-flop left out of the reset shows
    @(negedge ref_clk);
    bus_address    = 3'd0;
    bus_write_data = 8'h01;
    bus_write      = 1'b1;
    @(negedge ref_clk);
    bus_write = 1'b0;
    repeat (40) @(negedge ref_clk);
    unknown_running = unknown_bits();
    $display("outputs unknown 40 cycles after enable: %0d", unknown_running);
    $display("fb %b, fb_b %b, idle_b %b, fire %b, preset %b, fll_en %b, dz_en %b, sspd_en %b, bias_en %b",
             fb, fb_b, idle_b, fire, preset, fll_en, dz_en, sspd_en, bias_en);
    $display("band %0d, trim %0d, n %0d, locked %b, no_band %b", band, trim, n, locked, no_band);
    $display("unknown_outputs = %0d", unknown_during + unknown_after + unknown_reads + unknown_running);
    $finish;
  end

endmodule

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real Period = 1000.0;
  localparam int BiasCycle = 2;
  localparam int ResetCycle = 7;
  localparam int ReadyCycle = 15;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic bias_en;
  logic reset;
  logic cmfb_init;
  logic ready;

  int failures = 0;
  int unknown_outputs = 0;
  bit armed = 1'b0;
  int seed = 7;
  real offsets[5] = '{10.0, 499.0, 500.0, 501.0, 990.0};

  sequencer dut (
      .clk(clk),
      .rst_n(rst_n),
      .bias_en(bias_en),
      .reset(reset),
      .cmfb_init(cmfb_init),
      .ready(ready)
  );

  always #(Period / 2) clk = ~clk;

  // unknown outputs, from 1 ns after the first reset on
  always @(negedge rst_n) armed <= #1 1'b1;

  // a value that lasts no time is not counted
  always @(bias_en, reset, cmfb_init, ready, armed) begin
    #0.001;
    if (armed && (^{bias_en, reset, cmfb_init, ready}) === 1'bx) begin
      unknown_outputs++;
      $display("error: unknown output %b at %0t", {bias_en, reset, cmfb_init, ready}, $time);
    end
  end

  task automatic expect_outputs(input string step, input int cycle);
    logic [3:0] want;
    want = {cycle >= BiasCycle, cycle < ResetCycle,
            cycle >= BiasCycle && cycle < ResetCycle, cycle >= ReadyCycle};
    if ({bias_en, reset, cmfb_init, ready} !== want) begin
      failures++;
      $display("error: %s, cycle %0d at %0t: bias_en reset cmfb_init ready = %b, expected %b",
               step, cycle, $time, {bias_en, reset, cmfb_init, ready}, want);
    end
  endtask

  // rst_n is low, cycle 0 means the reset outputs
  task automatic hold_reset(input string step, input int cycles);
    #1 expect_outputs(step, 0);
    repeat (cycles) begin
      @(posedge clk);
      #1 expect_outputs(step, 0);
    end
  endtask

  // release offset ns after a rising edge, then follow the sequence
  task automatic release_and_follow(input string step, input real offset, input int cycles);
    @(posedge clk);
    #(offset) rst_n = 1'b1;
    #1 expect_outputs(step, 0);
    for (int cycle = 1; cycle <= cycles; cycle++) begin
      @(posedge clk);
      #1 expect_outputs(step, cycle);
      #(Period - 2.0) expect_outputs(step, cycle);
    end
  endtask

  task automatic assert_reset(input string step, input real offset);
    @(posedge clk);
    #(offset) rst_n = 1'b0;
    #1 expect_outputs(step, 0);
  endtask

  initial begin
    // flops start unknown, clocked with rst_n high
    repeat (3) @(posedge clk);
    assert_reset("unknown start", 200.0);
    hold_reset("unknown start", 4);
    release_and_follow("first sequence", 300.0, 20);

    // short pulse while ready is high, between clock edges
    assert_reset("short pulse", 300.0);
    #20 rst_n = 1'b1;
    #1 expect_outputs("short pulse", 0);
    for (int cycle = 1; cycle <= 20; cycle++) begin
      @(posedge clk);
      #1 expect_outputs("after short pulse", cycle);
    end

    // short pulse across a rising edge
    assert_reset("pulse across edge", Period - 10.0);
    #20 rst_n = 1'b1;
    #1 expect_outputs("pulse across edge", 0);
    for (int cycle = 1; cycle <= 20; cycle++) begin
      @(posedge clk);
      #1 expect_outputs("after pulse across edge", cycle);
    end

    // long power-down
    assert_reset("long reset", 600.0);
    hold_reset("long reset", 300);
    release_and_follow("after long reset", 100.0, 20);

    // release at several points of the clock period
    foreach (offsets[i]) begin
      assert_reset("release offset", 250.0);
      hold_reset("release offset", 2);
      release_and_follow("release offset", offsets[i], 18);
    end

    // restart from every cycle of the sequence, fixed seed
    for (int stop = 0; stop <= ReadyCycle + 1; stop++) begin
      real offset;
      offset = 5.0 + $unsigned($random(seed)) % 990;
      assert_reset("interrupted sequence", offset);
      hold_reset("interrupted sequence", 1 + $unsigned($random(seed)) % 3);
      offset = 5.0 + $unsigned($random(seed)) % 990;
      release_and_follow("interrupted sequence", offset, stop);
    end
    assert_reset("interrupted sequence", 400.0);
    hold_reset("interrupted sequence", 2);
    release_and_follow("after interrupted sequences", 400.0, 18);

`ifndef GATES
    // stale flop states, forced between clock edges with rst_n high
    @(posedge clk);
    #300;
    dut.sync = '1;
    dut.count = '1;
    dut.released = 1'b1;
    dut.cmfb_init = 1'b1;
    dut.ready = 1'b1;
    #100 rst_n = 1'b0;
    hold_reset("ones start", 2);
    release_and_follow("after ones start", 200.0, 18);

    @(posedge clk);
    #300;
    armed = 1'b0;
    dut.sync = 'x;
    dut.count = 'x;
    dut.released = 1'bx;
    dut.cmfb_init = 1'bx;
    dut.ready = 1'bx;
    #100 rst_n = 1'b0;
    hold_reset("unknown restart", 2);
    release_and_follow("after unknown restart", 200.0, 18);
`endif

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

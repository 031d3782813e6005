`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    output logic bias_en,
    output logic reset,
    output logic cmfb_init,
    output logic ready
);

  // count is k - 2 after rising edge k of the release, and the output
  // flops follow one edge later (reset falls at 7, ready rises at 15)
  localparam logic [3:0] ReleaseCount = 4'd4;
  localparam logic [3:0] ReadyCount = 4'd12;

  logic [1:0] sync;
  logic [3:0] count;
  logic       released;

  // release synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  end

  // cycle counter
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= 4'd0;
    else if (sync[1] && count != ReadyCount) count <= count + 4'd1;
  end

  // cmfb_init has its own flop because a decode of bias_en and released
  // pulses when rst_n falls. The flop samples the first synchroniser
  // stage, which has a whole clock period to settle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      released  <= 1'b0;
      cmfb_init <= 1'b0;
      ready     <= 1'b0;
    end else begin
      released  <= count >= ReleaseCount;
      cmfb_init <= sync[0] && count < ReleaseCount;
      ready     <= count == ReadyCount;
    end
  end

  assign bias_en = sync[1];
  assign reset   = ~released;

endmodule

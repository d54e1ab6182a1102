// sar8 back end reset test
`timescale 1ns / 1ps

module sar8_backend_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic [7:0] raw_bits = 8'hFF;
  logic [7:1] raw_flags = 7'h00;
  logic [7:0] dout;
  logic       ovr;

  int unknown_bits = 0;
  int wrong_codes = 0;
  int checks = 0;
  int changes = 0;
  logic watching = 1'b0;

  sar8_backend dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .raw_bits  (raw_bits),
    .raw_flags (raw_flags),
    .dout      (dout),
    .ovr       (ovr)
  );

  // Count the unknown bits of the outputs
  task automatic count_unknown(input string when);
    logic [8:0] seen;
    int unknown;
    seen = {dout, ovr};
    unknown = 0;
    for (int bit_index = 0; bit_index < 9; bit_index++)
      if (seen[bit_index] !== 1'b0 && seen[bit_index] !== 1'b1) unknown++;
    if (unknown > 0)
      $display("reset test: %s at %0t ps: DOUT %b OVR %b", when, $time, dout, ovr);
    unknown_bits += unknown;
  endtask

  // Output monitor
  // Every change of DOUT or OVR from the first assertion of RST_N on is checked for X or Z.
  always @(dout or ovr)
    if (watching) begin
      changes++;
      count_unknown("unknown bit on a change");
    end

  // Check the outputs against a code and OVR
  task automatic expect_output(input logic [7:0] code, input logic flag, input string when);
    logic [8:0] seen;
    seen = {dout, ovr};
    checks++;
    count_unknown(when);
    if (seen !== {code, flag}) begin
      wrong_codes++;
      $display("reset test: %s: DOUT %h OVR %b, expected %h OVR %b", when, dout, ovr, code, flag);
    end
  endtask

  // Give one CLK period; the analog side presents a conversion before the rise
  task automatic clock_period(input logic [7:0] bits, input logic [7:1] flags);
    #20 raw_bits = bits;
    raw_flags = flags;
    #5 clk = 1'b1;
    #15.6 clk = 1'b0;
    #21.9;
  endtask

  initial begin
    // Power up in reset with CLK parked and the latches in a full-scale state
    #0.5 rst_n = 1'b0;
    watching = 1'b1;
    #1 expect_output(8'h80, 1'b1, "power-up in reset");

    // Release with CLK still parked
    #50 rst_n = 1'b1;
    #50 expect_output(8'h80, 1'b1, "released, CLK parked");

    // The first captures hold no conversion, so DOUT keeps 0x80 with OVR
    clock_period(8'hFF, 7'h00);
    expect_output(8'h80, 1'b1, "after rise 1");
    clock_period(8'h00, 7'h40);
    expect_output(8'h80, 1'b1, "after rise 2");
    clock_period(8'h18, 7'h00);
    expect_output(8'h80, 1'b1, "after rise 3");

    // From rise 4, DOUT shows the conversion captured one rise before
    clock_period(8'h2D, 7'h04);
    expect_output(8'h18, 1'b0, "after rise 4");
    clock_period(8'hC3, 7'h00);
    expect_output(8'h28, 1'b1, "after rise 5, flag 3 corrected");
    clock_period(8'h7F, 7'h41);
    expect_output(8'hC3, 1'b0, "after rise 6");
    clock_period(8'h00, 7'h00);
    expect_output(8'h80, 1'b1, "after rise 7, flag 7 corrected");

    // Reset while running shows 0x80 with OVR at once
    #3 rst_n = 1'b0;
    #1 expect_output(8'h80, 1'b1, "asserted while running");

    // Release 10 ps before a CLK rise
    #16.99 rst_n = 1'b1;
    #0.01 clk = 1'b1;
    #15.6 clk = 1'b0;
    #1 expect_output(8'h80, 1'b1, "released next to a rise");
    clock_period(8'h55, 7'h00);
    expect_output(8'h80, 1'b1, "second rise after the release");
    clock_period(8'h66, 7'h00);
    expect_output(8'h80, 1'b1, "third rise after the release");
    clock_period(8'h77, 7'h00);
    expect_output(8'h66, 1'b0, "fourth rise after the release");

    $display("reset test: %0d checks, %0d output changes watched", checks, changes);
    $display("unknown_bits = %0d", unknown_bits);
    $display("wrong_reset_codes = %0d", wrong_codes);
    $finish;
  end

endmodule

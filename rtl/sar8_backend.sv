// sar8 back end
`timescale 1ns / 1ps

module sar8_backend (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] raw_bits,
  input  logic [7:1] raw_flags,
  output logic [7:0] dout,
  output logic       ovr
);

  // Reset synchroniser
  // RST_N may be released at any time; the raw register leaves reset two CLK rises later.
  logic [1:0] reset_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];

  // Raw register
  logic [7:0] bits_q;
  logic [7:1] flags_q;
  logic       filled_q;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      bits_q   <= 8'h80;
      flags_q  <= '0;
      filled_q <= 1'b0;
    end else begin
      bits_q   <= raw_bits;
      flags_q  <= raw_flags;
      filled_q <= 1'b1;
    end

  // Correction encoder
  // The first flagged cycle k keeps D7..D(k+1) and takes the code the CDAC held during it.
  logic [7:0] code;
  logic       corrected;

  always_comb begin
    code      = bits_q;
    corrected = 1'b0;
    for (int k = 7; k >= 1; k--) begin
      if (flags_q[k] && !corrected) begin
        code      = (bits_q & (8'hFF << (k + 1))) | (8'h01 << k);
        corrected = 1'b1;
      end
    end
  end

  // Output register
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dout <= 8'h80;
      ovr  <= 1'b1;
    end else if (filled_q) begin
      dout <= code;
      ovr  <= corrected;
    end else begin
      dout <= 8'h80;
      ovr  <= 1'b1;
    end

endmodule

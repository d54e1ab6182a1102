// sar8 back end for d_cosim
`timescale 1ns / 1ps

module sar8_backend_cosim (
  input  logic [16:0] pins_in,
  output logic [8:0]  pins_out
);

  sar8_backend backend (
    .clk       (pins_in[16]),
    .rst_n     (pins_in[15]),
    .raw_bits  (pins_in[14:7]),
    .raw_flags (pins_in[6:0]),
    .dout      (pins_out[8:1]),
    .ovr       (pins_out[0])
  );

endmodule

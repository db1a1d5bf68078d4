// calquad decoder for d_cosim
// ports are packed into one vector each because vlnggen orders separate ports its own way
`timescale 1ns / 1ps
module calquad_dec_cosim (
    input  logic [7:0]  IN,
    output logic [13:0] OUT
);
  // the first bench node is the most significant bit
  calquad_dec u_dec (
      .SCLK (IN[7]),
      .RST_N(IN[6]),
      .DI   (IN[5:3]),
      .DQ   (IN[2:0]),
      .TI   (OUT[13:7]),
      .TQ   (OUT[6:0])
  );
endmodule

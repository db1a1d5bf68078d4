// Calquad decoder as ngspice's d_cosim sees it (Verilator route, ngspice
// vlnggen): one input vector and one output vector, since vlnggen orders
// separate ports its own way. First listed bench node = most significant bit.
//   IN  = {SCLK, RST_N, DI[2:0], DQ[2:0]}
//   OUT = {TI[6:0], TQ[6:0]}
`timescale 1ns / 1ps
module calquad_dec_cosim (
    input  logic [7:0]  IN,
    output logic [13:0] OUT
);
  calquad_dec u_dec (
      .SCLK (IN[7]),
      .RST_N(IN[6]),
      .DI   (IN[5:3]),
      .DQ   (IN[2:0]),
      .TI   (OUT[13:7]),
      .TQ   (OUT[6:0])
  );
endmodule

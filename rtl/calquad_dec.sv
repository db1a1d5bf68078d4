// calquad decoder
`timescale 1ns / 1ps
module calquad_dec (
    input  logic       SCLK,
    input  logic       RST_N,
    input  logic [2:0] DI,
    input  logic [2:0] DQ,
    output logic [6:0] TI,
    output logic [6:0] TQ
);
  // binary to thermometer
  function automatic logic [6:0] therm(input logic [2:0] code);
    for (int j = 0; j < 7; j++) therm[j] = (code > 3'(j));
  endfunction

  // both rails on one edge, reset to code 0
  always_ff @(posedge SCLK or negedge RST_N) begin
    if (!RST_N) begin
      TI <= 7'b0;
      TQ <= 7'b0;
    end else begin
      TI <= therm(DI);
      TQ <= therm(DQ);
    end
  end
endmodule

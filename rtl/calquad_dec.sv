// Calquad decoder: binary code to thermometer code, with symbol retiming.
//
// Each rail's 3-bit code k (0..7) becomes seven thermometer lines T[j] = (k > j),
// j = 0..6; T[j] = 1 steers tail cell j to the left pair (positive). Both rails
// are registered on the same SCLK rising edge, so all 14 tail cells switch on one
// edge. RST_N is asynchronous and active low and sets both rails to code 0 (all
// lines low: every cell steered right, level -7).
`timescale 1ns / 1ps
module calquad_dec (
    input  logic       SCLK,
    input  logic       RST_N,
    input  logic [2:0] DI,
    input  logic [2:0] DQ,
    output logic [6:0] TI,
    output logic [6:0] TQ
);
  // Thermometer code of a 3-bit binary code: bit j is set when code > j.
  function automatic logic [6:0] therm(input logic [2:0] code);
    for (int j = 0; j < 7; j++) therm[j] = (code > 3'(j));
  endfunction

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

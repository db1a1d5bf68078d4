`timescale 1ns / 1ps
module calquad_dec_tb;
  localparam int RandomCycles = 20000;

  logic       SCLK = 1'b0;
  logic       RST_N = 1'b1;
  logic [2:0] DI = 3'd0;
  logic [2:0] DQ = 3'd0;
  logic [6:0] TI, TQ;

  int cycles = 0;
  int failures = 0;
  int unknown = 0;
  integer seed = 1;
  logic [31:0] value;
  logic [6:0] ti_held, tq_held;

  calquad_dec dut (.*);

  // the clock stops after a fixed count, so a stimulus that hangs ends the run
  // without figures
  initial repeat (2 * (RandomCycles + 100)) #5 SCLK = ~SCLK;

  // reference, written out apart from the compare in the RTL
  function automatic logic [6:0] thermometer(input logic [2:0] code);
    case (code)
      3'd0: thermometer = 7'b0000000;
      3'd1: thermometer = 7'b0000001;
      3'd2: thermometer = 7'b0000011;
      3'd3: thermometer = 7'b0000111;
      3'd4: thermometer = 7'b0001111;
      3'd5: thermometer = 7'b0011111;
      3'd6: thermometer = 7'b0111111;
      3'd7: thermometer = 7'b1111111;
      default: thermometer = 7'bxxxxxxx;
    endcase
  endfunction

  task automatic count_unknown;
    logic [13:0] bits = {TI, TQ};
    for (int j = 0; j < 14; j++)
      if (bits[j] === 1'bx || bits[j] === 1'bz) unknown++;
  endtask

  task automatic check(input logic [6:0] ti_expected, input logic [6:0] tq_expected,
                       inout logic bad);
    if (TI === ti_expected && TQ === tq_expected) return;
    if (failures < 10)
      $display("mismatch at %0d ns: DI %0d DQ %0d RST_N %b, TI %b TQ %b, expected %b %b",
               $time, DI, DQ, RST_N, TI, TQ, ti_expected, tq_expected);
    bad = 1'b1;
  endtask

  // one clock cycle, entered on a falling edge (or at the first reset)
  task automatic cycle(input logic [2:0] di, input logic [2:0] dq, input logic rst_n);
    logic fell = RST_N && !rst_n;
    logic bad = 1'b0;
    logic [6:0] ti_expected = rst_n ? thermometer(di) : 7'b0;
    logic [6:0] tq_expected = rst_n ? thermometer(dq) : 7'b0;

    DI = di;
    DQ = dq;
    RST_N = rst_n;

    // a falling reset clears at once, otherwise the outputs hold until the
    // rising edge (which catches a flop on the wrong edge)
    #1;
    if (fell) count_unknown();
    check(fell ? 7'b0 : ti_held, fell ? 7'b0 : tq_held, bad);

    @(posedge SCLK);
    #1;
    check(ti_expected, tq_expected, bad);
    if (bad) failures++;
    cycles++;
    ti_held = ti_expected;
    tq_held = tq_expected;

    @(negedge SCLK);
    count_unknown();
  endtask

  initial begin
    // reset from 2 ns, held three cycles, data at full code meanwhile
    #2;
    repeat (3) cycle(3'd7, 3'd7, 1'b0);

    // every code pair
    for (int i = 0; i < 8; i++)
      for (int q = 0; q < 8; q++) cycle(3'(i), 3'(q), 1'b1);

    // random codes, reset in about one cycle of 32
    repeat (RandomCycles) begin
      value = $random(seed);
      cycle(value[2:0], value[5:3], value[10:6] != 5'd0);
    end

    $display("cycles = %0d", cycles);
    $display("failures = %0d", failures);
    $display("unknown = %0d", unknown);
    $finish;
  end
endmodule

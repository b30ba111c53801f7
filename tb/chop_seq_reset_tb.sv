// chop_seq_reset_tb: the reset test. Every input and every flop starts unknown; clk starts,
// rst_n is asserted while hold and hold_ph are still unknown, then they are driven and rst_n
// is released. Each of the four outputs is checked for X or Z right after rst_n falls, at every
// clk edge in reset and through the whole release sequence to ready. The last line is
// 'unknowns = N', N the number of outputs that were ever X or Z after rst_n fell.
// Run on the RTL and on the synthesised netlist with the kit's cell models (same module name).
`timescale 1ns/1ps
module chop_seq_reset_tb;
  localparam realtime T = 50000.0;   // clk: 20 kHz
  logic clk, rst_n, hold, hold_ph;   // all X at the start
  wire chop, rst_ana, rst_bias, ready;
  logic [3:0] bad = '0;              // chop, rst_ana, rst_bias, ready: ever unknown
  bit checking = 1'b0;

  chop_seq dut (.*);

  task automatic check(input string where);
    logic [3:0] v;
    v = {chop, rst_ana, rst_bias, ready};
    for (int i = 0; i < 4; i++)
      if (v[i] === 1'bx || v[i] === 1'bz) begin
        if (!bad[i]) $display("UNKNOWN at %0.3f us (%s): %s = %b", $realtime / 1000.0, where,
                              i == 3 ? "chop" : i == 2 ? "rst_ana" : i == 1 ? "rst_bias" : "ready",
                              v[i]);
        bad[i] = 1'b1;
      end
  endtask

  always @(posedge clk or negedge clk) if (checking) #1 check("clk edge");

  initial begin
    #(T / 5);
    clk = 1'b0;                      // clk starts; inputs still unknown
    forever #(T / 2) clk = ~clk;
  end

  initial begin
    #(T / 2);
    rst_n = 1'b0;                    // asserted: outputs defined at once
    #1 check("rst_n fell");
    checking = 1'b1;
    #(3 * T);
    hold = 1'b0;
    hold_ph = 1'b0;
    #(T);
    @(posedge clk) #(T / 4) rst_n = 1'b1;
    #(45 * T);                       // the reset count, the settling count and a few periods
    check("end");
    if (ready !== 1'b1) $display("NOTE: ready not high at the end (the logic bench judges it)");
    $display("unknowns = %0d", $countones(bad));
    $finish;
  end
endmodule

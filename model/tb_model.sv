// tb_model: the model bench's run of the real-number model (model/chopthermo.sv) over -40 to
// 125 C. The chip is reset once; the temperature then steps by T_STEP, and at each step the
// bench waits SETTLE_NS (the filter's slowest time constant is up to 254 us, at ss_hot: 2.5 ms is
// 9.8 of them, about 1e-4 of a 5 C step) and writes the differential output every 100 ns over the next four chopping periods:
// 'temperature time vdiff' lines in OUT. benches/model.py takes the chop average, the trim and
// the ripple from them (scripts/measure.py).
`timescale 1ns / 1ps

module tb_model #(
    parameter PARAMS = "",
    parameter OUT = "model_sweep.txt",
    parameter real T_LO = -40.0,
    parameter real T_HI = 125.0,
    parameter real T_STEP = 5.0,
    parameter real SETTLE_NS = 2.5e6,
    parameter real T_EXTRA = 27.0  // one more point after the sweep: the corner's temperature
);
  logic clk = 1'b0, rst_n = 1'b0, hold = 1'b0, hold_ph = 1'b0;
  real temp_c = T_LO;
  logic ready;
  real voutp, voutn;
  int fd;

  chopthermo #(.PARAMS(PARAMS)) dut (
      .clk(clk), .rst_n(rst_n), .hold(hold), .hold_ph(hold_ph), .temp_c(temp_c),
      .ready(ready), .voutp(voutp), .voutn(voutn)
  );

  always #25000 clk = ~clk;  // 20 kHz chopping clock

  // one temperature: settle, then four whole periods of the output, 100 ns apart, sampled
  // on the clock's 100 ns grid, half a step away from the model's updates
  task automatic record(input real t);
    temp_c = t;
    #(SETTLE_NS);
    repeat (2000) begin
      $fwrite(fd, "%g %.6f %.9e\n", t, $realtime * 1e-3, voutp - voutn);
      #100;
    end
  endtask

  initial begin
    fd = $fopen(OUT, "w");
    if (fd == 0) $fatal(1, "tb_model: cannot write %s", OUT);
    #80000 rst_n = 1'b1;       // released at 80 us, as the channel bench
    wait (ready === 1'b1);
    for (real t = T_LO; t <= T_HI + 1e-9; t += T_STEP) record(t);
    record(T_EXTRA);
    if (ready !== 1'b1) $fatal(1, "tb_model: ready fell during the sweep");
    $fclose(fd);
    $finish;
  end
endmodule

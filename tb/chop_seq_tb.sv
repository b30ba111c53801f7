// chop_seq_tb: self-checking Icarus bench of chop_seq, around the channel model when it is
// compiled in (+define+WITH_MODEL, model/chopthermo.sv: chop_seq is then its instance u_seq).
// Cases: the reset order, a hold in either phase at several offsets from clk's edges, the ready
// count, ready low in hold, a clock stopped for 5 periods (in the reset count, in the settling
// count and while ready), a reset while running; with the model, its output after ready.
// Every failure is printed; the last line is 'failures = N'.
`timescale 1ns/1ps
module chop_seq_tb;
  localparam realtime T = 50000.0;        // clk: 20 kHz from the host
  localparam int RST_PERIODS = 4;         // the specified counts
  localparam int SETTLE = 46;
  localparam realtime EPS = 0.001;        // 1 ps: equal times in a zero-delay run

  logic clk = 1'b0, rst_n, hold = 1'b0, hold_ph = 1'b0;
  initial rst_n = 1'b0;                   // an event at time 0: the flops' reset acts
  logic stop = 1'b0;                      // clk keeps its level while stop is high
  wire chop, rst_ana, rst_bias, ready;

`ifdef WITH_MODEL
  real temp_c = 27.0;
  real voutp, voutn;
  chopthermo dut (.clk, .rst_n, .hold, .hold_ph, .temp_c, .ready, .voutp, .voutn);
  assign chop = dut.u_seq.chop;
  assign rst_ana = dut.u_seq.rst_ana;
  assign rst_bias = dut.u_seq.rst_bias;
`else
  chop_seq dut (.*);                      // its defaults: the bench holds them to RST_PERIODS, SETTLE above
`endif

  int failures = 0;
  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  // ---- clock: toggles every half period unless stopped
  initial forever begin
    #(T / 2);
    if (!stop) clk = ~clk;
  end

  // ---- event records
  realtime t_pos, t_neg, t_chop = -1.0, t_chop_first;
  realtime t_ana_fall, t_ana_rise, t_bias_fall, t_bias_rise, t_ready_rise, t_rstn_rise;
  int n_pos = 0, n_neg = 0, n_chop = 0, n_ana_fall = 0, n_ana_rise = 0, n_bias_fall = 0;
  int n_bias_rise = 0, n_ready_rise = 0, n_out = 0;
  int pos_at_rstn, pos_at_ana_fall, neg_at_ana_fall, neg_at_ready;

  always @(posedge clk) begin t_pos = $realtime; n_pos++; end
  always @(negedge clk) begin t_neg = $realtime; n_neg++; end
  always @(posedge rst_n) begin t_rstn_rise = $realtime; pos_at_rstn = n_pos; end
  always @(chop or rst_ana or rst_bias or ready) n_out++;

  // no runt on chop: every phase lasts at least half a period (a stop only lengthens one)
  always @(chop) begin
    if (t_chop >= 0.0 && $realtime - t_chop < T / 2 - EPS)
      fail($sformatf("runt on chop: a phase of %0.3f us", ($realtime - t_chop) / 1000.0));
    t_chop = $realtime;
    n_chop++;
  end

  // rst_ana and rst_bias change on clk's falling edges only (rst_n asserting aside), and
  // release in p2 (chop low) when no hold holds chop
  always @(rst_ana) if (rst_n === 1'b1) begin
    if ($realtime != t_neg) fail("rst_ana moved away from a falling edge of clk");
    if (rst_ana === 1'b0) begin
      t_ana_fall = $realtime; n_ana_fall++; pos_at_ana_fall = n_pos; neg_at_ana_fall = n_neg;
      #EPS if (chop !== 1'b0 && hold === 1'b0) fail("rst_ana released while chop is high (not in p2)");
    end else begin
      t_ana_rise = $realtime; n_ana_rise++;
    end
  end
  always @(rst_bias) if (rst_n === 1'b1) begin
    if ($realtime != t_neg) fail("rst_bias moved away from a falling edge of clk");
    if (rst_bias === 1'b0) begin
      t_bias_fall = $realtime; n_bias_fall++;
      #EPS if (chop !== 1'b0 && hold === 1'b0) fail("rst_bias released while chop is high (not in p2)");
    end else begin
      t_bias_rise = $realtime; n_bias_rise++;
    end
  end
  // order at every release: rst_bias fell exactly one period before rst_ana
  always @(negedge rst_ana) if (rst_n === 1'b1) begin
    if (rst_bias !== 1'b0) fail("rst_ana fell while rst_bias is still high");
    else if ($realtime - t_bias_fall > T + EPS || $realtime - t_bias_fall < T - EPS)
      fail($sformatf("rst_bias fell %0.3f us before rst_ana, not one period",
                     ($realtime - t_bias_fall) / 1000.0));
  end
  always @(posedge ready) begin
    t_ready_rise = $realtime; n_ready_rise++; neg_at_ready = n_neg;
    if (hold !== 1'b0) fail("ready rose while hold is high");
    if (rst_ana !== 1'b0) fail("ready rose while rst_ana is high");
  end
  // ready low while hold is high, at once (design review R9)
  always @(posedge hold) #EPS if (ready !== 1'b0) fail("ready still high after hold rose");
  // in reset (rst_n low): both resets high and ready low, at once
  always @(negedge rst_n) #EPS
    if (rst_ana !== 1'b1 || rst_bias !== 1'b1 || ready !== 1'b0)
      fail("rst_n low: rst_ana, rst_bias not both high or ready not low");
  always @(posedge clk or negedge clk) if (rst_n === 1'b0)
    if (rst_ana !== 1'b1 || rst_bias !== 1'b1 || ready !== 1'b0)
      fail("in reset: rst_ana, rst_bias not both high or ready not low");

  // ---- helpers
  function automatic bit near(input realtime a, input realtime b);
    return (a - b) < EPS && (b - a) < EPS;
  endfunction

  task automatic periods(input real n);
    #(n * T);
  endtask

  // wait until ready rises (count moves past n0), at most max_periods
  task automatic wait_ready(input int n0, input int max_periods, input string ctx);
    int i;
    for (i = 0; i < max_periods * 50 && n_ready_rise == n0; i++) #(T / 50);
    if (n_ready_rise == n0) fail({ctx, ": ready did not rise"});
  endtask

  // the release after a reset or a hold: rst_bias one period before rst_ana (checked by the
  // monitor), ready exactly SETTLE running periods after rst_ana falls
  task automatic check_settle(input string ctx, input int stopped);
    if (neg_at_ready - neg_at_ana_fall != SETTLE)
      fail($sformatf("%s: ready after %0d falling edges of clk, not %0d", ctx,
                     neg_at_ready - neg_at_ana_fall, SETTLE));
    if (!near(t_ready_rise - t_ana_fall, (SETTLE + stopped) * T))
      fail($sformatf("%s: ready %0.3f us after rst_ana fell, not %0d periods", ctx,
                     (t_ready_rise - t_ana_fall) / 1000.0, SETTLE + stopped));
  endtask

  // outputs defined (no X or Z)
  task automatic check_defined(input string ctx);
    if ((^{chop, rst_ana, rst_bias, ready}) === 1'bx)
      fail($sformatf("%s: an output is unknown (chop %b rst_ana %b rst_bias %b ready %b)",
                     ctx, chop, rst_ana, rst_bias, ready));
  endtask

  // stop clk for 5 periods right after its edge of the given level (10 half periods skipped)
  task automatic stop_clock(input bit level, input string ctx);
    int n0, i;
    if (level) @(posedge clk); else @(negedge clk);
    #(T / 10);
    n0 = n_out;
    stop = 1'b1;
    for (i = 0; i < 50; i++) begin
      #(T / 10);
      check_defined({ctx, " (clock stopped)"});
    end
    #(T / 2 - T / 4);   // 5.25 periods after the edge: the 11th half period toggles again
    stop = 1'b0;
    if (n_out != n0) fail({ctx, ": an output moved while the clock was stopped"});
    if (clk !== level) fail({ctx, ": clk not held at its level"});
  endtask

  // a hold in phase ph: hold rises `on` ns after a rising edge of clk, falls `off` ns after one
  task automatic hold_case(input bit ph, input realtime on, input realtime off);
    string ctx;
    int n0, r0, a0;
    realtime t_rel;
    ctx = $sformatf("hold_ph %0d, hold at +%0.3f us, released at +%0.3f us", ph, on / 1000.0,
                    off / 1000.0);
    if (ready !== 1'b1) fail({ctx, ": not ready before the hold"});
    hold_ph = ph;
    periods(1);
    @(posedge clk) #(on) hold = 1'b1;
    periods(3);                              // synchroniser and switch: at most 3 periods
    if (chop !== ph) fail({ctx, ": chop not held at hold_ph 3 periods after hold"});
    n0 = n_chop;
    periods(10);
    if (n_chop != n0) fail({ctx, ": chop moved during the hold"});
    if (ready !== 1'b0) fail({ctx, ": ready high during the hold"});
    r0 = n_ready_rise;
    a0 = n_ana_fall;
    @(posedge clk) #(off) hold = 1'b0;
    t_rel = $realtime;
    n0 = n_chop;
    periods(4);
    // the whole reset sequence again: both high, rst_bias falls, rst_ana one period later
    if (n_ana_rise == 0 || t_ana_rise < t_rel) fail({ctx, ": rst_ana did not rise after the hold"});
    else if (!near(t_bias_rise, t_ana_rise)) fail({ctx, ": rst_bias and rst_ana not raised together"});
    else if (n_chop > n0 && t_chop_first_after(t_rel) < t_ana_rise)
      fail({ctx, ": chop resumed before rst_ana rose"});
    wait_ready(r0, RST_PERIODS + SETTLE + 8, ctx);
    if (n_ana_fall != a0 + 1) fail({ctx, ": rst_ana did not fall once after the hold"});
    else begin
      if (!near(t_ana_fall - t_ana_rise, RST_PERIODS * T))
        fail($sformatf("%s: rst_ana high %0.3f us after the hold, not %0d periods", ctx,
                       (t_ana_fall - t_ana_rise) / 1000.0, RST_PERIODS));
      check_settle(ctx, 0);
    end
  endtask

  // first chop edge at or after t (recorded by the monitor below)
  realtime t_chop_edges[$];
  always @(chop) t_chop_edges.push_back($realtime);
  function automatic realtime t_chop_first_after(input realtime t);
    foreach (t_chop_edges[i]) if (t_chop_edges[i] >= t) return t_chop_edges[i];
    return 1.0e12;
  endfunction

  // ---- the run
  initial begin
    int r0, n0;
    // reset order: both high in reset, released 13 us after a rising edge
    periods(3.3);
    if (rst_ana !== 1'b1 || rst_bias !== 1'b1 || ready !== 1'b0) fail("reset: outputs not in reset");
    check_defined("reset");
    @(posedge clk) #13000 rst_n = 1'b1;
    wait_ready(0, RST_PERIODS + SETTLE + 4, "release");
    if (pos_at_ana_fall - pos_at_rstn != RST_PERIODS)
      fail($sformatf("release: rst_ana fell after %0d rising edges of clk, not %0d",
                     pos_at_ana_fall - pos_at_rstn, RST_PERIODS));
    check_settle("release", 0);
    if (n_ana_fall != 1 || n_bias_fall != 1) fail("release: rst_ana or rst_bias fell more than once");

`ifdef WITH_MODEL
    // the model's output settles near 10 (kT/q) ln 8 after ready: mean over 4 whole periods,
    // within the transfer limit at every corner (2 %)
    begin
      real sum, expected, got;
      periods(4);
      @(posedge clk);
      sum = 0.0;
      repeat (400) begin #(T / 100); sum += voutp - voutn; end
      got = sum / 400.0;
      expected = 10.0 * 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19 * $ln(8.0);
      $display("model: vout = %0.4f V, expected %0.4f V at %0.1f C", got, expected, temp_c);
      if (got > 1.02 * expected || got < 0.98 * expected)
        fail($sformatf("model: vout %0.4f V not within 2 %% of %0.4f V", got, expected));
    end
`endif

    // hold in either phase, switched near each edge of clk and mid-phase
    hold_case(1'b0, 1000.0, 1000.0);
    hold_case(1'b1, 1000.0, 1000.0);
    hold_case(1'b0, 24990.0, 12500.0);
    hold_case(1'b1, 24990.0, 12500.0);
    hold_case(1'b0, 25010.0, 49990.0);
    hold_case(1'b1, 37500.0, 25010.0);

    // stopped clock while ready, clk held high: outputs hold, chop resumes, ready stays
    stop_clock(1'b1, "stop while ready");
    n0 = n_chop;
    periods(3);
    if (n_chop < n0 + 5) fail("stop while ready: chop did not resume");
    if (ready !== 1'b1 || rst_ana !== 1'b0 || rst_bias !== 1'b0) fail("stop while ready: state lost");

    // stopped clock in the settling count (clk held low): ready 5 periods later, same count
    r0 = n_ready_rise;
    @(posedge clk) #5000 rst_n = 1'b0;
    periods(2);
    @(posedge clk) #31000 rst_n = 1'b1;
    periods(RST_PERIODS + 12);
    stop_clock(1'b0, "stop in the settling count");
    wait_ready(r0, SETTLE + 10, "stop in the settling count");
    check_settle("stop in the settling count", 5);

    // stopped clock in the reset count (clk held low, right after the release)
    r0 = n_ready_rise;
    @(negedge clk) #5000 rst_n = 1'b0;
    periods(2);
    @(posedge clk) #2000 rst_n = 1'b1;
    stop_clock(1'b0, "stop in the reset count");
    wait_ready(r0, RST_PERIODS + SETTLE + 10, "stop in the reset count");
    if (pos_at_ana_fall - pos_at_rstn != RST_PERIODS)
      fail($sformatf("stop in the reset count: rst_ana fell after %0d rising edges, not %0d",
                     pos_at_ana_fall - pos_at_rstn, RST_PERIODS));
    check_settle("stop in the reset count", 0);

    // hold already high when rst_n rises: chop held, ready low; after hold the sequence again
    r0 = n_ready_rise;
    @(posedge clk) #7000 begin rst_n = 1'b0; hold_ph = 1'b1; hold = 1'b1; end
    periods(2);
    @(posedge clk) #9000 rst_n = 1'b1;
    periods(RST_PERIODS + SETTLE + 6);
    if (chop !== 1'b1) fail("hold through reset: chop not held at hold_ph");
    if (n_ready_rise != r0 || ready !== 1'b0) fail("hold through reset: ready rose in the hold");
    n0 = n_ana_fall;
    @(negedge clk) #3000 hold = 1'b0;
    wait_ready(r0, RST_PERIODS + SETTLE + 8, "hold through reset");
    if (n_ana_fall != n0 + 1) fail("hold through reset: no release after the hold");
    check_settle("hold through reset", 0);

    periods(2);
    check_defined("end");
    $display("failures = %0d", failures);
    $finish;
  end

  // a run that hangs is a failure, never a pass
  initial begin
    #(2000.0 * T);
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

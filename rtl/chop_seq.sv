// chop_seq: the sequencing logic of chopthermo. It passes the host's 20 kHz clk to the
// non-overlap generator as chop (held at hold_ph while hold is high), and runs the analog
// reset sequence: rst_bias (the OTA's gp, gn bias ties) falls one clock period before rst_ana
// (the plates and the nog's phases), then ready rises after the filter's settling count.
//
// Clocking. Synchronisers and the counter run on the rising edge of clk. rst_ana, rst_bias and
// ready are registered on the falling edge, half a period from the rising edges where the
// synchronisers and the hold switch act. They move a flop delay after chop's falling edge, chop
// first: the analog release therefore falls at the start of p2 (clk low) and the first phase
// after it is a whole p2; p1 cannot pulse, since chop is already low when the reset lifts.
// (A release that comes while hold holds chop falls in the held phase.)
// Every flop has the asynchronous active-low reset rst_n.
//
// hold is asynchronous to clk and is seen after two flops; a hold shorter than two periods may
// be missed (ready is still gated by hold itself). chop's source switches only where it cannot
// cut a phase short: the hold-high select changes just after a rising edge (clk already high),
// the hold-low select just after a falling edge (clk already low).
//
// A stopped clk stops the sequence where it stands: every output keeps its defined value and
// the counts resume with clk (a clock-loss detector is not part of this block).
module chop_seq #(
  // rst_ana stays high for 4 rising edges of clk after rst_n rises (200 us at 20 kHz, past the
  // PTAT reference's 50 us start-up bound); two of the four are the release synchroniser
  parameter int RST_PERIODS = 4,
  // ready 46 periods (2.3 ms) after rst_ana falls: the filter's step from zero to the 125 C
  // output stays within 0.1 C from 2.27 ms at ss_hot, its slowest corner (benches/dev/
  // dev_ds_zout.sp, the lpf of design note 57; design note 60); 44 periods left 0.13 C there,
  // 34 left 0.35 C with the first lpf (design note 44). 4 + 46 periods from rst_n is 2.5 ms
  parameter int SETTLE = 46
) (
  input  logic clk,
  input  logic rst_n,    // asynchronous assert, release synchronised here
  input  logic hold,     // asynchronous: chop held at hold_ph, ready dropped
  input  logic hold_ph,  // the phase chop is held in
  output logic chop,     // to the nog: p1 while high, p2 while low
  output logic rst_ana,  // plates and nog phases in reset while high
  output logic rst_bias, // gp, gn bias ties, released one period before rst_ana
  output logic ready     // the filter output has settled
);
  localparam int SYNC = 2;                     // two-flop synchronisers
  localparam int ANA_AT = RST_PERIODS - SYNC;  // count at which rst_ana falls
  localparam int BIAS_AT = ANA_AT - 1;         // one period earlier (second review S5)
  localparam int READY_AT = ANA_AT + SETTLE;   // count at which ready rises
  localparam int W = $clog2(READY_AT + 1);

  // the synchronisers take two of the reset periods and the bias release one more
  if (RST_PERIODS < SYNC + 1) begin : g_check
    $error("chop_seq: RST_PERIODS below 3");
  end

  logic [1:0] rsync;   // reset release synchroniser, restarted when hold falls
  logic [1:0] hsync;   // hold synchroniser
  logic [1:0] psync;   // hold_ph synchroniser
  logic hold_d;        // hold_s one period later: chop resumes only after rst_ana has risen
  logic [W-1:0] cnt;   // rising edges since the synchronised release, saturating at READY_AT
  logic sel_hi;        // chop forced high; changes after a rising edge
  logic sel_lo;        // chop forced low; changes after a falling edge
  logic bias_rel, ana_rel, ready_q;  // falling-edge registers; reset to 0, so rst_* = 1

  wire hold_s = hsync[1];
  wire run = rsync[1];
  wire restart = hold_d & ~hold_s;   // hold fell: the whole reset sequence again (second review S2)
  wire held = hold_s | hold_d;       // chop held: from hold_s, until a period after it falls

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rsync <= '0;
      hsync <= '0;
      psync <= '0;
      hold_d <= 1'b0;
      cnt <= '0;
      sel_hi <= 1'b0;
    end else begin
      hsync <= {hsync[0], hold};
      psync <= {psync[0], hold_ph};
      hold_d <= hold_s;
      rsync <= restart ? 2'b00 : {rsync[0], 1'b1};
      if (!run || restart) cnt <= '0;
      else if (cnt != W'(READY_AT)) cnt <= cnt + 1'b1;
      sel_hi <= held & psync[1];
    end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      bias_rel <= 1'b0;
      ana_rel <= 1'b0;
      ready_q <= 1'b0;
      sel_lo <= 1'b0;
    end else begin
      bias_rel <= run && cnt >= W'(BIAS_AT);
      ana_rel <= run && cnt >= W'(ANA_AT);
      // counted again after a hold: hold_s and hold_d low, and the restarted count
      ready_q <= run && cnt == W'(READY_AT) && !hold_s && !hold_d;
      sel_lo <= held & ~psync[1];
    end

  assign chop = (clk & ~sel_lo) | sel_hi;
  assign rst_bias = ~bias_rel;
  assign rst_ana = ~ana_rel;
  assign ready = ready_q & ~hold;   // dropped at once by hold itself (design review R9)
endmodule

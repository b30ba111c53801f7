// chopthermo: real-number model of the whole IP (Icarus, iverilog -g2012).
//
// The channel as it works, averaged over each chopping half period and sampled every DT:
//
//   dVBE(T)      = the core's vbe1 - vbe8, a table from the core's block run (ptat_ref and
//                  bjt_core over -40 to 125 C); nf (k T / q) ln 8 with nf = 1.018 when no table
//   v_ccia(T)    = G(T) dVBE(T) + Voff(T)
//                  G and Voff are tables against temperature from the ccia's block runs with the
//                  real core loading it, inputs straight and swapped (second review S4, design
//                  review R8): G = (v_straight - v_swapped) / (2 dVBE), Voff = their mean
//   v_ota(t)     = v_ccia reached with the closed loop's time constant TAU_CL after the analog
//                  release, plus the OTA output's chopped ripple: the spike shape of one chopping
//                  period (a table from the ccia run at the corner's temperature, its average
//                  removed) and the square wave of the OTA offset at the pseudo-resistor
//                  equilibrium, +/- A_SQ/2 with the phase (second review S1:
//                  A_SQ = Vos x GBW x T/2, GBW in rad/s, from the block runs)
//                  While hold is high the choppers stand still and the output moves by
//                  V_HOLD (design review R9: about Vos / beta)
//   filter       three real poles P1, P2, P3 (an RC ladder has no zeros): each section
//                  y += (x - y) (1 - exp(-2 pi p DT)), fitted to the lpf's block run with its
//                  corner passives and the next stage's 2 pF (design review R5)
//   output       vdiff x RLOAD / (RLOAD + ROUT) with a resistive load (none by default);
//                  voutp, voutn = VCM +/- vdiff / 2
//
// While rst_ana is high the choppers short the array and the OTA output sits at zero
// differential. The logic is the real RTL (rtl/chop_seq.sv), instance u_seq.
//
// Parameters are read from the text file PARAMS at time 0: one entry a line,
//   NAME N v1 ... vN
// with N = 1 for a scalar and tables as pairs of entries, X_t (temperatures, rising) and X_v.
// An unknown NAME, a short line or a table without its pair stops the run ($fatal).
// With PARAMS = "" the model runs on its design values (the drawn ratio 69/7, no intercept,
// poles of the typical lpf), as the logic bench uses it.
`timescale 1ns / 1ps

module chopthermo #(
    parameter PARAMS = ""
) (
    input  logic clk,
    input  logic rst_n,
    input  logic hold,
    input  logic hold_ph,
    input  real  temp_c,
    output logic ready,
    output real  voutp,
    output real  voutn
);
  localparam real DT_NS = 100.0;  // model step: 500 steps a chopping period, 20 a spike table slot
  localparam real KB_Q = 1.380649e-23 / 1.602176634e-19;  // k / q, V/K
  localparam int NMAX = 64;       // longest table

  // ---- the logic: chop_seq as written
  logic chop, rst_ana, rst_bias;
  chop_seq u_seq (
      .clk(clk), .rst_n(rst_n), .hold(hold), .hold_ph(hold_ph),
      .chop(chop), .rst_ana(rst_ana), .rst_bias(rst_bias), .ready(ready)
  );

  // ---- parameters (design values; the model bench overrides them from its block runs)
  real nf = 1.018;        // npn13G2 ideality, the kit's model card
  real vcm = 0.6;         // output common mode, V (the CMFB's vdd/2 at 1.2 V)
  real tau_cl = 10.0e3;   // closed-loop settling after release, ns (crossover about 16 kHz)
  real a_sq = 0.0;        // OTA-output square wave at the equilibrium, V peak to peak
  real v_hold = 0.0;      // output shift while the choppers are held, V
  real p1 = 2.0e3, p2 = 4.0e3, p3 = 8.0e3;  // filter poles, Hz
  real rout = 0.0;        // filter output resistance, differential, Ohm
  real rload = 0.0;       // differential resistive load, Ohm (0: none)
  real t_chop_ns = 50.0e3;  // chopping period of the spike table, ns

  // tables against temperature: 0 dVBE (V), 1 G, 2 Voff (V); tab_t in C, rising
  localparam int DVBE = 0, GAIN = 1, VOFF = 2;
  real tab_t[3][NMAX], tab_v[3][NMAX];
  int tab_n[3] = '{0, 0, 0};
  int tab_nv[3] = '{0, 0, 0};
  real spike_v[NMAX * 4];          int n_spike = 0;  // one period of v_ota - average, equal slots of whole model steps

  // ---- table reading
  string p_name;  // the entry being read (module scope: Icarus compares strings there)
  task read_params(input string path);
    int fd, n, k, got;
    real x;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "chopthermo model: cannot open parameter file %s", path);
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%s %d", p_name, n);
      if (got <= 0) break;
      if (got != 2 || n < 1) $fatal(1, "chopthermo model: bad entry '%s' in %s", p_name, path);
      for (k = 0; k < n; k++) begin
        if ($fscanf(fd, "%f", x) != 1) $fatal(1, "chopthermo model: %s is short in %s", p_name, path);
        if (k >= NMAX * 4 || (p_name != "spike_v" && k >= NMAX))
          $fatal(1, "chopthermo model: %s longer than the model's tables", p_name);
        if (p_name == "nf") nf = x;
        else if (p_name == "vcm") vcm = x;
        else if (p_name == "tau_cl_ns") tau_cl = x;
        else if (p_name == "a_sq") a_sq = x;
        else if (p_name == "v_hold") v_hold = x;
        else if (p_name == "p1_hz") p1 = x;
        else if (p_name == "p2_hz") p2 = x;
        else if (p_name == "p3_hz") p3 = x;
        else if (p_name == "rout") rout = x;
        else if (p_name == "rload") rload = x;
        else if (p_name == "t_chop_ns") t_chop_ns = x;
        else if (p_name == "dvbe_t") begin tab_t[DVBE][k] = x; tab_n[DVBE] = n; end
        else if (p_name == "dvbe_v") begin tab_v[DVBE][k] = x; tab_nv[DVBE] = n; end
        else if (p_name == "g_t") begin tab_t[GAIN][k] = x; tab_n[GAIN] = n; end
        else if (p_name == "g_v") begin tab_v[GAIN][k] = x; tab_nv[GAIN] = n; end
        else if (p_name == "voff_t") begin tab_t[VOFF][k] = x; tab_n[VOFF] = n; end
        else if (p_name == "voff_v") begin tab_v[VOFF][k] = x; tab_nv[VOFF] = n; end
        else if (p_name == "spike_v") begin spike_v[k] = x; n_spike = n; end
        else $fatal(1, "chopthermo model: unknown parameter %s in %s", p_name, path);
      end
    end
    $fclose(fd);
    for (int w = 0; w < 3; w++)
      if (tab_n[w] != tab_nv[w]) $fatal(1, "chopthermo model: table %0d has %0d temperatures and %0d values", w, tab_n[w], tab_nv[w]);
  endtask

  // quadratic interpolation through the three nearest table points (a straight line for two),
  // extrapolated from the end points beyond the table
  function automatic real interp(input real x, input int w);
    int i, n;
    real l0, l1, l2;
    real t[NMAX], v[NMAX];
    n = tab_n[w];
    for (int j = 0; j < n; j++) begin t[j] = tab_t[w][j]; v[j] = tab_v[w][j]; end
    if (n == 1) return v[0];
    if (n == 2) return v[0] + (v[1] - v[0]) * (x - t[0]) / (t[1] - t[0]);
    // centre on the table point nearest x, kept one point inside either end
    i = 0;
    for (int j = 1; j < n; j++) if ((x - t[j]) ** 2 < (x - t[i]) ** 2) i = j;
    if (i < 1) i = 1;
    if (i > n - 2) i = n - 2;
    l0 = (x - t[i]) * (x - t[i+1]) / ((t[i-1] - t[i]) * (t[i-1] - t[i+1]));
    l1 = (x - t[i-1]) * (x - t[i+1]) / ((t[i] - t[i-1]) * (t[i] - t[i+1]));
    l2 = (x - t[i-1]) * (x - t[i]) / ((t[i+1] - t[i-1]) * (t[i+1] - t[i]));
    return l0 * v[i-1] + l1 * v[i] + l2 * v[i+1];
  endfunction

  function automatic real dvbe_of(input real tc);
    if (tab_n[DVBE] > 0) return interp(tc, DVBE);
    return nf * KB_Q * (tc + 273.15) * $ln(8.0);
  endfunction

  function automatic real gain_of(input real tc);
    if (tab_n[GAIN] > 0) return interp(tc, GAIN);
    return 69.0 / 7.0;  // the drawn ratio Cin / Cfb in units
  endfunction

  function automatic real voff_of(input real tc);
    if (tab_n[VOFF] > 0) return interp(tc, VOFF);
    return 0.0;
  endfunction

  initial begin
    if (PARAMS != "") read_params(PARAMS);
    if (tab_n[GAIN] != tab_n[VOFF]) $fatal(1, "chopthermo model: g and voff tables differ in length");
  end

  // ---- the channel, one step every DT
  real t_last = -1.0e9, v_dc = 0.0;
  real v_avg, v_ota, v_ccia, y1, y2, y3, vdiff, t_phase, chop_start;
  real k1, k2, k3, kcl;
  int slot;
  logic chop_q;

  initial begin
    v_ccia = 0.0; y1 = 0.0; y2 = 0.0; y3 = 0.0; chop_start = 0.0; chop_q = 1'b0;
    voutp = vcm; voutn = vcm;
    #(DT_NS / 2);  // steps half a step away from clk's edges (at multiples of 100 ns): no race
    k1 = 1.0 - $exp(-2.0 * 3.14159265358979 * p1 * DT_NS * 1e-9);
    k2 = 1.0 - $exp(-2.0 * 3.14159265358979 * p2 * DT_NS * 1e-9);
    k3 = 1.0 - $exp(-2.0 * 3.14159265358979 * p3 * DT_NS * 1e-9);
    kcl = 1.0 - $exp(-DT_NS / tau_cl);
    forever begin
      #(DT_NS);
      // chopping period starts at each rising edge of chop (p1 follows chop high)
      if (chop === 1'b1 && chop_q !== 1'b1) chop_start = $realtime;
      chop_q = chop;
      if (rst_ana !== 1'b0) begin
        v_ccia = 0.0;                      // array shorted, gp and gn at their bias
        v_ota = 0.0;
      end else begin
        // the tables are read again only when the temperature moves
        if (temp_c != t_last) begin
          v_dc = gain_of(temp_c) * dvbe_of(temp_c) + voff_of(temp_c);
          t_last = temp_c;
        end
        v_avg = (hold === 1'b1) ? v_dc + v_hold : v_dc;
        v_ccia = v_ccia + (v_avg - v_ccia) * kcl;
        v_ota = v_ccia + ((chop === 1'b1) ? 0.5 : -0.5) * a_sq;
        if (n_spike > 0 && hold !== 1'b1) begin
          t_phase = $realtime - chop_start;
          slot = int'($floor((t_phase + 0.5 * DT_NS) / t_chop_ns * n_spike));  // half a step: no rounding at slot edges
          if (slot >= 0 && slot < n_spike) v_ota = v_ota + spike_v[slot];
        end
      end
      y1 = y1 + (v_ota - y1) * k1;
      y2 = y2 + (y1 - y2) * k2;
      y3 = y3 + (y2 - y3) * k3;
      vdiff = (rload > 0.0) ? y3 * rload / (rload + rout) : y3;
      voutp = vcm + 0.5 * vdiff;
      voutn = vcm - 0.5 * vdiff;
    end
  end
endmodule

* Shared bench sources: supply ramp, chopping clock and reset, each through a real source
* impedance with real edges (the specification's bench rules). Parameters come from the deck:
*   clkdel  delay of the first clk rising edge (sets the chopper phase at rst_n release)
*   trel    rst_n release time (after the PTAT reference has settled)
.param tramp=10u tper=50u tedge=5n
* supply: 0 to {vdd} in 10 us, from t = 1 us
Vdd vdd_src 0 PWL(0 0 1u 0 {1u+tramp} {vdd})
Rdd vdd_src vdd 1      ; supply source resistance, 1 Ohm
Cdd vdd 0 100p         ; the supply's decoupling beside the IP (without it the supply node's
*                        1 Ohm x pF time constant made ngspice stop at clock edges)
Vss vss 0 0
* clk: 20 kHz, 5 ns edges, 1 kOhm source impedance, starts after the ramp; first rise at clkdel
* (clkdel >= tper/4).
* The waveform is PULSE(0 {vdd} {clkdel} {tedge} {tedge} {tper/2-tedge} {tper}) written as a
* repeating PWL whose period starts a quarter period before each rise (mid low phase). With the
* PULSE form, channel runs stopped with 'timestep too small' on the core's npn at rising clock
* edges, 15 us + k x 50 us (reproduced on 2026-12-24: tt 27 C at 1.315 ms, tt -40 C at 1.165 ms);
* with this PWL form every run of the sign-off finished. The cause is suspected to lie in how
* ngspice sets its breakpoints on a PULSE; the ngspice source was not read far enough to confirm
* it (doc/design-notes.md).
Vclk clk_src 0 PWL(0 0 {tper/4} 0 {tper/4+tedge} {vdd} {3*tper/4} {vdd} {3*tper/4+tedge} 0 {tper} 0)
+ r=0 td={clkdel-tper/4}
Rclk clk_src clk 1k
* rst_n: low (reset) until trel, 5 ns edge, 1 kOhm
Vrstn rstn_src 0 PWL(0 0 {trel} 0 {trel+tedge} {vdd})
Rrstn rstn_src rst_n 1k
* temperature as a voltage, read by the control section (bench only, drives nothing)
Btk tk 0 V=temper

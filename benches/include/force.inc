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
* clk: 20 kHz, 5 ns edges, 1 kOhm source impedance, starts after the ramp
Vclk clk_src 0 PULSE(0 {vdd} {clkdel} {tedge} {tedge} {tper/2-tedge} {tper})
Rclk clk_src clk 1k
* rst_n: low (reset) until trel, 5 ns edge, 1 kOhm
Vrstn rstn_src 0 PWL(0 0 {trel} 0 {trel+tedge} {vdd})
Rrstn rstn_src rst_n 1k
* temperature as a voltage, read by the control section (bench only, drives nothing)
Btk tk 0 V=temper

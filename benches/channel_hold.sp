channel_hold: the analog channel with a hold of six periods and the rerun reset sequence
* The hold case of the second review (S2) and of design review R9, at typical. As the channel
* bench (supply ramp, first release at 290 us), then hold is high from 450 us to 700 us with
* hold_ph low. chop_seq (inside ngspice) sees it two rising clk edges later, so the choppers stand
* still in p2 (chop low) from the falling edge at 540 us to the one at 840 us, where rst_ana and
* rst_bias rise again (hold fell two rising edges before); the whole reset sequence then runs
* again: rst_bias falls at 990 us and rst_ana at 1040 us, ready 46 periods later, at 3.34 ms. The
* output is judged as in the channel bench, over four whole periods after ready.
* Prints, beside the channel bench's figures:
*   hold_shift_mv   the OTA output's shift while the choppers stand still: its average over the
*                   last two periods of the hold less its chop average over the two whole
*                   periods before it (design review R9: about Vos / beta)
* th0, th1: where chop_seq holds chop (for the windows of hold_shift_mv below)
.param clkdel=15u trel=80u thold0=450u thold1=700u hph=0 th0=540u th1=840u tstop=3.55m
.csparam th0={th0}
.csparam th1={th1}
.include benches/channel.inc
.control
let t_b0 = th0 - 2*tper
let t_d0 = th1 - 2*tper
meas tran vota_before avg vota from=$&t_b0 to=$&th0
meas tran vota_held avg vota from=$&t_d0 to=$&th1
let hold_shift_mv = (vota_held - vota_before)*1000
echo "hold_shift_mv = $&hold_shift_mv"
.endc
.end

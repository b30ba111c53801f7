channel_hold: the analog channel with a hold of six periods and the rerun reset sequence
* The hold case of the second review (S2) and of design review R9, at typical. As the channel
* bench (supply ramp, first release at 290 us), then the choppers stand still in p2 (hold_ph
* low: chop low) from 540 us to 840 us, and the whole reset sequence runs again as chop_seq runs
* it when hold falls (rtl/chop_seq.sv): rst_ana and rst_bias high from 840 us, rst_bias falling at
* 990 us and rst_ana at 1040 us; ready 46 periods later, at 3.34 ms. The output is judged as in
* the channel bench, over four whole periods after ready.
* Prints, beside the channel bench's figures:
*   hold_shift_mv   the OTA output's shift while the choppers stand still: its average over the
*                   last two periods of the hold less its chop average over the two whole
*                   periods before it (design review R9: about Vos / beta)
.param clkdel=15u tra=290u trb=240u th0=540u th1=840u tra2=1040u trb2=990u hph=0 tstop=3.55m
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

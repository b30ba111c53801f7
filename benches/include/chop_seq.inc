* chop_seq inside ngspice: the RTL (rtl/chop_seq.sv, which the logic bench holds equal to the
* flow's synthesised netlist) runs in Icarus through XSPICE's d_cosim (simulation "ivlng"),
* compiled by `make cosim` into build/cosim/chop_seq. clk, rst_n, hold and hold_ph enter through
* adc_bridge at vdd/2; chop, rst_ana, rst_bias and ready leave through dac_bridge (1 ns edges,
* no load of their own) into the kit's own standard-cell buffers on transistors
* (sg13g2_buf_2 and _4 from the kit's cell SPICE, which the configuration's spice.include
* gives), which drive the analog channel with real edges.
* The logic's 74 routed cells (848 MOS) are not on transistors here (design note 45); the four
* buffers stand for its output stage.
.subckt chop_seq_ng vdd vss clk rst_n hold hold_ph chop rst_ana rst_bias ready
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model seq_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/chop_seq"]
AIN [clk rst_n hold hold_ph] [d_clk d_rst_n d_hold d_hold_ph] seq_in
ASEQ [d_clk d_rst_n d_hold d_hold_ph] [d_chop d_rst_ana d_rst_bias d_ready] null seq_rtl
AOUT [d_chop d_rst_ana d_rst_bias d_ready] [a_chop a_rst_ana a_rst_bias a_ready] seq_out
* dac_bridge gives 0..1 V; each level is taken to the supply as it stands (the logic's gates
* run from vdd, during the ramp too) before the buffer's input (bench-side levels, no devices)
BIN1 b_chop vss V=v(a_chop)*v(vdd,vss)
BIN2 b_rst_ana vss V=v(a_rst_ana)*v(vdd,vss)
BIN3 b_rst_bias vss V=v(a_rst_bias)*v(vdd,vss)
BIN4 b_ready vss V=v(a_ready)*v(vdd,vss)
XBCH chop b_chop vdd vss sg13g2_buf_2      ; chop to the nog's input inverter, 2x drive
XBRA rst_ana b_rst_ana vdd vss sg13g2_buf_4 ; rst_ana fans out to the nog, both choppers' and the ota's reset switches, the rstb inverter
XBRB rst_bias b_rst_bias vdd vss sg13g2_buf_2 ; rst_bias to the ota's gp, gn bias ties
XBRD ready b_ready vdd vss sg13g2_buf_2    ; ready to the host's input
.ends chop_seq_ng

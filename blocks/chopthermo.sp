* chopthermo: the whole IP (level above the cells, with
* blocks/chopthermo_ana.sp). Ports as the architecture's table: vdd vss clk rst_n hold hold_ph
* ready voutp voutn.
*   clk      20 kHz chopping clock from the host
*   rst_n    active-low reset (asynchronous assert, released by chop_seq after 4 periods)
*   hold     high: the choppers stand still in phase hold_ph and ready falls; when it falls the
*            whole reset sequence runs again and ready is counted again (second review S2)
*   ready    high once the output has settled (46 periods after the analog release)
* No sign-off deck instantiates this level: the decks run chop_seq inside ngspice (its RTL in
* Icarus through d_cosim, the kit's buffers at its outputs: benches/include/chop_seq.inc) in
* place of XSEQ's 848 standard-cell MOS, which stopped the channel at clock edges and ran too
* slowly for CI (design note 45).
.subckt chopthermo vdd vss clk rst_n hold hold_ph ready voutp voutn
XSEQ clk rst_n hold hold_ph chop rst_ana rst_bias ready vdd vss chop_seq  ; the sequencing logic: the kit's standard cells as the stock flow routed them (`make flow` writes build/flow/chop_seq.sp)
XANA vdd vss chop rst_ana rst_bias voutp voutn chopthermo_ana
Cw_chop chop vss 20f  ; wire-load estimate: logic to the nog, about 100 um
.ends chopthermo

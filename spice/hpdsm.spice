* the macro

.include hpdsm_core.spice

.subckt hpdsm vdd vss ibias inp inn refp refn clk enable bitstream chop ready
xcore vdd vss ibias inp inn refp refn clk enable bitstream chop ready
+ vdd_sw seq_rst_n bias_req reset_req cmfb_req ready_req hpdsm_core
xseq vdd_sw vss clk seq_rst_n bias_req reset_req cmfb_req ready_req sequencer
.ends hpdsm

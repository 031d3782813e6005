* the macro less its sequencer, whose four requests and reset are ports here

.include stage1.spice
.include stage2.spice

.subckt hpdsm_core vdd vss ibias inp inn refp refn clk enable bitstream chop ready
+ vdd_sw seq_rst_n bias_req reset_req cmfb_req ready_req
xpwr vdd vss enable vdd_sw power_good seq_rst_n pd bias_req bias_en bias_en_b reset_req reset
+ cmfb_req cmfb_init cmfb_init_b ready_req ready powerctl
xbias vdd vss ibias bias_en bias_en_b vbp vbpc vbnc vbcm vsref bias
xclk vdd vdd_sw vss clk pd ph1 ph2 ph1d ph2d ph1d_b ph2d_b latch chop_phase reset clockgen

xs1 vdd vss inp inn refp refn vsref ph1 ph2 ph1d ph2d ph1d_b ph2d_b chop_phase y y_b reset
+ cmfb_init cmfb_init_b bias_en_b vbp vbpc vbnc vbcm v1p v1n v2p v2n stage1
xs2 vdd vss v1p v1n refp refn vsref ph1 ph2 ph1d ph2d ph1d_b ph2d_b y y_b reset
+ cmfb_init cmfb_init_b bias_en_b vbp vbpc vbnc vbcm v2p v2n stage2
xcmp vdd_sw vss v2p v2n latch ph1d ph1d_b ph2d chop_phase ready reset pd y y_b bitstream chop comparator
.ends hpdsm_core

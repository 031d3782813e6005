* first high-pass stage: ota1, switches1, caps1

.subckt stage1 vdd vss inp inn refp refn vsref ph1 ph2 ph1d ph2d ph1d_b ph2d_b chop y y_b reset
+ cmfb_init cmfb_init_b bias_en_b vbp vbpc vbnc vbcm outp outn outp2 outn2
xsw vdd vss inp inn refp refn vsref ph1 ph2 ph1d ph2d ph1d_b ph2d_b chop y y_b reset
+ c1p_i c1p_s c1n_i c1n_s sum_p sum_n outp outn c3p_o c3p_s c3n_o c3n_s cgp_o cgp_s cgn_o cgn_s outp2 outn2 switches1
xcap vss c1p_i c1p_s c1n_i c1n_s sum_p sum_n outp outn c3p_o c3p_s c3n_o c3n_s cgp_o cgp_s cgn_o cgn_s caps1
* sum_p is the summing node of outp, so it drives the inverting input
xota vdd vss sum_n sum_p outp outn ph1 ph2 ph1d ph1d_b ph2d ph2d_b cmfb_init cmfb_init_b bias_en_b
+ refp refn vbp vbpc vbnc vbcm ota1
.ends stage1

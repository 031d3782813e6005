* second high-pass stage: ota2, switches2, caps2

.subckt stage2 vdd vss in_p in_n refp refn vsref ph1 ph2 ph1d ph2d ph1d_b ph2d_b y y_b reset
+ cmfb_init cmfb_init_b bias_en_b vbp vbpc vbnc vbcm outp outn
xsw vdd vss refp refn vsref ph1 ph2 ph1d ph2d ph1d_b ph2d_b y y_b reset in_p in_n
+ cip_o cip_s cin_o cin_s cdp_o cdp_s cdn_o cdn_s sum_p sum_n outp outn c3p_o c3p_s c3n_o c3n_s switches2
xcap vss cip_o cip_s cin_o cin_s cdp_o cdp_s cdn_o cdn_s sum_p sum_n outp outn c3p_o c3p_s c3n_o c3n_s caps2
xota vdd vss sum_n sum_p outp outn ph1 ph2 ph1d ph1d_b ph2d ph2d_b cmfb_init cmfb_init_b bias_en_b
+ refp refn vbp vbpc vbnc vbcm ota2
.ends stage2

First stage held-state response at full scale, loaded by stage 2

.include ../spice/stage1.spice
.include ../spice/stage2.spice
.include macro_sources.spice
.include ../build/stimulus/stage.spice
.param vfull=0.2 vtrim=0.135

* a full-scale input for cycles 8 and 9 and a smaller one in cycle 10 bring the alternation
* to two full scales, shorted input otherwise, and the step between them falls in phase 2
vinp inp_source 0 pwl(0 0.6 8.3u 0.6 8.301u {0.6+vfull} 9.9u {0.6+vfull} 9.901u {0.6+vtrim}
+ 10.9u {0.6+vtrim} 10.901u 0.6)
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 0.6 8.3u 0.6 8.301u {0.6-vfull} 9.9u {0.6-vfull} 9.901u {0.6-vtrim}
+ 10.9u {0.6-vtrim} 10.901u 0.6)
rinn inn_source inn 1k

* stage 2 stays at reset: it loads stage 1, and the resonator sees no v2
vreset2 reset2_source 0 {vdd}
rreset2 reset2_source reset2 1k
vy y_source 0 {vdd}
ry y_source y 1k
vyb yb_source 0 0
ryb yb_source y_b 1k

xbias vdd 0 ibias bias_en bias_en_b vbp vbpc vbnc vbcm vsref bias
xclk vdd vdd_sw 0 clk pd ph1 ph2 ph1d ph2d ph1d_b ph2d_b latch chop reset clockgen
xs1 vdd 0 inp inn refp refn vsref ph1 ph2 ph1d ph2d ph1d_b ph2d_b chop y y_b reset
+ cmfb_init cmfb_init_b bias_en_b vbp vbpc vbnc vbcm v1p v1n v2p v2n stage1
xs2 vdd 0 v1p v1n refp refn vsref ph1 ph2 ph1d ph2d ph1d_b ph2d_b y y_b reset2
+ cmfb_init cmfb_init_b bias_en_b vbp vbpc vbnc vbcm v2p v2n stage2
.nodeset v(chop)=0 v(ph1)=0 v(ph2)=1 v(latch)=0 v(ph2d)=1 v(ph1d)=0
xcmp v2p 0 cparasitic c=20f
xcmn v2n 0 cparasitic c=20f

.tran 10n 32u
.control
save v1p v1n
run
let held = v(v1p) - v(v1n)
set wr_singlescale
set wr_vecnames
wrdata hold_full.txt held
.endc
.end

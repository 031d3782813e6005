First stage held-state response, loaded by stage 2

.include ../spice/stage1.spice
.include ../spice/stage2.spice

* harness of the stage's own configuration, which lists only the drawn cells
.include ../build/spice/bias.spice
.include ../build/spice/clockgen.spice
.include ../build/spice/ota2.spice
.include ../build/spice/switches2.spice
.include ../build/spice/caps2.spice
.include macro_sources.spice
.include ../build/stimulus/stage.spice
.param vpulse=0.1

* one input pulse in cycle 8, shorted input otherwise
vinp inp_source 0 pwl(0 0.6 8.3u 0.6 8.301u {0.6+vpulse} 8.9u {0.6+vpulse} 8.901u 0.6)
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 0.6 8.3u 0.6 8.301u {0.6-vpulse} 8.9u {0.6-vpulse} 8.901u 0.6)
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

.tran 10n 30u
.control
save v1p v1n
run
let held = v(v1p) - v(v1n)
set wr_singlescale
set wr_vecnames
wrdata hold.txt held
.endc
.end

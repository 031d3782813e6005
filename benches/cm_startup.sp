Output common mode of both stages from bias release through reset to the ready edge

.include ../spice/stage1.spice
.include ../spice/stage2.spice
.include macro_sources.spice
.include ../build/stimulus/stage.spice

* shorted input at the input common mode
vinp inp_source 0 0.6
rinp inp_source inp 1k
vinn inn_source 0 0.6
rinn inn_source inn 1k

vy y_source 0 {vdd}
ry y_source y 1k
vyb yb_source 0 0
ryb yb_source y_b 1k

xbias vdd 0 ibias bias_en bias_en_b vbp vbpc vbnc vbcm vsref bias
xclk vdd vdd_sw 0 clk pd ph1 ph2 ph1d ph2d ph1d_b ph2d_b latch chop reset clockgen
xs1 vdd 0 inp inn refp refn vsref ph1 ph2 ph1d ph2d ph1d_b ph2d_b chop y y_b reset
+ cmfb_init cmfb_init_b bias_en_b vbp vbpc vbnc vbcm v1p v1n v2p v2n stage1
xs2 vdd 0 v1p v1n refp refn vsref ph1 ph2 ph1d ph2d ph1d_b ph2d_b y y_b reset
+ cmfb_init cmfb_init_b bias_en_b vbp vbpc vbnc vbcm v2p v2n stage2
.nodeset v(chop)=0 v(ph1)=0 v(ph2)=1 v(latch)=0 v(ph2d)=1 v(ph1d)=0
xcmp v2p 0 cparasitic c=20f
xcmn v2n 0 cparasitic c=20f

.tran 10n 13.3u
.control
save v1p v1n v2p v2n
run
let cm1 = (v(v1p) + v(v1n)) / 2
let cm2 = (v(v2p) + v(v2n)) / 2

* common mode when reset is released, and 13 cycles after the bias, where ready would rise
meas tran cm1_release find cm1 at=6.09u
meas tran cm2_release find cm2 at=6.09u
meas tran cm1_ready find cm1 at=13.25u
meas tran cm2_ready find cm2 at=13.25u
let error = vector(2)
let error[0] = abs(cm1_ready - 0.5)
let error[1] = abs(cm2_ready - 0.5)
let cm_error_mv = 1000 * vecmax(error)
let release = vector(2)
let release[0] = abs(cm1_release - 0.5)
let release[1] = abs(cm2_release - 0.5)
let release_error_mv = 1000 * vecmax(release)
echo "cm_error_mv = $&cm_error_mv"
echo "release_error_mv = $&release_error_mv"
.endc
.end

First stage slewing and settling of a large phase-2 step, loaded by stage 2

.include ../spice/stage1.spice
.include ../spice/stage2.spice
.include macro_sources.spice
.include ../build/stimulus/stage.spice
.param vpulse=-0.447

* one input pulse in cycle 9, shorted input otherwise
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

.tran 1n 12.8u 9.7u 1n
.control
save v1p v1n
run
let held = v(v1p) - v(v1n)
linearize held
let rate = deriv(held) * 1e-6

* phase 2 of cycle 11, clk falls at 11.75 us
meas tran vstart find held at=11.74u
meas tran vend find held at=12.24u
let step_v = vend - vstart
let middle = (vstart + vend) / 2
meas tran tmiddle when held=middle cross=1 from=11.75u to=12.24u
meas tran slew_v_per_us find rate at=tmiddle

* slewing while the rate stays above 0.8 of its value at mid-step, which a linear
* response holds for about one time constant; the kick at the phase edge moves the other way
let limit = 0.8 * slew_v_per_us
let rising = rate / limit
meas tran tslew_start when rising=1 rise=1 from=11.75u to=tmiddle
meas tran tslew_end when rising=1 fall=last from=tmiddle to=12.24u
let slew_ns = (tslew_end - tslew_start) * 1e9
let error = abs(held - vend) - 1e-3 * abs(step_v)
meas tran tsettle when error=0 fall=last from=11.75u to=12.24u
let settle_ns = (tsettle - 11.75u) * 1e9

echo "step_v = $&step_v"
echo "slew_v_per_us = $&slew_v_per_us"
echo "slew_ns = $&slew_ns"
echo "settle_ns = $&settle_ns"
.endc
.end

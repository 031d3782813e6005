Second stage held-state response, loaded by the comparator

.include ../spice/stage1.spice
.include ../spice/stage2.spice
.include macro_sources.spice
.include ../build/stimulus/stage.spice

vinp inp_source 0 0.6
rinp inp_source inp 1k
vinn inn_source 0 0.6
rinn inn_source inn 1k

* stage 1 stays at reset, so v1 stays at zero and Cg loads v2 as in the macro
vreset1 reset1_source 0 {vdd}
rreset1 reset1_source reset1 1k

* y is held high but low for the integrating phase of cycle 9, the one kick that sets
* the held states. It changes in phase 1, where no dac switch is closed.
vy y_source 0 pwl(0 {vdd} 9.5u {vdd} 9.501u 0 10.5u 0 10.501u {vdd})
ry y_source y 1k
vyb yb_source 0 pwl(0 0 9.5u 0 9.501u {vdd} 10.5u {vdd} 10.501u 0)
ryb yb_source y_b 1k
vready ready_source 0 {vdd}
rready ready_source ready 10k

xbias vdd 0 ibias bias_en bias_en_b vbp vbpc vbnc vbcm vsref bias
xclk vdd vdd_sw 0 clk pd ph1 ph2 ph1d ph2d ph1d_b ph2d_b latch chop reset clockgen
xs1 vdd 0 inp inn refp refn vsref ph1 ph2 ph1d ph2d ph1d_b ph2d_b chop y y_b reset1
+ cmfb_init cmfb_init_b bias_en_b vbp vbpc vbnc vbcm v1p v1n v2p v2n stage1
xs2 vdd 0 v1p v1n refp refn vsref ph1 ph2 ph1d ph2d ph1d_b ph2d_b y y_b reset
+ cmfb_init cmfb_init_b bias_en_b vbp vbpc vbnc vbcm v2p v2n stage2

* the comparator decides on v2 every cycle, but its decision drives only its own loads
xcmp vdd_sw 0 v2p v2n latch ph1d ph1d_b ph2d chop ready reset pd decision decision_b bitstream chop_out comparator
xcdecision decision 0 cparasitic c=30f
xcdecisionb decision_b 0 cparasitic c=30f
xcbit bitstream 0 cparasitic c=50f
xcchopout chop_out 0 cparasitic c=50f
.nodeset v(chop)=0 v(ph1)=0 v(ph2)=1 v(latch)=0 v(ph2d)=1 v(ph1d)=0

.tran 10n 31u
.control
save v2p v2n
run
let held = v(v2p) - v(v2n)
set wr_singlescale
set wr_vecnames
wrdata hold2.txt held
.endc
.end

Stage stability from small reference steps in phase 2

.include ../spice/stage1.spice
.include ../spice/stage2.spice

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
ibench_a vbench ibias_a 5u
xcibias_a ibias_a 0 cparasitic c=1p
ibench_b vbench ibias_b 5u
xcibias_b ibias_b 0 cparasitic c=1p

* a differential step of 10 mV at 10.05 us and a common-mode step of 5 mV at 14.05 us, both 300 ns into phase 2
vrefp refp_source 0 pwl(0 0.8 10.05u 0.8 10.051u 0.805 14.05u 0.805 14.051u 0.810)
rrefp refp_source refp 200
vrefn refn_source 0 pwl(0 0.4 10.05u 0.4 10.051u 0.395 14.05u 0.395 14.051u 0.400)
rrefn refn_source refn 200
vinp inp_source 0 0.6
rinp inp_source inp 1k
vinn inn_source 0 0.6
rinn inn_source inn 1k

vclk clk_source 0 pulse(0 {vdd} 0.25u 1n 1n 499n 1u)
rclk clk_source clk 100
xcclk clk 0 cparasitic c=50f

* the sequencer's levels: bias on from 0.5 us, cmfb precharge and reset until 6.1 us, y held high
vbias bias_source 0 pwl(0 0 0.5u 0 0.501u {vdd})
rbias bias_source bias_en 1k
vbiasb biasb_source 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rbiasb biasb_source bias_en_b 1k
vrun run_source 0 pwl(0 {vdd} 6.1u {vdd} 6.101u 0)
rrun run_source reset 1k
vcmfb cmfb_source 0 pwl(0 {vdd} 6.1u {vdd} 6.101u 0)
rcmfb cmfb_source cmfb_init 1k
vcmfbb cmfbb_source 0 pwl(0 0 6.1u 0 6.101u {vdd})
rcmfbb cmfbb_source cmfb_init_b 1k
vhold hold_source 0 {vdd}
rhold hold_source hold 1k
vy y_source 0 {vdd}
ry y_source y 1k
vyb yb_source 0 0
ryb yb_source y_b 1k
* the clock generator leaves power-down as in the macro, so chop starts low
vpd pd_source 0 pwl(0 {vdd} 0.4u {vdd} 0.401u 0)
vsw vdd_sw 0 pwl(0 0 0.4u 0 0.41u {vdd})
rpd pd_source pd 1k

xclk vdd vdd_sw 0 clk pd ph1 ph2 ph1d ph2d ph1d_b ph2d_b latch chop clockgen
.nodeset v(chop)=0 v(ph1)=0 v(ph2)=1 v(latch)=1 v(ph2d)=1 v(ph1d)=0

* a: stage 1 runs, stage 2 holds at reset as its load
xbias_a vdd 0 ibias_a bias_en bias_en_b vbp_a vbpc_a vbnc_a vbcm_a vsref_a bias
xs1_a vdd 0 inp inn refp refn vsref_a ph1 ph2 ph1d ph2d ph1d_b ph2d_b chop y y_b reset
+ cmfb_init cmfb_init_b bias_en_b vbp_a vbpc_a vbnc_a vbcm_a v1p_a v1n_a v2p_a v2n_a stage1
xs2_a vdd 0 v1p_a v1n_a refp refn vsref_a ph1 ph2 ph1d ph2d ph1d_b ph2d_b y y_b hold
+ cmfb_init cmfb_init_b bias_en_b vbp_a vbpc_a vbnc_a vbcm_a v2p_a v2n_a stage2

* b: stage 1 holds at reset, stage 2 runs into the comparator load
xbias_b vdd 0 ibias_b bias_en bias_en_b vbp_b vbpc_b vbnc_b vbcm_b vsref_b bias
xs1_b vdd 0 inp inn refp refn vsref_b ph1 ph2 ph1d ph2d ph1d_b ph2d_b chop y y_b hold
+ cmfb_init cmfb_init_b bias_en_b vbp_b vbpc_b vbnc_b vbcm_b v1p_b v1n_b v2p_b v2n_b stage1
xs2_b vdd 0 v1p_b v1n_b refp refn vsref_b ph1 ph2 ph1d ph2d ph1d_b ph2d_b y y_b reset
+ cmfb_init cmfb_init_b bias_en_b vbp_b vbpc_b vbnc_b vbcm_b v2p_b v2n_b stage2
xcmp_p v2p_b 0 cparasitic c=20f
xcmp_n v2n_b 0 cparasitic c=20f

.tran 1n 14.3u 9.9u 2n
.control
save v1p_a v1n_a v2p_b v2n_b
run
let d1 = v(v1p_a) - v(v1n_a)
let c1 = (v(v1p_a) + v(v1n_a)) / 2
let d2 = v(v2p_b) - v(v2n_b)
let c2 = (v(v2p_b) + v(v2n_b)) / 2
set wr_singlescale
set wr_vecnames
wrdata steps.txt d1 c1 d2 c2
.endc
.end

Start-up from power-down, enable rising in each clock phase, flops started at ones

.include ../spice/hpdsm.spice

* Newton allows 100 uV on a node, which stalls the steps at clock edges less often than 1 uV
.option vntol=1e-4

.param trise_a=0.3u trise_b=0.8u
* the pulse at 24 us is written out in the measures too
.param tpulse=24u

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
ibench_a vbench ibias_a 5u
xcibias_a ibias_a 0 cparasitic c=1p
ibench_b vbench ibias_b 5u
xcibias_b ibias_b 0 cparasitic c=1p

vrefp refp_source 0 0.8
rrefp refp_source refp 200
vrefn refn_source 0 0.4
rrefn refn_source refn 200
vinp inp_source 0 0.6
rinp inp_source inp 1k
vinn inn_source 0 0.6
rinn inn_source inn 1k

* clk high from 0.25 us in each cycle; dut a rises with clk high and sees a 50 ns low pulse later
vclk clk_source 0 pulse(0 {vdd} 0.25u 1n 1n 499n 1u)
rclk clk_source clk 100
xcclk clk 0 cparasitic c=50f
venable_a enable_a_source 0 pwl(0 0 {trise_a} 0 {trise_a+1n} {vdd} {tpulse} {vdd} {tpulse+1n} 0 {tpulse+51n} 0 {tpulse+52n} {vdd})
renable_a enable_a_source enable_a 1k
venable_b enable_b_source 0 pwl(0 0 {trise_b} 0 {trise_b+1n} {vdd})
renable_b enable_b_source enable_b 1k

xa vdd 0 ibias_a inp inn refp refn clk enable_a bitstream_a chop_a ready_a hpdsm
xb vdd 0 ibias_b inp inn refp refn clk enable_b bitstream_b chop_b ready_b hpdsm
xload_a1 bitstream_a 0 cparasitic c=50f
xload_a2 chop_a 0 cparasitic c=50f
xload_a3 ready_a 0 cparasitic c=50f
xload_b1 bitstream_b 0 cparasitic c=50f
xload_b2 chop_b 0 cparasitic c=50f
xload_b3 ready_b 0 cparasitic c=50f

* every sequencer flop holds a one at the start
.ic
+ v(xa.xseq.xsync_0_reg.net4)={vdd} v(xa.xseq.xsync_0_reg.net5)={vdd} v(xa.xseq.xsync_0_reg.net6)=0 v(xa.xseq.xsync_0_reg.net2)=0 v(xa.xseq.xsync_0_reg.net1)=0
+ v(xa.xseq.xsync_1_reg.net4)={vdd} v(xa.xseq.xsync_1_reg.net5)={vdd} v(xa.xseq.xsync_1_reg.net6)=0 v(xa.xseq.xsync_1_reg.net2)=0 v(xa.xseq.xsync_1_reg.net1)=0
+ v(xa.xseq.xcount_0_reg.net4)={vdd} v(xa.xseq.xcount_0_reg.net5)={vdd} v(xa.xseq.xcount_0_reg.net6)=0 v(xa.xseq.xcount_0_reg.net2)=0 v(xa.xseq.xcount_0_reg.net1)=0
+ v(xa.xseq.xcount_1_reg.net4)={vdd} v(xa.xseq.xcount_1_reg.net5)={vdd} v(xa.xseq.xcount_1_reg.net6)=0 v(xa.xseq.xcount_1_reg.net2)=0 v(xa.xseq.xcount_1_reg.net1)=0
+ v(xa.xseq.xcount_2_reg.net4)={vdd} v(xa.xseq.xcount_2_reg.net5)={vdd} v(xa.xseq.xcount_2_reg.net6)=0 v(xa.xseq.xcount_2_reg.net2)=0 v(xa.xseq.xcount_2_reg.net1)=0
+ v(xa.xseq.xcount_3_reg.net4)={vdd} v(xa.xseq.xcount_3_reg.net5)={vdd} v(xa.xseq.xcount_3_reg.net6)=0 v(xa.xseq.xcount_3_reg.net2)=0 v(xa.xseq.xcount_3_reg.net1)=0
+ v(xa.xseq.xreleased_reg.net4)={vdd} v(xa.xseq.xreleased_reg.net5)={vdd} v(xa.xseq.xreleased_reg.net6)=0 v(xa.xseq.xreleased_reg.net2)=0 v(xa.xseq.xreleased_reg.net1)=0
+ v(xa.xseq.xcmfb_init_reg.net4)={vdd} v(xa.xseq.xcmfb_init_reg.net5)={vdd} v(xa.xseq.xcmfb_init_reg.net6)=0 v(xa.xseq.xcmfb_init_reg.net2)=0 v(xa.xseq.xcmfb_init_reg.net1)=0
+ v(xa.xseq.xready_reg.net4)={vdd} v(xa.xseq.xready_reg.net5)={vdd} v(xa.xseq.xready_reg.net6)=0 v(xa.xseq.xready_reg.net2)=0 v(xa.xseq.xready_reg.net1)=0
+ v(xb.xseq.xsync_0_reg.net4)={vdd} v(xb.xseq.xsync_0_reg.net5)={vdd} v(xb.xseq.xsync_0_reg.net6)=0 v(xb.xseq.xsync_0_reg.net2)=0 v(xb.xseq.xsync_0_reg.net1)=0
+ v(xb.xseq.xsync_1_reg.net4)={vdd} v(xb.xseq.xsync_1_reg.net5)={vdd} v(xb.xseq.xsync_1_reg.net6)=0 v(xb.xseq.xsync_1_reg.net2)=0 v(xb.xseq.xsync_1_reg.net1)=0
+ v(xb.xseq.xcount_0_reg.net4)={vdd} v(xb.xseq.xcount_0_reg.net5)={vdd} v(xb.xseq.xcount_0_reg.net6)=0 v(xb.xseq.xcount_0_reg.net2)=0 v(xb.xseq.xcount_0_reg.net1)=0
+ v(xb.xseq.xcount_1_reg.net4)={vdd} v(xb.xseq.xcount_1_reg.net5)={vdd} v(xb.xseq.xcount_1_reg.net6)=0 v(xb.xseq.xcount_1_reg.net2)=0 v(xb.xseq.xcount_1_reg.net1)=0
+ v(xb.xseq.xcount_2_reg.net4)={vdd} v(xb.xseq.xcount_2_reg.net5)={vdd} v(xb.xseq.xcount_2_reg.net6)=0 v(xb.xseq.xcount_2_reg.net2)=0 v(xb.xseq.xcount_2_reg.net1)=0
+ v(xb.xseq.xcount_3_reg.net4)={vdd} v(xb.xseq.xcount_3_reg.net5)={vdd} v(xb.xseq.xcount_3_reg.net6)=0 v(xb.xseq.xcount_3_reg.net2)=0 v(xb.xseq.xcount_3_reg.net1)=0
+ v(xb.xseq.xreleased_reg.net4)={vdd} v(xb.xseq.xreleased_reg.net5)={vdd} v(xb.xseq.xreleased_reg.net6)=0 v(xb.xseq.xreleased_reg.net2)=0 v(xb.xseq.xreleased_reg.net1)=0
+ v(xb.xseq.xcmfb_init_reg.net4)={vdd} v(xb.xseq.xcmfb_init_reg.net5)={vdd} v(xb.xseq.xcmfb_init_reg.net6)=0 v(xb.xseq.xcmfb_init_reg.net2)=0 v(xb.xseq.xcmfb_init_reg.net1)=0
+ v(xb.xseq.xready_reg.net4)={vdd} v(xb.xseq.xready_reg.net5)={vdd} v(xb.xseq.xready_reg.net6)=0 v(xb.xseq.xready_reg.net2)=0 v(xb.xseq.xready_reg.net1)=0

.tran 10n 42u

.control
save vdd enable_a enable_b ready_a ready_b xa.xcore.v1p xa.xcore.v1n xa.xcore.v2p xa.xcore.v2n xb.xcore.v1p xb.xcore.v1n xb.xcore.v2p xb.xcore.v2n
save @n.xa.xcore.xs1.xota.xmt.nsg13_lv_pmos[ids] @n.xa.xcore.xs2.xota.xmt.nsg13_lv_pmos[ids]
save @n.xb.xcore.xs1.xota.xmt.nsg13_lv_pmos[ids] @n.xb.xcore.xs2.xota.xmt.nsg13_lv_pmos[ids]
run
let half = 0.5 * v(vdd)[0]

* enable to ready, both clock phases
meas tran ta_enable when v(enable_a)=$&half rise=1
meas tran ta_ready when v(ready_a)=$&half rise=1
meas tran tb_enable when v(enable_b)=$&half rise=1
meas tran tb_ready when v(ready_b)=$&half rise=1
let ready_us_a = (ta_ready - ta_enable) * 1e6
let ready_us_b = (tb_ready - tb_enable) * 1e6
echo "ready_us = $&ready_us_a"
echo "ready_us = $&ready_us_b"

* tail currents at ready against their final values
meas tran ia1_ready find @n.xa.xcore.xs1.xota.xmt.nsg13_lv_pmos[ids] at=$&ta_ready
meas tran ia2_ready find @n.xa.xcore.xs2.xota.xmt.nsg13_lv_pmos[ids] at=$&ta_ready
meas tran ia1_final find @n.xa.xcore.xs1.xota.xmt.nsg13_lv_pmos[ids] at=23.9u
meas tran ia2_final find @n.xa.xcore.xs2.xota.xmt.nsg13_lv_pmos[ids] at=23.9u
meas tran ib1_ready find @n.xb.xcore.xs1.xota.xmt.nsg13_lv_pmos[ids] at=$&tb_ready
meas tran ib2_ready find @n.xb.xcore.xs2.xota.xmt.nsg13_lv_pmos[ids] at=$&tb_ready
meas tran ib1_final find @n.xb.xcore.xs1.xota.xmt.nsg13_lv_pmos[ids] at=41.9u
meas tran ib2_final find @n.xb.xcore.xs2.xota.xmt.nsg13_lv_pmos[ids] at=41.9u
let tail_a1 = 100 * abs(ia1_ready / ia1_final - 1)
let tail_a2 = 100 * abs(ia2_ready / ia2_final - 1)
let tail_b1 = 100 * abs(ib1_ready / ib1_final - 1)
let tail_b2 = 100 * abs(ib2_ready / ib2_final - 1)
echo "tail_error_pct = $&tail_a1"
echo "tail_error_pct = $&tail_a2"
echo "tail_error_pct = $&tail_b1"
echo "tail_error_pct = $&tail_b2"

* output common mode of both stages at ready
let sum_a1 = v(xa.xcore.v1p) + v(xa.xcore.v1n)
let sum_a2 = v(xa.xcore.v2p) + v(xa.xcore.v2n)
let sum_b1 = v(xb.xcore.v1p) + v(xb.xcore.v1n)
let sum_b2 = v(xb.xcore.v2p) + v(xb.xcore.v2n)
meas tran cma1 find sum_a1 at=$&ta_ready
meas tran cma2 find sum_a2 at=$&ta_ready
meas tran cmb1 find sum_b1 at=$&tb_ready
meas tran cmb2 find sum_b2 at=$&tb_ready
let cm_a1 = 1000 * abs(cma1 / 2 - 0.5)
let cm_a2 = 1000 * abs(cma2 / 2 - 0.5)
let cm_b1 = 1000 * abs(cmb1 / 2 - 0.5)
let cm_b2 = 1000 * abs(cmb2 / 2 - 0.5)
echo "cm_error_mv = $&cm_a1"
echo "cm_error_mv = $&cm_a2"
echo "cm_error_mv = $&cm_b1"
echo "cm_error_mv = $&cm_b2"

* a short low pulse on enable must drop ready and start again
meas tran ta_drop when v(ready_a)=$&half fall=1
meas tran ta_again when v(ready_a)=$&half rise=2
let restart_us = (ta_again - 24.052e-6) * 1e6
let dropped = ta_drop > 24e-6
echo "restart_ready_us = $&restart_us"
echo "ready_dropped = $&dropped"
.endc
.end

Start-up from power-down, enable rising in each clock phase, flops started at ones

.include ../spice/hpdsm.spice
.include macro_sources.spice
.include ../build/stimulus/startup.spice

* Newton allows 100 uV on a node, which stalls the steps at clock edges less often than 1 uV
.option vntol=1e-4

ibench_b vbench ibias_b 5u
xcibias_b ibias_b 0 cparasitic c=1p

* each macro sees its own small input, so the two never hand their comparators the same tie
vinp_a inp_a_source 0 0.603
rinp_a inp_a_source inp_a 1k
vinn_a inn_a_source 0 0.597
rinn_a inn_a_source inn_a 1k
vinp_b inp_b_source 0 0.598
rinp_b inp_b_source inp_b 1k
vinn_b inn_b_source 0 0.602
rinn_b inn_b_source inn_b 1k

xa vdd 0 ibias inp_a inn_a refp refn clk enable_a bitstream_a chop_a ready_a hpdsm
xb vdd 0 ibias_b inp_b inn_b refp refn clk enable_b bitstream_b chop_b ready_b hpdsm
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

* a short low pulse on enable must drop ready and start again; it ends at 24.052 us
meas tran ta_drop when v(ready_a)=$&half fall=1
meas tran ta_again when v(ready_a)=$&half rise=2
let restart_us = (ta_again - 24.052e-6) * 1e6
let dropped = ta_drop gt 24e-6
echo "restart_ready_us = $&restart_us"
echo "ready_dropped = $&dropped"
.endc
.end

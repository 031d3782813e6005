comparator decision testbench

vvdd vdd 0 {vdd}
vvss vss 0 0
vvdd_sw vdd_sw 0 {vdd}
vvdd_comp vdd_comp 0 {vdd}

.include ../build/stimulus/comparator.spice

* clock generator makes latch, the register clocks and chop
xclock vdd vdd_sw vss clk pd ph1 ph2 ph1d ph2d ph1d_b ph2d_b latch chop reset clockgen
xcph1 ph1 vss cparasitic c=150f
xcph2 ph2 vss cparasitic c=150f
xcph1d ph1d vss cparasitic c=250f
xcph2d ph2d vss cparasitic c=250f
xcph1db ph1d_b vss cparasitic c=250f
xcph2db ph2d_b vss cparasitic c=250f
xcchop chop vss cparasitic c=25f

* inputs at 0.5 V, set in the middle of phase 1 for the decisions at 1 to 6 us:
* a tie just after reset, +1 mV before ready, -1 mV, +50 uV, -50 uV, +1 mV
vinp inp_source 0 pwl(0 0.5 1.75u 0.5 1.751u 0.5005 2.75u 0.5005 2.751u 0.4995 3.75u 0.4995 3.751u 0.500025
+ 4.75u 0.500025 4.751u 0.499975 5.75u 0.499975 5.751u 0.5005)
vinn inn_source 0 pwl(0 0.5 1.75u 0.5 1.751u 0.4995 2.75u 0.4995 2.751u 0.5005 3.75u 0.5005 3.751u 0.499975
+ 4.75u 0.499975 4.751u 0.500025 5.75u 0.500025 5.751u 0.4995)
rinp inp_source inp 1k
rinn inn_source inn 1k

xdut vdd_comp vss inp inn latch ph1d ph1d_b ph2d chop ready reset pd y y_b bitstream chop_out comparator

* DAC decoding and output loads
xcy y vss cparasitic c=30f
xcyb y_b vss cparasitic c=30f
xcbit bitstream vss cparasitic c=50f
xcchopout chop_out vss cparasitic c=50f

.save v(clk) v(latch) v(ph2d) v(y) v(y_b) v(bitstream) v(chop) v(chop_out) v(inp) v(inn)
.save v(xdut.op) v(xdut.on) i(vvdd_comp)

* phase-2 state under reset for clk low at time zero; the operating point at ss_cold
* falls back to source stepping or a transient without these hints
.nodeset v(ph1)=0 v(ph2)=1 v(ph1d)=0 v(ph2d)=1 v(latch)=0 v(chop)=0
.nodeset v(y)=0 v(y_b)=1 v(bitstream)=0 v(chop_out)=0

.tran 0.5n 6.8u

* the tie right after reset resolves from the state the latch holds
.meas tran t_latch1 when v(latch)='vdd/2' rise=1 td=0.9u
.meas tran t_tie when par('abs(v(xdut.op)-v(xdut.on))')='vdd/2' rise=1 td=0.9u
.meas tran t_decide_tie_ns param='(t_tie-t_latch1)*1e9'

* decisions after latch rises near 2, 3, 4 and 5 us
.meas tran t_latch2 when v(latch)='vdd/2' rise=1 td=1.9u
.meas tran t_y2 when v(y)='vdd/2' rise=1 td=1.9u
.meas tran t_latch3 when v(latch)='vdd/2' rise=1 td=2.9u
.meas tran t_yb3 when v(y_b)='vdd/2' rise=1 td=2.9u
.meas tran t_latch4 when v(latch)='vdd/2' rise=1 td=3.9u
.meas tran t_y4 when v(y)='vdd/2' rise=1 td=3.9u
.meas tran t_latch5 when v(latch)='vdd/2' rise=1 td=4.9u
.meas tran t_yb5 when v(y_b)='vdd/2' rise=1 td=4.9u
.meas tran t_decide_1mv_ns param='(t_y2-t_latch2)*1e9'
.meas tran t_decide_1mv_neg_ns param='(t_yb3-t_latch3)*1e9'
.meas tran t_decide_50uv_ns param='(t_y4-t_latch4)*1e9'
.meas tran t_decide_50uv_neg_ns param='(t_yb5-t_latch5)*1e9'

* the register edge, ph2d rising, against the 50 uV decisions
.meas tran t_register4 when v(ph2d)='vdd/2' rise=1 td=3.9u
.meas tran t_register5 when v(ph2d)='vdd/2' rise=1 td=4.9u
.meas tran register_margin_50uv_ns param='min(t_register4-t_y4, t_register5-t_yb5)*1e9'

* registered sign at the receiver's edge, one cycle after each decision
.meas tran bit_before_ready_v max v(bitstream) from=0.1u to=3u
.meas tran bit_neg find v(bitstream) at=3.5u
.meas tran bit_pos_50uv find v(bitstream) at=4.5u
.meas tran bit_neg_50uv find v(bitstream) at=5.5u
.meas tran bit_pos find v(bitstream) at=6.5u
.meas tran sign_neg param='bit_neg > vdd/2 ? 1 : 0'
.meas tran sign_pos_50uv param='bit_pos_50uv > vdd/2 ? 1 : 0'
.meas tran sign_neg_50uv param='bit_neg_50uv > vdd/2 ? 1 : 0'
.meas tran sign_pos param='bit_pos > vdd/2 ? 1 : 0'

* chop_out at each receiver edge is the chop of phase 1 one cycle before
.meas tran chop_phase4 find v(chop) at=3.75u
.meas tran chop_out4 find v(chop_out) at=4.5u
.meas tran chop_phase5 find v(chop) at=4.75u
.meas tran chop_out5 find v(chop_out) at=5.5u
.meas tran chop_pair_ok param='(abs(chop_phase4-chop_out4) < vdd/2 ? 1 : 0)*(abs(chop_phase5-chop_out5) < vdd/2 ? 1 : 0)*(abs(chop_phase4-chop_phase5) > vdd/2 ? 1 : 0)'

* kickback while the input is still, common mode and differential
.meas tran inp_max max v(inp) from=3.99u to=4.1u
.meas tran inp_min min v(inp) from=3.99u to=4.1u
.meas tran kick_mv param='(inp_max-inp_min)*1e3'
.meas tran diff_max max par('v(inp)-v(inn)') from=3.99u to=4.1u
.meas tran diff_min min par('v(inp)-v(inn)') from=3.99u to=4.1u
.meas tran kick_diff_mv param='(diff_max-diff_min)*1e3'

.meas tran icomp avg i(vvdd_comp) from=3u to=6u
.meas tran idd_ua param='-icomp*1e6'

.end

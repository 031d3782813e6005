clockgen phases testbench

vvdd vdd 0 {vdd}
vvss vss 0 0

.include ../build/stimulus/clockgen.spice

xdut vdd vdd_sw vss clk pd ph1 ph2 ph1d ph2d ph1d_b ph2d_b latch chop reset clockgen

* switch gates and the comparator clock
xcph1 ph1 vss cparasitic c=150f
xcph2 ph2 vss cparasitic c=150f
xcph1d ph1d vss cparasitic c=250f
xcph2d ph2d vss cparasitic c=250f
xcph1db ph1d_b vss cparasitic c=250f
xcph2db ph2d_b vss cparasitic c=250f
xclatch latch vss cparasitic c=15f
xcchop chop vss cparasitic c=30f

.save v(clk) v(ph1) v(ph2) v(ph1d) v(ph2d) v(ph1d_b) v(ph2d_b) v(latch) v(chop) i(vvdd) i(vvdd_sw)

* phase-2 state under reset for clk low at time zero; the operating point at ss_cold
* falls back to source stepping or a transient without these hints
.nodeset v(ph1)=0 v(ph2)=1 v(ph1d)=0 v(ph2d)=1 v(latch)=0 v(chop)=0

.tran 0.5n 10u

* edges after clk rises at 3.5 us
.meas tran t_ph2_fall when v(ph2)='vdd/2' fall=1 td=3.45u
.meas tran t_ph2d_fall when v(ph2d)='vdd/2' fall=1 td=3.45u
.meas tran t_ph2db_rise when v(ph2d_b)='vdd/2' rise=1 td=3.45u
.meas tran t_ph1_rise when v(ph1)='vdd/2' rise=1 td=3.45u
.meas tran t_ph1d_rise when v(ph1d)='vdd/2' rise=1 td=3.45u
.meas tran t_ph1db_fall when v(ph1d_b)='vdd/2' fall=1 td=3.45u

* edges after clk falls at 4 us
.meas tran t_ph1_fall when v(ph1)='vdd/2' fall=1 td=3.95u
.meas tran t_ph1d_fall when v(ph1d)='vdd/2' fall=1 td=3.95u
.meas tran t_ph1db_rise when v(ph1d_b)='vdd/2' rise=1 td=3.95u
.meas tran t_latch_rise when v(latch)='vdd/2' rise=1 td=3.95u
.meas tran t_ph2_rise when v(ph2)='vdd/2' rise=1 td=3.95u
.meas tran t_ph2d_rise when v(ph2d)='vdd/2' rise=1 td=3.95u
.meas tran t_ph2db_fall when v(ph2d_b)='vdd/2' fall=1 td=3.95u
.meas tran t_chop when v(chop)='vdd/2' cross=1 td=3.95u

* end of the cycle
.meas tran t_latch_fall when v(latch)='vdd/2' fall=1 td=4.45u
.meas tran t_ph2_fall_next when v(ph2)='vdd/2' fall=1 td=4.45u
.meas tran t_ph2d_fall_next when v(ph2d)='vdd/2' fall=1 td=4.45u
.meas tran t_ph1d_rise_next when v(ph1d)='vdd/2' rise=1 td=4.45u

.meas tran gap_ph2_fall_ns param='(min(t_ph2d_fall, t_ph2db_rise)-t_ph2_fall)*1e9'
.meas tran gap_ph1_rise_ns param='(min(t_ph1d_rise, t_ph1db_fall)-t_ph1_rise)*1e9'
.meas tran gap_ph1_fall_ns param='(min(t_ph1d_fall, t_ph1db_rise)-t_ph1_fall)*1e9'
.meas tran gap_ph2_rise_ns param='(min(t_ph2d_rise, t_ph2db_fall)-t_ph2_rise)*1e9'
.meas tran gap_min_ns param='min(min(gap_ph2_fall_ns, gap_ph1_rise_ns), min(gap_ph1_fall_ns, gap_ph2_rise_ns))'
.meas tran nonoverlap_12_ns param='(t_ph2_rise-max(t_ph1d_fall, t_ph1db_rise))*1e9'
.meas tran nonoverlap_21_ns param='(t_ph1_rise-max(t_ph2d_fall, t_ph2db_rise))*1e9'
.meas tran chop_to_register_ns param='(t_ph2d_rise-t_chop)*1e9'
.meas tran latch_after_ph1_ns param='(t_latch_rise-t_ph1_fall)*1e9'
.meas tran latch_to_ph2d_ns param='(min(t_ph2d_rise, t_ph2db_fall)-t_latch_rise)*1e9'
.meas tran chop_after_ph1d_ns param='(t_chop-max(t_ph1d_fall, t_ph1db_rise))*1e9'
.meas tran chop_to_ph1d_ns param='(t_ph1d_rise_next-t_chop)*1e9'
.meas tran chop_after_latch_ns param='(t_chop-t_latch_rise)*1e9'
.meas tran ph1_width_ns param='(t_ph1_fall-t_ph1_rise)*1e9'
.meas tran ph1d_width_ns param='(t_ph1d_fall-t_ph1d_rise)*1e9'
.meas tran ph2_width_ns param='(t_ph2_fall_next-t_ph2_rise)*1e9'
.meas tran ph2d_width_ns param='(t_ph2d_fall_next-t_ph2d_rise)*1e9'
.meas tran latch_width_ns param='(t_latch_fall-t_latch_rise)*1e9'

.meas tran isw avg i(vvdd_sw) from=2.5u to=4.5u
.meas tran ivdd avg i(vvdd) from=2.5u to=4.5u
.meas tran idd_sw_ua param='-isw*1e6'
.meas tran idd_vdd_ua param='-ivdd*1e6'

* divider and comparator held while reset is high
.meas tran chop_reset_v max v(chop) from=0.1u to=1.95u
.meas tran latch_reset_v max v(latch) from=0.1u to=1.45u

* power-down, clk still running
.meas tran ph1db_pd_v find v(ph1d_b) at=9.7u
.meas tran ph2db_pd_v find v(ph2d_b) at=9.7u
.meas tran ph1d_pd_v max v(ph1d) from=8u to=10u
.meas tran ph2d_pd_v max v(ph2d) from=8u to=10u
.meas tran latch_pd_v max v(latch) from=8u to=10u
.meas tran chop_pd_v max v(chop) from=8u to=10u
.meas tran ipd avg i(vvdd) from=8u to=10u
.meas tran ipd_na param='-ipd*1e9'

.end

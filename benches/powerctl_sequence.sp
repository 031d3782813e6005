powerctl sequence testbench

vvdd vdd 0 {vdd}
vvss vss 0 0

.include ../build/stimulus/powerctl.spice

* reset_req is high while the sequencer is held in reset, so it rises with vdd_sw;
* an inverter on vdd_sw stands in for the sequencer's output cell
xresetp reset_req reset_in vdd_sw vdd_sw sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xresetn reset_req reset_in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

xdut vdd vss enable vdd_sw power_good seq_rst_n pd bias_req bias_en bias_en_b reset_req reset
+ cmfb_req cmfb_init cmfb_init_b ready_req ready powerctl

* switched-rail load, 8 uA at 1.2 V
rload vdd_sw vss 150k
xcload vdd_sw vss cap_cmim w=25e-6 l=25e-6

* 0.3 pC each cycle from 30 us, like one 250 fF driver edge
iedge vdd_sw vss pulse(0 1m 30u 0.1n 0.1n 0.1n 1u)

* output loads
xcpd pd vss cparasitic c=100f
xcseq seq_rst_n vss cparasitic c=80f
xcpg power_good vss cparasitic c=10f
xcbias bias_en vss cparasitic c=20f
xcbiasb bias_en_b vss cparasitic c=20f
xcreset reset vss cparasitic c=200f
xccmfb cmfb_init vss cparasitic c=50f
xccmfbb cmfb_init_b vss cparasitic c=50f
xcready ready vss cparasitic c=20f

.save v(enable) v(vdd_sw) v(power_good) v(seq_rst_n) v(reset) i(vvdd)
.tran 2n 45u

* power-down
.meas tran ipd avg i(vvdd) from=10u to=19.5u
.meas tran ipd_na param='-ipd*1e9'
.meas tran vsw_pd_v find v(vdd_sw) at=19.5u

* power-up
.meas tran t_enable when v(enable)='vdd/2' rise=1
.meas tran t_sw_up when v(vdd_sw)='0.9*vdd' rise=1
.meas tran t_sw_up_us param='(t_sw_up-t_enable)*1e6'
.meas tran t_pg when v(power_good)='vdd/2' rise=1
.meas tran pg_delay_us param='(t_pg-t_enable)*1e6'
.meas tran pg_on_v find v(vdd_sw) when v(power_good)='vdd/2' rise=1
.meas tran reset_wake_v min v(reset) from=19.9u to=21u
.meas tran vsw_on_v find v(vdd_sw) at=38.5u
.meas tran vsw_min min v(vdd_sw) from=35.5u to=39u
.meas tran vsw_droop_mv param='(vsw_on_v-vsw_min)*1e3'

* short enable pulse
.meas tran seq_min min v(seq_rst_n) from=40u to=40.3u
.meas tran rst_pulse_seen param='seq_min < vdd/2 ? 1 : 0'
.meas tran vsw_pulse_min_v min v(vdd_sw) from=40u to=40.5u
.meas tran pg_pulse_min_v min v(power_good) from=40u to=40.5u
.meas tran seq_after_v find v(seq_rst_n) at=44u
.meas tran reset_pulse_v max v(reset) from=40u to=40.3u
.meas tran reset_after_v find v(reset) at=44u

.end

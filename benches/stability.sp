Loop gain of both stages in the integrating phase, differential and common mode

.include ../spice/stage1.spice
.include ../spice/stage2.spice

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
ibench vbench ibias 5u
xcibias ibias 0 cparasitic c=1p

vrefp refp_source 0 0.8
rrefp refp_source refp 200
vrefn refn_source 0 0.4
rrefn refn_source refn 200
vinp inp_source 0 0.6
rinp inp_source inp 1k
vinn inn_source 0 0.6
rinn inn_source inn 1k

* switches frozen in phase 2, bias on, reset released, y high and chop low
vhigh high 0 {vdd}
vlow low 0 0
rph1 low ph1 1k
rph1d low ph1d 1k
rph1db high ph1d_b 1k
rph2 high ph2 1k
rph2d high ph2d 1k
rph2db low ph2d_b 1k
rchop low chop 1k
ry high y 1k
ryb low y_b 1k
rreset low reset 1k
rinit low cmfb_init 1k
rinitb high cmfb_init_b 1k
rbias high bias_en 1k
rbiasb low bias_en_b 1k

xbias vdd 0 ibias bias_en bias_en_b vbp vbpc vbnc vbcm vsref bias
xs1 vdd 0 inp inn refp refn vsref ph1 ph2 ph1d ph2d ph1d_b ph2d_b chop y y_b reset
+ cmfb_init cmfb_init_b bias_en_b vbp vbpc vbnc vbcm v1p v1n v2p v2n stage1
xs2 vdd 0 v1p v1n refp refn vsref ph1 ph2 ph1d ph2d ph1d_b ph2d_b y y_b reset
+ cmfb_init cmfb_init_b bias_en_b vbp vbpc vbnc vbcm v2p v2n stage2
xcmp v2p 0 cparasitic c=20f
xcmn v2n 0 cparasitic c=20f

* dc only: in phase 2 the summing and cmfb nodes see nothing but caps, so these
* paths give them the levels of the running circuit through 1 MH chokes, which
* leave the loops alone above a few hundred hertz
.param rdc=1e8 ldc=1e6
rf1p v1p f1p {rdc}
lf1p f1p xs1.sum_p {ldc}
rf1n v1n f1n {rdc}
lf1n f1n xs1.sum_n {ldc}
rg1p vsref g1p {rdc/10}
lg1p g1p xs1.sum_p {ldc}
rg1n vsref g1n {rdc/10}
lg1n g1n xs1.sum_n {ldc}
rf2p v2p f2p {rdc}
lf2p f2p xs2.sum_p {ldc}
rf2n v2n f2n {rdc}
lf2n f2n xs2.sum_n {ldc}
rg2p vsref g2p {rdc/10}
lg2p g2p xs2.sum_p {ldc}
rg2n vsref g2n {rdc/10}
lg2n g2n xs2.sum_n {ldc}
* the refresh holds the sense caps at 0.5 V less vbcm, which this servo stands in for
ecm1 cm1 0 vol='v(vbcm) + (v(v1p) + v(v1n)) / 2 - 0.5'
rcm1 cm1 s1 {rdc/10}
lcm1 s1 xs1.xota.cmfb {ldc}
ecm2 cm2 0 vol='v(vbcm) + (v(v2p) + v(v2n)) / 2 - 0.5'
rcm2 cm2 s2 {rdc/10}
lcm2 s2 xs2.xota.cmfb {ldc}

* the C3, resonator and stage-2 input plates that float in phase 2 were sampled
* near the output common mode in phase 1; each shorted pair needs one path
vplate plate 0 0.5
rp1 plate pl1 {rdc}
lp1 pl1 xs1.c3p_o {ldc}
rp2 plate pl2 {rdc}
lp2 pl2 xs1.cgp_o {ldc}
rp3 plate pl3 {rdc}
lp3 pl3 xs2.c3p_o {ldc}
rp4 v1p pl4 {rdc}
lp4 pl4 xs2.cip_o {ldc}
rp5 v1n pl5 {rdc}
lp5 pl5 xs2.cin_o {ldc}

* Tian's method, because neither break has a source impedance far below its load:
* the differential loop is broken in every C2 unit and the common-mode loop in both
* sense caps, each source across the 55 mOhm series resistor of the kit's cap model
vd1p0 xs1.sum_p xs1.xcap.xc2p_0.1 dc 0 ac 0
vd1p1 xs1.sum_p xs1.xcap.xc2p_1.1 dc 0 ac 0
vd1p2 xs1.sum_p xs1.xcap.xc2p_2.1 dc 0 ac 0
vd1p3 xs1.sum_p xs1.xcap.xc2p_3.1 dc 0 ac 0
vd1p4 xs1.sum_p xs1.xcap.xc2p_4.1 dc 0 ac 0
vd1p5 xs1.sum_p xs1.xcap.xc2p_5.1 dc 0 ac 0
vd1n0 xs1.sum_n xs1.xcap.xc2n_0.1 dc 0 ac 0
vd1n1 xs1.sum_n xs1.xcap.xc2n_1.1 dc 0 ac 0
vd1n2 xs1.sum_n xs1.xcap.xc2n_2.1 dc 0 ac 0
vd1n3 xs1.sum_n xs1.xcap.xc2n_3.1 dc 0 ac 0
vd1n4 xs1.sum_n xs1.xcap.xc2n_4.1 dc 0 ac 0
vd1n5 xs1.sum_n xs1.xcap.xc2n_5.1 dc 0 ac 0
vd2p0 xs2.sum_p xs2.xcap.xc2p_0.1 dc 0 ac 0
vd2p1 xs2.sum_p xs2.xcap.xc2p_1.1 dc 0 ac 0
vd2p2 xs2.sum_p xs2.xcap.xc2p_2.1 dc 0 ac 0
vd2p3 xs2.sum_p xs2.xcap.xc2p_3.1 dc 0 ac 0
vd2p4 xs2.sum_p xs2.xcap.xc2p_4.1 dc 0 ac 0
vd2p5 xs2.sum_p xs2.xcap.xc2p_5.1 dc 0 ac 0
vd2n0 xs2.sum_n xs2.xcap.xc2n_0.1 dc 0 ac 0
vd2n1 xs2.sum_n xs2.xcap.xc2n_1.1 dc 0 ac 0
vd2n2 xs2.sum_n xs2.xcap.xc2n_2.1 dc 0 ac 0
vd2n3 xs2.sum_n xs2.xcap.xc2n_3.1 dc 0 ac 0
vd2n4 xs2.sum_n xs2.xcap.xc2n_4.1 dc 0 ac 0
vd2n5 xs2.sum_n xs2.xcap.xc2n_5.1 dc 0 ac 0
vc1p xs1.xota.xcsp.1 v1p dc 0 ac 0
vc1n xs1.xota.xcsn.1 v1n dc 0 ac 0
vc2p xs2.xota.xcsp.1 v2p dc 0 ac 0
vc2n xs2.xota.xcsn.1 v2n dc 0 ac 0
ii1p 0 xs1.sum_p dc 0 ac 0
ii1n 0 xs1.sum_n dc 0 ac 0
ii2p 0 xs2.sum_p dc 0 ac 0
ii2n 0 xs2.sum_n dc 0 ac 0

* without a start on the floating plates the dc solution fails at ss_cold
.nodeset v(xs1.c3p_o)=0.5 v(xs1.c3n_o)=0.5 v(xs1.cgp_o)=0.5 v(xs1.cgn_o)=0.5
+ v(xs2.c3p_o)=0.5 v(xs2.c3n_o)=0.5 v(xs2.cip_o)=0.5 v(xs2.cin_o)=0.5

.control
set failed = 0

* operating point
op
let vocm1 = (v(v1p) + v(v1n)) / 2
let vocm2 = (v(v2p) + v(v2n)) / 2
let vod1 = v(v1p) - v(v1n)
let vod2 = v(v2p) - v(v2n)
let tail1 = @n.xs1.xota.xmt.nsg13_lv_pmos[ids]
let tail2 = @n.xs2.xota.xmt.nsg13_lv_pmos[ids]
print vocm1 vocm2 vod1 vod2 v(xs1.sum_p) v(xs1.sum_n) v(xs2.sum_p) v(xs2.sum_n)
print v(xs1.c3p_o) v(xs1.cgp_o) v(xs2.c3p_o) v(xs2.cip_o)
let fold1 = @n.xs1.xota.xmsp.nsg13_lv_nmos[vds]
let fold2 = @n.xs2.xota.xmsp.nsg13_lv_nmos[vds]
print v(xs1.xota.cmfb) v(xs2.xota.cmfb) v(vbcm) v(vsref) fold1 fold2 tail1 tail2
let tail_sum = tail1 + tail2
set tail_op = "$&tail_sum"
let opcheck = vector(4)
let opcheck[0] = abs(vocm1 - 0.5)
let opcheck[1] = abs(vocm2 - 0.5)
let opcheck[2] = abs(vod1)
let opcheck[3] = abs(vod2)
if vecmax(opcheck) > 0.05
  echo "error: operating point off its phase-2 levels"
  set failed = 1
end
if tail1 < 5u
  echo "error: ota1 tail off in the operating point"
  set failed = 1
end
if tail2 < 2u
  echo "error: ota2 tail off in the operating point"
  set failed = 1
end

* one sweep for each injection, the others held at zero; Tian's loop gain is
* T = (Tv Ti - 1) / (Tv + Ti + 2) from the voltage sweep (Tv) and the current sweep (Ti)

* stage 1 differential loop
alter @vd1p0[acmag] = 1
alter @vd1p1[acmag] = 1
alter @vd1p2[acmag] = 1
alter @vd1p3[acmag] = 1
alter @vd1p4[acmag] = 1
alter @vd1p5[acmag] = 1
alter @vd1n0[acmag] = 1
alter @vd1n0[acphase] = 180
alter @vd1n1[acmag] = 1
alter @vd1n1[acphase] = 180
alter @vd1n2[acmag] = 1
alter @vd1n2[acphase] = 180
alter @vd1n3[acmag] = 1
alter @vd1n3[acphase] = 180
alter @vd1n4[acmag] = 1
alter @vd1n4[acphase] = 180
alter @vd1n5[acmag] = 1
alter @vd1n5[acphase] = 180
ac dec 20 10k 1g
let tail_ac = @n.xs1.xota.xmt.nsg13_lv_pmos[ids] + @n.xs2.xota.xmt.nsg13_lv_pmos[ids]
if abs(tail_ac / $tail_op - 1) > 0.01
  echo "error: a sweep ran on another operating point"
  set failed = 1
end
let tv = -(v(xs1.xcap.xc2p_0.1) - v(xs1.xcap.xc2n_0.1)) / (v(xs1.sum_p) - v(xs1.sum_n))
alter @vd1p0[acmag] = 0
alter @vd1p0[acphase] = 0
alter @vd1p1[acmag] = 0
alter @vd1p1[acphase] = 0
alter @vd1p2[acmag] = 0
alter @vd1p2[acphase] = 0
alter @vd1p3[acmag] = 0
alter @vd1p3[acphase] = 0
alter @vd1p4[acmag] = 0
alter @vd1p4[acphase] = 0
alter @vd1p5[acmag] = 0
alter @vd1p5[acphase] = 0
alter @vd1n0[acmag] = 0
alter @vd1n0[acphase] = 0
alter @vd1n1[acmag] = 0
alter @vd1n1[acphase] = 0
alter @vd1n2[acmag] = 0
alter @vd1n2[acphase] = 0
alter @vd1n3[acmag] = 0
alter @vd1n3[acphase] = 0
alter @vd1n4[acmag] = 0
alter @vd1n4[acphase] = 0
alter @vd1n5[acmag] = 0
alter @vd1n5[acphase] = 0
alter @ii1p[acmag] = 1
alter @ii1n[acmag] = 1
alter @ii1n[acphase] = 180
ac dec 20 10k 1g
let tail_ac = @n.xs1.xota.xmt.nsg13_lv_pmos[ids] + @n.xs2.xota.xmt.nsg13_lv_pmos[ids]
if abs(tail_ac / $tail_op - 1) > 0.01
  echo "error: a sweep ran on another operating point"
  set failed = 1
end
let ireturn = (i(vd1p0) + i(vd1p1) + i(vd1p2) + i(vd1p3) + i(vd1p4) + i(vd1p5)) - (i(vd1n0) + i(vd1n1) + i(vd1n2) + i(vd1n3) + i(vd1n4) + i(vd1n5))
let ti = ireturn / (2 - ireturn)
let tv = ac1.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
alter @ii1p[acmag] = 0
alter @ii1n[acmag] = 0
alter @ii1n[acphase] = 0
let ugf = -1
let phase = 1
meas ac ugf when tdb=0 fall=1
meas ac phase find tph at=ugf
let lowgain = real(t[0])
if ugf < 0 or phase > 0 or lowgain < 1
  echo "error: stage 1 differential loop gain has no unity crossing, or no positive gain at 10 kHz"
  set failed = 1
end
let margin = 180 + phase
let ugf_mhz = ugf / 1e6
let lowgain_db = db(lowgain)
set pm_1 = "$&margin"
set ugf_1 = "$&ugf_mhz"
set low_1 = "$&lowgain_db"

* stage 1 common-mode loop
alter @vc1p[acmag] = 1
alter @vc1n[acmag] = 1
ac dec 20 10k 1g
let tail_ac = @n.xs1.xota.xmt.nsg13_lv_pmos[ids] + @n.xs2.xota.xmt.nsg13_lv_pmos[ids]
if abs(tail_ac / $tail_op - 1) > 0.01
  echo "error: a sweep ran on another operating point"
  set failed = 1
end
let tv = -(v(v1p) + v(v1n)) / (v(xs1.xota.xcsp.1) + v(xs1.xota.xcsn.1))
alter @vc1p[acmag] = 0
alter @vc1n[acmag] = 0
alter @ii1p[acmag] = 1
alter @ii1n[acmag] = 1
ac dec 20 10k 1g
let tail_ac = @n.xs1.xota.xmt.nsg13_lv_pmos[ids] + @n.xs2.xota.xmt.nsg13_lv_pmos[ids]
if abs(tail_ac / $tail_op - 1) > 0.01
  echo "error: a sweep ran on another operating point"
  set failed = 1
end
let iforward = -i(vc1p) - i(vc1n)
let ti = (2 - iforward) / iforward
let tv = ac3.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
alter @ii1p[acmag] = 0
alter @ii1n[acmag] = 0
alter @ii1n[acphase] = 0
let ugf = -1
let phase = 1
meas ac ugf when tdb=0 fall=1
meas ac phase find tph at=ugf
let lowgain = real(t[0])
if ugf < 0 or phase > 0 or lowgain < 1
  echo "error: stage 1 common-mode loop gain has no unity crossing, or no positive gain at 10 kHz"
  set failed = 1
end
let margin = 180 + phase
let ugf_mhz = ugf / 1e6
let lowgain_db = db(lowgain)
set pm_cm_1 = "$&margin"
set ugf_cm_1 = "$&ugf_mhz"
set low_cm_1 = "$&lowgain_db"

* stage 2 differential loop
alter @vd2p0[acmag] = 1
alter @vd2p1[acmag] = 1
alter @vd2p2[acmag] = 1
alter @vd2p3[acmag] = 1
alter @vd2p4[acmag] = 1
alter @vd2p5[acmag] = 1
alter @vd2n0[acmag] = 1
alter @vd2n0[acphase] = 180
alter @vd2n1[acmag] = 1
alter @vd2n1[acphase] = 180
alter @vd2n2[acmag] = 1
alter @vd2n2[acphase] = 180
alter @vd2n3[acmag] = 1
alter @vd2n3[acphase] = 180
alter @vd2n4[acmag] = 1
alter @vd2n4[acphase] = 180
alter @vd2n5[acmag] = 1
alter @vd2n5[acphase] = 180
ac dec 20 10k 1g
let tail_ac = @n.xs1.xota.xmt.nsg13_lv_pmos[ids] + @n.xs2.xota.xmt.nsg13_lv_pmos[ids]
if abs(tail_ac / $tail_op - 1) > 0.01
  echo "error: a sweep ran on another operating point"
  set failed = 1
end
let tv = -(v(xs2.xcap.xc2p_0.1) - v(xs2.xcap.xc2n_0.1)) / (v(xs2.sum_p) - v(xs2.sum_n))
alter @vd2p0[acmag] = 0
alter @vd2p0[acphase] = 0
alter @vd2p1[acmag] = 0
alter @vd2p1[acphase] = 0
alter @vd2p2[acmag] = 0
alter @vd2p2[acphase] = 0
alter @vd2p3[acmag] = 0
alter @vd2p3[acphase] = 0
alter @vd2p4[acmag] = 0
alter @vd2p4[acphase] = 0
alter @vd2p5[acmag] = 0
alter @vd2p5[acphase] = 0
alter @vd2n0[acmag] = 0
alter @vd2n0[acphase] = 0
alter @vd2n1[acmag] = 0
alter @vd2n1[acphase] = 0
alter @vd2n2[acmag] = 0
alter @vd2n2[acphase] = 0
alter @vd2n3[acmag] = 0
alter @vd2n3[acphase] = 0
alter @vd2n4[acmag] = 0
alter @vd2n4[acphase] = 0
alter @vd2n5[acmag] = 0
alter @vd2n5[acphase] = 0
alter @ii2p[acmag] = 1
alter @ii2n[acmag] = 1
alter @ii2n[acphase] = 180
ac dec 20 10k 1g
let tail_ac = @n.xs1.xota.xmt.nsg13_lv_pmos[ids] + @n.xs2.xota.xmt.nsg13_lv_pmos[ids]
if abs(tail_ac / $tail_op - 1) > 0.01
  echo "error: a sweep ran on another operating point"
  set failed = 1
end
let ireturn = (i(vd2p0) + i(vd2p1) + i(vd2p2) + i(vd2p3) + i(vd2p4) + i(vd2p5)) - (i(vd2n0) + i(vd2n1) + i(vd2n2) + i(vd2n3) + i(vd2n4) + i(vd2n5))
let ti = ireturn / (2 - ireturn)
let tv = ac5.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
alter @ii2p[acmag] = 0
alter @ii2n[acmag] = 0
alter @ii2n[acphase] = 0
let ugf = -1
let phase = 1
meas ac ugf when tdb=0 fall=1
meas ac phase find tph at=ugf
let lowgain = real(t[0])
if ugf < 0 or phase > 0 or lowgain < 1
  echo "error: stage 2 differential loop gain has no unity crossing, or no positive gain at 10 kHz"
  set failed = 1
end
let margin = 180 + phase
let ugf_mhz = ugf / 1e6
let lowgain_db = db(lowgain)
set pm_2 = "$&margin"
set ugf_2 = "$&ugf_mhz"
set low_2 = "$&lowgain_db"

* stage 2 common-mode loop
alter @vc2p[acmag] = 1
alter @vc2n[acmag] = 1
ac dec 20 10k 1g
let tail_ac = @n.xs1.xota.xmt.nsg13_lv_pmos[ids] + @n.xs2.xota.xmt.nsg13_lv_pmos[ids]
if abs(tail_ac / $tail_op - 1) > 0.01
  echo "error: a sweep ran on another operating point"
  set failed = 1
end
let tv = -(v(v2p) + v(v2n)) / (v(xs2.xota.xcsp.1) + v(xs2.xota.xcsn.1))
alter @vc2p[acmag] = 0
alter @vc2n[acmag] = 0
alter @ii2p[acmag] = 1
alter @ii2n[acmag] = 1
ac dec 20 10k 1g
let tail_ac = @n.xs1.xota.xmt.nsg13_lv_pmos[ids] + @n.xs2.xota.xmt.nsg13_lv_pmos[ids]
if abs(tail_ac / $tail_op - 1) > 0.01
  echo "error: a sweep ran on another operating point"
  set failed = 1
end
let iforward = -i(vc2p) - i(vc2n)
let ti = (2 - iforward) / iforward
let tv = ac7.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
alter @ii2p[acmag] = 0
alter @ii2n[acmag] = 0
alter @ii2n[acphase] = 0
let ugf = -1
let phase = 1
meas ac ugf when tdb=0 fall=1
meas ac phase find tph at=ugf
let lowgain = real(t[0])
if ugf < 0 or phase > 0 or lowgain < 1
  echo "error: stage 2 common-mode loop gain has no unity crossing, or no positive gain at 10 kHz"
  set failed = 1
end
let margin = 180 + phase
let ugf_mhz = ugf / 1e6
let lowgain_db = db(lowgain)
set pm_cm_2 = "$&margin"
set ugf_cm_2 = "$&ugf_mhz"
set low_cm_2 = "$&lowgain_db"

* worst of both stages
let dm = vector(2)
let dm[0] = $pm_1
let dm[1] = $pm_2
let cm = vector(2)
let cm[0] = $pm_cm_1
let cm[1] = $pm_cm_2
let pm_deg = vecmin(dm)
let cm_pm_deg = vecmin(cm)
if $failed = 0
  echo "pm_deg = $&pm_deg"
  echo "cm_pm_deg = $&cm_pm_deg"
  echo "pm1_deg = $pm_1"
  echo "pm2_deg = $pm_2"
  echo "cm_pm1_deg = $pm_cm_1"
  echo "cm_pm2_deg = $pm_cm_2"
  echo "ugf1_mhz = $ugf_1"
  echo "ugf2_mhz = $ugf_2"
  echo "cm_ugf1_mhz = $ugf_cm_1"
  echo "cm_ugf2_mhz = $ugf_cm_2"
  echo "loop1_10khz_db = $low_1"
  echo "loop2_10khz_db = $low_2"
  echo "cm_loop1_10khz_db = $low_cm_1"
  echo "cm_loop2_10khz_db = $low_cm_2"
end
.endc
.end

ota2 open-loop gain, settling and output common mode with its phase-2 load

.param cin=0.3p cf=0.3p cx=0.65p cload=0.05p

* supplies, bench current and enable
vdd vdd 0 {vdd}
vota vdda 0 {vdd}
iref vdd ibias 5u
ven en_s 0 pwl(0 0 100n 0 101n {vdd})
venb enb_s 0 pwl(0 {vdd} 100n {vdd} 101n 0)
ren en_s en 1k
renb enb_s enb 1k

* references
vrefp refp_s 0 0.8
vrefn refn_s 0 0.4
rrefp refp_s refp 200
rrefn refn_s refn 200

* phases: phase 2 first, early phases open 3 ns before the delayed ones
vph1 ph1_s 0 pulse(0 {vdd} 502n 1n 1n 487n 1u)
vph1d ph1d_s 0 pulse(0 {vdd} 505n 1n 1n 487n 1u)
vph1db ph1db_s 0 pulse({vdd} 0 505n 1n 1n 487n 1u)
vph2 ph2_s 0 pulse({vdd} 0 490n 1n 1n 511n 1u)
vph2d ph2d_s 0 pulse({vdd} 0 493n 1n 1n 511n 1u)
vph2db ph2db_s 0 pulse(0 {vdd} 493n 1n 1n 511n 1u)
rph1 ph1_s ph1 200
rph1d ph1d_s ph1d 200
rph1db ph1db_s ph1d_b 200
rph2 ph2_s ph2 200
rph2d ph2d_s ph2d 200
rph2db ph2db_s ph2d_b 200

* cmfb_init as the sequencer drives it, then integrator reset released
vinit init_s 0 pwl(0 {vdd} 4.2u {vdd} 4.201u 0)
vinitb initb_s 0 pwl(0 0 4.2u 0 4.201u {vdd})
rinit init_s init 1k
rinitb initb_s init_b 1k
vrst rst_s 0 pwl(0 {vdd} 5.7u {vdd} 5.701u 0)
vrstd rstd_s 0 pwl(0 {vdd} 5.705u {vdd} 5.706u 0)
vrstdb rstdb_s 0 pwl(0 0 5.705u 0 5.706u {vdd})
rrst rst_s rst 1k
rrstd rstd_s rstd 1k
rrstdb rstdb_s rstd_b 1k
vocm ocm 0 0.5

xbias vdd 0 ibias en enb vbp vbpc vbnc vbcm vsref bias
xdut vdda 0 sb sa outp outn ph1 ph2 ph1d ph1d_b ph2d ph2d_b init init_b enb refp refn vbp vbpc vbnc vbcm ota2

* phase-2 load of stage 2: feedback, input and summing-node caps, comparator input
cfa outp sa {cf}
cfb outn sb {cf}
cxa sa 0 {cx}
cxb sb 0 {cx}
cla outp 0 {cload}
clb outn 0 {cload}
cina va sa {cin}
cinb vb sb {cin}
xswa sa rst vsref 0 sg13_lv_nmos w=1u l=0.13u
xswb sb rst vsref 0 sg13_lv_nmos w=1u l=0.13u
xsoan outp rstd ocm 0 sg13_lv_nmos w=1u l=0.13u
xsoap outp rstd_b ocm vdd sg13_lv_pmos w=2u l=0.13u
xsobn outn rstd ocm 0 sg13_lv_nmos w=1u l=0.13u
xsobp outn rstd_b ocm vdd sg13_lv_pmos w=2u l=0.13u

* input steps one cycle apart, each 5 ns after ph2 rises
vva va_s 0 pwl(0 0.6 9.007u 0.6 9.008u 0.7 10.007u 0.7 10.008u 0.5 11.007u 0.5 11.008u 0.81
+ 12.007u 0.81 12.008u 0.75 13.007u 0.75 13.008u 0.39 14.007u 0.39 14.008u 0.45)
vvb vb_s 0 pwl(0 0.6 9.007u 0.6 9.008u 0.5 10.007u 0.5 10.008u 0.7 11.007u 0.7 11.008u 0.39
+ 12.007u 0.39 12.008u 0.45 13.007u 0.45 13.008u 0.81 14.007u 0.81 14.008u 0.75)
rva va_s va 1k
rvb vb_s vb 1k

.save v(outp) v(outn) v(sa) v(sb) i(vota)
.tran 1n 14.6u

.control
run
let od = v(outp) - v(outn)
let ed = v(sb) - v(sa)
let oc = (v(outp) + v(outn)) / 2
let idd = -i(vota)

* held levels at the end of phase 2
meas tran oa find od at=9.485u
meas tran ea find ed at=9.485u
meas tran ob find od at=10.485u
meas tran eb find ed at=10.485u
meas tran oc1 find od at=11.485u
meas tran ec1 find ed at=11.485u
meas tran od1 find od at=12.485u
meas tran ed1 find ed at=12.485u
meas tran oe find od at=13.485u
meas tran ee find ed at=13.485u
meas tran of find od at=14.485u
meas tran ef find ed at=14.485u
let gain_mid = abs((ob - oa) / (eb - ea))
let gain_low = abs((od1 - oc1) / (ed1 - ec1))
let gain_high = abs((of - oe) / (ef - ee))
let gain_db = 20 * log10(gain_mid)
let gain_end_db = 20 * log10(min(gain_low, gain_high))

* settling of the 0.4 V step in cycle 10
let band = 1e-3 * abs(ob - oa)
let settle = abs(od - ob) - band
meas tran tsettle when settle=0 cross=last from=10.008u to=10.485u
let settle_ns = (tsettle - 10.007u) * 1e9
meas tran omax max od from=10.008u to=10.485u
let overshoot_pct = 100 * (omax - ob) / (ob - oa)

* output common mode at each held level
meas tran cma find oc at=9.485u
meas tran cmb find oc at=10.485u
meas tran cmc find oc at=11.485u
meas tran cme find oc at=13.485u
let cm_dev = vector(4)
let cm_dev[0] = abs(cma - 0.5)
let cm_dev[1] = abs(cmb - 0.5)
let cm_dev[2] = abs(cmc - 0.5)
let cm_dev[3] = abs(cme - 0.5)
let vocm_err_mv = 1000 * vecmax(cm_dev)

meas tran iavg avg idd from=13u to=14u
let idd_ua = iavg * 1e6

echo "gain_db = $&gain_db"
echo "gain_end_db = $&gain_end_db"
echo "settle_ns = $&settle_ns"
echo "overshoot_pct = $&overshoot_pct"
echo "vocm_err_mv = $&vocm_err_mv"
echo "idd_ua = $&idd_ua"
.endc
.end

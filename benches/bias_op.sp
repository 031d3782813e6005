bias levels, power-down clamps and release time with both OTAs as load

* supplies and bench current
vbias vddb 0 {vdd}
vota1 vdd1 0 {vdd}
vota2 vdd2 0 {vdd}
vbench vddi 0 {vdd}
iref vddi ibias 5u

* enable at 4 us, cmfb precharge held on afterwards
ven en_s 0 pwl(0 0 4u 0 4.001u {vdd})
venb enb_s 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
vinit init_s 0 pwl(0 0 4u 0 4.001u {vdd})
vinitb initb_s 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
ren en_s en 1k
renb enb_s enb 1k
rinit init_s init 1k
rinitb initb_s init_b 1k

* references and phases as the clock generator holds them in power-down
vrefp refp_s 0 0.8
vrefn refn_s 0 0.4
rrefp refp_s refp 200
rrefn refn_s refn 200
vlow low 0 0
vhigh high 0 {vdd}

xbias vddb 0 ibias en enb vbp vbpc vbnc vbcm vsref bias
xota1 vdd1 0 vsref vsref o1p o1n low low low high low high init init_b enb refp refn vbp vbpc vbnc vbcm ota1
xota2 vdd2 0 vsref vsref o2p o2n low low low high low high init init_b enb refp refn vbp vbpc vbnc vbcm ota2

.save v(vddb) v(vbp) v(vbpc) v(vbnc) v(vbcm) v(vsref) v(ibias) i(vbias) i(vota1) i(vota2)
+ i(vrefp) i(vrefn) i(venb) i(vinitb) i(vhigh)
.tran 2n 30u

.control
run
let ib = -i(vbias)
let io = -i(vota1) - i(vota2)
let ipd = ib + io

let vsup = v(vddb)

* power-down, bench current excluded
meas tran ipd_avg avg ipd from=3u to=3.9u
let ipd_na = ipd_avg * 1e9

* reference and control-line currents in power-down, gate leakage included
let iref_pd = abs(i(vrefp)) + abs(i(vrefn))
let ictl_pd = -i(venb) - i(vinitb) - i(vhigh)
meas tran iref_avg avg iref_pd from=3u to=3.9u
meas tran ictl_avg avg ictl_pd from=3u to=3.9u
let ref_pd_na = iref_avg * 1e9
let ctl_pd_na = ictl_avg * 1e9
meas tran pbp find v(vbp) at=3.9u
meas tran pbpc find v(vbpc) at=3.9u
meas tran pbnc find v(vbnc) at=3.9u
meas tran pbcm find v(vbcm) at=3.9u
meas tran psref find v(vsref) at=3.9u
meas tran pib find v(ibias) at=3.9u
let clamp = vector(6)
meas tran pvdd find vsup at=3.9u
let clamp[0] = pvdd - pbp
let clamp[1] = pvdd - pbpc
let clamp[2] = pbnc
let clamp[3] = pbcm
let clamp[4] = psref
let clamp[5] = pib
let pd_clamp_mv = 1000 * vecmax(abs(clamp))

* levels when enabled
meas tran vbp_v find v(vbp) at=29.9u
meas tran vbpc_v find v(vbpc) at=29.9u
meas tran vbnc_v find v(vbnc) at=29.9u
meas tran vbcm_v find v(vbcm) at=29.9u
meas tran vsref_v find v(vsref) at=29.9u
meas tran ibias_v find v(ibias) at=29.9u
meas tran ibs avg ib from=29u to=29.9u
meas tran ios avg io from=29u to=29.9u
let bias_idd_ua = ibs * 1e6
let ota_idd_ua = ios * 1e6

* release time: last moment outside 1 % of the final level
let e1 = abs(v(vbp) - vbp_v) - 0.01 * abs(pvdd - vbp_v)
let e2 = abs(v(vbcm) - vbcm_v) - 0.01 * vbcm_v
let e3 = abs(v(vsref) - vsref_v) - 0.01 * vsref_v
let e4 = abs(io - ios) - 0.01 * ios
meas tran t1 when e1=0 cross=last from=4u to=29.9u
meas tran t2 when e2=0 cross=last from=4u to=29.9u
meas tran t3 when e3=0 cross=last from=4u to=29.9u
meas tran t4 when e4=0 cross=last from=4u to=29.9u
let release = vector(3)
let release[0] = t1
let release[1] = t2
let release[2] = t3
let release_us = (vecmax(release) - 4u) * 1e6
let ota_release_us = (t4 - 4u) * 1e6

echo "ipd_na = $&ipd_na"
echo "ref_pd_na = $&ref_pd_na"
echo "ctl_pd_na = $&ctl_pd_na"
echo "pd_clamp_mv = $&pd_clamp_mv"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbnc_v = $&vbnc_v"
echo "vbcm_v = $&vbcm_v"
echo "vsref_v = $&vsref_v"
echo "ibias_v = $&ibias_v"
echo "bias_idd_ua = $&bias_idd_ua"
echo "ota_idd_ua = $&ota_idd_ua"
echo "release_us = $&release_us"
echo "ota_release_us = $&ota_release_us"
.endc
.end

Active supply current after ready

.include ../spice/hpdsm.spice

* Newton allows 100 uV on a node, which stalls the steps at clock edges less often than 1 uV
.option vntol=1e-4


vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
ibench vbench ibias 5u
xcibias ibias 0 cparasitic c=1p

vrefp refp_source 0 0.8
rrefp refp_source refp 200
vrefn refn_source 0 0.4
rrefn refn_source refn 200
vinp inp_source 0 sin(0.6 0.1 4882.8125 0)
rinp inp_source inp 1k
vinn inn_source 0 sin(0.6 -0.1 4882.8125 0)
rinn inn_source inn 1k

vclk clk_source 0 pulse(0 {vdd} 0.25u 1n 1n 499n 1u)
rclk clk_source clk 100
xcclk clk 0 cparasitic c=50f
venable enable_source 0 pwl(0 0 0.3u 0 0.301u {vdd})
renable enable_source enable 1k

xdut vdd 0 ibias inp inn refp refn clk enable bitstream chop ready hpdsm
xload1 bitstream 0 cparasitic c=50f
xload2 chop 0 cparasitic c=50f
xload3 ready 0 cparasitic c=50f

.tran 10n 70.25u

.control
save vdd ready vsupply#branch
run
let half = 0.5 * v(vdd)[0]
meas tran tready when v(ready)=$&half rise=1
meas tran isupply avg vsupply#branch from=20.25u to=70.25u
let idd_ua = -isupply * 1e6
echo "idd_ua = $&idd_ua"
let ready_at_us = tready * 1e6
echo "ready_at_us = $&ready_at_us"
.endc
.end

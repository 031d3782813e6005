Active supply current after ready

.include ../spice/hpdsm.spice
.include macro_sources.spice
.include ../build/stimulus/whole.spice

* Newton allows 100 uV on a node, which stalls the steps at clock edges less often than 1 uV
.option vntol=1e-4

vinp inp_source 0 sin(0.6 0.1 4882.8125 0)
rinp inp_source inp 1k
vinn inn_source 0 sin(0.6 -0.1 4882.8125 0)
rinn inn_source inn 1k

xdut vdd 0 ibias inp inn refp refn clk enable bitstream chop ready hpdsm
xload1 bitstream 0 cparasitic c=50f
xload2 chop 0 cparasitic c=50f
xload3 ready 0 cparasitic c=50f

.tran 10n 70.25u 0 10n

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

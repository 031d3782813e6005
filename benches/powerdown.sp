Power-down current with the clock running

.include ../spice/hpdsm.spice
.include macro_sources.spice
.include ../build/stimulus/powerdown.spice

* the inputs sit at running levels, and each pin current is read apart
vinp inp_source 0 0.7
rinp inp_source inp 1k
vinn inn_source 0 0.5
rinn inn_source inn 1k

xdut vdd 0 ibias inp inn refp refn clk enable bitstream chop ready hpdsm
xload1 bitstream 0 cparasitic c=50f
xload2 chop 0 cparasitic c=50f
xload3 ready 0 cparasitic c=50f

.tran 10n 30u

.control
save vdd xdut.vdd_sw vsupply#branch vrefp#branch vrefn#branch vinp#branch vinn#branch
run
meas tran isupply avg vsupply#branch from=20u to=30u
meas tran vsw avg v(xdut.vdd_sw) from=20u to=30u
meas tran irefp avg vrefp#branch from=20u to=30u
meas tran irefn avg vrefn#branch from=20u to=30u
meas tran iinp avg vinp#branch from=20u to=30u
meas tran iinn avg vinn#branch from=20u to=30u
let ipd_na = -isupply * 1e9
let vdd_sw_mv = vsw * 1000
let pin_na = 1e9 * max(abs(irefp), max(abs(irefn), max(abs(iinp), abs(iinn))))
echo "ipd_na = $&ipd_na"
echo "vdd_sw_mv = $&vdd_sw_mv"
echo "pin_leakage_na = $&pin_na"
.endc
.end

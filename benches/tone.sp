Whole modulator, -6 dBFS tone at bin 10 of 2048 cycles

.include ../spice/hpdsm_cosim.spice
.include macro_sources.spice
.include ../build/stimulus/whole.spice

* Newton allows 100 uV on a node, which stalls the steps at clock edges less often than 1 uV
.option vntol=1e-4

.param cycles=2048 fin={10/2048*1meg} amp=0.1 tstart=2u

vinp inp_source 0 sin(0.6 {amp} {fin} {tstart})
rinp inp_source inp 1k
vinn inn_source 0 sin(0.6 {-amp} {fin} {tstart})
rinn inn_source inn 1k

xdut vdd 0 ibias inp inn refp refn clk enable bitstream chop ready hpdsm_cosim
xload1 bitstream 0 cparasitic c=50f
xload2 chop 0 cparasitic c=50f
xload3 ready 0 cparasitic c=50f

.tran 1u {cycles*1u+tstart+40u} 0 10n

.control
save vdd clk bitstream chop ready
run
let half = 0.5 * v(vdd)[0]
meas tran tready when v(ready)=$&half rise=1
let ready_at_us = tready * 1e6
echo "ready_at_us = $&ready_at_us"
set wr_singlescale
set wr_vecnames
wrdata bits.txt clk bitstream chop ready
.endc
.end

Whole modulator, CPU time of the 20 cycles after ready, -6 dBFS tone

.include ../spice/hpdsm_cosim.spice
.include macro_sources.spice
.include ../build/stimulus/whole.spice

* Newton allows 100 uV on a node, which stalls the steps at clock edges less often than 1 uV
.option vntol=1e-4

.param fin={10/2048*1meg} amp=0.1 tstart=2u

vinp inp_source 0 sin(0.6 {amp} {fin} {tstart})
rinp inp_source inp 1k
vinn inn_source 0 sin(0.6 {-amp} {fin} {tstart})
rinn inn_source inn 1k

xdut vdd 0 ibias inp inn refp refn clk enable bitstream chop ready hpdsm_cosim
xload1 bitstream 0 cparasitic c=50f
xload2 chop 0 cparasitic c=50f
xload3 ready 0 cparasitic c=50f

* ready rises near 16 us; the post reads the counters at 20 us and at 40 us
.tran 1u 40u 0 10n

.control
save bitstream chop ready
stop when time = 20u
run
rusage all
resume
rusage all
meas tran ready_at_20us find v(ready) at=20u
.endc
.end

Whole modulator, CPU time of the 20 cycles after ready, -6 dBFS tone

.include ../spice/hpdsm_cosim.spice

* Newton allows 100 uV on a node, which stalls the steps at clock edges less often than 1 uV
.option vntol=1e-4

.param fin={10/2048*1meg} amp=0.1 tstart=2u

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
ibench vbench ibias 5u
xcibias ibias 0 cparasitic c=1p

vrefp refp_source 0 0.8
rrefp refp_source refp 200
vrefn refn_source 0 0.4
rrefn refn_source refn 200
vinp inp_source 0 sin(0.6 {amp} {fin} {tstart})
rinp inp_source inp 1k
vinn inn_source 0 sin(0.6 {-amp} {fin} {tstart})
rinn inn_source inn 1k

vclk clk_source 0 pulse(0 {vdd} 0.25u 1n 1n 499n 1u)
rclk clk_source clk 100
xcclk clk 0 cparasitic c=50f
venable enable_source 0 pwl(0 0 1u 0 1.001u {vdd})
renable enable_source enable 1k

xdut vdd 0 ibias inp inn refp refn clk enable bitstream chop ready hpdsm_cosim
xload1 bitstream 0 cparasitic c=50f
xload2 chop 0 cparasitic c=50f
xload3 ready 0 cparasitic c=50f

* ready rises near 9 us; the post reads the analysis time at 20 us and at 40 us
.tran 1u 40u 0 10n

.control
save bitstream chop ready
stop when time = 20u
run
rusage time
resume
rusage time
meas tran ready_at_20us find v(ready) at=20u
.endc
.end

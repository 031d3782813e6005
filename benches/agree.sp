Whole modulator, half-scale DC input

.include ../spice/hpdsm_cosim.spice

* Newton allows 100 uV on a node, which stalls the steps at clock edges less often than 1 uV
.option vntol=1e-4

.param cycles=320 vdc=0.1 tstart=0

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
ibench vbench ibias 5u
xcibias ibias 0 cparasitic c=1p

* references and input through their source impedances
vrefp refp_source 0 0.8
rrefp refp_source refp 200
vrefn refn_source 0 0.4
rrefn refn_source refn 200
vinp inp_source 0 {0.6+vdc}
rinp inp_source inp 1k
vinn inn_source 0 {0.6-vdc}
rinn inn_source inn 1k

* clock, high in phase 1 from 0.25 us, and enable
vclk clk_source 0 pulse(0 {vdd} 0.25u 1n 1n 499n 1u)
rclk clk_source clk 100
xcclk clk 0 cparasitic c=50f
venable enable_source 0 pwl(0 0 1u 0 1.001u {vdd})
renable enable_source enable 1k

xdut vdd 0 ibias inp inn refp refn clk enable bitstream chop ready hpdsm_cosim
xload1 bitstream 0 cparasitic c=50f
xload2 chop 0 cparasitic c=50f
xload3 ready 0 cparasitic c=50f

.tran 1u {cycles*1u} 0 10n

.control
save bitstream chop ready
run
linearize bitstream chop ready
set wr_singlescale
set wr_vecnames
wrdata bits.txt bitstream chop ready
.endc
.end

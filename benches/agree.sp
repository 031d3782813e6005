Whole modulator, half-scale DC input

.include ../spice/hpdsm_cosim.spice
.include macro_sources.spice
.include ../build/stimulus/whole.spice

* Newton allows 100 uV on a node, which stalls the steps at clock edges less often than 1 uV
.option vntol=1e-4

.param agree_cycles=320 vdc=0.1

vinp inp_source 0 {0.6+vdc}
rinp inp_source inp 1k
vinn inn_source 0 {0.6-vdc}
rinn inn_source inn 1k

xdut vdd 0 ibias inp inn refp refn clk enable bitstream chop ready hpdsm_cosim
xload1 bitstream 0 cparasitic c=50f
xload2 chop 0 cparasitic c=50f
xload3 ready 0 cparasitic c=50f

.tran 1u {agree_cycles*1u} 0 10n

.control
save clk bitstream chop ready
run
set wr_singlescale
set wr_vecnames
wrdata bits.txt clk bitstream chop ready
.endc
.end

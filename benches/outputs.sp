Output register timing and pattern at the receiver's clock edge

vsupply vdd 0 {vdd}

.include ../build/stimulus/outputs.spice

* sequencer outputs, each from an inverter on vdd_sw: reset after the rise of cycle 7, ready after cycle 15
xresetp reset_req reset_in vdd_sw vdd_sw sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xresetn reset_req reset_in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xreadyp ready_req ready_in vdd_sw vdd_sw sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xreadyn ready_req ready_in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
rbias bias_req 0 10k
rcmfb cmfb_req 0 10k

xpwr vdd 0 enable vdd_sw power_good seq_rst_n pd bias_req bias_en bias_en_b reset_req reset
+ cmfb_req cmfb_init cmfb_init_b ready_req ready powerctl
xclk vdd vdd_sw 0 clk pd ph1 ph2 ph1d ph2d ph1d_b ph2d_b latch chop_phase reset clockgen
xcmp vdd_sw 0 v2p v2n latch ph1d ph1d_b ph2d chop_phase ready reset pd y y_b bitstream chop comparator

* stage switches, DAC decoding and reset gates
xcph1 ph1 0 cparasitic c=150f
xcph2 ph2 0 cparasitic c=150f
xcph1d ph1d 0 cparasitic c=250f
xcph2d ph2d 0 cparasitic c=250f
xcph1db ph1d_b 0 cparasitic c=250f
xcph2db ph2d_b 0 cparasitic c=250f
xcchop chop_phase 0 cparasitic c=30f
xcy y 0 cparasitic c=30f
xcyb y_b 0 cparasitic c=30f
xcreset reset 0 cparasitic c=200f
xcseq seq_rst_n 0 cparasitic c=20f

* second-stage output: a tie until cycle 8, then a known sign each cycle, set in the middle of
* phase 2; the post takes the expected bit from the sign of these sources at each rise of latch
vinp inp_source 0 pwl(
+ 0 0.5 8u 0.5 8.001u 0.55 9u 0.55
+ 9.001u 0.4995 10u 0.4995 10.001u 0.49995 11u 0.49995
+ 11.001u 0.51 12u 0.51 12.001u 0.55 13u 0.55
+ 13.001u 0.5005 14u 0.5005 14.001u 0.49995 15u 0.49995
+ 15.001u 0.51 16u 0.51 16.001u 0.45 17u 0.45
+ 17.001u 0.4995 18u 0.4995 18.001u 0.50005 19u 0.50005
+ 19.001u 0.49 20u 0.49 20.001u 0.55 21u 0.55
+ 21.001u 0.5005 22u 0.5005 22.001u 0.49995 23u 0.49995
+ 23.001u 0.49 24u 0.49 24.001u 0.45 25u 0.45
+ 25.001u 0.5005 26u 0.5005 26.001u 0.49995 27u 0.49995
+ 27.001u 0.51)
vinn inn_source 0 pwl(
+ 0 0.5 8u 0.5 8.001u 0.45 9u 0.45
+ 9.001u 0.5005 10u 0.5005 10.001u 0.50005 11u 0.50005
+ 11.001u 0.49 12u 0.49 12.001u 0.45 13u 0.45
+ 13.001u 0.4995 14u 0.4995 14.001u 0.50005 15u 0.50005
+ 15.001u 0.49 16u 0.49 16.001u 0.55 17u 0.55
+ 17.001u 0.5005 18u 0.5005 18.001u 0.49995 19u 0.49995
+ 19.001u 0.51 20u 0.51 20.001u 0.45 21u 0.45
+ 21.001u 0.4995 22u 0.4995 22.001u 0.50005 23u 0.50005
+ 23.001u 0.51 24u 0.51 24.001u 0.55 25u 0.55
+ 25.001u 0.4995 26u 0.4995 26.001u 0.50005 27u 0.50005
+ 27.001u 0.49)
rinp inp_source v2p 1k
rinn inn_source v2n 1k
xcv2p v2p 0 cparasitic c=20f
xcv2n v2n 0 cparasitic c=20f

* receiver
xload1 bitstream 0 cparasitic c=50f
xload2 chop 0 cparasitic c=50f
xload3 ready 0 cparasitic c=50f

.tran 1n 28u 0 10n
.control
save clk bitstream chop ready reset chop_phase latch ph2d y inp_source inn_source vdd_sw
run
set wr_singlescale
set wr_vecnames
wrdata outputs.txt clk bitstream chop ready reset chop_phase latch ph2d y inp_source inn_source vdd_sw
.endc
.end

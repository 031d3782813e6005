Output register timing and pattern at the receiver's clock edge

vsupply vdd 0 {vdd}

vclk clk_source 0 pulse(0 {vdd} 0.25u 1n 1n 499n 1u)
rclk clk_source clk 100
xcclk clk 0 cparasitic c=50f
venable enable_source 0 pwl(0 0 0.3u 0 0.301u {vdd})
renable enable_source enable 1k

* sequencer outputs, each from an inverter on vdd_sw: reset after the rise of cycle 7, ready after cycle 15
vreset_in reset_in 0 pwl(0 0 7.2505u 0 7.2515u {vdd})
xresetp reset_req reset_in vdd_sw vdd_sw sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xresetn reset_req reset_in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
vready_in ready_in 0 pwl(0 {vdd} 15.2505u {vdd} 15.2515u 0)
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

* breakpoints every 0.1 ns for 3 ns and every 0.5 ns to 40 ns after each edge of vclk (first rise
* 0.25 us, period 1 us) and after the start and the enable edge, so that no long step lands on a
* delayed-phase edge; the first comb repeats every period
vcomb comb 0 pwl(0n 0 250.1n 0 250.2n 0 250.3n 0 250.4n 0 250.5n 0 250.6n 0 250.7n 0 250.8n 0 250.9n 0 251n 0 251.1n
+ 0 251.2n 0 251.3n 0 251.4n 0 251.5n 0 251.6n 0 251.7n 0 251.8n 0 251.9n 0 252n 0 252.1n 0 252.2n 0
+ 252.3n 0 252.4n 0 252.5n 0 252.6n 0 252.7n 0 252.8n 0 252.9n 0 253n 0 253.5n 0 254n 0 254.5n 0 255n
+ 0 255.5n 0 256n 0 256.5n 0 257n 0 257.5n 0 258n 0 258.5n 0 259n 0 259.5n 0 260n 0 260.5n 0 261n 0
+ 261.5n 0 262n 0 262.5n 0 263n 0 263.5n 0 264n 0 264.5n 0 265n 0 265.5n 0 266n 0 266.5n 0 267n 0
+ 267.5n 0 268n 0 268.5n 0 269n 0 269.5n 0 270n 0 270.5n 0 271n 0 271.5n 0 272n 0 272.5n 0 273n 0
+ 273.5n 0 274n 0 274.5n 0 275n 0 275.5n 0 276n 0 276.5n 0 277n 0 277.5n 0 278n 0 278.5n 0 279n 0
+ 279.5n 0 280n 0 280.5n 0 281n 0 281.5n 0 282n 0 282.5n 0 283n 0 283.5n 0 284n 0 284.5n 0 285n 0
+ 285.5n 0 286n 0 286.5n 0 287n 0 287.5n 0 288n 0 288.5n 0 289n 0 289.5n 0 290n 0 751.1n 0 751.2n 0
+ 751.3n 0 751.4n 0 751.5n 0 751.6n 0 751.7n 0 751.8n 0 751.9n 0 752n 0 752.1n 0 752.2n 0 752.3n 0
+ 752.4n 0 752.5n 0 752.6n 0 752.7n 0 752.8n 0 752.9n 0 753n 0 753.1n 0 753.2n 0 753.3n 0 753.4n 0
+ 753.5n 0 753.6n 0 753.7n 0 753.8n 0 753.9n 0 754n 0 754.5n 0 755n 0 755.5n 0 756n 0 756.5n 0 757n 0
+ 757.5n 0 758n 0 758.5n 0 759n 0 759.5n 0 760n 0 760.5n 0 761n 0 761.5n 0 762n 0 762.5n 0 763n 0
+ 763.5n 0 764n 0 764.5n 0 765n 0 765.5n 0 766n 0 766.5n 0 767n 0 767.5n 0 768n 0 768.5n 0 769n 0
+ 769.5n 0 770n 0 770.5n 0 771n 0 771.5n 0 772n 0 772.5n 0 773n 0 773.5n 0 774n 0 774.5n 0 775n 0
+ 775.5n 0 776n 0 776.5n 0 777n 0 777.5n 0 778n 0 778.5n 0 779n 0 779.5n 0 780n 0 780.5n 0 781n 0
+ 781.5n 0 782n 0 782.5n 0 783n 0 783.5n 0 784n 0 784.5n 0 785n 0 785.5n 0 786n 0 786.5n 0 787n 0
+ 787.5n 0 788n 0 788.5n 0 789n 0 789.5n 0 790n 0 790.5n 0 791n 0 1000n 0) r=0
vcomb_start comb_start 0 pwl(0n 0 0.1n 0 0.2n 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.7n 0 0.8n 0 0.9n 0 1n 0 1.1n 0 1.2n 0 1.3n 0 1.4n 0
+ 1.5n 0 1.6n 0 1.7n 0 1.8n 0 1.9n 0 2n 0 2.1n 0 2.2n 0 2.3n 0 2.4n 0 2.5n 0 2.6n 0 2.7n 0 2.8n 0 2.9n
+ 0 3n 0 3.5n 0 4n 0 4.5n 0 5n 0 5.5n 0 6n 0 6.5n 0 7n 0 7.5n 0 8n 0 8.5n 0 9n 0 9.5n 0 10n 0 10.5n 0
+ 11n 0 11.5n 0 12n 0 12.5n 0 13n 0 13.5n 0 14n 0 14.5n 0 15n 0 15.5n 0 16n 0 16.5n 0 17n 0 17.5n 0
+ 18n 0 18.5n 0 19n 0 19.5n 0 20n 0 20.5n 0 21n 0 21.5n 0 22n 0 22.5n 0 23n 0 23.5n 0 24n 0 24.5n 0
+ 25n 0 25.5n 0 26n 0 26.5n 0 27n 0 27.5n 0 28n 0 28.5n 0 29n 0 29.5n 0 30n 0 30.5n 0 31n 0 31.5n 0
+ 32n 0 32.5n 0 33n 0 33.5n 0 34n 0 34.5n 0 35n 0 35.5n 0 36n 0 36.5n 0 37n 0 37.5n 0 38n 0 38.5n 0
+ 39n 0 39.5n 0 40n 0 40.5n 0 41n 0 41.5n 0 42n 0 42.5n 0 43n 0 43.5n 0 44n 0 44.5n 0 45n 0 45.5n 0
+ 46n 0 46.5n 0 47n 0 47.5n 0 48n 0 48.5n 0 49n 0 49.5n 0 50n 0 50.5n 0 51n 0 51.5n 0 52n 0 52.5n 0
+ 53n 0 53.5n 0 54n 0 54.5n 0 55n 0 55.5n 0 56n 0 56.5n 0 57n 0 57.5n 0 58n 0 58.5n 0 59n 0 59.5n 0
+ 60n 0 60.5n 0 61n 0 61.5n 0 62n 0 62.5n 0 63n 0 63.5n 0 64n 0 64.5n 0 65n 0 65.5n 0 66n 0 66.5n 0
+ 67n 0 67.5n 0 68n 0 68.5n 0 69n 0 69.5n 0 70n 0 70.5n 0 71n 0 71.5n 0 72n 0 72.5n 0 73n 0 73.5n 0
+ 74n 0 74.5n 0 75n 0 75.5n 0 76n 0 76.5n 0 77n 0 77.5n 0 78n 0 78.5n 0 79n 0 79.5n 0 80n 0 80.5n 0
+ 81n 0 81.5n 0 82n 0 82.5n 0 83n 0 83.5n 0 84n 0 84.5n 0 85n 0 85.5n 0 86n 0 86.5n 0 87n 0 87.5n 0
+ 88n 0 88.5n 0 89n 0 89.5n 0 90n 0 90.5n 0 91n 0 91.5n 0 92n 0 92.5n 0 93n 0 93.5n 0 94n 0 94.5n 0
+ 95n 0 95.5n 0 96n 0 96.5n 0 97n 0 97.5n 0 98n 0 98.5n 0 99n 0 99.5n 0 100n 0 300.1n 0 300.2n 0
+ 300.3n 0 300.4n 0 300.5n 0 300.6n 0 300.7n 0 300.8n 0 300.9n 0 301n 0 301.1n 0 301.2n 0 301.3n 0
+ 301.4n 0 301.5n 0 301.6n 0 301.7n 0 301.8n 0 301.9n 0 302n 0 302.1n 0 302.2n 0 302.3n 0 302.4n 0
+ 302.5n 0 302.6n 0 302.7n 0 302.8n 0 302.9n 0 303n 0 303.5n 0 304n 0 304.5n 0 305n 0 305.5n 0 306n 0
+ 306.5n 0 307n 0 307.5n 0 308n 0 308.5n 0 309n 0 309.5n 0 310n 0 310.5n 0 311n 0 311.5n 0 312n 0
+ 312.5n 0 313n 0 313.5n 0 314n 0 314.5n 0 315n 0 315.5n 0 316n 0 316.5n 0 317n 0 317.5n 0 318n 0
+ 318.5n 0 319n 0 319.5n 0 320n 0 320.5n 0 321n 0 321.5n 0 322n 0 322.5n 0 323n 0 323.5n 0 324n 0
+ 324.5n 0 325n 0 325.5n 0 326n 0 326.5n 0 327n 0 327.5n 0 328n 0 328.5n 0 329n 0 329.5n 0 330n 0
+ 330.5n 0 331n 0 331.5n 0 332n 0 332.5n 0 333n 0 333.5n 0 334n 0 334.5n 0 335n 0 335.5n 0 336n 0
+ 336.5n 0 337n 0 337.5n 0 338n 0 338.5n 0 339n 0 339.5n 0 340n 0 340.5n 0 341n 0 341.5n 0 342n 0
+ 342.5n 0 343n 0 343.5n 0 344n 0 344.5n 0 345n 0 345.5n 0 346n 0 346.5n 0 347n 0 347.5n 0 348n 0
+ 348.5n 0 349n 0 349.5n 0 350n 0 350.5n 0 351n 0 351.5n 0 352n 0 352.5n 0 353n 0 353.5n 0 354n 0
+ 354.5n 0 355n 0 355.5n 0 356n 0 356.5n 0 357n 0 357.5n 0 358n 0 358.5n 0 359n 0 359.5n 0 360n 0
+ 360.5n 0 361n 0 361.5n 0 362n 0 362.5n 0 363n 0 363.5n 0 364n 0 364.5n 0 365n 0 365.5n 0 366n 0
+ 366.5n 0 367n 0 367.5n 0 368n 0 368.5n 0 369n 0 369.5n 0 370n 0 370.5n 0 371n 0 371.5n 0 372n 0
+ 372.5n 0 373n 0 373.5n 0 374n 0 374.5n 0 375n 0 375.5n 0 376n 0 376.5n 0 377n 0 377.5n 0 378n 0
+ 378.5n 0 379n 0 379.5n 0 380n 0 380.5n 0 381n 0 381.5n 0 382n 0 382.5n 0 383n 0 383.5n 0 384n 0
+ 384.5n 0 385n 0 385.5n 0 386n 0 386.5n 0 387n 0 387.5n 0 388n 0 388.5n 0 389n 0 389.5n 0 390n 0
+ 390.5n 0 391n 0 391.5n 0 392n 0 392.5n 0 393n 0 393.5n 0 394n 0 394.5n 0 395n 0 395.5n 0 396n 0
+ 396.5n 0 397n 0 397.5n 0 398n 0 398.5n 0 399n 0 399.5n 0 400n 0)
rcomb comb 0 1k
rcomb_start comb_start 0 1k

.tran 1n 28u 0 10n
.control
save clk bitstream chop ready reset chop_phase latch ph2d y inp_source inn_source vdd_sw
run
set wr_singlescale
set wr_vecnames
wrdata outputs.txt clk bitstream chop ready reset chop_phase latch ph2d y inp_source inn_source vdd_sw
.endc
.end

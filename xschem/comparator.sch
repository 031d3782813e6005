v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=vdd_sw}
C {iopin.sym} -300 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 180 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 220 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 260 0 0 {name=p5 lab=latch}
C {ipin.sym} -300 300 0 0 {name=p6 lab=ph1d}
C {ipin.sym} -300 340 0 0 {name=p7 lab=ph1d_b}
C {ipin.sym} -300 380 0 0 {name=p8 lab=ph2d}
C {ipin.sym} -300 420 0 0 {name=p9 lab=chop}
C {ipin.sym} -300 460 0 0 {name=p10 lab=ready}
C {ipin.sym} -300 500 0 0 {name=p11 lab=reset}
C {ipin.sym} -300 540 0 0 {name=p12 lab=pd}
C {opin.sym} -300 580 0 0 {name=p13 lab=y}
C {opin.sym} -300 620 0 0 {name=p14 lab=y_b}
C {opin.sym} -300 660 0 0 {name=p15 lab=bitstream}
C {opin.sym} -300 700 0 0 {name=p16 lab=chop_out}
T {strongarm latch} 300 -80 0 0 0.4 0.4 {}
T {comparator_decision at tt: 0.18 uA from vdd_sw at 1 MHz; decision 0.85 ns for 1 mV and 0.98 ns for 50 uV.} 300 -40 0 0 0.2 0.2 {}
T {While latch is low the tail sits at 0.43 V and every other node at vdd_sw. Kickback onto inp and inn} 300 -20 0 0 0.2 0.2 {}
T {through 1 kOhm: 21 mV common mode, 7 mV differential.} 300 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 200 0 1 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 340 0 1 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 480 0 1 {name=M1 l=0.3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 340 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 480 0 0 {name=M2 l=0.3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 620 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 860 230 860 280 {}
N 860 280 860 310 {}
N 1140 230 1140 260 {}
N 1140 260 1140 310 {}
N 860 370 860 410 {}
N 860 410 860 450 {}
N 1140 370 1140 410 {}
N 1140 410 1140 450 {}
N 860 510 860 550 {}
N 860 550 1000 550 {}
N 1000 550 1140 550 {}
N 1140 550 1140 510 {}
N 1000 590 1000 550 {}
N 900 200 920 200 {}
N 920 200 920 260 {}
N 920 260 920 340 {}
N 920 340 900 340 {}
N 1100 200 1080 200 {}
N 1080 200 1080 280 {}
N 1080 280 1080 340 {}
N 1080 340 1100 340 {}
N 1140 260 920 260 {}
N 860 280 1080 280 {}
N 860 170 860 100 {}
N 1140 170 1140 100 {}
N 860 200 790 200 {}
C {lab_pin.sym} 790 200 0 0 {name=l1 sig_type=std_logic lab=vdd_sw}
N 1140 200 1210 200 {}
C {lab_pin.sym} 1210 200 0 1 {name=l2 sig_type=std_logic lab=vdd_sw}
N 860 340 790 340 {}
C {lab_pin.sym} 790 340 0 0 {name=l3 sig_type=std_logic lab=vss}
N 860 480 790 480 {}
C {lab_pin.sym} 790 480 0 0 {name=l4 sig_type=std_logic lab=vss}
N 1140 340 1210 340 {}
C {lab_pin.sym} 1210 340 0 1 {name=l5 sig_type=std_logic lab=vss}
N 1140 480 1210 480 {}
C {lab_pin.sym} 1210 480 0 1 {name=l6 sig_type=std_logic lab=vss}
N 900 480 950 480 {}
C {lab_pin.sym} 950 480 0 1 {name=l7 sig_type=std_logic lab=inp}
N 1100 480 1050 480 {}
C {lab_pin.sym} 1050 480 0 0 {name=l8 sig_type=std_logic lab=inn}
N 1000 650 1000 720 {}
N 1000 620 1040 620 {}
N 1040 620 1040 720 {}
N 960 620 920 620 {}
C {lab_pin.sym} 920 620 0 0 {name=l9 sig_type=std_logic lab=latch}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 200 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 1 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 200 0 1 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 230 620 280 {}
N 620 280 860 280 {}
N 380 230 380 410 {}
N 380 410 860 410 {}
N 1380 230 1380 260 {}
N 1380 260 1140 260 {}
N 1620 230 1620 410 {}
N 1620 410 1140 410 {}
N 620 170 620 100 {}
N 380 170 380 100 {}
N 1380 170 1380 100 {}
N 1620 170 1620 100 {}
N 620 200 690 200 {}
C {lab_pin.sym} 690 200 0 1 {name=l10 sig_type=std_logic lab=vdd_sw}
N 380 200 450 200 {}
C {lab_pin.sym} 450 200 0 1 {name=l11 sig_type=std_logic lab=vdd_sw}
N 1380 200 1310 200 {}
C {lab_pin.sym} 1310 200 0 0 {name=l12 sig_type=std_logic lab=vdd_sw}
N 1620 200 1550 200 {}
C {lab_pin.sym} 1550 200 0 0 {name=l13 sig_type=std_logic lab=vdd_sw}
N 340 200 340 150 {}
N 340 150 580 150 {}
N 580 150 580 200 {}
C {lab_pin.sym} 340 150 0 0 {name=l14 sig_type=std_logic lab=latch}
N 1420 200 1420 150 {}
N 1420 150 1660 150 {}
N 1660 150 1660 200 {}
C {lab_pin.sym} 1660 150 0 1 {name=l15 sig_type=std_logic lab=latch}
C {lab_pin.sym} 620 280 0 0 {name=l16 sig_type=std_logic lab=op}
C {lab_pin.sym} 1380 260 0 1 {name=l17 sig_type=std_logic lab=on}
T {precharge op} 560 240 0 0 0.2 0.2 {}
T {precharge on} 1330 300 0 0 0.2 0.2 {}
T {clear xp} 320 240 0 0 0.2 0.2 {}
T {clear xn} 1590 300 0 0 0.2 0.2 {}
T {regeneration} 640 330 0 0 0.2 0.2 {}
T {regeneration} 1250 360 0 0 0.2 0.2 {}
T {input pair, 0.3 um for offset} 520 520 0 0 0.2 0.2 {}
T {input pair, 0.3 um for offset} 1250 500 0 0 0.2 0.2 {}
T {tail, on while latch is high} 1100 600 0 0 0.2 0.2 {}
T {M5 and M6 regenerate} 640 190 0 0 0.2 0.2 {}
T {buffers and sr latch} 1800 -80 0 0 0.4 0.4 {}
T {Each output of the latch drives one equal inverter, so both see the same load whatever the nor pair holds.} 1800 -40 0 0 0.2 0.2 {}
T {comparator_decision at tt: y and y_b edges take 0.23 to 0.29 ns into 30 fF; both buffers are low while latch is low,} 1800 -20 0 0 0.2 0.2 {}
T {so the nor pair holds the decision through phase 1.} 1800 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MPSET l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 320 0 0 {name=MNSET l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 230 2020 260 {}
N 2020 260 2020 290 {}
N 1980 200 1960 200 {}
N 1960 200 1960 260 {}
N 1960 260 1960 320 {}
N 1960 320 1980 320 {}
N 2020 170 2020 100 {}
N 2020 350 2020 720 {}
N 2020 200 2100 200 {}
N 2100 200 2100 100 {}
N 2020 320 2100 320 {}
N 2100 320 2100 720 {}
T {low trip point} 2120 180 0 0 0.2 0.2 {}
T {ignores the common-mode drop} 2120 300 0 0 0.2 0.2 {}
N 1960 260 1900 260 {}
C {lab_pin.sym} 1900 260 0 0 {name=l18 sig_type=std_logic lab=op}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MPYBA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 330 0 1 {name=MPYBB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 520 0 0 {name=MNYBA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 520 0 0 {name=MNYBB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 230 2420 300 {}
N 2420 360 2420 420 {}
N 2420 420 2420 490 {}
N 2420 420 2660 420 {}
N 2660 420 2660 490 {}
N 2380 200 2340 200 {}
N 2340 200 2340 260 {}
N 2340 260 2340 520 {}
N 2340 520 2380 520 {}
N 2020 260 2340 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 200 0 1 {name=MPYA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 330 0 0 {name=MPYB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 520 0 1 {name=MNYA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 520 0 0 {name=MNYB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 230 3220 300 {}
N 3220 360 3220 420 {}
N 3220 420 3220 490 {}
N 3220 420 2980 420 {}
N 2980 420 2980 490 {}
N 3260 200 3300 200 {}
N 3300 200 3300 260 {}
N 3300 260 3300 520 {}
N 3300 520 3260 520 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 200 0 1 {name=MPRST l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 320 0 1 {name=MNRST l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3620 230 3620 260 {}
N 3620 260 3620 290 {}
N 3660 200 3680 200 {}
N 3680 200 3680 260 {}
N 3680 260 3680 320 {}
N 3680 320 3660 320 {}
N 3620 170 3620 100 {}
N 3620 350 3620 720 {}
N 3620 200 3540 200 {}
N 3540 200 3540 100 {}
N 3620 320 3540 320 {}
N 3540 320 3540 720 {}
T {low trip point} 3344 180 0 0 0.2 0.2 {}
T {ignores the common-mode drop} 3344 300 0 0 0.2 0.2 {}
N 3620 260 3300 260 {}
N 3680 260 3740 260 {}
C {lab_pin.sym} 3740 260 0 1 {name=l19 sig_type=std_logic lab=on}
N 2980 420 2980 390 {}
N 2980 390 2540 390 {}
N 2540 390 2540 330 {}
N 2540 330 2460 330 {}
N 2540 390 2540 520 {}
N 2540 520 2580 520 {}
N 2580 520 2620 520 {}
N 2660 420 2820 420 {}
N 2820 420 2820 330 {}
N 2820 330 3180 330 {}
N 2820 420 2820 520 {}
N 2820 520 2940 520 {}
N 2420 170 2420 100 {}
N 3220 170 3220 100 {}
N 2420 550 2420 720 {}
N 2660 550 2660 720 {}
N 3220 550 3220 720 {}
N 2980 550 2980 720 {}
N 2420 200 2490 200 {}
C {lab_pin.sym} 2490 200 0 1 {name=l20 sig_type=std_logic lab=vdd_sw}
N 2420 330 2350 330 {}
C {lab_pin.sym} 2350 330 0 0 {name=l21 sig_type=std_logic lab=vdd_sw}
N 3220 200 3150 200 {}
C {lab_pin.sym} 3150 200 0 0 {name=l22 sig_type=std_logic lab=vdd_sw}
N 3220 330 3260 330 {}
C {lab_pin.sym} 3260 330 0 1 {name=l23 sig_type=std_logic lab=vdd_sw}
N 2420 520 2490 520 {}
C {lab_pin.sym} 2490 520 0 1 {name=l24 sig_type=std_logic lab=vss}
N 2660 520 2730 520 {}
C {lab_pin.sym} 2730 520 0 1 {name=l25 sig_type=std_logic lab=vss}
N 3220 520 3150 520 {}
C {lab_pin.sym} 3150 520 0 0 {name=l26 sig_type=std_logic lab=vss}
N 2980 520 3050 520 {}
C {lab_pin.sym} 3050 520 0 1 {name=l27 sig_type=std_logic lab=vss}
N 2420 420 2260 420 {}
C {lab_pin.sym} 2260 420 0 0 {name=l28 sig_type=std_logic lab=y_b}
N 3220 420 3400 420 {}
C {lab_pin.sym} 3400 420 0 1 {name=l29 sig_type=std_logic lab=y}
T {series PMOS 4x, 30 fF of DAC decoding} 2520 180 0 0 0.2 0.2 {}
T {series PMOS 4x} 3042 180 0 0 0.2 0.2 {}
T {set pulls y_b low} 2340 572 0 0 0.2 0.2 {}
T {holds} 2580 572 0 0 0.2 0.2 {}
T {rst pulls y low} 3200 572 0 0 0.2 0.2 {}
T {holds} 2900 572 0 0 0.2 0.2 {}
T {decision clamps} 4100 -80 0 0 0.4 0.4 {}
T {y is low from power-down to cycle 7, so the nor pair wakes defined; it outruns} 4100 -40 0 0 0.2 0.2 {}
T {the series PMOS when reset rises with y high. y_b is low in power-down only.} 4100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 520 0 0 {name=MCLY l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 520 0 0 {name=MCLYB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4220 490 4220 420 {}
C {lab_pin.sym} 4220 420 0 1 {name=l30 sig_type=std_logic lab=y}
N 4180 520 4140 520 {}
C {lab_pin.sym} 4140 520 0 0 {name=l31 sig_type=std_logic lab=reset}
N 4220 550 4220 720 {}
N 4220 520 4300 520 {}
N 4300 520 4300 720 {}
N 4620 490 4620 420 {}
C {lab_pin.sym} 4620 420 0 1 {name=l32 sig_type=std_logic lab=y_b}
N 4580 520 4540 520 {}
C {lab_pin.sym} 4540 520 0 0 {name=l33 sig_type=std_logic lab=pd}
N 4620 550 4620 720 {}
N 4620 520 4700 520 {}
N 4700 520 4700 720 {}
T {wins over the PMOS pair} 4320 500 0 0 0.2 0.2 {}
T {low in power-down} 4720 500 0 0 0.2 0.2 {}
N 380 100 620 100 {}
N 620 100 860 100 {}
N 860 100 1140 100 {}
N 1140 100 1380 100 {}
N 1380 100 1620 100 {}
N 1620 100 2020 100 {}
N 2020 100 2100 100 {}
N 2100 100 2420 100 {}
N 2420 100 3220 100 {}
N 3220 100 3540 100 {}
N 3540 100 3620 100 {}
C {lab_pin.sym} 380 100 0 0 {name=l34 sig_type=std_logic lab=vdd_sw}
N 1000 720 1040 720 {}
N 1040 720 2020 720 {}
N 2020 720 2100 720 {}
N 2100 720 2420 720 {}
N 2420 720 2660 720 {}
N 2660 720 2980 720 {}
N 2980 720 3220 720 {}
N 3220 720 3540 720 {}
N 3540 720 3620 720 {}
N 3620 720 4220 720 {}
N 4220 720 4300 720 {}
N 4300 720 4620 720 {}
N 4620 720 4700 720 {}
C {lab_pin.sym} 1000 720 0 0 {name=l35 sig_type=std_logic lab=vss}
T {ready sampling} 300 820 0 0 0.4 0.4 {}
T {ready is taken while ph1d is high, so it reaches the register legs half a cycle after the sequencer} 300 860 0 0 0.2 0.2 {}
T {raises it on a clk edge. The keeper is weak, and the pass pair and the ready driver of powerctl overdrive it.} 300 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1160 0 0 {name=MNRDY l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1160 2 0 {name=MPRDY l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 1130 520 1100 {}
N 520 1100 720 1100 {}
N 720 1100 720 1130 {}
N 520 1190 520 1220 {}
N 520 1220 720 1220 {}
N 720 1220 720 1190 {}
N 520 1220 400 1220 {}
C {lab_pin.sym} 400 1220 0 0 {name=l36 sig_type=std_logic lab=ready}
N 480 1160 440 1160 {}
C {lab_pin.sym} 440 1160 0 0 {name=l37 sig_type=std_logic lab=ph1d}
N 760 1160 800 1160 {}
C {lab_pin.sym} 800 1160 0 1 {name=l38 sig_type=std_logic lab=ph1d_b}
N 520 1160 570 1160 {}
C {lab_pin.sym} 570 1160 0 1 {name=l39 sig_type=std_logic lab=vss}
N 720 1160 670 1160 {}
C {lab_pin.sym} 670 1160 0 0 {name=l40 sig_type=std_logic lab=vdd_sw}
T {pass while ph1d is high} 360 1270 0 0 0.2 0.2 {}
N 720 1100 960 1100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=MPRDYH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1160 0 0 {name=MNRDYH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 1070 1220 1100 {}
N 1220 1100 1220 1130 {}
N 1180 1040 1160 1040 {}
N 1160 1040 1160 1100 {}
N 1160 1100 1160 1160 {}
N 1160 1160 1180 1160 {}
N 1220 1010 1220 980 {}
N 1220 1190 1220 1680 {}
N 1220 1040 1300 1040 {}
N 1300 1040 1300 980 {}
N 1220 1160 1300 1160 {}
N 1300 1160 1300 1680 {}
T {minimum} 1320 1020 0 0 0.2 0.2 {}
T {minimum} 1320 1140 0 0 0.2 0.2 {}
N 960 1100 1160 1100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1040 0 1 {name=MPRDYK l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1160 0 1 {name=MNRDYK l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1680 1070 1680 1080 {}
N 1680 1080 1680 1130 {}
N 1720 1040 1740 1040 {}
N 1740 1040 1740 1120 {}
N 1740 1120 1740 1160 {}
N 1740 1160 1720 1160 {}
N 1680 1010 1680 980 {}
N 1680 1190 1680 1680 {}
N 1680 1040 1600 1040 {}
N 1600 1040 1600 980 {}
N 1680 1160 1600 1160 {}
N 1600 1160 1600 1680 {}
T {weak keeper, 2 um long} 1780 1020 0 0 0.2 0.2 {}
T {weak keeper, 2 um long} 1780 1140 0 0 0.2 0.2 {}
N 1220 1100 1440 1100 {}
N 1440 1100 1440 1120 {}
N 1440 1120 1740 1120 {}
N 1680 1080 1080 1080 {}
N 1080 1080 1080 1100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1380 0 0 {name=MCLRDY l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 1350 980 1100 {}
N 980 1410 980 1680 {}
N 980 1380 1060 1380 {}
N 1060 1380 1060 1680 {}
N 940 1380 900 1380 {}
C {lab_pin.sym} 900 1380 0 0 {name=l41 sig_type=std_logic lab=reset}
T {low until cycle 7} 1080 1360 0 0 0.2 0.2 {}
N 1080 1100 1080 1260 {}
N 1080 1260 1140 1260 {}
C {lab_pin.sym} 1140 1260 0 1 {name=l42 sig_type=std_logic lab=ready_held}
T {chop complement} 2000 820 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 1040 0 0 {name=MPCHOPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 1160 0 0 {name=MNCHOPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2160 1070 2160 1100 {}
N 2160 1100 2160 1130 {}
N 2120 1040 2100 1040 {}
N 2100 1040 2100 1100 {}
N 2100 1100 2100 1160 {}
N 2100 1160 2120 1160 {}
N 2160 1010 2160 980 {}
N 2160 1190 2160 1680 {}
N 2160 1040 2240 1040 {}
N 2240 1040 2240 980 {}
N 2160 1160 2240 1160 {}
N 2240 1160 2240 1680 {}
T {chop_b for the legs} 2260 1020 0 0 0.2 0.2 {}
T {minimum} 2260 1140 0 0 0.2 0.2 {}
N 2100 1100 2040 1100 {}
C {lab_pin.sym} 2040 1100 0 0 {name=l43 sig_type=std_logic lab=chop}
N 2160 1100 2280 1100 {}
C {lab_pin.sym} 2280 1100 0 1 {name=l44 sig_type=std_logic lab=chop_b}
T {output register} 2600 820 0 0 0.4 0.4 {}
T {Two static latches written while ph2d is high. y and chop do not change in that window, so both} 2600 860 0 0 0.2 0.2 {}
T {outputs change only as ph2d rises, about 20 ns after clk falls. chop has already toggled, so the register} 2600 880 0 0 0.2 0.2 {}
T {takes its complement, the polarity of phase 1. comparator_decision at tt: ph2d rises 18.1 ns after the slowest decision.} 2600 900 0 0 0.2 0.2 {}
T {outputs at tt: 478.5 ns setup and 520.9 ns hold at the receiver edge; pin edges 1.5 ns rising, 0.8 ns falling into 50 fF.} 2600 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1100 0 0 {name=MPBIT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1220 0 0 {name=MNBIT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 1100 0 1 {name=MPBITB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 1220 0 1 {name=MNBITB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2820 1130 2820 1160 {}
N 2820 1160 2820 1190 {}
N 3420 1130 3420 1180 {}
N 3420 1180 3420 1190 {}
N 2780 1100 2760 1100 {}
N 2760 1100 2760 1180 {}
N 2760 1180 2760 1220 {}
N 2760 1220 2780 1220 {}
N 3460 1100 3480 1100 {}
N 3480 1100 3480 1160 {}
N 3480 1160 3480 1220 {}
N 3480 1220 3460 1220 {}
N 2820 1160 3020 1160 {}
N 3020 1160 3480 1160 {}
N 3480 1160 3660 1160 {}
N 3420 1180 3260 1180 {}
N 3260 1180 2760 1180 {}
N 2820 1070 2820 980 {}
N 3420 1070 3420 980 {}
N 2820 1100 2890 1100 {}
C {lab_pin.sym} 2890 1100 0 1 {name=l45 sig_type=std_logic lab=vdd_sw}
N 2820 1220 2890 1220 {}
C {lab_pin.sym} 2890 1220 0 1 {name=l46 sig_type=std_logic lab=vss}
N 2820 1250 2890 1250 {}
C {lab_pin.sym} 2890 1250 0 1 {name=l47 sig_type=std_logic lab=vss}
N 3420 1100 3350 1100 {}
C {lab_pin.sym} 3350 1100 0 0 {name=l48 sig_type=std_logic lab=vdd_sw}
N 3420 1220 3350 1220 {}
C {lab_pin.sym} 3350 1220 0 0 {name=l49 sig_type=std_logic lab=vss}
N 3420 1250 3350 1250 {}
C {lab_pin.sym} 3350 1250 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1380 0 0 {name=MWBIT0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 1380 0 1 {name=MWBIT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 1480 0 1 {name=MWBITR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1620 0 0 {name=MCKBIT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3020 1350 3020 1160 {}
N 3260 1350 3260 1180 {}
N 3260 1410 3260 1450 {}
N 3020 1410 3020 1550 {}
N 3020 1550 3140 1550 {}
N 3140 1550 3260 1550 {}
N 3260 1550 3260 1510 {}
N 3140 1590 3140 1550 {}
N 3140 1650 3140 1680 {}
N 2980 1380 2940 1380 {}
C {lab_pin.sym} 2940 1380 0 0 {name=l51 sig_type=std_logic lab=y_b}
N 3300 1380 3340 1380 {}
C {lab_pin.sym} 3340 1380 0 1 {name=l52 sig_type=std_logic lab=y}
N 3300 1480 3340 1480 {}
C {lab_pin.sym} 3340 1480 0 1 {name=l53 sig_type=std_logic lab=ready_held}
N 3100 1620 3060 1620 {}
C {lab_pin.sym} 3060 1620 0 0 {name=l54 sig_type=std_logic lab=ph2d}
N 3020 1380 3090 1380 {}
C {lab_pin.sym} 3090 1380 0 1 {name=l55 sig_type=std_logic lab=vss}
N 3260 1380 3190 1380 {}
C {lab_pin.sym} 3190 1380 0 0 {name=l56 sig_type=std_logic lab=vss}
N 3260 1480 3190 1480 {}
C {lab_pin.sym} 3190 1480 0 0 {name=l57 sig_type=std_logic lab=vss}
N 3140 1620 3210 1620 {}
C {lab_pin.sym} 3210 1620 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1220 0 0 {name=MCLBIT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3660 1190 3660 1160 {}
N 3660 1250 3660 1680 {}
N 3660 1220 3740 1220 {}
N 3740 1220 3740 1680 {}
N 3620 1220 3580 1220 {}
C {lab_pin.sym} 3580 1220 0 0 {name=l59 sig_type=std_logic lab=reset}
N 3660 1160 3840 1160 {}
C {lab_pin.sym} 3840 1160 0 1 {name=l60 sig_type=std_logic lab=bitstream}
T {drives the pin, 50 fF} 2920 1080 0 0 0.2 0.2 {}
T {holds the pin low} 2920 1200 0 0 0.2 0.2 {}
T {weak, the legs win} 3214 1080 0 0 0.2 0.2 {}
T {weak} 3312 1200 0 0 0.2 0.2 {}
T {writes 0 while y_b} 2940 1432 0 0 0.2 0.2 {}
T {writes 1 while y} 3240 1432 0 0 0.2 0.2 {}
T {only once ready} 3240 1532 0 0 0.2 0.2 {}
T {ph2d, after the decision} 3240 1600 0 0 0.2 0.2 {}
T {low until cycle 7} 3760 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1100 0 0 {name=MPCHO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1220 0 0 {name=MNCHO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4840 1100 0 1 {name=MPCHOB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 1220 0 1 {name=MNCHOB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4220 1130 4220 1160 {}
N 4220 1160 4220 1190 {}
N 4820 1130 4820 1180 {}
N 4820 1180 4820 1190 {}
N 4180 1100 4160 1100 {}
N 4160 1100 4160 1180 {}
N 4160 1180 4160 1220 {}
N 4160 1220 4180 1220 {}
N 4860 1100 4880 1100 {}
N 4880 1100 4880 1160 {}
N 4880 1160 4880 1220 {}
N 4880 1220 4860 1220 {}
N 4220 1160 4420 1160 {}
N 4420 1160 4880 1160 {}
N 4880 1160 5060 1160 {}
N 4820 1180 4660 1180 {}
N 4660 1180 4160 1180 {}
N 4220 1070 4220 980 {}
N 4820 1070 4820 980 {}
N 4220 1100 4290 1100 {}
C {lab_pin.sym} 4290 1100 0 1 {name=l61 sig_type=std_logic lab=vdd_sw}
N 4220 1220 4290 1220 {}
C {lab_pin.sym} 4290 1220 0 1 {name=l62 sig_type=std_logic lab=vss}
N 4220 1250 4290 1250 {}
C {lab_pin.sym} 4290 1250 0 1 {name=l63 sig_type=std_logic lab=vss}
N 4820 1100 4750 1100 {}
C {lab_pin.sym} 4750 1100 0 0 {name=l64 sig_type=std_logic lab=vdd_sw}
N 4820 1220 4750 1220 {}
C {lab_pin.sym} 4750 1220 0 0 {name=l65 sig_type=std_logic lab=vss}
N 4820 1250 4750 1250 {}
C {lab_pin.sym} 4750 1250 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1380 0 0 {name=MWCHO0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 1380 0 1 {name=MWCHO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 1480 0 1 {name=MWCHOR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 1620 0 0 {name=MCKCHO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4420 1350 4420 1160 {}
N 4660 1350 4660 1180 {}
N 4660 1410 4660 1450 {}
N 4420 1410 4420 1550 {}
N 4420 1550 4540 1550 {}
N 4540 1550 4660 1550 {}
N 4660 1550 4660 1510 {}
N 4540 1590 4540 1550 {}
N 4540 1650 4540 1680 {}
N 4380 1380 4340 1380 {}
C {lab_pin.sym} 4340 1380 0 0 {name=l67 sig_type=std_logic lab=chop}
N 4700 1380 4740 1380 {}
C {lab_pin.sym} 4740 1380 0 1 {name=l68 sig_type=std_logic lab=chop_b}
N 4700 1480 4740 1480 {}
C {lab_pin.sym} 4740 1480 0 1 {name=l69 sig_type=std_logic lab=ready_held}
N 4500 1620 4460 1620 {}
C {lab_pin.sym} 4460 1620 0 0 {name=l70 sig_type=std_logic lab=ph2d}
N 4420 1380 4490 1380 {}
C {lab_pin.sym} 4490 1380 0 1 {name=l71 sig_type=std_logic lab=vss}
N 4660 1380 4590 1380 {}
C {lab_pin.sym} 4590 1380 0 0 {name=l72 sig_type=std_logic lab=vss}
N 4660 1480 4590 1480 {}
C {lab_pin.sym} 4590 1480 0 0 {name=l73 sig_type=std_logic lab=vss}
N 4540 1620 4610 1620 {}
C {lab_pin.sym} 4610 1620 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 1220 0 0 {name=MCLCHO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5060 1190 5060 1160 {}
N 5060 1250 5060 1680 {}
N 5060 1220 5140 1220 {}
N 5140 1220 5140 1680 {}
N 5020 1220 4980 1220 {}
C {lab_pin.sym} 4980 1220 0 0 {name=l75 sig_type=std_logic lab=reset}
N 5060 1160 5240 1160 {}
C {lab_pin.sym} 5240 1160 0 1 {name=l76 sig_type=std_logic lab=chop_out}
T {drives the pin, 50 fF} 4320 1080 0 0 0.2 0.2 {}
T {holds the pin low} 4320 1200 0 0 0.2 0.2 {}
T {weak, the legs win} 4614 1080 0 0 0.2 0.2 {}
T {weak} 4712 1200 0 0 0.2 0.2 {}
T {writes 0 while chop} 4340 1432 0 0 0.2 0.2 {}
T {writes 1 while chop_b} 4640 1432 0 0 0.2 0.2 {}
T {only once ready} 4640 1532 0 0 0.2 0.2 {}
T {ph2d, with bitstream} 4640 1600 0 0 0.2 0.2 {}
T {low until cycle 7} 5160 1200 0 0 0.2 0.2 {}
N 1220 980 1300 980 {}
N 1300 980 1600 980 {}
N 1600 980 1680 980 {}
N 1680 980 2160 980 {}
N 2160 980 2240 980 {}
N 2240 980 2820 980 {}
N 2820 980 3420 980 {}
N 3420 980 4220 980 {}
N 4220 980 4820 980 {}
C {lab_pin.sym} 1220 980 0 0 {name=l77 sig_type=std_logic lab=vdd_sw}
N 980 1680 1060 1680 {}
N 1060 1680 1220 1680 {}
N 1220 1680 1300 1680 {}
N 1300 1680 1600 1680 {}
N 1600 1680 1680 1680 {}
N 1680 1680 2160 1680 {}
N 2160 1680 2240 1680 {}
N 2240 1680 3140 1680 {}
N 3140 1680 3660 1680 {}
N 3660 1680 3740 1680 {}
N 3740 1680 4540 1680 {}
N 4540 1680 5060 1680 {}
N 5060 1680 5140 1680 {}
C {lab_pin.sym} 980 1680 0 0 {name=l78 sig_type=std_logic lab=vss}

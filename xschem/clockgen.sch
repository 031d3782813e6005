v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vdd_sw}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vss}
C {ipin.sym} -300 120 0 0 {name=p4 lab=clk}
C {ipin.sym} -300 160 0 0 {name=p5 lab=pd}
C {opin.sym} -300 200 0 0 {name=p6 lab=ph1}
C {opin.sym} -300 240 0 0 {name=p7 lab=ph2}
C {opin.sym} -300 280 0 0 {name=p8 lab=ph1d}
C {opin.sym} -300 320 0 0 {name=p9 lab=ph2d}
C {opin.sym} -300 360 0 0 {name=p10 lab=ph1d_b}
C {opin.sym} -300 400 0 0 {name=p11 lab=ph2d_b}
C {opin.sym} -300 440 0 0 {name=p12 lab=latch}
C {opin.sym} -300 480 0 0 {name=p13 lab=chop}
T {phase 1} 0 -70 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 100 -30 {lab=vdd_sw}
C {lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=vdd_sw}
N 20 30 100 30 {lab=ph1_n}
C {lab_pin.sym} 100 30 0 1 {name=l2 sig_type=std_logic lab=ph1_n}
N -20 0 -60 0 {lab=clk}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=clk}
N 20 0 100 0 {lab=vdd_sw}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vdd_sw}
T {gate clk} 230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MP1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 -30 820 -30 {lab=vdd_sw}
C {lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=vdd_sw}
N 740 30 820 30 {lab=ph1_n}
C {lab_pin.sym} 820 30 0 1 {name=l6 sig_type=std_logic lab=ph1_n}
N 700 0 660 0 {lab=ph2d_b}
C {lab_pin.sym} 660 0 0 0 {name=l7 sig_type=std_logic lab=ph2d_b}
N 740 0 820 0 {lab=vdd_sw}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=vdd_sw}
T {waits for ph2d_b high} 950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MN1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 -30 1540 -30 {lab=ph1_n}
C {lab_pin.sym} 1540 -30 0 1 {name=l9 sig_type=std_logic lab=ph1_n}
N 1460 30 1540 30 {lab=ph1_s}
C {lab_pin.sym} 1540 30 0 1 {name=l10 sig_type=std_logic lab=ph1_s}
N 1420 0 1380 0 {lab=clk}
C {lab_pin.sym} 1380 0 0 0 {name=l11 sig_type=std_logic lab=clk}
N 1460 0 1540 0 {lab=vss}
C {lab_pin.sym} 1540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {series pair} 1670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=MN1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 -30 2260 -30 {lab=ph1_s}
C {lab_pin.sym} 2260 -30 0 1 {name=l13 sig_type=std_logic lab=ph1_s}
N 2180 30 2260 30 {lab=vss}
C {lab_pin.sym} 2260 30 0 1 {name=l14 sig_type=std_logic lab=vss}
N 2140 0 2100 0 {lab=ph2d_b}
C {lab_pin.sym} 2100 0 0 0 {name=l15 sig_type=std_logic lab=ph2d_b}
N 2180 0 2260 0 {lab=vss}
C {lab_pin.sym} 2260 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {series pair} 2390 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPPH1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 170 100 170 {lab=vdd_sw}
C {lab_pin.sym} 100 170 0 1 {name=l17 sig_type=std_logic lab=vdd_sw}
N 20 230 100 230 {lab=ph1}
C {lab_pin.sym} 100 230 0 1 {name=l18 sig_type=std_logic lab=ph1}
N -20 200 -60 200 {lab=ph1_n}
C {lab_pin.sym} -60 200 0 0 {name=l19 sig_type=std_logic lab=ph1_n}
N 20 200 100 200 {lab=vdd_sw}
C {lab_pin.sym} 100 200 0 1 {name=l20 sig_type=std_logic lab=vdd_sw}
T {150 fF of switch gates} 230 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MNPH1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 170 820 170 {lab=ph1}
C {lab_pin.sym} 820 170 0 1 {name=l21 sig_type=std_logic lab=ph1}
N 740 230 820 230 {lab=vss}
C {lab_pin.sym} 820 230 0 1 {name=l22 sig_type=std_logic lab=vss}
N 700 200 660 200 {lab=ph1_n}
C {lab_pin.sym} 660 200 0 0 {name=l23 sig_type=std_logic lab=ph1_n}
N 740 200 820 200 {lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {150 fF of switch gates} 950 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=MPD1 l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 170 1540 170 {lab=vdd}
C {lab_pin.sym} 1540 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 1460 230 1540 230 {lab=dly1}
C {lab_pin.sym} 1540 230 0 1 {name=l26 sig_type=std_logic lab=dly1}
N 1420 200 1380 200 {lab=ph1}
C {lab_pin.sym} 1380 200 0 0 {name=l27 sig_type=std_logic lab=ph1}
N 1460 200 1540 200 {lab=vdd}
C {lab_pin.sym} 1540 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {slow charge sets the falling gap} 1670 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 200 0 0 {name=MND1A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 170 2260 170 {lab=dly1}
C {lab_pin.sym} 2260 170 0 1 {name=l29 sig_type=std_logic lab=dly1}
N 2180 230 2260 230 {lab=dly1_s}
C {lab_pin.sym} 2260 230 0 1 {name=l30 sig_type=std_logic lab=dly1_s}
N 2140 200 2100 200 {lab=ph1}
C {lab_pin.sym} 2100 200 0 0 {name=l31 sig_type=std_logic lab=ph1}
N 2180 200 2260 200 {lab=vss}
C {lab_pin.sym} 2260 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {stacked pair, sets the rising gap} 2390 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MND1B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 370 100 370 {lab=dly1_s}
C {lab_pin.sym} 100 370 0 1 {name=l33 sig_type=std_logic lab=dly1_s}
N 20 430 100 430 {lab=vss}
C {lab_pin.sym} 100 430 0 1 {name=l34 sig_type=std_logic lab=vss}
N -20 400 -60 400 {lab=ph1}
C {lab_pin.sym} -60 400 0 0 {name=l35 sig_type=std_logic lab=ph1}
N 20 400 100 400 {lab=vss}
C {lab_pin.sym} 100 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {stack and minimum length cut power-down leakage} 230 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MPPH1D l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 370 1540 370 {lab=vdd_sw}
C {lab_pin.sym} 1540 370 0 1 {name=l39 sig_type=std_logic lab=vdd_sw}
N 1460 430 1540 430 {lab=ph1d}
C {lab_pin.sym} 1540 430 0 1 {name=l40 sig_type=std_logic lab=ph1d}
N 1420 400 1380 400 {lab=dly1}
C {lab_pin.sym} 1380 400 0 0 {name=l41 sig_type=std_logic lab=dly1}
N 1460 400 1540 400 {lab=vdd_sw}
C {lab_pin.sym} 1540 400 0 1 {name=l42 sig_type=std_logic lab=vdd_sw}
T {250 fF of switch gates} 1670 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 400 0 0 {name=MNPH1D l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 370 2260 370 {lab=ph1d}
C {lab_pin.sym} 2260 370 0 1 {name=l43 sig_type=std_logic lab=ph1d}
N 2180 430 2260 430 {lab=vss}
C {lab_pin.sym} 2260 430 0 1 {name=l44 sig_type=std_logic lab=vss}
N 2140 400 2100 400 {lab=dly1}
C {lab_pin.sym} 2100 400 0 0 {name=l45 sig_type=std_logic lab=dly1}
N 2180 400 2260 400 {lab=vss}
C {lab_pin.sym} 2260 400 0 1 {name=l46 sig_type=std_logic lab=vss}
T {also holds ph1d low in power-down} 2390 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPPH1DB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 570 100 570 {lab=vdd}
C {lab_pin.sym} 100 570 0 1 {name=l47 sig_type=std_logic lab=vdd}
N 20 630 100 630 {lab=ph1d_b}
C {lab_pin.sym} 100 630 0 1 {name=l48 sig_type=std_logic lab=ph1d_b}
N -20 600 -60 600 {lab=ph1d}
C {lab_pin.sym} -60 600 0 0 {name=l49 sig_type=std_logic lab=ph1d}
N 20 600 100 600 {lab=vdd}
C {lab_pin.sym} 100 600 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {always on, 250 fF} 230 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MNPH1DB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 570 820 570 {lab=ph1d_b}
C {lab_pin.sym} 820 570 0 1 {name=l51 sig_type=std_logic lab=ph1d_b}
N 740 630 820 630 {lab=vss}
C {lab_pin.sym} 820 630 0 1 {name=l52 sig_type=std_logic lab=vss}
N 700 600 660 600 {lab=ph1d}
C {lab_pin.sym} 660 600 0 0 {name=l53 sig_type=std_logic lab=ph1d}
N 740 600 820 600 {lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l54 sig_type=std_logic lab=vss}
T {always on, minimum length for leakage} 950 590 0 0 0.2 0.2 {}
T {comparator clock} 0 890 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPLA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 930 100 930 {lab=vdd_sw}
C {lab_pin.sym} 100 930 0 1 {name=l55 sig_type=std_logic lab=vdd_sw}
N 20 990 100 990 {lab=latch_s}
C {lab_pin.sym} 100 990 0 1 {name=l56 sig_type=std_logic lab=latch_s}
N -20 960 -60 960 {lab=clk}
C {lab_pin.sym} -60 960 0 0 {name=l57 sig_type=std_logic lab=clk}
N 20 960 100 960 {lab=vdd_sw}
C {lab_pin.sym} 100 960 0 1 {name=l58 sig_type=std_logic lab=vdd_sw}
T {series PMOS 4x} 230 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=MPLB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 930 820 930 {lab=latch_s}
C {lab_pin.sym} 820 930 0 1 {name=l59 sig_type=std_logic lab=latch_s}
N 740 990 820 990 {lab=latch}
C {lab_pin.sym} 820 990 0 1 {name=l60 sig_type=std_logic lab=latch}
N 700 960 660 960 {lab=ph1}
C {lab_pin.sym} 660 960 0 0 {name=l61 sig_type=std_logic lab=ph1}
N 740 960 820 960 {lab=vdd_sw}
C {lab_pin.sym} 820 960 0 1 {name=l62 sig_type=std_logic lab=vdd_sw}
T {rises after ph1 falls} 950 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 960 0 0 {name=MNLA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 930 1540 930 {lab=latch}
C {lab_pin.sym} 1540 930 0 1 {name=l63 sig_type=std_logic lab=latch}
N 1460 990 1540 990 {lab=vss}
C {lab_pin.sym} 1540 990 0 1 {name=l64 sig_type=std_logic lab=vss}
N 1420 960 1380 960 {lab=clk}
C {lab_pin.sym} 1380 960 0 0 {name=l65 sig_type=std_logic lab=clk}
N 1460 960 1540 960 {lab=vss}
C {lab_pin.sym} 1540 960 0 1 {name=l66 sig_type=std_logic lab=vss}
T {falls with clk} 1670 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 960 0 0 {name=MNLB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 930 2260 930 {lab=latch}
C {lab_pin.sym} 2260 930 0 1 {name=l67 sig_type=std_logic lab=latch}
N 2180 990 2260 990 {lab=vss}
C {lab_pin.sym} 2260 990 0 1 {name=l68 sig_type=std_logic lab=vss}
N 2140 960 2100 960 {lab=ph1}
C {lab_pin.sym} 2100 960 0 0 {name=l69 sig_type=std_logic lab=ph1}
N 2180 960 2260 960 {lab=vss}
C {lab_pin.sym} 2260 960 0 1 {name=l70 sig_type=std_logic lab=vss}
T {light load} 2390 950 0 0 0.2 0.2 {}
T {phase 2} 0 1250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MP2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1290 100 1290 {lab=vdd_sw}
C {lab_pin.sym} 100 1290 0 1 {name=l71 sig_type=std_logic lab=vdd_sw}
N 20 1350 100 1350 {lab=ph2_n}
C {lab_pin.sym} 100 1350 0 1 {name=l72 sig_type=std_logic lab=ph2_n}
N -20 1320 -60 1320 {lab=latch}
C {lab_pin.sym} -60 1320 0 0 {name=l73 sig_type=std_logic lab=latch}
N 20 1320 100 1320 {lab=vdd_sw}
C {lab_pin.sym} 100 1320 0 1 {name=l74 sig_type=std_logic lab=vdd_sw}
T {gate latch} 230 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1320 0 0 {name=MP2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 1290 820 1290 {lab=vdd_sw}
C {lab_pin.sym} 820 1290 0 1 {name=l75 sig_type=std_logic lab=vdd_sw}
N 740 1350 820 1350 {lab=ph2_n}
C {lab_pin.sym} 820 1350 0 1 {name=l76 sig_type=std_logic lab=ph2_n}
N 700 1320 660 1320 {lab=ph1d_b}
C {lab_pin.sym} 660 1320 0 0 {name=l77 sig_type=std_logic lab=ph1d_b}
N 740 1320 820 1320 {lab=vdd_sw}
C {lab_pin.sym} 820 1320 0 1 {name=l78 sig_type=std_logic lab=vdd_sw}
T {waits for ph1d_b high} 950 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1320 0 0 {name=MN2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 1290 1540 1290 {lab=ph2_n}
C {lab_pin.sym} 1540 1290 0 1 {name=l79 sig_type=std_logic lab=ph2_n}
N 1460 1350 1540 1350 {lab=ph2_s}
C {lab_pin.sym} 1540 1350 0 1 {name=l80 sig_type=std_logic lab=ph2_s}
N 1420 1320 1380 1320 {lab=latch}
C {lab_pin.sym} 1380 1320 0 0 {name=l81 sig_type=std_logic lab=latch}
N 1460 1320 1540 1320 {lab=vss}
C {lab_pin.sym} 1540 1320 0 1 {name=l82 sig_type=std_logic lab=vss}
T {series pair} 1670 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1320 0 0 {name=MN2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1290 2260 1290 {lab=ph2_s}
C {lab_pin.sym} 2260 1290 0 1 {name=l83 sig_type=std_logic lab=ph2_s}
N 2180 1350 2260 1350 {lab=vss}
C {lab_pin.sym} 2260 1350 0 1 {name=l84 sig_type=std_logic lab=vss}
N 2140 1320 2100 1320 {lab=ph1d_b}
C {lab_pin.sym} 2100 1320 0 0 {name=l85 sig_type=std_logic lab=ph1d_b}
N 2180 1320 2260 1320 {lab=vss}
C {lab_pin.sym} 2260 1320 0 1 {name=l86 sig_type=std_logic lab=vss}
T {series pair} 2390 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1520 0 0 {name=MPPH2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1490 100 1490 {lab=vdd_sw}
C {lab_pin.sym} 100 1490 0 1 {name=l87 sig_type=std_logic lab=vdd_sw}
N 20 1550 100 1550 {lab=ph2}
C {lab_pin.sym} 100 1550 0 1 {name=l88 sig_type=std_logic lab=ph2}
N -20 1520 -60 1520 {lab=ph2_n}
C {lab_pin.sym} -60 1520 0 0 {name=l89 sig_type=std_logic lab=ph2_n}
N 20 1520 100 1520 {lab=vdd_sw}
C {lab_pin.sym} 100 1520 0 1 {name=l90 sig_type=std_logic lab=vdd_sw}
T {150 fF of switch gates} 230 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1520 0 0 {name=MNPH2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 1490 820 1490 {lab=ph2}
C {lab_pin.sym} 820 1490 0 1 {name=l91 sig_type=std_logic lab=ph2}
N 740 1550 820 1550 {lab=vss}
C {lab_pin.sym} 820 1550 0 1 {name=l92 sig_type=std_logic lab=vss}
N 700 1520 660 1520 {lab=ph2_n}
C {lab_pin.sym} 660 1520 0 0 {name=l93 sig_type=std_logic lab=ph2_n}
N 740 1520 820 1520 {lab=vss}
C {lab_pin.sym} 820 1520 0 1 {name=l94 sig_type=std_logic lab=vss}
T {150 fF of switch gates} 950 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1520 0 0 {name=MPD2 l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 1490 1540 1490 {lab=vdd}
C {lab_pin.sym} 1540 1490 0 1 {name=l95 sig_type=std_logic lab=vdd}
N 1460 1550 1540 1550 {lab=dly2}
C {lab_pin.sym} 1540 1550 0 1 {name=l96 sig_type=std_logic lab=dly2}
N 1420 1520 1380 1520 {lab=ph2}
C {lab_pin.sym} 1380 1520 0 0 {name=l97 sig_type=std_logic lab=ph2}
N 1460 1520 1540 1520 {lab=vdd}
C {lab_pin.sym} 1540 1520 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {slow charge sets the falling gap} 1670 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1520 0 0 {name=MND2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1490 2260 1490 {lab=dly2}
C {lab_pin.sym} 2260 1490 0 1 {name=l99 sig_type=std_logic lab=dly2}
N 2180 1550 2260 1550 {lab=dly2_s}
C {lab_pin.sym} 2260 1550 0 1 {name=l100 sig_type=std_logic lab=dly2_s}
N 2140 1520 2100 1520 {lab=ph2}
C {lab_pin.sym} 2100 1520 0 0 {name=l101 sig_type=std_logic lab=ph2}
N 2180 1520 2260 1520 {lab=vss}
C {lab_pin.sym} 2260 1520 0 1 {name=l102 sig_type=std_logic lab=vss}
T {stacked pair, sets the rising gap} 2390 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1720 0 0 {name=MND2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1690 100 1690 {lab=dly2_s}
C {lab_pin.sym} 100 1690 0 1 {name=l103 sig_type=std_logic lab=dly2_s}
N 20 1750 100 1750 {lab=vss}
C {lab_pin.sym} 100 1750 0 1 {name=l104 sig_type=std_logic lab=vss}
N -20 1720 -60 1720 {lab=ph2}
C {lab_pin.sym} -60 1720 0 0 {name=l105 sig_type=std_logic lab=ph2}
N 20 1720 100 1720 {lab=vss}
C {lab_pin.sym} 100 1720 0 1 {name=l106 sig_type=std_logic lab=vss}
T {stack and minimum length cut power-down leakage} 230 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1720 0 0 {name=MPPH2D l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 1690 1540 1690 {lab=vdd_sw}
C {lab_pin.sym} 1540 1690 0 1 {name=l109 sig_type=std_logic lab=vdd_sw}
N 1460 1750 1540 1750 {lab=ph2d}
C {lab_pin.sym} 1540 1750 0 1 {name=l110 sig_type=std_logic lab=ph2d}
N 1420 1720 1380 1720 {lab=dly2}
C {lab_pin.sym} 1380 1720 0 0 {name=l111 sig_type=std_logic lab=dly2}
N 1460 1720 1540 1720 {lab=vdd_sw}
C {lab_pin.sym} 1540 1720 0 1 {name=l112 sig_type=std_logic lab=vdd_sw}
T {250 fF of switch gates} 1670 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1720 0 0 {name=MNPH2D l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1690 2260 1690 {lab=ph2d}
C {lab_pin.sym} 2260 1690 0 1 {name=l113 sig_type=std_logic lab=ph2d}
N 2180 1750 2260 1750 {lab=vss}
C {lab_pin.sym} 2260 1750 0 1 {name=l114 sig_type=std_logic lab=vss}
N 2140 1720 2100 1720 {lab=dly2}
C {lab_pin.sym} 2100 1720 0 0 {name=l115 sig_type=std_logic lab=dly2}
N 2180 1720 2260 1720 {lab=vss}
C {lab_pin.sym} 2260 1720 0 1 {name=l116 sig_type=std_logic lab=vss}
T {also holds ph2d low in power-down} 2390 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MPPH2DB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1890 100 1890 {lab=vdd}
C {lab_pin.sym} 100 1890 0 1 {name=l117 sig_type=std_logic lab=vdd}
N 20 1950 100 1950 {lab=ph2d_b}
C {lab_pin.sym} 100 1950 0 1 {name=l118 sig_type=std_logic lab=ph2d_b}
N -20 1920 -60 1920 {lab=ph2d}
C {lab_pin.sym} -60 1920 0 0 {name=l119 sig_type=std_logic lab=ph2d}
N 20 1920 100 1920 {lab=vdd}
C {lab_pin.sym} 100 1920 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {always on, 250 fF} 230 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1920 0 0 {name=MNPH2DB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 1890 820 1890 {lab=ph2d_b}
C {lab_pin.sym} 820 1890 0 1 {name=l121 sig_type=std_logic lab=ph2d_b}
N 740 1950 820 1950 {lab=vss}
C {lab_pin.sym} 820 1950 0 1 {name=l122 sig_type=std_logic lab=vss}
N 700 1920 660 1920 {lab=ph2d}
C {lab_pin.sym} 660 1920 0 0 {name=l123 sig_type=std_logic lab=ph2d}
N 740 1920 820 1920 {lab=vss}
C {lab_pin.sym} 820 1920 0 1 {name=l124 sig_type=std_logic lab=vss}
T {always on, minimum length for leakage} 950 1910 0 0 0.2 0.2 {}
T {chopper divider} 0 2210 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2280 0 0 {name=MPT1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 2250 100 2250 {lab=vdd_sw}
C {lab_pin.sym} 100 2250 0 1 {name=l125 sig_type=std_logic lab=vdd_sw}
N 20 2310 100 2310 {lab=t1_s}
C {lab_pin.sym} 100 2310 0 1 {name=l126 sig_type=std_logic lab=t1_s}
N -20 2280 -60 2280 {lab=chop}
C {lab_pin.sym} -60 2280 0 0 {name=l127 sig_type=std_logic lab=chop}
N 20 2280 100 2280 {lab=vdd_sw}
C {lab_pin.sym} 100 2280 0 1 {name=l128 sig_type=std_logic lab=vdd_sw}
T {input stage} 230 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2280 0 0 {name=MPT1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 2250 820 2250 {lab=t1_s}
C {lab_pin.sym} 820 2250 0 1 {name=l129 sig_type=std_logic lab=t1_s}
N 740 2310 820 2310 {lab=t1}
C {lab_pin.sym} 820 2310 0 1 {name=l130 sig_type=std_logic lab=t1}
N 700 2280 660 2280 {lab=clk}
C {lab_pin.sym} 660 2280 0 0 {name=l131 sig_type=std_logic lab=clk}
N 740 2280 820 2280 {lab=vdd_sw}
C {lab_pin.sym} 820 2280 0 1 {name=l132 sig_type=std_logic lab=vdd_sw}
T {open while clk low} 950 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2280 0 0 {name=MNT1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 2250 1540 2250 {lab=t1}
C {lab_pin.sym} 1540 2250 0 1 {name=l133 sig_type=std_logic lab=t1}
N 1460 2310 1540 2310 {lab=vss}
C {lab_pin.sym} 1540 2310 0 1 {name=l134 sig_type=std_logic lab=vss}
N 1420 2280 1380 2280 {lab=chop}
C {lab_pin.sym} 1380 2280 0 0 {name=l135 sig_type=std_logic lab=chop}
N 1460 2280 1540 2280 {lab=vss}
C {lab_pin.sym} 1540 2280 0 1 {name=l136 sig_type=std_logic lab=vss}
T {slow, so t2 is fully low before t1 falls} 1670 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2280 0 0 {name=MPT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 2250 2260 2250 {lab=vdd_sw}
C {lab_pin.sym} 2260 2250 0 1 {name=l137 sig_type=std_logic lab=vdd_sw}
N 2180 2310 2260 2310 {lab=t2}
C {lab_pin.sym} 2260 2310 0 1 {name=l138 sig_type=std_logic lab=t2}
N 2140 2280 2100 2280 {lab=clk}
C {lab_pin.sym} 2100 2280 0 0 {name=l139 sig_type=std_logic lab=clk}
N 2180 2280 2260 2280 {lab=vdd_sw}
C {lab_pin.sym} 2260 2280 0 1 {name=l140 sig_type=std_logic lab=vdd_sw}
T {precharge while clk low} 2390 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2480 0 0 {name=MPKT2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 2450 100 2450 {lab=vdd_sw}
C {lab_pin.sym} 100 2450 0 1 {name=l141 sig_type=std_logic lab=vdd_sw}
N 20 2510 100 2510 {lab=t2}
C {lab_pin.sym} 100 2510 0 1 {name=l142 sig_type=std_logic lab=t2}
N -20 2480 -60 2480 {lab=chop}
C {lab_pin.sym} -60 2480 0 0 {name=l143 sig_type=std_logic lab=chop}
N 20 2480 100 2480 {lab=vdd_sw}
C {lab_pin.sym} 100 2480 0 1 {name=l144 sig_type=std_logic lab=vdd_sw}
T {weak keeper, t2 is dynamic for 500 ns} 230 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2480 0 0 {name=MNT2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 2450 820 2450 {lab=t2}
C {lab_pin.sym} 820 2450 0 1 {name=l145 sig_type=std_logic lab=t2}
N 740 2510 820 2510 {lab=t2_s}
C {lab_pin.sym} 820 2510 0 1 {name=l146 sig_type=std_logic lab=t2_s}
N 700 2480 660 2480 {lab=t1}
C {lab_pin.sym} 660 2480 0 0 {name=l147 sig_type=std_logic lab=t1}
N 740 2480 820 2480 {lab=vss}
C {lab_pin.sym} 820 2480 0 1 {name=l148 sig_type=std_logic lab=vss}
T {evaluate} 950 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2480 0 0 {name=MNT2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 2450 1540 2450 {lab=t2_s}
C {lab_pin.sym} 1540 2450 0 1 {name=l149 sig_type=std_logic lab=t2_s}
N 1460 2510 1540 2510 {lab=vss}
C {lab_pin.sym} 1540 2510 0 1 {name=l150 sig_type=std_logic lab=vss}
N 1420 2480 1380 2480 {lab=clk}
C {lab_pin.sym} 1380 2480 0 0 {name=l151 sig_type=std_logic lab=clk}
N 1460 2480 1540 2480 {lab=vss}
C {lab_pin.sym} 1540 2480 0 1 {name=l152 sig_type=std_logic lab=vss}
T {evaluate on clk high} 1670 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2480 0 0 {name=MPT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 2450 2260 2450 {lab=vdd_sw}
C {lab_pin.sym} 2260 2450 0 1 {name=l153 sig_type=std_logic lab=vdd_sw}
N 2180 2510 2260 2510 {lab=chop}
C {lab_pin.sym} 2260 2510 0 1 {name=l154 sig_type=std_logic lab=chop}
N 2140 2480 2100 2480 {lab=t2}
C {lab_pin.sym} 2100 2480 0 0 {name=l155 sig_type=std_logic lab=t2}
N 2180 2480 2260 2480 {lab=vdd_sw}
C {lab_pin.sym} 2260 2480 0 1 {name=l156 sig_type=std_logic lab=vdd_sw}
T {drives chop, 30 fF} 2390 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2680 0 0 {name=MNT3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 2650 100 2650 {lab=chop}
C {lab_pin.sym} 100 2650 0 1 {name=l157 sig_type=std_logic lab=chop}
N 20 2710 100 2710 {lab=t3_s}
C {lab_pin.sym} 100 2710 0 1 {name=l158 sig_type=std_logic lab=t3_s}
N -20 2680 -60 2680 {lab=clk}
C {lab_pin.sym} -60 2680 0 0 {name=l159 sig_type=std_logic lab=clk}
N 20 2680 100 2680 {lab=vss}
C {lab_pin.sym} 100 2680 0 1 {name=l160 sig_type=std_logic lab=vss}
T {series pair} 230 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2680 0 0 {name=MNT3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 2650 820 2650 {lab=t3_s}
C {lab_pin.sym} 820 2650 0 1 {name=l161 sig_type=std_logic lab=t3_s}
N 740 2710 820 2710 {lab=vss}
C {lab_pin.sym} 820 2710 0 1 {name=l162 sig_type=std_logic lab=vss}
N 700 2680 660 2680 {lab=t2}
C {lab_pin.sym} 660 2680 0 0 {name=l163 sig_type=std_logic lab=t2}
N 740 2680 820 2680 {lab=vss}
C {lab_pin.sym} 820 2680 0 1 {name=l164 sig_type=std_logic lab=vss}
T {series pair} 950 2670 0 0 0.2 0.2 {}
T {power-down clamps} 0 2970 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3040 0 0 {name=MCL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 3010 100 3010 {lab=ph1}
C {lab_pin.sym} 100 3010 0 1 {name=l165 sig_type=std_logic lab=ph1}
N 20 3070 100 3070 {lab=vss}
C {lab_pin.sym} 100 3070 0 1 {name=l166 sig_type=std_logic lab=vss}
N -20 3040 -60 3040 {lab=pd}
C {lab_pin.sym} -60 3040 0 0 {name=l167 sig_type=std_logic lab=pd}
N 20 3040 100 3040 {lab=vss}
C {lab_pin.sym} 100 3040 0 1 {name=l168 sig_type=std_logic lab=vss}
T {rail is dead, pull-down only} 230 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3040 0 0 {name=MCL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 3010 820 3010 {lab=ph2}
C {lab_pin.sym} 820 3010 0 1 {name=l169 sig_type=std_logic lab=ph2}
N 740 3070 820 3070 {lab=vss}
C {lab_pin.sym} 820 3070 0 1 {name=l170 sig_type=std_logic lab=vss}
N 700 3040 660 3040 {lab=pd}
C {lab_pin.sym} 660 3040 0 0 {name=l171 sig_type=std_logic lab=pd}
N 740 3040 820 3040 {lab=vss}
C {lab_pin.sym} 820 3040 0 1 {name=l172 sig_type=std_logic lab=vss}
T {rail is dead, pull-down only} 950 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3040 0 0 {name=MCL3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 3010 1540 3010 {lab=latch}
C {lab_pin.sym} 1540 3010 0 1 {name=l173 sig_type=std_logic lab=latch}
N 1460 3070 1540 3070 {lab=vss}
C {lab_pin.sym} 1540 3070 0 1 {name=l174 sig_type=std_logic lab=vss}
N 1420 3040 1380 3040 {lab=pd}
C {lab_pin.sym} 1380 3040 0 0 {name=l175 sig_type=std_logic lab=pd}
N 1460 3040 1540 3040 {lab=vss}
C {lab_pin.sym} 1540 3040 0 1 {name=l176 sig_type=std_logic lab=vss}
T {rail is dead, pull-down only} 1670 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 3040 0 0 {name=MCL4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 3010 2260 3010 {lab=chop}
C {lab_pin.sym} 2260 3010 0 1 {name=l177 sig_type=std_logic lab=chop}
N 2180 3070 2260 3070 {lab=vss}
C {lab_pin.sym} 2260 3070 0 1 {name=l178 sig_type=std_logic lab=vss}
N 2140 3040 2100 3040 {lab=pd}
C {lab_pin.sym} 2100 3040 0 0 {name=l179 sig_type=std_logic lab=pd}
N 2180 3040 2260 3040 {lab=vss}
C {lab_pin.sym} 2260 3040 0 1 {name=l180 sig_type=std_logic lab=vss}
T {rail is dead, pull-down only} 2390 3030 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2880 400 0 0 {name=MCD1P l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2900 370 2980 370 {lab=vdd}
C {lab_pin.sym} 2980 370 0 1 {name=l1014 sig_type=std_logic lab=vdd}
N 2860 400 2820 400 {lab=dly1}
C {lab_pin.sym} 2820 400 0 0 {name=l1015 sig_type=std_logic lab=dly1}
N 2900 400 2980 400 {lab=vdd}
C {lab_pin.sym} 2980 400 0 1 {name=l1016 sig_type=std_logic lab=vdd}
N 2900 430 2980 430 {lab=vdd}
C {lab_pin.sym} 2980 430 0 1 {name=l1017 sig_type=std_logic lab=vdd}
T {0.55 pF of gate below 0.8 V for a 3 ns gap at ff_hot, none across it in power-down; a MIM cap here stalled the time steps} 3110 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 1720 0 0 {name=MCD2P l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2900 1690 2980 1690 {lab=vdd}
C {lab_pin.sym} 2980 1690 0 1 {name=l1024 sig_type=std_logic lab=vdd}
N 2860 1720 2820 1720 {lab=dly2}
C {lab_pin.sym} 2820 1720 0 0 {name=l1025 sig_type=std_logic lab=dly2}
N 2900 1720 2980 1720 {lab=vdd}
C {lab_pin.sym} 2980 1720 0 1 {name=l1026 sig_type=std_logic lab=vdd}
N 2900 1750 2980 1750 {lab=vdd}
C {lab_pin.sym} 2980 1750 0 1 {name=l1027 sig_type=std_logic lab=vdd}
T {0.55 pF of gate below 0.8 V for a 3 ns gap at ff_hot, none across it in power-down; a MIM cap here stalled the time steps} 3110 1710 0 0 0.2 0.2 {}
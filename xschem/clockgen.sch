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
C {ipin.sym} -300 520 0 0 {name=p14 lab=reset}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 100 -30 {lab=vdd_sw}
C {lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=vdd_sw}
N 20 30 100 30 {lab=ph1_n}
C {lab_pin.sym} 100 30 0 1 {name=l2 sig_type=std_logic lab=ph1_n}
N -20 0 -60 0 {lab=clk}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=clk}
N 20 0 100 0 {lab=vdd_sw}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vdd_sw}
T {} 230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MP1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 -30 820 -30 {lab=vdd_sw}
C {lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=vdd_sw}
N 740 30 820 30 {lab=ph1_n}
C {lab_pin.sym} 820 30 0 1 {name=l6 sig_type=std_logic lab=ph1_n}
N 700 0 660 0 {lab=ph2d_b}
C {lab_pin.sym} 660 0 0 0 {name=l7 sig_type=std_logic lab=ph2d_b}
N 740 0 820 0 {lab=vdd_sw}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=vdd_sw}
T {} 950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MN1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 -30 1540 -30 {lab=ph1_n}
C {lab_pin.sym} 1540 -30 0 1 {name=l9 sig_type=std_logic lab=ph1_n}
N 1460 30 1540 30 {lab=ph1_s}
C {lab_pin.sym} 1540 30 0 1 {name=l10 sig_type=std_logic lab=ph1_s}
N 1420 0 1380 0 {lab=clk}
C {lab_pin.sym} 1380 0 0 0 {name=l11 sig_type=std_logic lab=clk}
N 1460 0 1540 0 {lab=vss}
C {lab_pin.sym} 1540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {} 1670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=MN1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 -30 2260 -30 {lab=ph1_s}
C {lab_pin.sym} 2260 -30 0 1 {name=l13 sig_type=std_logic lab=ph1_s}
N 2180 30 2260 30 {lab=vss}
C {lab_pin.sym} 2260 30 0 1 {name=l14 sig_type=std_logic lab=vss}
N 2140 0 2100 0 {lab=ph2d_b}
C {lab_pin.sym} 2100 0 0 0 {name=l15 sig_type=std_logic lab=ph2d_b}
N 2180 0 2260 0 {lab=vss}
C {lab_pin.sym} 2260 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {} 2390 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPPH1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 170 100 170 {lab=vdd_sw}
C {lab_pin.sym} 100 170 0 1 {name=l17 sig_type=std_logic lab=vdd_sw}
N 20 230 100 230 {lab=ph1}
C {lab_pin.sym} 100 230 0 1 {name=l18 sig_type=std_logic lab=ph1}
N -20 200 -60 200 {lab=ph1_n}
C {lab_pin.sym} -60 200 0 0 {name=l19 sig_type=std_logic lab=ph1_n}
N 20 200 100 200 {lab=vdd_sw}
C {lab_pin.sym} 100 200 0 1 {name=l20 sig_type=std_logic lab=vdd_sw}
T {} 230 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MNPH1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 170 820 170 {lab=ph1}
C {lab_pin.sym} 820 170 0 1 {name=l21 sig_type=std_logic lab=ph1}
N 740 230 820 230 {lab=vss}
C {lab_pin.sym} 820 230 0 1 {name=l22 sig_type=std_logic lab=vss}
N 700 200 660 200 {lab=ph1_n}
C {lab_pin.sym} 660 200 0 0 {name=l23 sig_type=std_logic lab=ph1_n}
N 740 200 820 200 {lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {} 950 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=MPD1 l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 170 1540 170 {lab=vdd}
C {lab_pin.sym} 1540 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 1460 230 1540 230 {lab=dly1}
C {lab_pin.sym} 1540 230 0 1 {name=l26 sig_type=std_logic lab=dly1}
N 1420 200 1380 200 {lab=ph1}
C {lab_pin.sym} 1380 200 0 0 {name=l27 sig_type=std_logic lab=ph1}
N 1460 200 1540 200 {lab=vdd}
C {lab_pin.sym} 1540 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {} 1670 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 200 0 0 {name=MND1A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 170 2260 170 {lab=dly1}
C {lab_pin.sym} 2260 170 0 1 {name=l29 sig_type=std_logic lab=dly1}
N 2180 230 2260 230 {lab=dly1_s}
C {lab_pin.sym} 2260 230 0 1 {name=l30 sig_type=std_logic lab=dly1_s}
N 2140 200 2100 200 {lab=ph1}
C {lab_pin.sym} 2100 200 0 0 {name=l31 sig_type=std_logic lab=ph1}
N 2180 200 2260 200 {lab=vss}
C {lab_pin.sym} 2260 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {} 2390 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MND1B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 370 100 370 {lab=dly1_s}
C {lab_pin.sym} 100 370 0 1 {name=l33 sig_type=std_logic lab=dly1_s}
N 20 430 100 430 {lab=vss}
C {lab_pin.sym} 100 430 0 1 {name=l34 sig_type=std_logic lab=vss}
N -20 400 -60 400 {lab=ph1}
C {lab_pin.sym} -60 400 0 0 {name=l35 sig_type=std_logic lab=ph1}
N 20 400 100 400 {lab=vss}
C {lab_pin.sym} 100 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {} 230 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MPPH1D l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 370 820 370 {lab=vdd_sw}
C {lab_pin.sym} 820 370 0 1 {name=l37 sig_type=std_logic lab=vdd_sw}
N 740 430 820 430 {lab=ph1d}
C {lab_pin.sym} 820 430 0 1 {name=l38 sig_type=std_logic lab=ph1d}
N 700 400 660 400 {lab=dly1}
C {lab_pin.sym} 660 400 0 0 {name=l39 sig_type=std_logic lab=dly1}
N 740 400 820 400 {lab=vdd_sw}
C {lab_pin.sym} 820 400 0 1 {name=l40 sig_type=std_logic lab=vdd_sw}
T {} 950 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=MNPH1D l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 370 1540 370 {lab=ph1d}
C {lab_pin.sym} 1540 370 0 1 {name=l41 sig_type=std_logic lab=ph1d}
N 1460 430 1540 430 {lab=vss}
C {lab_pin.sym} 1540 430 0 1 {name=l42 sig_type=std_logic lab=vss}
N 1420 400 1380 400 {lab=dly1}
C {lab_pin.sym} 1380 400 0 0 {name=l43 sig_type=std_logic lab=dly1}
N 1460 400 1540 400 {lab=vss}
C {lab_pin.sym} 1540 400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {} 1670 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 400 0 0 {name=MPPH1DB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 370 2260 370 {lab=vdd}
C {lab_pin.sym} 2260 370 0 1 {name=l45 sig_type=std_logic lab=vdd}
N 2180 430 2260 430 {lab=ph1d_b}
C {lab_pin.sym} 2260 430 0 1 {name=l46 sig_type=std_logic lab=ph1d_b}
N 2140 400 2100 400 {lab=ph1d}
C {lab_pin.sym} 2100 400 0 0 {name=l47 sig_type=std_logic lab=ph1d}
N 2180 400 2260 400 {lab=vdd}
C {lab_pin.sym} 2260 400 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {} 2390 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNPH1DB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 570 100 570 {lab=ph1d_b}
C {lab_pin.sym} 100 570 0 1 {name=l49 sig_type=std_logic lab=ph1d_b}
N 20 630 100 630 {lab=vss}
C {lab_pin.sym} 100 630 0 1 {name=l50 sig_type=std_logic lab=vss}
N -20 600 -60 600 {lab=ph1d}
C {lab_pin.sym} -60 600 0 0 {name=l51 sig_type=std_logic lab=ph1d}
N 20 600 100 600 {lab=vss}
C {lab_pin.sym} 100 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {} 230 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MPLR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 570 820 570 {lab=vdd_sw}
C {lab_pin.sym} 820 570 0 1 {name=l53 sig_type=std_logic lab=vdd_sw}
N 740 630 820 630 {lab=latch_r}
C {lab_pin.sym} 820 630 0 1 {name=l54 sig_type=std_logic lab=latch_r}
N 700 600 660 600 {lab=reset}
C {lab_pin.sym} 660 600 0 0 {name=l55 sig_type=std_logic lab=reset}
N 740 600 820 600 {lab=vdd_sw}
C {lab_pin.sym} 820 600 0 1 {name=l56 sig_type=std_logic lab=vdd_sw}
T {} 950 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MPLA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 570 1540 570 {lab=latch_r}
C {lab_pin.sym} 1540 570 0 1 {name=l57 sig_type=std_logic lab=latch_r}
N 1460 630 1540 630 {lab=latch_s}
C {lab_pin.sym} 1540 630 0 1 {name=l58 sig_type=std_logic lab=latch_s}
N 1420 600 1380 600 {lab=clk}
C {lab_pin.sym} 1380 600 0 0 {name=l59 sig_type=std_logic lab=clk}
N 1460 600 1540 600 {lab=vdd_sw}
C {lab_pin.sym} 1540 600 0 1 {name=l60 sig_type=std_logic lab=vdd_sw}
T {} 1670 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 600 0 0 {name=MPLB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 570 2260 570 {lab=latch_s}
C {lab_pin.sym} 2260 570 0 1 {name=l61 sig_type=std_logic lab=latch_s}
N 2180 630 2260 630 {lab=latch}
C {lab_pin.sym} 2260 630 0 1 {name=l62 sig_type=std_logic lab=latch}
N 2140 600 2100 600 {lab=ph1}
C {lab_pin.sym} 2100 600 0 0 {name=l63 sig_type=std_logic lab=ph1}
N 2180 600 2260 600 {lab=vdd_sw}
C {lab_pin.sym} 2260 600 0 1 {name=l64 sig_type=std_logic lab=vdd_sw}
T {} 2390 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNLA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 770 100 770 {lab=latch}
C {lab_pin.sym} 100 770 0 1 {name=l65 sig_type=std_logic lab=latch}
N 20 830 100 830 {lab=vss}
C {lab_pin.sym} 100 830 0 1 {name=l66 sig_type=std_logic lab=vss}
N -20 800 -60 800 {lab=clk}
C {lab_pin.sym} -60 800 0 0 {name=l67 sig_type=std_logic lab=clk}
N 20 800 100 800 {lab=vss}
C {lab_pin.sym} 100 800 0 1 {name=l68 sig_type=std_logic lab=vss}
T {} 230 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MNLB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 770 820 770 {lab=latch}
C {lab_pin.sym} 820 770 0 1 {name=l69 sig_type=std_logic lab=latch}
N 740 830 820 830 {lab=vss}
C {lab_pin.sym} 820 830 0 1 {name=l70 sig_type=std_logic lab=vss}
N 700 800 660 800 {lab=ph1}
C {lab_pin.sym} 660 800 0 0 {name=l71 sig_type=std_logic lab=ph1}
N 740 800 820 800 {lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l72 sig_type=std_logic lab=vss}
T {} 950 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=MNLR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 770 1540 770 {lab=latch}
C {lab_pin.sym} 1540 770 0 1 {name=l73 sig_type=std_logic lab=latch}
N 1460 830 1540 830 {lab=vss}
C {lab_pin.sym} 1540 830 0 1 {name=l74 sig_type=std_logic lab=vss}
N 1420 800 1380 800 {lab=reset}
C {lab_pin.sym} 1380 800 0 0 {name=l75 sig_type=std_logic lab=reset}
N 1460 800 1540 800 {lab=vss}
C {lab_pin.sym} 1540 800 0 1 {name=l76 sig_type=std_logic lab=vss}
T {} 1670 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 800 0 0 {name=MPCKB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 770 2260 770 {lab=vdd_sw}
C {lab_pin.sym} 2260 770 0 1 {name=l77 sig_type=std_logic lab=vdd_sw}
N 2180 830 2260 830 {lab=clk_b}
C {lab_pin.sym} 2260 830 0 1 {name=l78 sig_type=std_logic lab=clk_b}
N 2140 800 2100 800 {lab=clk}
C {lab_pin.sym} 2100 800 0 0 {name=l79 sig_type=std_logic lab=clk}
N 2180 800 2260 800 {lab=vdd_sw}
C {lab_pin.sym} 2260 800 0 1 {name=l80 sig_type=std_logic lab=vdd_sw}
T {} 2390 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNCKB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 970 100 970 {lab=clk_b}
C {lab_pin.sym} 100 970 0 1 {name=l81 sig_type=std_logic lab=clk_b}
N 20 1030 100 1030 {lab=vss}
C {lab_pin.sym} 100 1030 0 1 {name=l82 sig_type=std_logic lab=vss}
N -20 1000 -60 1000 {lab=clk}
C {lab_pin.sym} -60 1000 0 0 {name=l83 sig_type=std_logic lab=clk}
N 20 1000 100 1000 {lab=vss}
C {lab_pin.sym} 100 1000 0 1 {name=l84 sig_type=std_logic lab=vss}
T {} 230 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1000 0 0 {name=MP2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 970 820 970 {lab=vdd_sw}
C {lab_pin.sym} 820 970 0 1 {name=l85 sig_type=std_logic lab=vdd_sw}
N 740 1030 820 1030 {lab=ph2_n}
C {lab_pin.sym} 820 1030 0 1 {name=l86 sig_type=std_logic lab=ph2_n}
N 700 1000 660 1000 {lab=clk_b}
C {lab_pin.sym} 660 1000 0 0 {name=l87 sig_type=std_logic lab=clk_b}
N 740 1000 820 1000 {lab=vdd_sw}
C {lab_pin.sym} 820 1000 0 1 {name=l88 sig_type=std_logic lab=vdd_sw}
T {} 950 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1000 0 0 {name=MP2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 970 1540 970 {lab=vdd_sw}
C {lab_pin.sym} 1540 970 0 1 {name=l89 sig_type=std_logic lab=vdd_sw}
N 1460 1030 1540 1030 {lab=ph2_n}
C {lab_pin.sym} 1540 1030 0 1 {name=l90 sig_type=std_logic lab=ph2_n}
N 1420 1000 1380 1000 {lab=ph1d_b}
C {lab_pin.sym} 1380 1000 0 0 {name=l91 sig_type=std_logic lab=ph1d_b}
N 1460 1000 1540 1000 {lab=vdd_sw}
C {lab_pin.sym} 1540 1000 0 1 {name=l92 sig_type=std_logic lab=vdd_sw}
T {} 1670 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1000 0 0 {name=MN2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 970 2260 970 {lab=ph2_n}
C {lab_pin.sym} 2260 970 0 1 {name=l93 sig_type=std_logic lab=ph2_n}
N 2180 1030 2260 1030 {lab=ph2_s}
C {lab_pin.sym} 2260 1030 0 1 {name=l94 sig_type=std_logic lab=ph2_s}
N 2140 1000 2100 1000 {lab=clk_b}
C {lab_pin.sym} 2100 1000 0 0 {name=l95 sig_type=std_logic lab=clk_b}
N 2180 1000 2260 1000 {lab=vss}
C {lab_pin.sym} 2260 1000 0 1 {name=l96 sig_type=std_logic lab=vss}
T {} 2390 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1170 100 1170 {lab=ph2_s}
C {lab_pin.sym} 100 1170 0 1 {name=l97 sig_type=std_logic lab=ph2_s}
N 20 1230 100 1230 {lab=vss}
C {lab_pin.sym} 100 1230 0 1 {name=l98 sig_type=std_logic lab=vss}
N -20 1200 -60 1200 {lab=ph1d_b}
C {lab_pin.sym} -60 1200 0 0 {name=l99 sig_type=std_logic lab=ph1d_b}
N 20 1200 100 1200 {lab=vss}
C {lab_pin.sym} 100 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {} 230 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MPPH2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 1170 820 1170 {lab=vdd_sw}
C {lab_pin.sym} 820 1170 0 1 {name=l101 sig_type=std_logic lab=vdd_sw}
N 740 1230 820 1230 {lab=ph2}
C {lab_pin.sym} 820 1230 0 1 {name=l102 sig_type=std_logic lab=ph2}
N 700 1200 660 1200 {lab=ph2_n}
C {lab_pin.sym} 660 1200 0 0 {name=l103 sig_type=std_logic lab=ph2_n}
N 740 1200 820 1200 {lab=vdd_sw}
C {lab_pin.sym} 820 1200 0 1 {name=l104 sig_type=std_logic lab=vdd_sw}
T {} 950 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=MNPH2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 1170 1540 1170 {lab=ph2}
C {lab_pin.sym} 1540 1170 0 1 {name=l105 sig_type=std_logic lab=ph2}
N 1460 1230 1540 1230 {lab=vss}
C {lab_pin.sym} 1540 1230 0 1 {name=l106 sig_type=std_logic lab=vss}
N 1420 1200 1380 1200 {lab=ph2_n}
C {lab_pin.sym} 1380 1200 0 0 {name=l107 sig_type=std_logic lab=ph2_n}
N 1460 1200 1540 1200 {lab=vss}
C {lab_pin.sym} 1540 1200 0 1 {name=l108 sig_type=std_logic lab=vss}
T {} 1670 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1200 0 0 {name=MPD2 l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 1170 2260 1170 {lab=vdd}
C {lab_pin.sym} 2260 1170 0 1 {name=l109 sig_type=std_logic lab=vdd}
N 2180 1230 2260 1230 {lab=dly2}
C {lab_pin.sym} 2260 1230 0 1 {name=l110 sig_type=std_logic lab=dly2}
N 2140 1200 2100 1200 {lab=ph2}
C {lab_pin.sym} 2100 1200 0 0 {name=l111 sig_type=std_logic lab=ph2}
N 2180 1200 2260 1200 {lab=vdd}
C {lab_pin.sym} 2260 1200 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {} 2390 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MND2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1370 100 1370 {lab=dly2}
C {lab_pin.sym} 100 1370 0 1 {name=l113 sig_type=std_logic lab=dly2}
N 20 1430 100 1430 {lab=dly2_s}
C {lab_pin.sym} 100 1430 0 1 {name=l114 sig_type=std_logic lab=dly2_s}
N -20 1400 -60 1400 {lab=ph2}
C {lab_pin.sym} -60 1400 0 0 {name=l115 sig_type=std_logic lab=ph2}
N 20 1400 100 1400 {lab=vss}
C {lab_pin.sym} 100 1400 0 1 {name=l116 sig_type=std_logic lab=vss}
T {} 230 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1400 0 0 {name=MND2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 1370 820 1370 {lab=dly2_s}
C {lab_pin.sym} 820 1370 0 1 {name=l117 sig_type=std_logic lab=dly2_s}
N 740 1430 820 1430 {lab=vss}
C {lab_pin.sym} 820 1430 0 1 {name=l118 sig_type=std_logic lab=vss}
N 700 1400 660 1400 {lab=ph2}
C {lab_pin.sym} 660 1400 0 0 {name=l119 sig_type=std_logic lab=ph2}
N 740 1400 820 1400 {lab=vss}
C {lab_pin.sym} 820 1400 0 1 {name=l120 sig_type=std_logic lab=vss}
T {} 950 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1400 0 0 {name=MPPH2D l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 1370 1540 1370 {lab=vdd_sw}
C {lab_pin.sym} 1540 1370 0 1 {name=l121 sig_type=std_logic lab=vdd_sw}
N 1460 1430 1540 1430 {lab=ph2d}
C {lab_pin.sym} 1540 1430 0 1 {name=l122 sig_type=std_logic lab=ph2d}
N 1420 1400 1380 1400 {lab=dly2}
C {lab_pin.sym} 1380 1400 0 0 {name=l123 sig_type=std_logic lab=dly2}
N 1460 1400 1540 1400 {lab=vdd_sw}
C {lab_pin.sym} 1540 1400 0 1 {name=l124 sig_type=std_logic lab=vdd_sw}
T {} 1670 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1400 0 0 {name=MNPH2D l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1370 2260 1370 {lab=ph2d}
C {lab_pin.sym} 2260 1370 0 1 {name=l125 sig_type=std_logic lab=ph2d}
N 2180 1430 2260 1430 {lab=vss}
C {lab_pin.sym} 2260 1430 0 1 {name=l126 sig_type=std_logic lab=vss}
N 2140 1400 2100 1400 {lab=dly2}
C {lab_pin.sym} 2100 1400 0 0 {name=l127 sig_type=std_logic lab=dly2}
N 2180 1400 2260 1400 {lab=vss}
C {lab_pin.sym} 2260 1400 0 1 {name=l128 sig_type=std_logic lab=vss}
T {} 2390 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPPH2DB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1570 100 1570 {lab=vdd}
C {lab_pin.sym} 100 1570 0 1 {name=l129 sig_type=std_logic lab=vdd}
N 20 1630 100 1630 {lab=ph2d_b}
C {lab_pin.sym} 100 1630 0 1 {name=l130 sig_type=std_logic lab=ph2d_b}
N -20 1600 -60 1600 {lab=ph2d}
C {lab_pin.sym} -60 1600 0 0 {name=l131 sig_type=std_logic lab=ph2d}
N 20 1600 100 1600 {lab=vdd}
C {lab_pin.sym} 100 1600 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {} 230 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=MNPH2DB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 1570 820 1570 {lab=ph2d_b}
C {lab_pin.sym} 820 1570 0 1 {name=l133 sig_type=std_logic lab=ph2d_b}
N 740 1630 820 1630 {lab=vss}
C {lab_pin.sym} 820 1630 0 1 {name=l134 sig_type=std_logic lab=vss}
N 700 1600 660 1600 {lab=ph2d}
C {lab_pin.sym} 660 1600 0 0 {name=l135 sig_type=std_logic lab=ph2d}
N 740 1600 820 1600 {lab=vss}
C {lab_pin.sym} 820 1600 0 1 {name=l136 sig_type=std_logic lab=vss}
T {} 950 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1600 0 0 {name=MCL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 1570 1540 1570 {lab=ph1}
C {lab_pin.sym} 1540 1570 0 1 {name=l137 sig_type=std_logic lab=ph1}
N 1460 1630 1540 1630 {lab=vss}
C {lab_pin.sym} 1540 1630 0 1 {name=l138 sig_type=std_logic lab=vss}
N 1420 1600 1380 1600 {lab=pd}
C {lab_pin.sym} 1380 1600 0 0 {name=l139 sig_type=std_logic lab=pd}
N 1460 1600 1540 1600 {lab=vss}
C {lab_pin.sym} 1540 1600 0 1 {name=l140 sig_type=std_logic lab=vss}
T {} 1670 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1600 0 0 {name=MCL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1570 2260 1570 {lab=ph2}
C {lab_pin.sym} 2260 1570 0 1 {name=l141 sig_type=std_logic lab=ph2}
N 2180 1630 2260 1630 {lab=vss}
C {lab_pin.sym} 2260 1630 0 1 {name=l142 sig_type=std_logic lab=vss}
N 2140 1600 2100 1600 {lab=pd}
C {lab_pin.sym} 2100 1600 0 0 {name=l143 sig_type=std_logic lab=pd}
N 2180 1600 2260 1600 {lab=vss}
C {lab_pin.sym} 2260 1600 0 1 {name=l144 sig_type=std_logic lab=vss}
T {} 2390 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MCD1P l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1770 100 1770 {lab=vdd}
C {lab_pin.sym} 100 1770 0 1 {name=l145 sig_type=std_logic lab=vdd}
N 20 1830 100 1830 {lab=vdd}
C {lab_pin.sym} 100 1830 0 1 {name=l146 sig_type=std_logic lab=vdd}
N -20 1800 -60 1800 {lab=dly1}
C {lab_pin.sym} -60 1800 0 0 {name=l147 sig_type=std_logic lab=dly1}
N 20 1800 100 1800 {lab=vdd}
C {lab_pin.sym} 100 1800 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {} 230 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1800 0 0 {name=MCD2P l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 1770 820 1770 {lab=vdd}
C {lab_pin.sym} 820 1770 0 1 {name=l149 sig_type=std_logic lab=vdd}
N 740 1830 820 1830 {lab=vdd}
C {lab_pin.sym} 820 1830 0 1 {name=l150 sig_type=std_logic lab=vdd}
N 700 1800 660 1800 {lab=dly2}
C {lab_pin.sym} 660 1800 0 0 {name=l151 sig_type=std_logic lab=dly2}
N 740 1800 820 1800 {lab=vdd}
C {lab_pin.sym} 820 1800 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {} 950 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1800 0 0 {name=MPNX l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 1770 1540 1770 {lab=vdd_sw}
C {lab_pin.sym} 1540 1770 0 1 {name=l153 sig_type=std_logic lab=vdd_sw}
N 1460 1830 1540 1830 {lab=chop_next}
C {lab_pin.sym} 1540 1830 0 1 {name=l154 sig_type=std_logic lab=chop_next}
N 1420 1800 1380 1800 {lab=chop_next_b}
C {lab_pin.sym} 1380 1800 0 0 {name=l155 sig_type=std_logic lab=chop_next_b}
N 1460 1800 1540 1800 {lab=vdd_sw}
C {lab_pin.sym} 1540 1800 0 1 {name=l156 sig_type=std_logic lab=vdd_sw}
T {} 1670 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1800 0 0 {name=MNNX l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1770 2260 1770 {lab=chop_next}
C {lab_pin.sym} 2260 1770 0 1 {name=l157 sig_type=std_logic lab=chop_next}
N 2180 1830 2260 1830 {lab=vss}
C {lab_pin.sym} 2260 1830 0 1 {name=l158 sig_type=std_logic lab=vss}
N 2140 1800 2100 1800 {lab=chop_next_b}
C {lab_pin.sym} 2100 1800 0 0 {name=l159 sig_type=std_logic lab=chop_next_b}
N 2180 1800 2260 1800 {lab=vss}
C {lab_pin.sym} 2260 1800 0 1 {name=l160 sig_type=std_logic lab=vss}
T {} 2390 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPNXB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1970 100 1970 {lab=vdd_sw}
C {lab_pin.sym} 100 1970 0 1 {name=l161 sig_type=std_logic lab=vdd_sw}
N 20 2030 100 2030 {lab=chop_next_b}
C {lab_pin.sym} 100 2030 0 1 {name=l162 sig_type=std_logic lab=chop_next_b}
N -20 2000 -60 2000 {lab=chop_next}
C {lab_pin.sym} -60 2000 0 0 {name=l163 sig_type=std_logic lab=chop_next}
N 20 2000 100 2000 {lab=vdd_sw}
C {lab_pin.sym} 100 2000 0 1 {name=l164 sig_type=std_logic lab=vdd_sw}
T {} 230 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2000 0 0 {name=MNNXB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 1970 820 1970 {lab=chop_next_b}
C {lab_pin.sym} 820 1970 0 1 {name=l165 sig_type=std_logic lab=chop_next_b}
N 740 2030 820 2030 {lab=vss}
C {lab_pin.sym} 820 2030 0 1 {name=l166 sig_type=std_logic lab=vss}
N 700 2000 660 2000 {lab=chop_next}
C {lab_pin.sym} 660 2000 0 0 {name=l167 sig_type=std_logic lab=chop_next}
N 740 2000 820 2000 {lab=vss}
C {lab_pin.sym} 820 2000 0 1 {name=l168 sig_type=std_logic lab=vss}
T {} 950 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2000 0 0 {name=MWNX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 1970 1540 1970 {lab=chop_next}
C {lab_pin.sym} 1540 1970 0 1 {name=l169 sig_type=std_logic lab=chop_next}
N 1460 2030 1540 2030 {lab=nx_ck}
C {lab_pin.sym} 1540 2030 0 1 {name=l170 sig_type=std_logic lab=nx_ck}
N 1420 2000 1380 2000 {lab=chop}
C {lab_pin.sym} 1380 2000 0 0 {name=l171 sig_type=std_logic lab=chop}
N 1460 2000 1540 2000 {lab=vss}
C {lab_pin.sym} 1540 2000 0 1 {name=l172 sig_type=std_logic lab=vss}
T {} 1670 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2000 0 0 {name=MWNXB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1970 2260 1970 {lab=chop_next_b}
C {lab_pin.sym} 2260 1970 0 1 {name=l173 sig_type=std_logic lab=chop_next_b}
N 2180 2030 2260 2030 {lab=nx_ck}
C {lab_pin.sym} 2260 2030 0 1 {name=l174 sig_type=std_logic lab=nx_ck}
N 2140 2000 2100 2000 {lab=chop_b}
C {lab_pin.sym} 2100 2000 0 0 {name=l175 sig_type=std_logic lab=chop_b}
N 2180 2000 2260 2000 {lab=vss}
C {lab_pin.sym} 2260 2000 0 1 {name=l176 sig_type=std_logic lab=vss}
T {} 2390 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MCKNX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 2170 100 2170 {lab=nx_ck}
C {lab_pin.sym} 100 2170 0 1 {name=l177 sig_type=std_logic lab=nx_ck}
N 20 2230 100 2230 {lab=vss}
C {lab_pin.sym} 100 2230 0 1 {name=l178 sig_type=std_logic lab=vss}
N -20 2200 -60 2200 {lab=ph1}
C {lab_pin.sym} -60 2200 0 0 {name=l179 sig_type=std_logic lab=ph1}
N 20 2200 100 2200 {lab=vss}
C {lab_pin.sym} 100 2200 0 1 {name=l180 sig_type=std_logic lab=vss}
T {} 230 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2200 0 0 {name=MCLNX l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 2170 820 2170 {lab=chop_next_b}
C {lab_pin.sym} 820 2170 0 1 {name=l181 sig_type=std_logic lab=chop_next_b}
N 740 2230 820 2230 {lab=vss}
C {lab_pin.sym} 820 2230 0 1 {name=l182 sig_type=std_logic lab=vss}
N 700 2200 660 2200 {lab=reset}
C {lab_pin.sym} 660 2200 0 0 {name=l183 sig_type=std_logic lab=reset}
N 740 2200 820 2200 {lab=vss}
C {lab_pin.sym} 820 2200 0 1 {name=l184 sig_type=std_logic lab=vss}
T {} 950 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2200 0 0 {name=MPCH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 2170 1540 2170 {lab=vdd_sw}
C {lab_pin.sym} 1540 2170 0 1 {name=l185 sig_type=std_logic lab=vdd_sw}
N 1460 2230 1540 2230 {lab=chop}
C {lab_pin.sym} 1540 2230 0 1 {name=l186 sig_type=std_logic lab=chop}
N 1420 2200 1380 2200 {lab=chop_b}
C {lab_pin.sym} 1380 2200 0 0 {name=l187 sig_type=std_logic lab=chop_b}
N 1460 2200 1540 2200 {lab=vdd_sw}
C {lab_pin.sym} 1540 2200 0 1 {name=l188 sig_type=std_logic lab=vdd_sw}
T {} 1670 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2200 0 0 {name=MNCH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 2170 2260 2170 {lab=chop}
C {lab_pin.sym} 2260 2170 0 1 {name=l189 sig_type=std_logic lab=chop}
N 2180 2230 2260 2230 {lab=vss}
C {lab_pin.sym} 2260 2230 0 1 {name=l190 sig_type=std_logic lab=vss}
N 2140 2200 2100 2200 {lab=chop_b}
C {lab_pin.sym} 2100 2200 0 0 {name=l191 sig_type=std_logic lab=chop_b}
N 2180 2200 2260 2200 {lab=vss}
C {lab_pin.sym} 2260 2200 0 1 {name=l192 sig_type=std_logic lab=vss}
T {} 2390 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPCHB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 2370 100 2370 {lab=vdd_sw}
C {lab_pin.sym} 100 2370 0 1 {name=l193 sig_type=std_logic lab=vdd_sw}
N 20 2430 100 2430 {lab=chop_b}
C {lab_pin.sym} 100 2430 0 1 {name=l194 sig_type=std_logic lab=chop_b}
N -20 2400 -60 2400 {lab=chop}
C {lab_pin.sym} -60 2400 0 0 {name=l195 sig_type=std_logic lab=chop}
N 20 2400 100 2400 {lab=vdd_sw}
C {lab_pin.sym} 100 2400 0 1 {name=l196 sig_type=std_logic lab=vdd_sw}
T {} 230 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2400 0 0 {name=MNCHB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 2370 820 2370 {lab=chop_b}
C {lab_pin.sym} 820 2370 0 1 {name=l197 sig_type=std_logic lab=chop_b}
N 740 2430 820 2430 {lab=vss}
C {lab_pin.sym} 820 2430 0 1 {name=l198 sig_type=std_logic lab=vss}
N 700 2400 660 2400 {lab=chop}
C {lab_pin.sym} 660 2400 0 0 {name=l199 sig_type=std_logic lab=chop}
N 740 2400 820 2400 {lab=vss}
C {lab_pin.sym} 820 2400 0 1 {name=l200 sig_type=std_logic lab=vss}
T {} 950 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2400 0 0 {name=MWCH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 2370 1540 2370 {lab=chop}
C {lab_pin.sym} 1540 2370 0 1 {name=l201 sig_type=std_logic lab=chop}
N 1460 2430 1540 2430 {lab=ch_ck}
C {lab_pin.sym} 1540 2430 0 1 {name=l202 sig_type=std_logic lab=ch_ck}
N 1420 2400 1380 2400 {lab=chop_next_b}
C {lab_pin.sym} 1380 2400 0 0 {name=l203 sig_type=std_logic lab=chop_next_b}
N 1460 2400 1540 2400 {lab=vss}
C {lab_pin.sym} 1540 2400 0 1 {name=l204 sig_type=std_logic lab=vss}
T {} 1670 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2400 0 0 {name=MWCHB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 2370 2260 2370 {lab=chop_b}
C {lab_pin.sym} 2260 2370 0 1 {name=l205 sig_type=std_logic lab=chop_b}
N 2180 2430 2260 2430 {lab=ch_ck}
C {lab_pin.sym} 2260 2430 0 1 {name=l206 sig_type=std_logic lab=ch_ck}
N 2140 2400 2100 2400 {lab=chop_next}
C {lab_pin.sym} 2100 2400 0 0 {name=l207 sig_type=std_logic lab=chop_next}
N 2180 2400 2260 2400 {lab=vss}
C {lab_pin.sym} 2260 2400 0 1 {name=l208 sig_type=std_logic lab=vss}
T {} 2390 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MCKCH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 2570 100 2570 {lab=ch_ck}
C {lab_pin.sym} 100 2570 0 1 {name=l209 sig_type=std_logic lab=ch_ck}
N 20 2630 100 2630 {lab=ch_ck2}
C {lab_pin.sym} 100 2630 0 1 {name=l210 sig_type=std_logic lab=ch_ck2}
N -20 2600 -60 2600 {lab=latch}
C {lab_pin.sym} -60 2600 0 0 {name=l211 sig_type=std_logic lab=latch}
N 20 2600 100 2600 {lab=vss}
C {lab_pin.sym} 100 2600 0 1 {name=l212 sig_type=std_logic lab=vss}
T {} 230 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2600 0 0 {name=MCKCH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 2570 820 2570 {lab=ch_ck2}
C {lab_pin.sym} 820 2570 0 1 {name=l213 sig_type=std_logic lab=ch_ck2}
N 740 2630 820 2630 {lab=vss}
C {lab_pin.sym} 820 2630 0 1 {name=l214 sig_type=std_logic lab=vss}
N 700 2600 660 2600 {lab=ph1d_b}
C {lab_pin.sym} 660 2600 0 0 {name=l215 sig_type=std_logic lab=ph1d_b}
N 740 2600 820 2600 {lab=vss}
C {lab_pin.sym} 820 2600 0 1 {name=l216 sig_type=std_logic lab=vss}
T {} 950 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2600 0 0 {name=MCLCH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 2570 1540 2570 {lab=chop}
C {lab_pin.sym} 1540 2570 0 1 {name=l217 sig_type=std_logic lab=chop}
N 1460 2630 1540 2630 {lab=vss}
C {lab_pin.sym} 1540 2630 0 1 {name=l218 sig_type=std_logic lab=vss}
N 1420 2600 1380 2600 {lab=reset}
C {lab_pin.sym} 1380 2600 0 0 {name=l219 sig_type=std_logic lab=reset}
N 1460 2600 1540 2600 {lab=vss}
C {lab_pin.sym} 1540 2600 0 1 {name=l220 sig_type=std_logic lab=vss}
T {} 1670 2590 0 0 0.2 0.2 {}

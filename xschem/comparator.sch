v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd_sw}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 120 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=latch}
C {ipin.sym} -300 200 0 0 {name=p6 lab=clk}
C {ipin.sym} -300 240 0 0 {name=p7 lab=chop}
C {ipin.sym} -300 280 0 0 {name=p8 lab=ready}
C {ipin.sym} -300 320 0 0 {name=p9 lab=pd}
C {opin.sym} -300 360 0 0 {name=p10 lab=y}
C {opin.sym} -300 400 0 0 {name=p11 lab=y_b}
C {opin.sym} -300 440 0 0 {name=p12 lab=bitstream}
C {opin.sym} -300 480 0 0 {name=p13 lab=chop_out}
T {strongarm latch} 0 -70 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 100 -30 {lab=tail}
C {lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
N 20 30 100 30 {lab=vss}
C {lab_pin.sym} 100 30 0 1 {name=l2 sig_type=std_logic lab=vss}
N -20 0 -60 0 {lab=latch}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=latch}
N 20 0 100 0 {lab=vss}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {tail, evaluates while latch is high} 230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M1 l=0.3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -30 820 -30 {lab=xp}
C {lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=xp}
N 740 30 820 30 {lab=tail}
C {lab_pin.sym} 820 30 0 1 {name=l6 sig_type=std_logic lab=tail}
N 700 0 660 0 {lab=inp}
C {lab_pin.sym} 660 0 0 0 {name=l7 sig_type=std_logic lab=inp}
N 740 0 820 0 {lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {input pair, 0.3 um for offset} 950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M2 l=0.3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 -30 1540 -30 {lab=xn}
C {lab_pin.sym} 1540 -30 0 1 {name=l9 sig_type=std_logic lab=xn}
N 1460 30 1540 30 {lab=tail}
C {lab_pin.sym} 1540 30 0 1 {name=l10 sig_type=std_logic lab=tail}
N 1420 0 1380 0 {lab=inn}
C {lab_pin.sym} 1380 0 0 0 {name=l11 sig_type=std_logic lab=inn}
N 1460 0 1540 0 {lab=vss}
C {lab_pin.sym} 1540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input pair, 0.3 um for offset} 1670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 -30 2260 -30 {lab=op}
C {lab_pin.sym} 2260 -30 0 1 {name=l13 sig_type=std_logic lab=op}
N 2180 30 2260 30 {lab=xp}
C {lab_pin.sym} 2260 30 0 1 {name=l14 sig_type=std_logic lab=xp}
N 2140 0 2100 0 {lab=on}
C {lab_pin.sym} 2100 0 0 0 {name=l15 sig_type=std_logic lab=on}
N 2180 0 2260 0 {lab=vss}
C {lab_pin.sym} 2260 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {regeneration} 2390 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 170 100 170 {lab=on}
C {lab_pin.sym} 100 170 0 1 {name=l17 sig_type=std_logic lab=on}
N 20 230 100 230 {lab=xn}
C {lab_pin.sym} 100 230 0 1 {name=l18 sig_type=std_logic lab=xn}
N -20 200 -60 200 {lab=op}
C {lab_pin.sym} -60 200 0 0 {name=l19 sig_type=std_logic lab=op}
N 20 200 100 200 {lab=vss}
C {lab_pin.sym} 100 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {regeneration} 230 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 170 820 170 {lab=vdd_sw}
C {lab_pin.sym} 820 170 0 1 {name=l21 sig_type=std_logic lab=vdd_sw}
N 740 230 820 230 {lab=op}
C {lab_pin.sym} 820 230 0 1 {name=l22 sig_type=std_logic lab=op}
N 700 200 660 200 {lab=on}
C {lab_pin.sym} 660 200 0 0 {name=l23 sig_type=std_logic lab=on}
N 740 200 820 200 {lab=vdd_sw}
C {lab_pin.sym} 820 200 0 1 {name=l24 sig_type=std_logic lab=vdd_sw}
T {regeneration} 950 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 170 1540 170 {lab=vdd_sw}
C {lab_pin.sym} 1540 170 0 1 {name=l25 sig_type=std_logic lab=vdd_sw}
N 1460 230 1540 230 {lab=on}
C {lab_pin.sym} 1540 230 0 1 {name=l26 sig_type=std_logic lab=on}
N 1420 200 1380 200 {lab=op}
C {lab_pin.sym} 1380 200 0 0 {name=l27 sig_type=std_logic lab=op}
N 1460 200 1540 200 {lab=vdd_sw}
C {lab_pin.sym} 1540 200 0 1 {name=l28 sig_type=std_logic lab=vdd_sw}
T {regeneration} 1670 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 200 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 170 2260 170 {lab=vdd_sw}
C {lab_pin.sym} 2260 170 0 1 {name=l29 sig_type=std_logic lab=vdd_sw}
N 2180 230 2260 230 {lab=op}
C {lab_pin.sym} 2260 230 0 1 {name=l30 sig_type=std_logic lab=op}
N 2140 200 2100 200 {lab=latch}
C {lab_pin.sym} 2100 200 0 0 {name=l31 sig_type=std_logic lab=latch}
N 2180 200 2260 200 {lab=vdd_sw}
C {lab_pin.sym} 2260 200 0 1 {name=l32 sig_type=std_logic lab=vdd_sw}
T {precharge in phase 1} 2390 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 370 100 370 {lab=vdd_sw}
C {lab_pin.sym} 100 370 0 1 {name=l33 sig_type=std_logic lab=vdd_sw}
N 20 430 100 430 {lab=on}
C {lab_pin.sym} 100 430 0 1 {name=l34 sig_type=std_logic lab=on}
N -20 400 -60 400 {lab=latch}
C {lab_pin.sym} -60 400 0 0 {name=l35 sig_type=std_logic lab=latch}
N 20 400 100 400 {lab=vdd_sw}
C {lab_pin.sym} 100 400 0 1 {name=l36 sig_type=std_logic lab=vdd_sw}
T {precharge in phase 1} 230 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 370 820 370 {lab=vdd_sw}
C {lab_pin.sym} 820 370 0 1 {name=l37 sig_type=std_logic lab=vdd_sw}
N 740 430 820 430 {lab=xp}
C {lab_pin.sym} 820 430 0 1 {name=l38 sig_type=std_logic lab=xp}
N 700 400 660 400 {lab=latch}
C {lab_pin.sym} 660 400 0 0 {name=l39 sig_type=std_logic lab=latch}
N 740 400 820 400 {lab=vdd_sw}
C {lab_pin.sym} 820 400 0 1 {name=l40 sig_type=std_logic lab=vdd_sw}
T {clears the last decision} 950 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 370 1540 370 {lab=vdd_sw}
C {lab_pin.sym} 1540 370 0 1 {name=l41 sig_type=std_logic lab=vdd_sw}
N 1460 430 1540 430 {lab=xn}
C {lab_pin.sym} 1540 430 0 1 {name=l42 sig_type=std_logic lab=xn}
N 1420 400 1380 400 {lab=latch}
C {lab_pin.sym} 1380 400 0 0 {name=l43 sig_type=std_logic lab=latch}
N 1460 400 1540 400 {lab=vdd_sw}
C {lab_pin.sym} 1540 400 0 1 {name=l44 sig_type=std_logic lab=vdd_sw}
T {clears the last decision} 1670 390 0 0 0.2 0.2 {}
T {output buffers} 0 690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=MPSET l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 730 100 730 {lab=vdd_sw}
C {lab_pin.sym} 100 730 0 1 {name=l45 sig_type=std_logic lab=vdd_sw}
N 20 790 100 790 {lab=set}
C {lab_pin.sym} 100 790 0 1 {name=l46 sig_type=std_logic lab=set}
N -20 760 -60 760 {lab=op}
C {lab_pin.sym} -60 760 0 0 {name=l47 sig_type=std_logic lab=op}
N 20 760 100 760 {lab=vdd_sw}
C {lab_pin.sym} 100 760 0 1 {name=l48 sig_type=std_logic lab=vdd_sw}
T {low trip point, ignores the common-mode drop} 230 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 760 0 0 {name=MNSET l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 730 820 730 {lab=set}
C {lab_pin.sym} 820 730 0 1 {name=l49 sig_type=std_logic lab=set}
N 740 790 820 790 {lab=vss}
C {lab_pin.sym} 820 790 0 1 {name=l50 sig_type=std_logic lab=vss}
N 700 760 660 760 {lab=op}
C {lab_pin.sym} 660 760 0 0 {name=l51 sig_type=std_logic lab=op}
N 740 760 820 760 {lab=vss}
C {lab_pin.sym} 820 760 0 1 {name=l52 sig_type=std_logic lab=vss}
T {low trip point} 950 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 760 0 0 {name=MPRST l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 730 1540 730 {lab=vdd_sw}
C {lab_pin.sym} 1540 730 0 1 {name=l53 sig_type=std_logic lab=vdd_sw}
N 1460 790 1540 790 {lab=rst}
C {lab_pin.sym} 1540 790 0 1 {name=l54 sig_type=std_logic lab=rst}
N 1420 760 1380 760 {lab=on}
C {lab_pin.sym} 1380 760 0 0 {name=l55 sig_type=std_logic lab=on}
N 1460 760 1540 760 {lab=vdd_sw}
C {lab_pin.sym} 1540 760 0 1 {name=l56 sig_type=std_logic lab=vdd_sw}
T {low trip point, ignores the common-mode drop} 1670 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 760 0 0 {name=MNRST l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 730 2260 730 {lab=rst}
C {lab_pin.sym} 2260 730 0 1 {name=l57 sig_type=std_logic lab=rst}
N 2180 790 2260 790 {lab=vss}
C {lab_pin.sym} 2260 790 0 1 {name=l58 sig_type=std_logic lab=vss}
N 2140 760 2100 760 {lab=on}
C {lab_pin.sym} 2100 760 0 0 {name=l59 sig_type=std_logic lab=on}
N 2180 760 2260 760 {lab=vss}
C {lab_pin.sym} 2260 760 0 1 {name=l60 sig_type=std_logic lab=vss}
T {low trip point} 2390 750 0 0 0.2 0.2 {}
T {sr latch} 0 1050 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MPYBA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1090 100 1090 {lab=vdd_sw}
C {lab_pin.sym} 100 1090 0 1 {name=l61 sig_type=std_logic lab=vdd_sw}
N 20 1150 100 1150 {lab=yb_s}
C {lab_pin.sym} 100 1150 0 1 {name=l62 sig_type=std_logic lab=yb_s}
N -20 1120 -60 1120 {lab=set}
C {lab_pin.sym} -60 1120 0 0 {name=l63 sig_type=std_logic lab=set}
N 20 1120 100 1120 {lab=vdd_sw}
C {lab_pin.sym} 100 1120 0 1 {name=l64 sig_type=std_logic lab=vdd_sw}
T {series PMOS 4x, 30 fF of DAC decoding} 230 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1120 0 0 {name=MPYBB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 1090 820 1090 {lab=yb_s}
C {lab_pin.sym} 820 1090 0 1 {name=l65 sig_type=std_logic lab=yb_s}
N 740 1150 820 1150 {lab=y_b}
C {lab_pin.sym} 820 1150 0 1 {name=l66 sig_type=std_logic lab=y_b}
N 700 1120 660 1120 {lab=y}
C {lab_pin.sym} 660 1120 0 0 {name=l67 sig_type=std_logic lab=y}
N 740 1120 820 1120 {lab=vdd_sw}
C {lab_pin.sym} 820 1120 0 1 {name=l68 sig_type=std_logic lab=vdd_sw}
T {series PMOS 4x} 950 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1120 0 0 {name=MNYBA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 1090 1540 1090 {lab=y_b}
C {lab_pin.sym} 1540 1090 0 1 {name=l69 sig_type=std_logic lab=y_b}
N 1460 1150 1540 1150 {lab=vss}
C {lab_pin.sym} 1540 1150 0 1 {name=l70 sig_type=std_logic lab=vss}
N 1420 1120 1380 1120 {lab=set}
C {lab_pin.sym} 1380 1120 0 0 {name=l71 sig_type=std_logic lab=set}
N 1460 1120 1540 1120 {lab=vss}
C {lab_pin.sym} 1540 1120 0 1 {name=l72 sig_type=std_logic lab=vss}
T {y_b falls first} 1670 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1120 0 0 {name=MNYBB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1090 2260 1090 {lab=y_b}
C {lab_pin.sym} 2260 1090 0 1 {name=l73 sig_type=std_logic lab=y_b}
N 2180 1150 2260 1150 {lab=vss}
C {lab_pin.sym} 2260 1150 0 1 {name=l74 sig_type=std_logic lab=vss}
N 2140 1120 2100 1120 {lab=y}
C {lab_pin.sym} 2100 1120 0 0 {name=l75 sig_type=std_logic lab=y}
N 2180 1120 2260 1120 {lab=vss}
C {lab_pin.sym} 2260 1120 0 1 {name=l76 sig_type=std_logic lab=vss}
T {holds} 2390 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MPYA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1290 100 1290 {lab=vdd_sw}
C {lab_pin.sym} 100 1290 0 1 {name=l77 sig_type=std_logic lab=vdd_sw}
N 20 1350 100 1350 {lab=y_s}
C {lab_pin.sym} 100 1350 0 1 {name=l78 sig_type=std_logic lab=y_s}
N -20 1320 -60 1320 {lab=rst}
C {lab_pin.sym} -60 1320 0 0 {name=l79 sig_type=std_logic lab=rst}
N 20 1320 100 1320 {lab=vdd_sw}
C {lab_pin.sym} 100 1320 0 1 {name=l80 sig_type=std_logic lab=vdd_sw}
T {series PMOS 4x, 30 fF of DAC decoding} 230 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1320 0 0 {name=MPYB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 1290 820 1290 {lab=y_s}
C {lab_pin.sym} 820 1290 0 1 {name=l81 sig_type=std_logic lab=y_s}
N 740 1350 820 1350 {lab=y}
C {lab_pin.sym} 820 1350 0 1 {name=l82 sig_type=std_logic lab=y}
N 700 1320 660 1320 {lab=y_b}
C {lab_pin.sym} 660 1320 0 0 {name=l83 sig_type=std_logic lab=y_b}
N 740 1320 820 1320 {lab=vdd_sw}
C {lab_pin.sym} 820 1320 0 1 {name=l84 sig_type=std_logic lab=vdd_sw}
T {series PMOS 4x} 950 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1320 0 0 {name=MNYA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 1290 1540 1290 {lab=y}
C {lab_pin.sym} 1540 1290 0 1 {name=l85 sig_type=std_logic lab=y}
N 1460 1350 1540 1350 {lab=vss}
C {lab_pin.sym} 1540 1350 0 1 {name=l86 sig_type=std_logic lab=vss}
N 1420 1320 1380 1320 {lab=rst}
C {lab_pin.sym} 1380 1320 0 0 {name=l87 sig_type=std_logic lab=rst}
N 1460 1320 1540 1320 {lab=vss}
C {lab_pin.sym} 1540 1320 0 1 {name=l88 sig_type=std_logic lab=vss}
T {y falls first} 1670 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1320 0 0 {name=MNYB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1290 2260 1290 {lab=y}
C {lab_pin.sym} 2260 1290 0 1 {name=l89 sig_type=std_logic lab=y}
N 2180 1350 2260 1350 {lab=vss}
C {lab_pin.sym} 2260 1350 0 1 {name=l90 sig_type=std_logic lab=vss}
N 2140 1320 2100 1320 {lab=y_b}
C {lab_pin.sym} 2100 1320 0 0 {name=l91 sig_type=std_logic lab=y_b}
N 2180 1320 2260 1320 {lab=vss}
C {lab_pin.sym} 2260 1320 0 1 {name=l92 sig_type=std_logic lab=vss}
T {holds} 2390 1310 0 0 0.2 0.2 {}
T {output register} 0 1610 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MPRDYB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1650 100 1650 {lab=vdd_sw}
C {lab_pin.sym} 100 1650 0 1 {name=l93 sig_type=std_logic lab=vdd_sw}
N 20 1710 100 1710 {lab=ready_b}
C {lab_pin.sym} 100 1710 0 1 {name=l94 sig_type=std_logic lab=ready_b}
N -20 1680 -60 1680 {lab=ready}
C {lab_pin.sym} -60 1680 0 0 {name=l95 sig_type=std_logic lab=ready}
N 20 1680 100 1680 {lab=vdd_sw}
C {lab_pin.sym} 100 1680 0 1 {name=l96 sig_type=std_logic lab=vdd_sw}
T {light load} 230 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1680 0 0 {name=MNRDYB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 1650 820 1650 {lab=ready_b}
C {lab_pin.sym} 820 1650 0 1 {name=l97 sig_type=std_logic lab=ready_b}
N 740 1710 820 1710 {lab=vss}
C {lab_pin.sym} 820 1710 0 1 {name=l98 sig_type=std_logic lab=vss}
N 700 1680 660 1680 {lab=ready}
C {lab_pin.sym} 660 1680 0 0 {name=l99 sig_type=std_logic lab=ready}
N 740 1680 820 1680 {lab=vss}
C {lab_pin.sym} 820 1680 0 1 {name=l100 sig_type=std_logic lab=vss}
T {light load} 950 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1680 0 0 {name=MPBA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 1650 1540 1650 {lab=vdd_sw}
C {lab_pin.sym} 1540 1650 0 1 {name=l101 sig_type=std_logic lab=vdd_sw}
N 1460 1710 1540 1710 {lab=bit_s1}
C {lab_pin.sym} 1540 1710 0 1 {name=l102 sig_type=std_logic lab=bit_s1}
N 1420 1680 1380 1680 {lab=latch}
C {lab_pin.sym} 1380 1680 0 0 {name=l103 sig_type=std_logic lab=latch}
N 1460 1680 1540 1680 {lab=vdd_sw}
C {lab_pin.sym} 1540 1680 0 1 {name=l104 sig_type=std_logic lab=vdd_sw}
T {open in phase 1, the sr latch holds y meanwhile} 1670 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1680 0 0 {name=MPBB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 1650 2260 1650 {lab=bit_s1}
C {lab_pin.sym} 2260 1650 0 1 {name=l105 sig_type=std_logic lab=bit_s1}
N 2180 1710 2260 1710 {lab=bit_s2}
C {lab_pin.sym} 2260 1710 0 1 {name=l106 sig_type=std_logic lab=bit_s2}
N 2140 1680 2100 1680 {lab=y_b}
C {lab_pin.sym} 2100 1680 0 0 {name=l107 sig_type=std_logic lab=y_b}
N 2180 1680 2260 1680 {lab=vdd_sw}
C {lab_pin.sym} 2260 1680 0 1 {name=l108 sig_type=std_logic lab=vdd_sw}
T {series PMOS 3x, 50 fF} 2390 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1880 0 0 {name=MPBC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1850 100 1850 {lab=bit_s2}
C {lab_pin.sym} 100 1850 0 1 {name=l109 sig_type=std_logic lab=bit_s2}
N 20 1910 100 1910 {lab=bitstream}
C {lab_pin.sym} 100 1910 0 1 {name=l110 sig_type=std_logic lab=bitstream}
N -20 1880 -60 1880 {lab=ready_b}
C {lab_pin.sym} -60 1880 0 0 {name=l111 sig_type=std_logic lab=ready_b}
N 20 1880 100 1880 {lab=vdd_sw}
C {lab_pin.sym} 100 1880 0 1 {name=l112 sig_type=std_logic lab=vdd_sw}
T {series PMOS 3x, 50 fF} 230 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1880 0 0 {name=MNBA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 1850 820 1850 {lab=bitstream}
C {lab_pin.sym} 820 1850 0 1 {name=l113 sig_type=std_logic lab=bitstream}
N 740 1910 820 1910 {lab=bit_n}
C {lab_pin.sym} 820 1910 0 1 {name=l114 sig_type=std_logic lab=bit_n}
N 700 1880 660 1880 {lab=y_b}
C {lab_pin.sym} 660 1880 0 0 {name=l115 sig_type=std_logic lab=y_b}
N 740 1880 820 1880 {lab=vss}
C {lab_pin.sym} 820 1880 0 1 {name=l116 sig_type=std_logic lab=vss}
T {series pair} 950 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1880 0 0 {name=MNBB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 1850 1540 1850 {lab=bit_n}
C {lab_pin.sym} 1540 1850 0 1 {name=l117 sig_type=std_logic lab=bit_n}
N 1460 1910 1540 1910 {lab=vss}
C {lab_pin.sym} 1540 1910 0 1 {name=l118 sig_type=std_logic lab=vss}
N 1420 1880 1380 1880 {lab=clk}
C {lab_pin.sym} 1380 1880 0 0 {name=l119 sig_type=std_logic lab=clk}
N 1460 1880 1540 1880 {lab=vss}
C {lab_pin.sym} 1540 1880 0 1 {name=l120 sig_type=std_logic lab=vss}
T {open while clk is high} 1670 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1880 0 0 {name=MNBC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1850 2260 1850 {lab=bitstream}
C {lab_pin.sym} 2260 1850 0 1 {name=l121 sig_type=std_logic lab=bitstream}
N 2180 1910 2260 1910 {lab=vss}
C {lab_pin.sym} 2260 1910 0 1 {name=l122 sig_type=std_logic lab=vss}
N 2140 1880 2100 1880 {lab=ready_b}
C {lab_pin.sym} 2100 1880 0 0 {name=l123 sig_type=std_logic lab=ready_b}
N 2180 1880 2260 1880 {lab=vss}
C {lab_pin.sym} 2260 1880 0 1 {name=l124 sig_type=std_logic lab=vss}
T {holds bitstream low before ready} 2390 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MPCHA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 2050 100 2050 {lab=vdd_sw}
C {lab_pin.sym} 100 2050 0 1 {name=l125 sig_type=std_logic lab=vdd_sw}
N 20 2110 100 2110 {lab=chop_s}
C {lab_pin.sym} 100 2110 0 1 {name=l126 sig_type=std_logic lab=chop_s}
N -20 2080 -60 2080 {lab=ready_b}
C {lab_pin.sym} -60 2080 0 0 {name=l127 sig_type=std_logic lab=ready_b}
N 20 2080 100 2080 {lab=vdd_sw}
C {lab_pin.sym} 100 2080 0 1 {name=l128 sig_type=std_logic lab=vdd_sw}
T {series PMOS 3x, 50 fF} 230 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2080 0 0 {name=MPCHB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 2050 820 2050 {lab=chop_s}
C {lab_pin.sym} 820 2050 0 1 {name=l129 sig_type=std_logic lab=chop_s}
N 740 2110 820 2110 {lab=chop_out}
C {lab_pin.sym} 820 2110 0 1 {name=l130 sig_type=std_logic lab=chop_out}
N 700 2080 660 2080 {lab=chop}
C {lab_pin.sym} 660 2080 0 0 {name=l131 sig_type=std_logic lab=chop}
N 740 2080 820 2080 {lab=vdd_sw}
C {lab_pin.sym} 820 2080 0 1 {name=l132 sig_type=std_logic lab=vdd_sw}
T {series PMOS 3x} 950 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2080 0 0 {name=MNCHA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 2050 1540 2050 {lab=chop_out}
C {lab_pin.sym} 1540 2050 0 1 {name=l133 sig_type=std_logic lab=chop_out}
N 1460 2110 1540 2110 {lab=vss}
C {lab_pin.sym} 1540 2110 0 1 {name=l134 sig_type=std_logic lab=vss}
N 1420 2080 1380 2080 {lab=chop}
C {lab_pin.sym} 1380 2080 0 0 {name=l135 sig_type=std_logic lab=chop}
N 1460 2080 1540 2080 {lab=vss}
C {lab_pin.sym} 1540 2080 0 1 {name=l136 sig_type=std_logic lab=vss}
T {chop toggles on every clk rise, so its complement is the chop of the held decision} 1670 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2080 0 0 {name=MNCHB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 2050 2260 2050 {lab=chop_out}
C {lab_pin.sym} 2260 2050 0 1 {name=l137 sig_type=std_logic lab=chop_out}
N 2180 2110 2260 2110 {lab=vss}
C {lab_pin.sym} 2260 2110 0 1 {name=l138 sig_type=std_logic lab=vss}
N 2140 2080 2100 2080 {lab=ready_b}
C {lab_pin.sym} 2100 2080 0 0 {name=l139 sig_type=std_logic lab=ready_b}
N 2180 2080 2260 2080 {lab=vss}
C {lab_pin.sym} 2260 2080 0 1 {name=l140 sig_type=std_logic lab=vss}
T {holds chop_out low before ready} 2390 2070 0 0 0.2 0.2 {}
T {power-down clamps} 0 2370 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2440 0 0 {name=MCL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 2410 100 2410 {lab=y}
C {lab_pin.sym} 100 2410 0 1 {name=l141 sig_type=std_logic lab=y}
N 20 2470 100 2470 {lab=vss}
C {lab_pin.sym} 100 2470 0 1 {name=l142 sig_type=std_logic lab=vss}
N -20 2440 -60 2440 {lab=pd}
C {lab_pin.sym} -60 2440 0 0 {name=l143 sig_type=std_logic lab=pd}
N 20 2440 100 2440 {lab=vss}
C {lab_pin.sym} 100 2440 0 1 {name=l144 sig_type=std_logic lab=vss}
T {rail is dead, pull-down only} 230 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2440 0 0 {name=MCL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 2410 820 2410 {lab=y_b}
C {lab_pin.sym} 820 2410 0 1 {name=l145 sig_type=std_logic lab=y_b}
N 740 2470 820 2470 {lab=vss}
C {lab_pin.sym} 820 2470 0 1 {name=l146 sig_type=std_logic lab=vss}
N 700 2440 660 2440 {lab=pd}
C {lab_pin.sym} 660 2440 0 0 {name=l147 sig_type=std_logic lab=pd}
N 740 2440 820 2440 {lab=vss}
C {lab_pin.sym} 820 2440 0 1 {name=l148 sig_type=std_logic lab=vss}
T {rail is dead, pull-down only} 950 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2440 0 0 {name=MCL3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 2410 1540 2410 {lab=bitstream}
C {lab_pin.sym} 1540 2410 0 1 {name=l149 sig_type=std_logic lab=bitstream}
N 1460 2470 1540 2470 {lab=vss}
C {lab_pin.sym} 1540 2470 0 1 {name=l150 sig_type=std_logic lab=vss}
N 1420 2440 1380 2440 {lab=pd}
C {lab_pin.sym} 1380 2440 0 0 {name=l151 sig_type=std_logic lab=pd}
N 1460 2440 1540 2440 {lab=vss}
C {lab_pin.sym} 1540 2440 0 1 {name=l152 sig_type=std_logic lab=vss}
T {rail is dead, pull-down only} 1670 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2440 0 0 {name=MCL4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 2410 2260 2410 {lab=chop_out}
C {lab_pin.sym} 2260 2410 0 1 {name=l153 sig_type=std_logic lab=chop_out}
N 2180 2470 2260 2470 {lab=vss}
C {lab_pin.sym} 2260 2470 0 1 {name=l154 sig_type=std_logic lab=vss}
N 2140 2440 2100 2440 {lab=pd}
C {lab_pin.sym} 2100 2440 0 0 {name=l155 sig_type=std_logic lab=pd}
N 2180 2440 2260 2440 {lab=vss}
C {lab_pin.sym} 2260 2440 0 1 {name=l156 sig_type=std_logic lab=vss}
T {rail is dead, pull-down only} 2390 2430 0 0 0.2 0.2 {}

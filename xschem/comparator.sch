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
T {StrongARM latch} 0 -70 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 100 -30 {lab=tail}
C {lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
N 20 30 100 30 {lab=vss}
C {lab_pin.sym} 100 30 0 1 {name=l2 sig_type=std_logic lab=vss}
N -20 0 -60 0 {lab=latch}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=latch}
N 20 0 100 0 {lab=vss}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {tail, evaluates while latch is high, strong so the pair sees the full 0.5 V} 230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M1 l=0.3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -30 820 -30 {lab=xp}
C {lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=xp}
N 740 30 820 30 {lab=tail}
C {lab_pin.sym} 820 30 0 1 {name=l6 sig_type=std_logic lab=tail}
N 700 0 660 0 {lab=inp}
C {lab_pin.sym} 660 0 0 0 {name=l7 sig_type=std_logic lab=inp}
N 740 0 820 0 {lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {input pair, 0.3 um gives 10x the current of 0.13 um at 0.5 V, ss_cold} 950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M2 l=0.3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 -30 1540 -30 {lab=xn}
C {lab_pin.sym} 1540 -30 0 1 {name=l9 sig_type=std_logic lab=xn}
N 1460 30 1540 30 {lab=tail}
C {lab_pin.sym} 1540 30 0 1 {name=l10 sig_type=std_logic lab=tail}
N 1420 0 1380 0 {lab=inn}
C {lab_pin.sym} 1380 0 0 0 {name=l11 sig_type=std_logic lab=inn}
N 1460 0 1540 0 {lab=vss}
C {lab_pin.sym} 1540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input pair, 5 fF of gate, little kickback} 1670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 -30 2260 -30 {lab=op}
C {lab_pin.sym} 2260 -30 0 1 {name=l13 sig_type=std_logic lab=op}
N 2180 30 2260 30 {lab=xp}
C {lab_pin.sym} 2260 30 0 1 {name=l14 sig_type=std_logic lab=xp}
N 2140 0 2100 0 {lab=on}
C {lab_pin.sym} 2100 0 0 0 {name=l15 sig_type=std_logic lab=on}
N 2180 0 2260 0 {lab=vss}
C {lab_pin.sym} 2260 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {NMOS regeneration, half the pair} 2390 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 170 100 170 {lab=on}
C {lab_pin.sym} 100 170 0 1 {name=l17 sig_type=std_logic lab=on}
N 20 230 100 230 {lab=xn}
C {lab_pin.sym} 100 230 0 1 {name=l18 sig_type=std_logic lab=xn}
N -20 200 -60 200 {lab=op}
C {lab_pin.sym} -60 200 0 0 {name=l19 sig_type=std_logic lab=op}
N 20 200 100 200 {lab=vss}
C {lab_pin.sym} 100 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {NMOS regeneration, half the pair} 230 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 170 820 170 {lab=vdd_sw}
C {lab_pin.sym} 820 170 0 1 {name=l21 sig_type=std_logic lab=vdd_sw}
N 740 230 820 230 {lab=op}
C {lab_pin.sym} 820 230 0 1 {name=l22 sig_type=std_logic lab=op}
N 700 200 660 200 {lab=on}
C {lab_pin.sym} 660 200 0 0 {name=l23 sig_type=std_logic lab=on}
N 740 200 820 200 {lab=vdd_sw}
C {lab_pin.sym} 820 200 0 1 {name=l24 sig_type=std_logic lab=vdd_sw}
T {PMOS regeneration, same as NMOS} 950 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 170 1540 170 {lab=vdd_sw}
C {lab_pin.sym} 1540 170 0 1 {name=l25 sig_type=std_logic lab=vdd_sw}
N 1460 230 1540 230 {lab=on}
C {lab_pin.sym} 1540 230 0 1 {name=l26 sig_type=std_logic lab=on}
N 1420 200 1380 200 {lab=op}
C {lab_pin.sym} 1380 200 0 0 {name=l27 sig_type=std_logic lab=op}
N 1460 200 1540 200 {lab=vdd_sw}
C {lab_pin.sym} 1540 200 0 1 {name=l28 sig_type=std_logic lab=vdd_sw}
T {PMOS regeneration, same as NMOS} 1670 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 200 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 170 2260 170 {lab=vdd_sw}
C {lab_pin.sym} 2260 170 0 1 {name=l29 sig_type=std_logic lab=vdd_sw}
N 2180 230 2260 230 {lab=op}
C {lab_pin.sym} 2260 230 0 1 {name=l30 sig_type=std_logic lab=op}
N 2140 200 2100 200 {lab=latch}
C {lab_pin.sym} 2100 200 0 0 {name=l31 sig_type=std_logic lab=latch}
N 2180 200 2260 200 {lab=vdd_sw}
C {lab_pin.sym} 2260 200 0 1 {name=l32 sig_type=std_logic lab=vdd_sw}
T {precharge while latch is low, settles in a few ns} 2390 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 370 100 370 {lab=vdd_sw}
C {lab_pin.sym} 100 370 0 1 {name=l33 sig_type=std_logic lab=vdd_sw}
N 20 430 100 430 {lab=on}
C {lab_pin.sym} 100 430 0 1 {name=l34 sig_type=std_logic lab=on}
N -20 400 -60 400 {lab=latch}
C {lab_pin.sym} -60 400 0 0 {name=l35 sig_type=std_logic lab=latch}
N 20 400 100 400 {lab=vdd_sw}
C {lab_pin.sym} 100 400 0 1 {name=l36 sig_type=std_logic lab=vdd_sw}
T {precharge} 230 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 370 820 370 {lab=vdd_sw}
C {lab_pin.sym} 820 370 0 1 {name=l37 sig_type=std_logic lab=vdd_sw}
N 740 430 820 430 {lab=xp}
C {lab_pin.sym} 820 430 0 1 {name=l38 sig_type=std_logic lab=xp}
N 700 400 660 400 {lab=latch}
C {lab_pin.sym} 660 400 0 0 {name=l39 sig_type=std_logic lab=latch}
N 740 400 820 400 {lab=vdd_sw}
C {lab_pin.sym} 820 400 0 1 {name=l40 sig_type=std_logic lab=vdd_sw}
T {precharge, clears memory of the last decision} 950 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 370 1540 370 {lab=vdd_sw}
C {lab_pin.sym} 1540 370 0 1 {name=l41 sig_type=std_logic lab=vdd_sw}
N 1460 430 1540 430 {lab=xn}
C {lab_pin.sym} 1540 430 0 1 {name=l42 sig_type=std_logic lab=xn}
N 1420 400 1380 400 {lab=latch}
C {lab_pin.sym} 1380 400 0 0 {name=l43 sig_type=std_logic lab=latch}
N 1460 400 1540 400 {lab=vdd_sw}
C {lab_pin.sym} 1540 400 0 1 {name=l44 sig_type=std_logic lab=vdd_sw}
T {precharge} 1670 390 0 0 0.2 0.2 {}
T {SR latch and drivers} 0 690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=MPSP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 730 100 730 {lab=vdd_sw}
C {lab_pin.sym} 100 730 0 1 {name=l45 sig_type=std_logic lab=vdd_sw}
N 20 790 100 790 {lab=set}
C {lab_pin.sym} 100 790 0 1 {name=l46 sig_type=std_logic lab=set}
N -20 760 -60 760 {lab=op}
C {lab_pin.sym} -60 760 0 0 {name=l47 sig_type=std_logic lab=op}
N 20 760 100 760 {lab=vdd_sw}
C {lab_pin.sym} 100 760 0 1 {name=l48 sig_type=std_logic lab=vdd_sw}
T {low trip point, ignores the common-mode drop of op and on} 230 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 760 0 0 {name=MNSP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 730 820 730 {lab=set}
C {lab_pin.sym} 820 730 0 1 {name=l49 sig_type=std_logic lab=set}
N 740 790 820 790 {lab=vss}
C {lab_pin.sym} 820 790 0 1 {name=l50 sig_type=std_logic lab=vss}
N 700 760 660 760 {lab=op}
C {lab_pin.sym} 660 760 0 0 {name=l51 sig_type=std_logic lab=op}
N 740 760 820 760 {lab=vss}
C {lab_pin.sym} 820 760 0 1 {name=l52 sig_type=std_logic lab=vss}
T {weak, same load on op and on in every state} 950 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 760 0 0 {name=MPRP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 730 1540 730 {lab=vdd_sw}
C {lab_pin.sym} 1540 730 0 1 {name=l53 sig_type=std_logic lab=vdd_sw}
N 1460 790 1540 790 {lab=rst}
C {lab_pin.sym} 1540 790 0 1 {name=l54 sig_type=std_logic lab=rst}
N 1420 760 1380 760 {lab=on}
C {lab_pin.sym} 1380 760 0 0 {name=l55 sig_type=std_logic lab=on}
N 1460 760 1540 760 {lab=vdd_sw}
C {lab_pin.sym} 1540 760 0 1 {name=l56 sig_type=std_logic lab=vdd_sw}
T {low trip point, ignores the common-mode drop of op and on} 1670 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 760 0 0 {name=MNRP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 730 2260 730 {lab=rst}
C {lab_pin.sym} 2260 730 0 1 {name=l57 sig_type=std_logic lab=rst}
N 2180 790 2260 790 {lab=vss}
C {lab_pin.sym} 2260 790 0 1 {name=l58 sig_type=std_logic lab=vss}
N 2140 760 2100 760 {lab=on}
C {lab_pin.sym} 2100 760 0 0 {name=l59 sig_type=std_logic lab=on}
N 2180 760 2260 760 {lab=vss}
C {lab_pin.sym} 2260 760 0 1 {name=l60 sig_type=std_logic lab=vss}
T {weak, same load on op and on in every state} 2390 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPSETA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 930 100 930 {lab=vdd_sw}
C {lab_pin.sym} 100 930 0 1 {name=l61 sig_type=std_logic lab=vdd_sw}
N 20 990 100 990 {lab=set_s}
C {lab_pin.sym} 100 990 0 1 {name=l62 sig_type=std_logic lab=set_s}
N -20 960 -60 960 {lab=set}
C {lab_pin.sym} -60 960 0 0 {name=l63 sig_type=std_logic lab=set}
N 20 960 100 960 {lab=vdd_sw}
C {lab_pin.sym} 100 960 0 1 {name=l64 sig_type=std_logic lab=vdd_sw}
T {hold_n falls when inp is above inn, series PMOS 2x} 230 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=MPSETB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 930 820 930 {lab=set_s}
C {lab_pin.sym} 820 930 0 1 {name=l65 sig_type=std_logic lab=set_s}
N 740 990 820 990 {lab=hold_n}
C {lab_pin.sym} 820 990 0 1 {name=l66 sig_type=std_logic lab=hold_n}
N 700 960 660 960 {lab=hold_p}
C {lab_pin.sym} 660 960 0 0 {name=l67 sig_type=std_logic lab=hold_p}
N 740 960 820 960 {lab=vdd_sw}
C {lab_pin.sym} 820 960 0 1 {name=l68 sig_type=std_logic lab=vdd_sw}
T {series PMOS 2x} 950 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 960 0 0 {name=MNSETA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 930 1540 930 {lab=hold_n}
C {lab_pin.sym} 1540 930 0 1 {name=l69 sig_type=std_logic lab=hold_n}
N 1460 990 1540 990 {lab=vss}
C {lab_pin.sym} 1540 990 0 1 {name=l70 sig_type=std_logic lab=vss}
N 1420 960 1380 960 {lab=set}
C {lab_pin.sym} 1380 960 0 0 {name=l71 sig_type=std_logic lab=set}
N 1460 960 1540 960 {lab=vss}
C {lab_pin.sym} 1540 960 0 1 {name=l72 sig_type=std_logic lab=vss}
T {SR latch NMOS} 1670 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 960 0 0 {name=MNSETB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 930 2260 930 {lab=hold_n}
C {lab_pin.sym} 2260 930 0 1 {name=l73 sig_type=std_logic lab=hold_n}
N 2180 990 2260 990 {lab=vss}
C {lab_pin.sym} 2260 990 0 1 {name=l74 sig_type=std_logic lab=vss}
N 2140 960 2100 960 {lab=hold_p}
C {lab_pin.sym} 2100 960 0 0 {name=l75 sig_type=std_logic lab=hold_p}
N 2180 960 2260 960 {lab=vss}
C {lab_pin.sym} 2260 960 0 1 {name=l76 sig_type=std_logic lab=vss}
T {SR latch NMOS} 2390 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=MPRSTA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1130 100 1130 {lab=vdd_sw}
C {lab_pin.sym} 100 1130 0 1 {name=l77 sig_type=std_logic lab=vdd_sw}
N 20 1190 100 1190 {lab=rst_s}
C {lab_pin.sym} 100 1190 0 1 {name=l78 sig_type=std_logic lab=rst_s}
N -20 1160 -60 1160 {lab=rst}
C {lab_pin.sym} -60 1160 0 0 {name=l79 sig_type=std_logic lab=rst}
N 20 1160 100 1160 {lab=vdd_sw}
C {lab_pin.sym} 100 1160 0 1 {name=l80 sig_type=std_logic lab=vdd_sw}
T {hold_p falls when inn is above inp, series PMOS 2x} 230 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1160 0 0 {name=MPRSTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 1130 820 1130 {lab=rst_s}
C {lab_pin.sym} 820 1130 0 1 {name=l81 sig_type=std_logic lab=rst_s}
N 740 1190 820 1190 {lab=hold_p}
C {lab_pin.sym} 820 1190 0 1 {name=l82 sig_type=std_logic lab=hold_p}
N 700 1160 660 1160 {lab=hold_n}
C {lab_pin.sym} 660 1160 0 0 {name=l83 sig_type=std_logic lab=hold_n}
N 740 1160 820 1160 {lab=vdd_sw}
C {lab_pin.sym} 820 1160 0 1 {name=l84 sig_type=std_logic lab=vdd_sw}
T {series PMOS 2x} 950 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1160 0 0 {name=MNRSTA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 1130 1540 1130 {lab=hold_p}
C {lab_pin.sym} 1540 1130 0 1 {name=l85 sig_type=std_logic lab=hold_p}
N 1460 1190 1540 1190 {lab=vss}
C {lab_pin.sym} 1540 1190 0 1 {name=l86 sig_type=std_logic lab=vss}
N 1420 1160 1380 1160 {lab=rst}
C {lab_pin.sym} 1380 1160 0 0 {name=l87 sig_type=std_logic lab=rst}
N 1460 1160 1540 1160 {lab=vss}
C {lab_pin.sym} 1540 1160 0 1 {name=l88 sig_type=std_logic lab=vss}
T {SR latch NMOS} 1670 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1160 0 0 {name=MNRSTB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1130 2260 1130 {lab=hold_p}
C {lab_pin.sym} 2260 1130 0 1 {name=l89 sig_type=std_logic lab=hold_p}
N 2180 1190 2260 1190 {lab=vss}
C {lab_pin.sym} 2260 1190 0 1 {name=l90 sig_type=std_logic lab=vss}
N 2140 1160 2100 1160 {lab=hold_n}
C {lab_pin.sym} 2100 1160 0 0 {name=l91 sig_type=std_logic lab=hold_n}
N 2180 1160 2260 1160 {lab=vss}
C {lab_pin.sym} 2260 1160 0 1 {name=l92 sig_type=std_logic lab=vss}
T {SR latch NMOS} 2390 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=MPY l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1330 100 1330 {lab=vdd_sw}
C {lab_pin.sym} 100 1330 0 1 {name=l93 sig_type=std_logic lab=vdd_sw}
N 20 1390 100 1390 {lab=y}
C {lab_pin.sym} 100 1390 0 1 {name=l94 sig_type=std_logic lab=y}
N -20 1360 -60 1360 {lab=hold_n}
C {lab_pin.sym} -60 1360 0 0 {name=l95 sig_type=std_logic lab=hold_n}
N 20 1360 100 1360 {lab=vdd_sw}
C {lab_pin.sym} 100 1360 0 1 {name=l96 sig_type=std_logic lab=vdd_sw}
T {DAC decoding, about 30 fF, PMOS 2x for even edges} 230 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1360 0 0 {name=MNY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 1330 820 1330 {lab=y}
C {lab_pin.sym} 820 1330 0 1 {name=l97 sig_type=std_logic lab=y}
N 740 1390 820 1390 {lab=vss}
C {lab_pin.sym} 820 1390 0 1 {name=l98 sig_type=std_logic lab=vss}
N 700 1360 660 1360 {lab=hold_n}
C {lab_pin.sym} 660 1360 0 0 {name=l99 sig_type=std_logic lab=hold_n}
N 740 1360 820 1360 {lab=vss}
C {lab_pin.sym} 820 1360 0 1 {name=l100 sig_type=std_logic lab=vss}
T {DAC decoding, about 30 fF} 950 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1360 0 0 {name=MPYB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 1330 1540 1330 {lab=vdd_sw}
C {lab_pin.sym} 1540 1330 0 1 {name=l101 sig_type=std_logic lab=vdd_sw}
N 1460 1390 1540 1390 {lab=y_b}
C {lab_pin.sym} 1540 1390 0 1 {name=l102 sig_type=std_logic lab=y_b}
N 1420 1360 1380 1360 {lab=hold_p}
C {lab_pin.sym} 1380 1360 0 0 {name=l103 sig_type=std_logic lab=hold_p}
N 1460 1360 1540 1360 {lab=vdd_sw}
C {lab_pin.sym} 1540 1360 0 1 {name=l104 sig_type=std_logic lab=vdd_sw}
T {DAC decoding, about 30 fF, PMOS 2x for even edges} 1670 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1360 0 0 {name=MNYB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1330 2260 1330 {lab=y_b}
C {lab_pin.sym} 2260 1330 0 1 {name=l105 sig_type=std_logic lab=y_b}
N 2180 1390 2260 1390 {lab=vss}
C {lab_pin.sym} 2260 1390 0 1 {name=l106 sig_type=std_logic lab=vss}
N 2140 1360 2100 1360 {lab=hold_p}
C {lab_pin.sym} 2100 1360 0 0 {name=l107 sig_type=std_logic lab=hold_p}
N 2180 1360 2260 1360 {lab=vss}
C {lab_pin.sym} 2260 1360 0 1 {name=l108 sig_type=std_logic lab=vss}
T {DAC decoding, about 30 fF} 2390 1350 0 0 0.2 0.2 {}
T {register clock and chop input} 0 1650 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1720 0 0 {name=MPCKB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1690 100 1690 {lab=vdd_sw}
C {lab_pin.sym} 100 1690 0 1 {name=l109 sig_type=std_logic lab=vdd_sw}
N 20 1750 100 1750 {lab=ck_b}
C {lab_pin.sym} 100 1750 0 1 {name=l110 sig_type=std_logic lab=ck_b}
N -20 1720 -60 1720 {lab=clk}
C {lab_pin.sym} -60 1720 0 0 {name=l111 sig_type=std_logic lab=clk}
N 20 1720 100 1720 {lab=vdd_sw}
C {lab_pin.sym} 100 1720 0 1 {name=l112 sig_type=std_logic lab=vdd_sw}
T {clock buffer, two flops, PMOS 2x for even edges} 230 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1720 0 0 {name=MNCKB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 1690 820 1690 {lab=ck_b}
C {lab_pin.sym} 820 1690 0 1 {name=l113 sig_type=std_logic lab=ck_b}
N 740 1750 820 1750 {lab=vss}
C {lab_pin.sym} 820 1750 0 1 {name=l114 sig_type=std_logic lab=vss}
N 700 1720 660 1720 {lab=clk}
C {lab_pin.sym} 660 1720 0 0 {name=l115 sig_type=std_logic lab=clk}
N 740 1720 820 1720 {lab=vss}
C {lab_pin.sym} 820 1720 0 1 {name=l116 sig_type=std_logic lab=vss}
T {clock buffer, two flops} 950 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1720 0 0 {name=MPCK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 1690 1540 1690 {lab=vdd_sw}
C {lab_pin.sym} 1540 1690 0 1 {name=l117 sig_type=std_logic lab=vdd_sw}
N 1460 1750 1540 1750 {lab=ck}
C {lab_pin.sym} 1540 1750 0 1 {name=l118 sig_type=std_logic lab=ck}
N 1420 1720 1380 1720 {lab=ck_b}
C {lab_pin.sym} 1380 1720 0 0 {name=l119 sig_type=std_logic lab=ck_b}
N 1460 1720 1540 1720 {lab=vdd_sw}
C {lab_pin.sym} 1540 1720 0 1 {name=l120 sig_type=std_logic lab=vdd_sw}
T {clock buffer, two flops, PMOS 2x for even edges} 1670 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1720 0 0 {name=MNCK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1690 2260 1690 {lab=ck}
C {lab_pin.sym} 2260 1690 0 1 {name=l121 sig_type=std_logic lab=ck}
N 2180 1750 2260 1750 {lab=vss}
C {lab_pin.sym} 2260 1750 0 1 {name=l122 sig_type=std_logic lab=vss}
N 2140 1720 2100 1720 {lab=ck_b}
C {lab_pin.sym} 2100 1720 0 0 {name=l123 sig_type=std_logic lab=ck_b}
N 2180 1720 2260 1720 {lab=vss}
C {lab_pin.sym} 2260 1720 0 1 {name=l124 sig_type=std_logic lab=vss}
T {clock buffer, two flops} 2390 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MPCHB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1890 100 1890 {lab=vdd_sw}
C {lab_pin.sym} 100 1890 0 1 {name=l125 sig_type=std_logic lab=vdd_sw}
N 20 1950 100 1950 {lab=chop_in_b}
C {lab_pin.sym} 100 1950 0 1 {name=l126 sig_type=std_logic lab=chop_in_b}
N -20 1920 -60 1920 {lab=chop}
C {lab_pin.sym} -60 1920 0 0 {name=l127 sig_type=std_logic lab=chop}
N 20 1920 100 1920 {lab=vdd_sw}
C {lab_pin.sym} 100 1920 0 1 {name=l128 sig_type=std_logic lab=vdd_sw}
T {hold margin, chop moves just after clk rises, PMOS 2x for even edges} 230 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1920 0 0 {name=MNCHB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 1890 820 1890 {lab=chop_in_b}
C {lab_pin.sym} 820 1890 0 1 {name=l129 sig_type=std_logic lab=chop_in_b}
N 740 1950 820 1950 {lab=vss}
C {lab_pin.sym} 820 1950 0 1 {name=l130 sig_type=std_logic lab=vss}
N 700 1920 660 1920 {lab=chop}
C {lab_pin.sym} 660 1920 0 0 {name=l131 sig_type=std_logic lab=chop}
N 740 1920 820 1920 {lab=vss}
C {lab_pin.sym} 820 1920 0 1 {name=l132 sig_type=std_logic lab=vss}
T {hold margin, chop moves just after clk rises} 950 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1920 0 0 {name=MPCHI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 1890 1540 1890 {lab=vdd_sw}
C {lab_pin.sym} 1540 1890 0 1 {name=l133 sig_type=std_logic lab=vdd_sw}
N 1460 1950 1540 1950 {lab=chop_in}
C {lab_pin.sym} 1540 1950 0 1 {name=l134 sig_type=std_logic lab=chop_in}
N 1420 1920 1380 1920 {lab=chop_in_b}
C {lab_pin.sym} 1380 1920 0 0 {name=l135 sig_type=std_logic lab=chop_in_b}
N 1460 1920 1540 1920 {lab=vdd_sw}
C {lab_pin.sym} 1540 1920 0 1 {name=l136 sig_type=std_logic lab=vdd_sw}
T {hold margin, PMOS 2x for even edges} 1670 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1920 0 0 {name=MNCHI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1890 2260 1890 {lab=chop_in}
C {lab_pin.sym} 2260 1890 0 1 {name=l137 sig_type=std_logic lab=chop_in}
N 2180 1950 2260 1950 {lab=vss}
C {lab_pin.sym} 2260 1950 0 1 {name=l138 sig_type=std_logic lab=vss}
N 2140 1920 2100 1920 {lab=chop_in_b}
C {lab_pin.sym} 2100 1920 0 0 {name=l139 sig_type=std_logic lab=chop_in_b}
N 2180 1920 2260 1920 {lab=vss}
C {lab_pin.sym} 2260 1920 0 1 {name=l140 sig_type=std_logic lab=vss}
T {hold margin} 2390 1910 0 0 0.2 0.2 {}
T {output register} 0 2210 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2280 0 0 {name=MNBITM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 2250 100 2250 {lab=bit_m}
C {lab_pin.sym} 100 2250 0 1 {name=l141 sig_type=std_logic lab=bit_m}
N 20 2310 100 2310 {lab=y}
C {lab_pin.sym} 100 2310 0 1 {name=l142 sig_type=std_logic lab=y}
N -20 2280 -60 2280 {lab=ck_b}
C {lab_pin.sym} -60 2280 0 0 {name=l143 sig_type=std_logic lab=ck_b}
N 20 2280 100 2280 {lab=vss}
C {lab_pin.sym} 100 2280 0 1 {name=l144 sig_type=std_logic lab=vss}
T {master, open while clk low, minimum} 230 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2280 0 0 {name=MPBITM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 2250 820 2250 {lab=bit_m}
C {lab_pin.sym} 820 2250 0 1 {name=l145 sig_type=std_logic lab=bit_m}
N 740 2310 820 2310 {lab=y}
C {lab_pin.sym} 820 2310 0 1 {name=l146 sig_type=std_logic lab=y}
N 700 2280 660 2280 {lab=ck}
C {lab_pin.sym} 660 2280 0 0 {name=l147 sig_type=std_logic lab=ck}
N 740 2280 820 2280 {lab=vdd_sw}
C {lab_pin.sym} 820 2280 0 1 {name=l148 sig_type=std_logic lab=vdd_sw}
T {pass gate PMOS} 950 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2280 0 0 {name=MPBITMB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 2250 1540 2250 {lab=vdd_sw}
C {lab_pin.sym} 1540 2250 0 1 {name=l149 sig_type=std_logic lab=vdd_sw}
N 1460 2310 1540 2310 {lab=bit_mb}
C {lab_pin.sym} 1540 2310 0 1 {name=l150 sig_type=std_logic lab=bit_mb}
N 1420 2280 1380 2280 {lab=bit_m}
C {lab_pin.sym} 1380 2280 0 0 {name=l151 sig_type=std_logic lab=bit_m}
N 1460 2280 1540 2280 {lab=vdd_sw}
C {lab_pin.sym} 1540 2280 0 1 {name=l152 sig_type=std_logic lab=vdd_sw}
T {minimum latch inverter, PMOS 2x for even edges} 1670 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2280 0 0 {name=MNBITMB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 2250 2260 2250 {lab=bit_mb}
C {lab_pin.sym} 2260 2250 0 1 {name=l153 sig_type=std_logic lab=bit_mb}
N 2180 2310 2260 2310 {lab=vss}
C {lab_pin.sym} 2260 2310 0 1 {name=l154 sig_type=std_logic lab=vss}
N 2140 2280 2100 2280 {lab=bit_m}
C {lab_pin.sym} 2100 2280 0 0 {name=l155 sig_type=std_logic lab=bit_m}
N 2180 2280 2260 2280 {lab=vss}
C {lab_pin.sym} 2260 2280 0 1 {name=l156 sig_type=std_logic lab=vss}
T {minimum latch inverter} 2390 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2480 0 0 {name=MPBITMKA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 2450 100 2450 {lab=vdd_sw}
C {lab_pin.sym} 100 2450 0 1 {name=l157 sig_type=std_logic lab=vdd_sw}
N 20 2510 100 2510 {lab=bitmk_p}
C {lab_pin.sym} 100 2510 0 1 {name=l158 sig_type=std_logic lab=bitmk_p}
N -20 2480 -60 2480 {lab=bit_mb}
C {lab_pin.sym} -60 2480 0 0 {name=l159 sig_type=std_logic lab=bit_mb}
N 20 2480 100 2480 {lab=vdd_sw}
C {lab_pin.sym} 100 2480 0 1 {name=l160 sig_type=std_logic lab=vdd_sw}
T {master keeper, minimum keeper} 230 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2480 0 0 {name=MPBITMKB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 2450 820 2450 {lab=bitmk_p}
C {lab_pin.sym} 820 2450 0 1 {name=l161 sig_type=std_logic lab=bitmk_p}
N 740 2510 820 2510 {lab=bit_m}
C {lab_pin.sym} 820 2510 0 1 {name=l162 sig_type=std_logic lab=bit_m}
N 700 2480 660 2480 {lab=ck_b}
C {lab_pin.sym} 660 2480 0 0 {name=l163 sig_type=std_logic lab=ck_b}
N 740 2480 820 2480 {lab=vdd_sw}
C {lab_pin.sym} 820 2480 0 1 {name=l164 sig_type=std_logic lab=vdd_sw}
T {keeper clock} 950 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2480 0 0 {name=MNBITMKB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 2450 1540 2450 {lab=bit_m}
C {lab_pin.sym} 1540 2450 0 1 {name=l165 sig_type=std_logic lab=bit_m}
N 1460 2510 1540 2510 {lab=bitmk_n}
C {lab_pin.sym} 1540 2510 0 1 {name=l166 sig_type=std_logic lab=bitmk_n}
N 1420 2480 1380 2480 {lab=ck}
C {lab_pin.sym} 1380 2480 0 0 {name=l167 sig_type=std_logic lab=ck}
N 1460 2480 1540 2480 {lab=vss}
C {lab_pin.sym} 1540 2480 0 1 {name=l168 sig_type=std_logic lab=vss}
T {keeper clock} 1670 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2480 0 0 {name=MNBITMKA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 2450 2260 2450 {lab=bitmk_n}
C {lab_pin.sym} 2260 2450 0 1 {name=l169 sig_type=std_logic lab=bitmk_n}
N 2180 2510 2260 2510 {lab=vss}
C {lab_pin.sym} 2260 2510 0 1 {name=l170 sig_type=std_logic lab=vss}
N 2140 2480 2100 2480 {lab=bit_mb}
C {lab_pin.sym} 2100 2480 0 0 {name=l171 sig_type=std_logic lab=bit_mb}
N 2180 2480 2260 2480 {lab=vss}
C {lab_pin.sym} 2260 2480 0 1 {name=l172 sig_type=std_logic lab=vss}
T {minimum keeper} 2390 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2680 0 0 {name=MNBITS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 2650 100 2650 {lab=bit_s}
C {lab_pin.sym} 100 2650 0 1 {name=l173 sig_type=std_logic lab=bit_s}
N 20 2710 100 2710 {lab=bit_mb}
C {lab_pin.sym} 100 2710 0 1 {name=l174 sig_type=std_logic lab=bit_mb}
N -20 2680 -60 2680 {lab=ck}
C {lab_pin.sym} -60 2680 0 0 {name=l175 sig_type=std_logic lab=ck}
N 20 2680 100 2680 {lab=vss}
C {lab_pin.sym} 100 2680 0 1 {name=l176 sig_type=std_logic lab=vss}
T {slave, open while clk high, minimum} 230 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2680 0 0 {name=MPBITS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 2650 820 2650 {lab=bit_s}
C {lab_pin.sym} 820 2650 0 1 {name=l177 sig_type=std_logic lab=bit_s}
N 740 2710 820 2710 {lab=bit_mb}
C {lab_pin.sym} 820 2710 0 1 {name=l178 sig_type=std_logic lab=bit_mb}
N 700 2680 660 2680 {lab=ck_b}
C {lab_pin.sym} 660 2680 0 0 {name=l179 sig_type=std_logic lab=ck_b}
N 740 2680 820 2680 {lab=vdd_sw}
C {lab_pin.sym} 820 2680 0 1 {name=l180 sig_type=std_logic lab=vdd_sw}
T {pass gate PMOS} 950 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2680 0 0 {name=MPBITSB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 2650 1540 2650 {lab=vdd_sw}
C {lab_pin.sym} 1540 2650 0 1 {name=l181 sig_type=std_logic lab=vdd_sw}
N 1460 2710 1540 2710 {lab=bit_q}
C {lab_pin.sym} 1540 2710 0 1 {name=l182 sig_type=std_logic lab=bit_q}
N 1420 2680 1380 2680 {lab=bit_s}
C {lab_pin.sym} 1380 2680 0 0 {name=l183 sig_type=std_logic lab=bit_s}
N 1460 2680 1540 2680 {lab=vdd_sw}
C {lab_pin.sym} 1540 2680 0 1 {name=l184 sig_type=std_logic lab=vdd_sw}
T {minimum latch inverter, PMOS 2x for even edges} 1670 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2680 0 0 {name=MNBITSB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 2650 2260 2650 {lab=bit_q}
C {lab_pin.sym} 2260 2650 0 1 {name=l185 sig_type=std_logic lab=bit_q}
N 2180 2710 2260 2710 {lab=vss}
C {lab_pin.sym} 2260 2710 0 1 {name=l186 sig_type=std_logic lab=vss}
N 2140 2680 2100 2680 {lab=bit_s}
C {lab_pin.sym} 2100 2680 0 0 {name=l187 sig_type=std_logic lab=bit_s}
N 2180 2680 2260 2680 {lab=vss}
C {lab_pin.sym} 2260 2680 0 1 {name=l188 sig_type=std_logic lab=vss}
T {minimum latch inverter} 2390 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=MPBITSKA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 2850 100 2850 {lab=vdd_sw}
C {lab_pin.sym} 100 2850 0 1 {name=l189 sig_type=std_logic lab=vdd_sw}
N 20 2910 100 2910 {lab=bitsk_p}
C {lab_pin.sym} 100 2910 0 1 {name=l190 sig_type=std_logic lab=bitsk_p}
N -20 2880 -60 2880 {lab=bit_q}
C {lab_pin.sym} -60 2880 0 0 {name=l191 sig_type=std_logic lab=bit_q}
N 20 2880 100 2880 {lab=vdd_sw}
C {lab_pin.sym} 100 2880 0 1 {name=l192 sig_type=std_logic lab=vdd_sw}
T {slave keeper, minimum keeper} 230 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2880 0 0 {name=MPBITSKB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 2850 820 2850 {lab=bitsk_p}
C {lab_pin.sym} 820 2850 0 1 {name=l193 sig_type=std_logic lab=bitsk_p}
N 740 2910 820 2910 {lab=bit_s}
C {lab_pin.sym} 820 2910 0 1 {name=l194 sig_type=std_logic lab=bit_s}
N 700 2880 660 2880 {lab=ck}
C {lab_pin.sym} 660 2880 0 0 {name=l195 sig_type=std_logic lab=ck}
N 740 2880 820 2880 {lab=vdd_sw}
C {lab_pin.sym} 820 2880 0 1 {name=l196 sig_type=std_logic lab=vdd_sw}
T {keeper clock} 950 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2880 0 0 {name=MNBITSKB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 2850 1540 2850 {lab=bit_s}
C {lab_pin.sym} 1540 2850 0 1 {name=l197 sig_type=std_logic lab=bit_s}
N 1460 2910 1540 2910 {lab=bitsk_n}
C {lab_pin.sym} 1540 2910 0 1 {name=l198 sig_type=std_logic lab=bitsk_n}
N 1420 2880 1380 2880 {lab=ck_b}
C {lab_pin.sym} 1380 2880 0 0 {name=l199 sig_type=std_logic lab=ck_b}
N 1460 2880 1540 2880 {lab=vss}
C {lab_pin.sym} 1540 2880 0 1 {name=l200 sig_type=std_logic lab=vss}
T {keeper clock} 1670 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2880 0 0 {name=MNBITSKA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 2850 2260 2850 {lab=bitsk_n}
C {lab_pin.sym} 2260 2850 0 1 {name=l201 sig_type=std_logic lab=bitsk_n}
N 2180 2910 2260 2910 {lab=vss}
C {lab_pin.sym} 2260 2910 0 1 {name=l202 sig_type=std_logic lab=vss}
N 2140 2880 2100 2880 {lab=bit_q}
C {lab_pin.sym} 2100 2880 0 0 {name=l203 sig_type=std_logic lab=bit_q}
N 2180 2880 2260 2880 {lab=vss}
C {lab_pin.sym} 2260 2880 0 1 {name=l204 sig_type=std_logic lab=vss}
T {minimum keeper} 2390 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3080 0 0 {name=MNCHPM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 3050 100 3050 {lab=chp_m}
C {lab_pin.sym} 100 3050 0 1 {name=l205 sig_type=std_logic lab=chp_m}
N 20 3110 100 3110 {lab=chop_in}
C {lab_pin.sym} 100 3110 0 1 {name=l206 sig_type=std_logic lab=chop_in}
N -20 3080 -60 3080 {lab=ck_b}
C {lab_pin.sym} -60 3080 0 0 {name=l207 sig_type=std_logic lab=ck_b}
N 20 3080 100 3080 {lab=vss}
C {lab_pin.sym} 100 3080 0 1 {name=l208 sig_type=std_logic lab=vss}
T {master, open while clk low, minimum} 230 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3080 0 0 {name=MPCHPM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 3050 820 3050 {lab=chp_m}
C {lab_pin.sym} 820 3050 0 1 {name=l209 sig_type=std_logic lab=chp_m}
N 740 3110 820 3110 {lab=chop_in}
C {lab_pin.sym} 820 3110 0 1 {name=l210 sig_type=std_logic lab=chop_in}
N 700 3080 660 3080 {lab=ck}
C {lab_pin.sym} 660 3080 0 0 {name=l211 sig_type=std_logic lab=ck}
N 740 3080 820 3080 {lab=vdd_sw}
C {lab_pin.sym} 820 3080 0 1 {name=l212 sig_type=std_logic lab=vdd_sw}
T {pass gate PMOS} 950 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 3080 0 0 {name=MPCHPMB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 3050 1540 3050 {lab=vdd_sw}
C {lab_pin.sym} 1540 3050 0 1 {name=l213 sig_type=std_logic lab=vdd_sw}
N 1460 3110 1540 3110 {lab=chp_mb}
C {lab_pin.sym} 1540 3110 0 1 {name=l214 sig_type=std_logic lab=chp_mb}
N 1420 3080 1380 3080 {lab=chp_m}
C {lab_pin.sym} 1380 3080 0 0 {name=l215 sig_type=std_logic lab=chp_m}
N 1460 3080 1540 3080 {lab=vdd_sw}
C {lab_pin.sym} 1540 3080 0 1 {name=l216 sig_type=std_logic lab=vdd_sw}
T {minimum latch inverter, PMOS 2x for even edges} 1670 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 3080 0 0 {name=MNCHPMB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 3050 2260 3050 {lab=chp_mb}
C {lab_pin.sym} 2260 3050 0 1 {name=l217 sig_type=std_logic lab=chp_mb}
N 2180 3110 2260 3110 {lab=vss}
C {lab_pin.sym} 2260 3110 0 1 {name=l218 sig_type=std_logic lab=vss}
N 2140 3080 2100 3080 {lab=chp_m}
C {lab_pin.sym} 2100 3080 0 0 {name=l219 sig_type=std_logic lab=chp_m}
N 2180 3080 2260 3080 {lab=vss}
C {lab_pin.sym} 2260 3080 0 1 {name=l220 sig_type=std_logic lab=vss}
T {minimum latch inverter} 2390 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3280 0 0 {name=MPCHPMKA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 3250 100 3250 {lab=vdd_sw}
C {lab_pin.sym} 100 3250 0 1 {name=l221 sig_type=std_logic lab=vdd_sw}
N 20 3310 100 3310 {lab=chpmk_p}
C {lab_pin.sym} 100 3310 0 1 {name=l222 sig_type=std_logic lab=chpmk_p}
N -20 3280 -60 3280 {lab=chp_mb}
C {lab_pin.sym} -60 3280 0 0 {name=l223 sig_type=std_logic lab=chp_mb}
N 20 3280 100 3280 {lab=vdd_sw}
C {lab_pin.sym} 100 3280 0 1 {name=l224 sig_type=std_logic lab=vdd_sw}
T {master keeper, minimum keeper} 230 3270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3280 0 0 {name=MPCHPMKB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 3250 820 3250 {lab=chpmk_p}
C {lab_pin.sym} 820 3250 0 1 {name=l225 sig_type=std_logic lab=chpmk_p}
N 740 3310 820 3310 {lab=chp_m}
C {lab_pin.sym} 820 3310 0 1 {name=l226 sig_type=std_logic lab=chp_m}
N 700 3280 660 3280 {lab=ck_b}
C {lab_pin.sym} 660 3280 0 0 {name=l227 sig_type=std_logic lab=ck_b}
N 740 3280 820 3280 {lab=vdd_sw}
C {lab_pin.sym} 820 3280 0 1 {name=l228 sig_type=std_logic lab=vdd_sw}
T {keeper clock} 950 3270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3280 0 0 {name=MNCHPMKB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 3250 1540 3250 {lab=chp_m}
C {lab_pin.sym} 1540 3250 0 1 {name=l229 sig_type=std_logic lab=chp_m}
N 1460 3310 1540 3310 {lab=chpmk_n}
C {lab_pin.sym} 1540 3310 0 1 {name=l230 sig_type=std_logic lab=chpmk_n}
N 1420 3280 1380 3280 {lab=ck}
C {lab_pin.sym} 1380 3280 0 0 {name=l231 sig_type=std_logic lab=ck}
N 1460 3280 1540 3280 {lab=vss}
C {lab_pin.sym} 1540 3280 0 1 {name=l232 sig_type=std_logic lab=vss}
T {keeper clock} 1670 3270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 3280 0 0 {name=MNCHPMKA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 3250 2260 3250 {lab=chpmk_n}
C {lab_pin.sym} 2260 3250 0 1 {name=l233 sig_type=std_logic lab=chpmk_n}
N 2180 3310 2260 3310 {lab=vss}
C {lab_pin.sym} 2260 3310 0 1 {name=l234 sig_type=std_logic lab=vss}
N 2140 3280 2100 3280 {lab=chp_mb}
C {lab_pin.sym} 2100 3280 0 0 {name=l235 sig_type=std_logic lab=chp_mb}
N 2180 3280 2260 3280 {lab=vss}
C {lab_pin.sym} 2260 3280 0 1 {name=l236 sig_type=std_logic lab=vss}
T {minimum keeper} 2390 3270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3480 0 0 {name=MNCHPS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 3450 100 3450 {lab=chp_s}
C {lab_pin.sym} 100 3450 0 1 {name=l237 sig_type=std_logic lab=chp_s}
N 20 3510 100 3510 {lab=chp_mb}
C {lab_pin.sym} 100 3510 0 1 {name=l238 sig_type=std_logic lab=chp_mb}
N -20 3480 -60 3480 {lab=ck}
C {lab_pin.sym} -60 3480 0 0 {name=l239 sig_type=std_logic lab=ck}
N 20 3480 100 3480 {lab=vss}
C {lab_pin.sym} 100 3480 0 1 {name=l240 sig_type=std_logic lab=vss}
T {slave, open while clk high, minimum} 230 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3480 0 0 {name=MPCHPS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 3450 820 3450 {lab=chp_s}
C {lab_pin.sym} 820 3450 0 1 {name=l241 sig_type=std_logic lab=chp_s}
N 740 3510 820 3510 {lab=chp_mb}
C {lab_pin.sym} 820 3510 0 1 {name=l242 sig_type=std_logic lab=chp_mb}
N 700 3480 660 3480 {lab=ck_b}
C {lab_pin.sym} 660 3480 0 0 {name=l243 sig_type=std_logic lab=ck_b}
N 740 3480 820 3480 {lab=vdd_sw}
C {lab_pin.sym} 820 3480 0 1 {name=l244 sig_type=std_logic lab=vdd_sw}
T {pass gate PMOS} 950 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 3480 0 0 {name=MPCHPSB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 3450 1540 3450 {lab=vdd_sw}
C {lab_pin.sym} 1540 3450 0 1 {name=l245 sig_type=std_logic lab=vdd_sw}
N 1460 3510 1540 3510 {lab=chop_q}
C {lab_pin.sym} 1540 3510 0 1 {name=l246 sig_type=std_logic lab=chop_q}
N 1420 3480 1380 3480 {lab=chp_s}
C {lab_pin.sym} 1380 3480 0 0 {name=l247 sig_type=std_logic lab=chp_s}
N 1460 3480 1540 3480 {lab=vdd_sw}
C {lab_pin.sym} 1540 3480 0 1 {name=l248 sig_type=std_logic lab=vdd_sw}
T {minimum latch inverter, PMOS 2x for even edges} 1670 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 3480 0 0 {name=MNCHPSB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 3450 2260 3450 {lab=chop_q}
C {lab_pin.sym} 2260 3450 0 1 {name=l249 sig_type=std_logic lab=chop_q}
N 2180 3510 2260 3510 {lab=vss}
C {lab_pin.sym} 2260 3510 0 1 {name=l250 sig_type=std_logic lab=vss}
N 2140 3480 2100 3480 {lab=chp_s}
C {lab_pin.sym} 2100 3480 0 0 {name=l251 sig_type=std_logic lab=chp_s}
N 2180 3480 2260 3480 {lab=vss}
C {lab_pin.sym} 2260 3480 0 1 {name=l252 sig_type=std_logic lab=vss}
T {minimum latch inverter} 2390 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3680 0 0 {name=MPCHPSKA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 3650 100 3650 {lab=vdd_sw}
C {lab_pin.sym} 100 3650 0 1 {name=l253 sig_type=std_logic lab=vdd_sw}
N 20 3710 100 3710 {lab=chpsk_p}
C {lab_pin.sym} 100 3710 0 1 {name=l254 sig_type=std_logic lab=chpsk_p}
N -20 3680 -60 3680 {lab=chop_q}
C {lab_pin.sym} -60 3680 0 0 {name=l255 sig_type=std_logic lab=chop_q}
N 20 3680 100 3680 {lab=vdd_sw}
C {lab_pin.sym} 100 3680 0 1 {name=l256 sig_type=std_logic lab=vdd_sw}
T {slave keeper, minimum keeper} 230 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3680 0 0 {name=MPCHPSKB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 3650 820 3650 {lab=chpsk_p}
C {lab_pin.sym} 820 3650 0 1 {name=l257 sig_type=std_logic lab=chpsk_p}
N 740 3710 820 3710 {lab=chp_s}
C {lab_pin.sym} 820 3710 0 1 {name=l258 sig_type=std_logic lab=chp_s}
N 700 3680 660 3680 {lab=ck}
C {lab_pin.sym} 660 3680 0 0 {name=l259 sig_type=std_logic lab=ck}
N 740 3680 820 3680 {lab=vdd_sw}
C {lab_pin.sym} 820 3680 0 1 {name=l260 sig_type=std_logic lab=vdd_sw}
T {keeper clock} 950 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3680 0 0 {name=MNCHPSKB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 3650 1540 3650 {lab=chp_s}
C {lab_pin.sym} 1540 3650 0 1 {name=l261 sig_type=std_logic lab=chp_s}
N 1460 3710 1540 3710 {lab=chpsk_n}
C {lab_pin.sym} 1540 3710 0 1 {name=l262 sig_type=std_logic lab=chpsk_n}
N 1420 3680 1380 3680 {lab=ck_b}
C {lab_pin.sym} 1380 3680 0 0 {name=l263 sig_type=std_logic lab=ck_b}
N 1460 3680 1540 3680 {lab=vss}
C {lab_pin.sym} 1540 3680 0 1 {name=l264 sig_type=std_logic lab=vss}
T {keeper clock} 1670 3670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 3680 0 0 {name=MNCHPSKA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 3650 2260 3650 {lab=chpsk_n}
C {lab_pin.sym} 2260 3650 0 1 {name=l265 sig_type=std_logic lab=chpsk_n}
N 2180 3710 2260 3710 {lab=vss}
C {lab_pin.sym} 2260 3710 0 1 {name=l266 sig_type=std_logic lab=vss}
N 2140 3680 2100 3680 {lab=chop_q}
C {lab_pin.sym} 2100 3680 0 0 {name=l267 sig_type=std_logic lab=chop_q}
N 2180 3680 2260 3680 {lab=vss}
C {lab_pin.sym} 2260 3680 0 1 {name=l268 sig_type=std_logic lab=vss}
T {minimum keeper} 2390 3670 0 0 0.2 0.2 {}
T {ready gating} 0 3970 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4040 0 0 {name=MPBITRA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 4010 100 4010 {lab=vdd_sw}
C {lab_pin.sym} 100 4010 0 1 {name=l269 sig_type=std_logic lab=vdd_sw}
N 20 4070 100 4070 {lab=bitstream_b}
C {lab_pin.sym} 100 4070 0 1 {name=l270 sig_type=std_logic lab=bitstream_b}
N -20 4040 -60 4040 {lab=bit_q}
C {lab_pin.sym} -60 4040 0 0 {name=l271 sig_type=std_logic lab=bit_q}
N 20 4040 100 4040 {lab=vdd_sw}
C {lab_pin.sym} 100 4040 0 1 {name=l272 sig_type=std_logic lab=vdd_sw}
T {held low until ready} 230 4030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 4040 0 0 {name=MPBITRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 4010 820 4010 {lab=vdd_sw}
C {lab_pin.sym} 820 4010 0 1 {name=l273 sig_type=std_logic lab=vdd_sw}
N 740 4070 820 4070 {lab=bitstream_b}
C {lab_pin.sym} 820 4070 0 1 {name=l274 sig_type=std_logic lab=bitstream_b}
N 700 4040 660 4040 {lab=ready}
C {lab_pin.sym} 660 4040 0 0 {name=l275 sig_type=std_logic lab=ready}
N 740 4040 820 4040 {lab=vdd_sw}
C {lab_pin.sym} 820 4040 0 1 {name=l276 sig_type=std_logic lab=vdd_sw}
T {parallel PMOS, same as NMOS} 950 4030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 4040 0 0 {name=MNBITRA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 4010 1540 4010 {lab=bitstream_b}
C {lab_pin.sym} 1540 4010 0 1 {name=l277 sig_type=std_logic lab=bitstream_b}
N 1460 4070 1540 4070 {lab=bitr_s}
C {lab_pin.sym} 1540 4070 0 1 {name=l278 sig_type=std_logic lab=bitr_s}
N 1420 4040 1380 4040 {lab=bit_q}
C {lab_pin.sym} 1380 4040 0 0 {name=l279 sig_type=std_logic lab=bit_q}
N 1460 4040 1540 4040 {lab=vss}
C {lab_pin.sym} 1540 4040 0 1 {name=l280 sig_type=std_logic lab=vss}
T {series NMOS} 1670 4030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 4040 0 0 {name=MNBITRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 4010 2260 4010 {lab=bitr_s}
C {lab_pin.sym} 2260 4010 0 1 {name=l281 sig_type=std_logic lab=bitr_s}
N 2180 4070 2260 4070 {lab=vss}
C {lab_pin.sym} 2260 4070 0 1 {name=l282 sig_type=std_logic lab=vss}
N 2140 4040 2100 4040 {lab=ready}
C {lab_pin.sym} 2100 4040 0 0 {name=l283 sig_type=std_logic lab=ready}
N 2180 4040 2260 4040 {lab=vss}
C {lab_pin.sym} 2260 4040 0 1 {name=l284 sig_type=std_logic lab=vss}
T {series NMOS} 2390 4030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4240 0 0 {name=MPBITO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 4210 100 4210 {lab=vdd_sw}
C {lab_pin.sym} 100 4210 0 1 {name=l285 sig_type=std_logic lab=vdd_sw}
N 20 4270 100 4270 {lab=bitstream}
C {lab_pin.sym} 100 4270 0 1 {name=l286 sig_type=std_logic lab=bitstream}
N -20 4240 -60 4240 {lab=bitstream_b}
C {lab_pin.sym} -60 4240 0 0 {name=l287 sig_type=std_logic lab=bitstream_b}
N 20 4240 100 4240 {lab=vdd_sw}
C {lab_pin.sym} 100 4240 0 1 {name=l288 sig_type=std_logic lab=vdd_sw}
T {output, 50 fF, PMOS 2x for even edges} 230 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4240 0 0 {name=MNBITO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 4210 820 4210 {lab=bitstream}
C {lab_pin.sym} 820 4210 0 1 {name=l289 sig_type=std_logic lab=bitstream}
N 740 4270 820 4270 {lab=vss}
C {lab_pin.sym} 820 4270 0 1 {name=l290 sig_type=std_logic lab=vss}
N 700 4240 660 4240 {lab=bitstream_b}
C {lab_pin.sym} 660 4240 0 0 {name=l291 sig_type=std_logic lab=bitstream_b}
N 740 4240 820 4240 {lab=vss}
C {lab_pin.sym} 820 4240 0 1 {name=l292 sig_type=std_logic lab=vss}
T {output, 50 fF} 950 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 4240 0 0 {name=MPCHPRA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 4210 1540 4210 {lab=vdd_sw}
C {lab_pin.sym} 1540 4210 0 1 {name=l293 sig_type=std_logic lab=vdd_sw}
N 1460 4270 1540 4270 {lab=chop_out_b}
C {lab_pin.sym} 1540 4270 0 1 {name=l294 sig_type=std_logic lab=chop_out_b}
N 1420 4240 1380 4240 {lab=chop_q}
C {lab_pin.sym} 1380 4240 0 0 {name=l295 sig_type=std_logic lab=chop_q}
N 1460 4240 1540 4240 {lab=vdd_sw}
C {lab_pin.sym} 1540 4240 0 1 {name=l296 sig_type=std_logic lab=vdd_sw}
T {held low until ready} 1670 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 4240 0 0 {name=MPCHPRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 4210 2260 4210 {lab=vdd_sw}
C {lab_pin.sym} 2260 4210 0 1 {name=l297 sig_type=std_logic lab=vdd_sw}
N 2180 4270 2260 4270 {lab=chop_out_b}
C {lab_pin.sym} 2260 4270 0 1 {name=l298 sig_type=std_logic lab=chop_out_b}
N 2140 4240 2100 4240 {lab=ready}
C {lab_pin.sym} 2100 4240 0 0 {name=l299 sig_type=std_logic lab=ready}
N 2180 4240 2260 4240 {lab=vdd_sw}
C {lab_pin.sym} 2260 4240 0 1 {name=l300 sig_type=std_logic lab=vdd_sw}
T {parallel PMOS, same as NMOS} 2390 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4440 0 0 {name=MNCHPRA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 4410 100 4410 {lab=chop_out_b}
C {lab_pin.sym} 100 4410 0 1 {name=l301 sig_type=std_logic lab=chop_out_b}
N 20 4470 100 4470 {lab=chpr_s}
C {lab_pin.sym} 100 4470 0 1 {name=l302 sig_type=std_logic lab=chpr_s}
N -20 4440 -60 4440 {lab=chop_q}
C {lab_pin.sym} -60 4440 0 0 {name=l303 sig_type=std_logic lab=chop_q}
N 20 4440 100 4440 {lab=vss}
C {lab_pin.sym} 100 4440 0 1 {name=l304 sig_type=std_logic lab=vss}
T {series NMOS} 230 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4440 0 0 {name=MNCHPRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 4410 820 4410 {lab=chpr_s}
C {lab_pin.sym} 820 4410 0 1 {name=l305 sig_type=std_logic lab=chpr_s}
N 740 4470 820 4470 {lab=vss}
C {lab_pin.sym} 820 4470 0 1 {name=l306 sig_type=std_logic lab=vss}
N 700 4440 660 4440 {lab=ready}
C {lab_pin.sym} 660 4440 0 0 {name=l307 sig_type=std_logic lab=ready}
N 740 4440 820 4440 {lab=vss}
C {lab_pin.sym} 820 4440 0 1 {name=l308 sig_type=std_logic lab=vss}
T {series NMOS} 950 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 4440 0 0 {name=MPCHPO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 4410 1540 4410 {lab=vdd_sw}
C {lab_pin.sym} 1540 4410 0 1 {name=l309 sig_type=std_logic lab=vdd_sw}
N 1460 4470 1540 4470 {lab=chop_out}
C {lab_pin.sym} 1540 4470 0 1 {name=l310 sig_type=std_logic lab=chop_out}
N 1420 4440 1380 4440 {lab=chop_out_b}
C {lab_pin.sym} 1380 4440 0 0 {name=l311 sig_type=std_logic lab=chop_out_b}
N 1460 4440 1540 4440 {lab=vdd_sw}
C {lab_pin.sym} 1540 4440 0 1 {name=l312 sig_type=std_logic lab=vdd_sw}
T {output, 50 fF, PMOS 2x for even edges} 1670 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 4440 0 0 {name=MNCHPO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 4410 2260 4410 {lab=chop_out}
C {lab_pin.sym} 2260 4410 0 1 {name=l313 sig_type=std_logic lab=chop_out}
N 2180 4470 2260 4470 {lab=vss}
C {lab_pin.sym} 2260 4470 0 1 {name=l314 sig_type=std_logic lab=vss}
N 2140 4440 2100 4440 {lab=chop_out_b}
C {lab_pin.sym} 2100 4440 0 0 {name=l315 sig_type=std_logic lab=chop_out_b}
N 2180 4440 2260 4440 {lab=vss}
C {lab_pin.sym} 2260 4440 0 1 {name=l316 sig_type=std_logic lab=vss}
T {output, 50 fF} 2390 4430 0 0 0.2 0.2 {}
T {power-down clamps} 0 4730 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4800 0 0 {name=MCL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 4770 100 4770 {lab=y}
C {lab_pin.sym} 100 4770 0 1 {name=l317 sig_type=std_logic lab=y}
N 20 4830 100 4830 {lab=vss}
C {lab_pin.sym} 100 4830 0 1 {name=l318 sig_type=std_logic lab=vss}
N -20 4800 -60 4800 {lab=pd}
C {lab_pin.sym} -60 4800 0 0 {name=l319 sig_type=std_logic lab=pd}
N 20 4800 100 4800 {lab=vss}
C {lab_pin.sym} 100 4800 0 1 {name=l320 sig_type=std_logic lab=vss}
T {holds y low, pull-down only because the rail is dead} 230 4790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4800 0 0 {name=MCL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 4770 820 4770 {lab=y_b}
C {lab_pin.sym} 820 4770 0 1 {name=l321 sig_type=std_logic lab=y_b}
N 740 4830 820 4830 {lab=vss}
C {lab_pin.sym} 820 4830 0 1 {name=l322 sig_type=std_logic lab=vss}
N 700 4800 660 4800 {lab=pd}
C {lab_pin.sym} 660 4800 0 0 {name=l323 sig_type=std_logic lab=pd}
N 740 4800 820 4800 {lab=vss}
C {lab_pin.sym} 820 4800 0 1 {name=l324 sig_type=std_logic lab=vss}
T {holds y_b low, pull-down only because the rail is dead} 950 4790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 4800 0 0 {name=MCL3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 4770 1540 4770 {lab=bitstream}
C {lab_pin.sym} 1540 4770 0 1 {name=l325 sig_type=std_logic lab=bitstream}
N 1460 4830 1540 4830 {lab=vss}
C {lab_pin.sym} 1540 4830 0 1 {name=l326 sig_type=std_logic lab=vss}
N 1420 4800 1380 4800 {lab=pd}
C {lab_pin.sym} 1380 4800 0 0 {name=l327 sig_type=std_logic lab=pd}
N 1460 4800 1540 4800 {lab=vss}
C {lab_pin.sym} 1540 4800 0 1 {name=l328 sig_type=std_logic lab=vss}
T {holds bitstream low, pull-down only because the rail is dead} 1670 4790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 4800 0 0 {name=MCL4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 4770 2260 4770 {lab=chop_out}
C {lab_pin.sym} 2260 4770 0 1 {name=l329 sig_type=std_logic lab=chop_out}
N 2180 4830 2260 4830 {lab=vss}
C {lab_pin.sym} 2260 4830 0 1 {name=l330 sig_type=std_logic lab=vss}
N 2140 4800 2100 4800 {lab=pd}
C {lab_pin.sym} 2100 4800 0 0 {name=l331 sig_type=std_logic lab=pd}
N 2180 4800 2260 4800 {lab=vss}
C {lab_pin.sym} 2260 4800 0 1 {name=l332 sig_type=std_logic lab=vss}
T {holds chop_out low, pull-down only because the rail is dead} 2390 4790 0 0 0.2 0.2 {}

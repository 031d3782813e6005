v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=enable}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd_sw}
C {opin.sym} -300 160 0 0 {name=p5 lab=power_good}
C {opin.sym} -300 200 0 0 {name=p6 lab=seq_rst_n}
C {opin.sym} -300 240 0 0 {name=p7 lab=pd}
C {ipin.sym} -300 280 0 0 {name=p8 lab=bias_req}
C {opin.sym} -300 320 0 0 {name=p9 lab=bias_en}
C {opin.sym} -300 360 0 0 {name=p10 lab=bias_en_b}
C {ipin.sym} -300 400 0 0 {name=p11 lab=reset_req}
C {opin.sym} -300 440 0 0 {name=p12 lab=reset}
C {ipin.sym} -300 480 0 0 {name=p13 lab=cmfb_req}
C {opin.sym} -300 520 0 0 {name=p14 lab=cmfb_init}
C {opin.sym} -300 560 0 0 {name=p15 lab=cmfb_init_b}
C {ipin.sym} -300 600 0 0 {name=p16 lab=ready_req}
C {opin.sym} -300 640 0 0 {name=p17 lab=ready}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MH1 l=0.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 100 -30 {lab=vdd}
C {lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 20 30 100 30 {lab=head_mid}
C {lab_pin.sym} 100 30 0 1 {name=l2 sig_type=std_logic lab=head_mid}
N -20 0 -60 0 {lab=pd}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=pd}
N 20 0 100 0 {lab=vdd}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {} 230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MH2 l=0.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 -30 820 -30 {lab=head_mid}
C {lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=head_mid}
N 740 30 820 30 {lab=vdd_sw}
C {lab_pin.sym} 820 30 0 1 {name=l6 sig_type=std_logic lab=vdd_sw}
N 700 0 660 0 {lab=pd}
C {lab_pin.sym} 660 0 0 0 {name=l7 sig_type=std_logic lab=pd}
N 740 0 820 0 {lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {} 950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MPULL l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 -30 1540 -30 {lab=vdd_sw}
C {lab_pin.sym} 1540 -30 0 1 {name=l9 sig_type=std_logic lab=vdd_sw}
N 1460 30 1540 30 {lab=vss}
C {lab_pin.sym} 1540 30 0 1 {name=l10 sig_type=std_logic lab=vss}
N 1420 0 1380 0 {lab=pd}
C {lab_pin.sym} 1380 0 0 0 {name=l11 sig_type=std_logic lab=pd}
N 1460 0 1540 0 {lab=vss}
C {lab_pin.sym} 1540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {} 1670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 0 0 0 {name=CDEC1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 2160 -30 2240 -30 {lab=vdd_sw}
C {lab_pin.sym} 2240 -30 0 1 {name=l13 sig_type=std_logic lab=vdd_sw}
N 2160 30 2240 30 {lab=vss}
C {lab_pin.sym} 2240 30 0 1 {name=l14 sig_type=std_logic lab=vss}
T {} 2390 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CDEC2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 0 170 80 170 {lab=vdd_sw}
C {lab_pin.sym} 80 170 0 1 {name=l15 sig_type=std_logic lab=vdd_sw}
N 0 230 80 230 {lab=vss}
C {lab_pin.sym} 80 230 0 1 {name=l16 sig_type=std_logic lab=vss}
T {} 230 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 200 0 0 {name=CDEC3 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 720 170 800 170 {lab=vdd_sw}
C {lab_pin.sym} 800 170 0 1 {name=l17 sig_type=std_logic lab=vdd_sw}
N 720 230 800 230 {lab=vss}
C {lab_pin.sym} 800 230 0 1 {name=l18 sig_type=std_logic lab=vss}
T {} 950 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 200 0 0 {name=CDEC4 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 1440 170 1520 170 {lab=vdd_sw}
C {lab_pin.sym} 1520 170 0 1 {name=l19 sig_type=std_logic lab=vdd_sw}
N 1440 230 1520 230 {lab=vss}
C {lab_pin.sym} 1520 230 0 1 {name=l20 sig_type=std_logic lab=vss}
T {} 1670 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 200 0 0 {name=MPPD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 170 2260 170 {lab=vdd}
C {lab_pin.sym} 2260 170 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 2180 230 2260 230 {lab=pd}
C {lab_pin.sym} 2260 230 0 1 {name=l22 sig_type=std_logic lab=pd}
N 2140 200 2100 200 {lab=enable}
C {lab_pin.sym} 2100 200 0 0 {name=l23 sig_type=std_logic lab=enable}
N 2180 200 2260 200 {lab=vdd}
C {lab_pin.sym} 2260 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {} 2390 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 370 100 370 {lab=pd}
C {lab_pin.sym} 100 370 0 1 {name=l25 sig_type=std_logic lab=pd}
N 20 430 100 430 {lab=vss}
C {lab_pin.sym} 100 430 0 1 {name=l26 sig_type=std_logic lab=vss}
N -20 400 -60 400 {lab=enable}
C {lab_pin.sym} -60 400 0 0 {name=l27 sig_type=std_logic lab=enable}
N 20 400 100 400 {lab=vss}
C {lab_pin.sym} 100 400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {} 230 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MPPGB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 370 820 370 {lab=vdd}
C {lab_pin.sym} 820 370 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 740 430 820 430 {lab=power_good_b}
C {lab_pin.sym} 820 430 0 1 {name=l30 sig_type=std_logic lab=power_good_b}
N 700 400 660 400 {lab=vdd_sw}
C {lab_pin.sym} 660 400 0 0 {name=l31 sig_type=std_logic lab=vdd_sw}
N 740 400 820 400 {lab=vdd}
C {lab_pin.sym} 820 400 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {} 950 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=MNPGB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 370 1540 370 {lab=power_good_b}
C {lab_pin.sym} 1540 370 0 1 {name=l33 sig_type=std_logic lab=power_good_b}
N 1460 430 1540 430 {lab=vss}
C {lab_pin.sym} 1540 430 0 1 {name=l34 sig_type=std_logic lab=vss}
N 1420 400 1380 400 {lab=vdd_sw}
C {lab_pin.sym} 1380 400 0 0 {name=l35 sig_type=std_logic lab=vdd_sw}
N 1460 400 1540 400 {lab=vss}
C {lab_pin.sym} 1540 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {} 1670 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 400 0 0 {name=MPPG l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 370 2260 370 {lab=vdd}
C {lab_pin.sym} 2260 370 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 2180 430 2260 430 {lab=power_good}
C {lab_pin.sym} 2260 430 0 1 {name=l38 sig_type=std_logic lab=power_good}
N 2140 400 2100 400 {lab=power_good_b}
C {lab_pin.sym} 2100 400 0 0 {name=l39 sig_type=std_logic lab=power_good_b}
N 2180 400 2260 400 {lab=vdd}
C {lab_pin.sym} 2260 400 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {} 2390 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNPG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 570 100 570 {lab=power_good}
C {lab_pin.sym} 100 570 0 1 {name=l41 sig_type=std_logic lab=power_good}
N 20 630 100 630 {lab=vss}
C {lab_pin.sym} 100 630 0 1 {name=l42 sig_type=std_logic lab=vss}
N -20 600 -60 600 {lab=power_good_b}
C {lab_pin.sym} -60 600 0 0 {name=l43 sig_type=std_logic lab=power_good_b}
N 20 600 100 600 {lab=vss}
C {lab_pin.sym} 100 600 0 1 {name=l44 sig_type=std_logic lab=vss}
T {} 230 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MNSEQ_RST_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 570 820 570 {lab=seq_rst_n}
C {lab_pin.sym} 820 570 0 1 {name=l45 sig_type=std_logic lab=seq_rst_n}
N 740 630 820 630 {lab=power_good}
C {lab_pin.sym} 820 630 0 1 {name=l46 sig_type=std_logic lab=power_good}
N 700 600 660 600 {lab=enable}
C {lab_pin.sym} 660 600 0 0 {name=l47 sig_type=std_logic lab=enable}
N 740 600 820 600 {lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l48 sig_type=std_logic lab=vss}
T {} 950 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MPSEQ_RST_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 570 1540 570 {lab=power_good}
C {lab_pin.sym} 1540 570 0 1 {name=l49 sig_type=std_logic lab=power_good}
N 1460 630 1540 630 {lab=seq_rst_n}
C {lab_pin.sym} 1540 630 0 1 {name=l50 sig_type=std_logic lab=seq_rst_n}
N 1420 600 1380 600 {lab=pd}
C {lab_pin.sym} 1380 600 0 0 {name=l51 sig_type=std_logic lab=pd}
N 1460 600 1540 600 {lab=vdd}
C {lab_pin.sym} 1540 600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {} 1670 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 600 0 0 {name=MCLSEQ_RST_N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 570 2260 570 {lab=seq_rst_n}
C {lab_pin.sym} 2260 570 0 1 {name=l53 sig_type=std_logic lab=seq_rst_n}
N 2180 630 2260 630 {lab=vss}
C {lab_pin.sym} 2260 630 0 1 {name=l54 sig_type=std_logic lab=vss}
N 2140 600 2100 600 {lab=pd}
C {lab_pin.sym} 2100 600 0 0 {name=l55 sig_type=std_logic lab=pd}
N 2180 600 2260 600 {lab=vss}
C {lab_pin.sym} 2260 600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {} 2390 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNBIAS_EN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 770 100 770 {lab=bias_en}
C {lab_pin.sym} 100 770 0 1 {name=l57 sig_type=std_logic lab=bias_en}
N 20 830 100 830 {lab=bias_req}
C {lab_pin.sym} 100 830 0 1 {name=l58 sig_type=std_logic lab=bias_req}
N -20 800 -60 800 {lab=enable}
C {lab_pin.sym} -60 800 0 0 {name=l59 sig_type=std_logic lab=enable}
N 20 800 100 800 {lab=vss}
C {lab_pin.sym} 100 800 0 1 {name=l60 sig_type=std_logic lab=vss}
T {} 230 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MPBIAS_EN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 770 820 770 {lab=bias_req}
C {lab_pin.sym} 820 770 0 1 {name=l61 sig_type=std_logic lab=bias_req}
N 740 830 820 830 {lab=bias_en}
C {lab_pin.sym} 820 830 0 1 {name=l62 sig_type=std_logic lab=bias_en}
N 700 800 660 800 {lab=pd}
C {lab_pin.sym} 660 800 0 0 {name=l63 sig_type=std_logic lab=pd}
N 740 800 820 800 {lab=vdd}
C {lab_pin.sym} 820 800 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {} 950 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=MCLBIAS_EN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 770 1540 770 {lab=bias_en}
C {lab_pin.sym} 1540 770 0 1 {name=l65 sig_type=std_logic lab=bias_en}
N 1460 830 1540 830 {lab=vss}
C {lab_pin.sym} 1540 830 0 1 {name=l66 sig_type=std_logic lab=vss}
N 1420 800 1380 800 {lab=pd}
C {lab_pin.sym} 1380 800 0 0 {name=l67 sig_type=std_logic lab=pd}
N 1460 800 1540 800 {lab=vss}
C {lab_pin.sym} 1540 800 0 1 {name=l68 sig_type=std_logic lab=vss}
T {} 1670 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 800 0 0 {name=MPBIASB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 770 2260 770 {lab=vdd}
C {lab_pin.sym} 2260 770 0 1 {name=l69 sig_type=std_logic lab=vdd}
N 2180 830 2260 830 {lab=bias_en_b}
C {lab_pin.sym} 2260 830 0 1 {name=l70 sig_type=std_logic lab=bias_en_b}
N 2140 800 2100 800 {lab=bias_en}
C {lab_pin.sym} 2100 800 0 0 {name=l71 sig_type=std_logic lab=bias_en}
N 2180 800 2260 800 {lab=vdd}
C {lab_pin.sym} 2260 800 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {} 2390 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNBIASB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 970 100 970 {lab=bias_en_b}
C {lab_pin.sym} 100 970 0 1 {name=l73 sig_type=std_logic lab=bias_en_b}
N 20 1030 100 1030 {lab=vss}
C {lab_pin.sym} 100 1030 0 1 {name=l74 sig_type=std_logic lab=vss}
N -20 1000 -60 1000 {lab=bias_en}
C {lab_pin.sym} -60 1000 0 0 {name=l75 sig_type=std_logic lab=bias_en}
N 20 1000 100 1000 {lab=vss}
C {lab_pin.sym} 100 1000 0 1 {name=l76 sig_type=std_logic lab=vss}
T {} 230 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=MNCMFB_INIT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 970 820 970 {lab=cmfb_init}
C {lab_pin.sym} 820 970 0 1 {name=l77 sig_type=std_logic lab=cmfb_init}
N 740 1030 820 1030 {lab=cmfb_req}
C {lab_pin.sym} 820 1030 0 1 {name=l78 sig_type=std_logic lab=cmfb_req}
N 700 1000 660 1000 {lab=enable}
C {lab_pin.sym} 660 1000 0 0 {name=l79 sig_type=std_logic lab=enable}
N 740 1000 820 1000 {lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l80 sig_type=std_logic lab=vss}
T {} 950 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1000 0 0 {name=MPCMFB_INIT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 970 1540 970 {lab=cmfb_req}
C {lab_pin.sym} 1540 970 0 1 {name=l81 sig_type=std_logic lab=cmfb_req}
N 1460 1030 1540 1030 {lab=cmfb_init}
C {lab_pin.sym} 1540 1030 0 1 {name=l82 sig_type=std_logic lab=cmfb_init}
N 1420 1000 1380 1000 {lab=pd}
C {lab_pin.sym} 1380 1000 0 0 {name=l83 sig_type=std_logic lab=pd}
N 1460 1000 1540 1000 {lab=vdd}
C {lab_pin.sym} 1540 1000 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {} 1670 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1000 0 0 {name=MCLCMFB_INIT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 970 2260 970 {lab=cmfb_init}
C {lab_pin.sym} 2260 970 0 1 {name=l85 sig_type=std_logic lab=cmfb_init}
N 2180 1030 2260 1030 {lab=vss}
C {lab_pin.sym} 2260 1030 0 1 {name=l86 sig_type=std_logic lab=vss}
N 2140 1000 2100 1000 {lab=pd}
C {lab_pin.sym} 2100 1000 0 0 {name=l87 sig_type=std_logic lab=pd}
N 2180 1000 2260 1000 {lab=vss}
C {lab_pin.sym} 2260 1000 0 1 {name=l88 sig_type=std_logic lab=vss}
T {} 2390 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPCMFBB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1170 100 1170 {lab=vdd}
C {lab_pin.sym} 100 1170 0 1 {name=l89 sig_type=std_logic lab=vdd}
N 20 1230 100 1230 {lab=cmfb_init_b}
C {lab_pin.sym} 100 1230 0 1 {name=l90 sig_type=std_logic lab=cmfb_init_b}
N -20 1200 -60 1200 {lab=cmfb_init}
C {lab_pin.sym} -60 1200 0 0 {name=l91 sig_type=std_logic lab=cmfb_init}
N 20 1200 100 1200 {lab=vdd}
C {lab_pin.sym} 100 1200 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {} 230 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=MNCMFBB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 1170 820 1170 {lab=cmfb_init_b}
C {lab_pin.sym} 820 1170 0 1 {name=l93 sig_type=std_logic lab=cmfb_init_b}
N 740 1230 820 1230 {lab=vss}
C {lab_pin.sym} 820 1230 0 1 {name=l94 sig_type=std_logic lab=vss}
N 700 1200 660 1200 {lab=cmfb_init}
C {lab_pin.sym} 660 1200 0 0 {name=l95 sig_type=std_logic lab=cmfb_init}
N 740 1200 820 1200 {lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l96 sig_type=std_logic lab=vss}
T {} 950 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=MNREADY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 1170 1540 1170 {lab=ready}
C {lab_pin.sym} 1540 1170 0 1 {name=l97 sig_type=std_logic lab=ready}
N 1460 1230 1540 1230 {lab=ready_req}
C {lab_pin.sym} 1540 1230 0 1 {name=l98 sig_type=std_logic lab=ready_req}
N 1420 1200 1380 1200 {lab=enable}
C {lab_pin.sym} 1380 1200 0 0 {name=l99 sig_type=std_logic lab=enable}
N 1460 1200 1540 1200 {lab=vss}
C {lab_pin.sym} 1540 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {} 1670 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1200 0 0 {name=MPREADY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 1170 2260 1170 {lab=ready_req}
C {lab_pin.sym} 2260 1170 0 1 {name=l101 sig_type=std_logic lab=ready_req}
N 2180 1230 2260 1230 {lab=ready}
C {lab_pin.sym} 2260 1230 0 1 {name=l102 sig_type=std_logic lab=ready}
N 2140 1200 2100 1200 {lab=pd}
C {lab_pin.sym} 2100 1200 0 0 {name=l103 sig_type=std_logic lab=pd}
N 2180 1200 2260 1200 {lab=vdd}
C {lab_pin.sym} 2260 1200 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {} 2390 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MCLREADY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1370 100 1370 {lab=ready}
C {lab_pin.sym} 100 1370 0 1 {name=l105 sig_type=std_logic lab=ready}
N 20 1430 100 1430 {lab=vss}
C {lab_pin.sym} 100 1430 0 1 {name=l106 sig_type=std_logic lab=vss}
N -20 1400 -60 1400 {lab=pd}
C {lab_pin.sym} -60 1400 0 0 {name=l107 sig_type=std_logic lab=pd}
N 20 1400 100 1400 {lab=vss}
C {lab_pin.sym} 100 1400 0 1 {name=l108 sig_type=std_logic lab=vss}
T {} 230 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1400 0 0 {name=MPRSTA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 1370 820 1370 {lab=vdd}
C {lab_pin.sym} 820 1370 0 1 {name=l109 sig_type=std_logic lab=vdd}
N 740 1430 820 1430 {lab=reset_s}
C {lab_pin.sym} 820 1430 0 1 {name=l110 sig_type=std_logic lab=reset_s}
N 700 1400 660 1400 {lab=power_good_b}
C {lab_pin.sym} 660 1400 0 0 {name=l111 sig_type=std_logic lab=power_good_b}
N 740 1400 820 1400 {lab=vdd}
C {lab_pin.sym} 820 1400 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {} 950 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1400 0 0 {name=MPRSTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 1370 1540 1370 {lab=reset_s}
C {lab_pin.sym} 1540 1370 0 1 {name=l113 sig_type=std_logic lab=reset_s}
N 1460 1430 1540 1430 {lab=reset_b}
C {lab_pin.sym} 1540 1430 0 1 {name=l114 sig_type=std_logic lab=reset_b}
N 1420 1400 1380 1400 {lab=reset_req}
C {lab_pin.sym} 1380 1400 0 0 {name=l115 sig_type=std_logic lab=reset_req}
N 1460 1400 1540 1400 {lab=vdd}
C {lab_pin.sym} 1540 1400 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {} 1670 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1400 0 0 {name=MNRSTA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1370 2260 1370 {lab=reset_b}
C {lab_pin.sym} 2260 1370 0 1 {name=l117 sig_type=std_logic lab=reset_b}
N 2180 1430 2260 1430 {lab=vss}
C {lab_pin.sym} 2260 1430 0 1 {name=l118 sig_type=std_logic lab=vss}
N 2140 1400 2100 1400 {lab=power_good_b}
C {lab_pin.sym} 2100 1400 0 0 {name=l119 sig_type=std_logic lab=power_good_b}
N 2180 1400 2260 1400 {lab=vss}
C {lab_pin.sym} 2260 1400 0 1 {name=l120 sig_type=std_logic lab=vss}
T {} 2390 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNRSTB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1570 100 1570 {lab=reset_b}
C {lab_pin.sym} 100 1570 0 1 {name=l121 sig_type=std_logic lab=reset_b}
N 20 1630 100 1630 {lab=vss}
C {lab_pin.sym} 100 1630 0 1 {name=l122 sig_type=std_logic lab=vss}
N -20 1600 -60 1600 {lab=reset_req}
C {lab_pin.sym} -60 1600 0 0 {name=l123 sig_type=std_logic lab=reset_req}
N 20 1600 100 1600 {lab=vss}
C {lab_pin.sym} 100 1600 0 1 {name=l124 sig_type=std_logic lab=vss}
T {} 230 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1600 0 0 {name=MPRST l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 1570 820 1570 {lab=vdd}
C {lab_pin.sym} 820 1570 0 1 {name=l125 sig_type=std_logic lab=vdd}
N 740 1630 820 1630 {lab=reset}
C {lab_pin.sym} 820 1630 0 1 {name=l126 sig_type=std_logic lab=reset}
N 700 1600 660 1600 {lab=reset_b}
C {lab_pin.sym} 660 1600 0 0 {name=l127 sig_type=std_logic lab=reset_b}
N 740 1600 820 1600 {lab=vdd}
C {lab_pin.sym} 820 1600 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {} 950 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1600 0 0 {name=MNRST l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 1570 1540 1570 {lab=reset}
C {lab_pin.sym} 1540 1570 0 1 {name=l129 sig_type=std_logic lab=reset}
N 1460 1630 1540 1630 {lab=vss}
C {lab_pin.sym} 1540 1630 0 1 {name=l130 sig_type=std_logic lab=vss}
N 1420 1600 1380 1600 {lab=reset_b}
C {lab_pin.sym} 1380 1600 0 0 {name=l131 sig_type=std_logic lab=reset_b}
N 1460 1600 1540 1600 {lab=vss}
C {lab_pin.sym} 1540 1600 0 1 {name=l132 sig_type=std_logic lab=vss}
T {} 1670 1590 0 0 0.2 0.2 {}

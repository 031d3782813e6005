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
T {switched rail} 0 -70 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MH1 l=0.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 100 -30 {lab=vdd}
C {lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 20 30 100 30 {lab=head_mid}
C {lab_pin.sym} 100 30 0 1 {name=l2 sig_type=std_logic lab=head_mid}
N -20 0 -60 0 {lab=pd}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=pd}
N 20 0 100 0 {lab=vdd}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {header, about 10 mV drop at 8 uA, 0.3 um for leakage} 230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MH2 l=0.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 -30 820 -30 {lab=head_mid}
C {lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=head_mid}
N 740 30 820 30 {lab=vdd_sw}
C {lab_pin.sym} 820 30 0 1 {name=l6 sig_type=std_logic lab=vdd_sw}
N 700 0 660 0 {lab=pd}
C {lab_pin.sym} 660 0 0 0 {name=l7 sig_type=std_logic lab=pd}
N 740 0 820 0 {lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {second header device, the stack leaks 2 nA at ff_hot} 950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MPULL l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 -30 1540 -30 {lab=vdd_sw}
C {lab_pin.sym} 1540 -30 0 1 {name=l9 sig_type=std_logic lab=vdd_sw}
N 1460 30 1540 30 {lab=vss}
C {lab_pin.sym} 1540 30 0 1 {name=l10 sig_type=std_logic lab=vss}
N 1420 0 1380 0 {lab=pd}
C {lab_pin.sym} 1380 0 0 0 {name=l11 sig_type=std_logic lab=pd}
N 1460 0 1540 0 {lab=vss}
C {lab_pin.sym} 1540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {weak pull-down, the rail rides through a short enable pulse} 1670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 0 0 0 {name=CDEC1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 2160 -30 2240 -30 {lab=vdd_sw}
C {lab_pin.sym} 2240 -30 0 1 {name=l13 sig_type=std_logic lab=vdd_sw}
N 2160 30 2240 30 {lab=vss}
C {lab_pin.sym} 2240 30 0 1 {name=l14 sig_type=std_logic lab=vss}
T {decoupling unit, 2.4 pF, about 30 mV droop per 250 fF driver edge} 2390 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CDEC2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 0 170 80 170 {lab=vdd_sw}
C {lab_pin.sym} 80 170 0 1 {name=l15 sig_type=std_logic lab=vdd_sw}
N 0 230 80 230 {lab=vss}
C {lab_pin.sym} 80 230 0 1 {name=l16 sig_type=std_logic lab=vss}
T {decoupling unit, 2.4 pF, about 30 mV droop per 250 fF driver edge} 230 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 200 0 0 {name=CDEC3 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 720 170 800 170 {lab=vdd_sw}
C {lab_pin.sym} 800 170 0 1 {name=l17 sig_type=std_logic lab=vdd_sw}
N 720 230 800 230 {lab=vss}
C {lab_pin.sym} 800 230 0 1 {name=l18 sig_type=std_logic lab=vss}
T {decoupling unit, 2.4 pF, about 30 mV droop per 250 fF driver edge} 950 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 200 0 0 {name=CDEC4 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 1440 170 1520 170 {lab=vdd_sw}
C {lab_pin.sym} 1520 170 0 1 {name=l19 sig_type=std_logic lab=vdd_sw}
N 1440 230 1520 230 {lab=vss}
C {lab_pin.sym} 1520 230 0 1 {name=l20 sig_type=std_logic lab=vss}
T {decoupling unit, 2.4 pF, about 30 mV droop per 250 fF driver edge} 1670 190 0 0 0.2 0.2 {}
T {power-down} 0 490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MPPD1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 530 100 530 {lab=vdd}
C {lab_pin.sym} 100 530 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 20 590 100 590 {lab=pd_ps}
C {lab_pin.sym} 100 590 0 1 {name=l22 sig_type=std_logic lab=pd_ps}
N -20 560 -60 560 {lab=enable}
C {lab_pin.sym} -60 560 0 0 {name=l23 sig_type=std_logic lab=enable}
N 20 560 100 560 {lab=vdd}
C {lab_pin.sym} 100 560 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {pd driver, always-on, 0.5 um PMOS cuts leakage} 230 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 560 0 0 {name=MPPD2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 530 820 530 {lab=pd_ps}
C {lab_pin.sym} 820 530 0 1 {name=l25 sig_type=std_logic lab=pd_ps}
N 740 590 820 590 {lab=pd}
C {lab_pin.sym} 820 590 0 1 {name=l26 sig_type=std_logic lab=pd}
N 700 560 660 560 {lab=enable}
C {lab_pin.sym} 660 560 0 0 {name=l27 sig_type=std_logic lab=enable}
N 740 560 820 560 {lab=vdd}
C {lab_pin.sym} 820 560 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {stacked with the one above for leakage} 950 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 560 0 0 {name=MNPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 530 1540 530 {lab=pd}
C {lab_pin.sym} 1540 530 0 1 {name=l29 sig_type=std_logic lab=pd}
N 1460 590 1540 590 {lab=pd_ns}
C {lab_pin.sym} 1540 590 0 1 {name=l30 sig_type=std_logic lab=pd_ns}
N 1420 560 1380 560 {lab=enable}
C {lab_pin.sym} 1380 560 0 0 {name=l31 sig_type=std_logic lab=enable}
N 1460 560 1540 560 {lab=vss}
C {lab_pin.sym} 1540 560 0 1 {name=l32 sig_type=std_logic lab=vss}
T {always-on, minimum-length NMOS leaks least in this PDK} 1670 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 560 0 0 {name=MNPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 530 2260 530 {lab=pd_ns}
C {lab_pin.sym} 2260 530 0 1 {name=l33 sig_type=std_logic lab=pd_ns}
N 2180 590 2260 590 {lab=vss}
C {lab_pin.sym} 2260 590 0 1 {name=l34 sig_type=std_logic lab=vss}
N 2140 560 2100 560 {lab=enable}
C {lab_pin.sym} 2100 560 0 0 {name=l35 sig_type=std_logic lab=enable}
N 2180 560 2260 560 {lab=vss}
C {lab_pin.sym} 2260 560 0 1 {name=l36 sig_type=std_logic lab=vss}
T {stacked with the one above for leakage} 2390 550 0 0 0.2 0.2 {}
T {power-good detector} 0 850 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=MPS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 890 100 890 {lab=vdd}
C {lab_pin.sym} 100 890 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 20 950 100 950 {lab=pg_sp}
C {lab_pin.sym} 100 950 0 1 {name=l38 sig_type=std_logic lab=pg_sp}
N -20 920 -60 920 {lab=vdd_sw}
C {lab_pin.sym} -60 920 0 0 {name=l39 sig_type=std_logic lab=vdd_sw}
N 20 920 100 920 {lab=vdd}
C {lab_pin.sym} 100 920 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {Schmitt input, strong PMOS puts the rising trip near 0.75 vdd} 230 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 920 0 0 {name=MPS2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 890 820 890 {lab=pg_sp}
C {lab_pin.sym} 820 890 0 1 {name=l41 sig_type=std_logic lab=pg_sp}
N 740 950 820 950 {lab=power_good_b}
C {lab_pin.sym} 820 950 0 1 {name=l42 sig_type=std_logic lab=power_good_b}
N 700 920 660 920 {lab=vdd_sw}
C {lab_pin.sym} 660 920 0 0 {name=l43 sig_type=std_logic lab=vdd_sw}
N 740 920 820 920 {lab=vdd}
C {lab_pin.sym} 820 920 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {Schmitt input, stacked} 950 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 920 0 0 {name=MPSF l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 890 1540 890 {lab=pg_sp}
C {lab_pin.sym} 1540 890 0 1 {name=l45 sig_type=std_logic lab=pg_sp}
N 1460 950 1540 950 {lab=vss}
C {lab_pin.sym} 1540 950 0 1 {name=l46 sig_type=std_logic lab=vss}
N 1420 920 1380 920 {lab=power_good_b}
C {lab_pin.sym} 1380 920 0 0 {name=l47 sig_type=std_logic lab=power_good_b}
N 1460 920 1540 920 {lab=vdd}
C {lab_pin.sym} 1540 920 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {falling-trip feedback, long for leakage} 1670 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 920 0 0 {name=MNS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 890 2260 890 {lab=power_good_b}
C {lab_pin.sym} 2260 890 0 1 {name=l49 sig_type=std_logic lab=power_good_b}
N 2180 950 2260 950 {lab=pg_sn}
C {lab_pin.sym} 2260 950 0 1 {name=l50 sig_type=std_logic lab=pg_sn}
N 2140 920 2100 920 {lab=vdd_sw}
C {lab_pin.sym} 2100 920 0 0 {name=l51 sig_type=std_logic lab=vdd_sw}
N 2180 920 2260 920 {lab=vss}
C {lab_pin.sym} 2260 920 0 1 {name=l52 sig_type=std_logic lab=vss}
T {Schmitt input, weak} 2390 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MNS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1090 100 1090 {lab=pg_sn}
C {lab_pin.sym} 100 1090 0 1 {name=l53 sig_type=std_logic lab=pg_sn}
N 20 1150 100 1150 {lab=pg_sn2}
C {lab_pin.sym} 100 1150 0 1 {name=l54 sig_type=std_logic lab=pg_sn2}
N -20 1120 -60 1120 {lab=vdd_sw}
C {lab_pin.sym} -60 1120 0 0 {name=l55 sig_type=std_logic lab=vdd_sw}
N 20 1120 100 1120 {lab=vss}
C {lab_pin.sym} 100 1120 0 1 {name=l56 sig_type=std_logic lab=vss}
T {weak stack against the feedback} 230 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1120 0 0 {name=MNS0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 1090 820 1090 {lab=pg_sn2}
C {lab_pin.sym} 820 1090 0 1 {name=l57 sig_type=std_logic lab=pg_sn2}
N 740 1150 820 1150 {lab=vss}
C {lab_pin.sym} 820 1150 0 1 {name=l58 sig_type=std_logic lab=vss}
N 700 1120 660 1120 {lab=vdd_sw}
C {lab_pin.sym} 660 1120 0 0 {name=l59 sig_type=std_logic lab=vdd_sw}
N 740 1120 820 1120 {lab=vss}
C {lab_pin.sym} 820 1120 0 1 {name=l60 sig_type=std_logic lab=vss}
T {third device, leakage} 950 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1120 0 0 {name=MNSF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 1090 1540 1090 {lab=vdd}
C {lab_pin.sym} 1540 1090 0 1 {name=l61 sig_type=std_logic lab=vdd}
N 1460 1150 1540 1150 {lab=pg_sn}
C {lab_pin.sym} 1540 1150 0 1 {name=l62 sig_type=std_logic lab=pg_sn}
N 1420 1120 1380 1120 {lab=power_good_b}
C {lab_pin.sym} 1380 1120 0 0 {name=l63 sig_type=std_logic lab=power_good_b}
N 1460 1120 1540 1120 {lab=vss}
C {lab_pin.sym} 1540 1120 0 1 {name=l64 sig_type=std_logic lab=vss}
T {rising-trip feedback, strong} 1670 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1120 0 0 {name=MPPG1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 1090 2260 1090 {lab=vdd}
C {lab_pin.sym} 2260 1090 0 1 {name=l65 sig_type=std_logic lab=vdd}
N 2180 1150 2260 1150 {lab=pg_ps}
C {lab_pin.sym} 2260 1150 0 1 {name=l66 sig_type=std_logic lab=pg_ps}
N 2140 1120 2100 1120 {lab=power_good_b}
C {lab_pin.sym} 2100 1120 0 0 {name=l67 sig_type=std_logic lab=power_good_b}
N 2180 1120 2260 1120 {lab=vdd}
C {lab_pin.sym} 2260 1120 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {power_good driver, always-on, 0.5 um PMOS cuts leakage} 2390 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MPPG2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1290 100 1290 {lab=pg_ps}
C {lab_pin.sym} 100 1290 0 1 {name=l69 sig_type=std_logic lab=pg_ps}
N 20 1350 100 1350 {lab=power_good}
C {lab_pin.sym} 100 1350 0 1 {name=l70 sig_type=std_logic lab=power_good}
N -20 1320 -60 1320 {lab=power_good_b}
C {lab_pin.sym} -60 1320 0 0 {name=l71 sig_type=std_logic lab=power_good_b}
N 20 1320 100 1320 {lab=vdd}
C {lab_pin.sym} 100 1320 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {stacked with the one above for leakage} 230 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1320 0 0 {name=MNPG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 1290 820 1290 {lab=power_good}
C {lab_pin.sym} 820 1290 0 1 {name=l73 sig_type=std_logic lab=power_good}
N 740 1350 820 1350 {lab=pg_ns}
C {lab_pin.sym} 820 1350 0 1 {name=l74 sig_type=std_logic lab=pg_ns}
N 700 1320 660 1320 {lab=power_good_b}
C {lab_pin.sym} 660 1320 0 0 {name=l75 sig_type=std_logic lab=power_good_b}
N 740 1320 820 1320 {lab=vss}
C {lab_pin.sym} 820 1320 0 1 {name=l76 sig_type=std_logic lab=vss}
T {always-on, minimum-length NMOS leaks least in this PDK} 950 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1320 0 0 {name=MNPG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 1290 1540 1290 {lab=pg_ns}
C {lab_pin.sym} 1540 1290 0 1 {name=l77 sig_type=std_logic lab=pg_ns}
N 1460 1350 1540 1350 {lab=vss}
C {lab_pin.sym} 1540 1350 0 1 {name=l78 sig_type=std_logic lab=vss}
N 1420 1320 1380 1320 {lab=power_good_b}
C {lab_pin.sym} 1380 1320 0 0 {name=l79 sig_type=std_logic lab=power_good_b}
N 1460 1320 1540 1320 {lab=vss}
C {lab_pin.sym} 1540 1320 0 1 {name=l80 sig_type=std_logic lab=vss}
T {stacked with the one above for leakage} 1670 1310 0 0 0.2 0.2 {}
T {sequencer reset} 0 1610 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MPSEQ1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1650 100 1650 {lab=vdd}
C {lab_pin.sym} 100 1650 0 1 {name=l81 sig_type=std_logic lab=vdd}
N 20 1710 100 1710 {lab=seq_ps}
C {lab_pin.sym} 100 1710 0 1 {name=l82 sig_type=std_logic lab=seq_ps}
N -20 1680 -60 1680 {lab=power_good_b}
C {lab_pin.sym} -60 1680 0 0 {name=l83 sig_type=std_logic lab=power_good_b}
N 20 1680 100 1680 {lab=vdd}
C {lab_pin.sym} 100 1680 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {power_good and enable, always-on, 0.5 um PMOS cuts leakage} 230 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1680 0 0 {name=MPSEQ2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 1650 820 1650 {lab=seq_ps}
C {lab_pin.sym} 820 1650 0 1 {name=l85 sig_type=std_logic lab=seq_ps}
N 740 1710 820 1710 {lab=seq_rst_n}
C {lab_pin.sym} 820 1710 0 1 {name=l86 sig_type=std_logic lab=seq_rst_n}
N 700 1680 660 1680 {lab=pd}
C {lab_pin.sym} 660 1680 0 0 {name=l87 sig_type=std_logic lab=pd}
N 740 1680 820 1680 {lab=vdd}
C {lab_pin.sym} 820 1680 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {series pair, slow edges are fine} 950 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1680 0 0 {name=MNSEQ1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 1650 1540 1650 {lab=seq_rst_n}
C {lab_pin.sym} 1540 1650 0 1 {name=l89 sig_type=std_logic lab=seq_rst_n}
N 1460 1710 1540 1710 {lab=vss}
C {lab_pin.sym} 1540 1710 0 1 {name=l90 sig_type=std_logic lab=vss}
N 1420 1680 1380 1680 {lab=power_good_b}
C {lab_pin.sym} 1380 1680 0 0 {name=l91 sig_type=std_logic lab=power_good_b}
N 1460 1680 1540 1680 {lab=vss}
C {lab_pin.sym} 1540 1680 0 1 {name=l92 sig_type=std_logic lab=vss}
T {always-on, minimum-length NMOS leaks least in this PDK} 1670 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1680 0 0 {name=MNSEQ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1650 2260 1650 {lab=seq_rst_n}
C {lab_pin.sym} 2260 1650 0 1 {name=l93 sig_type=std_logic lab=seq_rst_n}
N 2180 1710 2260 1710 {lab=vss}
C {lab_pin.sym} 2260 1710 0 1 {name=l94 sig_type=std_logic lab=vss}
N 2140 1680 2100 1680 {lab=pd}
C {lab_pin.sym} 2100 1680 0 0 {name=l95 sig_type=std_logic lab=pd}
N 2180 1680 2260 1680 {lab=vss}
C {lab_pin.sym} 2260 1680 0 1 {name=l96 sig_type=std_logic lab=vss}
T {always-on, minimum-length NMOS leaks least in this PDK} 2390 1670 0 0 0.2 0.2 {}
T {bias enable} 0 1970 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2040 0 0 {name=MPBIAS1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 2010 100 2010 {lab=vdd}
C {lab_pin.sym} 100 2010 0 1 {name=l97 sig_type=std_logic lab=vdd}
N 20 2070 100 2070 {lab=bias_en_b}
C {lab_pin.sym} 100 2070 0 1 {name=l98 sig_type=std_logic lab=bias_en_b}
N -20 2040 -60 2040 {lab=enable}
C {lab_pin.sym} -60 2040 0 0 {name=l99 sig_type=std_logic lab=enable}
N 20 2040 100 2040 {lab=vdd}
C {lab_pin.sym} 100 2040 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {bias_en_b, high in power-down, always-on, 0.5 um PMOS cuts leakage} 230 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2040 0 0 {name=MPBIAS2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 2010 820 2010 {lab=vdd}
C {lab_pin.sym} 820 2010 0 1 {name=l101 sig_type=std_logic lab=vdd}
N 740 2070 820 2070 {lab=bias_en_b}
C {lab_pin.sym} 820 2070 0 1 {name=l102 sig_type=std_logic lab=bias_en_b}
N 700 2040 660 2040 {lab=bias_req}
C {lab_pin.sym} 660 2040 0 0 {name=l103 sig_type=std_logic lab=bias_req}
N 740 2040 820 2040 {lab=vdd}
C {lab_pin.sym} 820 2040 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {always-on, 0.5 um PMOS cuts leakage} 950 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2040 0 0 {name=MNBIAS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 2010 1540 2010 {lab=bias_en_b}
C {lab_pin.sym} 1540 2010 0 1 {name=l105 sig_type=std_logic lab=bias_en_b}
N 1460 2070 1540 2070 {lab=bias_ns}
C {lab_pin.sym} 1540 2070 0 1 {name=l106 sig_type=std_logic lab=bias_ns}
N 1420 2040 1380 2040 {lab=enable}
C {lab_pin.sym} 1380 2040 0 0 {name=l107 sig_type=std_logic lab=enable}
N 1460 2040 1540 2040 {lab=vss}
C {lab_pin.sym} 1540 2040 0 1 {name=l108 sig_type=std_logic lab=vss}
T {series pair, both off in power-down} 1670 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2040 0 0 {name=MNBIAS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 2010 2260 2010 {lab=bias_ns}
C {lab_pin.sym} 2260 2010 0 1 {name=l109 sig_type=std_logic lab=bias_ns}
N 2180 2070 2260 2070 {lab=vss}
C {lab_pin.sym} 2260 2070 0 1 {name=l110 sig_type=std_logic lab=vss}
N 2140 2040 2100 2040 {lab=bias_req}
C {lab_pin.sym} 2100 2040 0 0 {name=l111 sig_type=std_logic lab=bias_req}
N 2180 2040 2260 2040 {lab=vss}
C {lab_pin.sym} 2260 2040 0 1 {name=l112 sig_type=std_logic lab=vss}
T {always-on, minimum-length NMOS leaks least in this PDK} 2390 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=MPBIASI1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 2210 100 2210 {lab=vdd}
C {lab_pin.sym} 100 2210 0 1 {name=l113 sig_type=std_logic lab=vdd}
N 20 2270 100 2270 {lab=biasi_ps}
C {lab_pin.sym} 100 2270 0 1 {name=l114 sig_type=std_logic lab=biasi_ps}
N -20 2240 -60 2240 {lab=bias_en_b}
C {lab_pin.sym} -60 2240 0 0 {name=l115 sig_type=std_logic lab=bias_en_b}
N 20 2240 100 2240 {lab=vdd}
C {lab_pin.sym} 100 2240 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {bias_en driver, always-on, 0.5 um PMOS cuts leakage} 230 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2240 0 0 {name=MPBIASI2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 2210 820 2210 {lab=biasi_ps}
C {lab_pin.sym} 820 2210 0 1 {name=l117 sig_type=std_logic lab=biasi_ps}
N 740 2270 820 2270 {lab=bias_en}
C {lab_pin.sym} 820 2270 0 1 {name=l118 sig_type=std_logic lab=bias_en}
N 700 2240 660 2240 {lab=bias_en_b}
C {lab_pin.sym} 660 2240 0 0 {name=l119 sig_type=std_logic lab=bias_en_b}
N 740 2240 820 2240 {lab=vdd}
C {lab_pin.sym} 820 2240 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {stacked with the one above for leakage} 950 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2240 0 0 {name=MNBIASI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 2210 1540 2210 {lab=bias_en}
C {lab_pin.sym} 1540 2210 0 1 {name=l121 sig_type=std_logic lab=bias_en}
N 1460 2270 1540 2270 {lab=biasi_ns}
C {lab_pin.sym} 1540 2270 0 1 {name=l122 sig_type=std_logic lab=biasi_ns}
N 1420 2240 1380 2240 {lab=bias_en_b}
C {lab_pin.sym} 1380 2240 0 0 {name=l123 sig_type=std_logic lab=bias_en_b}
N 1460 2240 1540 2240 {lab=vss}
C {lab_pin.sym} 1540 2240 0 1 {name=l124 sig_type=std_logic lab=vss}
T {always-on, minimum-length NMOS leaks least in this PDK} 1670 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2240 0 0 {name=MNBIASI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 2210 2260 2210 {lab=biasi_ns}
C {lab_pin.sym} 2260 2210 0 1 {name=l125 sig_type=std_logic lab=biasi_ns}
N 2180 2270 2260 2270 {lab=vss}
C {lab_pin.sym} 2260 2270 0 1 {name=l126 sig_type=std_logic lab=vss}
N 2140 2240 2100 2240 {lab=bias_en_b}
C {lab_pin.sym} 2100 2240 0 0 {name=l127 sig_type=std_logic lab=bias_en_b}
N 2180 2240 2260 2240 {lab=vss}
C {lab_pin.sym} 2260 2240 0 1 {name=l128 sig_type=std_logic lab=vss}
T {stacked with the one above for leakage} 2390 2230 0 0 0.2 0.2 {}
T {integrator reset} 0 2530 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPRST1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 2570 100 2570 {lab=vdd}
C {lab_pin.sym} 100 2570 0 1 {name=l129 sig_type=std_logic lab=vdd}
N 20 2630 100 2630 {lab=rst_ps}
C {lab_pin.sym} 100 2630 0 1 {name=l130 sig_type=std_logic lab=rst_ps}
N -20 2600 -60 2600 {lab=pd}
C {lab_pin.sym} -60 2600 0 0 {name=l131 sig_type=std_logic lab=pd}
N 20 2600 100 2600 {lab=vdd}
C {lab_pin.sym} 100 2600 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {reset_b, always-on, 0.5 um PMOS cuts leakage} 230 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2600 0 0 {name=MPRST2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 2570 820 2570 {lab=rst_ps}
C {lab_pin.sym} 820 2570 0 1 {name=l133 sig_type=std_logic lab=rst_ps}
N 740 2630 820 2630 {lab=reset_b}
C {lab_pin.sym} 820 2630 0 1 {name=l134 sig_type=std_logic lab=reset_b}
N 700 2600 660 2600 {lab=reset_req}
C {lab_pin.sym} 660 2600 0 0 {name=l135 sig_type=std_logic lab=reset_req}
N 740 2600 820 2600 {lab=vdd}
C {lab_pin.sym} 820 2600 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {series pair, slow edges are fine} 950 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2600 0 0 {name=MNRST1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 2570 1540 2570 {lab=reset_b}
C {lab_pin.sym} 1540 2570 0 1 {name=l137 sig_type=std_logic lab=reset_b}
N 1460 2630 1540 2630 {lab=vss}
C {lab_pin.sym} 1540 2630 0 1 {name=l138 sig_type=std_logic lab=vss}
N 1420 2600 1380 2600 {lab=pd}
C {lab_pin.sym} 1380 2600 0 0 {name=l139 sig_type=std_logic lab=pd}
N 1460 2600 1540 2600 {lab=vss}
C {lab_pin.sym} 1540 2600 0 1 {name=l140 sig_type=std_logic lab=vss}
T {always-on, minimum-length NMOS leaks least in this PDK} 1670 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2600 0 0 {name=MNRST2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 2570 2260 2570 {lab=reset_b}
C {lab_pin.sym} 2260 2570 0 1 {name=l141 sig_type=std_logic lab=reset_b}
N 2180 2630 2260 2630 {lab=vss}
C {lab_pin.sym} 2260 2630 0 1 {name=l142 sig_type=std_logic lab=vss}
N 2140 2600 2100 2600 {lab=reset_req}
C {lab_pin.sym} 2100 2600 0 0 {name=l143 sig_type=std_logic lab=reset_req}
N 2180 2600 2260 2600 {lab=vss}
C {lab_pin.sym} 2260 2600 0 1 {name=l144 sig_type=std_logic lab=vss}
T {always-on, minimum-length NMOS leaks least in this PDK} 2390 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MPRSTI1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 2770 100 2770 {lab=vdd}
C {lab_pin.sym} 100 2770 0 1 {name=l145 sig_type=std_logic lab=vdd}
N 20 2830 100 2830 {lab=rsti_ps}
C {lab_pin.sym} 100 2830 0 1 {name=l146 sig_type=std_logic lab=rsti_ps}
N -20 2800 -60 2800 {lab=reset_b}
C {lab_pin.sym} -60 2800 0 0 {name=l147 sig_type=std_logic lab=reset_b}
N 20 2800 100 2800 {lab=vdd}
C {lab_pin.sym} 100 2800 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {reset, high in power-down, always-on, 0.5 um PMOS cuts leakage} 230 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2800 0 0 {name=MPRSTI2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 2770 820 2770 {lab=rsti_ps}
C {lab_pin.sym} 820 2770 0 1 {name=l149 sig_type=std_logic lab=rsti_ps}
N 740 2830 820 2830 {lab=reset}
C {lab_pin.sym} 820 2830 0 1 {name=l150 sig_type=std_logic lab=reset}
N 700 2800 660 2800 {lab=reset_b}
C {lab_pin.sym} 660 2800 0 0 {name=l151 sig_type=std_logic lab=reset_b}
N 740 2800 820 2800 {lab=vdd}
C {lab_pin.sym} 820 2800 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {stacked with the one above for leakage} 950 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2800 0 0 {name=MNRSTI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 2770 1540 2770 {lab=reset}
C {lab_pin.sym} 1540 2770 0 1 {name=l153 sig_type=std_logic lab=reset}
N 1460 2830 1540 2830 {lab=rsti_ns}
C {lab_pin.sym} 1540 2830 0 1 {name=l154 sig_type=std_logic lab=rsti_ns}
N 1420 2800 1380 2800 {lab=reset_b}
C {lab_pin.sym} 1380 2800 0 0 {name=l155 sig_type=std_logic lab=reset_b}
N 1460 2800 1540 2800 {lab=vss}
C {lab_pin.sym} 1540 2800 0 1 {name=l156 sig_type=std_logic lab=vss}
T {always-on, minimum-length NMOS leaks least in this PDK} 1670 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2800 0 0 {name=MNRSTI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 2770 2260 2770 {lab=rsti_ns}
C {lab_pin.sym} 2260 2770 0 1 {name=l157 sig_type=std_logic lab=rsti_ns}
N 2180 2830 2260 2830 {lab=vss}
C {lab_pin.sym} 2260 2830 0 1 {name=l158 sig_type=std_logic lab=vss}
N 2140 2800 2100 2800 {lab=reset_b}
C {lab_pin.sym} 2100 2800 0 0 {name=l159 sig_type=std_logic lab=reset_b}
N 2180 2800 2260 2800 {lab=vss}
C {lab_pin.sym} 2260 2800 0 1 {name=l160 sig_type=std_logic lab=vss}
T {stacked with the one above for leakage} 2390 2790 0 0 0.2 0.2 {}
T {cmfb init} 0 3090 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3160 0 0 {name=MPCMFB1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 3130 100 3130 {lab=vdd}
C {lab_pin.sym} 100 3130 0 1 {name=l161 sig_type=std_logic lab=vdd}
N 20 3190 100 3190 {lab=cmfb_init_b}
C {lab_pin.sym} 100 3190 0 1 {name=l162 sig_type=std_logic lab=cmfb_init_b}
N -20 3160 -60 3160 {lab=enable}
C {lab_pin.sym} -60 3160 0 0 {name=l163 sig_type=std_logic lab=enable}
N 20 3160 100 3160 {lab=vdd}
C {lab_pin.sym} 100 3160 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {cmfb_init_b, high in power-down, always-on, 0.5 um PMOS cuts leakage} 230 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3160 0 0 {name=MPCMFB2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 3130 820 3130 {lab=vdd}
C {lab_pin.sym} 820 3130 0 1 {name=l165 sig_type=std_logic lab=vdd}
N 740 3190 820 3190 {lab=cmfb_init_b}
C {lab_pin.sym} 820 3190 0 1 {name=l166 sig_type=std_logic lab=cmfb_init_b}
N 700 3160 660 3160 {lab=cmfb_req}
C {lab_pin.sym} 660 3160 0 0 {name=l167 sig_type=std_logic lab=cmfb_req}
N 740 3160 820 3160 {lab=vdd}
C {lab_pin.sym} 820 3160 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {always-on, 0.5 um PMOS cuts leakage} 950 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3160 0 0 {name=MNCMFB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 3130 1540 3130 {lab=cmfb_init_b}
C {lab_pin.sym} 1540 3130 0 1 {name=l169 sig_type=std_logic lab=cmfb_init_b}
N 1460 3190 1540 3190 {lab=cmfb_ns}
C {lab_pin.sym} 1540 3190 0 1 {name=l170 sig_type=std_logic lab=cmfb_ns}
N 1420 3160 1380 3160 {lab=enable}
C {lab_pin.sym} 1380 3160 0 0 {name=l171 sig_type=std_logic lab=enable}
N 1460 3160 1540 3160 {lab=vss}
C {lab_pin.sym} 1540 3160 0 1 {name=l172 sig_type=std_logic lab=vss}
T {series pair, both off in power-down} 1670 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 3160 0 0 {name=MNCMFB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 3130 2260 3130 {lab=cmfb_ns}
C {lab_pin.sym} 2260 3130 0 1 {name=l173 sig_type=std_logic lab=cmfb_ns}
N 2180 3190 2260 3190 {lab=vss}
C {lab_pin.sym} 2260 3190 0 1 {name=l174 sig_type=std_logic lab=vss}
N 2140 3160 2100 3160 {lab=cmfb_req}
C {lab_pin.sym} 2100 3160 0 0 {name=l175 sig_type=std_logic lab=cmfb_req}
N 2180 3160 2260 3160 {lab=vss}
C {lab_pin.sym} 2260 3160 0 1 {name=l176 sig_type=std_logic lab=vss}
T {always-on, minimum-length NMOS leaks least in this PDK} 2390 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3360 0 0 {name=MPCMFBI1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 3330 100 3330 {lab=vdd}
C {lab_pin.sym} 100 3330 0 1 {name=l177 sig_type=std_logic lab=vdd}
N 20 3390 100 3390 {lab=cmfbi_ps}
C {lab_pin.sym} 100 3390 0 1 {name=l178 sig_type=std_logic lab=cmfbi_ps}
N -20 3360 -60 3360 {lab=cmfb_init_b}
C {lab_pin.sym} -60 3360 0 0 {name=l179 sig_type=std_logic lab=cmfb_init_b}
N 20 3360 100 3360 {lab=vdd}
C {lab_pin.sym} 100 3360 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {cmfb_init driver, always-on, 0.5 um PMOS cuts leakage} 230 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3360 0 0 {name=MPCMFBI2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 3330 820 3330 {lab=cmfbi_ps}
C {lab_pin.sym} 820 3330 0 1 {name=l181 sig_type=std_logic lab=cmfbi_ps}
N 740 3390 820 3390 {lab=cmfb_init}
C {lab_pin.sym} 820 3390 0 1 {name=l182 sig_type=std_logic lab=cmfb_init}
N 700 3360 660 3360 {lab=cmfb_init_b}
C {lab_pin.sym} 660 3360 0 0 {name=l183 sig_type=std_logic lab=cmfb_init_b}
N 740 3360 820 3360 {lab=vdd}
C {lab_pin.sym} 820 3360 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {stacked with the one above for leakage} 950 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3360 0 0 {name=MNCMFBI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 3330 1540 3330 {lab=cmfb_init}
C {lab_pin.sym} 1540 3330 0 1 {name=l185 sig_type=std_logic lab=cmfb_init}
N 1460 3390 1540 3390 {lab=cmfbi_ns}
C {lab_pin.sym} 1540 3390 0 1 {name=l186 sig_type=std_logic lab=cmfbi_ns}
N 1420 3360 1380 3360 {lab=cmfb_init_b}
C {lab_pin.sym} 1380 3360 0 0 {name=l187 sig_type=std_logic lab=cmfb_init_b}
N 1460 3360 1540 3360 {lab=vss}
C {lab_pin.sym} 1540 3360 0 1 {name=l188 sig_type=std_logic lab=vss}
T {always-on, minimum-length NMOS leaks least in this PDK} 1670 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 3360 0 0 {name=MNCMFBI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 3330 2260 3330 {lab=cmfbi_ns}
C {lab_pin.sym} 2260 3330 0 1 {name=l189 sig_type=std_logic lab=cmfbi_ns}
N 2180 3390 2260 3390 {lab=vss}
C {lab_pin.sym} 2260 3390 0 1 {name=l190 sig_type=std_logic lab=vss}
N 2140 3360 2100 3360 {lab=cmfb_init_b}
C {lab_pin.sym} 2100 3360 0 0 {name=l191 sig_type=std_logic lab=cmfb_init_b}
N 2180 3360 2260 3360 {lab=vss}
C {lab_pin.sym} 2260 3360 0 1 {name=l192 sig_type=std_logic lab=vss}
T {stacked with the one above for leakage} 2390 3350 0 0 0.2 0.2 {}
T {ready} 0 3650 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3720 0 0 {name=MPRDY1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 3690 100 3690 {lab=vdd}
C {lab_pin.sym} 100 3690 0 1 {name=l193 sig_type=std_logic lab=vdd}
N 20 3750 100 3750 {lab=ready_b}
C {lab_pin.sym} 100 3750 0 1 {name=l194 sig_type=std_logic lab=ready_b}
N -20 3720 -60 3720 {lab=enable}
C {lab_pin.sym} -60 3720 0 0 {name=l195 sig_type=std_logic lab=enable}
N 20 3720 100 3720 {lab=vdd}
C {lab_pin.sym} 100 3720 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {ready_b, always-on, 0.5 um PMOS cuts leakage} 230 3710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3720 0 0 {name=MPRDY2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 3690 820 3690 {lab=vdd}
C {lab_pin.sym} 820 3690 0 1 {name=l197 sig_type=std_logic lab=vdd}
N 740 3750 820 3750 {lab=ready_b}
C {lab_pin.sym} 820 3750 0 1 {name=l198 sig_type=std_logic lab=ready_b}
N 700 3720 660 3720 {lab=ready_req}
C {lab_pin.sym} 660 3720 0 0 {name=l199 sig_type=std_logic lab=ready_req}
N 740 3720 820 3720 {lab=vdd}
C {lab_pin.sym} 820 3720 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {always-on, 0.5 um PMOS cuts leakage} 950 3710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3720 0 0 {name=MNRDY1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 3690 1540 3690 {lab=ready_b}
C {lab_pin.sym} 1540 3690 0 1 {name=l201 sig_type=std_logic lab=ready_b}
N 1460 3750 1540 3750 {lab=rdy_ns}
C {lab_pin.sym} 1540 3750 0 1 {name=l202 sig_type=std_logic lab=rdy_ns}
N 1420 3720 1380 3720 {lab=enable}
C {lab_pin.sym} 1380 3720 0 0 {name=l203 sig_type=std_logic lab=enable}
N 1460 3720 1540 3720 {lab=vss}
C {lab_pin.sym} 1540 3720 0 1 {name=l204 sig_type=std_logic lab=vss}
T {series pair, both off in power-down} 1670 3710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 3720 0 0 {name=MNRDY2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 3690 2260 3690 {lab=rdy_ns}
C {lab_pin.sym} 2260 3690 0 1 {name=l205 sig_type=std_logic lab=rdy_ns}
N 2180 3750 2260 3750 {lab=vss}
C {lab_pin.sym} 2260 3750 0 1 {name=l206 sig_type=std_logic lab=vss}
N 2140 3720 2100 3720 {lab=ready_req}
C {lab_pin.sym} 2100 3720 0 0 {name=l207 sig_type=std_logic lab=ready_req}
N 2180 3720 2260 3720 {lab=vss}
C {lab_pin.sym} 2260 3720 0 1 {name=l208 sig_type=std_logic lab=vss}
T {always-on, minimum-length NMOS leaks least in this PDK} 2390 3710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3920 0 0 {name=MPRDYI1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 3890 100 3890 {lab=vdd}
C {lab_pin.sym} 100 3890 0 1 {name=l209 sig_type=std_logic lab=vdd}
N 20 3950 100 3950 {lab=rdyi_ps}
C {lab_pin.sym} 100 3950 0 1 {name=l210 sig_type=std_logic lab=rdyi_ps}
N -20 3920 -60 3920 {lab=ready_b}
C {lab_pin.sym} -60 3920 0 0 {name=l211 sig_type=std_logic lab=ready_b}
N 20 3920 100 3920 {lab=vdd}
C {lab_pin.sym} 100 3920 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {ready driver, always-on, 0.5 um PMOS cuts leakage} 230 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3920 0 0 {name=MPRDYI2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 3890 820 3890 {lab=rdyi_ps}
C {lab_pin.sym} 820 3890 0 1 {name=l213 sig_type=std_logic lab=rdyi_ps}
N 740 3950 820 3950 {lab=ready}
C {lab_pin.sym} 820 3950 0 1 {name=l214 sig_type=std_logic lab=ready}
N 700 3920 660 3920 {lab=ready_b}
C {lab_pin.sym} 660 3920 0 0 {name=l215 sig_type=std_logic lab=ready_b}
N 740 3920 820 3920 {lab=vdd}
C {lab_pin.sym} 820 3920 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {stacked with the one above for leakage} 950 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3920 0 0 {name=MNRDYI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 3890 1540 3890 {lab=ready}
C {lab_pin.sym} 1540 3890 0 1 {name=l217 sig_type=std_logic lab=ready}
N 1460 3950 1540 3950 {lab=rdyi_ns}
C {lab_pin.sym} 1540 3950 0 1 {name=l218 sig_type=std_logic lab=rdyi_ns}
N 1420 3920 1380 3920 {lab=ready_b}
C {lab_pin.sym} 1380 3920 0 0 {name=l219 sig_type=std_logic lab=ready_b}
N 1460 3920 1540 3920 {lab=vss}
C {lab_pin.sym} 1540 3920 0 1 {name=l220 sig_type=std_logic lab=vss}
T {always-on, minimum-length NMOS leaks least in this PDK} 1670 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 3920 0 0 {name=MNRDYI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 3890 2260 3890 {lab=rdyi_ns}
C {lab_pin.sym} 2260 3890 0 1 {name=l221 sig_type=std_logic lab=rdyi_ns}
N 2180 3950 2260 3950 {lab=vss}
C {lab_pin.sym} 2260 3950 0 1 {name=l222 sig_type=std_logic lab=vss}
N 2140 3920 2100 3920 {lab=ready_b}
C {lab_pin.sym} 2100 3920 0 0 {name=l223 sig_type=std_logic lab=ready_b}
N 2180 3920 2260 3920 {lab=vss}
C {lab_pin.sym} 2260 3920 0 1 {name=l224 sig_type=std_logic lab=vss}
T {stacked with the one above for leakage} 2390 3910 0 0 0.2 0.2 {}

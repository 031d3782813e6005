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
T {decoupling unit} 230 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 200 0 0 {name=CDEC3 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 720 170 800 170 {lab=vdd_sw}
C {lab_pin.sym} 800 170 0 1 {name=l17 sig_type=std_logic lab=vdd_sw}
N 720 230 800 230 {lab=vss}
C {lab_pin.sym} 800 230 0 1 {name=l18 sig_type=std_logic lab=vss}
T {decoupling unit} 950 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 200 0 0 {name=CDEC4 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 1440 170 1520 170 {lab=vdd_sw}
C {lab_pin.sym} 1520 170 0 1 {name=l19 sig_type=std_logic lab=vdd_sw}
N 1440 230 1520 230 {lab=vss}
C {lab_pin.sym} 1520 230 0 1 {name=l20 sig_type=std_logic lab=vss}
T {decoupling unit} 1670 190 0 0 0.2 0.2 {}
T {power-down control} 0 490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MPPD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 530 100 530 {lab=vdd}
C {lab_pin.sym} 100 530 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 20 590 100 590 {lab=pd}
C {lab_pin.sym} 100 590 0 1 {name=l22 sig_type=std_logic lab=pd}
N -20 560 -60 560 {lab=enable}
C {lab_pin.sym} -60 560 0 0 {name=l23 sig_type=std_logic lab=enable}
N 20 560 100 560 {lab=vdd}
C {lab_pin.sym} 100 560 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {header gates and 100 fF, fast for a 50 ns pulse} 230 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 560 0 0 {name=MNPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 530 820 530 {lab=pd}
C {lab_pin.sym} 820 530 0 1 {name=l25 sig_type=std_logic lab=pd}
N 740 590 820 590 {lab=vss}
C {lab_pin.sym} 820 590 0 1 {name=l26 sig_type=std_logic lab=vss}
N 700 560 660 560 {lab=enable}
C {lab_pin.sym} 660 560 0 0 {name=l27 sig_type=std_logic lab=enable}
N 740 560 820 560 {lab=vss}
C {lab_pin.sym} 820 560 0 1 {name=l28 sig_type=std_logic lab=vss}
T {minimum length leaks least at ff_hot} 950 550 0 0 0.2 0.2 {}
T {power-good detector} 0 850 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=MPPGB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 890 100 890 {lab=vdd}
C {lab_pin.sym} 100 890 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 20 950 100 950 {lab=power_good_b}
C {lab_pin.sym} 100 950 0 1 {name=l30 sig_type=std_logic lab=power_good_b}
N -20 920 -60 920 {lab=vdd_sw}
C {lab_pin.sym} -60 920 0 0 {name=l31 sig_type=std_logic lab=vdd_sw}
N 20 920 100 920 {lab=vdd}
C {lab_pin.sym} 100 920 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {strong PMOS, trips near vdd minus one threshold} 230 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 920 0 0 {name=MNPGB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 890 820 890 {lab=power_good_b}
C {lab_pin.sym} 820 890 0 1 {name=l33 sig_type=std_logic lab=power_good_b}
N 740 950 820 950 {lab=vss}
C {lab_pin.sym} 820 950 0 1 {name=l34 sig_type=std_logic lab=vss}
N 700 920 660 920 {lab=vdd_sw}
C {lab_pin.sym} 660 920 0 0 {name=l35 sig_type=std_logic lab=vdd_sw}
N 740 920 820 920 {lab=vss}
C {lab_pin.sym} 820 920 0 1 {name=l36 sig_type=std_logic lab=vss}
T {weak, minimum length for leakage} 950 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 920 0 0 {name=MPPG l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 890 1540 890 {lab=vdd}
C {lab_pin.sym} 1540 890 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 1460 950 1540 950 {lab=power_good}
C {lab_pin.sym} 1540 950 0 1 {name=l38 sig_type=std_logic lab=power_good}
N 1420 920 1380 920 {lab=power_good_b}
C {lab_pin.sym} 1380 920 0 0 {name=l39 sig_type=std_logic lab=power_good_b}
N 1460 920 1540 920 {lab=vdd}
C {lab_pin.sym} 1540 920 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {weak, low trip point so power_good waits for a full rail} 1670 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 920 0 0 {name=MNPG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 890 2260 890 {lab=power_good}
C {lab_pin.sym} 2260 890 0 1 {name=l41 sig_type=std_logic lab=power_good}
N 2180 950 2260 950 {lab=vss}
C {lab_pin.sym} 2260 950 0 1 {name=l42 sig_type=std_logic lab=vss}
N 2140 920 2100 920 {lab=power_good_b}
C {lab_pin.sym} 2100 920 0 0 {name=l43 sig_type=std_logic lab=power_good_b}
N 2180 920 2260 920 {lab=vss}
C {lab_pin.sym} 2260 920 0 1 {name=l44 sig_type=std_logic lab=vss}
T {low trip point} 2390 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MNSEQ_RST_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1090 100 1090 {lab=seq_rst_n}
C {lab_pin.sym} 100 1090 0 1 {name=l45 sig_type=std_logic lab=seq_rst_n}
N 20 1150 100 1150 {lab=power_good}
C {lab_pin.sym} 100 1150 0 1 {name=l46 sig_type=std_logic lab=power_good}
N -20 1120 -60 1120 {lab=enable}
C {lab_pin.sym} -60 1120 0 0 {name=l47 sig_type=std_logic lab=enable}
N 20 1120 100 1120 {lab=vss}
C {lab_pin.sym} 100 1120 0 1 {name=l48 sig_type=std_logic lab=vss}
T {power_good and enable, 80 fF} 230 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1120 0 0 {name=MPSEQ_RST_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 1090 820 1090 {lab=power_good}
C {lab_pin.sym} 820 1090 0 1 {name=l49 sig_type=std_logic lab=power_good}
N 740 1150 820 1150 {lab=seq_rst_n}
C {lab_pin.sym} 820 1150 0 1 {name=l50 sig_type=std_logic lab=seq_rst_n}
N 700 1120 660 1120 {lab=pd}
C {lab_pin.sym} 660 1120 0 0 {name=l51 sig_type=std_logic lab=pd}
N 740 1120 820 1120 {lab=vdd}
C {lab_pin.sym} 820 1120 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {passes power_good while enabled} 950 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1120 0 0 {name=MCLSEQ_RST_N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 1090 1540 1090 {lab=seq_rst_n}
C {lab_pin.sym} 1540 1090 0 1 {name=l53 sig_type=std_logic lab=seq_rst_n}
N 1460 1150 1540 1150 {lab=vss}
C {lab_pin.sym} 1540 1150 0 1 {name=l54 sig_type=std_logic lab=vss}
N 1420 1120 1380 1120 {lab=pd}
C {lab_pin.sym} 1380 1120 0 0 {name=l55 sig_type=std_logic lab=pd}
N 1460 1120 1540 1120 {lab=vss}
C {lab_pin.sym} 1540 1120 0 1 {name=l56 sig_type=std_logic lab=vss}
T {low in power-down} 1670 1110 0 0 0.2 0.2 {}
T {sequencer gates} 0 1410 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1480 0 0 {name=MNBIAS_EN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1450 100 1450 {lab=bias_en}
C {lab_pin.sym} 100 1450 0 1 {name=l57 sig_type=std_logic lab=bias_en}
N 20 1510 100 1510 {lab=bias_req}
C {lab_pin.sym} 100 1510 0 1 {name=l58 sig_type=std_logic lab=bias_req}
N -20 1480 -60 1480 {lab=enable}
C {lab_pin.sym} -60 1480 0 0 {name=l59 sig_type=std_logic lab=enable}
N 20 1480 100 1480 {lab=vss}
C {lab_pin.sym} 100 1480 0 1 {name=l60 sig_type=std_logic lab=vss}
T {enable and bias_req} 230 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1480 0 0 {name=MPBIAS_EN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 1450 820 1450 {lab=bias_req}
C {lab_pin.sym} 820 1450 0 1 {name=l61 sig_type=std_logic lab=bias_req}
N 740 1510 820 1510 {lab=bias_en}
C {lab_pin.sym} 820 1510 0 1 {name=l62 sig_type=std_logic lab=bias_en}
N 700 1480 660 1480 {lab=pd}
C {lab_pin.sym} 660 1480 0 0 {name=l63 sig_type=std_logic lab=pd}
N 740 1480 820 1480 {lab=vdd}
C {lab_pin.sym} 820 1480 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {passes bias_req while enabled} 950 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1480 0 0 {name=MCLBIAS_EN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 1450 1540 1450 {lab=bias_en}
C {lab_pin.sym} 1540 1450 0 1 {name=l65 sig_type=std_logic lab=bias_en}
N 1460 1510 1540 1510 {lab=vss}
C {lab_pin.sym} 1540 1510 0 1 {name=l66 sig_type=std_logic lab=vss}
N 1420 1480 1380 1480 {lab=pd}
C {lab_pin.sym} 1380 1480 0 0 {name=l67 sig_type=std_logic lab=pd}
N 1460 1480 1540 1480 {lab=vss}
C {lab_pin.sym} 1540 1480 0 1 {name=l68 sig_type=std_logic lab=vss}
T {low in power-down} 1670 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1480 0 0 {name=MPBIASB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 1450 2260 1450 {lab=vdd}
C {lab_pin.sym} 2260 1450 0 1 {name=l69 sig_type=std_logic lab=vdd}
N 2180 1510 2260 1510 {lab=bias_en_b}
C {lab_pin.sym} 2260 1510 0 1 {name=l70 sig_type=std_logic lab=bias_en_b}
N 2140 1480 2100 1480 {lab=bias_en}
C {lab_pin.sym} 2100 1480 0 0 {name=l71 sig_type=std_logic lab=bias_en}
N 2180 1480 2260 1480 {lab=vdd}
C {lab_pin.sym} 2260 1480 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {high in power-down} 2390 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=MNBIASB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1650 100 1650 {lab=bias_en_b}
C {lab_pin.sym} 100 1650 0 1 {name=l73 sig_type=std_logic lab=bias_en_b}
N 20 1710 100 1710 {lab=vss}
C {lab_pin.sym} 100 1710 0 1 {name=l74 sig_type=std_logic lab=vss}
N -20 1680 -60 1680 {lab=bias_en}
C {lab_pin.sym} -60 1680 0 0 {name=l75 sig_type=std_logic lab=bias_en}
N 20 1680 100 1680 {lab=vss}
C {lab_pin.sym} 100 1680 0 1 {name=l76 sig_type=std_logic lab=vss}
T {minimum length for leakage} 230 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1680 0 0 {name=MNCMFB_INIT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 1650 820 1650 {lab=cmfb_init}
C {lab_pin.sym} 820 1650 0 1 {name=l77 sig_type=std_logic lab=cmfb_init}
N 740 1710 820 1710 {lab=cmfb_req}
C {lab_pin.sym} 820 1710 0 1 {name=l78 sig_type=std_logic lab=cmfb_req}
N 700 1680 660 1680 {lab=enable}
C {lab_pin.sym} 660 1680 0 0 {name=l79 sig_type=std_logic lab=enable}
N 740 1680 820 1680 {lab=vss}
C {lab_pin.sym} 820 1680 0 1 {name=l80 sig_type=std_logic lab=vss}
T {enable and cmfb_req} 950 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1680 0 0 {name=MPCMFB_INIT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 1650 1540 1650 {lab=cmfb_req}
C {lab_pin.sym} 1540 1650 0 1 {name=l81 sig_type=std_logic lab=cmfb_req}
N 1460 1710 1540 1710 {lab=cmfb_init}
C {lab_pin.sym} 1540 1710 0 1 {name=l82 sig_type=std_logic lab=cmfb_init}
N 1420 1680 1380 1680 {lab=pd}
C {lab_pin.sym} 1380 1680 0 0 {name=l83 sig_type=std_logic lab=pd}
N 1460 1680 1540 1680 {lab=vdd}
C {lab_pin.sym} 1540 1680 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {passes cmfb_req while enabled} 1670 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1680 0 0 {name=MCLCMFB_INIT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 1650 2260 1650 {lab=cmfb_init}
C {lab_pin.sym} 2260 1650 0 1 {name=l85 sig_type=std_logic lab=cmfb_init}
N 2180 1710 2260 1710 {lab=vss}
C {lab_pin.sym} 2260 1710 0 1 {name=l86 sig_type=std_logic lab=vss}
N 2140 1680 2100 1680 {lab=pd}
C {lab_pin.sym} 2100 1680 0 0 {name=l87 sig_type=std_logic lab=pd}
N 2180 1680 2260 1680 {lab=vss}
C {lab_pin.sym} 2260 1680 0 1 {name=l88 sig_type=std_logic lab=vss}
T {low in power-down} 2390 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1880 0 0 {name=MPCMFBB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1850 100 1850 {lab=vdd}
C {lab_pin.sym} 100 1850 0 1 {name=l89 sig_type=std_logic lab=vdd}
N 20 1910 100 1910 {lab=cmfb_init_b}
C {lab_pin.sym} 100 1910 0 1 {name=l90 sig_type=std_logic lab=cmfb_init_b}
N -20 1880 -60 1880 {lab=cmfb_init}
C {lab_pin.sym} -60 1880 0 0 {name=l91 sig_type=std_logic lab=cmfb_init}
N 20 1880 100 1880 {lab=vdd}
C {lab_pin.sym} 100 1880 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {high in power-down, 50 fF} 230 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1880 0 0 {name=MNCMFBB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 1850 820 1850 {lab=cmfb_init_b}
C {lab_pin.sym} 820 1850 0 1 {name=l93 sig_type=std_logic lab=cmfb_init_b}
N 740 1910 820 1910 {lab=vss}
C {lab_pin.sym} 820 1910 0 1 {name=l94 sig_type=std_logic lab=vss}
N 700 1880 660 1880 {lab=cmfb_init}
C {lab_pin.sym} 660 1880 0 0 {name=l95 sig_type=std_logic lab=cmfb_init}
N 740 1880 820 1880 {lab=vss}
C {lab_pin.sym} 820 1880 0 1 {name=l96 sig_type=std_logic lab=vss}
T {minimum length for leakage} 950 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1880 0 0 {name=MNREADY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 1850 1540 1850 {lab=ready}
C {lab_pin.sym} 1540 1850 0 1 {name=l97 sig_type=std_logic lab=ready}
N 1460 1910 1540 1910 {lab=ready_req}
C {lab_pin.sym} 1540 1910 0 1 {name=l98 sig_type=std_logic lab=ready_req}
N 1420 1880 1380 1880 {lab=enable}
C {lab_pin.sym} 1380 1880 0 0 {name=l99 sig_type=std_logic lab=enable}
N 1460 1880 1540 1880 {lab=vss}
C {lab_pin.sym} 1540 1880 0 1 {name=l100 sig_type=std_logic lab=vss}
T {enable and ready_req} 1670 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1880 0 0 {name=MPREADY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2180 1850 2260 1850 {lab=ready_req}
C {lab_pin.sym} 2260 1850 0 1 {name=l101 sig_type=std_logic lab=ready_req}
N 2180 1910 2260 1910 {lab=ready}
C {lab_pin.sym} 2260 1910 0 1 {name=l102 sig_type=std_logic lab=ready}
N 2140 1880 2100 1880 {lab=pd}
C {lab_pin.sym} 2100 1880 0 0 {name=l103 sig_type=std_logic lab=pd}
N 2180 1880 2260 1880 {lab=vdd}
C {lab_pin.sym} 2260 1880 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {passes ready_req while enabled} 2390 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MCLREADY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 2050 100 2050 {lab=ready}
C {lab_pin.sym} 100 2050 0 1 {name=l105 sig_type=std_logic lab=ready}
N 20 2110 100 2110 {lab=vss}
C {lab_pin.sym} 100 2110 0 1 {name=l106 sig_type=std_logic lab=vss}
N -20 2080 -60 2080 {lab=pd}
C {lab_pin.sym} -60 2080 0 0 {name=l107 sig_type=std_logic lab=pd}
N 20 2080 100 2080 {lab=vss}
C {lab_pin.sym} 100 2080 0 1 {name=l108 sig_type=std_logic lab=vss}
T {low in power-down} 230 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2080 0 0 {name=MPRSTA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 2050 820 2050 {lab=vdd}
C {lab_pin.sym} 820 2050 0 1 {name=l109 sig_type=std_logic lab=vdd}
N 740 2110 820 2110 {lab=reset_s}
C {lab_pin.sym} 820 2110 0 1 {name=l110 sig_type=std_logic lab=reset_s}
N 700 2080 660 2080 {lab=pd}
C {lab_pin.sym} 660 2080 0 0 {name=l111 sig_type=std_logic lab=pd}
N 740 2080 820 2080 {lab=vdd}
C {lab_pin.sym} 820 2080 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {series PMOS 2x} 950 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2080 0 0 {name=MPRSTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 2050 1540 2050 {lab=reset_s}
C {lab_pin.sym} 1540 2050 0 1 {name=l113 sig_type=std_logic lab=reset_s}
N 1460 2110 1540 2110 {lab=reset_b}
C {lab_pin.sym} 1540 2110 0 1 {name=l114 sig_type=std_logic lab=reset_b}
N 1420 2080 1380 2080 {lab=reset_req}
C {lab_pin.sym} 1380 2080 0 0 {name=l115 sig_type=std_logic lab=reset_req}
N 1460 2080 1540 2080 {lab=vdd}
C {lab_pin.sym} 1540 2080 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {series PMOS 2x} 1670 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2080 0 0 {name=MNRSTA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2180 2050 2260 2050 {lab=reset_b}
C {lab_pin.sym} 2260 2050 0 1 {name=l117 sig_type=std_logic lab=reset_b}
N 2180 2110 2260 2110 {lab=vss}
C {lab_pin.sym} 2260 2110 0 1 {name=l118 sig_type=std_logic lab=vss}
N 2140 2080 2100 2080 {lab=pd}
C {lab_pin.sym} 2100 2080 0 0 {name=l119 sig_type=std_logic lab=pd}
N 2180 2080 2260 2080 {lab=vss}
C {lab_pin.sym} 2260 2080 0 1 {name=l120 sig_type=std_logic lab=vss}
T {reset_b low in power-down} 2390 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2280 0 0 {name=MNRSTB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 2250 100 2250 {lab=reset_b}
C {lab_pin.sym} 100 2250 0 1 {name=l121 sig_type=std_logic lab=reset_b}
N 20 2310 100 2310 {lab=vss}
C {lab_pin.sym} 100 2310 0 1 {name=l122 sig_type=std_logic lab=vss}
N -20 2280 -60 2280 {lab=reset_req}
C {lab_pin.sym} -60 2280 0 0 {name=l123 sig_type=std_logic lab=reset_req}
N 20 2280 100 2280 {lab=vss}
C {lab_pin.sym} 100 2280 0 1 {name=l124 sig_type=std_logic lab=vss}
T {a static gate, so reset_req is never pulled high} 230 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2280 0 0 {name=MPRST l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 2250 820 2250 {lab=vdd}
C {lab_pin.sym} 820 2250 0 1 {name=l125 sig_type=std_logic lab=vdd}
N 740 2310 820 2310 {lab=reset}
C {lab_pin.sym} 820 2310 0 1 {name=l126 sig_type=std_logic lab=reset}
N 700 2280 660 2280 {lab=reset_b}
C {lab_pin.sym} 660 2280 0 0 {name=l127 sig_type=std_logic lab=reset_b}
N 740 2280 820 2280 {lab=vdd}
C {lab_pin.sym} 820 2280 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {200 fF of reset switches} 950 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2280 0 0 {name=MNRST l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 2250 1540 2250 {lab=reset}
C {lab_pin.sym} 1540 2250 0 1 {name=l129 sig_type=std_logic lab=reset}
N 1460 2310 1540 2310 {lab=vss}
C {lab_pin.sym} 1540 2310 0 1 {name=l130 sig_type=std_logic lab=vss}
N 1420 2280 1380 2280 {lab=reset_b}
C {lab_pin.sym} 1380 2280 0 0 {name=l131 sig_type=std_logic lab=reset_b}
N 1460 2280 1540 2280 {lab=vss}
C {lab_pin.sym} 1540 2280 0 1 {name=l132 sig_type=std_logic lab=vss}
T {minimum length for leakage} 1670 2270 0 0 0.2 0.2 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -20 0 0 {name=p3 lab=enable}
C {iopin.sym} -700 20 0 0 {name=p4 lab=vdd_sw}
C {opin.sym} -700 60 0 0 {name=p5 lab=power_good}
C {opin.sym} -700 100 0 0 {name=p6 lab=seq_rst_n}
C {opin.sym} -700 140 0 0 {name=p7 lab=pd}
C {ipin.sym} -700 180 0 0 {name=p8 lab=bias_req}
C {opin.sym} -700 220 0 0 {name=p9 lab=bias_en}
C {opin.sym} -700 260 0 0 {name=p10 lab=bias_en_b}
C {ipin.sym} -700 300 0 0 {name=p11 lab=reset_req}
C {opin.sym} -700 340 0 0 {name=p12 lab=reset}
C {ipin.sym} -700 380 0 0 {name=p13 lab=cmfb_req}
C {opin.sym} -700 420 0 0 {name=p14 lab=cmfb_init}
C {opin.sym} -700 460 0 0 {name=p15 lab=cmfb_init_b}
C {ipin.sym} -700 500 0 0 {name=p16 lab=ready_req}
C {opin.sym} -700 540 0 0 {name=p17 lab=ready}
T {enable input} -160 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MPPD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MNPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 90 20 120 {}
N 20 120 20 150 {}
N -20 60 -40 60 {}
N -40 60 -40 120 {}
N -40 120 -40 180 {}
N -40 180 -20 180 {}
N 20 30 20 -100 {}
N 20 210 20 420 {}
N 20 60 100 60 {}
N 100 60 100 -100 {}
N 20 180 100 180 {}
N 100 180 100 420 {}
T {header gates and 100 fF, fast for a 50 ns pulse} 120 40 0 0 0.2 0.2 {}
T {minimum length leaks least at ff_hot} 120 160 0 0 0.2 0.2 {}
N -40 120 -100 120 {}
C {lab_pin.sym} -100 120 0 0 {name=l1 sig_type=std_logic lab=enable}
N 20 120 560 120 {}
T {switched rail} 520 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MH1 l=0.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=MH2 l=0.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MPULL l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -30 620 -100 {}
N 620 0 700 0 {}
N 700 0 700 -100 {}
N 620 30 620 90 {}
N 620 120 700 120 {}
C {lab_pin.sym} 700 120 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 620 150 620 210 {}
N 620 210 620 270 {}
N 620 330 620 420 {}
N 620 300 700 300 {}
N 700 300 700 420 {}
N 580 0 560 0 {}
N 560 0 560 120 {}
N 560 120 560 300 {}
N 560 300 580 300 {}
N 580 120 560 120 {}
C {lab_pin.sym} 560 0 0 0 {name=l3 sig_type=std_logic lab=pd}
T {header, about 10 mV drop at 8 uA, 0.3 um for leakage} 720 -20 0 0 0.2 0.2 {}
T {second header device, the stack leaks 2 nA at ff_hot} 720 100 0 0 0.2 0.2 {}
T {weak pull-down, the rail rides through a short enable pulse} 720 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 300 0 0 {name=CDEC1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 1100 270 1100 210 {}
N 1100 330 1100 420 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CDEC2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 1200 270 1200 210 {}
N 1200 330 1200 420 {}
C {sg13g2_pr/cap_cmim.sym} 1300 300 0 0 {name=CDEC3 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 1300 270 1300 210 {}
N 1300 330 1300 420 {}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=CDEC4 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 1400 270 1400 210 {}
N 1400 330 1400 420 {}
T {decoupling, 2.4 pF each, about 30 mV} 1060 360 0 0 0.2 0.2 {}
T {droop per 250 fF driver edge} 1060 380 0 0 0.2 0.2 {}
T {powerctl_sequence at tt: vdd_sw 1.191 V with 8 uA of load, 18.7 mV droop for 0.3 pC,} 500 -210 0 0 0.2 0.2 {}
T {up to 90 % of vdd 46 ns after enable; power-down 0.45 nA from vdd, vdd_sw 0.6 uV} 500 -190 0 0 0.2 0.2 {}
T {power-good detector} 1560 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 60 0 0 {name=MPPGB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 180 0 0 {name=MNPGB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1660 90 1660 120 {}
N 1660 120 1660 150 {}
N 1620 60 1600 60 {}
N 1600 60 1600 120 {}
N 1600 120 1600 180 {}
N 1600 180 1620 180 {}
N 1660 30 1660 -100 {}
N 1660 210 1660 420 {}
N 1660 60 1740 60 {}
N 1740 60 1740 -100 {}
N 1660 180 1740 180 {}
N 1740 180 1740 420 {}
T {strong PMOS, trips near vdd minus one threshold} 1760 40 0 0 0.2 0.2 {}
T {weak, minimum length for leakage} 1760 160 0 0 0.2 0.2 {}
N 1600 120 1600 210 {}
N 620 210 1100 210 {}
N 1100 210 1200 210 {}
N 1200 210 1300 210 {}
N 1300 210 1400 210 {}
N 1400 210 1500 210 {}
N 1500 210 1600 210 {}
N 1500 210 1500 170 {}
C {lab_pin.sym} 1500 170 0 1 {name=l4 sig_type=std_logic lab=vdd_sw}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 60 0 0 {name=MPPG l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 180 0 0 {name=MNPG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2060 90 2060 120 {}
N 2060 120 2060 150 {}
N 2020 60 2000 60 {}
N 2000 60 2000 120 {}
N 2000 120 2000 180 {}
N 2000 180 2020 180 {}
N 2060 30 2060 -100 {}
N 2060 210 2060 420 {}
N 2060 60 2140 60 {}
N 2140 60 2140 -100 {}
N 2060 180 2140 180 {}
N 2140 180 2140 420 {}
T {weak, low trip point so power_good waits for a full rail} 2160 40 0 0 0.2 0.2 {}
T {low trip point} 2160 160 0 0 0.2 0.2 {}
N 1660 120 1760 120 {}
N 1760 120 2000 120 {}
N 1760 120 1760 300 {}
C {lab_pin.sym} 1760 300 0 1 {name=l5 sig_type=std_logic lab=power_good_b}
N 2060 120 2200 120 {}
C {lab_pin.sym} 2200 120 0 1 {name=l6 sig_type=std_logic lab=power_good}
T {powerctl_sequence at tt: power_good rises at vdd_sw 0.73 V, 25 ns after enable} 1560 -210 0 0 0.2 0.2 {}
T {integrator reset} 2560 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MPRSTA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 120 0 0 {name=MPRSTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=MNRSTA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 300 0 0 {name=MNRSTB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 -30 2720 -100 {}
N 2720 0 2800 0 {}
N 2800 0 2800 -100 {}
N 2720 30 2720 90 {}
N 2720 120 2800 120 {}
C {lab_pin.sym} 2800 120 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 2720 150 2720 220 {}
N 2720 220 2720 270 {}
N 2960 270 2960 220 {}
N 2960 220 2720 220 {}
N 2720 330 2720 420 {}
N 2720 300 2800 300 {}
N 2800 300 2800 420 {}
N 2960 330 2960 420 {}
N 2960 300 3040 300 {}
N 3040 300 3040 420 {}
N 2680 0 2640 0 {}
C {lab_pin.sym} 2640 0 0 0 {name=l8 sig_type=std_logic lab=power_good_b}
N 2680 300 2640 300 {}
C {lab_pin.sym} 2640 300 0 0 {name=l9 sig_type=std_logic lab=power_good_b}
N 2680 120 2640 120 {}
C {lab_pin.sym} 2640 120 0 0 {name=l10 sig_type=std_logic lab=reset_req}
N 2920 300 2900 300 {}
C {lab_pin.sym} 2900 300 0 0 {name=l11 sig_type=std_logic lab=reset_req}
T {series PMOS 2x} 2820 -20 0 0 0.2 0.2 {}
T {series PMOS 2x} 2820 100 0 0 0.2 0.2 {}
T {reset_b low in power-down} 3060 280 0 0 0.2 0.2 {}
T {a static gate, so reset_req is never pulled high; power_good_b} 2560 440 0 0 0.2 0.2 {}
T {keeps reset high while the rail ramps and the sequencer output is still low} 2560 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 60 0 0 {name=MPRST l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 180 0 0 {name=MNRST l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3420 90 3420 120 {}
N 3420 120 3420 150 {}
N 3380 60 3360 60 {}
N 3360 60 3360 120 {}
N 3360 120 3360 180 {}
N 3360 180 3380 180 {}
N 3420 30 3420 -100 {}
N 3420 210 3420 420 {}
N 3420 60 3500 60 {}
N 3500 60 3500 -100 {}
N 3420 180 3500 180 {}
N 3500 180 3500 420 {}
T {200 fF of reset switches} 3520 40 0 0 0.2 0.2 {}
T {minimum length for leakage} 3520 160 0 0 0.2 0.2 {}
N 2960 220 3300 220 {}
N 3300 220 3300 120 {}
N 3300 120 3360 120 {}
N 3420 120 3580 120 {}
C {lab_pin.sym} 3580 120 0 1 {name=l12 sig_type=std_logic lab=reset}
T {powerctl_sequence at tt: reset stays at vdd through the rail ramp and after a 50 ns enable pulse} 2560 -210 0 0 0.2 0.2 {}
N 20 -100 100 -100 {}
N 100 -100 620 -100 {}
N 620 -100 700 -100 {}
N 700 -100 1660 -100 {}
N 1660 -100 1740 -100 {}
N 1740 -100 2060 -100 {}
N 2060 -100 2140 -100 {}
N 2140 -100 2720 -100 {}
N 2720 -100 2800 -100 {}
N 2800 -100 3420 -100 {}
N 3420 -100 3500 -100 {}
C {lab_pin.sym} 20 -100 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 20 420 100 420 {}
N 100 420 620 420 {}
N 620 420 700 420 {}
N 700 420 1100 420 {}
N 1100 420 1200 420 {}
N 1200 420 1300 420 {}
N 1300 420 1400 420 {}
N 1400 420 1660 420 {}
N 1660 420 1740 420 {}
N 1740 420 2060 420 {}
N 2060 420 2140 420 {}
N 2140 420 2720 420 {}
N 2720 420 2800 420 {}
N 2800 420 2960 420 {}
N 2960 420 3040 420 {}
N 3040 420 3420 420 {}
N 3420 420 3500 420 {}
C {lab_pin.sym} 20 420 0 0 {name=l14 sig_type=std_logic lab=vss}
T {sequencer gates} -160 580 0 0 0.4 0.4 {}
T {each passes its request while enable is high and is clamped low in power-down, where both sides} -160 620 0 0 0.2 0.2 {}
T {of the pair are low, so the open gate sees no voltage} -160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNSEQ_RST_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 960 2 0 {name=MPSEQ_RST_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 930 20 900 {}
N 20 900 200 900 {}
N 200 900 200 930 {}
N 20 990 20 1020 {}
N 20 1020 200 1020 {}
N 200 1020 200 990 {}
N 20 1020 -100 1020 {}
C {lab_pin.sym} -100 1020 0 0 {name=l15 sig_type=std_logic lab=power_good}
N 20 960 60 960 {}
C {lab_pin.sym} 60 960 0 1 {name=l16 sig_type=std_logic lab=vss}
N 200 960 160 960 {}
C {lab_pin.sym} 160 960 0 0 {name=l17 sig_type=std_logic lab=vdd}
N -20 960 -40 960 {}
C {lab_pin.sym} -40 960 0 0 {name=l18 sig_type=std_logic lab=enable}
N 240 960 260 960 {}
C {lab_pin.sym} 260 960 0 1 {name=l19 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1020 0 0 {name=MCLSEQ_RST_N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 200 900 420 900 {}
N 420 900 420 990 {}
N 420 1050 420 1160 {}
N 420 1020 500 1020 {}
N 500 1020 500 1160 {}
N 380 1020 360 1020 {}
C {lab_pin.sym} 360 1020 0 0 {name=l20 sig_type=std_logic lab=pd}
T {seq_rst_n: power_good and enable, 80 fF} -100 820 0 0 0.2 0.2 {}
T {the pair passes power_good while enabled} -100 840 0 0 0.2 0.2 {}
T {low in power-down} 520 1000 0 0 0.2 0.2 {}
N 420 900 560 900 {}
C {lab_pin.sym} 560 900 0 1 {name=l21 sig_type=std_logic lab=seq_rst_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 960 0 0 {name=MNBIAS_EN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 960 2 0 {name=MPBIAS_EN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 930 1020 900 {}
N 1020 900 1200 900 {}
N 1200 900 1200 930 {}
N 1020 990 1020 1020 {}
N 1020 1020 1200 1020 {}
N 1200 1020 1200 990 {}
N 1020 1020 900 1020 {}
C {lab_pin.sym} 900 1020 0 0 {name=l22 sig_type=std_logic lab=bias_req}
N 1020 960 1060 960 {}
C {lab_pin.sym} 1060 960 0 1 {name=l23 sig_type=std_logic lab=vss}
N 1200 960 1160 960 {}
C {lab_pin.sym} 1160 960 0 0 {name=l24 sig_type=std_logic lab=vdd}
N 980 960 960 960 {}
C {lab_pin.sym} 960 960 0 0 {name=l25 sig_type=std_logic lab=enable}
N 1240 960 1260 960 {}
C {lab_pin.sym} 1260 960 0 1 {name=l26 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1020 0 0 {name=MCLBIAS_EN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1200 900 1420 900 {}
N 1420 900 1420 990 {}
N 1420 1050 1420 1160 {}
N 1420 1020 1500 1020 {}
N 1500 1020 1500 1160 {}
N 1380 1020 1360 1020 {}
C {lab_pin.sym} 1360 1020 0 0 {name=l27 sig_type=std_logic lab=pd}
T {bias_en: enable and bias_req} 900 820 0 0 0.2 0.2 {}
T {the pair passes bias_req while enabled} 900 840 0 0 0.2 0.2 {}
T {low in power-down} 1520 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 840 0 0 {name=MPBIASB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 960 0 0 {name=MNBIASB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1740 870 1740 900 {}
N 1740 900 1740 930 {}
N 1700 840 1680 840 {}
N 1680 840 1680 900 {}
N 1680 900 1680 960 {}
N 1680 960 1700 960 {}
N 1740 810 1740 760 {}
N 1740 990 1740 1160 {}
N 1740 840 1820 840 {}
N 1820 840 1820 760 {}
N 1740 960 1820 960 {}
N 1820 960 1820 1160 {}
T {high in power-down} 1840 820 0 0 0.2 0.2 {}
T {minimum length for leakage} 1840 940 0 0 0.2 0.2 {}
N 1420 900 1620 900 {}
N 1620 900 1680 900 {}
N 1620 900 1620 860 {}
C {lab_pin.sym} 1620 860 0 1 {name=l28 sig_type=std_logic lab=bias_en}
N 1740 900 1840 900 {}
C {lab_pin.sym} 1840 900 0 1 {name=l29 sig_type=std_logic lab=bias_en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 960 0 0 {name=MNCMFB_INIT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 960 2 0 {name=MPCMFB_INIT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 930 2420 900 {}
N 2420 900 2600 900 {}
N 2600 900 2600 930 {}
N 2420 990 2420 1020 {}
N 2420 1020 2600 1020 {}
N 2600 1020 2600 990 {}
N 2420 1020 2300 1020 {}
C {lab_pin.sym} 2300 1020 0 0 {name=l30 sig_type=std_logic lab=cmfb_req}
N 2420 960 2460 960 {}
C {lab_pin.sym} 2460 960 0 1 {name=l31 sig_type=std_logic lab=vss}
N 2600 960 2560 960 {}
C {lab_pin.sym} 2560 960 0 0 {name=l32 sig_type=std_logic lab=vdd}
N 2380 960 2360 960 {}
C {lab_pin.sym} 2360 960 0 0 {name=l33 sig_type=std_logic lab=enable}
N 2640 960 2660 960 {}
C {lab_pin.sym} 2660 960 0 1 {name=l34 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1020 0 0 {name=MCLCMFB_INIT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2600 900 2820 900 {}
N 2820 900 2820 990 {}
N 2820 1050 2820 1160 {}
N 2820 1020 2900 1020 {}
N 2900 1020 2900 1160 {}
N 2780 1020 2760 1020 {}
C {lab_pin.sym} 2760 1020 0 0 {name=l35 sig_type=std_logic lab=pd}
T {cmfb_init: enable and cmfb_req} 2300 820 0 0 0.2 0.2 {}
T {the pair passes cmfb_req while enabled} 2300 840 0 0 0.2 0.2 {}
T {low in power-down} 2920 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 840 0 0 {name=MPCMFBB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 960 0 0 {name=MNCMFBB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3140 870 3140 900 {}
N 3140 900 3140 930 {}
N 3100 840 3080 840 {}
N 3080 840 3080 900 {}
N 3080 900 3080 960 {}
N 3080 960 3100 960 {}
N 3140 810 3140 760 {}
N 3140 990 3140 1160 {}
N 3140 840 3220 840 {}
N 3220 840 3220 760 {}
N 3140 960 3220 960 {}
N 3220 960 3220 1160 {}
T {high in power-down, 50 fF} 3240 820 0 0 0.2 0.2 {}
T {minimum length for leakage} 3240 940 0 0 0.2 0.2 {}
N 2820 900 3020 900 {}
N 3020 900 3080 900 {}
N 3020 900 3020 860 {}
C {lab_pin.sym} 3020 860 0 1 {name=l36 sig_type=std_logic lab=cmfb_init}
N 3140 900 3240 900 {}
C {lab_pin.sym} 3240 900 0 1 {name=l37 sig_type=std_logic lab=cmfb_init_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 960 0 0 {name=MNREADY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4020 960 2 0 {name=MPREADY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3820 930 3820 900 {}
N 3820 900 4000 900 {}
N 4000 900 4000 930 {}
N 3820 990 3820 1020 {}
N 3820 1020 4000 1020 {}
N 4000 1020 4000 990 {}
N 3820 1020 3700 1020 {}
C {lab_pin.sym} 3700 1020 0 0 {name=l38 sig_type=std_logic lab=ready_req}
N 3820 960 3860 960 {}
C {lab_pin.sym} 3860 960 0 1 {name=l39 sig_type=std_logic lab=vss}
N 4000 960 3960 960 {}
C {lab_pin.sym} 3960 960 0 0 {name=l40 sig_type=std_logic lab=vdd}
N 3780 960 3760 960 {}
C {lab_pin.sym} 3760 960 0 0 {name=l41 sig_type=std_logic lab=enable}
N 4040 960 4060 960 {}
C {lab_pin.sym} 4060 960 0 1 {name=l42 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1020 0 0 {name=MCLREADY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4000 900 4220 900 {}
N 4220 900 4220 990 {}
N 4220 1050 4220 1160 {}
N 4220 1020 4300 1020 {}
N 4300 1020 4300 1160 {}
N 4180 1020 4160 1020 {}
C {lab_pin.sym} 4160 1020 0 0 {name=l43 sig_type=std_logic lab=pd}
T {ready: enable and ready_req} 3700 820 0 0 0.2 0.2 {}
T {the pair passes ready_req while enabled} 3700 840 0 0 0.2 0.2 {}
T {low in power-down} 4320 1000 0 0 0.2 0.2 {}
N 4220 900 4360 900 {}
C {lab_pin.sym} 4360 900 0 1 {name=l44 sig_type=std_logic lab=ready}
N 1740 760 1820 760 {}
N 1820 760 3140 760 {}
N 3140 760 3220 760 {}
C {lab_pin.sym} 1740 760 0 0 {name=l45 sig_type=std_logic lab=vdd}
N 420 1160 500 1160 {}
N 500 1160 1420 1160 {}
N 1420 1160 1500 1160 {}
N 1500 1160 1740 1160 {}
N 1740 1160 1820 1160 {}
N 1820 1160 2820 1160 {}
N 2820 1160 2900 1160 {}
N 2900 1160 3140 1160 {}
N 3140 1160 3220 1160 {}
N 3220 1160 4220 1160 {}
N 4220 1160 4300 1160 {}
C {lab_pin.sym} 420 1160 0 0 {name=l46 sig_type=std_logic lab=vss}

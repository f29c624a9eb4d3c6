v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=gain1}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=gain0}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=vbn}
C {opin.sym} -400 -160 0 0 {name=p7 lab=out}
T {STAGE 1 ON FILTERED SUPPLY} 0 -520 0 0 0.3 0.3 {}
T {STAGE 2 TRANSIMPEDANCE} 0 1400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mi1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=gain1_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gain1}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mi1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=gain1}
C {lab_pin.sym} 420 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l8 sig_type=std_logic lab=gain1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mi0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=gain0_b}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=gain0}
C {lab_pin.sym} 820 0 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mi0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=gain0}
C {lab_pin.sym} 1220 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l16 sig_type=std_logic lab=gain0_b}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=Cin model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 sig_type=std_logic lab=in}
C {lab_pin.sym} 1600 30 0 1 {name=l18 sig_type=std_logic lab=a1}
T {15 pF, input high-pass near 7 MHz, keeps the pulse lobes even} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=Ra w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l19 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2000 30 0 1 {name=l20 sig_type=std_logic lab=vss}
T {DC level for the input node} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=Rflt w=4u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 330 0 1 {name=l22 sig_type=std_logic lab=vdd1}
T {stage 1 supply filter, 0.1 V drop} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=Cflt1 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l23 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 400 330 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=Cflt2 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l25 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 800 330 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=Cflt3 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=l27 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 1200 330 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=Cflt4 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l29 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 1600 330 0 1 {name=l30 sig_type=std_logic lab=vss}
T {60 pF with Rflt, supply gain under 1.8 at 100 MHz} 1660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=Cp1a model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l31 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2000 330 0 1 {name=l32 sig_type=std_logic lab=gp1a}
T {PMOS gate high-pass near 10 MHz, for pulse symmetry} 2060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=Cn1a model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l33 sig_type=std_logic lab=a1}
C {lab_pin.sym} 0 630 0 1 {name=l34 sig_type=std_logic lab=gn1a}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=Rb1a w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 1 {name=l35 sig_type=std_logic lab=gn1a}
C {lab_pin.sym} 400 630 0 1 {name=l36 sig_type=std_logic lab=vbn}
T {gate bias from the constant-gm reference} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=Rf1a w=1u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 1 {name=l37 sig_type=std_logic lab=out1}
C {lab_pin.sym} 800 630 0 1 {name=l38 sig_type=std_logic lab=gp1a}
T {10 k, input impedance over 1 k} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Mn1a l=0.13u w=6.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l39 sig_type=std_logic lab=out1}
C {lab_pin.sym} 1180 600 0 0 {name=l40 sig_type=std_logic lab=gn1a}
C {lab_pin.sym} 1220 600 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 630 0 1 {name=l42 sig_type=std_logic lab=vss}
T {quarter of stage 1, always driven} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=Mp1a l=0.13u w=8.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l43 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 1580 600 0 0 {name=l44 sig_type=std_logic lab=gp1a}
C {lab_pin.sym} 1620 600 0 1 {name=l45 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 1620 630 0 1 {name=l46 sig_type=std_logic lab=out1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=Ms1n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l47 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1980 600 0 0 {name=l48 sig_type=std_logic lab=gain1}
C {lab_pin.sym} 2020 600 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 630 0 1 {name=l50 sig_type=std_logic lab=a1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Mg1n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l51 sig_type=std_logic lab=yn}
C {lab_pin.sym} -20 900 0 0 {name=l52 sig_type=std_logic lab=gain1_b}
C {lab_pin.sym} 20 900 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 930 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=Ms1p l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l55 sig_type=std_logic lab=yp}
C {lab_pin.sym} 380 900 0 0 {name=l56 sig_type=std_logic lab=gain1}
C {lab_pin.sym} 420 900 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 930 0 1 {name=l58 sig_type=std_logic lab=a1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=Mg1p l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l59 sig_type=std_logic lab=yp}
C {lab_pin.sym} 780 900 0 0 {name=l60 sig_type=std_logic lab=gain1_b}
C {lab_pin.sym} 820 900 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 930 0 1 {name=l62 sig_type=std_logic lab=vss}
T {holds yp at the input's DC level at low gain, so joining it steps nothing} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=Cp1b model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l63 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1200 930 0 1 {name=l64 sig_type=std_logic lab=gp1b}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=Cn1b model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 1 {name=l65 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1600 930 0 1 {name=l66 sig_type=std_logic lab=gn1b}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=Rb1b w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 1 {name=l67 sig_type=std_logic lab=gn1b}
C {lab_pin.sym} 2000 930 0 1 {name=l68 sig_type=std_logic lab=vbn}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=Rf1b w=1u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l69 sig_type=std_logic lab=out1}
C {lab_pin.sym} 0 1230 0 1 {name=l70 sig_type=std_logic lab=gp1b}
T {large, so it barely loads out1 at low gain} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=Mn1b l=0.13u w=19.5u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l71 sig_type=std_logic lab=out1}
C {lab_pin.sym} 380 1200 0 0 {name=l72 sig_type=std_logic lab=gn1b}
C {lab_pin.sym} 420 1200 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1230 0 1 {name=l74 sig_type=std_logic lab=vss}
T {three quarters of stage 1, gates grounded for AC at low gain: 12 dB step} 460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=Mp1b l=0.13u w=25.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l75 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 780 1200 0 0 {name=l76 sig_type=std_logic lab=gp1b}
C {lab_pin.sym} 820 1200 0 1 {name=l77 sig_type=std_logic lab=vdd1}
C {lab_pin.sym} 820 1230 0 1 {name=l78 sig_type=std_logic lab=out1}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=Cp2 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l79 sig_type=std_logic lab=out1}
C {lab_pin.sym} 1200 1230 0 1 {name=l80 sig_type=std_logic lab=gp2}
T {15 pF into the stage 2 summing node, high-pass well under the pulse band} 1260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=Cn2 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 1 {name=l81 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 1600 1230 0 1 {name=l82 sig_type=std_logic lab=gn2}
T {NMOS gate follows the summing node, which avoids a low-frequency gain shelf} 1660 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=Rb2 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 1 {name=l83 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 2000 1230 0 1 {name=l84 sig_type=std_logic lab=vbn}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=Rf2 w=2u l=14.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l85 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 1530 0 1 {name=l86 sig_type=std_logic lab=gp2}
T {transimpedance, sets 24 dB} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=Rf2s w=2u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1470 0 1 {name=l87 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 1530 0 1 {name=l88 sig_type=std_logic lab=x2}
T {switched in for the 6 dB step} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=Ms2n l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l89 sig_type=std_logic lab=x2}
C {lab_pin.sym} 780 1500 0 0 {name=l90 sig_type=std_logic lab=gain0_b}
C {lab_pin.sym} 820 1500 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1530 0 1 {name=l92 sig_type=std_logic lab=gp2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=Ms2p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l93 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 1180 1500 0 0 {name=l94 sig_type=std_logic lab=gain0}
C {lab_pin.sym} 1220 1500 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1530 0 1 {name=l96 sig_type=std_logic lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=Mn2 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l97 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 1500 0 0 {name=l98 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 1620 1500 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1530 0 1 {name=l100 sig_type=std_logic lab=vss}
T {about 1.5 mA at tt for the 0.6 pF load} 1660 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=Mp2 l=0.13u w=30u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1500 0 0 {name=l102 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2020 1500 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1530 0 1 {name=l104 sig_type=std_logic lab=out}
T {wide enough for 0.27 V of NMOS drain at ss_cold} 2060 1540 0 0 0.2 0.2 {}

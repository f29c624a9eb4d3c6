v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -320 0 0 {name=p3 lab=vref}
C {opin.sym} -400 -280 0 0 {name=p4 lab=vb}
C {opin.sym} -400 -240 0 0 {name=p5 lab=vbn}
C {opin.sym} -400 -200 0 0 {name=p6 lab=vrefx}
T {CONSTANT-GM BIAS AND START-UP} 0 -520 0 0 0.3 0.3 {}
T {REFERENCE BUFFERS} 0 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rtop w=0.5u l=161u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vtap}
T {7:3 divider, about 10 uA, tap at 0.3 VDD for both buffers} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Rlow w=0.5u l=69u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l3 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 400 30 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rvbtop w=3u l=138u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 30 0 1 {name=l6 sig_type=std_logic lab=vb}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rvbbot w=3u l=15.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l5b sig_type=std_logic lab=vb}
C {lab_pin.sym} 1000 30 0 1 {name=l6b sig_type=std_logic lab=vss}
T {own 9:1 divider at about 90 uA (3 um rppd): the 5 to 6 uA that the plates push into vb with the clocks running lift it by about 8 mV at ss_cold, 2 um (60 uA) by 13 mV; the vref tap not at all} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cvb model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l7 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1200 30 0 1 {name=l8 sig_type=std_logic lab=vss}
T {10 pF holds vb against sampling plate charge} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1620 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l12 sig_type=std_logic lab=pb}
T {long L for mirror accuracy} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2020 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l16 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 300 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l20 sig_type=std_logic lab=vss}
T {same L and density as the VGA NMOS, so gm tracks} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 300 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 330 0 1 {name=l24 sig_type=std_logic lab=ns}
T {K = 4} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=Rs w=0.5u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 1 {name=l25 sig_type=std_logic lab=ns}
C {lab_pin.sym} 800 330 0 1 {name=l26 sig_type=std_logic lab=vss}
T {sets gm of M1 near 1/Rs, about 16 uA at tt} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=Ms1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 330 0 1 {name=l30 sig_type=std_logic lab=st}
T {weak pull-up, under 0.4 uA} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=Ms2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l31 sig_type=std_logic lab=st}
C {lab_pin.sym} 1580 300 0 0 {name=l32 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1620 300 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 330 0 1 {name=l34 sig_type=std_logic lab=vss}
T {pulls st low once the core runs} 1660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=Ms3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l35 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1980 300 0 0 {name=l36 sig_type=std_logic lab=st}
C {lab_pin.sym} 2020 300 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 330 0 1 {name=l38 sig_type=std_logic lab=nb}
T {kick from the zero-current state} 2060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l40 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 600 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l42 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l43 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 600 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 600 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 630 0 1 {name=l46 sig_type=std_logic lab=vss}
T {VGA mirror diode, VGA NMOS widths are multiples of 0.5u} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=Cvbn model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l47 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 630 0 1 {name=l48 sig_type=std_logic lab=vss}
T {keeps VGA gate signal off vbn} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l50 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 600 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 630 0 1 {name=l52 sig_type=std_logic lab=tail}
T {tail about 8 uA} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M8 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1580 600 0 0 {name=l54 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 1620 600 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 630 0 1 {name=l56 sig_type=std_logic lab=o1}
T {PMOS pair for the 0.3 VDD input at 1.08 V} 1660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l57 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1980 600 0 0 {name=l58 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2020 600 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 630 0 1 {name=l60 sig_type=std_logic lab=mir}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l61 sig_type=std_logic lab=mir}
C {lab_pin.sym} -20 900 0 0 {name=l62 sig_type=std_logic lab=mir}
C {lab_pin.sym} 20 900 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 930 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M11 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l65 sig_type=std_logic lab=o1}
C {lab_pin.sym} 380 900 0 0 {name=l66 sig_type=std_logic lab=mir}
C {lab_pin.sym} 420 900 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 930 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M12 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 900 0 0 {name=l70 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 900 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 930 0 1 {name=l72 sig_type=std_logic lab=vref}
T {second stage about 60 uA, pole above 2x unity gain with 12.5 pF} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M13 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l73 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1180 900 0 0 {name=l74 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1220 900 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 930 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=Cc model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 1 {name=l77 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1600 930 0 1 {name=l78 sig_type=std_logic lab=cz}
T {Miller cap 2.4 pF, unity gain near 3 MHz} 1660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=Rz w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 1 {name=l79 sig_type=std_logic lab=cz}
C {lab_pin.sym} 2000 930 0 1 {name=l80 sig_type=std_logic lab=vref}
T {moves the right-half-plane zero into the left half} 2060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Cvref model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l81 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 1230 0 1 {name=l82 sig_type=std_logic lab=vss}
T {10 pF decoupling on vref} 60 1240 0 0 0.2 0.2 {}
T {SECOND BUFFER FOR THE CROSS-CORRELATOR AND THE TRIM COMPARATOR} 0 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M7X l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l84 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 1800 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l86 sig_type=std_logic lab=tailx}
T {copy of the vref buffer, so both loops match} 60 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=M8X l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l87 sig_type=std_logic lab=tailx}
C {lab_pin.sym} 380 1800 0 0 {name=l88 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 420 1800 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1830 0 1 {name=l90 sig_type=std_logic lab=o1x}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=M9X l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l91 sig_type=std_logic lab=tailx}
C {lab_pin.sym} 780 1800 0 0 {name=l92 sig_type=std_logic lab=vrefx}
C {lab_pin.sym} 820 1800 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1830 0 1 {name=l94 sig_type=std_logic lab=mirx}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M10X l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l95 sig_type=std_logic lab=mirx}
C {lab_pin.sym} 1180 1800 0 0 {name=l96 sig_type=std_logic lab=mirx}
C {lab_pin.sym} 1220 1800 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1830 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M11X l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l99 sig_type=std_logic lab=o1x}
C {lab_pin.sym} 1580 1800 0 0 {name=l100 sig_type=std_logic lab=mirx}
C {lab_pin.sym} 1620 1800 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1830 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=M12X l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1800 0 0 {name=l104 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2020 1800 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1830 0 1 {name=l106 sig_type=std_logic lab=vrefx}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M13X l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l107 sig_type=std_logic lab=vrefx}
C {lab_pin.sym} -20 2100 0 0 {name=l108 sig_type=std_logic lab=o1x}
C {lab_pin.sym} 20 2100 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2130 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 2100 0 0 {name=CcX model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 400 2070 0 1 {name=l111 sig_type=std_logic lab=o1x}
C {lab_pin.sym} 400 2130 0 1 {name=l112 sig_type=std_logic lab=czx}
C {sg13g2_pr/rppd.sym} 800 2100 0 0 {name=RzX w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2070 0 1 {name=l113 sig_type=std_logic lab=czx}
C {lab_pin.sym} 800 2130 0 1 {name=l114 sig_type=std_logic lab=vrefx}
C {sg13g2_pr/cap_cmim.sym} 1200 2100 0 0 {name=CvrefX model=cap_cmim w=116u l=116u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 1 {name=l115 sig_type=std_logic lab=vrefx}
C {lab_pin.sym} 1200 2130 0 1 {name=l116 sig_type=std_logic lab=vss}
T {20 pF, so the cross plates' return charge moves vrefx by about 0.1 mV between data bits} 1260 2140 0 0 0.2 0.2 {}

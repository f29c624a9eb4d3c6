v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MPPH1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l1 sig_type=std_logic lab=phir_n}
C {lab_pin.sym} 380 100 0 0 {name=l2 sig_type=std_logic lab=phir}
C {lab_pin.sym} 420 70 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {phir buffer, first stage, 3 um: still a light load on the clock line, and 15 fF of drawn phir_n wire costs about 40 ps at ss_cold (80 ps at the former 1.5 um)} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MNPH1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l5 sig_type=std_logic lab=phir_n}
C {lab_pin.sym} 700 100 0 0 {name=l6 sig_type=std_logic lab=phir}
C {lab_pin.sym} 740 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {half the PMOS: 1.5 um} 660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 100 0 0 {name=MPPH2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l9 sig_type=std_logic lab=phir_b}
C {lab_pin.sym} 1020 100 0 0 {name=l10 sig_type=std_logic lab=phir_n}
C {lab_pin.sym} 1060 70 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {drives the replica stage and the precharge; 5 um for 15 fF of drawn wire} 980 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 100 0 0 {name=MNPH2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 70 0 1 {name=l13 sig_type=std_logic lab=phir_b}
C {lab_pin.sym} 1340 100 0 0 {name=l14 sig_type=std_logic lab=phir_n}
C {lab_pin.sym} 1380 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {half the PMOS: 2.5 um} 1300 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 8000 0 0 {name=MPRS1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 8030 0 1 {name=l_mprs1_d sig_type=std_logic lab=rs_n}
C {lab_pin.sym} 380 8000 0 0 {name=l_mprs1_g sig_type=std_logic lab=phir_b}
C {lab_pin.sym} 420 7970 0 1 {name=l_mprs1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 8000 0 1 {name=l_mprs1_b sig_type=std_logic lab=vdd}
T {replica of the sh buffer, third stage, 3 um (was 1.2 um): 15 fF of drawn rs_n wire costs about 40 ps at ss_cold, not 100 ps} 340 8050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 8000 0 0 {name=MNRS1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 7970 0 1 {name=l_mnrs1_d sig_type=std_logic lab=rs_n}
C {lab_pin.sym} 700 8000 0 0 {name=l_mnrs1_g sig_type=std_logic lab=phir_b}
C {lab_pin.sym} 740 8030 0 1 {name=l_mnrs1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 8000 0 1 {name=l_mnrs1_b sig_type=std_logic lab=vss}
T {half the PMOS: 1.5 um} 660 8050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 8000 0 0 {name=MPRS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 8030 0 1 {name=l_mprs2_d sig_type=std_logic lab=rs}
C {lab_pin.sym} 1020 8000 0 0 {name=l_mprs2_g sig_type=std_logic lab=rs_n}
C {lab_pin.sym} 1060 7970 0 1 {name=l_mprs2_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 8000 0 1 {name=l_mprs2_b sig_type=std_logic lab=vdd}
T {fourth stage at the fanout of the sh driver; 4 um for 15 fF of drawn rs wire to MREP} 980 8050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 8000 0 0 {name=MNRS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 7970 0 1 {name=l_mnrs2_d sig_type=std_logic lab=rs}
C {lab_pin.sym} 1340 8000 0 0 {name=l_mnrs2_g sig_type=std_logic lab=rs_n}
C {lab_pin.sym} 1380 8030 0 1 {name=l_mnrs2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 8000 0 1 {name=l_mnrs2_b sig_type=std_logic lab=vss}
T {half the PMOS: 2 um} 1300 8050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 8000 0 0 {name=MREP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 7970 0 1 {name=l_mrep_d sig_type=std_logic lab=rep}
C {lab_pin.sym} 1660 8000 0 0 {name=l_mrep_g sig_type=std_logic lab=rs}
C {lab_pin.sym} 1700 8030 0 1 {name=l_mrep_s sig_type=std_logic lab=repm}
C {lab_pin.sym} 1700 8000 0 1 {name=l_mrep_b sig_type=std_logic lab=vss}
T {1.5 um, gate from rs as the sharing switches are from sh; with RREP in series, so that the replica keeps a fixed part at ff_hot} 1620 8050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 8000 0 0 {name=MPREP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 8030 0 1 {name=l_mprep_d sig_type=std_logic lab=rep}
C {lab_pin.sym} 2300 8000 0 0 {name=l_mprep_g sig_type=std_logic lab=phir_b}
C {lab_pin.sym} 2340 7970 0 1 {name=l_mprep_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 8000 0 1 {name=l_mprep_b sig_type=std_logic lab=vdd}
T {rep to vdd while phir is low} 2260 8050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 8000 0 0 {name=MNREP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 7970 0 1 {name=l_mnrep_d sig_type=std_logic lab=rep_low}
C {lab_pin.sym} 2620 8000 0 0 {name=l_mnrep_g sig_type=std_logic lab=phir_n}
C {lab_pin.sym} 2660 8030 0 1 {name=l_mnrep_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 8000 0 1 {name=l_mnrep_b sig_type=std_logic lab=vss}
T {rep_low to vss while phir is low} 2580 8050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 8300 0 0 {name=CREPH1 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 8270 0 1 {name=l_creph1_t sig_type=std_logic lab=rep}
C {lab_pin.sym} 400 8330 0 1 {name=l_creph1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 8300 0 0 {name=CREPH2 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 8270 0 1 {name=l_creph2_t sig_type=std_logic lab=rep}
C {lab_pin.sym} 720 8330 0 1 {name=l_creph2_b sig_type=std_logic lab=vss}
T {replica bus load: 2 template units charged to vdd share with 8 charged to vss through the finger and meet near a fifth of VDD. The sense inverter trips on rep, a fixed number of the finger time constants after rs rises, so the fire follows the sharing switches over process, supply and temperature} 340 8350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 8600 0 0 {name=CREPL1 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 8570 0 1 {name=l_crepl1_t sig_type=std_logic lab=rep_low}
C {lab_pin.sym} 400 8630 0 1 {name=l_crepl1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 8600 0 0 {name=CREPL2 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 8570 0 1 {name=l_crepl2_t sig_type=std_logic lab=rep_low}
C {lab_pin.sym} 720 8630 0 1 {name=l_crepl2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 8600 0 0 {name=CREPL3 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 8570 0 1 {name=l_crepl3_t sig_type=std_logic lab=rep_low}
C {lab_pin.sym} 1040 8630 0 1 {name=l_crepl3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1360 8600 0 0 {name=CREPL4 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 8570 0 1 {name=l_crepl4_t sig_type=std_logic lab=rep_low}
C {lab_pin.sym} 1360 8630 0 1 {name=l_crepl4_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 8600 0 0 {name=CREPL5 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 8570 0 1 {name=l_crepl5_t sig_type=std_logic lab=rep_low}
C {lab_pin.sym} 1680 8630 0 1 {name=l_crepl5_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 8600 0 0 {name=CREPL6 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 8570 0 1 {name=l_crepl6_t sig_type=std_logic lab=rep_low}
C {lab_pin.sym} 2000 8630 0 1 {name=l_crepl6_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2320 8600 0 0 {name=CREPL7 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2320 8570 0 1 {name=l_crepl7_t sig_type=std_logic lab=rep_low}
C {lab_pin.sym} 2320 8630 0 1 {name=l_crepl7_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2640 8600 0 0 {name=CREPL8 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 8570 0 1 {name=l_crepl8_t sig_type=std_logic lab=rep_low}
C {lab_pin.sym} 2640 8630 0 1 {name=l_crepl8_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 100 0 0 {name=MPFI1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 130 0 1 {name=l21 sig_type=std_logic lab=fire}
C {lab_pin.sym} 2300 100 0 0 {name=l22 sig_type=std_logic lab=sense2}
C {lab_pin.sym} 2340 70 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {fire buffer from sense2, 3 and 1.5 um: 15 fF of drawn fire wire costs about 40 ps at ss_cold, where the threshold inverter on rep alone lost 100 ps} 2260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 100 0 0 {name=MNFI1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 70 0 1 {name=l25 sig_type=std_logic lab=fire}
C {lab_pin.sym} 2620 100 0 0 {name=l26 sig_type=std_logic lab=sense2}
C {lab_pin.sym} 2660 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {NMOS of the fire buffer, 1.5 um} 2580 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 360 0 0 {name=MPEVA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 390 0 1 {name=l49 sig_type=std_logic lab=eval_n}
C {lab_pin.sym} 2300 360 0 0 {name=l50 sig_type=std_logic lab=fire}
C {lab_pin.sym} 2340 330 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 360 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {eval_n low from fire until phir falls: the latch holds the decision, and the buses are reset only after phir falls. 1.2 um raises eval_n and 15 fF of drawn wire at the reset} 2260 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 620 0 0 {name=MNEVA l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 590 0 1 {name=l57 sig_type=std_logic lab=eval_n}
C {lab_pin.sym} 380 620 0 0 {name=l58 sig_type=std_logic lab=fire}
C {lab_pin.sym} 420 650 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 620 0 1 {name=l60 sig_type=std_logic lab=vss}
T {5 um pulls the 12 um tail gate down; 15 fF of drawn eval_n wire costs about 10 ps at ss_cold} 340 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 360 0 0 {name=MPSN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l_mpsn1_d sig_type=std_logic lab=sense1}
C {lab_pin.sym} 380 360 0 0 {name=l_mpsn1_g sig_type=std_logic lab=rep}
C {lab_pin.sym} 420 330 0 1 {name=l_mpsn1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 360 0 1 {name=l_mpsn1_b sig_type=std_logic lab=vdd}
T {sense inverter on rep: the strong PMOS puts the threshold high on the falling rep, which keeps the count of time constants short. It drives only the small second stage} 340 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 360 0 0 {name=MNSN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 330 0 1 {name=l_mnsn1_d sig_type=std_logic lab=sense1}
C {lab_pin.sym} 700 360 0 0 {name=l_mnsn1_g sig_type=std_logic lab=rep}
C {lab_pin.sym} 740 390 0 1 {name=l_mnsn1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 360 0 1 {name=l_mnsn1_b sig_type=std_logic lab=vss}
T {weak NMOS of the sense inverter, 0.3 um} 660 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 360 0 0 {name=MPSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 390 0 1 {name=l_mpsn2_d sig_type=std_logic lab=sense2}
C {lab_pin.sym} 1020 360 0 0 {name=l_mpsn2_g sig_type=std_logic lab=sense1}
C {lab_pin.sym} 1060 330 0 1 {name=l_mpsn2_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 360 0 1 {name=l_mpsn2_b sig_type=std_logic lab=vdd}
T {second sense stage, 1 um: a light load on sense1} 980 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 360 0 0 {name=MNSN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 330 0 1 {name=l_mnsn2_d sig_type=std_logic lab=sense2}
C {lab_pin.sym} 1340 360 0 0 {name=l_mnsn2_g sig_type=std_logic lab=sense1}
C {lab_pin.sym} 1380 390 0 1 {name=l_mnsn2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 360 0 1 {name=l_mnsn2_b sig_type=std_logic lab=vss}
T {NMOS of the second sense stage, 0.5 um} 1300 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 620 0 0 {name=MT l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 650 0 1 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 620 0 0 {name=l66 sig_type=std_logic lab=eval_n}
C {lab_pin.sym} 1060 590 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 620 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {tail, wide so the pair keeps its overdrive at ss_cold with the wider pair} 980 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 620 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 650 0 1 {name=l69 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1340 620 0 0 {name=l70 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1380 590 0 1 {name=l71 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1380 620 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {input pair wide and short: a high gm over current lowers the noise without slowing the decision, and 1.04 um2 keeps the offset. Kickback on the floating Vcor bus grows with it} 1300 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 620 0 0 {name=M2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 650 0 1 {name=l73 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1660 620 0 0 {name=l74 sig_type=std_logic lab=inm}
C {lab_pin.sym} 1700 590 0 1 {name=l75 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1700 620 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 620 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 650 0 1 {name=l77 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1980 620 0 0 {name=l78 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2020 590 0 1 {name=l79 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2020 620 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {cross-coupled PMOS, 3 um (was 2 um): 15 ps faster at ss_cold, and the larger output capacitance dilutes a wiring asymmetry at outa and outb} 1940 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 620 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 650 0 1 {name=l81 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2300 620 0 0 {name=l82 sig_type=std_logic lab=outa}
C {lab_pin.sym} 2340 590 0 1 {name=l83 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2340 620 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {as M3, 3 um} 2260 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 620 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 590 0 1 {name=l85 sig_type=std_logic lab=outa}
C {lab_pin.sym} 2620 620 0 0 {name=l86 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2660 650 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 620 0 1 {name=l88 sig_type=std_logic lab=vss}
T {cross-coupled NMOS} 2580 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 880 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 850 0 1 {name=l89 sig_type=std_logic lab=outb}
C {lab_pin.sym} 380 880 0 0 {name=l90 sig_type=std_logic lab=outa}
C {lab_pin.sym} 420 910 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 880 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 880 0 0 {name=CPA model=cap_cmim w=1.14e-6 l=1.15e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 720 850 0 1 {name=l93 sig_type=std_logic lab=pa}
C {lab_pin.sym} 720 910 0 1 {name=l94 sig_type=std_logic lab=vss}
T {integration capacitance, three MIMs of 1.14 x 1.15 um (the least MIM area, MIM.f): noise 0.27 to 0.43 mV rms and a 1 mV decision near 1.85 ns at ss_cold} 660 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 880 0 0 {name=CPB model=cap_cmim w=1.14e-6 l=1.15e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 1040 850 0 1 {name=l95 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 910 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 880 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 850 0 1 {name=l97 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1340 880 0 0 {name=l98 sig_type=std_logic lab=eval_n}
C {lab_pin.sym} 1380 910 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 880 0 1 {name=l100 sig_type=std_logic lab=vss}
T {precharge to vss} 1300 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 880 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 850 0 1 {name=l101 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1660 880 0 0 {name=l102 sig_type=std_logic lab=eval_n}
C {lab_pin.sym} 1700 910 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 880 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 880 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 850 0 1 {name=l105 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1980 880 0 0 {name=l106 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 2020 910 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 880 0 1 {name=l108 sig_type=std_logic lab=vss}
T {outputs held at vss until clamp falls, 1 um: the kick of the falling eval_n edge through its wiring decays on the held output before the latch is released} 1940 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 880 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 850 0 1 {name=l109 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2300 880 0 0 {name=l110 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 2340 910 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 880 0 1 {name=l112 sig_type=std_logic lab=vss}
T {as MR3, 1 um} 2260 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 880 0 0 {name=MPSA l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 910 0 1 {name=l113 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 2620 880 0 0 {name=l114 sig_type=std_logic lab=outa}
C {lab_pin.sym} 2660 850 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 880 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {strong PMOS (3 to 1) puts the threshold above the common rise of both outputs (0.55 V at ss_cold); 2.4 um for the wiring of the drawn latch} 2580 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1140 0 0 {name=MNSA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1110 0 1 {name=l117 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 380 1140 0 0 {name=l118 sig_type=std_logic lab=outa}
C {lab_pin.sym} 420 1170 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1140 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1140 0 0 {name=MPSB l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l121 sig_type=std_logic lab=sb_n}
C {lab_pin.sym} 700 1140 0 0 {name=l122 sig_type=std_logic lab=outb}
C {lab_pin.sym} 740 1110 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1140 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1140 0 0 {name=MNSB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1110 0 1 {name=l125 sig_type=std_logic lab=sb_n}
C {lab_pin.sym} 1020 1140 0 0 {name=l126 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1060 1170 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1140 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1140 0 0 {name=MPLQA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1170 0 1 {name=l129 sig_type=std_logic lab=out}
C {lab_pin.sym} 1340 1140 0 0 {name=l130 sig_type=std_logic lab=sb_n}
C {lab_pin.sym} 1380 1110 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1140 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {NAND SR latch holds the decision until the next fire; its q side drives the output pin itself (4 um PMOS and a stack of 4 and 6 um NMOS for 20 fF and the wire), so that a decision reaches the pin two stages after sb_n. The falling out takes one stage more, through qn, so that path is the wider one} 1300 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1140 0 0 {name=MPLQB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l133 sig_type=std_logic lab=out}
C {lab_pin.sym} 1660 1140 0 0 {name=l134 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1700 1110 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1140 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {holds out high, 2 um: a lighter load on qn} 1620 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1140 0 0 {name=MNLQA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1110 0 1 {name=l137 sig_type=std_logic lab=out}
C {lab_pin.sym} 1980 1140 0 0 {name=l138 sig_type=std_logic lab=sb_n}
C {lab_pin.sym} 2020 1170 0 1 {name=l139 sig_type=std_logic lab=lq_x}
C {lab_pin.sym} 2020 1140 0 1 {name=l140 sig_type=std_logic lab=vss}
T {4 um, pulls out down through MNLQB; kept at 4 um, as a wider one slows sb_n and the rising out} 1940 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 1140 0 0 {name=MNLQB l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 1110 0 1 {name=l141 sig_type=std_logic lab=lq_x}
C {lab_pin.sym} 2300 1140 0 0 {name=l142 sig_type=std_logic lab=qn}
C {lab_pin.sym} 2340 1170 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 1140 0 1 {name=l144 sig_type=std_logic lab=vss}
T {6 um: its gate qn is on the path of the falling out, so it is the wider device of the stack} 2260 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 1140 0 0 {name=MPLNA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 1170 0 1 {name=l145 sig_type=std_logic lab=qn}
C {lab_pin.sym} 2620 1140 0 0 {name=l146 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 2660 1110 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 1140 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {3 um pulls qn up within one stage of sa_n falling, on the path of the falling out} 2580 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MPLNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1430 0 1 {name=l149 sig_type=std_logic lab=qn}
C {lab_pin.sym} 380 1400 0 0 {name=l150 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 1370 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1400 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1400 0 0 {name=MNLNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1370 0 1 {name=l153 sig_type=std_logic lab=qn}
C {lab_pin.sym} 700 1400 0 0 {name=l154 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 740 1430 0 1 {name=l155 sig_type=std_logic lab=ln_x}
C {lab_pin.sym} 740 1400 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MNLNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l157 sig_type=std_logic lab=ln_x}
C {lab_pin.sym} 1020 1400 0 0 {name=l158 sig_type=std_logic lab=out}
C {lab_pin.sym} 1060 1430 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1400 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1400 0 0 {name=MPCL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1430 0 1 {name=l_mpcl1_d sig_type=std_logic lab=clamp_n}
C {lab_pin.sym} 1340 1400 0 0 {name=l_mpcl1_g sig_type=std_logic lab=eval_n}
C {lab_pin.sym} 1380 1370 0 1 {name=l_mpcl1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1400 0 1 {name=l_mpcl1_b sig_type=std_logic lab=vdd}
T {clamp delay from eval_n, two stages: clamp falls 50 ps (ff_hot) to 120 ps (ss_cold) after eval_n. A weak 0.5 um PMOS sets most of it} 1300 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1400 0 0 {name=MNCL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 1 {name=l_mncl1_d sig_type=std_logic lab=clamp_n}
C {lab_pin.sym} 1660 1400 0 0 {name=l_mncl1_g sig_type=std_logic lab=eval_n}
C {lab_pin.sym} 1700 1430 0 1 {name=l_mncl1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1400 0 1 {name=l_mncl1_b sig_type=std_logic lab=vss}
T {NMOS of the first clamp stage, 0.5 um} 1620 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=MPCL2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1430 0 1 {name=l_mpcl2_d sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1980 1400 0 0 {name=l_mpcl2_g sig_type=std_logic lab=clamp_n}
C {lab_pin.sym} 2020 1370 0 1 {name=l_mpcl2_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1400 0 1 {name=l_mpcl2_b sig_type=std_logic lab=vdd}
T {clamp driver, 1 um PMOS: raises clamp during reset} 1940 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 1400 0 0 {name=MNCL2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 1370 0 1 {name=l_mncl2_d sig_type=std_logic lab=clamp}
C {lab_pin.sym} 2300 1400 0 0 {name=l_mncl2_g sig_type=std_logic lab=clamp_n}
C {lab_pin.sym} 2340 1430 0 1 {name=l_mncl2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 1400 0 1 {name=l_mncl2_b sig_type=std_logic lab=vss}
T {clamp driver, 1 um NMOS: a sharp release of MR3 and MR4 (2 um of gate) and 15 fF of drawn wire} 2260 1450 0 0 0.2 0.2 {}
C {iopin.sym} 0 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 140 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 180 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 220 0 0 {name=p4 lab=inm}
C {ipin.sym} 0 260 0 0 {name=p5 lab=phir}
C {opin.sym} 0 300 0 0 {name=p6 lab=out}
C {sg13g2_pr/rppd.sym} 3400 9300 0 0 {name=RREP w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 9270 0 1 {name=lrrep1 sig_type=std_logic lab=repm}
C {lab_pin.sym} 3400 9330 0 1 {name=lrrep2 sig_type=std_logic lab=rep_low}
T {about 2 kohm of rppd in series with MREP: the replica delay then scales less than the switch over the corners. 4 um long (was 5 um) so that fire stays 0.31 ns after phir at ff_hot with the faster chain and the sense stages} 3340 9350 0 0 0.2 0.2 {}
T {EQUALIZE AFTER THE DECISION} 4740 10140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 10300 0 0 {name=MPDC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 10330 0 1 {name=leq1 sig_type=std_logic lab=decided}
C {lab_pin.sym} 4780 10300 0 0 {name=leq2 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 4820 10270 0 1 {name=leq3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4820 10300 0 1 {name=leq4 sig_type=std_logic lab=vdd}
T {decided: NAND of the reading inverters, high once either side has regenerated and low again in precharge; 1 um drives the 12 um switch} 4740 10350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5120 10300 0 0 {name=MPDC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5140 10330 0 1 {name=leq5 sig_type=std_logic lab=decided}
C {lab_pin.sym} 5100 10300 0 0 {name=leq6 sig_type=std_logic lab=sb_n}
C {lab_pin.sym} 5140 10270 0 1 {name=leq7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5140 10300 0 1 {name=leq8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 10300 0 0 {name=MNDC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5460 10270 0 1 {name=leq9 sig_type=std_logic lab=decided}
C {lab_pin.sym} 5420 10300 0 0 {name=leq10 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 5460 10330 0 1 {name=leq11 sig_type=std_logic lab=dec_x}
C {lab_pin.sym} 5460 10300 0 1 {name=leq12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5760 10300 0 0 {name=MNDC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5780 10270 0 1 {name=leq13 sig_type=std_logic lab=dec_x}
C {lab_pin.sym} 5740 10300 0 0 {name=leq14 sig_type=std_logic lab=sb_n}
C {lab_pin.sym} 5780 10330 0 1 {name=leq15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5780 10300 0 1 {name=leq16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6080 10300 0 0 {name=MEQ l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6100 10270 0 1 {name=leq17 sig_type=std_logic lab=inm}
C {lab_pin.sym} 6060 10300 0 0 {name=leq18 sig_type=std_logic lab=decided}
C {lab_pin.sym} 6100 10330 0 1 {name=leq19 sig_type=std_logic lab=inp}
C {lab_pin.sym} 6100 10300 0 1 {name=leq20 sig_type=std_logic lab=vss}
T {joins the two buses once the decision is made: the templates, still shared between them, are emptied before phir falls, so no charge reaches cin in the next frame. 12 um: at 4 um the decision came too late at ss_cold (1.8 ns) to empty 1.4 pF of auto template, and 0.9 mV of the previous bit reached Vcor2; 16 um did no better} 6020 10350 0 0 0.2 0.2 {}

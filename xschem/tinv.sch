v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -230 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 200 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=in}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=vdd}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=vss}
C {opin.sym} -100 -100 0 0 {name=p4 lab=out}

* small core, wiring known by hand
.subckt core vdd vss cin phi1 phi2 phi3 vcor1 vcor1n
+ vcor2 vcor2n
X0 xauto_sh cin xauto_a0 vss sg13_lv_nmos w=1u l=0.13u
X1 xcross_sh vcor2n xcross_a0 vss sg13_lv_nmos w=1u l=0.13u
X2 xdata_eval_n xdata_fire xdata_sense1 xdata_sense2 xdata_rep
+ xdata_outa xdata_outb xdata_pa xdata_pb xdata_sa_n xdata_sb_n xdata_tail comparator
X3 xlate_eval_n xlate_fire xlate_sense1 xlate_sense2 xlate_rep
+ xlate_outa xlate_outb xlate_pa xlate_pb xlate_sa_n xlate_sb_n xlate_tail comparator
Cw0 cin vss 10e-15
Cw1 cin phi1 2.5e-15
Cw2 phi2 cin 5e-16
Cw3 xauto_sh vss 4e-15
Cw4 xauto_sh cin 1e-15
Cw5 xcross_sh vcor2n 0.3e-15
Cw6 vcor1 vss 20e-15
Cw7 vcor1n vss 20e-15
Cw8 vcor2 vss 29e-15
Cw9 vcor2n vss 29e-15
* data comparator, sa_n/outa against sb_n/outb first
Cw10 xdata_sa_n xdata_outa 1.0e-15
Cw11 xdata_outb xdata_sb_n 2.6e-15
Cw12 xdata_outa xdata_pa 2e-15
Cw13 xdata_outb xdata_pb 2e-15
Cw14 xdata_outa xdata_pb 0.1e-15
Cw15 xdata_outb xdata_pa 0.1e-15
Cw16 xdata_outa vcor1 1.8e-15
Cw17 vcor1n xdata_outb 1.7e-15
Cw18 xdata_sa_n vss 1.0e-15
Cw19 vss xdata_sa_n 0.5e-15
Cw20 xdata_sb_n
* split card
+ vss 2.5e-15
Cw21 xdata_eval_n vss 5e-15
Cw22 xdata_fire xdata_eval_n 1e-15
Cw23 xdata_fire vdd 3e-15
Cw24 xdata_sense1 vss 2.2e-15
Cw25 xdata_sense2 xdata_sense1 0.3e-15
Cw26 xdata_sense2 vdd 1.7e-15
Cw27 xdata_rep vss 0.8e-15
Cw28 xdata_rep vss 0.7e-15
* late comparator, its inputs (sense1) ahead of pa/tail
Cw30 xlate_eval_n vss 4.5f
Cw31 xlate_fire vss 2.5fF
Cw32 xlate_sense1 vss 1.8e-15
Cw33 vcor2n xlate_sense1 0.9e-15
Cw34 xlate_sense1 vcor2 0.2e-15
Cw35 xlate_sense2 vss 2e-15
Cw36 xlate_rep vss 1.1e-15
Cw37 xlate_outa phi3 0.5e-15
Cw38 xlate_outb phi3 0.45e-15
Cw39 xlate_pb xlate_tail 1.8e-15
Cw40 xlate_pa xlate_tail 3.0e-15
.ends core

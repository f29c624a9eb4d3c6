* continuation ahead of every card
+ cin vss 1.2e-15
.subckt core vdd vss cin
Cw0 cin vss 1.2e-15
.ends core

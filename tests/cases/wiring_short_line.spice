* value missing
.subckt core vdd vss cin
Cw0 cin vss 1.2e-15
Cw1 cin vdd
.ends core

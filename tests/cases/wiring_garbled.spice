* value garbled
.subckt core vdd vss cin
Cw0 cin vss 1.2e-1x5
Cw1 cin vdd 2e-15
.ends core

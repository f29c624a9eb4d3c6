* novcorr correlator core: both correlators and both comparators, the cell
* that layout/core.tcl draws. The leaf netlists come first in the file that
* signoff reads (build/netlist/core.spice, written by make netlist).

.subckt core vdd vss vga_out cin vb vref vrefx phi1 phi2 phi3 phi4 phi5 phi6 phi7 phir
+ trim4 trim3 trim2 trim1 trim0 trim_en vcor1 vcor2 data late

* CORRELATORS
xcross vdd vss vga_out cin vb vrefx phi1 phi2 phi3 phi4 phi5 phi6 phi7 phir trim_en vcor2 crosscorr
xauto vdd vss cin vb vref phi1 phi2 phi3 phi5 phi6 phi7 phir vcor1 autocorr

* DECISIONS
xdata vdd vss vcor1 vref phir data comparator
xlate vdd vss vcor2 vrefx phir trim4 trim3 trim2 trim1 trim0 trim_en late comparator_trim

.ends core

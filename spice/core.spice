* novcorr correlator core: both correlators and both comparators, the cell
* that layout/core.tcl draws. The leaf netlists come first in the file that
* signoff reads (build/netlist/core.spice, written by make netlist).

.subckt core vdd vss vga_out cin vb vref vrefx phi1 phi2 phi3 phi4 phi5 phi6 phi7 phir phirc
+ trim4 trim3 trim2 trim1 trim0 trim_en vcor1 vcor1n vcor2 vcor2n data late

* CORRELATORS
xcross vdd vss vga_out cin vb vrefx phi1 phi2 phi3 phi4 phi5 phi6 phi7 phir trim_en vcor2 vcor2n rst2 share2 crosscorr
xauto vdd vss cin vb vref phi1 phi2 phi3 phi5 phi6 phi7 phir vcor1 vcor1n autocorr

* DECISIONS
* comparator_trim steps its DAC plates while the cross-correlator shares
* (share2), so that no plate steps onto a floating bus, and its trim mode
* step from the end of the bus reset (rst2).
* The comparators take phir on their own port, phirc, which the top level
* joins to phir; the settle bench holds it low to read the settled buses.
xdata vdd vss vcor1 vcor1n phirc data comparator
xlate vdd vss vcor2 vcor2n vrefx phirc rst2 share2 trim4 trim3 trim2 trim1 trim0 trim_en late comparator_trim

.ends core

* novcorr receive macro, top level

.subckt novcorr vdd vss rf_in phi1 phi2 phi3 phi4 phi5 phi6 phi7 phir gain1 gain0
+ trim4 trim3 trim2 trim1 trim0 trim_en data late

* REFERENCES AND BIAS
xrefgen vdd vss vref vb vbn vrefx refgen

* FRONT END
xvga vdd vss rf_in gain1 gain0 vbn vga_out vga

* CORRELATORS AND DECISIONS
* the drawn core (layout/core.tcl): both correlators and both comparators
xcore vdd vss vga_out cin vb vref vrefx phi1 phi2 phi3 phi4 phi5 phi6 phi7 phir phir
+ trim4 trim3 trim2 trim1 trim0 trim_en vcor1 vcor1n vcor2 vcor2n data late core

* ESTIMATED WIRE LOADS
* Metal2/3 at about 0.2 fF/um over the floorplan distances. The benches
* simulate the core from its schematic (signoff/novcorr.toml), so cin and the
* four Vcor buses keep their estimates here; they leave when the extracted
* core takes its place.
cw_vga_out vga_out vss 12f
cw_cin cin vss 15f
cw_vcor1 vcor1 vss 8f
cw_vcor1n vcor1n vss 8f
cw_vcor2 vcor2 vss 8f
cw_vcor2n vcor2n vss 8f
cw_vref vref vss 30f
cw_vrefx vrefx vss 30f
cw_vb vb vss 20f
cw_vbn vbn vss 20f
cw_phi1 phi1 vss 20f
cw_phi2 phi2 vss 20f
cw_phi3 phi3 vss 20f
cw_phi4 phi4 vss 15f
cw_phi5 phi5 vss 20f
cw_phi6 phi6 vss 20f
cw_phi7 phi7 vss 20f
cw_phir phir vss 30f
cw_data data vss 5f
cw_late late vss 5f

.ends novcorr

Reference buffer loop gain with the correlators joined to vref

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vref_supply vdd vdd_ref 0
Xref vdd_ref 0 vref vb vbn refgen

* LOOP PROBE
* The buffer is a unity-gain follower whose feedback path is the vref net itself,
* so a small current is injected into the divider tap and the loop gain is taken
* as T = H/(1 - H), H being the follower response from the tap to vref.
Iinj 0 xref.vtap dc 0 ac 1u

* CORRELATORS IN READOUT, phir high
Vpr prs 0 {vdd}
Rpr prs phir 50
Vlo los 0 0
Rlo los lo 50
Rvga vga vb 100
Xauto vdd 0 cin vb vref lo lo lo lo lo lo phir vcor1 autocorr
Xcross vdd 0 vga cin vb vref lo lo lo lo lo lo lo phir lo vcor2 crosscorr
Cv1 vcor1 0 20f
Cv2 vcor2 0 20f

* rshunt keeps the operating point solvable at ss_cold with the correlators attached
.options rshunt=1e12
.control
set num_threads=1
save v(vref) v(xref.vtap) v(vb) v(vbn) v(vdd) i(vref_supply)
op
let vref_v = v(vref)
let refgen_power_mw = i(vref_supply)*v(vdd)*1e3
echo "vref_v = $&vref_v"
echo "refgen_power_mw = $&refgen_power_mw"

ac dec 50 1e3 1e9
let follower = v(vref)/v(xref.vtap)
let loop = follower/(1 - follower)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac funity when loop_db=0
meas ac phase find loop_deg when loop_db=0
meas ac dc_gain find loop_db at=1e3
if funity > 0
  let unity_mhz = funity/1e6
  let phase_margin_deg = 180 + phase
  echo "unity_mhz = $&unity_mhz"
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "loop_dc_db = $&dc_gain"
end
.endc
.end

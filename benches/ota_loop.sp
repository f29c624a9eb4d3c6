Reference buffer loop gains with the correlators and comparators joined to vref and vrefx

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vref_supply vdd vdd_ref 0
Xref vdd_ref 0 vref vb vbn vrefx refgen
Cwire vref 0 30f
Cwirex vrefx 0 30f

* LOOP PROBE
* Each buffer is a unity-gain follower whose feedback path is its own output net,
* so a small current is injected into the shared divider tap and each loop gain
* is taken as T = H/(1 - H), H being that follower's response from the tap.
Iinj 0 xref.vtap dc 0 ac 1u

* READOUT, phir high
Vpr prs 0 {vdd}
Rpr prs phir 50
Vlo los 0 0
Rlo los lo 50
Vhi his 0 {vdd}
Rhi his hi 50
Rvga vga vb 100

* VREF LOAD: AUTO-CORRELATOR AND DATA COMPARATOR
Xauto vdd 0 cin vb vref lo lo lo lo lo lo phir vcor1 vcor1n autocorr
Xdata vdd 0 vcor1 vcor1n phir data comparator
Cv1 vcor1 0 8f
Cv1n vcor1n 0 8f
Cdata data 0 20f

* VREFX LOAD: CROSS-CORRELATOR, TRIM COMPARATOR AND ITS DAC AT CODE 16
Xcross vdd 0 vga cin vb vrefx lo lo lo lo lo lo lo phir lo vcor2 vcor2n rst2 share2 crosscorr
Xlate vdd 0 vcor2 vcor2n vrefx phir rst2 share2 hi lo lo lo lo lo late comparator_trim
Cv2 vcor2 0 8f
Cv2n vcor2n 0 8f
Clate late 0 20f

* rshunt keeps the operating point solvable at ss_cold with the correlators attached
.options rshunt=1e12
.control
set num_threads=1
save v(vref) v(vrefx) v(xref.vtap) v(vdd) i(vref_supply)
op
let vref_v = v(vref)
let vrefx_v = v(vrefx)
let refgen_power_mw = i(vref_supply)*v(vdd)*1e3
echo "vref_v = $&vref_v"
echo "vrefx_v = $&vrefx_v"
echo "refgen_power_mw = $&refgen_power_mw"

ac dec 50 1e3 1e9
let found = 0
let phase_margin_deg = 360
foreach output vref vrefx
  let follower = v($output)/v(xref.vtap)
  let loop = follower/(1 - follower)
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  let funity = -1
  let phase = 0
  meas ac funity when loop_db=0 fall=1
  meas ac phase find loop_deg when loop_db=0 fall=1
  meas ac dc_gain find loop_db at=1e3
  if funity gt 0
    let unity_mhz = funity/1e6
    let margin = 180 + phase
    echo "{$output}_unity_mhz = $&unity_mhz"
    echo "{$output}_margin_deg = $&margin"
    echo "{$output}_loop_dc_db = $&dc_gain"
    if margin lt phase_margin_deg
      let phase_margin_deg = margin
    end
    let found = found + 1
  end
end
if found eq 2
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "error: unity gain found on $&found of the two buffers"
end
.endc
.end

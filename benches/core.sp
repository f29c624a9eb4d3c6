core: decisions and Vcor levels of the correlator core for known frames
.param amp=0.16 tf0=1n

* BIT PULSE
.include $ROOT/benches/bitpulse.inc

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vrefs vrefs 0 {0.3*vdd}
Rref vrefs vref 10
Cref vref 0 10p
Vbs vbs 0 {0.1*vdd}
Rvb vbs vb 10
Cvb vb 0 10p

* CLOCKS
.param tstart=1n
.include $ROOT/benches/phases.inc
Vpr prs 0 PULSE(0 {vdd} {tstart + 4.5n - 25p} 50p 50p 4.45n 10n)
Rpr prs phir 50
Vte trim_en 0 0
* trim code 10000, the centre of the range
Vtrim4 trim4 0 {vdd}

* INPUT
* frames 0 to 6: 1 lock, 0 lock, 1 lock, 0 lock, 1 late by 100 ps, 0 lock,
* 1 early by 100 ps
X0 s0 0 bitpulse amp={amp} td={tf0-25p}
X1 s1 s0 bitpulse amp={-amp} td={tf0+10n-25p}
X2 s2 s1 bitpulse amp={amp} td={tf0+20n-25p}
X3 s3 s2 bitpulse amp={-amp} td={tf0+30n-25p}
X4 s4 s3 bitpulse amp={amp} td={tf0+40n+75p}
X5 s5 s4 bitpulse amp={-amp} td={tf0+50n-25p}
X6 s6 s5 bitpulse amp={amp} td={tf0+60n-125p}
Rsrc s6 vga_out 150  $ output resistance of the VGA

* CORE (one Vref for both comparators here)
Xdut vdd 0 vga_out cin vb vref vref phi1 phi2 phi3 phi4 phi5 phi6 phi7 phir phir
+ trim4 0 0 0 0 trim_en vcor1 vcor1n vcor2 vcor2n data late core
Cdata data 0 20f
Clate late 0 20f

* The template plates float between phases. The extracted core's operating
* point fails to converge with a 1 Tohm shunt and converges with 10 Gohm,
* which moves a held 18 fF plate by under 10 uV in a frame.
.options method=gear reltol=1e-4 rshunt=1e10
.tran 50p 71n

.control
set num_threads=1
save v(vcor1) v(vcor1n) v(vcor2) v(vcor2n) v(vref) v(vdd) v(data) v(late) v(xdut.xdata.sense2) v(xdut.xlate.sense2)
run
* the common level of the Vcor2 buses, before vcor2 is redefined below
* (which would shadow the node vector)
let cm2 = (v(vcor2) + v(vcor2n))/2
* each correlator's output is the difference of its two buses
let vcor1 = v(vcor1) - v(vcor1n)
let vcor2 = v(vcor2) - v(vcor2n)
let half = v(vdd)[0]/2

* LEVELS AT THE FIRING INSTANTS
* Each bus difference is read as its comparator's sense2 falls through
* VDD/2, the stage before fire: once decided, a comparator joins its inputs.
let t1 = -1
let t2 = -1
let t3 = -1
meas tran t1 when v(xdut.xdata.sense2)=$&half fall=1 from=25.45n to=28.45n
meas tran t2 when v(xdut.xlate.sense2)=$&half fall=1 from=45.45n to=48.45n
meas tran t3 when v(xdut.xlate.sense2)=$&half fall=1 from=65.45n to=68.45n
let failed = (t1 lt 0) + (t2 lt 0) + (t3 lt 0)
if failed gt 0
  echo "error: a comparator did not fire in frame 2, 4 or 6"
else
  meas tran c1_lock find vcor1 at=$&t1
  meas tran c2_late find vcor2 at=$&t2
  meas tran c2_early find vcor2 at=$&t3
  meas tran c2_cm find cm2 at=$&t3
end

* decisions at phir + 2 ns (the capture)
meas tran data_lock find v(data) at=27.45n
meas tran data_zero find v(data) at=37.45n
meas tran late_late find v(late) at=47.45n
meas tran late_early find v(late) at=67.45n
let vhi = 0.7*v(vdd)[0]
let vlo = 0.3*v(vdd)[0]
let decisions_ok = (data_lock gt vhi)*(data_zero lt vlo)*(late_late gt vhi)*(late_early lt vlo)
if failed eq 0
  let vcor1_lock_mv = 1000*c1_lock
  let slope_mv_per_ps = 1000*(c2_early - c2_late)/200
  * Vcor2 halfway between the late and early frames: the offset before trim
  let vcor2_offset_mv = 1000*(c2_early + c2_late)/2
  let vcor2_common_v = c2_cm
  echo "vcor1_lock_mv = $&vcor1_lock_mv"
  echo "slope_mv_per_ps = $&slope_mv_per_ps"
  echo "vcor2_offset_mv = $&vcor2_offset_mv"
  echo "vcor2_common_v = $&vcor2_common_v"
end
echo "decisions_ok = $&decisions_ok"
.endc
.end

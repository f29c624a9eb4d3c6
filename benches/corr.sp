correlator frames: Vcor1 and Vcor2 at lock, late and early, reset residual, bus capacitance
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
Vp1 p1s 0 PULSE(0 {vdd} 0.975n 50p 50p 450p 10n)
Vp2 p2s 0 PULSE(0 {vdd} 1.475n 50p 50p 450p 10n)
Vp3 p3s 0 PULSE(0 {vdd} 1.975n 50p 50p 450p 10n)
Vp4 p4s 0 PULSE(0 {vdd} 2.475n 50p 50p 450p 10n)
Vp5 p5s 0 PULSE(0 {vdd} 2.975n 50p 50p 450p 10n)
Vp6 p6s 0 PULSE(0 {vdd} 3.475n 50p 50p 450p 10n)
Vp7 p7s 0 PULSE(0 {vdd} 3.975n 50p 50p 450p 10n)
Vpr prs 0 PULSE(0 {vdd} 5.475n 50p 50p 4.45n 10n)
Rp1 p1s phi1 50
Rp2 p2s phi2 50
Rp3 p3s phi3 50
Rp4 p4s phi4 50
Rp5 p5s phi5 50
Rp6 p6s phi6 50
Rp7 p7s phi7 50
Rpr prs phir 50
Vte trim_en 0 0

* INPUT
* frames 0 to 8: 1 lock, 0 lock, 1 lock, 0 lock, 1 late, 0 lock, 1 early, 1 lock, 0 late
* frame 9 is quiet, frame 10 holds a step on vga_out for the division at Cc
* frame 11 centres a 1 bit in phir, when no phase loads cin, to read A
* frame 12 is quiet
X0 s0 0 bitpulse amp={amp} td={tf0-25p}
X1 s1 s0 bitpulse amp={-amp} td={tf0+10n-25p}
X2 s2 s1 bitpulse amp={amp} td={tf0+20n-25p}
X3 s3 s2 bitpulse amp={-amp} td={tf0+30n-25p}
X4 s4 s3 bitpulse amp={amp} td={tf0+40n+75p}
X5 s5 s4 bitpulse amp={-amp} td={tf0+50n-25p}
X6 s6 s5 bitpulse amp={amp} td={tf0+60n-125p}
X7 s7 s6 bitpulse amp={amp} td={tf0+70n-25p}
X8 s8 s7 bitpulse amp={-amp} td={tf0+80n+75p}
X11 s11 s8 bitpulse amp={amp} td={tf0+110n+4.725n}
Vstep src s11 PWL(0 0 100.475n 0 100.525n 0.1 108.675n 0.1 108.725n 0)
Rsrc src vga_out 150  $ output resistance of the VGA

* CORRELATORS
Xauto vdd 0 cin vb vref phi1 phi2 phi3 phi5 phi6 phi7 phir vcor1 vcor1n autocorr
Xcross vdd 0 vga_out cin vb vref phi1 phi2 phi3 phi4 phi5 phi6 phi7 phir trim_en vcor2 vcor2n rst2 share2 crosscorr

* COMPARATORS
* trim code 10000, the centre of the range, with trim mode off
Vtrim4 trim4 0 {vdd}
Xdata vdd 0 vcor1 vcor1n phir data comparator
Xlate vdd 0 vcor2 vcor2n vref phir rst2 share2 trim4 0 0 0 0 trim_en late comparator_trim
Cdata data 0 20f
Clate late 0 20f

* BUS CAPACITANCE PROBE
* 5 fF stepped by 1 V at phir + 0.7 ns in frame 9, once sharing has settled,
* read against the quiet frame 12, so that the comparator and trim DAC cancel.
* Stepping the floating bus before phir reads low, because the sharing
* switches' channel charge then depends on the step.
Vinj inj 0 PWL(0 0 96.175n 0 96.225n 1 98.675n 1 98.725n 0)
Cinj inj vcor2 5f

* The template plates float between phases, and the operating point fails at
* ss_cold without a shunt; 1 Tohm is far too large to matter within a frame.
.options method=gear reltol=1e-4 rshunt=1e12
.tran 50p 133n

.control
set num_threads=1
save v(cin) v(vga_out) v(vcor1) v(vcor1n) v(vcor2) v(vcor2n) v(xauto.rst) v(rst2) v(vref) v(vb) v(vdd) v(xcross.gb2) v(xcross.gb3) v(data) v(late) i(vbs) i(vrefs) v(xdata.sense2) v(xlate.sense2)
run

* each bus against Vref, for the reset residual (before vcor1 and vcor2 are
* redefined below, which would shadow the node vectors)
let bus1 = v(vcor1) - v(vref)
let bus1n = v(vcor1n) - v(vref)
let bus2 = v(vcor2) - v(vref)
let bus2n = v(vcor2n) - v(vref)

* each correlator's output is the difference of its two buses
let vcor1 = v(vcor1) - v(vcor1n)
let vcor2 = v(vcor2) - v(vcor2n)

* LEVELS AT THE FIRING INSTANTS
* Each bus difference is read as its comparator's sense2 falls through
* VDD/2, the stage before fire: once decided, a comparator joins its inputs.
* phir rises at 25.5 ns in frame 2.
let half_vdd = v(vdd)[0]/2
meas tran td2 when v(xdata.sense2)=$&half_vdd fall=1 from=25.5n to=28.5n
meas tran tl2 when v(xlate.sense2)=$&half_vdd fall=1 from=25.5n to=28.5n
meas tran tl4 when v(xlate.sense2)=$&half_vdd fall=1 from=45.5n to=48.5n
meas tran tl6 when v(xlate.sense2)=$&half_vdd fall=1 from=65.5n to=68.5n
meas tran td8 when v(xdata.sense2)=$&half_vdd fall=1 from=85.5n to=88.5n
meas tran tl8 when v(xlate.sense2)=$&half_vdd fall=1 from=85.5n to=88.5n
meas tran c1_lock find vcor1 at=$&td2
meas tran c2_lock find vcor2 at=$&tl2
meas tran c2_late find vcor2 at=$&tl4
meas tran c2_early find vcor2 at=$&tl6
meas tran c2_late0 find vcor2 at=$&tl8
meas tran c1_late0 find vcor1 at=$&td8

* BUS CAPACITANCE PROBE AND QUIET FRAMES
* read at fixed times in frames 9 and 12
meas tran cb_before find vcor2 at=96.15n
meas tran cb_after find vcor2 at=96.9n
meas tran cq_before find vcor2 at=126.15n
meas tran cq_after find vcor2 at=126.9n
meas tran tq_before when v(xcross.gb2)=0.6 fall=10
meas tran tq_after when v(xcross.gb3)=0.6 fall=10
meas tran ts_before when v(xcross.gb2)=0.6 fall=11
meas tran ts_after when v(xcross.gb3)=0.6 fall=11
let tq_before = tq_before - 30e-12
let tq_after = tq_after - 30e-12
let ts_before = ts_before - 30e-12
let ts_after = ts_after - 30e-12
meas tran q_before find v(cin) at=$&tq_before
meas tran q_after find v(cin) at=$&tq_after
meas tran s_before find v(cin) at=$&ts_before
meas tran s_after find v(cin) at=$&ts_after
meas tran a_base find v(cin) at=115.5n
meas tran a_peak max v(cin) from=115.5n to=117.5n

meas tran c1_quiet find vcor1 at=96.45n
meas tran c2_quiet find vcor2 at=96.45n

* REFERENCE LOADS
* mean currents that the Vb and Vref sources must sink, frames 1 to 8
meas tran i_vb avg i(vbs) from=11n to=91n
meas tran i_vref avg i(vrefs) from=11n to=91n

* DECISIONS
* data and late just before the next frame, frames 2, 4 and 8
meas tran data_lock find v(data) at=30.9n
meas tran late_late find v(late) at=50.9n
meas tran late_early find v(late) at=70.9n
meas tran data_late0 find v(data) at=90.9n
meas tran late_late0 find v(late) at=90.9n

* RESET RESIDUAL
* worst of the four buses against Vref 200 ps before each bus reset ends (the
* reset is a pulse after phir falls), frames 1 to 12; a failed measure
* leaves 1 V
meas tran vdd_level avg v(vdd) from=1n to=5n
let half_vdd = vdd_level/2
set half_vdd = "$&half_vdd"
let residual = 0
let k = 1
while k < 13
  let t_fall = 9.9e-9 + k*10e-9
  let t_stop = t_fall + 2e-9
  let e_a = -1
  let e_x = -1
  meas tran e_a when v(xauto.rst)=$half_vdd fall=1 from=$&t_fall to=$&t_stop
  meas tran e_x when v(rst2)=$half_vdd fall=1 from=$&t_fall to=$&t_stop
  let r1 = 1
  let r1n = 1
  let r2 = 1
  let r2n = 1
  if e_a gt 0
    let t_a = e_a - 200p
    meas tran r1 find bus1 at=$&t_a
    meas tran r1n find bus1n at=$&t_a
  end
  if e_x gt 0
    let t_x = e_x - 200p
    meas tran r2 find bus2 at=$&t_x
    meas tran r2n find bus2n at=$&t_x
  end
  if abs(r1) > residual
    let residual = abs(r1)
  end
  if abs(r1n) > residual
    let residual = abs(r1n)
  end
  if abs(r2) > residual
    let residual = abs(r2)
  end
  if abs(r2n) > residual
    let residual = abs(r2n)
  end
  let k = k + 1
end

* FIGURES
let amp_cin = a_peak - a_base
let vcor1_mv = 1000*c1_lock
let vcor1_ratio = c1_lock/(0.775*amp_cin)
let vcor2_lock_mv = 1000*c2_lock
let vcor2_late_mv = 1000*c2_late
let vcor2_early_mv = 1000*c2_early
let vcor2_late0_mv = 1000*c2_late0
let slope_mv_per_ps = (vcor2_early_mv - vcor2_late_mv)/200
let reset_residual_mv = 1000*residual
let division = (s_after - q_after)/(s_before - q_before)
let cbus_ff = 5*(1/(cb_after - cb_before - cq_after + cq_before) - 1)
let amp_cin_mv = 1000*amp_cin
let vb_sink_ua = 1e6*i_vb
let vref_sink_ua = 1e6*i_vref
let vcor1_quiet_mv = 1000*c1_quiet
let vcor2_quiet_mv = 1000*c2_quiet
let signs_ok = (c2_late lt 0)*(c2_late0 gt 0)*(c1_lock gt 0)*(c1_late0 lt 0)
let vhalf = 0.5*v(vdd)[0]
let decisions_ok = (data_lock gt vhalf)*(late_late gt vhalf)*(late_early lt vhalf)*(data_late0 lt vhalf)*(late_late0 lt vhalf)
echo "amp_cin_mv = $&amp_cin_mv"
echo "vcor1_mv = $&vcor1_mv"
echo "vcor1_ratio = $&vcor1_ratio"
echo "vcor2_lock_mv = $&vcor2_lock_mv"
echo "vcor2_late_mv = $&vcor2_late_mv"
echo "vcor2_early_mv = $&vcor2_early_mv"
echo "vcor2_late0_mv = $&vcor2_late0_mv"
echo "slope_mv_per_ps = $&slope_mv_per_ps"
echo "reset_residual_mv = $&reset_residual_mv"
echo "division = $&division"
echo "cbus_ff = $&cbus_ff"
echo "vb_sink_ua = $&vb_sink_ua"
echo "vref_sink_ua = $&vref_sink_ua"
echo "vcor1_quiet_mv = $&vcor1_quiet_mv"
echo "vcor2_quiet_mv = $&vcor2_quiet_mv"
echo "signs_ok = $&signs_ok"
echo "decisions_ok = $&decisions_ok"
.endc
.end

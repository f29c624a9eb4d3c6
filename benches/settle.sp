bus settling at the comparators' firing instants
.param amp=0.16 tf0=1n
.param fire=1

* BIT PULSE
* a 1 bit for amp > 0, with its zero crossing 2.025 ns after td
.subckt bitpulse p m amp=0.16 td=0
V1 p m PWL(
+ 0 0 0.025n {amp*0.01001} 0.05n {amp*0.01158} 0.075n {amp*0.01337} 0.1n {amp*0.01540} 0.125n {amp*0.01770} 0.15n {amp*0.02031} 0.175n {amp*0.02324}
+ 0.2n {amp*0.02655} 0.225n {amp*0.03025} 0.25n {amp*0.03440} 0.275n {amp*0.03903} 0.3n {amp*0.04419} 0.325n {amp*0.04992} 0.35n {amp*0.05627} 0.375n {amp*0.06328}
+ 0.4n {amp*0.07102} 0.425n {amp*0.07951} 0.45n {amp*0.08883} 0.475n {amp*0.09902} 0.5n {amp*0.11013} 0.525n {amp*0.12220} 0.55n {amp*0.13529} 0.575n {amp*0.14945}
+ 0.6n {amp*0.16470} 0.625n {amp*0.18110} 0.65n {amp*0.19867} 0.675n {amp*0.21744} 0.7n {amp*0.23742} 0.725n {amp*0.25864} 0.75n {amp*0.28108} 0.775n {amp*0.30475}
+ 0.8n {amp*0.32962} 0.825n {amp*0.35566} 0.85n {amp*0.38283} 0.875n {amp*0.41107} 0.9n {amp*0.44030} 0.925n {amp*0.47044} 0.95n {amp*0.50139} 0.975n {amp*0.53302}
+ 1n {amp*0.56519} 1.025n {amp*0.59776} 1.05n {amp*0.63055} 1.075n {amp*0.66338} 1.1n {amp*0.69604} 1.125n {amp*0.72833} 1.15n {amp*0.76002} 1.175n {amp*0.79085}
+ 1.2n {amp*0.82059} 1.225n {amp*0.84897} 1.25n {amp*0.87573} 1.275n {amp*0.90059} 1.3n {amp*0.92329} 1.325n {amp*0.94355} 1.35n {amp*0.96111} 1.375n {amp*0.97571}
+ 1.4n {amp*0.98709} 1.425n {amp*0.99503} 1.45n {amp*0.99929} 1.475n {amp*0.99968} 1.5n {amp*0.99602} 1.525n {amp*0.98815} 1.55n {amp*0.97594} 1.575n {amp*0.95930}
+ 1.6n {amp*0.93816} 1.625n {amp*0.91249} 1.65n {amp*0.88230} 1.675n {amp*0.84763} 1.7n {amp*0.80855} 1.725n {amp*0.76518} 1.75n {amp*0.71767} 1.775n {amp*0.66623}
+ 1.8n {amp*0.61106} 1.825n {amp*0.55245} 1.85n {amp*0.49067} 1.875n {amp*0.42606} 1.9n {amp*0.35896} 1.925n {amp*0.28976} 1.95n {amp*0.21884} 1.975n {amp*0.14662}
+ 2n {amp*0.07353} 2.025n {amp*-0.00000} 2.05n {amp*-0.07353} 2.075n {amp*-0.14662} 2.1n {amp*-0.21884} 2.125n {amp*-0.28976} 2.15n {amp*-0.35896} 2.175n {amp*-0.42606}
+ 2.2n {amp*-0.49067} 2.225n {amp*-0.55245} 2.25n {amp*-0.61106} 2.275n {amp*-0.66623} 2.3n {amp*-0.71767} 2.325n {amp*-0.76518} 2.35n {amp*-0.80855} 2.375n {amp*-0.84763}
+ 2.4n {amp*-0.88230} 2.425n {amp*-0.91249} 2.45n {amp*-0.93816} 2.475n {amp*-0.95930} 2.5n {amp*-0.97594} 2.525n {amp*-0.98815} 2.55n {amp*-0.99602} 2.575n {amp*-0.99968}
+ 2.6n {amp*-0.99929} 2.625n {amp*-0.99503} 2.65n {amp*-0.98709} 2.675n {amp*-0.97571} 2.7n {amp*-0.96111} 2.725n {amp*-0.94355} 2.75n {amp*-0.92329} 2.775n {amp*-0.90059}
+ 2.8n {amp*-0.87573} 2.825n {amp*-0.84897} 2.85n {amp*-0.82059} 2.875n {amp*-0.79085} 2.9n {amp*-0.76002} 2.925n {amp*-0.72833} 2.95n {amp*-0.69604} 2.975n {amp*-0.66338}
+ 3n {amp*-0.63055} 3.025n {amp*-0.59776} 3.05n {amp*-0.56519} 3.075n {amp*-0.53302} 3.1n {amp*-0.50139} 3.125n {amp*-0.47044} 3.15n {amp*-0.44030} 3.175n {amp*-0.41107}
+ 3.2n {amp*-0.38283} 3.225n {amp*-0.35566} 3.25n {amp*-0.32962} 3.275n {amp*-0.30475} 3.3n {amp*-0.28108} 3.325n {amp*-0.25864} 3.35n {amp*-0.23742} 3.375n {amp*-0.21744}
+ 3.4n {amp*-0.19867} 3.425n {amp*-0.18110} 3.45n {amp*-0.16470} 3.475n {amp*-0.14945} 3.5n {amp*-0.13529} 3.525n {amp*-0.12220} 3.55n {amp*-0.11013} 3.575n {amp*-0.09902}
+ 3.6n {amp*-0.08883} 3.625n {amp*-0.07951} 3.65n {amp*-0.07102} 3.675n {amp*-0.06328} 3.7n {amp*-0.05627} 3.725n {amp*-0.04992} 3.75n {amp*-0.04419} 3.775n {amp*-0.03903}
+ 3.8n {amp*-0.03440} 3.825n {amp*-0.03025} 3.85n {amp*-0.02655} 3.875n {amp*-0.02324} 3.9n {amp*-0.02031} 3.925n {amp*-0.01770} 3.95n {amp*-0.01540} 3.975n {amp*-0.01337}
+ 4n {amp*-0.01158} 4.025n {amp*-0.01001} 4.05n 0
+ ) td={td}
.ends

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
xref vdd 0 vref vb vbn vrefx refgen
cw_vref vref 0 30f
cw_vrefx vrefx 0 30f
cw_vb vb 0 20f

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
Vprc prcs 0 PULSE(0 {fire*vdd} 5.475n 50p 50p 4.45n 10n)
Rprc prcs phirc 50

* INPUT
* frames 0 to 5: 1 lock, 1 late, 0 late, 1 early, 0 early, 1 late, pulses 100 ps off lock
X0 s0 0 bitpulse amp={amp} td={tf0-25p}
X1 s1 s0 bitpulse amp={amp} td={tf0+10n+75p}
X2 s2 s1 bitpulse amp={-amp} td={tf0+20n+75p}
X3 s3 s2 bitpulse amp={amp} td={tf0+30n-125p}
X4 s4 s3 bitpulse amp={-amp} td={tf0+40n-125p}
X5 src s4 bitpulse amp={amp} td={tf0+50n+75p}
Rsrc src vga_out 150  $ output resistance of the VGA

* CORE
* Its comparators take phir on their own port (phirc) from their own 50 ohm
* source, so that a second run can hold them idle and give each bus's settled
* value without their kickback. Trim code 16, normal mode. The internal nodes
* read below are named as in the core's schematic (signoff/novcorr.toml),
* with the cross-correlator's bus reset on the core's net rst2.
Vte trim_en 0 0
Vtrim4 trim4 0 {vdd}
Xcore vdd 0 vga_out cin vb vref vrefx phi1 phi2 phi3 phi4 phi5 phi6 phi7 phir phirc
+ trim4 0 0 0 0 trim_en vcor1 vcor1n vcor2 vcor2n data late core
* wire estimates, as in the top level
cw_cin cin 0 15f
cw_vcor1 vcor1 0 8f
cw_vcor1n vcor1n 0 8f
cw_vcor2 vcor2 0 8f
cw_vcor2n vcor2n 0 8f
Cdata data 0 20f
Clate late 0 20f

* A 10 Gohm shunt, as in the core bench, moves a held 18 fF plate by under
* 10 uV in a frame.
.options method=gear reltol=1e-4 rshunt=1e10

.control
set num_threads=1
save v(vdd) v(vcor1) v(vcor1n) v(vcor2) v(vcor2n) v(vref) v(vrefx) v(phir) v(late) v(xcore.xcross.sh) v(xcore.rst2) v(xcore.xauto.rst) v(xcore.xlate.fire) v(xcore.xdata.fire)

* per-frame results live in the constant plot, which both runs can read
setplot const
let nframes = 5
let t_phir = vector(6)
let t_sh = vector(6)
let t_fire1 = vector(6)
let t_fire2 = vector(6)
let t_rst1 = vector(6)
let t_rst2 = vector(6)
let t_fall = vector(6)
let t_latch = vector(6)
let failed = 0

* FIRING RUN, FRAMES 1 TO 5
tran 10p 61n
let bus1 = v(vcor1) - v(vcor1n)
let bus2 = v(vcor2) - v(vcor2n)
meas tran supply avg v(vdd) from=1n to=5n
let half = supply/2
let level_up = 0.9*supply
let level_down = 0.1*supply
set half = "$&half"
set level_up = "$&level_up"
set level_down = "$&level_down"
let k = 1
while k le nframes
  let t_lo = k*10n + 5n
  let t_hi = k*10n + 11n
  let e_phir = -1
  let e_sh = -1
  let e_fire1 = -1
  let e_fire2 = -1
  let e_rst1 = -1
  let e_rst2 = -1
  let e_fall = -1
  meas tran e_phir when v(phir)=$half rise=1 from=$&t_lo to=$&t_hi
  meas tran e_sh when v(xcore.xcross.sh)=$half rise=1 from=$&t_lo to=$&t_hi
  meas tran e_fire1 when v(xcore.xdata.fire)=$half rise=1 from=$&t_lo to=$&t_hi
  meas tran e_fire2 when v(xcore.xlate.fire)=$half rise=1 from=$&t_lo to=$&t_hi
  meas tran e_rst1 when v(xcore.xauto.rst)=$level_down rise=1 from=$&t_lo to=$&t_hi
  meas tran e_rst2 when v(xcore.rst2)=$level_down rise=1 from=$&t_lo to=$&t_hi
  meas tran e_fall when v(phir)=$half fall=1 from=$&t_lo to=$&t_hi
  if e_phir lt 0 | e_sh lt 0 | e_fire1 lt 0 | e_fire2 lt 0 | e_rst1 lt 0 | e_rst2 lt 0 | e_fall lt 0
    echo "frame $&k: a timing edge is missing"
    let failed = 1
    break
  end
  let t_phir[k] = e_phir
  let t_sh[k] = e_sh
  let t_fire1[k] = e_fire1
  let t_fire2[k] = e_fire2
  let t_rst1[k] = e_rst1
  let t_rst2[k] = e_rst2
  let t_fall[k] = e_fall

  * latch captured: late at 90 % of its swing
  let t_up = -1
  let t_down = -1
  meas tran t_up when v(late)=$level_up rise=1 from=$&e_fire2 to=$&t_hi
  meas tran t_down when v(late)=$level_down fall=1 from=$&e_fire2 to=$&t_hi
  let t_latch[k] = -1
  if t_up gt 0
    let t_latch[k] = t_up
  end
  if t_down gt 0
    let t_latch[k] = t_down
  end
  let k = k + 1
end

* IDLE RUN
* The same frames with the comparators held in precharge. Each bus is read here
* at its comparator's firing instant from the first run, so the figure is the
* settling alone, without the comparator's own kickback after it fires.
alterparam fire=0
reset
tran 10p 61n
let bus1 = v(vcor1) - v(vcor1n)
let bus2 = v(vcor2) - v(vcor2n)
let worst1 = -1
let worst2 = -1
let k = 1
while k le nframes
  if failed eq 1
    break
  end
  * The settled level is read 100 ps before phir falls: sh and the reset
  * follow that edge, and their gates reach the bus through their overlap.
  let t_end1 = t_fall[k] - 100p
  let t_end2 = t_fall[k] - 100p
  let t_at1 = t_fire1[k]
  let t_at2 = t_fire2[k]
  let end1 = 1
  let end2 = 1
  let level1 = 1
  let level2 = 1
  meas tran end1 find bus1 at=$&t_end1
  meas tran end2 find bus2 at=$&t_end2
  meas tran level1 find bus1 at=$&t_at1
  meas tran level2 find bus2 at=$&t_at2
  if end1 eq 1 | end2 eq 1 | level1 eq 1 | level2 eq 1
    echo "frame $&k: a bus level is missing"
    let failed = 1
    break
  end
  let e1 = abs(level1 - end1)
  let e2 = abs(level2 - end2)
  if e1 gt worst1
    let worst1 = e1
  end
  if e2 gt worst2
    let worst2 = e2
  end

  * last entry of Vcor2 into the 0.5 mV band
  let dist2 = abs(bus2 - end2)
  let t_band = -1
  let t_start = t_phir[k]
  meas tran t_band when dist2=0.5m cross=last from=$&t_start to=$&t_end2
  if t_band lt 0
    let t_band = t_start
  end

  let sh_ns = (t_sh[k] - t_phir[k])*1e9
  let band_ns = (t_band - t_phir[k])*1e9
  let fire_ns = (t_fire2[k] - t_phir[k])*1e9
  let fire1_ns = (t_fire1[k] - t_phir[k])*1e9
  let rst_ns = (t_rst2[k] - t_phir[k])*1e9
  let fall_ns = (t_fall[k] - t_phir[k])*1e9
  let latch_ns = (t_latch[k] - t_phir[k])*1e9
  if t_latch[k] lt 0
    let latch_ns = -1
  end
  let e1_mv = e1*1e3
  let e2_mv = e2*1e3
  echo "frame $&k: sharing $&sh_ns settled $&band_ns fire $&fire_ns latch $&latch_ns reset $&rst_ns phir_fall $&fall_ns ns, vcor2 error $&e2_mv mV; data fire $&fire1_ns ns, vcor1 error $&e1_mv mV"
  let k = k + 1
end

if failed eq 0 & worst1 ge 0 & worst2 ge 0
  let vcor1_error_mv = worst1*1e3
  let vcor2_error_mv = worst2*1e3
  echo "vcor1_error_mv = $&vcor1_error_mv"
  echo "vcor2_error_mv = $&vcor2_error_mv"
end
.endc
.end

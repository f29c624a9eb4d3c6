trim DAC transfer at every code, input at rest

.param tcode=0.5n

* A step is a difference of two readings, so the deck runs at reltol 3e-5:
* at 1e-4 one code read up to 0.15 mV apart in successive frames, at 3e-5
* within 0.03 mV.
.options method=gear reltol=3e-5 rshunt=1e12

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
xref vdd 0 vref vb vbn vrefx refgen
cw_vref vref 0 30f
cw_vrefx vrefx 0 30f
cw_vb vb 0 20f

* CLOCKS (50 ohm, 40 ps edges), phir from 5.5 ns in each frame
vp1 p1s 0 PULSE(0 {vdd} 0.975n 50p 50p 450p 10n)
vp2 p2s 0 PULSE(0 {vdd} 1.475n 50p 50p 450p 10n)
vp3 p3s 0 PULSE(0 {vdd} 1.975n 50p 50p 450p 10n)
vp4 p4s 0 PULSE(0 {vdd} 2.475n 50p 50p 450p 10n)
vp5 p5s 0 PULSE(0 {vdd} 2.975n 50p 50p 450p 10n)
vp6 p6s 0 PULSE(0 {vdd} 3.475n 50p 50p 450p 10n)
vp7 p7s 0 PULSE(0 {vdd} 3.975n 50p 50p 450p 10n)
vpr prs 0 PULSE(0 {vdd} 5.475n 50p 50p 4.45n 10n)
rp1 p1s phi1 50
rp2 p2s phi2 50
rp3 p3s phi3 50
rp4 p4s phi4 50
rp5 p5s phi5 50
rp6 p6s phi6 50
rp7 p7s phi7 50
rpr prs phir 50

* INPUT AT REST (the VGA output level behind 100 ohm)
bsignal signal 0 v = 0.5*v(vdd)
rsignal signal vga_out 100

* CODE
* Ten frames at code 0, then codes 0 to 31, one a frame: vref and vrefx
* recover within 80 to 120 ns once the clocks start (startup). The pins
* change 0.5 ns after phir falls, while the bus reset holds the buses and
* every DAC plate is at rest.
bcode code 0 v = max(0, min(31, floor((time - {tcode})/10n) - 10))
btrim4 t4s 0 v = v(vdd)*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
btrim3 t3s 0 v = v(vdd)*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
btrim2 t2s 0 v = v(vdd)*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
btrim1 t1s 0 v = v(vdd)*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
btrim0 t0s 0 v = v(vdd)*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
rtrim4 t4s trim4 50
rtrim3 t3s trim3 50
rtrim2 t2s trim2 50
rtrim1 t1s trim1 50
rtrim0 t0s trim0 50
vtrim_en trim_en 0 0

* CROSS-CORRELATOR AND TRIM COMPARATOR
xcross vdd 0 vga_out cin vb vrefx phi1 phi2 phi3 phi4 phi5 phi6 phi7 phir trim_en vcor vcorn busrst share crosscorr
xtrim vdd 0 vcor vcorn_cmp vrefx phir busrst share trim4 trim3 trim2 trim1 trim0 trim_en late comparator_trim
* 0.1 V in series with the comparator's vcorn input, beyond the trim span,
* so that it decides early at every code: the frame after a turned decision
* read 0.25 mV apart, which is the comparator's own hysteresis and no part
* of the DAC.
vos vcorn vcorn_cmp 0.1
cw_vcor vcor 0 8f
cw_vcorn vcorn 0 8f
clate late 0 20f

.control
set num_threads=1
save v(vdd) v(phir) v(vcor) v(vcorn) v(busrst) v(code) v(xcross.sh) v(xtrim.sense2)

* The comparator fires in every frame: once it has decided it joins the two
* buses, which empties the templates before the next frame. Held, it left
* 3 to 5% of each frame's bus difference in the next one. Each bus
* difference is read as sense2 falls through VDD/2, the stage before fire,
* so that none of the comparator's kickback is in it.
tran 10p 421n 0 25p
meas tran supply avg v(vdd) from=1n to=5n
let half = supply/2
let low_level = 0.1*supply
let bus = v(vcor) - v(vcorn)
let frames = 32
let differences = vector(frames)
let delays = vector(frames)
let vcor_floor = 1
let vcorn_floor = 1
let sharing_floor = 1
let failed = 0
let k = 0
while k lt frames
  let frame = k + 10
  let t_lo = frame*10n + 5n
  let t_hi = frame*10n + 6n
  let t_start = frame*10n
  let t_reset = frame*10n + 3n
  let t_late = frame*10n + 8n
  let code_level = -1
  let e_phir = -1
  let e_share = -1
  let e_free = -1
  let e_fire = -1
  meas tran code_level find v(code) at=$&t_lo
  meas tran e_phir when v(phir)=$&half rise=1 from=$&t_lo to=$&t_hi
  meas tran e_share when v(xcross.sh)=$&half rise=1 from=$&t_lo to=$&t_hi
  meas tran e_free when v(busrst)=$&low_level fall=1 from=$&t_start to=$&t_reset
  meas tran e_fire when v(xtrim.sense2)=$&half fall=1 from=$&t_lo to=$&t_late
  if abs(code_level - k) gt 0.01 or e_phir lt 0 or e_share lt 0 or e_free lt 0 or e_fire lt 0
    echo "error: frame $&frame: code or timing edge missing"
    let failed = 1
    break
  end

  * the bus difference at the firing instant; each bus's lowest level while
  * it floats (bus reset let go to sh at VDD/2) and while it is shared up to
  * the firing instant
  let fire_level = 1
  let low_p = 1
  let low_n = 1
  let share_p = 1
  let share_n = 1
  meas tran fire_level find bus at=$&e_fire
  meas tran low_p min v(vcor) from=$&e_free to=$&e_share
  meas tran low_n min v(vcorn) from=$&e_free to=$&e_share
  meas tran share_p min v(vcor) from=$&e_share to=$&e_fire
  meas tran share_n min v(vcorn) from=$&e_share to=$&e_fire
  if fire_level eq 1 or low_p eq 1 or low_n eq 1 or share_p eq 1 or share_n eq 1
    echo "error: frame $&frame: a bus level is missing"
    let failed = 1
    break
  end
  let differences[k] = fire_level
  let delays[k] = e_fire - e_phir
  let vcor_floor = min(vcor_floor, low_p)
  let vcorn_floor = min(vcorn_floor, low_n)
  let sharing_floor = min(sharing_floor, min(share_p, share_n))
  let k = k + 1
end

* STEPS AND LEVELS
if failed eq 0
  let least = 1e3
  let largest = -1
  let k = 1
  while k lt frames
    let step_mv = (differences[k] - differences[k - 1])*1e3
    echo "step_mv = $&step_mv"
    let least = min(least, step_mv)
    let largest = max(largest, step_mv)
    let k = k + 1
  end
  let span_mv = (differences[frames - 1] - differences[0])/2*1e3
  let fire_ns = mean(delays)*1e9
  echo "step_least_mv = $&least"
  echo "step_largest_mv = $&largest"
  echo "span_mv = $&span_mv"
  echo "floor_v = $&vcor_floor"
  echo "floor_v = $&vcorn_floor"
  echo "vcor_floor_v = $&vcor_floor"
  echo "vcorn_floor_v = $&vcorn_floor"
  echo "sharing_floor_v = $&sharing_floor"
  echo "fire_ns = $&fire_ns"
end
.endc
.end

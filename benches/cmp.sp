comparator offset, decision time, kickback and power

.param vcm={0.3*vdd}
.param stair=1
.param alternate=0
.param vstart=-30m
.param vstep=1m
.param vbias=0
.param ckick=0

.options method=gear reltol=1e-4

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vpr prs 0 PULSE(0 {vdd} 4.475n 50p 50p 4.45n 10n)
rpr prs phir 50

* INPUTS
* inm comes from a decoupled reference, inp from a floating bus stand-in of 1.5 pF
* behind 1 kohm. The staircase steps once a frame. The decision frames alternate
* 1 mV either side of the measured offset so that every frame changes the output.
valt alt 0 PWL(0 -1m 10n -1m 10.01n 1m 20n 1m 20.01n -1m 30n -1m 30.01n 1m)
bsrc sp 0 v = {vcm} + {alternate}*(v(alt) + {vbias}) + {stair}*({vstart} + {vstep}*floor(time*1e8))
rsp sp inp 1k
xcbus inp 0 cap_cmim w=31.6e-6 l=31.6e-6 m=1
vref sm 0 {vcm}
rsm sm inm 200
cref inm 0 10p

* DEVICE
xdut vdd 0 inp inm phir out comparator
cout out 0 20f

* Coupling from the firing edge to one latch output, a stand-in for drawn
* wiring. It is 0 except in the second offset search.
ckick xdut.eval_n xdut.outa {ckick}

.control
set num_threads=1
save v(inp) v(inm) v(out) v(phir) v(xdut.eval_n) i(vsupply)

* OFFSET, WITHOUT AND WITH 1 fF FROM eval_n TO outa
* Each pass is a coarse staircase (61 frames) and a fine one at 0.1 mV a frame
* from a step below the coarse crossing to 2 mV above it. The second pass spans
* 150 mV either side of the first offset in 5 mV steps, because the coupling
* moves the offset by tens of mV.
set coarse_start = -30m
set coarse_step = 1m
set meas_ok = 1
foreach pass 0 1
  let cap = $pass*1f
  set cap = "$&cap"
  alterparam ckick=$cap
  alterparam vstart=$coarse_start
  alterparam vstep=$coarse_step
  reset
  tran 20p 610n
  let vdd_max = -1
  meas tran vdd_max max v(phir) from=5n to=8n
  if vdd_max lt -0.5
    set meas_ok = 0
  end
  let half = vdd_max/2
  set half = "$&half"
  let k = 0
  let found = -1
  while k < 61
    let tdone = k*10n + 9.8n
    let ostate = -1
    meas tran ostate find v(out) at=$&tdone
    if ostate lt -0.5
      set meas_ok = 0
    end
    if found < 0 & ostate > $half
      let found = k
    end
    let k = k + 1
  end
  if found < 1
    echo "offset outside the coarse staircase"
    quit 1
  end
  let tfire = found*10n + 4.4n
  let vp = -1
  let vm = -1
  meas tran vp find v(inp) at=$&tfire
  meas tran vm find v(inm) at=$&tfire
  if vp lt -0.5 | vm lt -0.5
    set meas_ok = 0
  end
  let dhi = vp - vm
  let fine_start = dhi - $coarse_step - 1m
  set fine_start = "$&fine_start"
  let fine_frames = floor(($coarse_step + 3m)/0.1m + 1.5)
  let fine_stop = fine_frames*10n
  set fine_frames = "$&fine_frames"
  set fine_stop = "$&fine_stop"

  alterparam vstart=$fine_start
  alterparam vstep=0.1m
  reset
  tran 20p $fine_stop
  let k = 0
  let found = -1
  while k < $fine_frames
    let tdone = k*10n + 9.8n
    let ostate = -1
    meas tran ostate find v(out) at=$&tdone
    if ostate lt -0.5
      set meas_ok = 0
    end
    if found < 0 & ostate > $half
      let found = k
    end
    let k = k + 1
  end
  if found < 1
    echo "offset outside the fine staircase"
    quit 1
  end
  let tfire = found*10n + 4.4n
  let vp = -1
  let vm = -1
  meas tran vp find v(inp) at=$&tfire
  meas tran vm find v(inm) at=$&tfire
  if vp lt -0.5 | vm lt -0.5
    set meas_ok = 0
  end
  let dhi = vp - vm
  let tfire = (found - 1)*10n + 4.4n
  let vp = -1
  let vm = -1
  meas tran vp find v(inp) at=$&tfire
  meas tran vm find v(inm) at=$&tfire
  if vp lt -0.5 | vm lt -0.5
    set meas_ok = 0
  end
  let dlo = vp - vm
  let offset = (dhi + dlo)/2

  if $pass = 0
    let offset_mv = offset*1e3
    if $meas_ok = 1
      echo "offset_mv = $&offset_mv"
    end
    set offset = "$&offset"
    let coarse_start = offset - 150m
    set coarse_start = "$&coarse_start"
    set coarse_step = 5m
  else
    let offset_kick_mv = (offset - $offset)*1e3
    if $meas_ok = 1
      echo "offset_kick_mv = $&offset_kick_mv"
    end
  end
end
if $meas_ok = 0
  echo "a measure of the offset search failed"
  quit 1
end

* DECISION, KICKBACK AND POWER (offset +-1 mV, alternating)
alterparam ckick=0
alterparam stair=0
alterparam alternate=1
alterparam vbias=$offset
reset
tran 10p 40n
meas tran tclk1 when v(phir)=$half rise=2
meas tran tout1 when v(out)=$half rise=1 from=10n to=20n
meas tran tclk2 when v(phir)=$half rise=3
meas tran tout2 when v(out)=$half fall=1 from=20n to=30n
let decision_rise = tout1 - tclk1
let decision_fall = tout2 - tclk2
let decision = decision_rise
if decision_fall > decision_rise
  let decision = decision_fall
end
if decision_rise > 0 & decision_fall > 0
  let decision_ns = decision*1e9
  echo "decision_ns = $&decision_ns"
end

* the same from the comparator's own firing edge
meas tran tfire1 when v(xdut.eval_n)=$half fall=2
meas tran tfire2 when v(xdut.eval_n)=$half fall=3
let regen = tout1 - tfire1
if tout2 - tfire2 > regen
  let regen = tout2 - tfire2
end
if tout1 > tfire1 & tout2 > tfire2
  let regen_ns = regen*1e9
  echo "regen_ns = $&regen_ns"
end
let t_pre = tclk1 - 0.1n
let t_post = tclk1 + 2.5n
meas tran vin_pre find v(inp) at=$&t_pre
meas tran vin_max max v(inp) from=$&t_pre to=$&t_post
meas tran vin_min min v(inp) from=$&t_pre to=$&t_post
let kick = vin_max - vin_pre
if vin_pre - vin_min > kick
  let kick = vin_pre - vin_min
end
let kickback_mv = kick*1e3
echo "kickback_mv = $&kickback_mv"
meas tran iavg avg i(vsupply) from=10n to=40n
let power_uw = -iavg*2*$half*1e6
echo "power_uw = $&power_uw"
.endc

.end

comparator input-referred noise, an estimate from .noise

* ngspice has no periodic noise analysis, so this is an estimate. The StrongARM
* is held in the integration part of its evaluation phase: tail on, reset off,
* and the input pair's drains held at 0.2 VDD, where they sit halfway through
* the integration. The pair's differential drain current is the output, and its
* input-referred density is integrated from 1 MHz to 1/(2 Tint), the noise
* bandwidth of an integration over Tint. Tint is taken from a transient of the
* same cell: evaluation start until an output reaches 0.4 VDD, where the latch
* takes over. The latch's own noise, reduced by the integration gain, is left out.

.param vcm={0.3*vdd}

.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vpr prs 0 PULSE(0 {vdd} 4.475n 50p 50p 4.45n 10n)
rpr prs phir 50
vinp inp 0 dc {vcm} ac 1
vinm inm 0 dc {vcm}

xdut vdd 0 inp inm phir out comparator
cout out 0 20f

* holds the integration phase for .noise, opened for the transient
rforce xdut.eval_n force 1e12
vforce force 0 0
rhold_a xdut.pa hold_a 1e12
vsense_a hold_a held 0
rhold_b xdut.pb hold_b 1e12
vsense_b hold_b held 0
vheld held 0 {0.2*vdd}
hsense_a sense_a 0 vsense_a 1k
hsense_b sense_b 0 vsense_b 1k

.control
set num_threads=1

* INTEGRATION TIME
tran 10p 20n
meas tran vdd_max max v(phir) from=5n to=8n
let half = vdd_max/2
let knee = 0.4*vdd_max
set supply = "$&vdd_max"
meas tran eval_start when v(xdut.eval_n)=$&half fall=2
meas tran outa_knee when v(xdut.outa)=$&knee rise=2
meas tran outb_knee when v(xdut.outb)=$&knee rise=2
let tint = outa_knee - eval_start
if outb_knee < outa_knee
  let tint = outb_knee - eval_start
end
if tint <= 0
  echo "no integration time"
  quit 1
end
let tint_ps = tint*1e12
echo "tint_ps = $&tint_ps"
let fstop = 1/(2*tint)
set fstop = "$&fstop"

* INPUT-REFERRED NOISE DURING INTEGRATION
alter rforce 1
alter rhold_a 1
alter rhold_b 1
op
if v(xdut.tail) < 0.5*$supply
  echo "tail is off at the operating point"
  quit 1
end
noise v(sense_a,sense_b) vinp dec 50 1e6 $fstop
setplot noise2
let noise_uv = inoise_total*1e6
echo "noise_uv = $&noise_uv"
.endc

.end

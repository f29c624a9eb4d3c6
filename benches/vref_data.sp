novcorr comparator inputs against the previous bit at lock

.param gain=3
.param amplitude={0.08/pow(2, gain)}
.param tau=0.56n
.param tstart=2n
.param dvga=0.07n
.param tcentre={tstart + 2n - dvga}

* 10 Gohm shunt, as in the core bench, where the extracted core needs it: it
* moves a held 18 fF plate by under 10 uV in a frame
.options method=gear maxord=2 rshunt=1e10
.include $ROOT/spice/novcorr.spice

* SUPPLY AND PINS, TRIM CODE 16
vsupply vdd 0 {vdd}
vgain1 gain1 0 {gain >= 2 ? vdd : 0}
vgain0 gain0 0 {(gain == 1 || gain == 3) ? vdd : 0}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtrim_en trim_en 0 0

* CLOCKS (50 ohm, 40 ps edges)
.include $ROOT/benches/phases.inc
vpr prs 0 PULSE(0 {vdd} {tstart + 4.5n - 25p} 50p 50p 4.45n 10n)
rpr prs phir 50

* BITS 1 1 0 0 REPEATED AT LOCK (100 ohm)
vsign sign 0 PULSE(1 -1 {tcentre + 15n} 10p 10p {20n - 10p} 40n)
bfold fold 0 v = (time - {tcentre}) - 10n*floor((time - {tcentre} + 5n)/10n)
bsource emf 0 v = v(sign) * (abs(v(fold)) < 2n ? -{amplitude}*(v(fold)/{tau})*exp((1 - (v(fold)/{tau})**2)/2) : 0)
rsource emf rf_in 100

* MACRO
xdut vdd 0 rf_in phi1 phi2 phi3 phi4 phi5 phi6 phi7 phir gain1 gain0
+ trim4 trim3 trim2 trim1 trim0 trim_en data late novcorr
cdata data 0 20f
clate late 0 20f

* frame timing handed to .control
vtstart ptstart 0 {tstart}
vtcentre ptcentre 0 {tcentre}

.control
set num_threads=1
save v(vdd) v(sign) v(ptstart) v(ptcentre)
+ v(xdut.vcor1) v(xdut.vcor1n) v(xdut.vcor2) v(xdut.vcor2n)
+ v(xdut.xcore.xlate.sense2) v(xdut.xcore.xdata.sense2)
tran 10p 282n 0 100p
let vdd_level = v(vdd)[0]
let half = vdd_level/2
let t_start = v(ptstart)[0]
let t_centre = v(ptcentre)[0]

* BUS DIFFERENCES AT EACH FIRING INSTANT, FRAMES 8 TO 27
* Frames 0 to 7 are warm-up, while the references and the input coupling
* leave their operating point. Each difference is read as sense2 falls
* through VDD/2, the stage before fire, before the comparator's kickback.
let frames = 28
let first = 8
let signs = vector(frames)*0
let late_levels = vector(frames)*0
let data_levels = vector(frames)*0
let late_failed = 0
let data_failed = 0
let k = first
while k lt frames
  let t_bit = t_centre + k*10e-9
  let t_phir = t_start + k*10e-9 + 4.5e-9
  let t_close = t_phir + 4.5e-9
  let bit_sign = 0
  let t_late = -1
  let t_data = -1
  let vcor2_level = -1
  let vcor2n_level = -1
  let vcor1_level = -1
  let vcor1n_level = -1
  meas tran bit_sign find v(sign) at=$&t_bit
  meas tran t_late when v(xdut.xcore.xlate.sense2)=$&half fall=1 td=$&t_phir
  meas tran t_data when v(xdut.xcore.xdata.sense2)=$&half fall=1 td=$&t_phir
  if t_late gt t_phir and t_late lt t_close
    meas tran vcor2_level find v(xdut.vcor2) at=$&t_late
    meas tran vcor2n_level find v(xdut.vcor2n) at=$&t_late
  end
  if t_data gt t_phir and t_data lt t_close
    meas tran vcor1_level find v(xdut.vcor1) at=$&t_data
    meas tran vcor1n_level find v(xdut.vcor1n) at=$&t_data
  end
  if abs(bit_sign) lt 0.5 or vcor2_level le 0 or vcor2n_level le 0
    let late_failed = late_failed + 1
  end
  if abs(bit_sign) lt 0.5 or vcor1_level le 0 or vcor1n_level le 0
    let data_failed = data_failed + 1
  end
  let late_level = vcor2_level - vcor2n_level
  let data_level = vcor1_level - vcor1n_level
  let signs[k] = bit_sign
  let late_levels[k] = late_level
  let data_levels[k] = data_level
  echo "frame $&k, bit $&bit_sign: Vcor2 - Vcor2n $&late_level V, Vcor1 - Vcor1n $&data_level V"
  let k = k + 1
end

* A BIT AFTER ITS OPPOSITE AGAINST THE SAME BIT AFTER ITSELF
* In the 1 1 0 0 pattern the nearest frames with the same bit after itself
* lie 3 frames before and 1 frame after a bit that follows its opposite. They
* are interpolated linearly to its time, so a steady drift of the buses
* cancels and does not pass as a step.
let one_sum = 0
let zero_sum = 0
let data_one_sum = 0
let data_zero_sum = 0
let ones = 0
let zeros = 0
let k = first + 3
while k lt frames - 1
  let after_opposite = signs[k]*signs[k - 1] lt 0
  let after_itself = signs[k - 3]*signs[k - 4] gt 0 and signs[k + 1]*signs[k] gt 0
  let same_bit = signs[k - 3]*signs[k] gt 0 and signs[k + 1]*signs[k] gt 0
  if after_opposite and after_itself and same_bit
    let late_step = late_levels[k] - (late_levels[k - 3] + 3*late_levels[k + 1])/4
    let data_step = data_levels[k] - (data_levels[k - 3] + 3*data_levels[k + 1])/4
    if signs[k] gt 0
      let one_sum = one_sum + late_step
      let data_one_sum = data_one_sum + data_step
      let ones = ones + 1
    else
      let zero_sum = zero_sum + late_step
      let data_zero_sum = data_zero_sum + data_step
      let zeros = zeros + 1
    end
  end
  let k = k + 1
end

* STEP FIGURES
* step_one_mv is a 1 after a 0 less a 1 after a 1, and step_zero_mv a 0
* after a 1 less a 0 after a 0.
if late_failed eq 0 and ones eq 4 and zeros eq 4
  let step_one_mv = one_sum/ones*1e3
  let step_zero_mv = zero_sum/zeros*1e3
  let step_mv = abs(step_one_mv)
  if abs(step_zero_mv) gt step_mv
    let step_mv = abs(step_zero_mv)
  end
  let drift_mv_per_frame = (late_levels[frames - 3] - late_levels[first + 1])/(frames - 4 - first)*1e3
  echo "step_mv = $&step_mv"
  echo "step_one_mv = $&step_one_mv"
  echo "step_zero_mv = $&step_zero_mv"
  echo "drift_mv_per_frame = $&drift_mv_per_frame"
else
  echo "error: comparator_trim, $&ones one-bit and $&zeros zero-bit frames after their opposite, $&late_failed reads failed"
end

if data_failed eq 0 and ones eq 4 and zeros eq 4
  let data_step_one_mv = data_one_sum/ones*1e3
  let data_step_zero_mv = data_zero_sum/zeros*1e3
  let data_step_mv = abs(data_step_one_mv)
  if abs(data_step_zero_mv) gt data_step_mv
    let data_step_mv = abs(data_step_zero_mv)
  end
  echo "data_step_mv = $&data_step_mv"
  echo "data_step_one_mv = $&data_step_one_mv"
  echo "data_step_zero_mv = $&data_step_zero_mv"
else
  echo "error: data comparator, $&ones one-bit and $&zeros zero-bit frames after their opposite, $&data_failed reads failed"
end
.endc
.end

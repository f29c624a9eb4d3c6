novcorr comparator references against the data bit, alternating bits at lock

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

* ALTERNATING BITS AT LOCK (100 ohm), a 1 bit first
vsign sign 0 PULSE(1 -1 {tcentre + 5n} 10p 10p {10n - 10p} 20n)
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
save v(vdd) v(sign) v(ptstart) v(ptcentre) v(xdut.vref) v(xdut.vrefx)
+ v(xdut.xcore.xlate.fire) v(xdut.xcore.xdata.fire)
tran 10p 172n 0 100p
let vdd_level = v(vdd)[0]
let half = vdd_level/2
let t_start = v(ptstart)[0]
let t_centre = v(ptcentre)[0]

* REFERENCES AT EACH FIRING INSTANT, FRAMES 4 TO 16
let frames = 17
let signs = vector(frames)*0
let trim_levels = vector(frames)*0
let data_levels = vector(frames)*0
let failed = 0
let k = 4
while k lt frames
  let t_bit = t_centre + k*10e-9
  let t_phir = t_start + k*10e-9 + 4.5e-9
  let t_close = t_phir + 4.5e-9
  let bit_sign = 0
  let t_trim = -1
  let t_data = -1
  let vrefx_level = -1
  let vref_level = -1
  meas tran bit_sign find v(sign) at=$&t_bit
  meas tran t_trim when v(xdut.xcore.xlate.fire)=$&half rise=1 td=$&t_phir
  meas tran t_data when v(xdut.xcore.xdata.fire)=$&half rise=1 td=$&t_phir
  if t_trim gt t_phir and t_trim lt t_close and t_data gt t_phir and t_data lt t_close
    meas tran vrefx_level find v(xdut.vrefx) at=$&t_trim
    meas tran vref_level find v(xdut.vref) at=$&t_data
  end
  if bit_sign eq 0 or vrefx_level lt 0 or vref_level lt 0
    let failed = failed + 1
  end
  let signs[k] = bit_sign
  let trim_levels[k] = vrefx_level
  let data_levels[k] = vref_level
  let k = k + 1
end

* STEP BETWEEN 1-BIT AND 0-BIT FRAMES, FRAMES 5 TO 15
* The references still drift from the operating point over these frames, so
* each frame is taken against the mean of its two neighbours, which carry the
* opposite bit. A steady drift cancels, and for a settled pattern the mean of
* these differences equals the 1-bit mean less the 0-bit mean.
let trim_sum = 0
let data_sum = 0
let ones = 0
let zeros = 0
let k = 5
while k lt frames - 1
  let trim_step = trim_levels[k] - (trim_levels[k - 1] + trim_levels[k + 1])/2
  let data_step = data_levels[k] - (data_levels[k - 1] + data_levels[k + 1])/2
  let trim_sum = trim_sum + signs[k]*trim_step
  let data_sum = data_sum + signs[k]*data_step
  if signs[k] gt 0 and signs[k - 1] lt 0 and signs[k + 1] lt 0
    let ones = ones + 1
  end
  if signs[k] lt 0 and signs[k - 1] gt 0 and signs[k + 1] gt 0
    let zeros = zeros + 1
  end
  let k = k + 1
end

if failed eq 0 and ones eq 5 and zeros eq 6
  let step_mv = abs(trim_sum)/11*1e3
  let data_step_mv = abs(data_sum)/11*1e3
  let vrefx_v = mean(trim_levels[5,15])
  let vref_v = mean(data_levels[5,15])
  echo "step_mv = $&step_mv"
  echo "data_step_mv = $&data_step_mv"
  echo "vrefx_v = $&vrefx_v"
  echo "vref_v = $&vref_v"
else
  echo "error: $&ones one-bit and $&zeros zero-bit frames between opposite bits, $&failed reads failed"
end
.endc
.end

novcorr 64-bit BPSK pattern through the whole macro

.param gain=3
.param amplitude={0.08/pow(2, gain)}
.param tau=0.56n
.param tstart=2n
.param dvga=0.07n
.param tcentre={tstart + 2n - dvga}

* 10 Gohm shunt, as in the core bench, where the extracted core needs it: it
* moves a held 18 fF plate by under 10 uV in a frame
.options method=gear maxord=2 rshunt=1e10 gmin=1e-15 abstol=1e-11
.include $ROOT/spice/novcorr.spice

* SUPPLY AND PINS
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

* PULSE SOURCE (100 ohm)
.include $ROOT/benches/prbs64.inc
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
save v(data) v(sign) v(vdd) i(vsupply) v(ptstart) v(ptcentre) v(xdut.vcor1) v(xdut.vcor1n) v(xdut.xcore.xdata.sense2)
tran 10p 695n 0 100p
let vdd_level = v(vdd)[0]
let half_level = vdd_level/2
let t_start = v(ptstart)[0]
let t_centre = v(ptcentre)[0]

* bits 5 to 68: data is read at the capture (phir + 2 ns) and again at phir + 4 ns;
* an output that is not a valid logic level at the capture (beyond 30% or 70%
* of VDD), or is on the other side of VDD/2 later, is counted as an error.
* The sign of Vcor1 - Vcor1n is read as the data comparator's sense2 falls,
* before it decides and joins its inputs.
let errors = 0
let unsettled = 0
let sign_errors = 0
let counted = 0
let failed = 0
let k = 5
while k lt 69
  let t_bit = t_centre + k*10e-9
  let t_capture = t_start + k*10e-9 + 6.5e-9
  let t_hold = t_start + k*10e-9 + 8.5e-9
  let t_phir = t_start + k*10e-9 + 4.5e-9
  let t_latest = t_phir + 3e-9
  let bit_sign = 0
  let data_capture = -1
  let data_hold = -1
  meas tran bit_sign find v(sign) at=$&t_bit
  meas tran data_capture find v(data) at=$&t_capture
  meas tran data_hold find v(data) at=$&t_hold
  if bit_sign eq 0 or data_capture lt -0.5 or data_hold lt -0.5
    let failed = failed + 1
  end
  let t_fire = -1
  meas tran t_fire when v(xdut.xcore.xdata.sense2)=$&half_level fall=1 from=$&t_phir to=$&t_latest
  if t_fire lt 0
    let failed = failed + 1
    let t_fire = t_capture
  end
  meas tran vcor_level find v(xdut.vcor1) at=$&t_fire
  meas tran vcorn_level find v(xdut.vcor1n) at=$&t_fire
  let expected = bit_sign gt 0
  let high = data_capture gt 0.7*vdd_level and data_hold gt vdd_level/2
  let low = data_capture lt 0.3*vdd_level and data_hold lt vdd_level/2
  let positive = vcor_level gt vcorn_level
  if high eq 0 and low eq 0
    let unsettled = unsettled + 1
    let errors = errors + 1
  else
    if expected ne high
      let errors = errors + 1
    end
  end
  if positive ne expected
    let sign_errors = sign_errors + 1
  end
  let counted = counted + 1
  let k = k + 1
end

let t_from = t_start + 50e-9
let t_to = t_start + 690e-9
meas tran supply_current avg i(vsupply) from=$&t_from to=$&t_to
let power = -supply_current*vdd_level*1000

if counted eq 64 and failed eq 0
  echo "bit_errors = $&errors"
  echo "unsettled = $&unsettled"
  echo "vcor1_sign_errors = $&sign_errors"
  echo "power_mw = $&power"
else
  echo "error: $&counted bits read, $&failed reads failed"
end
.endc
.end

novcorr VGA output after a gain code change with the input at rest
.param tstart=2n
.param g1from=1 g1to=1 g0from=1 g0to=1
.param tchange={tstart + 25n}

* 10 Gohm shunt, as in the core bench, where the extracted core needs it: it
* moves a held 18 fF plate by under 10 uV in a frame
.options method=gear maxord=2 rshunt=1e10
.include $ROOT/spice/novcorr.spice

* SUPPLY AND PINS
vsupply vdd 0 {vdd}
vg1 g1s 0 PWL(0 {g1from*vdd} {tchange} {g1from*vdd} {tchange + 50p} {g1to*vdd})
vg0 g0s 0 PWL(0 {g0from*vdd} {tchange} {g0from*vdd} {tchange + 50p} {g0to*vdd})
rg1 g1s gain1 50
rg0 g0s gain0 50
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

* INPUT AT REST (100 ohm)
rsource 0 rf_in 100

* MACRO
xdut vdd 0 rf_in phi1 phi2 phi3 phi4 phi5 phi6 phi7 phir gain1 gain0
+ trim4 trim3 trim2 trim1 trim0 trim_en data late novcorr
cdata data 0 20f
clate late 0 20f

.control
set num_threads=1
save v(xdut.vga_out) v(gain1) v(gain0) v(vdd)

* Every run starts from the operating point at its old code and changes the
* code during phir of frame 2. The clocks kick vga_out every frame, so it is
* sampled just before phi1 and held against the level at the same instant of
* the run that rests at the new code (runs: code 3 at rest, 1 to 3, 3 to 1,
* 2 to 3, 3 to 2).
let tstart = 2e-9
let frame = 10e-9
let strobe = 0.1e-9
* frames 3 to 10: the row's 50 ns after the change ends in frame 7, and
* three frames more show the level staying in the band
let last_frame = 10
let band = 5e-3
let worst = 0
let failed = 0
let rest1 = 0
let rest2 = 0
let rest3 = 0

let r = 0
while r lt 5

  * CODES OF THIS RUN
  if r eq 0
    alterparam g1from=1
    alterparam g1to=1
    alterparam g0from=1
    alterparam g0to=1
  end
  if r eq 1
    alterparam g1from=0
    alterparam g1to=1
  end
  if r eq 2
    alterparam g1from=1
    alterparam g1to=0
  end
  if r eq 3
    alterparam g1from=1
    alterparam g1to=1
    alterparam g0from=0
    alterparam g0to=1
  end
  if r eq 4
    alterparam g0from=1
    alterparam g0to=0
  end
  reset
  let failed_before = failed
  if r eq 0
    let t_stop = tstart + 2*frame + 1e-9
  else
    let t_stop = tstart + last_frame*frame + 1e-9
  end
  tran 10p $&t_stop 0 100p

  * RESTING LEVEL AT THE OLD CODE
  let t1 = tstart + frame - strobe
  let t2 = tstart + 2*frame - strobe
  let s1 = 10
  let s2 = 10
  meas tran s1 find v(xdut.vga_out) at=$&t1
  meas tran s2 find v(xdut.vga_out) at=$&t2
  if s1 gt 5 or s2 gt 5 or abs(s2 - s1) gt 1e-3
    echo "error: run $&r has no steady resting level ($&s1 and $&s2 V)"
    let failed = failed + 1
  end
  if r eq 0
    let rest3 = s2
  end
  if r eq 1
    let rest1 = s2
    let reference = rest3
  end
  if r eq 2
    let reference = rest1
  end
  if r eq 3
    let rest2 = s2
    let reference = rest3
  end
  if r eq 4
    let reference = rest2
  end
  if r eq 2 or r eq 4
    if abs(s2 - rest3) gt 1e-3
      echo "error: run $&r rests at $&s2 V at code 3, not at $&rest3 V"
      let failed = failed + 1
    end
  end

  * STROBOSCOPIC SAMPLES AFTER THE CHANGE
  if r gt 0
    let half = v(vdd)[0]/2
    let t_change = 1
    if r lt 3
      meas tran t_change when v(gain1)=$&half cross=1
    else
      meas tran t_change when v(gain0)=$&half cross=1
    end
    if t_change gt t_stop
      let failed = failed + 1
    end
    let last_out = 2
    let peak = 0
    let k = 3
    while k le last_frame
      let t_sample = tstart + k*frame - strobe
      let sample = 10
      meas tran sample find v(xdut.vga_out) at=$&t_sample
      if sample gt 5
        let failed = failed + 1
      end
      let offset = sample - reference
      if abs(offset) gt band
        let last_out = k
      end
      if abs(offset) gt abs(peak)
        let peak = offset
      end
      let offset_mv = offset*1e3
      echo "run $&r frame $&k vga_out $&sample offset_mv $&offset_mv"
      let k = k + 1
    end

    * a step still outside the band at the last frame reads past the run's end
    let recovery_ns = (tstart + (last_out + 1)*frame - strobe - t_change)*1e9
    let peak_mv = peak*1e3
    if recovery_ns gt worst
      let worst = recovery_ns
    end
    if failed eq failed_before
      if r eq 1
        echo "gain1_rise_ns = $&recovery_ns"
        echo "gain1_rise_peak_mv = $&peak_mv"
      end
      if r eq 2
        echo "gain1_fall_ns = $&recovery_ns"
        echo "gain1_fall_peak_mv = $&peak_mv"
      end
      if r eq 3
        echo "gain0_rise_ns = $&recovery_ns"
        echo "gain0_rise_peak_mv = $&peak_mv"
      end
      if r eq 4
        echo "gain0_fall_ns = $&recovery_ns"
        echo "gain0_fall_peak_mv = $&peak_mv"
      end
    end
  end

  let r = r + 1
end

echo "rest_levels_v $&rest1 $&rest2 $&rest3"
if failed eq 0
  echo "recovery_ns = $&worst"
else
  echo "error: $&failed samples or resting levels failed"
end
.endc
.end

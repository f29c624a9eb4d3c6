novcorr start-up from the zero-current state with the clocks held, then clocked frames

.param tramp=1u
.param thold=8u
.param tau=0.56n
.param amplitude=0.01
.param tstart={0.1u + thold}
.param dvga=0.07n
.param tcentre={tstart + 2n - dvga}

* 10 Gohm shunt, as in the core bench, where the extracted core needs it: it
* moves a held 18 fF plate by under 10 uV in a frame
.options method=gear maxord=2 rshunt=1e10
.include $ROOT/spice/novcorr.spice

* SUPPLY RAMP, GAIN 3, TRIM CODE 16
vsupply vdd 0 PWL(0 0 0.1u 0 {0.1u + tramp} {vdd})
vgain1 gain1 0 PWL(0 0 0.1u 0 {0.1u + tramp} {vdd})
vgain0 gain0 0 PWL(0 0 0.1u 0 {0.1u + tramp} {vdd})
vtrim4 trim4 0 PWL(0 0 0.1u 0 {0.1u + tramp} {vdd})
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtrim_en trim_en 0 0

* ZERO-CURRENT STATE THROUGH THE RAMP
* The displacement currents of a ramp from 0 V start the constant-gm loop with
* or without its start-up device, so the ramp alone would not show that device
* working. The bias loop is therefore clamped in its zero-current state (PMOS
* gates at VDD, NMOS gates at 0 V) through 10 ohm until VDD reaches its final
* value, and then released. The clamps are a bench fixture only.
vrelease prelease 0 PWL(0 1 {0.1u + tramp} 1 {0.1u + tramp + 1n} 0)
bclampp vdd xdut.xrefgen.pb i = v(prelease)*(v(vdd) - v(xdut.xrefgen.pb))/10
bclampn xdut.xrefgen.nb 0 i = v(prelease)*v(xdut.xrefgen.nb)/10

* CLOCKS HELD (phi low, phir high with VDD), THEN RUNNING
.include $ROOT/benches/phases.inc
vpr prs 0 PWL(0 0 0.1u 0 {0.1u + tramp} {vdd} {tstart - 1n - 25p} {vdd} {tstart - 1n + 25p} 0
+ {tstart + 4.5n - 25p} 0 {tstart + 4.5n + 25p} {vdd} {tstart + 9n - 25p} {vdd} {tstart + 9n + 25p} 0)
+ r={tstart - 1n + 25p}
rpr prs phir 50

* ALTERNATING BITS ONCE CLOCKED (100 ohm)
vsign sign 0 PULSE(1 -1 {tcentre + 5n} 10p 10p {10n - 10p} 20n)
bfold fold 0 v = (time - {tcentre}) - 10n*floor((time - {tcentre} + 5n)/10n)
bsource emf 0 v = (time > {tcentre - 3n}) * v(sign) * (abs(v(fold)) < 2n ? -{amplitude}*(v(fold)/{tau})*exp((1 - (v(fold)/{tau})**2)/2) : 0)
rsource emf rf_in 100

* MACRO
xdut vdd 0 rf_in phi1 phi2 phi3 phi4 phi5 phi6 phi7 phir gain1 gain0
+ trim4 trim3 trim2 trim1 trim0 trim_en data late novcorr
cdata data 0 20f
clate late 0 20f

vtimes ptimes 0 {tstart}
vhold phold 0 {tstart - 10n}

* EXPECTED LEVELS
* vref and vrefx at 0.3 VDD and vb at 0.1012 VDD, each within 1%. The vb divider
* ratio includes the contact resistance at both ends of each rppd.
* vbn is the VGA gate bias of the constant-gm loop. It settles at 0.671 V (tt),
* 0.716 V (ss_cold) and 0.622 V (ff_hot), so the band of 0.57 to 0.77 V keeps
* about 50 mV to spare at both ends, while a loop left in its zero-current
* state holds vbn near 0 V.
.param vbn_low=0.57
.param vbn_high=0.77
vvbnlow pvbnlow 0 {vbn_low}
vvbnhigh pvbnhigh 0 {vbn_high}

.control
set num_threads=1
save v(vdd) v(data) v(sign) v(ptimes) v(phold) v(pvbnlow) v(pvbnhigh)
+ v(xdut.vref) v(xdut.vrefx) v(xdut.vb) v(xdut.vbn) v(xdut.vga_out)
+ v(xdut.xvga.out1) v(xdut.xvga.vdd1) v(xdut.xvga.gn1a) v(xdut.xvga.gn1b) v(xdut.xvga.gn2)
+ v(xdut.xvga.gp1a) v(xdut.xvga.gp1b) v(xdut.xvga.gp2)
tran 1n 8.41u 0 5n uic
let t_start = v(ptimes)[0]
let t_final = v(phold)[0]
let t_end = time[length(time) - 1]
let vdd_level = v(vdd)[length(v(vdd)) - 1]
let vbn_low = v(pvbnlow)[0]
let vbn_high = v(pvbnhigh)[0]
let t90 = -1
meas tran t90 when v(vdd)=$&vdd_level*0.9 rise=1

* LAST TIME EACH LEVEL LIES OUTSIDE 1% OF ITS EXPECTED VALUE
* The references are held to their design values. The VGA bias points have
* none of their own, so each is held to its value 10 ns before the clocks start.
let held = time le t_final
let settle = 0
let missed = 0
let vbn_final = -1
meas tran vbn_final find v(xdut.vbn) at=$&t_final
if vbn_final lt vbn_low or vbn_final gt vbn_high
  let missed = missed + 1
end
let expected_levels = vector(13)*0 - 1
let expected_levels[0] = 0.3*vdd_level
let expected_levels[1] = 0.3*vdd_level
let expected_levels[2] = 0.1012*vdd_level
let settle_times = vector(13)*0
let index = 0
foreach node xdut.vref xdut.vrefx xdut.vb xdut.vbn xdut.vga_out xdut.xvga.out1 xdut.xvga.vdd1 xdut.xvga.gn1a xdut.xvga.gn1b xdut.xvga.gn2 xdut.xvga.gp1a xdut.xvga.gp1b xdut.xvga.gp2
  let final = -1
  meas tran final find v($node) at=$&t_final
  let expected = expected_levels[index]
  if expected lt 0
    let expected = final
  end
  if final lt 0 or abs(final - expected) gt 0.01*expected
    let missed = missed + 1
  end
  let outside = held * (abs(v($node) - expected) gt 0.01*abs(expected))
  let last = vecmax(time * outside)
  let node_settle = (last - t90)*1e6
  let settle_times[index] = node_settle
  if node_settle gt settle
    let settle = node_settle
  end
  let index = index + 1
end

* CLOCKED FRAMES AFTER THE HOLD: data must follow the bits from frame 3 on
let errors = 0
let failed = 0
let k = 3
while k lt 20
  let t_bit = t_start + k*10e-9 + 2e-9
  let t_read = t_start + k*10e-9 + 8.5e-9
  let bit_sign = 0
  let data_level = -1
  meas tran bit_sign find v(sign) at=$&t_bit
  meas tran data_level find v(data) at=$&t_read
  if bit_sign eq 0 or data_level lt 0
    let failed = failed + 1
  end
  let expected_bit = bit_sign gt 0
  let seen = data_level gt vdd_level/2
  if expected_bit ne seen
    let errors = errors + 1
  end
  let k = k + 1
end

* a level that never settles, a failed read or a wrong bit fails the row
if t90 lt 0 or failed gt 0 or missed gt 0 or errors gt 0
  let settle = t_end*1e6
end
echo "settle_us = $&settle"
let vref_settle_us = settle_times[0]
let vrefx_settle_us = settle_times[1]
let vb_settle_us = settle_times[2]
let vbn_settle_us = settle_times[3]
let vga_settle_us = vecmax(settle_times[4,12])
echo "vref_settle_us = $&vref_settle_us"
echo "vrefx_settle_us = $&vrefx_settle_us"
echo "vb_settle_us = $&vb_settle_us"
echo "vbn_settle_us = $&vbn_settle_us"
echo "vga_settle_us = $&vga_settle_us"
echo "levels_missed = $&missed"
echo "clocked_bit_errors = $&errors"
echo "vbn_v = $&vbn_final"

* REFERENCES WITH THE CLOCKS RUNNING
* The trim DAC puts about 110 fC a frame into vrefx, which rises by about
* 10 mV in the first frames before the buffer's loop takes up the load, and
* recovers by 80 to 130 ns (CI run of commit 7ff2ba9). The figures are
* therefore averaged over frames 20 to 27, an even number because vb moves
* with the alternating bits. Each level
* is averaged over whole frames, since the bus resets, the samples and the
* trim DAC move the references within a frame. The recovery is the end of
* the last frame in which vref or vrefx lies outside 1% of 0.3 VDD. A level
* that was not measured keeps the value -100 V; a dead reference reads near 0
* V or below, which is a level, and fails its row.
let missing = -100
let recovery = 0
let frame_missing = 0
let k = 0
while k lt 28
  let t_from = t_start + k*10e-9
  let t_to = t_from + 10e-9
  let vref_frame = missing
  let vrefx_frame = missing
  let vb_frame = missing
  meas tran vref_frame avg v(xdut.vref) from=$&t_from to=$&t_to
  meas tran vrefx_frame avg v(xdut.vrefx) from=$&t_from to=$&t_to
  meas tran vb_frame avg v(xdut.vb) from=$&t_from to=$&t_to
  if vref_frame gt missing and vrefx_frame gt missing and vb_frame gt missing
    let vref_frame_mv = (vref_frame - 0.3*vdd_level)*1e3
    let vrefx_frame_mv = (vrefx_frame - 0.3*vdd_level)*1e3
    let vb_frame_mv = (vb_frame - 0.1012*vdd_level)*1e3
    echo "frame $&k: vref $&vref_frame_mv mV, vrefx $&vrefx_frame_mv mV, vb $&vb_frame_mv mV from their design values"
    if abs(vref_frame_mv) gt 3e-3*vdd_level*1e3 or abs(vrefx_frame_mv) gt 3e-3*vdd_level*1e3
      let recovery = (k + 1)*10
    end
  else
    echo "frame $&k: a reference level is missing"
    let frame_missing = frame_missing + 1
  end
  let k = k + 1
end

let t_from = t_start + 200e-9
let t_to = t_start + 280e-9
let vref_clocked = missing
let vrefx_clocked = missing
let vb_clocked = missing
let vbn_clocked = missing
meas tran vref_clocked avg v(xdut.vref) from=$&t_from to=$&t_to
meas tran vrefx_clocked avg v(xdut.vrefx) from=$&t_from to=$&t_to
meas tran vb_clocked avg v(xdut.vb) from=$&t_from to=$&t_to
meas tran vbn_clocked avg v(xdut.vbn) from=$&t_from to=$&t_to
if frame_missing eq 0 and vref_clocked gt missing and vrefx_clocked gt missing and vb_clocked gt missing and vbn_clocked gt missing
  let vref_clocked_error_pct = (vref_clocked/(0.3*vdd_level) - 1)*100
  let vrefx_clocked_error_pct = (vrefx_clocked/(0.3*vdd_level) - 1)*100
  let vb_clocked_error_pct = (vb_clocked/(0.1012*vdd_level) - 1)*100
  let vref_clocked_shift_mv = (vref_clocked - 0.3*vdd_level)*1e3
  let vrefx_clocked_shift_mv = (vrefx_clocked - 0.3*vdd_level)*1e3
  let vb_clocked_shift_mv = (vb_clocked - 0.1012*vdd_level)*1e3
  echo "vref_clocked_error_pct = $&vref_clocked_error_pct"
  echo "vrefx_clocked_error_pct = $&vrefx_clocked_error_pct"
  echo "vb_clocked_error_pct = $&vb_clocked_error_pct"
  echo "vref_clocked_shift_mv = $&vref_clocked_shift_mv"
  echo "vrefx_clocked_shift_mv = $&vrefx_clocked_shift_mv"
  echo "vb_clocked_shift_mv = $&vb_clocked_shift_mv"
  echo "vbn_clocked_v = $&vbn_clocked"
  echo "reference_recovery_ns = $&recovery"
else
  echo "error: a reference level with the clocks running is missing"
end
.endc
.end

novcorr start-up from a supply ramp with the clocks held, then clocked frames

.param tramp=1u
.param thold=8u
.param tau=0.56n
.param amplitude=0.01
.param tstart={0.1u + thold}
.param dvga=0.07n
.param tcentre={tstart + 2n - dvga}

.options method=gear maxord=2 rshunt=1e12
.include $ROOT/spice/novcorr.spice

* SUPPLY RAMP
vsupply vdd 0 PWL(0 0 0.1u 0 {0.1u + tramp} {vdd})
vgain1 gain1 0 PWL(0 0 0.1u 0 {0.1u + tramp} {vdd})
vgain0 gain0 0 PWL(0 0 0.1u 0 {0.1u + tramp} {vdd})
vtrim4 trim4 0 PWL(0 0 0.1u 0 {0.1u + tramp} {vdd})
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtrim_en trim_en 0 0

* CLOCKS HELD (phi low, phir high with VDD), THEN RUNNING
vp1 p1s 0 PULSE(0 {vdd} {tstart - 25p} 50p 50p 450p 10n)
vp2 p2s 0 PULSE(0 {vdd} {tstart + 0.5n - 25p} 50p 50p 450p 10n)
vp3 p3s 0 PULSE(0 {vdd} {tstart + 1.0n - 25p} 50p 50p 450p 10n)
vp4 p4s 0 PULSE(0 {vdd} {tstart + 1.5n - 25p} 50p 50p 450p 10n)
vp5 p5s 0 PULSE(0 {vdd} {tstart + 2.0n - 25p} 50p 50p 450p 10n)
vp6 p6s 0 PULSE(0 {vdd} {tstart + 2.5n - 25p} 50p 50p 450p 10n)
vp7 p7s 0 PULSE(0 {vdd} {tstart + 3.0n - 25p} 50p 50p 450p 10n)
vpr prs 0 PWL(0 0 0.1u 0 {0.1u + tramp} {vdd} {tstart - 1n - 25p} {vdd} {tstart - 1n + 25p} 0
+ {tstart + 4.5n - 25p} 0 {tstart + 4.5n + 25p} {vdd} {tstart + 9n - 25p} {vdd} {tstart + 9n + 25p} 0)
+ r={tstart - 1n + 25p}
rp1 p1s phi1 50
rp2 p2s phi2 50
rp3 p3s phi3 50
rp4 p4s phi4 50
rp5 p5s phi5 50
rp6 p6s phi6 50
rp7 p7s phi7 50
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

.control
set num_threads=1
save v(vdd) v(data) v(sign) v(ptimes) v(phold) v(xdut.vref) v(xdut.vb) v(xdut.vbn) v(xdut.vga_out)
+ v(xdut.xvga.out1) v(xdut.xvga.vdd1) v(xdut.xvga.gn1a) v(xdut.xvga.gn1b) v(xdut.xvga.gn2)
+ v(xdut.xvga.gp1a) v(xdut.xvga.gp1b) v(xdut.xvga.gp2)
tran 1n 8.31u 0 5n uic
let t_start = v(ptimes)[0]
let t_final = v(phold)[0]
let vdd_level = v(vdd)[length(v(vdd)) - 1]
meas tran t90 when v(vdd)=$&vdd_level*0.9 rise=1

* last time each bias point lies outside 1% of its value 10 ns before the clocks start
let settle = 0
let held = time le t_final
foreach node xdut.vref xdut.vb xdut.vbn xdut.vga_out xdut.xvga.out1 xdut.xvga.vdd1 xdut.xvga.gn1a xdut.xvga.gn1b xdut.xvga.gn2 xdut.xvga.gp1a xdut.xvga.gp1b xdut.xvga.gp2
  meas tran final find v($node) at=$&t_final
  let outside = held * (abs(v($node) - final) gt 0.01*abs(final))
  let last = vecmax(time * outside)
  let node_settle = (last - t90)*1e6
  if node_settle gt settle
    let settle = node_settle
  end
end

* clocked frames after the hold: data must follow the bits from frame 3 on
let errors = 0
let k = 3
while k lt 20
  let t_bit = t_start + k*10e-9 + 2e-9
  let t_read = t_start + k*10e-9 + 8.5e-9
  let bit_sign = 0
  let data_level = -1
  meas tran bit_sign find v(sign) at=$&t_bit
  meas tran data_level find v(data) at=$&t_read
  let expected = bit_sign gt 0
  let seen = data_level gt vdd_level/2
  if expected ne seen
    let errors = errors + 1
  end
  let k = k + 1
end

echo "settle_us = $&settle"
echo "clocked_bit_errors = $&errors"
.endc
.end

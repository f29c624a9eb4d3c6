VGA small-signal response loaded by both correlators

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd} ac 0
Vvga vdd vdd_vga 0
Xref vdd 0 vref vb vbn vrefx refgen
Vcode code 0 {gain}
Vg1 g1s 0 {gain >= 2 ? vdd : 0}
Rg1 g1s gain1 50
Vg0 g0s 0 {(gain == 1 || gain == 3) ? vdd : 0}
Rg0 g0s gain0 50

* REPLICA OF THE STAGE 1 FILTER RESISTOR
Irep 0 rep 1m
Xrep rep 0 0 rppd w=4u l=2u

* SOURCE, 1 bit centred at 20 ns
Vs src 0 dc 0 ac 1
Bpulse pulse 0 V=(abs(time-20n) < 2n) ? -(80m/pow(2, v(code)))*((time-20n)/0.56n)*exp((1-pow((time-20n)/0.56n, 2))/2) : 0
Epulse src_t src pulse 0 1
Rs src_t in 100
Xvga vdd_vga 0 in gain1 gain0 vbn out vga

* CORRELATORS, phi3 tracking
Vp3 p3s 0 {vdd}
Rp3 p3s phi3 50
Vlo los 0 0
Rlo los lo 50
Xauto vdd 0 cin vb vref lo lo phi3 lo lo lo lo vcor1 vcor1n autocorr
Xcross vdd 0 out cin vb vrefx lo lo phi3 lo lo lo lo lo lo vcor2 vcor2n rst2 share2 crosscorr
Cv1 vcor1 0 20f
Cv1n vcor1n 0 20f
Cv2 vcor2 0 20f
Cv2n vcor2n 0 20f

* rshunt keeps the operating point solvable at ss_cold with the correlators attached
.options rshunt=1e12
.control
set num_threads=1
save v(in) v(out) v(cin) v(vb) v(vdd) v(xvga.vdd1) v(rep) v(code) i(vs) i(vvga) i(vdd)

* OPERATING POINT
op
let gain_code = v(code)

* GAIN FROM SOURCE EMF TO CIN
ac dec 40 1e6 1e10
let gain_db = db(v(cin))
meas ac g300 find gain_db at=300e6
meas ac gmax max gain_db
let rel = gain_db - g300
meas ac f3db when rel=-3 fall=last
let zin = abs(v(in)/i(vs))
meas ac z300 find zin at=300e6
if f3db > 300e6
  let bw_ghz = f3db/1e9
  echo "bw_ghz = $&bw_ghz"
end
let gain_error_db = abs(g300 - 6 - 6*op1.gain_code)
echo "gain_db = $&g300"
echo "gain_error_db = $&gain_error_db"
let peaking_db = gmax - g300
if peaking_db < 0
  let peaking_db = 0
end
echo "peaking_db = $&peaking_db"
echo "zin_ohm = $&z300"

* SUPPLY GAIN
alter vs acmag=0
alter vdd acmag=1
ac lin 3 90e6 110e6
let ripple = abs(v(cin))
meas ac ripple_gain find ripple at=100e6
let supply_gain = ripple_gain
echo "supply_gain = $&supply_gain"

* POWER AND SIGN FROM A SHORT TRANSIENT
tran 10p 30n
meas tran ivga avg i(vvga) from=5n to=15n
let vga_power_mw = ivga*v(vdd)[0]*1e3
echo "vga_power_mw = $&vga_power_mw"
let filter_drop = v(vdd) - v(xvga.vdd1)
meas tran drop avg filter_drop from=5n to=15n
let stage1_ua = drop/(v(rep)[0]/1m)*1e6
let stage2_ua = ivga*1e6 - stage1_ua
echo "stage1_ua = $&stage1_ua"
echo "stage2_ua = $&stage2_ua"
let swing = v(cin) - v(vb)
meas tran vmax max swing from=17n to=24n
meas tran vmin min swing from=17n to=24n
let half_max = vmax/2
let half_min = vmin/2
meas tran tmax when swing=half_max rise=1 from=17n to=24n
meas tran tmin when swing=half_min fall=1 from=17n to=24n
let cin_peak_mv = (vmax - vmin)*500
echo "cin_peak_mv = $&cin_peak_mv"
if tmax < tmin
  let vga_sign = 1
else
  let vga_sign = -1
end
echo "vga_sign = $&vga_sign"
.endc
.end

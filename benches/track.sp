tracking of the heaviest phase at the top of the swing
.param top=0.21 width=450p

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vrefs vrefs 0 {0.3*vdd}
Rref vrefs vref 10
Cref vref 0 10p
Vbs vbs 0 {0.1*vdd}
Rvb vbs vb 10
Cvb vb 0 10p

* CLOCKS
* phir once to empty the templates, then phi3 alone
Vp3 p3s 0 PULSE(0 {vdd} 6.975n 50p 50p {width} 40n)
Vpr prs 0 PULSE(0 {vdd} 0.475n 50p 50p 4.45n 40n)
Rp3 p3s phi3 50
Rpr prs phir 50
Vlow low 0 0

* SOURCE
* The VGA rests at code 3 and a step of A + 30 mV (A = 180 mV) in series with
* its output reaches vga_out 1 ns before phi3, so the correlators are driven
* through the VGA's own output impedance.
Xref vdd 0 vga_vref vga_vb vbn vga_vrefx refgen
Rin in 0 100
Xvga vdd 0 in vdd vdd vbn vga_drive vga
Vstep vga_drive vga_out PWL(0 0 5.975n 0 6.025n {-top})

* VGA OUTPUT IMPEDANCE, the same cell unloaded
Xzvga vdd 0 zin vdd vdd vbn zout vga
Rzin zin 0 100
Izout 0 zout dc 0 ac 1

* CORRELATORS
Xauto vdd 0 cin vb vref low low phi3 low low low phir vcor1 vcor1n autocorr
Xcross vdd 0 vga_out cin vb vref low low phi3 low low low low phir low vcor2 vcor2n rst2 share2 crosscorr
Xcmp1 vcor1 0 cap_cmim w=2.55e-6 l=2.55e-6
Xcmp1n vcor1n 0 cap_cmim w=2.55e-6 l=2.55e-6
Xcmp2 vcor2 0 cap_cmim w=2.55e-6 l=2.55e-6
Xcmp2n vcor2n 0 cap_cmim w=2.55e-6 l=2.55e-6

* The template plates float between phases, and the operating point fails at
* ss_cold without a shunt; 1 Tohm is far too large to matter within a frame.
.options method=gear reltol=1e-4 rshunt=1e12
.tran 10p 10n

.control
set num_threads=1
save v(vdd) v(cin) v(vb) v(xauto.a3) v(xauto.b3) v(xauto.ga3) v(xauto.gb3) v(zout)

* OUTPUT IMPEDANCE AT 1 GHZ
ac lin 1 1e9 1e9
let zout_ohm = abs(v(zout))
let zout_r_ohm = real(v(zout))
let zout_x_ohm = imag(v(zout))
echo "zout_ohm = $&zout_ohm"
echo "zout_r_ohm = $&zout_r_ohm"
echo "zout_x_ohm = $&zout_x_ohm"

* SHORT WINDOW
* The sample is taken when the vb-side switch opens (bottom-plate sampling), but
* it is read once the cin-side switch is off as well. Between the two edges the
* plates still move with the gate feedthrough, by up to 0.4 mV/ps.
run
let held = v(xauto.a3) - v(xauto.b3)
let half = v(vdd)[0]/2
let tenth = v(vdd)[0]/10
meas tran t_short when v(xauto.gb3)=$&half fall=1
meas tran t_open when v(xauto.ga3)=$&tenth fall=1
let t_read = t_open + 50e-12
meas tran v_short find held at=$&t_read
set t_short = $&t_short
set v_short = $&v_short

* LONG WINDOW
* the reference settles fully; the bias resistor's drift over the extra 2 ns,
* taken before the falling edge, is added back
alterparam width=2450p
reset
run
let held = v(xauto.a3) - v(xauto.b3)
let half = v(vdd)[0]/2
let tenth = v(vdd)[0]/10
meas tran t_long when v(xauto.gb3)=$&half fall=1
meas tran t_open_long when v(xauto.ga3)=$&tenth fall=1
let t_read = t_open_long + 50e-12
meas tran v_long find held at=$&t_read
let t_end = t_long - 0.1e-9
let t_early = t_long - 1.1e-9
meas tran v_end find held at=$&t_end
meas tran v_early find held at=$&t_early

let rate = (v_end - v_early)/1e-9
let ideal = v_long - rate*(t_long - $t_short)
let error_pct = 100*abs(ideal - $v_short)/ideal
let ideal_mv = 1000*ideal
echo "ideal_mv = $&ideal_mv"
echo "error_pct = $&error_pct"
.endc
.end

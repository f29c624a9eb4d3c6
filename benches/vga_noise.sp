VGA noise from the 100 ohm source to the correlator input
.param gain=3

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Xref vdd 0 vref vb vbn vrefx refgen
Vg1 gain1 0 {gain >= 2 ? vdd : 0}
Vg0 gain0 0 {(gain == 1 || gain == 3) ? vdd : 0}
Btemp tk 0 V=temper

* SOURCE AND VGA
Vs src 0 dc 0 ac 1
Rs src in 100
Xvga vdd 0 in gain1 gain0 vbn out vga

* CORRELATORS, phi3 tracking
Vp3 phi3 0 {vdd}
Vlo lo 0 0
Xauto vdd 0 cin vb vref lo lo phi3 lo lo lo lo vcor1 vcor1n autocorr
Xcross vdd 0 out cin vb vrefx lo lo phi3 lo lo lo lo lo lo vcor2 vcor2n rst2 share2 crosscorr
Cv1 vcor1 0 20f
Cv1n vcor1n 0 20f
Cv2 vcor2 0 20f
Cv2n vcor2n 0 20f

* RPPD NOISE CHECK
Itest 0 rt dc 10u ac 0
Xrt rt 0 0 rppd w=0.5u l=40u

* rshunt keeps the operating point solvable at ss_cold with the correlators attached
.options rshunt=1e12
.control
set num_threads=1
op
let kelvin = v(tk) + 273.15
let rtest = v(rt)/10u

* SOURCE-REFERRED NOISE AT 300 MHZ
noise v(cin) vs lin 3 290e6 310e6
setplot noise1
let source_density = 4*1.380649e-23*op1.kelvin*100
let vga_nf = 10*log10(inoise_spectrum[1]^2/source_density)
let vga_nf_db = vga_nf
let vga_input_nv = inoise_spectrum[1]*1e9
echo "vga_input_nv = $&vga_input_nv"
echo "vga_nf_db = $&vga_nf_db"

* RPPD THERMAL NOISE AGAINST 4kTR
noise v(rt) itest lin 1 1e6 1e6
setplot noise3
let thermal = sqrt(4*1.380649e-23*op1.kelvin*op1.rtest)
let rppd_noise_ratio = onoise_spectrum/thermal
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end

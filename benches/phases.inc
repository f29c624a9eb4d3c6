vp1 p1s 0 PULSE(0 {vdd} {tstart - 25p} 50p 50p 450p 10n)
vp2 p2s 0 PULSE(0 {vdd} {tstart + 0.5n - 25p} 50p 50p 450p 10n)
vp3 p3s 0 PULSE(0 {vdd} {tstart + 1.0n - 25p} 50p 50p 450p 10n)
vp4 p4s 0 PULSE(0 {vdd} {tstart + 1.5n - 25p} 50p 50p 450p 10n)
vp5 p5s 0 PULSE(0 {vdd} {tstart + 2.0n - 25p} 50p 50p 450p 10n)
vp6 p6s 0 PULSE(0 {vdd} {tstart + 2.5n - 25p} 50p 50p 450p 10n)
vp7 p7s 0 PULSE(0 {vdd} {tstart + 3.0n - 25p} 50p 50p 450p 10n)
rp1 p1s phi1 50
rp2 p2s phi2 50
rp3 p3s phi3 50
rp4 p4s phi4 50
rp5 p5s phi5 50
rp6 p6s phi6 50
rp7 p7s phi7 50

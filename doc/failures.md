# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Whole-macro frames at 30 s each

The first run of the 64-bit pattern took about 30 s of CPU a frame, ten times the frame budget.
ngspice caps its internal step at the print step when no maximum step is given, so `tran 5p` forced
2,000 time points a frame on about 330 PSP transistors.
The frame benches now give the maximum step (100 ps) and the print step separately, use the default
reltol and gear of order 2. A smoke run of four frames on the correlators and comparators took about 5 s a frame.

## ngspice control lines taken as redirection

The first 64-bit run reported zero bit errors while every comparison in its `.control` block had failed.
In a `let` line ngspice reads `>` as output redirection, so `let seen = data > half` wrote a file and left
`seen` undefined, and the `if` that used it never counted an error. The benches use `gt` and `lt` in `let`
lines (`>` stays legal in `if` and `while`), and the rerun found zero errors with every comparison made.

## VGA: capacitive attenuator for the 12 dB step

A capacitive input attenuator dropped the input impedance to 315 ohm, against 1 kohm or more.
Stage 1 is now split 1/4 + 3/4, and gain1 low grounds the AC coupling of the larger part (NMOS gate to
vss, PMOS gate to the filtered supply), so the input impedance stays at 4.3 to 5.2 kohm.

## VGA: gm split in stage 2 gave 2 to 3 dB

Stage 2 is a transimpedance stage, so halving its gm moved the gain by only 2 to 3 dB.
The 6 dB step now switches a parallel rppd across the feedback resistor through a pass gate.

## VGA: low-frequency gain shelf

Codes 0 and 2 showed a shelf of 1.5 to 1.9 dB from 30 to 110 MHz, because the stage 2 NMOS gate was
driven from out1 as a voltage while the summing node was driven as a current. The NMOS gate is now
coupled to the summing node.

## VGA: supply gain of 2.4 to 2.7

Ripple reached the output through the stage 2 PMOS and the lightly filtered stage 1 supply. The filter
capacitor was raised to 60 pF and the idle part of stage 1 has its PMOS gate tied to the filtered supply
at low gain. Supply gain is now 1.5 at most (vga_ac, schematic, three corners).

## VGA: gain 1.4 dB low at ss_cold

The stage outputs sat at 0.18 to 0.21 V at ss_cold, with the NMOS near the triode edge. Both PMOS were
widened to raise the output level.

## VGA: uneven pulse lobes

The two lobes of the pulse at cin were 125 and 168 mV because the coupling high-pass corners sat at 20 to
50 MHz. Cin and the stage 2 coupling capacitor were raised to 15 pF.

## VGA bandwidth at ss_cold (open)

vga_ac gives 1.08 GHz at ss_cold against 1.2 GHz (schematic, code 3, loaded by both correlators with phi3
on). The stage 2 output impedance rises as (1/gm2)(1 + w Rf2 Ci), with Ci about 0.3 pF, into a load of 0.62
to 0.68 pF. Three attempts are recorded: stage 2 devices 1.25 times wider (1.04 GHz), 1.5 times wider
(0.99 GHz), and a higher current density (no better). The load is set by the capacitance on cin, mostly
the phi3 templates and the junctions of all 124 units' sampling switches, so the next step is that node
rather than the VGA.

## Correlator reset never fired at ss_cold

The first reset delay was 3.2 ns at tt and over 4.5 ns at ss_cold, past the end of phir. A threshold
inverter with a strong PMOS and a shorter rppd now give 2.5 to 3.3 ns over the corners.

## Correlator bus pulled to -0.07 V after phir

Reset ended before the sharing switches opened, so their channel charge landed on the floating bus and
came back as an offset in the next frame. Reset now ends about 150 ps after the sharing switches open.

## Sampling pedestals of 45 to 80 mV

The next phase turning on at the sampling instant kicked cin, and each capacitor held a large pedestal.
The vb-side switches now open first (bottom-plate sampling), and the gate drivers are skewed so that the
cin-side switch opens after the vb side and the next phase starts charging only after the sample is taken.

## 13 ps skew between phases

Switches and buffers of different sizes had different junction geometry, so phases with more units ran
late. Every switch and buffer device is now one finger a unit.

## Operating point failed at ss_cold

The template plates float between phases, so the DC operating point had no path to them and failed at
ss_cold. Every bench sets `rshunt=1e12`, which is far too large to matter within a frame.

## Tracking at the top of the swing (open)

track gives 1.26% at tt and 3.54% at ss_cold against 1% (schematic, 150 ohm source standing for the VGA).
With a 1 ohm source the switches alone give 0.39% at ss_cold, so the source resistance times the phase 3
load (about 66 ps) sets the error. Wider switches would double the plate junctions on the buses and the
bus budget is already exceeded.

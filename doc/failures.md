# Design failures

Each entry is a failure met while designing, with its cause and the fix. Every figure below is from the
schematic (xschem netlists and the kit's models), run by `signoff sim` or `signoff run` on the bench that
the entry names or, where none is named, on the cell's block bench (vga_ac for the VGA, corr and track for
the correlators, cmp, cmp_noise and trim for the comparators). Nothing here comes from a model or an
extracted layout.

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

## Vref pumped up by the sampling plates

In the first whole-macro dt run Vref climbed from 366 to 394 mV over 24 frames at tt, and the trimmed
decision drifted with it. Every frame the template plates drop their charge into Vb, about 6 uA, and Vb
was a tap of the same 10 uA divider that sets the buffer's 0.3 VDD input, with about 10 kohm behind it.
Vb now has its own 9:1 rppd divider at about 60 uA, so the plate charge moves it by about 10 mV and the
Vref tap not at all. The rerun held Vref within 361 to 367 mV (dt coarse sweep, tt, schematic).

## Frame benches placed the pulse 180 ps early

The benches first assumed 250 ps from rf_in to the correlator input at lock. The first dt sweep on the
real cells put the crossing 180 ps later, because the correlators' own phase buffers delay the sampling
edges by nearly as much as the VGA delays the pulse. The benches now use the measured 70 ps.

## Trim comparator fires before the Vcor2 bus settles (open)

dt at tt and ff_hot failed with decisions that turn from late back to early with rising delay, within a
few mV of the threshold, and the 0-bit frames flip on alternate steps. comparator_trim fires at phir +
0.61 ns at tt and 0.43 ns at ff_hot, while the sharing switches, sized small to keep the bus light, need
several times their 0.2 to 0.3 ns time constant, so the comparator sees a bus whose path to its final
value depends on the bit. At ss_cold it fires at phir + 0.94 ns and the sweep is monotonic (crossing
-6.3 ps). The fix needs either later firing, which the slow regeneration at ss_cold cannot afford, or
faster sharing, which adds junction capacitance to the bus.

## Trim residual just over 2 mV (open)

trim gives residuals of up to 2.02 mV at tt (mismatch samples) and 2.07 mV at ss_cold (nominal). With the
template network alone in place of crosscorr the residual stayed within half an LSB at every corner, so the
search and the DAC work. Holding cin at Vb in trim mode moves the Vcor2 offset by 0.6 to 2 mV against
normal mode, and that shift adds to the half-LSB window.

## Comparator: stimulus read as 1.36 V

ngspice misread `{1 - stair}` inside a B-source expression and drove the bench input at 1.36 V. The
expression now sits in a `.param`.

## Comparator: offset read after the kickback

The offset staircase sampled the inputs after the kickback had started, so the +-1 mV frames never
flipped at tt. The input is now read at phir - 0.1 ns.

## Comparator: slow firing and regeneration at ss_cold

The fire delay first ended at phir + 1.44 ns at ss_cold. An inverter with a strong NMOS on each RC node
brought it to 0.94 ns. Regeneration itself still takes 1.45 ns at 1.08 V and -20 C, where VDD is close to
Vtn + abs(Vtp), so a 1 mV decision reaches the output at phir + 2.39 ns against the 2 ns capture (open).

## Comparator noise against speed

With bare integration nodes of about 5 fF the input noise estimate was 0.70 mV rms at tt. Four minimum
MIMs on each node brought it to 0.515 mV, still above 0.5 mV at tt and ff_hot, and more capacitance would
slow ss_cold further (open).

## Comparator: 1 mV decision cut off at ss_cold

After the integration capacitors were added the precharge came back before a 1 mV decision had finished
at ss_cold. The reset delay resistor was lengthened from 100 to 125 um.

## Trim DAC plates too slow at ss_cold

The NMOS drivers that take the DAC plates to vref had about 0.1 V of overdrive at ss_cold, so the plates
had not settled when the comparator fired. LSB was 2.39 mV and span 37.1 mV. Wider drivers brought them to
2.73 mV and 42.3 mV.

## Trim tester: replay from time zero too slow

Replaying the deck from time zero for every read cost about 30 minutes a sample. The tester keeps one
ngspice process in pipe mode and changes pins with stop, alter and resume, so nothing is simulated
twice. A run is now 4 to 8 CPU minutes a corner and sample.

## Trim bench ran on stand-ins

A command bench gets only the cells that its configuration names in `$SIGNOFF_NETLIST`, and the first trim
runs fell back to stand-ins for crosscorr and refgen without failing. The configuration now names all three
cells and the bench fails when one is missing.

## Start-up read at the first clock edge

The first start-up run gave 7.1 us at tt. Vref itself had settled at 357 mV by 2 us, but the bench took
each node's final value at the end of the hold, the instant phir fell for the first clocked frame, and the
edge pulled Vref 17 mV down there. Final values are now taken 10 ns before the clocks start. The rerun gave
3.15, 3.92 and 2.45 us at tt, ss_cold and ff_hot (startup, schematic).

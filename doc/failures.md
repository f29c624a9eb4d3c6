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
rather than the VGA. A fourth attempt tried levers that cost no power. A 100 to 400 fF MIM from the stage 2
summing node to vss gave 1.01, 0.93 and 0.80 GHz, and moving the 6 dB pass gate off the summing node gave
1.08 GHz. Neither was kept.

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

track gave 1.26% at tt and 3.54% at ss_cold against 1% with a 150 ohm source standing for the VGA. An AC
run of the vga cell at code 3 gives 160, 186 and 140 ohm at 1 GHz at tt, ss_cold and ff_hot, so the
stand-in was low at the corner that fails, and the bench now drives the correlators through the VGA
itself, with the step in series with its output. Nearly all of the error is the dip that the phase load
leaves on cin when phi3 turns on (about 60 mV), recovering through the VGA's output impedance within the
500 ps phase. With a series R and L fitted to that impedance and scaled, the error at ss_cold is 2.56%,
1.43% and 0.74% at 0.75, 0.5 and 0.25 times it, so 1% needs about 65 ohm. Four attempts are recorded
(track, schematic):

- VGA stage 2 made 1.4 times wider: 0.08%, 1.93% and 0.02% at tt, ss_cold and ff_hot, for 0.70 mW more at
  tt. Not kept.
- Every sampling switch and driver twice as wide: 2.09% at ss_cold, VGA bandwidth 1.014 GHz there. Not kept.
- Three times as wide: 1.49%, 0.937 GHz, and a 15% disturbance from the next phase at tt. Not kept.
- The vb-side switches and their drivers twice as wide, the first phase inverter 1.4 times: 0.25%, 2.50%
  and 0.04%, with 1.107 GHz at ss_cold. Kept.

Six times as wide reaches 0.95% at about three times the clock power. A later sampling edge meets the row
only by letting the next phase start before the sample is taken, so it was not used.

## Tracking bench read the sample mid-edge

The tracking bench read the held value at the midpoint of the vb-side gate's fall. The plates still move
with gate feedthrough there, by up to 0.4 mV/ps, so a few ps of edge shift moved the error by about 1% and
the reading favoured some switch sizes. The bench now reads the sample 50 ps after the cin-side switch is
off as well. On the old sizing this gives 0.49, 3.41 and 0.08% at tt, ss_cold and ff_hot, against 0.46,
3.30 and 0.05% before (track, schematic).

## Wider sampling switches shifted the quiet outputs

Every sampling switch and driver twice as wide moved the quiet-frame outputs to -16.9 mV (Vcor1) and -16.4
mV (Vcor2), and Vcor1 at lock fell from 98.5 to 76.5 mV (corr, tt, schematic). The channel charge of the
larger switches does not cancel between phases of different weight, because heavier phases move cin more.
Only the vb-side switches were widened, and only twice, which leaves -2.2 and -1.8 mV.

## Next phase starts before the sample is taken (open)

With phi4 running, the cross-correlator's phase 3 sample moves by 4.0% at ss_cold and 7.0% at tt against
phi3 clocked alone (a deck outside the benches, schematic, after the switch change above). The next
phase's gates pass VDD/2 8 to 35 ps before the previous vb-side gate falls through VDD/2, so cin moves
while the sampled phase's cin-side switch is still on. The whole-macro benches (ber, dt, ripple) run every
phase and so include it, but no bench measures it alone yet.

## Tracking sample read above the supply at ss_cold

track read the sample when gb3 fell through 1.1 V. At ss_cold VDD is 1.08 V, and the crossing was found
only on the buffer's overshoot. The sample is now read at half the supply, and the error is reported as
its size, so an overshoot can no longer pass by reading negative.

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

## Trim comparator fired on a moving bus

dt at tt and ff_hot failed with decisions that turn from late back to early with rising delay, within a
few mV of the threshold. comparator_trim fired at phir + 0.61 ns at tt and 0.43 ns at ff_hot. The sharing
switches alone settle Vcor2 within 0.5 mV by phir + 0.43 to 0.67 ns at ss_cold, so the moving part was
the trim DAC: it took its code in a window that opened at phir rise, and its NMOS drivers to Vref, with
about 0.1 V of overdrive at ss_cold, took 0.5 to 0.8 ns to settle. The DAC now takes its code from the
reset delay after phir falls, while the bus floats, and returns to rest at the end of the evaluation, so
the shared level is unchanged. Both comparators fire from a replica of the sharing switch and its driver.
settle gives 0.38, 0.14 and 0.26 mV at ss_cold, tt and ff_hot (schematic).

## Trim residual just over 2 mV

trim gave residuals of up to 2.6 mV (ff_hot sample 6). Holding cin at Vb in trim mode moved the Vcor2
offset by 0.6 to 2 mV against normal mode, and the DAC's binary bits were single instances with m = 16, 8,
4 and 2, which carry one mismatch draw for all their units, so the 16-to-15 step reached 3.8 mV (trim, tt
sample 2). The hold is gone, so trim mode adds only the half-LSB step, and the units are separate
instances, as they are drawn in the array. Residuals over 10 samples are -1.56 to 1.27 mV at the three
corners (trim, schematic).

## Comparator: stimulus read as 1.36 V

ngspice misread `{1 - stair}` inside a B-source expression and drove the bench input at 1.36 V. The
expression now sits in a `.param`.

## Comparator: offset read after the kickback

The offset staircase sampled the inputs after the kickback had started, so the +-1 mV frames never
flipped at tt. The input is now read at phir - 0.1 ns.

## Comparator: slow firing and regeneration at ss_cold

The fire delay first ended at phir + 1.44 ns at ss_cold. An inverter with a strong NMOS on each RC node
brought it to 0.94 ns, but regeneration still took 1.45 ns at 1.08 V and -20 C, so a 1 mV decision reached
the output at phir + 2.39 ns against the 2 ns capture. Five attempts are recorded (cmp, ss_cold): an input
pair of 6u/0.13u with an 8u tail (2.06 ns), 8u/0.13u with a 12u tail (2.03 ns), a wider latch (2.06 ns,
reverted), three integration MIMs in place of four (2.023 ns), and the replica fire delay (2.021 ns). The
firing cannot move earlier at ss_cold, where the bus is 0.38 mV from settled at the firing instant, and
regeneration from the 0.5 V common level takes 1.06 ns. It stays open at 2.02 ns.

## Comparator noise against speed

With bare integration nodes of about 5 fF the input noise estimate was 0.70 mV rms at tt. Four minimum
MIMs on each node brought it to 0.515 mV, still above 0.5 mV at tt and 0.636 mV at ff_hot, and more
capacitance would have slowed ss_cold. The input pair went from 3u/0.25u to 8u/0.13u with a 12u tail, and
the integration capacitors from four MIMs to three. The higher gm over current lowers the noise without
slowing the decision: 279, 361 and 441 uV at ss_cold, tt and ff_hot (cmp_noise, estimate from .noise).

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

## VGA: gain change stepped the idle stage 1 coupling node

With the input at rest at tt, a change from code 1 to 3 took vga_out 406 mV below its resting level of
0.417 V, and 3 to 1 took it 548 mV above. Neither had returned within 5 mV after 150 ns (gain_step). At low
gain the idle three quarters of stage 1 held yp at the filtered supply while a1 rests at 0 V, so joining yp
stepped Cp1b by about 1.1 V, and a1 then recovered through Ra and Cin. yp is now held at vss by an NMOS,
like yn. Every step now settles by the first sample after the change (4.87 ns) at tt, ss_cold and ff_hot,
within 2.2 mV. The idle PMOS now sees the filtered supply's ripple, which raised the supply gain at code 1
to 1.40 at tt and 1.60 at ff_hot (vga_ac).

## VGA gain spread at the crossed corners (open)

At the crossed corners vga_ac gives gains from 21.90 dB (ss_bcs) to 25.58 dB (ff_wcs) at code 3, and errors
up to 2.11 dB against 1 dB. Both stage outputs sit at VDD minus the PMOS Vsg, so at 1.08 V the NMOS drains
are at 0.22 to 0.28 V, near the triode edge. Stage 2 works close to open loop, with its gain set by gm over
output conductance and load (6.6 to 10.2 over the corners), so the constant-gm bias does not hold it, and
supply, process and rppd corner add at ss_bcs and ff_wcs. With the VGA on a fixed 1.2 V the same corners
span 1.7 dB. Two attempts are recorded: both stages' PMOS doubled for headroom (spread 3.7 to 2.65 dB, 1.00
GHz at ss_cold), and the same with stage 2 driven through a series rppd and its feedback lengthened (worst
error 1.58 dB, 0.90 GHz, 751 ohm input impedance). Neither was kept. A stage 2 supply regulated near its
minimum headroom is the next step.

## Comparator reference moved with the data bit

Both correlators returned their plate charge into the Vref that both comparators compared against. With
the cross-correlator and comparator_trim on vref, the trim comparator's reference at its firing instant
differed by 3.28 mV between 1-bit and 0-bit frames (vref_data, tt). refgen now has a second follower,
vrefx, on the same divider tap with its own OTA and decoupling, and it serves the cross-correlator and
comparator_trim. vref_data then gave 0.016, 0.014 and 0.114 mV at tt, ss_cold and ff_hot.

## vrefx step at ff_hot with 10 pF

With the same 10 pF as vref, vrefx moved by about 0.24 mV at ff_hot (vref_data deck with extra probes). The
cross bus sits 6.1 mV above vrefx after a 1 bit and 1.3 mV below after a 0 bit at the bench's delay there,
and that charge returns into vrefx. A 2 pF capacitor on the divider tap changed nothing. Raising the
decoupling to 20 pF halved the step, and the vrefx loop keeps 69 degrees at ff_hot (ota_loop).

## Reference step read from a drifting reference

The first vref_data took the plain difference of the 1-bit and 0-bit means and read 0.22 mV at tt. The
references were still settling from the operating point by about 0.25 mV a frame. Each frame is now taken
against the mean of its two neighbours, and tt reads 0.016 mV.

## Start-up bench blind to the start-up device

The first start-up bench took each node's final value at the first clock edge and gave 7.1 us at tt; it was
corrected to read 10 ns before the clocks start (3.15, 3.92 and 2.45 us). It still started from a ramp with
every node at 0 V, and the run without the start-up device Ms3 gave the same 3.14 us at tt as the full cell,
because the ramp's displacement current starts the constant-gm loop, whose gain at low current is the 4:1
width ratio of M2 to M1. Held at zero current at full VDD, the loop without Ms3 stayed off (nb at 27 mV after
10 us, refgen alone, tt). The bench now clamps the bias gates through the ramp and holds the final vref,
vrefx, vb and vbn to expected levels. It gives 2.95, 3.78 and 2.19 us, and without Ms3 it fails at tt and
ss_cold (startup). At ff_hot leakage starts the loop without Ms3.

## Divider levels against the start-up check

vref sat at 0.357 V at tt, 0.8% below 0.3 VDD, so Rlow went from 68 to 69 um (0.3607 V, ota_loop). vb is
0.1012 VDD, not the drawn 15.3/153.3, because of the rppd contact resistance.

## Benches read the outputs after the capture

ber, sim, dt and ripple read data and late at phir + 4 ns, while the patch's logic captures them at phir +
2 ns. With the first comparators the ss_cold decision took 2.39 ns, so dt passed there. Read at the capture,
the same sweep finds no decided step (dt, ss_cold, first-cut comparators), because every output is still
moving at phir + 2 ns. The benches now read at the capture and again at phir + 4 ns, and count an output
that is not a valid logic level at the capture, or changes side after it, as undecided. A first version
asked for 10% of a rail and stopped ripple at ss_cold on an output at 0.1085 V (10.05% of 1.08 V) on the
tail of its falling edge, 12.5 ps from the crossing. The thresholds are now the tester's 30% and 70% of VDD.
The first whole run after that stopped ripple at ss_cold again: with ripple on the supply, frames 5 ps on
either side of the crossing (about 1 mV at the comparator) were still moving at the capture, one of them
settling early and one late, and an undecided step was then allowed only between the last early and the
first late step. Such inputs lie at the comparator's own resolution in 2 ns (comparator_decision, 2.02 ns
for 1 mV at ss_cold). An undecided step now keeps the value it settles to and may lie within 5.6 ps of the
crossing, which is 1 mV at the least Vcor2 slope.

## Pattern run stopped at ss_cold, gain 0

With this round's comparators and references, ber at ss_cold and code 0 stopped at 507 ns with 'timestep
too small' on phi1, while the other five corner and gain runs passed. The same deck with reltol=1e-4 ran
through in 8.5 minutes, and with gmin=1e-15 and abstol=1e-11 in 4.2 minutes, both with 0 bit errors. The
pattern deck now uses the second set.

## Trim LSB window at both ends

The step is a capacitance ratio times a supply-proportional voltage, which sets a ratio of 1.22 between
ss_cold and ff_hot, and the samples spread by 3 to 5% within a corner, because the LSB rises with the
sample's offset before trim. Together they use about 1.30 of the window's 1.31. Four attempts are recorded
(trim, schematic): DAC units as separate instances at 1.145 um gave up to 3.437 mV at ff_hot; 1.135 um gave
2.59 mV at ss_cold sample 2 and up to 3.33 mV at ff_hot in the whole run on commit 0107114, after the wider
vb-side sampling switches had added junction capacitance to the bus; 1.14 um then gave 2.610 to 2.720 mV
at ss_cold and 3.120 to 3.350 mV at ff_hot over ten samples each (`signoff sim signoff/novcorr.toml trim
--corner ss_cold,ff_hot --samples 10`), inside the window with 0.4% to spare at ss_cold.

## Settle bench read the reset edge

The first settle runs read the settled level 20 ps before the reset gate crossed VDD/2. By then the gate's
overlap had already moved the bus by up to 23 mV. The level is now read 100 ps before that edge reaches
10%, in a run with the comparators held in precharge.

## Supply-ramp trim run too slow

The trim search from a supply ramp waits out 5 us of references settling, about 500 clocked frames of
crosscorr, comparator_trim and refgen with a 20 ps largest step, and one run at tt was stopped after 48
minutes, still in the wait. It is a bench of its own (trim_ramp) that CI leaves out. One whole run,
`signoff sim signoff/novcorr.toml trim_ramp --corner tt` on commit 0107114 (nominal, no mismatch sample),
took 59 minutes of wall time on a shared machine. The search from the ramp chose code 16, as the searches
from a 0 V bus and after off-lock pulses did, and the residual at that code is -0.89 mV (span 44.6 mV, LSB
2.878 mV, schematic). On the design of commit 2d9f4d4 (the differential DAC stepping at share, with its
half step), the same command took 106 minutes on a machine that a CI run shared: the search from the ramp
chose code 15, as the searches from 0 V buses and after off-lock pulses did, and the residual at code 15 is
0.98 mV (span 47.1 mV, local steps 3.010 and 3.044 mV, half step ratio 0.513, schematic).

## Trim DAC unit under the kit's least MIM area

The 1.14 um square DAC unit and the comparators' 1.14 um integration units are 1.2996 um2, under the
kit's MIM.f (1.30 um2), which the KLayout deck flagged on the first drawn core. They are now 1.14 x 1.15 um
(1.311 um2), 0.9% more capacitance a unit. The trim LSB rose by about as much: 3.37 mV at most against
3.4 mV in the clean-clone CI runs of commits f2a5f44 and df5df1b (trim, schematic), from 3.35 mV in the run before.

## Kit cell for the 0.15/1 um NMOS

The kit's Magic cell for a 0.15 um wide, 1 um long NMOS with its gate contact on one side draws Metal1
0.12 um from its diffusion contacts (M1.b), at both stripes. The weak pull-down of the reset delay became
0.3/2 um, the same W/L, which the cell draws clean.

## Kit device cells named by a hash that repeats

The kit's generator names each device cell by a short hash of its parameters, and two sizes (1 um with one
finger, 2 um with five) came out with the same name, so one size was drawn where the other was meant: LVS
found wrong device counts and shorts to the substrate. layout/core.tcl renames every generated cell to a
name of its own. The same generator leaves the last source/drain stripe unlabelled when the finger count is
even; the script finds the stripes from their Via1 columns instead.

## Template plates routed across the array

The first drawn core (a version never committed) wired each unit capacitor on its own tracks to the
switches, with every template's units spread over the array. Its extracted template plates carried 250 to
290 fF of coupling to each other and Vcor2 550 fF to ground (`signoff sim signoff/core.toml core --corner
tt`, extracted), and the core bench gave a Vcor1 of a third of the schematic's. Columns of units
on one plate and one TopMetal1 strap, one channel on each side of the array, trunks inside each net's span,
tracks shared by the rows above and below a channel, and spaced bus and plate tracks brought Vcor2 to about
100 fF and the plates to 10 to 60 fF of extracted capacitance (`signoff extract signoff/core.toml core` on
commit 034d299, summed from its netlist). The Vcor2 offset that remains is case L4 of the design review.

## Extracted core: bus, reset delay and latch

In the extracted core the Vcor buses float between frames to near 0 V, the first stage of the reset delay
(0.3/2 um against 2 um) cannot pull rdx through its wiring before phir falls, and the comparators' latch
(0.3 to 0.6 um) settles data past the capture. Fixes for all three were tried in a copy of the project
(a bus held at Vref until phir rises, a four times stronger delay stage, a latch twice as wide; commit
81201de) and taken out again: the held bus moved the Vcor2 offset that the trim DAC is centred for, so that
dt on the schematic of that commit chose codes 31 and 0 at ss_cold and ff_hot. Cases L1 to L3 and L7 of the design review
record what replaced them once case L4 had its circuit change (below).

## Extracted operating point

With a 1 Tohm shunt the extracted core's operating point failed to converge (gmin and source stepping both
failed, then NaN on every node), with and without its parasitic capacitors. The core bench uses 10 Gohm.
One extracted run had no resistors at all, because the GDS was being written again while signoff read it;
the layout work and the simulations of the drawn core then ran in separate copies of the project.

## Plate parasitics against a bus read against Vref (case L4)

Each template plate carries 10 to 60 fF of switch junctions and wiring to ground, charged at Vb (or at cin,
near Vb) while it samples. With one bus read against Vref, every plate that the bus takes at readout brings
that charge with it, whatever the template's sign, so the balanced templates did not cancel it: the
extracted core read Vcor2 35 mV below Vref halfway between late and early frames at tt, and Vcor1 at half
of the schematic's. Each correlator now has two buses, vcor and vcorn, and each unit's plates go one to
each at readout, through sharing switches of the same width (0.75 um a unit on both sides); the comparators
compare the two buses. Every bus then takes the same mix of a and b plates, and the plate charge moves both
buses alike. On the same layout the extracted offset went to -3 mV (`signoff sim signoff/core.toml core
--corner tt`, extracted, on the first differential version, never committed).

## A bus held at Vref kills the trim DAC

Holding both buses at Vref while phir is low (the reset as the inverse of phir) left them at Vref until the
sharing, but the trim DAC injects its code while phir is low, into the held bus, where Vref absorbs it.
The same mistake had moved the trim codes to 31 and 0 in the trial of commit 81201de. The DAC was then
moved to step with the sharing (window from phir), but its plates, sized to settle while the bus floats,
took 0.3 to 1.2 ns to step (db0 still at 0.45 V at the tt firing, extracted), after the comparators fired.
The bus reset is now a pulse after phir falls (0.5 to 1 ns, from rd falling through a 10 um rppd), and
comparator_trim opens the DAC window when that reset lets go (port busrst, from the cross-correlator's rst).

## Comparator end-of-evaluation timer at ss_cold

comparator_trim ended its evaluation and opened its DAC window from one RC timer (125 um of rppd with a
4.4 um MIM). On the extracted core at ss_cold the timer reached only 0.67 V during phir and did not empty
before the next frame, so done_n sat at 0.45 to 0.8 V: evaluation and window were both half on. With the
bus reset after phir falls the comparators need no end of evaluation (the latch holds the decision, and
the buses stay untouched until phir falls), so the timer was removed from both comparators.

## Reset delay slow at ss_cold

The reset pulse after phir falls ends when rd, discharging through RDEL into CDEL's charge, falls past the
skewed inverter of the 0.3/2 um NMOS. With 33 um of rppd it ended 4.8 ns after phir fell on the extracted
core at ss_cold, after the DAC window had opened; 10 um ends it 0.6 to 0.9 ns after.

## Comparator input pair wired unevenly

The drawn StrongARMs carried 3.2 to 4.1 fF more wiring on pb than on pa (12.4 against 15.6 fF, extracted),
and the channel router gives the net on the right of the row the longer track whichever way the row is
ordered. On the integration nodes that is about 12% of their capacitance, worth about 18 mV of input
offset: the extracted late comparator decided late for a +14 to +19 mV early input at code 16. The input
pair is drawn as two halves each, b a tail a b, and the core's NMOS row mirrored, which brings pa and pb to
within 0.7 fF and outa and outb to within 0.2 fF.

## A one-sided DAC on a differential bus

The trim DAC first stayed where it was, all on vcor. A charge on one bus alone moves both buses together
through the templates between them, and their difference by only a fraction: trim_lsb read 0.79 to 1.53 mV
and trim_span 12 to 24 mV (trim, tt, ten samples, schematic). The DAC is now differential: a set bit takes
its A plates on vcorn down to Vref, a clear bit its B plates on vcor. With a 1.5 x 1.5 um unit the LSB was
still 2.19 mV and the span 33.9 mV at ss_cold (trim, sample 1, schematic). At 1.68 um the LSB read 2.65 to
3.0 mV over the three corners (two samples each), lowest at ff_hot; the unit is now 1.72 x 1.72 um (4.8 fF),
to centre it in 2.6 to 3.4 mV. A first version stepped its plates up from Vref instead; every code then
lifted both buses by about 0.15 V, to near 0.5 V at ss_cold, where the PMOS input pair of comparator_trim
barely conducts, and dt at ss_cold found late outputs still moving at the capture.

## StrongARM widened too far

Widening the StrongARM (tail 16 um, cross pairs 3 and 2.5 um) for the extracted core raised the common rise
of both outputs during integration past the threshold of the inverters that read them, so the latch took a
wrong state first at ss_cold and late changed after the capture (dt, schematic). The core devices are back
at their sizes, and the reading inverters are 2.4 and 0.8 um (3 to 1) for a higher threshold.

## Reset switch kick on a lone bus

With the bus reset after phir falls, the reset switch opens on the bus alone, not on the bus and its
templates. The 24 um switch's channel charge then took both buses from Vref to about 0.04 V (corr, tt,
schematic); 6 um (4.5 um in the cross-correlator) still resets a bus within the pulse and leaves it near
Vref.

## A vector named like a node

In ngspice, `let vcor1 = v(vcor1) - v(vcor1n)` makes a vector that v(vcor1) then returns, so the corr
bench's reset residual read the difference minus Vref (358 mV) and the core bench's common level was half
a bus voltage. Both benches now take the node vectors before they name the differences.

## Trim DAC stepping onto floating buses (design review R19)

The differential DAC took its code when the bus reset let go, onto buses that then floated alone until the
sharing. A deck of crosscorr, comparator_trim and refgen with the input at rest (nominal, tt, commit cccd476)
put vcor at -0.27 V at code 0 and vcorn at -0.24 V at code 31. Even at code 16 both buses sat near -0.02 V,
from a reset level of about 0.29 V. The step from code 15 to 16 was 0.24 mV. The floating bus is about 225 fF
against 2.3 pF once the templates join it, so a step taken before the sharing is about ten times larger on
the bus than on Vcor2. The plates now step while the buses are shared (see the entries below).

## A complementary DAC on vrefx

A DAC whose bits move one bus up and the other down keeps the common level and halves the excursion of
each bus, but it would still have reached about 0.01 V while floating. Stepped at the sharing between vss
and vrefx (4.8 fF units, the same LSB), it drew about 107 fC a frame out of vrefx, whose buffer can take
charge but not give it: vrefx sagged by 40 mV, and the steps ran from 2.3 to 3.3 mV (dac, tt, a trial
netlist). It was dropped. The DAC steps from vdd down to vrefx, which vrefx can absorb.

## Trim LSB without the clamped buses

Once no bus went below ground, the 1.72 um units gave a step of 3.52 mV at tt, 3.17 mV at ss_cold and
3.87 mV at ff_hot (a trial deck, reltol 1e-5, read with the comparator held): the old DAC had lost part of
its charge into the clamped buses. The corner ratio is the supply ratio, 1.22, against the window's 1.31,
so the unit must put the step close to 2.65 and 3.3 mV at the two ends. Two of the kit's least MIMs
(1.62 um square) gave 3.49 mV at ff_hot in the same reading, and the unit went to 1.57 um. That reading
was 3 to 5% high (see the entry on held readings below): read with the comparator deciding, 1.57 um gave
2.52 to 2.66 mV at ss_cold and 3.12 to 3.23 mV at ff_hot (dac). The unit is 1.61 x 1.60 um, 1.97 least
MIM areas, the area of a 1.605 um square on the drawn array's 10 nm grid: see design review R10. A 1.605 um
square unit broke the array's column plates in the layout (LVS).

## Plates stepping before the sharing switches conduct

With share taken from rb, beside rp, the plates fell about 25 ps before sh crossed VDD/2 at tt, and at
ss_cold, where the sharing switches turn on at a higher share of a lower supply, a floating bus fell to
0.047 V (dac, ss_cold). Taking share from rpb, beside sh, made the plates late everywhere: the bus
difference at the firing instant was still 2.9 to 9.2 mV from settled, and the steps ran from 0.4 to 5.5
mV. About 2.6 kohm of rppd between share and the NANDs' pull-down gates delays only the step, by an RC
that is longest at ss_cold and shortest at ff_hot: floors 0.23 to 0.35 V, the bus difference at the firing
instant within 0.1 mV of settled (dac, a trial netlist, comparator held). 4.2 kohm widened the steps to
2.58 to 3.38 mV. A first version put the RC on the pull-up gates too, and the NAND then fought itself
through the slow edge, which made the plates later (0.32 mV from settled at ff_hot). With the wider gate
chains of the entry on the carries below, the RC is 1.6 kohm.

## Bus readings at reltol 1e-4

Read at one instant in successive frames at the same code, Vcor2 - Vcor2n scattered by up to 0.15 mV at
reltol 1e-4, half of the margin that the LSB window leaves, and by 0.03 mV at 3e-5 (a trial deck of 15
frames, tt). vntol 1e-7 did not help. chgtol 1e-16 and trtol 1 did as well as 3e-5 for 1.4 to 1.6 times the
run time. The dac bench runs at 3e-5, about 1.3 times as long as at 1e-4. The trim bench read its
buses at 3e-5 too until its readings moved into the tester that searches, which runs at 1e-4: at 3e-5 that
tester took 333 s a sample against 249 s (tt sample 2, `signoff sim`), some 2,300 s of a CI run, so the trim
bench's local steps (trim_lsb, pending) and half step carry up to 0.15 mV of this scatter.

## Templates carrying the previous frame (design review R22)

Read as comparator_trim sees it, Vcor2 - Vcor2n at the firing instant moved by 7.9 to 9.6 mV with the
previous bit (vref_data, every corner), and Vcor1 - Vcor1n by 12 to 14 mV. After the readout every
template capacitor still held the bus difference, and the next frame's sampling dumped it into cin, which
both correlators sample. Decks outside the benches (tt) narrowed it down: fed from a 150 ohm source in
place of the VGA the step was 8.2 mV, with the comparators held 8.0 mV, and with cin held by a 10 ohm
source 0.22 mV. Each comparator now joins its two inputs once it has decided, which empties the templates
between the two buses before phir falls: 0.113 mV at tt (vref_data, trial netlist).

## Bus readings with the comparator held

The trim bench first read the bus difference with comparator_trim held in precharge, to keep its kickback
out. Held, the comparator never decides and never joins its inputs, so 3 to 5% of each frame's bus
difference reached the next frame: a reading at code 14 taken after one at code 0 came out 1.2 mV low,
and trim mode read after code 31 came out 1.6 mV high, a half step ratio of -0.04 (trim, tt). In a sweep
of one code a frame the same memory raised every step by 3 to 5% and lowered the first. Both benches now
let the comparator decide in every frame. The step from the last frame decided late to the first decided
early then came out 0.25 mV low, read as fire rises or as sense2 falls, while the step after it was whole:
the frame after a turned decision carries 0.25 mV of it. That is the comparator's own hysteresis, which
the trim search meets, and no part of the DAC. The benches read as sense2 falls, one stage before fire, to
keep the kickback out, with 0.1 V in series with the comparator's input, beyond the span, so that it
decides alike in every reading.

## Equalizing switch too weak at ss_cold

The first switch that joins the comparator inputs was 4 um. At ss_cold the data comparator decides at
about 1.8 ns, and 4 um left about 1% of the 97 mV on the 1.4 pF of auto template when phir fell: 0.93 mV
of the previous bit on Vcor2 (vref_data, ss_cold). 12 um with a 1 um NAND gave 0.17 mV there, and 16 um no
better.

## Trim DAC steps at the carries into bits 3 and 4 (open)

With the comparator held to one decision the steps at tt lay within 1.1% of each other, but at ss_cold
the carries into bits 3 and 4 (7 to 8, 15 to 16, 23 to 24) read about 3.5% below the others (dac, 1.57 um
units), and at the crossed corners 2.34 mV at ss_bcs and 2.40 mV at ff_low_hot (make crossed). At the
firing instant at ss_bcs bit 2's plates were still 10 to 20 mV from vrefx and bits 3 and 4 within 3 mV
(a diagnostic deck): bit 2's gate chain, at 0.4 um, rose 23 ps after bit 4's, because its fixed
parasitics weigh more. Three attempts are recorded (dac at tt, ss_cold, ff_hot, ss_bcs and ff_low_hot):

- Gate chains of 0.3 um a unit with 1 kohm: every corner worse, 2.48 to 3.32 mV at the locked corners.
- Chains of 0.15 um a unit and 0.6 um at least, with 1.6 kohm: 2.98 to 3.06 mV at tt, 2.61 to 2.77 mV at
  ss_cold and 3.26 to 3.38 mV at ff_hot, but still 2.37 mV at ss_bcs and 2.44 mV at ff_low_hot, where
  bits 0 to 2 now settle first. Kept.
- The same chains with a least-size transmission gate in place of the rppd, so that the delay follows
  the MOS corner: the plates then stepped far too late, 1.4 to 14.5 mV at ss_cold. Not kept.

Every bit's plates would have to settle to a few mV by the firing instant, which asks for wider drivers on
every bit. Listed in signoff/pending.

## Trim DAC stepping early at ss_bcs (open)

At ss_bcs (slow MOS at 1.08 V and -20 C with low rppd and MIM values) a floating bus fell to 0.001 V before
the sharing switches conducted (dac, chains of the second attempt above). The delay that holds the step
back is an rppd RC, which is short there, while the switches turn on as late as at ss_cold. A delay that
follows the MOS corner (the transmission gate above) made the plates too late at every corner. Listed in
signoff/pending.

## Comparator: edge kick on the outputs (design review R17)

One femtofarad from eval_n to outa alone, a bench capacitor, moved the data comparator's offset by -45.5,
-23.7 and -69.7 mV at tt, ss_cold and ff_hot (cmp, offset_kick_mv): the falling eval_n lands on the
outputs as the latch starts to regenerate. outa and outb are now held by their reset devices (1 um, gate
clamp, two inverters after eval_n) for 50 to 120 ps after the tail turns on, and the offset moves by
-6.9, -3.4 and -12.8 mV. With the reset devices at 0.3 um the dip under the held clamp cut the kick only
2 to 3 times. About 13 mV remains at ff_hot, where the 1 fF adds about 7% to outa once the clamp lets go;
no clamp delay from 50 to 68 ps or width from 0.6 to 2 um changed that by more than 2 mV. A longer clamp
(270 to 470 ps at ss_cold) cut the integration gain from 14 to 5 or 6 and slowed the decision by 180 to
390 ps.

## Comparator: fire chain and its wiring (design review R18)

With 15 fF on every node of the fire chain, a 1 mV decision at ss_cold took 2.37 ns (a deck outside the
benches). The chain now senses rep in three stages (rep, sense1, sense2, fire), each sized for about
15 fF of wiring, which brings that case to 2.05 ns and the bench decision to 1.85 ns. A balanced or
NMOS-heavy fire inverter fired 47 to 120 ps later at ss_cold, where Vtn + |Vtp| is close to VDD, so the
first stage keeps its strong PMOS. A wider input pair (12 um) and tail (16 um) gained 22 ps at ss_cold for
50% more kickback and was not kept. The 1.5 ns aim at ss_cold is not reached: the replica cannot fire
earlier there without firing earlier at ff_hot, and the latch regenerates from about 0.5 V with both
devices in weak inversion.

## Trim LSB at the major carry with mismatch (open)

The whole run on a clean clone of commit 0506dd9 read trim_lsb of 2.602 to 3.454 mV over the 60 local
steps of the ten samples at three corners, 4 of them above 3.4 mV, all at ff_hot (3.454 mV at sample 4),
and that of commit 2d9f4d4, with the wider vb divider below, 2.596 to 3.481 mV, 6 above the window at
ff_hot and one below at ss_cold (sample 6), while the dac bench, without mismatch, gives 3.24 to 3.36 mV at ff_hot and 2.61 to 2.77 mV at ss_cold.
The step is the unit's capacitance over the bus's times 0.7 VDD, so the supply alone spreads it by 1.22
between ss_cold and ff_hot, and the window's 3.4/2.6 = 1.31 leaves 7% for everything else. Near code 16
the local step turns bit 4's 32 units against bits 0 to 3's 30: with the kit's MIM matching (1% over the
square root of the area in um2, 0.62% for one 1.61 x 1.60 um unit) the step, two units' worth, has a sigma
of sqrt(62) x 0.62% / 2 = 2.4%, and two sigma at both ends of the supply range take 9.8%, more than the 7%
left, before any systematic spread between codes (3.5% at ss_cold at the carries into bits 3 and 4, see
below). Attempts on the unit are recorded above and below: 1.72 um (3.87 mV at ff_hot), 1.57 um (2.52 mV at
ss_cold, dac) and 1.61 x 1.60 um, kept, which misses at ff_hot with mismatch. A larger share of the bus
on the DAC with a smaller reference step (the sigma goes as one over the square root of the switched area),
or unary upper bits (a carry then switches a few units, not 62), is a redesign of the DAC and of the bus
capacitance; listed in signoff/pending.

## vb lifted by the plates with the clocks running

The whole run on a clean clone of commit 0506dd9 read vb_clocked of 11.86% at ss_cold against 10%: the
auto-correlator's plates push 5 to 6 uA into vb, and the 2 um rppd divider, about 60 uA and a source
resistance of about 2.3 kohm, rose by 13.0 mV (startup, ss_cold). The divider is now 3 um wide at the same
lengths, the same ratio at about 90 uA (36 uW more at tt): 7.93% at ss_cold (`signoff sim
signoff/novcorr.toml startup --corner ss_cold`, schematic).

## Fine sweep that missed its own bracket

In the whole run on a clean clone of commit 2d9f4d4, dt and ripple at ss_cold stopped with "decision is
late over the whole sweep": the 0 bit's crossing lay about 1.5 ps before the early end of the coarse
bracket, and the fine sweep, which spanned that bracket exactly (+-20 ps around its midpoint), read its
first delay 0.31 mV later on Vcor2 than the coarse sweep had (-0.16 against -0.47 mV), because there it
followed another frame, and decided it late. The fine sweep now reaches one fine step beyond each end of
the coarse bracket (+-25 ps), 1 mV at the least slope: dt at ss_cold then gives a crossing of -6.5 ps and a
slope of 0.201 mV/ps (`signoff sim signoff/novcorr.toml dt --corner ss_cold`, schematic).

## Start-up fault read as a missing level

In the same run the planted fault that removes refgen's start-up device was not caught: with the bias loop
dead, vref averaged -24 mV over the clocked frames at tt, the bench took any level at or below 0 V for a
measurement that had failed, printed an error, and the run gave no figure at all, so the startup row could
not go from pass to fail. A level not measured is now marked -100 V, and a dead reference is a level that
fails its rows.

## Hand-drawn comparators in the channel-routed core

The StrongARM was drawn by hand in mirror symmetry (cross-quad input pair, mirrored latch, resets and
output inverters, its own rails; 55.2 x 113.9 um), and the trim DAC as a mirrored block (107.3 x 90.8 um),
each DRC-clean and LVS-matched on its own, to replace the comparators' rows of the present core script.
Placed as blocks in that script, with its channel router joining their pads, they did not help, and the
core was drawn as before until the floorplan of the next entry:
- The data comparator as the block (LVS clean): the core bench's decisions stayed right at tt and ff_hot
  and wrong at ss_cold, Vcor1 fell from 96.1 to 92.6 mV, and the Vcor2 offset before trim moved from 1.0
  to 3.7 mV at tt with comparator_trim unchanged (`signoff run signoff/core.toml`, extracted).
- Both StrongARMs as blocks (LVS clean): late read 0 in late and early frames at every corner, with a
  Vcor2 offset before trim of 19.1 mV at tt. The firing instants did not move (46.25 against 46.23 ns),
  so the comparator is not the cause: the router's bus wiring alone moves the Vcor2 offset by tens of
  millivolts (make wiring on that drawing: phi6 couples 3.25 fF to vcor2 and 0.18 fF to vcor2n, the
  template plates up to 5.5 fF more to one bus than the other).
- With the trim DAC block as well, Magic's ext2spice ran for over 10 minutes on the core's coupling
  capacitors without ending (4 s without them), and the flattened core held ThickGateOx and nBuLay shapes
  and 58 thick-oxide PMOS and 12 varactors. The block drew its transistors at its own frame's origin
  instead of its place in the core, on top of the auto-correlator's drivers; it alone, drawn at the
  origin, had extracted cleanly. Placed right, the core with both StrongARMs and the trim
  DAC as blocks is LVS clean and its decisions are right at tt and ff_hot and wrong at ss_cold, as
  before, but the Vcor2 offset before trim reads 17.7, 18.1 and 17.7 mV at tt, ss_cold and ff_hot. At tt
  (the core bench's deck with the DAC plates probed) the plates start to step at 46.0 ns and settle by
  46.5 ns, while comparator_trim fires at 46.25 ns with bit 4's plate at about 0.45 V of its way from
  VDD to 0.36 V: the Vcor2 difference reads 2 mV there and -15.9 mV once settled. The block's fire chain
  no longer carries the channel wiring that used to delay it, and the share2 net that starts the DAC
  still does, so the floorplan must keep share2 short or load the replica with the same wiring.
Drawing the StrongARM also showed that sa_n and sb_n cannot carry equal loads in the schematic: sa_n
drives MPLNA (3 um), MNLNA (2 um) and a detector pair, 7 um of gate in all, and sb_n drives MPLQA (4 um),
MNLQA (4 um) and its pair, 10 um.

## Floorplan of the core (open)

layout/core.tcl now draws the core from its floorplan: the cross-correlator (with Cc at its end) and the
auto-correlator as blocks abutting at cin, the trim DAC and comparator_trim's StrongARM over the
cross-correlator, the data comparator over the auto-correlator, and the wiring between the blocks drawn net
by net in three channels. The blocks were made smaller for it: the StrongARM 25.9 x 57.5 um (MIM units over
the devices, shared channels, 0.52 um track pitch), the trim DAC 73.0 x 41.0 um (tracks shared by nets
whose spans do not overlap, arrays over the driver rows). The core is 267.5 x 217.7 um (0.058 mm2, against
0.121 mm2 before and the aim of 0.04 mm2). What was found on the way:
- The first StrongARM drawing's coupling figures summed only the capacitance inside the device cells, so
  every mirror pair read 0.000 fF. Summed over the whole extracted block, the largest mirror differences
  are 0.095 fF (inp/inm), 0.076 fF (pa/pb), 0.098 fF (outa/outb) and 0.161 fF (sa_n/sb_n, the latch's
  unequal devices), and eval_n carries 21 fF of wiring (block alone, hand-run Magic extraction).
- Each block labelled its port nets with the core's names. In the flattened core two pieces with one
  label are one net to LVS, so an open between them went unseen: the planted fault that leaves
  comparator_trim's phirc track off its strap passed LVS. The blocks now leave their port nets to the
  core's own labels (PORT_LABELS), and the fault fails LVS.
- comparator_trim's StrongARM was first placed for the first drawing's pad positions, and with the smaller
  drawing its vdd pad stood over the trim DAC's vcor2n pad: LVS reported vdd shorted to vcor2n. The block is
  now placed from its pads, read from a first drawing in a scratch cell.

## Trim search from the operating point

To save CI time the trim bench's samples 2 to 10 searched from the operating point, without the six frames
of off-lock pulses that came before every search until then. In the whole run on a clean clone of commit
7972e04, tt sample 4 chose code 13 with a residual of -2.02 mV against 2 mV, where code 12 lies about 1 mV
the other side: the search starts as the clocks start, and the references take 80 to 130 ns to recover
from it (startup), so its first decisions read moving references. Every sample again searches after
the off-lock pulses, and only the search from 0 V buses stays in the first sample alone.

## CI over its time aim (open)

The whole run on a clean clone of commit 7ff2ba9 took 73 minutes on 8 cores against the 45 minutes that
the trim DAC's round set (and the 30 minutes that the project aims at), with 28,870 bench seconds. Three
rounds of cuts:
- Simulator options on the trim deck (crosscorr, comparator_trim and refgen, a run profiled before this
  round): KLU, trap against gear, trtol and maxstep changed the time by under 15%; device evaluation
  (PSP103 through OSDI) is 86% of it.
- On the same deck at tt, 12 frames: reltol 1e-3 ran 2.3 times faster and 3e-4 1.6 times, but the bus
  difference at the firing instant then moved by up to 0.35 and 0.64 mV from frame to frame, against
  0.09 mV at 1e-4; trtol 20, 50 and 150 cut the time points by 26, 46 and 60% and moved the reading by up
  to 0.16, 0.31 and 1.4 mV from that at 1e-4. Clock edges drawn without breakpoints (raised-cosine sources in place of
  PULSE) gave the same number of time points (10,632 against 10,708): the step is set by the circuit's
  own edges, about 870 time points a frame.
- Fewer frames: the trim bench searches from 0 V buses in the first sample only and reads the buses in
  the tester that searched (43 frames a sample before, about 30 now); gain_step runs 10 frames after the change (17 before); ripple sweeps +-15 ps around the quiet
  crossing (+-25 ps before); start-up averages the clocked references over frames 20 to 27 (32 to 39
  before); the two configurations run side by side, and the project rows that bring in the longer
  benches come first, since signoff starts the runs in the order of the rows.
The whole run on a clean clone of commit 7972e04 then took 62.5 minutes with 26,263 bench seconds. Decks
that no change touched ran longer than in the run of 7ff2ba9 (dac 2,219 s against 1,655, cmp 884 against
664, settle 1,091 against 840, vref_data 872 against 638), 30 to 37% more, so the machine itself was
slower; at the earlier pace the bench work is about 19,900 s. With the off-lock pulses back in every trim
sample, the run of commit 6c9740f took 73 minutes with 31,340 bench seconds (trim 11,943 s), and the same
untouched decks ran 31 to 53% longer than in the run of 7ff2ba9 (dac 2,395 s, cmp 1,000, settle 1,102,
vref_data 974, ber 4,900 against 3,240); at the earlier pace that is about 21,600 s. What is left is mostly what the
specification fixes: 30 trim runs over ten mismatch samples, 7 runs of the 64-bit pattern through the
whole macro, and the delay sweeps of dt and ripple.

# novcorr

novcorr is a receive macro for the 100 Mb/s impulse radio of a wearable medical patch, on IHP SG13G2 at
1.2 V (1.08 to 1.32 V, -20 to 85 C). It takes 4 ns Gaussian first-derivative BPSK pulses from the patch's
LNA and returns a data bit and an early/late bit every 10 ns frame. The pulse is amplified by a current-reuse
VGA and correlated in the charge domain against two templates of MIM capacitors sampled at 2 GS/s. Correlation
is charge addition, and a negative weight is a capacitor whose plates are swapped at readout, so the
correlators draw no static current. There is no on-chip logic. The clocks, the timing loop and the trim
procedure are outside the macro.

```
rf_in ─Cin─ VGA stage 1 ── VGA stage 2 ─Cc─┬─ autocorr  C11 C12 C13 -C13 -C12 -C11     ═ Vcor1, Vcor1n ═ comparator ────── data
100 ohm     0/12 dB         6/12 dB        │
            (gain1)         (gain0)        └─ crosscorr C21 C22 -C23 -C24 -C23 C22 C21 ═ Vcor2, Vcor2n ═ comparator_trim ─ late
                                                                                               (differential 5-bit DAC, trim4..0, trim_en)
refgen: Vref and Vrefx = 0.3 VDD (two buffers on one divider tap), Vb = 0.1 VDD, constant-gm bias vbn for the VGA
phi1..phi7, phir: sampling and readout phases, buffered in each cell
```

The timing decision is late XNOR data, formed by the patch's logic (1 = late).

Each correlator reads out onto two buses, Vcor and Vcorn: at readout each unit capacitor has one plate on
each, so a positive weight puts its sampled plate on Vcor and a negative weight on Vcorn, and the comparator
decides on their difference. Both buses take the same mix of plates, so the charge that the plates' switch
junctions and wiring carry from sampling (at Vb) moves both alike (case L4 of the design review). Once a
comparator has decided, it joins its two inputs through a 12 um switch, which empties the templates between
the buses before phir falls, so no charge of one frame reaches cin in the next (case R22). The buses are then
reset to Vref (the auto-correlator) and Vrefx (the cross-correlator) by a pulse after phir falls.

comparator_trim's DAC is differential. Each bit has units on both Vcor2 buses, resting on VDD. While the
cross-correlator shares (its output share), a set bit takes its units on Vcor2n down to Vrefx and a clear bit
those on Vcor2, so Vcor2 rises with the code by one LSB a code. The plates step as the sharing switches
conduct (share reaches the plates' drivers through 1.6 kohm of rppd), so no plate steps onto a bus that
floats alone (case R19), and they return to VDD when phir falls. Trim mode joins the
plate of one unit on Vcor2 (held on VDD) with that of one on Vcor2n (held on Vrefx) while the buses float:
a step of half an LSB, made of the same units and span, that moves neither bus's common level (case R20).

## Readout

Each comparator fires from a replica of the sharing switch and its driver (a 1.5 um switch with about 2 kohm
of rppd in series), so the firing follows the switch over process, supply and temperature. The replica is
sensed in three stages (rep, sense1, sense2) before the fire buffer, each sized for about 15 fF of wiring,
and the outputs are held by their reset devices for 50 to 120 ps after the tail turns on, so that the edge
of eval_n lands on clamped outputs (cases R17 and R18). The times below
are after phir rises, from the settle bench of the CI run named under Results (schematic, 100 ps off-lock pulses at A =
160 mV at the correlator input).

| Event | ss_cold | tt | ff_hot |
|---|---|---|---|
| sharing switches on (sh at VDD/2) | 0.40 ns | 0.23 ns | 0.16 ns |
| Vcor2 within 0.5 mV of its settled value | 0.68 to 0.71 ns | 0.38 to 0.39 ns | 0.26 to 0.27 ns |
| both comparators fire | 0.85 ns | 0.48 ns | 0.32 ns |
| late captured in the latch (90%) | 1.45 to 1.53 ns | 0.86 ns | 0.58 ns |
| capture by the patch's logic | 2.0 ns | 2.0 ns | 2.0 ns |
| phir falls | 4.5 ns | 4.5 ns | 4.5 ns |
| bus reset starts (rst at 10%) | 4.78 ns | 4.66 ns | 4.61 ns |

The buses are reset by a pulse after phir falls (0.5 to 1 ns) and float from then until the next sharing.
The trim DAC's plates rest on VDD through that time and step at the sharing; trim mode's half step is
taken when the reset lets go, while the buses float. The benches read
data and late at the capture (phir + 2 ns) and again at phir + 4 ns. An output that is not a valid logic
level at the capture (beyond 30% or 70% of VDD), or crosses VDD/2 after it, counts as an error in ber and
sim. In dt and ripple it keeps the value it settles to and is allowed only within 5.6 ps of the crossing,
which is 1 mV at the least Vcor2 slope of 0.18 mV/ps.

## Results

The figures below come from one `.ci/run` on a clean clone of commit 6c9740f with an empty HOME (73 minutes
on 8 cores, against the aim of 45; SIGNOFF OPEN for both configurations, every failing row in
`signoff/pending`). The Netlist column says what each figure was simulated on: the schematic (xschem
netlists with the kit's models, estimated wire loads at the top level) or the extracted layout. The
whole-macro benches of `signoff/novcorr.toml` simulate the core from its schematic (see Layout); the core's
own row in `signoff/core.toml` simulates its extracted layout. A figure that misses its limit is listed in
`signoff/pending` with its reason. Where a row gives one figure a corner it is the worst over the codes or
polarities; rows over mismatch samples give the least and greatest over the ten samples.

Rows of the specification (the locked limits):

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| function_tt (sim) | 0 bit errors | 0 | | | schematic | met |
| bit_errors (ber, gain 0 and 3) | 0 bit errors | 0, 0 | 0, 0 | 0, 0 | schematic | open: met on the schematic; on the extracted core, where the specification binds it, fails at ss_cold (data after the capture) |
| decision_window (dt) | +-125 ps | 8.0 ps | -6.5 ps | 6.4 ps | schematic | open: met on the schematic (stretch +-62.5 ps met); on the extracted core, where the specification binds it, fails at ss_cold (data and late after the capture) |
| trim_residual (trim, 10 samples) | +-2 mV | -1.27 to 1.45 mV | -1.22 to 0.80 mV | -1.62 to 1.52 mV | schematic | met |
| trim_span (trim, 10 samples) | 40 mV or more | 46.6 to 47.6 mV | 42.0 to 43.1 mV | 51.2 to 52.1 mV | schematic | met |
| vga_bandwidth (vga_ac, 24 dB) | 1.2 GHz or more | 1.30 GHz | 1.11 GHz | 1.47 GHz | schematic | open |
| vga_gain_error (vga_ac, all codes) | 1 dB at most | 0.48 dB | 0.57 dB | 0.89 dB | schematic | met |
| vga_peaking (vga_ac, all codes) | 1 dB at most | 0.06 dB | 0.12 dB | 0.02 dB | schematic | met |
| ripple_shift (ripple) | 62.5 ps at most | 7.9 ps | 7.9 ps | 10.6 ps | schematic | open: met on the schematic (stretch 31 ps met); on the extracted core, where the specification binds it, fails at ss_cold (data and late after the capture) |
| power (sim) | 4.4 mW at most | 3.64 mW | | | schematic | met |
| buffer_phase_margin (ota_loop, both buffers) | 60 deg or more | 71.0 deg | 71.7 deg | 69.6 deg | schematic | met |
| startup (startup: VDD ramped from 0 V over 1 us with the clocks held and the bias loop at zero current until the top, time from VDD at 90%; a faster ramp takes longer) | 5 us at most | 2.94 us | 3.78 us | 2.19 us | schematic | met |
| model_slope (model) | 15% at most | not built | | | | open |

The project's own rows, from the design review and the plan's budgets:

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| tracking_error (track) | 1% at most | 0.26% | 2.52% | 0.05% | schematic | open |
| vga_supply_gain (vga_ac, all codes) | 1.8 at most | 1.40 | 1.27 | 1.60 | schematic | met |
| vga_input_impedance (vga_ac, all codes) | 1 kohm or more | 1.56 kohm | 1.64 kohm | 1.46 kohm | schematic | met |
| trim_lsb (trim, local steps into and out of the chosen code, 10 samples) | 2.6 to 3.4 mV | 2.878 to 3.230 mV | 2.613 to 2.993 mV | 3.171 to 3.470 mV | schematic | open (4 of 60 outside) |
| trim_half_step (trim, half step over the local step, 10 samples) | 0.4 to 0.6 | 0.47 to 0.55 | 0.45 to 0.56 | 0.45 to 0.56 | schematic | met |
| trim_step (dac, every local step, no mismatch) | 2.6 to 3.4 mV | 2.986 to 3.068 mV | 2.613 to 2.786 mV | 3.258 to 3.358 mV | schematic | met |
| bus_floor (dac, each Vcor2 bus while it floats) | 0.1 V or more | 0.206 V | 0.146 V | 0.227 V | schematic | met |
| vcor2_slope (dt) | 0.18 mV/ps or more | 0.231 | 0.201 | 0.236 | schematic | met |
| comparator_noise (cmp_noise, .noise estimate) | 500 uV at most | 361 uV | 273 uV | 432 uV | schematic | met |
| comparator_decision (cmp) | 2 ns at most | 0.95 ns | 1.90 ns | 0.62 ns | schematic | met |
| bus_settle (settle) | 0.5 mV at most | 0.010 mV | 0.035 mV | 0.006 mV | schematic | met |
| reference_data_step (vref_data, Vcor2 - Vcor2n after the opposite bit) | 0.3 mV at most | 0.071 mV | 0.236 mV | 0.063 mV | schematic | met |
| vref_clocked (startup, clocked frames) | +-1% | 0.11% | 0.13% | 0.06% | schematic | met |
| vrefx_clocked (startup, clocked frames) | +-1% | 0.37% | 0.42% | 0.32% | schematic | met |
| vb_clocked (startup, clocked frames) | -1 to +10% | 5.9% | 7.9% | 5.0% | schematic | met |
| gain_step (gain_step) | 50 ns at most | 4.88 ns | 4.88 ns | 4.87 ns | schematic | met |
| core_decisions (core, signoff/core.toml) | 1 (all four decisions right) | 1 | 0 | 1 | extracted | open |

bit_errors, decision_window and ripple_shift hold on the schematic but fail on the extracted core, where the
specification binds them, at ss_cold and at slow transistors with 1.08 V and 85 C, because data and late do
not reach a valid level by the capture (signoff/pending). The planted fault that removes the start-up device
of refgen fails the startup row, and the planted layout fault fails LVS of the core (the faults checks of the
same run). trim_lsb misses at ff_hot with mismatch: the supply spreads the step by 1.22 of the window's 1.31,
and the kit's MIM matching spreads the local step at the carry into bit 4 by 2.4% (sigma), more than is left
(failure notes, 'Trim LSB at the major carry with mismatch'). The trim search from a supply ramp (trim_ramp,
`signoff sim signoff/novcorr.toml trim_ramp --corner tt` on commit 2d9f4d4, 106 minutes) chose code 15, as the
searches from 0 V buses and after off-lock pulses did, with a residual of 0.98 mV. At tt the VGA draws 2.88 mW
(vga_ac), the refgen 0.35 mW (ota_loop; the plan's budget for refgen and bias is 0.3 mW, and the wider vb
divider added about 36 uW) and the data comparator 49 uW (cmp), printed by the same CI run (schematic). One
femtofarad from eval_n to outa alone moves the data comparator's offset by -6.7, -3.3 and -12.6 mV at tt,
ss_cold and ff_hot (cmp, offset_kick_mv). The VGA noise figure is 4.2 dB at 24 dB and 14.4 dB at 6 dB
(vga_noise under `signoff sim`, an estimate from .noise, tt, schematic), from an earlier round's run that was
not repeated in this one. The corr, vga_noise and trim_ramp benches carry no row, so `signoff run` leaves them
out and they are run with `signoff sim`. The crossed corners are recorded in `doc/crossed_corners.md`, whose
last section is this design's run.

The run takes 73 minutes against the aim of 45 (30 in the specification), with 31,340 bench seconds, of
which the trim bench's 30 runs (ten samples at three corners, about 30 frames each of crosscorr,
comparator_trim and refgen at reltol 1e-4) take 11,943 s. The decks that did not change ran 31 to 53%
longer than in the run of commit 7ff2ba9, on the same 8 cores (failure notes, 'CI over its time aim').
`.ci/run` prints each bench's time.

## Layout

The core (both correlators and both comparators, `spice/core.spice`) is drawn by `layout/core.tcl` (`make
layout`) from its floorplan and signed off alone in `signoff/core.toml`: DRC (the kit's KLayout deck), LVS
and extraction pass, and the planted layout fault (comparator_trim's phirc track left off its strap,
`tests/faults/phirc_strap.patch`) fails LVS. Bottom to top, the bottom edge facing the patch's logic:

- a channel with the phases, phir, vdd and vss of both correlators;
- the cross-correlator, with Cc at its right end, and the auto-correlator, abutting at cin
  (`layout/correlator.tcl`): each template's units in its own columns of a unit array inside a ring of
  dummy units, its switch slice under its columns and its phase driver under the slice;
- a channel with the buses, the references, share2, rst2 and the trim bits;
- the trim DAC over the cross-correlator (`layout/trimdac.tcl`, its A and B sides mirrored about the
  comparator's centre line) and the data comparator over the auto-correlator;
- a channel with the Vcor2 buses, which rise past the trim DAC from the cross-correlator;
- comparator_trim's StrongARM over the trim DAC, its inputs over the DAC's bus pads.

Both StrongARMs are one block (`layout/strongarm.tcl`) drawn by hand in mirror symmetry about its centre
line: the input pair as a cross-quad, the integration capacitors, latch, resets, output inverters and
decided detector in mirror pairs, the MIM capacitors over the devices. Each block is placed by its own proc
and the wiring between the blocks is drawn net by net; the script reads no netlist for placement, and LVS
checks it against the schematic. `make wiring` reads the extracted core and prints the wiring of cin, the
sharing gates, the comparators' fire nets and the buses, and each comparator's largest mirror difference.

![core layout](doc/core_layout.png)

`doc/core_layout.png` is written by `make layout-png` (`layout/png.py`, KLayout) from the built GDS. The
core is 267.5 x 217.7 um, 5.76e4 um2 (core.area_um2 of the CI run named under Results), against 1.21e5
um2 for the row-and-channel drawing it replaced; cin carries 117 fF of wiring and each sharing gate 52 fF
(make wiring on that run's extracted core).

The whole-macro benches of `signoff/novcorr.toml` simulate the core from its schematic (`core_extracted` in
`signoff/pending`). The core bench (known lock, late and early frames, trim code 16, bench `core` of
`signoff/core.toml`) side by side: schematic from `signoff sim signoff/core.toml core --corner
tt,ss_cold,ff_hot --schematic` on commit 2d9f4d4 (the core's schematic has not changed since), extracted from
the CI run named under Results. The Vcor figures are the difference of each correlator's two buses:

| Figure | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|
| Vcor1, locked 1 bit | 103.6 mV | 98.5 mV | 102.5 mV | 98.0 mV | 102.4 mV | 97.7 mV |
| Vcor2 slope | 0.205 mV/ps | 0.187 mV/ps | 0.205 mV/ps | 0.189 mV/ps | 0.200 mV/ps | 0.184 mV/ps |
| Vcor2 offset at code 16 | -1.1 mV | 12.3 mV | 3.7 mV | 13.1 mV | -3.4 mV | 16.5 mV |
| Vcor2 buses' common level when comparator_trim fires | 0.148 V | 0.234 V | 0.098 V | 0.187 V | 0.208 V | 0.294 V |
| decisions right at the capture (data of a 1 and a 0 bit, late of a late and an early frame) | 4 of 4 | 4 of 4 | 4 of 4 | 1 of 4 | 4 of 4 | 4 of 4 |

What the extracted core still misses: at ss_cold data and late come after the capture, and at slow transistors
with 1.08 V and 85 C the whole macro's data is not yet a valid level at the capture. The trim DAC's plates are
still stepping when comparator_trim fires (at tt they settle by 46.5 ns, and the comparator fires at 46.25
ns), which is the Vcor2 offset above. The whole-macro benches trim before they read late; the core bench does
not.

## Set-up

The project needs the IHP SG13G2 kit under `PDK_ROOT` and the tools listed below.

```
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
make netlist
```

`.ci/run` does the same from a clean clone, runs the tests and `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`.

## Make targets

| Target | What it does |
|---|---|
| `make netlist` | netlists the six leaf cells from `xschem/` into `build/netlist/` |
| `make sim CORNER=tt GAIN=3` | 64-bit PRBS7 pattern through the whole macro, prints bit errors and power |
| `make sweep-dt CORNER=ss_cold` | trim search, then the early/late decision against input delay |
| `make trim CORNER=ff_hot SEED=4` | production trim on one corner and mismatch sample, prints code and offsets |
| `make layout` | draws the core with Magic into `build/layout/core.gds` (from `build/netlist/core.spice`) |
| `make layout-png` | writes `doc/core_layout.png` from the built GDS |
| `make wiring` | wiring capacitance of the extracted core's critical nets in fF, and each comparator's largest difference between mirrored couplings (from signoff's `build/signoff/core/netlists/core.spice`, or `WIRING_NETLIST=file`) |
| `make crossed` | each block's shortest bench at the crossed corners of `corners/crossed.toml`, one table (not in CI) |
| `make test` | tests of the project's own measurement code and trim procedure |

Corners are tt, ss_cold and ff_hot, gain codes 0 to 3 and seeds 1 or more. Anything else is refused with a
non-zero exit. `make model` and `make datasheet` are not written yet (see `signoff/pending`).

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: `signoff run signoff/novcorr.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice | every bench |
| xschem | netlists the leaf cells |
| magic | draws the core (`layout/core.tcl`), with the kit's magicrc |
| KLayout Python module (`$PYTHON_EXE`) | adds EXTBlock over the rppd resistors to the GDS, writes the layout picture |
| tclsh, make | benches, trim procedure, tests, targets |

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: vga, refgen, autocorr, crosscorr, comparator, comparator_trim |
| `spice/novcorr.spice` | top level with estimated wire loads |
| `spice/core.spice` | the core: both correlators and both comparators, the drawn cell |
| `layout/` | the core's Magic script, the EXTBlock step and the picture writer |
| `benches/` | ngspice decks and Tcl command benches |
| `tcl/` | trim procedure and its ngspice tester, frame decks, measurement code |
| `tests/` | tests of `tcl/`, run by `make test`; inputs in `tests/cases/` |
| `signoff/` | sign-off configurations (`novcorr.toml` for the macro, `core.toml` for the drawn core), the locked limits and the list of open items |
| `corners/` | the crossed corners, a configuration that includes the sign-off one |
| `tests/faults/` | planted faults, patches that `signoff run` applies to a copy |
| `doc/` | design review findings, design failures and the crossed-corner record |

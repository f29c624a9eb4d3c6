# Crossed corners

The locked corners pair slow transistors with cold and low supply, and fast transistors with hot and high
supply. We also run each block's shortest bench at the corners that those pairs leave out:

| Corner | MOS | VDD | Temperature | rppd, MIM, HBT |
|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ff_cold | ff | 1.32 V | -20 C | bcs |
| ff_low_hot | ff | 1.08 V | 85 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |
| ss_bcs | ss | 1.08 V | -20 C | bcs |

The corners are defined in `corners/crossed.toml`, which includes the sign-off configuration, so the benches
and rows are the same as in CI. `make crossed` runs vga_ac, ota_loop, startup, track, cmp and ber at the five
corners and prints a table a column a corner, followed by signoff's own row table. It is not part of CI.
Every figure below is from the schematic; the drawn core's miss at ss_hot is given in words.

## First cut

Run on the first landed circuits (commit 24673c4, before this round's fixes) by
`signoff sim corners/crossed.toml vga_ac ota_loop startup track cmp --corner ss_hot,ff_cold,ff_low_hot,ff_wcs,ss_bcs --samples 0`.
ber was not part of this run.

| Row | ss_hot | ff_cold | ff_low_hot | ff_wcs | ss_bcs |
|---|---|---|---|---|---|
| buffer_phase_margin (deg) | 80.88 | 84.41 | 80.32 | 82.55 | 82.51 |
| comparator_decision (ns) | 2.126 | 0.8844 | 1.209 | 1.023 | 2.148 |
| startup (us) | 3.837 | 2.472 | 2.493 | 3.522 | 2.732 |
| tracking_error (%) | 3.712 | 0.538 | 1.208 | 1.293 | 1.965 |
| vga_bandwidth gain=3 (GHz) | 1.034 | 1.508 | 1.327 | 1.18 | 1.302 |
| vga_gain_error gain=0 (dB) | 1.525 | 1.275 | 0.9945 | 1.635 | 1.931 |
| vga_gain_error gain=1 (dB) | 1.701 | 1.477 | 1.095 | 1.757 | 1.99 |
| vga_gain_error gain=2 (dB) | 1.558 | 1.101 | 1.132 | 1.514 | 2.011 |
| vga_gain_error gain=3 (dB) | 1.763 | 1.239 | 1.287 | 1.577 | 2.105 |
| vga_input_impedance gain=0 (ohm) | 5170 | 4322 | 4379 | 5124 | 4338 |
| vga_input_impedance gain=1 (ohm) | 4721 | 3954 | 4023 | 4620 | 3998 |
| vga_input_impedance gain=2 (ohm) | 2034 | 1793 | 1809 | 1994 | 1809 |
| vga_input_impedance gain=3 (ohm) | 1659 | 1463 | 1490 | 1592 | 1495 |
| vga_peaking gain=0 (dB) | 0.04779 | 0.001157 | 0.004223 | 0.007103 | 0.007958 |
| vga_peaking gain=1 (dB) | 0.2167 | 0.03496 | 0.07076 | 0.1172 | 0.08283 |
| vga_peaking gain=2 (dB) | 0.03843 | 0.00697 | 0.00075 | 0.00221 | 0.00294 |
| vga_peaking gain=3 (dB) | 0.1906 | 0.0156 | 0.04878 | 0.09187 | 0.05933 |
| vga_supply_gain gain=0 (V/V) | 0.6623 | 0.6274 | 0.6421 | 0.6866 | 0.6287 |
| vga_supply_gain gain=1 (V/V) | 0.9961 | 0.9801 | 0.9693 | 1.066 | 0.9491 |
| vga_supply_gain gain=2 (V/V) | 0.6979 | 0.7884 | 0.7143 | 0.7884 | 0.673 |

What failed:

- VGA gain error is 1.0 to 2.1 dB at every crossed corner and code, against 1 dB. The gain runs from 21.9 dB
  (ss_bcs, code 3) to 25.6 dB (ff_wcs). At the locked corners the process and temperature shifts of gain cancel
  (0.83 dB worst), and crossing them exposes both.
- VGA bandwidth is 1.03 GHz at ss_hot and 1.18 GHz at ff_wcs, against 1.2 GHz (already pending at ss_cold).
- Tracking error is 3.7% at ss_hot, 2.0% at ss_bcs and 1.2 to 1.3% at ff_low_hot and ff_wcs (already pending).
- The comparator decides in 2.13 ns at ss_hot and 2.15 ns at ss_bcs, against 2 ns.

The reference buffer (80 to 84 degrees of phase margin) and start-up (2.5 to 3.8 us) hold at every crossed corner.

## After this round's fixes

Run by `make crossed CROSSED_JOBS=2` on commit 0107114 (the comparators firing from a replica of the sharing
switch, the second reference buffer, the VGA's idle stage 1 held at the input's level and the wider vb-side
sampling switches). It took 40 minutes of wall time while a whole `signoff run` shared the machine.

| Row | ss_hot | ff_cold | ff_low_hot | ff_wcs | ss_bcs |
|---|---|---|---|---|---|
| bit_errors gain=0 (bits) | 0 | 0 | 0 | 0 | 0 |
| bit_errors gain=3 (bits) | 0 | 0 | 0 | 0 | 0 |
| buffer_phase_margin (deg) | 69.03 | 72.33 | 68.51 | 70.2 | 70.85 |
| comparator_decision (ns) | 1.757 | 0.6149 | 0.9442 | 0.662 | 1.942 |
| startup (us) | 3.637 | 2.272 | 2.215 | 3.325 | 2.539 |
| tracking_error (%) | 3.004 | 0.06334 | 0.3208 | 0.3217 | 1.106 |
| vga_bandwidth gain=3 (GHz) | 1.057 | 1.538 | 1.356 | 1.206 | 1.332 |
| vga_gain_error gain=0 (dB) | 1.417 | 1.301 | 0.9402 | 1.677 | 1.833 |
| vga_gain_error gain=1 (dB) | 1.534 | 1.53 | 1.004 | 1.831 | 1.837 |
| vga_gain_error gain=2 (dB) | 1.53 | 1.113 | 1.116 | 1.531 | 1.993 |
| vga_gain_error gain=3 (dB) | 1.724 | 1.254 | 1.265 | 1.6 | 2.079 |
| vga_input_impedance gain=0 (ohm) | 5165 | 4319 | 4377 | 5127 | 4331 |
| vga_input_impedance gain=1 (ohm) | 4709 | 3950 | 4019 | 4621 | 3986 |
| vga_input_impedance gain=2 (ohm) | 2033 | 1791 | 1808 | 1992 | 1808 |
| vga_input_impedance gain=3 (ohm) | 1660 | 1463 | 1490 | 1592 | 1496 |
| vga_peaking gain=0 (dB) | 0.01559 | 0.02756 | 0.002118 | 0.000416 | 0.000343 |
| vga_peaking gain=1 (dB) | 0.139 | 0.00424 | 0.0257 | 0.0611 | 0.03314 |
| vga_peaking gain=2 (dB) | 0.0255 | 0.01179 | 4e-05 | 0.00029 | 0.00079 |
| vga_peaking gain=3 (dB) | 0.1647 | 0.0125 | 0.04055 | 0.07994 | 0.04915 |
| vga_supply_gain gain=0 (V/V) | 0.698 | 0.8301 | 0.7376 | 0.7967 | 0.6916 |
| vga_supply_gain gain=1 (V/V) | 1.189 | 1.693 | 1.385 | 1.483 | 1.285 |
| vga_supply_gain gain=2 (V/V) | 0.6987 | 0.7889 | 0.7151 | 0.789 | 0.6738 |
| vga_supply_gain gain=3 (V/V) | 1.167 | 1.568 | 1.305 | 1.432 | 1.216 |

What still fails, each listed in `signoff/pending`:

- VGA gain error, 0.94 to 2.08 dB (vga_crossed_gain). Both VGA stage outputs sit at VDD less the PMOS
  source-gate voltage, so at 1.08 V the NMOS drains are near the triode edge, and stage 2's gain is set by gm
  over output conductance rather than by its feedback resistor. Two recorded attempts are in
  `doc/failures.md`.
- VGA bandwidth, 1.06 GHz at ss_hot (the same load on cin that holds ss_cold to 1.11 GHz).
- Tracking error, 3.0% at ss_hot and 1.1% at ss_bcs (tracking_error, open at ss_cold too).

The comparator now decides in 1.94 ns at ss_bcs and 1.76 ns at ss_hot, and with the core's schematic the
pattern runs with no bit error at every crossed corner and both gains.

## After the trim DAC, input switch and comparator changes

The first table's rows come from `make crossed` on commit 336e577 (the trim DAC that steps while the buses
are shared, the comparators that join their inputs after the decision, the clamp and three-stage fire
detection), which took 38 minutes of wall time while a trim search from a supply ramp shared the machine.
`make crossed` now runs dac too. The dac rows (trim_step and bus_floor) come from
`signoff sim corners/crossed.toml dac --corner ss_hot,ff_cold,ff_low_hot,ff_wcs,ss_bcs --samples 0` on
commit 058b3dd, after the DAC's gate chains were widened. A cell with two values is the least and the
greatest of a figure that the bench prints more than once a run.

| Row | ss_hot | ff_cold | ff_low_hot | ff_wcs | ss_bcs |
|---|---|---|---|---|---|
| bit_errors gain=0 (bits) | 0 | 0 | 0 | 0 | 0 |
| bit_errors gain=3 (bits) | 0 | 0 | 0 | 0 | 0 |
| buffer_phase_margin (deg) | 69.23 | 72.6 | 68.78 | 70.42 | 71.11 |
| bus_floor (V) | 0.1082..0.1825 | 0.3007..0.3222 | 0.1508..0.2502 | 0.3256..0.3389 | 0.0008827..0.0831 |
| comparator_decision (ns) | 1.608 | 0.6139 | 0.877 | 0.6637 | 1.75 |
| startup (us) | 3.633 | 2.273 | 2.213 | 3.325 | 2.538 |
| tracking_error (%) | 3.047 | 0.08632 | 0.3392 | 0.3508 | 1.117 |
| trim_step (mV) | 2.599..2.799 | 3.267..3.359 | 2.441..2.814 | 3.286..3.373 | 2.366..2.788 |
| vb_clocked (%) | 10.79 | 9.423 | 8.369 | 10.33 | 10.94 |
| vga_bandwidth gain=3 (GHz) | 1.055 | 1.536 | 1.354 | 1.204 | 1.33 |
| vga_gain_error gain=0 (dB) | 1.421 | 1.297 | 0.9441 | 1.674 | 1.837 |
| vga_gain_error gain=1 (dB) | 1.538 | 1.526 | 1.008 | 1.828 | 1.841 |
| vga_gain_error gain=2 (dB) | 1.534 | 1.11 | 1.12 | 1.527 | 1.997 |
| vga_gain_error gain=3 (dB) | 1.728 | 1.25 | 1.269 | 1.597 | 2.084 |
| vga_input_impedance gain=0 (ohm) | 5165 | 4318 | 4377 | 5126 | 4331 |
| vga_input_impedance gain=1 (ohm) | 4708 | 3950 | 4018 | 4620 | 3986 |
| vga_input_impedance gain=2 (ohm) | 2033 | 1791 | 1808 | 1991 | 1808 |
| vga_input_impedance gain=3 (ohm) | 1660 | 1463 | 1490 | 1592 | 1495 |
| vga_peaking gain=0 (dB) | 0.01583 | 0.02739 | 0.002065 | 0.000395 | 0.000313 |
| vga_peaking gain=1 (dB) | 0.1399 | 0.00432 | 0.02599 | 0.06153 | 0.03352 |
| vga_peaking gain=2 (dB) | 0.02579 | 0.01169 | 4e-05 | 0.00031 | 0.00082 |
| vga_peaking gain=3 (dB) | 0.1657 | 0.01265 | 0.04095 | 0.08046 | 0.0496 |
| vga_supply_gain gain=0 (V/V) | 0.6978 | 0.8298 | 0.7373 | 0.7965 | 0.6913 |
| vga_supply_gain gain=1 (V/V) | 1.188 | 1.693 | 1.384 | 1.483 | 1.284 |
| vga_supply_gain gain=2 (V/V) | 0.6985 | 0.7886 | 0.7148 | 0.7888 | 0.6735 |
| vga_supply_gain gain=3 (V/V) | 1.166 | 1.567 | 1.304 | 1.431 | 1.215 |
| vref_clocked (%) | 0.08707 | 0.145 | 0.1151 | -0.01035 | 0.2252 |
| vrefx_clocked (%) | 0.4254 | 0.3521 | 0.4174 | 0.3267 | 0.4381 |

What fails, each listed in `signoff/pending`:

- VGA gain error, 0.94 to 2.08 dB, bandwidth 1.06 GHz at ss_hot and tracking error 3.0% at ss_hot and
  1.1% at ss_bcs, as before (vga_crossed_gain, vga_bandwidth, tracking_error).
- Trim DAC steps at the carries into bits 3 and 4: 2.37 mV at ss_bcs, 2.44 mV at ff_low_hot and 2.60 mV at
  ss_hot, against 2.6 mV (trim_crossed). Bit 2's plates settle last, 2% short of vrefx at the firing
  instant at ss_bcs.
- A floating Vcor2 bus at 0.001 V at ss_bcs, against 0.1 V (trim_crossed): the RC that holds the DAC's
  step back until the sharing switches conduct is short with bcs passives, while the switches turn on as
  late as at ss_cold.
- vb with the clocks running, 10.8% and 10.9% above its design level at ss_hot and ss_bcs, against the
  10% of the row vb_clocked. The clean-clone CI run of commit 0506dd9 then read 11.9% at ss_cold too.
  vb's divider is now 3 um wide in place of 2 um (the same ratio at about 90 uA), and `signoff sim
  corners/crossed.toml startup --corner ss_hot,ss_bcs --samples 0` read 6.9% at ss_hot and 7.4% at
  ss_bcs (schematic); the other crossed corners were not run again.

- The drawn core misses the capture at ss_hot: with the extracted core in place of its schematic, the
  whole macro's data is not a valid level at phir + 2 ns, so bits of the pattern are wrong at the capture
  (bit_errors_extracted, decision_window_extracted and ripple_shift_extracted, as at ss_cold).

With the core's schematic the pattern runs with no bit error at every crossed corner and both gains, the
comparator decides in 1.75 ns at ss_bcs, the reference buffers keep 68.8 degrees or more, and vref and vrefx
stay within 0.44% of 0.3 VDD with the clocks running.

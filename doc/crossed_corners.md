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
Every figure below is from the schematic.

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

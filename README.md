# novcorr

novcorr is a receive macro for the 100 Mb/s impulse radio of a wearable medical patch, on IHP SG13G2 at
1.2 V (1.08 to 1.32 V, -20 to 85 C). It takes 4 ns Gaussian first-derivative BPSK pulses from the patch's
LNA and returns a data bit and an early/late bit every 10 ns frame. The pulse is amplified by a current-reuse
VGA and correlated in the charge domain against two templates of MIM capacitors sampled at 2 GS/s. Correlation
is charge addition, and a negative weight is a capacitor whose plates are swapped at readout, so the
correlators draw no static current. There is no on-chip logic. The clocks, the timing loop and the trim
procedure are outside the macro.

```
rf_in ─Cin─ VGA stage 1 ── VGA stage 2 ─Cc─┬─ autocorr  C11 C12 C13 -C13 -C12 -C11     ─ Vcor1 ─ comparator ────────── data
100 ohm     0/12 dB         6/12 dB        │
            (gain1)         (gain0)        └─ crosscorr C21 C22 -C23 -C24 -C23 C22 C21 ─ Vcor2 ─ comparator_trim ───── late
                                                                                                 (5-bit DAC, trim4..0, trim_en)
refgen: Vref = 0.3 VDD (buffered), Vb = 0.1 VDD, constant-gm bias vbn for the VGA
phi1..phi7, phir: sampling and readout phases, buffered in each cell
```

The timing decision is late XNOR data, formed by the patch's logic (1 = late).

## Results

All figures are from the schematic (xschem netlists with the kit's models, estimated wire loads at the top
level), from the benches of `signoff/novcorr.toml`. Nothing is drawn or extracted yet. A figure that misses its
limit is listed in `signoff/pending` with its reason.

RESULTS_TABLE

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
| `make test` | tests of the project's own measurement code and trim procedure |

Corners are tt, ss_cold and ff_hot, gain codes 0 to 3 and seeds 1 or more. Anything else is refused with a
non-zero exit. `make model`, `make layout` and `make datasheet` are not written yet (see `signoff/pending`).

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: `signoff run signoff/novcorr.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice | every bench |
| xschem | netlists the leaf cells |
| tclsh, make | benches, trim procedure, tests, targets |

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: vga, refgen, autocorr, crosscorr, comparator, comparator_trim |
| `spice/novcorr.spice` | top level with estimated wire loads |
| `benches/` | ngspice decks and Tcl command benches |
| `tcl/` | trim procedure and its ngspice tester, frame decks, measurement code |
| `tests/` | tests of `tcl/`, run by `make test`; inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review findings and design failures |

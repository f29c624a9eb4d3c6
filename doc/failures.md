# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Whole-macro frames at 30 s each

The first run of the 64-bit pattern took about 30 s of CPU a frame, ten times the frame budget.
ngspice caps its internal step at the print step when no maximum step is given, so `tran 5p` forced
2,000 time points a frame on about 330 PSP transistors.
The frame benches now give the maximum step (100 ps) and the print step separately, use the default
reltol and gear of order 2. A smoke run of four frames on the correlators and comparators took about 5 s a frame.

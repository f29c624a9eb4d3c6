Design review
=============

The plan was reviewed before design work against the requirements alone, with
cases worked by hand against the kit's model files and nothing simulated. A
second reading of the plan added cases S1 to S4. Every finding below changed
the plan, and the last column names the bench or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The pulse had its negative lobe first against positive C11 to C13, so a
       1 bit gave a negative Vcor1 and the timing decision pointed away from
       lock for both polarities.
     - blocking
     - A 1 bit has its positive lobe first. data is 1 when Vcor1 > Vref, late
       is 1 when Vcor2 < Vref, and the timing decision is late XNOR data. The
       VGA does not invert at any code. The lock point is the largest
       abs(Vcor1 - Vref).
     - dt sweeps both polarities and fails when the decision turns from late
       to early with rising delay (crossing finder tests). sim counts frames
       where the sign of Vcor1 - Vref disagrees with the bit.
   * - R2
     - A self-biased current-reuse stage has about 50 mV of total overdrive
       at ss_cold, so its current and gain swing widely over corners.
     - blocking
     - NMOS gate biased from the constant-gm reference, input AC-coupled to
       both gates, PMOS held by the rppd feedback.
     - vga_ac at every corner (bandwidth, gain error, peaking), stage
       currents in vga_ac.
   * - R3
     - Sampling at Vref + A leaves the NMOS switch below threshold at ss_cold.
     - blocking
     - Input and sampling reference plates at Vb, about 0.1 VDD. Switches
       sized at their worst node at ss_cold.
     - track (tracking error at the top of the swing, project row of 1%),
       ber and dt at ss_cold.
   * - R4
     - Template capacitors kept their charge into the next frame, moving the
       crossing by about 45 ps between repeated and alternating bits.
     - serious
     - From phir + 3 ns until phir falls both Vcor buses and every template
       plate are tied to Vref.
     - dt with every delay seen by both polarities, each after the opposite
       bit; ber with PRBS7.
   * - R5
     - A whole-macro start-up run of 600 frames would take most of CI's time.
     - serious
     - Start-up with the clocks held and only the bias networks moving, then
       20 clocked frames. Frame budgets per bench.
     - startup bench; .ci/run prints each bench's time.
   * - R6
     - The first trim decision could read a stale Vcor2 from power-up and
       pick the wrong MSB.
     - serious
     - The reset of R4, and the trim procedure waits two frames after
       trim_en and after each code change. LSB held to 2.6 to 3.4 mV.
     - trim bench: every sample searches after off-lock pulses, and the
       first mismatch sample at each corner also from a 0 V bus; the
       procedure's tests against a comparator model that remembers its last
       input.
   * - R7
     - Supply ripple reaches Vcor2 through the shunt-feedback PMOS at twice
       the planned level.
     - serious
     - VGA supply gain at 100 MHz of 1.8 at most, stage 1 on an rppd-MIM
       filtered supply.
     - vga_ac supply_gain (project row), ripple.
   * - R8
     - The Vcor2 slope left out the trim DAC, the bus, the sharing loss at Cc
       and the VGA roll-off, so a model built on the ideal sum reads 19% high.
     - serious
     - Slope budget of 0.18 mV/ps. The model divides by the measured Vcor
       node capacitance and the per-phase division at Cc.
     - dt prints the slope (project row vcor2_slope); model_slope once the
       model exists.
   * - R9
     - A shunt-feedback input of about 100 ohm halves the signal from the
       100 ohm source.
     - serious
     - Gain defined from the source EMF behind 100 ohm. Input impedance of
       1 kohm or more at every code.
     - vga_ac zin_ohm (project row) and gain_error_db.
   * - R10
     - A half-LSB capacitor below the smallest MIM leaves the search up to
       2.35 mV off at ff_hot.
     - serious
     - DAC units of two minimum MIMs or more, supply-proportional span,
       half LSB by half the span on one unit, LSB of 3.4 mV at most.
     - trim lsb_mv at every corner and sample (project row trim_lsb),
       trim_residual.
   * - S1
     - A ripple search limited to +-40 ps reports about 40 ps for any larger
       shift, so an 80 ps shift would pass.
     - blocking
     - Each ripple search sweeps +-25 ps around that polarity's crossing
       without ripple in 5 ps steps. When the decision is the same at both
       ends it widens to a +-100 ps search, and it fails when the decision
       is the same at both ends of that.
     - ripple bench; crossing finder tests (a decision that never changes is
       an error).
   * - S2
     - Four ripple phases can show only 71% of the worst shift, because the
       shift goes as D cos(phase - phase0).
     - serious
     - The peak is computed from the signed shifts at 0 and 90 degrees as
       their root sum of squares, and one run at the computed worst phase
       confirms it. The larger of the two is reported.
     - ripple bench; ripple_peak tests.
   * - S3
     - Four separately drawn cells pass DRC and LVS while the wiring between
       them, for example Vcor2 swapped with Vref or a phase line beside
       Vcor2, is only ever simulated from the hand-written top level.
     - serious
     - The drawn core is one cell holding the four cells and their wiring.
       DRC, LVS and extraction run on it, and ber, dt and ripple use its
       extracted netlist.
     - not built yet: the layout is listed in signoff/pending with this rule.
   * - S4
     - The trim search could start 20 ns after power-up while the references
       may take up to 5 us to settle.
     - serious
     - The trim procedure waits at least 5 us after power-up and keeps the
       two-frame wait after trim_en and each code change.
     - the procedure's tests (wait rules). The one trim case from a supply
       ramp (`tclsh benches/trim.tcl ramp`) has not finished a run yet and is
       listed in signoff/pending.

The first landed circuit was reviewed in turn, by reading its netlists and
benches and running short decks at one corner each. Cases R11 to R16 came
from that reading.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - comparator_trim fired at phir + 0.61 ns at tt and 0.43 ns at ff_hot,
       so the early/late decision turned back within a few mV and dt and
       ripple stopped. The reading found the trim DAC's plates to be the
       slow part: they switched at phir rise and took 0.5 to 0.8 ns at
       ss_cold, while the sharing switches alone settle Vcor2 within 0.5 mV
       by phir + 0.43 to 0.67 ns.
     - blocking
     - The DAC takes its code while the bus floats between frames. Both
       comparators fire from a replica of the sharing switch (its driver
       stages, one switch finger and template MIMs), so the firing follows
       the switch over corners. A wider, short input pair and tail speed
       regeneration (1.06 ns at ss_cold, was 1.45 ns).
     - settle (project row bus_settle, 0.5 mV at most, every corner); dt and
       ripple at every corner; comparator_decision (cmp). The readout
       sequence with each event's time is in the README.
   * - R12
     - The benches read data and late at phir + 4 ns, while the patch's
       logic captures them at phir + 2 ns, so a decision ending in between
       (2.39 ns at ss_cold) passed bit_errors and dt.
     - serious
     - ber, sim, dt and ripple read both outputs at the capture and again at
       phir + 4 ns. An output that is not a valid logic level at the capture
       (beyond 30% or 70% of VDD), or crosses VDD/2 after it, is undecided.
       It is an error in ber and sim. In dt and ripple it keeps the value it
       settles to and may lie only within 5.6 ps of the crossing, which is
       1 mV at the least Vcor2 slope of 0.18 mV/ps, the input that
       comparator_decision holds to 2 ns.
     - ber and sim (bit_errors counts undecided frames), dt and ripple;
       crossing finder and frame reader tests; comparator_decision row.
   * - R13
     - With the input at rest, a step from code 1 to 3 took vga_out 406 mV
       below rest and 3 to 1 took it 548 mV above, neither back within 5 mV
       after 150 ns, because the idle part of stage 1 held yp at the filtered
       supply while a1 rests at 0 V.
     - serious
     - At low gain yp is held at vss, the input's DC level, like yn, so the
       join and hold switches meet the same level and the order of their
       edges moves nothing. Stage 2's pass gate already has the output's DC
       level on both sides.
     - gain_step (project row, 50 ns at most, every corner): 4.87 ns at tt,
       ss_cold and ff_hot.
   * - R14
     - The template plates returned their charge into the Vref that both
       comparators compare against, so the reference at the firing instant
       moved by 2.6 to 3.4 mV between 1-bit and 0-bit frames.
     - serious
     - refgen has a second follower, vrefx, on the same tap with its own OTA
       and 20 pF. The cross-correlator and comparator_trim use vrefx, and the
       auto-correlator and the data comparator stay on vref. Vcor2 follows
       its own plates' return node, so that node and the trim comparator's
       reference are one. Since the differential readout (case L4)
       the plates return no charge to Vref or Vrefx at all: these are the
       buses' reset level and the trim DAC's low level.
     - vref_data (project row reference_data_step, 0.3 mV at most, every
       corner), which since case R22 reads what the comparators compare;
       ota_loop holds both loops to 60 degrees.
   * - R15
     - Holding cin at Vb in trim mode moved the Vcor2 offset by 0.6 to 2 mV
       against normal operation, and the DAC's binary bits were single
       instances with m = 16, 8, 4 and 2, one mismatch draw a bit, so the
       16-to-15 step reached 3.8 mV in one sample.
     - serious
     - The hold is removed, so trim mode adds only the half-LSB step. The
       DAC units are separate instances, as they are drawn.
     - trim (trim_residual, trim_span and trim_lsb over 10 samples at every
       corner); trim_ramp (a search from a supply ramp, outside CI: code 15
       and a residual of 0.98 mV at tt on commit 2d9f4d4, the code that the
       searches from 0 V buses and after off-lock pulses chose).
   * - R16
     - The start-up bench's ramp started the bias loop with or without its
       start-up device and never checked final levels.
     - serious
     - startup clamps the bias loop at zero current through the ramp and
       releases it at full VDD, then holds vref and vrefx to 0.3 VDD, vb to
       0.1012 VDD (1%) and vbn to 0.57 to 0.77 V.
     - startup row, and the planted fault that removes the start-up device,
       which fails the row at tt and ss_cold. Since this round the bench
       also holds the levels at the end of its clocked frames: vref and
       vrefx within 1% and vb within -1 to +10% (rows vref_clocked,
       vrefx_clocked, vb_clocked). vb's divider went from 2 to 3 um when
       the clean-clone CI run of commit 0506dd9 read vb 11.9% high at
       ss_cold (7.9% after, startup at ss_cold).
   * - R3 again
     - Driven through the VGA's own output (186 ohm at 1 GHz at ss_cold),
       the phase 3 templates leave a dip on cin that does not recover within
       the phase: 3.4% tracking error at ss_cold.
     - serious
     - vb-side switches and their drivers twice as wide (2.50%). Open: the
       remaining levers are the VGA output impedance and the load on cin.
     - track drives the correlators through the VGA and reads the sample
       after both switches open; listed in signoff/pending.
   * - Phase overlap
     - With phi4 running, the cross-correlator's phase 3 sample moves by 4.0%
       at ss_cold and 7.0% at tt against phi3 alone, because the next phase's
       gates pass VDD/2 8 to 35 ps before the previous vb-side gate falls.
     - serious
     - Open: each phase must start after the previous phase's cin-side
       switch opens, which shortens the tracking window.
     - no bench yet; listed in signoff/pending. ber, dt and ripple run every
       phase and include it.

The drawn core was then extracted (`signoff extract signoff/core.toml core`,
capacitance only) and its own bench (core: known lock, late and early frames,
trim code 16) run on the schematic and on the extracted netlist of the same
cell. Cases L1 to L8 came from comparing the two, from the extracted
capacitances (sums over the netlist of `signoff extract signoff/core.toml
core`) and from waveforms of the extracted core bench. The whole-macro
benches still simulate the core from its schematic, because the extracted
core does not yet decide in time at ss_cold (L3) or without an offset beyond
the fixed code (L6).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Between frames the Vcor buses floated from the end of phir to the
       next sharing and fell to near 0 V on the extracted core, and holding
       them at Vref instead (tried on commit 81201de) left the trim DAC,
       which injects while phir is low, nothing to inject into: dt chose
       codes 31 and 0.
     - blocking
     - The bus reset is a pulse after phir falls (0.5 to 1 ns), and
       comparator_trim opens its DAC window when that pulse lets go (port
       busrst, the cross-correlator's rst); the buses then float only with
       the DAC's code on them, the same in every frame.
     - corr (reset residual, no row), core bench, dt (schematic); trim rows.
   * - L2
     - The reset delay (rd through RDEL into CDEL, read by a skewed
       inverter) could not bring the reset before phir fell on the extracted
       core, and with 33 um of rppd its pulse after phir falls lasted 4.8 ns
       at ss_cold, past the opening of the DAC window.
     - serious
     - The reset follows phir falling and needs no wait for the decision;
       RDEL is 10 um, for a pulse of 0.6 to 0.9 ns, and MPCH fills CDEL
       while phir is high.
     - settle (reset instant, schematic) and the core bench waveforms.
   * - L3
     - The comparators were too slow on the extracted core: at ss_cold data
       reached VDD/2 3.03 ns after phir (sh at 0.6 ns, fire at 1.7 ns, then
       eval, regeneration, two latch stages and the output inverter).
     - serious
     - Partly met. The inverters that read the StrongARM sit at the ends of
       its rows; the output is the latch's q side itself (one stage less);
       phir buffers, eval and latch are wider; the fire replica has 1.5 kohm
       of rppd in series with its 1.5 um switch, so that its delay scales
       less than a MOS delay over the corners. comparator_decision is met on
       the schematic (1.94 ns at ss_cold, CI run of commit cfa157a). On the
       extracted core data came at about 2.0 ns at ss_cold in the waveforms
       of an uncommitted version before the last replica change, still past
       the capture; the core bench of cfa157a (extracted) has data and late
       wrong at the ss_cold capture.
     - cmp (comparator_decision), settle (bus_settle), core bench at
       ss_cold; listed in signoff/pending (core:spec:core_decisions,
       core_extracted).
   * - L4
     - Each template plate carries 10 to 60 fF of switch junctions and
       wiring, charged at Vb and shared onto one bus read against Vref:
       whatever the template's sign, each plate the bus takes adds the same
       charge, so the extracted Vcor2 sat 35 mV below Vref at tt and Vcor1
       read half the schematic's.
     - blocking
     - Met by a differential readout: each correlator has two buses, vcor
       and vcorn, each unit's plates go one to each at readout through
       sharing switches of equal width, and the comparators compare the two
       buses. Each bus takes the same mix of plates, so their charge moves
       both alike. Extracted (CI run of commit cfa157a), the Vcor2 offset
       at code 16 is -10.3 to +5.2 mV (-35 mV before) and Vcor1 84 to 92 mV
       against 99 to 100 mV on the schematic (core bench).
     - core bench at all three corners.
   * - L5
     - The extracted core's operating point does not converge with a 1 Tohm
       shunt.
     - serious
     - 10 Gohm in every deck that holds the core, which moves a held 18 fF
       plate by under 10 uV in a frame.
     - core bench.
   * - L6
     - The channel router gave pb 3.2 to 4.1 fF more wiring than pa in both
       StrongARMs (12% of the integration node), about 18 mV of input offset.
     - serious
     - The input pair is drawn as two halves each (b a tail a b) and the
       NMOS row mirrored: pa and pb within 0.7 fF, outa and outb within
       0.2 fF. The extracted late comparator still decides late for the
       early frame at code 16 (9.6 mV at tt, 7.7 mV at ff_hot), which the
       trim must take up.
     - core bench (extracted); open in signoff/pending
       (core:spec:core_decisions).
   * - L7
     - comparator_trim's end-of-evaluation timer (125 um rppd, 4.4 um MIM)
       reached only 0.67 V at ss_cold on the extracted core and did not
       empty between frames: done_n sat at 0.45 to 0.8 V.
     - serious
     - Removed from both comparators: evaluation lasts until phir falls,
       the latch holds the decision, and the buses are reset only after.
     - core bench waveforms, extracted, ss_cold.
   * - L8
     - The trim DAC on vcor alone moved both buses together through the
       templates, and their difference by a third: trim_lsb 0.79 to 1.53 mV.
     - blocking
     - The DAC is differential: a set bit takes its A plates on vcorn down
       to Vref, a clear bit its B plates on vcor, so that every code lowers
       both buses alike (a first version stepped up and lifted the
       comparator input to 0.5 V at ss_cold), with 1.72 x 1.72 um units.
     - trim (trim_lsb, trim_span, trim_residual), dt.

The differential readout and the drawn core were reviewed in turn, by
reading the netlists, benches and layout script and by short schematic runs
at one corner each, some on copies of the extracted netlist. Cases R17 to
R23 came from that reading. The circuit side of R17 and R18 and cases R19 to
R22 are mended on the schematic; the drawing of R17, R18 and R23 came after,
with the core's floorplan. Figures in the failing-case column are the review's, read on
the design before this round. Unless a line says otherwise, figures in the
fix column are from the schematic, from `signoff sim signoff/novcorr.toml
BENCH --corner tt,ss_cold,ff_hot` runs made while each fix went in; the
rows' figures on the final design, and the rows still missed, are those of
the clean-clone CI run named in the README's Results section.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R17
     - Couplings of 1 to 2 fF more on one side of each StrongARM (eval_n to
       outa, pa to outb, the sense inverters to qn) acted on the extracted
       core as an input offset of over 80 mV at ff_hot and 21 mV at ss_cold:
       the falling eval_n lands on the outputs as the latch starts.
     - blocking
     - Circuit side met: outa and outb are held by their reset devices
       (1 um, gate clamp, two inverters after eval_n) for 50 to 120 ps after
       the tail turns on. 1 fF from eval_n to outa alone moves the offset by
       -6.9, -3.4 and -12.8 mV at tt, ss_cold and ff_hot, against -45.5,
       -23.7 and -69.7 mV before (cmp); -6.7, -3.3 and -12.6 mV with the
       12 um equalizing switch of R22, in the clean-clone CI run of commit
       7ff2ba9. comparator_trim has the same core, net for
       net. Drawing side: both StrongARMs are one block drawn by hand in
       mirror symmetry (cross-quad input pair, mirrored latch, resets and
       output inverters); on the block alone the mirror pairs differ by
       0.095 fF (inputs), 0.076 fF (pa/pb), 0.098 fF (outa/outb) and
       0.161 fF (sa_n/sb_n, unequal devices in the schematic, listed).
     - cmp prints offset_kick_mv (a bench capacitor, no part of the cell) at
       every corner; make wiring reads the extracted core; the extracted
       rows are listed in signoff/pending.
   * - R18
     - The fire chain's small stages carried 7 to 19 fF of wiring each on the
       extracted core, 0.5 ns more to fire at ss_cold, and the outputs came
       after the capture.
     - blocking
     - Circuit side met: the replica is sensed in three stages (rep, sense1,
       sense2, fire), each sized for about 15 fF of wiring. With 15 fF on
       every chain node a 1 mV decision at ss_cold takes 2.05 ns, against
       2.37 ns before (a deck outside the benches); comparator_decision was
       1.86 ns at ss_cold (1.94 ns before), and is 1.90 ns with the 12 um
       equalizing switch of R22 (clean-clone CI run of commit 7ff2ba9).
       The 1.5 ns aim is not reached
       (doc/failures.md). Drawing side: the fire chain is abutted inside
       the StrongARM block (5.5 to 7 fF of wiring a stage, 26 fF on eval_n)
       and each sharing gate carries 52 fF, against 145 fF before (make
       wiring on the extracted core of commit 7972e04). The trim DAC still
       steps as comparator_trim fires, and ss_cold decisions still come
       after the capture.
     - cmp (comparator_decision, 2 ns), settle (bus_settle), make wiring;
       the extracted rows are listed in signoff/pending.
   * - R19
     - The DAC stepped its plates onto buses floating alone before the
       sharing, taking them to -0.13 to -0.24 V away from code 16, so the
       reset and sharing switches conducted and the local steps ran from
       -0.54 to 3.66 mV.
     - blocking
     - The plates step while the buses are shared, from share, a stage of
       the cross-correlator beside rp, through 1.6 kohm of rppd into the
       NANDs' pull-down, so that they move as the sharing switches conduct
       at every corner. A step taken while the buses float is about ten
       times larger on them than on Vcor2. The levels stay vdd and vrefx,
       because vrefx can take charge but not give it (a complementary DAC
       between vss and vrefx sagged it by 40 mV).
     - dac: every code, no mismatch, with rows trim_step (each local step
       2.6 to 3.4 mV) and bus_floor (each bus 0.1 V or more while it
       floats).
   * - R20
     - Trim mode's half step was one full-span unit on vcor alone: it moved
       the buses' common level by 6.3 mV and was 1.66 to 1.89 mV whatever
       the local step, so the search at code 28 could end 1.89 mV off.
     - serious
     - While the buses float, trim mode joins the plate of one unit on vcor
       (held on vdd) with that of one on vcorn (held on vref): each moves
       half the span the opposite way, so the step is half an LSB made of
       the code steps' own units and span, and moves neither bus's common
       level.
     - trim prints half_step_ratio, row trim_half_step (0.4 to 0.6, ten
       samples, every corner); trim_residual.
   * - R21
     - trim_lsb was the end-to-end step, (offset at code 0 - offset at code
       31)/31, so it could not see uneven local steps.
     - serious
     - The trim bench bisects only the chosen code. The local steps into and
       out of it, trim mode's step and the offsets at codes 0, 16 and 31
       come from Vcor2 - Vcor2n at the firing instant, read as sense2 falls,
       with the comparator held to one decision by the series source. The
       search, the bisection and the readings run in one tester at reltol
       1e-4; the dac bench holds the DAC's own steps at 3e-5.
     - trim_lsb on the local steps (ten samples, every corner); the trim
       procedure's figure code is tested in make test (trim::figures).
       Open: with mismatch the local steps near the carry into bit 4
       reached 3.481 mV at ff_hot sample 4 and 2.596 mV at ss_cold sample
       6 (clean-clone CI run of commit 7ff2ba9), which the kit's MIM matching on 2-MIM units explains (failure notes,
       'Trim LSB at the major carry with mismatch'); listed in
       signoff/pending.
   * - R22
     - vref_data read vref and vrefx, neither of them a comparator input since
       the differential readout. Read as comparator_trim sees it, Vcor2 -
       Vcor2n moved by 7.9 to 9.6 mV with the previous bit: every template
       kept the bus difference after readout and dumped it into cin in the
       next frame (with cin held by 10 ohm, 0.22 mV).
     - serious
     - Each comparator joins its inputs through a 12 um switch once it has
       decided, which empties the templates shared between the two buses
       before phir falls (case R4's aim, which the reset after phir falls
       had lost).
     - vref_data, row reference_data_step (0.3 mV, every corner) on the bus
       difference at the firing instant, bits 1 1 0 0 at lock.
   * - R23
     - The core is drawn by a script that places every device in rows from
       the netlist and routes channels, so nothing in it is placed for the
       circuit: 0.112 mm2, 171 fF on cin and about 145 fF on each sharing
       gate.
     - serious
     - layout/core.tcl draws the core from its floorplan: each correlator,
       the trim DAC and the StrongARM is a block drawn by hand and placed
       by its own proc, and the wiring between them is drawn net by net.
       0.058 mm2 (aim 0.04), 117 fF on cin (aim 60), 52 fF on each sharing
       gate; DRC and LVS pass (signoff/core.toml, commit 7972e04).
     - signoff/core.toml, make wiring; the aims not met are listed in
       signoff/pending.
   * - R10 again
     - With the DAC no longer losing charge into clamped buses, two of the
       kit's least MIMs (1.62 um square) gave a step of 3.49 mV at ff_hot,
       and the supply alone spreads the step by 1.22 against the window's
       1.31.
     - serious
     - The unit is 1.61 x 1.60 um, 1.97 least MIM areas, which centres the
       step in 2.6 to 3.4 mV. R10's aim holds: the half step uses whole
       units and is half an LSB by construction.
     - dac (trim_step), trim (trim_lsb).
   * - Extracted rows
     - bit_errors, decision_window and ripple_shift read met from the
       core's schematic; the specification binds them on the extracted
       core, which misses the capture at ss_cold and ss_hot.
     - serious
     - Listed open; cause under core_decisions.
     - signoff/pending, the three _extracted rows.

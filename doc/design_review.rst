Design review
=============

The plan of tdsense was reviewed before any circuit existed, by reading and arithmetic against the specification,
with two short ngspice runs on single devices. A second reading of the plan added findings 13 and 14. The table
keeps every finding with its failing case, its severity, the fix, and the run that covers it. A run that is not
built yet is named as such and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An unchopped PMOS pair of 100u/0.18u at 75 uA has 15.8 nV/rtHz of flicker noise at 115 kHz per device,
       about 22 nV/rtHz for the pair against 10. A larger pair trades flicker for input capacitance one for one.
     - serious
     - Chop the transconductor at 1.84 MHz and fold the de-chop into the demodulator (ph = reference XOR chop).
       The input pair is NMOS, which has less noise at 1.84 MHz (3.7 against 5.8 nV/rtHz in the review's runs).
     - Row noise, estimate folded from a .noise spectrum (bench noise).
   * - 2
     - The integrator clips on a 3 sigma die: with the strobe in slot 0 and the thermopile's DC term left out, a
       2.4 mV offset at -40 C, 1.32 V and bcs caps swings -0.89 to +0.72 V against +-0.55 V.
     - serious
     - Chopping removes the offset ripple, the strobe is in slot 4 and the selection in slot 5, iref is PTAT, and
       the DC term is in the swing budget.
     - Rows conversion and conversion_mismatch, and the peak swing that the conversion bench prints.
   * - 3
     - A 100u/0.18u input pair alone has 240 to 270 fF per input, 35 to 40 mdeg of extra lag before wiring.
     - serious
     - Size the pair from a 200 fF budget per input that counts Cgs, overlap, the Miller part of Cgd overlap,
       chopper switches and wiring.
     - Row phase_lag (bench lag), schematic now, extracted once the core is drawn.
   * - 4
     - The transconductor's output stack does not fit under a 0.40 to 0.45 V virtual ground at 125 C.
     - serious
     - With an NMOS pair the PMOS current sources and cascodes sit above a virtual ground at vdd/2, and the window
       is taken from that stack at ss_hot and from the integrator's input pair at ss_cold.
     - Headroom table of the datasheet (``make headroom``), and rows noise and conversion at ss_hot.
   * - 5
     - No fixed vcm keeps the front end saturated: the pair's gate-source voltage moves about 0.24 V between
       ss_cold and ff at 125 C.
     - serious
     - vcm comes from a replica of the input device at the same current density in block bias.
     - Headroom table of the datasheet (``make headroom``), and row conversion at ss_cold and ff_hot.
   * - 6
     - Switches across the integrating capacitors join the virtual ground to the integrator output, so one CMFB
       loop rails and the first periods start from a false state.
     - serious
     - int_rst shorts outp to outn and vgp to vgn, so each CMFB loop keeps its own node.
     - Row wake_time; bench wake prints both CMFB outputs when int_rst falls.
   * - 7
     - A thermal line driven by the heater power as a current adds 45 deg at every frequency, and every conversion
       overranges.
     - serious
     - The sensor model drives the near end of the line with a voltage proportional to heater power, and its far
       end is at ambient.
     - tests/test_etf.py holds the model's phase at 115 and 345 kHz to the law at -40, 25 and 125 C.
   * - 8
     - The noise split added up to 8.0 nV/rtHz, not 8.5.
     - minor
     - The split was corrected in the plan.
     - Row noise.
   * - 9
     - One cap_cmim may not exceed 5,625 um2 (rule MIM.g), so a 20 pF side cannot be one unit.
     - minor
     - Three units per side in the schematic, each 66.6 um square (4,436 um2), so that a later layout matches
       what was simulated.
     - DRC once the integrator is drawn. The integrator is not drawn yet, so no DRC has checked the units, and
       ``signoff/pending`` lists it (integrator_mim_drc).
   * - 10
     - Minimum-length NMOS switches with their source near the virtual ground barely conduct at ss_cold.
     - minor
     - Switch type and length chosen for overdrive at ss_cold.
     - Row conversion at ss_cold.
   * - 11
     - With vddh above vdd, a vdd-level input turns the first vddh stage of the heater driver partly on.
     - minor
     - The heater driver's input stage tolerates 0.15 V between vddh and vdd.
     - A recorded wake run at ff_hot with vddh 0.15 V above vdd (see the datasheet).
   * - 12
     - A heater driver below 5 Ohm at ss_hot leaks 2.5 to 3.5 uA at ff_hot.
     - minor
     - Its power-down share is 3.5 uA of the 10 uA.
     - Row powerdown_current.
   * - 13
     - A make-before-break demodulator joins vgp to vgn through the switches in each of 30 overlaps per period.
       With 3 mV of integrator offset, 1 kOhm switches and 0.5 ns of overlap this is 45 fC per period of one sign
       against 1.3 pC of full scale, a mean shift near 0.035 that chopping does not remove.
     - serious
     - The demodulator is break-before-make with a short gap that the cascode outputs' own capacitance bridges.
       The charge of the switched output capacitance (2 C Vos per toggle) is kept in the mean-error budget.
     - Rows conversion and conversion_mismatch (five samples at tt). In the CI run of ``make test`` on commit
       02c8fb1 the five samples lie 0.0072 to 0.0084 from the analytic value against 0.03, and the offset that
       remains is measured by row offset_shift (finding M2). The noise of this path is not shown by .noise with
       static switches.
   * - 14
     - The plan did not say that chop, ph and cmp_clk stop in power-down. With clk running at ff_hot, the chopper
       and demodulator drivers keep switching and the power-down current can reach about 21 uA against 10.
     - serious
     - The controller holds heat, chop, ph and cmp_clk low while pd is high, and the wake bench runs the
       controller itself, so the clocks it sees are the controller's.
     - Row powerdown_current (bench wake, with the controller in Icarus: 4.83 uA at ff_hot in the CI run of
       ``make test`` on commit 02c8fb1), and
       tests/test_controller.py, which checks the four signals low in every slot while pd is high. Row
       logic_bench (bench logic) checks heat, chop, ph, cmp_clk and int_chop low while pd is high, with the
       controller around the real-number model.

Departures from the plan
------------------------

The first transistor cut departs from the plan in the points below. Each was met while building the blocks.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Departure
     - Reason
   * - The transconductor's input pair has no tail. Its sources sit on vss, and vcm, the gate-source voltage of
       a replica at the pair's current density, sets the pair current.
     - A tail, the pair, the NMOS cascode, the PMOS cascode and the PMOS source need about 0.61 V below a
       virtual ground at vdd/2 (0.54 V) at ss, 125 C and 1.08 V. A tail also lifts vcm to about 0.66 V at
       ss, -40 C, where the NMOS chopper switches stop conducting.
   * - The input pair is NMOS, with PMOS cascoded sources above a virtual ground at vdd/2. Both common-mode
       loops take vocm = vdd/2 from one rppd ladder.
     - NMOS had less noise at 1.84 MHz in the review's runs and in a .noise run here (4.0 against 5.4
       nV/rtHz per device at 70 uA), and less input capacitance for the same noise.
   * - The demodulator and the input chopper are break-before-make.
     - Finding 13. The gaps at vdd/2 are 55 to 154 ps at the locked and crossed corners (bench gaps, outside
       sign-off: ``signoff sim benches/gaps.toml gaps --corner NAME``), short enough for the cascode outputs'
       own capacitance.
   * - int_rst also shorts the integrator's first-stage outputs to each other.
     - With only outp-outn and vgp-vgn shorted the differential loop is open during reset, and the thermopile's
       DC term saturated the first stage and the output CMFB. The third switch joins two nodes of one loop with
       one target, so no two common-mode loops are joined (finding 6 still holds).
   * - The integrator has two common-mode loops, one on its output and one on its first-stage outputs.
     - A single CMFB through both stages had 45 to 56 deg of phase margin when the transconductor holds vgp and
       vgn.
   * - The sensor model's thermal line is 300 um long, so the thermopile's DC term is 1.62 times its fundamental
       at 25 C, not about 1.7.
     - A semi-infinite line's DC temperature keeps rising through a 0.6 ms run. A 300 um line is
       semi-infinite at 115 kHz, and its slowest time constant is about 0.1 ms. What is left of its DC drift
       during the conversion demodulates to almost nothing against a reference that is high for half of every
       period.
   * - The conversion bench runs with reltol=1e-3 and a 250 ns maximum step. The other benches keep reltol=1e-4.
     - With reltol=1e-4 and a 20 ns step one conversion took about 47 CPU minutes. The comparator decides on tens
       of millivolts in a conversion, so the 1 mV accuracy that reltol=1e-4 buys is not needed there. `make
       accuracy` ran the conversion at tt at the bench's tolerances and at reltol=1e-4 (both at xtrtol 1): the 64
       decisions were the same, and the integrator's voltage at the strobes differed by at most 0.59 mV. The run
       was recorded in commit 2a5bb93; the commit that it was made on is not recorded.

Review of the amendment
-----------------------

The amendment after the first circuit chopped the integrator and cut the conversion's cost. The table keeps
its findings A1 to A5 and the items measured on the first circuit, with the fix and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - A 920 kHz chopper holds ph for two slots at each reference edge, so the strobe samples the chopped
       offset ripple at its peak (0.30 V one way for a 3 sigma offset at bcs).
     - serious
     - The chopper stays at 1.84 MHz.
     - Peak swing printed by the conversion bench (swing_peak_v) in the mismatch samples.
   * - A2
     - A 920 kHz chopper raises the noise estimate at ss_hot to 9.63 nV/rtHz.
     - serious
     - As A1.
     - Row noise at every corner, on the extracted core.
   * - A3
     - At 10.5 CPU minutes a conversion, thirteen conversions alone exceed the CI budget.
     - serious
     - A clock that only rises fast, leaner switch and heater drivers, and the extracted core simulated with its
       equal fingers as multiples. xtrtol 3, then 2, stopped some runs on a time step too small, and the
       benches are back at 1, ngspice's own setting with XSPICE devices.
     - The CPU time of one conversion and of .ci/run, reported with the landing; conversion_cpu_time in
       signoff/pending while it stays above 5 minutes.
   * - A4
     - A chopped integrator that swaps only at the fold sources leaves the NMOS sinks unchopped.
     - moderate
     - int_chop swaps the integrator's inputs, the pair's drains with their PMOS sources (at the PMOS cascodes'
       sources) and the sinks' drains (at the NMOS cascodes' sources).
     - Row offset_shift (bench charge), five samples at tt and at ss_hot, and row conversion_mismatch.
   * - A5
     - A bench mirror on a counted supply counts its own reference branch.
     - serious
     - benches/reference.spice mirrors the PTAT reference onto vdd and counts only its output branch. In
       power-down the bias block opens a switch in series with iref.
     - Row powerdown_current (bench wake).
   * - M1
     - The conversion_mismatch miss (35 ones in sample 1) came from the integrator's offset through the core's
       output conductance, 0.025 of a count per mV at tt and 0.046 at ss_hot.
     - serious
     - The chopped integrator of A4, and an output conductance of 5.0 uS a side at tt (7.8 at ss_hot, from
       7.7 and 11.8) with longer NMOS cascodes.
     - Rows offset_shift and conversion_mismatch.
   * - M2
     - With the integrator chopped, the front end still shifted the mean by 0.0046 (tt) and 0.0099 (ss_hot)
       in mismatch sample 5, half of it from charge that the demodulator's switches pump into the virtual
       ground at every ph edge.
     - moderate
     - int_chop also swaps the demodulator's outputs onto the virtual ground, and the controller inverts ph with
       it, so that this charge alternates in sign and the signal does not.
     - Row offset_shift, bench charge with five samples: at most 0.00166 at tt and 0.00269 at ss_hot against
       0.005, in the CI run of ``make test`` on commit 02c8fb1.
   * - M3
     - The integrator's NMOS cascodes were in triode at ss_hot (-29 mV), and its gain fell below 80 dB there in
       a measurement made outside the project.
     - serious
     - Cascode biases from replicas at the cascodes' own density over PTAT resistor drops, wider and shorter
       sinks, wider PMOS cascodes, a wider output device.
     - Own row integrator_dc_gain (bench stability, -40, 25 and 125 C at every corner), and the headroom table
       (``make headroom``).
   * - M4
     - The transconductor's PMOS cascodes kept 12 to 43 mV beyond saturation at ff, sf and fs at 125 C and
       1.08 V, its NMOS cascode 28 mV at ff with wcs passives, its fixed sources 48 mV at ss_cold.
     - moderate
     - Both cascode biases hang from one rppd divider of vdd, so the resistor corner cancels.
     - Headroom table (``make headroom``): at least 53 mV on the transconductor at the four locked and nine
       crossed corners.
   * - M5
     - The chopper switch measured 548 Ohm at ss_cold against the 300 of its comment.
     - minor
     - The comment gives the measured value; the noise row holds there.
     - Row noise at ss_cold.
   * - M6
     - Some clock edges reached the controller 4 to 9 ns late after about 60 us, and the 1% strobe spacing
       check did not see it.
     - serious
     - The clock rises in 200 ps and falls over the rest of the period, and conversion_post.py fails a run in
       which a chop, ph or cmp_clk edge lies more than 1 ns off the slot grid.
     - tests/test_conversion_post.py plants late edges; every conversion prints grid_offset_ns.
   * - M7
     - In power-down the bias block shunted iref to vss, so the macro drew the reference current, which the
       bench did not count.
     - serious
     - As A5.
     - Row powerdown_current.
   * - M8
     - wake_us counted the analog settling alone, not the 17.4 us of int_rst.
     - serious
     - wake_us runs from pd falling to the later of a settled bias, the release and a settled integrator, in a
       transient that wakes the macro from its power-down operating point, runs it, sleeps for 18 us and
       wakes it again, and it is the later of the two wakes.
     - Row wake_time (bench wake), tests/test_wake_post.py. Both wakes took 17.39 us at the four corners,
       set by int_rst (``signoff sim signoff/tdsense.toml wake --corner CORNER`` on the bench of commit
       3557818).
   * - M9
     - Measurement tests stayed green under planted slips (wake_post's settling, common-mode and window checks,
       conversion_post's current window), and the heater, stability and lag decks' arithmetic had no test.
     - moderate
     - Each measurement moved into a post script with tests of a known answer, both orders of a worst pick and
       garbled input.
     - tests/test_*_post.py.
   * - M10
     - The noise referral assumed the signal at f, but the input chopper moves it to k fch +- f.
     - minor
     - noise_post.py refers the noise through the folded transconductance.
     - tests/test_noise_post.py; row noise.
   * - M11
     - tests/test_etf.py asserted 45 > 10 and ran nothing.
     - minor
     - Replaced by runs of planted sensor copies that the phase-law check must refuse.
     - tests/test_etf.py.
   * - M12
     - Held-out conversions at 0, 50 and 85 C (tt) agreed with the analytic value within 0.004.
     - none
     - None needed.
     - Not rerun on this circuit.

The amendment adds these departures from the plan.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Departure
     - Reason
   * - int_chop also swaps the demodulator's outputs, and ph is the reference XOR chop XOR int_chop.
     - Finding M2.
   * - The simulated extracted core takes each set of equal parallel fingers as one transistor with m copies
       (scripts/merge_fingers.py on signoff's extraction).
     - Magic gives one transistor a finger, which doubled the cost of every time point. A transistor of several
       fingers (ng) would change the model's edge capacitances, and moved the extracted phase lag from 28.8 to
       23.4 mdeg at tt; the multiples give 28.8 as the unmerged netlist does.
   * - The sensor model's n-well junction is a linear capacitor of 67.4 fF at each thermopile segment end, the
       capacitance of the kit's 10 by 10 um dpantenna at 0.75 V of reverse bias, in place of the diode.
     - With the kit's diode, two of five mismatch conversions at tt stopped on a time step too small in that
       diode. The capacitor alone did not cure that (see the design failures, xtrtol 1 did). It stays as the
       junction's capacitance at the thermopile's bias, which moves by 3% over the bias range.

Review of the amendment after the specification was built
----------------------------------------------------------

The amendment after the specification was built added an accuracy budget, the drawn blocks and a cheaper
conversion. Findings B1 to B7 come from one reader of that amendment, and the items N1 to N15 from runs made on
the built project. The table gives the fix and the run or test that covers each. The drawn
blocks belong to a later step and stand in ``signoff/pending`` (rows ending in ``_drawn``).

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The CI budget did not close: at 12 ms a time point a 10 CPU-minute conversion allows fewer points a cycle
       than the bench alone takes, and a flat extraction of the macro doubles the cost of a conversion.
     - serious
     - The seven kit buffers became two static replicas and seven drives through the buffer's measured output
       resistance, and a conversion leaves out one decision in place of four. The flat extraction belongs to the
       assembled macro.
     - The CPU time of one conversion (``make accuracy``) and the CPU table of ``.ci/run`` in the README;
       ``conversion_cpu_time`` and ``ci_cpu_time`` in ``signoff/pending``.
   * - B2
     - A running heater would hide the offset in the charge bench, because the thermopile's signal integrates
       to about 0.6 V a period.
     - serious
     - The bench sensor ``etf_gated`` holds its line at the heater's mean power while its gate is low. The charge
       bench keeps the heater switching in one offset pair and off in another, with the gate low in both.
     - Row offset_shift (heater running) and the printed offset_shift_off, five samples at tt and ss_hot
       (bench charge); tests/test_charge_post.py.
   * - B3
     - The heater row cannot see the drawn driver's wiring resistance.
     - serious
     - For the drawn heater driver: extract resistance there and put the assembly's heater path on top metal.
     - Not built yet: ``heater_driver_drawn`` in ``signoff/pending``.
   * - B4
     - The accuracy budget left out the transconductor's phase.
     - moderate
     - The budget is on the readout's whole phase: a law P(T) from tt runs at -40, 25 and 125 C and at most
       20 mdeg from it at every corner.
     - Own row readout_phase (bench charge); ``make readout-law``, doc/readout_law.md.
   * - B5
     - The charge bench was said to be too coarse at reltol 1e-3.
     - not a fault
     - None. The bench keeps reltol 1e-3, and the check against reltol 1e-4 is a make target.
     - ``make charge-precision``, doc/charge_precision.md.
   * - B6
     - Probed inner nets move when the integrator and comparator become one drawn block.
     - moderate
     - For the drawn blocks: a label on every probed net and probe names for each configuration.
     - Not built yet: ``backend_drawn`` in ``signoff/pending``.
   * - B7
     - The leaf schematics keep their wire loads, and the loads between blocks would go without a replacement.
     - minor
     - For the drawn blocks and the assembly.
     - Not built yet: ``backend_drawn``, ``heater_driver_drawn``, ``bias_drawn`` and ``macro_drawn`` in
       ``signoff/pending``.
   * - N1
     - The charge bench's mean (0.5140 at tt) carried the sensor's start-up, and the model bench corrected it
       with ratios from a separate sensor run.
     - moderate
     - The references are taken three periods after the gated sensor's heat is let in, where the sensor alone
       lies within 0.00003 of its steady mean; the model bench fits those steps as they are.
     - tests/test_charge_startup.py; the charge bench at every corner.
   * - N2
     - The readout's own phase moved by about 63 mdeg over the corners, 211 mdeg of it in the folded
       transconductance at ss_cold.
     - serious
     - See N3 and N4. On the new bench the phase was 33.3, 83.7, 30.2 and 33.3 mdeg at tt, ss_cold, ss_hot and
       ff_hot before the fixes.
     - Own row readout_phase at every corner (bench charge).
   * - N3
     - The int_chop switches were in weak inversion at ss_cold (17.2 kOhm for the demodulator's XM5).
     - serious
     - The NMOS halves of the output swap and the integrator's input chopper are 0.3 um long (2.6 kOhm at
       ss_cold), as the ph switches are.
     - Row readout_phase at ss_cold; rows noise and phase_lag.
   * - N4
     - The heater's power edge came 0.59 to 0.90 ns after the chopper's switch gates (24 to 37 mdeg), and the
       chopper's falling edge, not ph, times every reference edge.
     - serious
     - A slow and a sharpening inverter in the chop and ph drivers, and the same delay on int_chop in the
       demodulator and the integrator.
     - Own row reference_skew, at most 0.3 ns (bench edges); tests/test_edges_post.py.
   * - N5
     - The level shifter of the heater driver returns its current through pd and heat, and pd rises by up to
       128 mV at each heater edge.
     - minor
     - None. The heater-synchronous offset (heater running less heater off) is 0.000033 of mean at tt and
       0.000011 at ss_hot, a fifteenth of the offset row or less.
     - The charge bench's offset_shift and offset_shift_off, printed side by side.
   * - N6
     - The offset residual under mismatch reached 0.0017 of mean at tt and 0.0027 at ss_hot, against a new
       budget of 0.0005.
     - serious
     - Three recorded attempts on the drivers' and int_chop's timing (doc/failures.md); the row stays unmet.
     - Row offset_shift (bench charge, five samples at tt and ss_hot); ``tdsense:spec:offset_shift`` in
       ``signoff/pending``.
   * - N7
     - The wake row was taken only after an 18 us sleep, and the first wake started with pd low.
     - moderate
     - The wake bench holds pd and int_rst high through its operating point and times both wakes, and the row
       takes the later.
     - Row wake_time (wake_long_us and wake_short_us, bench wake); tests/test_wake_post.py.
   * - N8
     - The logic bench passed four slips: pd or heat wrong in reset, a one-flop synchroniser, overrange at 1 and
       N - 1.
     - moderate
     - The bench checks every drive in reset, the synchroniser's exact three edges and overrange at 0, 1, N - 1
       and N.
     - tests/test_logic_bench.py applies each slip (tests/faults/) to a copy and expects the bench to fail.
   * - N9
     - The tests of the charge and wake post scripts took their expected values from the scripts' own
       constants.
     - moderate
     - Typed-in periods, bands and known answers.
     - tests/test_charge_post.py, tests/test_wake_post.py.
   * - N10
     - Size comments contradicted the runs: the transconductor's XM11 and the integrator's XM21 and XM22.
     - minor
     - The comments give the operating point's figures.
     - Operating points of the charge deck at tt.
   * - N11
     - The model bench printed the comparator's offset below its sweep's step, and its 64 periods began one
       period before the transistors'.
     - moderate
     - It prints the step that holds the offset and the largest strobe-voltage difference, and counts strobes
       from the release.
     - Bench model (comparator_offset_low_mv, comparator_offset_high_mv, strobe_difference_mv);
       tests/test_model_params.py.
   * - N12
     - The model's linearity record read noise as nonlinearity.
     - minor
     - Noiseless runs read where the two reference charges balance, and one count's worth at each temperature.
     - ``make model-records``, doc/model_records.md.
   * - N13
     - The datasheet gave no electrical table.
     - minor
     - The conversion, wake, heater and lag benches print the iref pin voltage, the heater current, the
       thermopile pins' capacitance and the decision time, and the datasheet tabulates them.
     - tests/test_conversion_post.py, tests/test_heater_post.py, tests/test_lag_post.py,
       tests/test_datasheet.py.
   * - N14
     - One conversion took about 20 CPU minutes, with 37 time points a cycle in the bench alone.
     - serious
     - As B1. Clocks with fewer breakpoints lost edges or left Icarus behind ngspice, and a looser chgtol let
       the comparator miss a decision (design failures). A conversion at tt took 588 and 852 CPU seconds in the
       CI runs of commits 8bdcf23 and b8632d5 and 603 to 1045 in three runs of ``make accuracy``, against 14
       CPU minutes.
     - Row drive_edge (bench drive); ``make accuracy`` (same decisions as a run at reltol 1e-4 and chgtol
       1e-13); ``conversion_cpu_time`` in ``signoff/pending``.
   * - N15
     - The datasheet named no resistance for the heater's loop, though the heater-power figures hold with the
       heater bench's 1.05 Ohm.
     - moderate
     - The datasheet's operating conditions limit the loop to 1.05 Ohm, divided as in the heater bench.
     - Row heater_power (bench heater).

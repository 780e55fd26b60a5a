Design review
=============

The plan was reviewed before design work by reviewers with no part in it,
working concrete cases through it. A second reading of the plan added four
cases (R1 to R4). Each row gives the failing case, its severity, the fix and
the test or run that covers it. Where that test comes with a later part, the
row says so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Band search, acquisition, a 64-code trim pass 2 and reacquisition
       came to 25 to 40 µs against the 20 µs lock limit.
     - blocking
     - Cold start runs trim pass 1, band search, then pass 2 as a short walk
       to both plateau edges before acquisition. Relock keeps the trim.
     - ``lock_time`` row from the model, relock from +1% and -1% at every
       corner with each stage printed, and ``cold_start_us`` (``model``
       bench).
   * - 2
     - A full fine step as proportional gain gave a tracking bandwidth near
       15 MHz, which passes the reference floor.
     - serious
     - Tracking gear Kp = 1/16 and Ki = 1/1024 of a fine step, applied
       through a first-order sigma-delta on two dither units.
     - ``rtl/tb`` unit bench (fractional Kp reaches the dither stream with
       the right mean), the ``loop`` bench holding lock in the tracking gear,
       and the ``bandwidth`` and ``dj`` rows from the model.
   * - 3
     - Kp = 16 with a 25-step residual drove a 64-unit bank to its end, and
       the integrator wound up.
     - blocking
     - 128-unit bank, integral preset, Kp = 8 in acquisition, the integral
       clamped and never the sum, end-of-range loss of lock in tracking only.
     - ``rtl/tb`` clamp cases at both ends, the ``logic`` bench's
       ``outside`` case, and the ``dco`` bench, which prints the band search's
       residual plus Kp in fine steps at every corner
       (``search_residual_steps``, against the 64 of half the bank).
   * - 4
     - A wrong early decision of a W = 64 band search left up to 8.2 MHz of
       residual against a 6.4 MHz half-span.
     - serious
     - W = 192 counts of the chosen band and its neighbour keep the nearer.
     - ``logic`` bench, case ``band_edge`` over many start phases, and the
       ``lock_time`` row.
   * - 5
     - A 2-bit phase count reads a stopped divider, or one at 400 MHz or
       1.2 GHz, as locked.
     - serious
     - 6-bit Gray counter of ``fb`` edges plus the Johnson state.
     - ``logic`` bench, cases ``stopped``, ``ratio2`` (the ring at 1.2 GHz,
       dividing by two) and ``ratio6`` (400 MHz, dividing by six).
   * - 6
     - At ss the top trim code sat at the dropout edge, and a plateau cut off
       at code 63 went unreported.
     - serious
     - Trim range set from the corners with four codes of room at both ends.
       A plateau touching code 0 or 63 is TRIM_FAIL.
     - ``divider`` bench, which prints the trimmed code and its distance
       from both ends; ``ldo`` bench, which prints the highest code that keeps
       the loop gain at 1.69 V and the lowest working code; ``logic`` bench,
       case ``edge63``.
   * - 7
     - A 1 µs transistor loop was too short for settling, lock detection and
       a phase step, and the CPU budget did not add up.
     - serious
     - About 200 reference cycles. The cost per step is measured on the
       first run at typical, and the two-run form is used where a corner
       would take over 30 minutes.
     - ``loop`` bench, whose CPU time per corner is in the README.
   * - 8
     - 4 mA of tail current gave about 0.71 V of swing, not 0.8 V.
     - minor
     - 5 mA of tail current, gm of at least 21 mS a device at ss.
     - ``dco`` bench, which prints amplitude, gm, start-up margin and
       build-up time at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Trimmed cold at -40 °C and then run hot, the ring drifts by more than
       its margin of about two codes. Relock keeps the trim and counts through
       an unlocked divider, so it fails until a reset.
     - serious
     - The sequencer reruns the trim search before the band search when a
       relock fails or the counts show the divider unlocked.
     - ``logic`` bench, case ``temperature`` (a lock-window step on the
       model after lock, retrim before the band search), at the model's tt
       defaults. The ``model`` bench fits the temperature coefficients of
       ``vreg`` and the ring's window at each corner from its own decks at the
       far temperature end and steps the model over the whole span after the
       relocks: tracking and locked again at tt, ss and ff, with no retrim
       needed (``temperature_relocked``, ``temperature_retrims``).
   * - R2
     - With the DCO 6% fast, pass 1 centres the ring near 2.57 GHz and the
       band search towards 2.40 GHz leaves the ring's range, so the count
       reads the ring's own rate and the search runs to the lowest band.
     - serious
     - After pass 1, the sequencer steps the band towards 2.4 GHz in steps of
       under 3% and re-centres the trim after each, then searches locally.
     - ``logic`` bench, case ``walk``; ``model`` bench, ``cold_start_us`` at
       tt, ss and ff, which runs the walk.
   * - R3
     - A start up to 5 ns from alignment and the integral left off by the
       acquisition limit cycle at the gear shift take the relock to about
       20.3 µs.
     - serious
     - Release the feedback dividers on a reference edge before acquisition,
       load the averaged integral at the gear shift, and report the lock time
       as the worst over starting phases.
     - ``lock_time`` row, the worst of 16 relocks spread over the reference
       period at every corner (``model`` bench). The logic bench checks that
       every release of ``div_reset`` falls on a clock edge. ``pecsamp_analog``
       brings ``div_reset`` out to both TSPC dividers, and the ``loop``
       bench's in-lock run releases it where the logic's clock rises.
   * - R4
     - Dither units inverted against the thermometer bank still lock in
       acquisition. In 30 tracking cycles the wrong-way drift stays far inside
       the lock window, so the loop run passes.
     - serious
     - The loop script measures the dither units' step with its sign on
       transistors at every corner and hands it to the settling run, which
       runs 800 cycles, so at least 30 in the tracking gear.
     - ``loop`` bench (``dither_ratio`` and ``locked``), and ``make
       loop-dither-sign``, which repeats the settling run with the dither
       step inverted and fails if that run is called locked. The target has
       not been run on the present blocks.

Review of the gear shift
------------------------

The loop runs showed the tracking gear losing phase after the shift, so the
plan's two gears were changed: the loop leaves acquisition only after two
balanced windows whose span means agree, and an intermediate gear (Kp = 1,
Ki = 1/32) runs for one window before tracking starts from its own span mean.
An independent review, with no part in the change, worked it through a cycle
model. ``make logic-gear-sweep`` now runs that sweep on the present logic: 600
starts, none outside 10 ps in tracking, worst 1.91 ps (cycle model, not a
circuit).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A 20 ps reference step inside the intermediate window lands in its
       span mean and leaves tracking 0.34 to 0.67 step off, so the phase
       reaches 44 to 138 ps and stays outside 10 ps for 8 to 34 µs.
     - serious
     - A run of more than four equal decisions after the span opens spoils
       the intermediate window, and the gear runs another. The two decisions
       right after the shift, which still see acquisition's last code, cannot
       open the span.
     - ``rtl/tb`` closed-loop cases with the 20 ps step, which require the
       phase within 10 ps from the shift to tracking onward; the ``logic``
       bench's ``gear_step`` case, which places the step 20 cycles into the
       intermediate gear; ``make logic-gear-sweep`` (600 starts, worst
       1.91 ps in tracking, cycle model).
   * - G2
     - Lock, the intermediate window and 30 tracking cycles take 286 to 414
       cycles, which no transistor loop within 30 minutes a corner can hold.
     - serious
     - The transistor loop uses the two-run form: the settling run of 640
       cycles on behavioural DCO and dividers with the StrongARM detector on
       transistors, and the in-lock run on transistors from both sides of the
       balance point.
     - ``loop`` bench, both runs at every corner.
   * - G3
     - With the intermediate gear, the 1/8-step agreement before leaving
       acquisition buys no accuracy and costs up to 3.8 µs of lock time at
       251 kHz.
     - moderate
     - Widen the agreement to 1/2 step.
     - ``rtl/tb`` and the ``logic`` bench, which run the wider agreement.
   * - G4
     - Pull-in from up to ±5 ns takes up to 8.7 µs in acquisition against the
       4 µs budgeted, leaving 1.1 µs of margin on the 20 µs lock limit at
       251 kHz.
     - moderate
     - Re-budget acquisition from the model over starting phases.
     - ``lock_time`` row (``model`` bench), which prints each stage of the
       slowest relock at every corner.

Review of the first closed loop
-------------------------------

The first closed loop was read block by block, and the suspect cases were
simulated on copies of the blocks at single corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The bias NMOS above the degeneration resistor sat in triode, so
       ``vref`` followed vdd (0.49 to 0.71 V from 1.7 to 1.9 V) and
       temperature, and ``vreg`` with it. A ring trimmed cold lost lock hot.
     - blocking
     - Every core device saturated with margin from 1.71 V at both
       temperature ends, and ``vref`` filtered. ``vref`` is the source-gate
       voltage of a copy of the ring's load device on a PTAT current, so it
       follows the ring's speed over process and temperature (+283 to
       +467 ppm/K), and no trim code runs the ring at two thirds of its input
       at any corner.
     - ``bias`` bench (``vref`` at 1.71, 1.80 and 1.89 V, each core device's
       Vds - Vdsat); ``ring_plateau`` bench through ``make
       ring-temperature``; ``ldo_ripple`` row with bias and regulator on the
       rippled supply; ``div_drift_stretch`` row and ``island_codes``
       (``divider`` bench, and ``make crossings``).
   * - L2
     - A resistor capped the regulator's amplifier gain near 3, and the DC
       loop gain was 3.5 to 8. The bench's resistive load put the trim law
       about 8 codes off the running divider's.
     - serious
     - Five-transistor OTA with long devices and no gain cap, a longer pass
       device, compensation that holds with the divider stopped and running,
       and the bench loaded by the divider.
     - ``ldo`` bench: ``ldo_ripple`` row, loop gain and phase margin with the
       divider stopped and running, trim law under that load.
   * - L3
     - Gate oxides on the tank saw up to 2.5 V (fine varactors, off coarse
       switches, the pair's gates).
     - serious
     - Fine varactors on rails AC-coupled from the tank and held at vdd/2,
       coarse plates held at vdd/2 when off, the pair and the output
       buffer's input pair in isolated p-wells tied to their tails.
     - ``dco_oxide`` row (``dco`` bench), which names the device that sets
       it; ``make crossings``, where the low passives' crossing needed the
       degenerated tail (``doc/notes/dco-oxide-crossing.md``).
   * - L4
     - The in-lock run fitted the DCO's and dividers' gain whatever the
       detector and logic did, so a loop that corrects the wrong way passed.
     - blocking
     - The in-lock run starts 30 ps late and takes a reference step to 30 ps
       early, against the balance point measured behind the transistor
       dividers. Every code move after an error above 5 ps must oppose it,
       both halves must fall into the limit cycle, and the gain ratio must lie
       within 0.8 to 1.25.
     - ``lock_tt`` and ``lock`` rows (``loop`` bench); tests
       ``test_inverted_detector_fails``,
       ``test_inverted_bank_fails_on_the_limit_cycle`` and
       ``test_right_loop_passes_from_both_sides``.
   * - L5
     - The settling run's detector was an ideal flip-flop.
     - serious
     - The StrongARM on transistors in the settling run.
     - ``loop`` bench.
   * - L6
     - The settling time was taken over a record that held the 20 ps step.
     - serious
     - Acquisition and step recovery are two figures, each from its own part
       of the record.
     - ``test_acquisition_and_step_each_from_their_own_part``.
   * - L7
     - ``bbpd`` to ``fine[64]`` arrived at 28.4 ns against 9.7 ns at the slow
       corner.
     - blocking
     - Both next states of the fine code and the dither are formed from
       registers, and ``bbpd`` selects at the bank flops. ``effective`` is
       registered, and assertions stay out of the gate netlist.
     - ``make logic-timing`` until the flow exists; the ``flow_setup`` row
       after it.
   * - L8
     - Assertions never failed a bench, expected values came from the
       design, and reset was applied once.
     - serious
     - Assertion failures fail the bench, expected values are computed in
       the bench, reset is pulsed during a division and at each gear shift
       with an unknown check at every edge, and the lock code is placed
       outside the bank.
     - ``make logic-test``, ``logic_bench`` and ``reset_unknowns`` rows.
   * - L9
     - The trim run stepped three codes at a time.
     - serious
     - One-code steps across the plateau and two codes beyond it.
     - ``divider`` bench.
   * - L10
     - The loop bench alone took 40 to 49 CPU minutes a corner, and a later
       CI machine may have 2 cores.
     - serious
     - Block runs side by side, no pre-run, sweeps cut to what the bench
       needs. The trim code comes from the regulator's settled law
       (``benches/trim.py``) and the in-lock run starts vreg at the
       regulator's operating point, so the reference is placed at 100 ns in
       place of 220 ns; the band jump is truncated, which saves a tuning run
       at tt and ss. The dco, divider, ldo and spur benches took shorter
       windows and steps where their figures were shown to hold. For the
       wall time, the tuning runs follow the trim run beside the detector
       run, the in-lock run goes beside the settling run, and the dco bench
       runs its sweeps as two decks side by side. signoff runs six benches
       at a time: with eight and more runs side by side every bench took 10
       to 70% more CPU time than alone, and a CI run took 227 CPU minutes
       and 45 minutes of wall time.
     - The CPU and wall-time table in the README, from the CI run that made
       it.
   * - L11
     - Figures rested on uncommitted files, machine paths and old runs.
     - serious
     - Swap decks take the root from make; the gear sweep, the
       inverted-dither run and the ring's temperature plateaus are make
       targets; per-corner copies of block decks are gone; old figures were
       corrected or removed.
     - Reading the documents against the targets.

Review of the corners
---------------------

The work that met every schematic row at tt, ss and ff was read block by
block, and the suspect cases were rerun on copies: the regulator and bias at
ss and ff, the DCO's top band with added tank capacitance, the ring on a stiff
supply, the logic in Icarus with restart and hold cases, the agreement bench
with planted model errors, and the logic through the stock OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A restart written during trim pass 1 brought the sequencer back to
       TRIM while the old sweep ran on, so its start pulse was dropped, and the
       case ended in TRIM_FAIL. ``trim_search`` and ``band_search`` were
       cleared only by reset.
     - serious
     - The sequencer clears both searches in OFF and MANUAL as well as at
       reset, so restart, ``run`` low and manual mode all leave calibration
       clean.
     - ``logic`` bench cases ``restart_trim``, ``restart_band`` and
       ``stop_start``, each ending in TRACK on the model's trim code
       (``logic_bench`` row); each fails on a copy without the fix.
   * - C2
     - CTRL.hold stopped the gear shift but not the sequencer's ACQUIRE
       time-out, which retrimmed and ended in LOCK_FAIL with the loop locked.
     - serious
     - ``seq`` takes ``hold`` and stops its time-out while the loop is held
       and locked.
     - ``logic`` bench case ``hold``, 3072 cycles held against the 2048-cycle
       time-out (``logic_bench`` row).
   * - C3
     - The stock flow's synthesis maps adders to ripple chains, and the path
       from ``phase_count``'s synchronised phase into its 16-bit accumulator
       missed 10 ns at ss by about 3 ns. ``make logic-timing`` passed only
       with an adder mapping of its own.
     - serious
     - The increment is registered and each 16-bit count is split into two
       bytes, the sigma-delta sums use a carry-select adder, and no carry
       chain longer than about nine bits is left in one cycle. ``make
       logic-timing`` runs the stock flow's own synthesis step on
       ``rtl/flow/config.mk``.
     - ``make logic-timing``: +0.762 ns setup and +0.615 ns hold at
       ss_100C_1v60, +2.390 ns and +0.179 ns at ff_n40C_1v95, 5% derate,
       before placement; the ``flow_setup`` and ``flow_hold`` rows once the
       flow exists.
   * - C4
     - ss's top band read 2.481 GHz against 2.46 GHz, and about 67 fF a side
       of tank capacitance failed it. The 52 fF of wire estimate had no MIM
       bottom plate and no bank routing.
     - serious
     - The tank's wire loads are an itemised layout estimate in the block
       files, scaled by the kit's field-oxide factor at each corner, tabled
       in ``doc/dco.md``. The fixed capacitor is two halves facing opposite
       ways, the bank was widened and the coarse switch shrunk, so ss's top
       over ff's bottom is 1.0766 against the 1.0725 that 1% at both ends
       needs.
     - ``dco_low_margin`` and ``dco_high_margin`` rows (``dco.fmin_ghz`` at
       most 2.3166 GHz, ``dco.fmax_ghz`` at least 2.4846 GHz, every corner),
       with every ``dco`` row; the crossing ``ss_passives_low_1v89`` in
       ``make crossings``.
   * - C5
     - The ring's load gates and their copies in ``injbuf`` rested at vss
       and swung about ±0.55 V, so their oxide reached 1.41 × vreg, 2.08 V at
       code 63 at ss.
     - serious
     - A 25 fF MIM capacitor from the load gates to vss divides the swing
       with ``xcc``, and its copy in ``injbuf`` matches it. The oxide figure
       then showed the level shifter's pull-ups and ``tspc_div4``'s floating
       TSPC nodes past the rails: the pull-ups are thick-oxide, and
       ``tspc_div4`` is two static transmission-gate flops with every node
       driven.
     - ``div_oxide`` row (``divider.oxide_max_v`` over every 1.8 V device of
       ``injbuf``, ``div3`` and ``tspc_div4`` at code 63, with the device that
       sets it), and every divider row measured again.
   * - C7
     - ``search_residual_steps``, ``monotonic``, ``island_codes``,
       ``ripple_run_divides`` and ``temperature_relocked`` were printed and
       judged by nothing, and the bias bench never ran in CI.
     - serious
     - Each is a ``[[spec]]`` row of the project's own in
       ``signoff/pecsamp.toml``, judged at every corner, with the bias
       bench's smallest Vds − Vdsat (at least 0.1 V) and ``vref``'s line
       sensitivity (at most 50 mV/V) and the two DCO margins of C4. The
       settling run's judge has tests with known records.
     - ``dco_search_residual``, ``dco_monotonic``, ``divider_islands``,
       ``ldo_ripple_divides``, ``model_temperature_relock``,
       ``bias_saturation`` and ``bias_line`` rows; tests
       ``test_settling_judge_fails_on_an_11_ps_tracking_error``,
       ``test_settling_judge_fails_without_a_gear_shift`` and
       ``test_settling_judge_fails_with_lock_low_at_the_end``.
   * - C6
     - ``model_agreement`` compared the slope of the acquisition gear's walk,
       which no latency changes: one extra cycle of detector latency read
       7.0%. The fitted corner model was never compared with the
       transistors.
     - serious
     - The agreement run takes the ``model`` bench's block fits of the
       corner, with only the band, the preset and its frequency and the
       starts placed from the in-lock run, and compares the records edge by
       edge (rms of the difference over rms of the transistor error, worse
       half, each record's drift taken out). Comparing them showed three
       faults: the in-lock run was placed while vreg still settled from the
       ring's start, the logic's bridge held the bank a nanosecond late, and
       the model's ring followed a DCO step at once. The run is placed at
       200 ns, the bridge acts in 10 ps, and the model's divider carries the
       ring's lock-phase lag fitted from a fine step on the analog top
       (``benches/fb_response.py``).
     - ``model_agreement`` row (``loop`` bench); tests in
       ``tests/test_agreement.py`` on a recorded tt run, where a 25% gain
       error, a reversed sign and one more cycle of latency each read over
       20% and the unaltered model within it; ``make
       loop-agreement-alterations`` (``doc/model.md``).
   * - C8
     - CI took 159 to 206 CPU minutes and 40 to 51 minutes of wall time on 8
       cores before the layout and the flow.
     - serious
     - The loop bench runs no trim or band-search transient of its own and
       takes the model bench's block fits, the fine-unit fault runs the top
       band alone at tt, the ldo bench takes its code from the settled trim
       search, the divider's samples run only the lock tests, and ``-j``
       comes from the core count. The agreement's fixes of C6 and the static
       TSPC stages added to the loop and model benches again.
     - The CPU table in the README, from the CI run that made it: 127.9 CPU
       minutes and 27.0 minutes of wall time on 8 cores.
   * - C9
     - Smaller faults: relocks that all started alike; ``logic_trim_fail``
       without ``irq``; ``make logic-bench`` exiting 0 on a failure; an R3
       check that could not fail; the ldo sweep stopping at code 52; the
       detector fault's README sentence and its bisections that failed
       nothing; the settling judge without a test; stale figures, machine
       paths and notes that were no design failures; the ring's noise left
       out of the random jitter; no crossing of ss passives at 1.89 V.
     - minor
     - Relocks from 16 start phases over the period and residuals at both
       ends of the band search; ``irq`` required; the bench fails on a
       failed case (under signoff only on a case that did not finish, so
       ``failures`` stays a figure); R3 measured against the bench's
       reference edge; the ldo law to code 63; a bisection that never flips
       fails ``make bbpd-bench``; settling-judge tests; ``PDK_ROOT``
       required and ngspice's library found beside ngspice; bench notes
       dropped or moved into their documents; the ring's devices in the
       estimate; the crossing ``ss_passives_low_1v89``.
     - ``lock_time`` row; ``logic_trim_fail`` and ``logic_bench`` rows;
       ``make bbpd-bench``; ``tests/test_loop_measure.py``; ``rj`` row
       (estimate); ``make crossings``.
   * - C10
     - ``tspc_div4`` stayed in reset at ss, 1.71 V, −40 and 27 °C.
     - serious
     - ``d3`` near 50% duty; stronger ``master*_b`` inverters.
     - ``fb_release``, ``fb_release_ss`` rows.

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
       corner. Later part: the model and the sequencer.
   * - 2
     - A full fine step as proportional gain gave a tracking bandwidth near
       15 MHz, which passes the reference floor.
     - serious
     - Tracking gear Kp = 1/16 and Ki = 1/1024 of a fine step, applied
       through a first-order sigma-delta on two dither units.
     - ``rtl/tb`` unit bench (fractional Kp reaches the dither stream with
       the right mean), the ``loop`` bench holding lock in the tracking gear.
       Later part: the ``bandwidth`` and ``dj`` rows from the model.
   * - 3
     - Kp = 16 with a 25-step residual drove a 64-unit bank to its end, and
       the integrator wound up.
     - blocking
     - 128-unit bank, integral preset, Kp = 8 in acquisition, the integral
       clamped and never the sum, end-of-range loss of lock in tracking only.
     - ``rtl/tb`` clamp cases at both ends, the ``loop`` bench starting from
       a preset found by its own block runs. Later part: model run at the
       worst residual at each corner.
   * - 4
     - A wrong early decision of a W = 64 band search left up to 8.2 MHz of
       residual against a 6.4 MHz half-span.
     - serious
     - W = 192 counts of the chosen band and its neighbour keep the nearer.
     - Later part: logic bench case near a band edge, ``lock_time`` row.
   * - 5
     - A 2-bit phase count reads a stopped divider, or one at 400 MHz or
       1.2 GHz, as locked.
     - serious
     - 6-bit Gray counter of ``fb`` edges plus the Johnson state.
     - Later part: logic bench cases with a stopped and a wrong-rate
       divider.
   * - 6
     - At ss the top trim code sat at the dropout edge, and a plateau cut off
       at code 63 went unreported.
     - serious
     - Trim range set from the corners with four codes of room at both ends.
       A plateau touching code 0 or 63 is TRIM_FAIL.
     - Later part: ``divider`` bench printing the trimmed code and its
       distance from both ends, ``ldo`` bench at 1.69 V, logic bench case.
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
     - ``loop`` bench, which prints the tank amplitude at its preset band and
       the build-up time from a 1 mV kick.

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
     - Later part: model case trimming at one temperature end and running at
       the other, at every corner.
   * - R2
     - With the DCO 6% fast, pass 1 centres the ring near 2.57 GHz and the
       band search towards 2.40 GHz leaves the ring's range, so the count
       reads the ring's own rate and the search runs to the lowest band.
     - serious
     - After pass 1, the sequencer steps the band towards 2.4 GHz in steps of
       under 3% and re-centres the trim after each, then searches locally.
     - Later part: cold start in the model at every corner.
   * - R3
     - A start up to 5 ns from alignment and the integral left off by the
       acquisition limit cycle at the gear shift take the relock to about
       20.3 µs.
     - serious
     - Release the feedback dividers on a reference edge before acquisition,
       load the averaged integral at the gear shift, and report the lock time
       as the worst over starting phases.
     - Later part: ``lock_time`` row over starting phases from the model.
   * - R4
     - Dither units inverted against the thermometer bank still lock in
       acquisition. In 30 tracking cycles the wrong-way drift stays far inside
       the lock window, so the loop run passes.
     - serious
     - The loop script measures the dither units' step with its sign on
       transistors at every corner and hands it to the settling run, which
       runs 800 cycles, so at least 30 in the tracking gear.
     - ``loop`` bench (``dither_ratio`` and ``locked``). Run once outside CI
       at tt with the tt tuning figures: the settling run with the dither
       step inverted reached 241 ps of phase error in tracking and was not
       locked, while the same run with the measured sign held within 0.7 ps.

Review of the gear shift
------------------------

The loop runs showed the tracking gear losing phase after the shift, so the
plan's two gears were changed: the loop leaves acquisition only after two
balanced windows whose span means agree, and an intermediate gear (Kp = 1,
Ki = 1/32) runs for one window before tracking starts from its own span mean.
An independent review, with no part in the change, worked it through a cycle
model at fine steps of 176, 200 and 251 kHz. In that model, with the change, no
start of 452 passed 10 ps in tracking (worst 2.3 ps), against 108 starts (worst 16.1 ps) with the agreement
test alone at 251 kHz.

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
       phase within 10 ps from the shift to tracking onward, and a cycle-model
       sweep of 1440 starts at four fine steps (worst 2.16 ps in tracking).
       A bench case that places the step inside the intermediate window on
       purpose is still to come (``gear-handover`` in ``signoff/pending``).
   * - G2
     - Lock, the intermediate window and 30 tracking cycles take 286 to 414
       cycles, which no transistor loop within 30 minutes a corner can hold.
     - serious
     - The transistor loop uses the two-run form: the settling run of 400
       cycles on behavioural DCO and dividers, and ten cycles on transistors
       started in lock.
     - ``loop`` bench, both runs at every corner.
   * - G3
     - With the intermediate gear, the 1/8-step agreement before leaving
       acquisition buys no accuracy and costs up to 3.8 µs of lock time at
       251 kHz.
     - moderate
     - Widen the agreement to 1/2 step.
     - Not done yet (``gear-handover`` in ``signoff/pending``).
   * - G4
     - Pull-in from up to ±5 ns takes up to 8.7 µs in acquisition against the
       4 µs budgeted, leaving 1.1 µs of margin on the 20 µs lock limit at
       251 kHz.
     - moderate
     - Re-budget acquisition from the model over starting phases.
     - Later part: ``lock_time`` row from the model over starting phases.

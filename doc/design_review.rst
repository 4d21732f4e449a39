..
   design_review.rst   Review of the plan and what covers each finding

=============================
TelemetrySarAdc design review
=============================

1. Scope
========

The plan was reviewed twice before design work by reviewers who had no part in
it. Each finding below is a case that was worked through the plan step by step.
The table gives the failing case, its severity, the fix taken into the design
and the test or run that covers it. Status says what the first circuit has
actually run; a finding whose test is not built yet is listed in
``signoff/pending``.

2. First review
===============

The first review found nine faults, each fixed in the plan before design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An input a few tens of LSB above mid-scale leaves the third decision
       65 to 100 LSB from its threshold, so no code ever fails and the search
       ends at code 0 with the flag clear.
     - serious
     - The fourth decision is watched with the input near 63 LSB. Its residue
       is placed below the threshold found at the top code in half-LSB steps
       (``swh``).
     - Calibration on transistors in the ``adc`` bench at every corner, and the
       placement cases of ``tests/sar_ctrl_tb.sv`` (offsets of plus and minus
       four sigma, residue under 1 LSB). ``model_cal`` is not built yet.
   * - R2
     - The settling row was taken at the code of its own analog sweep, not at
       the code that the logic chooses.
     - serious
     - ``adc`` runs the calibration of ``sar_ctrl`` in d_cosim on transistors
       and measures the settling error at the code it chose.
     - Row ``settle`` from ``adc`` at every corner.
   * - R3
     - Ia must carry the follower bias, the divider and the DAC average before
       the shunt gets any current, so the loop opens at codes 0 and 1.
     - serious
     - A base current keeps at least 0.3 uA in the shunt at code 0 at
       ``ss_cold``.
     - ``refbuf_loop`` at codes 0, 7 and 15 at every corner, which also prints
       the shunt current at code 0.
   * - R4
     - One added step took the error from 0.99 LSB only to 0.67 LSB at
       ``ss_cold``, because the strobe falls in the loop's exponential tail.
     - serious
     - The step is sized at ``ss_cold`` from the watched decision's threshold
       down to 0.5 LSB at the third decision (``model/size_refnet.tcl``).
     - Row ``settle`` at every corner, still missed at ``ss_cold`` and listed
       in ``signoff/pending``. ``model_settle`` is not built yet.
   * - R5
     - The critical-transition charge was understated (0.15 pC against 0.17 pC
       at ``tt`` and 0.22 pC at ``ss_cold``).
     - serious
     - Budgets and the sizing script compute the charge of each switching.
     - The critical-transition deck of ``adc`` prints the charge from each
       rail; ``tests/refsettle.test`` checks the computed charges. Row
       ``lowest_code`` at ``ss_cold``.
   * - R6
     - With fixed follower gates Vrefp reaches 1.30 V at ``ss_cold`` and the
       span falls to 0.6 V at ``ff_hot``.
     - serious
     - A replica of each follower, biased like it and scaled by the same code,
       level-shifts the inputs from the testbench.
     - ``adc`` prints ``vrefp_v``, ``vrefn_v`` and ``vcm_v`` at every corner.
   * - R7
     - With a fixed follower bias the crossover at code 15 is 4.8 times that
       at code 4, leaving 3 to 5 fF for node X.
     - moderate
     - The code scales every branch of the buffer, so the crossover and the X
       pole move together.
     - ``refbuf_loop`` at codes 0, 7 and 15 at every corner.
   * - R8
     - A free straight-line fit accepts swapped inputs (gain -1) and a doubled
       DAC step (gain 0.5) with zero residual.
     - moderate
     - A fitted gain outside 0.9 to 1.2 fails the bench.
     - ``tests/fit.test`` (swapped and scaled codes must fail).
   * - R9
     - The power table rested on an optimistic code.
     - moderate
     - The budget carries the corrected buffer figures.
     - Row ``power`` at ``tt`` from ``adc``.

3. Second review
================

The second review read the plan and the specification only. Each case was
rerun on the design as far as its parts exist.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Comparator noise of 0.22 LSB in the slow conversion's last decision can
       turn a code difference of 2 into 1, so an unsettled code passes, while
       transient transistors are noiseless and no row sees it.
     - serious
     - The residue is placed 1.5 to 2 LSB below the threshold (placement
       backs off by four half-LSB steps from the first half step that reads
       1).
     - Placement cases of ``tests/sar_ctrl_tb.sv`` with seeded comparator
       noise. The many-seed ``model_cal`` check is not built yet.
   * - S2
     - A trim step of 0.9 uA net at ``ss_cold`` leaves 1.4 LSB at the third
       decision. Meeting 0.5 LSB needs a step of about 2.2 uA net.
     - serious
     - The net step is 11 current-source fingers a code, about 2.4 uA at
       ``ss_cold``, after ``model/size_refnet.tcl`` asked for about 2.5 uA
       with 20 pF. The base current is set so that code 0 passes at ``tt``.
     - Rows ``settle`` and ``power`` from ``adc``. Power is met at ``tt``;
       settling is met at ``tt`` and ``ff_hot`` but not at ``ss_cold``, where
       the calibration passes codes with up to 3.6 LSB of error, and stays
       listed.
   * - S3
     - No configuration checks the drawn refnet, and ``settle_lsb`` is not
       tied to an extraction.
     - serious
     - A refnet configuration of kind analog comes with the layout, and
       ``adc`` then takes the extracted netlist.
     - Not built yet: listed in ``signoff/pending``.
   * - S4
     - The line fit hides any constant code error, such as units still held
       after calibration (63 LSB).
     - serious
     - ``adc`` fails when the fitted offset lies more than 2 LSB from the
       comparator's own offset, simulated at the same corner without
       mismatch.
     - ``adc`` at every corner and ``tests/fit.test`` (a 63 LSB offset must
       fail).

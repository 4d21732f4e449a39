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
       four sigma, residue under 1 LSB). ``model_cal`` calibrates around the
       model at every corner and repeats it with 50 comparator-noise seeds.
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
       in ``signoff/pending``. ``model_settle`` compares the model with the
       same sweep at every corner (row ``model_match``).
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
       noise, and the 50-seed check of ``model_cal``, which prints how many
       seeds chose a code whose third decision keeps more than 0.5 LSB on the
       model (datasheet, section 7).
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

4. Review of the first circuit
==============================

A review of the first circuit read its netlists, benches and the logs of a
whole sign-off run, and reran short decks at ``ss_cold``. Each finding below
was seen in those runs. The last column says what covers it now and what is
still open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The calibration passed code 0 at every corner and landed on code 1,
       so it adapted nothing.
     - serious
     - The code scales the net class-A current alone, in steps of seven Ia
       units (about 4 uA at ``tt``), with a base that leaves about 0.3 uA
       of net current at code 0.
     - ``adc`` at every corner prints ``cal_code`` and ``lowest_code``. In
       the CI run at commit 3c3e3f6 the logic picks code 1 at ``tt`` and
       ``ss_cold``, where it still passes code 0 (see section 5, F7), and
       code 2 at ``ff_hot``, where it fails code 0. The sweep's lowest
       passing code is 1 at every corner. Code 0 passing at ``tt`` stays
       open, because a higher base would take the calibrated code past the
       power limit.
   * - C2
     - The second decision saw more error than the third and was not
       measured.
     - serious
     - The transition deck records the signed error at the second, third
       and fourth decisions on both paths.
     - ``adc`` prints ``first_settle_lsb`` and the signed table, and
       converts points on both sides of codes 256 and 768. A resistor
       switched into node X at codes 0 and 1 lowered the second decision at
       the calibrated code at ``tt`` from 1.9 to 1.09 LSB, and every edge
       point now lands on its side (``convert_tt`` 0.542 LSB). ``model_dnl``
       carries the error of every decision into its codes and still loses
       up to 1 code at ``tt`` and 5 at ``ff_hot`` in its mismatch samples,
       so rows ``dnl`` and ``missing_codes`` stay listed. Open.
   * - C3
     - The error turned negative from code 2 (overshoot), so pass and fail
       were not monotonic in code.
     - serious
     - Node X is bounded by a resistor and capacitor and the follower gate
       is held, for 58 to 66 degrees of margin at codes 7 and 15.
     - ``refnet_step`` and ``refbuf_loop``. The load-step overshoot of the
       span is 1.7 to 3.2 LSB at ``tt``, over the 0.25 LSB design target,
       and stays open.
   * - C4
     - A trim change disturbed the shared bias lines for about 1 us.
     - serious
     - Each buffer has its own short Ia bias line, and the banks are
       switched at their drains, so no gate charge moves on a code change.
     - A normal calibration conversion now samples 3.5 clocks after the
       trim change instead of 1.5, within its 16 clocks. ``adc`` prints
       ``trim_step_lsb`` from a code change 3.5 clocks before sampling, from
       code 15 and from code 0. In the CI run at commit 3c3e3f6 it is 0.47
       LSB at ``tt``, 1.9 at ``ss_cold`` and 5.9 at ``ff_hot`` against the
       0.1 LSB aim, all from the step down from code 15, which the search
       never takes to a low code. The steps that the search does take keep
       the fourth decision within 0.06 LSB of steady (design notes 6.10),
       and the calibration picks code 2 at ``ff_hot``. The step from code
       15 stays open.
   * - C5
     - Power was met only because the calibration was stuck, and the bias
       gave the least current at ``ss_cold``.
     - serious
     - The step is net class-A current only, and ``bias_gen`` is a VGS/R
       reference whose current does not fall at ``ss_cold``.
     - Row ``power`` at ``tt`` at the code that the calibration picks;
       ``startup`` at every corner.
   * - C6
     - The sweep's passing rule differed from the logic's.
     - moderate
     - The sweep applies the fourth decision's error against the placement
       margin of 1.5 LSB.
     - ``adc`` fails when its lowest code and the logic's differ by more
       than one.
   * - C7
     - The rail charge was read below the simulator's tolerance.
     - moderate
     - Each rail's current is read through a 0 V source in the bench.
     - ``adc`` runs one code twice and fails unless the charges agree
       within 1 percent.
   * - C8
     - Start-up and reset order were not measured.
     - moderate
     - A start-up bench from every node at zero, and an enable-to-reset
       time of 50 us in the datasheet.
     - Row ``startup`` at every corner.

5. Review of the revised reference network
==========================================

The revised plan of the reference network (the first form of
``doc/reference_network.rst``) was reviewed before design work by a
reviewer who read only the specification and that plan. The reviewer's
own decks used sizes of its choosing, since the plan gave none.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A step of 1.2 uA for ``refbuf_n`` left 0.64 LSB on Vrefn at the
       calibrated code at ``ss_cold``.
     - serious
     - ``refbuf_n`` takes the same step as ``refbuf_p``.
     - ``adc`` prints the charge and signed error of both rails.
   * - F2
     - With 1 uA of follower bias the loop's tail was as long as the
       window, so the calibrated code left 0.67 to 0.96 LSB.
     - serious
     - Five bias units of follower bias, a held follower gate and a larger
       X resistor, sized from transients (design notes, section 6.2).
     - Row ``settle`` from ``adc`` at every corner.
   * - F3
     - A W 4 / L 0.5 PMOS shunt left node X below Vrefn at code 15 at
       ``ss_cold``.
     - serious
     - The shunt of ``refbuf_n`` is W 10 / L 0.5 with 3 kOhm in its source.
     - ``adc`` prints Vrefn at codes 0 and 15.
   * - F4
     - The two-diode clamp stack of ``refbuf_n`` did not fit in 1.71 V.
     - serious
     - No clamp. Node X is bounded by a resistor and capacitor.
     - ``refbuf_loop`` and ``refnet_step``.
   * - F5
     - W 1 / L 2 fingers in the bias core starved it at ``ss_cold``.
     - serious
     - Wide low-density devices in the core. The unit current is 1.09
       times that of ``tt`` at ``ss_cold``.
     - ``startup`` at every corner, which also prints the unit current.
   * - F6
     - A diode at X moves the rail with the code or kills the margin.
     - moderate
     - Resistor and capacitor at X, no DC current.
     - ``adc`` prints Vrefp and Vrefn at codes 0 and 15.
   * - F7
     - With the base under Q/(2T) and the step over it, code 1 always
       passes, so the calibrated code is the same at every corner.
     - moderate
     - None in the network alone. The calibrated code now differs between
       ``ss_cold`` and ``ff_hot``, but the logic passes code 0 at ``tt`` and
       ``ss_cold``.
     - ``adc`` prints ``cal_code`` and ``lowest_code``. Open.
   * - F8
     - Power over 40 uW at ``tt`` once F1 was fixed and the calibrated code
       was 3.
     - serious
     - The calibrated code stays at 1 or 2.
     - Row ``power`` at ``tt``.
   * - F9
     - Switching 32 gates onto the bias line on a code change lifted the
       line by 1 V and left Vrefp 6 mV off at the next sampling.
     - moderate
     - Drain switches, so the gates stay on the line.
     - ``trim_step_lsb`` of ``adc``, still over its aim (see C4).
   * - F10
     - A fixed clamp level made the error overshoot at high codes.
     - moderate
     - No clamp.
     - ``refnet_step``. Overshoot is still over the design target.
   * - F11
     - The clamp conducted in steady state at code 0.
     - minor
     - No clamp.
     - Not applicable.

6. Review of the drawn converter and of the revised plan
========================================================

A review of the drawn converter read its netlists, benches, design notes and
the logs of a whole sign-off run, and reran transients on that run's
extracted transition netlists (D1 to D8; D9 came from a later run). The
plan revised for them was then given, with the specification alone, to a
reviewer who had no part in it (E1 to E5). Figures marked "signoff sim"
come from ``signoff sim signoff/tsar.toml BENCH --corner CORNER`` on the
commit named; the others from the CI run named in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The calibration watched the fourth decision, which sees a quarter of
       the second decision's error, and the second decision kept up to
       2.1 LSB at the chosen code.
     - serious
     - Two clocks on the second and third decisions in every conversion,
       and a low-code resistor at node X sized for code 1 (design notes
       6.11).
     - Row ``first_settle`` of ``adc``. Paths 10 and 01 read 0.29 LSB or
       less at code 1 at every corner, but path 00 reads 0.512 LSB at
       ``tt`` and 0.754 LSB at ``ff_hot`` (CI run at commit 1971898), so
       the row is open.
   * - D2
     - Power was met only because the calibration passed code 0 falsely.
     - serious
     - The sweep's rule equals the logic's; row ``false_pass`` holds the
       sweep's lowest passing code at or below the logic's.
     - Rows ``false_pass`` and ``power`` of ``adc``. The calibration picks
       code 1 with the sweep's lowest passing code 0 at every corner, and
       draws 34.4 uW at ``tt`` (CI run at commit 1971898).
   * - D3
     - The rails rang after the MSB switching, and loop margin was never
       measured at the codes in use.
     - serious
     - ``refbuf_loop`` and ``refnet_loop`` measure all 16 codes. Code 1,
       at 42.9 degrees when first measured, has 50 degrees or more after
       the low-code resistor was cut to 200 um.
     - Rows ``buffer_pm`` and ``refnet_pm`` (47.8 degrees at worst,
       ``ss_cold``). ``refnet_step`` still overshoots by 2.4 to 2.5 LSB,
       row ``step_overshoot`` is open.
   * - D4
     - Errors were read against 2(Vrefp - Vrefn)/1024 and only paths 10
       and 01 were run.
     - moderate
     - Errors in the array step that each held run measures, four paths,
       ``full_scale_v`` printed.
     - ``adc`` prints ``full_scale_v`` (1.4965 V at ``tt``) and the
       signed table of paths 10, 01, 11 and 00 at decisions 2 to 5.
   * - D5
     - The model was judged at codes it does not choose and at the third
       decision alone.
     - serious
     - The second decision compared at codes 0 to 3 and the chosen code,
       the model's code compared with the sweep's, DNL from transition
       levels.
     - Rows ``model_first_match`` and ``model_code`` of ``model_settle``,
       and ``model_dnl``. The model chose code 1 as the sweep does at
       ``tt``; agreement is open (0.343 and 0.316 LSB at ``tt``).
   * - D6
     - The layout is a placer and router, and the replica and follower sit
       in separate wells.
     - serious
     - Not in this revision. The drawn cell follows the changed sizes and
       stays DRC clean and LVS matched.
     - ``signoff run signoff/refnet.toml``. Rows ``vrefp_offset`` and
       ``vrefn_offset`` are open.
   * - D7
     - ``make mismatch`` and ``make crossings`` were not completed.
     - moderate
     - Run each alone.
     - Not run in this revision.
   * - D8
     - The trim step, the load step and Vrefn at code 0 at ``ff_hot``
       were missing from the pending list.
     - moderate
     - Rows of the project: ``trim_step``, ``step_overshoot``,
       ``vrefp_offset`` and ``vrefn_offset``.
     - All four are listed in ``signoff/pending`` with their figures.
   * - D9
     - At ss, 1.71 V and 85 C the bias current falls, and the chosen
       code 1 settles to 0.758 LSB.
     - moderate
     - None kept: three PTAT attempts missed or worsened listed rows
       (design notes 6.13).
     - Rows ``settle_slow_hot`` and ``first_settle_slow_hot``, open.
   * - E1
     - An extra clock on the second decision alone moves the problem to
       the third.
     - serious
     - Two clocks on both.
     - ``tests/sar_ctrl_tb.sv`` checks the strobes of every conversion.
   * - E2
     - The normal conversion sampled inside the bias lines' settling after
       a trim change.
     - serious
     - The next code is set after the last decision of the slow
       conversion, which then keeps one more clock, so the step comes
       5.5 clocks before the MSB switching. With 4.5 clocks the normal
       conversion after the step from code 8 to 4 read its fourth decision
       wrongly at ``ff_hot`` and the calibration chose code 6.
     - ``tests/sar_ctrl_tb.sv`` checks 687.5 ns before every normal
       conversion. ``logic_tb``'s 2 us lag case still passes a code
       falsely and is listed.
   * - E3
     - Both conversions slew at a slewing code and agree.
     - serious
     - The slow code must also lie within 1 LSB of the settled code 574.
     - ``logic_tb`` case ``slewing`` raises the flag.
   * - E4
     - The fourth decision cannot bound the second with one linear step.
     - serious
     - The base and step are set so that the lowest passing code is 0 at
       every corner and code 1 carries the margin.
     - ``adc`` prints ``lowest_code``, ``step_ratio`` (2.84 at ``tt``, of
       the supply current) and the errors at code 1. Mismatch samples were
       not run.
   * - E5
     - A 20-hit density estimate would pass a DNL near half the limit.
     - moderate
     - Transition levels found by bisection with noise off.
     - ``model_dnl`` prints ``dnl_lsb`` from the levels and the density
       figures beside them.

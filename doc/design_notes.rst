..
   design_notes.rst   Design failures met and their fixes

==============================
TelemetrySarAdc design notes
==============================

1. Purpose
==========

Each failure met while designing the blocks is kept here with its cause and
its fix, so that the same trap is not met twice.

The figures of sections 2 and 3 come from the block benches and from
scratch decks run on each cell while it was sized; the scratch decks are
not kept. The figures of sections 4 and 5 come from the converter bench,
``signoff sim signoff/tsar.toml adc --corner CORNER``, or from
``signoff run signoff/tsar.toml``, at the commit or on the variant that each
section names.

2. Reference network
====================

2.1 Mirror ratios set by width
------------------------------

A W 7 um PMOS source against a W 1 um diode gave 2.5 times the current
instead of 7, because the PDK bins its models by width. Ia came out low, the
shunt of refbuf_p was off at code 0 and Vrefp sat 90 mV low. Every current
source and bias diode is now built from identical fingers (W 1 um, L 2 um),
and ratios are set by the count of fingers.

2.2 Shunt of refbuf_n too strong at ff_hot
------------------------------------------

A low-threshold PMOS shunt of W 8 um, L 0.5 um ran at a source-gate voltage
of about 0.1 V at ff_hot. Node X rose to 1.78 V, the follower bias source
entered triode and Vrefn sat 36 mV high. The shunt is now W 2 um, L 1 um.

2.3 Follower and replica in strong inversion at code 15
-------------------------------------------------------

At code 15 the follower gate fell to 0.16 V, the replica's sinks entered
triode and the rail error reached +30 to +56 mV. The drain-voltage difference
between replica and follower added -14 mV at code 0 through DIBL. The
follower and replica now have W/L of 16 at L 2 um, the follower bias base is
two fingers, and the replica of refbuf_p has a half finger more at its base.

2.4 Current of refbuf_n
-----------------------

refbuf_n drew 8.6 uA at code 3 until its replica was halved (half width at
half bias), which keeps the gate-source voltage of the replica equal to that
of the follower.

2.5 Loop opened without the X load
----------------------------------

Breaking the buffer loop at the shunt gate removes the shunt's gate
capacitance from node X, which hides the X pole. The stability bench loads X
with a dummy copy of the shunt device, and refnet brings the follower drain
and the shunt gate out as separate ports of its open variant so that the
break can be made from a deck.

3. Comparator and sampling switch
=================================

3.1 Sampling switch with regular-threshold devices
--------------------------------------------------

With regular-threshold devices the transmission gate had 94 kOhm at an input
of 0.95 V at ss_cold (137 ns against 1.46 pF), because 1.71 V at -40 C leaves
almost no overdrive at mid-rail. The gate now uses low-threshold devices
(2.15 kOhm worst case, 3.1 ns).

3.2 First comparator too noisy
------------------------------

The first cut (input pair 4/0.3 um, tail W 2 um, 20 fF on the integrating
nodes) gave 0.40 mV rms at tt. The pair ran at a gm/Id of about 13 with an
integration time of 0.67 ns, and its small area added flicker noise. A
16/0.5 um pair with a 0.5/0.5 um tail brought it to 0.23 mV. Removing the
integrating capacitors instead gave only 0.33 mV, so they stay. The larger
pair also brought the offset sigma from 5.9 mV to 2.0 mV.

3.3 Bench traps
---------------

The ``meas`` command prints ``name = value`` lines, which sign-off judges as
figures, so the comparator decks compute their results as vectors and echo
only the figures. Inside ``.control`` the characters ``<`` and ``>`` act as
redirections and left stray files, so comparisons use ``lt`` and ``gt``. The
SR latch can power up in either state, so a transient that times a decision
starts from a known decision.

4. Converter bench
==================

4.1 Simulator tolerance moved the calibration
---------------------------------------------

With ngspice's default relative tolerance (1e-3) the whole-converter run
(``signoff sim`` of ``adc`` at tt on the circuit of commit cc01103) chose
trim code 9 at tt where the same run at 1e-4 chose code 2, and the
comparator deck read a systematic offset of 3.6 mV against 0.24 mV. The
floating top plates and the comparator's integrating nodes carry errors of
the order of a millivolt at the default tolerance, which is more than the
1.5 to 2 LSB placement of the calibration input. Every bench now runs at a
relative tolerance of 1e-4, set once in the sign-off configuration.

4.2 Cosimulated logic with a 39-bit port
----------------------------------------

The first d_cosim wrapper had one 39-bit output vector, and ngspice hung at
the start of the transient, because its Icarus interface carries one 32-bit
word per port. The wrapper now has two output vectors (control and status).

4.3 Simulation time of the whole converter
------------------------------------------

The first converter bench waited 36 us for the divider to start and took
about ten minutes for the conversion run alone. The run now starts from the
enabled operating point, releases reset after 1.5 us, uses the KLU solver
and aligns the DC input windows to the conversion frame, so that each window
of one conversion holds exactly one sampling instant.

4.4 Converter bench on the extracted network
--------------------------------------------

On the extracted reference network, with the three corners side by side in
``.ci/run``, the conversion run of ``adc`` took 9.4 minutes instead of 5,
and the bench passed its time-out of 15 minutes (CI run at commit a403ddc).
The time-out is now 30 minutes. The plan's aim of 15 minutes at one corner
on one thread is not met on the extracted network.

4.5 Transition sweep at the run conversion's timing
---------------------------------------------------

The sweep now follows the run conversion, with strobes 0, 2, 4, 5 and 6
clocks after the first and the switching of bits 8, 7, 6 and 5 between
them, on paths 10 and 01 (input of 63 LSB) and 11 and 00 (input of 319 LSB,
so that bit 7 switches the same way as bit 8). Errors are read in the array
step that each held run measures from the settled moves of bits 7, 6 and 5.
That step is 5.4 to 5.5 percent below 2(Vrefp - Vrefn)/1024 at every code,
because the top-plate parasitic attenuates the array, so an error reads
about 6 percent larger than in LSB of the rails, and the step gives a
differential full-scale input of 1.4965 V at code 1 at tt.

At tt (``adc``, commit 93fb823) the fourth decision of path 10 reads
0.775 LSB at code 0, under the placement margin of 1.5 LSB, so the sweep
passes code 0 and the chosen code is 1. There the second decision reads
0.475 LSB on path 10, which leaves 0.025 LSB to the 0.5 LSB of row
first_settle. The quiescent supply current of the reference network rises
from 5.93 uA at code 0 to 16.86 uA at code 1, a step ratio of 2.84. That
current holds parts that do not scale with the code, such as the divider's,
so the ratio of the net class-A current, which could not be read apart
from them in this deck, is higher. The
third decision at code 1 is 0.231 LSB at worst (path 11).

The fourth decision of paths 11 and 00 reads -0.15 to -0.18 LSB at code 2
and -0.6 to -0.9 LSB at every code from 3 to 15, where path 10 reads -0.10
to -0.15 LSB. On those paths bit 7 draws its charge in the same direction
as bit 8. tsar_model, whose only settling term is the rails' response,
reads -0.42 to -0.81 LSB there (``model_settle`` at tt, commit 93fb823), so
the error is most likely a slow part of the rails' recovery that falls only
slowly with the code. It is gone within 0.5 us, because the held reads of
path 11 at code 15 move by at most 0.035 LSB between holds of 0.5 us and
2 us. No row judges the fourth decision off the calibration path, so it
stays open.

4.6 Run time of the doubled sweep
---------------------------------

The four paths double the sweep to 128 runs. A run took 13 to 18 s on one
thread beside other work, of which 3.7 s is the start and the operating
point, and a normal run had 1,209 time points, most of them at the edges
and strobes. Neither the hold nor the largest time step set the run time:
a held run with holds of 0.5 us took 13.4 s against 14.5 s with 2 us, and a
normal run with a 5 ns step 19.7 s against 20.0 s with 2 ns (scratch decks
of code 15, path 11, at tt). The runs without a trim step now track for
0.1 us instead of 0.5 us, because their operating point is already
settled. With 50 ns steps in the held runs as well, four runs of code 1
on path 10 took 64.8 s instead of 74.0 s side by side. At tt (commit 93fb823
against c9a958a) every printed figure of ``adc`` stayed the same to the
last digit, while entries of the signed table at codes 3, 6 to 8 and 10 to
12 moved by up to 0.016 LSB, the same size as the change from a 2 ns to a
5 ns step in a normal run. Steps of 50 ns in the held runs gave the same
moves (commit 589774d) and were dropped, because their own share could not
be told apart in the time left. The sweep now queues in twelve parts
behind the convert deck's slot, so that the third process takes the sweep
once the convert deck ends. ``adc`` at tt took 17.1 minutes at commit
c9a958a, 21.5 minutes at commit 589774d and 15.5 minutes at commit
93fb823, with other benches on the machine in every run, and the convert
deck sets most of that time. ``model_settle``, whose transistor sweep now
has 128 runs in three processes, took 12.8 minutes at tt (commit 93fb823).

4.7 Second decision at ss_cold and ff_hot
-----------------------------------------

At ss_cold (``adc``, commit 93fb823) the sweep again passes code 0, whose
fourth decision reads 0.942 LSB on path 10, and the logic chooses code 1.
There the second decision reads 0.653, 0.460, 0.511 and 0.316 LSB on paths
10, 01, 11 and 00, so row first_settle misses with 0.653 LSB, while the
third decision stays within 0.261 LSB (row settle met). The supply current
of the reference network steps from 6.23 uA to 17.60 uA (ratio 2.83), which
does not carry the second decision under 0.5 LSB at this corner. No change
of the design was made here. The fourth decision of paths 11 and 00 reads
-0.31 LSB at code 1 and down to -0.93 LSB at code 4, the same pattern as at
tt, and a trim step from code 15 to code 1 moves the third decision by
0.656 LSB.

At ff_hot (same commit) the sweep passes code 0 (fourth decision 1.335 LSB
on path 10), while the convert deck, which still runs the earlier
sar_ctrl, chose code 2. At code 2 the second decision overshoots to -0.436,
-0.595, -0.803 and -0.962 LSB on paths 10, 01, 11 and 00, so first_settle
reads 0.962 LSB, and at code 1 it still reaches -0.650 LSB on path 00. The
third decision stays within 0.374 LSB.

5. Calibration
==============

5.1 False pass of code 0 at ss_cold
-----------------------------------

In the first corner run (``signoff run`` at commit cc01103) the calibration
at ss_cold chose code 1, so it had
passed code 0, although the critical-transition error at code 0 was
4.56 LSB and the error at the chosen code 1.17 LSB. At tt the same logic
failed code 0 (3.67 LSB) as intended. At ss_cold code 0 leaves so little net
class-A current that the double-bit-time conversion is unsettled as well,
and the two conversions agree on the same wrong code. The search relies on
the double-bit-time conversion being settled at every code, which holds only
while the lowest code carries enough base current.

5.2 Detection passes codes with several LSB of error
----------------------------------------------------

With the input placed 1.5 to 2 LSB below the fourth decision's threshold,
the calibration passed codes whose critical-transition error at the third
decision was 1.6 to 3.6 LSB. The fourth decision is strobed one window
later and sees half the rail error, so an error of a few LSB at the third
decision rarely carries its residue across the placement margin. The added
step must therefore take the error from about 3.6 LSB down to 0.5 LSB,
which is what the second review found for the trim step.

5.3 Power against settling at ss_cold
-------------------------------------

The first corner run drew 45.0 uW at tt (calibrated code 2) and left
1.17 LSB at ss_cold. Three retunes of the buffer currents were recorded, each
run through the converter bench at tt and ss_cold on a variant of commit
cc01103 (attempt 2 was then committed as 3786c3e).
All three had the replica cut to a quarter of the follower and a step of 14
fingers of Ia, 3 of follower bias and 1 of replica a code (net step about
2.4 uA at ss_cold). The base currents (Ia, follower bias, replica, in
fingers) and the results of the converter bench were as follows.

========== ============ ================= ===================
Attempt    Base         tt                ss_cold
========== ============ ================= ===================
1          17 / 11 / 3  34.98 uW, 0.549   27.91 uW, 0.705
2          21 / 11 / 3  38.69 uW, 0.379   30.91 uW, 0.621
3          24 / 13 / 3  41.41 uW, 0.268   33.09 uW, 0.528
========== ============ ================= ===================

The second figure of each cell is the settling error in LSB at the code
that the calibration chose (code 1 in every case). Settling follows the
follower bias, which sets the slew rate at node X, more than the net
class-A current. Attempt 2 was kept, because it meets the power limit at tt
and the settling limit at tt. The settling row at ss_cold stays unmet with
its best figure of 0.528 LSB (attempt 3, which misses the power limit).

5.4 Decoupling capacitance
--------------------------

Two more sizes of Cdec were tried with the kept buffer currents, each a
variant of commit 3786c3e run through the converter bench at tt and
ss_cold and, for 15 pF, through ``refbuf_loop`` at every corner. At 30 pF a
rail the settling error at the calibrated code rose to 0.597 LSB at tt and
0.712 LSB at ss_cold, because the loop recovers with Rout times Cdec and the
larger capacitor slows the tail more than it lowers the first droop. At
15 pF the error at ss_cold fell to 0.546 LSB, still above the limit, while
the loop phase margin fell to 41.3 degrees at ss_cold, below the 45 degree
limit, so Cdec stays at 20 pF.

6. Reference network, second revision
=====================================

The figures of this section come from transition decks of the converter
core (the critical transition at each code, as in the ``adc`` bench) and
from ``refbuf_loop``, run at each corner on scratch variants of the buffer
schematics that are not kept. Attempts 1 to 3 used a stand-in for
``bias_gen`` with a flat unit current of 0.28 uA. Settling figures are the
third decision's error at code 2, which the calibration chose at every
corner once code 0 failed.

6.1 Node-X diode moved the rail with the code
---------------------------------------------

With the code scaling Ia alone and the follower bias fixed, the diode at X
(a fourteenth of the shunt) carried a current that follows the shunt
current. The follower current rose from 1.0 to 3.5 uA between code 0 and
code 15, and Vrefp rose by 44 mV. The diode was replaced by a resistor in
series with a capacitor, which bounds X near crossover and carries no DC
current.

6.2 Settling against phase margin
---------------------------------

The following table records the attempts. Each figure pair is tt and
ss_cold.

========= ======================================== =============== ============
Attempt   Change                                   Settle (LSB)    Margin (deg)
========= ======================================== =============== ============
1         1 MOhm and 2 pF at X, follower W 10       0.05, 0.31      22 to 32 at
          L 1, five follower bias units                             codes 7, 15
2         400 and 300 kOhm at X, 3 kOhm in the      0.36, 0.49      40 to 56
          refbuf_n shunt source
3         as 2 with the kit's res_high_po at X      0.52, 0.50      47 to 56
4         0.3 pF at X                               0.11, -0.09     45.1 at
                                                                    ff_hot
5         0.8 pF on the follower gate, 370 and      0.09, -0.02     51.8 at
          310 kOhm at X                                             ff_hot
========= ======================================== =============== ============

The crossover rises with the shunt current, so a resistor large enough for
fast settling at code 2 left too little margin at codes 7 and 15. The
margin limit came from the follower gate, which followed the rail through
the follower's gate-source capacitance near crossover. Holding the gate
with 0.8 pF raised the margin at codes 7 and 15 to 58 to 66 degrees, which
left room for a larger resistor at X.

6.3 A code change left the rail unsettled at the next sampling
--------------------------------------------------------------

With 2 pF at X, a code change from 15 to 2 1.5 clocks before sampling left
7.2 LSB at the third decision against 0.56 LSB steady, because X must move
to the shunt's new gate voltage and the capacitor held it there through
the resistor. At 0.3 pF the same change left 0.02 LSB against 0.07 LSB.

The converter bench then chose code 6 at every corner (81 uW at tt),
because codes 4 and 5 failed the comparison after a downward code change.
The banks were switched at their gates, and a bank that turned on dumped
its gate charge (about 0.25 pC from the supply level) onto the local bias
line. The line rose from 0.75 to 1.11 V, every Ia unit turned off, and
Vrefn was still 35 mV high at the next sampling. The banks are now switched
at their drains, so the gates stay on the bias line. The same change from
code 8 to code 4 leaves 1.3 mV on Vrefp and 1.6 mV on Vrefn at the next
sampling.

6.4 PMOS pass device of the trim gates at ss_cold
-------------------------------------------------

A PMOS pass device alone between the bias line and a bank's gates stopped
near its threshold at ss_cold, so a bank that should have been on stayed
half off and the power at code 2 was that of code 1. An NMOS half was
added before the gate switching was replaced by drain switches.

6.5 Shunt width against headroom and margin at the top code
-----------------------------------------------------------

A step of ten Ia units puts about 84 uA through each shunt at code 15. The
PMOS shunt of ``refbuf_n`` (W 10 um with 3 kOhm in its source) then pulled
node X so low at ss_cold that Vrefn fell 89 mV (``refbuf_loop`` at ss_cold),
which would move the placement of the calibration input made at that code.
The shunts were widened (W 5 um for ``refbuf_p``, W 20 um with 1 kOhm for
``refbuf_n``), which cost 6 degrees of margin at codes 7 and 15. The
resistor and capacitor at X were then set (240 kOhm with 0.5 pF for
``refbuf_p``, 230 kOhm with 0.4 pF for ``refbuf_n``) for at least 46
degrees on the extracted cell (``signoff run signoff/refnet.toml``).

6.6 Rail wiring estimate hid phase margin
-----------------------------------------

The schematic of ``refnet`` carried an estimated 10 Ohm and 40 fF between
each buffer and its decoupling bank. Margins measured with it were 5 to 6
degrees higher than without it, so the buffer sizes of attempts 1 to 5
(section 6.2) were chosen on optimistic margins. The drawn cell has no such
resistance (its extraction is capacitance only), and the estimate was
removed when the cell was drawn.

6.7 Load-step overshoot
-----------------------

``refnet_step`` draws the transition charge of 0.24 pC from both rails in
1 ns. At tt the span droops by about 15 LSB and overshoots by 1.7 to 3.4
LSB on the way back (run at commit a403ddc), against a design target of
0.25 LSB. Node X lags the rail after the shunt has turned off, so the rail
passes its level before the shunt takes its current again. The overshoot
reaches the comparator through the MSB capacitors at about a quarter of its
size, and the third decision's settling error stays under 0.3 LSB at the
calibrated code, but the target is not met and is recorded as open.

6.8 Code changes on the extracted network
-----------------------------------------

With 0.4 and 0.5 pF at node X (section 6.5) and the extracted network, a
code change 1.5 clocks before sampling leaves the third decision 19.5 LSB
off its steady value at tt, 12.0 at ss_cold and 1.1 at ff_hot
(``trim_step_lsb`` of ``adc`` in the CI run at commit 38ce525). The
capacitor at X holds the node at the shunt's old gate voltage through the
resistor. At ff_hot the calibration failed codes 1 to 5 after downward code
changes and picked code 6 (137 uW), and the bench stops on its check against
the sweep's lowest code. The capacitor was set for phase margin after the
estimated rail wiring was removed, and no size of it met both the margin on
the extracted cell and the code-change aim in the time left. This is open.

6.9 Node X resistor at the lowest codes
---------------------------------------

At the calibrated code 1 the second decision kept 1.5 to 1.9 LSB at tt
(``adc`` in the CI run at commit 36d4c59), which made the point above the
code 256 edge convert one code low and left codes 192, 256, 767 and 831
narrow in the model. The loop was too slow at the low shunt current of that
code. Scratch transition decks on the extracted network, with an ideal
resistor added between node X and its resistor at every code, gave the
following second-decision errors in LSB at code 1 (paths 10 and 01).

========== ================ ================ ================
R at X     tt               ss_cold          ff_hot
========== ================ ================ ================
240 kOhm   1.60, 1.91       1.15, 1.48       2.45, 2.71
480 kOhm   0.73, 1.19       0.41, 0.77       1.82, 2.22
720 kOhm   0.28, 0.76       -0.01, 0.37      1.51, 1.94
960 kOhm   0.01, 0.51       -0.25, 0.14      1.32, 1.75
========== ================ ================ ================

At 960 kOhm the margin at codes 7 and 15 fell to 25 to 31 degrees and
code 2 overshot by up to -2.1 LSB, so the added resistor is switched in at
codes 0 and 1 only. It sits between the 240 kOhm resistor and the
capacitor, away from node X, and one switch on each of trim1 to trim3
bypasses it. The bypass needed three tries, with the worst margin of
``signoff run signoff/refnet.toml`` at ss_cold:

========================================== ==================================
Bypass switch                              Worst margin
========================================== ==================================
W 0.42 um, L 0.15 um                       28.4 degrees (refbuf_n, code 15)
W 4 um, L 0.15 um                          29.8 degrees (refbuf_n, code 15)
W 4 um, L 0.35 um, low threshold           41.0 degrees (refbuf_n, code 15)
as above, with an NMOS half in refbuf_n    47.9 degrees (refbuf_n, code 15)
========================================== ==================================

Node X of refbuf_n falls to about 0.9 V at code 15 at ss_cold, where a PMOS
bypass alone is barely on.

Drawn this way, 720 kOhm of the kit's high-resistance poly (780 um) gave
0.62 and 1.09 LSB at tt (``model_settle`` at tt, transistor sweep), against
0.01 and 0.51 LSB with the ideal resistor. The 240 kOhm resistor next to
node X, 260 um of the same poly, carries enough capacitance of its own to
bypass the added resistor near crossover. Both resistors were then drawn
in the high-sheet poly, about 7.4 kOhm/um against 1 kOhm/um, so eight times
shorter. Scratch transition decks on each extracted variant gave the
following errors at the second decision in LSB (paths 10 and 01), at code 1
for tt and ss_cold and at code 2, where ff_hot calibrates, for ff_hot.

=============================== ================ ================ ================
Added resistor                  tt, code 1       ss_cold, code 1  ff_hot, code 2
=============================== ================ ================ ================
none (commit 36d4c59)           1.60, 1.91       1.15, 1.48       0.57, 1.14
720 kOhm, high-sheet, 240 kOhm  0.63, 1.11       0.33, 0.72       0.67, 1.24
of high-resistance poly
720 kOhm, both high-sheet       0.41, 0.89       0.04, 0.42       0.86, 1.41
1.1 MOhm, both high-sheet       0.27, 0.77       -0.07, 0.33      0.86, 1.41
=============================== ================ ================ ================

The high-sheet versions could not be kept. With them the convert deck of
``adc`` needed 46,400 Newton iterations in its first 2 us against 2,400
(2,100 time points against 808), and had not reached its pause after 35
minutes. The count stayed the same with 20 fF added at the node between
the two resistors, with 4 um bypass switches instead of 1 um, and with the
high-sheet resistors replaced by ideal ones of the same value, so the cause
lies in the short network and was not found. The kept network is drawn in
the high-resistance poly, with 240 kOhm (260 um) next to node X, 720 kOhm
(780 um) toward the capacitor, and low-threshold bypass switches of
W 4 um, L 0.35 um with an NMOS half in refbuf_n. Its worst margin on the extracted cell is 47.9
degrees (refbuf_n, code 15, ss_cold), and refbuf_p at code 0 rose from 46
to 57 degrees to 71 to 75 degrees.

6.10 Trim changes before a calibration conversion
-------------------------------------------------

The calibration at ff_hot failed code 4 after the step from code 8 and
chose code 6 (section 6.8). Scratch transition decks on the extracted
network gave the following errors at the second, third and fourth
decisions at tt, in LSB, for a step 1.5 clocks before sampling, against the
steady run of the same code.

================================= ======================= =======================
Variant                           8 to 4 (steady)         15 to 1 (steady)
================================= ======================= =======================
as drawn                          -3.64, -1.02, -0.34     57.8, 20.9, 5.78
                                  (-1.02, -0.34, -0.17)   (1.60, 0.30, -0.20)
shunt split with the trim banks   -3.14, -0.84, -0.32     6.13, -1.55, -2.19
                                  (-0.41, -0.15, -0.13)   (2.98, 0.99, -0.21)
as above, 100 pF on the Ia lines  -1.84, -0.45, -0.21     -0.19, -0.18, -0.44
                                  (-0.36, -0.13, -0.14)   (3.00, 1.00, -0.21)
================================= ======================= =======================

Two causes add. Node X holds the old shunt gate voltage through its
capacitor, and the drain switch of an Ia bank kicks the local Ia line
through the bank's gate-drain capacitance. A shunt split into slices that
switch with the banks keeps node X still, but its narrow slice at code 1
raised the second decision's error to 2.98 LSB, so it was not kept. With
the step 3.5 clocks before sampling, the network as drawn left the fourth
decision within 0.06 LSB of its steady value at every step of the search
(8 to 4, 4 to 2, 2 to 1, 4 to 6, 6 to 5 and 15 to 8) at tt and ff_hot. A
normal calibration conversion of ``sar_ctrl`` now samples two clocks later
within its 16 clocks, which adds no cycle. In the CI run at commit 3c3e3f6
the calibration picked code 2 at ff_hot, and the step from code 15 to the
calibrated code, which the search never takes, still moved the third
decision by 0.47 LSB at tt, 1.9 LSB at ss_cold and 5.9 LSB at ff_hot
(``trim_step_lsb`` of ``adc``).

6.11 Ring at code 1 with two clocks on the second decision
---------------------------------------------------------

With the second and third decisions strobed two clocks after their
switchings, the extracted network of commit 88807a0 read 0.63 and 0.44 LSB
at the second decision at code 1 at ss_cold (paths 10 and 01), the code
that corner calibrates to. An MSB-only transient of the same network showed
why: code 1 rang with a period near 130 ns (-2.0 LSB at 100 ns, +0.6 LSB at
185 ns), against a smaller and shorter ring on the schematic. At codes 0 and
1 node X carries 960 kOhm, and its parasitic pole (about 60 fF, the
resistor's own capacitance included) takes most of the margin.

The low-code resistor (RXL) and the node X capacitor (Cx) were sized
together, because a smaller resistance lowers the phase lag of the X pole
but enlarges the slow tail that Cx leaves after a charge, roughly as
1/(Rx^2 Cx). Each variant was run through scratch transition decks at the
new timing on its extracted layout, except the row marked est., which
placed an ideal resistor across the drawn 780 um. The table gives the worst
second decision at code 1 over both paths in LSB of 2(Vrefp - Vrefn)/1024,
the margin at code 1 from ``refbuf_loop`` at tt and ss_cold, and the fourth
decision at code 0 reached from code 1 at tt, as the search reaches it
(fail at 1.5 LSB).

============================ ======================= ============ ===========
RXL, Cx (refbuf_p, refbuf_n) Code 1, tt / ss / ff    Margin       Code 0
                             (LSB)                   (degrees)    from 1
============================ ======================= ============ ===========
780 um, 16 / 14 um           not run / 0.63 / -0.26  not run      not run
390 um, 16 / 14 um (est.)    -0.16 / 0.23 / -0.39    not run      0.96
390 um, 20 / 18 um           0.20 / 0.35 / -0.28     44.7 / 42.9  1.08 (est.)
200 um, 24 / 21 um           -0.19 / 0.11 / -0.26    53.8 / 50.5  1.24
200 um, 20 / 18 um (kept)    -0.27 / 0.07 / -0.36    53.4 / 50.4  1.11
============================ ======================= ============ ===========

``refbuf_loop`` measured code 1 for the first time with the third variant,
and found it under 45 degrees (refbuf_n) while every other code kept 48
degrees or more. A larger Cx slows node X after a trim change, so code 0
reached from code 1 reads more error at the fourth decision than when
steady (0.79 LSB at tt). That direction fails codes rather than passing
them falsely, but at 24 um it left only 0.26 LSB before code 0 would fail at
tt, where the calibration would then choose code 2 and miss the power
limit. The kept variant has 200 um (about 185 kOhm) and Cx of 20 and 18 um.
Its worst margin over all 16 codes is 50.0 degrees at tt and 47.8 degrees
at ss_cold (high codes, which it does not change), and code 2 reads
-0.45 LSB at ff_hot (path 01).

The load step (``refnet_step``) still overshoots. The capacitor at node X
makes the loop integrate, so the rail must give back the area of its droop
as overshoot, and the tail is about Q/(gm_sh gm_fol Rx^2 Cx). Raising Rx
toward the X pole (390 and 520 um at codes 2 and up, schematic) or Cx
beyond 24 um trades the tail for ringing or for a slow trim change, and no
size of the present topology came near 0.25 LSB on the 1 ns step. The row
is listed in signoff/pending.

The variants above were judged on paths 10 and 01 only. The converter bench
also runs paths 11 and 00 (input +-319 LSB), and there code 1 overshoots
more at the second decision: -0.51 LSB on path 00 at tt (``adc`` at tt,
merged network of this section), and -0.75 LSB at ff_hot with Cx of 20 um
or -0.65 LSB with 24 um (scratch decks), against -0.29 and -0.38 LSB on
path 01. Paths 01 and 00 make the same first switching, and their rails
gave the same charge to it (0.140 and 0.137 pC at ff_hot on both), so the
difference does not come from the rails' droop. Holding the reference run
0.5, 1.0, 1.5 and 2 us before each strobe moved path 00's second decision
at tt from -0.41 to -0.48, -0.505 and -0.513 LSB, a settling with a time
constant near 0.45 us rather than a leak, while path 01 moved by 0.02 LSB.
The source of that input-dependent component has not been found, and
``first_settle`` is listed where it misses.

At cal_done the trim moves once more, from the lowest passing code to the
chosen one (code 0 to code 1 at every corner), 4.5 clocks before the MSB
switching of the first conversion, which then reads up to -1.6 LSB at the
second decision at tt. Scratch transition decks with the same step one
conversion (16 clocks) earlier gave the second, third and fourth decisions
within 0.02 LSB of the steady code 1 at tt, ss_cold and ff_hot, so the
second conversion after cal_done is the first with settled rails.

6.12 Comparator memory and the node X capacitor at code 1
----------------------------------------------------------

The scratch runs of design notes 8.20 were carried on to all four paths at
code 1, on the part decks that ``signoff sim`` wrote for ``adc`` at commit
b449685 (tt) and that the CI run at commit ddd8e09 wrote (ss_cold and
ff_hot), each with a normal and a held run, and with one element changed
at a time in the cell netlist. The second decision in LSB of the array
step, paths 10, 01, 11 and 00:

=================================== =============================== ===============================
Variant                             tt                              ff_hot
=================================== =============================== ===============================
as in the bench                     -0.114, -0.294, -0.334, -0.512  -0.314, -0.384, -0.682, -0.754
no comparator on the top plates     -0.293, -0.477, -0.258, -0.476  not run
tail reset in the comparator        -0.263, -0.439, -0.244, -0.423  -0.526, -0.600, -0.537, -0.609
tail reset, Cx 24.5 and 22 um       -0.172, -0.344, -0.152, -0.329  -0.415, -0.488, -0.426, -0.497
tail reset, Cx 28.3 and 25.5 um     -0.114, -0.285, -0.094, -0.270  -0.346, -0.419, -0.357, -0.429
=================================== =============================== ===============================

The comparator's tail floated between strobes. After a strobe it crept up
through the input pair, whose gate charge then depended on the residue
and on how long ago the last strobe was, so a read 250 ns after a strobe
differed from one 2 us after it in proportion to the residue. A PMOS that
holds the tail at vdda in reset turns the pair off, and its gate charge
then depends on the input alone: the residue-proportional part is gone
and the comparator leaves the paths within 0.06 LSB of the runs without
it. At tt the noise went from 0.230 to 0.229 mV and the offset sigma of
ten samples from 1.99 to 1.71 mV (``comp_noise`` and ``comp_offset``, CI
run at commit ddd8e09 against ``signoff sim`` of the new cell).

What is left at each input is the rails' overshoot, the tail that the node
X capacitor leaves after the MSB charge, of size about
Q/(gm_sh gm_fol Rx^2 Cx) and time constant Rx Cx. At code 1 Rx Cx was about
0.34 us, close to the 250 ns between the MSB switching and the second
strobe, where the tail is largest. A larger Cx lowers it. The difference
of 0.18 LSB between paths 10 and 01 is left by the extracted network: on
the schematic network both read the same (-0.383 LSB without the
comparator), and no coupling capacitance from the MSB bottom plates or
their controls to node X or the follower gates was found in the
extraction.

A larger Cx also slows node X after a trim change. The step from code 1 to
code 0, 5.5 clocks before the MSB switching as the search takes it, gave
these fourth decisions of path 10 (the calibration fails a code from about
1.5 LSB):

=================================== ======= ======= =======
Cx (refbuf_p, refbuf_n)             tt      ss_cold ff_hot
=================================== ======= ======= =======
20 and 18 um                        1.087   1.172   1.743
24.5 and 22 um                      1.254   1.286   1.986
28.3 and 25.5 um                    1.391   1.376   2.187
=================================== ======= ======= =======

If the search fails code 0 at tt, it chooses code 2 and misses the power
limit, so 28.3 um leaves too little room at tt and 24.5 and 22 um were
kept. At ff_hot code 0 then fails and the calibration chooses code 2,
where the second decision reads -0.461 to -0.586 LSB (-0.564 to -0.707 with
the old Cx). Keeping the low-code resistor in at codes 2 and 3 as well
brought code 2 at ff_hot to -0.209 LSB, but ``refbuf_loop`` at ss_cold then
read 44.2 degrees at code 2 and 40.6 degrees at code 3 (refbuf_n), under
the 45 degrees of buffer_pm. With an ideal 90 or 180 kOhm in series with
the trim1 bypass switch, so that codes 2 and 3 keep part of the resistor,
code 2 at ff_hot read -0.434 and -0.371 LSB (paths 00 and 01 alike within
0.01 LSB), and the worst margin at ss_cold was 48.1 and 47.8 degrees. The
180 kOhm version was drawn (RXM, 195 um of the high-resistance poly, in
both buffers): ``signoff run signoff/refnet.toml`` passes, and
``refbuf_loop`` at ss_cold reads 47.4 degrees at worst (code 3, refbuf_n).
It costs the fourth decision of path 00 at code 3 at tt, -0.78 LSB against
-0.45 LSB, a decision that no row judges but that the model carries into
DNL.

``signoff run signoff/tsar.toml`` at commit aa56dda, with all three
changes, calibrated to code 1 at every corner as before and read these
figures (tt, ss_cold, ff_hot):

=================================== ======================= =====================
Figure                              commit aa56dda          CI run at ddd8e09
=================================== ======================= =====================
first_settle (LSB)                  0.330, 0.099, 0.489     0.512, 0.216, 0.754
settle (LSB)                        0.273, 0.160, 0.485     0.266, 0.129, 0.494
power at tt (uW)                    34.71                   34.39
trim_step (LSB)                     2.41, 0.95, 4.50        4.14, 2.06, 6.63
model_first_match (LSB)             0.312, 0.138, 0.763     0.316, 0.237, 0.904
dnl, five samples (LSB)             0.22-1.53, 0.10-1.51,   0.34-1.66, 0.18-1.79,
                                    0.33-2.28               1.33-2.09
=================================== ======================= =====================

first_settle is met at every corner, at ff_hot by 0.011 LSB, and the model
now calibrates to the transistors' code at every corner. The model still
differs at the second decision at ff_hot, and DNL is still open. The step
from code 1 to code 0 at ff_hot reads about 2 LSB at the fourth decision,
close to the calibration's threshold there, so ff_hot may choose code 2
under noise or mismatch, where the second decision reads about -0.37 LSB
with RXM (scratch decks of this section).

6.13 Settling at slow transistors, 1.71 V and 85 C
---------------------------------------------------

What failed. The corners of the sign-off run never put slow transistors at
85 C. There, with passives high and 1.71 V (``signoff sim signoff/tsar.toml
adc --corner ss_cold --at temp=85`` at commit 73199a6), the calibration
chose code 1 after passing code 0, although the transistor sweep's lowest
passing code was 1. At code 1 the third decision read 0.758 LSB (path 00)
and the second 0.833 LSB (path 10), against 0.5 LSB.

Cause. The unit current of the VGS/R generator, read in the vbn diode at
the operating point of the generator alone (scratch decks), falls from
0.297 uA at ss_cold to 0.211 uA at ss and 85 C, because the gate-source
voltage of its NMOS falls by about 1.1 mV/K while the high-resistance poly
rises. The buffers' devices run in weak inversion, where gm is I/(n UT), so
gm falls by a factor of 2.2 from ss_cold, and the rail's overshoot after
the MSB charge, which goes as 1/(gm_sh gm_fol), rises with it.

Attempts. A PTAT core was added to ``bias_gen`` (commit 60bcdb2): eight
NMOS fingers against one at n UT ln 8 across 1.12 MOhm, mirrored onto vbn
beside part of the VGS/R current, and started from the VGS/R core through
a PMOS of L 4 um. Each row gives the fingers of VGS/R current (0.034 uA
each at tt) and of PTAT current on vbn, the unit current at tt and at ss
with 85 C, and the converter bench's figures at ss with 85 C (third
decision, second decision, and the codes by which the calibration passed
below the sweep), from scratch variants of the generator netlist:

=========== ============= ============ ====================== ==========
Attempt     VGS/R, PTAT   Unit (uA)    ss, 85 C               tt power
=========== ============= ============ ====================== ==========
none        8, 0          0.272, 0.211 0.758, 0.833, 1        34.71 uW
1           4, 2          0.275, 0.253 0.587, 0.785, 1        not run
2           2, 3          0.299, 0.296 0.367, 0.523, 0        37.61 uW
3           1, 4          0.309, 0.316 0.281, 0.386, 0        38.54 uW
=========== ============= ============ ====================== ==========

Only attempt 3 met the rows at ss and 85 C, and it was the only one run
through the whole sign-off run (the CI run at commit 60bcdb2). It made
ss_cold the corner of least current (0.250 uA) and raised ff_hot to
0.379 uA, and so worsened listed misses by over a tenth:

=================================== ========= ============ ============
Listed row                          Corner    aa56dda      60bcdb2
=================================== ========= ============ ============
model_match, third decision (LSB)   ss_cold   0.582        0.752
step_overshoot (LSB)                ff_hot    2.44         3.19
trim_step from code 15 (LSB)        ss_cold   0.95         2.53
model_code (codes)                  ss_cold   0            1
=================================== ========= ============ ============

At ss_cold the fourth decision at the slewing code 0 read 1.39 LSB on the
transistors and 1.78 LSB on the model, which then chose code 2 against the
threshold of 1.5 LSB. DNL, missing codes and model_first_match improved at
their worst corners, but a change that worsens a listed miss by over a
tenth is not kept.

The extra-high-resistance poly would cancel the fall of VGS/R with
temperature, since the PDK gives it a temperature coefficient of about
-2500 ppm/K, but in ngspice its value read the same at -40, 27 and 85 C,
because the model writes the body as a voltage-dependent expression and the
coefficient is not applied to it. It was not used.

Fix. None kept. ``bias_gen`` is again the VGS/R generator of commit
73199a6, and the miss stands in ``signoff/pending`` with its figures on
that circuit (CI run at commit e3c9dbb: 0.758 and 0.833 LSB at the third
and second decisions, false pass by one code, DC code error 0.316 LSB).
Attempt 2 misses the second decision at ss and 85 C, so it could not be
kept either. The case stays in the sign-off run as the rows
``settle_slow_hot``, ``first_settle_slow_hot``, ``false_pass_slow_hot`` and
``convert_slow_hot``, which run the converter bench at ss_cold moved to
85 C.

7. Runs outside CI
==================

7.1 Crossing corners
--------------------

``make crossings`` writes ``build/crossings.toml`` with three crossings of
the specification's ranges: ss at 1.71 V and -40 C with passives low, ff at
1.71 V and 85 C with passives low, and ff at 1.89 V and 85 C with passives
high. Only part of it was run at commit 1e41131, because the converter runs
of the target were stopped when the machine ran out of memory beside the
sign-off run. The results of what did run are as follows.

=================== ======================================================
Crossing            Result
=================== ======================================================
ss, 1.71 V, -40 C,  ``refbuf_loop`` 45.4 to 56.2 degrees, ``comp_noise``
passives low        0.180 mV, ``startup`` 1.47 us and 1.2e-9 LSB at 50 us,
                    ``refnet_step`` overshoot 3.41 LSB
ff, 1.71 V, 85 C,   ``refbuf_loop`` 47.9 to 132 degrees. Vrefn is 50 mV
passives low        high at code 0, where the buffer no longer regulates.
                    The other benches were not run.
ff, 1.89 V, 85 C,   not run
passives high
=================== ======================================================

The converter bench (``adc``) was not completed at any crossing. On the
PTAT variant of ``bias_gen`` (commit 60bcdb2, since taken out, design notes
6.13) it was run at ff, 1.89 V and 85 C with passives high; that run does
not describe the present circuit.

7.2 Mismatch
------------

``make mismatch`` runs the converter bench at tt and ss_cold with three
fixed-seed mismatch samples each and ``refbuf_loop`` with ten samples for
the rails' offset. Its converter runs were stopped for the same reason as
in section 7.1 and have no result. Of the ten ``refbuf_loop`` samples,
three were killed by the out-of-memory handler in their loop analysis. The
seven that finished have margins of 47.2 to 58.2 degrees. The rail offsets
against the inputs, read at codes 0, 7 and 15 in all ten samples, reach
-29.6 mV on Vrefp (code 0) and +19.1 mV on Vrefp, and up to 15 mV on
Vrefn, against about 5 mV without mismatch. The replica and follower pair
(W 2 um and W 10 um at L 1 um) is too small to hold the rails within a few
millivolts, which moves the gain and the placement of the calibration
input, and is recorded as open.

8. Real-number model and logic
==============================

The figures of this section come from ``signoff sim signoff/tsar.toml
BENCH --corner CORNER`` on the commits named in each part, run before the
final CI run.

8.1 Rail charge without the bottom-plate parasitics
---------------------------------------------------

The first model took the charge of each switching from the array
capacitors alone, 0.143 pC a rail at the first switching at tt, while the
transistors drew 0.172 to 0.179 pC through the 0 V sources of the rails.
At the slew-limited codes the model then read too little error
(``model_settle`` at tt, diff_lsb 0.725 at code 0, path 01). The parameter
benches now measure each bottom plate's parasitic capacitance, and the
model adds its charge to the rail that the plate moves to. diff_lsb fell to
0.132 at tt (commit c810672).

8.2 Rail fit weighted over the whole response
---------------------------------------------

The rail fit (Rout, Lout and Islew at each code) first minimised an even
rms misfit over 350 ns of the rails' response to the two transition
charges. It followed the slewing part and missed the rail by about 0.15 mV
at the strobe, so the third decision at code 1 read 0.50 LSB on the model
against 0.22 LSB on transistors at ss_cold (diff_lsb 0.298 against 0.25).
The points at which the comparator reads the rails (40 to 75 ns after the
first charge and 40 to 205 ns after the second) now weigh ten times as
much. Refitted from the same rail tables, diff_lsb is 0.150 at tt, 0.128 at
ss_cold and 0.201 at ff_hot. The second decision still differs by 0.57 to
0.82 LSB, because the transistor sweep differs between paths 10 and 01 by
up to 0.5 LSB there and the model is symmetric. The cause of that asymmetry
has not been found.

8.3 Model run time
------------------

At first the model took 21 ms of Icarus time for each conversion, so a
code-density ramp of 16 hits a code took 9.5 minutes a mismatch sample. The
second-order rail step computed its matrix twice in each of 64 steps an
interval, also below the slew knee and on rails that had settled. The
matrix is now computed once an interval, a rail below the knee is advanced
in one exact step, and a rail within 1 nV of settled is not stepped. The
codes of a 2000-point ramp are unchanged and the time is 4.3 ms a
conversion.

8.4 Missing codes at the second decision
----------------------------------------

``model_dnl`` at tt gives 1.43 to 2.16 LSB of DNL and 4 to 11 missing codes
in its five mismatch samples, and codes 192, 256, 767 and 831 are missing
in all of them (commit c810672). These are the edges set by the second and
third decisions. The transistor sweep of the same network keeps 1.5 to 1.9
LSB at the second decision at the calibrated code 1 at tt, and overshoots
by up to -1.1 LSB at codes 3 to 10, so no code holds the second decision
within 0.5 LSB at every corner. Because the code is chosen on the fourth
decision, a passing code is followed by one step of class-A current, which
is too small for the MSB charge. The model carries the same errors into its
codes, which is what the review asked of it (C2). The fix belongs to the
reference network (a step of the net class-A current that completes the
MSB recovery, and no overshoot), and is open.

Three attempts on the reference network followed, each measured with
scratch transition decks on the extracted network:

1. Decoupling of 30 and 40 pF a rail instead of 20 pF left the second
   decision at code 1 at 1.73 and 2.04 LSB and at 1.65 and 1.91 LSB at tt
   (paths 10 and 01), raised the third decision to 0.51 to 0.66 LSB, and
   lowered the fourth decision's error at code 0 to 1.26 and 1.06 LSB, so
   the calibration would pass code 0 at more corners. Not kept.
2. The low-code resistor at node X (section 6.9) lowered the second
   decision at code 1 to 0.62 and 1.09 LSB at tt. It was kept.
   ``model_dnl`` at tt then gave 0.37 to 1.21 LSB with one missing code in
   one of its five samples, the one that calibrated to code 2.
3. The same resistor held through code 3 (bypassed from code 4 up) gave
   -0.98 and -0.23 LSB at code 2 at ff_hot, but -1.87 and -1.18 LSB at tt
   and -2.36 and -1.84 LSB at ss_cold, where it overshoots. Not kept.

The corners want different node X resistance at code 2, because the loop
is slower at ff_hot (85 C) than at tt and ss_cold for the same code, while
a resistance that suits every corner at code 1 exists. In the CI run at
commit 3c3e3f6 ``model_dnl`` gave 0.37 to 1.21 LSB at tt with one missing
code in one sample, 0.36 to 0.88 LSB at ss_cold with none, and 1.04 to
1.79 LSB at ff_hot with up to 5 missing codes. The rows ``dnl`` and
``missing_codes`` stay open.

8.5 Calibration flag with rails that settle at no code
------------------------------------------------------

``logic_tb`` runs ``sar_ctrl`` around the model on rails that slew at
0.65 uA at every code. The calibration chose code 1 with the flag clear. In
that set the fourth decision of a normal conversion carries 2.68 LSB of
settling error and the slow conversion settles fully, so the search could
tell the two apart. The placement trials strobed the fourth decision half a
clock after the third switching, on rails that had not recovered at code
15. They found the threshold at 62.5 LSB instead of 64.5 LSB, and the input
was placed 4 LSB below the settled threshold. Both conversions then gave
code 571 at every code. The fourth decision of a trial is now strobed two
clocks later, where the error is 0.25 LSB. The threshold is found at
64.5 LSB, every code fails (normal 576, slow 573), and the calibration ends
after 214 clocks with code 15 and the flag raised. Trials take 10 clocks,
and ``model_cal`` reports 254 cycles at tt, ss_cold and ff_hot (244
before).

The ten extra clocks moved every sampling instant of the converter bench
by 1.25 us, and ``adc`` stopped with no conversion sampled inside an input
window, first in the seven DC windows and then, with the windows eight
clocks later, in the windows of the edge points, which follow an eight-clock
pause. The windows now start 268 clocks after reset release, which puts the
instant 0.32 us into each DC window and 1.32 us into each edge window.

8.6 Runs without a seed
-----------------------

A nominal run of a corner carries no ``SIGNOFF_SEED``, so the model
benches stopped with a missing variable in the runs of the rows that have
no mismatch samples. They now start their random draws from seed 1 in
such a run.

8.7 Logic flow
--------------

At the platform's placement density of 0.60 the detailed router of the
stock flow spent three minutes on met1 shorts. A density of 0.50 routes in
about 90 seconds with no violation. Of the 1.95 V fast libraries, the one
at -40 C gave the lower hold slack on the same routed netlist, so it is
the fast corner.

8.8 Icarus Verilog traps
------------------------

Icarus Verilog 13 stopped the model in these cases, each of which the
model avoids: associative arrays are not supported; a ``case`` on a string
printed "VVP ERROR" at run time while ``vvp`` still exited with 0, so
``scripts/modelsim.tcl`` scans the log for such lines; a function that
returns ``cond ? $sformatf(...) : $sformatf(...)`` returned an empty
string; and functions cannot have ``inout`` arguments.

8.9 Sign-off run time
---------------------

The clean-clone CI run at commit 36d4c59 took 59 minutes on 8 cores, over
its 45-minute limit. ``adc`` set the spec phase at 38 to 40 minutes beside
the other benches, with its convert deck and its 67 transition runs one
after the other, and the planted fault of the cdac reran ``model_sndr`` 15
times on two workers at about 130 s each. The benches now run independent
decks side by side, at most three ngspice processes a bench. The 64 sweep
runs of ``adc`` go to two processes beside the convert deck, and the three
runs at the chosen code to three processes once the code is known. The
parameter step runs the rails deck in three parts and the offset and
sampling decks beside it, and ``model_settle`` splits its transistor sweep
in three. On the circuit of commit 8134e14, run by ``signoff sim`` at tt
with other runs on the machine, ``adc`` fell from 1185 s to 896 s, the
parameter step from 86 s to about 40 s and ``model_settle`` from 1058 s
(in the CI run) to 217 s, with every printed figure unchanged. The
pooled decks also run at a lower priority than the convert deck of
``adc``, which would otherwise be left to finish alone at the end of the
spec phase. The clean-clone CI run at commit 3c3e3f6 took 44 minutes.
``.option klu`` saved only 10 to 15 percent in the parameter decks and
moved the comparator offsets by up to 0.4 uV, so it was not adopted.

8.10 Logic bench sets at the new strobe timing
----------------------------------------------

With two clocks on the second and third decisions, the fourth decision
follows one clock of extra recovery, and the logic bench's parameter sets
no longer told codes apart. Run with ``tclsh benches/logic_tb.tcl`` on the
logic of commit 9445704 and the earlier sets, the fourth decision read 0.58
to 0.60 LSB at the low-current codes of every set, below the 1.5 LSB
margin. Every set, the stuck one included, calibrated to code 1, and the
bench reported no failure although no set had a failing code. The sets
now use 0.2 uA at the failing codes with 10 pF of decoupling, where both
calibration conversions read the fourth decision wrong (typical, fast), or
0.55 uA with 3 pF, where only the normal conversion does (slow, stuck). A
run of the same bench with the pass rule cut back to the agreement of the
two codes chose code 1 on the typical set, code 1 on the fast set and
code 1 with the flag clear on the set that slews at every code, so the
settled code is what fails those codes.

8.11 Bias lag longer than the search leaves
-------------------------------------------

``logic_tb`` gives the typical rails a first-order lag of the class-A
current after each trim change (model key ``trim_lag``). With 1 us the
calibration chooses code 4, as on steady rails, because the slow
conversion of a step comes 2 us after the normal one and reads code 2
wrong (normal 574, slow 576). With 2 us, code 2 passes in both
conversions on the current left from code 4, and the calibration chooses
code 3 with code 3 as the steady rails' lowest settling code, a false pass
(``signoff sim signoff/tsar.toml logic_tb --corner tt`` at commit
3313e5c, 1 failure). Scratch runs of the same set passed with lags up to
1.6 us and failed from 1.8 us. The schedule leaves 4.5 clocks between a
trim change and the next normal conversion's MSB switching and cannot wait
longer, so the case stays open. On the drawn network a step 4 clocks
before the first strobe, which the schedule keeps, left the fourth decision
within 0.06 LSB of its steady value at every step of the search (section
6.10).
8.12 Transition levels by bisection
-----------------------------------

``model_dnl`` takes DNL and missing codes from the code transition levels
of the model. The calibration runs with the noise of the seed, so the levels
are taken at the code that ``sar_ctrl`` chose, and the testbench then turns
comparator noise and kT/C off in the model and finds every level by
bisection on the input. Each conversion narrows every bracket that holds its
input, because a SAR code is monotonic in its input for any set of
thresholds. Brackets are closed to 0.008 nominal LSB, below 0.01 LSB of the
attenuated step, and the bench fails if one is wider than 0.01 LSB. A code
narrower than 0.01 LSB counts as missing. About 8,000 conversions resolve
the 1,023 levels.

The first run paired every code with the input of the conversion before it,
and -0.82 V converted to 1023. ``smp`` falls from unknown at reset, and the
testbench queued an input at that edge. Inputs are now queued only after
``cal_done``.

The code-density run with noise on, printed beside the levels, first
stopped at 15.2 hits a code. Its length came from the nominal LSB, while
the input-referred step is about 6 percent smaller because of the top-plate
parasitic. The length now follows the LSB of the levels.

With the calibration logic of this branch, which still strobes every
decision after the third one clock after its switching, ``model_dnl`` at tt
(commit e3f0043, two mismatch samples) calibrated to code 2 in both and gave
2.01 and 1.85 LSB of DNL with 6 and 8 missing codes from the levels
(density 1.91 and 1.85 LSB, 5 and 8 missing codes). Codes 96, 192, 256,
767, 831 and 927 are missing, the edges of the second and third decisions.
The rows ``dnl`` and ``missing_codes`` stay open until the logic runs the
new conversion timing.

8.13 Run time of ``model_dnl``
------------------------------

At one corner and one sample ``model_dnl`` took 290 s of CPU time (commit
e3f0043, two samples in 580 s and 392 s of wall time at tt, with other runs
on the machine). The levels take 35 to 50 s, the density ramp of 18,200
conversions 81 to 93 s, and the parameter decks and rail fits the rest. The
model takes about 4 ms of Icarus time a conversion, and the ``switching``
task accounts for about half of it, spread over its loops. Static instead
of automatic tasks and a closed-form slew over a whole interval changed
less than 5 percent, so neither was kept. The target of about 2 minutes of
CPU time a sample is not met.

8.14 Rail fit at the run conversion's strobe times
--------------------------------------------------

With two clocks on the second and third decisions, the comparator reads the
rails 185 ns after the first and the second switching, and the second
switching follows the first by two clocks. The step deck drew the two
charges one clock apart and the fit weighted the points 40 to 75 ns after
each. The charges are now drawn 250 ns apart, and the points within 25 ns of
the reads at 185, 435 and 560 ns after the first charge count 40 times.

The fits were judged against the transistor sweep at the run conversion's
timing on four paths (``model_settle`` at tt on a scratch tree that joined
commit 6e358cd, the new spacing and reads weighted 10 times with the sweep
of commit 2f308c4, 754 s of wall time), and refitted from the same rail
tables. The table gives the
largest differences, the third decision over the codes whose transistor
error is 4 LSB or less and the second decision at codes 0 to 3.

================================  ============  =============
Fit                               Decision 3    Decision 2
================================  ============  =============
one clock apart, 40 to 75 ns      0.402         0.813
reads weighted 10 times           0.720         0.323
reads weighted 40 times           0.676         0.288
================================  ============  =============

The new fit follows the slewing code 0 at the second decision (2.28 LSB
against 2.20 to 2.50 on transistors) and at the reads of the step deck, but
at the third decision of code 0 it reads 1.87 LSB against 1.46 on paths 10
and 01 and 1.61 against 0.93 on paths 11 and 00. The step deck draws the
charges of path 10, while the second switching of paths 11 and 00 draws
about a fifth of that by the capacitor ratios, and the transistors recover
faster between the reads than a fixed slew current allows. A slew current
that rises with the rail error halved the misfit of vrefp at code 0 in a
scratch fit, but it would slow the recovery after the small second charge
of paths 11 and 00, where the model already reads high, so it was not
carried into the model. Rows ``model_match`` and ``model_first_match`` stay
open.

On the transition sweep of this branch, which still reads every decision
one clock after its switching, the new fit gives diff_lsb 0.509 (code 3)
and diff_first_lsb 1.375 at tt (commit e3f0043, 415 s of wall time).

8.15 Calibrated code of the model
---------------------------------

``model_cal`` at tt (commit e3f0043, 72 s of wall time) chose code 2 with
254 cycles and the flag clear, and its 50 noise seeds chose code 1 eight
times and code 2 42 times. The transistor sweep at the run conversion's
timing passes code 0 at tt, so the logic would choose code 1 there (section
8.14). Over the seeds the worst second-decision error at the chosen code is
0.770 LSB, read on the transition sweep of this branch, and every seed
exceeds 0.5 LSB. The model therefore calibrates one code above the
transistors at tt, and the DNL of section 8.12 is judged at a code that
the circuit would not choose.

8.16 Model benches with the new conversion timing
-------------------------------------------------

The bisection pairs codes with inputs through a queue, so it does not
depend on when ``data`` follows the sampling instant. It was run on a
scratch tree that joined commit ec83dfe with the logic at the new timing
(commit 9bb2bfb) and the transition sweep of commit 2f308c4, with the
parameter file of the refit in section 8.14 (reads weighted 40 times, tt,
no mismatch) in place of the parameter step. The model then calibrated to
code 1 at the seed and at all 50 noise seeds, as the transistor sweep
would, with a worst second-decision error of 0.187 LSB at that code. The
levels gave 0.328 LSB of DNL and no missing code (8,051 conversions in
35 s), and the density gave 0.394 LSB.

8.17 Model against transistors at the run conversion's timing
-------------------------------------------------------------

With the sweep at the run conversion's timing on four paths,
``model_settle`` at tt (commit 93fb823) gave diff_lsb 0.402 and
first_diff_lsb 0.808, against 0.25 LSB each. The third decision differs
most at code 0 on path 11 (0.932 LSB on transistors, 1.334 LSB in the
model), and the pair 10/01 alone misses as well, by 0.281 LSB at code 2 on
path 01. The second decision differs most at code 2, where the transistors
overshoot to -0.24 to -0.61 LSB on the four paths while the model reads
0.196 LSB, so the worst is path 00 there. The model's rail response does not yet carry the
overshoot that the transistors show two clocks after the MSB switching, so
both rows stay open.

8.18 Trim change 4.5 clocks before the MSB switching
----------------------------------------------------

With the schedule of section 8.10 the next search code is set after the
last decision of the slow conversion, 4.5 clocks (562.5 ns) before the MSB
switching of the next normal conversion. On the network of section 6.11
(Cx of 20 and 18 um) ``adc`` chose code 6 at ff_hot while the sweep's lowest
passing code was 0, and the bench stopped on the difference. A rerun of the
calibration with the comparator decisions saved showed the search pass 8,
fail 4, pass 6 and pass 5: after the step from code 8 to 4 the normal
conversion gave 576 and the slow one 574. The transition decks, which step
the trim on a settled network, left that step within 0.05 LSB of steady at
the fourth decision, so the failure needs the array's return to vcm at the
end of the slow conversion, which comes half a clock before the trim
change. With Cx of 16 and 14 um ``adc`` chose code 6 at tt and ff_hot as
well.

The slow conversion and the last placement trial now end two counts after
their last decision, so every trim change of the search comes 5.5 clocks
(687.5 ns) before the next MSB switching, as in the landed logic of commit
88807a0. To stay within 256 clocks, the placement trials take the strobes of
a conversion up to the fourth decision (counts 3, 5, 7 and 8), 10 clocks, and
the calibration takes at most 255. Rerun from the same decks with this
logic, the calibration passed every code down to 0 and chose code 1 at tt
and ff_hot (Cx of 20 and 18 um), and with Cx of 16 and 14 um it failed code
0 at tt (normal 572, slow 574), so the larger Cx was kept.

The trials' fourth decision now comes one clock after the third switching.
A testbench case of ``tests/sar_ctrl_tb.sv`` whose reference settles only at
double bit time, even at code 15, then places the input 4.2 LSB below the
settled threshold. Its outcome (code 15, flag raised) is unchanged, and the
placement check is a listed miss in signoff/pending.

8.19 The adc bench stopped at its time limit in CI
--------------------------------------------------

The landing CI of commit d16a886 ran 4,580 s and ended SIGNOFF FAIL: the
``adc`` bench had not finished at any corner after 45 minutes, so
power_stretch and gain_error gave no value. In the CI run at commit
1971898, the last run read in full, ``adc`` took 2,602 s at tt, and
``model_settle`` was stopped at its limit of 30 minutes, which freed its
three processes a corner for the last quarter of the run. With the limit
of 60 minutes at d16a886 the two benches ran their whole sweeps side by
side to the end. Both simulate the same 128 transition runs at each corner,
and in the run at 1971898 the parts of that sweep took 476 to 782 s each,
against about 30 s a run alone (one run of that run's decks, timed here).

The parts of the sweep now run once in a sign-off run: each part is a deck
named by a digest of its text and of the contents of the files it
includes, less their comment lines, and the first of ``adc`` and ``model_settle`` to find a free slot
for it runs it while the other takes its log (``scripts/modelparams.tcl``,
tested in ``tests/modelparams.test`` with a stand-in simulator, where a part
launched by two benches runs once, decks that differ run each, a failure
in one bench fails the other and a claim left by an ended bench is taken
over). ``model_settle`` splits the sweep into the adc bench's 12 parts to
match. The adc bench's limit is 60 minutes.

A first try shared no part. The cells that sign-off writes for each bench
begin with a comment line naming the bench, and ``model_settle`` took its
nominal LSB as 1.6/1024 where the adc bench takes 2(1.2 - 0.4)/1024, which
moved the input of paths 11 and 00 in the seventh digit. With comment lines
left out of the digest and the LSB computed as in the adc bench, the 12
part decks that ``signoff sim`` wrote for ``adc`` and ``model_settle`` at tt
gave the same 12 digests.

With the shared parts, ``.ci/run`` on a clean clone of commit ddd8e09 ended
with exit 0 in 58 minutes 54 s on 8 cores. ``signoff run
signoff/tsar.toml`` took 2,885 s for its rows and 561 s for its faults. The
36 part decks of the three corners each ran once; ``adc`` took 1,765 to
1,836 s and ``model_settle`` 1,701 to 1,770 s a corner, and every figure
equals that of the CI run at commit 1971898. The last 8 minutes of the rows
ran ``refnet_step`` alone (495 to 515 s a corner), so the issue's aim of 45
minutes is still missed by about 14 minutes.

8.20 Source of the input-dependent overshoot of path 00
-------------------------------------------------------

Paths 01 and 00 share their first switching and draw the same rail charge,
yet at tt and code 1 their second decision reads -0.294 and -0.512 LSB
(design notes 6.11). Scratch runs of the adc bench's own part decks at tt,
code 1, a normal and a held run each, written by ``signoff sim`` on the
tree of commit ddd8e09, moved one element at a time:

=====================================  ========  ========
Run, second decision at code 1 (LSB)   Path 01   Path 00
=====================================  ========  ========
as in the bench                        -0.294    -0.512
ideal sampling switches (100 Ohm)      -0.290    -0.526
no comparator on the top plates        -0.477    -0.476
=====================================  ========  ========

The sampling switch plays no part. Without the comparator both paths read
-0.48 LSB, so the rails alone overshoot by that much at the second
decision, close to the 0.5 LSB of first_settle at every input, and the
comparator adds an input-dependent part of about +0.18 LSB on path 01 and
-0.04 LSB on path 00. That part differs between a read 0.1 ns before the
second strobe and the same read after a 2 us hold, so it decays between the
strobes: the first strobe leaves charge on the comparator's inputs that
depends on how hard it regenerated. Closing first_settle therefore needs
both a smaller rail overshoot at the lowest passing code and a comparator
whose input returns to the same state after each strobe (for example a
preamplifier or an input reset of its own).

The same scratch runs at code 15 on path 11 found the fourth decision's
-0.55 LSB to be a rail error, not one of the held reference: the held run
reads both rails back at their values before the switching (1.204451 and
0.400701 V), while the normal run reads vrefn 1.1 mV low at the fourth
decision, one clock after the third switching. Forcing vcm with an ideal
source left that error unchanged (-0.546 LSB).

..
   datasheet.rst   TelemetrySarAdc datasheet

=========================
TelemetrySarAdc datasheet
=========================

1. Description
==============

TelemetrySarAdc is a 10-bit, 500 kS/s differential SAR ADC hard macro on the
SKY130 PDK, for the I or Q baseband of a narrowband telemetry receiver. The
input is sampled on the top plates of a binary capacitor array of 512 MIM
units a side and resolved with Vcm-based switching. Two flipped-voltage-
follower buffers drive Vrefp (1.2 V) and Vrefn (0.4 V) from inputs of the same
value, and a resistor divider between them gives Vcm. A 4-bit code scales
the net class-A current of both buffers. After reset the SAR logic finds the
lowest code at which the reference still settles at the critical transition
and adds one step of margin. The buffers, their trim, the decoupling and the
MSB bottom-plate switches form the drawn cell ``refnet``, and every figure
of the converter is simulated on its extraction.

2. Operating conditions
=======================

The macro is specified over the following conditions. The corners of every
figure in this datasheet are tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C,
passives high) and ff_hot (ff, 1.89 V, 85 C, passives low). The converter
bench is also run at ss_hot (ss, 1.71 V, 85 C, passives high), where the
bias current, and with it the buffers' transconductance, falls with
temperature on slow transistors.

============================== ================= =============================
Parameter                      Value             Note
============================== ================= =============================
Analog supply vdda             1.71 to 1.89 V    1.8 V plus or minus 5 %
Temperature                    -40 to 85 C
Clock clk                      8 MHz             125 ns, 16 clocks a sample
Sample rate                    500 kS/s
Input vinp - vinn              -0.8 to +0.8 V    common mode at vcm
Reference inputs               1.2 V and 0.4 V   vrefp_in and vrefn_in
Enable to reset release        at least 50 us    trim held at 15
============================== ================= =============================

3. Pins
=======

The analog macro ``tsar_core`` has the following pins.

==================== ========= ================================================
Pin                  Direction Description
==================== ========= ================================================
vdda, vssa           supply    1.8 V analog supply and ground
vinp, vinn           input     differential input, 1.6 Vpp full scale at Vcm
vrefp_in, vrefn_in   input     1.2 V and 0.4 V, each loaded by a replica branch
vrefp, vrefn, vcm    output    reference and common-mode rails
en                   input     enables bias_gen and both buffers
trim[3:0]            input     buffer bias code
smp                  input     tracks the input while high
smp_cal              input     tracks vcm instead of the input while high
swp[8:0], swn[8:0]   input     bit b to vrefp on the P side (swp) or the N side
                               (swn), vcm when both are low
swh                  input     P-side terminating unit to vrefp (half LSB)
clkc                 input     comparator strobe, evaluates while high
cmp                  output    comparator decision, held between strobes
==================== ========= ================================================

The logic ``sar_ctrl`` drives every control input and returns the result.

==================== ========= ================================================
Pin                  Direction Description
==================== ========= ================================================
clk                  input     8 MHz clock
rst_n                input     asynchronous reset, active low
cmp                  input     comparator decision
data[9:0], valid     output    offset-binary result, valid for one clock
cal_done, cal_flag   output    calibration finished, and no code passed
trim[3:0]            output    bias code, 15 during reset
==================== ========= ================================================

4. Timing
=========

A conversion takes 16 clocks of 125 ns. The input is tracked for three
clocks and sampled when ``smp`` falls, half a clock before the first strobe.
The comparator is strobed on a rising clock edge and the next bit switches
on the falling edge. The MSB switching and the second switching draw the
largest charges from the references, so the second and third decisions are
strobed two clocks after their switchings (about 185 ns) and the other bit
cycles one clock (about 60 ns). The result is registered with ``valid`` in
the last clock of the frame. An input beyond full scale gives code 0 or 1023.

The conversion and the calibration follow the clock counts below.

=============================== ============= ================================
Phase                           Clocks        Note
=============================== ============= ================================
Tracking                        0 to 2        ``smp`` high
Decisions 1, 2 and 3            3, 5, 7       two clocks after the first two
                                              switchings
Decisions 4 to 10               8 to 14       one decision a clock
Result                          15            ``data`` and ``valid``
Placement trial                 10            strobes at 3, 5, 7 and 8, the
                                              last trial 11
Calibration conversion, normal  16            strobes as in a conversion
Calibration conversion, slow    24            strobes at 3, 5, ..., 21
Search step                     40            one normal and one slow
Calibration in all              at most 255   four clocks of start, five
                                              trials, five steps
=============================== ============= ================================

Each trim change of the search comes 5.5 clocks (687.5 ns) before the MSB
switching of the next normal conversion. The trim changes once more at
``cal_done``, 4.5 clocks before the MSB switching of the first conversion,
so the second conversion after ``cal_done`` is the first whose references
have settled (section 5).

Enable must precede reset release by at least 50 us, during which the
logic holds the trim code at 15. The reference span settles within 0.5 LSB
in a few microseconds from every node at zero, and the 50 us cover the Vcm
divider, which is the slowest node (``startup`` bench, section 6).

5. Calibration
==============

The calibration runs once after reset release. With the top plates
tracking Vcm, the logic holds small units at the references and releases
them to make an internal input near +63 LSB, whose first two decisions are
1 then 0 (the critical transition). At the top code it first finds the
threshold of the fourth decision in half-LSB steps and places the input 1.5
to 2 LSB below it, so that a settled conversion of it gives code 573 or 574.
A binary search then converts the internal input with the timing of a
conversion (normal) and with two clocks on every decision (slow) for each
candidate code. A code passes when the two results agree within 1 LSB and
the slow result lies within 1 LSB of code 574. The second condition fails a
code whose references still slew in both conversions, which then read the
fourth decision wrongly and agree. The chosen code is the lowest passing
code plus one, held at 15, and ``cal_flag`` is raised when no code passes.

A step from the lowest passing code to the chosen one, placed one
conversion earlier than ``cal_done`` places it, left the second, third and
fourth decisions within 0.02 LSB of the steady chosen code at tt, ss_cold
and ff_hot (scratch transition decks on the extracted ``refnet``, see the
design notes, section 6.11).

6. Characteristics
==================

The figures below were made by ``.ci/run`` on a clean clone of commit
e3c9dbb (``signoff run signoff/tsar.toml``, the whole CI run 84 minutes on
8 cores).
The source column says what each figure was simulated on. Transistor
figures use the extraction of the drawn ``refnet`` (extracted) with the
other blocks as schematics with estimated wire loads. Model figures come
from ``tsar_model``, whose parameters are measured by block benches on the
same netlists at the same corner inside each model bench. A range gives the
least and the greatest of five mismatch samples.

=============================================== =========== ========= ========== ========== ==========
Characteristic                                  Limit       Source    tt         ss_cold    ff_hot
=============================================== =========== ========= ========== ========== ==========
DC code error against the ideal code (LSB)      at most 2   extracted 0.290      0.416      0.394
Critical-transition settling error (LSB)        at most 0.5 extracted 0.273      0.160      0.485
Second-decision settling error (LSB)            at most 0.5 extracted 0.330      0.099      0.489
Calibrated trim code, transistors                           extracted 1          1          1
Lowest passing code of the transistor sweep     at most 12  extracted 0          0          0
Analog power after calibration (uW)             at most 40  extracted 34.71      34.12      38.15
Buffer loop phase margin, all 16 codes (deg)    at least 45 extracted 50.6       47.4       54.3
Start-up span error at 50 us (LSB)              at most 0.5 extracted 8.3e-8     9.7e-7     1.5e-8
Comparator noise, estimate from .noise (mV rms) at most 0.5 schematic 0.229      0.165      0.301
Comparator offset sigma, 10 samples (mV)        reported    schematic 1.71
Gain error, untrimmed (%)                       reported    extracted 6.48       4.52       8.79
Load-step overshoot (LSB)                       max 0.25    extracted 2.54       2.53       2.44
Calibration cycles after reset release          at most 256 model     255        255        255
Calibration flag                                0           model     0          0          0
DNL, five mismatch samples (LSB)                at most 0.9 model     0.22-1.53  0.10-1.51  0.33-2.28
Missing codes, five mismatch samples            0           model     0-2        0-4        0-6
SNDR, -1 dBFS near 100 kHz (dB)                 at least 55 model     59.0-59.8  59.6-60.5  58.1-58.4
Logic bench failures                            0           model     1
Reset test, unknown outputs                     0           logic     0
Setup slack, slow and fast, 5 % derate (ns)     at least 0  routed    4.41
Hold slack, slow and fast, 5 % derate (ns)      at least 0  routed    0.13
Detailed-route violations                       0           routed    0
=============================================== =========== ========= ========== ========== ==========

The same run gives these figures of the converter bench at ss_hot.

=============================================== =========== ========= ==========
Characteristic                                  Limit       Source    ss_hot
=============================================== =========== ========= ==========
DC code error against the ideal code (LSB)      at most 2   extracted 0.316
Critical-transition settling error (LSB)        at most 0.5 extracted 0.758
Second-decision settling error (LSB)            at most 0.5 extracted 0.833
Calibrated trim code, transistors                           extracted 1
Lowest passing code of the transistor sweep                 extracted 1
Analog power after calibration (uW)                         extracted 26.35
=============================================== =========== ========= ==========

The critical transition fails at slow transistors, 1.71 V and 85 C: there
the calibration passes code 0, which the sweep fails, and chooses code 1,
whose third decision keeps 0.758 LSB (path 00) and second decision
0.833 LSB (path 10), against 0.5 LSB. The bias generator's current falls
with temperature, and the buffers, in weak inversion, lose transconductance
with it. The DC code error there stays within 0.316 LSB. The three rows
are listed as open in ``signoff/pending`` (design notes, section 6.13).

The calibration picks code 1 at every corner, one above the sweep's lowest
passing code 0, and the second decision there stays within 0.5 LSB on all
four paths at every corner (0.489 LSB at ff_hot, path 00). The model
calibrates to code 1 at every corner like the transistors, but its second
decision differs from theirs by 0.312, 0.138 and 0.763 LSB at tt, ss_cold and
ff_hot (``model_settle``, third decision 0.346, 0.582 and 0.406 LSB), so it
still loses codes at the edges of codes 256 and 768 in most mismatch
samples. The logic bench fails only its case of a 2 us bias lag after a
trim change. These rows are listed as open in ``signoff/pending``.

7. Model
========

``tsar_model`` is driven by ``sar_ctrl`` unchanged. Each switching adds the
droop and the slew-limited second-order recovery of both rails at the code
in use, each sample adds kT/C noise, each strobe adds comparator noise and
the sample's offset, and the bit weights are those measured on the
sample's array. The table gives the model's own figures from the same run.

=============================================== ========== ========== ==========
Figure                                          tt         ss_cold    ff_hot
=============================================== ========== ========== ==========
Trim code chosen by the model's calibration      1          1          1
Codes chosen over 50 comparator-noise seeds     1 (50)     1 (50)     1 (32), 2
                                                                      (18)
Seeds whose code keeps over 0.5 LSB             0          0          0
Worst decision 2 or 3 error at a chosen code    0.201      0.110      0.442
Model against transistors, second decision      0.312      0.138      0.763
ENOB, nominal run                               9.58       9.69       9.39
=============================================== ========== ========== ==========

At ff_hot, 32 of the 50 noise seeds chose code 1 and 18 chose code 2, and
on the model every seed keeps its second and third decisions within 0.5 LSB
at the code it chose (0.442 LSB at worst). Code 2 draws about 20 uW more
than code 1, and power is judged at tt, where every seed chose code 1. The
model's second decision differs from the transistors' by up to 0.763 LSB at
ff_hot, because its rail response does not follow the transistors'
recovery on paths 11 and 00 (design notes, sections 8.14 and 8.17).

8. Area and power
=================

The area of the macro is made up as follows. Only ``refnet`` is drawn, and
the logic is placed and routed by the stock OpenROAD flow. The rest is an
estimate from the unit counts and device sizes of the schematics.

=============================== ============== =================================================
Block                           Area (um2)     Source
=============================== ============== =================================================
refnet                          94253          drawn cell (``signoff run signoff/refnet.toml``)
sar_ctrl                        6819           cell area after routing (``logic_flow``)
cdac, both sides                about 5000     estimate: 1024 MIM units at 2 um pitch with straps
comparator, sampling switches,  about 4000     estimate
bias_gen, vcm_div and switches
Total                           about 110100   estimate
=============================== ============== =================================================

The analog power is 34.7 uW at tt after calibration (section 6). The
logic draws 64.0 uW at tt in OpenSTA on the routed netlist with the activity
of ``logic_tb``. Only the 42 port pins of that activity match the routed
netlist, so OpenSTA estimates the activity of the internal pins.

9. Curves
=========

The curves are written by ``make plots`` from the run folder of the
CI run named in section 6. The first gives the signed settling error
of the worst of the four paths at the second and third decisions against the trim code on
transistors, the second the spectrum of the model for the -1 dBFS tone at
ss_cold (first mismatch sample), and the third the DNL of the model's ramp
at ss_cold (first mismatch sample).

.. image:: settling.png

.. image:: spectrum.png

.. image:: dnl.png

10. Layout
==========

The drawn cell ``refnet`` contains both buffers with their trim and bias
mirrors, 20 pF of MIM decoupling on each rail and the two MSB bottom-plate
switches, which sit at the edge nearest the array. The follower and replica
are interdigitated with dummies, and the Ia units of each buffer form a
common-centroid array with their local diode. ``signoff run
signoff/refnet.toml`` reports zero DRC errors and an LVS match, and the
loop margin on the extraction is 47.4 degrees at the worst of all 16
codes and three corners (CI run at commit e3c9dbb). The resistor of
node X of each buffer has a 185 kOhm part toward its capacitor that
low-threshold switches bypass from code 4 up, and at codes 2 and 3 through
180 kOhm. The picture below, of commit aa56dda, is written by ``make
plots-layout``.

.. image:: refnet_layout.png

11. Verification status
=======================

Every row that is not met is listed in ``signoff/pending`` with its best
figure and its cause, and the continuous integration prints the list. The
open rows are DNL and missing codes of the model at every corner, the
model's agreement with transistors, the settling rows at ss_hot, the
load-step overshoot, the trim step
from code 15, the rails' offsets from their inputs at ss_cold and ff_hot,
and the logic bench's case of a 2 us bias lag. The mismatch and crossing
runs outside CI were only partly run, on an earlier circuit (design notes,
section 7).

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

2. Pins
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

3. Operation
============

A conversion takes 16 clocks of 125 ns. The input is tracked for three
clocks and sampled half a clock before the first strobe. Each of the ten bit
cycles strobes the comparator on the rising clock edge and switches the next
bit on the falling edge, which leaves about 60 ns for the array and the
references to settle. The result is updated with ``valid`` in the last
clocks of the frame. An input beyond full scale gives code 0 or 1023.

Enable must precede reset release by at least 50 us. During that time the
logic holds the trim code at 15. The reference span settles within 0.5 LSB
in about 2 to 5 us from every node at zero, and the 50 us cover the Vcm
divider, which takes up to 43 us at ss_cold (``startup`` bench).

4. Calibration
==============

The calibration runs once after reset release and ends within 256 clocks.
With the top plates tracking Vcm, the logic holds small units at the
references and releases them to make an internal input near +63 LSB, whose
first two decisions are 1 then 0 (the critical transition). At the top code
it first finds the threshold of the fourth decision in half-LSB steps and
places the input 1.5 to 2 LSB below it. A binary search then converts the
internal input at normal and at double bit time for each candidate code and
passes a code when the two results agree within 1 LSB. The chosen code is
the lowest passing code plus one, held at 15, and ``cal_flag`` is raised when
no code passes.

5. Characteristics
==================

The figures below were made by ``.ci/run`` (``signoff run
signoff/tsar.toml``) at commit 93419f4, at the corners tt (1.80 V, 27 C),
ss_cold (1.71 V, -40 C) and ff_hot (1.89 V, 85 C). The reference network is
the extraction of the drawn ``refnet``. The other blocks are schematics with
estimated wire loads.

=============================================== =========== ======== ======== ========
Characteristic                                  Limit       tt       ss_cold  ff_hot
=============================================== =========== ======== ======== ========
DC code error against the ideal code (LSB)      at most 2   2.098    0.430    (0.372)
Critical-transition settling error (LSB)        at most 0.5 0.268    0.237    (0.320)
Second-decision settling error (LSB)                        1.907    1.483    (1.024)
Error change after a code change (LSB)                      19.47    12.01    (1.11)
Calibrated trim code                                        1        1        (6)
Lowest passing code of the transistor sweep     at most 12  1        1        1
Calibration cycles after reset release                      242      242      (202)
Analog power after calibration (uW)             at most 40  34.39    33.80    (136.9)
Buffer loop phase margin, worst code (deg)      at least 45 48.9     47.5     46.2
Comparator noise, estimate from .noise (mV rms) at most 0.5 0.230    0.166    0.302
Start-up span error at 50 us (LSB)              at most 0.5 0.000    0.000    0.000
Gain error, untrimmed (%)                                   6.50     4.69     (8.98)
Vrefp after calibration (V)                                 1.1980   1.2050   (1.1933)
Vrefn after calibration (V)                                 0.4067   0.4016   (0.4085)
=============================================== =========== ======== ======== ========

At ff_hot the converter bench stops on its own check, because the
calibration picks code 6 while the transistor sweep passes code 1, so its
figures there (in parentheses) are not counted. At tt the point above the code 256 edge
converts to 255, because the second decision still carries 1.9 LSB at the
calibrated code. Both are listed as open in ``signoff/pending``.

6. Layout
=========

The drawn cell ``refnet`` measures 254 um by 300 um. It contains both
buffers with their trim and bias mirrors, 20 pF of MIM decoupling on each
rail and the two MSB bottom-plate switches, which sit at the edge nearest
the array. The follower and replica are interdigitated with dummies, and
the Ia units of each buffer form a common-centroid array with their local
diode. ``signoff run signoff/refnet.toml`` reports zero DRC errors and an
LVS match, and the loop margin on the extraction is 46.2 to 59.7 degrees at
codes 0, 7 and 15 of both buffers at the three corners (commit 93419f4).
The picture below is written by ``make plots-layout``.

.. image:: refnet_layout.png

7. Verification status
======================

Every row that is not met or not built yet is listed in ``signoff/pending``,
which the continuous integration prints. The real-number model and the
logic flow are not built yet, so the DNL, SNDR, model calibration and slack
rows are not measured. The mismatch and crossing runs outside CI were only
partly run (design notes, section 7).

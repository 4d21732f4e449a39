..
   reference_network.rst   Reference network design, second revision

===================================
TelemetrySarAdc reference network
===================================

1. Design
=========

The reference network holds Vrefp at 1.2 V and Vrefn at 0.4 V across the
critical transition of Vcm-based switching. The drawn cell ``refnet``
contains two flipped-voltage-follower buffers (``refbuf_p`` with a PMOS
follower and an NMOS shunt, ``refbuf_n`` its mirror image), a 20 pF MIM
decoupling bank on each rail and the two MSB bottom-plate switches, which are
the largest load. ``bias_gen`` and the Vcm divider sit outside the drawn
cell. The 4-bit code on ``trim[3:0]`` is set by the calibration of
``sar_ctrl``.

At the critical transition each rail gives up a charge Q of about 0.19 pC at
tt, 0.24 pC at ss_cold and 0.15 pC at ff_hot within a few nanoseconds. The
decoupling bank supplies it at once and droops by Q/Cdec (about 12 mV at
ss_cold). The shunt then turns off and the net class-A current Inet, the
current of the source Ia less the follower bias, the divider and the average
DAC current, recharges the bank. The error left at the strobe, 55 ns after
the switching, is the charge that Inet has not yet replaced plus the tail of
the loop's linear recovery.

2. Trim law
===========

The code scales Ia alone. The follower bias and the replica are fixed, so
the rail voltage does not move with the code.

The calibration watches the fourth decision with a placement margin of 1.5
LSB. Simulation of the transition showed that it passes a code once Inet
reaches about Q/T, while the third decision still carries about 0.5 to 1
LSB, so one added step must add about Q/T again. The second decision,
which follows the MSB switching alone, sees the rail error through half the
array and needs about twice the settling of the third. The step is
therefore ten Ia units, about 5.6 uA at tt, and the base leaves about 0.3 uA
of Inet at code 0.

The following table gives the sizes. Units are W 1 um fingers, L 2 um for
the bias mirrors, L 1 um for the PMOS Ia units and L 2 um for the NMOS Ia
units.

============================== ===================== =====================
Quantity                        refbuf_p              refbuf_n
============================== ===================== =====================
Ia base                         4 Ia units            5 Ia units
Ia step a code                  10 Ia units           10 Ia units
Follower bias                   5 bias units          5 bias units
Replica bias                    1 bias unit           1 bias unit
Local Ia diode, fed by          1 Ia unit, 2 units    1 Ia unit, 2 units
Follower, replica               W 10 / L 1, W 2 / L 1 W 10 / L 1, W 2 / L 1
Shunt                           W 5 / L 0.5           W 20 / L 0.5, 1 kOhm
X network                       see section 4         see section 4
Follower gate hold              0.8 pF                0.8 pF
============================== ===================== =====================

Each bank of Ia units has its gates on a short local bias line of its
buffer and is switched at its drain by a small switch (PMOS onto Vrefp,
NMOS onto Vrefn). The gates never move, so a code change puts no charge on
the bias line, and the switch drops only tens of millivolts of the 0.51 V
of headroom above Vrefp at ss_cold.

3. Bias
=======

``bias_gen`` is a self-biased current reference in which the gate-source
voltage of an NMOS in weak inversion across 3.3 MOhm of res_high_po sets
the current. The unit current is 0.284 uA at tt, 0.308 uA at ss_cold and
0.264 uA at ff_hot, so it does not fall at the slow cold corner. A start-up
branch pulls the mirror on while the core carries no current and is off
(under 1 nA) once it does. The generator draws 0.82 uA at tt.

4. Loop and node X
==================

Each buffer's loop has the output pole at the decoupling bank and a second
pole at the follower drain X. A diode at X would bound its impedance but
carries a current that follows the shunt current, which moved Vrefp by
44 mV from code 0 to code 15. A resistor in series with a small capacitor
bounds X near crossover and carries no DC current instead. It is 240 kOhm
of high-resistance poly next to X, then 185 kOhm (RXL) that is in at codes 0
and 1, where the shunt current is lowest, bypassed from code 4 up and
shunted by 180 kOhm (RXM) at codes 2 and 3, then the capacitor, 1.2 pF in
refbuf_p and 1.0 pF in refbuf_n. The capacitor makes the loop integrate, so
the rail overshoots after the MSB charge by about Q/(gm_sh gm_fol Rx^2 Cx)
with the time constant Rx Cx; a larger capacitor lowers that overshoot at
the second decision but holds X at its old level longer after a code
change, which the step from code 1 to code 0 of the search must survive at
tt (design notes 6.9 to 6.12).

The follower gate is held by a 0.8 pF capacitor. Without it the gate
follows the rail through the follower's gate-source capacitance near
crossover, and the phase margin at codes 7 and 15 was 45 to 50 degrees
instead of 58 to 66.

5. Budget
=========

The converter bench measures the analog power after calibration, the
reference inputs' replica current included. At tt the calibration picks
code 1, and the budget is about 33 uW, against 40 uW of the specification
and 32 uW of the design target.

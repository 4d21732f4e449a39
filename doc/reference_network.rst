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
LSB, so one added step must add about Q/T again. The step is therefore six
Ia units, about 3.4 uA at tt, and the base leaves about 0.3 uA of Inet at
code 0, which fails at every corner.

The following table gives the sizes. Units are W 1 um fingers, L 2 um for
the bias mirrors, L 1 um for the PMOS Ia units and L 2 um for the NMOS Ia
units.

============================== ===================== =====================
Quantity                        refbuf_p              refbuf_n
============================== ===================== =====================
Ia base                         4 Ia units            5 Ia units
Ia step a code                  6 Ia units            6 Ia units
Follower bias                   5 bias units          5 bias units
Replica bias                    1 bias unit           1 bias unit
Local Ia diode, fed by          1 Ia unit, 2 units    1 Ia unit, 2 units
Follower, replica               W 10 / L 1, W 2 / L 1 W 10 / L 1, W 2 / L 1
Shunt                           W 2 / L 0.5           W 10 / L 0.5, 3 kOhm
X network                       370 kOhm, 0.3 pF      310 kOhm, 0.3 pF
Follower gate hold              0.8 pF                0.8 pF
============================== ===================== =====================

The code switches the gates of the Ia units between a local bias line and
the supply (ground for ``refbuf_n``), so no switch sits in series with Ia
and the 0.51 V of headroom above Vrefp at ss_cold is kept. A transmission
gate connects each bank, because a PMOS pass device alone stops near its
threshold at ss_cold and leaves the bank half on.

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
bounds X near crossover and carries no DC current instead. The capacitor is
0.3 pF, because a larger one holds X at its old level after a code change
and the rail was still several LSB off at the next sampling.

The follower gate is held by a 0.8 pF capacitor. Without it the gate
follows the rail through the follower's gate-source capacitance near
crossover, and the phase margin at codes 7 and 15 was 45 to 50 degrees
instead of 58 to 66.

5. Budget
=========

The transition deck draws 34.9 uW from vdda at code 2 at tt, the bias and
comparator included. The converter bench adds the conversions' switching
and the reference inputs' replica current.

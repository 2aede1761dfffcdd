.. ==============================================================================
.. plan_changes.rst  Changes to the channel plan, revision 3
.. ==============================================================================

=====================================
Changes to the Channel Plan, Rev. 3
=====================================

1. Scope
========

This note changes revision 2 of the channel plan in five places. Everything
the note does not name stays as revision 2 states it. Each change gives the
case that forced it and the run that showed it. The runs used the kit's
models in ngspice's HSPICE compatibility mode (``set ngbehavior=hsa``), which
is how the kit's own start-up file and the sign-off command run them.

2. Output device length
=======================

Revision 2 puts the output PMOS and its mirror diode at L = 2 um, on the
finding that the pfet_g5v0d10v5 carries only 1.14 times its 1 V current at
9 V there. That figure belongs to a model bin edge. The kit's PMOS model has
bins that meet at 1, 2 and 4 um, and their impact-ionisation parameters
differ severalfold. A length written as an expression (``l={len}``) rounds to
just below 2 um and lands in the 1 um to 2 um bin; the literal ``l=2`` that a
layout extracts to lands in the 2 um to 4 um bin.

The table below gives the current at 9 V over the current at 1 V, for a 5 um
finger at its full-scale gate drive, with literal lengths
(``sizing/devchar.sp``, run by ``make devchar``). The last column is the
largest change of current at any CI corner when L moves by 0.2 %.

=========  =========  ============  ============  ==================
L (um)     tt         ss_cold       ff_hot        change at L +-0.1 %
=========  =========  ============  ============  ==================
0.7        3.58       3.59          3.61          0.5 %
1.5        15.9       16.1          16.0          0.4 %
2          1.16       1.96          1.15          85 %
3          2.80       2.77          2.88          0.8 %
4          1.57       1.57          1.58          0.7 %
6          1.55       1.55          1.55          0.2 %
=========  =========  ============  ============  ==================

The output PMOS and its diode therefore use L = 4 um. The NMOS has no edge
at 2 um and keeps L = 2 um (rise 2.75). The sizing script reads a table made
at literal lengths 0.5, 0.7, 1, 1.5, 2, 3, 4 and 6 um, and never picks a
length whose current changes by more than 3 % across the edge probe. It
picks the shortest remaining length whose rise is within 1.5 times the
flattest.

3. Mirror gain
==============

At L = 4 um the PMOS gate node holds about 8 pF for the 4.3 mA full scale.
At G = 10 the mirror pole at the smallest used code (P1 at level 1) is 20 ns.
The pull-up current then lingers after P2 into the following N2, and the
hand model of section 5 finds that N2 at levels 15 and 16 needs more than the
3.2 mA pull-down full scale. At G = 5 it still does.

G may therefore be chosen from 2 to 40, not 10 to 40. The sizing script takes
the largest G for which all three of these hold at tt, ss_cold and ff_hot:

* every code of levels 1 to 16 (tt) and of levels 1 and 16 (other corners)
  fits its full scale, with the mirrors' gate charging modelled;
* N2 found after P1 and replayed after P2 ends within the 0.030 V replay
  share of its target;
* the mirror pole at the smallest used code is at most 10 ns.

The expected result is G = 3. The pull-up DAC current, up to 1.43 mA, then
flows from VHV during every pull-up step, so the VHV energy of a transmit
event grows by about a third (12.3 nJ to about 16.4 nJ, mean power about
+16 uW, total about 126 uW against the 150 uW row).

4. NMOS gate clamp control
==========================

The tile gains an input NCLAMP, and the sequencer a matching output nclamp.
NCLAMP closes the NMOS gate clamp in every step without pull-down current
(P0, P1 and P2) and from the sampling edge of a trial until Return, and in
power-down. Without it the NMOS gate keeps charge from one N2 into the next:
in the hand model at level 16 and G = 11, N2 replayed after P2 ended 0.14 V
below N2 after P1. With the clamp the difference comes from the PMOS alone.
PUOFF keeps its revision 2 function.

5. Hand model with gate charging
================================

The hand model integrates three nodes over a step: the output node with the
load, and the gate node of each mirror, which the DAC current charges
against the diode current. The gate capacitance per micron comes from the
characterisation table. The model replaces the static current-source model
of revision 2 in the sizing script, in the codes it reports, and in the slew
bench's comparison.

6. Amplitude budget
===================

The budget of revision 2 section 8 omits DAC DNL. It now carries 0.15 LSB of
DNL on top of the half-LSB quantization, and the divider grows to about
8 pF so that the MIM corners move the ratio by 0.64 % instead of 1 %.

==========================================  =================
Source                                      Output error (V)
==========================================  =================
quantization with 0.15 LSB DNL, propagated  0.177
divider ratio at MIM corners                0.058
replay against calibration context          0.030
total without mismatch                      0.265
comparator offset at 3 sigma, 3.6 mV        0.035
total                                       0.300
==========================================  =================

The comparator is designed to 3.6 mV at 3 sigma, inside the 4.4 mV row.
The DACs are designed to 0.15 LSB of DNL with mismatch, inside the 0.5 LSB
rows.

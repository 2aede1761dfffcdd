.. ==============================================================================
.. plan_changes.rst  Changes to the channel plan, revision 3
.. ==============================================================================

=====================================
Changes to the Channel Plan, Rev. 3
=====================================

1. Scope
========

This note changes revision 2 of the channel plan in the sections below.
Everything the note does not name stays as revision 2 states it. Each change
gives the case that forced it and the run that showed it. The runs used the kit's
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
(``sizing/devchar.sp``, run by ``make devchar``, read from the committed
sizing/device_table.tcl). The last column is the largest change of that rise
at any CI corner between devices 2.5 % shorter and 2.5 % longer.

=========  =========  ============  ============  ==================
L (um)     tt         ss_cold       ff_hot        change at L 2.5 %
=========  =========  ============  ============  ==================
0.7        3.58       3.59          3.61          1.7 %
1.5        15.9       16.1          16.0          12.7 %
2          1.16       1.96          1.15          49 %
3          2.80       2.77          2.88          13.9 %
4          1.57       1.57          1.58          3.5 %
6          1.55       1.55          1.55          0.6 %
=========  =========  ============  ============  ==================

The 2 um to 4 um bin is also steep inside: the review of this revision
(section 4 of doc/design_review.rst) ran it at tt and found a rise of 1.18 at
2.000 um, 1.89 at 2.01 um, 5.59 at 2.1 um and 2.78 at 3 um. The output PMOS and its
diode therefore use L = 4 um, which sits in the flat 4 um to 8 um bin. The
NMOS has no edge at 2 um and keeps L = 2 um (rise 2.75).

The sizing script reads a table made at literal lengths 0.5, 0.7, 1, 1.5, 2,
3, 4 and 6 um. For each length the table also holds the change of the rise
between devices 2.5 % shorter and 2.5 % longer, and a length whose rise
changes by more than 8 % at any corner is never picked. Of the rest, the
script picks the shortest length whose rise at tt, at that length's
full-scale drive, is within 1.5 times the flattest.

Revision 2 asks that each output device stays in saturation with 1 V across
it at full scale. At the drive the script picks, the current at 1 V is within
5 % of the saturation line drawn back from 2 V and 3 V, but vdsat is 1.2 V to
1.4 V at L = 4 um. The claim is therefore replaced by that 5 % rule. The hand
model reads the table down to 0.5 V, so the codes it gives include the
shortfall near the rails.

3. Mirror gain
==============

At L = 4 um the PMOS gate node holds about 8 pF for the 4.3 mA full scale.
The hand model of section 5 (sizing/hand.tcl, with G held at 10 and then at
5) gives a mirror pole of 20 ns at G = 10 at the smallest used code (P1 at
level 1). The pull-up current then lingers after P2 into the following N2,
and N2 at levels 15 and 16 needs more than the 3.2 mA pull-down full scale
at G = 10 and still at G = 5.

G may therefore be chosen from 2 to 40, not 10 to 40. The sizing script takes
the largest G for which all three of these hold at tt, ss_cold and ff_hot:

* every code of levels 1 to 16 (tt) and of levels 1 and 16 (other corners)
  fits its full scale, with the mirrors' gate charging modelled;
* N2 found after P1 and replayed after P2 ends within the replay share of
  its target (section 6);
* the mirror pole at the smallest used code is at most 10 ns.

The sizing script gives G = 3 (doc/sizing_report.txt). The hand model
includes the divider's 1.48 pF load on the output. To keep two to six codes
of headroom for parasitics, DAC output resistance and mismatch, every code
must stay at or below 57 of 63, and the full scales carry margins of 20 %
(pull-up, 4.44 mA) and 30 % (pull-down, 3.54 mA). The largest codes are then
56.0 (N2, level 16, ff_hot) and 55.1 (P2, level 16, ff_hot).

The replay share of the budget grows from 0.030 V to 0.040 V (section 6).
The hand model's worst replay error is 0.030 V, at level 8 and tt.

4. NMOS gate clamp control
==========================

The tile gains an input NCLAMP, and the sequencer a matching output nclamp.
NCLAMP closes the NMOS gate clamp in every step without pull-down current
(P0, P1 and P2) and from the sampling edge of a trial until Return, and in
power-down. Without it the NMOS gate keeps charge from one N2 into the next:
the hand model (sizing/hand.tcl at level 16, with L = 2 um and G held at 11,
the sizes before this revision) ended N2 replayed after P2 0.14 V below N2
after P1. With the clamp the difference comes from the PMOS alone.
PUOFF keeps its revision 2 function.

5. Hand model with gate charging
================================

The hand model integrates three nodes over a step: the output node with the
load, and the gate node of each mirror, which the DAC current charges
against the diode current. The gate capacitance per micron is tabulated
against the gate drive, from 4.0 fF/um at 0.4 V to 8.7 fF/um at 2 V for the
PMOS at L = 4 um, because a constant taken at full drive overstates the gate
charge by about 40 %. The model replaces the static current-source model
of revision 2 in the sizing script, in the codes it reports, and in the slew
bench's comparison.

6. Amplitude budget
===================

The budget of revision 2 section 8 omits DAC DNL, counts the nominal LSB
rather than the step the hand model gives, and leaves out the comparator
gate that loads the divider node while the track-and-hold tracks. That gate
(about 0.25 pF for the input pair that the offset target needs) neither
follows the MIM corners nor stays constant over the compared levels (about
40 fF from 0.1 V to 0.9 V).

The budget now carries 0.15 LSB of DNL on top of the half-LSB quantization,
with the LSB taken as the largest move of an end level for one code in the
hand model (0.143 V). The divider grows to 16.4 pF, with C1 of 16 units in
each series half, C2 of 68 units and a one-unit MIM hold capacitor, so that
the fixed capacitance moves the ratio by 0.40 % at the MIM corners and the
gate's change over levels by 0.24 %. Its ratio is 0.1007. The table below is
from doc/sizing_report.txt.

==========================================  =================
Source                                      Output error (V)
==========================================  =================
quantization with 0.15 LSB DNL, propagated  0.161
divider ratio, MIM corners and levels       0.058
replay against calibration context          0.040
total without mismatch                      0.259
comparator offset at 3 sigma, 4.17 mV       0.041
total                                       0.300
==========================================  =================

The comparator is designed to 4.17 mV at 3 sigma, inside the 4.4 mV row, and
the DACs to 0.15 LSB of DNL with mismatch, inside the 0.5 LSB rows. Each of
these design targets becomes a row of the project's own configuration with
the block it holds (build steps 3 and 5), so that a block that passes the
specification's row but breaks the budget fails CI.

7. Power
========

The table below is a hand calculation at level 16 and tt for a frame of one
calibration and 64 events, per rail. It replaces revision 2's table, which
counted the 10 V rail only.

================================================  ==========  =================
Part                                              Rail        Mean power (uW)
================================================  ==========  =================
transmit, output and mirror diode (G = 3)         VHV         64
transmit, pull-down DAC current, 5 V mirror       VDD5        7 to 14
drivers and bias during wake and burst            VDD, VDD5   6
calibration, 35 trials                            all         17
power-down leakage (0.94 uA at L = 4 um)          VHV         9
sequencer, clock gated                            VDD         5
total                                                         108 to 115
================================================  ==========  =================

The power-down leakage of the output PMOS at L = 4 um is gate-induced drain
leakage of about 0.94 uA, almost independent of temperature, in the
reviewer's ngspice run for 570 um of width (doc/design_review.rst, V5), in place of
revision 2's 3.5 uA. With about 270 nJ for a calibration and about 20 nJ for
an event, frames of fewer than about 21 events miss the 150 uW row.

8. Bench conditions
===================

Every wake run and every simulated transmit event starts from the bias
voltage that 250 us of power-down leaves at its corner, and from the one that
a long idle leaves, since the frame bench's few clocks of power-down keep the
hold capacitor fresh. The wake row's settling target for the DAC currents is
set so that the level error it causes stays within the replay share. The
release sweep's amplitude mismatch runs add levels 6, 9 and 13, whose codes
lie near the 31 to 32 transition, to levels 1 and 16.

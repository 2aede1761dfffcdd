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

The table was made at the drive of the 5 % rule below. Section 9 loosens
that rule to 15 %, and the sizing script still picks the same lengths.

The 2 um to 4 um bin is also steep inside: the review of this revision
(Design Review Findings, section 4) ran it at tt and found a rise of 1.18 at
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
a set fraction of the saturation line drawn back from 2 V and 3 V, but vdsat
is 1.2 V to 1.4 V at L = 4 um. The claim is therefore replaced by that rule,
first at 5 % and, after section 9, at 15 %. The hand model reads the table
down to 0.5 V, so the codes it gives include the shortfall near the rails.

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

* every code fits its full scale and stays at or below 57 of 63, at every
  level at tt and at levels 1 and 16 and the worst replay level at the
  other corners;
* N2 found after P1 and replayed after P2 ends within 0.030 V of its target
  at the same levels, which is the own row replay_context (section 9);
* the mirror pole at the smallest used code is at most 10 ns.

The sizing script gives G = 2 (the sizing report, section 2). In the hand
model G = 3 misses the replay target with 0.0398 V, and G = 4 needs code
57.3 for N2 at level 16 and ff_hot. The hand model includes the divider's
1.48 pF load on the output. The limit of 57 keeps two to six codes of
headroom for DAC output resistance and mismatch. With the coupling of
section 5 the full scales carry margins of 25 % (pull-up, 4.63 mA) and 40 %
(pull-down, 3.81 mA), up from 20 % and 30 %, and the largest codes are 54.8
(P2) and 53.9 (N2), both at level 16 and ff_hot.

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
against the diode current. The model replaces the static current-source
model of revision 2 in the sizing script, in the codes it reports, and in the
slew bench's comparison.

The three nodes are solved together, because the output devices couple the
output to their gates. The device table holds the capacitance matrix (cgg,
cdg, cgd and cdd) of a 5 um finger against both gate and drain voltage, with
the drain junction of an inner finger, from an AC point of the kit's model at
every grid voltage. The gate capacitance per micron alone runs from 4.0 fF/um
at 0.4 V to 8.7 fF/um at 2 V for the PMOS at L = 4 um, so a constant taken at
full drive would overstate the gate charge by about 40 %. The model adds the
wiring of each mirror cell from gate to output, gate to the rails and output
to the rails. The sizing script takes these from build step 1's extraction,
per finger, and the slew bench reads them from the netlist that it ran. A
gate that NCLAMP holds is held at zero drive.

Before the coupling was modelled, the hand model ended N2 at level 16 at
0.878 V where simulation ended at 1.159 V: as the output falls, the pull-up
gate follows it through 0.35 pF and its current rises by about 8 % (2.19 mA
against 2.03 mA, finding Q2 in the Design Review Findings, section 5). With the
coupling, every step's end level lies within 0.035 V of the slew bench on
the extracted mirrors at levels 1, 8 and 16 at tt, ss_cold and ff_hot (own
row end_level, run of signoff run signoff/pulser.toml). N2 at level 16 then
needs 61 codes at G = 3 with the margins of revision 3, which moved the
margins of section 3.

6. Amplitude budget
===================

The budget of revision 2 section 8 omits DAC DNL, counts the nominal LSB
rather than the step the hand model gives, and leaves out the comparator
gate that loads the divider node while the track-and-hold tracks. That gate
(about 0.25 pF for the input pair that the offset target needs) neither
follows the MIM corners nor stays constant over the compared levels (about
40 fF from 0.1 V to 0.9 V).

The budget now carries 0.15 LSB of DNL on top of the half-LSB quantization,
with each step's LSB taken as the move of its end level for one code in the
hand model. The divider grows to 16.4 pF, with C1 of 16 units in
each series half, C2 of 68 units and a one-unit MIM hold capacitor, so that
the fixed capacitance moves the ratio by 0.40 % at the MIM corners and the
gate's change over levels by 0.24 %. Its ratio is 0.1007.

Each code ends its step within -0.65 to +0.5 codes of the target when the
step starts as it did in calibration (mirrored for falling steps), since the
reference sits half a code past the target and DNL widens one side. A step
replayed from another start adds its carry, the change of its end level per
change of its start level, times its start's difference from calibration.
In a normal burst the third N2 thus ends at q_N2 + (c_N2 + c_N2^2 c_P2)
(q_P2 - q_P1), and in an inverted burst the first P2 at q_P2 + c_P2 (q_N1 -
q_N2). The sizing script takes each step's one-code move and carry from the
hand model at every evaluated level and corner, and the quantization term is
the worst such sum over both bursts. This replaces the chain e/(1 - c) with
exp(-T/RC) = 0.421 of an ideal source, which the review of this change
showed to understate the replayed steps (finding W3). The hand model's N2
carry runs from 0.37 at level 1 to 0.08 at level 16 (sizing report, section
5), as the slew bench's kick copies measure in signoff run (0.36 to 0.07).
P0's end, the mid level, moves 0.21 V for one code over its 8 clocks, so P0
sets the term at the high levels.

The budget is worked at every evaluated level and corner, and the level with
the least room sets the comparator target. The table below is from the
sizing report, section 5, where that level is 16 at ff_hot.

==========================================  =================
Source                                      Output error (V)
==========================================  =================
quantization with 0.15 LSB DNL, propagated  0.136
divider ratio, MIM corners and levels       0.058
replay against calibration context          0.040
total without mismatch                      0.233
comparator offset at 3 sigma, 4.40 mV       0.044
total                                       0.277
==========================================  =================

The budget leaves 6.70 mV for the comparator, and the 4.4 mV row caps it, so
the comparator is designed to 4.40 mV at 3 sigma. The DACs are designed to
0.15 LSB of DNL with mismatch, inside the 0.5 LSB rows. Each of these design
targets becomes a row of the project's own configuration with the block it
holds (build steps 3 and 5), so that a block that passes the specification's
row but breaks the budget fails CI.

7. Power
========

The table below gives the mean power per rail at level 16 for a frame of one
calibration and 64 events, at tt and at ff and 125 C. The transmit and
calibration rows come from the review of this change (Design Review
Findings, section 6, finding W2), which ran the G = 2 stage from its
schematic with ideal DACs, the load and the divider's load, a calibration of
the five codes and both bursts. They are lower bounds on the extracted
design. The other rows are estimates or the runs named below.

The transmit and calibration rows have not been run again since. They hold
the output stage as it was before the saturation rule of section 12 and
without the divider's 0.55 pF of output wiring, which the review of
section 12 puts at about 1.3 uW more at ff and 125 C (Design Review
Findings, section 10, finding V7). The row mean_power of the frame bench
(build step 7) replaces the table.

================================================  ==========  ==========  ==========
Part                                              Rail        tt (uW)     ff (uW)
================================================  ==========  ==========  ==========
transmit, output and mirror diode                 VHV         75          75
transmit, pull-down DAC current, 5 V mirror       VDD5        21          23
calibration, 35 trials                            all         21          21
drivers and bias during wake and burst            VDD, VDD5   6           6
power-down leakage of the output mirrors          VHV         9           9
PMOS gate clamp hold in power-down, at most       VHV         5           5
sequencer, clock gated                            VDD         5           5
total                                                         142         144
================================================  ==========  ==========  ==========

The 5 V mirror is 1:1, so VDD5 carries twice the pull-down DAC current. The
PMOS gate clamp is held on through power-down by a level shifter into a
diode from VHV, so its standing current is drawn all the time; it must stay
at or below 0.5 uA (build step 4). The margin to the 150 uW row is 6 uW at ff
and 125 C, and about 4.7 uW with finding V7's estimate. Frames of fewer than
about 52 events miss the row there, with about 340 nJ for a calibration and
about 25 nJ for an event.

The power-down leakage of the output PMOS at L = 4 um is gate-induced drain
leakage, almost independent of temperature. The run doc/runs/pd_leak_point.tcl,
at tt and 27 C and at ff and 125 C, puts the sized pull-up mirror from its
schematic netlist, 114 output and 57 diode fingers 5 um wide (570 um of
output, section 12), in power-down with the gate clamped to VHV, VHV at 10 V
and OUT at 0 V. The mirror draws 0.940 uA at tt and 0.937 uA at ff and
125 C, nearly all of it through OUT, so 9.4 uW from VHV. The sizing before
section 12's rule, 122 output and 61 diode fingers (610 um), drew 1.01 uA
and 1.00 uA in the same run, revision 2 estimated 3.5 uA, and the 885 um of
the G = 3 sizing drew 1.46 uA. The schematic netlist gives the devices no
drain area, so the figure holds no drain junction leakage. The leakage bench
of build step 4 runs the extracted mirror with its drain areas. The same run
holds the pull-down mirror's OUT at 10 V as a bound only, since OUT rests at
0 V in power-down, and finds 4 nA at tt and 10 nA at ff and 125 C.

8. Bench conditions
===================

Every wake run and every simulated transmit event starts from the bias
voltage that 250 us of power-down leaves at its corner, and from the one that
a long idle leaves, since the frame bench's few clocks of power-down keep the
hold capacitor fresh. The wake row's settling target for the DAC currents is
set so that the level error it causes stays within the replay share. The
release sweep's amplitude mismatch runs add levels 6, 9 and 13, whose codes
lie near the 31 to 32 transition, to levels 1 and 16.

9. Replay against calibration context
=====================================

N2 is calibrated after P1 but replayed after P2 in the second and third
cycle of a normal burst. The pull-up gate then starts N2 from P2's drive, not
P1's, and relaxes to P0's with the mirror pole, so N2 ends higher. The own
row replay_context holds that difference within 0.030 V, inside the budget's
0.040 V share.

The slew bench runs levels 1 and 16 and the hand model's worst replay level
(8), each with its codes at tt. The start levels of the two N2 steps differ
by the quantization of P1 and P2, which the budget counts apart, so the
figure subtracts that difference times the carry of N2. A kick copy of each
level, whose output receives 0.9 pC in the last nanosecond of P1, measures
the carry in the same run, from the move of N2's end level over the move of
its start level (about 50 mV).

With the carry measured this way, the sizing of build step 1 (G = 3, the 5 %
rule of section 2) read 0.0497 V at level 8 and ff_hot, where the bench of
build step 1, with the hand model's carry and levels 1 and 16 only, had read
0.0245 V. The run was signoff sim on that sizing with the code limit of
section 3 lifted to 63, since the coupled hand model puts N2 above 57. The
design was mended at the mirror pole, which sets how long the pull-up
remembers the previous step. The table below gives each attempt at the
sizing's worst replay level (8, and 9 for the third), worst at ff_hot and at
tt, from signoff sim signoff/pulser.toml slew on the sizing named.

=============================================  ==========  ===========  ============
Sizing                                         G           worst (V)    tt (V)
=============================================  ==========  ===========  ============
5 % rule, margins 20 % and 30 %                3           0.0497       0.0378
5 % rule, margins 25 % and 40 %                2           0.0333       0.0257
15 % rule, margins 25 % and 40 %               3           0.0370       0.0275
15 % rule, margins 25 % and 40 %               2           0.0249       0.0189
=============================================  ==========  ===========  ============

The pole is the gate node's capacitance over the diode's gm, which grows as
G + 1 for a given output device. G = 2 shortens it by a quarter from G = 3.
A looser saturation rule lets the output devices run at a higher drive, so
they are a third narrower, with less gate charge for the same gm. The
pull-up mirror has 61 diode and 122 output fingers of 5 um (610 um of
output), the pull-down mirror 9 and 18 (90 um), where the 5 % rule at G = 2
needed 92 and 184, and 14 and 28. The current at 1 V across them then lies up
to 15 % below the saturation line, which the hand model holds and the
calibration takes up. The sizing script now chooses G against the row's
0.030 V (design input replay_target) rather than the budget's share, since
at the share it takes G = 3. G = 2 costs the diodes' power of section 7.

10. Targets for build steps 3 to 5
==================================

The review of this change set three targets for blocks not yet built.

The comparator's input pair is pfet_01v8_lvt, whose kit mismatch coefficient
(10.9 mV um) is nearly twice that of pfet_01v8 (5.9 mV um). Revision 2's
40 um2 per device fits the latter and gives 6.3 mV at 3 sigma in a 1000-run
Monte Carlo of the review (finding W1). The pair needs about 120 um2 per
device to leave room for the latch and the track-and-hold within the
4.40 mV target. Its gate in the tracking state then loads the divider with
about 0.10 pF to 0.14 pF, inside the 0.25 pF that the divider counts.

The compared level at level 16 is 0.915 V with the half-code reference
offset, so the comparator's range is 0.1 V to 0.92 V, and its 5 ns decision
is benched at 0.92 V at ss_cold (finding W4).

At G = 2 the pull-up DAC's full scale is 2.31 mA. The 1.8 V DAC node must
stay at or above 0.35 V at ss_cold with that current, which sets the width
of the lower pull-up cascode (about 160 um at L = 0.5 um in the review's
run, finding W6).


11. DAC units, divider wiring and the floorplan under the MIM array
===================================================================

Build step 2b drew both matched arrays and measured them after extraction.
Three of its findings change the plan, and the review of this change
(Design Review Findings, section 9) added two more. The runs named below
are this step's sign-off run (``signoff run signoff/pulser.toml``) and
``signoff sim`` runs of its benches (``unit_array`` and ``divider``) on the
extracted cells, the sizing script (``make sizing``, report in
doc/sizing_report.txt) and the unit pair Monte Carlo (``make unitmc``,
doc/unit_mc.txt).

**DAC units.** Revision 2 sizes a unit from the DNL allowance alone, about
19 um2 of gate for 0.15 LSB at 3 sigma. Three rules now join it. First, the
unit must stay a current source at the 1.8 V DAC node's lowest voltage,
0.35 V (section 10): its current at 0.35 V must be at least 0.975 of its
current at 0.55 V at every CI corner. Short units at the DAC's 30 uA to
37 uA fail this, which rules out L = 2 um. Second, the DNL that the unit
array bench judges in each mismatch run is the signed step error of largest
magnitude over all 63 codes, not the mid-scale step alone. Its spread is
9.04 unit mismatches in a Monte Carlo of 20,000 draws (seed 2024), where
the mid-scale step gives sqrt(63) = 7.94. The first sizing of this step used
sqrt(63) and chose W 14 um L 2.5 um and W 12 um L 3 um; the bench's 40-run
figure at tt then read 0.169 LSB and 0.152 LSB against 0.15. Third, the
unit's mismatch follows its gm/id, which is largest at ss_cold (review
finding U2), so the hand figure takes the largest gm/id over the corners.
The unit mismatch target is 0.553 %, with the hand figure held to 0.8 of it
for the spread of a 40-run estimate. The sizing picks W 16 um L 3.5 um
(56 um2) for the pull-up DAC and W 14 um L 4 um (56 um2) for the pull-down
DAC, and the unit pair Monte Carlo gives 0.357 % and 0.322 % at tt and
0.431 % and 0.389 % at ss_cold. In the sign-off run the unit array bench's
40-run DNL at 3 sigma reads 0.115 LSB and 0.097 LSB at tt and 0.138 LSB and
0.118 LSB at ss_cold, and without mismatch every bit is within 0.009 LSB of
its weight at tt, ss_cold and ff_hot, with every bit conducting at once. A
bit conducting alone misses that, the MSB against 32 times bit 0 alone by
more than 0.05 LSB, because the drop on the arrays' VSS wiring then changes
with the code (a scratch ngspice run of both arrays from sign-off's
wire-resistance extraction at tt, drains at 0.45 V, the other bits' drains
open; it was not kept, and no bench or row holds this case yet). The
pull-down DAC's series bit switches leave an off bit with no current (the
channel plan, revision 4, section 12.3); the pull-up DAC's steering keeps
every unit conducting inside its window (section 12.2 there).

**Floorplan.** The MIM array keeps its grounded met2 shield, and the DAC
arrays are drawn in li1 and met1 only, so that they lie under it. Beneath
the shield only li1, met1 and the device layers are free; via1 and every
layer from met2 up are not, which the project's shield check holds for the
cells that the floorplan places there. The two DAC arrays take 11,232 um2
and 11,251 um2, together 22,483 um2 inside the MIM array's 26,116 um2, which
leaves 3,633 um2 under the shield for the switches, the comparator and the
bias, against 2,700 um2 of estimates (doc/area_ledger.rst). The area goal
counts the larger of the MIM array and the DAC arrays together.

**Divider wiring.** The divider is 101 cap_mim_m3_1 units of 10 um by 10 um
(206.0 fF; 234.1 fF and 180.0 fF at the kit's MIM corners, side shift
included): C1 of 16 units in each series half, C2 of 68 units and a hold
unit. As first drawn, the extracted array added 0.749 pF from the divider
node to ground and 0.416 pF from C1's middle node to ground, and the ratio
moved +0.78 % at ss_cold and -0.90 % at ff_hot in the divider bench against
the 0.40 % share of section 6. The budget then left 2.07 mV for the
comparator, an input pair of about 4.5 times the area of section 10 whose
gate would add to the fixed capacitance, so the budget could not close by
the comparator. The share was in fact never met: with the kit's corners the
0.50 pF of fixed capacitance of section 6 already moves the ratio by about
0.5 % (review finding U4). The middle node's capacitance costs about twice
as much per femtofarad as the divider node's, so the array was reworked for
it: C1's lower half has its top plates on the middle node and its bottom
plates on the divider node, the middle-node tracks are trimmed, and they run
in met4 over a met3 OUT screen that fills each channel from the OUT track
across the middle node's own lane, up to a met4 spine over a screen of its
own. Their capacitance thus goes across C1's upper half rather than to the
shield, and a fixed capacitance across a C1 half partly offsets the fixed
capacitance to ground. That drawing moved the ratio +0.19 % at ss_cold and
-0.22 % at ff_hot. Of its 0.902 pF on the divider node, though, about
0.59 pF was the extraction's met4-over-met3 capacitance inside each C2 unit,
under a met4 strap that covered the whole plate; on silicon the capm plate,
at met4's potential, screens most of it, and without it the ratio would be
3.6 % higher than the hand model's (Design Review Findings, section 10,
V2). Each unit's top plate is therefore contacted by a small via3
pad at its channel edge, and the divider node's met4 runs off the plates,
along ledges outside them and up the column gaps, so that extraction and
silicon agree: the extracted met4-over-met3 capacitance inside a unit falls
from 8.7 fF to 0.22 fF. The hold unit's VSS tracks run on under the middle
node's spine to fence it from the OUT screen (finding V4). The array now
adds 0.388 pF on the divider node, 0.056 pF on the middle node, 0.094 pF and
0.040 pF across C1's halves, 0.021 pF from OUT to the divider node and
0.547 pF from OUT to ground, keeps its area of 26,116 um2, and the ratio is
0.1019 (sizing report, section 4). The ratio moves +0.23 % at ss_cold and
-0.26 % at ff_hot in the divider bench, inside the 0.40 % share. The array's wiring from OUT to ground,
0.42 pF as first drawn and 0.55 pF with the OUT screen, is now counted in
the load on the output. With these figures the budget leaves 8.08 mV at
3 sigma for the comparator at the level and corner with the least room, so
the comparator's target stays 4.40 mV (sizing report, section 5).

**Divider wiring resistance.** The divider array is extracted with
capacitance only, because Magic's resistance extraction fails on a cell
with no MOS device, so no bench sees the wiring's resistance. A hand
estimate stands in for it. The steepest output at a sampling edge ends a
step of 0.87 time constants that swings 8 V at level 16: the output is then
still 0.72 of the swing below the level it tends to, so it moves at
0.72 x 8 V / 73.2 ns = 0.079 V/ns and the divider node at 8.1 mV/ns. Each
of the 16 C1b units feeds the C2 units around it, about 4.3 units of
206 fF, with 7.3 uA. On its way it passes two via3 pads (3.41 ohm a via,
two vias a pad) and about one unit pitch (11.5 um) of 0.33 um met4 ledge
at 0.047 ohm a square, about 5 ohm in all. The divider node then lags by
about 5 ohm x 0.9 pF = 4.5 ps, 37 uV at the node and 0.36 mV at the
output. C1's current of 0.117 mA enters from the OUT port along a 1 um met3
spine of about 170 um and six 0.5 um tracks of about 150 um, which drop
the voltage on the farthest C1a plates by about 0.6 mV. Both are under
1 mV at the output, against the 0.3 V row, so the capacitance-only
extraction leaves out nothing that the amplitude budget counts. The
track-and-hold switch in series with the hold unit is a separate and larger
time constant, which the switch bench of build step 2c measures.

12. Saturation rule at 18 %
===========================

Section 11's divider array loads the output with its wiring to ground,
0.42 pF as first drawn and 0.55 pF with the OUT screen. The sizing now
counts it in the load on the output (design input c_par_out), which grows
from 1.61 pF to 2.16 pF. With that load the slew bench read 0.0307 V of
replay error at level 8 and ff_hot, past the own row of 0.030 V, where it had
read 0.0250 V without the wiring. The figure moves by the code that N2 and
the P steps land on, not smoothly with the load: ``signoff sim
signoff/pulser.toml slew --corner ff_hot`` on sizings with 0, 0.42 pF and
0.546 pF of output wiring read 0.0250 V, 0.0310 V and 0.0307 V. The hand
model's worst replay error was 0.0291 V, so at G = 2 the sizing had no room
left for the bench's difference from it.

Section 9 found the mirror pole to set the replay error, and a looser
saturation rule to shorten the pole, since the output devices then run at a
higher drive and are narrower for the same current. The rule moves from
15 % to 18 % (design input sat_ratio_min 0.82): the output width is the
least that carries the full scale with its margin at 1 V, at a drive where
the current at 1 V is at least 0.82 of the saturation line drawn back from
2 V and 3 V, at every corner. At the DACs' full scale without the margin
the devices then lie 5.6 % below the line at tt and 11.2 % at ff_hot in the
review's runs of this change (Design Review Findings, section 10, V5); the
hand model holds the shortfall and the calibration takes it up. The pull-up
mirror takes 57 diode and 114 output fingers of 5 um (570 um of output) in place of 61
and 122, the pull-down mirror 8 and 16 in place of 9 and 18, with the same
lengths (4 um and 2 um), and the pull-up mirror's pole at tt drops from
4.51 ns to 4.37 ns. The same signoff sim run at tt and ff_hot read 0.0271 V
at ff_hot; at 20 % (0.80) it read 0.0275 V, no better, so the rule stops at
18 %. G stays 2: G = 3 failed by the code headroom at level 16 and ff_hot
(57.04 against 57) at the load of the fourth drawing, and by the replay
error (0.0412 V) at the final one (sizing report, section 2).

The gain is smaller than the bench's move suggests. The pole is 3 % shorter,
worth about 0.9 mV of replay error in a hand calculation; the rest of the
3.6 mV is where P1, P2 and N2 land on their codes. The review's model of the
burst found one code of P2 worth 3.4 mV and one of P1 5.0 mV at level 8 and
ff_hot, and with the codes an ideal search would land on, 0.0311 V at level
6 and 0.0305 V at level 9 (finding V1). The bench runs levels 1 and 16 and
the hand model's worst replay level, 9 after this change, each with the
codes the hand model lands on, so the row is held only at those landings. A
check of every level and corner over the landings that calibration allows
comes with the frame bench, and a step that forgets its predecessor faster
(a switched diode segment on the pull-up gate in the first clock of each
falling step) is the design answer if it fails; both stand in the pending
list as channel:case:replay_landing.

In this step's sign-off run, with the divider's final drawing (section 11,
load on the output 2.09 pF), the replay row reads 0.0275 V at ff_hot,
0.0207 V at tt and 0.0161 V at ss_cold, hand_model_slew stays within 0.017
and end_level within 0.029 V, and the mirrors take 8,186 um2 and 674 um2.
With 570 um of output PMOS, doc/runs/pd_leak_point.tcl gives 0.94 uA of
power-down leakage at tt and ff and 125 C, in place of section 7's 1.01 uA
for 610 um; section 7's mean power is not yet run again (finding V7).

13. Wire resistance of the pull-up mirror
=========================================

The pull-up mirror now signs off on the project's own wire-resistance
extraction, which sign-off simulates in its place (the cell's extracted
netlist). Magic's resistance extraction of the cell holds about 21,000
resistors once sign-off has reduced it, most of them on the VHV guard ring,
and the slew bench on it was too slow for CI. Magic 8.3 cannot reduce the
network itself: its resistance tolerance and simplification leave the
10,560 resistors that it writes as they are, and its threshold only selects
whole nets. layout/reduced_rc.tcl therefore leaves VSS, which feeds no
device, and the tap contacts out of Magic's network, so that the guard
rings and tap strips drop out. It puts each body on its source, removes the
inner nodes of three neighbours or fewer and joins resistors under 1 ohm.
The network keeps the gate straps and the drain and source buses, with
1,056 nodes, 1,808 resistors and 1,670.9 fF of wiring against 1,670.2 fF in
Magic's capacitance-only extraction of the cell (``signoff extract`` with
capacitance only, before this change).

Against Magic's whole network (tests/mirror_rc.test) the reduced cell
differs by at most 0.05 % in DC and at 1 MHz to 30 MHz, where capacitance
alone differs by up to 0.30 %. In the slew bench (``signoff sim
signoff/pulser.toml slew`` at tt, ss_cold and ff_hot) the rows moved as the
table below gives. The largest positive end-level error rose from 0.0004 V
to 0.0124 V at level 16, P1, at tt, which fits about 0.3 % more pull-up
current with wire resistance, and a corner took 230 s to 245 s against
128 s to 136 s.

===================================  =============================  =============================
Row (worst, tt / ss_cold / ff_hot)   capacitance only               reduced wire resistance
===================================  =============================  =============================
hand_model_slew                      -0.0164 / -0.0160 / -0.0164    -0.0151 / -0.0143 / -0.0155
replay_context (V)                   0.0207 / 0.0161 / 0.0275       0.0208 / 0.0162 / 0.0277
end_level (V)                        -0.0229 / -0.0288 / -0.0230    -0.0228 / -0.0288 / -0.0204
===================================  =============================  =============================

The body on its source and the taps left out are modelling choices that no
bench checks against the whole network in a transient. In a scratch run of
the mirror_rc deck, not kept, putting the bodies on the VHV port instead
moved the DC current by -0.2 %.

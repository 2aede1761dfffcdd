.. ==============================================================================
.. design_review.rst  Findings of the plan reviews and what covers them
.. ==============================================================================

=======================
Design Review Findings
=======================

1. Review of revision 1
=======================

The plan's revision 1 was broken by concrete cases, each fixed in revision 2.
The table below gives each case, its severity, the fix, and the test or run
that covers it. A step number names the build step that will add the cover.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At L = 0.5 um a pfet_g5v0d10v5 set for 1.7 mA at 1 V carries 16.7 mA at 9 V, so the output stage is no current source and the hand model is 3 times off.
     - high
     - Long-channel output devices and diodes, L from a committed characterisation table, hand model built on the table. Revision 3 moves the PMOS to L = 4 um (finding P1).
     - Slew bench, row hand_model_slew, at tt, ss_cold and ff_hot on the extracted mirrors; frame bench at level 16 (step 7).
   * - R2
     - A single pull-up cascode conducts at about 8 V and multiplies the DAC current, INL +2.8 LSB.
     - high
     - Two stacked nfet_g5v0d10v5 cascodes with gates at VDD and VDD5.
     - dac bench into the real level-shifter load (step 3).
   * - R3
     - A 15 mV comparator adds 0.15 V at level 16 and the budget does not close; CI without mismatch would not see it.
     - high
     - Binding comparator_offset_budget row of 4.4 mV, 40 um2 input devices, divider at least 4 pF, mismatch runs of the amplitude rows.
     - Comparator bench and the input-pair fault (step 5); amplitude_error_extremes; release mismatch rows (step 8).
   * - R4
     - A pfet_01v8 input pair has abs(Vth) = 1.12 V at ss and -40 C and cannot compare 0.9 V from 1.62 V.
     - high
     - pfet_01v8_lvt input pair, named in the README.
     - Comparator bench at vtarget 9.0 V at ss_cold (step 5).
   * - R5
     - Power-down released 2 us before the burst puts the first decision at 2.13 us.
     - high
     - Release 96 clocks (1.52 us) before the first trial; bias settles within 1.4 us.
     - Wake bench (step 4).
   * - R6
     - The strobe met an output slewing at 79 mV/ns and substrate current of the output NMOS.
     - high
     - Track-and-hold opening on the step's last edge, both gates clamped, strobe one clock later.
     - Frame bench (step 7) and a comparator bench case with a slewing input (step 5).
   * - R7
     - A free-running 63.12 MHz clock on about 80 flops draws about 240 uW.
     - high
     - Clock gating from wake to the end of Return; sequencer power from its own sign-off added to power_uw.
     - Sequencer sign-off power figure (step 6) and mean_power (step 7).
   * - R8
     - VDD to 1.98 V exceeds the 1.95 V device limit; the PMOS clamp gate saw 5.5 V and more.
     - medium
     - VDD 1.62 V to 1.95 V; clamp on-level a diode voltage below VHV.
     - Device-voltage check on every bench and a power-up case of the wake bench (step 4).
   * - R9
     - The CI budget was below the measured cost.
     - medium
     - Power composed from one calibration, events and leakage; faults at their rows' corners only; costs measured and recorded.
     - CI cost table in the README, renewed at every step.
   * - R10
     - Power-down leakage of the output PMOS drain junction, about 3.5 uA, was missing from the budget.
     - medium
     - Budget carries 37 uW; the 100 nA stretch row is expected to stay unmet.
     - Leakage bench (step 4).

2. Second review of the plan
============================

The cases below came from a second reading of revision 2 and the
specification. Each was run at the smallest scale that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The frame bench skips the 250 us power-down, so the droop of the held bias between calibration and transmit is never simulated, and half an LSB after wake is 0.07 V at level 16.
     - high
     - Wake and frame benches start each event from the bias voltage left by 250 us of power-down at the corner; the wake settling limit is set from the 0.030 V replay share.
     - Not built; pending row channel:case:bias_droop (steps 4 and 7).
   * - S2
     - N2 is calibrated after P1 but replayed after P2; with a 10 ns mirror pole the two ends differ by more than 0.1 V.
     - high
     - NMOS clamp in every step without pull-down current (S3), mirror gain chosen by the hand model so that the replay error stays within the replay share (revision 3, G = 3, share 0.040 V); own row at 0.030 V.
     - Own row replay_context of the slew bench on the extracted mirrors at tt, ss_cold and ff_hot; the sizing report gives the hand model's figure at every level.
   * - S3
     - The tile has no control that clamps the NMOS gate during a decision; DN = 0 alone leaves about 0.3 mA flowing at the strobe.
     - high
     - Tile input NCLAMP and sequencer output nclamp, asserted in every step without pull-down current and from the sampling edge until Return.
     - Slew bench clamps the pull-down gate with a kit nfet_g5v0d10v5 driven from VDD in P0, P1 and P2; the tile input is pending as channel:case:nclamp_control (steps 4 and 6).
   * - S4
     - The amplitude budget omits DAC DNL; a DNL of +0.5 LSB at the 31 to 32 code transition leaves level 6 0.126 V low, 0.356 V in total.
     - high
     - Budget carries 0.15 LSB of DNL; the divider grows to about 8 pF; DNL with mismatch is held to 0.15 LSB; levels 6, 9 and 13 join the amplitude mismatch runs.
     - Sizing report section 5 and its tests; DAC mismatch and amplitude mismatch runs pending as channel:case:dnl_budget (steps 3 and 8).

3. Findings of build step 1
===========================

The device characterisation of build step 1 found the case below, which
changed the plan (revision 3, doc/plan_changes.rst).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The pfet_g5v0d10v5 figure of 1.14 at L = 2 um comes from a model bin edge. Written as the literal l=2 that layout extracts to, the device carries 1.96 times its 1 V current at 9 V at ss_cold, and that rise changes by 49 % between devices 2.5 % shorter and longer (committed device table, ``make devchar``).
     - high
     - Output PMOS at L = 4 um (rise 1.57); characterisation at literal lengths in ngspice's HSPICE mode with a bin-edge probe; the sizing script never picks an edge length.
     - Device table regenerated by every build and compared with the committed one (sign-off check rebuilt); sizing tests pick-length-edge; slew bench at three corners.
   * - P2
     - At L = 4 um and G = 10 the pull-up mirror pole is 20 ns at the smallest used code, and N2 at levels 15 and 16 needs more than the pull-down full scale.
     - high
     - G may be 2 to 40, chosen by the hand model (codes at most 57, replay error within the share, pole at most 10 ns); G = 3. Full-scale margins 20 % (pull-up) and 30 % (pull-down).
     - Sizing report sections 2 and 3; slew bench rows hand_model_slew and replay_context.

4. Review of revision 3
=======================

A reviewer who had no part in revision 3, and got only the specification,
revision 2 and the change note, worked cases through it and ran the kit's
models in ngspice at tt, at ss and -40 C, and at ff and 125 C. The table
below gives each finding and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A 3.6 mV comparator needs about 165 um2 per input device, whose gate (0.21 pF to 0.25 pF while tracking, 40 fF change from 0.1 V to 0.9 V) loads the divider node, does not follow the MIM corners and changes with level; the budget reached 0.325 V.
     - high
     - The sizing script counts a MIM hold capacitor, the comparator gate and its change over levels on the divider node; the divider grows to 16.4 pF; the budget takes the hand model's one-code step (0.143 V); the comparator target is 4.17 mV.
     - Sizing report sections 4 and 5; sizing tests divider-hand, divider-level-error; comparator bench with the drawn gate (step 5, pending channel:cell:comparator).
   * - V2
     - A comparator at 4.4 mV or a DAC at 0.3 LSB DNL passes its row but breaks the budget, and the CI amplitude runs have no mismatch.
     - medium
     - Own rows at the design targets (4.17 mV, 0.15 LSB DNL with mismatch) come with the comparator and the DACs.
     - Pending rows channel:case:dnl_budget and channel:cell:comparator (steps 3 and 5).
   * - V3
     - Neither output device is saturated at 1 V at the table's drive (vdsat 1.22 V PMOS, 1.27 V NMOS), and the length rule depends on the drive at which it is read.
     - medium
     - The saturation claim is replaced by the rule that the current at 1 V is within 5 % of the saturation line; the length rule is stated at tt at each length's own full-scale drive; the hand model reads the table down to 0.5 V.
     - Sizing tests output-width-weak-first and -second; slew bench rows at three corners.
   * - V4
     - At G = 3 N2 at level 16 needs code 59 to 61 of 63 in an ideal closed-loop run, two codes of headroom.
     - medium
     - Codes must stay at or below 57 in the hand model at every corner; pull-up full scale margin 20 %, pull-down 30 %.
     - Sizing test code-above-headroom; the sizing script stops when a code passes 57; codes on the extracted tile in the frame bench (step 7).
   * - V5
     - The power table counted the 10 V rail only; the 5 V mirror adds 4 uW to 9 uW, calibration 3 uW to 5 uW, and the PMOS leakage at L = 4 um is 0.94 uA, not 3.5 uA. The frame-length figure of 13 events was wrong.
     - medium
     - Power table per rail in the change note, section 7; frames of fewer than about 21 events miss the row.
     - mean_power row of the frame bench (step 7) and the leakage bench (step 4).
   * - V6
     - A gate capacitance taken at full drive overstates the gate charge from 0 V to 1.8 V by 43 %.
     - low
     - The device table holds the gate capacitance against the gate drive, and the hand model integrates it.
     - Slew bench row hand_model_slew on the extracted mirrors; P0, which starts from a discharged gate, is printed beside it.
   * - V7
     - The 0.1 % edge probe cannot see the steep inside of the 2 um to 4 um PMOS bin (rise 1.89 at 2.01 um, 5.59 at 2.1 um).
     - low
     - The probe compares the rise of devices 2.5 % shorter and longer, and a length whose rise changes by more than 8 % is never picked.
     - Device table rebuilt and compared on every sign-off; sizing test pick-length-edge.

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
     - Sizing report section 5 and its tests. The unit arrays' DNL with mismatch: own rows unit_dnl_up and unit_dnl_down, 40-run fixed-seed mismatch runs at tt and ss_cold on the extracted arrays, at most 0.138 LSB and 0.118 LSB in the sign-off run of build step 2b (findings B1 and U2). The whole DACs and the amplitude mismatch runs are pending as channel:case:dnl_budget (steps 3 and 8).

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

A review that had no part in revision 3, and got only the specification,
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

5. Review of revision 3 ahead of build steps 2 to 4
===================================================

A review with no part in revision 3 worked cases through the pull-up
level shifter, the DAC units and the tile's area with short ngspice runs of
the kit's models, and a second, independent simulation checked build step
1's extracted mirrors. The table below gives each finding that held when
its runs were read again, and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With the L = 4 um diode near 7.8 V at ss and -40 C, the upper pull-up cascode (gate at VDD5 = 4.5 V) carries 5.5 V at code 1 and multiplies its current by 1.28, so INL referred to the diode is 1.48 LSB.
     - high
     - The level shifter's cascode gates are set so that every conducting cascode stays inside the device-voltage rule at ss and -40 C with VDD5 = 4.5 V.
     - Not built. dac bench into the HV diode through the real level shifter and the device-voltage check (build steps 3 and 4, pending channel:cell:level_shifter_up).
   * - T2
     - The multiplied P0 current of T1 costs N2 at level 16 about four pull-down codes at ss and -40 C, past the headroom rule of 57.
     - medium
     - T1's fix, and a hand model that holds the output stage's coupling (Q2). The sizing now checks every code against the rule at the worst replay level and at levels 1 and 16 at every CI corner.
     - Sizing report section 3 and the sizing script, which stops when a code passes 57; frame bench at level 16 (build step 7).
   * - T3
     - The mirrors drawn in build step 1 take 17,800 um2 and the divider, DAC units and input pair about 12,800 um2 more, so the tile is at risk against the 0.05 mm2 stretch row. Only 29 % of pu_mirror is gate.
     - medium
     - An area ledger from build step 2 on, the MIM array placed over other circuits under its grounded shield, and tighter HV arrays.
     - doc/area_ledger.rst and the goal drawn_area_um2 (at most 40,000 um2), which gates sign-off from build step 2a on. In that step's run pu_mirror went from 13,669 um2 to 8,747 um2 (gate from 27 % to 42 %) and pd_mirror from 1,766 um2 to 1,125 um2 (15 % to 24 %). The ledger's estimate is 39,277 um2 of blocks, with the MIM array the open risk. In the sign-off run of build step 2b the DAC arrays (11,232 um2 and 11,251 um2, li1 and met1 only) lie under the MIM array (26,116 um2), the mirrors of the 18 % rule take 8,186 um2 and 674 um2, and drawn_area_um2 is 35,082 um2; with the estimates the ledger reaches 38,982 um2, 1,018 um2 inside the bound (doc/area_ledger.rst, section 4). Stretch row tile_area (build step 7).
   * - T4
     - The 0.94 uA power-down leakage was run for 570 um of output PMOS; the sized device is 885 um.
     - low
     - One operating point of the sized mirror at tt and at ff and 125 C gives 1.46 uA for the 885 um of the G = 3 sizing, and 1.01 uA for the 610 um of the G = 2 sizing that this step's repairs brought; the change note's power table and the pending reason carry it.
     - Run doc/runs/pd_leak_point.tcl; leakage bench (build step 4, pending channel:stretch:pd_leakage).
   * - Q1
     - The slew bench ran levels 1 and 16, but the hand model's worst replay error is at level 8, and the figure took its carry from the model that it checks. Level 8 at ff_hot read 0.0366 V against the own row of 0.030 V.
     - high
     - The bench adds a copy at the sizing's worst replay level and a kick copy of every level, whose N2 starts about 50 mV higher, so the carry is measured in the same run. The sizing checks the replay share at that level at every corner, which moved G to 2.
     - Own row replay_context at levels 1, 8 and 16 at tt, ss_cold and ff_hot; slew post tests context-hand-calculation and context-carry-doubled.
   * - Q2
     - The hand model ended N2 at level 16 at 0.878 V where simulation ended at 1.159 V, because it held no coupling from the output to the gates, and no row compared end levels.
     - medium
     - The device table holds the gate and drain capacitance matrix of each length against both voltages, and the hand model solves the output and both gate nodes together with the cells' extracted wiring.
     - Own row end_level of the slew bench, every step at every level and corner the bench runs; sizing tests coupled-rates and coupled-clamp.
   * - Q3
     - The extracted pd_mirror's gain is 3.13 at 5 V and 8.60 at 9 V at full scale, so N2 starts with about three times its mean current.
     - medium
     - Not mended yet. The HV stage's study weighs a longer NMOS against this.
     - Not built. Frame bench and the stretch row slew_asymmetry (build steps 4 and 7).

6. Review of the step 1 repairs
===============================

The repairs of build step 1 changed revision 3: G = 2, the 15 % saturation
rule, wider full-scale margins, the coupled hand model and its budget. A
review with no part in them got only the specification, revision 2 and
the change note, and ran the G = 2 stage from its schematic at nine corners,
the cascode stack, the input pair's Monte Carlo and the divider in ngspice.
The table below gives each finding and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The input pair is pfet_01v8_lvt (mismatch coefficient 10.9 mV um), but revision 2 sized it at 40 um2 per device from pfet_01v8's 5.9 mV um. A 1000-run Monte Carlo gives 6.3 mV at 3 sigma against the 4.40 mV target, which brings the budget to 0.317 V.
     - high
     - The change note, section 10, sets about 120 um2 per device; the gate load (0.10 pF to 0.14 pF tracking) stays inside the divider's 0.25 pF.
     - Not built. Input pair primitive and its bench (build step 2, pending channel:cell:input_pair); comparator_offset_budget (build step 5).
   * - W2
     - At G = 2 the 5 V mirror is 1:1, so VDD5 carries twice the pull-down DAC current, and the PMOS gate clamp's standing current in power-down has no row. A simulated frame gives 137.8 uW at tt and 140.2 uW at ff and 125 C before the clamp, and the power table was worked at tt only.
     - medium
     - The change note's power table, section 7, takes the simulated figures at tt and ff and 125 C and a clamp row of at most 0.5 uA; total 145 uW at ff, and frames below about 52 events miss the row.
     - Not built. mean_power of the frame bench (build step 7); the clamp's standing current in the wake and leakage benches (build step 4).
   * - W3
     - The budget's e/(1 - c) misses that a replayed step starts from a different step's error: the third N2 of a normal burst ends at q_N2 + (c + c^3)(q_P2 - q_P1), 0.65 + 1.15 (c + c^3) codes at worst against 0.65/(1 - c).
     - low
     - The sizing script works each step's end error over both bursts as a sum of the five codes' quantization errors, with each step's own move and carry from the hand model (change note, section 6).
     - Sizing tests quantization-even, quantization-one-carry and quantization-no-carry; sizing report section 5.
   * - W4
     - At level 16 the compared level is 0.915 V with the half-code offset, outside the comparator's stated 0.1 V to 0.9 V, where an lvt input device at ss and -40 C carries a third less current.
     - low
     - The change note, section 10, states 0.1 V to 0.92 V and benches the 5 ns decision at 0.92 V at ss_cold.
     - Not built. comparator_delay at vtarget 9.0 V and the comparator bench at 0.92 V (build step 5).
   * - W5
     - The change note gave the output widths as 600 um and 83 um, the hand model's need, where the drawn mirrors hold 122 and 18 fingers of 5 um (610 um and 90 um).
     - low
     - The change note, section 9, gives the finger counts; the hand model, power and leakage figures use the drawn fingers.
     - Change note section 9; sizing report section 2.
   * - W6
     - At G = 2 the pull-up DAC full scale is 2.31 mA, and with a 40 um lower cascode the 1.8 V DAC node sits at 0.13 V at ss and -40 C; it needs about 160 um for 0.41 V.
     - low
     - The change note, section 10, sets at least 0.35 V on the DAC node at ss_cold as the cascode's sizing rule.
     - Not built. dac bench into the real level shifter (build step 3, pending channel:cell:level_shifter_up).

The review found no fault in these: L = 4 um and L = 2 um are still picked at
the 15 % drive; level 16 is reached at all nine corners with codes at or
below 53.6; the cascodes see at most 5.5 V; the mirror poles are 3.5 ns to
4.9 ns; the replay figure with each corner's own codes peaks at 28.1 mV at
fs and 125 C, and the kick's carry is linear within 3 % for start moves of
45 mV to 220 mV; a Return leaves at most 0.33 mV after 4 clocks.

7. Findings of build step 2a
============================

Redrawing the HV mirrors on the project's guard ring brought the findings
below. Each comes from a run of this step and is covered as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Each row's gate strip is li1, about 2.5 kOhm end to end over a row of 24 fingers (12.8 ohm per square). With wire resistance the redrawn pu_mirror's small-signal response at 30 MHz was 7.05 % below that of its capacitance-only extraction, the one that the slew bench runs, so the bench was optimistic near the mirror pole.
     - medium
     - Every drain column ties the li1 strip to an m3 gate strap that runs to the IN trunk, in every row of every mirror.
     - tests/mirror_rc.test: after the fix the two extractions differ by +0.17 % and +0.30 % in DC and +0.25 %, +0.22 % and +0.10 % at 1, 10 and 30 MHz, against limits of 0.5 % and 2 %.
   * - G2
     - Sign-off's wire-resistance extraction keeps every node. Build step 1's pu_mirror, whose rings and tap strips were contacted every 0.34 um, gave 57,008 resistors on VHV, and its slew run did not finish within 30 minutes.
     - low
     - Ring contacts 0.85 um apart, inside the ring rule, and body tap strips contacted every 1.02 um and tied to metal1 only under the source straps: 20,082 resistors in all. pu_mirror still runs the slew bench with capacitance only, because that is still more than three times slower (pending row).
     - Since the repairs of section 11 (finding K8) pu_mirror runs the slew bench on the project's own extraction, Magic's network without the rings and taps, reduced to 1,056 nodes and 1,808 resistors; tests/mirror_rc.test holds it to Magic's whole network within 0.05 % in DC and AC.


8. Findings of build step 2b
============================

Drawing the DAC unit arrays and the MIM divider array and measuring them
after extraction brought the findings below. The runs are this step's
sign-off run (``signoff run signoff/pulser.toml``), ``signoff sim`` runs of
the unit_array and divider benches, the sizing script and the unit pair
Monte Carlo (``make unitmc``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The unit array bench judges the signed step error of largest magnitude over all 63 codes, whose spread is 9.04 unit mismatches, not the sqrt(63) = 7.94 of the mid-scale step that the sizing used. Units of W 14 um L 2.5 um and W 12 um L 3 um read 0.169 LSB and 0.152 LSB of DNL at 3 sigma at tt, against 0.15.
     - high
     - The sizing takes the spread from a fixed-seed Monte Carlo of 20,000 draws; with finding U2 it picks W 16 um L 3.5 um and W 14 um L 4 um (plan changes, section 11).
     - Own rows unit_dnl_up and unit_dnl_down, 40 runs each at tt and ss_cold on the extracted arrays: 0.115 LSB and 0.097 LSB at tt, 0.138 LSB and 0.118 LSB at ss_cold in the sign-off run. Sizing tests dnl-factor-two-bits (hand calculation) and dnl-factor-six-bits (NumPy simulation, tests/cases/sizing/dnl_factor.py).
   * - B2
     - At the DAC node's least voltage of 0.35 V, units of L = 2 um at 30 uA to 37 uA give less than 0.975 of their current at 0.55 V at some corner, so a code's current would depend on the level shifter's node voltage.
     - medium
     - The sizing passes over every unit below 0.975 at any CI corner (unit table, sizing report section 6).
     - Sizing tests unit-saturation-decides and unit-worst-corner; own rows unit_bit_weight and unit_msb_hand at 0.35 V at tt, ss_cold and ff_hot.
   * - B3
     - The first DAC arrays ran drain tracks, gate and VSS trunks on met2, so they could not lie under the MIM array's met2 shield, which the area goal assumed.
     - high
     - The arrays are redrawn in li1 and met1 only: horizontal drain tracks in the drain gaps, li1 gate bands and trunk, risers outside the ring with li1 bridges under the higher bits, VSS buses to one met1 trunk.
     - make shieldcheck (tests/shieldcheck.test on the built cells) and the planted fault unit_array_met2, which sign-off runs. The redraw moved the largest bit error from 0.005 LSB to 0.009 LSB and left 0.017 LSB of DNL at code 32 without mismatch, with every bit conducting, inside the own rows.
   * - B4
     - As first drawn, the extracted MIM array held 0.749 pF from the divider node and 0.416 pF from C1's middle node to ground, which do not follow the MIM corners. The ratio moved +0.78 % at ss_cold and -0.90 % at ff_hot against the 0.40 % share, and the budget then left 2.07 mV for the comparator.
     - high
     - Mended in five drawings (table below): C1's lower half turned over so that the middle node sits only on top plates, its tracks trimmed and run in met4 over the OUT tracks, an OUT screen in met3 across the middle node's lanes, so that its wiring faces OUT rather than the shield, and, after finding V2, top plates contacted by edge pads with the divider node's met4 off the plates. The sizing's hand model takes the extracted wiring, and the budget leaves 8.08 mV for the comparator, whose target stays 4.40 mV.
     - Own rows divider_corner_shift (+0.23 % at ss_cold and -0.26 % at ff_hot in the sign-off run) and hand_model_divider.
   * - B5
     - The divider bench loads the divider node with a fixed capacitor for the comparator gate, so the row divider_level_shift reads 0, the MIM model's own voltage dependence, and does not see the gate's 0.04 pF change over the levels.
     - medium
     - The bench takes the drawn input pair's gate when it exists.
     - Pending row channel:case:divider_gate_swing (build step 2c).
   * - B6
     - The divider array's wiring from OUT to ground, 0.42 pF as first drawn and 0.55 pF with the OUT screen of the fourth attempt, was not in the sizing's load on the output, which the hand model and the slew bench's divider load take.
     - low
     - The design input c_par_out joins the load on the output (sizing report, section 4).
     - Sizing test divider-out-wiring (hand calculation); rows hand_model_slew and end_level, whose bench takes the sizing's load.
   * - B7
     - With B6's load counted, the slew bench read 0.0307 V of replay error at level 8 and ff_hot, past the own row of 0.030 V; the hand model's 0.0291 V left the sizing no room for the bench's difference from it.
     - high
     - The saturation rule moves from 15 % to 18 % (plan changes, section 12): narrower output devices and a shorter mirror pole.
     - Own row replay_context at tt, ss_cold and ff_hot: 0.0207 V at tt, 0.0161 V at ss_cold and 0.0275 V at ff_hot in the sign-off run.
   * - B8
     - With section 12's 57 diode fingers, two neighbouring source straps of pu_mirror on the same net were joined by a metal1 plate over 3 um in both directions, which is wide metal and must keep 0.28 um from other nets (met1.3b); a gate pad sat 0.23 um away.
     - low
     - layout/prim/mosarray.tcl stops such a join 2.9 um from its far end, where its vias sit.
     - The kit's DRC decks in sign-off on every mirror.

The attempts on the divider array's wiring, each extracted and run through
the divider bench after the sizing took its figures (capacitances in pF,
shifts of the ratio at ss_cold and ff_hot):

=====================================  =====  =====  ========  ========  =======  =======
Array                                  DIV    MID    C1a       C1b       ss_cold  ff_hot
                                                     across    across
=====================================  =====  =====  ========  ========  =======  =======
as first drawn                         0.749  0.416  0.215     0.178     +0.78 %  -0.90 %
1: C1b turned over                     0.934  0.226  0.214     0.187     +0.57 %  -0.67 %
2: 1 and the MID tracks trimmed        0.912  0.179  0.198     0.185     +0.48 %  -0.61 %
3: 2 and MID over the OUT tracks       0.906  0.111  0.179     0.200     +0.37 %  -0.45 %
4: 3 and an OUT screen under MID       0.902  0.074  0.232     0.198     +0.19 %  -0.22 %
5: 4, edge pads, DIV off the plates    0.388  0.056  0.094     0.040     +0.23 %  -0.26 %
=====================================  =====  =====  ========  ========  =======  =======

Up to the fourth drawing, about 0.59 pF of the divider node's figure was
the capacitance that the extraction gives from each C2 unit's met4
top-plate strap to its own met3 bottom plate (8.65 fF a unit), which the
capm plate screens on silicon (finding V2). The fifth drawing contacts each
plate by a via3 pad at its channel edge and runs the divider node's met4 off
the plates; a single unit then extracts 0.22 fF of met4 over met3, against
8.71 fF before. The fourth and fifth drawings work by the first option of
finding U6: the middle node's wiring adds fixed capacitance across C1's
upper half, on the numerator's side of the ratio, rather than to ground.

9. Review of plan change section 11
===================================

The review of this change, which had no part in build step 2b, had only the
specification and the plan with its changes, and broke section 11 with
short ngspice runs of the kit's models (combined model library, seed 2024)
and hand calculations, whose scripts and deck templates are in
doc/runs/review_2b_s11. The table gives each finding, the fix or its state,
and the cover. The review did not check electromigration in li1 and met1, whether every
1.8 V block fits under the shield, the shield's own DRC, a kick run of the
pull-down DAC, the sf and fs corners, or the HV mirror in the kick run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - A series switch that opens drops its units into triode and moves their gate charge onto the shared gate line (about 20 pF of gate). In a level-16 burst at tt, with a one-unit bias diode, the line swings by +12.6 mV and -13.5 mV and the pull-up DAC's charge during N2 differs by 3.87 pC (1.7 LSB) between the calibration and the replay context, about 0.2 V at the step's end; with a diode eight times stronger still 1.16 pC, 0.05 V to 0.07 V. This breaks the replay row of 0.030 V, which the slew bench meets only with ideal DACs.
     - high
     - Not mended yet. Bit switches that steer the current to a node held near the DAC node voltage rather than interrupt it, or a gate line driven from a low impedance with a stated limit on the kick; the unit arrays' ports leave both open.
     - Not built: a transient dac bench with the transistor DACs and the real bias through P0, P1, N2, P2 and N2 at level 16, and the slew bench on transistor DACs (build step 3, pending channel:case:dac_gate_kick).
   * - U2
     - The unit's mismatch follows gm/id, which is largest at ss_cold: the pull-up unit of W 14 um L 3 um gave 0.403 %, 0.483 % and 0.329 % at tt, ss_cold and ff_hot in a 400-instance run, so at ss_cold it exceeded the hand limit of 0.442 % that the sizing held at tt.
     - medium
     - Done. The sizing takes the unit's largest gm/id over the corners, and the unit table holds L = 3.5 um; the units are W 16 um L 3.5 um and W 14 um L 4 um.
     - Sizing test unit-worst-gm-id (hand calculation, both corner orders); doc/unit_mc.txt, the unit pair Monte Carlo at tt and ss_cold against the target; own rows unit_dnl_up and unit_dnl_down.
   * - U3
     - With a 1 um series switch the pull-up unit's current at 0.35 V over 0.55 V is 0.9665 at ff_hot, below 0.975, while the bare unit gives 0.976. The DAC node reaches 0.35 V only at ss_cold; at ff_hot it sits near 0.85 V at full scale.
     - medium
     - The rule is to be applied to the unit with its switch at each corner's own lowest node voltage when the switches are drawn; the bare-unit rule at 0.35 V at every corner stays as the stricter case for the arrays alone.
     - Not built: the dac bench with switches and level shifters (build step 3).
   * - U4
     - The kit's MIM corner moves the area capacitance by +11.5 % and -11 % and each side by 0.095 um, +13.5 % and -12.6 % for a 10 um unit, so with 0.50 pF of fixed capacitance the design of section 6 already moved its ratio by +0.47 % and -0.56 %, past its own 0.40 % share.
     - medium
     - The hand model takes the unit capacitor at each MIM corner from the kit's model (unit table: 206.0 fF, 234.1 fF high, 180.0 fF low), side shift included.
     - Sizing tests divider-hand and divider-corners (hand calculations on the unit table's figures); row hand_model_divider at tt, ss_cold and ff_hot.
   * - U5
     - Holding the comparator to 4.40 mV while the divider moved 0.91 % sums to 0.325 V at level 16, ff_hot, MIM low, past the 0.3 V row; CI's amplitude rows run without mismatch and would not see it.
     - high
     - The divider's wiring was reworked until it met its share (finding B4): at its present figures the sizing's budget leaves 8.08 mV at the level and corner with the least room, so the 4.40 mV target stands.
     - Sizing report section 5, the budget at every evaluated level and corner with the extracted wiring; frame bench with a fixed offset at level 16 (build step 7).
   * - U6
     - With the extracted middle-node and cross capacitances of section 11, the divider node may carry at most 0.341 pF for 0.40 %, three to eight times less than extracted.
     - medium
     - The array's wiring was reworked (finding B4), and the OUT screen under the middle node's wiring gives a fixed 0.232 pF across C1's upper half, which offsets most of the fixed part.
     - Own row divider_corner_shift, met in the divider bench on the extracted array.
   * - U7
     - A unit's current moves 1.16 % per mV of source voltage at ss_cold. One ohm of VSS shared between the array and the bias diode's source gives 0.42 LSB of INL at mid-scale; one square of li1 in each MSB unit's source path gives 0.175 LSB of DNL.
     - medium
     - Every unit's source reaches its met1 VSS bus through its own contacts and a short met1 strap, the same for every unit, with no li1 run in the path. The bias diode's source must meet the array's VSS at one point, which the DAC's layout fixes.
     - Own row unit_bit_weight on the resistance extraction of both arrays (0.009 LSB at most) holds the bits only with every bit conducting, so it cannot see a drop on the arrays' VSS wiring that changes with the code, as the pull-down DAC's series switches make it; the dac bench's sweep of all 64 codes (build step 3, pending as dac_dnl_up, dac_dnl_down, dac_inl_up and dac_inl_down) is to cover that wiring. The bias diode's tie pending as channel:case:dac_bias_kelvin (build step 3).
   * - U8
     - The DAC node swings from 0.60 V to 0.35 V over the codes at ss_cold and gives 0.27 LSB of INL, which the budget does not count.
     - low
     - To be counted in the budget with the level shifters.
     - Rows dac_inl_up and dac_inl_down (build step 3).
   * - U9
     - The review's model of a 16.4 pF array with 1.0 pF fixed gave a ratio of 0.0950 and +1.0 % and -1.17 %, not 0.0969 and 0.91 %; section 11 gave no unit size.
     - low
     - Section 11 states the unit (10 um by 10 um, 206.0 fF), the total and the load on the output; the review's model took a smaller unit.
     - Row hand_model_divider and the sizing report, section 4.
   * - U10
     - Most of the divider node's wiring capacitance goes to the shield, so a difference between the shield's VSS and C2's VSS at the sampling edge reaches the sample at about 5.5 %; an assumed 10 mV of bounce gives 0.55 mV, not simulated.
     - low
     - The shield and C2's bottom plates are to meet VSS at one point, away from the output stage's return.
     - Not built: the divider bench with current injected into VSS at the sampling edge (build step 5, pending channel:case:shield_return).

10. Review of plan change section 12
====================================

The review of section 12 and of the OUT screen of section 11, which had no
part in them, had only the specification and the plan with its changes,
and modelled the output stage at section 12's sizing from the kit's devices
in ngspice (codes, carries and replay at all 16 levels and the three CI
corners, without the mirrors' wiring or extraction), with hand
calculations for the divider and the hold node; its scripts and results are
in doc/runs/review_2b_s12. Its model met the plan
where the plan gives figures: replay 0.0280 V at level 8 and ff_hot against
the hand model's 0.0291 V and the bench's 0.0271 V, N2's carry 0.378 to
0.075 against 0.37 to 0.08. It did not check the extracted cells, the DACs,
a real search with offset, the comparator, mismatch, the supply corners of
VDD and VDD5, sf and fs, or the MIM voltage coefficient.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The replay figure follows the code that P1, P2 and N2 land on: at level 8 and ff_hot the four floor and ceiling landings of P1 and P2 give 0.0252 V, 0.0302 V, 0.0336 V and 0.0285 V, and with nearest landings level 6 reads 0.0311 V and level 9 0.0305 V, past the own row, where the bench runs levels 1, 8 and 16. Section 12's pole is 3 % shorter, worth about 0.9 mV; the rest of its 3.6 mV is landing.
     - medium
     - Section 12 says so. A check of every level and corner over the landings that calibration allows, and if it fails, a pull-up gate that forgets the previous step faster (a switched diode segment in the first clock of each falling step).
     - Not built: pending channel:case:replay_landing (frame bench, build step 7); own row replay_context at the bench's levels.
   * - V2
     - About 0.59 pF of the divider node's extracted capacitance, and 0.138 pF across each C1 half, is met4 over met3 inside the MIM units, which the capm plate at met4's potential screens on silicon. If it is absent on silicon the ratio is 3.56 % above the hand model's, 0.31 V at level 16, past the 0.3 V row; CI, which runs on the extraction, cannot see it.
     - high
     - Done. Each unit's top plate is contacted by a 0.99 um by 0.32 um via3 pad at its channel edge, and the divider node's met4 runs along ledges outside the plates and up the column gaps; a single unit extracts 0.22 fF of met4 over met3 against 8.71 fF before, so extraction and silicon agree. The divider node's wiring is now 0.388 pF.
     - Row hand_model_divider and own row divider_corner_shift on the fifth drawing (table in section 8); tests of the ledge position and the column-gap choice in tests/layout/mim_array.tcl.
   * - V3
     - The divider's balance was drawn for a 0.25 pF comparator gate; section 10 expects 0.10 pF to 0.14 pF, which moves the ratio by +0.65 % to +0.88 % and changes the MIM-corner shift to about +0.09 % and -0.13 %.
     - medium
     - The sizing reads the tracking-state input capacitance of the extracted comparator and reissues the reference ratio from it (build step 5).
     - Not built: pending channel:case:divider_gate_swing, which now names the gate's capacitance as well as its change over the levels (build steps 2c and 5).
   * - V4
     - After the sampling edge OUT decays through the 4 kOhm load, about 2 V from 9 V by the decision, and MID follows at 0.55 of it: each fF from OUT into the hold node moves the sample by 6.2 mV and each fF from MID by 3.4 mV, against about 4 mV of room. The array held 0.25 fF from OUT and 0.75 fF from MID.
     - medium
     - Done. The two VSS tracks beside HOLD run on under the middle node's spine, with the OUT screen cut for them: 0.005 fF from OUT and 0.340 fF from MID.
     - Own rows divider_hold_out (at most 0.3 fF) and divider_hold_mid (at most 0.5 fF) of the divider bench, from the extracted array; divider post tests hold-coupling and hold-coupling-none.
   * - V5
     - Section 12's wording, "up to 18 % below the saturation line at full scale", is not what the sized devices do: at the DACs' full scale the shortfall is 5.6 % at tt, 2.4 % at ss_cold and 11.2 % at ff_hot for the PMOS, and the measure turns back up above about twice the drive at ff_hot.
     - medium
     - Section 12 states the rule as the sizing applies it: the least width that carries the full scale with its margin at a drive where the current at 1 V is at least 0.82 of the line, at every corner.
     - Sizing tests output-width-weak-first and output-width-weak-second, in which the corner that needs most width sets it; the sizing report does not yet print the shortfall at each corner.
   * - V6
     - Near the rail the output mirror's gain falls: at level 16 one code of P2 moves the end level 0.108 V at ff_hot against 0.135 V at tt, so a fixed half-LSB reference offset places the codes from -0.27 to +0.73 of the local LSB.
     - low
     - The reference offset from each corner's own one-code move (section 6 asks for the per-corner LSB).
     - Not built: pending channel:case:reference_offset (build steps 5 and 7).
   * - V7
     - The 0.55 pF of output wiring now in the load costs about 1.3 uW of mean power, and the margin at ff drops from about 5 uW to 3.7 uW.
     - low
     - Section 7's power case is to be run again with the load of 2.16 pF.
     - Row mean_power (frame bench, build step 7).

11. Review of the layout rules and checks of build steps 1 to 2b
================================================================

A review of what build steps 1 to 2b landed read the layout rule tables
against the SkyWater SKY130 periphery rules and the kit's Magic and KLayout
decks, ran a seeded mutation score over the project's own checks and
post-processing, and worked one figure of each new kind again outside the
project. Every rule value and every re-derived figure agreed. The table
below gives what did not, and what covers each now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The guard ring's 0.29 um width was cited to two diffusion rules (licon.5c, hvdifftap.14); the tap's own rule is licon.7.
     - low
     - The primitive and the README cite licon.1 for the contact and licon.7 for the tap's enclosure of it; the value stays.
     - Magic's full deck, which every sign-off run applies, checks licon.7 on every ring; the kit's precheck deck that sign-off also runs has no licon.7.
   * - K2
     - Each cell kept out half of its own well spacing, so a 10 V well beside a 5 V well met at 1.25 + 1.0 = 2.25 um against hv.nwell.1's 2.5 um, and a 5 V well beside a 1.8 V well at 1.0 + 0.635 = 1.635 um against hvnwell.8's 2.0 um.
     - medium
     - Every well keeps out half of the largest spacing that it can face, 1.25 um, since any well can face a 10 V one.
     - tests/layout/guard_ring.tcl cases guard_ring-4.7 (10 V and 5 V, 5 V and 1.8 V, 10 V and 1.8 V, each in both orders, wells 2.5 um apart at abutting keep-outs), 4.5, 4.8 and 9.1.
   * - K3
     - The shv_nwell tag of a 10 V well (hv.X.6) was a label on Magic's comment layer, which Magic does not write to GDS, and no deck that sign-off runs checks hv.nwell.1. The kit's full KLayout deck keys the rule to vhvi, which the rules give to 12 V to 16 V terminals and which its vhvi.3 refuses over hvi; on a copy of pu_mirror with vhvi over the well and an nwell 2.4 um away it reported vhvi.3 and no hv.nwell.1.
     - medium
     - The tag is removed. The project's ring check holds every 10 V well (an n tap on VHV) 2.5 um from each nwell on another net.
     - tests/ringcheck.test cases ringcheck-well-under (2.49 um fails), ringcheck-well-at (2.50 um passes), ringcheck-well-5v (a 5 V well 2.4 um from a 1.8 V well is not held to the rule), ringcheck-well-near-left and -right, ringcheck-well-same-net; ``make ringcheck`` on every built layout.
   * - K4
     - Seeded mutants of the project's checks lived: the usage exits of sizing/unitmc.tcl and layout/check/shieldcheck.tcl, hand::cap_matrix's axes and weights, ringcheck::bounds with the least left edge not first, the GDS reader on a turned array with a non-square lattice, slew::log_names for steps 3 and 4, the design inputs' bounds, and the temperature line of unitmc's deck.
     - low
     - The design inputs' bounds are stated once, beside the inputs in sizing/design.tcl; unitmc writes its deck by corner name.
     - tests/unitmc.test command-no-arguments and deck-corner-*; tests/shieldcheck.test command-no-arguments; tests/sizing.test cap-matrix-middle, cap-matrix-off-diagonal and design-bound-*; tests/ringcheck.test ringcheck-bounds and gds-array-turned; tests/slew_post.test log-names-bench.
   * - K5
     - About 9,000 lines of doc/runs were decks written by scripts, with the kit's absolute path in them.
     - low
     - The scripts write their decks into build/runs with the kit from PDK_ROOT; the written decks are deleted, and each came back byte for byte from its script.
     - The run folders' READMEs name each script and what it writes.
   * - K6
     - divider_array runs with capacitance only, since Magic's resistance extraction fails on a cell with no MOS, and nothing stood in for its wiring's resistance.
     - low
     - A hand estimate (plan changes, section 11) puts the lag of the divider node at the sampling edge under 1 mV at the output.
     - The hand estimate only; no bench simulates the array's wiring resistance.
   * - K8
     - pu_mirror ran the slew bench with capacitance only, because sign-off's wire-resistance extraction of it (about 21,000 resistors, most on the VHV ring) made a corner more than three times slower; its only cover was a DC and AC comparison of the two extractions.
     - medium
     - The project's own extraction (layout/reduced_rc.tcl, plan changes section 13) leaves the rings and taps out of Magic's network, puts each body on its source and reduces the rest; sign-off simulates it (extracted).
     - Slew rows hand_model_slew, replay_context and end_level at tt, ss_cold and ff_hot on it; tests/mirror_rc.test against Magic's whole network; tests/reduced_rc.test for the reduction.
   * - K7
     - Plan change section 7 still described the 610 um output PMOS of the sizing before section 12.
     - low
     - Section 7 gives the 570 um sizing's leakage (0.940 uA at tt, 0.937 uA at ff and 125 C) and says that its transmit and calibration rows have not been run again.
     - doc/runs/pd_leak_point.tcl; row mean_power (frame bench, build step 7).

Design review table
===================

We keep one row for each finding of "Design review of the plan" (R1 to R10), for each finding of its part "Review of the first landed block" (R11 and R12), for the findings of its part "Review of the plan for closing the pending list" that our work has reached (R14 and R17), for each finding of its part "Review of the plan for the next release" (R18 to R22), for each case of the second review that held for the plan (S1 and S2), and for what our layout rule check found (L1 and L2). Each row names the failing case, its severity, our fix or the reason for none, and the test or run that covers it. Where the covering part is not built yet, the row names the part that brings it, and the item is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The constant-gm reference rises at slow_hot and M1 needs more current there to hold gm*RL, which took a design of 1.9 mA at tt to between 2.5 and 3.3 mA at slow_hot.
     - high
     - The sizer holds the supply current to our target at every corner, with the mirrors' current ratio from the tables at that corner (sizer note, Targets). The sizer's extracted block draws 1.24 mA at tt and 1.41 mA at slow_hot under the LO, and its reference rises 1.20 times, not 1.61.
     - The supply_current and current_prediction rows on the conversion bench at all three corners.
   * - R2
     - Headroom, output swing and P1dB bind at slow_hot, not fast_cold.
     - high
     - The sizer judges the headroom of M1 and of the conducting switch at the IF trough, and its P1dB estimate, at every corner of the specification. On the sizer's block, M1's headroom is least at slow_hot, the switch's at tt and the P1dB estimate at fast_cold, where the gain and with it the swing are largest (sizer note, Binding targets). The crossing corners, slow_cold among them, are not in the sizer's search, and a run of the extracted sizer's block at all four meets every conversion row (sizer note, Crossing corners).
     - The sizer's worst-corner tests, and the compression bench's headroom figures at tt, slow_hot and fast_cold. These lie 126 to 191 mV under the sizer's estimates, which treat the tail node as at rest, so our headroom targets are missed on the bench while input_p1db is met with 3.3 dB to spare at these corners, and is not measured at ff and 85 C (sizer note, Compression point against the bench; pending).
   * - R3
     - The gain model left out the RF coupling divider and M1's output conductance.
     - high
     - CRF is 3.9 pF against 0.30 pF of gate capacitance. The mixer model carries the divider, the split gT / (gT + gds1) with the tail capacitance, and the drains' swing at the RF. It lands within 0.06 dB of the schematic and 0.19 to 0.20 dB above the extracted hand-sized block (mixer model note), and 0.39 to 0.46 dB above the extracted sizer's block (sizer note).
     - The gain_prediction row at all three corners, and tests/test_predict.py against the tt schematic run.
   * - R4
     - PSP's cgg leaves out the overlaps, and vdss is not the overdrive of the lecture.
     - medium
     - The gm/ID tables save cgsol, cgdol, cjs and cjd beside cgg, the lookup's input capacitance is cgg + cgsol + cgdol, and its overdrive is VGS - VT. The table device has 2 um fingers, the layout's width (gm/ID tables note).
     - tests/test_gmid.py holds table points to a second ngspice run (ID, gm, gds, input and gate-drain capacitance, junctions), and the overdrive of a 5 um device to the curvature of its drain current, where gm / (2 vdss) is 1.58 dB off.
   * - R5
     - The SAR truncates, and an LSB that follows sigma grows past 2 mV.
     - high
     - The offset bench's search ends with a step that tries the next code up and keeps the smaller magnitude, then measures the final code again. The sizer fixes the LSB in millivolts from the reference current and RL, which track each other, so it moves by 8 % over the corners and not with sigma. It takes the largest LSB that keeps the LSB at most 2 mV and half the LSB plus the midscale carry's DNL at three sigma under 1.5 mV at every corner, and holds the range of 15 LSB to at least 4.5 sigma of its offset estimate (sizer note, Trim DAC).
     - The trimmed_offset and trim_coverage rows over 40 samples on the extracted block, `make mc` over 300, and the offset bench's tests on a synthetic cell (offsets 0.01 LSB either side of a code boundary, both signs, past full scale, and a truncating copy of the deck that must lose to the real one).
   * - R6
     - Sizing faults planted in the sizer stop or are repaired by it.
     - medium
     - The faults go into the cell template and the layout generator after sizing, and their build remakes the netlist and the GDS only, so the sizer never sees them. transconductor_quartered draws M1 at a quarter of its sized width, and switch_halved M3 at half its sized width.
     - The transconductor_quartered fault, which must fail conversion_gain on the sizer's block, and the switch_halved fault, which our coverage check `python -m tool coverage-check` must catch on the schematic at tt (coverage -40.909 mV against 25.857 mV clean, benches note, Offset).
   * - R7
     - The prediction needs the res and cap corner and must print magnitudes.
     - medium
     - The conversion post script predicts at the corner that SIGNOFF_CORNER names, after checking SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_RES and SIGNOFF_CAP against it, and exits non-zero on a missing or unknown corner. It prints the errors as magnitudes and the signed errors in its log.
     - The gain_prediction and current_prediction rows at all three corners, and the post script tests in tests/test_predict.py (an unknown corner, each missing variable, each mismatched setting, errors of both signs).
   * - R8
     - The compression sweep ends before the 1 dB point.
     - medium
     - The compression bench runs the reference and headroom levels, then levels chosen around the point that the drop at -15 dBm predicts, until two levels at most 1 dB apart bracket the crossing. With no crossing it climbs to +5 dBm, and its post script prints the top and says that it is a lower bound (benches note, Compression). On the extracted block each of the bench's three corners crosses, between -12 and -11 dBm.
     - The input_p1db row at all three corners, the post script's tests in tests/test_compression.py (a curve that never compresses, one that recovers after its first crossing, points in both orders, and the deck on a synthetic block whose first chosen level lands under, on and over its point), and tests/test_large_signal.py, which holds the conversion bench's gain at the crossing 1 dB under its small-signal gain.
   * - R9
     - One IF pole leaves the LO near -5 dBc at the output.
     - low
     - A second rppd and cap_cmim pole on each side (about 2 kohm and 1.45 pF, 41 MHz). On the sizer's block the schematic gives -44.4 to -46.8 dBc and the extracted layout -38.7 to -41.2 dBc on the conversion bench's settled window, with the wiring from the switch drains to CIF under 10 ohm.
     - The lo_feedthrough stretch row on the conversion bench at all three corners.
   * - R10
     - A small LO coupling capacitor divides the LO at the switch gates.
     - medium
     - CLOP and CLON are 1.02 pF, about 20 times the switch gate capacitance. The 50 ohm source drives CLOP in series with the gate, so the gates keep 0.285 V of the 0.3 V EMF at tt. The hand calculation took 0.78 for the source against CLOP alone, which was wrong (hand sizing note, Gain).
     - The conversion_gain row at all three corners, and the mixer model's LO divider, held with the whole model to the schematic and the extracted block (mixer model note).
   * - R11
     - The conversion bench started the LO and the RF at a phase of 90 degrees. The transient operating point took the sources' values at t = 0, so CLOP and CLON started 0.3 V off their settled charge and M1's gate started about 13 mV off. The window at 50 ns read the extracted gain 0.10 to 0.39 dB high, and the supply current 4 to 5 % low.
     - high
     - Both tones start at phase 0. The window starts after 2.2 of the slowest time constants (RB1 against CRF, about 90 ns), and the record holds the IF period before it. The post script fails the run when the window differs from that period by more than its limit (benches note, Conversion).
     - The conversion post script's tests (a decaying step just either side of the limit, a gain drift with no step at the edge), and tests/test_settling.py, which holds the bench's gain at tt on the schematic within 0.05 dB of a window at 1000 ns and of a run at -40 dBm. settling_pct is printed at every corner of the signoff run.
   * - R12
     - Mirror mismatch gives an offset sigma of 3.3 mV in schematic samples, the extracted layout adds a systematic offset, and a current spread of that size moves the gain between samples.
     - medium
     - The trim range covers both parts with room. The extracted block has -0.97 mV of its own at tt without mismatch, and the sizer's range of 15 LSB is over 9 of its estimated sigmas after our allowance of 1.5 mV for it. The gain of the mismatch samples is the stretch row gain_mismatch of our own (benches note, Offset).
     - The untrimmed_offset_sigma, trimmed_offset and trim_coverage rows over 40 samples and gain_mismatch over 8 on the extracted block, `make mc`'s least gain over 40 (row R14), and the nominal offset runs in the benches note.
   * - R14
     - signoff gives each fault the cores divided by the number of faults, one each with five faults, and the conversion faults run their three extracted corners in turn. 32 more extracted conversion samples for gain_mismatch would cost about 96 core-minutes in a CI run that took 44 min and 196 core-minutes on ad1212a, before the rule check, the antenna deck and the views' comparison.
     - high
     - gain_mismatch keeps 8 samples in CI, and `make mc` runs the conversion bench on the first 40 seeds and prints the least gain, 8.42 dB (benches note, Offset). CI was cut by running pytest on every core with one set of conversion runs for all its workers, the conversion bench at 10 ps, the compression sweep at four levels, the intermod bench on a 400 ns window, and switch_halved as a fault of one schematic run (benches note, Run time).
     - The phase and CPU times of the CI run in the benches note (Run time), which `.ci/run` prints for each phase.
   * - R17
     - Tones at 2.410 and 2.415 GHz in a 200 ns record put the lower product at 5 MHz, in bin 1, where a step across the window leaks about step / (pi k) into bin k. The limit of 1 % of the tones left about -50 dBc there, against products 58 to 60 dB under the tones at -30 dBm.
     - medium
     - The step limit scales to the lowest product's bin and keeps the leakage there 70 dB under the IF tones. A 5 MHz spacing also put the lower product on the second-order product at the spacing, which reaches the IF difference at about the level of the third-order products, so the bench takes 2.5 MHz and a 400 ns window. Each product is referred to the input through the gain at its own frequency (benches note, Intermodulation).
     - The intermod post script's tests (a step just either side of the scaled limit, the correction against a hand calculation), and the 1 us deck as a second simulation, within 0.1 dB at tt on the schematic and at every corner on the extracted block.
   * - R18
     - With Gm_1 = Gm_2, C1 = C2 and a peak gain of 0 dB, ifbiquad's BP and LP nodes swing as much as its input at f0, so all four transconductors see both tones. The integrators' distortion, each of them twice Gm_in, reaches BP through the loop and adds. A loop of cubic transconductors at an overdrive of 0.2 V gives -33.0 dBc where Gm_in alone gives -44.7 dBc, against the specification's -40 dBc.
     - high
     - ifbiquad's model sums the third-order products of all four pairs at their own swings, and the sizer meets our IM3 target by the integrators' linear range (degeneration with split tails, a lower gm/ID, or a smaller LP swing by scaling C2 with Gm_1). Not built yet (pending, mixsize:ifbiquad:sizing).
     - A test of the model's IM3 against an ideal-element loop deck with cubic transconductors, then ifbiquad's intermod bench on the schematic at three corners before layout. Both come with ifbiquad's model and benches.
   * - R19
     - RC is 1.22 times nominal at slow_hot and 0.80 times at fast_cold, so ifbiquad's f0 at the middle code lies at 8.17 and 12.43 MHz. Four binary tuning bits at a 3 % step leave 10 MHz outside the range at fast_cold, and a span with 10 % to spare on each side would need steps of 4.8 to 7.2 %.
     - high
     - Five tuning bits T0..T4 at about 2.5 % a step, reaching 8.9 to 13.1 MHz with the largest step near 4 %. The sizer checks the span at both RC extremes with rppd's temperature coefficient and the switches' resistance, and refuses a span without 10 % to spare on each side. Not built yet (pending, mixsize:ifbiquad:sizing).
     - A sizer test with a span just under the need, which must be refused, and f0 at the end codes printed by the response bench at both extremes and in the crossing runs. Both come with ifbiquad's sizing and benches.
   * - R20
     - A CI budget of 180 core-minutes for three blocks needs 90 minutes on a 2-core machine, and sbmixer's sign-off alone took 135 core-minutes on 4fbc5b8. CI must end within 60 minutes on every machine it runs on, 2 cores included.
     - high
     - Our budget for the whole of CI with three blocks is about 110 core-minutes: make 8, pytest 10, sbmixer's sign-off with its faults 35, dbmixer's 40, ifbiquad's 10 and the tile's 5 (benches note, Run time). sbmixer's benches were cut first, each held to its long form as a second simulation: the offset search in one transient with the final code in a second, the compression levels and the intermod levels in one transient each, and the conversion window from 150 ns at a 15 ps step. The sign-off still takes 99.4 to 119.5 core-minutes against our 35, pytest 11.5 to 12.8 against our 10, and the 2-core run 62.0 min (benches note, Run time, and pending).
     - The phase and CPU times of each CI run in the benches note (Run time), and a CI run on two cores.
   * - R21
     - At L = 0.5 um and gm/ID 10 a transconductor with its PMOS loads has an intrinsic gain of about 14, and ifbiquad's BP node carries the output conductances of Gm_in, Gm_q and Gm_2. Sized by closed forms that leave them out, an ideal-element AC deck gives Q 1.84 and a peak gain of -3.7 dB, outside the specification's -1 to +1 dB.
     - high
     - ifbiquad's model solves the two node equations with every output conductance from the gm/ID tables, Gm_in is sized to the whole damping at BP, and Gm_q is lowered to match. Not built yet (pending, mixsize:ifbiquad:sizing).
     - A test of the model's Q and peak gain against an ideal-element AC deck within 1 %, then the response bench on the schematic at tt. Both come with ifbiquad's model and benches.
   * - R22
     - Each of dbmixer's loads carries the whole current of one transconductor device, twice an sbmixer load's at the same gm * RL. For 8 dB the IF common mode falls to 0.63 to 0.77 V at slow_hot, below ifbiquad's input common mode of 0.8 V.
     - high
     - The sizer holds dbmixer's IF common mode at or above 0.85 V at every corner with the DAC at full scale, by a bleed of part of each device's current, and dbmixer's conversion bench prints if_cm_mv for the if_common_mode row of its specification. Not built yet (pending, mixsize:dbmixer:sizing).
     - A sizer test with a case just under the floor, the if_common_mode row at every corner, and the chain bench at slow_hot and ss at -20 C. These come with dbmixer's sizing and benches and the tile.
   * - L1
     - The kit's KLayout deck finds M2.e beside one wide line but not between two. On a layout of two Metal2 lines at 0.23 um with a 1.1 um run it reports M2.e when one line is 0.40 um wide and the other 0.20 um, and nothing when both are 0.40 um wide.
     - medium
     - Our rule check measures the space from each wide line to all the layer's metal, the other wide lines included, for every wide-line rule on Metal1 to Metal5 and TopMetal2 (layout note, Rule check). The block has no violation, and its least space beside a wide line is 0.24 um on Metal2 and Metal3.
     - The wide-line rows of the rules bench, and the two-wide-line cases of tests/test_rules.py on each layer.
   * - L2
     - The LO switch gates come nearest the antenna limit. Each LO net carries the 481 um2 Metal5 bottom plate of CLOP or CLON against 3.12 um2 of gate, and the kit's deck gives them a cumulative ratio of 163 against 200 without a diode (Ant.b).
     - low
     - None needed on this sizing, since the deck finds no gate over its limits. A larger CLOP or smaller switch pieces would cross Ant.b, and an antenna diode on GP and GN would then be drawn in the layout and the schematic template (layout note, Rule check).
     - The antenna row of the rules bench on every landing.
   * - S1
     - The startup bench divided by an operating point that could itself sit in the zero-current state, so a reference that never started could show a ratio of 1.
     - high
     - The operating point now starts in the live state from a nodeset, and the reference_current row of our configuration holds that current to the sizing's reference current for the corner within 10 %. A schematic run at tt with the start-up kick removed still started, so the stuck state was not shown in simulation.
     - The bias_startup and reference_current rows at all three corners, and the startup post script tests (a zero-current operating point gives over 90 % error).
   * - S2
     - The polarity of the sign bit D4 was never defined, so a controller written from the port table could double the offset.
     - medium
     - D4 = 1 sinks the DAC current from the DP load and lowers V(IFP) - V(IFN). D4 = 0 sinks from the DN load (hand sizing note, Trim DAC). The cell follows it, and the offset bench's search sets D4 = 1 for a positive offset.
     - The offset bench's tests on a synthetic cell, where a positive offset must end with D4 = 1 and a negative one with D4 = 0. The Verilog-A model and the datasheet, which come later, follow the same rule (pending).

Design review
=============

The plan of the first release was reviewed before design work by reviewers who had only the requirements and the plan. A second set of cases was raised later against the plan, and the changes made since (doc/plan_changes.md) were reviewed in the same way. This table keeps the result. A test or run that is not built yet is named by its pending row.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A splitter loop PMOS at 2x W only scales IU*IL, and KCL keeps IU - IL = IIN, so the THD is unchanged and the fault would never be caught.
     - high
     - The fault is put on an output copy outside the loop, at 3x W (e = 2). By hand, e = 2 gives 3.2% to 4.0% THD at the lowpass output over the three corners (doc/splitter.md, Sizing).
     - fault ``splitter_copy_3x_thd`` on row ``core_f2k_thd`` (THD 2.6% to 3.6% on the schematic core)
   * - R2
     - Gate-switched DAC units leak tens of pA each at 70 C and starve a one-unit reference at ss_hot.
     - high
     - Current steering to the output or a dump node, M >= 16 reference units, unit current at least 20 times the worst off leakage, k:1 mirror where needed.
     - pending ``biquad:spec:f0_mc_f2k`` and the DAC row with the DACs
   * - R3
     - Two stacked VSG drops and a sink need 1.73 V at ss and 0 C, below 1.62 V.
     - high
     - Alternating loops with one translinear VSG and at most two saturated devices per path. The extracted splitter keeps its law and nonlinearity within their rows down to 1.40 V, the bottom of its supply search, at all three corners.
     - row ``splitter_f2k_lowest_supply``; pending ``kabis:crossings``
   * - R4
     - Loop devices sized by Pelgrom alone put their poles at 6 to 13 times w0, which raises Q beyond the IQ range.
     - high
     - Pole budget in sizing and a bandwidth row. For the splitter neither the bandwidth row nor the matching row is met (S3).
     - row ``splitter_f2k_bandwidth``; pending ``biquad:spec:splitter_f2k_nonlinearity_mc``
   * - R5
     - With the Io range anchored at its bottom, a halved MSB still reaches ss_hot and no sample fails.
     - medium
     - Top of the range anchored at 1.40*Io_tt. The splitter sweeps up to that current.
     - pending ``kabis:fault:dac_msb_half``
   * - R6
     - An opened top plate leaves a floating net, so the run crashes or takes a wrong operating point.
     - medium
     - rshunt = 1e15 and optran off in the benches.
     - pending ``kabis:fault:open_cap_plate``
   * - R7
     - About 390 trim searches could take over two hours if each reset reloads the models.
     - medium
     - Code bits changed by alter, and the time per run measured and printed.
     - pending ``kabis:trim``; CI prints the time of every step
   * - R8
     - The 6 kHz block may exceed 60,000 um^2.
     - medium
     - Capacitors over the PMOS arrays and an area estimate in sizing. The 2 kHz splitter is 4,115 um^2.
     - pending ``biquad:spec:area_f2k``, ``biquad:spec:area_f6k``
   * - R9
     - 100 dB of dynamic range needs m above 100, far out of weak inversion.
     - medium
     - None to the row, which stays printed as a stretch row.
     - stretch rows ``dr_f2k``, ``dr_f6k``

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The state PMOS with its source on the capacitor draws its own current W from the node. At tt the plan's biquad gives Q = 0.61 to 0.65 for Io/IQ from 1 to 10, and a cell with the gate on the node and the plan's signs is unstable (doc/review_cases.md, case 1).
     - high
     - State PMOS gate on the capacitor, source and well at a fixed voltage, every capacitor current reversed. The fixed cell gave Q = 5.22 at Io/IQ = 5 in the same run. core_f2k is built with it (doc/biquad.md).
     - rows ``core_f2k_q`` and ``core_f2k_q1`` on the schematic
   * - S2
     - The weak-inversion check normalised to the operating-point n passes moderate inversion. On the kit model, pfet 100/1 at Io = 10 nA reads 0.981 while its gm*n0*UT/ID at 1.4*Io is 0.873 (doc/review_cases.md, case 2).
     - medium
     - The check uses n0, the least n of the sweep between 0.03 and 1 pA per square. The splitter is sized with it (73 pA per square at L = 0.5 um).
     - tests ``test_weak_inversion_density_*`` in tests/test_build.py; the splitter sizing report
   * - S3
     - The splitter cannot meet both its bandwidth and its Monte Carlo rows. Weak inversion at 0 C fixes W/L at about 84 for the loop devices, and at the plan's I_BIAS the extracted bandwidth is 43 to 51 kHz against 80 kHz; the extracted Monte Carlo run has 12 of 20 samples over 2% nonlinearity (worst 8.16%). Devices large enough to match put the bandwidth at 15 to 30 kHz.
     - high
     - None within the plan: five sizings are recorded in doc/attempts, and the bandwidth row is marked out of reach. A plan change is needed (doc/splitter.md, Bandwidth against weak inversion and matching).
     - pending ``biquad:spec:splitter_f2k_nonlinearity_mc``

Review of the plan changes
--------------------------

A reviewer who had only the requirements, the plan and the changes (doc/plan_changes.md, first version) worked cases through them with ngspice on the kit models, with sizes filled in where the changes left them open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - With A and B at I_BIAS, the splitter oscillates (-0.06 to 23.8 nA at 100 to 140 kHz) with the input held at m = 2 at tt, and still rings at 80% of a step 60 to 100 us later at ss_hot and the top Io. The bandwidth row, taken at IIN = 0, does not see it.
     - high
     - B runs at 4*I_BIAS (A at I_BIAS with 4x W, so the law holds), which speeds the follower on s2. A settling row checks a step at -top Io, 0 and +top Io. At m = 4 a schematic run of this loop is still 18% of the step away from its final value 50 us after the step, so the dynamic-range bench (m up to 20) needs more damping when it is built.
     - row ``splitter_f2k_settling``; pending ``kabis:proof:f2k`` for m above the top Io
   * - C2
     - Every loop that uses a state's VSG puts one more gate on the capacitor node, about 0.65 pF on top of the 0.2 pF that the changes count, so Io comes out about 15% low and ss_hot needs 1.47*Io_tt, above the DAC's top.
     - medium
     - The core's sizing takes the capacitance of each node as Im(Y)/w0 at the operating point, which counts every gate on it (4.14 pF and 4.21 pF effective against 4.00 pF of MIM).
     - build/f2k/sizing.md; row ``core_f2k_f0`` on the schematic
   * - C3
     - The weak-inversion limit was taken at 27 C (73 pA per square). At 0 C it is 35 pA per square, and 20/0.5 um is over it at ff_cold.
     - low
     - The limit is taken as the least over tt at 27 C and ss and ff at 0 C, and the loop PMOS grew to 40/0.5 um (42/0.5 um after D2). That halved the bandwidth, which is why the bandwidth row is unmet.
     - sizing report; pending ``biquad:spec:splitter_f2k_bandwidth``

Second review of the plan changes
---------------------------------

A second reviewer, again with only the requirements, the plan and the changes (second version), worked the splitter with its own choice of the sizes that the changes leave open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - With B four times as wide (one reading of the changes), the s2 follower peaks by 12.8 dB at tt and 18.6 dB at ss, 70 C, and a step settles to 26% in 50 us. Even with ideal followers the bandwidth is 66 kHz, set by the NMOS mirror.
     - high
     - The changes now say that A is the wider device and B the faster one. As built (A wide), the extracted splitter peaks by 2.6 dB and settles to 3.0% to 3.3% of the step. The bandwidth row stays out of reach.
     - rows ``splitter_f2k_settling``, ``splitter_f2k_peaking``; pending ``biquad:spec:splitter_f2k_bandwidth``
   * - D2
     - The weak-inversion limit read at VSD = 0.9 V is too high: at 0.6 V and 0 C it is 28.6 to 30.3 pA per square, so the 40/0.5 device reads 0.89 at the largest current. The 6 kHz channel carries about three times the current.
     - medium
     - The limit is read at VSD = 0.3 V, the least in the loop, which gives 32.3 pA per square and 42/0.5 um. Each channel is sized from its own largest current. The reviewer's larger current (2.92 nA) came from its own Io of 1.98 nA; our sizing gives 1.83 nA.
     - sizing report; the 6 kHz splitter is not built (pending ``biquad:spec:area_f6k`` and the rows of that channel)
   * - D3
     - IU*IL/I_BIAS^2 is 1.29 at ff, 70 C, 1.98 V in the reviewer's circuit, over the 20% law row.
     - low
     - The extracted splitter shows 22.4% there. Listed, not mended.
     - pending ``kabis:crossings``
   * - D4
     - With the copies held at 0.9 V, IUO - ILO at IIN = 0 is -49 pA at tt (1.8% of the top Io) in the reviewer's circuit.
     - low
     - No row fails. The offset is linear and the biquad's trim does not see it. The copies' output voltage goes into the datasheet when the biquad fixes it.
     - not covered

Review of the biquad core
-------------------------

Before the core's sizing was fixed, a reviewer who had only the requirements, the plan and doc/biquad.md (first version) worked cases through it by hand, with a model of the state equations and with small ngspice decks of its own on the kit models.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - The kit draws a device's mismatch from w*l*mult and ignores m, so a translinear PMOS netlisted as 16 fingers with m = 16 gets one finger's mismatch on all of them. At tt_mm and the VSG of Io, 25 instances give sigma(dI/I) = 11.6% with m alone, 2.5% with mult = m, 2.4% with nf = 16 and 2.8% as 16 separate devices, against 2.75% by Pelgrom. The sizing's 8.5% was this artefact. In a model of the state equations an 8.5% device spread puts 7 of 40 samples over the 2% THD row, and 2.8% puts none.
     - high
     - The core's template gives every multi-finger device mult equal to m, and the sizing's kit figure uses the same form. The splitter's template now does the same. Its LVS takes the sizes from m alone and still matches, and its schematic Monte Carlo row gives an rms nonlinearity of 3.0% over 20 samples at tt, against 5.1% with m alone and 3.8% extracted.
     - sizing report (kit and Pelgrom sigma); splitter note, Matching and THD
   * - B2
     - At the largest state current the sinks, result mirrors, copies and feeds go down to 130 mV of VDS - VDSAT, the loop devices to 70 mV and the division cascodes below zero at 1.62 V, against the plan's 150 mV. A division error that varies by 1% a decade of W moves the BP peak by 0.4 dB at Q = 5.
     - medium
     - The result mirrors were widened to 1.68/1 um, which lowers their input stack by about 0.1 V, and division A sinks a standing Io from its shared source, so its feed's gate stays low when IU is small. Every group below 150 mV is listed with its corner and least device in the sizing report. What is left stands on a pending row.
     - sizing report, section Headroom; pending ``kabis:proof:f2k`` (1.8 V) and ``kabis:crossings`` (1.62 V)
   * - B3
     - The note blamed the fixed cascode gate VC for the cascodes leaving saturation at 1.62 V. VC follows VR and the feed's gate follows VDD, both 1:1 with VDD, so that cannot fail at 1.62 V alone.
     - low
     - The failing devices were the result-side cascodes, whose drains sit on the NMOS mirror's two-VGS input, which is referenced to VSS. The note now says so, and the widened mirror is the fix.
     - sizing report, section Headroom
   * - B4
     - Mismatch between the upper and lower halves is not trimmed by the common Io and IQ codes and turns the class-AB common mode into even harmonics: with a 2.8% device spread and 1% on the NMOS mirrors, up to 1.07% THD at m = 1 and Q = 1, half of the row.
     - low
     - None yet. The THD bench and its Monte Carlo run come with the THD row.
     - pending ``kabis:proof:f2k``

Review of the matching budget, DAC ranges and trim search
---------------------------------------------------------

The plan's circuit, sizing, trim and CI sections were changed once the first core had been measured over Monte Carlo samples and on targets other than f2k. One more reviewer, with only the requirements and the changed plan, worked cases through those sections by hand. A cover that is not built yet is named by its pending row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - An ss_hot sample needs Io at 1.45 and IQ at 1.70 times their sized values (codes 29 and 29). The search predicted the IQ code from the run at the middle codes with the peak gain taken as IQ^-1.03 alone, which lands on code 16, and a check of one neighbour then stops 3.2 dB high. The corner centres are missed as well, by +1.9 dB at ss_hot and -2.4 dB at ff_cold.
     - high
     - The peak gain follows (Io/IQ)^1.03, so the IQ code is predicted at the Io code that was predicted first, and the search keeps stepping while a neighbouring code scores better.
     - the trim bench over Monte Carlo samples at the three corners, not built (pending ``kabis:trim``)
   * - M2
     - One Io code moves Q by 1/(B + code), which is 3.7% (0.33 dB) at the bottom code and not the 1% that the plan assumed. With the IQ half step on top, a sample near the ff_cold centre ends 0.42 to 0.50 dB off although a pair of codes inside the window exists.
     - medium
     - The search ends with a 3 by 3 check of the neighbouring Io and IQ codes, each pair scored on both the f0 and the gain rows.
     - the trim bench, not built (pending ``kabis:trim``)
   * - M3
     - At the weak-inversion density limit the pole that a gate puts on its node depends on L alone, about 97 kHz for one gate at L = 0.5 um. The 6 kHz channel needs 40*w0, 240 kHz, so running the translinear devices at a multiple of the state current costs area and leaves the pole where it was. Moving the budget into the trim range instead needs a range ratio of 3.3 and a half step of 3.7%.
     - high
     - L is chosen from the pole per square, the loop drains are balanced by cascodes, only the followers and the NMOS mirrors run at a multiple of the current, and the fallback to the trim range is removed from the plan.
     - the pole table of the sizing report (f2k only, the 6 kHz channel is not built); the sizing range study, not built (pending ``kabis:size``)
   * - M4
     - 370 trim runs at 12 s of CPU take 37 minutes on 2 cores, and the benches measured so far add 3,100 s of CPU (26 minutes). That is 63 minutes against a budget of 60, before the build, the tests, DRC, LVS and extraction are counted.
     - high
     - The splitter's supply search is rewritten as sweeps, the trim run is timed on an extracted netlist as soon as one exists, every bench has a share of the budget in the README, and the MSB fault may fail its own row at ss_hot alone. After the sign-off, .ci/run prints the CPU time of every bench run, their sum and the time of the whole run on 2 cores.
     - the printed bench times of .ci/run
   * - M5
     - A 6 kHz target with C = 1 pF. The pole budget forces L down to about 0.22 um, so a loop device has about 6.4 um^2 of gate and a sigma near 7%. The loop alone then gives a sigma of ln(Io ratio) near 0.07 against the budget of 0.05, and sizing would still write the netlist and exit 0.
     - medium
     - Sizing refuses a Pelgrom sigma over the budget and a DAC half step over 2%, and the range study backs its end points with a short Monte Carlo run.
     - the pole table of the sizing report; the sizing range study and its refusal tests, not built (pending ``kabis:size``)

Review of the core's matching budget
------------------------------------

The sizing of the core's matching changed the plan's Sizing steps 4 and 5 (the changes to the plan, section Matching budget of the core). One fresh reviewer, with only the requirements, the plan and that section, worked cases through it by hand and with small ngspice decks of its own on the kit models.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The splitter's NMOS mirror at 4/4 um puts a pole of the input path at 35 kHz at tt, 31 kHz at ss and 70 C and 38 kHz at ff and 0 C (15 to 19 times f0, a plain mirror with only its gates and junctions), under the plan's 20*f0. At f6k it is 14 to 16 times f0.
     - medium
     - The mirror went to 2/4 um (8 um^2), near 30*f0 in the reviewer's model, and then back to the first core's 2/1 um, because at 2/4 um the splitter failed its settling row (12.9% to 25.5% against 5%). Its part of the predicted IQ spread is 0.036, 31% of the variance, and the IQ row is recorded as out of reach (record Core IQ spread, attempt 3).
     - the fitted input-path pole of the core's ac bench (stretch row ``core_f2k_input_pole``, unmet at 8.9 kHz to 11.6 kHz against 40 kHz, record Core input pole, attempt 1); the splitter's bandwidth and settling rows
   * - P2
     - Pelgrom's A_VT/sqrt(W*L) does not hold for the kit's NMOS: over 300 instances at tt_mm the spread is 1.16 times Pelgrom at 1.68/2 um, 1.64 at 0.42/2 um, 1.07 at 2/4 um and 1.56 at 0.42/16 um, while the PMOS follow it. The prediction under-counts the result, input and bias mirrors by 7% to 16%.
     - medium
     - None in the prediction. The result mirror's bottom pair is drawn in 1.68 um fingers, and the predicted spread is compared with a 40-sample run at every corner.
     - the 40-sample study in the core's note, section Matching
   * - P3
     - The sensitivity run is at tt only. gm/ID is 7% to 10% higher at ff and 0 C, so a tt root sum of 0.047 is about 0.051 at ff_cold. At ss and ff, delvto replaces the kit's own corner shift instead of adding to it.
     - low
     - None. The run stays at tt, where delvto adds exactly 1 mV, and the spread at the other corners is measured.
     - the 40-sample study in the core's note, section Matching
   * - P4
     - The THD row has no matching budget. With the kit's sigmas for the splitter's copies and mirror and the core's input mirror, the even-order error gives about 0.4% of second harmonic at LP (1 sigma), and the worst of 40 samples about 1.3% to 1.45% at BP, before the core halves' own mismatch.
     - medium
     - None yet. The THD bench runs over 20 samples at tt as a stretch row; it does not run over samples at ss_hot.
     - stretch row ``core_f2k_thd_mc``; pending ``kabis:proof:f2k``
   * - P5
     - The MSB fault is caught only while mismatch is large. With the MSB halved the Io top is 1.296 and its 3% window reaches 1.335, while ss_hot needs 1.29 without mismatch. At sigma 0.05, 9.8 of 40 ss_hot samples are untrimmable on average, at 0.03 5.1, at 0.02 1.7 (17% chance of none).
     - medium
     - The DAC's range is set in the DAC issue from the measured needs (io_ratio 1.24 to 1.39 at ss_hot, sigma 0.028); it must put the halved top and its window below the ss_hot need so that the fault does not rest on mismatch.
     - pending ``kabis:fault:dac_msb_half`` and ``kabis:size``
   * - P6
     - The clamp's leak is given at one point. At a fixed gate-to-source bias the 0.42/16 um leak is 3.1 times higher at ss and 70 C and 8.8 times at ff and 70 C; untracked, it reaches about 18% of IQ at ff, 70 C, 1.62 V, which would need IQ below the IQ DAC's bottom.
     - medium (conditional)
     - The clamps' gate is biased from a replica of a state device on the state rail (VCL), which tracks the node, and their leak counts in the predicted Q. The leak at the crossings is not measured yet.
     - pending ``kabis:crossings``

Review of the trim search of the block
--------------------------------------

The trim search of biquad_f2k changed the plan's Trim section (the changes to the plan, section Trim search of the block). One fresh reviewer, with only the requirements, the plan and the changed sections, worked cases through a numeric model of the search (no circuit simulation). The reviewer read the first version of the section: a model-scored 3 by 3 check alone, the peak law (Io/IQ)^1.6 and a wide sweep of 20 points a decade. The simulated check of the four codes one step away, the 100 points a decade of the wide sweep, the score's tie-break and the transient operating point were added after it, partly in answer to T1, T2 and T5, and were not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The middle run's coarse sweep reads the peak up to 1.24 dB low at Q = 5; where it is scored as a candidate, an ss_hot sample ends on the middle codes at -6.7% and +1.2 dB while (19, 23) scores 0.12. About 3.4% of ss_hot samples in the reviewer's model.
     - high
     - The middle run is never a candidate: the search starts from the predicted pair, and a return to (16, 16) is simulated on the fine sweep. The wide sweep has 100 points a decade, which reads the untrimmed f0 of the behavioural block within 0.1%.
     - tests/test_trim.py (untrimmed f0 against the analytic f0); 120 of 120 samples trimmed in the run of the block's note
   * - T2
     - The last check looks only at the four codes one step away, while one Io code moves the peak by 0.5 dB to 0.6 dB, so the right IQ move can be two or three codes (ff_cold, c = 1.9: ends on (4, 8) at -3.3% while (5, 10) scores 0.18).
     - medium
     - Open. The model step still scores all eight neighbours and steps on; the re-prediction of the IQ code at each Io neighbour is not built. No sample of the 120 ended outside a window.
     - listed under ``kabis:proof:f2k``
   * - T3
     - 370 searches of 6 to 9 runs at 1.5 s break the 60-minute budget on 2 cores, and an extracted netlist will be slower.
     - high
     - The search now takes 2 to 4 runs on the nominal corners and 3.0 to 3.3 on average over the samples; the MSB fault runs ss_hot alone. A cap on runs is not built. The time on an extracted netlist is not measured, because the block has no layout.
     - the printed bench times of .ci/run and the README's table
   * - T4
     - One peak exponent (1.6) at every corner, while ff_cold shows 1.9; at c = 1.9 an IQ half step is 0.34 dB, not the plan's 0.18 dB, and above c = 2.8 one IQ step is wider than the window.
     - medium
     - Open. No rule bounds c in the sizing or the sign-off yet.
     - listed under ``kabis:proof:f2k``
   * - T5
     - The nodesets are tt middle-code voltages with schematic names, which an extracted netlist may not have; a failed operating point could leave the previous plot current and be read as the new pair's figures.
     - medium
     - A pair whose operating point fails by Newton, gmin and source stepping gets a 20 ms transient operating point; an operating point that still fails is an ngspice error and voids the run. Names on an extracted netlist are open.
     - listed under ``kabis:proof:f2k``
   * - T6
     - A final pair with no crossing in the fine sweep has no f0; the sweep's centre is not stated.
     - low
     - The fine sweep is centred on the channel's f0. A final pair with no crossing makes the post fail with one line, which fails the rows.
     - tests/test_trim.py (no crossing fails)
   * - T7
     - The score is built on 2 kHz and 13.98 dB, while f6k and the THD bench at Q = 1 need their own targets.
     - low
     - The deck takes f0 and 20*log10(Q) from the core's sizing of the channel.
     - the deck's parameters from kabis/build.py

A second fresh reviewer read the section as it stands (the simulated check of the codes one step away, the tie-break and the transient operating point included), with the same three documents, and worked about 60,000 modelled samples against a brute-force search of all 1024 code pairs (no circuit simulation).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - If the laws that score the neighbours are anchored at the middle run, an ff_cold sample with c = 1.9 (Io need 0.905, IQ need 0.900) ends on (7, 0) at +0.51 dB while (7, 1) is inside both windows; with that reading the search also calls 21.6 of 40 ss_hot samples untrimmable under the MSB fault, against 10.1 by brute force.
     - medium
     - The bench anchors both laws at the best simulated pair, the reading that gave no misses in 16,000 modelled samples and the brute-force count under the MSB fault; the section now says so. Simulating all eight neighbours while the best pair is outside a window is not built.
     - tests/test_trim.py (steps past the first neighbour to the brute-force best); 120 of 120 samples trimmed in the run of the block's note
   * - U2
     - The transient operating point keeps the transient's last values with no DC solve after it, so a node still slewing would pass for a DC point; 20 ms is not derived from the slowest node (a state at its floor needs about 18 ms by the reviewer's estimate); the failures at one code pair may be a second solution that the fallback hides.
     - high
     - Open. On four of the five samples the codes and figures agreed to five digits with runs that converged by other means, and the sign-off prints a note for every run that used the fallback. A DC solve from the transient's end, and a search for a second solution, are not built.
     - listed under ``kabis:proof:f2k``
   * - U3
     - Re(LP) also crosses zero near -270 deg (about 24.5*f0 with input poles at 20*f0 and 30*f0), inside the wide sweep.
     - low
     - The measure takes the first crossing from the low end, which is the -90 deg one. No check of the phase at the crossing is built.
     - tests/test_trim.py (known f0 and Q)
   * - U4
     - With the peak as (Io/IQ)^1.6 to 1.9, the IQ half step at code 0 is 0.29 dB to 0.34 dB, not the plan's 0.18 dB, and B = 24 breaks the sizing rule of a half step at most 2%.
     - low
     - Recorded. The IQ DAC keeps the plan's 2.1% limit (the trim DACs' note); a rule in dB of peak is not built.
     - the trim DACs' note, section Sizing
   * - U5
     - The cost is shown on the schematic only; there is no cap on .ac runs per search, and the transient fallback's time is not counted.
     - low
     - The CI run prints the CPU time of every trim run and the 2-core projection. A cap is not built.
     - the printed bench times of .ci/run

Review of the benches of the block at their own codes
-----------------------------------------------------

The THD, step and untrimmed .ac benches moved from the core onto biquad_f2k (the changes to the plan, section Benches of the block at their own codes). One fresh reviewer, with only the requirements, the plan and the changes to the plan, worked cases through numeric models of an ideal biquad with one input pole, of the plan's excess-phase law and of the faulted splitter's drive (no circuit simulation). The responses below compare the findings with the block's first runs (the block's note, section THD, stability and untrimmed response).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - The THD bench puts the Q = 1 -90 deg crossing on 2 kHz. The input path's lag moves that crossing to 0.905 to 0.926 of the natural frequency, so the bench needs an Io 5% to 7% above the Q = 5 trim at ss_hot (code 26 to 27), a good ss_hot sample can miss the bench's 3% gate (5% to 20% of 40-sample sets in the model), and the drive at the crossing reads the faulted splitter at 3.84% instead of 3.39% at tt.
     - high
     - Not changed. The plan and the f0 rows define f0 as the -90 deg crossing, and the THD row asks for THD at f0 with a trimmed f0, so the sine is placed there. The THD Monte Carlo row runs at tt, where the 20 samples took Io codes 12 to 18 of 31. At ss_hot the nominal run keeps code 26 and 20 samples took 23 to 29, inside the DAC.
     - row thd_f2k at three corners; stretch row thd_mc_f2k; the fault splitter_copy_3x_thd, which the block's THD bench reads at 2.60% to 3.73% on the three corners (3.4% to 4.2% by hand), on the THD figure and not on the 3% gate
   * - V2
     - IQ = Io leaves the loops' excess phase in place, so Q is 1.07 to 1.19 in the model and about 1.4 at a +2 sigma sample; the faulted splitter's THD falls with Q, which leaves 1.3 times margin at ff_cold.
     - medium
     - Not changed. The plan's ports set Q = 1 as IQ = Io. The block measures Q = 1.05 to 1.10 at IQ = Io (ac_f2k, read by inverting the exact 2-pole 1-zero peak, which gives 1.00 for a true Q of 1). A higher Q raises the THD of a good block, so the row's figure errs on the safe side. An IREFQ search for a fitted Q of 1.00 is not built.
     - stretch row q1_untrimmed_f2k
   * - V3
     - At codes (11, 4) the model puts Q at 8.7 to 12.3 at tt and about 46 at ff_cold, near the right-half plane, where the linear scaling of the predicted Q is wrong.
     - medium
     - Not changed. The block measures Q = 6.40, 6.29 and 6.44 at tt, ss_hot and ff_cold at those codes, against 6.41 predicted, so the model's excess phase (taken from the peak exponents) overstates the loop's lag. The step bench, which would show a pole pair near the right-half plane, settles to 0.0003% at the trimmed codes.
     - row q_untrimmed_f2k; rows stability_f2k and decay_f2k
   * - V4
     - The sine's amplitude is the Io DAC's nominal output at the kept code, not the Io of the core; with the core's mismatch m spans about 0.92 to 1.08.
     - low
     - Recorded. The DAC's own output error is 1.8% (Pelgrom) and 0.35% to 0.51% on the nominal corners (dac_f2k_io_codes). The core's Io mismatch moves f0, which the search takes up, and not the drive. Reading the current of the core's Io device is left out, because device names change on an extracted netlist.
     - the post's LP gain band of 0.5 to 4 at m = 1
   * - V5
     - The step of 0.1 Io tests small signals only, while in class AB a state falls to about 0.05 Io, where a node pole at 40*w0 drops to about 2*w0; no bench drives Q = 5 at large signal.
     - low
     - Open. A large step is not built; the dynamic-range bench (m up to 20) is still to come.
     - listed under ``kabis:proof:f2k``
   * - V6
     - The step bench runs the trim search again instead of reading the trim bench's codes, and could land on other codes; on Monte Carlo samples it would repeat 120 searches.
     - low
     - Not changed. The step bench runs at the three corners only, and its codes are the trim bench's there, (13, 12), (23, 21) and (6, 6). Both decks render the same search from one template.
     - templates/benches/trim_search.j2; the step and trim rows of the block's note

Review of the sizing for any target
-----------------------------------

The core's Io and node-C iteration, the natural-frequency correction, the cut of the translinear L, the step-down of the result mirrors and the DAC range without a matching study changed the plan's Sizing section (the changes to the plan, sections Matching budget of the core and DAC range without a matching study). One fresh reviewer, with only the requirements, the plan and the changes to the plan, worked targets inside the range through numeric models (no circuit simulation). The responses name what the sizing range study measured (the sizing note, section Results).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The predicted DAC range widens the corners' need by 2.5 times the budget's sigma, while f2k's study measured 0.070 to 0.085 for ln(iq_ratio) against 0.06; in the model one of 40 samples lies beyond 2.5 sigma on one side with a chance of 0.22, and some ss_hot sample needs more IQ than the DAC's top with a chance of 0.56 at the widest corner spread.
     - high
     - Open. f2k keeps its measured range. f6k and every new target rest on the prediction, and no 40-sample study of f6k is run. The matching rule refuses f2k itself (0.0645 against 0.06), so `kabis size` does not hand out a target whose predicted sigma is over the budget.
     - listed under ``kabis:size``
   * - W2
     - The Pelgrom table leaves out the DAC units, the k:1 scaler and the DAC's output copies, which the block's Monte Carlo includes; at 1 kHz, Q = 10 and 2 pF an IQ unit of about 1.6 pA makes a scaler likely.
     - medium
     - Open. The DAC's own Pelgrom sigma is in its report (1.84 % at code 31 for f2k), not in the matching rule.
     - listed under ``kabis:size``
   * - W3
     - If each step recomputes Io from C, the natural-frequency correction is undone, and the model leaves 6 kHz 6.8 % low and 8 kHz, Q = 1, 8 pF 8.8 % low after eight runs.
     - medium
     - The correction is a factor carried through the iteration (natural_correction in the core's sizing), and the iteration stops only when both Io and the natural frequency have settled, with one line after eight runs. The study's rows at 6 kHz and 8 kHz give the measured untrimmed f0; 8 kHz, Q = 1, 8 pF did not settle in the study.
     - tests/test_core_iteration.py; the sizing note's table
   * - W4
     - The 3 % threshold of the correction leaves f2k 2.8 % low while 2.3 kHz is corrected, so Io jumps about 3 % between neighbouring targets; the input poles move the trimmed crossing below the natural frequency.
     - low
     - Recorded. The threshold keeps f2k's netlist, on which its sign-off and matching study ran (untrimmed f0 -3.85 % on the block at tt). The trim takes up the rest.
     - row f0_untrimmed_f2k
   * - W5
     - The pole of a shared source goes as 1/L only, not 1/L^2, where wells and junctions count, so one cut can leave it short; the translinear sigma grows by 1.25 at 0.40 um and 2 at 0.25 um.
     - medium
     - The sizing measures the poles again after every cut and cuts again down to 0.25 um. A target still short then is refused by the loop-pole rule. The larger sigma is in the Pelgrom table from the drawn sizes, so the matching rule sees it.
     - tests/test_core_iteration.py; tests/test_size.py (loop pole and matching rules)
   * - W6
     - A result mirror's pole over w0 goes with the node C, so every 2 pF target steps down to 1.68/2 um with 1.41 times the sigma, which reaches the IQ budget and the even-order THD; the L cut shrinks node C and moves this node too.
     - medium
     - Partly. Every pole is measured again after each change, and the step-down's sigma is in the Pelgrom table. Its THD is not budgeted (review B4).
     - listed under ``kabis:proof:f2k`` (B4)
   * - W7
     - The predicted need aims the IQ search at the exact 2-pole 1-zero peak while the block's trim aims at 20*log10(Q), 1.2 % of IQ apart at Q = 5; below Q = 1.34 no IQ reaches 20*log10(Q) +/- 0.5 dB (the least peak is 3.01 dB), yet the sizing passes.
     - medium
     - Open. The gain row of the specification is at Q = 5 only. A rule that refuses a Q whose gain window cannot be reached is not built.
     - listed under ``kabis:size``
   * - W8
     - On a predicted range the MSB fault is expected to fail only 1.7 of 40 samples at an ss_hot sigma of 0.035, and is missed with a chance of 0.17 (0.31 for a new channel).
     - medium
     - Recorded. The MSB fault runs on f2k, whose DAC range comes from its measured study (8 of 40 ss_hot samples by hand, and the fault fails its row in the sign-off run).
     - fault dac_msb_half
   * - W9
     - f2k's IQ DAC has B = 24, a half step of 2.08 %, over the plan's 2 % refusal rule.
     - low
     - Recorded. The half-step rule holds each DAC to the plan's figure for its own B, 1.9 % for Io and 2.1 % for IQ (the kabis size note, section Refusal rules).
     - tests/test_size.py (half-step rule)

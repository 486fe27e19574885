# Changes to the plan

These changes apply to the plan of the first release (the plan, sections Transfer functions, Circuit and Sizing). Everything not named here stands as planned.

## State cell of the biquad

The plan's Bernoulli cell puts the source and well of the state PMOS on the capacitor node. Its own current W then leaves the node, which the capacitor currents Ic1U and Ic2U do not count, and the biquad settles at Q of about 0.65 whatever IQ is (doc/review_cases.md, case 1). The biquad will use one cell instead: the state PMOS has its gate on the capacitor node and its source and own well at a fixed voltage, so W = I0*exp((Vsource - Vgate - VT)/(n*UT)) and n*UT*C dW/dt = -W*Ic. Every capacitor current of the plan is reversed in sign, IQ included: the divider currents are drawn from the node and IQ is injected into it. The state device's gate capacitance (about 0.2 pF at W/L = 100/1) is counted in C when Io is computed. The headroom count of the biquad is to be redone for this cell when it is sized. This cell is not built yet.

## Weak-inversion check

Sizing step 3 uses the deep weak-inversion slope n0, the least n = ID/(gm*UT) of the same .dc sweep read between 0.03 and 1 pA per square after the junction leakage at VSG = 0 is taken off, and requires gm*n0*UT/ID >= 0.9 at the largest current. Step 2 keeps the operating-point n for Io. On pfet_01v8 at L = 0.5 um the limit is about 73 pA per square.

## Splitter

The splitter of the plan (section Circuit) is built as follows.

- The loop A, U, B, L is alternating: A and L share source s1, B and U share source s2, A and U share the gate vb, B and L share the gate IIN. So VSG(A) + VSG(B) = VSG(U) + VSG(L).
- A and B each sit in a flipped voltage follower with a feed PMOS from VDD, and their currents are held by cascoded NMOS sinks. s1 and s2 supply any current.
- B has the same size as U, L and the copies and runs at 4*I_BIAS. A runs at I_BIAS and is four times as wide as the others. So (IA/WA)*(IB/WB) equals (I_BIAS/W)^2 and the law is unchanged. The faster follower on s2 keeps the loop damped at large positive input.
- L is diode-connected on the input node. U's current is mirrored into the input node by a cascoded NMOS mirror, so KCL gives IU - IL = IIN.
- The output copies UC (gate vb, source s2) and LC (gate IIN, source s1) sit outside the loop, and the copy ratio k is 1.
- vb comes from a long, narrow PMOS diode from VDD carrying I_BIAS, which places s1 about 0.2 V below VDD.
- I_BIAS is a quarter of the top of the Io trim range, which is 0.35*Io at tt, 0.28*Io at ss_hot and 0.43*Io at ff_cold.
- The loop and copy PMOS are 42/0.5 um, for weak inversion at the largest branch current (2.7 nA for the 2 kHz channel). The limit is read at VSD = 0.3 V, the least that a loop device sees, and at 0 C, where it is lowest (32 pA per square). Each channel is sized from its own largest current. The NMOS mirror is 2/1 um.
- Every device is netlisted as the fingers that are drawn (for example 8 fingers of 5/0.5 um), because the kit's models are binned by width and a single wide device simulates differently.

The splitter's own rows are law error at most 20%, nonlinearity at most 2% of the top Io (also in each of 20 Monte Carlo samples at tt), lowest supply at most 1.47 V, bandwidth from IIN to IUO - ILO of at least 40*f0, and settling within 5% of a small step 50 us after it, at IIN = -top Io, 0 and +top Io. Peaking is printed as a stretch row.

## Matching budget of the core

Sizing steps 4 and 5 of the plan are carried out as follows for the biquad core.

- The spread that the trim DACs must cover is predicted per device. One ngspice run moves the threshold of each device of the upper half, of the core's top cell and of the splitter by 1 mV in turn (ngspice's delvto) and records f0 and the BP peak by .ac at tt. Two more runs give the trim's own slopes, f0 and the peak over Io and IQ. The shift of the trimmed Io and IQ that undoes each device's move, times Pelgrom's sigma of its threshold (A_VT/sqrt(W*L)), is that device's part of the spread of ln(io_ratio) and ln(iq_ratio). A device of a half counts twice. The root sum is held against the budgets of the DAC ranges, 0.05 and 0.06.
- The peak-gain trim absorbs every gain error between IIN and the BP output, so the input and output paths count in the IQ budget as much as the IQ mirrors do: the splitter's copies and its NMOS mirror, the core's input mirror, division A and the output copies.
- Bias lines carry no signal, so their mirrors are sized for matching alone: the Io reference and every Io sink are 4/16 um (two fingers), the IQ reference and injectors 8/16 um (NMOS) and 16/16 um (PMOS), and the diode that sets the Io of division A in both halves is four translinear devices at 4 Io.
- Mirrors in the signal path trade matching against their node's pole. The bottom pair of each result mirror is 3.36/2 um in 1.68 um fingers (four times the area of the first core; 1.68 um fingers match about 25% better than 0.42 um ones on the kit's model), which puts its node at about 54*w0. The core's input mirror is 2/4 um (twice the area), at about 30*w0. The splitter's NMOS mirror stays at 2/1 um: at 4/4 um its pole fell under the input path's 20*f0 (review P1), and at 2/4 um the splitter failed its settling row.
- The floor clamps are 0.42/16 um, four times longer, so their leak into each capacitor node falls to about 2% of IQ at Q = 5.
- The predicted Q is the Q of the differential pole pair of det(G + s*C) = 0, where G + j*w0*C is the small-signal admittance of the four capacitor nodes at f0 from the sizing's last admittance run. It counts the lag of every node of the loops and the damping of the clamps. The pole table's sum (excess phase per integrator, the self term with a factor 1 + 1/Q, and twice the clamps' leak over Io) is kept as a breakdown.
- The admittance comes from one ngspice run that drives each of the four nodes in turn with an AC current and reads the four node voltages. The inverse of that impedance matrix is the admittance with the other three nodes held. A current drive keeps the operating point of the free circuit. The first sizing held the nodes with voltage sources, one run a node, and at f6k one of those runs settled in another operating point.
- Io and the nodes' C are iterated until Io moves by less than 0.1%, at most eight admittance runs, and the report gives the C that Io was computed from. The translinear width follows Io and its gates add to the node C, so each step takes the node C as the MIM capacitor plus gates in proportion to the width and runs the Io and width at which the two agree.
- Where the natural frequency of the pole pair misses f0 by more than 3%, Io is scaled onto f0 and the iteration goes on until the natural frequency lies within 0.5%. The node C leaves out the coupling between the halves, which lowers the natural frequency by 2.8% at f2k and 6.8% at f6k. The threshold leaves f2k's netlist as its sign-off and matching study ran it.
- The translinear L is 0.5 um unless a shared source of a division has its pole under 40*w0. Then L is cut by the square root of the shortfall with a 15% margin, rounded down to 0.05 um and no shorter than 0.25 um, the weak-inversion density limit is swept again at that L, and the core is sized again. The pole per square goes as 1/L^2 at a fixed current density, and the shared source of division A, which carries only I_BIAS and its result, is the slowest node.
- The result mirrors' bottom pair, 3.36/2 um, steps down to 1.68/2, 1.68/1 or 0.84/1 um where its node has its pole under 40*w0, which a small Io brings about. Shortening the translinear L does not move that node.

## DAC range without a matching study

The DAC ranges of f2k are centred on its matching study, 120 samples of the core's trim bench. A channel without such a study gets a predicted need, and f2k keeps its measured one.

- The core's trim search (Io until the lowpass phase crosses -90 deg within 0.1% of f0, then IQ until the BP peak lies within 0.01 dB of the 2-pole 1-zero peak at Q) runs once at tt, ss_hot and ff_cold on the schematic, with the splitter's schematic in front, ideal Io and IQ sources and no mismatch. The three runs take about 15 s together on two cores.
- The least and greatest io_ratio and iq_ratio of the three corners are moved out by 2.5 times the matching budget's sigma in ln, 0.05 for Io and 0.06 for IQ. The largest of 40 to 120 normal draws lies about 2.2 to 2.6 sigma from their mean.
- The range is centred on that need in ln as before, and the sizing fails with one line where the need spans more than (B + 31)/B.

On f2k the prediction was checked against the study:

| Figure | io_ratio | iq_ratio |
|---|---|---|
| corners tt, ss_hot, ff_cold | 1.042, 1.302, 0.865 | 1.273, 1.592, 1.046 |
| predicted need | 0.763 to 1.476 | 0.901 to 1.849 |
| measured need (study, extracted splitter) | 0.770 to 1.403 | 0.887 to 1.913 |
| DAC range from the prediction | 0.724 to 1.556 | 0.852 to 1.954 |
| DAC range from the study | 0.709 to 1.524 | 0.861 to 1.972 |

The predicted Io need holds the measured one. The predicted IQ need falls 1.6% short at the bottom and 3.5% at the top, because the measured sigma of ln(iq_ratio) is 0.070 to 0.085 against the budget of 0.06 (the core's note, section Matching), but the range built on it still holds every sample of the study.

## Trim search of the block

The plan's Trim section is carried out on biquad_f2k (splitter, core and both trim DACs) as follows.

- Every code pair is judged by one .ac run. Its operating point takes true gmin stepping in the sign-off's HSPICE mode, about 1.5 s of CPU a run on the schematic, so a search that simulates all eight neighbours at every step costs 20 s to 40 s a sample, against the plan's 12 s.
- The middle codes (16, 16) are run over f0/100 to 100*f0 (100 points a decade), which gives the untrimmed f0 and peak even far from the target. Every later code pair is run over 0.85*f0 to 1.15*f0 (41 points), where f0 is the zero crossing of the real part of LP (the -90 deg crossing) and the peak is the largest BP point. A pair whose f0 lies outside that sweep has no crossing there and scores far outside both windows.
- The predicted codes come from the middle run with f0 as Io^0.99 and the peak as (Io/IQ)^1.6, and the IQ code is predicted at the Io code after it is held to 0..31. On this core the peak goes as (Io/IQ)^1.6 at tt and 1.9 at ff_cold, not as the first core's 1.03, because the loops' excess phase raises Q by more as Q rises. With 1.03 the predicted IQ code landed three codes off at ff_cold.
- The 3 by 3 check scores the eight neighbours of the best simulated code pair from the same two laws, anchored at that pair's own f0 and peak, and simulates the one that scores best, if it beats the best simulated pair, stepping on while the simulated score falls. It then simulates each of the four pairs one code away in Io or in IQ that the laws score within 1.5 times the best simulated score, and steps on while one of them scores better. Each pair is simulated once in a search, so a later check reads its figures back.
- The score of a pair is the larger of |f0/2 kHz - 1| over 3% and |peak - 13.98 dB| over 0.5 dB, plus a tenth of the smaller, so that the search still brings the better row in once the worse one cannot move. Whether a sample is trimmed is judged from its f0 and peak against the windows, not from the score.
- Every node of the block starts its operating point from the block's voltages at tt with the middle codes, which the sizing writes. Where Newton, gmin stepping and source stepping all fail (at five of the first 40 ss_hot samples, at one code pair each), a 20 ms transient from rest gives the operating point. On those samples the codes and figures agree to five digits with runs that converged with other aids.

On the three corners of the block's schematic the search ended inside both windows after 2 to 4 .ac runs at the nominal corners.

## Benches of the block at their own codes

The plan's Benches table runs the THD bench as "trim, then .tran at f0, m = 1, Q = 1". On biquad_f2k it is carried out as follows, together with the stability and untrimmed rows, which moved from the core to the block.

- THD (thd_f2k). The IQ DAC is held at code 31, and IREFQ is set at every Io code so that the IQ DAC's nominal output, Iu_q*(B_q + 31), equals the Io DAC's, Iu_o*(B_o + code), which makes Q = 1 up to the DACs' and the core's mismatch. One .ac run at the middle Io code (f0/10 to 10*f0, 100 points a decade) predicts the Io code with f0 as Io^0.99. The search then steps one Io code at a time towards 2 kHz while the f0 error falls, and keeps the code whose f0 lies nearest 2 kHz. The run fails when that f0 lies outside the f0 row's 3% window. The sine runs follow at 2 kHz with a zero-to-peak of m times the Io DAC's nominal output at the kept code. The Q = 5 trim is not run first, because f0 moves with Q through the input path's lag, so the Q = 5 codes would not put f0 on 2 kHz at Q = 1.
- Stability (stability_f2k, decay_f2k). The step bench runs the trim bench's own search at Q = 5 and then a .tran step of 0.1 times the Io DAC's nominal output at the trimmed code.
- Untrimmed f0 and Q (f0_untrimmed_f2k, q_untrimmed_f2k). One .ac run at the codes whose nominal outputs lie nearest the sized Io and IQ, (11, 4) for f2k, at 0.998 and 1.004 of them. The predicted Q is scaled by the codes' Io/IQ over the sized one. A second run raises IREFQ so that IQ = Io and gives Q at Q = 1.

The core's ideal-source THD, step and .ac benches leave the sign-off. Their decks are still written for design work.

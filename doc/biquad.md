# Biquad core

`core_f2k` is the pseudo-differential class-AB log-domain biquad of the 2 kHz channel. It takes the two branch currents IU and IL from the splitter and delivers the lowpass states W2U, W2L and the 2-pole 1-zero states W1U, W1L as output currents. Io and IQ come from testbench sources in this release and from the trim DACs later. This note describes the circuit as built, on the schematic. No layout exists yet.

## State cell

Each state W is the current of a pfet_01v8 whose gate is a capacitor node G and whose source and own n-well sit on the state rail VR, so W = I0*exp((VR - VG)/(n*UT)). Raising VG lowers W, so every term of the state equations appears at the node with the opposite sign: the divisions are drawn from the node, and IQ and the cross terms are injected into it. For the upper half:

    Ic1U = -Io*IU/W1U - Io*W2L/W1U + W1L
    Ic2U = -Io*W1U/W2U + IQ + W2L

With IR = Io a cross term is a copy of the other half's state, a translinear PMOS with its gate on the other half's node and its source on VR (XX1, XX2). The output copies XOB and XOL are the same device with their drains on the ports. The virtual "state device" of the equations is any translinear PMOS with its gate on G and its source on VR, so no device is spent on it alone.

## Divisions

Each division is an alternating loop of two pfet_01v8 that share a source node S, each in its own n-well tied to S. The loop's other half is the state device and either a diode carrying Io (division A) or a second state (divisions B and C), all on VR, so that

    VSG(W) + VSG(R) = VSG(Io) + VSG(X)   gives   R = Io*X/W

| Division | Device on S carrying the forced current | Device on S carrying the result | Result drawn from |
|---|---|---|---|
| A, Io*IU/W1 | XA2, gate G1, carries IU | XA3, gate G2B (Io diode on VR) | G1 |
| B, Io*W2O/W1 | XB1, gate G1, carries Io | XB2, gate G2O (other half's W2) | G1 |
| C, Io*W1/W2 | XC1, gate G2, carries Io | XC2, gate G1 | G2 |

The forced current is held by a cascoded NMOS sink, and S is held by a flipped voltage follower: the feed PMOS XAF (XBF, XCF) from VDD is driven by the forced device's drain, so S supplies whatever the result device needs. A 37 fF MIM capacitor from the follower's gate to S splits its two poles. Without it the three followers oscillated near 75 kHz on the schematic. Division A also sinks a standing Io from S_A. Its forced current IU falls to about 0.08 nA at the largest negative input, and without the standing current the feed's gate then rose until the cascode above it left saturation at ff, 70 C, 1.62 V.

Both loop devices drain through PMOS cascodes with a common gate VC. Their drains then sit within a few tens of mV of each other, and the loop holds to about 1% over a decade of W. Without the cascodes the drains differed by 0.6 V, and the divisions were 8% to 15% high with an error that varied with W, which lowered Q from 5 to about 4.

The results of A and B are summed into one self-biased cascode NMOS mirror that draws them from G1, and C's result is drawn from G2 in the same way. The cascode holds the output device at the drain voltage of the input diode, so the mirror gain is 1.000 over the whole range of the state. The cascode devices of the mirror are 1.68/1 um, four times the least width, to keep the input stack low for the PMOS cascodes above it at ss and 0 C. The bottom pair, whose match sets the gain of the mirror, is 3.36/2 um in two 1.68 um fingers, four times the area, for matching (see Matching). Its node then sits at about 55*w0, which costs about 0.7 deg of excess phase on each integrator.

## Neutralisers

XB2 and XC2 have their gates on a state node while their source S follows the other state through its follower. Their gate-to-source and gate-to-well charge therefore couples one integrator into the other with a 90 degree lead of the transconductance, which acts as excess phase. With 80 um devices on 4 pF this raised the BP peak from 5.6 to 9.1. Each half therefore carries two neutralisers, XNB and XNC: translinear PMOS with drain, source and well on S_B or S_C and their gate on the node that the coupling of the other half reaches. They carry no current and couple the opposite sign.

## Biases and rails

| Node | Set by | Value at tt |
|---|---|---|
| VR | flipped follower XRF, XRS: VR = VBR + VSG(XRS at Io), VBR = VDD - VSG(XRD, 0.42/16 um at 2 Io) | 1.43 V |
| G2B | XG2 on VR, four translinear devices in parallel carrying 4 Io, because G2B sets the Io of division A in both halves | VR - VSG(Io) |
| VC | diode XVC (0.42/8 um) on VR carrying Io | 0.56 V |
| VQ | PMOS diode XIQP carrying IQ, the gate of the IQ injectors XQ | about 1.08 V |
| VCL | NMOS diode XCLD at Io on GR, GR = VR - VSG of a one-finger replica at Io | about 1.32 V |

VR sits 0.31 V to 0.42 V below VDD over the corners, because the loop's shared sources rise above VR by n*UT*ln(X/W) when a state is small, and the feed needs its own saturation voltage above that.

## Floor clamps

At power-up the capacitor nodes start at 0 V, where every state is at its largest. XK1 and XK2 are NMOS followers on each node from VDD, biased by VCL so that they start to conduct when a state exceeds Io times the translinear finger count (16 Io at f2k). In normal operation each leaks into its node, and that current damps its integrator as IQ does. The clamps are 0.42/16 um, which holds their leak at 4.0 pA into G1 and 3.3 pA into G2 at tt, about 2% of IQ. With 0.42/4 um clamps the leak was 9 pA to 12 pA, and removing the clamps raised the BP peak from 5.70 to 6.55. A follower's leak grows as W^(np/nn) with the state, so its damping is about twice its leak over Io, which the pole table's Q counts; the admittance's Q counts it directly.

Start-up transients of the core alone, from VDD = 0 with a 100 us ramp and ideal branch currents, at tt 27 C and at ss and ff at 0 C and 70 C, all settled to W1 between 2.06 nA and 2.11 nA within 12 ms with the 0.42/4 um clamps of commit f4e2b58. Scratch runs with the 0.42/16 um clamps and the splitter in front are in section Start-up. No bench or row covers start-up yet.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| IU, IL | input | branch currents from the splitter, into cascoded NMOS diodes |
| IO | input | Io, sourced into the block |
| IQ | input | IQ, sourced into the block |
| LPU, LPL | output | W2U, W2L, sourced into nodes held by the next stage |
| BPU, BPL | output | W1U, W1L, sourced into nodes held by the next stage |

The benches hold the outputs at 0.9 V. The output copies are saturated down to about VR - 0.2 V.

## Sizing

`kabis size --f0 2k --q 5 --cap 4p` sizes the splitter and then the core, and writes build/f2k/sizing.md. The steps are those of the plan's Sizing section:

- n at Io from a .dc sweep of the translinear device at VSD = 0.5 V.
- C of each capacitor node as Im(Y)/w0 at f0, with the other three nodes held, from a small-signal run at the operating point. One ngspice run drives each node in turn with an AC current and reads the four node voltages, and the admittance Y is the inverse of that impedance matrix. This counts the MIM capacitor, every gate on the node and the reactive part of the lagging self terms. No wiring estimate is added, because the schematic has no wiring; the extracted value will take its place once the core is drawn. Io = 2*pi*f0*n*C*UT with C the geometric mean of the two nodes. Io and C are iterated until the next C moves Io by less than 0.1% (at most eight admittance runs), and the report gives the C that Io was computed from.
- The translinear width follows Io, and its gates add to the node C. At each step the node C is taken as the MIM capacitor plus gates in proportion to the width, and the next run uses the Io and width at which the two agree.
- When the natural frequency of the pole pair (below) misses f0 by more than 3%, Io is scaled by f0 over it and the iteration goes on until it lies within 0.5%. The node C leaves out the coupling between the halves (the neutralisers and the cross-term copies), which lowers the natural frequency by 2.8% at f2k and 6.8% at f6k. The threshold keeps f2k's netlist.
- The translinear L is 0.5 um unless a shared source (S_A, S_B or S_C) has its pole under 40*w0 in the pole table. Then L is cut by the square root of the shortfall with a 15% margin, rounded down to 0.05 um (0.25 um at least), the density limit is swept again at the new L at the three corners, and the core is sized again. In weak inversion at a fixed density a node's pole per square goes as 1/L^2, so a larger current does not help.
- The bottom pair of the result mirrors stays at 3.36/2 um unless its node (rb1, rb2) has its pole under 40*w0, which happens at a small Io. Then it steps down to 1.68/2, 1.68/1 or 0.84/1 um, by the shortfall with the same margin, and the core is sized again. The pair's matching worsens as its area falls, which the mismatch table shows.
- The .dc sweeps of a device wider than 100 um run it as equal parallel pieces, because the kit has no bin wider than about 1000 um.
- W/L of the translinear devices from the weak-inversion density limit (the same limit and rule as the splitter) at twice the top of the Io range, in whole 5 um fingers.
- Pelgrom's sigma of a state device, compared with 20 instances drawn with the kit's mismatch.
- The spread of the trimmed Io and IQ, predicted per device (see Matching).
- The pole table of every loop node and of the input mirror at its quiescent current, and the excess phase of each integrator at f0.
- The predicted Q, from the admittance of the four capacitor nodes of the last admittance run: the pole pair of det(G + s*C) = 0 with G + j*w0*C = Y(j*w0). It counts the lag and coupling of every node of the loops and the clamps' damping, because every node other than the four capacitor nodes is free in the admittance run, so its lag at f0 is in Y(j*w0) exactly. Only the change of Y with frequency beyond G + s*C near w0 is left out. The input path lies outside the loops, so its lag is not counted; it lowers the measured f0 by about 1.5% at f2k and f6k. The pole table's Q, 1/(1/Q - (1 + 1/Q)*(1 - cos(self lag)) + 2*(leak into G1 + leak into G2)/Io - (phase a + phase d)) with the phases in radians, is printed beside it as a breakdown. It runs 5% low at f2k, because it leaves out the coupling of the neutralisers and of the cross-term copies between the halves.
- The headroom of every device group at the largest state current, and an area estimate. A headroom point whose operating point does not converge is run again with gmin raised to 1e-13 S and then 1e-12 S, which the JSON records for each row. This was needed at f1k with 2 pF and at 8 kHz with 2 pF.

## Sizing of other targets

The first sizing failed on f6k (6 kHz, Q = 5, 4 pF) after six admittance runs. Its translinear width moved with Io by about 7% a run, and one voltage-forced run settled in another operating point, which threw the node C off. With the changes above, `kabis size --f0 6k --q 5 --cap 4p` takes 6.2 minutes on two cores and gives:

| Quantity | f6k |
|---|---|
| translinear PMOS | 240/0.3 um, 48 fingers; at 0.5 um S_A sat at 22*w0 |
| Io, IQ | 6.701 nA, 1.340 nA, after a factor of 1.073 that puts the natural frequency on f0 |
| least loop pole | 46*w0 (S_A) |
| predicted Q, natural frequency | 8.65, 5979 Hz |
| untrimmed f0 (core_ac at tt, schematic) | 5886 Hz, -1.9% |
| Q from the BP peak | 8.27, -4.3% on the predicted Q |
| predicted sigma of ln(io_ratio), ln(iq_ratio) | 0.030, 0.051 |
| worst headroom row | -50 mV (XAC3, ff, 70 C, 1.62 V) |
| area estimate, core alone | 42,740 um^2 |

The untrimmed f0 and Q were measured by the core_ac deck of `kabis benches`, run with ngspice on the schematics of the splitter and the core at tt. The predicted Q stays well above 5, because each gate on a loop node lags more at 6 kHz, and the IQ DAC takes it up (the DAC note, section Range without a matching study). The cascodes XAC3 and XBC2 also leave saturation at ss, 0 C and 1.8 V (-35 mV), where f2k keeps 193 mV, because the result mirrors' input stack rises with the larger current.

We sized a few more targets inside the range f0 = 1 kHz to 8 kHz, Q = 1 to 10 and C = 2 pF to 8 pF, each with `kabis netlist`, `kabis core` and `kabis dac` on its own channel file, and measured the untrimmed f0 and the Q from the BP peak in the same way. The DAC ranges are predicted (the DAC note, section Range without a matching study), except for f2k. The area is the core's estimate and the core with both DACs, without the splitter.

| Target (f0, Q, C) | Exit, time | Untrimmed f0 | Q, against predicted | Predicted Q over Q, IQ DAC range | Area (um^2) | Worst headroom row | Least loop pole |
|---|---|---|---|---|---|---|---|
| 2 kHz, 5, 4 pF (f2k) | 0, 254 s | -4.0% | 6.48, +0.5% | 1.29, 0.861 to 1.972 | 23,159; 33,133 | -41 mV, XAC2, ff 70 C 1.62 V | 55*w0, rb1 |
| 6 kHz, 5, 4 pF (f6k) | 0, 369 s | -1.9% | 8.27, -4.3% | 1.73, 0.976 to 2.236 | 42,740; 52,714 | -50 mV, XAC3, ff 70 C 1.62 V | 46*w0, S_A (L = 0.3 um) |
| 3.5 kHz, 3, 2 pF | 0, 418 s | -3.7% | 4.07, +3.2% | 1.31, 0.880 to 2.016 | 19,696; 29,669 | -45 mV, XAC2, ff 70 C 1.62 V | 50*w0, rb1 (L = 0.4 um, mirror 1.68/2) |
| 2 kHz, 10, 4 pF | 0, 286 s | -3.3% | 20.4, -2.1% | 2.08, 1.025 to 2.350 | 23,159; 34,693 | -41 mV, XAC2, ff 70 C 1.62 V | 54*w0, rb2 |
| 1 kHz, 10, 2 pF | 2 (DAC), 334 s | -2.7% | 15.5, -13.6% | 1.80, none: the IQ need spans 2.300 against 2.292 | 12,761 | -30 mV, XAC2, ff 70 C 1.62 V | 52*w0, rb2 (mirror 1.68/2) |
| 8 kHz, 1, 2 pF | 2 (DAC), 727 s | -15.8% | 1.09, +3.8% | 1.05, none: the ss_hot search ran out of runs | 31,372 | -88 mV, XAC3, ss 0 C 1.62 V | 46*w0, S_A (L = 0.25 um, mirror 1.68/2) |
| 8 kHz, 1, 8 pF | 2, 466 s | not sized: Io still moved by 7.6% after eight admittance runs | | | | | |

The targets that miss are listed:

- 1 kHz, 10, 2 pF. The Q from the BP peak lies 13.6% under the predicted Q, the predicted sigma of ln(iq_ratio) is 0.23 against 0.06, and the IQ need of the corners, widened by the budget, spans just more than the IQ DAC. At Q = 10 the peak follows every gain error of the loop, and the translinear devices are 20/0.5 um.
- 8 kHz, 1, 2 pF. The untrimmed f0 lies 15.8% low although the natural frequency is on 8 kHz, because the input path's lag (a fitted pole at 12.8 kHz, 1.6*f0) pulls the -90 deg crossing at Q = 1. The splitter and the input mirror keep the sizes of 2 kHz and fall far under the input path's 20*f0. The core's trim search at ss_hot also ran out of its five runs for the peak, so no DAC was sized.
- 8 kHz, 1, 8 pF. Io is about 30 nA, the translinear devices grow past 1000 um and Io still moved by 7.6% after eight admittance runs. The translinear area alone would be far over the block's 60,000 um^2, so the range must bound f0*C as well (f6k, at 24 kHz*pF, already uses 52,714 um^2 without the splitter).
- (800 Hz, 8, 6 pF) lies outside the range and was not run.

## Results of the sizing run

These figures come from `make all` of the commit that adds the Matching table (build/f2k/sizing.md holds the run's own numbers).

| Quantity | Value |
|---|---|
| Io, IQ | 1.817 nA, 0.363 nA |
| translinear PMOS | 80/0.5 um, 16 fingers |
| C of G1, G2 that Io was computed from | 4.22 pF, 4.19 pF, after 3 admittance runs |
| excess phase of integrators 1 and 2 | 1.32 deg, 1.28 deg |
| clamp leak into G1, G2 | 4.0 pA, 3.3 pA |
| predicted Q (admittance), natural frequency | 6.45, 1944 Hz |
| Q from the pole table | 6.14 |
| predicted sigma of ln(io_ratio), ln(iq_ratio) | 0.034, 0.064 |
| sigma(dI/I) of a state device | 2.69% by Pelgrom, 2.13% from 20 instances with the kit's mismatch |
| area estimate of the core | 23,159 um^2 |
| core input voltage | 0.77 V at tt, 0.69 V at ss and 70 C, 0.80 V at ff and 0 C |

The predicted Q is well above 5 because the result mirrors' nodes sit at about 55*w0 and the neutralisers add capacitance between the halves. The IQ DAC's range must be centred on the IQ that the corners need (see Matching).

Every multi-finger device is netlisted with mult equal to m. The kit draws a device's mismatch from w*l*mult and ignores m, so with m alone the 16 fingers of a translinear device shared one finger's mismatch, and the same 20 instances gave 8.5%.

### Pole table

Each node's pole is I/(n*UT*C) at its quiescent current, with C the sum of the gate, source or drain and junction capacitances of the operating point in the sizing run. Path a carries W1 to the draw from G2 (integrator 2), path d carries the other half's W2 to the draw from G1 (integrator 1), the self paths carry a node's own state through its follower, and the input nodes (the input mirror's iu and iub) lie outside the loops. Every loop node is above the plan's 40*w0 and every input node above 20*f0.

| Node | What | Path | Current (nA) | C (fF) | Pole / w0 |
|---|---|---|---|---|---|
| sa | shared source of division A | self 1 | 1.19 | 41.9 | 66 |
| sb | shared source of division B | self 1 | 3.35 | 51.6 | 150 |
| sc | shared source of division C | self 2 | 3.97 | 54.4 | 169 |
| za | cascode source, result of A | input | 0.55 | 2.3 | 557 |
| zb | cascode source, result of B | d | 1.53 | 3.0 | 1189 |
| zc | cascode source, result of C | a | 2.15 | 3.3 | 1525 |
| r1 | result mirror of G1, upper diode | d | 1.04 | 9.3 | 259 |
| rb1 | result mirror of G1, lower diode | d | 1.04 | 44.3 | 55 |
| r2 | result mirror of G2, upper diode | a | 1.08 | 9.4 | 266 |
| rb2 | result mirror of G2, lower diode | a | 1.08 | 44.4 | 56 |
| iu | input diode, cascode gate | input | 0.64 | 4.3 | 345 |
| iub | input diode, mirror gate | input | 0.64 | 48.6 | 30 |

### Headroom table

Least VDS - VDSAT in mV of each device group at the largest state current (IIN at plus and minus twice the top Io), with the least device named where the plan's 150 mV is not met. These figures are copied from build/f2k/core_f2k.json of the sizing run of this commit.

| Corner | Temperature | VDD | IIN | Feed | Translinear | Cascode | Sink | Result mirror | Copy |
|---|---|---|---|---|---|---|---|---|---|
| ff | 0 C | 1.8 V | +5.09 nA | 264 | 133 (XC1) | 279 | 362 | 316 | 508 |
| ff | 0 C | 1.8 V | -5.09 nA | 250 | 131 (XB2) | 170 | 252 | 357 | 508 |
| ss | 0 C | 1.8 V | +5.09 nA | 215 | 101 (XC1) | 279 | 323 | 352 | 550 |
| ss | 0 C | 1.8 V | -5.09 nA | 203 | 97 (XB2) | 193 | 291 | 383 | 550 |
| ss | 0 C | 1.62 V | +5.09 nA | 215 | 101 (XC1) | 100 (XBC2) | 145 (XAS) | 205 | 370 |
| ss | 0 C | 1.62 V | -5.09 nA | 203 | 95 (XB2) | 17 (XAC3) | 188 | 205 | 370 |
| ff | 70 C | 1.62 V | +5.09 nA | 318 | 145 (XC1) | 41 (XBC1) | 282 | 206 | 252 |
| ff | 70 C | 1.62 V | -5.09 nA | 301 | 128 (XA2) | -41 (XAC2) | 130 (XAS2) | 256 | 252 |

## Matching

The trim DACs set one Io and one IQ for both halves, so what they must cover is the spread of the Io that puts f0 on 2 kHz and of the IQ that then puts the BP peak on its Q = 5 value (io_ratio and iq_ratio of the trim bench, over their sized values). The plan's DAC ranges hold for a sigma of ln(io_ratio) of at most 0.05 and of ln(iq_ratio) of at most 0.06 at every corner.

The sizing predicts both spreads per device. One ngspice run at tt, with the core fed by the splitter's schematic, moves the threshold of each device by 1 mV in turn (delvto) and records f0 and the BP peak by .ac. A move whose operating point fails in that run, where each operating point starts from the last, is run again in a run of its own. Two more runs give the trim's own slopes, f0 and the peak over Io and IQ. The shift of the trimmed Io and IQ that undoes a device's move, times Pelgrom's sigma of its threshold (A_VT/sqrt(W*L)), is that device's part, and the root sum is the prediction. A device of a half counts twice. The largest parts and the trade of the signal-path mirrors against their poles are in the sizing report, section Mismatch.

- f0 depends on the gain of both integrators: the result mirrors (about half of the Io variance), the translinear devices of divisions B and C, the Io reference XIOB and the Io sinks of B and C.
- The peak-gain trim takes up every gain error between IIN and the BP output as well as the damping, so the splitter's copies and mirror, the core's input mirror, division A, the result mirror of G1 (which carries division A) and the output copies count in the IQ spread as much as the IQ mirrors do.
- Bias lines carry no signal, so their mirrors are sized for matching alone: the Io reference and sinks 4/16 um in two fingers, the IQ reference 8/16 um (NMOS) and 16/16 um (PMOS), and G2B's diode four translinear devices at 4 Io.
- The mirrors in the signal path are held by their poles: the result mirrors' bottom pair at 3.36/2 um (node at about 55*w0, against the loop's 40*w0) and the input mirror at 2/4 um (node at about 30*f0, against the input path's 20*f0). The splitter's NMOS mirror stays at 2/1 um: at 2/4 um it failed the splitter's settling row (record Core IQ spread, attempt 3). The kit's NMOS match about 25% better in 1.68 um fingers than in 0.42 um ones at the same area, so the result mirror is drawn in the wider fingers.

The measured spreads come from `signoff sim signoff/biquad.toml core_f2k_trim core_f2k_ac --corner tt,ss_hot,ff_cold --samples 40`, schematic core with the extracted splitter. The first run is of commit 80eb935 with the splitter's mult (splitter mirror 4/4 um, no XNA), the second of the commit that adds this table (`--out build/sim_study4`). The records Core IQ spread, attempts 1 to 3, hold these runs, a run with the splitter's mirror at 2/4 um, a run without XNA and the first one over 20 samples.

| Corner | sigma of ln(io_ratio), first run | second run | sigma of ln(iq_ratio), first run | second run | io_ratio, mean (second) | iq_ratio, mean (second) |
|---|---|---|---|---|---|---|
| tt | 0.032 | 0.043 | 0.063 | 0.078 | 1.044 | 1.304 |
| ss_hot | 0.028 (39 samples) | 0.037 | 0.058 (39 samples) | 0.070 | 1.308 | 1.635 |
| ff_cold | 0.035 | 0.047 | 0.067 | 0.085 | 0.865 | 1.069 |
| predicted at tt | 0.034 | 0.034 | 0.056 | 0.064 | | |
| first core, 20 samples at tt | 0.081 | | 0.164 | | | |

The Io spread meets its budget at every corner. The IQ spread misses 0.06 at every corner, by 17% to 42% in the second run, and the sizing's own prediction is 0.064. The first run's lower IQ spread needed a splitter mirror whose pole lies under the input path's 20*f0 (review P1), so it is not a design that can be kept. Close to nine tenths of the predicted IQ variance are gain errors of the signal path (the splitter alone 48%), whose devices are held by the pole rules above and by the splitter's bandwidth and settling rows, so the row is recorded as out of reach with three attempts (records Core IQ spread, attempts 1 to 3) and the IQ DAC's range must be set from the measured spread. The second run's wider Io spread is not predicted: the new devices changed the order in which the kit draws its mismatch, a sigma from 40 samples has a standard error of about 11%, and the kit's NMOS spread is 7% to 16% above Pelgrom's at these sizes (review P2).

The Io that puts f0 on 2 kHz spans 0.77 to 1.40 times the sized Io over the 120 samples of the second run, and the IQ 0.89 to 1.91 times the sized IQ. The sign-off holds both spreads at tt over 20 samples (rows core_f2k_io_spread and core_f2k_iq_spread, sigma over mean). Over the first 20 samples of the second run at tt these are 0.038 and 0.083.

## Results of the benches

The sign-off run of the commit that adds the Matching table (`signoff run signoff/biquad.toml` on this machine, 15 minutes in all) held the schematic of core_f2k, driven by the extracted splitter, to its rows. The core has no layout yet, so each row was pending on the extracted netlist. The untrimmed f0 and Q rows, the step rows and the THD rows have since moved onto the whole block, at the DACs' codes (the block's note, section THD, stability and untrimmed response), and the core keeps its trim and supply benches.

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| untrimmed f0 | 1916.8 Hz (-4.2%) | 1532.6 Hz (-23.4%) | 2306.9 Hz (+15.3%) | within 5% at tt, met |
| Q from the BP peak, Io/IQ = 5 | 6.52 (+1.0% on the predicted 6.45) | 6.39 | 6.56 | within 10% at tt, met |
| Q at Io/IQ = 1 | 1.08 | 1.11 | 1.06 | printed |
| fitted extra pole of the input path, Q = 5 | 10.3 kHz | 8.9 kHz | 11.6 kHz | at least 40 kHz, stretch, unmet |
| LP off its final value 20 periods after a 0.1 Io step | 0.0068% | 0.036% | 0.0015% | at most 2%, met |
| last over first ringing peak | 0.015 | 0.013 | 0.013 | below 1, met |
| Io that puts f0 on 2 kHz, over the sized Io | 1.043 | 1.307 | 0.864 | 0.76 to 1.35, met |
| IQ that then puts the BP peak on its Q = 5 value, over the sized IQ | 1.281 | 1.608 | 1.049 | 0.76 to 1.35, stretch, unmet at ss_hot |
| sigma over mean of io_ratio and iq_ratio, 20 samples at tt | 0.038, 0.083 | | | at most 0.05 and 0.06; the IQ row out of reach (Matching) |
| supply current of core and splitter with IO, IQ and I_BIAS, Q = 1 | 0.070 uA | 0.070 uA | 0.070 uA | printed |

The untrimmed f0 moves by -23% and +15% at the extreme corners, mostly through the capacitor corners (+11% and -11%) and UT. The Io that recovers 2 kHz stays inside the plan's Io DAC range of 0.76 to 1.35. The IQ needed at ss_hot is 1.61 times the sized value, so the IQ DAC's range must reach that far; its design is not done yet.

The CPU time of every run of that sign-off is printed by `python3 -m kabis.runtimes` (README, CI time). One run of each bench takes 2 s (supply), 9 s (ac), 29 s (step) and 30 s (trim) of ngspice CPU, and a Monte Carlo sample of the trim bench 28 s.

## THD at f0

The THD bench now runs on the whole block, at the Io code that puts f0 on 2 kHz at Q = 1 (the block's note, section THD, stability and untrimmed response). This section gives the core's own bench, fed by the splitter and by ideal Io and IQ sources, which held the THD rows until then, and its figures. One ngspice run did the following at each corner:

- IQ is set equal to Io (Q = 1), and the secant search of the trim bench moves Io until the LP phase crosses -90 deg within 0.1% of 2 kHz, with IQ following Io at every step. It ends after three .ac runs.
- A sine at 2 kHz with a zero-to-peak of m*Io, for the Io found, is applied at IIN from rest, for m = 1, 2, 4 and 8 in turn. Each .tran runs 6 periods with a largest step of T/200, which leaves 22 points in a period of the 9th harmonic. A Monte Carlo sample (the kit's MC_MM_SWITCH = 1) runs m = 1 alone, because no row takes the larger inputs over samples.
- The post script takes harmonics 1 to 9 of LP and of BP over the last two whole periods, counted from the start of the sine, and prints their THD. It also prints the LP gain at f0 and the drift, the largest change of LP from the fifth period to the sixth in % of its fundamental.

Six periods are enough because the Q = 1 poles decay by exp(-pi) a period, so four periods leave exp(-4*pi) = 3.5e-6 of the start-up, and the splitter comes within 5% of a small step a tenth of a period after it (its settling row). A 30-period run at tt gave the same THD to four digits from the third period on, and a drift of 0.001% or less after six periods at m = 1, 2 and 4. The post leaves a THD out when LP still drifts by more than 0.2% of its fundamental, a tenth of the row's limit, or when the LP gain at f0 and m = 1 lies outside 0.5 to 4. A core that has collapsed to a few pA, as it did with the first clamp bias, therefore cannot pass with a small THD.

The harmonics are read from a DFT at exact multiples of f0, after a cubic spline onto 1024 points a period. On a behavioural test deck the THD agrees with ngspice's own fourier command on the same run within 0.5%, and the whole bench with the behavioural splitter and biquad agrees with the hand THD of a known copy error within 2%.

The sign-off run named under Results of the benches, with the extracted splitter, gave:

| Corner | Io found over the sized Io | LP gain at f0 | THD of LP | THD of BP | ngspice CPU |
|---|---|---|---|---|---|
| tt | 1.122 | 1.079 | 0.39% | 0.78% | 67 s |
| ss_hot | 1.421 | 1.094 | 0.54% | 1.01% | 64 s |
| ff_cold | 0.920 | 1.067 | 0.31% | 0.65% | 58 s |

A Monte Carlo sample takes 16 s to 28 s. The rows stay pending on the extracted netlist until the core is laid out.

The Io found at Q = 1 is 7.5% above the one that the trim bench finds at Q = 5 (1.122 against 1.043 times the sized Io at tt). In the same run at tt and the sized Io, the LP phase crosses -90 deg at 1799 Hz with IQ = Io and at 1917 Hz with IQ = Io/5, so f0 moves with IQ. The cause is the lag of the input path (see Input-path pole). The trim must therefore set Io at the Q in use.

Over 20 Monte Carlo samples at tt the THD spreads from 0.20% to 2.48% with the extracted splitter (stretch row core_f2k_thd_mc, one sample over 2%), and the mismatch between the core's two halves causes most of it. The runs and the decision about the splitter's matching are in the splitter note, section Matching and THD.

## Larger inputs

The same runs print the THD of LP at m = 2, 4 and 8. The table is of the sign-off run, with the extracted splitter.

| Corner | m = 2 | m = 4 | m = 8 |
|---|---|---|---|
| tt | 0.66% | 1.27% | 2.31% (drift 0.13%) |
| ss_hot | 0.75% | 1.20% | not settled, drift 21% |
| ff_cold | 0.62% | 1.29% | not settled, drift 0.64% |

At m = 2 and 4 the output settles as fast as at m = 1, with a drift of 0.03% or less. At m = 8 it settles at tt only; at ff_cold its drift is 0.64%, over the post's limit of 0.2%, and at ss_hot 21%. A THD taken there is no measurement, so the post leaves thd_pct_m8 out at those corners. This failing case is listed under kabis:proof:f2k in signoff/pending.

An earlier version of the core, on the schematic of the splitter, did not settle at m = 8 at any corner nor at m = 4 at ss_hot. In a 30-period run at tt the drift stayed between 3% and 30% of the fundamental, and LP carried broadband content from 70 kHz to 130 kHz. That waveform also depended on the time step: at T/1000 the LP fundamental was 9.5 nA against 11.8 nA at T/200, with a DC offset of 9 nA.

The splitter alone on the schematic, with its outputs held at 0.80 V and a sine at IIN, follows 4 Io within 3%. At 6 Io its output spikes to about 90 nA, and at 8 Io to about 10 uA, once a period shortly after IIN turns negative, with the same size at T/200 and T/1000. These were scratch runs outside the repository, and we have not traced the cause. In the filter run at m = 8 the simulator's shortest steps fall at the same phase, so the filter's failure to settle most likely starts with this spike.

## Headroom

The plan asks for 150 mV of margin on every path at the largest state current. The sizing run gives the least VDS - VDSAT of each group and names its least device (Headroom table above, and build/f2k/sizing.md of each run).

- At 1.8 V only the loop devices fall short, with 97 mV to 133 mV at ss and 0 C and at ff and 0 C. Their drains are set by the cascode gate VC, which is a fixed drop below VR, while their shared source moves by n*UT*ln(X/W) with the signal.
- At 1.62 V the cascodes of divisions A and B fall to 17 mV at ss and 0 C and to -41 mV at ff and 70 C, where they leave saturation. At ss and 0 C the result-side cascode's drain is the NMOS mirror's two-VGS input, which is referenced to VSS, while its source follows VR and VDD. At ff and 70 C the forced side of division A is short when IU is small.

The result mirrors were widened and division A given a standing current to recover what they could (see Divisions). What is still short stands on a pending row.

## Input node voltage

The splitter's copies drive the core's input diodes, at 0.77 V at tt, 0.69 V at ss and 70 C, and 0.80 V at ff and 0 C in the sizing run (Results of the sizing run). The splitter benches hold IUO and ILO at the tt value, taken from the core's sizing. There the extracted splitter's law error is 17.0% at tt, 17.3% at ss_hot and 18.1% at ff_cold in the sign-off run named under Results of the benches, under the 20% row; at 0.9 V it was 11.5% to 12.4%. An earlier schematic run gave 18.7% at ss and 70 C at that corner's own input voltage.

## Input-path pole

The lowpass carries a lag that no biquad takes up, and it sits in the input path, outside the integrator loops. Such a lag pulls the -90 deg crossing further as Q falls, which is why the Io found at Q = 1 lies above the one found at Q = 5 (see THD at f0). The plan holds the poles of the input path at 20*f0 or above.

The post of core_f2k_ac fits each LP response to K*w0^2/((s^2 + s*w0/Q + w0^2)(1 + s/wp)) from half to twice the -90 deg crossing, on the relative complex error, and prints the extra pole (input_pole_khz, and input_pole_khz_q1 at Q = 1) with the fitted f0, Q and rms error. The stretch row core_f2k_input_pole holds the pole at Q = 5 against 40 kHz. A pole above the sweep's top is reported at the top. A fit that misses by more than 10% rms leaves the pole out. The fit lumps every lag that a biquad cannot take up, the loop's own parasitic poles included, so its pole lies below the one that the input path's phase alone gives (15.4 kHz against 22.8 kHz with ideal branch currents, after the fix below).

### Where the lag arises

We injected a small-signal current at G1, at the result mirror's input r1, at the drain of the input sink XAS and at IU, and took the ratio of the LP responses. The loop is common to all of them, so each ratio is the transfer of one stage of the input path. These were scratch decks outside the repository, on the schematic core of the commit that adds XNA and of its parent, at tt with Q = 5.

| Stage | Lag at 2 kHz, before XNA | After XNA |
|---|---|---|
| splitter, IIN to IU (extracted) | 2.4 deg | 2.6 deg |
| input mirror, IU to the drain of XAS | 1.5 deg | 1.5 deg |
| division A, from XAS to its result and into G1 | 6.4 deg | 2.5 deg |
| result mirror of G1 | 0.9 deg | 0.9 deg |
| whole input path | 11.2 deg | 7.5 deg |

The node is S_A, the shared source of division A. Its device XA2 carries IU = I_BIAS = 0.639 nA, the least current in the core, with its gate on G1, so S_A moves by iu/gm(XA2) with the input. At the operating point gm(XA2) = 18.9 nS (n = 1.31) and the capacitance of XA2's gate to its source and well is 77 fF, which gives IU/(n*UT*C) = 38.9 kHz. That charge reaches G1 against division A's result, which is Io/W1 = 0.87 times the input, so it acts as a right-half-plane zero at 33.9 kHz, 3.4 deg at 2 kHz by hand against 3.9 deg measured with G1 held. Its magnitude rises with frequency where a pole's would fall, which the pole model cannot follow. The other 2.2 deg of division A is the current of the follower's Miller capacitor XAM (34 fF from the feed's gate to S_A), which XA2 carries on top of IU: 2*pi*f*C*(1/gm(XA2) + 1.88/gm(XAF)) is 0.039 of the input at 2 kHz by hand, 2.2 deg, and 2.2 deg measured.

### Neutraliser XNA

Each half now carries XNA, a translinear PMOS with its gate on G1 and its drain, source and well on the other half's S_A. That node moves the opposite way, because IU*IL is fixed by the splitter, so XNA cancels the charge of XA2 at every input level. The record Core input pole, attempt 1 holds the runs. At tt the fitted pole rose from 7.9 kHz to 11.1 kHz at Q = 5 (6.8 to 9.5 kHz at ss_hot, 8.8 to 12.5 kHz at ff_cold), and from 7.0 kHz to 9.8 kHz at Q = 1. The gap between the Io of the trim and THD searches fell from 8.7% to 6.5%, the THD of LP at m = 1 from 0.50% to 0.36%, and the Q from the BP peak from 6.47 to 6.04, mostly because XNA adds about 155 fF to G1 in the differential mode (a plain 155 fF on G1 gives 6.16). These figures come from `signoff sim signoff/biquad.toml core_f2k_ac --corner tt,ss_hot,ff_cold`, `core_f2k_trim --corner tt` and `thd_f2k --corner tt --samples 0` on both commits.

The committed design (the splitter's mirror back at 2/1 um, see Matching) gives a fitted pole of 10.3 kHz, 8.9 kHz and 11.6 kHz at Q = 5 and 9.0 kHz, 7.9 kHz and 10.0 kHz at Q = 1 at tt, ss_hot and ff_cold, against 7.5, 6.5 and 8.3 kHz and 6.5, 5.8 and 7.2 kHz for the same design without XNA (the core_f2k_ac runs of the two studies named in the record Core IQ spread, attempt 3). With XNA the Q from the BP peak is 6.52 at tt, 1.0% over the predicted 6.45, and without it 7.00.

The row stays unmet. The 7.5 deg that remain are more than twice the 2.9 deg of one pole at 20*f0, and the splitter alone takes 2.6 deg of them. The next steps in the core are the Miller current of division A's follower and the input mirror.

### Input mirror

A larger input mirror (XIUB, XILB and XAS2) would match better, but its pole falls as its area grows, because gm is I/(n*UT) in weak inversion at any size. We swept its size on the core with XNA (scratch decks, tt). The pole is gm/C of the diode node iub from the operating point, and the lag is that of IU to the drain of XAS with ideal branch currents. Sigma is Pelgrom's (A_VT 3.36 mV*um) for the ratio of the two devices.

| W/L (um) | Gate area | Sigma of the ratio | C of iub | Pole of iub | Lag at 2 kHz | Fitted input_pole_khz |
|---|---|---|---|---|---|---|
| 1/4 (the first core) | 4 um^2 | 6.0% | 27 fF | 96 kHz | 1.4 deg | 11.1 |
| 2/4 (now) | 8 um^2 | 4.3% | 50 fF | 52 kHz | 2.3 deg | 10.2 |
| 1/8 | 8 um^2 | 4.1% | 55 fF | 46 kHz | 2.5 deg | 9.8 |
| 2/8 | 16 um^2 | 3.0% | 105 fF | 25 kHz | 4.5 deg | 8.4 |
| 4/8 | 32 um^2 | 2.2% | 197 fF | 13 kHz | 7.9 deg | 6.5 |
| 4/16 | 64 um^2 | 1.5% | 419 fF | 6.2 kHz | 16.3 deg | 4.1 |

The mirror's own pole stays above 20*f0 only up to about twice the area of the first core, which is its size now. A larger mirror needs a larger current in its diode node, for example a helper follower that drives the gates from its own bias, and not a larger device alone.

## Start-up

No bench holds the start-up yet. Scratch decks outside the repository ramped VDD from 0 to 1.8 V in 100 us with IIN = 0 and the references on, on the schematics of the committed splitter and core, and ran 40 ms of .tran with a largest step of 5 us, from uic. With Gear integration LP rings at f0 after the ramp and comes within 0.1 pA of its rest value (-10 pA to -88 pA) by 20 ms at tt 27 C, ss 0 C, ss 70 C, ff 0 C and ff 70 C, and within 0.01 pA by 25 ms. With the trapezoidal rule, ngspice's default, LP keeps a ripple of 16 pA to 49 pA peak to peak that alternates sign at every time step (100 kHz at a 5 us step), with and without XNA. A ripple at the step's own rate is the trapezoidal rule's ringing on a stiff node, not a circuit's oscillation, and Gear integration removes it. An earlier scratch run with the trapezoidal rule, at ss 70 C with XNA, had shown a lasting swing of the state current W1 from 2.00 nA to 2.20 nA at 40 ms. Its deck was lost and its cause was not traced; the Gear runs with XNA settle at all five corners. The benches that run .tran (step and THD) start from the operating point, and the step bench's settling figure (at most 0.01% of the step) shows no such ripple.

## Findings while building

- A first version without cascodes on the loop drains had divisions 8% to 15% high, and a DC Jacobian of the four nodes gave Q = 4.1 to 4.6 against 5.
- The Cgs coupling above raised the BP peak from 5.6 to 9.1 before the neutralisers.
- The followers oscillated near 75 kHz until the 37 fF capacitors were added. A 107 fF capacitor also stabilises them, but its lag raised the BP peak to 7.0.
- The sign of Q's error from the self-term lag is upward: the self term of integrator 2 is 1.2 Io and the injected copy 1.0 Io, so a small lag of the self term removes damping at second order.
- The first clamp bias took its current from the IQ mirror and let it flow into the replica's node. At IQ = Io the replica then carried almost nothing, the clamp threshold rose into the signal range and every state collapsed to about 10 pA. The clamp diode now takes Io from its own PMOS mirror, and the replica's node sinks 2 Io.

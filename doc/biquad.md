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

The results of A and B are summed into one self-biased cascode NMOS mirror that draws them from G1, and C's result is drawn from G2 in the same way. The cascode holds the output device at the drain voltage of the input diode, so the mirror gain is 1.000 over the whole range of the state. The mirror devices are 1.68/1 um, four times the least width, to lower the input stack by about 0.1 V for the PMOS cascodes above it at ss and 0 C. That costs about 0.4 deg of excess phase on each integrator, which the pole table carries.

## Neutralisers

XB2 and XC2 have their gates on a state node while their source S follows the other state through its follower. Their gate-to-source and gate-to-well charge therefore couples one integrator into the other with a 90 degree lead of the transconductance, which acts as excess phase. With 80 um devices on 4 pF this raised the BP peak from 5.6 to 9.1. Each half therefore carries two neutralisers, XNB and XNC: translinear PMOS with drain, source and well on S_B or S_C and their gate on the node that the coupling of the other half reaches. They carry no current and couple the opposite sign.

## Biases and rails

| Node | Set by | Value at tt |
|---|---|---|
| VR | flipped follower XRF, XRS: VR = VBR + VSG(XRS at Io), VBR = VDD - VSG(XRD, 0.42/16 um at 2 Io) | 1.43 V |
| G2B | translinear diode XG2 on VR carrying Io | VR - VSG(Io) |
| VC | diode XVC (0.42/8 um) on VR carrying Io | 0.56 V |
| VQ | PMOS diode XIQP carrying IQ, the gate of the IQ injectors XQ | about 1.08 V |
| VCL | NMOS diode XCLD at Io on GR, GR = VR - VSG of a one-finger replica at Io | about 1.32 V |

VR sits 0.31 V to 0.42 V below VDD over the corners, because the loop's shared sources rise above VR by n*UT*ln(X/W) when a state is small, and the feed needs its own saturation voltage above that.

## Floor clamps

At power-up the capacitor nodes start at 0 V, where every state is at its largest. XK1 and XK2 are NMOS followers on each node from VDD, biased by VCL so that they start to conduct when a state exceeds about 16 Io. In normal operation each leaks a few pA into its node. Start-up transients of the core alone, from VDD = 0 with a 100 us ramp and ideal branch currents, at tt 27 C and at ss and ff at 0 C and 70 C, all settle to W1 between 2.06 nA and 2.11 nA within 12 ms, with less than 15 pA of ripple left. These runs used scratch decks outside the repository on the netlist of this commit. No bench or row covers start-up yet.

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
- C of each capacitor node as Im(Y)/w0 at f0, with the other three nodes held, from a small-signal run at the operating point. This counts the MIM capacitor, every gate on the node and the reactive part of the lagging self terms. No wiring estimate is added, because the schematic has no wiring; the extracted value will take its place once the core is drawn. Io = 2*pi*f0*n*C*UT with C the geometric mean of the two nodes, iterated twice because the devices depend on Io.
- W/L of the translinear devices from the weak-inversion density limit (the same limit and rule as the splitter) at twice the top of the Io range, in whole 5 um fingers.
- Pelgrom's sigma of a state device, compared with 20 instances drawn with the kit's mismatch.
- The pole table of every loop node at its quiescent current, the excess phase of each integrator at f0, and the predicted Q.
- The headroom of every device group at the largest state current, and an area estimate.

## Results of the sizing run

These figures come from `make all` of the commit that adds this note (build/f2k/sizing.md holds the run's own numbers).

| Quantity | Value |
|---|---|
| Io, IQ | 1.817 nA, 0.363 nA |
| translinear PMOS | 80/0.5 um, 16 fingers |
| effective C of G1, G2 at f0 | 4.14 pF, 4.21 pF |
| excess phase of integrators 1 and 2 | 0.59 deg, 0.56 deg |
| predicted Q | 5.56 |
| sigma(dI/I) of a state device | 2.70% by Pelgrom, 2.13% from 20 instances with the kit's mismatch |
| area estimate of the core | 14,200 um^2 |
| core input voltage | 0.80 V at tt, 0.72 V at ss and 70 C, 0.83 V at ff and 0 C |

The effective C is below the 4 pF of the MIM capacitors plus about 0.5 pF of gates, because the lag of the self terms acts as a negative capacitance at f0.

Every multi-finger device is netlisted with mult equal to m. The kit draws a device's mismatch from w*l*mult and ignores m, so with m alone the 16 fingers of a translinear device shared one finger's mismatch, and the same 20 instances gave 8.5%.

### Pole table

Each loop node's pole is I/(n*UT*C) at its quiescent current, with C the sum of the gate, source or drain and junction capacitances of the operating point in the sizing run. Path a carries W1 to the draw from G2 (integrator 2), path d carries the other half's W2 to the draw from G1 (integrator 1), and the self paths carry a node's own state through its follower. Every node is above the plan's 40*w0.

| Node | What | Path | Current (nA) | C (fF) | Pole / w0 |
|---|---|---|---|---|---|
| sa | shared source of division A | self 1 | 1.19 | 22.2 | 124 |
| sb | shared source of division B | self 1 | 3.35 | 51.8 | 150 |
| sc | shared source of division C | self 2 | 3.97 | 54.3 | 170 |
| za | cascode source, result of A | input | 0.56 | 2.3 | 559 |
| zb | cascode source, result of B | d | 1.53 | 3.0 | 1190 |
| zc | cascode source, result of C | a | 2.16 | 3.3 | 1530 |
| r1 | result mirror of G1, upper diode | d | 1.04 | 9.3 | 259 |
| rb1 | result mirror of G1, lower diode | d | 1.04 | 13.4 | 181 |
| r2 | result mirror of G2, upper diode | a | 1.08 | 9.4 | 267 |
| rb2 | result mirror of G2, lower diode | a | 1.08 | 13.4 | 186 |

The excess phase at f0 is the sum of atan(f0/fp) over each path's nodes, 0.56 deg for integrator 2 and 0.59 deg for integrator 1. With the 0.34 deg lag of the self term of integrator 2 (node sc), the predicted Q is 1/(1/5 - 1.2*(1 - cos 0.34 deg) - (0.56 + 0.59) deg) = 5.56.

### Headroom table

Least VDS - VDSAT in mV of each device group at the largest state current (IIN at plus and minus twice the top Io), with the least device named where the plan's 150 mV is not met. These figures are copied from build/f2k/core_f2k.json of the sizing run of this commit.

| Corner | Temperature | VDD | IIN | Feed | Translinear | Cascode | Sink | Result mirror | Copy |
|---|---|---|---|---|---|---|---|---|---|
| ff | 0 C | 1.8 V | +5.09 nA | 264 | 133 (XC1) | 278 | 336 | 305 | 508 |
| ff | 0 C | 1.8 V | -5.09 nA | 250 | 131 (XB2) | 170 | 276 | 348 | 508 |
| ss | 0 C | 1.8 V | +5.09 nA | 216 | 101 (XC1) | 267 | 297 | 349 | 550 |
| ss | 0 C | 1.8 V | -5.09 nA | 202 | 97 (XB2) | 180 | 315 | 372 | 550 |
| ss | 0 C | 1.62 V | +5.09 nA | 215 | 101 (XC1) | 89 (XBC2) | 119 (XAS) | 196 | 370 |
| ss | 0 C | 1.62 V | -5.09 nA | 202 | 95 (XB2) | 5 (XAC3) | 168 | 194 | 370 |
| ff | 70 C | 1.62 V | +5.09 nA | 319 | 146 (XC1) | 40 (XBC1) | 297 | 197 | 252 |
| ff | 70 C | 1.62 V | -5.09 nA | 301 | 130 (XA2) | -41 (XAC2) | 160 | 249 | 252 |

## Results of the benches

The sign-off run of the commit that adds this section (`signoff run signoff/biquad.toml` on this machine, 17 minutes in all) held the schematic of core_f2k, driven by the extracted splitter, to its rows. The core has no layout yet, so each row is pending on the extracted netlist.

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| untrimmed f0 | 1935.9 Hz (-3.2%) | 1547.3 Hz (-22.6%) | 2331.5 Hz (+16.6%) | within 5% at tt, met |
| Q from the BP peak, Io/IQ = 5 | 5.63 (+1.3% on the predicted 5.56) | 5.57 | 5.59 | within 10% at tt, met |
| Q at Io/IQ = 1 | 1.08 | 1.11 | 1.06 | printed |
| LP off its final value 20 periods after a 0.1 Io step | 0.0011% | 0.0075% | 0.0004% | at most 2%, met |
| last over first ringing peak | 0.018 | 0.016 | 0.013 | below 1, met |
| Io that puts f0 on 2 kHz, over the sized Io | 1.033 | 1.295 | 0.854 | 0.76 to 1.35, met |
| IQ that then puts the BP peak on its Q = 5 value, over the sized IQ | 1.151 | 1.458 | 0.926 | printed |
| supply current of core and splitter with IO, IQ and I_BIAS, Q = 1 | 0.065 uA | 0.065 uA | 0.064 uA | printed |

The untrimmed f0 moves by -23% and +17% at the extreme corners, mostly through the capacitor corners (+11% and -11%) and UT. The Io that recovers 2 kHz stays inside the plan's Io DAC range of 0.76 to 1.35. The IQ needed at ss_hot is 1.46 times the sized value, so the IQ DAC's range must reach that far; its design is not done yet.

One run of each bench with `signoff sim` takes 3 s (supply), 8 s (ac), 9 s (step) and 10 s (trim) on this machine.

## THD at f0

The bench `thd_f2k` holds the specification's THD row and the row core_f2k_thd on the schematic of the core, fed by the splitter. One ngspice run does the following at each corner:

- IQ is set equal to Io (Q = 1), and the secant search of the trim bench moves Io until the LP phase crosses -90 deg within 0.1% of 2 kHz, with IQ following Io at every step. It ends after three .ac runs.
- A sine at 2 kHz with a zero-to-peak of m*Io, for the Io found, is applied at IIN from rest, for m = 1, 2, 4 and 8 in turn. Each .tran runs 6 periods with a largest step of T/200, which leaves 22 points in a period of the 9th harmonic. A Monte Carlo sample (the kit's MC_MM_SWITCH = 1) runs m = 1 alone, because no row takes the larger inputs over samples.
- The post script takes harmonics 1 to 9 of LP and of BP over the last two whole periods, counted from the start of the sine, and prints their THD. It also prints the LP gain at f0 and the drift, the largest change of LP from the fifth period to the sixth in % of its fundamental.

Six periods are enough because the Q = 1 poles decay by exp(-pi) a period, so four periods leave exp(-4*pi) = 3.5e-6 of the start-up, and the splitter comes within 5% of a small step a tenth of a period after it (its settling row). A 30-period run at tt gave the same THD to four digits from the third period on, and a drift of 0.001% or less after six periods at m = 1, 2 and 4. The post leaves a THD out when LP still drifts by more than 0.2% of its fundamental, a tenth of the row's limit, or when the LP gain at f0 and m = 1 lies outside 0.5 to 4. A core that has collapsed to a few pA, as it did with the first clamp bias, therefore cannot pass with a small THD.

The harmonics are read from a DFT at exact multiples of f0, after a cubic spline onto 1024 points a period. On a behavioural test deck the THD agrees with ngspice's own fourier command on the same run within 0.5%, and the whole bench with the behavioural splitter and biquad agrees with the hand THD of a known copy error within 2%.

One run of `signoff sim signoff/biquad.toml thd_f2k --corner C --schematic` at each corner gave:

| Corner | Io found over the sized Io | LP gain at f0 | THD of LP | THD of BP | Run time |
|---|---|---|---|---|---|
| tt | 1.109 | 1.052 | 0.37% | 0.81% | 28 s |
| ss_hot | 1.409 | 1.066 | 0.50% | 1.04% | 31 s |
| ff_cold | 0.907 | 1.037 | 0.30% | 0.67% | 29 s |

The third harmonic dominates (0.36% at tt against 0.09% for the second). With the extracted splitter, as in the sign-off run, the THD of LP is 0.49% at tt (second harmonic 0.26%), 0.69% at ss_hot and 0.37% at ff_cold, and a run takes 41 s to 49 s. A Monte Carlo sample takes 17 s to 26 s. The rows stay pending on the extracted netlist until the core is laid out.

The Io found at Q = 1 is 7% above the one that the trim bench finds at Q = 5 (1.109 against 1.033 times the sized Io at tt). With the extracted splitter at tt and the sized Io, the LP phase crosses -90 deg at 1806 Hz with IQ = Io and at 1936 Hz with IQ = Io/5 (the sign-off run above), so f0 moves with IQ. We have not traced the cause. The trim must therefore set Io at the Q in use.

Over 20 Monte Carlo samples at tt the THD spreads from 0.41% to 2.53% with the extracted splitter, and the mismatch between the core's two halves causes most of it. The runs and the decision about the splitter's matching are in the splitter note, section Matching and THD.

## Larger inputs

The same runs print the THD of LP at m = 2, 4 and 8:

| Corner | m = 2 | m = 4 | m = 8 |
|---|---|---|---|
| tt | 0.79% | 1.58% | not settled, drift 19.6% |
| ss_hot | 0.89% | not settled, drift 26% | not settled, drift 3.2% |
| ff_cold | 0.73% | 1.63% | not settled, drift 32% |

At m = 2 and 4 the output settles as fast as at m = 1 at tt and ff_cold, with a drift of 0.001% or less. At m = 8 it does not settle on the schematic at any corner, nor at m = 4 at ss_hot. In a 30-period run at tt the drift stays between 3% and 30% of the fundamental throughout, and LP carries broadband content from 70 kHz to 130 kHz. That waveform also depends on the time step: at T/1000 the LP fundamental is 9.5 nA against 11.8 nA at T/200, and LP gains a DC offset of 9 nA. A THD taken there is no measurement, so the post leaves thd_pct_m8 out and the stretch row core_f2k_thd_m8 stands as not measured. This failing case is listed under kabis:proof:f2k in signoff/pending. With the extracted splitter the output settles at m = 4 at every corner (1.70% at ss_hot) and at m = 8 at ff_cold (3.21%), drifts by 0.22% at m = 8 at tt, just over the post's limit, and does not settle at m = 8 at ss_hot (drift 11.8%).

The splitter alone on the schematic, with its outputs held at 0.80 V and a sine at IIN, follows 4 Io within 3%. At 6 Io its output spikes to about 90 nA, and at 8 Io to about 10 uA, once a period shortly after IIN turns negative, with the same size at T/200 and T/1000. These were scratch runs outside the repository, and we have not traced the cause. In the filter run at m = 8 the simulator's shortest steps fall at the same phase, so the filter's failure to settle most likely starts with this spike.

## Headroom

The plan asks for 150 mV of margin on every path at the largest state current. The sizing run gives the least VDS - VDSAT of each group and names its least device (Headroom table above, and build/f2k/sizing.md of each run).

- At 1.8 V only the loop devices fall short, with 97 mV to 133 mV at ss and 0 C and at ff and 0 C. Their drains are set by the cascode gate VC, which is a fixed drop below VR, while their shared source moves by n*UT*ln(X/W) with the signal.
- At 1.62 V the cascodes of divisions A and B fall to 5 mV at ss and 0 C and to -41 mV at ff and 70 C, where they leave saturation. At ss and 0 C the result-side cascode's drain is the NMOS mirror's two-VGS input, which is referenced to VSS, while its source follows VR and VDD. At ff and 70 C the forced side of division A is short when IU is small.

The result mirrors were widened and division A given a standing current to recover what they could (see Divisions). What is still short stands on a pending row.

## Input node voltage

The splitter's copies drive the core's input diodes, at 0.80 V at tt, 0.72 V at ss and 70 C, and 0.83 V at ff and 0 C in the sizing run. The splitter benches now hold IUO and ILO at the tt value, taken from the core's sizing. On the schematic the splitter's law error at tt is 15.4% there, against 11.3% at 0.9 V, and 18.7% at ss and 70 C at that corner's own 0.72 V, under the 20% row.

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

The row stays unmet. The 7.5 deg that remain are more than twice the 2.9 deg of one pole at 20*f0, and the splitter alone takes 2.6 deg of them. The next steps in the core are the Miller current of division A's follower and the input mirror.

### Input mirror

A larger input mirror (XIUB, XILB and XAS2) would match better, but its pole falls as its area grows, because gm is I/(n*UT) in weak inversion at any size. We swept its size on the core with XNA (scratch decks, tt). The pole is gm/C of the diode node iub from the operating point, and the lag is that of IU to the drain of XAS with ideal branch currents. Sigma is Pelgrom's (A_VT 3.36 mV*um) for the ratio of the two devices.

| W/L (um) | Gate area | Sigma of the ratio | C of iub | Pole of iub | Lag at 2 kHz | Fitted input_pole_khz |
|---|---|---|---|---|---|---|
| 1/4 (now) | 4 um^2 | 6.0% | 27 fF | 96 kHz | 1.4 deg | 11.1 |
| 2/4 | 8 um^2 | 4.3% | 50 fF | 52 kHz | 2.3 deg | 10.2 |
| 1/8 | 8 um^2 | 4.1% | 55 fF | 46 kHz | 2.5 deg | 9.8 |
| 2/8 | 16 um^2 | 3.0% | 105 fF | 25 kHz | 4.5 deg | 8.4 |
| 4/8 | 32 um^2 | 2.2% | 197 fF | 13 kHz | 7.9 deg | 6.5 |
| 4/16 | 64 um^2 | 1.5% | 419 fF | 6.2 kHz | 16.3 deg | 4.1 |

The mirror's own pole stays above 20*f0 only up to about twice the present area. A larger mirror needs a larger current in its diode node, for example a helper follower that drives the gates from its own bias, and not a larger device alone.

## Findings while building

- A first version without cascodes on the loop drains had divisions 8% to 15% high, and a DC Jacobian of the four nodes gave Q = 4.1 to 4.6 against 5.
- The Cgs coupling above raised the BP peak from 5.6 to 9.1 before the neutralisers.
- The followers oscillated near 75 kHz until the 37 fF capacitors were added. A 107 fF capacitor also stabilises them, but its lag raised the BP peak to 7.0.
- The sign of Q's error from the self-term lag is upward: the self term of integrator 2 is 1.2 Io and the injected copy 1.0 Io, so a small lag of the self term removes damping at second order.
- The first clamp bias took its current from the IQ mirror and let it flow into the replica's node. At IQ = Io the replica then carried almost nothing, the clamp threshold rose into the signal range and every state collapsed to about 10 pA. The clamp diode now takes Io from its own PMOS mirror, and the replica's node sinks 2 Io.

# Geometric-mean splitter

The splitter turns the bipolar input current IIN into two positive branch currents with IU - IL = IIN and IU*IL = I_BIAS^2, and hands copies of them to the two class-A halves of the biquad. This note covers `splitter_f2k`, the splitter of the 2 kHz channel.

## Circuit

The translinear loop is an alternating loop of four pfet_01v8 devices, each in its own n-well tied to its source, so VBS = 0 everywhere:

    VSG(A) + VSG(B) = VSG(U) + VSG(L)

| Device | Drain | Gate | Source and well | Current | W/L (um) |
|---|---|---|---|---|---|
| XA | da | vb | s1 | I_BIAS | 168/0.5 |
| XB | db | IIN | s2 | 4*I_BIAS | 42/0.5 |
| XU | du | vb | s2 | IU | 42/0.5 |
| XL | IIN | IIN | s1 | IL (diode) | 42/0.5 |
| XUC | IUO | vb | s2 | copy of IU | 42/0.5 |
| XLC | ILO | IIN | s1 | copy of IL | 42/0.5 |

XA and XB each sit in a flipped voltage follower with a feed PMOS (XF1, XF2) from VDD, so s1 and s2 supply any current while A and B carry exactly what their cascoded NMOS sinks draw. B runs at four times I_BIAS and A at I_BIAS with four times the width, so (IA/WA)*(IB/WB) equals (I_BIAS/W)^2 and the law is unchanged. The faster follower on s2 does not keep the loop damped when IIN is large and positive, where IL and the conductance of the diode L are small. There the extracted splitter, driven by an ideal source with no capacitance on IIN, peaks by 6.3 dB near 50 kHz, against 2.6 dB at IIN = 0 and 1.1 dB at IIN = -top Io (see Results).

XU's current is mirrored into the input node by a cascoded NMOS mirror (XN1, XN1C, XN2, XN2C), where KCL gives IL + IIN = IU. The difference is therefore set by KCL and not by the loop devices, so a mis-sized loop device only scales IU*IL. The loop gate vb comes from a long, narrow diode XR, which places s1 about 0.2 V below VDD. Every path from VDD to VSS holds one translinear VSG and at most two saturated devices.

The output copies XUC and XLC sit outside the loop. A gain error e between the two copy paths (UC against U, LC against L, and the NMOS mirror) leaks e*(IU + IL)/2 into the differential output, and IU + IL = sqrt(IIN^2 + 4*I_BIAS^2) is even in IIN, so the copies are placed in common centroid with their loop devices.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| IIN | input | signal current into the block, zero mean, peak up to the top Io, from a current source with little capacitance. The figures are measured with an ideal source and no capacitance on IIN. |
| IBIAS | input | I_BIAS, sunk by the block |
| IUO, ILO | output | copies of IU and IL, sourced into nodes held by the next stage |

The benches hold IUO and ILO at the voltage of the core's input diodes at tt, from the core's sizing (0.77 V in the sizing run of the commit that last changed this line), so the splitter is judged at the voltage that it drives.

## Sizing

`kabis netlist --channel f2k` computes the sizes and writes `build/f2k/splitter_f2k_sizing.md`.

| Quantity | Value | Source |
|---|---|---|
| n of the state PMOS at Io | 1.337 | .dc sweep of pfet_01v8 100/1, tt |
| C with node parasitics | 4.20 pF | 4 pF plus 0.2 pF of n-well and wiring, until the biquad is drawn |
| Io | 1.825 nA | 2*pi*f0*n*C*UT |
| top of the Io trim range | 2.556 nA | 1.40 * Io |
| I_BIAS | 0.639 nA | 0.25 * top Io, 0.35 * Io |
| largest branch current | 2.706 nA | at IIN equal to the top Io |
| weak-inversion density limit | 32.3 pA/sq | gm*n0*UT/ID >= 0.9 on pfet 10/0.5 at VSD = 0.3 V, least over tt at 27 C and ss and ff at 0 C |
| loop and copy PMOS | 42/0.5 | largest current over the density limit, W rounded up to 2 um |
| NMOS mirror, bias, sinks of B | 2/1, 1/4, 4 x 1/4 | |

The weak-inversion check uses the deep weak-inversion slope n0 (the least n between 0.03 and 1 pA per square, after the current at VSG = 0 is taken off), not the slope at the operating point. The operating-point n is kept for Io. The limit is lowest at 0 C and at low drain voltage, so it is read at 0.3 V, the least source-drain voltage in the loop (A, held by its follower), and the loop devices are sized there.

Every device is netlisted as the fingers that are drawn (10 fingers of 4.2/0.5 um for a 42/0.5 device, 4 fingers of 1/4 um for a sink of B). The kit's models are binned by width, and a schematic with one 160 um device gave a law error of 45% where the drawn fingers give 11%. Each device also carries mult equal to m, as in the core, because the kit draws a device's mismatch from w*l*mult and ignores m. The sign-off's LVS takes the sizes from m alone and matches the layout with mult in the schematic (`signoff run signoff/biquad.toml --only drc,lvs,pex -j 2`, where the 21 devices match after the fingers are merged).

I_BIAS is a quarter of the top of the Io range. That is 0.35*Io at tt, 0.28*Io at ss_hot (where the trim raises Io by about 1.27) and 0.43*Io at ff_cold. It sits at the top of the plan's 0.1 to 0.25 window measured against the largest Io, because the loop poles scale with I_BIAS. By hand, a copy error of e = 2 (one copy PMOS at 3x W) at m = 1 and Q = 1 gives a THD at the lowpass output of 3.6% at I_BIAS = 0.35*Io, 4.0% at 0.28*Io and 3.2% at 0.43*Io, all above the 2% row. This is the output IIN + e*(IIN + sqrt(IIN^2 + 4*I_BIAS^2))/2 passed through the Q = 1 lowpass at f0, where the second harmonic is attenuated by 0.277. The THD bench sets Io at Q = 1, where it comes out higher than at Q = 5 (I_BIAS is then 0.32, 0.25 and 0.39 of it on the schematic), and there the same hand calculation gives 3.8%, 4.2% and 3.4%.

## Rows and their limits

The limits of the first five rows were set from the plan's budgets before the layout was drawn. The settling row was added after the review of the plan changes.

| Row | Limit | Derivation |
|---|---|---|
| nonlinearity | at most 2.0% of the top Io | The splitter takes at most a quarter of the 2% THD row, so 0.5% at the lowpass output at m = 1 and Q = 1. The lowpass attenuates the second harmonic by 0.277 and the fourth by 0.066, so e may reach 12% at I_BIAS = 0.25*Io. That e gives a worst deviation from the least-squares line of 2.2% of Io, which is rounded down to 2.0%. |
| nonlinearity, 20 Monte Carlo samples at tt | at most 2.0% in every sample | the same budget, since the copies must match |
| law error | at most 20% | A law error scales the smallest branch current, which sets the slowest loop pole, and the largest one, which sets the weak-inversion margin. |
| lowest supply | at most 1.47 V | 150 mV below the bottom of the supply range |
| bandwidth | at least 80 kHz | 40 * f0, the plan's pole budget |
| settling | at most 5% of a 0.2 nA step, 50 us after it, at IIN = -top Io, 0 and +top Io | 50 us is a tenth of a period at f0, so the loop's own mode has died out well before the next cycle of a signal at f0. 5% at 50 us asks for a damping of about 0.3 in a mode near 30 kHz. |
| peaking | at most 1 dB, stretch, the largest of three .ac runs at IIN = -top Io, 0 and +top Io | printed only |

The sweeps run over |IIN| up to the top of the Io range (2.55 nA), so every corner's trimmed Io is covered, and nonlinearity is given in % of that current. The supply search steps VDD down from 1.8 V to 1.4 V in 10 mV with 101 input points a step, and reports 1.4 V when every step passes. The deck records the supply it starts from, and the post script fails unless every 10 mV step from there down to 1.4 V is present exactly once.

Under the sign-off's simulator settings (ngbehavior=hsa), ngspice solves every .dc point as a new operating point from the junction guesses, not from the point before, and each of those needs gmin stepping on the extracted netlist. The 4,141 points of the search then took about 810 s a corner. Swapping the two sweeps or alternating their direction does not help, because no point starts from its neighbour. In ngspice runs of the sign-off's deck and .spiceinit at three input currents, 117 of 123 points still needed gmin stepping with VDD as the inner sweep, and so did every point of a VDD sweep in 10 uV steps. A coarse pass at the two end currents gives the law error of every step from 82 points, but the nonlinearity needs the full input sweep at every step above the first law failure. The law error meets its limit down to 1.4 V at every corner, so such a pass would save nothing here.

When the circuit holds an event-driven (XSPICE) instance, ngspice instead starts each .dc point from the one before and falls back to a full operating point only if that fails. The deck therefore carries an idle digital inverter. Only the first point at each new VDD can then need gmin stepping (38 of the 41 at tt, all 41 at ss_hot), and the search still simulates all 4,141 points. The two ss_hot runs below are `signoff sim signoff/biquad.toml splitter_f2k_supply --corner ss_hot -j 1` on the extracted netlist on this machine, with the deck before and after the commit that adds this paragraph. The first run's figures come from the post script before that commit, applied to that run's data.

| Deck | lowest supply | worst nonlinearity over the steps | worst law error over the steps | Run time |
|---|---|---|---|---|
| every point a new operating point | 1.40 V | 0.948% at 1.40 V | 13.3% | 818 s |
| with the event-driven instance | 1.40 V | 0.948% at 1.40 V | 13.3% | 16 s |

The output currents of the two runs differ by at most 2.2e-6 of their value (6.4e-6 at tt), well inside reltol = 1e-4. At tt, `signoff sim signoff/biquad.toml splitter_f2k_dc splitter_f2k_supply --corner tt --samples 0 -j 1` ran the supply search in 14 s of simulation against 30 s for the dc bench, whose 101 points each still need gmin stepping.

## Results

Extracted figures are from `signoff run signoff/biquad.toml` on this machine, the run of the commit that last changed this table, with IUO and ILO at 0.77 V; the CI log holds the run that gates.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| law error | 17.0% | 17.3% | 18.1% | 20% |
| nonlinearity | 0.19% | 0.52% | 0.05% | 2.0% |
| lowest supply | 1.40 V or lower | 1.40 V or lower | 1.40 V or lower | 1.47 V |
| bandwidth | 47.5 kHz | 42.8 kHz | 50.9 kHz | 80 kHz, unmet, out of reach |
| settling | 3.1% | 3.4% | 3.1% | 5% |
| peaking, largest of IIN = -top Io, 0 and +top Io | 6.3 dB | 6.6 dB | 6.0 dB | 1 dB, stretch |
| nonlinearity over 20 samples at tt | 0.24% to 8.31%, 12 samples over 2% | | | 2.0%, unmet |

The bench gained its runs at IIN = -top Io and +top Io for the peaking figures; an earlier `signoff sim signoff/biquad.toml splitter_f2k_ac --corner tt,ss_hot,ff_cold` on the extracted netlist gave the details below. The largest peak is at IIN = +top Io in every corner, near 50 kHz (45 kHz at ss_hot). At IIN = 0 it is 2.6 dB near 12 kHz, and at IIN = -top Io 1.0 dB to 1.1 dB. The schematic gives 7.0 dB, 7.5 dB and 6.6 dB near 120 kHz at +top Io.

The block is 4,115 um^2 and carries 421 fF of extracted wiring capacitance. In the same sign-off run one run of each bench took 21 s (dc), 1.4 s (ac), 18 s (step) and 19 s (supply) of ngspice CPU on average over the three corners. The supply search took 620 s a corner before its rewrite as .dc sweeps (section Rows and their limits).

The Monte Carlo row is from the same run, on the extracted splitter. The extracted netlist has each finger as its own device, so the schematic's mult does not change it; a run with the outputs at 0.9 V gave 0.27% to 8.16% with the same 12 samples over 2%.

The Pelgrom estimate in the sizing report gives a copy error e with a sigma of 12.3%, and the nonlinearity is 0.188*|e| of the top Io, so the estimate predicts an rms nonlinearity of 2.3% over the samples. The 20 extracted samples give an rms of 3.8% (values 4.40, 8.31, 2.79, 3.73, 4.19, 3.91, 4.19, 0.65, 1.00, 2.06, 0.24, 3.92, 0.72, 5.07, 1.41, 0.69, 8.09, 2.17, 2.00 and 1.16%). The kit's mismatch model therefore gives about 1.6 times the current mismatch that the A_VT figures predict for these devices, and the Pelgrom figures in the sizing report are low by that factor. The schematic with mult gave an rms of 3.0% in a run of `signoff sim signoff/biquad.toml splitter_f2k_dc --corner tt --samples 20 --schematic` (1.3 times the estimate), with other draws for the same seeds. With 20 samples an rms is known to about 16%, so the two agree.

The fault `splitter_copy_3x` (IU copy at 3x W, e = 2) gives 36 to 37% nonlinearity in the same run, against 0.188*e = 37.7% of the top Io by hand, the factor for a sweep to the top Io with I_BIAS = 0.25 times it. On the filter's THD row the same copy (fault `splitter_copy_3x_thd`) gives 3.10% at tt, 3.63% at ss_hot and 2.60% at ff_cold with the extracted splitter, in `signoff run signoff/biquad.toml --only faults`. That is 14% to 24% under the hand figures of the Sizing section (3.8%, 4.2% and 3.4%), which take Q as exactly 1 and the law as exact, and well over the 2% limit.

## Crossings

The dc and step benches were run once on the extracted netlist at the crossings of the operating range with `signoff sim ... --at temp=T --at vdd=V` (outside CI). The splitter has no resistor or capacitor devices, so the res and cap corners change nothing in its netlist and the passives crossing is empty.

| Crossing | Process | Law error | Nonlinearity | Settling |
|---|---|---|---|---|
| slow and cold, 1.8 V | ss | 10.3% | 0.49% | 3.1% |
| slow and cold, 1.62 V | ss | 4.5% | 1.14% | 3.1% |
| fast and hot, 1.62 V | ff | 7.1% | 0.34% | 3.2% |
| slow and hot, 1.62 V | ss | 5.5% | 0.18% | 3.3% |
| fast and cold, 1.62 V | ff | 3.8% | 0.78% | 3.1% |
| typical, 1.62 V | tt | 3.9% | 0.56% | 3.1% |
| slow and cold, 1.98 V | ss | 17.8% | 0.18% | 3.0% |
| fast and hot, 1.98 V | ff | 22.4% (over 20%) | 1.48% | 3.2% |

Every crossing that the specification asks for (slow and cold at 1.8 V and 1.62 V, fast and hot at 1.62 V) meets the rows. The extra run at fast, hot and 1.98 V gives a law error of 22.4%, over the 20% of its row (which binds at 1.8 V). We did not trace the cause. The suspects are the source-drain voltages of U and of the copies, which grow with VDD while A's is held by its follower and the bench holds the outputs at 0.9 V. It stays listed in signoff/pending under the crossings row until those drain voltages are fixed by cascodes or by the next stage.

## Bandwidth against weak inversion and matching

The bandwidth row is out of reach under the plan, and the Monte Carlo row trades against it.

Each loop node has a pole near I/(n*UT*Cn). Weak inversion at the largest current at 0 C fixes W/L at about 84 for the loop devices, so their gate area is 84*L^2, and with I_BIAS fixed by the plan's window the input node's pole scales as 1/L^2. Five sizings were run to extraction, each recorded in doc/attempts and named in the bandwidth row of signoff/biquad.toml:

| Loop PMOS | Weak-inversion limit | Bandwidth, extracted | Other |
|---|---|---|---|
| 20/0.5 | 27 C | 59 to 68 kHz | A and B at I_BIAS, rings at large positive input |
| 14/0.35 | 27 C | 76 to 85 kHz | law error 19.2% at ss_hot |
| 40/0.5 | 0 C | 46 to 55 kHz | B at 4*I_BIAS |
| 32/0.35 | 0 C | 62 to 71 kHz | law error 22.5% at ss_hot |
| 42/0.5 | 0 C, read at VSD = 0.3 V | 43 to 51 kHz | the design |

Shorter channels break the law row through DIBL before the bandwidth row is met. A larger I_BIAS would help both rows, but above about 0.5*Io at the corner with the smallest Io the planted 3x copy no longer lifts the THD above 2% (2.2% at 0.7*Io by hand), so the fault that the requirements name could not be caught.

Matching needs the opposite. Every sample under 2% asks for a copy error sigma of about 4%. Pelgrom gives that at about 80/1 um for the PMOS pairs and 8/4 um for the NMOS mirror, and the kit's mismatch model asks for more (see Results). Schematic runs of an earlier version of the loop with such devices (PMOS 52/2, NMOS 8/4) kept 16 of 16 samples under 1.4%, with the bandwidth at 15 to 30 kHz. Those runs were made with ad-hoc decks outside the repository. The design keeps the bandwidth and the settling row and leaves the Monte Carlo row open. A fix needs a change of the plan, for example a trimmed copy ratio or a splitter that runs at a higher current than the biquad's branches.

## Matching and THD

We ran the THD bench of the filter (the biquad note, section THD at f0) over 20 Monte Carlo samples at tt with `signoff sim signoff/biquad.toml thd_f2k --corner tt --samples 20 -j 2`, on these netlists:

| Splitter | Core | THD of LP at m = 1 | Mean | Sigma | Samples over 2% |
|---|---|---|---|---|---|
| extracted | schematic | 0.41% to 2.53% | 1.16% | 0.59% | 2 |
| schematic (`--schematic`) | schematic | 0.51% to 3.65% | 1.34% | 0.74% | 3 |
| schematic, m without mult | schematic | 0.55% to 3.57% | 1.50% | 0.82% | 4 |
| extracted | schematic, no mismatch | 0.33% to 1.49% | 0.64% | 0.26% | 0 |
| extracted, no mismatch | schematic | 0.39% to 2.90% | 1.08% | 0.64% | 1 |

The first two rows are runs of the core of commit f4e2b58 with the splitter that carries mult. On the core with the mirrors sized for matching (the commit that adds the core's Matching table), the sign-off run gives 0.20% to 2.48% in the first row's setting, one sample over 2% (stretch row core_f2k_thd_mc). The other rows were not run again on that core. The nominal THD is 0.37% with both schematics and 0.49% with the extracted splitter. What the samples add is almost all second harmonic, so it comes from a mismatch between the two halves of the filter.

The kit draws a device's mismatch from w*l*mult and ignores m. The extracted splitter has each finger as its own device, and both schematics now repeat m as mult, so the first two rows draw the right mismatch and differ only in their draws and in the wiring. The first row is what the sign-off's row core_f2k_thd_mc runs, and it gives the same figures as before mult was added. The third row is the earlier schematic, whose devices had m alone and so took one finger's mismatch for all their fingers, a sigma about three times too large for the 10-finger loop and copy devices and six times for the 40-finger XA. The splitter's own Monte Carlo row shows the same artefact on the schematic. With `signoff sim signoff/biquad.toml splitter_f2k_dc --corner tt --samples 20 -j 2 --schematic`, the schematic with mult gives 0.08% to 7.00% (rms 2.97%, 10 samples over 2%), the earlier one 0.39% to 13.14% (rms 5.08%, 12 over) and the extracted netlist 0.25% to 8.27% (rms 3.76%, 12 over). The artefact is smaller there than on the loop devices alone, because by Pelgrom most of the copy error comes from the NMOS mirror, which has two fingers and so was overstated by only 1.4 times.

The runs of the first two rows took 252 s and 113 s on two cores. The third row and the last two rows were run earlier, with a first version of the deck that also ran m = 2, 4 and 8 in every sample. The last two were scratch runs outside the repository: the sample decks of the first row, with the kit's pfet_01v8 and nfet_01v8 copied under a new name with MC_MM_SWITCH set to 0 and used for the devices of one cell.

We decided to leave the splitter's matching as it is. Its own mismatch keeps every sample under 1.5%, while the core's halves alone reach 2.9%. Better splitter copies would cost the bandwidth and settling rows (see above) and would still leave the spread that the core's halves cause. The splitter's Monte Carlo row stays unmet on its pending row, and the matching between the core's halves is the term that must be budgeted next.

## Layout

The block is drawn by `kabis.layout.splitter` in four rows, each in a p+ guard ring on VSS, with a dummy at each end of every row.

| Row | Pattern | Devices |
|---|---|---|
| matched PMOS | D A U L B C E E C B L U A D | A, U, B, L, UC (C), LC (E), two units each, own n-wells |
| small PMOS | D F G R D | F1, F2, R |
| NMOS mirror | D C A E B B E A C D | N1, N2 and their cascodes, two units each |
| NMOS bias | D K A J I B L S R D | the bias devices and the sinks of A and B |

Routing uses met1 to met3. The six ports are labelled on met2 in the top cell. `python3 -m kabis.layout.check build/gds/splitter_f2k.gds` checks that every row sits in its own closed p+ ring and ends in a dummy at both sides, and the faults `guard_ring_removed` and `dummy_deleted` plant the two errors that it must catch.

# Block and trim

biquad_f2k is the 2 kHz channel as one cell: the splitter splitter_f2k, the core core_f2k and the two trim DACs dac_f2k_io and dac_f2k_iq, with the ports of the plan. IREFO and IREFQ are testbench sources in this release. `kabis dac` writes its netlist (build/f2k/biquad_f2k.spice) from templates/cells/biquad.sp.j2, together with the block's node voltages at tt with the middle codes (build/f2k/biquad_f2k_op.json), from which every operating point of the block's benches starts.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| IIN | input | signal current from a current source with little capacitance. The figures are measured with an ideal source and no capacitance on IIN. |
| IBIAS | input | I_BIAS of the splitter, sunk by the block |
| IREFO, IREFQ | input | reference currents of the Io and IQ DACs |
| DO4 to DO0, DQ4 to DQ0 | input | Io and IQ codes, static CMOS levels |
| LPU, LPL, BPU, BPL | output | state currents, sourced into nodes held at 0.9 V |

## Trim search

The bench trim_f2k finds the Io and IQ codes inside one ngspice run, so a Monte Carlo sample keeps its mismatch. The code bits are voltage sources that the search sets with `alter`. Each code pair is judged by one .ac run.

1. The middle codes (16, 16) are run from f0/100 to 100*f0 at 100 points a decade. This gives the untrimmed f0 and peak even far from the target.
2. The Io code is predicted with f0 as Io^0.99. The IQ code is predicted at that Io code with the peak as (Io/IQ)^1.6, the law of this core at tt (1.9 at ff_cold). The first core's (Io/IQ)^1.03 put the IQ code three codes off at ff_cold.
3. Every later pair is run from 0.85*f0 to 1.15*f0 at 41 points. f0 is the zero crossing of the real part of LP, which is the -90 deg crossing, and the peak is the largest point of BP.
4. The 3 by 3 check scores the eight neighbours of the best pair from the same two laws and simulates the best of them if it beats the best simulated pair, stepping on while the simulated score falls. It then simulates each of the four pairs one code away in Io or in IQ that the laws score within 1.5 times the best simulated score, and steps on while one of them is better. A pair is simulated once in a search.
5. The score of a pair is the larger of |f0/2 kHz - 1|/3% and |peak - 13.98 dB|/0.5 dB, plus a tenth of the smaller. A pair with no crossing scores 1000.

Each .ac run needs an operating point by true gmin stepping in the sign-off's HSPICE mode, about 1.5 s of CPU, which is why the check scores the neighbours before it simulates them (the changes to the plan, section Trim search of the block). At five of the first 40 ss_hot samples, Newton, gmin stepping and source stepping all failed at one code pair. The bench then takes the operating point from a 20 ms transient from rest, 20 times the slowest state's decay at Q = 5. On four of those samples the codes and figures agreed to five digits with scratch runs that converged with a 1e15 ohm shunt on every node (option rshunt) instead. The shunt alone was not kept, because it made the nominal ss_hot run and two other samples fail.

The post `python3 -m kabis.post trim` prints f0_error_pct, bp_peak_db, io_code, iq_code, untrimmed_f0_hz, untrimmed_f0_error_pct, trimmable (1 when both rows are inside their windows) and trim_runs. Its tests run the search on a behavioural stand-in for the block (tests/cases/trim/biquad_behavioural.spice) with a known f0 and Q, a case just outside and just inside each window on both sides, a sample whose laws are far from the search's so that it must step past the first neighbour, and a response with no -90 deg crossing, which must fail.

## kabis trim

`kabis trim --mc 40 --seed 11 --corners tt,ss,ff` runs the same deck for every corner and sample, behind the header that the sign-off writes for a Monte Carlo sample (the corner's model files, `.option seed=N` and MC_MM_SWITCH = 1), one ngspice process a run in its own folder under build/f2k/trim_runs/. Sample i uses seed SEED + i - 1, and the sign-off's sample k uses seed k, so `--seed 1` gives the sign-off's samples. It writes build/f2k/trim.csv and build/f2k/trim_summary.md when every run has ended, exits 3 and names the samples that could not be trimmed, and exits 2 with one line on bad input or a crashed run.

## Results

`signoff sim signoff/biquad.toml trim_f2k --corner tt,ss_hot,ff_cold --schematic --samples 40 -j 7 --out build/sim_trim6` on the schematics of the commit that adds this note gave:

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| codes (Io, IQ) | 13, 12 | 23, 21 | 6, 6 | |
| f0 error | +0.69% | +0.07% | +0.83% | within 3% |
| BP peak | 14.06 dB | 14.07 dB | 13.85 dB | 13.48 dB to 14.48 dB |
| untrimmed f0, middle codes | 2157.8 Hz (+7.9%) | 1726.8 Hz (-13.7%) | 2595.3 Hz (+29.8%) | printed |
| .ac runs of the search | 3 | 2 | 2 | |
| over 40 samples: f0 error | -1.13% to +1.16% | -0.98% to +1.05% | -1.48% to +1.55% | within 3% |
| over 40 samples: BP peak | 13.82 dB to 14.16 dB | 13.88 dB to 14.13 dB | 13.80 dB to 14.19 dB | 13.48 dB to 14.48 dB |
| over 40 samples: Io codes, IQ codes | 10 to 16, 6 to 20 | 19 to 27, 15 to 29 | 3 to 9, 0 to 13 | |
| samples that could not be trimmed | 0 | 0 | 0 | none |
| mean .ac runs, mean ngspice CPU of a sample | 3.0, 8.9 s | 3.0, 12.1 s | 3.3, 9.3 s | |

Every one of the 120 samples is trimmed. Five ss_hot samples took the transient operating point at one code pair. The ngspice CPU was measured with seven runs at once on an 8-core machine. At ff_cold the IQ code reaches 0 in one sample, so the IQ DAC's range has no room left at its bottom there (the trim DACs' note, section Sizing).

The supply bench supply_f2k holds the block at full-scale codes with IREFQ raised so that IQ equals Io (Q = 1). It gives 0.107 uA at tt and ff_cold and 0.108 uA at ss_hot, with the three reference currents, against 1.5 uA.

`kabis trim --mc 2 --seed 1 --corners tt,ss,ff` gave the same codes, f0 and peak as the sign-off's samples 1 and 2 at every corner, to the printed digits, and `kabis trim --mc 40 --seed 11 --corners tt,ss,ff` the same codes as the sign-off for all 90 samples of seeds 11 to 40. In that run a trim took 8.4 s of ngspice CPU on average.

## MSB fault

tests/faults/dac_msb_half.patch makes the Io DAC's MSB switch 8 units instead of 16. The top of the Io range then falls from 1.524 to 0.709*(27 + 15 + 8)/27 = 1.313 times the sized Io, and f0 within 3% reaches a need of 1.313/0.97^(1/0.99) = 1.354. By hand, 8 of the 40 ss_hot samples of the core's matching study need more (the plan expects about 10 at a sigma of 0.05), and no sample at tt or ff_cold. The fault must fail the own row f0_mc_f2k_ss_hot, which holds the f0 row over the 40 ss_hot samples alone.

## THD, stability and untrimmed response

Three more benches hold the block at its own codes (the changes to the plan, section Benches of the block at their own codes).

- thd_f2k holds the IQ DAC at code 31 and sets IREFQ at every Io code so that both DACs' nominal outputs are equal, Q = 1. One .ac run at the middle Io code predicts the code, and the search steps one code at a time while the f0 error falls. The sine runs (m = 1, 2, 4, 8 of the Io DAC's nominal output at the kept code, at 2 kHz) follow as on the core. The post fails when the kept code is not the simulated code with f0 nearest 2 kHz, or when its f0 lies outside 3%.
- step_f2k runs the trim bench's search at Q = 5 and then a step of 0.1 Io at IIN at the trimmed codes.
- ac_f2k runs the codes nearest the sized Io and IQ, (11, 4), at 0.998 and 1.004 of them, at Q = 5 and with IREFQ raised so that IQ = Io. The predicted Q of the sizing (6.45) is scaled by the codes' Io/IQ to 6.41.

`signoff sim signoff/biquad.toml ac_f2k step_f2k thd_f2k --corner tt,ss_hot,ff_cold --schematic -j 6` on the schematics of the commit that adds this section gave:

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| THD of LP at m = 1, Q = 1 | 0.29% | 0.36% | 0.25% | thd_f2k, at most 2% |
| Io code at Q = 1, f0 there | 15, 1991.9 Hz | 26, 1985.9 Hz | 8, 2022.0 Hz | within 3% |
| THD of LP at m = 2, m = 4 | 0.57%, 1.17% | 0.57%, not settled | 0.57%, 1.27% | printed |
| THD of LP at m = 1 over 20 samples | 0.25% to 2.10% | 0.34% to 2.08% | 0.22% to 1.90% | stretch, at most 2% |
| settling after the step, trimmed codes | 0.00029% | 0.00016% | 0.00013% | stability_f2k, at most 2% |
| ringing decay | 0.015 | 0.014 | 0.014 | decay_f2k, at most 1 |
| untrimmed f0 at (11, 4) | -3.85% | -23.2% | +15.8% | f0_untrimmed_f2k at tt, within 5% |
| untrimmed Q against 6.41 | -0.13% | -1.95% | +0.40% | q_untrimmed_f2k at tt, within 10% |
| Q at Q = 1 | 1.07 | 1.10 | 1.05 | printed |
| fitted input pole | 11.3 kHz | 9.8 kHz | 12.8 kHz | stretch, at least 40 kHz |

Capacitance on IIN slows the splitter and lowers f0 at Q = 1, which raises the Io code that the THD run needs and the THD. With a source of a bond pad's capacitance the THD row fails at ss_hot, where the Io DAC reaches its top code.

At m = 4 at ss_hot and at m = 8 at every corner the LP changes by 9.7% to 79% of its fundamental from one period to the next, so those THD figures are not measured. On the core fed by ideal sources the LP had settled at m = 4 at every corner and at m = 8 at tt. Over the Monte Carlo samples, the IQ path's mismatch puts Q at about 1 +/- 8%, and the THD spread comes from the mismatch between the core's halves (review B4). The sample at 2.10% is one of 20 at tt, where the stretch row reads its samples.

The fault splitter_copy_3x_thd (one splitter copy at 3x W) now fails thd_f2k on the block. In the sign-off run of the commit that moves the THD bench, it read 2.60% to 3.73% at the three corners, against 3.4% to 4.2% by hand (the note beside the fault in the sign-off configuration).

The core's own benches with ideal Io and IQ sources (core_ac, core_step) are still written by `kabis benches` for design work, and no sign-off row reads them. The core's THD bench is gone.

## Open

- The review findings T2 to T5 and U2 of the trim search are open (the design review, section Review of the trim search of the block).

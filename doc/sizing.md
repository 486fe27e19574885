# Sizing range study

`kabis size` is built for f0 from 1 kHz to 8 kHz, Q from 1 to 10 and C from 2 pF to 8 pF (the kabis size note, section Target and channel file). This note holds the study that tests the sizing over that range. `make sizing-study` (python3 -m kabis.sizing_study, outside CI) sizes every target of a grid by the steps of `kabis size` and measures each by one .ac run at tt on the schematic of its core, fed by ideal Io and IQ at their sized values and by the schematic splitter. The rules are checked as `kabis size` checks them, but the study measures a target that breaks a rule too, so that the table shows where the sizing lands even where `kabis size` refuses.

The grid holds the eight corners of the range, its middle (2.8 kHz, Q = 3.2, 4 pF, with f0 and Q at their geometric middles), the centres of its six faces, the two channels of the specification (f2k and f6k at Q = 5 and 4 pF), and 8 kHz at Q = 5 and 2 pF, where the devices are smallest and the currents largest over C. That last target also gets a Monte Carlo run of 10 samples of the core's trim search at tt (seeds 1 to 10, the sign-off's own header), whose spread of the Io and IQ that trim f0 and the peak is held against the matching budget (sigma of ln(io_ratio) at most 0.05 and of ln(iq_ratio) at most 0.06).

Inside the range the sizing must land:

| Figure | Limit |
|---|---|
| untrimmed f0 against the target | within 5 % |
| Q from the BP peak against the predicted Q | within 10 % |
| target Q against the Q that the IQ DAC reaches from the predicted Q | inside q_predicted/range_high to q_predicted/range_low |
| sigma of ln(io_ratio) and ln(iq_ratio), Monte Carlo targets only | at most 0.05 and 0.06 |

A target that misses stays in the table as a listed case, with the figure that missed.

## Results

The table below was written by the study's first run. Where a target's sizing stopped before its rules (study01, study03 and study05 to study08), no rule was checked, and its column of broken rules reads none; the generator now writes "not checked" there and gives the paths of failed runs from the project's root. The area is the core's estimate alone.

Seven of the 18 targets landed every figure, f2k and f6k among them, and all seven break the headroom rule, so `kabis size` refuses every target of the grid today. The misses mark where the range must shrink or the sizing be mended: at 1 kHz and 2 pF and at 8 kHz and Q = 1 an operating point of the sizing's own runs does not converge, at 8 kHz and Q = 10 the loops' pole pair lies in the right half plane, at Q = 1 the untrimmed f0 runs 6 % to 9 % low (the input path's lag moves the -90 deg crossing most at low Q) and the corner search of the DAC prediction does not settle the peak, at 8 kHz and Q = 3.2 or 5 that search does not settle f0 at ss_hot, and at 2.8 kHz and Q = 10 the predicted Q of 26 needs more reach than the IQ DAC has. At 8 kHz and 2 pF the Monte Carlo spread of the Io that trims f0 is 0.056 against the budget of 0.05.

<!-- sizing study table: begin -->
Written by `make sizing-study` (python3 -m kabis.sizing_study) on commit b7df6c0, 2026-12-21. Each target was sized by the steps of `kabis size` and measured by .ac at tt on the schematic of its core, fed by ideal Io and IQ at the sized values and by the schematic splitter.

| Target | f0 | Q | C | Sizing (s) | Untrimmed f0 (%) | Q measured | Q predicted | Q measured over predicted (%) | Input pole (kHz) | Area of the core (um^2) | Broken rules | Misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| study01 | 1 kHz | 1 | 2 pF | 349 | not measured | not measured | not measured | not measured | not measured | not measured | none | untrimmed f0 not measured; no positive predicted Q; IQ DAC reach not known; headroom_ff_0_1.8_+: the operating point did not converge |
| study02 | 1 kHz | 1 | 8 pF | 336 | -5.7 | 1.03 | 0.97 | 5.9 | 10.9 | 25296 | headroom, matching | untrimmed f0 -5.7 %; IQ DAC reach not known; DACs not sized: core_study02 at ss_hot: peak search ends at 3.35608 dB after 5 runs, not within 0.01 dB of 3.33387 dB |
| study03 | 1 kHz | 10 | 2 pF | 330 | not measured | not measured | not measured | not measured | not measured | not measured | none | untrimmed f0 not measured; no positive predicted Q; IQ DAC reach not known; /work/main/build/study03/sizing_runs/core/sensitivity/alone_xu.xr1c/sensitivity.sp: Error: The operating point could not be simulated successfully. |
| study04 | 1 kHz | 10 | 8 pF | 342 | -2.3 | 12.16 | 12.14 | 0.1 | 11.3 | 25296 | headroom, matching | none |
| study05 | 8 kHz | 1 | 2 pF | 753 | not measured | not measured | not measured | not measured | not measured | not measured | none | untrimmed f0 not measured; no positive predicted Q; IQ DAC reach not known; headroom_ss_0_1.62_-: the operating point did not converge |
| study06 | 8 kHz | 1 | 8 pF | 605 | not measured | not measured | not measured | not measured | not measured | not measured | none | untrimmed f0 not measured; no positive predicted Q; IQ DAC reach not known; core_study06: Io still moved by -7.57 % after 8 admittance runs, more than 0.1 % |
| study07 | 8 kHz | 10 | 2 pF | 123 | not measured | not measured | not measured | not measured | not measured | not measured | none | untrimmed f0 not measured; no positive predicted Q; IQ DAC reach not known; the pole pair at 7344 Hz lies in the right half plane |
| study08 | 8 kHz | 10 | 8 pF | 95 | not measured | not measured | not measured | not measured | not measured | not measured | none | untrimmed f0 not measured; no positive predicted Q; IQ DAC reach not known; the pole pair at 7168 Hz lies in the right half plane |
| study09 | 2.8 kHz | 3.2 | 4 pF | 382 | -2.6 | 3.75 | 3.75 | 0.1 | 13.8 | 29279 | headroom, matching | none |
| study10 | 2 kHz | 5 | 4 pF | 349 | -4.0 | 6.48 | 6.45 | 0.5 | 11.3 | 23159 | headroom, matching | none |
| study11 | 6 kHz | 5 | 4 pF | 576 | -1.9 | 8.27 | 8.65 | -4.3 | 21.2 | 42740 | area, headroom | none |
| study12 | 1 kHz | 3.2 | 4 pF | 398 | -3.4 | 3.48 | 3.42 | 1.6 | 8.1 | 17039 | headroom, matching | none |
| study13 | 8 kHz | 3.2 | 4 pF | 731 | -2.1 | 7.41 | 7.87 | -5.8 | 21.2 | 56815 | headroom | IQ DAC reach not known; DACs not sized: core_study13 at ss_hot: f0 search ends at 54811.9 Hz after 5 runs, not within 0.1 % of 8000 Hz |
| study14 | 2.8 kHz | 1 | 4 pF | 354 | -8.5 | 1.04 | 1.00 | 4.5 | 12.5 | 29279 | headroom, matching | untrimmed f0 -8.5 %; IQ DAC reach not known; DACs not sized: core_study14 at ss_hot: peak search ends at 3.35087 dB after 5 runs, not within 0.01 dB of 3.33387 dB |
| study15 | 2.8 kHz | 10 | 4 pF | 338 | -0.5 | 25.72 | 26.01 | -1.1 | 14.1 | 29279 | headroom, matching, predicted Q | target Q outside the IQ DAC's reach 10.80 to 24.75 |
| study16 | 2.8 kHz | 3.2 | 2 pF | 413 | -3.3 | 4.30 | 4.19 | 2.6 | 9.2 | 18881 | headroom, input pole, matching | none |
| study17 | 2.8 kHz | 3.2 | 8 pF | 327 | -2.1 | 3.40 | 3.49 | -2.7 | 19.2 | 51306 | area, headroom, matching | none |
| study18 | 8 kHz | 5 | 2 pF | 890 | -2.0 | 13.52 | 13.61 | -0.6 | 17.9 | 31372 | headroom, input pole, matching | IQ DAC reach not known; sigma ln io_ratio 0.056 over 0.05; DACs not sized: core_study18 at ss_hot: f0 search ends at 55453.5 Hz after 5 runs, not within 0.1 % of 8000 Hz |

7 of 18 targets landed every figure; 12 broke one or more refusal rules, on which `kabis size` refuses them.

- study18 (8 kHz, Q 5, 2 pF), 10 samples at tt from seed 1: sigma of ln(io_ratio) 0.056 against 0.05, sigma of ln(iq_ratio) 0.052 against 0.06
<!-- sizing study table: end -->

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

<!-- sizing study table: begin -->
The study has not been run on this commit yet.
<!-- sizing study table: end -->

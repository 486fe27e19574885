# Core input pole, attempt 1

Added XNA to each half of core_f2k: a translinear PMOS (80/0.5 um, as XA2) with its gate on G1 and its drain, source and well on the other half's S_A. S_A follows the input by n*UT*dIU/IU, and XA2's gate-to-source and gate-to-well capacitance (77 fF at tt) fed that swing into G1 against division A's result. XNA couples the opposite swing, because IU*IL is fixed by the splitter. Nothing else in the core was changed. The sizing moved Io from 1.800 nA to 1.823 nA and the area estimate from 18,155 um^2 to 18,875 um^2. The pole of S_A in the pole table fell from 247 kHz to 133 kHz (66*w0).

Run: `make all CHANNEL=f2k`, then `signoff sim signoff/biquad.toml core_f2k_ac --corner tt,ss_hot,ff_cold -j 2`, `core_f2k_trim --corner tt`, `thd_f2k --corner tt --samples 0` and `core_f2k_step --corner tt`. The core was simulated on its schematic with the extracted splitter, on the commit that adds XNA, against the same runs on its parent commit.

Result at tt, before and after:

| Figure | Before | After |
|---|---|---|
| fitted extra pole at Q = 5 (input_pole_khz) | 7.88 kHz | 11.06 kHz |
| fitted extra pole at Q = 1 | 6.95 kHz | 9.75 kHz |
| rms error of the fit at Q = 5 and Q = 1 | 3.43%, 1.76% | 1.97%, 1.09% |
| fitted natural frequency at Q = 5 and Q = 1 | 1981 Hz, 2062 Hz | 1961 Hz, 2017 Hz |
| -90 deg crossing at Q = 5 and Q = 1, sized Io | 1937 Hz, 1800 Hz | 1929 Hz, 1825 Hz |
| Io found by the trim bench (Q = 5) and the THD bench (Q = 1), over the sized Io | 1.032, 1.123 | 1.037, 1.104 |
| Q from the BP peak (core_f2k_q against the predicted Q) | 6.47 (-0.9%) | 6.04 (-7.1%) |
| THD of LP at m = 1, 2 and 4, Q = 1 | 0.50%, 0.98%, 1.84% | 0.36%, 0.64%, 1.32% |
| LP gain at f0, Q = 1 | 1.111 | 1.064 |
| step bench settle_pct, decay_ratio | 0.0042%, 0.014 | 0.0033%, 0.015 |

The fitted pole rose from 6.8 to 9.5 kHz at ss_hot and from 8.8 to 12.5 kHz at ff_cold. The gap between the Io of the two searches fell from 8.7% to 6.5%.

The BP peak fell by 0.58 dB. XNA sits between G1 of one half and S_A of the other, which follows the other half's G1, so it adds about 155 fF to G1 in the differential mode. A plain 155 fF on G1 alone lowers the measured Q from 6.48 to 6.16 in the same loop (scratch run, ideal branch currents). The admittance run of the sizing holds the other nodes and so counts only half of it.

Why 40 kHz is out of reach here: at 2 kHz the input path still lags by 7.5 deg, against the 2.9 deg of one pole at 20*f0. The splitter takes 2.6 deg (its own pole near 45 kHz, see the splitter note, section Bandwidth against weak inversion and matching), the input mirror 1.5 deg, the follower of division A 2.5 deg and the result mirror of G1 0.9 deg. The splitter alone uses almost all of the budget.

XNA stays in the committed design. With the splitter's mirror back at 2/1 um (record Core IQ spread, attempt 3) the fitted pole is 10.3 kHz at tt, 8.9 kHz at ss_hot and 11.6 kHz at ff_cold at Q = 5, against 7.5, 6.5 and 8.3 kHz for the same design without XNA (the core_f2k_ac runs of that record's second and third runs). Scratch start-up runs from a VDD ramp, with Gear integration, settle with XNA at tt, ss and ff at 0 C and 70 C (the core's note, section Start-up).

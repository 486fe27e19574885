# Core IQ spread, attempt 3

Starting from attempt 2, the IQ reference went to 8/16 um (NMOS) and 16/16 um (PMOS), and each half gained the neutraliser XNA of the input path (record Core input pole, attempt 1). The splitter's NMOS mirror went first to 2/4 um, which keeps its pole near 30*f0.

First run: `make all CHANNEL=f2k` of commit c71ebb8 with the IQ sizes of commit 1858179, then `signoff sim signoff/biquad.toml core_f2k_trim core_f2k_ac --corner tt,ss_hot,ff_cold --samples 40 -j 7`, schematic core with the extracted splitter. The sizing predicted 0.034 for the Io spread and 0.056 for the IQ spread.

| Corner | sigma of ln(io_ratio) | sigma of ln(iq_ratio) | mean io_ratio | mean iq_ratio |
|---|---|---|---|---|
| tt | 0.042 | 0.069 | 1.041 | 1.326 |
| ss_hot | 0.037 | 0.062 | 1.304 | 1.665 |
| ff_cold | 0.047 | 0.074 | 0.861 | 1.086 |

The sign-off run of the same netlists then failed the splitter's settling row, which had been met: the 2/4 um mirror left the splitter 12.9% to 25.5% off its final value 50 us after a step, against 5%, and its peaking rose to 13 dB. The mirror went back to the first core's 2/1 um.

Second run, of the design as committed: `make all CHANNEL=f2k` of the commit that adds this file, then the same `signoff sim` command with `-j 6 --out build/sim_study4`. The sizing predicted 0.034 for the Io spread and 0.064 for the IQ spread.

| Corner | sigma of ln(io_ratio) | sigma of ln(iq_ratio) | mean io_ratio | mean iq_ratio | io_ratio range | iq_ratio range |
|---|---|---|---|---|---|---|
| tt | 0.043 | 0.078 | 1.044 | 1.304 | 0.942 to 1.131 | 1.094 to 1.560 |
| ss_hot | 0.037 | 0.070 | 1.308 | 1.635 | 1.193 to 1.403 | 1.396 to 1.913 |
| ff_cold | 0.047 | 0.085 | 0.865 | 1.069 | 0.770 to 0.943 | 0.887 to 1.305 |

Every sample found its operating point. The Io spread meets its budget of 0.05 at every corner, with ff_cold at 0.047. The IQ spread misses 0.06 at every corner by 17% to 42%. The 2/1 um mirror accounts for the rise from the first run: in the sizing's sensitivity run it holds 31% of the predicted IQ variance. The Io spread is wider than in attempt 2 although the prediction did not move. The new devices change the order in which the kit draws its mismatch, so the runs are different sets of samples. A sigma from 40 samples has a standard error of about 11%, and the kit's NMOS spread is 7% to 16% above Pelgrom's (review P2), which the prediction does not count.

A third run without XNA (same netlists otherwise, the sizing rerun without it) gave 0.032, 0.028 and 0.035 for the Io spread and 0.077, 0.070 and 0.083 for the IQ spread at tt, ss_hot and ff_cold. XNA therefore does not set the IQ spread.

Why the IQ budget is out of reach under the plan. The peak-gain trim takes up every gain error between IIN and the BP output, and in the sizing's sensitivity run of the committed design those errors make up close to nine tenths of the predicted IQ variance: the splitter's loop devices, copies and NMOS mirror (48%, of which the mirror 31%), the result mirror of G1, which also carries division A (16%), the core's input mirror (10%), division A's two translinear devices (9%) and the output copies (5%). Each of these sits in the signal path, and its area is held by a pole rule or a row: the splitter's loop devices by its bandwidth, already under its row at 43 to 51 kHz (records Splitter bandwidth, attempts 1 to 5); the splitter's mirror by its settling row (first run above); the result mirror's node at 55*w0 against the 40*w0 of the loop rule; the input mirror's node at 30*w0 against the 20*f0 of the input path; the translinear devices by the pole per square (review M3). Halving the variance of all of them together would need twice their area, which no pole rule allows. The IQ mirrors themselves are already sized for matching (they make up 6%).

# Core IQ spread, attempt 2

Starting from attempt 1, the result mirrors' bottom pair was drawn in two 1.68 um fingers instead of eight 0.42 um ones (at the same 3.36/2 um, the kit's model gives 3.6% against 5.0% for one device), the core's input mirror went to 2/4 um (twice the area, its gate node at 30*w0), and the splitter's NMOS mirror to 4/4 um (eight times the area).

Run: `make all CHANNEL=f2k` of commit 80eb935 with the splitter's mult of commit 81df23b, then `signoff sim signoff/biquad.toml core_f2k_trim core_f2k_ac --corner tt,ss_hot,ff_cold --samples 40 -j 6`, schematic core with the extracted splitter. The sizing predicted 0.034 and 0.056 for the two spreads.

Result over 40 samples:

| Corner | sigma of ln(io_ratio) | sigma of ln(iq_ratio) | mean io_ratio | mean iq_ratio |
|---|---|---|---|---|
| tt | 0.032 | 0.063 | 1.037 | 1.376 |
| ss_hot | 0.028 | 0.058 | 1.300 | 1.734 |
| ff_cold | 0.035 | 0.067 | 0.857 | 1.127 |

One ss_hot sample (35) found no operating point in signoff's HSPICE mode, so that corner has 39 samples. The benches now start the state nodes near their voltage at rest (.nodeset), which finds that sample's operating point.

A later review found that the 4/4 um splitter mirror puts a pole of the input path at 15 to 19 times f0, under the plan's 20*f0 (review of the core's matching budget, P1). Attempt 3 took it to 2/4 um first and then back to the first core's 2/1 um.

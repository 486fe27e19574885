# Core IQ spread, attempt 1

The bias lines were sized for matching alone: the Io reference and every Io sink 4/16 um in two fingers (16 times the area of the first core), the IQ reference and injectors 4/16 um (NMOS) and 8/16 um (PMOS), and the diode that sets the Io of division A four translinear devices at 4 Io. The bottom pair of each result mirror went to 3.36/2 um in eight 0.42 um fingers (four times the area), and the floor clamps to 0.42/16 um. The input mirror (1/4 um) and the splitter were left as they were.

Run: `make all CHANNEL=f2k`, then `signoff sim signoff/biquad.toml core_f2k_trim core_f2k_ac --corner tt --samples 20 -j 6`, schematic core with the extracted splitter. These sizes sat in the working tree between commits 35663de and 80eb935 and were not committed as such.

Result over 20 samples at tt:

| Figure | First core (commit f4e2b58) | This attempt |
|---|---|---|
| sigma of ln(io_ratio) | 0.081 | 0.033 |
| sigma of ln(iq_ratio) | 0.164 | 0.088 |
| Q from the BP peak, nominal | 5.63 | 7.14 |

The Io spread met its budget of 0.05. The IQ spread did not (budget 0.06). A threshold-sensitivity run of the same netlist showed why: the peak-gain trim takes up every gain error between IIN and the BP output, so the splitter's NMOS mirror (2/1 um, 27% of the variance) and copies, the core's input mirror (1/4 um, 16%) and division A count as much as the IQ mirrors. The result mirrors' poles at 52*w0 raised the nominal Q from 5.6 to 7.1.

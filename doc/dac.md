# Trim DACs

Io and IQ of the biquad core are each set by a 5-bit binary current DAC built from nfet_01v8 units. One template (templates/cells/dac.sp.j2) serves both instances, dac_f2k_io and dac_f2k_iq, which differ only in their sizing. The output is Iu*(B + code), with B fixed units always on and 1, 2, 4, 8 and 16 switched units, and it is sourced into the core's IO or IQ diode.

## Circuit

- The reference current IREF flows into M = 16 diode-connected units, so the unit current is IREF/(M*k).
- Every unit is a self-cascoded pair: a long bottom device (1/8 um) and a wide short top device (8/0.5 um) with both gates on IREF. The top device holds the bottom device's drain near 0.1 V, in the diode as well as in the output units, so the unit current does not follow the voltage of the node that it feeds. With a plain 1/8 um unit the current rose by 11% from a drain at 0.3 V to one at 1.2 V. With the top device it rises by 0.4%.
- Each switched unit is steered by a pair of NMOS switches (0.42/0.15 um per unit) to the output sum node or to a dump node. The two static CMOS inverters of each bit give the switch gates. They are drawn at L = 1 um, because at ff and 70 C an inverter at L = 0.15 um leaks 15 nA with its input high, against 0.7 pA at L = 1 um.
- The sum node is the diode of a self-cascoded PMOS mirror (16/16 um over 8/0.5 um), whose output device sources the current into OUT. The mirror is k:1, with k diode devices for one output device. The dump node is a diode of the same size, so a unit that is switched off keeps its drain near the voltage that it has when switched on.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| IREF | input | reference current, sourced into the cell |
| D4 to D0 | input | code, static CMOS levels |
| OUT | output | Iu*(B + code), sourced into the core's IO or IQ node |

## Sizing

`kabis dac --channel f2k` (also run by `kabis size` and `make all`) sizes both DACs from the core's sizing and from the trim range that the core's matching study measured. That range is kept in studies/f2k.toml, which `python3 -m kabis.study` writes from the study's `signoff sim --out` folder (the core's note, section Matching). A channel without a study gets a predicted range (see Range without a matching study).

- B is the least whole number whose largest half step, 1/(2*B) of the current at code 0, stays within the plan's limit: 1.9% for the Io DAC and 2.1% for the IQ DAC (B = 27 and B = 24 in the plan's DAC ranges).
- The range, (B + 31)/B, is centred in ln on the least and greatest ratio that the core needed over the 120 samples of the study, which sets Iu. Sizing fails with one line when the need spans more than the range.
- The leakage of a unit is that of one switched unit with its gates at VSS and its drains held at VDD, at ff and 70 C on the kit's models. k is the least whole number for which k*Iu is at least 20 times that leakage.
- The Pelgrom sigma of a unit is A_VT/(n*UT*sqrt(W*L)) with n = 1.3. The sigma of the output at code 31 adds the units, the reference and the output mirror in root sum.

The sizing run of the commit that adds this note (build/f2k/dac_f2k_sizing.md) gave:

| Quantity | dac_f2k_io | dac_f2k_iq |
|---|---|---|
| sized current | Io = 1.817 nA | IQ = 0.3635 nA |
| need over the study's 120 samples | 0.770 to 1.403 | 0.887 to 1.913 |
| B, M, k | 27, 16, 1 | 24, 16, 1 |
| range, times the sized current | 0.709 to 1.524 | 0.861 to 1.972 |
| margin beyond the need at each end | 8.6% | 3.1% |
| Iu, IREF | 47.74 pA, 0.764 nA | 13.03 pA, 0.209 nA |
| largest half step, limit | 1.85%, 1.9% | 2.08%, 2.1% |
| worst off leakage of a unit | 0.587 pA | 0.587 pA |
| unit current over that leakage | 81 | 22 |
| Pelgrom sigma of a unit, of the output at code 31 | 3.53%, 1.84% | 3.53%, 1.84% |
| output held at (the core's node at tt) | 0.863 V | 0.303 V |
| area estimate | 5,041 um^2 | 4,933 um^2 |

The IQ DAC's margin is thin because the IQ spread missed its budget (the core's note, section Matching). Its range is as wide as the plan's half step of 2.1% allows. The core and both DACs come to 33,133 um^2 by estimate, and 37,248 um^2 with the splitter's drawn 4,115 um^2, against the block's 60,000 um^2.

## Range without a matching study

A matching study takes 120 trim runs, so a new channel is sized from a predicted need instead, as the plan's changes describe under DAC range without a matching study. The core's trim search runs once at tt, ss_hot and ff_cold on the schematic with ideal Io and IQ sources, and the least and greatest ratio of the three corners are moved out by 2.5 times the matching budget's sigma (0.05 in ln for Io, 0.06 for IQ). The report then lists the ratio of each corner and the widened need.

On f2k the predicted range is 0.724 to 1.556 of Io and 0.852 to 1.954 of IQ, against 0.709 to 1.524 and 0.861 to 1.972 from the study. Both hold every sample of the study (0.770 to 1.403 and 0.887 to 1.913), although the widened IQ need itself falls 3.5% short of the study's top, because the measured IQ spread exceeds its budget.

For f6k the sizing run of the commit that adds this section gave:

| Quantity | dac_f6k_io | dac_f6k_iq |
|---|---|---|
| sized current | Io = 6.701 nA | IQ = 1.340 nA |
| need at tt, ss_hot, ff_cold | 1.019, 1.245, 0.865 | 1.380, 1.849, 1.179 |
| need, widened by the budget | 0.763 to 1.410 | 1.015 to 2.149 |
| B, range | 27, 0.708 to 1.521 | 24, 0.976 to 2.236 |
| Iu, IREF | 175.7 pA, 2.811 nA | 54.47 pA, 0.8716 nA |
| unit current over leakage | 299 | 93 |

The IQ need at tt, 1.38, comes mostly from the core's predicted Q of 8.65 at Io/IQ = 5 (the core's note, section Sizing of other targets).

## Bench

The bench dac_f2k_io (and dac_f2k_iq) holds OUT at the voltage of the core's IO (IQ) node at tt, from the core's sizing, and runs one .dc sweep of a code source from 0 to 31. Behavioural sources turn the code into the five bit levels. The post `python3 -m kabis.post dac` prints:

- code_error_pct, the error of the output against Iu*(B + code) at codes 0, 15, 16 and 31, the one of largest magnitude with its sign;
- half_step_pct, the largest of 50*(I(c + 1) - I(c))/I(c) over neighbouring codes;
- monotonic, 1 when the output rises from every code to the next;
- idd_ua, the current from VDD plus IREF at code 31.

The rows hold the code error within 1%, the half step within the plan's 1.9% and 2.1%, and monotonic at 1, at tt, ss_hot and ff_cold. Stretch rows hold the same figures over 20 Monte Carlo samples at tt, and print the supply current.

## Results

`signoff sim signoff/biquad.toml dac_f2k_io dac_f2k_iq --corner tt,ss_hot,ff_cold --schematic -j 6` on the schematics of the commit that adds this note gave:

| Figure | dac_f2k_io tt | ss_hot | ff_cold | dac_f2k_iq tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|---|---|---|
| code error | +0.40% | +0.35% | +0.51% | +0.69% | +0.67% | +0.81% | within 1% |
| largest half step | 1.85% | 1.85% | 1.85% | 2.08% | 2.08% | 2.08% | 1.9% and 2.1% |
| monotonic | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| supply current with IREF, code 31 | 6.33 nA | 6.33 nA | 6.33 nA | 1.66 nA | 1.66 nA | 1.66 nA | printed |

Over 20 Monte Carlo samples at each of the three corners, both DACs stay monotonic in every sample. The code error spreads from -1.3% to +3.9% (Io) and from -1.1% to +4.6% (IQ), with a sigma of 1.3% to 1.5% against the Pelgrom estimate of 1.84%, and the largest half step from 1.81% to 2.11% and from 2.03% to 2.36%. Both are gain errors of the whole DAC and of its first step. The trim absorbs the first, which adds about 1.5% in root sum to the core's spread, and the second is the unit's own 3.5% on the least step. The stretch rows of the code error and of the half step therefore miss over samples.

The off leakage of the sizing was compared with a second simulation. The Io DAC's bench at ff and 70 C with IREF = 0 gives 14.9 pA at code 0 and 32.4 pA at code 31, that is 0.55 and 0.56 pA for each of the 27 and 58 units that feed the output, against 0.587 pA from the sizing's single unit with its drains at VDD. These were scratch decks outside the repository.

The nominal code error is the same sign at every code and corner. It comes mostly from the top devices of the units, whose drains sit at the sum node (about 1 V) while the reference's top drain sits near 0.3 V, and from the output mirror's drain at the core's node.

# kabis size

`kabis size --f0 F --q Q --cap C [--name NAME]` sizes the splitter, the biquad core and both trim DACs of one target, holds the results to the refusal rules below, and only then writes the netlists, the sizing reports and their JSON to build/NAME/. A sizing that breaks a rule is refused with one line per broken rule, and nothing is written for it.

## Target and channel file

The target must lie inside the range that kabis size is built for. Both ends are inside.

| Value | Option | Channel file key | Range |
|---|---|---|---|
| centre frequency | --f0 | f0_hz | 1 kHz to 8 kHz |
| quality factor | --q | q | 1 to 10 |
| capacitor of each state node | --cap | cap_f | 2 pF to 8 pF |

A value outside the range gets a one-line error that gives the range, on the command line and whenever a channel file is read. So a channel file with a unit slip (cap_f = 4) is refused by every command before a sizing starts.

The channel is named from f0 (f2k for 2 kHz, f3500 for 3.5 kHz) unless --name gives a name of letters and digits. A frequency that is not a whole number of Hz needs --name.

- When no file channels/NAME.toml exists, kabis size writes it after every rule has held, just before the sizing's own files. The JSON files are then newer than the channel file, so `kabis layout --channel NAME` does not size the target again.
- When the file holds the same target, the target is sized as before and the file is left alone.
- When the file holds another target, kabis size stops with a one-line error that asks for another --name.

If a write fails after the new channel file was written (for example the block's operating point does not converge), the channel file is removed again, so a failed command never leaves a channel behind.

## Progress

Each step of the sizing prints one line with its own time when it ends. For f2k on two cores:

| Step | Time (s) |
|---|---|
| splitter: four .dc sweeps (the state device at tt, the loop device at tt 27 C, ss 0 C and ff 0 C) | 44 |
| core: translinear sweep and admittance run 1, 2 and 3 | 63, 55, 44 |
| core: translinear sweep 4, Io settled | 8 |
| core: kit mismatch of the state device | 9 |
| core: pole table | 11 |
| core: clamp leak | 11 |
| core: mismatch table, an .ac run for each of 92 devices | 102 |
| core: headroom, 8 operating points | 48 |
| core: input and reference voltages at 3 corners | 20 |
| DACs: ranges, B and k from the leakage of a unit | 13 |
| rules | 1 |

The whole run took 7 min 10 s of wall time (`time taskset -c 1-2 python3 -m kabis.cli size --f0 2k --q 5 --cap 4p`, 9 min 35 s of user CPU) on a shared 8-core machine.

## Refusal rules

Every rule is a function of the sizing results (kabis/rules.py) and reads the fields that the sizings record. Each gives its figure, its limit and where the figure was found, and a rule over a table gives the worst row together with the count of rows that break it. A missing or garbled field fails the command with exit status 2 instead of passing.

| Rule | Figure | Limit | Read from |
|---|---|---|---|
| weak inversion | current per square at the largest state current, and at the splitter's largest branch current | the weak-inversion density limit of the sizing (gm*n0*UT/ID >= 0.9) | core: state_peak over the squares of translinear, density_limit; splitter: loop_density, loop_density_limit |
| loop pole | least pole over w0 of the loop nodes | 40 | core: poles, every path but "input" |
| input pole | least pole over f0 of the input path | 20 | core: poles, path "input" |
| headroom | least VDS - VDSAT over every row | 150 mV | core: headroom, slack_v |
| area | splitter (drawn bounding box), core and both DACs | 60,000 um^2 | the drawn splitter, area_um2 of the core and of each DAC |
| predicted Q | predicted Q, then the target Q | above 0, then q_predicted/range_high to q_predicted/range_low of the IQ DAC | core: q_predicted, q; IQ DAC: range_low, range_high |
| matching | sigma of ln(io_ratio) and of ln(iq_ratio) | 0.05 and 0.06 | core: sigma_io_ln, sigma_iq_ln |
| DAC half step | largest half step of each DAC | 1.9 % (Io), 2.1 % (IQ) | each DAC: half_step_pct, half_step_limit_pct |

The plan's Sizing section refuses a DAC half step over 2 %, while its Circuit section sizes the DACs at B = 27 for Io and B = 24 for IQ, half steps of 1.9 % and 2.1 %. We hold each DAC to the figure of its own B, which is stricter for Io and looser for IQ than 2 %. A DAC sizing that records another limit than the plan's is refused as garbled.

The predicted Q rule follows from Q = Io/IQ. The IQ DAC spans range_low to range_high times the sized IQ, so the Q that the trim can reach runs from q_predicted/range_high to q_predicted/range_low, and the target must lie inside it.

| Exit status | Meaning |
|---|---|
| 0 | every rule held, and the channel file (if new), the netlists, reports and JSON were written |
| 2 | an input, a channel file, a sizing field or a simulation failed, with one line |
| 4 | one or more rules broke, one line each, and nothing was written |

## Step commands

`kabis netlist`, `kabis core` and `kabis dac`, which make runs for `kabis layout` and the sign-off, write their files as before and never refuse on a rule. Instead they put the verdicts into the core's report as its last section, Rules (build/CHANNEL/sizing.md). The core step checks the rules that the splitter and the core decide and marks area, predicted Q and DAC half step as not checked until the DAC step. The DAC step then writes the whole table.

## Channels of the specification

kabis size refuses f2k today, while make still builds it through the step commands. It breaks two rules:

| Broken rule | Figure | Limit | Where |
|---|---|---|---|
| headroom | -41 mV | 150 mV | cascode XAC2 at ff, 70 C, 1.62 V, IIN = -5.09 nA (14 of 48 rows under 150 mV) |
| matching | sigma of ln(iq_ratio) 0.0645 | 0.06 | core_f2k |

Every other rule holds for f2k, the closest being the weak inversion of the splitter's loop PMOS (32.22 against 32.35 pA per square) and the IQ DAC's half step (2.08 % against 2.1 %).

f6k now sizes (the core's note, section Sizing of other targets) and lands its untrimmed f0 (-1.9 %) and Q (-4.3 % of the predicted 8.65), but breaks the headroom rule (-50 mV at ff, 70 C, 1.62 V) and the area rule (the core alone estimated at 42,740 um^2), so kabis size refuses it too. The sizing note (section Results) gives the rules that every target of the range study breaks.

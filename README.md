# kabis

kabis (Kit for Adaptive Biquad Sizing) turns a filter target into a sized, trimmable and laid-out log-domain biquad on the SkyWater sky130 PDK, for analog front ends in hearing research. The first release is one pseudo-differential class-AB biquad with its geometric-mean splitter and two 5-bit trim DACs, for two channels (f0 = 2 kHz and 6 kHz, Q = 5, C = 4 pF).

The design is built in this order: sizing from the kit's models, SPICE netlists from jinja2 templates, layouts from our own klayout.db generators, and sign-off on the extracted netlists. What is built so far is the 2 kHz channel's splitter (`splitter_f2k`, doc/splitter.md, laid out), its biquad core (`core_f2k`, doc/biquad.md, schematic only) its two trim DACs (`dac_f2k_io` and `dac_f2k_iq`, doc/dac.md, schematic only) and the block `biquad_f2k` that joins them, with its trim search and `kabis trim` (doc/block.md, schematic only), and the reference responses of `kabis curves` (doc/curves.md). The rows and cells that are not built or not met stand in `signoff/pending`.

## Status

The table below is written by `make status` from the report of the last sign-off, `build/signoff/biquad/report.json`, through `python3 -m kabis.status`. Its rows are those of the specification. A row is met on the extracted netlist when its run on the extracted netlist passed, and met on the schematic only when its cell has no layout yet and the run on the schematic passed. It is unmet when a run missed its limit, and not built when its bench or its layout does not exist yet. Our own rows in `signoff/biquad.toml` are counted under the table. `make status` names the run by the commit checked out and the date of the report, and `COMMIT=` and `DATE=` give those of another run.

<!-- status table: begin -->
The specification's rows after the sign-off of commit 38c6ddf on 2026-12-21 (signoff 1.6c, SIGNOFF OPEN):

| Row | Status | Result |
|---|---|---|
| f0_f2k | met on the schematic only | 0.829 % (at least -3, at most 3) at ff_cold |
| gain_f2k | met on the schematic only | 13.848 dB (at least 13.4794, at most 14.4794) at ff_cold |
| f0_mc_f2k | met on the schematic only | 1.5535 % (at least -3, at most 3) at ff_cold sample 39 |
| gain_mc_f2k | met on the schematic only | 14.1887 dB (at least 13.4794, at most 14.4794) at ff_cold sample 11 |
| thd_f2k | met on the schematic only | 0.35963 % (at most 2) at ss_hot |
| supply_f2k | met on the schematic only | 0.107539 uA (at most 1.5) at ss_hot |
| area_f2k | not built | biquad_f2k has no layout yet |
| noise_f2k (stretch) | not built | there is no [[bench]] named noise_f2k yet |
| dr_f2k (stretch) | not built | there is no [[bench]] named dr_f2k yet |
| f0_f6k | not built | there is no [[bench]] named trim_f6k yet |
| gain_f6k | not built | there is no [[bench]] named trim_f6k yet |
| f0_mc_f6k | not built | there is no [[bench]] named trim_f6k yet |
| gain_mc_f6k | not built | there is no [[bench]] named trim_f6k yet |
| thd_f6k | not built | there is no [[bench]] named thd_f6k yet |
| supply_f6k | not built | there is no [[bench]] named supply_f6k yet |
| area_f6k | not built | biquad_f6k has no layout yet |
| noise_f6k (stretch) | not built | there is no [[bench]] named noise_f6k yet |
| dr_f6k (stretch) | not built | there is no [[bench]] named dr_f6k yet |

Of the 18 rows of the specification: 6 met on the schematic only and 12 not built. Of our own 39 rows: 4 met on the extracted netlist, 16 met on the schematic only, 12 unmet, 1 not measured and 6 measured without a limit.
<!-- status table: end -->

## Fresh machine

The package needs Python 3.11 or newer. Run the main job (sizing, netlist, bench decks and GDS of the 2 kHz channel into `build/`):

    python3 -m pip install -e . && kabis layout --channel f2k

Run the tests:

    python3 -m pip install -e . && python3 -m pytest -q

The main job and the tests need PDK_ROOT to name the folder that holds sky130A, and ngspice and make on PATH.

## Virtual environment

We install kabis in a virtual environment of each clone. An editable install (`pip install -e .`) into the machine's own Python points that Python's one `kabis` package at the clone it was run in, so it re-points an editable install made from another clone, whose `kabis` then runs this clone's code. Inside a virtual environment the install stays with its clone:

    python3 -m venv .venv
    . .venv/bin/activate
    python3 -m pip install -e .

The commands of this README are then run in the same shell. make, the tests and `kabis layout` call `python3` from PATH, so they use the environment while it is active, and `deactivate` leaves it.

## Tools the project needs

| Tool | Used for |
|---|---|
| Python 3.11 or newer | kabis itself, with the packages listed in `pyproject.toml` |
| make | `kabis layout` and `kabis signoff` run the steps through the `Makefile` |
| ngspice | sizing sweeps and every bench |
| Magic, Netgen | extraction and LVS, called by signoff |
| KLayout | DRC deck, called by signoff; `klayout.db` draws the layouts |
| signoff | the project's sign-off |

The project was run with these versions:

| Tool | Version |
|---|---|
| Python | 3.11.7 |
| GNU Make | 4.4.1 |
| ngspice | ngspice-45 |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| KLayout | 0.30.8 (the `klayout` command), 0.30.12 (the `klayout` Python package) |
| signoff | 1.6c |

On the 8-core machine that CI runs on, the main job (`make all CHANNEL=f2k`) takes about 5 minutes and the sign-off (`signoff run signoff/biquad.toml`) 17 to 25 minutes.

The sign-off is the machine's `signoff` command, configured in `signoff/biquad.toml`, which includes the locked specification `signoff/biquad.limits.toml`. It runs the kit's DRC and LVS, extracts parasitics and runs our benches on the extracted netlists at the corners tt, ss_hot and ff_cold:

    make all && signoff run signoff/biquad.toml

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything failing stands in `signoff/pending`.

While designing, one bench is run alone on the schematics, after `make netlist` and `make benches`, with `signoff sim signoff/biquad.toml BENCH --corner tt --schematic`, which prints its figures and the rows that they meet or miss. The core's benches (`core_f2k_ac`, `core_f2k_step`, `core_f2k_supply`, `core_f2k_trim` and the filter's THD bench `thd_f2k`) take 2 s to 70 s of CPU a run, and their decks are written to `build/benches/core_f2k/` once the core's sizing exists. The core's matching is studied over Monte Carlo samples with `signoff sim signoff/biquad.toml core_f2k_trim core_f2k_ac --corner tt,ss_hot,ff_cold --samples 40 -j 6`, about 20 minutes on this machine (the core's note, section Matching). With `--out FOLDER`, `python3 -m kabis.study FOLDER > studies/f2k.toml` then writes the trim range that the DACs are sized from (the trim DACs' note, section Sizing). The DAC benches `dac_f2k_io` and `dac_f2k_iq` and the block's benches `trim_f2k` and `supply_f2k` need `--schematic` until they are laid out. A trim run takes 2 to 4 .ac runs of about 1.5 s of CPU each, 5 s to 12 s in all.

## Commands

| Command | Does |
|---|---|
| `kabis curves --kind ozgf --order 4 --q 1:10` | the DAPGF, OZGF, lowpass or 2-pole 1-zero response for each Q, as a table, `build/curves/KIND_orderN.csv` and `.png`, with the 80 dB check for the DAPGF (doc/curves.md) |
| `kabis layout --channel f2k` | `make layout` (sizing, netlist, bench decks and GDS), naming every file that it writes or finds up to date |
| `kabis size --f0 2k --q 5 --cap 4p [--name NAME]` | sizing of the splitter, the core and both trim DACs for a target inside the range below, held to the refusal rules, then their netlists, `build/NAME/sizing.md` (with the predicted Q, the pole, headroom, mismatch and rules tables), `build/NAME/dac_NAME_sizing.md`, their JSON and, for a new target, `channels/NAME.toml` (doc/size.md) |
| `kabis netlist --channel f2k` | sizing of the splitter, `build/f2k/splitter_f2k.spice`, its sizing report and its JSON |
| `kabis core --channel f2k` | sizing of the core from the splitter's, `build/f2k/core_f2k.spice`, `build/f2k/sizing.md` and its JSON |
| `kabis dac --channel f2k` | sizing of the two trim DACs from the core's sizing and the measured trim range in `studies/f2k.toml`, their netlists, `build/f2k/dac_f2k_sizing.md` and `build/f2k/dac_f2k.json` |
| `kabis benches --channel f2k` | bench decks in `build/benches/splitter_f2k/`, `build/benches/core_f2k/`, `build/benches/dac_f2k_io/` and `build/benches/dac_f2k_iq/` |
| `kabis gds --channel f2k` | `build/gds/splitter_f2k.gds` |
| `kabis trim --mc 40 --seed 1 --corners tt,ss,ff` | the Io and IQ trim codes of the block `biquad_f2k` at every corner and Monte Carlo sample from its trim bench, `build/f2k/trim.csv` and `build/f2k/trim_summary.md` |
| `kabis signoff` | builds everything and runs `signoff run signoff/biquad.toml` |
| `python3 -m kabis.layout.check GDS` | our own layout check: every device row in its own closed p+ guard ring, with a dummy at each end |
| `python3 -m kabis.status REPORT --commit C --date D` | the status table of the specification's rows from a sign-off's `report.json`, printed as Markdown; `--readme README.md` also writes it between the status markers, which is what `make status` does |

`kabis size`, `kabis core`, `kabis dac` and `kabis layout` start up to four ngspice runs at once, half the CPUs at most. `--workers N` (1 or more) sets that count. It is passed to the steps that make runs as the environment variable KABIS_WORKERS, which CI and the tests can also set, and which the sizing reads when no `--workers` is given. A count that is not a whole number of 1 or more, given or in KABIS_WORKERS, ends the command with a one-line error before any run.

A signal that ends `kabis layout` (Ctrl-C, SIGTERM or SIGHUP) is passed on to make and every step and ngspice run that it started. make is given 60 s to stop, and whatever is then still running in its process group is killed. kabis exits with 130 after Ctrl-C, 143 after SIGTERM and 129 after SIGHUP.

A channel is a file in `channels/` that gives f0_hz, q and cap_f. The channels are `f2k` (2 kHz) and `f6k` (6 kHz), both at Q = 5 and C = 4 pF.

`kabis size` is built for f0 from 1 kHz to 8 kHz, Q from 1 to 10 and C from 2 pF to 8 pF, both ends included, and a value outside that range is refused in one line, on the command line and in a channel file. For a target that no channel file holds, it writes `channels/NAME.toml` (NAME from f0, such as f3500, or given with `--name`), and `kabis layout --channel NAME` then builds it. Before it writes anything, it holds the sizing to the refusal rules (weak inversion, loop poles at 40*w0 and input poles at 20*f0, 150 mV of headroom, the block's 60,000 um^2, a predicted Q from which the IQ DAC reaches the target, the matching budget and each DAC's half step), prints one line for each broken rule and exits with 4, writing no netlist. The step commands `kabis netlist`, `core` and `dac`, which make runs, never refuse and put the verdicts into the Rules table of `build/CHANNEL/sizing.md`. Today `kabis size` refuses f2k on the headroom rule (-41 mV at ff, 70 C, 1.62 V) and the IQ matching budget (0.0645 against 0.06), and make builds it through the step commands. Each sizing step prints its own time; one sizing of f2k takes about 7 minutes of wall time on two cores (doc/size.md, section Progress). `make sizing-study` sizes and measures a grid of targets over the range (doc/sizing.md), outside CI.

`kabis trim` runs the trim bench `build/benches/biquad_CHANNEL/trim.sp` behind the header that the sign-off writes for a Monte Carlo run, one ngspice process per run in its own folder under `build/CHANNEL/trim_runs/`, on half the CPUs unless `--workers` says otherwise. The corners tt, ss and ff are the sign-off's tt, ss_hot and ff_cold, and sample i runs with seed SEED + i - 1, so `--seed 1` repeats the sign-off's samples. It exits with 3 and names the samples that cannot be trimmed (f0 or the peak outside its window, or no -90 deg crossing), and with 2 without writing the table when a run crashes.

The layout check exits with 0 when every file passes, 1 when it finds a layout fault, and 2 when a file cannot be read or holds no layout that it can check.

Every package that the requirements name (numpy, scipy, sympy, jinja2, pytest, klayout) is served by PyPI and used as named. We add matplotlib for the plots of `kabis curves`.

## CI time

CI runs `.ci/run`, which must finish within 60 minutes on a machine that may have only 2 cores. Every bench deck copies the /proc stat line of its ngspice to `cpu.stat` at the end of its control block. After the sign-off, `.ci/run` runs `python3 -m kabis.runtimes`, which prints the CPU time (user and system) of every bench run, their sum and a 2-core projection of the whole CI run. It fails with one line when a run has no CPU record or a garbled one, or when there are no runs.

The projection is the bench runs' ngspice CPU plus the time of their post scripts, divided by 2, plus the wall time of the steps that run on one core: the packages, the build, the tests and every sign-off check other than spec (DRC, LVS, extraction and the faults). The time of a post script is the wall time from its run's CPU record to its post log, which bounds its CPU from above.

The table is from the fresh-clone run of `.ci/run` (empty HOME, signoff 1.6c, 8-core machine, 1,829 s in all, SIGNOFF OPEN) of commit 76952b9, which moves the THD, step and untrimmed benches onto the block, as `python3 -m kabis.runtimes` printed it. Three sizing jobs shared the machine during that run, and the benches that both runs hold read 13 % to 44 % more CPU than in the quieter fresh-clone run of commit 9f85dd0 (thd_f2k at tt took 64.5 s, and 34.9 s in a `signoff sim` run of that bench on a quieter machine). The tests step of that run failed once, on a Ctrl-C test that timed out under the load; that test and the code it tests have since been rewritten. A share is the bench's CPU and post time spread over 2 cores, against 60 minutes.

| Bench | Runs | ngspice CPU (s) | Post (s) | Share of 60 min on 2 cores |
|---|---|---|---|---|
| splitter_f2k_dc | 3 | 61.4 | 5.2 | 0.9 % |
| splitter_f2k_dc, Monte Carlo samples | 20 | 439.0 | 50.7 | 6.8 % |
| splitter_f2k_supply | 3 | 61.0 | 9.0 | 1.0 % |
| splitter_f2k_ac | 3 | 5.2 | 7.7 | 0.2 % |
| splitter_f2k_step | 3 | 56.0 | 9.2 | 0.9 % |
| core_f2k_supply | 3 | 10.9 | 7.6 | 0.3 % |
| core_f2k_trim | 3 | 100.8 | 9.0 | 1.5 % |
| core_f2k_trim, Monte Carlo samples (the spread rows) | 20 | 607.5 | 50.0 | 9.1 % |
| dac_f2k_io and dac_f2k_iq | 6 | 10.5 | 12.6 | 0.3 % |
| dac_f2k_io and dac_f2k_iq, Monte Carlo samples | 40 | 72.1 | 82.5 | 2.1 % |
| trim_f2k | 3 | 18.9 | 8.8 | 0.4 % |
| trim_f2k, Monte Carlo samples (40 at each corner) | 120 | 1,172.3 | 220.6 | 19.3 % |
| supply_f2k | 3 | 14.8 | 4.9 | 0.3 % |
| ac_f2k | 3 | 29.3 | 6.1 | 0.5 % |
| step_f2k | 3 | 93.6 | 6.1 | 1.4 % |
| thd_f2k | 3 | 219.0 | 7.1 | 3.1 % |
| thd_f2k, Monte Carlo samples | 20 | 390.2 | 37.0 | 5.9 % |
| all bench runs | 259 | 3,362.5 | 533.9 | 54.1 % |
| faults check (5 builds of the project and their bench runs, the MSB fault's 40 ss_hot trim runs among them) | | | | 18.3 % (657 s of wall time on one core) |

A trim run of the block took 9.8 s of CPU on average over the 120 samples of that run (2 to 6 .ac runs), against the plan's 12 s, and 8.6 s in the quiet run. With the package step (10 s), the build (333 s), the tests (185 s), DRC (16 s), LVS (3 s) and extraction (3 s), the projection of that run is 3,155 s, 52.6 of the 60 minutes. Since then the core's trim search sweeps f0/10 to 10*f0 instead of f0/100 to 100*f0, which takes a third of its CPU off (core_f2k_trim at the three corners 18 s to 27 s a run instead of 28 s to 37 s, the same figures), about 4 minutes of the projection. The 6 kHz channel's 123 trim runs would add about 9 minutes. .ci/run prints the projection of every run.

# kabis

kabis (Kit for Adaptive Biquad Sizing) turns a filter target into a sized, trimmable and laid-out log-domain biquad on the SkyWater sky130 PDK, for analog front ends in hearing research. The first release is one pseudo-differential class-AB biquad with its geometric-mean splitter and two 5-bit trim DACs, for two channels (f0 = 2 kHz and 6 kHz, Q = 5, C = 4 pF).

The design is built in this order: sizing from the kit's models, SPICE netlists from jinja2 templates, layouts from our own klayout.db generators, and sign-off on the extracted netlists. What is built so far is the 2 kHz channel's splitter (`splitter_f2k`, doc/splitter.md, laid out) and its biquad core (`core_f2k`, doc/biquad.md, schematic only), and the reference responses of `kabis curves` (doc/curves.md). The rows and cells that are not built or not met stand in `signoff/pending`.

## Fresh machine

The package needs Python 3.11 or newer. Run the main job (sizing, netlist, bench decks and GDS of the 2 kHz channel into `build/`):

    python3 -m pip install -e . && kabis layout --channel f2k

Run the tests:

    python3 -m pip install -e . && python3 -m pytest -q

The main job and the tests need PDK_ROOT to name the folder that holds sky130A, and ngspice and make on PATH.

## Tools the project needs

| Tool | Used for |
|---|---|
| Python 3.11 or newer | kabis itself, with the packages listed in `pyproject.toml` |
| make | `kabis layout` and `kabis signoff` run the steps through the `Makefile` |
| ngspice | sizing sweeps and every bench |
| Magic, Netgen | extraction and LVS, called by signoff |
| KLayout | DRC deck, called by signoff; `klayout.db` draws the layouts |
| signoff | the project's sign-off |

The sign-off is the machine's `signoff` command, configured in `signoff/biquad.toml`, which includes the locked specification `signoff/biquad.limits.toml`. It runs the kit's DRC and LVS, extracts parasitics and runs our benches on the extracted netlists at the corners tt, ss_hot and ff_cold:

    make all && signoff run signoff/biquad.toml

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything failing stands in `signoff/pending`.

While designing, one bench is run alone on the schematics, after `make netlist` and `make benches`, with `signoff sim signoff/biquad.toml BENCH --corner tt --schematic`, which prints its figures and the rows that they meet or miss. The core's benches (`core_f2k_ac`, `core_f2k_step`, `core_f2k_supply`, `core_f2k_trim` and the filter's THD bench `thd_f2k`) take one run of 3 to 30 s each, and their decks are written to `build/benches/core_f2k/` once the core's sizing exists.

## Commands

| Command | Does |
|---|---|
| `kabis curves --kind ozgf --order 4 --q 1:10` | the DAPGF, OZGF, lowpass or 2-pole 1-zero response for each Q, as a table, `build/curves/KIND_orderN.csv` and `.png`, with the 80 dB check for the DAPGF (doc/curves.md) |
| `kabis layout --channel f2k` | `make layout` (sizing, netlist, bench decks and GDS), naming every file that it writes or finds up to date |
| `kabis size --f0 2k --q 5 --cap 4p` | sizing of the splitter and the core for a target that its channel file must hold, their netlists, `build/f2k/sizing.md` and their JSON |
| `kabis netlist --channel f2k` | sizing of the splitter, `build/f2k/splitter_f2k.spice`, its sizing report and its JSON |
| `kabis core --channel f2k` | sizing of the core from the splitter's, `build/f2k/core_f2k.spice`, `build/f2k/sizing.md` and its JSON |
| `kabis benches --channel f2k` | bench decks in `build/benches/splitter_f2k/` and `build/benches/core_f2k/` |
| `kabis gds --channel f2k` | `build/gds/splitter_f2k.gds` |
| `kabis signoff` | builds everything and runs `signoff run signoff/biquad.toml` |
| `python3 -m kabis.layout.check GDS` | our own layout check: every device row in its own closed p+ guard ring, with a dummy at each end |

A channel is a file in `channels/` that gives f0_hz, q and cap_f, each a positive finite number. The channels are `f2k` (2 kHz) and `f6k` (6 kHz), both at Q = 5 and C = 4 pF.

The layout check exits with 0 when every file passes, 1 when it finds a layout fault, and 2 when a file cannot be read or holds no layout that it can check.

Every package that the requirements name (numpy, scipy, sympy, jinja2, pytest, klayout) is served by PyPI and used as named. We add matplotlib for the plots of `kabis curves`.

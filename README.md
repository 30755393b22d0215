# avid-schmitt: Schmitt-trigger cells for SKY130

We are building a small SKY130 standard-cell library of Schmitt-trigger (ST) logic gates, and the routed test block that will measure them on a shuttle. The silicon is to answer one question: do ST gates hold their noise margin at and below 0.5 V better than plain static CMOS?

Each ST gate follows the six-transistor Schmitt trigger of the thesis on the CMOS Schmitt trigger in weak inversion (Section 1.4 for the inverter, Section 4.2 for the gates). The pull-down network is drawn twice, from VGND to the inner node `mn` and from `mn` to Y, and the pull-up network twice through `mp`. The feedback devices N2 (`mn` to VPWR) and P2 (`mp` to VGND) are driven by Y, so a gate of m inputs has 4m + 2 devices. Every NMOS is nfet_01v8_lvt and every PMOS is pfet_01v8, all at one channel length.

Cells are double height (5.44 um, site `st_dbl` in lef/st_dbl_site.lef) and sit over two rows of sky130_fd_sc_hd cells: VGND on met1 at the bottom and top edges, VPWR in the middle, one n-well band across both halves. Logic cells are tapless. Our own st_tapvpwrvgnd_1 ties the substrate and the well. The n-channel rows start 0.37 um from the outer rails, so that lvtn stays clear of a stacked or flipped neighbour's, and an n-channel finger is at most 0.51 um wide (doc/design_review.rst, D1).

Each cell is drawn by its own generator (cells/CELL/layout.py) from three PCells of the `stcells` package (stacked_fet, feedback_pair, tap_strip). The schematic is written from the topology and cells/sizes.toml, never from the layout, and the function is written by hand in cells/CELL/cell.toml. So LVS and the logic check compare independent descriptions.

## Getting started

A fresh machine needs the tools listed below. Then:

| command | does |
|---|---|
| `make` | the main job: set-up, every view rebuilt from source, our own checks, extraction and `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make test` | set-up and the tests |

Set-up makes a virtual environment in .venv with the package and its dependencies (klayout, numpy, pytest) from PyPI. It fails with the name of a missing tool.

The project needs these tools on PATH: Magic, Netgen, KLayout, ngspice and `signoff`, with `PDK_ROOT` holding sky130A. `signoff` is the project's sign-off. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which also holds a `todo:` row for every part of the specification not built yet.

| make target | output |
|---|---|
| `cells` | build/gds/CELL.gds |
| `schematics`, `verilog`, `lef` | build/cdl, build/verilog, build/lef (LEF from Magic's `lef write`) |
| `views` | copies the rebuilt CDL, Verilog and LEF into cells/CELL/, where signoff holds them equal to the rebuilt ones |
| `checks` | our stand-ins for what signoff does not judge here (below) |
| `extract` | build/extracted/CELL.spice from `signoff extract` |
| `signoff` | build/signoff/stcells/report.json |
| `studies` | doc/channel_length.md, then cells/sizes.toml and doc/sizing.md, not part of `make` (set `JOBS=N` for N ngspice sessions at once) |

## Where the library stands

| cell | devices | drawn checks | status |
|---|---|---|---|
| st_inv_1 | 6 | drc, abutment, lvs, pex, lef, original and logic pass | no bench, Liberty or block yet |
| st_nand2_1 | 10 | drc, abutment, lvs, pex, lef, original and logic pass | no bench, Liberty or block yet |
| st_nor2_1 | 10 | drc, abutment, lvs, pex, lef, original and logic pass | no bench, Liberty or block yet |
| st_tapvpwrvgnd_1 | 0 | drc, abutment, lvs, pex and lef pass (original does not apply) | |

Every other cell of the specification, the test block, the faults, the benches and the remaining studies and characterisation are still to come, each with its row in signoff/pending.

st_nand2_1 and st_nor2_1 share one floorplan (`two_input_gate` in stcells/template.py), and each cell's layout.py writes by hand which net sits at each contact column. Gates B and A run straight through all four rows. The feedback pair sits on the left with a split gate, so N2's part of the poly has a contact of its own, which the planned N2 fault can move to VGND. P2 is drawn as two fingers: the second ends on the upper p-channel row's first column (mp), and N2's diffusion runs on to the upper n-channel row's first column (mn), so the second finger costs no site (doc/design_review.rst, D11). The cells are seven sites wide: the pair's columns, the rows' three columns and one more on the right, where mn crosses the middle rail on li1. The floorplan holds a P2 finger to 0.47 um, and with two fingers P2 as wide as P1_B, an upper p-channel device to 0.62 um and an n-channel finger to 0.51 um (D7).

Two things are ours to check, because signoff does not judge them for this library. Both are listed in signoff/pending with a reason starting 'tool:'.

- signoff's abutment check lays every double-height row upright, so no top edge of ours meets another. `python -m stcells.checks.flipped_rows` runs the kit's KLayout deck on every ordered pair of our cells with the upper one flipped onto the shared VGND rail, stepped across the lower one a site at a time, and fails on any marker.
- signoff does not judge a tap cell's ties in the cell itself. `python -m stcells.checks.tap_ties` follows each rail of st_tapvpwrvgnd_1 through mcon, li1 and licon and fails unless both VGND rails reach p-tap outside the well and VPWR reaches n-tap inside it.

## Channel length

Every device of every cell has L = 0.18 um. The channel-length study (doc/channel_length.md, made by `make studies` on commit 7086e1b) re-sized st_inv_1's schematic at each candidate L to centre at 250 mV (tt, 25 C, 0.5 V) with drawable single-finger widths, N0 and N1 sharing one as do P0 and P1, and measured it:

| L (um) | centre error (mV) | hysteresis tt / ss (mV) | sigma VT+ / VT- (mV) | least hysteresis of 30 samples (mV) | width (sites) | FO1 rise / fall (ns) |
|---|---|---|---|---|---|---|
| 0.15 | +23.1, not centred | 116.2 / 118.1 | 14.49 / 15.10 | 88.6 | 5 | 160 / 134 |
| 0.18 | +7.8 | 117.6 / 112.9 | 13.59 / 14.46 | 90.3 | 5 | 334 / 258 |
| 0.20 | -0.0 | 115.6 / 110.4 | 12.80 / 14.28 | 89.7 | 6 | 460 / 344 |
| 0.25 | -8.5 | 99.9 / 90.9 | 12.32 / 12.27 | 78.4 | 6 | 934 / 660 |
| 0.35 | -49.8, not centred | 93.0 / 77.8 | 9.36 / 9.98 | 81.4 | 6 | 3566 / 1964 |

At 0.15 um no drawable sizes come within 10 mV of the centre, and at 0.35 um the hysteresis at ss falls under the 80 mV of the specification, so both are out. The spread of the trip points hardly changes from 0.15 to 0.20 um (sigma 12.8 to 15.1 mV), so a longer channel buys little margin against mismatch there. At 0.25 um the spread falls by 1.3 to 2.2 mV, but the hysteresis falls by 18 mV, so the worst of 30 samples keeps 18.4 mV above the 60 mV row instead of 30.3 mV, and the delay nearly triples. Between 0.18 and 0.20 um sigma falls by 0.8 mV (VT+) and 0.2 mV (VT-) and the worst sample differs by 0.6 mV, while 0.20 um costs a sixth site and 33 to 38% more delay. So we take 0.18 um, where the centre is 7.8 mV off (inside the 10 mV target) and the worst sample keeps 90.3 mV. The first run of the study, on commit 5691fd9, let N0 and N1 differ, which cannot be drawn (D10). Its 0.18 um row is the same in both runs. The search assumes no direction of a width's effect, because at 0.25 um a wider P2 raises VT- (D9).

## Sizing

The sizes in cells/sizes.toml come from `python -m stcells.sizing` (`make studies`), recorded in doc/sizing.md (run on commit c2414ea, 66 s with six ngspice workers). It searches widths on the 0.01 um grid and finger counts on the schematic at L = 0.18 um, asks each cell's layout generator whether a size can be drawn and in how many sites before simulating it, and takes the fewest sites that meet every target. Devices on one diffusion share one width, because a width step within a stack fails poly.7 and poly.4 (D10). Every target is met:

| cell | widths of one finger (um) | centre tt (mV) | hysteresis tt / ss (mV) | least of 30 samples (mV) | width | kit cell |
|---|---|---|---|---|---|---|
| st_inv_1 | N0, N1 0.51; N2 0.42; P0, P1 0.42; P2 0.59 | 257.6 | 117.2 / 113.3 | 90.0 | 5 sites, 12.51 um2 | inv_1, 3.75 um2 |
| st_nand2_1 | N0, N1 0.51; N2 0.42; P0 0.42; P1 and P2 (two fingers) 0.43 | 256.7 | 122.8 / 110.1 | 105.4 | 7 sites, 17.52 um2 | nand2_1, 3.75 um2 |
| st_nor2_1 | N0, N1 0.51; N2 0.42; P0 0.42; P1 and P2 (two fingers) 0.42 | 253.7 | 123.7 / 106.1 | 104.3 | 7 sites, 17.52 um2 | nor2_1, 3.75 um2 |

The centre and hysteresis are those of the worse input on the schematic (tt or ss, 25 C, 0.5 V), the other input held where the switching one alone controls the output (B high in st_nand2_1, low in st_nor2_1). With one P2 finger st_nand2_1 misses the centre by 1.4 mV, which is why P2 has two. st_nor2_1 would centre 8.4 mV high with one finger, and the sizing takes the nearer centre among options of equal sites (D14). Kit areas are those of sky130_fd_sc_hd__inv_1, __nand2_1 and __nor2_1. The extracted cells are not yet held to the 20 mV centre of the specification, which comes with their benches.

## Figures

| figure | st_inv_1 | st_nand2_1 | st_nor2_1 | kit | run |
|---|---|---|---|---|---|
| area | 12.51 um2 (5 sites) | 17.52 um2 (7 sites) | 17.52 um2 (7 sites) | 3.75 um2 each (sky130_fd_sc_hd__inv_1, __nand2_1, __nor2_1) | `signoff run` in .ci/run on commit f339b73 (lvs figure) |
| extracted wiring capacitance | 4.63 fF | 6.37 fF | 6.47 fF | | the same run (pex figure) |

st_tapvpwrvgnd_1 is 2.50 um2 (1 site, double height) against 1.25 um2 for the single-height sky130_fd_sc_hd__tapvpwrvgnd_1, from the same run.

st_inv_1 is double height and five sites wide. Its li1 crossings of the middle rail keep 0.26 um from the cell's sides, clear of a neighbour's li1 rail, and these two columns set the width.

## CI and budgets

.ci/run installs what it uses, runs `make test`, rebuilds every view, runs our own checks, extraction and the whole `signoff run`, prints signoff/pending and each step's wall time. It fails when any step fails.

| step | budget on 2 cores | measured |
|---|---|---|
| set-up and pytest | 4 min | 69 s |
| cells, schematics, LEF | 3 min (with own checks and extraction) | 4 s |
| own checks | | 7 s |
| extraction | | 3 s |
| characterisation | 10 min | not built |
| block | 6 min | not built |
| signoff run | 27 min | 15 s |

The measured column is from .ci/run on a clean clone of commit f339b73 under `taskset -c 0,1`, with an empty HOME. The tests include one reduced point of the channel-length study (L = 0.18 um, three samples) and a reduced sizing run of st_inv_1 (two samples), each held to the committed result. Neither whole study is part of CI: on an eight-core machine the channel-length study took 22 s and the sizing 66 s with six ngspice workers.

## Documents

- doc/design_review.rst: the review table, with the test or run that covers each case.
- doc/channel_length.md: the channel-length study's table, written by `make studies`.
- doc/sizing.md: the sizing's record of every option it simulated, written by `make studies` with cells/sizes.toml.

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

## Where the library stands

| cell | devices | drawn checks | status |
|---|---|---|---|
| st_inv_1 | 6 | drc, abutment, lvs, pex, lef, original and logic pass | no bench, Liberty or block yet |
| st_tapvpwrvgnd_1 | 0 | drc, abutment, lvs, pex and lef pass (original does not apply) | |

Every other cell of the specification, the test block, the faults, the studies and characterisation are still to come, each with its row in signoff/pending. Sizes are provisional: every device is 0.42 um wide at L = 0.18 um, the planning point of the architecture. The channel-length study has not run yet, so no L is chosen.

Two things are ours to check, because signoff does not judge them for this library. Both are listed in signoff/pending with a reason starting 'tool:'.

- signoff's abutment check lays every double-height row upright, so no top edge of ours meets another. `python -m stcells.checks.flipped_rows` runs the kit's KLayout deck on every ordered pair of our cells with the upper one flipped onto the shared VGND rail, stepped across the lower one a site at a time, and fails on any marker.
- signoff does not judge a tap cell's ties in the cell itself. `python -m stcells.checks.tap_ties` follows each rail of st_tapvpwrvgnd_1 through mcon, li1 and licon and fails unless both VGND rails reach p-tap outside the well and VPWR reaches n-tap inside it.

## Figures

| figure | st_inv_1 | kit | run |
|---|---|---|---|
| area | 12.51 um2 (5 sites) | 3.75 um2 (sky130_fd_sc_hd__inv_1) | `signoff run` in .ci/run on commit f157272 (lvs figure) |
| extracted wiring capacitance | 4.68 fF | | the same run (pex figure) |
| area of st_tapvpwrvgnd_1 | 2.50 um2 (1 site, double height) | 1.25 um2 (sky130_fd_sc_hd__tapvpwrvgnd_1, single height) | the same run |

st_inv_1 is double height and five sites wide. Its li1 crossings of the middle rail keep 0.26 um from the cell's sides, clear of a neighbour's li1 rail, and these two columns set the width.

## CI and budgets

.ci/run installs what it uses, runs `make test`, rebuilds every view, runs our own checks, extraction and the whole `signoff run`, prints signoff/pending and each step's wall time. It fails when any step fails.

| step | budget on 2 cores | measured |
|---|---|---|
| set-up and pytest | 4 min | 38 s |
| cells, schematics, LEF | 3 min (with own checks and extraction) | 3 s |
| own checks | | 7 s |
| extraction | | 2 s |
| characterisation | 10 min | not built |
| block | 6 min | not built |
| signoff run | 27 min | 14 s |

The measured column is from .ci/run on a clean clone of commit f157272 under `taskset -c 0,1`, with an empty HOME.

## Documents

- doc/design_review.rst: the review table, with the test or run that covers each case.

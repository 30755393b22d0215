# avid-schmitt: Schmitt-trigger cells for SKY130

We are building a small SKY130 standard-cell library of Schmitt-trigger (ST) logic gates, and the routed test block that will measure them on a shuttle. The silicon is to answer one question: do ST gates hold their noise margin at and below 0.5 V better than plain static CMOS?

Each ST gate follows the six-transistor Schmitt trigger of the thesis on the CMOS Schmitt trigger in weak inversion (Section 1.4 for the inverter, Section 4.2 for the gates). The pull-down network is drawn twice, from VGND to the inner node `mn` and from `mn` to Y, and the pull-up network twice through `mp`. The feedback devices N2 (`mn` to VPWR) and P2 (`mp` to VGND) are driven by Y, so a gate of m inputs has 4m + 2 devices. Every NMOS is nfet_01v8_lvt and every PMOS is pfet_01v8, all at one channel length.

Cells are double height (5.44 um, site `st_dbl` in lef/st_dbl_site.lef) and sit over two rows of sky130_fd_sc_hd cells: VGND on met1 at the bottom and top edges, VPWR in the middle, one n-well band across both halves. Logic cells are tapless. Our own st_tapvpwrvgnd_1 ties the substrate and the well. The n-channel rows start 0.37 um from the outer rails, so that lvtn stays clear of a stacked or flipped neighbour's, and an n-channel finger is at most 0.51 um wide (doc/design_review.rst, D1).

Each cell is drawn by its own generator (cells/CELL/layout.py) from three PCells of the `stcells` package (stacked_fet, feedback_pair, tap_strip). The schematic is written from the topology and cells/sizes.toml, never from the layout, and the function is written by hand in cells/CELL/cell.toml. So LVS and the logic check compare independent descriptions.

## Getting started

A fresh machine needs the tools listed below. Then:

| command | does |
|---|---|
| `make` | the main job: set-up, every view rebuilt from source, our own checks, extraction, characterisation of our cells and the kit's, the second methods and kit figures, and `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make test` | set-up, our cells and the kit's extracted, and the tests |

Set-up makes a virtual environment in .venv with the package and its dependencies (klayout, liberty-parser, matplotlib, numpy, pytest) from PyPI. It fails with the name of a missing tool.

The project needs these tools on PATH: Magic, Netgen, KLayout, ngspice and `signoff`, with `PDK_ROOT` holding sky130A. `signoff` is the project's sign-off. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which also holds a `todo:` row for every part of the specification not built yet.

| make target | output |
|---|---|
| `cells` | build/gds/CELL.gds |
| `schematics`, `lef` | build/cdl, build/lef (LEF from Magic's `lef write`) |
| `views` | copies the rebuilt CDL, Verilog and LEF into cells/CELL/ and the Liberty into lib/, where signoff holds them equal to the rebuilt ones |
| `checks` | our stand-ins for what signoff does not judge here (below) |
| `extract` | build/extracted/CELL.spice from `signoff extract` |
| `lib` (or `liberty`) | build/lib/stcells__CORNER.lib, every cell at the four corners (set `JOBS=N` for N ngspice sessions at once) |
| `kit-lib` | build/kit_lib/kit_hd__CORNER.lib, the kit's inv_1, nand2_1 and nor2_1 extracted from the kit's layouts and characterised by the same code at the four corners; never committed |
| `verilog` | build/verilog/CELL.v with the delays of tt_025C_1v80 and CELL_0v50.v with those of tt_025C_0v50, read from build/lib |
| `second-methods` | st_inv_1's figures at tt, 0.5 V against a slower ramp, a DC sweep, the hand value, a loop of two cells under stepped noise, plain ring transients and the Liberty's ring frequency, its Liberty leakage and energy against runs of their own, and ls_lh_1's bench delays against one edge each (below); fails beyond their limits |
| `kit-figures` | the kit's inv_1, nand2_1 and nor2_1 measured by our decks, rings included, at both 0.5 V corners, and each central cell's tables at one point beside the kit cell's |
| `peer` | CharLib beside our characteriser on the kit's inv_1 at tt_025C_1v80, in an environment of its own under build/peer; not part of `make` |
| `signoff` | build/signoff/stcells/report.json and build/signoff/stcells_0v50/report.json |
| `analysis` | doc/analysis.md: the weak-inversion model's figures at n = 1 and at the fitted slope factors, beside the extracted cells' lowest supplies with hysteresis and at unity gain (CI writes build/analysis.md) |
| `studies` | doc/channel_length.md, then cells/sizes.toml and doc/sizing.md, then doc/noise_margin.md with its plot and samples (`noise-margin` alone), not part of `make` (set `JOBS=N` for N ngspice sessions at once) |

## Where the library stands

| cell | devices | drawn checks | status |
|---|---|---|---|
| st_inv_1 | 6 | drc, abutment, lvs, pex, lef, original and logic pass | Liberty at four corners; hysteresis, mismatch, centre and ring-start rows pass; in the routed block |
| st_nand2_1 | 10 | drc, abutment, lvs, pex, lef, original and logic pass | Liberty at four corners; hysteresis, mismatch, centre and ring-start rows pass; in the routed block |
| st_nor2_1 | 10 | drc, abutment, lvs, pex, lef, original and logic pass | Liberty at four corners; hysteresis, mismatch, centre and ring-start rows pass; in the routed block |
| ls_lh_1 | 8 (12 fingers) | drc, abutment, lvs, pex, lef, original and logic pass | Liberty at four corners; lowest-VDDL rows at tt and ss pass, the 200 mV stretch does not; in the routed block |
| st_tapvpwrvgnd_1 | 0 | drc, abutment, lvs, pex and lef pass (original does not apply) | listed in the Liberty with its area and leakage |

The first test block, with the rings of the central cells, is built and routed (Test block below). Every other cell of the specification, the block's chains, array and decoder, the A1 and B1 fault and the remaining studies are still to come, each with its row in signoff/pending.

The library has two sign-off configurations. signoff/stcells.toml (kind cells) holds the drawn checks and the 1.8 V corners, tt_025C_1v80 and ss_100C_1v60, with the models cells/CELL/CELL.v. signoff/stcells_0v50.toml (kind models, on the netlists that `signoff extract` writes for the first) holds the 0.5 V corners, the specification rows, their benches and the N2 fault, with the models cells/CELL/CELL_0v50.v. A third, signoff/kit.toml (kind models), judges our characteriser's tables of the nearest kit cells against the kit's own (see The kit's cells). `make signoff` runs all three and fails if any fails.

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

The centre and hysteresis are those of the worse input on the schematic (tt or ss, 25 C, 0.5 V), the other input held where the switching one alone controls the output (B high in st_nand2_1, low in st_nor2_1). With one P2 finger st_nand2_1 misses the centre by 1.4 mV, which is why P2 has two. st_nor2_1 would centre 8.4 mV high with one finger, and the sizing takes the nearer centre among options of equal sites (D14). Kit areas are those of sky130_fd_sc_hd__inv_1, __nand2_1 and __nor2_1. The benches below hold the extracted cells to the specification's 20 mV centre.

## Benches

Each central cell has one deck, benches/CELL.sp, which `signoff run` simulates on the extracted cell at each corner of its rows. The input ramps 5 s up and 5 s back down in 1000 steps each, slow enough that the output follows within a millivolt. A DC sweep cannot be used, because under the kit's HSPICE start-up (`ngbehavior=hsa`) it loses the branch a hysteretic cell is on. Each input of a two-input gate is swept in turn while the other sits where it does not control the output (high for st_nand2_1, low for st_nor2_1), then both ramp together, each sweep in a transient of its own on the same instance. The deck writes each sweep into the run's folder, and the bench's post script, `python3 -m stcells.bench`, prints the figures from them. It imports only the standard library, because signoff runs it with whatever python3 is on PATH.

| figure | definition |
|---|---|
| vt_plus_X_mv, vt_minus_X_mv | input X's level where Y falls through VDD/2 on the rising ramp, and rises through it on the falling ramp |
| hysteresis_mv | least VT+ - VT- over the inputs, each pair taken within one input |
| centre_error_mv | largest \|(VT+ + VT-)/2 - VDD/2\| over the inputs |
| pattern_shift_mv | centre with both inputs ramping together, less the single-input centre farthest from it |
| snm_keep0_mv, snm_keep1_mv | side of the largest square between the curves of a loop of two cells, the stage holding 0 on its falling-input branch and the other stage on its rising-input branch (the other way round for keep 1), least over the inputs |

In a loop of two equal cells the two keep margins are mirror images and come out equal (doc/design_review.rst, D16). benches/mismatch.sp sweeps all three cells in one session, with no ring, for the 30 mismatch samples. Mismatch is drawn for each instance, so every input of a cell is swept on one instance, and a sample's hysteresis is that of one cell (D15).

### Rings

Each central cell's deck also holds a three-stage ring of the extracted cell, searched after the DC sweeps in the same ngspice session by benches/ring_search.inc. The ring runs from a supply of its own, held at 0 V through the DC sweeps. The st_nand2_1 ring takes its enable, en, at the ring's supply on all three B inputs, and the st_nor2_1 ring its active-low en_n at 0 V on all three, as the block will. `.ic v(r1)=0` releases the ring from a logic state at t = 0, as the block's enable will. The wiring between stages is not modelled until the block is routed.

The ring is read at r3 as the block will read it. r3 drives two st_inv_1 in series, and an ls_lh_1 on VDDH takes A_N from the first and A from the second, with 5 fF on X. No ring node carries a gate of the shifter. Its n1 swings 1.8 V, and with A on r3, as the first benches had it, each edge of n1 pushed r3 back against its own edge and the benches measured the shifter's kick, not the cell (design review D52 and V1). `stcells.dc_runs.bench_deck` refuses a ring deck with a shifter gate on a ring node, without a shifter reading r3 through the two inverters, or with the stages' side inputs on anything but one enable net, and tests/test_ring_tap.py holds every ring deck to the same rule.

A supply counts as started when each of the last three periods of r3 swings through 10% and 90% of the supply and the last of them ends within two periods of the transient's end. The search starts at the corner's VDD, tries VDD - 50 mV next and then bisects towards 0 V until the lowest start and the highest non-start below it lie within 10 mV, so it never tries a supply below one that did not start. ring_start_mv is the lowest start, at most 7.0 mV above the true limit from 0.5 V. Each transient lasts 50 periods of a guess, at 200 points a period at VDD, where ring_khz is read, and 80 below it. The first guess is 10 us at 0.5 V, scaled for other supplies. Below VDD the guess is the last start's period, scaled by the slow-down expected from the slope of the two lowest starts, which the step of 50 mV measures before the first long step down. A transient that held fewer than 40 periods, whose period was under half the guess, or with fewer than four rises but a crossing in its second half, runs again with a better guess, at most twice a supply (D17, D20). A search that stays undecided prints no ring_start_mv, and neither does a ring that does not start at VDD, so the row fails in both cases (D22). The search's crossing measures are listed in the bench's `may_fail`, so a ring that does not run never voids the DC figures of the same session (R10, D18).

The same transients also judge the read-out. X follows in a run where the ring starts when every period of X in the transient's second half, between rising crossings of VDDH/2, swings through 10% and 90% of VDDH and lies within 10% of the ring's period, there are at least three of them, and the last ends within two ring periods of the transient's end. So a dropped or doubled pulse fails the supply, as it would miscount in the divider (D59). X is judged in its own periods, not at the ends of A's halves as ls_lh_1's bench judges ideal inputs. A_N leads A by one inverter, and the shifter turns back on A_N's rise, so at low VDDL X is high for only part of each period (D56). readout_start_mv is the lowest supply at which X followed, above every supply at which it did not. Where X did not follow at the ring's lowest start, the search bisects between the two, in at most 20 more transients, to within 10 mV. X is judged only where the ring starts, so readout_start_mv never lies below ring_start_mv. Below ring_start_mv a ring can still run short of 10% and 90% of its supply while X follows it, so the silicon can show a lower start than either figure. A read-out that does not follow at VDD, or whose search stays undecided, prints no readout_start_mv and says why.

| figure | definition |
|---|---|
| ring_start_mv | lowest supply at which the ring, with its tap, was found to start |
| readout_start_mv | lowest supply at which ls_lh_1's X was found to follow the ring through its tap |
| ring_khz | the ring's frequency at the corner's VDD |

### Results

The figures of the CI run on commit ef76522 (`.ci/run` on a clean clone under `taskset -c 2,3`), with the nearest kit cells measured by the same decks on their netlists from `signoff extract` (`make kit-figures`, same run). A kit cell's ring keeps our buffer and shifter on its tap:

| corner | cell | hysteresis (mV) | centre error (mV) | pattern shift (mV) | keep 0 (mV) | keep 1 (mV) |
|---|---|---|---|---|---|---|
| tt_025C_0v50 | st_inv_1 | 117.2 | 7.8 |  | 290.8 | 290.8 |
| tt_025C_0v50 | sky130_fd_sc_hd__inv_1 | 0.0 | 41.2 |  | 186.3 | 186.3 |
| tt_025C_0v50 | st_nand2_1 | 122.6 | 7.0 | 30.1 | 293.2 | 293.2 |
| tt_025C_0v50 | sky130_fd_sc_hd__nand2_1 | 0.0 | 40.3 | 30.0 | 185.4 | 185.4 |
| tt_025C_0v50 | st_nor2_1 | 124.1 | 3.8 | -28.1 | 293.4 | 293.4 |
| tt_025C_0v50 | sky130_fd_sc_hd__nor2_1 | 0.0 | 44.0 | -28.0 | 184.5 | 184.5 |
| ss_025C_0v50 | st_inv_1 | 113.3 | 6.3 |  | 285.5 | 285.5 |
| ss_025C_0v50 | sky130_fd_sc_hd__inv_1 | 0.1 | 59.7 |  | 167.2 | 167.2 |
| ss_025C_0v50 | st_nand2_1 | 110.2 | 9.4 | 28.6 | 278.1 | 278.1 |
| ss_025C_0v50 | sky130_fd_sc_hd__nand2_1 | 0.1 | 62.4 | 36.8 | 160.4 | 160.4 |
| ss_025C_0v50 | st_nor2_1 | 106.5 | 6.9 | -29.0 | 276.2 | 276.2 |
| ss_025C_0v50 | sky130_fd_sc_hd__nor2_1 | 0.1 | 65.2 | -29.5 | 159.6 | 159.6 |

Our cells' hysteresis, centre error, keep 0 and ring figures equal, to the printed digit, those of `signoff run` in the same run. Every hysteresis, mismatch, centre and ring-start row passes. The least hysteresis of 30 mismatch samples is 94.3 mV for st_inv_1, 104.1 mV for st_nand2_1 and 104.6 mV for st_nor2_1, against 60 mV. The kit cells show no hysteresis at 0.5 V (0.1 mV at most, the ramp's lag), and their centres lie 40 to 65 mV from VDD/2. Their keep margins stay under VDD/2, as for any plain gate, while ours exceed it at both corners. Pattern shifts are alike in both libraries.

Each ring is also searched with nothing on r3 (`make kit-figures`, in CI), so the tap's cost shows beside the block's figure:

| corner | cell | ring start (mV) | ring start, nothing on r3 (mV) | read-out start (mV) | ring at VDD (kHz) | ring at VDD, nothing on r3 (kHz) |
|---|---|---|---|---|---|---|
| tt_025C_0v50 | st_inv_1 | 147.7 | 133.6 | 253.1 | 319.4 | 361.1 |
| tt_025C_0v50 | sky130_fd_sc_hd__inv_1 | 323.4 | 281.2 | 323.4 | 188.3 | 229.2 |
| tt_025C_0v50 | st_nand2_1 | 189.8 | 175.8 | 189.8 | 250.4 | 279.8 |
| tt_025C_0v50 | sky130_fd_sc_hd__nand2_1 | 316.4 | 288.3 | 316.4 | 151.4 | 181.7 |
| tt_025C_0v50 | st_nor2_1 | 140.6 | 140.6 | 175.8 | 146.4 | 163.6 |
| tt_025C_0v50 | sky130_fd_sc_hd__nor2_1 | 358.6 | 316.4 | 358.6 | 80.1 | 95.1 |
| ss_025C_0v50 | st_inv_1 | 189.8 | 175.8 | 260.2 | 118.5 | 133.6 |
| ss_025C_0v50 | sky130_fd_sc_hd__inv_1 | 428.9 | 358.6 | 428.9 | 33.1 | 39.8 |
| ss_025C_0v50 | st_nand2_1 | 239.1 | 225.0 | 239.1 | 90.8 | 101.2 |
| ss_025C_0v50 | sky130_fd_sc_hd__nand2_1 | 407.8 | 365.6 | 407.8 | 28.5 | 33.7 |
| ss_025C_0v50 | st_nor2_1 | 189.8 | 182.8 | 225.0 | 57.6 | 64.2 |
| ss_025C_0v50 | sky130_fd_sc_hd__nor2_1 | 456.2 | 393.8 | 456.2 | 14.0 | 16.4 |

Our rings start at 140.6 to 189.8 mV at tt and 189.8 to 239.1 mV at ss, and the kit's at 316.4 to 358.6 mV and 407.8 to 456.2 mV, so every kit ring would miss the 300 mV row at both corners. With nothing on r3 the kit's inv_1 and nand2_1 rings would start under it at tt, at 281.2 and 288.3 mV. The kit's cells use pfet_01v8_hvt, and at 0.5 V their rings run at 55% to 60% of the frequency of ours at tt and 24% to 31% at ss.

The tap's first st_inv_1 costs our rings 0 to 14.1 mV of start, two bisection steps at most, and 10 to 12% of their frequency at VDD. It costs the kit's rings 28.1 to 42.2 mV at tt and 42.2 to 70.3 mV at ss. With A on r3, as in the CI run on a439a34, st_nand2_1's ring started at 260.2 mV (tt) and 288.3 mV (ss), and no kit ring started at ss. With the buffered tap it starts at 189.8 mV at tt, within a bisection step of the 192 mV that the review's probe read for the same tap (design review D52).

The read-out starts above the ring for st_inv_1, at 253.1 mV against 147.7 mV at tt and 260.2 mV against 189.8 mV at ss, and for st_nor2_1, at 175.8 mV against 140.6 mV at tt and 225.0 mV against 189.8 mV at ss. Just below the read-out's start X still makes one pulse a period but stops short of 90% of VDDH (1.56 V at 246.1 mV for st_inv_1 at tt), because its high time shrinks as the second st_inv_1 and the shifter slow (D57). The st_inv_1 figures are those of the bench's ring of three st_inv_1, not of the block's ring, whose enable stage is st_nand2_1 (D65). For st_nand2_1 and every kit ring the two starts are equal.

The N2 fault (tests/faults/st_nand2_1_n2_gate_cut.patch) cuts N2's gate from Y in st_nand2_1's layout and ties it to VGND, with the same change in the topology and the committed CDL, so the faulted copy still passes LVS. P2 still works with N2 cut, so the cell keeps 62.2 mV of hysteresis at tt and 57.4 mV at ss. The 80 mV hysteresis row is what catches the fault. The 60 mV mismatch row, run at tt, would not. The link is drawn by the shared `two_input_gate`, so the patch changes it there for st_nand2_1 alone.

`make second-methods` checks the bench's figures of st_inv_1 at tt, 0.5 V against a ramp ten times slower and a DC sweep under ngspice's own start-up, within 5 mV, and the keep margins against the ideal-step value min(VT+, VDD - VT-) from the same sweep, within 15%. From the same run:

| method | VT+ (mV) | VT- (mV) | hysteresis (mV) | centre (mV) |
|---|---|---|---|---|
| bench | 316.36 | 199.19 | 117.17 | 257.78 |
| ramp 10 times slower | 316.53 | 199.30 | 117.23 | 257.92 |
| DC sweep without hsa | 316.74 | 199.26 | 117.47 | 258.00 |

| keep margin | bench (mV) | ideal steps by hand (mV) |
|---|---|---|
| keep 0 | 290.75 | 300.81 |
| keep 1 | 290.75 | 300.81 |

The keep margins are also held within 10 mV of a transient of two extracted st_inv_1 in a loop. A noise source in series with each input moves it towards its switching point, starting from the held state, and steps up by 1 mV every 2 ms until the loop flips. The keep margin is the last level held. Each level lasts 2 ms, long against a stage delay of a few microseconds, because just past its margin the loop is slow to flip.

| keep margin | bench (mV) | loop transient (mV) |
|---|---|---|
| keep 0 | 290.75 | 290 |
| keep 1 | 290.75 | 290 |

The ring's and the read-out's starts are each checked by two plain transients of the bench's ring, 10 mV above and below the start that the search found, each 100 periods long at 100 points a period, and judged by a Python reading of the same rules (`stcells.bench.ring_runs` and `stcells.bench.readout_runs`):

| figure | found by the search (mV) | plain transient (mV) | ring starts | X follows | period (us) |
|---|---|---|---|---|---|
| ring_start_mv | 147.66 | 157.66 | yes | no | 1396.9 |
| ring_start_mv | 147.66 | 137.66 | no | no | 2044.8 |
| readout_start_mv | 253.12 | 263.12 | yes | yes | 164.9 |
| readout_start_mv | 253.12 | 243.12 | yes | no | 247.6 |

The ring frequency at VDD is held within 10% of 1/(6 t), where t is the mean of the six rise and fall delays round the ring in the Liberty of the same corner (`stcells.dc_runs.ring_frequency`). Each stage drives the next one's input capacitance, and r3 also the input of the tap's first st_inv_1. Each stage's input slews are the previous stage's output slews, run round the ring until they settle:

| ring frequency of st_inv_1 at tt_025C_0v50 | kHz |
|---|---|
| bench (ring_khz) | 319.4 |
| 1/(6 t) from the Liberty, stage loads 2.16, 2.16 and 4.32 fF | 322.8 |

The Liberty's ring runs 1.1% faster than the bench's. With A on r3, as in the CI run on commit a439a34, r3 also carried the shifter's A and the same check read 275.5 kHz against the bench's 285.8 kHz, and with the pin capacitance taken to the end of each window, as before D51, 256.8 kHz (CI run on d45f354).

`python -m stcells.tap_kick`, also in `make second-methods`, shows the cause of D52 on the extracted cells at tt, VDDL = 0.25 V. Two st_nand2_1 stages from an ideal edge drive r3, which carries the next stage and either the first benches' tap (A on r3, A_N from one st_inv_1) or the buffered one, with ls_lh_1 on 1.8 V and 5 fF on X. The push-back is the greatest move of a node against its own edge while n1 crosses from 10% to 90% of VDDH or back. With A on r3, n1's slow edge overlaps r3's own, so r3's net change across it would mostly show r3's edge, not the kick. From the CI run on commit ef76522:

| variant | edge of n1 | r3 pushed back (mV) | A pushed back (mV) |
|---|---|---|---|
| A on r3 | fall | 11.33 | |
| A on r3 | rise | 31.00 | |
| buffered | fall | 1.31 | 16.39 |
| buffered | rise | 0.00 | 14.17 |

With A on r3 each edge of n1 pushes r3 back by 11 to 31 mV, against a ring supply of 250 mV. With the buffer r3 hardly moves, and A, on the second st_inv_1, takes the push. The second method draws the charge that flowed into pin A during r3's push-back on n1's fall out of r3 as a square current pulse over the same time, with the shifter's A on a copy of r3 so that the shifter still switches but no longer loads r3, and holds r3's move within 25% of the push-back. In the same run it drew 0.255 fC over 18.7 us and moved r3 by 9.11 mV against the 11.33 mV push-back, 20% apart.

## Level shifter

ls_lh_1 takes a ring or chain output from VDDL, where our cells run, up to VDDH = 1.8 V, where the block's read-out runs in kit cells. The kit's own shifter does not switch from 0.8 V or below (design review P2). Ours is a current-limited cross-coupled stage. N1 and N2 pull n1 and n2 down from A and its complement A_N, and each pull-up leg runs from VPWR through a cross-coupled pfet (P1, P2) and a diode-connected pfet (D1, D2). The diode makes a leg's current fall exponentially as its node rises, as the subthreshold input device's does, so the stage flips on the ratio of the input pair's on and off currents, not against a pull-up in strong inversion. n1 and n2 rise only to within a subthreshold drop of VPWR, so X is n1 inverted (NO, PO), whose pfet is then nearly off. The cell needs no supply on the input side, because A and A_N both come from our inverters in VDDL.

| device | drain | gate | source | W (um) |
|---|---|---|---|---|
| N1 | n1 | A | VGND | 3 fingers of 0.51 |
| N2 | n2 | A_N | VGND | 3 fingers of 0.51 |
| P1, P2 | d1, d2 | n2, n1 | VPWR | 0.42 |
| D1, D2 | n1, n2 | n1, n2 | d1, d2 | 0.42 |
| NO | X | n1 | VGND | 0.42 |
| PO | X | n1 | VPWR | 0.42 |

Every device is at L = 0.18 um, nfet_01v8_lvt or pfet_01v8 as in every cell. Unlike the ST cells, the devices, their sizes and the complement pair are listed in cells/ls_lh_1/cell.toml (kind `shifter`), from which the CDL is written.

| port | direction | level |
|---|---|---|
| A, A_N | input | 0 to VDDL, complementary |
| X | output | 0 to VPWR |
| VPWR, VPB | supply | VDDH, 1.8 V at every corner |
| VGND, VNB | ground | 0 V |

The cell is double height and eight sites wide. N1's three fingers sit in the lower n-channel row and N2's in the upper one, drawn alike, each pair's gates joined by a bar in the npc band and contacted over a drain. On the right the lower p-channel row holds D1, P1 and PO on one diffusion and the upper row P2 and D2, with D1 under P2 and P1 under D2 on two gates that cross the middle rail, so the cross-coupling is drawn in poly. NO sits under PO on their own gate. The first column is 0.37 um in from the left side, so that the pairs' lvtn clears a kit neighbour's hvtp band by 0.38 um. Three fingers a pair rather than two cost a site and hold the lowest VDDL against mismatch (design review D43).

In both sign-off configurations the cell has `bias = {VPWR = "vddh", VPB = "vddh"}`, `levels` that drive A and A_N from 0 to the corner's VDD (the swept VDDL) and read X against 10% and 90% of VDDH, and `legal = "A ^ A_N"`. `vddh` is a parameter of every corner in the limits files, and cell.toml names it (`vpwr = "vddh"`), so the benches, signoff and the characteriser take VDDH from one place. Its Liberty gives VPWR and VPB the voltage VDDH and A and A_N the input_signal_level VDDL, from the library's voltage_map of both, and marks the cell as a level shifter of type LH, as the kit's shifters are marked. The cell has no pin on VDDL, so its inputs have no related_power_pin. The characteriser takes the output's swing, energy and leakage at VPWR, drives A_N with the opposite ramp, and spans the input transitions of the other cells at the same corner, since those drive it (D48). Its output slew bends where the input ramp outruns its own flip, so a shifter has eleven input transitions where the other cells have seven.

### Bench

benches/ls_lh_1.sp holds VPWR at VDDH with 5 fF on X, and a three-stage st_inv_1 ring on VDDL read at r3 as in the block, through two st_inv_1 in series and a second ls_lh_1 with 5 fF on its output. For each trial VDDL the ring runs first, in the same session, and its period comes from its last four rising crossings. A trial fails if the ring's last three periods do not swing through 10% and 90% of VDDL. A and A_N then swing from 0 to VDDL as ideal complementary square waves at eight times the ring's frequency, with edges of 5% of their period. At the end of each half of periods 3 to 6, as A's next edge begins, X must lie within 10% of VGND after a low half and within 10% of VPWR after a high half, and the trial stops at the first half that misses. The search starts at the corner's VDD and bisects towards 50 mV, taken as failing without a trial, until the lowest level that followed and the highest that did not lie within 10 mV. Eight times the ST ring's rate covers the static reference rings to come, about six times faster.

| figure | definition |
|---|---|
| lowest_vddl_mv | the lowest VDDL at which X followed |
| ring_limited | 1 if the trial just below it failed because the ring did not run, 0 if the shifter missed |
| ring_khz | the ring's frequency at the corner's VDD |
| period_ns | the square wave's period at the corner's VDD |
| rise_ns, fall_ns | A's crossing of VDDL/2 to X's crossing of VDDH/2 in the fourth period at the corner's VDD |
| duty_error_pct | X's high time less half the period, in % of the period (fall_ns less rise_ns) |
| energy_fj | energy from VPWR over the fourth period at the corner's VDD, the 5 fF load's included |

### Results

From `signoff run` in .ci/run on a clean clone of commit ef76522 under `taskset -c 2,3`:

| figure | tt_025C_0v50 | ss_025C_0v50 |
|---|---|---|
| lowest VDDL | 225.8 mV | 253.9 mV |
| the trial below it failed by | the shifter | the shifter |
| ring at VDD, with its buffered tap | 319.6 kHz | 118.6 kHz |
| square wave's period at VDD | 391.1 ns | 1054.1 ns |
| rise delay at VDD | 29.52 ns | 110.9 ns |
| fall delay at VDD | 22.54 ns | 82.46 ns |
| duty-cycle error at VDD | -1.79% | -2.70% |
| energy a cycle from VPWR at VDD | 204.5 fJ | 343.4 fJ |

Both rows pass (at most 300 mV at tt and 500 mV at ss). The 200 mV stretch at tt is missed and stands in signoff/pending. At tt the trials followed at 500, 275, 247, 233 and 226 mV and missed at 219 mV, where X reached only 1.46 V by the end of a high half, and at 163 mV. The ring ran at every trial, and ring_limited is 0 at both corners, so the shifter, not the ring, sets the limit. With A on the rate ring's r3, as in the CI run on a439a34, r3 carried the shifter's Miller charge, the ring ran at 286.7 kHz (tt) and 106.4 kHz (ss), and the lowest VDDL was 211.7 and 239.8 mV. The buffered tap runs the ring about 11% faster, so the square wave at eight times its rate is harder to follow. The cell is 20.02 um2 with 5.80 fF of extracted wiring, against 35.03 um2 for the kit's lpflow_lsbuf_lh_hl_isowell_tap_1, which does not switch from 0.8 V or below.

`make second-methods` holds the bench's delays at tt, 0.5 V within 10% of plain transients of the extracted cell, each driven by one edge of A and the opposite edge of A_N, with the bench's edge time, from a state held for twenty bench delays. Swapped edges would miss by -19% (rise) and +40% (fall). From the same run:

| ls_lh_1 at tt_025C_0v50, VDDL = VDD | rise (ns) | fall (ns) |
|---|---|---|
| bench, square wave of 391.1 ns | 29.52 | 22.54 |
| plain transient, one edge of 19.6 ns | 31.52 | 23.80 |

The figures hold for the cell as specified, and the design review records what they do not cover. The shifter follows eight times the ST ring's rate only up to about 1.0 V of VDDL (D41), and in the block A and A_N come from two st_inv_1 in series, so A_N leads A by an inverter's delay and X's high time shrinks at low VDDL (D45, D57). Below its lowest VDDL at ss the held-high state draws microamperes from VDDH (D46). Over 30 mismatch samples at tt, in one run of the bench on the extracted cell with A on the rate ring's r3, which is neither kept nor part of CI, the lowest VDDL had a median of 211.7 mV and passed 300 mV in two samples, 317.2 and 380.5 mV, both set by the shifter (D43).

## Characterisation

`make lib` characterises every cell at the four corners with `python -m stcells.characterise`, on the netlists from `signoff extract`, and writes Liberty with the kit's conventions: 50% delay thresholds, 20% to 80% slews, ns, pF, nW and mA, 7 x 7 NLDM tables and a straight input ramp. The committed files are lib/stcells__CORNER.lib, held equal to the rebuilt ones by signoff's rebuilt check. Each cell and corner is one ngspice session in its own folder, with one thread and the corner's model files included one by one. The sessions share a worker pool as wide as the cores.

- **Index ranges.** A short pre-run drives every arc edge with a 1 ps input edge into 0.5 fF and 20 fF. The loads run from 0.5 fF to the load at which the slower edge reaches 1.5 ns (the kit's default_max_transition) at tt_025C_1v80, and every corner keeps that load, so a cell's loads do not move with the supply. The input transitions of each corner run from its least output slew at 0.5 fF to its greatest at the greatest load, over both edges, so a driver's slew of either edge lies in range. Both indices are geometric, seven points, three digits.
- **Main session.** Every arc, input edge and side state at all 49 points is an instance of the extracted cell with its own supply (VPWR and VPB), input ramp and load. Each load column is a circuit of its own in the session, with a time step of a tenth of the fastest output slew at that load and a window from the pre-run. The window doubles until every output lies within 2% of its rail. One more instance per input state gives the leakage from an operating point.
- **Measures.** Delays and slews come from the first crossings after the ramp starts. An output must start within 10% of one rail and end within 2% of the other, or the run stops with the cell, corner and arc named. Nothing is filled in. At each table point the side state with the greatest delay gives the delay, the slew and the energy (design review D36). The central cells have one side state per arc.
- **Energy, capacitance and leakage.** Internal energy is the supply's charge times VDD from the ramp's start to the window's end, less the leakage of the state before the output's 50% crossing and of the state after it, and less C VDD^2 for a rising output. Pin capacitance is the input's charge during its own ramp over the swing, at the middle table point, rise and fall apart. Charge drawn once the input has settled, such as the Miller charge of an output that switches late, loads no edge of the driver (design review D51). Leakage is given for each input state, and cell_leakage_power is their mean.
- **Tap.** The kit's Liberty lists no tap cell. st_tapvpwrvgnd_1 is listed as the kit lists its decap cells, with area, power pins and leakage.

The files are written and read with the liberty-parser package from PyPI. Its writer puts a group's attributes before its subgroups, which OpenSTA and Yosys read without complaint.

### One Verilog view or two

Before any other cell was characterised, `signoff run --only liberty` ran on st_inv_1 and the tap at all four corners with one view, whose specify delays came from tt_025C_1v80 (0.4032 ns rise and 0.1652 ns fall). It passed, 49 of 49 items, because signoff holds each delay within the range of its tables over every corner of the configuration, 0.05043 to 12,410 ns (design review D26). The run was made on the working tree before commit 40f0ead, with the configuration in build/, and the same view passes the specify item against the committed lib/ of commit aec9f02. st_inv_1's 0.5 V delay tables start at 72.8 ns (tt_025C_0v50), so one delay cannot lie in the ranges of both voltages, and the 0.5 V corners moved to signoff/stcells_0v50.toml with models of their own, CELL_0v50.v, whose delays come from tt_025C_0v50. Each model's specify delays are the middle points (index 3, 3, the geometric middle of each index) of the cell_rise and cell_fall tables of its voltage.

### Figures at one table point

The arc from A to the output at each of our cells' middle table point, beside the nearest kit cell at the same slew and load, interpolated as STA does. The kit cell's figures come from the kit's own Liberty (tables `kit`), which ships the 1.8 V corners only, and from our characterisation of the kit cell on its extracted layout (tables `kit_hd`, see The kit's cells) at every corner. Energy is rise_power plus fall_power, since the kit splits the two differently, and leakage is cell_leakage_power, the mean over the input states. From `make kit-figures` (`python -m stcells.liberty --lib build/lib --kit-lib build/kit_lib`) in the CI run on commit ae5dd07:

| cell | tables | corner | slew (ns) | load (fF) | rise delay (ns) | fall delay (ns) | rise + fall energy (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|
| st_inv_1 | stcells | tt_025C_1v80 | 0.201 | 3.84 | 0.4032 | 0.1652 | 34.5 | 27.41 |
| sky130_fd_sc_hd__inv_1 | kit | tt_025C_1v80 | 0.201 | 3.84 | 0.1082 | 0.07068 | 5.247 | 5.327 |
| sky130_fd_sc_hd__inv_1 | kit_hd | tt_025C_1v80 | 0.201 | 3.84 | 0.1319 | 0.06748 | 5.5 | 4.696 |
| st_nand2_1 | stcells | tt_025C_1v80 | 0.305 | 3.77 | 0.4949 | 0.2886 | 46.81 | 44.03 |
| sky130_fd_sc_hd__nand2_1 | kit | tt_025C_1v80 | 0.305 | 3.77 | 0.1488 | 0.09813 | 5.092 | 2.118 |
| sky130_fd_sc_hd__nand2_1 | kit_hd | tt_025C_1v80 | 0.305 | 3.77 | 0.1691 | 0.1015 | 6.764 | 6.782 |
| st_nor2_1 | stcells | tt_025C_1v80 | 0.22 | 2.46 | 0.8463 | 0.1674 | 46.07 | 37.94 |
| sky130_fd_sc_hd__nor2_1 | kit | tt_025C_1v80 | 0.22 | 2.46 | 0.1504 | 0.07417 | 10.05 | 1.97 |
| sky130_fd_sc_hd__nor2_1 | kit_hd | tt_025C_1v80 | 0.22 | 2.46 | 0.1736 | 0.07285 | 10.28 | 6.707 |
| ls_lh_1 | stcells | tt_025C_1v80 | 0.201 | 5.18 | 0.1334 | 0.6062 | 52.21 | 96.19 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | kit | tt_025C_1v80 | 0.201 | 5.18 | 0.2816 | 0.24 | 128.1 | 8.45 |
| st_inv_1 | stcells | ss_100C_1v60 | 0.312 | 3.84 | 0.5963 | 0.2714 | 25.52 | 189.6 |
| sky130_fd_sc_hd__inv_1 | kit | ss_100C_1v60 | 0.312 | 3.84 | 0.1751 | 0.1637 | 4.53 | 4026 |
| sky130_fd_sc_hd__inv_1 | kit_hd | ss_100C_1v60 | 0.312 | 3.84 | 0.2067 | 0.1235 | 4.581 | 7.73 |
| st_nand2_1 | stcells | ss_100C_1v60 | 0.477 | 3.77 | 0.7295 | 0.4862 | 34.33 | 182.6 |
| sky130_fd_sc_hd__nand2_1 | kit | ss_100C_1v60 | 0.477 | 3.77 | 0.2465 | 0.2453 | 4.206 | 2268 |
| sky130_fd_sc_hd__nand2_1 | kit_hd | ss_100C_1v60 | 0.477 | 3.77 | 0.2747 | 0.1944 | 5.526 | 9.213 |
| st_nor2_1 | stcells | ss_100C_1v60 | 0.341 | 2.46 | 1.233 | 0.2757 | 34.56 | 107.2 |
| sky130_fd_sc_hd__nor2_1 | kit | ss_100C_1v60 | 0.341 | 2.46 | 0.2536 | 0.174 | 8.351 | 2117 |
| sky130_fd_sc_hd__nor2_1 | kit_hd | ss_100C_1v60 | 0.341 | 2.46 | 0.2728 | 0.1353 | 8.473 | 9.626 |
| ls_lh_1 | stcells | ss_100C_1v60 | 0.315 | 5.18 | 0.198 | 0.747 | 56.08 | 299.3 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | kit | ss_100C_1v60 | 0.315 | 5.18 | 0.5197 | 0.4336 | 100.6 | 1.488e+04 |
| st_inv_1 | stcells | tt_025C_0v50 | 324 | 3.84 | 849.4 | 314.1 | 1.616 | 1.592 |
| sky130_fd_sc_hd__inv_1 | kit_hd | tt_025C_0v50 | 324 | 3.84 | 1193 | 349.6 | 0.4543 | 0.2567 |
| st_nand2_1 | stcells | tt_025C_0v50 | 496 | 3.77 | 1042 | 553.1 | 2.294 | 2.395 |
| sky130_fd_sc_hd__nand2_1 | kit_hd | tt_025C_0v50 | 496 | 3.77 | 1371 | 679.6 | 0.557 | 0.393 |
| st_nor2_1 | stcells | tt_025C_0v50 | 324 | 2.46 | 1588 | 306.7 | 2.463 | 2.338 |
| sky130_fd_sc_hd__nor2_1 | kit_hd | tt_025C_0v50 | 324 | 2.46 | 2419 | 332.3 | 0.6456 | 0.3773 |
| ls_lh_1 | stcells | tt_025C_0v50 | 325 | 5.18 | 239.6 | 215.3 | 413.9 | 96.19 |
| st_inv_1 | stcells | ss_025C_0v50 | 1030 | 3.84 | 2335 | 1063 | 1.604 | 1.278 |
| sky130_fd_sc_hd__inv_1 | kit_hd | ss_025C_0v50 | 1030 | 3.84 | 7322 | 1057 | 0.4675 | 0.2521 |
| st_nand2_1 | stcells | ss_025C_0v50 | 1550 | 3.77 | 2781 | 1891 | 2.117 | 1.883 |
| sky130_fd_sc_hd__nand2_1 | kit_hd | ss_025C_0v50 | 1550 | 3.77 | 8084 | 1931 | 0.5703 | 0.38 |
| st_nor2_1 | stcells | ss_025C_0v50 | 1010 | 2.46 | 3976 | 1019 | 2.295 | 1.972 |
| sky130_fd_sc_hd__nor2_1 | kit_hd | ss_025C_0v50 | 1010 | 2.46 | 1.454e+04 | 992.2 | 0.6341 | 0.3588 |
| ls_lh_1 | stcells | ss_025C_0v50 | 1030 | 5.18 | 806.9 | 739.6 | 572 | 58.74 |

At 1.8 V our cells are 1.6 to 5.6 times slower than the kit's at the same point and draw 4 to 9 times the energy. ls_lh_1 rises faster than the kit's shifter and falls 2.5 times slower at tt, 1.8 V, because its n1 rises through the diode-limited leg, and it draws 41% of the kit shifter's energy.

At 0.5 V the order of the rising edge turns over. The kit's cells pull up through pfet_01v8_hvt and ours through pfet_01v8, so at tt_025C_0v50 the kit's inv_1, nand2_1 and nor2_1 rise 1.3 to 1.5 times slower than st_inv_1, st_nand2_1 and st_nor2_1 at the same point, and at ss_025C_0v50 2.9 to 3.7 times slower. The falls are within 23% of each other, ours the faster at tt. Our cells draw 3.4 to 4.1 times the kit cells' energy a transition. Leakage at 0.5 V is taken at ngspice's default gmin, which carries most of it in both libraries, so the two are not compared (design review D35). The kit cells' 0.5 V tables are ours, held to signoff's own ngspice runs by the arcs check of kit.toml, since the kit ships none.

### Checks of the tables

In `signoff run` of the CI run on commit 5c36296, the arcs check re-simulated a table point of every delay and slew table, and a point between grid points at the 0.5 V corners, within 0.72% at the 1.8 V corners and 1.25% at the 0.5 V corners, and 3.87% at the point between grid points (st_inv_1's fall slew at ss_025C_0v50). Energies lay within 0.99% and 4.89% of its own runs, where the bound is a factor of 1.35. Each input's capacitance lies at the top of signoff's range over the side states, since we keep the greatest. Leakage is taken at ngspice's default gmin of 1e-12, which carries most of it at tt_025C_1v80 as well as at 0.5 V: st_inv_1 with A low gives 1.68 pW at tt, 0.5 V, and 0.44 pW at a gmin of 1e-15 in the same check (design review D35). In `signoff run` of the CI run on commit 69c56c7, for every input state of st_inv_1, st_nand2_1 and st_nor2_1 that the arcs check ran at tt_025C_1v80, the Liberty's leakage is 2.3 to 4.1 times the figure at a gmin of 1e-15 (26.08 pW against 8.88 pW for st_inv_1 with A high). At ss_100C_1v60 the devices leak more, and the states that the check ran there give 1.05 to 1.56 times. `make second-methods` holds st_inv_1's leakage in state !A and its rise and fall energies at the middle table point, at tt, 0.5 V, within 10% of runs of their own (stcells.liberty_methods). The leakage comes from a separate operating point, and each energy from a separate transient whose window runs on until two doublings each move the energy by less than 1% (design review D31). From the CI run on commit 5c36296:

| figure | second method | Liberty | difference |
|---|---|---|---|
| leakage_power when !A (nW) | 0.00168004 | 0.00168005 | -0.00% |
| rise_power of Y from A at (324 ns, 3.84 fF) (pJ) | 0.00120546 | 0.00117654 | +2.46% |
| fall_power of Y from A at (324 ns, 3.84 fF) (pJ) | 0.000452337 | 0.000439629 | +2.89% |

Read only to the output's settling, the same transients give 0.001094 pJ and 0.0003606 pJ, 7% and 18% below the Liberty, because the inner nodes go on drawing current through subthreshold devices long after the output has settled. The characteriser's windows end between the two, so its energies at 0.5 V lie a few percent low (D31). Both checks share the gmin of D35, so the leakage line checks the characteriser's bookkeeping, not the physics.

### The kit's cells

`make kit-lib` runs the same characteriser on sky130_fd_sc_hd__inv_1, __nand2_1 and __nor2_1 at the four corners. Each is extracted from the kit's own layout by `signoff extract signoff/kit.toml` (`parasitics = "c"`), and its function, pins and area come from the kit's Liberty at tt_025C_1v80 (stcells/kit.py). The tables go to build/kit_lib/kit_hd__CORNER.lib, library kit_hd, and are never committed as the kit's Liberty. signoff/kit.toml (kind models) judges them with liberty, logic and arcs at every corner whose lib it lists, and its reference check compares them with the kit's own tables where the kit ships the corner.

The kit's cells drive loads up to 0.14 pF at tt_025C_1v80, and at 0.5 V their pfet_01v8_hvt rises slowly, so their input transitions span close to three decades there. Seven points 2.86 apart at tt_025C_0v50 left the arcs check 5.1% and 8.2% off between grid points (design review D53). Input transitions now step by at most 2.1, which leaves our own cells' grids of seven as they were and gives the kit's cells 7 to 9 at 1.8 V and 9 to 11 at 0.5 V.

| corner | median error against the kit's tables | our tables against signoff's ngspice (arcs, at grid points and between them) | in kit.toml |
|---|---|---|---|
| tt_025C_1v80 | 9.10% of 1064 entries, within the 10% of the reference check | within 2.4% | yes |
| ss_100C_1v60 | 13.8% of 1064 entries | within 2.8% | left out, listed as kit:liberty:ss_100C_1v60/present |
| tt_025C_0v50 | the kit ships no table | within 4.5% | yes |
| ss_025C_0v50 | the kit ships no table | within 4.3% | yes |

The tt_025C_1v80 median is from `signoff run` in the CI run on commit ae5dd07. kit.toml does not list the ss_100C_1v60 lib, so CI does not compute that median. It and the arcs figures come from `signoff run build/kit_all.toml --only reference,arcs` in the same clone after CI, on a copy of kit.toml that lists the lib (not committed), whose tt_025C_1v80 median is the same 9.10%.

The two disagree by device, not by table region. `python -m stcells.reference` reads signoff's reference CSVs and gives the median signed error (ours less the kit's, over the kit's) of each arc and output edge:

| cell | arc | output edge | delay tt_025C_1v80 | slew tt_025C_1v80 | delay ss_100C_1v60 | slew ss_100C_1v60 |
|---|---|---|---|---|---|---|
| inv_1 | A-Y | fall | -3.5% | -0.3% | -20.6% | -20.3% |
| inv_1 | A-Y | rise | +25.4% | +24.2% | +18.3% | +16.1% |
| nand2_1 | A-Y | fall | +6.0% | +7.2% | -20.5% | -16.6% |
| nand2_1 | A-Y | rise | +17.6% | +17.7% | +4.3% | +2.7% |
| nand2_1 | B-Y | fall | +3.9% | +6.6% | -21.6% | -17.8% |
| nand2_1 | B-Y | rise | +17.9% | +19.2% | +5.2% | +3.0% |
| nor2_1 | A-Y | fall | -0.1% | +0.9% | -19.1% | -14.9% |
| nor2_1 | A-Y | rise | +19.6% | +24.1% | +6.7% | +6.9% |
| nor2_1 | B-Y | fall | +0.3% | +2.0% | -18.2% | -13.5% |
| nor2_1 | B-Y | rise | +22.2% | +22.5% | +7.5% | +6.7% |

At tt every rise, through pfet_01v8_hvt, is 17 to 25% slower than the kit's, while the falls, through nfet_01v8, lie within 7.2%. At ss the falls are 13 to 22% faster and the rises 2 to 19% slower. Over the regions of the tables, each half of the input transitions and of the loads, split at the middle index:

| corner | input | load | rise delay | fall delay | rise slew | fall slew |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | fast input | light | +17.5% | +2.5% | +25.9% | +5.5% |
| tt_025C_1v80 | fast input | heavy | +22.2% | +0.4% | +24.1% | +0.2% |
| tt_025C_1v80 | slow input | light | +24.2% | -3.3% | +9.3% | +4.8% |
| tt_025C_1v80 | slow input | heavy | +17.6% | +2.2% | +19.1% | +1.5% |
| ss_100C_1v60 | fast input | light | +6.4% | -17.8% | +9.2% | -15.6% |
| ss_100C_1v60 | fast input | heavy | +6.7% | -20.6% | +7.1% | -22.1% |
| ss_100C_1v60 | slow input | light | +22.0% | -33.0% | +0.7% | -2.7% |
| ss_100C_1v60 | slow input | heavy | +7.5% | -17.6% | +3.4% | -15.6% |

The delay offsets hold in every region. The slew offsets shrink where a slow input into a light load sets the output's slew. The furthest entries lie at the slowest input and the least load, where a fast nfet pulls the output through 50% before the input gets there. There our inv_1 falls 22.4 ps before the input's midpoint at tt, where the kit's table gives 31.7 ps after it, and the relative error of such small delays is large. Our tables hold within a few percent of signoff's own ngspice runs on the same netlists, and CharLib on the same netlist agrees with ours within 4.5% (below), so the gap lies between the kit's tables and the combined models, as the planning probe found (the kit's inv_1 rise 20% off ngspice at tt). The kit's leakage at ss_100C_1v60 is 220 to 520 times ours (4,026 pW for inv_1 against 7.73 pW, ours taken at ngspice's default gmin, D35), which no measure of ours can explain. By the rule of `signoff help models` for kind models, the ss_100C_1v60 Liberty is left out of kit.toml and listed, and its row may stand at a release (design review D54).

### CharLib beside our characteriser

`make peer` runs CharLib 1.0.0, an ngspice characteriser from PyPI, on the kit's inv_1 at tt_025C_1v80, with our extracted netlist, the corner's model files as our decks include them, our ngspice start-up settings and our grid, right after our own characteriser on the same cell and corner (`python -m stcells.peer`). lctime, the other open characteriser, is not served by the registry here (pip finds no distribution of it), so CharLib is the nearest peer that is. Three things had to be arranged (design review D55):

- CharLib floats every port but its named supply and ground, so a wrapper subcircuit of the cell's name ties VPB to VPWR and VNB to VGND.
- Its input ramp runs over the whole slew value, so it is given each of our 20% to 80% input transitions over 0.6, and the tables are compared by position.
- It asks for a PySpice fork that the registry does not serve. With PyPI's PySpice 1.5 it stops with `IndexError: prop_in_out`, because that version leaves each measure in ngspice's printed output. Our launcher copies them into PySpice's results. The run also fails unless the shared ngspice lists our five start-up settings, which it reads from the run folder's .spiceinit.

CharLib 1.0.0 pins numpy below 2 and liberty-parser below 0.0.17, so it runs in an environment of its own (build/peer/venv). It measures no energy, capacitance or leakage here, so only the delay and slew tables are compared. From the CI run on commit ae5dd07, under `taskset -c 0,1`:

| run | wall time (s) |
|---|---|
| stcells.characterise, 2 ngspice sessions at once | 8.4 |
| CharLib 1.0.0, one process | 36.2 |

| table | CharLib - ours (ps) | at (ns, pF) | CharLib - ours (%) | at (ns, pF) |
|---|---|---|---|---|
| cell_rise | +0.70 | 0.212, 0.142 | -0.45 | 0.00808, 0.0005 |
| cell_fall | +0.47 | 1.5, 0.142 | -0.48 | 0.00808, 0.00128 |
| rise_transition | -0.57 | 1.5, 0.142 | +0.83 | 0.0573, 0.0005 |
| fall_transition | -2.47 | 0.781, 0.142 | +4.50 | 0.0155, 0.0005 |
| greatest | -2.47 | fall_transition at 0.781, 0.142 | +4.50 | fall_transition at 0.0155, 0.0005 |

Both ran on our 9 x 7 grid of the cell at that corner (0.00808 to 1.5 ns, 0.5 to 142 fF). Each relative difference is taken against our value.

Both agree within 2.5 ps, or 4.5% at worst. The 4.5% lies at the lightest load and a fast input, where the output slew is 8.3 ps in ours and 8.7 ps in CharLib's, against CharLib's longest time step of 3.4 ps (a quarter of its fastest input ramp) and ours of 0.8 ps there. CharLib runs 126 transients and one AC analysis one after another in one process, each a simulation of its own, where our characteriser runs two ngspice sessions. Its time counts from the process's start, about 3 s of it Python's imports, and ours only the characterisation. Wall times move between runs of the same commit on this machine: the CI run on commit 30d569b gave 3.9 s and 26.1 s, with the same tables to the printed digit.

## Test block

block/rings.v is written by block/generate.py from the cell list, so a logic cell added to cells/ gets its ring on the next `make block`. Each logic cell has one enable-gated three-stage ring in the VDDL region, wired as the ring benches wire it. Each ring's r3 drives two st_inv_1 in series, and ls_lh_1 takes A_N from the first and A from the second. The three X outputs meet in a kit xor3_1, whose output runs a divide-by-16 ripple of four kit dfxtp_1 toggle flops and a kit buf_8 to div_out. Only one ring runs at a time, and the stopped rings hold their X still, so the XOR passes the running one. No constant is tied anywhere in the block.

| ring | enable | stages |
|---|---|---|
| st_inv_1 | en[0], high | st_nand2_1 (A from r3, B on en[0]), then two st_inv_1 |
| st_nand2_1 | en[1], high | three st_nand2_1, en[1] on every B |
| st_nor2_1 | en[2], low | three st_nor2_1, en[2] on every B |

| port | direction | level |
|---|---|---|
| en[2:0] | input | VDDL; en[2] is active low, so with every pin low the st_nor2_1 ring runs (design review D66) |
| div_out | output | VDDH, the ring's frequency over 16, 5 pF stated |
| VDDL, VDDH, VGND | supply | VDDL from 1.8 V down, VDDH 1.8 V |

The block's st_inv_1 ring has st_nand2_1 as its enable stage, as the architecture asks, while benches/st_inv_1.sp keeps the ring of three st_inv_1 that its locked row defines (D65).

`make block` writes the Verilog and runs the flow in $FLOW_HOME on sky130hd from build/block, with TMPDIR there too, to a routed ODB, DEF and GDS. It then runs three checks of our own on the result: the met1 rails and every cell's supply pins per domain (`python -m stcells.checks.block_rails`), the port and crossing rules on the routed netlist (`python -m stcells.checks.ports`), and the core area against its goal (`python -m stcells.block_area`). It also renders the picture below (block/render.py). block/config.mk carries both planning probes' settings, and the hooks in block/hooks carry the rest:

| hook | step | what it does |
|---|---|---|
| keep_rings.tcl | before floorplan | marks our cells, the output buffer and their nets do-not-touch, so repair leaves the rings alone |
| voltage_domain.tcl | after floorplan | makes the VDDL region on the core's bottom edge, puts every vddl_ instance in its region and group, and runs the floorplan again with a 1.84 um gap |
| hide_region_rows.tcl, region_taps.tcl | around tapcell | hide the region's hd rows from the kit's taps, then place st_tapvpwrvgnd_1, fixed, at both ends of each double row |
| hide_double_rows.tcl, post_pdn.tcl | around the grid | hide the st_dbl rows from pdngen and restore them, and join VGND across the gap (D62) |
| pdn.tcl | grid | connects VPWR and VPB by instance name, VDDL for vddl_ instances and VDDH for the rest, lifting the do-not-touch marks around it (D61), and builds one grid over both domains |
| region_fillers.tcl | before the final report | renames the fillers in the region, so they join VDDL (D63) |

The region holds two double rows of our ring cells, buffers and taps. ls_lh_1, which is double height with VDDH on its middle rail, sits in a double row above the region, and the kit cells in the hd rows above that. The region's second double row is flipped, so its cells meet the first row's top edge to top edge, which is the case signoff's abutment check never lays, and the block's DRC passes there.

![The routed block](doc/block.png)

From the CI run on commit b433324 (`.ci/run` on a clean clone under `taskset -c 0,1`), `signoff run` passes routed (8 of 8 items: every row cell used as now drawn, LVS with 309 devices matching, Magic's and KLayout's DRC clean), and the flow reports 0 routing violations. The picture is block/render.py's rendering of that run's GDS with the kit's layer colours. The core is 29.44 by 27.20 um, 800.8 um2, under the 900 um2 goal and over the 600 um2 stretch, which stands in signoff/pending. The cells by structure, from the routed DEF, whose synthesised cells sum to Yosys's `stat` (416.6 um2):

| structure | cells | area (um2) |
|---|---|---|
| rings | 9 | 147.6 |
| tap buffers | 6 | 75.1 |
| shifters | 3 | 60.1 |
| our taps | 4 | 10.0 |
| kit taps | 7 | 8.8 |
| kit read-out | 10 | 133.9 |
| fill | 68 | 285.3 |

The full block of the architecture would need far more at these densities. Our rings here take 1.80 um2 a device (147.6 um2 for 82 devices), a tap buffer 25.0 um2 and a shifter 20.0 um2 a ring. On the review's counts (260 devices in nine rings, 126 in the DUTs and their switches, a buffer and a shifter for each ring and each of two chain taps, 84 um2 of chain) that is about 468 um2 of rings, 275 of buffers, 220 of shifters, 227 of DUTs and switches and 84 of chain, against 900 um2 of core for everything, before the kit's read-out and decoder (133.9 um2 for this read-out alone) and fill. Merging the rings inside VDDL ahead of one buffer and one shifter would save about 360 um2 of that (design review V6). These are estimates from this block's cells, not a layout.

### Read-out bench

`make readout` (outside CI, 646 s on six cores) extracts the routed GDS with Magic, wiring capacitance included, and runs the block once for each ring and corner with that ring's enable asserted, the others off, VDDH at 1.8 V and 5 pF on div_out (`python -m stcells.readout`). It skips two divider periods, since the ripple starts in an unknown state, and reads the ring at its r3 and div_out over the next four. The same ring, with its enable stage, buffer, shifter and the merge gate on X, is also run on the extracted cells without the block's wiring. From the run on commit b433324:

| corner | ring | ring in the block | ring on its cells alone | wiring's change | div_out x 16 / ring |
|---|---|---|---|---|---|
| tt_025C_0v50 | st_inv_1 | no span | | | the ring's span measure failed |
| tt_025C_0v50 | st_nand2_1 | 187.3 kHz | 251.3 kHz | -25.5% | 4.446 |
| tt_025C_0v50 | st_nor2_1 | 106.7 kHz | 146.5 kHz | -27.2% | 3.368 |
| ss_025C_0v50 | st_inv_1 | 71.06 kHz | 109 kHz | -34.8% | 5.167 |
| ss_025C_0v50 | st_nand2_1 | 67.5 kHz | 91.05 kHz | -25.9% | 5.822 |
| ss_025C_0v50 | st_nor2_1 | 41.56 kHz | 57.61 kHz | -27.9% | 3.926 |
| tt_025C_1v80 | st_inv_1 | 387.9 MHz | 545.9 MHz | -29.0% | 1.00000 |
| tt_025C_1v80 | st_nand2_1 | 342 MHz | 438.3 MHz | -22.0% | 1.00000 |
| tt_025C_1v80 | st_nor2_1 | 199.8 MHz | 261.2 MHz | -23.5% | 1.00001 |

At VDDL = 1.8 V div_out is the ring's frequency over 16 exactly. At VDDL = 0.5 V the divider counts three to six times too fast at both corners, so the read-out fails its 1% bar at every 0.5 V point, and the silicon would not report these rings' frequencies there (design review D67). The first flop miscounts while its clock, the merge's output, switches once a ring period. In separate runs of the st_nand2_1 point at tt with the time step cut from 40 ns to 5 ns and to 2 ns, the divider still counted 1 to 8 ring periods a period, so the miss is not the time step. A second run of the tt point on commit cc93a18 gave the same ring frequencies and different counts (3.555 for st_nand2_1 and 4.923 for st_nor2_1). In a probe of that st_nand2_1 run the merge's output rose once a ring period, 21 times in 120 us, while the first flop's Q rose 15 times, at two consecutive rises of its clock at one point, so the flop toggled on some falling edges too. The merge's edges take 11 to 26 ns from 10% to 90% there (read at the run's 40 ns print step), ten times the 1.5 ns to which the kit's Liberty characterises a flop's clock, as X's do (D58). A probe with a kit buf_2 between the merge and the first flop, kept from repair, still miscounted (3.200 for st_nand2_1 and 2.462 for st_nor2_1 at tt), so the clock's slow edge alone does not explain it. The probe is not kept. The cause is not found, and the miss stands in signoff/pending. The wiring slows every ring by 22 to 35%, which the ring benches, run on the cells alone, do not show (D68).

## Weak-inversion analysis

stcells/analysis.py rebuilds the model of the thesis on the CMOS Schmitt trigger in weak inversion (Section 2.1) and solves it for the whole transfer curve, metastable arc included. The closed forms that the text lost were derived again from the same model and are held against the solver. Every figure appears three times in doc/analysis.md: as the thesis gives it at n = 1, as we recompute it at n = 1 with its UT of 25.9 mV, and with the slope factors fitted to our devices. The extracted cells' own figures stand beside them. None of these figures is a pass mark.

The slope factor is fitted to a DC sweep of each device as drawn in st_inv_1 (tt, 27 C, |VDS| = 0.2 V). The nfet_01v8_lvt gives n = 1.463 and the pfet_01v8 n = 1.406, each within 0.2% of its gm/ID at one point. The pfet's log ID is straight only below VGS = 0, and its local n rises from 1.44 at 0 V to 1.54 at 100 mV (design review D69).

| figure | thesis, n = 1 | ours, n = 1 | ours, fitted n |
|---|---|---|---|
| least supply with hysteresis, equation (21) | 74.8 mV | 74.8 mV | 92.0 mV |
| least supply at unity gain, ST, equation (41) | 31.5 mV | 31.5 mV | 41.2 mV |
| least supply at unity gain, inverter, equation (39) | 35.9 mV | 35.9 mV | 46.1 mV |

Our optimum feedback ratios at n = 1 miss Table III's in the third decimal at 40 to 75 mV, although they round to the thesis's from 40 to 70 mV at UT = 26.0 mV. That gap is listed in signoff/pending.

| cell | corner | lowest supply with 1 mV of hysteresis | lowest supply at unity gain |
|---|---|---|---|
| st_inv_1 | tt_025C_0v50 | 150 mV (155 mV on a ramp ten times slower) | 71 mV |
| st_inv_1 | ss_025C_0v50 | 205 mV (215 mV) | 110 mV |
| sky130_fd_sc_hd__inv_1 | tt_025C_0v50 | | 196 mV |
| sky130_fd_sc_hd__inv_1 | ss_025C_0v50 | | 297 mV |

The model of st_inv_1, with its drawn widths and the fitted currents and slope factors, puts the onset of hysteresis at 106.9 mV and unity gain at 52.5 mV. The kit's inv_1 needs 2.8 times st_inv_1's supply for a gain of 1 at tt. The gain read from the ramp agrees with a small-signal AC run within 0.5% at st_inv_1's unity-gain point. All of these figures are from `python -m stcells.analysis` on commit 7efe3a7, which took 34 s under `taskset -c 0,1`. `make analysis` writes doc/analysis.md. CI runs the same analysis into build/analysis.md.

## Noise-margin study

The study answers the shuttle's question in simulation, down to 0.2 V. Each central ST cell and its nearest kit cell run on the ST cell's own bench, extracted from their layouts, at VDD of 0.5, 0.4, 0.3, 0.25 and 0.2 V, at tt and ss (25 C), nominal and over 30 mismatch samples (seeds 1 to 30). The keep margins are the benches' own (Benches above). doc/noise_margin.md holds every figure, the plot and the answer, from `make studies` on commit 92491cf. The least keep margin over the samples, the lesser of keep 0 and keep 1, in mV:

| cell | corner | 500 mV | 400 mV | 300 mV | 250 mV | 200 mV |
|---|---|---|---|---|---|---|
| st_inv_1 | tt_025C_0v50 | 278.0 | 211.3 | 142.4 | 107.2 | 70.8 |
| st_inv_1 | ss_025C_0v50 | 276.6 | 198.9 | 116.4 | 75.3 | 36.0 |
| sky130_fd_sc_hd__inv_1 | tt_025C_0v50 | 158.9 | 108.4 | 38.6 | 0.0 | 0.0 |
| sky130_fd_sc_hd__inv_1 | ss_025C_0v50 | 140.2 | 70.6 | 0.0 | 0.0 | no curve |
| st_nand2_1 | tt_025C_0v50 | 278.5 | 206.3 | 131.9 | 93.5 | 53.9 |
| st_nand2_1 | ss_025C_0v50 | 266.4 | 185.0 | 100.4 | 59.8 | 20.7 |
| sky130_fd_sc_hd__nand2_1 | tt_025C_0v50 | 155.0 | 104.9 | 30.0 | 0.0 | 0.0 |
| sky130_fd_sc_hd__nand2_1 | ss_025C_0v50 | 138.3 | 64.7 | 0.0 | no curve | no curve |
| st_nor2_1 | tt_025C_0v50 | 279.1 | 208.4 | 134.3 | 96.0 | 57.1 |
| st_nor2_1 | ss_025C_0v50 | 264.7 | 180.6 | 95.2 | 54.0 | 15.8 |
| sky130_fd_sc_hd__nor2_1 | tt_025C_0v50 | 154.6 | 102.3 | 14.2 | 0.0 | no curve |
| sky130_fd_sc_hd__nor2_1 | ss_025C_0v50 | 135.8 | 44.3 | no curve | no curve | no curve |

A margin of 0.0 is a sample whose loop of two has no metastable point, so it holds neither level (design review D71). "No curve" means that some sample's output no longer crosses VDD/2 for some input. Every ST cell keeps at least 1.3 times its kit cell's least margin at every supply and both corners, and it still keeps a margin where every kit cell has lost it. The ST cells' margins are thin at ss and 0.2 V, 15.8 to 36.0 mV. The keep margin of st_inv_1 at 250 mV and tt is also held against a loop transient of two cells (116 mV against the study's 115.8 mV). The long-L reference cells join the study when they are built.

The whole study took 443 s with eight ngspice workers on the eight cores of this machine (the run that wrote doc/noise_margin.md), and 22 minutes (1331 s) with two workers under `taskset -c 0,1` on commit 118ea85, which wrote the same tables and samples.

## Figures

| figure | st_inv_1 | st_nand2_1 | st_nor2_1 | kit | run |
|---|---|---|---|---|---|
| area | 12.51 um2 (5 sites) | 17.52 um2 (7 sites) | 17.52 um2 (7 sites) | 3.75 um2 each (sky130_fd_sc_hd__inv_1, __nand2_1, __nor2_1) | `signoff run` in .ci/run on commit f339b73 (lvs figure) |
| extracted wiring capacitance | 4.63 fF | 6.37 fF | 6.47 fF | | the same run (pex figure) |

st_tapvpwrvgnd_1 is 2.50 um2 (1 site, double height) against 1.25 um2 for the single-height sky130_fd_sc_hd__tapvpwrvgnd_1, from the same run. ls_lh_1 is 20.02 um2 (8 sites) with 5.80 fF of extracted wiring, against 35.03 um2 for the kit's lpflow_lsbuf_lh_hl_isowell_tap_1, from `signoff run` in .ci/run on commit a439a34.

st_inv_1 is double height and five sites wide. Its li1 crossings of the middle rail keep 0.26 um from the cell's sides, clear of a neighbour's li1 rail, and these two columns set the width.

## CI and budgets

.ci/run installs what it uses, runs `make test`, rebuilds every view, runs our own checks, extraction, the characterisation of our cells and of the kit's, CharLib beside ours, the second methods and kit figures, the weak-inversion analysis, the test block with its own checks and the whole `signoff run` on the three configurations, prints signoff/pending and each step's wall time. It fails when any step fails.

| step | budget on 2 cores | measured |
|---|---|---|
| set-up and pytest | 4 min | 188 s |
| cells, schematics, LEF | 3 min (with own checks and extraction) | 8 s |
| own checks | | 14 s |
| extraction | | 6 s |
| characterisation and Verilog | 10 min | 440 s |
| kit cells' characterisation | | 351 s |
| CharLib beside ours | | 114 s |
| second methods and kit figures | | 566 s |
| weak-inversion analysis | 2 min | 45 s in .ci/run on commit f0cd6c5 under `taskset -c 0,1` (34 s by hand on commit 7efe3a7) |
| block | 6 min | 97 s on commit b433324, with its own checks and the picture |
| signoff run | 27 min | 390 s for the three configurations (stcells_0v50: spec 263 s with the eight ring and shifter benches and 30 mismatch runs, arcs 189 s, logic 64 s, faults 80 s, some of them at once) |

The measured column is from .ci/run on a clean clone of commit 5885073 under `taskset -c 0,1`, with an empty HOME, 34.6 minutes in all, while a second run of the next commit used two other cores of the machine. The architecture's budget has no line for the kit's cells or CharLib, so their 465 s are counted against the 10 minutes of margin. The run on commit b433324, the first with the block, took 43.8 minutes while the read-out bench used other cores (tests 316 s, characterisation 583 s, kit cells 391 s, second methods and kit figures 620 s, signoff run 459 s), and `signoff run` of stcells.toml passed whole, routed included. Runs on commits 30d569b and 6dae17d took 19.7 and 27.0 minutes, and a step's time can halve or double between runs of the same code on this machine. The kit figures run our three cells again beside the kit's, so that both come from one runner, and search all twelve rings a second time with nothing on r3. That step took 289 s on commit ae5dd07, before the rings were searched bare, and the ring benches' sessions 32.7 to 62.4 s, before the tap was buffered and the read-out searched.

Characterisation time of each cell and corner in the same run: the pre-run and the main session in ngspice, two sessions at once.

| cell | tt_025C_1v80 | ss_100C_1v60 | tt_025C_0v50 | ss_025C_0v50 |
|---|---|---|---|---|
| ls_lh_1 | 31.5 s | 31.1 s | 123.4 s | 108.8 s |
| st_inv_1 | 12.2 s | 8.6 s | 12.8 s | 9.2 s |
| st_nand2_1 | 45.0 s | 36.4 s | 52.4 s | 39.0 s |
| st_nor2_1 | 80.8 s | 79.6 s | 101.2 s | 63.0 s |
| st_tapvpwrvgnd_1 | 0.4 s | 0.3 s | 0.3 s | 0.3 s |
| sky130_fd_sc_hd__inv_1 | 5.4 s | 4.0 s | 15.5 s | 25.6 s |
| sky130_fd_sc_hd__nand2_1 | 18.9 s | 14.1 s | 27.5 s | 58.7 s |
| sky130_fd_sc_hd__nor2_1 | 28.6 s | 23.0 s | 94.8 s | 221.6 s |

ls_lh_1 costs most of our cells at 0.5 V: its input transitions run to its drivers' slowest, several microseconds, while its fast output sets a short time step, even with one group a load and transition (design review D49). st_nor2_1 follows because its slow rise through the series p-channel devices lengthens every load's window, while its fast fall sets the time step. The kit's nor2_1 at ss_025C_0v50 is the longest single session: eleven input transitions from 237 ns to 248 us, against a fall of a few microseconds at the least load. Each bench session of `signoff run` in the same run, from its deck's writing to its log's end:

| bench | tt_025C_0v50 | ss_025C_0v50 |
|---|---|---|
| st_inv_1 | 58.1 s | 49.8 s |
| st_nand2_1 | 63.4 s | 67.1 s |
| st_nor2_1 | 68.9 s | 51.2 s |
| ls_lh_1 | 36.5 s | 28.4 s |
| mismatch | 2.5 s a sample (1.4 to 3.0 s), 30 samples | |

 The tests include one reduced point of the channel-length study (L = 0.18 um, three samples), a reduced sizing run of st_inv_1 (two samples) and a reduced point of the noise-margin study (every cell at 250 mV and tt, three samples), each held to the committed result. No whole study is part of CI: on an eight-core machine the channel-length study took 22 s and the sizing 66 s with six ngspice workers, and the noise-margin study 443 s with eight (Noise-margin study above).

## Documents

- doc/design_review.rst: the review table, with the test or run that covers each case.
- doc/analysis.md: the weak-inversion analysis, written by `make analysis`.
- doc/noise_margin.md: the noise-margin study, with doc/noise_margin.png and doc/noise_margin_samples.csv, written by `make studies`.
- doc/channel_length.md: the channel-length study's table, written by `make studies`.
- doc/sizing.md: the sizing's record of every option it simulated, written by `make studies` with cells/sizes.toml.

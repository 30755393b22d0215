Design review
=============

Each row is a case that would have failed, with its severity, the fix (or the reason there is none) and the
test or run that covers it. R rows come from the review of the architecture before any design work. S rows
come from the second review of the plan, which read the plan and simulated nothing, and T rows from the
review of the revised test block that followed it, which worked by reading and hand calculation. D rows were found while
building: D1 by our own flipped-row check, D2 to D6 by a fresh review of the fix for D1, whose figures are
the reviewer's own ngspice runs on schematic netlists and are not kept in the repository, D7 and D8 while
drawing st_nand2_1 and st_nor2_1, D9 by the channel-length study, D10 to D14 by a fresh review of the plan
for fingers and the sizing, whose figures are the reviewer's own ngspice and signoff runs on copies and are
not kept either, D15 and D16 while writing the DC benches, D17 and D18 while writing the ring search, D19
with the keep margins' transient, D20 to D25 by a fresh review of the ring search, whose figures are the
reviewer's own ngspice runs on stand-ins and copies and are not kept in the repository, D26 to D33 while
writing the characteriser, D34 to D37 by a fresh review of the characteriser's plan, whose figures are the
reviewer's own ngspice runs on the extracted cells and are not kept in the repository, D38 to D48 by a fresh
review of the level shifter's plan, whose figures are the reviewer's own ngspice runs on schematic netlists of
the planned devices with the extracted st_inv_1 and its reading of signoff's source, none of it kept in the
repository, D49 to D52 while building the shifter, D53 to D55 while characterising the kit's cells and
running CharLib beside our characteriser, D56 and D57 while buffering the rings' taps, and D58 to D60 by a fresh
review of the read-out's rule, whose figures are the reviewer's own ngspice runs on the extracted cells and on
stand-ins and are not kept in the repository, D61 to D68 while building the first block, D69 and D70 while building the weak-inversion analysis, and D71 and D72 while building the noise-margin study. V rows come from the
review of the ring tap, whose probe found the cause of D52, and from the fresh review of the changed test block
that followed it. A row whose part is not built yet names its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - A fault patch that changed only the topology left N2's gate on Y in the layout, so the faulted copy
       failed LVS and the hysteresis row never ran. A function derived from the topology would have swapped
       with an input swap and hidden it.
     - feedback_pair has a split-gate option. Each fault patch edits layout.py and the topology together.
       The function is written by hand in cell.toml and is read only by the Liberty and Verilog writers.
     - tests/test_layout.py (the split gate gives two poly pieces). st_nand2_1 and st_nor2_1 draw the pair
       with a split gate and give N2's part its own contact on the right column, joined to Y by one li1
       link. tests/faults/st_nand2_1_n2_gate_cut.patch replaces that link by an mcon onto P2's VGND met1
       and sets N2's gate to VGND in the topology and the committed CDL. The link is drawn by the shared
       two_input_gate in stcells/template.py, so the patch edits it there for st_nand2_1 alone. In
       ``signoff run`` (faults, CI run on 831f4de) the faulted copy matches in LVS and fails the st_nand2_1 hysteresis
       row with 62.1 mV at tt and 57.4 mV at ss against 80 mV. A patched copy also passed
       ``signoff run --only drc,lvs,abutment``. Not built: todo:fault:st_aoi21_1_a1_b1_swap.
   * - R2
     - high
     - A p-tap under an outer VGND rail leaves 0.335 um of room for the first n-channel device beside a kit
       cell in the next row, under the 0.42 um minimum of nfet_01v8_lvt.
     - Logic cells are tapless. st_tapvpwrvgnd_1 ties the substrate above both VGND rails and the n-well
       under VPWR. signoff judges every cell between two of our taps and beside kit inv_1, nand2_1 and
       tapvpwrvgnd_1.
     - ``signoff run`` drc and abutment, both passing for st_inv_1 and st_tapvpwrvgnd_1. The tap's own ties:
       ``python -m stcells.checks.tap_ties`` (pending row todo:tap_ties).
   * - R3
     - high
     - At ss, 0.5 V a kit mux2_1 and dfxtp_1 are slower than the rings they read, so the block read nothing at
       0.5 V.
     - No kit cell in a ring's signal path: our own merge tree, st_dfxtp_1 and st_inv_2.
     - Not built: todo:block, todo:block:readout_bench, todo:cell:st_dfxtp_1.
   * - R4
     - high
     - One Verilog view with 1.8 V specify delays lies outside the 0.5 V tables by two to three orders of
       magnitude.
     - The first characterisation run checks liberty on st_inv_1 at all four corners. If one view cannot
       serve, the 0.5 V corners move to a configuration of their own (see S1).
     - That run passed the single view (D26), but its delay of 0.403 ns cannot lie in the 0.5 V tables, whose
       delays start at 72.8 ns (tt_025C_0v50), so the 0.5 V corners moved to signoff/stcells_0v50.toml with models CELL_0v50.v. Its
       liberty check passes for every cell at both corners (CI run on 5c36296).
   * - R5
     - high
     - The first block needed about 1,150 um2 of cells against a slot of a few hundred.
     - Merge tree instead of per-ring flops and a mux, divide by 16, an 8-stage chain, and a binding core-area
       goal of 900 um2.
     - Not built: todo:block.
   * - R6
     - high
     - Loading the combined models through sky130.lib.spice costs about 8 s a session, and one session per
       arc took 19 minutes in loading alone.
     - Decks include a corner's model files directly. One session per cell and corner. Studies stay out of
       ``make`` and CI.
     - The CI step times in the README: characterisation of every cell at four corners in 336 s on two cores,
       12 main sessions and 12 pre-runs (CI run on 5c36296).
   * - R7
     - medium
     - The mismatch row ran each cell's whole deck, ring search included, 30 times.
     - benches/mismatch.sp holds the DC sweeps of every ST cell in one session and runs no ring.
     - ``signoff run`` (CI run on 831f4de): 30 runs of benches/mismatch.sp for the three central cells, and the spec
       check's time in the README's CI table.
   * - R8
     - medium
     - A 2.0 um PMOS on one feedback gate does not fit a half cell, which holds about 1.0 um of PMOS finger.
     - The finger limits live in stcells/tech.py, the PCells refuse a wider finger, and feedback_pair takes a
       fingers parameter.
     - tests/test_layout.py: a finger at the limit is drawn, one 0.01 um past it is refused, and every
       diffusion finger of every built cell is checked against the limit.
   * - R9
     - medium
     - Fixed transient windows scaled from 1.8 V miss crossings at 0.5 V, where a rising edge can be 3,000 to
       124,000 times slower.
     - Index ranges and stop times come from a short pre-run of each arc, and the transient runs on until
       every output has crossed.
     - stcells/characterise.py: the pre-run's window and each load's window are quadrupled or doubled in the
       session until every output lies within 2% of its rail. tests/test_characterise.py lengthens a window of
       1 ps. ``signoff run`` (arcs, CI run on 5c36296) holds every table at both 0.5 V corners.
   * - R10
     - high
     - The ring search stepped on below the first non-start and voided the whole run, DC figures included.
     - Stop at the first non-start, 40 periods a transient, ring measures in ``may_fail``.
     - benches/ring_search.inc, included after the DC sweeps by benches/st_inv_1.sp, st_nand2_1.sp and
       st_nor2_1.sp. It bisects from the corner's VDD to 10 mV and never tries a supply below one that did not
       start, sizes each window from the last start's period, lists its crossing measures in ``may_fail`` (D18)
       and prints no ring_start_mv when the ring does not start at VDD. The ring is released from a logic state,
       as the block's enable releases it, so it need not grow from a small disturbance. tests/test_ring.py: a
       missing period and a non-start at VDD on a stand-in ring inside the st_inv_1 bench leave its DC figures
       and no ring figure; swings 1 mV either side of 10% and 90% in each of the last three periods; a ring that
       stops before the window ends; a sharp start at 237.3 mV found within 10 mV; a garbled log fails with the
       cell named. ``make second-methods`` runs plain transients 10 mV above and below st_inv_1's start at tt.
       ``signoff run`` (CI run on 2f14c33): the three ring-start rows pass at both 0.5 V corners.
   * - R11
     - medium
     - A butterfly from one hysteretic sweep gives st_inv_1 less margin than an inverter, although each held
       state sits on its own branch.
     - snm_keep0_mv and snm_keep1_mv, each from the branch the loop is on.
     - stcells/bench.py takes keep 0 from the falling-input branch of the stage that holds 0 against the
       rising-input branch of the other, and keep 1 the other way round. tests/test_bench.py: ideal steps
       give min(VT+, VDD - VT-) with either side the lesser, and the branches swapped give 180 mV where the
       right ones give 300 mV. ``make second-methods`` holds st_inv_1's figures at tt, 0.5 V within 15% of
       that hand value, and within 10 mV of a transient of two extracted st_inv_1 in a loop with the noise
       stepped in 1 mV levels until the loop flips (D19). Not built: todo:study:noise_margin.
   * - R12
     - medium
     - Taking the lowest VT+ and highest VT- over all inputs mixes inputs and misreports both hysteresis and
       centre.
     - VT+ and VT- are paired within each input.
     - stcells/bench.py and tests/test_bench.py: two unequal inputs in both orders give the least hysteresis
       and the largest centre error, and cases where mixing inputs would read 100 mV of hysteresis, or
       10 mV of centre error on a cell 30 mV off, read 120 mV and 30 mV. Per-input sweeps of st_aoi21_1 come with that cell.
   * - S1
     - high
     - Once the 0.5 V corners move to signoff/stcells_0v50.toml, a target that runs only stcells.toml stays
       green while a cell loses its hysteresis at ss.
     - ``make signoff`` runs every configuration in signoff/ (all but the limits files) and fails if any run
       fails. .ci/run calls that target.
     - The Makefile's signoff target, which runs signoff/stcells.toml and signoff/stcells_0v50.toml in .ci/run
       (CI run on 5c36296). The hysteresis rows and the N2 fault now run in stcells_0v50.toml.
   * - S2
     - high
     - Each DUT output reaches the pins through a digital ebufn_1, so the sense line shows one bit and the
       silicon cannot tell a gain of 3 from a gain of 20, which is the noise-margin question itself.
     - The array must carry each DUT's output voltage to a pin. The block is not built, so the rule stands in
       the pending row.
     - Not built: todo:block:array_readout.
   * - S3
     - high
     - The flow buffers ports and high-fanout nets with kit cells, which would give every DUT a full-swing
       step and hide its trip points, and LVS of the block would still pass.
     - Port buffering off, the measured nets left untouched by repair, and a check of the routed netlist that
       each port meets our cells directly.
     - ``python -m stcells.checks.ports`` in ``make block`` on the routed netlist; tests/test_ports.py (a kit
       buffer on en fails).
   * - S4
     - high
     - An ST merge stage and flip-flop are several times slower than a static reference stage, so they cannot
       follow a reference ring at 0.5 V, and a read-out bench run on one ST ring would not show it.
     - The merge tree and first divider stage must follow the fastest reference ring at ss, 0.5 V, and the
       read-out bench runs all nine rings. Since T2 and T4 the read-out is in VDDH kit cells behind ls_lh_1,
       so it is the shifter that must follow the fastest ring at each corner.
     - Not built: todo:block, todo:block:readout_bench.
   * - S5
     - high
     - st_inv_2 at 0.5 V can drive about 30 fF at the ring frequency, far short of a pad, and the read-out
       bench states no load.
     - Each output port gets a stated load and logic level, and the read-out bench carries that load.
     - Not built: todo:block:output_level, todo:block:readout_bench.
   * - S6
     - medium
     - A chain alternating NAND and AOI stages gives two measurements, 4(Fn + Ra) and 4(Rn + Fa), for four
       unknown delays, so rise cannot be split from fall.
     - One chain per gate type with an odd number of identical stages (nine give 5F + 4R and 5R + 4F),
       replaced since by 2k+2 stages tapped twice (T3).
     - Not built: todo:block:delay_chain.
   * - T1
     - high
     - With the array's switch gates at the swept supply, the selected switch at VDDL = 0.5 V has 0.25 V of
       overdrive, and a 10 GOhm meter and the unselected switches' leakage move sense by 7 mV to 110 mV
       against a 2 mV limit.
     - A second supply, VDDH at 1.8 V, powers the decoder, so tgate_1's select pair swings to 1.8 V. The block
       has two voltage domains.
     - Not built: todo:cell:tgate_1, todo:block:array_readout.
   * - T2
     - high
     - A read-out in VDDL of pfet_01v8 must drive 5 pF within 10% of div_out's half period, about 190 um2 of
       divider and driver, which breaks the 900 um2 goal.
     - ls_lh_1 takes each ring out of VDDL, and the merge, divider and output buffer are 1.8 V kit cells in
       VDDH. div_out is a 1.8 V level.
     - ls_lh_1's bench and rows in ``signoff run`` (CI run on a439a34). Not built: todo:block,
       todo:block:readout_bench.
   * - T3
     - medium
     - With 2k+1 stages the difference of the two port delays is F - R for every k, so an edge-dependent
       error of the output driver lands undivided on F and R.
     - 2k+2 identical stages tapped after 2k+1 and 2k+2 with equal loads, each tap through an identical
       shifter and buffer, so the read-out delay cancels.
     - Not built: todo:block:delay_chain.
   * - T4
     - medium
     - No cell that the plan allowed could be the first divider stage when the first block is built.
     - The divider is in VDDH kit cells after ls_lh_1, which comes before the block. st_dfxtp_1 divides one
       ring inside VDDL as a measured cell.
     - ls_lh_1's bench: lowest VDDL 211.7 mV at tt and 239.8 mV at ss against rows of 300 and 500 mV (``signoff
       run``, CI run on a439a34). Not built: todo:cell:st_dfxtp_1, todo:block.
   * - T5
     - medium
     - A port check requiring every port to meet our cells directly fails on every correct block, because
       addr feeds the synthesised decoder.
     - The port check has rules per port: en, in_a, in_b, in_c and chain_in meet only our cells, sense only
       tgate_1 outputs, addr only decoder cells, div_out and the taps only their buffers behind ls_lh_1.
     - tests/test_ports.py (the rules per port, on netlists of the present block and of one with tgate_1 and a
       decoder added to a copy of our Liberty).
   * - D1
     - high
     - Found by our own flipped-row check, which steps a flipped cell across an upright one a site at a
       time. lvtn carried out to the top and bottom edges overlapped a flipped neighbour's by 0.08 um at a
       shift of four sites, and touched it corner to corner at five (lvtn.1a and lvtn.2). No band width
       avoids both, because shifts come in steps of 0.46 um and the rules need 0.38 um either way.
     - lvtn stays 0.19 um off every outer edge. The n-channel row starts at 0.37 um instead of the kit's
       0.235 um, which lowers the widest n-channel finger from 0.65 um to 0.51 um (stcells/tech.py).
     - ``make checks`` and tests/test_checks.py (flipped rows over every cell pair and shift, no marker).
   * - D2
     - high
     - From the review of D1, on schematic netlists at tt, 25 C, 0.5 V. At L = 0.18 um the best single
       n-channel finger of 0.51 um centres st_inv_1 at 258.4 mV, inside the 10 mV target by 1.6 mV, and at
       L = 0.15 um even two fingers of 0.51 um give 258.5 mV. A second finger adds two sites to a five-site
       cell, which would take the block's core past its 900 um2 goal.
     - The sizing searches finger counts as well as widths and takes the fewest sites that meet every target,
       and the channel-length table gives each L's cell width in sites, so the area is weighed in the choice of
       L. The sizing kept st_inv_1 at one finger a device and five sites (centre +7.6 mV), and gave
       st_nand2_1 and st_nor2_1 a second P2 finger at no extra site (D11).
     - doc/sizing.md (``make studies`` on commit c2414ea), tests/test_sizing.py, doc/channel_length.md.
   * - D3
     - medium
     - From the same review. st_aoi21_1 at L = 0.18 um with its pull-down devices at 0.51 um centres A1 at
       261.2 mV, just outside the target, and st_inv_2's twelve drawn devices assume one n-finger in st_inv_1.
     - st_inv_2 and the three-input gates are sized from st_inv_1's finger count, and the finger test
       already checks every built cell.
     - Not built: todo:cell:st_inv_2, todo:cell:st_aoi21_1, todo:cell:st_oai21_1.
   * - D4
     - medium
     - From the same review. stacked_fet gives every device of a stack one finger count, and feedback_pair
       puts N2 under every P2 gate, so the thesis's current ratios cannot all be drawn once fingers are
       needed (fingering P2 moved the centre from 254.4 mV to 258.8 mV).
     - stacked_fet takes a finger count per device and draws the stack along one diffusion, joining a node
       met twice by contacts the cell wires. feedback_pair takes N2's and P2's counts apart. st_nand2_1 and
       st_nor2_1 draw P2 as two fingers under one N2 finger.
     - tests/test_layout.py (fingers per device, the pair's counts apart, the kit's KLayout deck on finger
       stacks); ``signoff run`` drc and lvs on both two-input cells.
   * - D5
     - medium
     - From the same review. The CDL writes one device of the total width, while the layout draws fingers.
       LVS merges them and passes, but the schematic simulates differently (N0 = N1 = 0.84 um at L = 0.18 um
       centres at 246.5 mV as one device and 249.8 mV as two fingers), so a sweep on the schematic would
       size a cell that is not drawn.
     - cells/sizes.toml holds the width of one finger and the count, and the CDL writes one device a finger
       (MP2_F1 and MP2_F2 in st_nand2_1 and st_nor2_1), so the sizing simulates what is drawn.
     - tests/test_views.py (a device a finger); ``signoff run`` lvs and rebuilt.
   * - D6
     - low
     - From the same review. signoff's KLayout deck has no lvtn.9 (lvtn to hvtp, 0.38 um) and Magic holds
       only gate to gate (0.74 um), so an outer n-channel gate near a cell side could bring lvtn within
       0.38 um of a kit neighbour's hvtp unseen. st_inv_1's lvtn is 0.65 um from its sides and clear.
     - The template refuses lvtn within 0.38 um of the hvtp band of a kit cell beside it (stcells/template.py).
     - tests/test_layout.py (0.37 um refused, 0.38 um drawn), run on every cell build. Pending row
       todo:lvtn_hvtp.
   * - D7
     - medium
     - In st_nand2_1 and st_nor2_1 both feedback contacts sit between the upper rows: P2's just above P2 in a
       hole of the p implant, N2's in the upper npc band, with the poly split at the midpoint between P2 and
       N2 as feedback_pair cuts it. A P2 wider than 0.47 um pushes its contact into the cut, and an upper
       p-channel device of 0.63 um or more takes a second contact row, whose li1 meets the Y wire. A sizing
       that widens P2 to lower VT- would get a cell that cannot be drawn.
     - The generator refuses both with a DrawError naming the cell. A copy with P2 at 0.47 um, the upper
       p-channel devices at 0.62 um and every n-channel device at 0.51 um passed ``signoff run --only
       drc,lvs,abutment`` and the flipped-row check. A wider P2 needs the split moved or a finger, which is
       the sizing's choice. The channel-length study centred st_inv_1 at L = 0.18 um with P2 at 0.62 um, so
       the same centring cannot yet be drawn in the two-input cells.
     - tests/test_layout.py (0.62 um drawn, 0.63 um refused), tests/test_sizing.py (P2 at 0.47 um drawn and
       0.48 um refused). The sizing's search asks the generator before it simulates a size, so it never
       proposes one the floorplan refuses (D11 for the finger it chose).
   * - D8
     - medium
     - Found by ``signoff run --only abutment``. The mcon that ties the upper li1 rail to met1 sat over P2's
       source column, 0.06 um off the kit's rail contact columns, so it overlapped a kit neighbour's rail
       mcon into one contact longer than 0.17 um (ct.1_b).
     - Rail mcons are placed on the site column nearest their wire, where the kit's cells put theirs.
     - ``signoff run`` abutment on all four cells; tests/test_layout.py (every rail mcon of the two-input
       cells on a kit column).
   * - D9
     - medium
     - From the channel-length study. The plan sizes by expected directions, the down-going trip point being
       set by P0 against P2, so that a wider P2 lowers VT-. For pfet_01v8 at 0.5 V that holds only at short
       channels: at L = 0.25 um, tt, widening P2 from 0.42 um to 1.00 um raised VT- by 19 mV. A search that
       assumed the direction would walk away from the centre.
     - The study's centring search assumes no direction. It tries every width both ways in whole grid steps,
       coarse to fine, and the sizing is to do the same.
     - tests/test_channel_length.py runs that pair of decks and holds the rise above 10 mV, and drives the
       search on a rough model that needs widths moved both ways.
   * - D10
     - high
     - From the review of the sizing plan. A stack with two widths, such as N0_A at 0.47 um beside N0_B at
       0.51 um, was drawn without complaint but failed Magic's poly.4: at the shared contact the wider
       diffusion ends 0.015 um from the narrower device's gate. The sizing's first full run chose N1_A at
       0.50 um beside N1_B at 0.51 um, and the channel-length study of commit 5691fd9 gave st_inv_1 unequal
       N0 and N1 at 0.20, 0.25 and 0.35 um, sizes that could not be drawn.
     - stacked_fet refuses a width step, which needs 0.325 um between the gates (poly.7 and poly.4) where the
       stack keeps 0.28 um. Each floorplan names the devices that share a diffusion (``ties`` in its
       layout.py), and the sizing and the channel-length study move each group as one width. The study ran
       again on commit 7086e1b. Its 0.18 um row did not change, and L stays at 0.18 um.
     - tests/test_layout.py (a step of 0.01 um refused in both orders), tests/test_sizing.py (a step in a row
       refused by the floorplan), doc/sizing.md, doc/channel_length.md.
   * - D11
     - medium
     - From the same review. The plan drew P2's second finger on the pair's own diffusion, which adds a column
       and made st_nand2_1 eight sites (20.02 um2). One P2 finger fits up to 0.47 um, which leaves st_nand2_1
       11.4 mV off centre.
     - P2's second finger ends on the upper p-channel row's first column (mp), and N2's diffusion runs on to
       the upper n-channel row's first column (mn), so both cells stay seven sites wide. P2 must then be as
       wide as P1_B, which the floorplan holds and the sizing ties. In the reviewer's runs the second finger
       slows a three-stage ring of st_nand2_1 from 522 kHz to 461 kHz at tt. Speed has no target.
     - ``signoff run`` drc, lvs and abutment and the flipped-row check on both two-input cells at the sizing's
       sizes; tests/test_sizing.py (the floorplan draws P2 as 2 x 0.42 um in seven sites and refuses 2 x 0.47 um
       beside a 0.42 um row).
   * - D12
     - low
     - From the same review. With N2's gate cut to VGND, P2 alone keeps more hysteresis as it widens: 53.7 mV
       at tt with one P2 finger of 0.47 um, 61.8 mV with two of 0.42 um and 64.4 mV with two of 0.47 um. The
       80 mV row still catches the fault, but the 60 mV mismatch row alone would not.
     - None in the sizing. The fault's entry comes with the hysteresis row, and its ``fails`` names the 80 mV
       row.
     - ``signoff run`` faults (CI run on 831f4de): the cut leaves 62.1 mV at tt and 57.4 mV at ss on the
       extracted cell, with P2 as two fingers of 0.43 um, and the 80 mV row catches it.
   * - D13
     - low
     - From the same review. No cell draws a row with more than one finger a device, so LVS never sees the
       stack's fingers per device, and a count such as [1, 2, 1] has no single diffusion.
     - stacked_fet refuses a count with no single diffusion. The kit's KLayout deck runs on stacks of
       [2, 1], [1, 2], [2, 2], [3, 3] and [2, 1, 1] fingers and on the feedback pair with two P2 fingers. LVS of
       a fingered row comes with its first user, st_inv_2.
     - tests/test_layout.py (no marker; [1, 2, 1] refused). Not built: todo:cell:st_inv_2.
   * - D14
     - low
     - From the same review. With one P2 finger st_nor2_1 centres 8.4 mV above VDD/2, 1.6 mV inside the
       target. A search that took the first passing option of a site count would keep it.
     - Among the options of the fewest sites that meet every target the sizing takes the best ranked, so
       st_nor2_1 took two P2 fingers (+3.7 mV) in the same seven sites. The table lists every option tried,
       with its misses in mV.
     - doc/sizing.md; tests/test_sizing.py (of two options that meet every target the nearer centre is taken, in
       both orders).
   * - D15
     - medium
     - Mismatch is drawn for each instance. A bench that swept each input of a two-input gate on an instance
       of its own would report the least of two samples of the cell for one sample, and read low. The
       sizing does exactly that, so its least sample of 30 errs low.
     - Every bench sweeps the inputs in turn on one instance, in transients of one session, which keep the
       instance's mismatch. The sizing is left as it is, since it errs only on the safe side.
     - benches/mismatch.sp; ``signoff run`` mismatch rows (CI run on 831f4de).
   * - D16
     - low
     - In a loop of two equal cells the keep-0 and keep-1 butterflies are mirror images of each other, so
       snm_keep0_mv and snm_keep1_mv are equal by construction. They can differ only between unequal stages,
       such as a cell and its kit counterpart, which the noise-margin study compares.
     - None. Both are computed apart from the branches each stage is on, and both are printed, as the
       specification asks.
     - tests/test_bench.py (ideal steps give the same value for both); the bench figures in the README.
   * - D17
     - medium
     - The ring search's time step and window must follow the ring's period. With the time step held to a
       third of st_inv_1's 3.5 us period (tt, 0.5 V), a 2 ms transient took 23 s and read a peak of 0.69 V on a
       0.5 V ring. An expected slow-down taken from kT/q, the upper bound of weak inversion, gives 16,800 times
       the period for a step from 0.5 V to 0.25 V, where the extracted rings slow by 69 to 153 times (e-fold
       per 50 to 60 mV, and about 39 mV for the kit's cells), so its windows would be far too long and too
       coarse.
     - Each window holds 50 periods of a guess at 80 points a period (200 at VDD, D24). The guess follows the
       slope of the two lowest supplies that started (50 mV an e-fold before there are two, D20), and is refitted
       to the measured
       period, at most twice a supply, when the window holds fewer than 40 periods or the period is under half
       the guess. A supply whose window still does not fit is undecided and no ring_start_mv is printed. The
       search also stops, undecided, after 30 transients, a bound the search as written cannot reach (seven
       supplies of at most three windows each). A probe copy that ignored its failures stopped there.
     - tests/test_ring.py: rings five times faster and twenty times slower than the first guess are refitted
       and start, and a period that grows with the window is undecided.
   * - D18
     - high
     - Found by ``signoff sim`` at ss_025C_0v50, as R10 foresaw. Below the rings' start the search's crossing
       measures failed, and signoff voided each whole run, so the hysteresis, centre, keep and ring rows of all
       three cells read "not measured".
     - The benches' ``may_fail`` lists the four crossing measures (ring_t1 to ring_t4). The swing measures run
       only once all four crossings are found, so they are not listed and still void a run if they fail.
     - tests/test_ring.py (``may_fail`` of every bench that includes the search equals the search's crossing
       measures; a failing stand-in ring fails only those); ``signoff run`` (CI run on 2f14c33), whose ss runs
       print every figure.
   * - D19
     - low
     - From the keep margins' transient. With the noise in the wrong sense on one stage only, the loop of two
       schematic st_inv_1 reads 300 mV for keep 0, 9.3 mV from the bench and inside the 10 mV limit, so the
       comparison alone would not show the mistake.
     - None in the limit. A test holds the two noise sources of the loop's deck at opposite signs, and with
       both senses swapped the loop never flips and the method fails.
     - tests/test_keep_transient.py (the senses of the two sources, and a loop with both swapped that never
       flips).
   * - D20
     - medium
     - A ring far slower than the search's guess was judged not to start. On the first step down the guess
       took an e-fold per 50 mV, and a window with fewer than four rising crossings and none in its second half
       counted as a non-start. A stand-in that swings rail to rail at every supply, with its period growing
       e-fold every 20 mV, read ring_start_mv = 382.8: at 0.375 V its one rise fell in the first half of the
       window. Our cells' periods grow an e-fold per 50 to 60 mV, the kit's about 39 mV, but steeper slopes are
       to be expected cold.
     - The second supply tried is VDD - 50 mV, so the slope is measured before the first long step down, and a
       crossing either way in the window's second half counts as a ring slower than guessed, which refits the
       window to periods of up to twice its length.
     - tests/test_ring.py: a stand-in whose period grows e-fold every 20 mV and which swings rail to rail only
       above 0.3 V is found to start at 300 to 310 mV; a ring of 600 us, whose first window of 500 us holds one
       rise in its first half and one fall in its second, is refitted and starts.
   * - D21
     - medium
     - The first window was 500 us at any supply. At tt_025C_1v80 the st_inv_1 ring's period is 1.8 ns, and the
       first transient had not finished after 15 minutes. signoff runs the benches only at the 0.5 V corners
       of their rows, but ``signoff sim --corner tt_025C_1v80`` would hang.
     - The first guess is 10 us times exp((0.5 V - VDD) / 50 mV), and at least 1 ns.
     - tests/test_ring.py: a stand-in at 1.8 V with a period of 2 ns reads 500 MHz and starts at 1.70 to
       1.71 V.
   * - D22
     - low
     - A search that turns undecided below a supply that started prints no ring_start_mv, so the row fails
       even when the ring was shown to start under 300 mV.
     - None. The lowest start is not known to 10 mV once a step is undecided, so no figure is printed and the
       row fails with the reason in the log. The kit table says "undecided" rather than "no start".
     - tests/test_ring.py (an undecided search gives no figure; the kit table's label).
   * - D23
     - low
     - No test told ring_khz at VDD from the frequency at a lower supply. A copy that took ring_khz from every
       start passed every test, because each stand-in had one period at every supply.
     - A stand-in whose period depends on the ring's supply.
     - tests/test_ring.py (ring_khz is the stand-in's 100 kHz at VDD, and the same copy fails it).
   * - D24
     - low
     - At 80 points a period the ring's period locks to a whole number of time steps: st_nor2_1 at tt read
       exactly 60 steps, 7.5 us, where transients at steps of 20 ns and 5 ns gave 7.527 us and 7.530 us, so
       ring_khz read 0.4% high.
     - The supply at VDD, where ring_khz is read, runs at 200 points a period.
     - The README's ring figures, from the CI run on 2f14c33 (st_nor2_1 at tt reads 132.9 kHz).
   * - D25
     - low
     - The ring benches model no wiring between the stages. In the reviewer's runs 1 fF on each ring node left
       the starts of st_inv_1 (tt and ss) and st_nand2_1 (ss) unchanged and lowered ring_khz by 12.5 to 14%, so
       ring_khz is optimistic until the block's wiring is known.
     - None until the block is routed. The block's row in signoff/pending says the benches lack its wiring.
     - Not built: todo:block.
   * - D26
     - medium
     - signoff's liberty check holds each specify delay within the range of its tables over every corner of the
       configuration (0.05043 to 12,410 ns for st_inv_1 over the four corners), so one view with 1.8 V delays
       passed at the 0.5 V corners. Delays of 1e6 ns and 0.001 ns failed it.
     - The 0.5 V corners have a configuration and models of their own (R4), so each configuration's range is
       that of one voltage. No row is pending, since the split leaves nothing failing.
     - The one-view run in the README (Characterisation). ``signoff run`` on both configurations (CI run on
       5c36296).
   * - D27
     - high
     - The pre-run took its time step from the 1 ps input edge. At 0.5 V a window of microseconds then held 1.28
       million points, and the session timed out after 600 s.
     - The pre-run's step is its window over 2,000, and its first window grows ten times for every 0.4 V below
       1.8 V, so a 0.5 V pre-run starts at 1.8 us.
     - The characterisation step of .ci/run, 336 s on two cores (CI run on 5c36296).
   * - D28
     - high
     - The greatest load first came from 100 times the slew at the least load, as in the kit's inv_1 grid. Our
       st_inv_1 rises five times slower than it falls, so that gave 271 fF and input transitions up to 12.9 ns
       at 1.8 V, and one session took 288 s.
     - The greatest load is where the slower edge reaches 1.5 ns, the kit's default_max_transition, at
       tt_025C_1v80, and every corner keeps it. The input transitions of each corner run from its least slew at
       0.5 fF to its greatest at that load.
     - tests/test_characterise.py (greatest load by hand, spans in both orders). lib/: 29.5 fF for st_inv_1.
   * - D29
     - medium
     - The sessions called ngspice outside the worker pool, so all twelve ran at once on any number of cores.
     - Every session runs through the pool of stcells.spice.Simulator.
     - None by test. The characterisation step's time under ``taskset -c 0,1`` in the README.
   * - D30
     - high
     - One window and one time step for all 49 points made a step fine enough for the fastest edge last through
       the slowest. st_nand2_1 took 430 s a corner on a loaded machine, over the 10 minute budget for all.
     - Each load is a circuit of its own in the session, with its own window and a step of a tenth of the
       fastest output slew at that load. Against a run at 8,000 steps a window, st_inv_1's delays and slews at tt
       (1.8 V and 0.5 V) moved by at most 1.5%, and its energies by up to 6.6% (D31).
     - tests/test_characterise.py (two groups with their own steps). ``signoff run`` (arcs, CI run on 5c36296).
       The fresh review (D34 to D37) found the same two faults, a step that follows the window and a time far over
       budget, in its own runs of the plan.
   * - D31
     - medium
     - At 0.5 V the inner nodes go on drawing current through subthreshold devices for tens of microseconds after
       the output has settled. The energy read to the output's settling was 8% (rise) and 19% (fall) short of
       one read to a window that no longer grows, and a load's window ends before that.
     - None in the characteriser: a window long enough would cost several times the session. The second method
       integrates until two doublings each move the energy by less than 1%, and holds the Liberty within 10%.
       At st_inv_1's middle point at tt, 0.5 V the Liberty lay 2.5% (rise) and 2.9% (fall) below it (CI run on
       5c36296), and at the least slew and load 3.3% and 4.8% in a run on the working tree before commit 40f0ead.
     - ``make second-methods`` (stcells.liberty_methods, CI run on 5c36296), at the middle point only.
   * - D32
     - low
     - Two faults of the first characteriser, found by its tests: a wrdata file whose first line was blank raised
       a Python IndexError instead of naming the file, and an unsettled session named a window one doubling longer
       than its last transient.
     - read_outputs refuses a blank header, and the deck's loop stops lengthening the window after its last run.
     - tests/test_characterise.py (test_outputs_with_a_blank_first_line_fail,
       test_unsettled_session_names_its_last_transient).
   * - D33
     - medium
     - ring_khz had no second method, so a bench that measured the wrong node or edge pair could report a wrong
       frequency unseen.
     - ``make second-methods`` holds st_inv_1's ring_khz at tt, 0.5 V within 10% of 1/(6 t) from the Liberty
       delays at the ring's own loads, with each stage's slews taken from the one before.
     - tests/test_ring_frequency.py (flat tables by hand, 1e-6 either side of 10% in both directions, a missing
       figure or file). The CI run on 5c36296 (README, Rings).
   * - D34
     - high
     - Slew grows with a knee where the input slew meets the cell's own, and seven geometric points do not follow
       it. On the reviewer's wider grid (271 fF) a slew interpolated between points missed ngspice by up to 9.7%
       (st_nor2_1, ss_025C_0v50). signoff's arcs check tries one point between grid points at the 0.5 V corners.
     - None in the characteriser, which does not simulate its own midpoints. With the narrower grid of D28 a
       probe of all 36 geometric midpoints against the committed lib/ of commit 5c36296, which is not kept, found
       at most 4.9% (st_inv_1, ss_025C_0v50, fall slew), 4.2% (st_nor2_1, ss_025C_0v50), 3.4% (st_nand2_1,
       tt_025C_0v50) and 2.1% (st_inv_1, tt_025C_1v80). Every between-point item of signoff's arcs check passes.
     - ``signoff run`` (arcs, between points, CI run on 5c36296). No test of every midpoint.
   * - D35
     - medium
     - Most of a leakage figure is ngspice's gmin. st_inv_1 with A low draws 3.36 pA at tt, 0.5 V with the
       default gmin of 1e-12 and 0.88 pA at 1e-15, and signoff's arcs check prints both.
     - None: the Liberty, signoff's check and the second method all run at the default gmin, so they agree with
       each other and not with a lower gmin. The README says so beside the leakage.
     - ``signoff run`` (arcs, leakage items, CI run on 5c36296).
   * - D36
     - low
     - Taking the greatest delay, slew and energy of the side states apart can give a slew of no state at all,
       while signoff re-simulates the state of the delay. No built cell has two side states on one pin yet.
     - At each point the side state of the greatest delay gives the slew and the energy too.
     - tests/test_characterise.py (test_slowest_takes_the_state_of_the_greatest_delay, slews and energies
       against the delays, both orders).
   * - D37
     - medium
     - After the split, the pending rows of cells not built would still have named stcells, the new
       configuration would have lacked Liberty paths and rebuilt entries for CELL_0v50.v, and liberty-parser was
       not in pyproject.toml, so a fresh environment could not import it.
     - Rows under stcells_0v50, lib on each corner, rebuilt entries, ``make views`` copying CELL_0v50.v, the
       dependency, and ``make liberty`` as the issue names the target.
     - .ci/run on a clean clone (CI run on 5c36296).
   * - D38
     - high
     - signoff takes an input's drive from VPWR's bias unless ``levels`` names the input, so ls_lh_1's A and
       A_N would have been driven to 1.8 V at the 0.5 V corners, where the tables are taken from 0.5 V.
     - ``levels`` gives A and A_N the swing 0 to the corner's VDD in both configurations.
     - ``signoff run`` (liberty, logic and arcs items of ls_lh_1 at all four corners).
   * - D39
     - medium
     - VPB is tied to VDDH in the shifter, but the library maps VPB to the corner's VDD, so the liberty check
       would have found a pin at the wrong voltage.
     - The shifter's VPWR and VPB pg_pins take the voltage VDDH, and the library maps VDDL (the corner's VDD)
       and VDDH (1.8 V). A and A_N carry input_signal_level VDDL and no related_power_pin, since the cell has
       no pin on VDDL.
     - tests/test_shifter.py (test_shifter_liberty_names_both_supplies); ``signoff run`` (liberty).
   * - D40
     - low
     - A corner parameter for VDDH is not needed, since signoff evaluates ``bias`` as arithmetic.
     - None: vddh stays a corner parameter of the limits files, because the benches use it too, and so the
       value is written once.
     - ``signoff validate`` of both configurations, in every ``signoff run``.
   * - D41
     - high
     - The shifter does not follow eight times the st_inv_1 ring's rate above about 1.0 V of VDDL: it fails
       from 1.05 V at tt and at ss, and at ss 100 C with 1.6 V. At tt and 1.8 V the shortest period it
       follows is 1.15 ns against a ring period of 1.79 ns. Widening NO, or the p-channel legs, still failed at
       1.1 V.
     - None in the cell. The specification's rows, and the bench's search, are at the 0.5 V corners, from the
       corner's VDD down. At 1.8 V the shifter follows the ST ring itself with a margin of 1.55 in period, but
       not the static reference rings to come, which need a divider inside VDDL or a slower read-out at high
       VDDL. The block carries this as its row todo:block:fast_rings in signoff/pending.
     - None yet; the block's read-out bench at tt_025C_1v80.
   * - D42
     - medium
     - The planning figures came from one 1.02 um input device, while the layout draws 0.51 um fingers, which
       fall in another model bin: as fingers the lowest VDDL was 0.18 V at tt and 0.20 V at ss, not 0.16 V at
       both.
     - The CDL has one device a finger, as for every cell, and the bench runs on the extracted cell.
     - ``signoff run`` (spec rows of ls_lh_1 on the extracted netlist).
   * - D43
     - medium
     - With two fingers a pair, mismatch moved the lowest VDDL a long way: over 30 samples at tt the worst
       needed 0.30 V, and at 0.25 V three samples never raised X. The worst at ss needed 0.34 V.
     - N1 and N2 have three fingers each (worst sample 0.20 V at tt and 0.22 V at ss), drawn alike in the two
       halves, which made the cell eight sites wide.
     - None in CI: the rows are taken on the nominal cell. One run of the bench on the extracted cell at tt
       with 30 mismatch samples, not kept in the repository, gave a median of 211.7 mV, and two samples past
       300 mV, 317.2 and 380.5 mV, both set by the shifter. 17 of the 30 stopped at the ring first.
   * - D44
     - medium
     - The planning probe counted a ring as running without checking its swing, so it took ring periods at
       0.11 and 0.13 V, where by the ring benches' rule the ring has stopped (at about 0.16 V at tt and 0.20 V
       at ss).
     - The bench's trial fails unless the ring's last three periods swing through 10% and 90% of VDDL, and
       the bench prints ring_limited when the ring, not the shifter, ended the search.
     - tests/test_shifter.py (test_search_names_a_ring_that_stops_first, test_ring_just_past_its_swing_limit).
   * - D45
     - medium
     - Ideal complementary inputs hide what the block's drive does. With A from a running ring and A_N from
       the tap's st_inv_1, A_N lags A by 687 ns (rise) and 468 ns (fall) at tt, 0.5 V, so A to X takes 629 and
       682 ns, the duty-cycle error reaches -27% at tt, 0.17 V and +34% at tt, 1.8 V, and a cycle costs 582 fJ.
     - None in the cell's bench, which measures the cell itself as its row is written. The block's drive is
       the read-out bench's business (todo:block:readout_bench), which must carry the complement from the tap.
     - None yet; the block's read-out bench.
   * - D46
     - low
     - At ss and VDDL = 0.17 V, below the shifter's lowest working VDDL, with A held high n1 settles near
       0.84 V, X reads 0.05 V and 2.7 uA flows from VDDH.
     - None: the state lies below the lowest working VDDL at ss. The README says so.
     - None.
   * - D47
     - low
     - The bench's first rule passed a half period wherever X touched the rail at any instant, so an inverted X
       passed every trial. The stand-in test of an inverted shifter found it.
     - X is read at the end of each half period, as A's next edge begins, and must then lie within 10% of
       the rail of that half.
     - tests/test_shifter.py (test_missing_or_garbled_output_gives_no_figure, the inverted and the mid-rail
       stand-ins).
   * - D48
     - medium
     - The characteriser took a cell's input transitions from its own output slews, under 1 ns for the
       shifter at every corner, while its drivers on VDDL have slews of up to 2.9 us at tt, 0.5 V.
     - A shifter's input transitions span the least and greatest of the other cells' at the same corner.
     - tests/test_shifter.py (test_driver_slews_span_the_fastest_and_slowest_driver, both orders, and
       test_no_driver_at_the_corner_fails); ``signoff run`` (arcs of ls_lh_1).
   * - D49
     - medium
     - Under its drivers' slow ramps the shifter's main session took 344 s at tt, 0.5 V, because each load's
       group kept the time step of the fast output through the slowest ramp. A step 20 times longer kept the
       delays within 0.7% but put the output slews 57% and the energies 19% off.
     - A shifter's session has one group a load and input transition, each with a window for its own ramp.
       At tt, 0.5 V that took 92 s, with the same delays, slews within 0.1% and energies within 14% of the
       single group a load, whose longer windows take in more of the inner nodes' tail (D31).
     - The characterisation times in .ci/run.
   * - D50
     - medium
     - The bench's square-wave sources kept ticking while the ring ran, and every edge is a breakpoint, so a
       trial at low VDDL took minutes.
     - The sources are held still while the ring runs.
     - The bench's session time in ``signoff run``.
   * - D51
     - medium
     - Pin capacitance took an input's charge up to the end of the window, so it counted charge drawn after the
       input had settled, such as the Miller charge of an output that switches late, which loads no edge of the
       driver. With ls_lh_1's input on the ring's tap the Liberty's st_inv_1 ring ran at 256.8 kHz against the
       bench's 285.8 kHz at tt, 0.5 V, 11.3% apart against the 10% limit (CI run on d45f354).
     - The input's charge is taken over its own ramp. At tt, 0.5 V st_inv_1's A fell from 2.54 to 2.16 fF and
       ls_lh_1's A stayed near 3.2 fF, since its charge flows while its input moves.
     - ``make second-methods`` (the ring frequency against the Liberty); tests/test_shifter.py
       (test_settling_of_a_shifter_is_judged_at_its_own_supply, which holds the integration windows).
   * - D52
     - high
     - With ls_lh_1 on each ring's tap in place of 2 fF, every ring starts later. st_nand2_1's ring starts at
       260.2 mV (tt) and 288.3 mV (ss) against 196.9 and 246.1 mV, 11.7 mV under its 300 mV row at ss, and the
       kit's rings no longer start at ss, 0.5 V. The cause is V1: n1 swings 1.8 V, and each of its edges pushes
       A, which sat on r3, back through N1's gate-drain capacitance and the wiring between A and n1. At
       VDDL = 0.25 V, tt, with r3 driven by two st_nand2_1 from an ideal edge, n1's rise pushes r3 back 31.0 mV
       and its fall 11.3 mV. With the buffered tap the same edges move r3 by 0.0 and 1.3 mV, and A (the second
       st_inv_1's output) takes 14.2 and 16.4 mV instead.
     - Every ring reads r3 through two st_inv_1 in series (V1). st_nand2_1's ring then starts at 189.8 mV at tt,
       within a bisection step of the probe's 192 mV, and 239.1 mV at ss. Every kit ring starts at ss.
     - ``python -m stcells.tap_kick`` in ``make second-methods`` (the push-back with A on r3 and buffered, and the
       charge through pin A drawn out of r3 by a current pulse, which moves r3 within 25% as far); ``signoff run``
       (ring-start rows).
   * - V1
     - high
     - N1's drain swings 1.8 V, so each edge at A is answered by a charge through N1's gate-drain capacitance
       that pushes a ring node back. With A on r3 the benches measured the shifter, not the ring (D52), and the
       block would have built the same load into silicon.
     - Every ring bench (the three central cells', the ring that sets ls_lh_1's bench rate and the kit's rings of
       ``make kit-figures``) reads r3 through two st_inv_1 in series, with ls_lh_1's A_N from the first and A
       from the second and 5 fF on X. The deck writer refuses a ring deck that breaks this. Each ring is also
       searched with nothing on r3, for the tap's cost.
     - tests/test_ring_tap.py (every ring bench and kit deck; decks with A on r3, A_N on r2, no shifter and a
       swapped pair fail); ``signoff run`` (ring-start rows at both 0.5 V corners); ``make kit-figures``.
   * - V2
     - medium
     - An st_inv_1 buffer is as slow as an ST ring stage, so it would not keep up with a reference ring, and a
       swing rule on the buffer's outputs would misjudge even the ST rings, since A swings short against the
       shifter's Miller charge.
     - The ring's start stays judged at r3. Each ring bench also prints readout_start_mv, the lowest VDDL at which
       X follows the ring (D56), bisected to 10 mV in the same session. st_inv_1 buffers serve the ST and kit
       rings. The reference rings take buffers of their own cell type when they are built.
     - tests/test_ring.py (the read-out's search on stand-ins); ``make second-methods`` (plain transients 10 mV
       either side of st_inv_1's read-out start at tt). Reference rings: todo:cell:ref_nand2_1 and the rows after it.
   * - V3
     - high
     - A constant input tied by a kit tie cell sits at 1.8 V. With B at 1.8 V st_nand2_1 fell in 149.6 ns
       against 306.5 ns with B at 0.5 V (tt, 0.5 V, 5 fF), so a chain would read half the cell's fall delay.
     - The st_nand2_1 ring takes its enable en, at the ring's supply, on all three B inputs, and the st_nor2_1
       ring its active-low en_n on all three, as the block will. The block's port check is to fail any net from
       a VDDH cell that reaches a VDDL cell other than a tgate_1 select pin.
     - tests/test_ring_tap.py (a ring with B tied to the supply fails); tests/test_ports.py (a kit tie cell
       or a constant on a ring's B fails); ``python -m stcells.checks.ports`` in ``make block``.
   * - V4
     - high
     - At VDDL = 0.25 V, tt, a DUT's high output sources a few picoamperes, so a 10 GOhm meter pulls sense and
       the DUT's node below VDDL/2 together, and a bench comparing the two in one run still passes.
     - The meter is specified at 10^13 Ohm or more with at most 10 fA of bias, and sense is compared with the
       same cell's sweep in a run of its own with nothing on its output.
     - None yet: the array and its bench are not built (todo:block:array_readout).
   * - V5
     - medium
     - The chain's first stage sees the pin's sharp edge, so differences across the rising and the falling run
       keep that stage's faster answer and F and R would miss the 10% bar.
     - chain_in is driven with ramps of the chain's own slews, R and F come from the two taps within one run,
       and a third read-out path measures the read-out's skew.
     - None yet: the chain is not built (todo:block:delay_chain).
   * - V6
     - high
     - With a buffer and a shifter per ring and per chain tap the structures need about 1,480 um2 of cells
       against a 900 um2 core.
     - The first block measures each structure's area, and the rest of the block chooses between a shifter per
       ring and a merge inside VDDL, and which reference rings and chains ship.
     - None yet: the block is not built (todo:block).
   * - D56
     - medium
     - Judged at the end of each half of the shifter's input pair, as ls_lh_1's bench judges ideal inputs, X
       followed the st_inv_1 ring at 500 mV (tt) and at no supply tried below it, down to 493.8 mV. A_N comes
       from the first st_inv_1 and leads A by a stage, and the shifter turns back on A_N's rise, so X is high
       from A's rise plus the shifter's delay to A_N's rise. At VDDL = 0.3 V that is 14.4 us of a 79.7 us period,
       and X is back at 0 V by the end of A's high half. Judged at r3's crossings instead, the buffer's delay put
       X's edges past the end of each half, and the search read 393.8 mV.
     - X is judged in its own periods: every one in the window's second half swings through 10% and 90% of VDDH
       and lies within 10% of the ring's period (D59), and the last ends within two ring periods of the window's
       end. The divider in VDDH counts X's pulses, not their phase.
     - tests/test_ring.py (X just inside and outside each rail, at the ring's rate and past it, stopping before
       the window's end, stopping while r3 runs, and an undecided search); tests/test_ring_tap.py (the same rule
       in Python); ``make second-methods``.
   * - D57
     - medium
     - In the ring benches the read-out starts above the ring for st_inv_1 (253.1 mV against 147.7 mV at tt,
       260.2 mV against 189.8 mV at ss) and st_nor2_1 (175.8 against 140.6 mV, 225.0 against 189.8 mV). Just
       below the read-out's start X still makes one pulse a period but no longer reaches 90% of VDDH (1.56 V at
       246.1 mV for st_inv_1 at tt), since its high time shrinks as the second st_inv_1 and the shifter slow.
       The review's probe read X following the st_inv_1 ring down to 152 mV by a rule it did not state.
     - None in the cells: every ring and read-out starts below 300 mV at both corners. The README gives both
       starts for every ring and corner, and the block's read-out bench is to carry the same buffer
       (todo:block:readout_bench).
     - The ring benches under ``signoff run`` (readout_start_mv); ``make kit-figures``.
   * - D58
     - medium
     - Where X passes the read-out's rule its edges are slow. For the st_inv_1 ring at VDDL = 250 mV, tt, X rose
       from 10% to 90% in 10.6 us and fell in 5.2 us, and stayed above 90% for 7.9 us of a 215 us period. The
       kit cells of the VDDH read-out are characterised up to 1.5 ns of input transition, and a plain gate
       driven so slowly can switch more than once on supply noise, which a noiseless simulation cannot show.
     - None in the ring benches: no limit on X's edges is specified, and one would raise every read-out start. The
       block's read-out bench is to drive its merge cell and divider from X as the ring gives it.
     - None yet; todo:block:readout_bench.
   * - D59
     - medium
     - The first rule judged X's last three periods and their mean. A stand-in X that dropped every fifth pulse
       at full swing passed at 0.5, 0.45, 0.3375 and 0.302 V and read 316.4 mV, since its last four rises were
       consecutive, and periods of 0.5, 1.5 and 1 ring period would have passed on their mean.
     - Every period of X in the window's second half must lie within 10% of the ring's period and swing through
       10% and 90% of VDDH, in the search and in its Python reading.
     - tests/test_ring.py (test_x_that_drops_a_pulse_in_the_second_half_fails); tests/test_ring_tap.py (a dropped
       pulse, uneven periods in both orders, a runt before the last three periods).
   * - D60
     - low
     - The read-out's search bisects and tries few supplies above its figure. A stand-in X that failed only
       between 0.35 and 0.40 V read 302.3 mV, though the silicon would lose the read-out at 0.40 V coming down.
     - None: the ring's own search rests on the same assumption, that what works at a supply works at every
       supply above it, and the plain transient 10 mV above the figure in ``make second-methods`` checks one
       supply above it.
     - ``make second-methods`` (one point).
   * - D61
     - high
     - The flow's global connections skip every instance marked do-not-touch (ODB-0383), and our cells are
       marked so that repair leaves the rings alone, so they would have been left with no supply.
     - The power-grid hook lifts the marks around the connection step and restores them.
     - ``signoff run`` (routed LVS); ``python -m stcells.checks.block_rails`` in ``make block``.
   * - D62
     - high
     - The grid left the region's VGND apart from the core's, and the final report stopped on PSM-0069.
     - The met4 straps of VGND fall at the same x in both domains, and a hook carries them across the gap.
     - ``make block`` (the final report's supply check); ``signoff run`` (routed LVS).
   * - D63
     - medium
     - The flow writes its database before the hook after fill runs, so fillers renamed there kept the VDDH
       connection.
     - The fillers in the region are renamed just before the final report.
     - ``python -m stcells.checks.block_rails`` (every cell's VPWR and VPB on its domain's supply).
   * - D64
     - low
     - The floorplan's 1.84 um gap also applies above the region, so the hd row and the double row next to its
       top edge are deleted, about 80 um2 with no rows.
     - None in this block, which meets its 900 um2 goal. The next block's floorplan is to place the region's top
       edge where that strip costs least.
     - None yet; todo:stretch:core_area.
   * - D65
     - medium
     - The block's st_inv_1 ring has st_nand2_1 as its enable stage, as the architecture asks, but the ring of
       benches/st_inv_1.sp is three st_inv_1, as its locked row defines it, so the spec bench's ring is not the
       block's.
     - None in the spec bench. The block's ring, with its enable stage and tap, is simulated beside the block by
       the read-out bench.
     - The read-out bench (todo:block:readout_bench while it misses or is not in CI).
   * - D66
     - low
     - en[2] enables the st_nor2_1 ring when low, so with every en pin low, as at power-up, that ring runs.
     - None: only one ring runs then, and the test plan drives en[2] high to stop it. The README's port table
       says so.
     - tests/test_block.py (the enable levels).
   * - D67
     - high
     - On the routed block extracted with its wiring, div_out counts three to six times too fast at VDDL = 0.5 V
       for every ring at both corners (div_out x 16 over the ring 3.37 to 5.82, and no ring span for st_inv_1
       at tt), while at 1.8 V it divides by 16 exactly. The first flop miscounts while the merge's output
       switches once a ring period, and at one point its Q fell with its clock held high. Cutting the time step
       from 40 ns to 5 ns or 2 ns did not change it. The kit's own netlist of the same flops, clocked by a 1 ns edge,
       divided by 16 in a probe that is not kept.
     - None yet. A second run on cc93a18 gave the same ring frequencies and other counts (3.56 and 4.92 at tt),
       and a probe of it found the first flop's Q rising at two consecutive rises of its clock, so it toggles
       on some falling edges too. The merge's edges take 11 to 26 ns there, as X's do (D58), against the 1.5 ns
       to which the kit characterises a flop's clock. A probe with a kit buf_2 ahead of the first flop, not
       kept, still miscounted (3.20 and 2.46), so the slow clock edge alone does not explain it.
     - ``make readout`` (run on b433324); todo:block:readout_bench.
   * - D68
     - medium
     - The block's routed wiring slows every ring by 22 to 35% against the same ring, enable stage and tap on
       its cells alone, at all three corners. The ring benches, which judge the ring-start rows, carry no wiring.
     - None yet. The benches are to take each ring's extracted wiring from the block, or the rows are to be
       judged on the block's own rings.
     - ``make readout`` (run on b433324); todo:block:ring_wiring.
   * - D69
     - medium
     - The slope-factor fit of pfet_01v8 (0.42/0.18 um, tt, 27 C) read -i(vd) from VGS = 0 up. The drain terminal
       carries gmin's 0.2 pA, which flattened the pfet's rising local n into a 62 mV window that looked straight at
       n = 1.62, and the gm/ID second method read 1.545 there, 4.6% off, over its 3% limit. The pfet's channel
       current has no straight range above VGS = 0: its local n rises from 1.44 at 0 V to 1.54 at 100 mV and 2.06 at
       250 mV.
     - The sweep reads the channel current at the model card and runs from VGS = -0.3 V, where the pfet's log ID is
       straight (n = 1.406 from -300 to -22 mV, gm/ID within 0.2%, run on 7efe3a7). The analysis states the pfet's local n over the
       range our cells use, and that the constant-n model understates it there.
     - tests/test_slope_factor.py (both devices' real sweeps and operating points). ``make analysis`` in .ci/run.
   * - D70
     - low
     - Near the onset of hysteresis part of what the benches' 5 s ramp reads is lag. At 150 mV and tt it reads
       1.26 mV, where a ramp ten times slower reads 0.69 mV, so the lowest supply with 1 mV of hysteresis moves
       from 150 to 155 mV at tt and from 205 to 215 mV at ss.
     - None in the figure, which keeps the benches' ramp. The analysis reports the search on both ramps.
     - ``make analysis`` in .ci/run; the figures are from its run on 7efe3a7 (Weak-inversion analysis, The cells
       beside the model).
   * - D71
     - high
     - The keep margin was the greatest square over every point of the holding stage's branch. Past the loop's
       metastable point those points belong to the other state, and on a curve of low gain they read more than the
       held state's own square. The kit's inv_1 at tt and 200 mV read 6.6 and 33.6 mV for keep 0 and keep 1, where
       the held state's own squares are 3.7 mV each. A loop with no metastable point holds neither level, but the
       kit's inv_1 at ss and 250 mV, whose gain there is under 1, read 15.2 and 74.7 mV. A loop transient of the
       first case, 2 ms a level, read 12 and 9 mV, because such a loop is slow to flip near its margin.
     - The square is taken only from the stable point, where the margin first reaches 0 from the held end, to the
       metastable point, where it falls below 0 again. A loop without a metastable point keeps 0 mV. In the study's
       nominal runs at 0.5 V every cell reads as before but st_nand2_1 at tt, whose keep 0 falls from 293.5 to
       293.3 mV, because input A's old 304.7 mV came from its ringing snap (D72).
     - tests/test_bench.py (a curve of gain near 1 and short of the rails reads equal margins). ``make studies``
       (Noise-margin study).
   * - D72
     - low
     - An output that rings past a rail at the snap shifts the other curve's B(t) - t for every later t. Input A of
       st_nand2_1 at tt and 0.5 V dips to -44 mV as its falling input snaps it high, and reads 293.3 mV for keep 0
       and 304.7 mV for keep 1. The cell's keep 1 is the least over its inputs, 293.5 mV from input B, so it is not
       raised here. Holding both curves within the rails brought keep 1 only to 300.7 mV.
     - None yet. Listed as a miss in tests/test_bench.py.
     - tests/test_bench.py (a ringing snap against a clean one, failing as listed).
   * - D53
     - medium
     - With seven input transitions the kit's cells at tt_025C_0v50 stepped 2.86 apart, from 64.4 ns to 35.2 us,
       because their loads run to 0.14 pF and their pfet_01v8_hvt rises slowly at 0.5 V. signoff's arcs check
       between grid points then missed inv_1's rise slew by 5.1% and nor2_1's B fall slew by 8.2%, where the output
       slew bends from flat to following the input ramp.
     - Input transitions step by at most 2.1 (SLEW_STEP in stcells/characterise.py). Our own cells' grids step by at
       most 2.08, so their tables are unchanged, and the kit's cells take up to 11 input transitions.
     - tests/test_kit.py (a range just past seven steps of 2.1 takes an eighth point). ``signoff run
       signoff/kit.toml`` (arcs at the three corners with a lib).
   * - D54
     - medium
     - At ss_100C_1v60 our tables of the kit's cells lie 13.8% (median) from the kit's own, over the reference
       check's 10%, though they hold within 2.8% of signoff's own ngspice runs there. Each fall table lies 13 to 22%
       below the kit's and each rise table 2 to 19% above it, so the gap follows the device, not a measure, and the
       kit's leakage at that corner is 220 to 520 times ours, which is taken at ngspice's default gmin (D35). The
       kit's tables were not made with the combined models.
     - None in the characteriser. The corner's Liberty is left out of kit.toml and listed, with its median and this
       evidence, as kit:liberty:ss_100C_1v60/present. At tt_025C_1v80 the median is 9.1% and passes.
     - ``signoff run`` of kit.toml with and without the corner's lib (README, The kit's cells).
   * - D55
     - medium
     - CharLib 1.0.0 floats every port but its named supply and ground, so it would have run the kit's inv_1 with
       both wells floating. It takes a slew value as the whole input ramp, so it would have driven each point
       0.6 times as fast as our tables' index says. With PyPI's PySpice 1.5 in place of the fork it asks for, it
       finds no measure result and stops with "IndexError: prop_in_out".
     - A wrapper subcircuit of the cell's name ties VPB to VPWR and VNB to VGND. CharLib is given each of our input
       transitions over 0.6, and the two tables are compared by position. Its launcher copies each measure that
       ngspice prints into PySpice's results, and the run fails unless ngspice reports our start-up settings.
     - tests/test_peer.py. ``make peer`` in .ci/run.

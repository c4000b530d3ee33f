# Layout generator

A cell is built from its schematic (cells/NAME/NAME.cdl) and its options (NAME.toml) by `python -m epoch_trim.build NAME`. The generator folds wide devices, places each slice with CP-SAT, routes the cell with a second CP-SAT model, draws the result with klayout.db and writes the GDS, LEF, Verilog and a report. Both models run with one worker, a fixed seed and a deterministic time limit from the options file, and every stage must end OPTIMAL. Any other status stops the build with the cell, the part, the stage and the status.

## Placement

The devices of a slice are placed in an n row and a p row of gate slots, 0.51 um apart at the contacted pitch. Each device takes a slot and an orientation. Two devices in neighbouring slots of a row share their diffusion when the touching terminals are on one net, at any widths. Where the widths differ, the wider device's Activ stops Gat_d short of the narrower device's gate, so the step lies in the shared diffusion as in the kit's sg13g2_buf_1, and the shared node takes its contacts only where both devices' Activ is. Otherwise at least one slot is left empty, which is a break. Breaks come first, so a share at unequal widths is taken wherever it saves a break, even where its step takes gate-pad places from the channel. In ep_dly4_1 that gained no width and cost the router long proofs. The aoi_mux2 case, placed with such steps and routed under the landing rule of design review 35, no longer builds, and it stands in signoff/pending. A cell may therefore forbid sharing at unequal widths in its options (`unequal_widths = false`, with a reason that the report prints); ep_dly4_1 does.

Two neighbouring gates of one net stand at the tight pitch, Gat_a + Gat_b (0.31 um), where the diffusion between them is in both rows the inner node of a stack that nothing else touches, so it needs no contact. The stacked inverters of the delay and hold cells are such pairs. The second placement stage minimises the extent, the slots at their pitches, instead of the slot count, and the brute force takes the same rule. Gates of two nets stay at the contacted pitch: at 0.31 um each one's pad would come within Gat_b of the other's line, and pads moved to a staggered or outer place are not built yet. Gate contacts on one track keep Cnt_b by their drawn distance, which excludes the two contacts of a tight pair on one track.

Gates may be longer than Gat_a, by a multiple of 10 nm. A long gate moves its own column and every column to its right by half its extra length on each side, so its diffusion contacts keep Cnt_f and the 5 nm grid, and its contact pad is at least as wide as the gate. The slot count that the columns stage minimises is then no longer the width itself, and the report's width is the router's. An n and a p device in one slot must have the same gate net and length, so that every gate column carries one poly line and one contact.

The stages are fewest breaks, then the least extent with the breaks held, then the least channel density (the most signal nets whose terminals span one column boundary, which bounds the tracks the router needs between the rows), then the least Metal1 span (the sum over signal nets of the column span of their terminals). The first stage carries Euler's bound as a cut: the devices of a row form a graph with nets as vertices, an island of shared diffusion is a trail, and a connected group with k odd vertices needs max(1, k/2) trails. This lets the solver prove the optimum at once instead of searching for a lower bound.

Slices are placed on their own, so the minimum is proven per slice. In a row of a double-height cell they are set side by side with one empty slot between them and routed as one model; a single-height cell of several slices routes each slice on its own (see Cells of several slices). A brute force (epoch_trim.brute) tries every order and orientation of both rows, with one to three empty slots at each break, for slices of up to six devices. Its break count and extent must equal the solver's, or the build stops.

The breaks and extent say nothing about routing, so the slices also decide what the router gets. In ep_pdly4_2h's first options each 2:1 mux (three NAND gates and a select inverter) was one slice. Its placement put the n and p devices of one gate net in different columns, and the bottom row, with the chain beside the mux, routed at no origin from 12.00 to 12.96 um under the span bound (trial builds on this tree). With each gate a slice of its own, the n and p devices of a gate share their columns, and such a mux alone routed at 5.76 um at its first origin (a trial build). ep_pdly4_2h therefore names each mux gate as a slice.

A placement that is proven unroutable at every width and origin is cut away by what its slots hold (the nets and width at each slot, so that swapping identical devices does not count as new), and the slice is placed again. The first slot must hold a device in one of the rows, so that a copy shifted by a slot is not new either. Its mirror image is not cut, because the router's origins and the access grid are not mirror-symmetric, so a proof on one does not cover the other. The next placement is then the best left in the same order of breaks, slots, density and span. The options file bounds the number of placements tried (`place_tries`), and the build stops when they are used up or none is left. The report says how many placements were proven unroutable before the one drawn. In a double-height row, every slice moves to its next placement together, so combinations of slice placements are not searched. A slice routed on its own is placed again by itself.

## Routing

The router works on Metal1 grid places on eight tracks (y = 0.66 to 3.04 um, at the kit's Metal1 pitch of 0.34 um) and on every diffusion and gate column (0.255 um apart at the contacted pitch, 0.155 um at a tight pair, further at a long gate), and on Metal2 places on the block's Metal2 tracks (x = 0.48 k) at the same track heights, joined to Metal1 by the kit's Via1_XY. Metal1 runs over the diffusion as well as between the rows, so a net can cross a device on any track that the device's own contacts leave free. The fixed shapes are the rails and the supply straps. The rows are placed so that every diffusion contact is centred on a track (n Activ from 0.51 um, p Activ up to 3.19 um).

The constraints are:

- each grid place holds at most one net, and places of different nets closer than M1_b (Mn_b on Metal2) are exclusive; on this grid that means neighbouring columns of one track on Metal1, and neighbouring tracks of one column on Metal2,
- a supply strap runs from its rail to its last contact and ends flush with it, so it blocks only the places it covers; it keeps all its contacts or only the one nearest the rail, which is a choice of the model,
- a signal diffusion takes a contact on any track it covers, at least one, and every contact it takes is a place of its net; the diffusion itself joins its contacts,
- every gate column is contacted on any track where the poly pad keeps Gat_d and the contact keeps Cnt_e from all Activ (for a bridge, the gate lines that reach it are checked on their full width), on its own column, or on a neighbouring diffusion column through a poly bridge where both neighbouring gates carry the same net, or through such a bridge at the next gate column of the same net; the poly that meets one gate column stays on one track, and contacts on neighbouring columns of one track are exclusive (Cnt_b),
- a Via1 takes its Metal1 landing (0.29 x 0.21 um) from the kit's definition; the landing touches its net, keeps M1_b from other nets and from supply metal, which blocks both neighbouring tracks, and a place of its own net that comes closer than M1_b must join a place that touches the landing, so no notch is left, while a wire of its own net drawn between two tracks may not come closer than M1_b without touching it; Via1 cuts keep V1_b,
- two places of one net on a track that come closer than M1_b without touching (two columns apart beside a tight pair) hold every place between them,
- a contact pad on a gate of a tight pair stands only where the bridge between the two gates fills the gap on its track,
- every Metal1 place has a place of its net on a neighbouring track or lies in a run of three on its track, and every Metal2 place lies in a run of three tracks, which keeps every piece above M1_d and Mn_d,
- a block of one net two tracks high and four columns long (wider than M1_e_w and longer than M1_e_cr) keeps another net from holding the four places of the track just above or below it (M1_e),
- a net with terminals on both sides of a column boundary holds the two places of some track across it, a poly bridge there, or a Via1 whose landing touches places on both sides, because Metal2 runs only vertically,
- every signal pin has at least two access points: block grid crossings (0.48 um in x, 0.42 um in y) inside a place of the pin where a Via1_XY or Via1_YY landing keeps the same clearances as an in-cell via, and its Metal2 keeps Mn_b from other nets' Metal2,
- each routed net is connected.

Connectivity is not modelled by flows, which made the proofs of narrow widths run out of time. A stage is solved without it, each net's graph in the solution (places, vias, Metal2, diffusion and gate contacts, poly bridges) is checked, and every piece that misses a terminal of its net is cut away: one of the literals on the edges that leave the piece must be set, and for a piece with no terminal at all, one of its own places may be dropped instead. Around a piece that holds a terminal, cuts are also added on up to eight rings of places, since a path to the other terminals leaves every one of them. The stage is then solved again from the last solution less its floating pieces. The cuts remove only solutions in which a net is in pieces, so an optimum or an infeasibility of the model with cuts holds for the whole model. A stage may take 400 solves, and its deterministic limit covers all of them. Probing is turned off in these solves, because over many short solves it cost more time than it saved.

The stages are a legal routing, then least Metal2 (places and vias), then most access points (counted up to four a pin), then most diffusion contacts, then fewest Metal1 places.

The router starts at the narrowest width the placement needs and the leftmost origin. Each width and origin is first solved with every net's places kept within its terminals' columns widened by two columns (four for a pin), which makes the search much shorter. When that bounded model has no legal routing, the legal stage is solved again without the bound, and only that proof moves the router on, to the next origin (one column to the right) and then the next width, up to the number of extra sites the options allow. A routing found in the bounded model is optimised there, so the later stages are minimal within the bound. Metal2 is in the model from the first solve, so a cell uses it only where no Metal1 routing exists at that width and origin, and then as little of it as possible.

Every device's bulk must be the row's own supply (VSS for n, VDD for p), because all p devices share the row's NWell; the build stops otherwise.

Minimality is claimed under these rules (the placement rules above, and the routing model here). The rule that Metal2 runs only vertically and the limits on gate contacts are choices of the model, so a width proven unroutable here may still route with a horizontal Metal2 jog or a longer poly chain.

## Cells of several slices

A single-height cell of more than one slice is routed in two levels, because the routing model's proofs grow with the nets times the columns of one model (a 38-device row ran 95 minutes without a routing). Each slice is placed and routed on its own by the model above, as a cell whose pins are the nets that leave it, and the slices are routed in parallel, one process a slice, over the cores the build may use (EPOCH_TRIM_JOBS caps them). Every slice's width is a whole number of sites, and the slices stand side by side in the order of the options file with no gap. A slice keeps the half-rule margins of a cell at both sides, so two slices abut like two cells and a join wire can run on the site line between them.

A slice differs from a cell in two ways:

- its Metal2 stays on the tracks whose Via1 pads keep Mn_b from wires on the outermost join lines (y = 1.34 to 2.36 um), so that the lines y = 0.84 and 2.94 um pass every slice,
- a pin that the join also reaches keeps at least three access points, since the join's Via1 takes one and its pad blocks the point 0.42 um above or below; every other net that leaves the slice keeps two.

The join is a third CP-SAT model. Its grid is the block router's (x on the 0.48 um site lines, y on the 0.42 um lines from 0.84 to 2.94 um), and a net takes grid nodes, wires between neighbouring nodes in both directions, and Via1 at the slices' access points, each with the landing that the slice's routing held clear. The join draws the kit's Via1_XX there (Via1_YX over a tall landing), whose Metal2 pad is 0.20 um high, so a join via leaves the lines 0.42 um above and below it free. The slices' own Metal2 and Via1 are fixed shapes. Other nets keep Mn_b, and two shapes of one net that come closer than Mn_b without touching must be bridged by a wire that touches both, so no notch is left. Cuts keep V1_b and landings M1_b. One wire between two pads 0.42 um apart is under Mn_d, so a net takes a horizontal wire or two wires. Each net is kept connected by one unit of flow from its first slice to each other slice that holds it, which may pass through a slice's own Metal1 between two of its points, and a piece that reaches no slice is cut away by the router's connectivity cuts. A pin's access point is free where no join shape comes within Mn_b of its pad and no join Via1 within V1_b of its cut or M1_b of its landing, and every pin keeps two free points. The stages are a legal join, the least Metal2 (wires and Via1), then the most free points, capped at join_access_cap a pin (access_cap where the options give none). At a cap of two the legal join already meets it, so that stage is recorded without a solve.

Before the joint proof each net is joined alone among the slices' shapes, and the sum of the solvers' best bounds is added as a lower bound of the least Metal2, with those joins as the hint. The join's solves use linearization level 2, so that the flows' relaxation is kept. With a single flow of large capacity a net, the eight-slice chain's least Metal2 ran out of its limit of 60 units at the default level and took 2.7 units with level 2 and the bound, and one net of double_two_crossings, joined alone through its crossing, was still unproven after 30 units (runs of earlier working trees, not kept). With unit flows these take 0.13 and 0.08 units.

Two checks run before the proof and stop in seconds: the nets that must pass a slice (those whose outermost slices lie on both sides of it and which it does not hold) against the join lines that its Metal2 leaves open, and each pin's access points against two. The slices' Metal2 and each pin's two free points stand behind assumption literals, so a join proven infeasible names the slices and pins that its proof needed. A named slice is routed again with no Metal2, and the slices of a named pin are routed again with one more access point for it; the join is tried at most three times. The join is first solved with each net kept within one site of its outermost slices, and where that has no legal join, again without the bound.

The rails carry the power grid's via stacks under every TopMetal1 stripe, whose Metal2 pad is taken as tall as the rail. The build stops if any cell Metal2 comes within Mn_b of such a pad, that is below y = 0.43 um or above 3.35 um in a row, in single- and double-height cells alike.

Minimality is claimed per slice for placement and routing under the rules above, and for the join with the slices as placed (and, where the bounded join succeeded, with each net within one site of its slices). The cell's width is the sum of the slices', so a narrower cell could exist where slices share diffusion or where a net joins on Metal1 at a facing edge, which is not built.

### Growth

The table is from one run of `python -m epoch_trim.growth --out /tmp/growth3` at commit 90a4b63, on two cores of this machine (taskset -c 4,5). It builds chains of stacked inverters, each inverter a slice, and adds up the deterministic time and solves of the slices' placement and routing and of the join (the bounds of each net alone and the three stages).

| slices | width (um) | slices: deterministic time | slices: solves | join: deterministic time | join: solves | wall time (s) |
|---|---|---|---|---|---|---|
| 2 | 2.88 | 0.05 | 33 | 0.00 | 4 | 1 |
| 4 | 5.76 | 0.09 | 63 | 0.12 | 6 | 2 |
| 8 | 11.52 | 0.17 | 123 | 0.45 | 10 | 4 |
| 16 | 23.04 | 0.33 | 246 | 1.32 | 18 | 10 |
| 24 | 34.56 | 0.49 | 366 | 2.28 | 26 | 15 |

The slices' work grows with their number. The join's does not meet that aim: from 8 to 24 slices it grows by a factor of 5.1 for three times the slices, and the build's wall time by 3.8, so it stands in signoff/pending (brief:generator:join_growth). Earlier forms of the join grew faster. With one flow of large capacity a net and no bound, the join of 8 slices took 35 units; with each net's own least Metal2 as bound and hint it took 1.32 units at 8 slices and 3.09 at 24, at commit 02cdcd2 (same command, taskset -c 6,7).

## Drawing and views

klayout.db draws Activ, GatPoly, Cont, Metal1, Via1, Metal2, the ties, wells, implants, pins (Metal1 pin purpose and a label) and prBoundary, on a 5 nm grid. A port on gates only is an input, and a port on diffusion an output, unless the options name it in `pass_inputs` (the data input of a transmission gate); every output needs an entry in [function], and [function] names outputs only. The LEF lists pins in the schematic's port order with SITE CoreSite; the supply pins carry their rails and straps, as the kit's cells do, and all other Metal1 and Metal2 is OBS. The report gives the area beside the kit's nearest cell, the slices, every solver stage with its deterministic time against the limit, and the access points of each pin.

## Double-height cells

A cell whose slices each name a row (`row = "bottom"` or `row = "top"`) is drawn on ep_DoubleSite, 0.48 by 7.56 um, which lib/ep_sites.lef declares. The bottom row is the single-height template as it stands, VSS at y = 0 and VDD at 3.78. The top row is the same template mirrored about the VDD rail, so its p devices face the bottom row's across the rail and its VSS rail lies at 7.56. The two rows share one NWell, the VDD rail and its well tie, and the LEF gives VSS two ports, one for each outer rail.

Every slice of both rows is routed on its own, as in a single-height cell of several slices. Each row's slices stand side by side from x = 0 in the order of the options file. A net with devices in both rows crosses the VDD rail on a crossing of its own, a slice two sites wide (0.96 um) at the same x in both rows. An entry `crossing = "NET"` in the slice list sets the crossing at that place in both rows, after whatever either row holds before it; a crossing with no entry stands after the longer row. The shorter row is padded with whole sites of the template up to each crossing and to the cell's end. The options name either every crossing or none. A crossing has no Activ. Its GatPoly line stands on the middle site line and runs from a contact pad on each row's track nearest VDD (y = 3.04 and 4.52 um) through a gap in the well tie, so no cell Metal2 crosses a rail. One site is not enough, because every p device reaches y = 3.19 um and a line in a single empty slot passes 0.04 um from p Activ on each side (design review 45). The well tie stops Gat_d from the line, tie contacts keep Cnt_c from the gap's ends, and where a crossing ends the cell (the last at its right edge, or the first at its left) the piece of tie beyond the line, which would be under Act_d, is left out. Metal1 from the pad down two tracks gives the join two access points in each row (y = 2.52 and 2.94 um, and their mirrors).

One join connects both rows. Its grid has the lines of both rows, each Mn_b clear of the via stacks on the three rails, so the rows meet only at the crossings, which the join takes as slices holding their net in both rows. A pin is drawn in the slices of its row; a port whose net has devices in both rows names that row in `[pin_row]`.

Minimality is claimed per slice for placement and routing, and for the join with the slices and crossings as placed. The order of slices and crossings is the options file's, so a narrower cell may exist in another order, and a pin held by one slice does not yet stand beside its crossing or join it on Metal1 (brief:generator:metal1_join).

The cases tests/cases/cells/double_inverters (one inverter in each row, one crossing) and double_two_crossings (two inverters below a NAND gate, two crossings side by side) were built at commit 8b57869 and run through `signoff run --only drc,lvs,lef,abutment` on a trial configuration that listed them with lib/ep_sites.lef and `library.abuts` naming sg13g2_inv_1, sg13g2_buf_1 and sg13g2_dfrbpq_1. All four checks passed for both. That run is not part of CI.

### ep_pdly4_2h

ep_pdly4_2h is an input buffer and two bypass stages in cascade: one pair of stacked inverters under S0 and two under S1, each stage with its NAND mux. The first stage stands in the bottom row and the second in the top row, so only the first mux's output b crosses the VDD rail, on a crossing placed at the right end of both rows by a `crossing = "b"` entry in the slice order. Each gate of a mux is a slice of its own, and so are the input buffer and each pair. The cell is 13.44 by 7.56 um.

The four-tap chain with a tree mux, which the architecture first named, did not build. S0 has to reach both first-level muxes, and in every order tried the join could not pass the nets between them. Two changes made the join feasible:

- The join's Via1 is the kit's Via1_XX, or Via1_YX where the slice holds a tall landing, in place of Via1_XY and Via1_YY. The landing on Metal1 is the same, so the slice's clearance holds, but the Metal2 pad is 0.20 um high instead of 0.29 um and keeps Mn_b from wires on the join lines 0.42 um above and below it. With the tall pad each join via closed three lines of a row at its x, so no more than one net could pass a slice with two joined nets. In trial builds of this change (each slice's routing cached, only the join run again, scripts not kept), the cascade without the input buffer had no legal join in any of eight orders with the tall pad; with the flat pad a legal join was found in four of five orders, and one ran out of its limit. With the input buffer, two of three orders joined and the third ran out of its limit in the legal stage.
- The cascade gives each select pin one mux, so no net must reach two places across a mux. The design review (doc/design_review.rst, review of the bypass plan) added the input buffer, because without it codes 1 and 3 start at a stacked inverter and codes 0 and 2 at a NAND gate, and at the slowest input slew code 2 came out faster than code 1.

The slices route with up to four access points a net, but the join keeps two free points a pin (join_access_cap 2). With four, the join's access stage on the cascade without the input buffer was not proven within 60 units. Where the join's cap is two, the legal join already keeps two free points for every pin, so the access stage is taken as met without a further solve and its record shows no rounds.

In the build of the committed cell the join's legal stage took 21.6 units and its least-Metal2 stage 56.1 (of a join_limit of 120). The slices and the join together take most of the cell's generation time in CI (build/times.txt).

# Layout generator

A cell is built from its schematic (cells/NAME/NAME.cdl) and its options (NAME.toml) by `python -m epoch_trim.build NAME`. The generator folds wide devices, places each slice with CP-SAT, routes the cell with a second CP-SAT model, draws the result with klayout.db and writes the GDS, LEF, Verilog and a report. Both models run with one worker, a fixed seed and a deterministic time limit from the options file, and every stage must end OPTIMAL. Any other status stops the build with the cell, the part, the stage and the status.

## Placement

The devices of a slice are placed in an n row and a p row of gate slots, 0.51 um apart. Each device takes a slot and an orientation. Two devices in neighbouring slots of a row share their diffusion, which needs the touching terminals on one net and equal widths, because a step in Activ at a shared diffusion would bring the narrower device's gate within Gat_d of the wider Activ. Otherwise at least one slot is left empty, which is a break. An n and a p device in one slot must have the same gate net, so that every gate column carries one poly line and one contact.

The stages are fewest breaks, then fewest slots with the breaks held, then the least channel density (the most signal nets whose terminals span one column boundary, which bounds the tracks the router needs between the rows), then the least Metal1 span (the sum over signal nets of the column span of their terminals). The first stage carries Euler's bound as a cut: the devices of one width form a graph with nets as vertices, an island of shared diffusion is a trail, and a connected group with k odd vertices needs max(1, k/2) trails. This lets the solver prove the optimum at once instead of searching for a lower bound.

Slices are placed on their own and set side by side with one empty slot between them, so the minimum is proven per slice. A brute force (epoch_trim.brute) tries every order and orientation of both rows, with one to three empty slots at each break, for slices of up to six devices. Its break count must equal the solver's, or the build stops.

A placement that is proven unroutable at every width and origin is cut away by what its slots hold (the nets and width at each slot, so that swapping identical devices does not count as new), and the slice is placed again. The first slot must hold a device in one of the rows, so that a copy shifted by a slot is not new either. Its mirror image is not cut, because the router's origins and the access grid are not mirror-symmetric, so a proof on one does not cover the other. The next placement is then the best left in the same order of breaks, slots, density and span. The options file bounds the number of placements tried (`place_tries`); all of them are tried in Metal1 alone before any with Metal2, and when no placement is left the Metal1 pass ends early. The report says how many placements were proven unroutable before the one drawn. With several slices, every slice moves to its next placement together, so combinations of slice placements are not searched; no cell has several slices yet.

## Routing

Routing uses Metal1 grid places on eight tracks (y = 0.42 to 3.36 um) and on every diffusion and gate column (0.255 um apart), and, only when Metal1 cannot finish for any of the placements tried, Metal2 places on the same grid with Via1 between them. The fixed shapes are the diffusion straps and the rails. n devices stand on the n row's bottom edge (y = 0.60) and p devices hang from the p row's top edge (y = 3.30), so that narrow devices leave the tracks between the rows free. A supply strap either keeps all its contacts or only the one nearest its rail, which is a choice of the model.

The constraints are:

- each grid place holds at most one net, and places of different nets closer than M1_b (Mn_b on Metal2) are exclusive; on this grid that means neighbouring columns on one track,
- places within M1_b of a strap's end, in the strap's column, are kept free of other nets; the strap's own net may use the place next to the strap, because the link between neighbouring places fills the gap; places within M1_e of a rail are kept free, which rules out the tracks at 0.42 and 3.36,
- a place in the column next to a strap is open only to the strap's net, and only on a track the strap lands on,
- every gate column is contacted on any track where the poly pad keeps Gat_d and the contact keeps Cnt_e from all Activ (for a bridge, the gate lines that reach it are checked on their full width) (1.68 um always qualifies; 1.26 and 2.10 do next to narrow devices), on its own column, or on a neighbouring diffusion column through a poly bridge where both neighbouring gates carry the same net, or through such a bridge at the next gate column of the same net; the poly that meets one gate column stays on one track, and contacts on neighbouring columns of one track are exclusive (Cnt_b),
- each routed net is connected, by a single-commodity flow from a chosen root over its places,
- every Metal1 place that is not part of a strap has a neighbour of its net, and every Metal2 place belongs to a piece of at least Mn_d, so that no piece is under the minimum area,
- every signal pin has at least two access points on the block router's grid.

Metal1 wide-metal spacing (M1_e) is applied only between the rails and the grid; a block of one net two tracks high and over 1 um long beside another net's track would be closer than M1_e, and the model does not forbid it (signoff's DRC would fail the cell).

The stages are a legal routing, then most access points (counted up to four a pin), then least Metal2 when Metal2 is allowed, then most supply contacts, then fewest Metal1 places.

The router starts at the narrowest width the placement needs and the leftmost origin. When a stage-one proof shows a width and origin unroutable, it tries the next origin (one column to the right) and then the next width, up to the number of extra sites the options allow. In-cell Metal2 costs the block router a vertical track over the whole row, so more width and other placements in Metal1 are tried before any Metal2.

Every device's bulk must be the row's own supply (VSS for n, VDD for p), because all p devices share the row's NWell; the build stops otherwise.

## Drawing and views

klayout.db draws Activ, GatPoly, Cont, Metal1, Via1, Metal2, the ties, wells, implants, pins (Metal1 pin purpose and a label) and prBoundary, on a 5 nm grid. The LEF lists pins in the schematic's port order with SITE CoreSite; the supply pins carry their rails and straps, as the kit's cells do, and all other Metal1 and Metal2 is OBS. The report gives the area beside the kit's nearest cell, the slices, every solver stage with its deterministic time against the limit, and the access points of each pin.

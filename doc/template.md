# Row template

Every cell is drawn on one template, held in src/epoch_trim/template.py. The rule values are read by name from the kit's DRC table (sg13g2_tech_default.json under PDK_ROOT) when a cell is built, and the derived values below follow from them. Where a value is the kit's own choice rather than a rule, it was read from the kit's cells (sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_1) or from the kit's cell LEF.

## Single-height row

| item | value (um) | from |
|---|---|---|
| site | CoreSite, 0.48 x 3.78 | the kit's sg13g2_stdcell.lef |
| cell width | a multiple of 0.48 | site |
| VSS rail | Metal1, y -0.22 to 0.22, full width | kit cells |
| VDD rail | Metal1, y 3.56 to 4.00, full width | kit cells |
| substrate tie | Activ y -0.15 to 0.15 inside pSD y -0.18 to 0.18, pSD 0.07 past each side | kit cells; pSD_a, Cnt_g2 |
| well tie | Activ y 3.63 to 3.93, no pSD | kit cells |
| tie contacts | 0.16 square at x = 0.24 + 0.48 k, under the rails | kit cells; Cnt_c |
| NWell | y 1.75 to 4.17, 0.24 past each side | kit cells; NW_e over the well tie |
| pSD over the p devices | y 1.76 to 3.60, 0.07 past each side | kit cells; pSD_d1 (0.03) below the well tie |
| n device Activ | from y 0.51 up, at most 0.93 wide | bottom puts the lowest contact on the track at 0.66 (Cnt_c below it) and clears Act_b and pSD_j from the tie; top at 1.44: NW_d from the NWell, pSD_j from pSD, Cnt_e and Gat_d from a gate pad at 1.68 |
| p device Activ | from y 3.19 down, at most 1.13 wide | top puts the highest contact on the track at 3.04 and stays pSD_i inside pSD (3.30 at most); bottom at least 2.06: NW_c inside the NWell |
| contacted gate pitch | 0.51 | Cnt_a/2 + Cnt_f + Gat_a/2 = 0.255 from a gate to a diffusion column |
| diffusion break | one empty gate slot | leaves Act_b (0.21) between Activ ending 0.15 past a contact (Cnt_c) |
| gate end cap | 0.18 past Activ | Gat_c |
| gate contact pad | GatPoly 0.30 square centred on a track, 1.68 always and 1.34 or 2.02 next to narrow devices | Cnt_a plus Cnt_d each side; Gat_d and Cnt_e from Activ |
| Activ to the cell side | at least 0.11 | pSD_c (0.18) inside pSD that ends 0.07 past the side; half of Act_b to a neighbour |
| Metal1 to the cell side | at least 0.09 | half of M1_b |
| Metal2 to the cell side | at least 0.105 | half of Mn_b |

Wider devices are split into equal fingers (netlist.fold), as few as fit the row with each finger on the 0.005 grid. Where the fewest that fit lie off the grid, more are taken as long as a finger keeps Cnt_a + 2 Cnt_c (0.30); a width that no count splits stops the build, naming the nearest widths that would.

## Tracks and routing grid

| item | value (um) | from |
|---|---|---|
| Metal1 tracks | y = 0.66 + 0.34 k, k = 0 to 7 (0.66 to 3.04) | pitch M1_a + M1_b; the track at 1.68 lies on a block router line; the outer tracks stay M1_e from the rails |
| Metal1 grid place | 0.26 x 0.16 | Cnt_a plus M1_c1 each side along the track, M1_a across it, so a contact on a track has its end caps along the track |
| routing columns | every 0.255 on the diffusion and gate columns | contacted gate pitch |
| diffusion contacts | centred on tracks | the n row starts and the p row ends so that the contact pitch (Cnt_a + Cnt_b, 0.34) meets the tracks |
| supply strap | from the rail to its last contact, flush with it | M1.c1 takes two opposite sides at M1_c, so the strap keeps the next track free |
| Via1 | the kit's Via1_XY for in-cell Metal2, Via1_XY or Via1_YY at access points | read from the kit's sg13g2_tech.lef; the Metal1 landing (0.29 x 0.21) reaches 0.025 past a track's wire on both sides |
| in-cell Metal2 | vertical, 0.20 wide, on x = 0.48 k | the block's Metal2 tracks, so a cell takes at most the tracks it uses |
| block router grid | 0.48 in x, 0.42 in y, Metal1 to Metal5 | block/flow/make_tracks.tcl, read by the generator too |
| access point | a block grid crossing inside a place of the pin, where a Via1 landing keeps M1_b from other nets | V1_a, V1_c, V1_c1, M1_b |

Vertical Metal1 is drawn only on the columns. Two places of different nets in neighbouring columns would overlap, so the router keeps them apart. A gate is contacted on its own column, or through a poly bridge on a neighbouring diffusion column where both neighbouring gates carry the same net. A signal diffusion takes a contact on any track it covers, one or several; a supply strap keeps either all its contacts or only the one nearest its rail.

## Double-height row

| item | value | from |
|---|---|---|
| site | ep_DoubleSite, 0.48 x 7.56 um, declared in lib/ep_sites.lef | twice CoreSite |
| rails | VSS at y = 0 and y = 7.56, VDD at y = 3.78 | |
| devices | p devices on both sides of the middle VDD rail, n devices next to the VSS rails | |
| VSS pin | two ports, one on each outer rail | |
| placement | `initialize_floorplan -site CoreSite -additional_sites ep_DoubleSite` gives a double row on every second single row from the core's bottom, each starting at a VSS rail, so the cell is placed in both orientations without a row-parity option | trial recorded in the architecture |
| crossing | two sites wide, no Activ, a GatPoly line of Gat_a on the middle site line from a pad on the track nearest VDD in each row | design review 45 |
| well-tie gap | the tie stops Gat_a / 2 + Gat_d from the line's centre; a tie contact keeps Cnt_c from the gap's ends | Gat_d, Cnt_c |
| tie beyond the last crossing | left out where it would be under Act_d (0.345 by 0.30 um is) | Act_d |
| Metal2 | none within Mn_b of the Metal2 pad of the power grid's via stack on any rail, which is as tall as the rail: y from 0.43 to 3.35 um in each row | Mn_b, the platform's pdn.tcl |

No double-height cell is in the library yet. The cases double_inverters and double_two_crossings show the row (see doc/generator.md).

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
| n device Activ | from y 0.60 up, at most 0.84 wide | top at 1.44: NW_d from the NWell, pSD_j from pSD, Cnt_e and Gat_d from a gate pad at 1.68 |
| p device Activ | from y 3.30 down, at most 1.14 wide | top at 3.30: pSD_i inside pSD; bottom at least 2.16: NW_c inside the NWell |
| contacted gate pitch | 0.51 | Cnt_a/2 + Cnt_f + Gat_a/2 = 0.255 from a gate to a diffusion column |
| diffusion break | one empty gate slot | leaves Act_b (0.21) between Activ ending 0.15 past a contact (Cnt_c) |
| gate end cap | 0.18 past Activ | Gat_c |
| gate contact pad | GatPoly 0.30 square centred on a track, 1.68 always and 1.26 or 2.10 next to narrow devices | Cnt_a plus Cnt_d each side; Gat_d and Cnt_e from Activ |
| Activ to the cell side | at least 0.11 | pSD_c (0.18) inside pSD that ends 0.07 past the side; half of Act_b to a neighbour |
| Metal1 to the cell side | at least 0.09 | half of M1_b |
| Metal2 to the cell side | at least 0.105 | half of Mn_b |

Wider devices are split into equal fingers (netlist.fold).

## Tracks and routing grid

| item | value (um) | from |
|---|---|---|
| Metal1 tracks | y = 0.42 k, k = 1 to 8 | 0.42 um pitch of the kit's Metal1 |
| usable tracks | 0.84 to 2.94, six of them | the tracks at 0.42 and 3.36 lie 0.09 from a rail, under M1_b; the router keeps them out by that rule |
| tracks between the rows | 1.68, and 1.26 or 2.10 where the devices below or above are narrow | gate contacts and n to p crossings share them |
| Metal1 grid place | 0.26 x 0.22 | Cnt_a plus M1_c1 each side across; V1_a plus V1_c rounded up along, leaving 0.20 (at least M1_b) between tracks |
| routing columns | every 0.255 on the diffusion and gate columns | contacted gate pitch |
| Metal2 grid place | 0.29 x 0.20 | V1_a plus V1_c1 each side across, Mn_a along |
| block router grid | 0.48 in x, 0.42 in y, Metal1 to Metal5 | block/flow/make_tracks.tcl, read by the generator too |
| access point | a Via1 landing (0.29 x 0.21) inside the pin's Metal1 at a grid crossing | V1_a, V1_c, V1_c1 |

Vertical Metal1 is drawn only on the columns. Two places of different nets in neighbouring columns would overlap, so the router keeps them apart. A gate is contacted on its own column, or through a poly bridge on a neighbouring diffusion column where both neighbouring gates carry the same net. Diffusion straps carry all contacts that fit, except that a supply strap may keep only the contact nearest its rail to leave tracks free.

## Double-height row

| item | value | from |
|---|---|---|
| site | ep_DoubleSite, 0.48 x 7.56 um, declared in lib/ep_sites.lef | twice CoreSite |
| rails | VSS at y = 0 and y = 7.56, VDD at y = 3.78 | |
| devices | p devices on both sides of the middle VDD rail, n devices next to the VSS rails | |
| VSS pin | two ports, one on each outer rail | |
| placement | `initialize_floorplan -site CoreSite -additional_sites ep_DoubleSite` gives a double row on every second single row from the core's bottom, each starting at a VSS rail, so the cell is placed in both orientations without a row-parity option | trial recorded in the architecture |

No double-height cell is built yet (see signoff/pending).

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
| Metal2 | none within Mn_b of the Metal2 pad of the power grid's via stack on any rail, taken as tall as the rail (the pad in the block trial below was 0.29 um): y from 0.43 to 3.35 um in each row | Mn_b, the platform's pdn.tcl |

No double-height cell is in the library yet. The cases double_inverters and double_two_crossings show the row (see doc/generator.md).

## Block trial of a double-height cell

We placed the double_inverters case in a small OpenROAD block on ep_DoubleSite, with a TopMetal1 stripe of the platform's power grid over it, to see whether the grid's via stack on the middle VDD rail meets anything of the cell now that the rows cross on GatPoly. The trial ran on 21 December 2026 with the case built from a clean tree at commit 8b57869. The commits up to 285a86e changed documents and signoff/pending only, and a build of the case there gave the same GDS and LEF. The trial is not part of CI, and its files (config.mk, Verilog, Liberty and placement script) were kept outside the repository.

The block, dhblock, instantiates two double_inverters (u_dh0 and u_dh1), sg13g2_inv_1, sg13g2_buf_1 (u_buf) and two sg13g2_dfrbpq_1, with an XOR and an AND in RTL. After the flow it holds 14 kit logic cells (6 sg13g2_buf_1, 3 sg13g2_buf_4 clock buffers, 2 flip-flops, the inverter, sg13g2_xor2_1 and sg13g2_and2_1) and 922 fill and decap cells. double_inverters was modelled by a one-cell Liberty written for the trial (Y = A, scalar 80 ps delays), given to the typical, slow and fast lists, and was in DONT_USE_CELLS. The die is 150 by 150 um, and the core, asked for from 20 to 130 um, was snapped to x 20.16 to 129.60 and y 22.68 to 128.52. ADDITIONAL_SITES makes the flow's floorplan.tcl pass `-additional_sites ep_DoubleSite` to initialize_floorplan, which gave 28 single rows and 14 double rows, each double row starting on a VSS rail, R0 and MX in turn. A POST_FLOORPLAN_TCL put both instances on double rows with status FIRM before the PDN step, with each crossing slice (x 1.44 to 2.40 in the cell) under a stripe:

| instance | orientation | bbox (um) | TopMetal1 stripe over it (x, um) | rails of the stripe's net in the cell |
|---|---|---|---|---|
| u_dh0 | R0 | 70.08, 52.92 to 72.48, 60.48 | VDD, 70.46 to 72.66 | middle VDD rail at y 56.70 |
| u_dh1 | MX | 32.16, 75.60 to 34.56, 83.16 | VSS, 32.66 to 34.86 | outer VSS rails at y 75.60 and 83.16 |

```
PDK_ROOT=/opt/pdk PYTHONPATH=src taskset -c 2,3 .venv/bin/python -m epoch_trim.build double_inverters \
    --out /tmp/dhblock/cell --cells-dir tests/cases/cells

# config.mk beyond the README's lines (LEFs with lib/ep_sites.lef first, GDS, Liberty, tracks, dont_touch.tcl)
export ADDITIONAL_SITES = ep_DoubleSite
export DONT_USE_CELLS += double_inverters
export DONT_TOUCH_INSTANCES = u_dh0 u_dh1 u_buf
export POST_FLOORPLAN_TCL = /tmp/dhblock/design/place_dh.tcl
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export NUM_CORES = 2

# place_dh.tcl, for each instance
$inst setOrient R0
$inst setLocation [ord::microns_to_dbu 70.08] [ord::microns_to_dbu 52.92]
$inst setPlacementStatus FIRM

PDK=ihp-sg13g2 taskset -c 2,3 make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/tmp/dhblock/config.mk

# schematic from 6_final.odb, in openroad
write_cdl -include_fillers -masters {$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
    tests/cases/cells/double_inverters/double_inverters.cdl} dhblock.cdl
cat dhblock.cdl $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl \
    tests/cases/cells/double_inverters/double_inverters.cdl > dhblock_full.cdl

taskset -c 2,3 $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=6_final.gds \
    --netlist=dhblock_full.cdl --topcell=dhblock --run_mode=deep
taskset -c 2,3 $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=6_final.gds \
    --topcell=dhblock --mp=2 --density_thr=2
```

| check | result |
|---|---|
| flow from synthesis to 6_final.gds | completed in 49 s |
| u_dh0, u_dh1 and u_buf in 6_final.odb | present, do-not-touch, the double_inverters at the places above |
| detailed-route violations | 0 after the last iteration (1 after the first) |
| via stack on u_dh0's middle VDD rail | present in 6_final.odb and 6_final.gds, from TopMetal1 down to 5 Via1 cuts and a Metal2 pad at x 70.64 to 72.48, y 56.555 to 56.845 |
| via stacks on u_dh1's rails | present on both VSS rails in the same form, and none on its middle VDD rail |
| u_dh0's own Metal2 to that pad | 0.55 um (0.475 um to the rail's edge) |
| KLayout LVS | PASS, netlists match, with dhblock, double_inverters and every kit cell that has devices matched |
| KLayout LVS with a Metal2 bridge drawn from u_dh0's Metal2 to the pad (control) | FAIL, double_inverters does not match |
| KLayout DRC, main and extra rules | no marker outside the density rules |
| KLayout DRC, density rules | 8 markers, one each for AFil.g, M1.j to M5.j, TM1.c and TM2.c, because the block has no fill |

The LVS took 9 s and the DRC 101 s, each on two cores. The flow's 6_final.v leaves out the fill and decap cells, and the decap cells carry devices, so the schematic was written from 6_final.odb with write_cdl -include_fillers, which gives the logic of 6_final.v with the physical cells added. On this platform the flow's GDS carries its pins on datatype 2 with their text on datatype 25, as the kit's deck expects, so nothing was copied from datatype 16, and the deck's pin rules gave no marker. run_lvs.py exits with status 0 when the netlists do not match (it did on the control), so its result is read from its summary. The placement script sets the odb status FIRM, which 6_final.def writes as FIXED, because `place_inst -status FIXED` and `-status fixed` both stopped with "Unknown placement status". A first run without u_buf in DONT_TOUCH_INSTANCES lost it from the netlist, as the README warns for buffers that are not marked.

The following were not run: the antenna rules (run_drc.py --antenna), the platform's `make drc` and `make lvs`, OpenSTA on the block (the double_inverters Liberty is not characterised), density fill, and a block built at a commit whose cell crossed the rail on Metal2. The Metal2 bridge of the control stands in for that short. Each instance was tried at one place only, and no cell of the library was in the block.

The trial's LEF gave the supply pins only the rails of the two slices (x 0 to 1.44 um) and listed the rails over the crossing as an obstruction, though the GDS draws them over the whole width. The trial was not affected, and the generator now draws the supply pins over every rail of the cell, crossings and padding included.

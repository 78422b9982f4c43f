# q10p bitcell on SKY130

howl_q10p is the quad-node 10T cell with PMOS access devices, drawn as a row cell with no taps of its own. It is placed between tap cells (howl_tap_q10p, drawn by `tap_row`), and its wells are the ports VPB and VNB.

## Floorplan

The cell is drawn in four bands, from the VSS rail up.

| band | contents |
|---|---|
| NMOS row | `[A] MN1 [VSS] MN4 [D]` on the left and `[C] MN2 [VSS] MN3 [B]` on the right, top-aligned |
| gate lines | line 1 joins the gates of MN2 and MN3 (A), line 2 joins MN1 and MN4 (B) and runs under the straps to the B column, line 3 joins MP1 and MP4 (C) and MP2 and MP3 (D) |
| pull-up row | `[A] MP1 [VDD] MP4 [D]` and `[C] MP2 [VDD] MP3 [B]`, bottom-aligned, with the VDD rail over the supply contacts |
| access row | MP5 and MP6 with one horizontal WL poly line as their gate, A and B contacts below it and BL and BLB contacts above it |

The two device rows share their contact columns, so A, B, C and D are straight vertical straps on local interconnect. The A gate reaches the A strap on metal 1 over the NMOS row. The C and D gates cross the middle on two short metal 1 jumpers at different heights, so neither crosses the other. WL is contacted in the middle of the cell, where no strap runs, and runs across the cell on metal 1. BL and BLB run vertically on metal 2.

Every shape lies inside the outline, including the n-well and the rails, so the area that signoff measures is the pitch of the cell in an array. The layout is computed from the sizing. A wider access device widens the cell, and longer or wider devices move the columns and rows (tests/test_layout.py draws the default, the cell-ratio-two variant and tests/cases/q10p_wide_access.toml).

## Ports

| port | layer | meaning |
|---|---|---|
| BL, BLB | met2 | bitlines, precharged to VSS |
| WL | met1 | wordline, active low, at VDD in hold |
| VDD, VSS | met1 | supply rails across the cell |
| VPB | nwell | n-well, tied to VDD by the tap cells |
| VNB | pwell | substrate, tied to VSS by the tap cells |

The storage nodes A, B, C and D carry labels in the layout, so that benches can probe them on the extracted netlist.

## Sizing

The sizes are the calibration starting points of the architecture, as `howl cell` writes them to build/sky130/howl_q10p_sizing.md.

| devices | W/L (um) |
|---|---|
| MN1, MN3 | 0.42/0.50 |
| MN2, MN4 | 0.84/0.15 |
| MP1 to MP4 | 0.42/0.50 |
| MP5, MP6 | 1.26/0.25 |

The resulting cell ratio (MN1 over MP5) is 0.167, not the documents' two, for the reason given in the design review (C1). The sizing is closed against every row in a later issue.

## Results

These figures come from `signoff run signoff/q10p_sky130.toml` on the extracted cell.

| row | figure | limit | corner |
|---|---|---|---|
| area | 17.425 um2 (4.25 by 4.10 um) | at most 18 um2 | |
| hold_leakage | 0.288 nA in both states | at most 5 nA | ff, 125 C, 1.95 V |

drc (Magic's full rules and the KLayout deck, with the cell between two tap cells), lvs of howl_q10p, pex and lef pass in the same run. The extracted cell carries 8.28 fF of wiring capacitance.

The hold figure on the schematic netlist is 0.212 nA in both states at the same corner (`howl bench hold --kit sky130 --corner ff --temp 125 --vdd 1.95`). The extracted figure is higher because the extracted devices carry their drain and source junction areas, which leak at 125 C. On the schematic, the hold figure agrees with the sum of the leakage of the devices that are off, taken from a separate operating point, within 0.1% (howl/benches/holdcheck.py). That cross-check was not run on the extracted netlist, whose device names differ.

## Open items

- The tap cell fails signoff's analog lvs because its schematic holds no device. It is on the pending list as a tool row, and tests/test_tap.py checks from Magic's extraction that the tap ties VPB to VDD and VNB to VSS.
- The noise-margin, write-trip and strike rows, the peers and the faults are not built yet and stand in signoff/pending.

# 16x16 q10p array on SKY130

howl_q10p_16x16 is 256 howl_q10p cells in 16 rows and 16 columns with tap columns between groups of cell columns. `howl array q10p --rows 16 --cols 16 --kit sky130` writes its layout (Magic and GDS), its schematic netlist (howl/templates/array.spice.j2) and its LEF (CLASS BLOCK) from the cell's frame and ports, so the array reflows with the cell and nothing is placed by hand.

## Tiling

`howl.prims.tile` places the cell in a grid. Every odd row is upside down, so that neighbouring rows share the VSS rail at one edge and the n-well at the other, and instances are named r<row>c<column> (cells) and r<row>t<index> (taps). The bitcell keeps every shape at least half its spacing from the VSS edge for this, which set the cell's height to 4.29 um.

Our tap cell (howl_tap_q10p, 0.7 um wide) ties the n-well and the substrate and carries the rails. The n-well runs along the rows, so the taps are stacked into columns. They stand at both edges of the array and between groups of cell columns, with the fewest groups that keep every diffusion within 15 um of a tie. That reach is LU.2 and LU.3 of Magic's full SKY130 rules. A group of k cells of width W puts its middle k W / 2 from the groups' edges, plus 0.18 um from the tap cell's edge to its tie (`tap_groups` in howl/prims/tile.py). With W = 4.18 um at most 7 cells fit, so the 16 columns take 3 groups of 6, 5 and 5. Removing an inner tap column leaves 11 cells between ties (23.2 um at the middle), and removing an outer one leaves 6 cells reaching a single tie (25.3 um).

| figure | value |
|---|---|
| size | 69.68 by 68.64 um |
| area | 4782.8 um2, 18.68 um2 a bit (17.93 um2 of bitcell) |
| devices | 3072 (12 a cell, the access devices two fingers each) |
| tap columns | 4, with 6, 5 and 5 cell columns between them |

The WL of each row runs on metal 1 through the cells and on a metal-1 bridge over each tap column. A VSS and a VDD strap on metal 2 run down every tap column, with a via to each row's rail (one via where two mirrored rows share their VSS rail), so the rails of all rows are one net each.

| port | layer | meaning |
|---|---|---|
| BL0 to BL15, BLB0 to BLB15 | met2 | bitlines, labelled at the top edge |
| WL0 to WL15 | met1 | wordlines, active low, labelled over the left tap column |
| VDD, VSS | met2 | supply straps of the left tap column |

The wells are tied inside the array by its taps, so the array has no well ports.

## Read bench

The read bench reads row 0, the row farthest from the bitline ports. All bitlines are precharged to VSS by an NMOS of 1.0/0.15 um each, whose gate falls in 50 ps at 0.2 ns, and WL0 falls from VDD to 0 V in 100 ps from 0.5 ns at its driver at the left edge. Column 0 of row 0 stores 1 and column 15 stores 0, and every other cell of those columns stores the opposite of its read cell, so that their access leakage works against the split. The figure read.split_ns is the time from the 50% point of the WL edge to the first 50 mV difference between BL and BLB, once for column 0 and once for column 15 at the far end of the wordline. The run ends 2.1 ns after the edge, so a column that does not split prints more than the 2 ns limit and says so.

The bench runs as a command on the extracted array, cut down to row 0 (all 16 cells, the load of WL0) and columns 0 and 15 (all 16 rows, the bitlines read): 552 of the 3072 devices. A capacitor from a kept net to a dropped one is tied to ground on the dropped side. On the whole extracted array the same deck gave the same split at 16 of 18 points and 10 ps more (one time step) at the other two (ff, -45 C, 1.4 V, 0.105 against 0.095 ns). That run took 59 min of CPU, two points alone 16 min each in their operating point, which does not fit CI; the cut array takes about 10 s a point.

Charge sharing alone would move the bitline far past 50 mV: C_A of about 6.2 fF at VDD shares with C_BL of 24.3 fF (wiring and the other cells' junctions, from the extracted array), about 370 mV at 1.8 V. The split therefore comes as soon as the access device turns on during the WL edge, and read.split_ns is tens of picoseconds. tests/test_read.py compares the bench with a second simulation, one extracted cell on a lumped bitline of that capacitance, at tt, 27 C, 1.8 V: both give 0.050 ns.

## Results

From `signoff run signoff/array_sky130.toml` (SIGNOFF PASS once the pattern row below was added): drc (Magic's full rules, which hold LU.2 and LU.3, and the KLayout deck), lvs of the whole array against its schematic, pex and lef pass.

| corner | read.split_ns at 1.40 V (ns) | at 1.95 V (ns) |
|---|---|---|
| tt, 27 C | 0.085 | 0.045 |
| ss, -45 C | 0.145 | 0.050 |
| ss, 125 C | 0.075 | 0.045 |
| ff, -45 C | 0.095 | 0.045 |
| ff, 125 C | 0.057 | 0.035 |
| sf, -45 C | 0.185 | 0.050 |
| sf, 125 C | 0.075 | 0.045 |
| fs, -45 C | 0.085 | 0.045 |
| fs, 125 C | 0.057 | 0.035 |

read_split is met at every corner and both supply ends, at most 0.185 ns at sf, -45 C, 1.4 V against 2 ns. Columns 0 and 15 split at the same time at every point to the 5 ps output step, so the wordline's delay to the far end does not show.

## Pattern bench

The pattern bench writes and reads back the corner words at the transistor level, on the extracted array cut down to rows 0 and 15 and columns 0 and 15 (60 cells, 720 devices). Rows 0 and 15 are written with a word whose corner bits (columns 0 and 15) are 1 and whose other bits are 0, read back, written with the inverse word and read back again: eight cycles. Before the first write every cell of those rows holds the opposite of the first word, so each corner cell is written both ways, and its row neighbours hold the opposite value in every write. The cells between the corners of a column hold 0 throughout, the opposite of the first write only.

Every cycle precharges all bitlines to VSS for 1 ns, releases them, and drives the row's WL low with a 50 ps edge: for 10 ns in a write, while bench switches of 100 ohm put the data on every bitline, and for 2 ns in a read, the read_split limit. A bit is read by the sign of BL minus BLB at the end of the read window, and a split under 50 mV counts as failed, so an undecided read is never a pass. The deck prints pattern.failed_bits and a line per read; howl/benches/pattern.py counts the failed bits again from those lines and refuses a run whose count differs or whose reads are not all there (tests/test_pattern.py).

| corner | failed bits at 1.40 V | least split (mV) | failed bits at 1.95 V | least split (mV) |
|---|---|---|---|---|
| tt, 27 C | 0 | 785 | 0 | 1718 |
| ss, -45 C | 0 | 472 | 0 | 1647 |
| ff, 125 C | 0 | 1094 | 0 | 1781 |
| sf, -45 C | 0 | 344 | 0 | 1559 |
| fs, -45 C | 0 | 825 | 0 | 1779 |

The pattern row is met at its five corners and both supply ends. The least split, 344 mV at sf, -45 C, 1.4 V, is where the access device is weakest. Each run takes under a minute.

The tap_column_removed fault (tests/faults/tap_column_removed.patch) leaves the second tap column out of the array's instances and schematic together. signoff's drc catches it: Magic reports LU.3 at 768 places and LU.2 at 512 for the cells beside the gap, and both decks also report the n-well and metal-1 spacing across the empty 0.7 um gap.

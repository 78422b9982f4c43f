# 16x16 q10p array on SKY130

howl_q10p_16x16 is 256 howl_q10p cells in 16 rows and 16 columns with tap columns between groups of cell columns. `howl array q10p --rows 16 --cols 16 --kit sky130` writes its layout (Magic and GDS), its schematic netlist (howl/templates/array.spice.j2) and its LEF (CLASS BLOCK) from the cell's frame and ports, so the array reflows with the cell and nothing is placed by hand.

## Tiling

`howl.prims.tile` places the cell in a grid. Every odd row is upside down, so that neighbouring rows share the VSS rail at one edge and the n-well at the other, and instances are named r<row>c<column> (cells) and r<row>t<index> (taps). The bitcell keeps every shape at least half its spacing from the VSS edge for this, which set the cell's height to 4.29 um.

The project's tap cell (howl_tap_q10p, 0.7 um wide) ties the n-well and the substrate and carries the rails. The n-well runs along the rows, so the taps are stacked into columns. They stand at both edges of the array and between groups of cell columns, with the fewest groups that keep every diffusion within 15 um of a tie. That reach is LU.2 and LU.3 of Magic's full SKY130 rules. A group of k cells of width W puts its middle k W / 2 from the groups' edges, plus 0.18 um from the tap cell's edge to its tie (`tap_groups` in howl/prims/tile.py). With W = 4.18 um at most 7 cells fit, so the 16 columns take 3 groups of 6, 5 and 5. Removing an inner tap column leaves 11 cells between ties (23.2 um at the middle), and removing an outer one leaves 6 cells reaching a single tie (25.3 um).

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

## Writing

The array contains no write driver, and the user supplies one for each bitline. The data should be on BL and BLB before WL falls, so that the whole WL pulse goes to the write. The high bitline writes the cell through a PMOS access device, and the driver must hold it close to VDD against the cell's contention current while WL is low. A sag of that bitline below VDD takes gate drive from the access device as a WL that stops above VSS does, and a little more, because the device's source then sits below its n-well. The cell's least write trip over the corners is 109.7 mV, at sf, -45 C, 1.4 V without mismatch (q10p bitcell on SKY130, Results), and mismatch can take some of it from a given cell. There the sag of the high bitline and any WL level above VSS must together stay below the cell's own write trip, or the cell is not written. A longer WL pulse does not make up for a weak driver, because the write-trip bench already holds each WL level for 1 us.

The pattern bench (below) makes the only writes that have been run on the array. Its switches are much stronger than a small standard-cell output, so the pattern results show neither that a driver of logic strength writes nor that a shorter WL pulse completes a write. Both must be simulated at sf, -45 C, 1.4 V with the column's whole bitline load before a driver and a pulse width are chosen.

## Read bench

The read bench reads row 0, the row farthest from the bitline ports. All bitlines are precharged to VSS by an NMOS of 1.0/0.15 um each, whose gate falls in 50 ps at 0.2 ns, and WL0 falls from VDD to 0 V in 100 ps from 0.5 ns at its driver at the left edge. Column 0 of row 0 stores 1 and column 15 stores 0, and every other cell of those columns stores the opposite of its read cell, so that their access leakage works against the split. In row 0, column 1 stores 1 and column 14 stores 0, so BL1 rises beside BLB0 and BLB14 rises beside BL15 in the same read. Each of these is the line next to the low line of a pair read, 1.57 fF away from it in the extracted array (1.81 fF within the pair), so its rise couples onto the side that must stay low. The other columns of row 0 alternate.

The figure read.split_ns is taken in the direction of the stored value. It runs from the 50% point of the WL edge to the moment BL rises 50 mV above BLB for a stored 1, or BLB above BL for a stored 0, interpolated linearly between time points because the output step (up to 10 ps) is a large part of figures of 30 to 200 ps. The deck writes the bitline vectors of the two columns read, and howl/benches/array/read.py takes the figures from them. Two reads stop the run with a line naming the column, so that neither passes on the size of its split alone:

- a pair whose lines split 50 mV the other way at any moment after the WL's 50% point (a swapped cell or port);
- a pair already 50 mV apart at the WL's 50% point.

The run ends 2.1 ns after the edge, so a column that does not split prints more than the 2 ns limit and says so. A run that stops before its end fails.

The bench runs as a command on the extracted array, cut down to row 0 (all 16 cells, the load of WL0) and columns 0 and 15 (all 16 rows, the bitlines read): 552 of the 3072 devices. Every bitline is kept, so the couplings of BL1 and BLB14 to the pairs read stay in the cut array. A capacitor from a kept net to a dropped one is tied to ground on the dropped side. BL1 and BLB14 keep only their row-0 cell, so they rise faster than in the whole array and overstate the coupling onto the pair. At sf, -45 C, 1.4 V the same deck on the whole extracted array gave 0.1963 and 0.1999 ns against 0.1989 and 0.2026 ns on the cut array (both decks rendered by howl.benches.array.decks.render with the kit's sf models at -45 C and read by howl/benches/array/read.py, on the extracted netlist of the signoff run below; the whole array took 256 s, the cut array 21 s). An earlier run of the unsigned deck on the whole array at all 18 points took 59 min of CPU, which does not fit CI.

Charge sharing alone would move the bitline far past 50 mV: C_A of about 6.2 fF at VDD shares with C_BL of 24.3 fF (wiring and the other cells' junctions, from the extracted array), about 370 mV at 1.8 V. The split therefore comes while the access device turns on, and read.split_ns is tens of picoseconds. Note that the falling WL first pulls both lines of a pair about 48 mV below VSS through the access devices' overlap, and the pair splits from there. tests/test_read.py compares the bench with a second simulation, one extracted cell on a lumped bitline of that capacitance, at tt, 27 C, 1.8 V.

The signed split is tested on a behavioural stand-in array whose four lines read follow ramps from the WL's 50% point (tests/cases/read_standin.spice): BLB rising for a stored 1 fails, a pair already split by 51 mV at the edge fails, a ramp of 0.4321 V/ns gives its 115.7 ps crossing within 0.2 ps, and unequal columns in both orders give the slower. Cases just under and past 50 mV at the edge, at the end of the run and the other way, a run that stops early and missing or garbled vectors are tested on the vectors alone.

## Results

From `signoff run signoff/array_sky130.toml` with the signed split and the neighbours rising (SIGNOFF PASS, run on cores 0 and 1, spec 269 s): drc (Magic's full rules, which hold LU.2 and LU.3, and the KLayout deck), lvs of the whole array against its schematic, pex and lef pass. Each entry is column 0, then column 15.

| corner | read.split_ns at 1.40 V (ps) | at 1.95 V (ps) |
|---|---|---|
| tt, 27 C | 86.7, 87.7 | 39.7, 39.9 |
| ss, -45 C | 151.6, 154.0 | 47.5, 47.7 |
| ss, 125 C | 72.0, 72.6 | 36.7, 36.9 |
| ff, -45 C | 100.8, 102.1 | 40.5, 40.8 |
| ff, 125 C | 57.4, 57.8 | 28.9, 29.1 |
| sf, -45 C | 198.9, 202.6 | 49.3, 49.6 |
| sf, 125 C | 75.7, 76.5 | 37.7, 37.9 |
| fs, -45 C | 90.0, 91.0 | 39.4, 39.6 |
| fs, 125 C | 56.0, 56.4 | 28.4, 28.6 |

read_split is met at every corner and both supply ends, at most 0.2026 ns at sf, -45 C, 1.4 V against 2 ns. Column 15, at the far end of the wordline, splits 0.2 to 3.7 ps after column 0. These figures are for the array alone. The read bench loads each bitline with its precharge device and its column's cells, and with no sense amplifier. A latch on the column adds the gate capacitance of its input devices to each bitline, so the split comes later than the table gives, and a latch clock must not be timed from these figures without that load.

At sf, -45 C, 1.4 V the figure moved in two steps. The unsigned deck, which took the first time point where the two lines differed by 50 mV with the neighbours low, gave 0.185 ns (`signoff run signoff/array_sky130.toml` on commit 18080cd). The signed, interpolated split with row 0 stored as before (BL1 and BLB14 low) gave 0.1804 ns on the cut array, rendered and read as above, and with BL1 and BLB14 rising it gives 0.2026 ns in the signoff run above.

## Pattern bench

The pattern bench writes and reads back the corner words at the transistor level, on the extracted array cut down to rows 0 and 15 and columns 0 and 15 (60 cells, 720 devices). Rows 0 and 15 are written with a word whose corner bits (columns 0 and 15) are 1 and whose other bits are 0, read back, written with the inverse word and read back again: eight cycles. Before the first write every cell of those rows holds the opposite of the first word, so each corner cell is written both ways, and its row neighbours hold the opposite value in every write. The cells between the corners of a column hold 0 throughout, the opposite of the first write only.

Every cycle precharges all bitlines to VSS for 1 ns, releases them, and drives the row's WL low with a 50 ps edge: for 10 ns in a write, while bench switches of 100 ohm, closed 75 ps before WL starts to fall, put the data on every bitline, and for 2 ns in a read, the read_split limit. A bit is read by the sign of BL minus BLB at the end of the read window, and a split under 50 mV counts as failed, so an undecided read is never a pass. The deck prints pattern.failed_bits and a line per read; howl/benches/array/pattern.py counts the failed bits again from those lines and refuses a run whose count differs or whose reads are not all there (tests/test_pattern.py).

| corner | failed bits at 1.40 V | least split (mV) | failed bits at 1.95 V | least split (mV) |
|---|---|---|---|---|
| tt, 27 C | 0 | 785 | 0 | 1718 |
| ss, -45 C | 0 | 472 | 0 | 1647 |
| ff, 125 C | 0 | 1094 | 0 | 1781 |
| sf, -45 C | 0 | 344 | 0 | 1559 |
| fs, -45 C | 0 | 825 | 0 | 1779 |

The pattern row is met at its five corners and both supply ends. The least split, 344 mV at sf, -45 C, 1.4 V, is where the access device is weakest. The table comes from the run with a largest time step of 20 ps; the step is now 50 ps (below).

### Pattern time step

The pattern run held its time step to 20 ps or less over 59 ns, which is 3192 time points and most of its CPU time. The read windows are 2 ns long, the bench's edges are corners of PWL sources, where ngspice places a time point anyway, and the row reads only the sign of splits of 344 mV or more. The ten pattern decks that signoff wrote in the clean-clone CI of 99e674f were run again with ngspice in the kit's mode (the kit's spinit as .spiceinit), one run a core, with only the largest step of the tran line changed:

| corner, supply | least split at 20 ps (mV) | least split at 50 ps (mV) | largest change of a read's split (mV) | user CPU at 50 ps (s) |
|---|---|---|---|---|
| tt, 1.4 V | 785.1 | 780.5 | 4.73 (0.58%) | 37.4 |
| tt, 1.95 V | 1717.7 | 1720.5 | 2.79 (0.16%) | 37.8 |
| ss, -45 C, 1.4 V | 472.0 | 469.0 | 3.47 (0.66%) | 36.5 |
| ss, -45 C, 1.95 V | 1647.0 | 1649.5 | 2.53 (0.15%) | 36.9 |
| ff, 125 C, 1.4 V | 1093.7 | 1093.7 | 0.35 (0.03%) | 38.3 |
| ff, 125 C, 1.95 V | 1780.5 | 1781.9 | 2.87 (0.16%) | 45.8 |
| sf, -45 C, 1.4 V | 344.2 | 347.2 | 3.64 (0.96%) | 51.1 |
| sf, -45 C, 1.95 V | 1558.5 | 1563.2 | 4.69 (0.30%) | 41.7 |
| fs, -45 C, 1.4 V | 824.8 | 815.0 | 10.03 (1.19%) | 37.0 |
| fs, -45 C, 1.95 V | 1779.2 | 1778.5 | 3.18 (0.18%) | 37.4 |

Every run reads every bit right (failed_bits 0) at both steps. At 20 ps the same decks took 86.9 and 87.2 s of user CPU at sf, -45 C, 1.4 V and ff, 125 C, 1.95 V, so 50 ps halves the run. A step of 100 ps, tried at those two points (31.7 and 32.4 s), moved the last read's split by 8.5 and 8.4 mV, and was not taken. The read bench keeps its 10 ps step, because read_split is a time of 30 to 200 ps.

The tap_column_removed fault (tests/faults/tap_column_removed.patch) leaves the second tap column out of the array's instances and schematic together. signoff's drc catches it: Magic reports LU.3 at 768 places and LU.2 at 512 for the cells beside the gap, and both decks also report the n-well and metal-1 spacing across the empty 0.7 um gap.

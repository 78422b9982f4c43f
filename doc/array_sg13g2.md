# 16x16 q10p array on SG13G2

howl_q10p_16x16 on SG13G2 is 256 howl_q10p cells in 16 rows and 16 columns, tiled by the same code as on SKY130 (doc/array_sky130.md): `howl.prims.tile` places the cell with every odd row upside down, and `tap_groups` spaces the tap columns from the kit's rule value. `howl array q10p --rows 16 --cols 16 --kit ihp-sg13g2` writes its layout, schematic and LEF into build/sg13g2. `make array` runs it without Magic's DRC report, because signoff's drc judges the SG13G2 array with the kit's KLayout deck and Magic's SG13G2 deck takes about 50 s on the array.

## Tiling

The tap reach is 20 um, from LU.a and LU.b of the kit's rules (every P+ and N+ diffusion within 20 um of a well or substrate tie). The tap cell, howl_tap_q10p, is 1.1 um wide and its tie starts 0.24 um into it. With the 3.57 um cell at most 11 cells fit in a group (the middle of 11 cells lies 19.875 um from a tie), so the 16 columns take 2 groups of 8 between 3 tap columns. Removing the middle tap column leaves 16 cells between the edge taps (28.8 um at the middle), and removing an edge one leaves 8 cells reaching a single tie (28.8 um).

Rows 2k and 2k + 1 meet at their top edges. There the WL contacts' Metal1 pads of the two rows stood 0.17 um apart (M1.b, 128 findings of the KLayout deck on the first array), so the cell's top edge now clears half a Metal1 space above that pad as well as half a poly space above the WL gate contact. The cell grew from 3.19 to 3.195 um in height.

| figure | value |
|---|---|
| size | 60.42 by 51.12 um |
| area | 3088.7 um2, 12.07 um2 a bit (11.41 um2 of bitcell) |
| tap columns | 3, with 8 and 8 cell columns between them |

The ports and layers follow the SKY130 array: BL and BLB on the kit's Metal3 at the top edge, WL on Metal2 over the left tap column, and the VDD and VSS straps of the left tap column.

## Bitlines and precharge

SG13G2 bitlines float in hold with the precharge devices off, and they are precharged to VSS before every access (architecture, Operating scheme in hold). Each bitline has a stack of two 0.5/0.13 um NMOS to VSS, with both gates on the precharge signal. The read and pattern benches draw these devices and run the scheme:

| phase | read bench | pattern bench |
|---|---|---|
| hold | 0 to 0.1 ns, precharge off, bitlines at their DC hold point | 0 to 0.1 ns, the same |
| precharge | gate rises in 50 ps at 0.1 ns and stays high 1.0 ns | from 0.1 ns at the start and from 0.1 ns after each cycle, 1.0 ns or more before the next release |
| release | gate falls in 50 ps, 0.25 ns before the WL edge | 0.2 ns before the WL edge |
| access | WL0 falls in 100 ps, run ends 2.1 ns after the edge | writes 10 ns, reads 2 ns |

The read bench starts from the two cases of review E3. BLB0, the line that a read of column 0 leaves low, starts at VDD as after a write. BL15, the low line of column 15's read, starts at its floating hold point, where the fifteen other cells of that column store 1 and pull it to within a few mV of VDD. The read log gives, for both, the time from the precharge gate's 50% point to within 10 mV of VSS and the level at the WL's 50% point.

From `signoff run signoff/array_sg13g2.toml` (run below):

| corner | VDD (V) | BLB0 from VDD (ns) | BL15 from its hold point (ns) | at the WL edge (mV) |
|---|---|---|---|---|
| ss, -45 C | 1.0 | 0.624 | 0.665 (970 mV) | -45.8 |
| ss, 125 C | 1.0 | 0.621 | 0.709 (997 mV) | -50.0 |
| fs, 125 C | 1.0 | 0.601 | 0.706 (992 mV) | -53.8 |
| ss, 125 C | 1.32 | 0.349 | 0.408 (1317 mV) | -69.8 |

The slowest precharge over all 18 points is 0.709 ns (ss, 125 C, 1.0 V), so the 1.0 ns phase leaves 0.29 ns. When the precharge gates fall, their overlap kicks the floating bitlines 46 to 85 mV below VSS, and the falling WL adds to it. Both lines of a pair move together, so the read starts balanced from there.

## Read and pattern benches

The benches are the SKY130 ones (doc/array_sky130.md) with the kit's precharge scheme above: the read bench reads row 0 with the same data and neighbours, on the extracted array cut to row 0 and columns 0 and 15 (46 cells, 460 devices and 7990 capacitors), and the pattern bench writes and reads back the corner words on the corner rows and columns (60 cells). The pattern run's largest time step of 50 ps was compared with 20 ps on this array at ss, -45 C and ff, 125 C, 1.0 V: the same bits read, and every split within 1.2 mV (0.5%).

BL and BLB of one column run side by side over the whole column, and 15.2 fF of the 27.8 fF on BL0 is to BLB0 (the extracted array). On floating lines that coupling drags the low line up with the rising one, so the split is slower than on SKY130, where the pair shares 1.8 fF. tests/test_read.py compares the bench with one extracted cell on lumped bitlines at tt, 27 C, 1.2 V: the array's wiring on each line, the pair coupling as one capacitor, and fifteen times one cell's device load in hold (0.44 fF, measured on the schematic). The array gave 0.334 ns and the lumped deck 0.365 ns. Without the pair capacitor and the cells' junctions the lumped deck gave 0.185 ns.

## Results

From `signoff run signoff/array_sg13g2.toml -j 4` on cores 2 to 5, 2026-12-25 from 05:04 UTC (commit c691254 with the pending row still in): lock, rebuilt, lef, lvs of the whole array against its schematic, pex and drc (the kit's KLayout deck, which holds LU.a and LU.b) pass, read_split and pattern are met, and the tap fault is caught by drc. Each read entry is column 0, then column 15.

| corner | read.split_ns at 1.0 V (ns) | at 1.32 V (ns) |
|---|---|---|
| tt, 27 C | 0.607, 0.593 | 0.248, 0.248 |
| ss, -45 C | 0.609, 0.624 | 0.240, 0.235 |
| ss, 125 C | 0.720, 0.847 | 0.324, 0.328 |
| ff, -45 C | 0.426, 0.408 | 0.187, 0.189 |
| ff, 125 C | 0.548, 0.542 | 0.242, 0.251 |
| sf, -45 C | 0.429, 0.446 | 0.200, 0.199 |
| sf, 125 C | 0.575, 0.617 | 0.263, 0.269 |
| fs, -45 C | 0.614, 0.545 | 0.221, 0.220 |
| fs, 125 C | 0.797, 0.772 | 0.300, 0.306 |

The worst split is 0.847 ns at ss, 125 C, 1.0 V, against the 2 ns limit.

| corner | pattern failed bits at 1.0 V | at 1.32 V | least split at 1.0 V (mV) | at 1.32 V (mV) |
|---|---|---|---|---|
| tt, 27 C | 0 | 0 | 132.4 | 272.1 |
| ss, -45 C | 0 | 0 | 133.3 | 301.8 |
| ff, 125 C | 0 | 0 | 137.9 | 251.4 |
| sf, -45 C | 0 | 0 | 174.0 | 347.3 |
| fs, -45 C | 0 | 0 | 144.7 | 319.5 |

A read run takes about 15 s and a pattern run about 29 s there, four runs sharing the four cores.

The clean-clone CI of commit b9970b8 (`taskset -c 0,1 bash .ci/run`, doc/ci.md) printed the same values and ended SIGNOFF PASS. There the array's extraction (pex) took 11.8 s, lvs 11.6 s and drc 63.5 s, the 18 read runs 375 run-seconds (slowest 42.9 s) and the 10 pattern runs 581 run-seconds (slowest 62.9 s), two configurations sharing the two cores, and the configuration 536 s of CPU and 552 s of wall time. `make lvs-klayout` on the array takes 5 to 6 s.

## Own checks

`make rules` runs the own LU.b and wide-line script on the whole array as well as on the row, and it is clean. `make lvs-klayout` runs the kit's KLayout LVS on the array in deep mode, and the netlists match (doc/q10p_sg13g2.md, Own rule checks). The tap fault (tests/faults/tap_column_removed.patch, the same patch as on SKY130) leaves the middle tap column out, and tests/test_rules.py builds that array and finds LU.b flagged in every row on both sides of the gap, from exactly 20 um past the outer tie.

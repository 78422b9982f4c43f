# q10p bitcell on SG13G2

howl_q10p on IHP SG13G2 is drawn by the Python layout description through Magic's SG13G2 tech file, with sg13_lv_nmos and sg13_lv_pmos. It has a compact floorplan of its own (howl/cells/q10p_compact.py), chosen by `floorplan = "compact"` in howl/sizes/q10p.toml, and the SKY130 cell keeps its one-device-per-slot floorplan (howl/cells/q10p_layout.py). It is a row cell without taps of its own, placed between tap cells (howl_tap_q10p, 1.1 um wide), and tiles in mirrored rows that meet at the VSS edge.

## Floorplan

Two PMOS rows sit over one NMOS row, each row in the netlist's order:

- PMOS row one: BL, MP5, A, MP1, VDD, MP4, D.
- PMOS row two: BLB, MP6, B, MP3, VDD, MP2, C, column for column under row one, with MP5 and MP6 on one vertical WL gate.
- NMOS row, under the n-well edge: B, MN3, VSS, MN2, C, then A, MN1, VSS, MN4, D.

SG13G2 has no local interconnect, so every contact lands on Metal1 and the roles of the SKY130 stack move up one level.

| role | SKY130 | SG13G2 |
|---|---|---|
| storage-node straps, contact pads | li | Metal1 |
| gate jumpers, VDD and VSS rails, WL | met1 | Metal2 |
| BL and BLB | met2 | Metal3 |

The storage nodes run on vertical Metal1 straps (A left of the B column over the access gate, C over MP1 and MP3, D over MP4 and MP2). Seven Metal2 tracks run across the cell: from the bottom the VSS rail, the B, A and C jumpers, the BL landing between the PMOS rows, the VDD rail and WL. The A to B jumper gap is 0.3 um rather than the 0.21 um rule, and nothing runs beside the C jumper over its length, to keep the coupling between storage nodes low. The rails are 0.20 um wide.

The stick was redone with every term before drawing. The width follows the PMOS rows:

| term | um |
|---|---|
| half Activ space at each cell edge | 2 x 0.105 |
| Activ enclosure of the end contacts (BL, D) | 2 x 0.07 |
| contacts BL, A, VDD, D | 4 x 0.16 |
| access gate, 0.11 to the contacts on each side | 0.50 + 2 x 0.11 |
| MP1 and MP4 gates, 0.14 to their dog-bone contacts on each side | 0.80 + 0.50 + 4 x 0.14 |
| width | 3.57 |

The height is 0.47 um to the top of the NMOS row (half a poly space, the gate endcap and 0.20 um of NMOS), 0.75 um to the bottom of PMOS row two, two 0.65 um PMOS rows 0.21 um apart, and 0.465 um above them for the WL gate contact and half a Metal1 space over its pad, 3.195 um in all. The top edge first cleared half a poly space over the gate contact (3.19 um), but rows 2k and 2k + 1 of the array meet at their top edges, where the two rows' WL contact pads then stood 0.17 um apart (M1.b), so the edge now clears half a Metal1 space over the pad as well (doc/array_sg13g2.md). The gap under row two is set by the gate-D contact, which must clear the NMOS gate bars below it (the well rule alone would need 0.64 um). The bitline contacts cannot be shared with a neighbour: the mirrored rows meet at the VSS edge, away from BL and BLB, and the cells beside a contact column in the row carry other nets.

The drawing rules are in howl/kits/rules.py. The W and L of the schematic carry the `u` suffix, because the SG13G2 models take metres.

| port | layer | meaning |
|---|---|---|
| BL, BLB | Metal3 | bitlines, precharged to VSS, floating in hold |
| WL | Metal2 | wordline, active low, at VDD in hold |
| VDD, VSS | Metal2 | supply rails across the cell |
| VPB | NWell | n-well, tied to VDD by the tap cells |
| VNB | pwell | substrate, tied to VSS by the tap cells |

Besides W and L, the schematic carries AD, AS, PD and PS (with the `p` and `u` suffixes), measured on the drawn compact layout by howl/prims/junctions.py as on SKY130 (doc/q10p_sky130.md). They match those of `signoff extract signoff/q10p_sg13g2.toml howl_q10p` within 1% (tests/test_junctions.py). Before, the models computed them from W and a fixed diffusion length of 0.34 um (their `z1`), as they do whenever a schematic gives none, and the schematic study behind the 0.95 fF wiring target used that estimate. With the drawn areas, `howl.benches.cell.runs.sweep` of qcrit and strike on the schematic at ss, 125 C, 1.0 V prints the same critical charges as before, and the hold 1-to-0 settle time of C and D goes from 1.27 to 1.31 ns (A and B stay at 1.29 ns).

## Sizing

| devices | W/L (um) |
|---|---|
| MN1 to MN4 | 0.20/0.13 |
| MP1, MP3 | 0.15/0.8 |
| MP2, MP4 | 0.15/0.5 |
| MP5, MP6 | 0.65/0.5 |

The sizes are ratios over the access device in howl/sizes/q10p.toml. MP2 and MP4 take their own length from `pullup_cd_l`. This is the architecture's compact sizing with MP1 and MP3 shortened from 0.9 to 0.8 um (attempt 3 below).

## Hold bench

In hold the bitlines float, and each leaks to VSS through its off precharge device, two 0.5/0.13 NMOS in series with their gates at VSS. The hold_column deck holds a 16-cell column of the extracted cell for every split of the stored data (k cells storing 1 on BL, k = 0 to 16), 17 columns solved in one operating point. The figure of a split is the power that the column's VDD and WL sources deliver, over 16 cells and over VDD. The hold_leakage row is judged on all 17 figures. The deck runs in 12 to 20 s on one core.

At ff, 125 C, 1.32 V on the released cell (`python -m howl.benches.cell.columncheck NETLIST --corner ff --vdd 1.32 --temp 125` on the netlist that `signoff run` extracted, the same figures as the signoff run):

| k | leak (nA) | BL (mV) | BLB (mV) |
|---|---|---|---|
| 0 | 4.493 | 719.5 | 1318.1 |
| 1 | 4.578 | 1186.0 | 1315.6 |
| 2 | 4.677 | 1229.8 | 1312.9 |
| 4 | 4.833 | 1262.8 | 1306.9 |
| 6 | 4.927 | 1279.4 | 1299.8 |
| 7 | 4.950 | 1285.6 | 1295.6 |
| 8 | 4.958 | 1291.0 | 1291.0 |

The splits above 8 mirror those below. With every cell storing 0 the BLB side floats to 1.32 V and BL settles at 0.72 V, between the access devices' leakage from the 1 nodes and the precharge stack. With mixed data both bitlines float near 1.3 V, so the cells storing 0 see almost full VDS across an access device, and the mid split is the worst (design review, D2).

The cross-check in the same command solves 16 single extracted cells held at the bitline voltages of split 0, with their own VDD and WL sources. Their power from VDD and WL is 5.9308 nW a cell against 5.9308 nW a cell for the column (ratio 1.0000, the check allows 5%), and 0.096 nW goes into the bitline sources. The worst split leaks more than both uniform ones. SKY130 keeps its one-cell bench with the bitlines clamped at VSS.

## Node wiring

`make wiring` prints each storage node's extracted wiring capacitance to every net and to the substrate (howl/benches/cell/wiring.py). On the released cell, from the netlist of the signoff run:

| node | A | B | C | D | BL | BLB | VDD | VPB | VSS | WL | substrate | total (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | | 0.587 | 0.475 | 0.045 | 0.086 | 0.179 | 0.065 | 0.047 | 0.077 | 0.113 | 0.166 | 1.839 |
| B | 0.587 | | 0.208 | 0.103 | 0.014 | 0.069 | 0.023 | 0.033 | 0.369 | 0.007 | 0.176 | 1.589 |
| C | 0.475 | 0.208 | | 0.204 | | 0.024 | 0.252 | 0.236 | 0.058 | 0.048 | 0.147 | 1.654 |
| D | 0.045 | 0.103 | 0.204 | | | 0.005 | 0.149 | 0.207 | 0.055 | 0.010 | 0.155 | 0.931 |

A, B and C are over the 0.95 fF target, which the schematic study found with each node's wiring lumped to ground. Strike recovery is met on the extracted cell with this wiring (Results). The largest parts are A to B (0.587 fF) and A to C (0.475 fF), whose jumpers run on neighbouring Metal2 tracks.

## Results

From `signoff run signoff/q10p_sg13g2.toml` on the extracted cell, every corner at both supply ends (1.0 and 1.32 V), in the clean-clone CI of commit b9970b8 (doc/ci.md, Run after the second round), with the 3.195 um cell, the per-state series-noise sweep and the 10 ns write-trip step. The run ends SIGNOFF OPEN with the tap's lvs row and the pulldowns_halved expected miss open. The strike times below are from the run before the cell grew by 5 nm; the strike flags and every other row except area and the write trips printed the same values in both runs.

| row | figure | limit | worst corner |
|---|---|---|---|
| area | 11.885 um2 | at most 12 um2 | bounding box |
| hold_leakage | 4.958 nA at split k = 8 (4.493 nA uniform) | at most 5 nA | ff, 125 C, 1.32 V |
| rsnm | 217 mV | at least 120 mV | sf, 125 C, 1.0 V |
| rsnm_mc | 245 mV least of 40 samples and both states (mean 267.0, sigma 8.9 mV) | at least 120 mV | tt, 1.0 V, sample 7 |
| wtrip | 111.82 mV (123.8 at fs, 125 C, 1.0 V) | at least 100 mV | fs, -45 C, 1.0 V |
| wtrip_mc | 115.72 mV least of 40 samples and both directions (mean 157.7, sigma 18.8 mV) | at least 100 mV | tt, 1.0 V, sample 1 |
| strike_1to0 | 1 at every corner and supply end | 1 | |
| startup | 1 at every corner and supply end | 1 | |
| strike_read (stretch) | 0 on C and D at every point | 1 | |

The drawn cell is 3.57 by 3.195 um (11.406 um2). The area row measures the bounding box of the cell's shapes, 3.72 by 3.195 um, because Magic writes the pSD implant 0.075 um past each side edge, where it merges with the neighbour's.

The slowest strike recovery is at ss, 125 C, 1.0 V, where A, B, C and D are back within 10% of VDD 1.827, 1.927, 1.897 and 1.617 ns after a 1-to-0 strike (fs, 125 C, 1.0 V: 1.768, 1.833, 1.657 and 1.423 ns). The least critical charges over the 18 points are above 500 fC for 1-to-0 in hold, 9.77 fC for 0-to-1 in hold (ss, 125 C, 1.0 V), 4.39 fC for 1-to-0 in read (ss, -45 C, 1.0 V) and 4.39 fC for 0-to-1 in read (sf, -45 C, 1.0 V).

drc (signoff's SG13G2 checks, which include the kit's KLayout deck, with the cell between two tap cells), lvs of howl_q10p (netgen), pex and lef pass in the same run. The tap cell fails signoff's lvs only because its schematic holds no device, as on SKY130.

The three cell faults run in the same run, each a patch in tests/faults/ planted in a copy that rebuilds layout and schematic together and re-runs its own row on the extracted copy:

| fault | row | result |
|---|---|---|
| access_shrunk | wtrip | caught: 31.58 mV at fs, 125 C, 1.32 V |
| feedback_rewired | strike_1to0 | caught: 18 of its 36 flags are 0, the first at tt, 1.0 V |
| pulldowns_halved | rsnm | not caught: 216 mV at sf, 125 C, 1.0 V (217 mV without it), the expected miss of the design review (D5) |

The feedback_rewired and pulldowns_halved patches are written against the compact drawing and are not DRC-clean on Metal1. Each is judged on its own row only.

## Sizing attempts

Each attempt was drawn, extracted and run through `signoff run signoff/q10p_sg13g2.toml`. The drawn area is the cell outline, and the signoff area is the bounding box with the pSD overhang.

| attempt | MP1, MP3 | routing | drawn (um2) | signoff area (um2) | wiring A, B, C, D (fF) |
|---|---|---|---|---|---|
| 1 | 0.15/0.9 | first drawing | 3.67 x 3.19 = 11.707 | 12.186 | 1.904, 1.835, 2.062, 0.916 |
| 2 | 0.15/0.9 | rerouted straps and jumpers | 11.707 | 12.186 | 1.842, 1.575, 1.615, 0.951 |
| 3, released | 0.15/0.8 | as 2 | 11.388 | 11.867 | 1.839, 1.589, 1.654, 0.931 |

Every attempt has MN1 to MN4 at 0.20/0.13, MP2 and MP4 at 0.15/0.5 and MP5 and MP6 at 0.65/0.5.

The released cell later grew from 3.19 to 3.195 um in height for the array's mirrored rows (11.406 um2 drawn, 11.885 um2 in signoff), with the same node wiring to the last digit (`make wiring` in the CI of commit b9970b8).

| attempt | strike_1to0, slowest (ns, A/B/C/D) | wtrip | wtrip_mc least, mean, sigma (mV) | rsnm, rsnm_mc | hold |
|---|---|---|---|---|---|
| 1 | missed: 2.053/2.233/2.098/1.648 at ss, 125 C, 1.0 V, and B 2.123 at fs, 125 C, 1.0 V | void at tt, 1.0 V ("Timestep too small"), 117.68 mV at fs, -45 C, 1.0 V | void (sample 37 stopped) | 213 mV at sf, 125 C, 1.0 V; 244 mV | 4.931 nA |
| 2 | missed: 2.013/2.088/1.923/1.663 at ss, 125 C, 1.0 V | 117.68 mV at fs, -45 C, 1.0 V | 123.05, 158.6, 20.2 | 213 mV; 243 mV | 4.931 nA |
| 3 | met: 1.827/1.927/1.897/1.617 at ss, 125 C, 1.0 V | 111.82 mV at fs, -45 C, 1.0 V | 114.01, 157.5, 18.8 | 217 mV; 245 mV | 4.958 nA |

Every hold figure is the worst split at ff, 125 C, 1.32 V.

Attempt 1 missed both area and strike recovery. To find which wiring mattered, its extracted netlist was run at ss, 125 C, 1.0 V with parts of the wiring taken out in copies. All wiring at half its value gave 1.76 ns at the slowest node and no wiring 1.28 ns. Taking out A to B alone brought A to 1.80 and B to 1.91 ns, B to VSS alone brought B to 1.97 ns, C to VDD alone brought C to 1.86 ns and A to C alone brought C to 1.91 ns. Attempt 2 rerouted the straps and jumpers with the same sizing to cut those couplings. It took 0.45 fF off C and 0.26 fF off B, but the slowest node was still at 2.09 ns. Attempt 3 shortened MP1 and MP3 to 0.8 um, which took 0.32 um2 off the cell and sped up the recharge of A and B after a strike, at a cost of 5.9 mV of write trip at fs, -45 C, 1.0 V. The hold figure rose by 0.027 nA with the shorter pull-ups.

## Write-trip deck

In attempt 1 the write-trip deck stopped with "Timestep too small" at tt, 1.0 V at a WL level of 160.156 mV, within a fraction of a millivolt of the trip, where the cell is left near its metastable point, and in sample 37 of wtrip_mc. The deck now integrates with Gear (`method=gear`, howl/benches/cell/wtrip.sp.j2), and a transient that stops short of its full length ends the run with exit code 1, so a stalled trial can no longer be judged on its last point. tests/test_wtrip.py keeps both: a planted copy of the deck whose transient ends a third early must fail, and the rendered deck must ask for Gear. The extracted netlist of attempt 1 is not kept in the tests, because extraction output is not committed.

On the released cell, the trapezoidal rule and Gear agree within one search step: 153.56 against 154.05 mV at tt, 1.0 V and 111.33 against 111.82 mV at fs, -45 C, 1.0 V (the decks that `signoff sim signoff/q10p_sg13g2.toml wtrip --corner tt,fs_cold --samples 0 --at vdd=1.0` wrote, run once as written and once without `method=gear`). On SKY130 the least write trip moved from 109.7 to 110.06 mV with Gear (doc/q10p_sky130.md).

## Own rule checks

`make rules` runs howl/rules (KLayout Python) on each cell placed between two taps (build/sg13g2/howl_q10p_row.gds) and on the whole 16x16 array (build/sg13g2/howl_q10p_16x16.gds), and is clean on both with the released cell. The array takes about 0.6 s on one core. It checks two rules that we measure ourselves:

- LU.b: every part of an N+ active area outside an n-well lies within 20 um of a substrate tie. N+ and P+ are derived as in the kit's KLayout deck (Activ without pSD, and Activ with pSD), and the 20 um reach is a 128-sided polygon drawn inside the true circle, so it never passes a real violation.
- Wide-line spacing: 0.22 um on Metal1 wider than 0.3 um, 0.24 um on Metal2 to Metal5 wider than 0.39 um, both over a parallel run above 1 um, 0.6 um where width and run pass 10 um, and 5 um on TopMetal2 wider than 5 um over a run above 50 um.

The layer numbers come from the kit's KLayout rule decks (layers_def.drc), and a test fails if they stop matching. Unlike the kit's deck, our spacing check does not let a line's own edge shield the gap between two wide lines. On a small test layout the kit's `run_drc.py --table=metal1` reported only the gap beside a narrow line, so our check flags more than the kit's deck does. The tests (tests/test_rules.py) draw geometry just inside and just past each rule at test time. They also build the array in a copy of howl/ with tests/faults/tap_column_removed.patch applied. Without its middle tap column the array has N+ in every row up to 28.7 um from a tie, and LU.b must flag it on both sides of the gap and nowhere within 20 um of the outer ties, while the full array must be clean. The two array builds cost about 8 s of CPU.

`make lvs-klayout` runs the kit's KLayout LVS on the same row against a row netlist (build/sg13g2/howl_q10p_row.spice, with the subcircuit calls written as M elements for the kit's reader) and matches on the released cell. It then builds the array and compares build/sg13g2/howl_q10p_16x16.gds against its netlist in the same form, where the cell and tap calls stay subcircuit calls. That run matches in about 6 s on two cores. Each run has its own folder (build/sg13g2/lvs_klayout and build/sg13g2/lvs_klayout_array).

The array is compared in the kit's deep mode. In flat mode the cell's BL, BLB and WL labels and the array's labels name the same net (BL,BL0 in the extracted netlist), so the compare has no port names to anchor on and pairs the interchangeable bitlines arbitrarily (layout BL0 with schematic BL2). The circuits then match, but flag_missing_ports fails all 48 bitline and wordline ports. This is a limit of the flat run on a labelled hierarchy, not a wiring fault, and deep mode still fails a schematic in which one cell has its wordline moved or its bitlines swapped.

## Open items

- pulldowns_halved stays in signoff/pending as the expected miss of the design review (D5).
- The tap cell's lvs row stays in signoff/pending as a tool row, as on SKY130.
- strike_read (stretch) misses on C and D at every point, as on SKY130 (design review, D4). In read the access device holds the 1 node below VDD and the cell rests on D or C alone.
- qcrit_ratio (stretch) needs the 6T peer, which is not drawn yet.
- A, B and C carry more than the 0.95 fF of wiring that the schematic study set as a target, and the strike row is met with them. The margin is 0.073 ns on B at ss, 125 C, 1.0 V.

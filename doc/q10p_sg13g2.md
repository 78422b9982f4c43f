# q10p bitcell on SG13G2

howl_q10p on IHP SG13G2 is drawn by the same Python description as on SKY130 (howl/cells/q10p_layout.py), through Magic's SG13G2 tech file, with sg13_lv_nmos and sg13_lv_pmos. It is a row cell without taps of its own, placed between tap cells (howl_tap_q10p, 1.1 um wide).

## Layout

SG13G2 has no local interconnect, so every contact lands on Metal1 and the roles of the SKY130 stack move up one level.

| role | SKY130 | SG13G2 |
|---|---|---|
| storage-node straps, contact pads | li | Metal1 |
| gate jumpers, VDD and VSS rails, WL | met1 | Metal2 |
| BL and BLB | met2 | Metal3 |

The drawing rules are in howl/kits/rules.py. Three changes to the shared description were needed for this kit, and each leaves the SKY130 cell exactly as it was (its Magic geometry was compared before and after):

- A device narrower than a contacted diffusion (0.30 um with Cont.c) gets a wider diffusion at each contact column, and its gates stand far enough from that widening to keep Gat.d.
- Pads that stand alone are grown to the least metal area (M1.d, M2.d, M3.d).
- The gate contacts and jumpers are placed from the pad sizes of the kit, because Magic's Via1 is 0.2 um square with its enclosure, against SKY130's 0.17 um mcon.

The W and L of the schematic carry the `u` suffix, because the SG13G2 models take metres.

| port | layer | meaning |
|---|---|---|
| BL, BLB | Metal3 | bitlines, precharged to VSS |
| WL | Metal2 | wordline, active low, at VDD in hold |
| VDD, VSS | Metal2 | supply rails across the cell |
| VPB | NWell | n-well, tied to VDD by the tap cells |
| VNB | pwell | substrate, tied to VSS by the tap cells |

## Sizing

The released SG13G2 sizing is the architecture's starting point (attempt A below).

| devices | W/L (um) |
|---|---|
| MN1 to MN4 | 0.20/0.13 |
| MP1, MP3 | 0.15/1.0 |
| MP2, MP4 | 0.15/0.5 |
| MP5, MP6 | 0.6/0.5 |

MP2 and MP4 take their own length from `pullup_cd_l` in howl/sizes/q10p.toml.

## Results

From `signoff run signoff/q10p_sg13g2.toml` on the extracted cell (SIGNOFF FAIL while the rows below stand open in signoff/pending).

| row | figure | limit | worst corner |
|---|---|---|---|
| area | 25.162 um2 (6.19 by 4.065 um), not met | at most 12 um2 | |
| hold_leakage | 5.49 nA with bitlines at VSS, not met | at most 5 nA | ff, 125 C, 1.32 V |
| rsnm | 212 mV | at least 120 mV | sf, 125 C, 1.0 V |
| rsnm_mc | 244 mV, the least of 40 samples and both states | at least 120 mV | tt, 1.0 V |
| wtrip | 110.6 mV | at least 100 mV | fs, -45 C, 1.0 V |
| wtrip_mc | 94.24 mV in sample 38 (the next least 116.21 mV), not met | at least 100 mV | tt, 1.0 V |
| strike_1to0 | 0 at 1.0 V at tt and every 125 C corner, not met | 1 | ss, 125 C, 1.0 V (A, B and C) |
| startup | 1 at every corner and supply end | 1 | |

drc (signoff's SG13G2 checks, which include the kit's KLayout deck, with the cell between two tap cells), lvs of howl_q10p (netgen), pex and lef pass in the same run. Magic's own SG13G2 rules, which `howl cell` runs, report only the tap-distance rules on the lone cell. The tap cell fails signoff's lvs only because its schematic holds no device, as on SKY130.

The 1-to-0 strikes that miss are slow recoveries, not flips: every node is back within 2.80 ns (A at ss, 125 C, 1.0 V), and qcrit finds no 1-to-0 upset up to 500 fC in hold. A is the slowest node, because its pull-up MP1 is 1.0 um long.

| fault | row | result |
|---|---|---|
| access_shrunk | wtrip | caught: 32.5 mV at fs, 125 C, 1.32 V |
| pulldowns_halved | rsnm | not caught: 210 mV at sf, 125 C, 1.0 V (212 mV without it), the expected miss of the design review (D5) |
| feedback_rewired | strike_1to0 | not judged: the row fails without the fault |

## Sizing attempts

Attempt A ran through `signoff run`, and its figures here are of the cell as released. Attempts B to D were run on the cell before the array's edge rule made it 0.165 um taller; each changed howl/sizes/q10p.toml in a copy of the tree, drew and extracted the cell, and ran `signoff sim signoff/q10p_sg13g2.toml strike wtrip [hold] --corner tt,ss_hot,fs_hot,fs_cold,sf_hot,ff_hot --samples 0 --at vdd=1.0` (B without sf_hot and ff_hot).

| attempt | MP1, MP3 | MN1, MN3 | wtrip at 1.0 V (mV) | strike_1to0 at 1.0 V | hold |
|---|---|---|---|---|---|
| A, released | 0.15/1.0 | 0.20/0.13 | 110.6 at fs_cold, 122.8 at fs_hot | misses at tt and every 125 C corner | 5.49 nA at ff_hot, 1.32 V |
| B | 0.15/0.5 | 0.20/0.13 | 70.1 at fs_hot; the fs_cold run stopped on a time step too small | met at tt, ss_hot, fs_hot and fs_cold | 1.62 nA at fs_hot, 1.0 V |
| C | 0.15/0.7 | 0.20/0.13 | 90.6 at fs_cold, 97.2 at fs_hot | misses on one node at ss_hot | not run |
| D | 0.15/0.7 | 0.15/0.13 | 75.7 at fs_hot; the fs_cold run stopped on a time step too small | misses on one node at ss_hot | 5.40 nA at ff_hot, 1.0 V |

MP1 and MP3 set both rows against each other. After a 1-to-0 strike on A, MP1 alone recharges it, so a long MP1 is slow at 125 C and 1.0 V. During a write of A to 0, MP5 pulls A down only to about the PMOS threshold above BL, and MP1 fights it, so a short MP1 loses the write at the fs corners. No length in 0.5 to 1.0 um met both at the corners run. The next knobs are a stronger access device, which adds node capacitance and leakage, and a compact layout, which takes wiring capacitance off A and B.

The hold row with bitlines clamped at VSS has five devices at full VDS (MN1, MN4, MP2, MP3 and the access device to the bitline at VSS); the two NMOS at the kit minimum already leak about 3.4 nA (the architecture's sizing study). The floating-bitline column bench of the operating scheme, which takes the access device's share away for uniform data, is not built yet.

The area row misses by a factor of two because the SKY130 floorplan, one device per gate slot, is drawn unchanged, and the 1.0 um MP1 and MP3 widen both halves. The cell is also 0.165 um taller than it needs to be alone, because every shape keeps half its spacing from the VSS edge, where the array's mirrored rows meet. The architecture estimates about 14.6 um2 even for a compact floorplan with folded long devices.

The write-trip deck stopped with "time step too small" at fs, -45 C, 1.0 V in attempts B and D. The released sizing does not hit it, but a void run there fails its row, so a sizing change on SG13G2 must look at that corner first.

## Own rule checks

`make rules` runs howl/rules (KLayout Python) on each cell placed between two taps (build/sg13g2/howl_q10p_row.gds) and is clean there. It checks two rules that we measure ourselves:

- LU.b: every part of an N+ active area outside an n-well lies within 20 um of a substrate tie. N+ and P+ are derived as in the kit's KLayout deck (Activ without pSD, and Activ with pSD), and the 20 um reach is a 128-sided polygon drawn inside the true circle, so it never passes a real violation.
- Wide-line spacing: 0.22 um on Metal1 wider than 0.3 um, 0.24 um on Metal2 to Metal5 wider than 0.39 um, both over a parallel run above 1 um, 0.6 um where width and run pass 10 um, and 5 um on TopMetal2 wider than 5 um over a run above 50 um.

The layer numbers come from the kit's KLayout rule decks (layers_def.drc), and a test fails if they stop matching. Unlike the kit's deck, our spacing check does not let a line's own edge shield the gap between two wide lines. On a small test layout the kit's `run_drc.py --table=metal1` reported only the gap beside a narrow line, so our check flags more than the kit's deck does. The tests (tests/test_rules.py) draw geometry just inside and just past each rule at test time.

`make lvs-klayout` runs the kit's KLayout LVS on the same row against a row netlist (build/sg13g2/howl_q10p_row.spice, with the subcircuit calls written as M elements for the kit's reader) and matches. It agrees with signoff's netgen LVS of the cell.

## Open items

Each is a row in signoff/pending: wtrip_mc, strike_1to0, hold_leakage and area, the feedback_rewired fault that cannot be judged while strike_1to0 fails, and the pulldowns_halved expected miss.

The same run measures the read-bias strikes and the critical charge. strike_read (stretch) misses on C and D at every point, as on SKY130 (design review, D4); in read the access device holds A at 0.57 to 0.84 V. Over the 18 points the least critical charges are above 500 fC for 1-to-0 in hold, 8.3 fC for 0-to-1 in hold (ss, 125 C, 1.0 V), 5.4 fC for 1-to-0 in read (ss, -45 C, 1.0 V) and 4.4 fC for 0-to-1 in read (ff, 125 C, 1.0 V).

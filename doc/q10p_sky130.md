# q10p bitcell on SKY130

howl_q10p is the quad-node 10T cell with PMOS access devices, drawn as a row cell with no taps of its own. It is placed between tap cells (howl_tap_q10p, drawn by `tap_row`), and its wells are the ports VPB and VNB.

## Floorplan

The cell is drawn in four bands, from the VSS rail up.

| band | contents |
|---|---|
| NMOS row | `[A] MN1 [VSS] MN4 [D]` on the left and `[C] MN2 [VSS] MN3 [B]` on the right, top-aligned |
| gate lines | line 1 joins the gates of MN2 and MN3 (A), line 2 joins MN1 and MN4 (B) and runs under the straps to the B column, line 3 joins MP1 and MP4 (C) and MP2 and MP3 (D) |
| pull-up row | `[A] MP1 [VDD] MP4 [D]` and `[C] MP2 [VDD] MP3 [B]`, bottom-aligned, with the VDD rail over the supply contacts |
| access rows | MP5 and MP6, each two fingers stacked along the height: an A (B) contact row, a WL poly line, a BL (BLB) contact row, a second WL line and a second A (B) row. The two node rows are joined by a local-interconnect bar over the outer end of the diffusion, and the BL rows stop short of it |

The two device rows share their contact columns, so A, B, C and D are straight vertical straps on local interconnect. The A gate reaches the A strap on metal 1 over the NMOS row. The C and D gates cross the middle on two short metal 1 jumpers at different heights, so neither crosses the other. The two WL lines run across the cell in poly and are joined in the middle, where no strap runs, by a poly bar that carries the WL contact; from there WL runs across the cell on metal 1 over the lower node row. BL and BLB run vertically on metal 2, with a via at the BL row.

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

The sizes are closed against every binding row on the extracted cell (see the sizing attempts below), as `howl cell` writes them to build/sky130/howl_q10p_sizing.md from howl/sizes/q10p.toml.

| devices | W/L (um) |
|---|---|
| MN1, MN3 | 0.42/0.50 |
| MN2, MN4 | 0.50/0.15 |
| MP1 to MP4 | 0.42/0.25 |
| MP5, MP6 | two fingers of 1.59/0.20 each, each finger its own schematic instance (MP5_1, MP5_2, MP6_1, MP6_2) |

The resulting cell ratio (MN1 over both fingers of MP5) is 0.0528, not the documents' two, for the reason given in the design review (C1); the drive ratio (MN2 over MN1) is 3.97 and the pull-up ratio (MP1 over MP5) 0.106.

## Results

These figures come from `signoff run signoff/q10p_sky130.toml` on the extracted released cell, run on the tree that adds the array (verdict SIGNOFF OPEN, open only for the tap cell's lvs tool row and the pulldowns_halved expected miss).

| row | figure | limit | worst corner |
|---|---|---|---|
| area | 17.932 um2 (4.18 by 4.29 um) | at most 18 um2 | |
| hold_leakage | 2.56 nA in both states | at most 5 nA | ff, 125 C, 1.95 V |
| rsnm | 253 mV | at least 120 mV | fs, 125 C, 1.4 V |
| rsnm_mc | 374 mV, the least of 40 samples and both states | at least 120 mV | tt, 1.4 V |
| wtrip | 109.7 mV | at least 100 mV | sf, -45 C, 1.4 V |
| wtrip_mc | 315.1 mV, the least of 40 samples and both directions | at least 100 mV | tt, 1.4 V |
| strike_1to0 | 1 at every corner and supply end; the slowest node is back 1.78 ns after the strike | 1 (all four nodes back within 2 ns) | sf, -45 C, 1.4 V |
| startup | 1 at every corner and supply end | 1 | |
| strike_read (stretch) | 0 on C and D at 16 of 18 points | 1 | see below |

The write-trip deck integrates with Gear since the SG13G2 closure, because the trapezoidal rule stalled near the trip point on an extracted SG13G2 cell (doc/q10p_sg13g2.md). On the released SKY130 cell the least write trip then reads 110.06 mV at sf, -45 C, 1.4 V instead of 109.7 mV (`signoff sim signoff/q10p_sky130.toml wtrip --samples 0`, every corner and both supply ends).

drc (Magic's full rules and the KLayout deck, with the cell between two tap cells), lvs of howl_q10p, pex and lef pass in the same run. The extracted cell carries 8.79 fF of wiring capacitance.

The three cell faults run in the same run, each a patch in tests/faults/ planted in a copy, which rebuilds layout and schematic together (`make all`) and re-runs its own row on the extracted copy:

| fault | row | result |
|---|---|---|
| feedback_rewired: MP1's gate taken off C and tied to VDD | strike_1to0 | caught: 0 at 18 of 36 values, first at tt, 1.4 V |
| access_shrunk: MP6 at half the width of MP5 | wtrip | caught: 20.2 mV at sf, -45 C, 1.4 V |
| pulldowns_halved: MN1 and MN3 at 0.42/1.0 | rsnm | not caught: 253 mV at fs, 125 C, 1.4 V, as the released cell. With the bitlines at VSS the pull-downs do not fight the read (design review, D5). Listed in signoff/pending |

The feedback_rewired copy is not DRC-clean (its new gate contact stands closer than the spacing rules to the A strap and the C pad, as its patch says); the fault check simulates it only, and Magic extracts MP1 with its gate on VDD.

### Random-draw survivors

A random draw plants one fault in the schematic (one device's W halved, L doubled, gate stuck off or on, or the device removed) and runs every binding row at all 18 points against the clean schematic's own figures. Two draws of eight faults each, made with benches written apart from the project's, caught 13 of the 15 valid ones (one fault was a width under the kit's least), and their seeds are the ones given here. A draw is a score and gates nothing, so its survivors stand in signoff/pending under random_draw keys with their seeds rather than as faults of the configuration. Both survivors were run again with `howl.benches.cell.runs.sweep` on the schematic, clean and with the fault: rsnm, wtrip and strike at the nine corners and both supply ends, hold at ff, 125 C, 1.95 V, and rsnm_mc and wtrip_mc over 40 mismatch samples at tt, 1.4 V. The Monte Carlo rows ran on the schematic before it carried drain and source areas, and the rest on both schematics.

| row, least figure | clean schematic | MN2 at 0.50/0.30 (seed 1224) | MP3 at 0.42/0.50 (seed 20261224) |
|---|---|---|---|
| rsnm, fs, 125 C, 1.4 V (mV) | 253 | 253 | 218 |
| wtrip, sf, -45 C, 1.4 V (mV) | 109.7 | 109.7 | 110.1 |
| hold_leakage, ff, 125 C, 1.95 V (nA) | 2.53 | 2.54 | 2.53 |
| rsnm_mc, tt, 1.4 V (mV) | 365 | 380 | 351 |
| wtrip_mc, tt, 1.4 V (mV) | 318.9 | 319.2 | 319.2 |
| strike_1to0, slowest settle, W and L only (ns) | 1.01, A at sf, -45 C, 1.4 V; C and D flip at fs, 125 C, 1.4 V | 1.03; the same flips | 1.45, B at sf, -45 C, 1.4 V; C flips at fs, 125 C, 1.4 V |
| strike_1to0, slowest settle, drawn areas (ns) | 1.36, A and B at sf, -45 C, 1.4 V | 1.36 | B not back at sf, -45 C, 1.4 V (2.08) |

MN2 pulls C down while A is high. No row is expected to see it at twice its length. In the kit's models the 0.15 um NMOS has a higher threshold than a 0.30 um one, so the longer MN2 keeps 64 to 75% of its on current and conducts more near threshold. In hold it holds C low only against MP2, which is off, and in the write to one it must pull C down after A rises, which costs at most 2.4 mV of write trip. The change is a mismatch between schematic and layout: netgen with the kit's setup file, run on its own against the extracted cell, reports it as a length error.

MP3 alone recharges B after a 1-to-0 strike on B in hold, so strike_1to0 should see it at twice its length, and it does once the nodes carry their junctions. The draw's schematic, with W and L only, let B settle in 1.45 ns at sf, -45 C, 1.4 V. With the drawn areas B is not back within 2 ns there (2.08 ns), and on the extracted netlist of the released cell with MP3's length doubled it settles in 2.24 ns at ss, -45 C, 1.4 V and 2.68 ns at sf, -45 C, 1.4 V. The fault also lowers the read margin of the stored zero by up to 43 mV, since MP3 holds B up against MP6 in a read, and it raises the write to one by 5.7 to 13.8 mV, which the row does not read. A draw judged on a schematic without junction areas therefore cannot stand for strike_1to0, and the MP3 row stays in the list until a draw is run on the schematic that carries them.

The rsnm deck puts both stored states in one circuit. When one state flips during the sweep, the other state's printed figure can fall to the same value: with MP3 doubled at tt, 1.4 V the deck prints 393 mV for both states, while each state run alone gives 423 mV for the stored one and 393 mV for the stored zero. The row takes the lesser state, so its figure holds, but the figure of the stronger state can read low.

## Sizing attempts

Each attempt is one sizing, judged on write trip at sf, ss and ff, -45 C, 1.4 V and strike recovery at ss and sf, -45 C, 1.4 V, the corners where the first landing missed. Attempts 1 to 3 were not drawn: each ran the standalone strike and wtrip decks (`howl.benches.cell.runs.sweep`) on a netlist made from the first landing's extracted cell, with the device sizes replaced, the drain and source areas and perimeters scaled with W, the two access fingers each carrying the full node-side area of a finger, and the wiring capacitors kept. Attempt 3 was then drawn and run through signoff.

| attempt | access | MN2, MN4 | pull-ups | wtrip sf / ss / ff, -45 C, 1.4 V (mV) | strike settle at ss / sf, -45 C, 1.4 V (ns, A B C D) | result |
|---|---|---|---|---|---|---|
| 0, first landing, drawn (`signoff run`, commit bf73969) | 1.26/0.25 | 0.84/0.15 | 0.42/0.50 | 0 / 24.6 / 37.6 | 2.09 2.01 2.36 2.36 / 2.43 2.33 2.57 2.57 | wtrip and strike_1to0 missed; rsnm 380 mV, hold 0.288 nA, 17.425 um2 |
| 1, the architecture's two-finger sizing | 2 x 1.60/0.20 | 0.50/0.15 | 0.42/0.50 | 117.2 / 192.8 / 232.8 | 2.33 2.23 2.32 2.32 / 2.76 2.64 2.49 2.49 | strike_1to0 missed: the second finger adds node capacitance on A and B |
| 2 | 2 x 1.60/0.20 | 0.50/0.15 | 0.42/0.35 | 113.5 / 188.3 / 228.3 | 1.71 1.64 1.60 1.61 / 2.11 2.02 1.80 1.81 | strike_1to0 missed on A and B at sf_cold |
| 3, released, drawn | 2 x 1.60/0.20 | 0.50/0.15 | 0.42/0.25 | 110.4 / 185.3 / 224.2 | 1.35 1.29 1.22 1.23 / 1.72 1.65 1.42 1.42 | every row met; drawn at 17.598 um2 |

The drawn attempt 3 gave, in `signoff run`, wtrip 110.4 mV at sf_cold (the same as the estimate) and settle times of 1.37 1.32 1.15 1.16 ns at ss_cold and 1.79 1.72 1.37 1.37 ns at sf_cold, 1.4 V. The array then needed every shape of the cell half its spacing from the VSS edge, where mirrored rows meet (doc/array_sky130.md). The NMOS gates' end caps set that, which raised the cell to 4.29 um and 18.018 um2, so each access finger was narrowed to 1.59 um, which narrows the cell to 4.18 um. The figures in the tables of this note are of that released cell: wtrip 109.7 mV at sf_cold, settle 1.78 ns at most.

Why these knobs: at the write trip at sf, -45 C, 1.4 V the access device has little overdrive against MN3, so only a stronger access device helps (the architecture's sizing study); two fingers of 1.6/0.2 stacked along the height double it without widening the cell, whose width is set by the two access devices and the WL contact between them (2 times 0.18 um plus W, plus 0.64 um). The extra finger adds a contact row, 0.48 um of height, which MN2 and MN4 pay back by going from 0.84 to 0.50 um wide (the NMOS row is as tall as its widest device). The second finger's diffusion slows the recharge of A and B after a strike, so the pull-ups are shortened from 0.5 to 0.25 um, which also narrows the second gate slot. Each shorter pull-up step costs 3 to 4 mV of write trip (117.2, 113.5, 110.4 mV). The released cell holds 2.56 nA against the first landing's 0.288 nA, with shorter pull-ups and wider, shorter access devices; every PMOS length stays at 0.2 um or more, as the architecture's sizing study advises for the kit's PMOS bins. The write row has 9.7 mV to spare at sf_cold and is the row nearest its limit.

## Margin benches

## Margin benches

The read margin (rsnm) is the series-noise limit. A DC source sits in series with the gate of each of the eight core devices, polarised toward the other state, and their common magnitude is swept up from 0 in read bias (WL at 0 V, both bitlines at VSS). The figure is the last magnitude, to 1 mV, at which A stays above B and D above C (or the reverse for the stored zero). Each stored state has its own instance and magnitude, swept while the other's stays at 0 (see "Series-noise sweep" in doc/ci.md for why), first from 0 to VDD in 10 mV steps and then in 1 mV steps across the bracket where the state was lost. Because the sources have to reach the gates apart from their nodes, the bench rebuilds the cell from the netlist that it is given with each core gate on its own port (howl/benches/cell/gates.py). signoff therefore runs rsnm, butterfly and ncurve as commands (`python -m howl.benches.command`) on the extracted netlist it hands over, while hold, startup and wtrip are plain decks. signoff takes the command's figures as printed, so the rsnm code is checked by the project's own tests (tests/test_margins.py). In hold, on two netlists whose halves are sized alike, it equals the pair-tied butterfly within the 5% that the test allows, and on a 6T latch in read (tests/cases/latch_6t.spice) it equals that latch's butterfly square within 5%; a wrong sign on the four D-fed sources moves it by more than 5% on both netlists. Removing any one of the eight sources never lowers it, and `howl bench rsnm` equals `signoff sim ... rsnm --schematic` at tt, 1.4 V within 1 mV.

The pair-tied butterfly drives the gates fed by B and C from one source and reads A, and drives the gates fed by A and D from another and reads B. Each curve is swept up and down and must agree within 1 mV. Its smaller lobe is printed in hold (hsnm) and in read (rsnm_pairs) and gates nothing. It is not the read margin, because in a quiet read D stays at VDD, and the tied curve describes the cell only once D follows A.

The write trip (wtrip) holds WL at a trial level for 1 us with the write data on the bitlines, returns WL to VDD and waits 500 ns. A write counts only when all four nodes then hold the new state. The first trial is at 0 V (a cell that is not written there prints 0), the second at VDD (a write there voids the run), and 12 more bisect the level to 0.48 mV or better. The figure is the highest level that wrote, once per write direction.

The table comes from `signoff run signoff/q10p_sky130.toml` (rsnm and wtrip, the same run) and `signoff sim signoff/q10p_sky130.toml butterfly ncurve --corner tt,ss_cold,sf_cold,fs_hot,ff_hot --samples 0 --at vdd=1.4,1.95` (butterfly), on the extracted cell. Each figure is the lesser of the two states or write directions.

| corner | VDD (V) | rsnm (mV) | rsnm_pairs (mV) | hsnm (mV) | wtrip (mV) |
|---|---|---|---|---|---|
| tt, 27 C | 1.40 | 423 | 301 | 594 | 338.4 |
| tt, 27 C | 1.95 | 558 | 269 | 774 | 743.6 |
| ss, -45 C | 1.40 | 449 | 376 | 571 | 182.9 |
| ss, -45 C | 1.95 | 619 | 388 | 796 | 578.0 |
| sf, -45 C | 1.40 | 460 | 407 | 484 | 109.7 |
| sf, -45 C | 1.95 | 652 | 469 | 711 | 505.6 |
| fs, 125 C | 1.40 | 253 | 78 | 584 | 616.9 |
| fs, 125 C | 1.95 | 367 | 74 | 736 | 1027.8 |
| ff, 125 C | 1.40 | 344 | 154 | 578 | 552.3 |
| ff, 125 C | 1.95 | 459 | 101 | 718 | 967.4 |

The pair-tied figure in read falls to 74 to 101 mV at fs and ff, 125 C. It describes the cell once D follows A, which a quiet read does not do, and it gates nothing (design review, D1); the same weakness shows as the read-bias strikes below.

### N-curve

The N-curve bench forces node A in read bias and records the current that the source delivers, swept up from the stored zero and down from the stored one. A sweep that does not trip prints -1 for its four figures and says so in its log. With the released sizing, which sweep trips depends on the corner: at tt both do; at ss and sf, -45 C the rising sweep trips and the falling one does not, except at ss, -45 C, 1.95 V; at fs, 125 C and at ff, 125 C, 1.4 V only the falling sweep trips; at ff, 125 C, 1.95 V both do. At tt, at ss, -45 C, 1.95 V and at ff, 125 C, 1.95 V the falling trip comes only with A within 2 to 16 mV of VSS (WTV). The N-curve figures gate nothing.

| corner | VDD (V) | SVNM rise / fall (mV) | SINM rise / fall (uA) | WTV rise / fall (mV) | WTI rise / fall (uA) |
|---|---|---|---|---|---|
| tt, 27 C | 1.40 | 933 / 1006 | 13.9 / 16.3 | 88.8 / 16.0 | 10.5 / 1.0 |
| tt, 27 C | 1.95 | 1112 / 1196 | 32.4 / 50.6 | 99.3 / 16.0 | 27.0 / 1.5 |
| ss, -45 C | 1.40 | 971 / -1 | 18.6 / -1 | 154.9 / -1 | 8.4 / -1 |
| ss, -45 C | 1.95 | 1167 / 1108 | 35.5 / 41.3 | 149.3 / 1.9 | 32.2 / 22.2 |
| sf, -45 C | 1.40 | 814 / -1 | 30.5 / -1 | 328.6 / -1 | 6.2 / -1 |
| sf, -45 C | 1.95 | 1084 / -1 | 51.4 / -1 | 246.1 / -1 | 31.9 / -1 |
| fs, 125 C | 1.40 | -1 / 599 | -1 / 26.8 | -1 / 277.0 | -1 / 4.2 |
| fs, 125 C | 1.95 | -1 / 802 | -1 / 64.7 | -1 / 271.0 | -1 / 10.0 |
| ff, 125 C | 1.40 | -1 / 788 | -1 / 26.0 | -1 / 103.0 | -1 / 4.3 |
| ff, 125 C | 1.95 | 1065 / 971 | 49.0 / 64.4 | 19.1 / 2.0 | 6.6 / 7.4 |

These come from the same `signoff sim ... butterfly ncurve` run on the extracted cell. The rising trip on the schematic was compared once with two transients at tt, 1.8 V (tests/test_margins.py): with A held 20 mV short of it for 2 us the stored zero stays, and 20 mV past it B falls to VSS.

## Strike and critical-charge benches

A strike is the ngspice source `EXP(0 I0 td tr td tf)` with I0 = Q/(tf - tr), rise 10 ps, fall 100 ps and Q from the limits file (50 fC). A 1-to-0 strike draws the current out of a node that holds 1 and a 0-to-1 strike pushes it into a node that holds 0. Each of the 16 cases (four nodes, two edges, two biases) is its own cell instance in one transient, with bitlines at VSS:

- hold: WL at VDD, strike at 2 ns;
- read: WL falls to 0 V with its 50% point at 1 ns, the strike comes at 2 ns, and WL starts back to VDD at 4 ns.

The strike bench (howl/benches/cell/strike.sp.j2) prints `recovered` for each 1-to-0 strike in hold, which the binding row strike_1to0 judges: 1 when 2 ns after the strike every node is within 10% of VDD of its value just before the strike. `recovered_read` is the same test in read bias, against the read-bias values while WL is still active, and feeds the project's stretch row strike_read. `recovered_0to1` is printed for every node in hold and then in read and gates nothing. `settle_ns` is the time from the strike to the last moment any node was outside that band, for each hold strike; a cell still outside at the end of the 10 ns run prints 8 ns and says so in its log.

The qcrit bench (howl/benches/cell/qcrit.sp.j2) bisects the charge of its cases in the same transients, all 16 in `howl bench qcrit` and `howl strike`, and in the signoff deck (build/sky130/benches/qcrit.sp) only the four 0-to-1 cases in hold that qcrit_ratio reads. The configurations do not run that deck until the 6T peer is drawn, because qcrit_ratio divides by the peer's charge and reads "not measured" without it (doc/ci.md); the signoff figures below are from the runs before that cut. The search: 0 fC first (a case upset there prints 0), then 500 fC (a case not upset there prints 500 and says so), then ten halvings, so the printed figure, the least charge seen to upset the cell, lies within 0.49 fC above the critical charge. An upset is any of the four nodes not back within 10% of VDD of its stored value 5 ns after the strike; in read the test comes 5 ns after WL is back at VDD, against the values before the WL edge. Both benches compute their flags from the node vectors in the control block and hold no .meas, so no measure can miss.

### Results at 50 fC

From the same `signoff run signoff/q10p_sky130.toml` on the extracted cell (logs under build/signoff/q10p_sky130/spec/strike). Flags are for nodes A, B, C, D; settle_ns for the 1-to-0 hold strikes on A, B, C, D.

| corner | VDD (V) | recovered | recovered_read | settle_ns (hold, 1-to-0) |
|---|---|---|---|---|
| tt, 27 C | 1.40 | 1 1 1 1 | 1 1 0 0 | 1.03 1.01 0.84 0.84 |
| tt, 27 C | 1.95 | 1 1 1 1 | 1 1 0 0 | 0.65 0.64 0.52 0.52 |
| ss, -45 C | 1.40 | 1 1 1 1 | 1 1 0 0 | 1.37 1.32 1.15 1.15 |
| ss, -45 C | 1.95 | 1 1 1 1 | 1 1 0 0 | 0.72 0.70 0.57 0.58 |
| ss, 125 C | 1.40 | 1 1 1 1 | 1 1 0 0 | 0.98 0.96 0.78 0.78 |
| ss, 125 C | 1.95 | 1 1 1 1 | 1 1 0 0 | 0.67 0.67 0.54 0.54 |
| ff, -45 C | 1.40 | 1 1 1 1 | 1 1 0 0 | 1.12 1.09 0.94 0.94 |
| ff, -45 C | 1.95 | 1 1 1 1 | 1 1 0 0 | 0.64 0.63 0.52 0.52 |
| ff, 125 C | 1.40 | 1 1 1 1 | 1 1 0 0 | 0.79 0.78 0.66 0.66 |
| ff, 125 C | 1.95 | 1 1 1 1 | 1 1 0 0 | 0.57 0.57 0.47 0.47 |
| sf, -45 C | 1.40 | 1 1 1 1 | 1 1 1 1 | 1.78 1.72 1.37 1.37 |
| sf, -45 C | 1.95 | 1 1 1 1 | 1 1 1 1 | 0.79 0.78 0.60 0.60 |
| sf, 125 C | 1.40 | 1 1 1 1 | 1 1 0 0 | 1.04 1.01 0.79 0.79 |
| sf, 125 C | 1.95 | 1 1 1 1 | 1 1 0 0 | 0.69 0.68 0.53 0.53 |
| fs, -45 C | 1.40 | 1 1 1 1 | 1 1 0 0 | 0.96 0.93 0.85 0.85 |
| fs, -45 C | 1.95 | 1 1 1 1 | 1 1 0 0 | 0.59 0.58 0.50 0.50 |
| fs, 125 C | 1.40 | 1 1 1 1 | 1 1 0 0 | 0.77 0.75 0.68 0.68 |
| fs, 125 C | 1.95 | 1 1 1 1 | 1 1 0 0 | 0.56 0.56 0.48 0.48 |

strike_1to0 is met at every corner and both supply ends. The first landing missed it at ss and sf, -45 C, 1.4 V (settle 2.01 to 2.57 ns, sizing attempt 0). The schematic of that sizing recovered there in 1.22 to 1.50 ns (`howl bench strike --corner ss --temp -45 --vdd 1.4`), because its devices carried W and L only, with no drain and source areas, so its nodes lacked the junction capacitance and the wiring of the extracted cell.

The schematic now carries AD, AS, PD and PS for every device. howl/prims/junctions.py measures them on the same drawn layout that Magic is given, in um2 and um as the kit's models take them under its scale of 1u. The perimeter includes the gate edge, and a diffusion region shared by several terminals is split evenly between them (the VSS and VDD columns between two devices, and the BL row between the two access fingers), as Magic's extraction splits it. tests/test_junctions.py checks every area and perimeter against `signoff extract` within 1%, and a garbled or missing device in the drawing fails the netlist. The wiring is still missing. In the netlist of `signoff extract signoff/q10p_sky130.toml howl_q10p` it is 1.24 fF of the 3.44 fF on D, with zero-bias junctions and gate oxide at the tt model values as in the hand figure below, and C is within 0.01 fF of D.

At fs, 125 C, 1.4 V, where the extracted cell has its least 1-to-0 figure, the areas alone stop the flip that a 50 fC strike on C or D caused on the schematic. They double the hold 1-to-0 critical charge, which nonetheless stays at less than half the extracted figure. Figures are for nodes A, B, C, D, in fC for the critical charges.

| netlist | recovered | settle_ns, hold 1-to-0 | hold, 1-to-0 | hold, 0-to-1 | read, 1-to-0 | read, 0-to-1 |
|---|---|---|---|---|---|---|
| schematic, W and L only (commit 18080cd) | 1 1 0 0 | 0.57 0.57 8 8 | 500 500 41.0 41.0 | 10.7 10.7 500 500 | 500 500 6.8 6.8 | 23.4 23.4 127.9 127.9 |
| schematic with drawn areas | 1 1 1 1 | 0.64 0.64 0.61 0.61 | 500 500 85.9 85.9 | 12.2 12.2 500 500 | 500 500 7.3 7.3 | 26.9 26.9 4.4 4.4 |
| extracted, `signoff run` | 1 1 1 1 | 0.77 0.75 0.68 0.68 | 500 500 195.8 190.4 | 15.6 15.6 500 500 | 500 500 9.8 9.8 | 37.1 37.1 5.9 5.9 |

The schematic rows are `howl bench strike` and `howl bench qcrit` with `--corner fs --temp 125 --vdd 1.4`, and `howl strike q10p --node D --edge 1to0 --corner fs --temp 125 --vdd 1.4` gives the same 41.0 and 85.9 fC. With `--extracted` the last command gives 190.4 fC and a settle of 0.68 ns. The extracted row is from the signoff run of the tables above. Every figure is nearer the extracted one than before. The read 0-to-1 figure of C and D falls from 127.9 to 4.4 fC, which is near the extracted 5.9 fC. Strike and critical-charge rows, and the sizing, are still judged on the extracted cell only, because the schematic has no wiring.

A 0-to-1 strike on A or B flips the cell in hold at every point (recovered_0to1 is 0 there; C and D recover). A rising A turns on MN2 and MN3, which pull C and B down, and C then turns on MP1, which pulls A up. This edge is compared only; the specification binds the 1-to-0 edge in hold.

In read, strike_read misses on C and D at 16 of 18 points; only sf, -45 C recovers at both supply ends. This is the cell's known weakness (design review, D4): the access devices hold the 1 node below VDD (A at 0.88 to 1.33 V over the 18 points), so the state rests on D or C alone. The released sizing trades read-strike charge for write margin: the first landing recovered in read at 11 of 18 points.

### Critical charge

From the same `signoff run signoff/q10p_sky130.toml` (logs under build/signoff/q10p_sky130/spec/qcrit), in fC for nodes A, B, C, D. 500 means not upset by 500 fC, the top of the search.

| corner | VDD (V) | hold, 1-to-0 | hold, 0-to-1 | read, 1-to-0 | read, 0-to-1 |
|---|---|---|---|---|---|
| tt, 27 C | 1.40 | 500 500 500 500 | 17.6 17.6 500 500 | 500 500 9.3 9.3 | 13.2 13.2 500 500 |
| tt, 27 C | 1.95 | 500 500 500 500 | 28.8 28.3 500 500 | 500 500 17.1 17.1 | 21.5 21.5 500 500 |
| ss, -45 C | 1.40 | 500 500 500 500 | 18.1 18.1 500 500 | 500 500 14.6 14.6 | 12.7 12.2 500 500 |
| ss, -45 C | 1.95 | 500 500 500 500 | 30.8 30.8 500 500 | 500 500 18.1 18.1 | 19.5 19.5 500 500 |
| fs, 125 C | 1.40 | 500 500 195.8 190.4 | 15.6 15.6 500 500 | 500 500 9.8 9.8 | 37.1 37.1 5.9 5.9 |
| fs, 125 C | 1.95 | 500 500 500 500 | 24.4 24.4 500 500 | 500 500 16.6 16.6 | 46.9 46.9 500 500 |
| ff, 125 C | 1.40 | 500 500 500 500 | 17.1 16.6 500 500 | 500 500 10.3 10.3 | 19.0 19.0 500 500 |
| ff, 125 C | 1.95 | 500 500 500 500 | 26.4 25.9 500 500 | 500 500 17.6 18.1 | 27.8 27.3 500 500 |

Over all 18 points the least figures are 190.4 fC for a 1-to-0 strike in hold (D at fs, 125 C, 1.4 V), 15.1 fC for 0-to-1 in hold (ss, 125 C, 1.4 V), 8.8 fC for 1-to-0 in read (fs, -45 C, 1.4 V) and 5.9 fC for 0-to-1 in read (C and D at fs, 125 C, 1.4 V). The architecture's sizing study expected read figures of 4.7 to 9 fC for writable sizings. qcrit_ratio, the least 0-to-1 figure as a multiple of the 6T peer's, waits for the 6T peer.

### Checks of the strike code

tests/test_strike.py runs both decks on a behavioural stand-in whose node capacitances set known upset charges (C times VDD/2): the bisection lands within 0.5% below and one step above each node's charge, per node and in both orders of two unequal nodes; a node 0.8% past the top prints 500 and says so, one 0.7% under it is upset; a node under the first step is found at 0.49 fC; a cell that falls over with no charge prints 0 and says so; a missing node voids the run; garbled trial lines, a search off the bisection and a printed figure that differs from its own trials fail. On the stand-in the settle time equals its hand figure (1 ns of floating plus 50 ps times ln(0.5/0.18)) within 10 ps. On the cell at tt, 27 C, 1.8 V (schematic netlist), the source current integrated from the waveform carries 50 fC within 1% for a 1-to-0 strike on D and a 0-to-1 strike on C, and the struck node moves down and up in turn.

Hand figure: the 0-to-1 critical charge of A in hold on the extracted released cell at tt, 27 C, 1.8 V is 25.4 fC (`pytest tests/test_strike.py -k hand -s`). C_A from the extracted netlist is 6.24 fF (wiring, gate oxide of MN2 and MN3, and zero-bias junctions from the extracted areas and perimeters with the kit's tt model values); MN1, which holds A at 0, carries 91.3 uA at VGS = VDS = 1.8 V. C_A times VDD/2 plus I_on times 100 ps is 14.7 fC, so the bench is 1.72 times the hand figure, inside the factor of two that the check allows. The hand figure counts the restoring current only over one fall constant, while the node stays raised for longer, so it reads low. (On the first landing's cell the same check gave 24.4 fC against 14.1 fC.)

## Open items

- The tap cell fails signoff's analog lvs because its schematic holds no device. It is on the pending list as a tool row, and tests/test_tap.py checks from Magic's extraction that the tap ties VPB to VDD and VNB to VSS.
- The pulldowns_halved fault is not caught by rsnm (expected, design review D5) and stands in signoff/pending with its figure.
- strike_read, a stretch row, misses on C and D at 16 of 18 points; it gates nothing and is the cell's known weakness.
- qcrit_ratio needs the 6T peer. The peers are not built yet and are listed in signoff/pending.

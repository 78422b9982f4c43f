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

| row | figure | limit | worst corner |
|---|---|---|---|
| area | 17.425 um2 (4.25 by 4.10 um) | at most 18 um2 | |
| hold_leakage | 0.288 nA in both states | at most 5 nA | ff, 125 C, 1.95 V |
| rsnm | 380 mV | at least 120 mV | fs, 125 C, 1.4 V |
| rsnm_mc | 453 mV (40 samples, sigma 8 mV) | at least 120 mV | tt, 1.4 V |
| wtrip | 0 mV, not met | at least 100 mV | sf, -45 C, 1.4 V |
| wtrip_mc | 112.5 mV (40 samples, sigma 10.8 mV) | at least 100 mV | tt, 1.4 V |

drc (Magic's full rules and the KLayout deck, with the cell between two tap cells), lvs of howl_q10p, pex and lef pass in the same run. The extracted cell carries 8.28 fF of wiring capacitance.

The hold figure on the schematic netlist is 0.212 nA in both states at the same corner (`howl bench hold --kit sky130 --corner ff --temp 125 --vdd 1.95`). The extracted figure is higher because the extracted devices carry their drain and source junction areas, which leak at 125 C. On the schematic, the hold figure agrees with the sum of the leakage of the devices that are off, taken from a separate operating point, within 0.1% (howl/benches/holdcheck.py). That cross-check was not run on the extracted netlist, whose device names differ.

## Margin benches

The read margin (rsnm) is the series-noise limit. A DC source sits in series with the gate of each of the eight core devices, polarised toward the other state, and the common magnitude is swept from 0 in 1 mV steps in read bias (WL at 0 V, both bitlines at VSS). The figure is the last magnitude at which A stays above B and D above C (or the reverse for the stored zero). Because the sources have to reach the gates apart from their nodes, the bench rebuilds the cell from the netlist that it is given with each core gate on its own port (howl/benches/gates.py). signoff therefore runs rsnm, butterfly and ncurve as commands (`python -m howl.benches.command`) on the extracted netlist it hands over, while hold, startup and wtrip are plain decks. signoff takes the command's figures as printed, so the rsnm code is checked by our own tests (tests/test_margins.py). In hold, on like-sized netlists, it equals the pair-tied butterfly within 0.2%, and on a 6T latch in read (tests/cases/latch_6t.spice) it equals that latch's butterfly square within 0.2%. Removing any one of the eight sources never lowers it, and `howl bench rsnm` equals `signoff sim ... rsnm --schematic` at tt, 1.4 V within 1 mV.

The pair-tied butterfly drives the gates fed by B and C from one source and reads A, and drives the gates fed by A and D from another and reads B. Each curve is swept up and down and must agree within 1 mV. Its smaller lobe is printed in hold (hsnm) and in read (rsnm_pairs) and gates nothing. It is not the read margin, because in a quiet read D stays at VDD, and the tied curve describes the cell only once D follows A.

The write trip (wtrip) holds WL at a trial level for 1 us with the write data on the bitlines, returns WL to VDD and waits 500 ns. A write counts only when all four nodes then hold the new state. The first trial is at 0 V (a cell that is not written there prints 0), the second at VDD (a write there voids the run), and 12 more bisect the level to 0.48 mV or better. The figure is the highest level that wrote, once per write direction.

The table comes from `signoff sim signoff/q10p_sky130.toml BENCH --corner C --samples 0 --at vdd=1.4,1.95` for rsnm, butterfly and wtrip on the extracted cell. Each figure is the lesser of the two states or write directions. Every pair-tied figure is above 120 mV at these corners.

| corner | VDD (V) | rsnm (mV) | rsnm_pairs (mV) | hsnm (mV) | wtrip (mV) |
|---|---|---|---|---|---|
| tt, 27 C | 1.40 | 482 | 360 | 555 | 142.9 |
| tt, 27 C | 1.95 | 627 | 394 | 753 | 432.3 |
| ss, -45 C | 1.40 | 498 | 397 | 541 | 24.6 |
| ss, -45 C | 1.95 | 678 | 472 | 766 | 293.7 |
| sf, -45 C | 1.40 | 447 | 427 | 465 | 0 |
| sf, -45 C | 1.95 | 639 | 539 | 690 | 197.6 |
| fs, 125 C | 1.40 | 380 | 201 | 610 | 398.2 |
| fs, 125 C | 1.95 | 512 | 207 | 760 | 715.5 |
| ff, 125 C | 1.40 | 437 | 266 | 567 | 310.7 |
| ff, 125 C | 1.95 | 549 | 278 | 718 | 625.6 |

The write row misses at the three cold corners at 1.4 V (ff_cold gives 37.6 mV in the signoff run), as the design review expected for this sizing (C3). The sizing closure sizes the access devices for it.

### N-curve

The N-curve bench forces node A in read bias and records the current that the source delivers. Forced up from the stored zero, A pulls B and C down through MN3 and MN2, and the cell flips once A passes about 0.77 to 1.1 V. The flip shows as one jump in the curve, which stands for the middle crossing. Forced down from the stored one, C stays low, MP4 keeps D high and MP1 keeps sourcing current into A, so the curve crosses zero once and the cell does not trip from A. The bench then prints -1 for that direction and says so in its log. At sf, -45 C, 1.95 V the cell does trip from that side, but only once A is within a few tens of millivolts of VSS (40 mV in `howl bench ncurve --extracted --corner sf --temp -45 --vdd 1.95`, 2 mV in the signoff run). At ss and sf, -45 C, 1.4 V the falling sweep hops between two DC solutions of the loop through B, C and D, so that curve is not defined and also prints -1. The N-curve figures gate nothing.

| corner | VDD (V) | SVNM (mV) | SINM (uA) | WTV (mV) | WTI (uA) |
|---|---|---|---|---|---|
| tt, 27 C | 1.40 | 868 | 17.8 | 218 | 7.2 |
| tt, 27 C | 1.95 | 1113 | 36.7 | 220 | 21.8 |
| ss, -45 C | 1.40 | 883 | 21.8 | 285 | 4.4 |
| sf, -45 C | 1.40 | 769 | 35.0 | 420 | 3.6 |
| fs, 125 C | 1.40 | 884 | 10.1 | 78 | 6.1 |
| ff, 125 C | 1.40 | 835 | 13.8 | 147 | 9.4 |

These are the rising sweeps from `signoff sim signoff/q10p_sky130.toml ncurve --corner C --samples 0 --at vdd=1.4,1.95` on the extracted cell, at 1.4 V and at tt at both supply ends. The rising trip on the schematic was compared once with two transients at tt, 1.8 V (tests/test_margins.py). With A held 20 mV short of it for 2 us the stored zero stays (B at about 1.1 V), and 20 mV past it B falls to VSS.

## Open items

- The tap cell fails signoff's analog lvs because its schematic holds no device. It is on the pending list as a tool row, and tests/test_tap.py checks from Magic's extraction that the tap ties VPB to VDD and VNB to VSS.
- wtrip misses at the cold corners at 1.4 V and stands in signoff/pending with its figures.
- The strike rows, the peers and the faults are not built yet and stand in signoff/pending.

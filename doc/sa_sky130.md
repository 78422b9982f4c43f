# Latch sense amplifier on SKY130

howl_sa_latch is a StrongARM latch with a PMOS input pair. The q10p bitlines are precharged to VSS and the read raises one of them, so the inputs sit at or just above VSS, where an NMOS pair would be off. `howl cell sa_latch --kit sky130` writes its schematic, layout, LEF, symbol and sizing table into build/sky130, and `signoff run signoff/sa_sky130.toml` ends in SIGNOFF PASS.

## Circuit

While CLK is low, the reset devices hold P, Q, X and Y at VSS and the clocked tail is off. When CLK rises, an internal inverter turns the tail on and the resets off. The input pair charges P and Q, the cross-coupled PMOS pass that charge on to X and Y, and the cross-coupled NMOS and PMOS regenerate once X or Y passes the NMOS threshold. The side with the lower input voltage wins. Two inverters follow each of X and Y, so both outputs are low in reset and one rises in evaluation.

| device | type | drain | gate | source | role |
|---|---|---|---|---|---|
| MPT | PMOS | T | CLKB | VDD | clocked tail |
| MPI1, MPI2 | PMOS | P, Q | INP, INN | T | input pair |
| MPC1, MPC2 | PMOS | X, Y | Y, X | P, Q | cross-coupled PMOS |
| MNC1, MNC2 | NMOS | X, Y | Y, X | VSS | cross-coupled NMOS |
| MNR1 to MNR4 | NMOS | P, X, Y, Q | CLKB | VSS | reset |
| MPB1, MNB1 and MPB2, MNB2 | inverters | XB, YB | X, Y | | first buffer stage |
| MPB3, MNB3 and MPB4, MNB4 | inverters | OUTN, OUTP | XB, YB | | output stage |
| MPK, MNK | inverter | CLKB | CLK | | clock inverter |

| port | direction | layer and place | meaning |
|---|---|---|---|
| INP, INN | input | met3, top edge | differential input (BL and BLB of a column) |
| CLK | input | met3, bottom edge | high to evaluate, low to reset |
| OUTP | output | met3, bottom edge | rises when INP is above INN |
| OUTN | output | met3, bottom edge | rises when INN is above INP |
| VDD, VSS | supply | met1 rings | supplies; the n-well and the substrate are tied inside the block |

## Sizing

Sizing is code (howl/cells/sa.py, howl/sizes/sa_latch.toml). The input pair is given in full. The tail, the cross-coupled pairs and the resets are W/L ratios over one input device, each at its own length and finger count, and the code turns them into finger widths on the grid and refuses a width under the kit minimum. It writes the table below (build/sky130/howl_sa_latch_sizing.md, committed as a view).

| role | fingers | W of each (um) | L (um) | W/L over one input device |
|---|---|---|---|---|
| input | 8 | 1.40 | 0.35 | 1.000 |
| tail | 4 | 2.40 | 0.15 | 2.000 |
| cross_p | 4 | 1.68 | 0.15 | 1.400 |
| cross_n | 4 | 0.42 | 0.15 | 0.350 |
| reset | 2 | 0.42 | 0.15 | 0.175 |

The inverters are given absolutely (first stage 0.42 and 0.84 um, output stage two fingers of 0.84 and 1.26 um, clock inverter two fingers of 0.84 and 1.68 um, all at 0.15 um).

The input pair has 3.92 um2 a device. A_VT of sky130_fd_pr__pfet_01v8 is 5.856 mV um in the kit's models (5.856e-3 over sqrt(l w mult)), so the pair's threshold difference has a sigma of 4.18 mV, 12.55 mV at 3 sigma. That is the Pelgrom figure that `make pelgrom` compares with each supply end of the sa_offset row.

### How the sizing was found

Every figure here comes from the offset bench run by `howl sa latch` or by its Python functions on the netlist named, at 27 C unless stated.

- The first sizing (input 4 fingers of 2.0/0.5, cross-coupled PMOS at 2.8 times an input device) resolved a 50 mV input in 0.37 ns at tt, 1.8 V and 1.05 ns at ss, -45 C, 1.4 V on the schematic. On its first extracted layout, which ran every net out to side channels (30 fF of wiring on X), it did not resolve at all at ss, -45 C, 1.4 V within 2 ns, and its offset without mismatch was +13 mV at tt, 1.95 V.
- At ss, -45 C, 1.4 V the crossing point of X and Y leaves both cross-coupled devices below threshold, so regeneration is slow. On the schematic a stronger cross-coupled PMOS (1.4 to 5.6 times an input device) and a weaker cross-coupled NMOS changed this little.
- On the second layout (the one described below) we swept the sizing on the extracted netlist with a 6 ns evaluation phase. The 50 mV resolve time at ss, -45 C, 1.4 V was 2.74 ns for the first sizing, 2.62 ns with the cross-coupled PMOS halved, 2.24 ns with that and a tail of twice the W/L, 1.78 ns with the input pair at 2.8/0.35 (taller rows, 501 um2), and 1.90 ns with the released sizing (eight fingers of 1.4/0.35, 377 um2). Longer cross-coupled devices (0.3 um) slowed it to 4.8 ns.
- We then measured how a threshold shift of 10 mV in series with one device's gate moves the offset, on the schematic at tt without mismatch (build/work/sens.py, the same bench). With the released sizing the offset moves by 10.0 mV for the input device, 8.6 mV for the cross-coupled PMOS, 1.9 mV for the cross-coupled NMOS and 0.4 mV or less for any reset or inverter at 1.95 V. At 1.4 V the cross-coupled PMOS counts 4.4 mV and the NMOS 0.3 mV. The cross-coupled PMOS sit in series with the input pair, and once P and Q have risen near T they set the currents into X and Y, so at the upper supply their mismatch reaches the input almost unscaled. With the cross-coupled PMOS at 0.7 times an input device (0.84 um fingers) the 40-sample sigma at 1.95 V was 10.9 mV; at 1.4 times it was 6.1 mV, with the same resolve time. That is the released sizing.

Hand figure with every pair, from these sensitivities and each pair's Pelgrom sigma (input 4.18 mV, cross-coupled PMOS 8.25 mV, cross-coupled NMOS 9.45 mV with A_VT 3.356 mV um, P and Q resets 13.4 mV): 3 sigma is 25.4 mV at 1.95 V and 16.6 mV at 1.4 V. signoff's 40 samples give 23.5 and 16.3 mV.

## Layout

Every row is a `howl.prims.Row` of fingers, and the schematic is written from the same rows, one instance a finger, dummies included. The PMOS rows sit in one n-well inside an n-tap guard ring (`howl.prims.guard_ring`), and the NMOS rows inside a substrate ring. Metal 1 covers every side of both rings, contacted all along, and is the VDD and VSS of the block.

| row, top to bottom | pattern |
|---|---|
| tail | MPT, four fingers |
| input_a, input_b | `cross_quad`: the input pair as MPI1 beside MPI2 over MPI2 beside MPI1, two fingers of each device in each row, so that both devices have their centroid at the middle of the two rows |
| cross_p | `pair` AABB |
| buffer_p | output, first and clock inverters, the right half mirrored |
| reset | P, X, Y and Q resets |
| cross_n | `pair` AABB on a shared VSS |
| buffer_n | as buffer_p |

Every row mirrors itself with the two halves of the latch exchanged (P with Q, X with Y and so on), so that X and Y see the same wiring. Each gate is contacted below its row, alternately at two heights so that neighbours at the least pitch keep their poly spacing, and runs on metal 1 to a metal-2 track under the row. Each source and drain column runs on metal 1 to a metal-2 track over the diffusion. A net of one half and its partner share one track level, the left part for one and the right part for the other. The tracks run to vertical metal-3 trunks, which take slots mirrored about the block's axis. A net that lands on both halves (X and Y in the cross-coupled rows, P, Q, INP and INN in the cross quad) has a trunk on each side, joined by a metal-2 bridge. The bridges of one band are ordered so that partners have like neighbours, with a VDD track at each end.

Every row has a dummy finger at each end, with its gate on the row's supply. In the input and cross-coupled PMOS rows the dummies stand on their own diffusion with both sides on VDD. Where a dummy shared the end column of the cross-coupled PMOS, Magic's extraction gave that column's area to the dummy on the P side and not on the Q side, 0.21 um2 more junction on P. That alone made the offset without mismatch -5.5 mV at tt, 1.95 V (extracted, with no wiring capacitors), and -0.02 mV once the one device parameter was made equal.

| figure | value |
|---|---|
| size | 9.31 by 40.43 um |
| area | 376.4 um2 (signoff's figure 377.6 um2) |
| devices | 76, of which 16 are dummies |
| wiring of X and Y | 20.01 and 20.04 fF (extracted, to every other net) |
| wiring of P and Q | 14.03 and 14.05 fF |

## Offset bench

howl/benches/offset.sp.j2 drives INP at vcm + vdiff/2 and INN at vcm - vdiff/2, with a 5 fF load on each output. One trial is one transient: CLK low for 1 ns, a 50 ps edge, and a 3 ns evaluation phase, at whose end the decision is read (1 when V(Y) is above V(X)). Each trial starts from a decided latch, X and Y held at the previous decision through 1 ohm during the operating point and let go within 1 ps.

- The low side starts every trial from decision 0, the high side from decision 1. The low side first checks that -200 mV decides 0 and +200 mV decides 1 with both outputs fully resolved, then bisects 12 times (to 0.098 mV). The high side bisects 6 times within 3.1 mV of the low side's flip point, after checking that the ends of that bracket decide 0 and 1, and otherwise searches the whole range.
- The offset of a common mode is the midpoint of the two sides' flip points, and the hysteresis their difference. One more trial, 50 mV above the offset from decision 0, gives the resolve time, from the 50% point of the CLK edge to OUTP crossing VDD/2.
- A latch that does not flip in the range, does not resolve fully at a range end or does not cross VDD/2 in the resolve trial prints 1000 mV, which fails both rows.
- The common modes are the bitlines' precharge level (0 V) and 50 mV above it. signoff's 3 sigma statistic takes one value a sample, so the row's figure offset_mv is the offset of the larger magnitude of the two, and both are printed as offset_cm_mv.
- A run takes 46 transients and about 5 s of CPU, of which the model load is most.

The deck uses `alter` on its sources and never `reset`. With ngspice 45, `alterparam` and `reset` drew a new mismatch sample (seed 4 flipped a trial's decision across a reset), so a search across resets would not keep its sample.

## Results

From `signoff run signoff/sa_sky130.toml` on the layout above (SIGNOFF PASS; drc, lvs, pex, lef, rebuilt and the fault pass).

| row | figure | limit |
|---|---|---|
| sa_offset, tt, 1.4 V, 40 samples | -16.21 to +16.29 mV (3 sigma 16.25 mV) | -50 to +50 mV |
| sa_offset, tt, 1.95 V, 40 samples | -23.08 to +23.97 mV (3 sigma 23.53 mV) | -50 to +50 mV |
| sa_offset_corners, 18 points | +0.024 to +0.366 mV (ff_hot, 1.95 V) | -50 to +50 mV |

| corner | offset at 1.4 V (mV) | resolve at 1.4 V (ns) | offset at 1.95 V (mV) | resolve at 1.95 V (ns) |
|---|---|---|---|---|
| tt | 0.073 | 1.133 | 0.317 | 0.549 |
| ss_cold | 0.024 | 1.822 | 0.269 | 0.655 |
| ss_hot | 0.122 | 1.231 | 0.269 | 0.658 |
| ff_cold | 0.073 | 1.053 | 0.269 | 0.464 |
| ff_hot | 0.122 | 0.785 | 0.366 | 0.465 |
| sf_cold | 0.073 | 1.649 | 0.317 | 0.561 |
| sf_hot | 0.122 | 0.970 | 0.366 | 0.541 |
| fs_cold | 0.024 | 1.262 | 0.269 | 0.545 |
| fs_hot | 0.073 | 0.999 | 0.269 | 0.557 |

The table gives the common mode at 0 V. At 50 mV above it the offsets are within 0.1 mV of these and the resolve times up to 0.13 ns longer (1.911 ns at ss, -45 C, 1.4 V, the slowest point). The hysteresis is one search step (about 0.05 mV) everywhere except at the cold corners at 1.4 V (-0.44 mV at ss_cold, -0.34 mV at sf_cold), where a trial near the flip point has not fully regenerated at the end of the phase and the decision is read from the sign of Y - X.

The input_pair_unmatched fault (MPI2 20% wider in the description, so in layout and schematic) moves the row to -68.87 to -1.71 mV and is caught.

## Cross-checks

- tests/test_offset.py puts a 20 mV source in series with the gates of MPI1 on the schematic at tt, 1.8 V, and the offset moves by -20 mV within 10%.
- `make pelgrom` compares each supply end's 3 sigma with the input pair's Pelgrom figure of 12.55 mV: 1.29 times at 1.4 V and 1.87 times at 1.95 V, within the factor of two. The upper end is near that bound because of the cross-coupled PMOS (see the hand figure with every pair above).
- `howl sa latch --extracted --mc 40` draws its samples with seeds 1 to 40 and the same model lines as signoff. signoff runs ngspice in its hsa compatibility mode (its logs say so), and that draws other samples for the same seed, so the two are compared as spreads, not sample by sample. On the released layout howl's samples give a sigma of 5.35 mV at 1.4 V and 7.19 mV at 1.95 V for the row's figure (mean +0.91 and +1.23 mV), against signoff's 5.42 and 7.84 mV, within 1% and 8%.

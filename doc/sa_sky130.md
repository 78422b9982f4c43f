# Latch sense amplifier on SKY130

howl_sa_latch is a StrongARM latch with a PMOS input pair. The q10p bitlines are precharged to VSS and the read raises one of them, so the inputs sit at or just above VSS, where an NMOS pair would be off. `howl cell sa_latch --kit sky130` writes its schematic, layout, LEF, symbol and sizing table into build/sky130, and `signoff run signoff/sa_sky130.toml` ends in SIGNOFF OPEN: every check and row passes, and the unmatched-pair fault is not caught (see Results).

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
| input | 8 | 1.40 | 0.25 | 1.000 |
| tail | 4 | 3.36 | 0.15 | 2.000 |
| cross_p | 4 | 2.35 | 0.15 | 1.399 |
| cross_n | 4 | 0.59 | 0.15 | 0.351 |
| reset | 2 | 0.59 | 0.15 | 0.176 |

The inverters are given absolutely (first stage 0.42 and 0.84 um, output stage two fingers of 0.84 and 1.26 um, clock inverter two fingers of 0.84 and 1.68 um, all at 0.15 um).

The input pair has 2.8 um2 a device. A_VT of sky130_fd_pr__pfet_01v8 is 5.856 mV um in the kit's models (5.856e-3 over sqrt(l w mult)), so the pair's threshold difference has a sigma of 4.95 mV, 14.85 mV at 3 sigma. That is the input pair's Pelgrom figure that `make pelgrom` compares with each supply end of the sa_offset row.

### How the sizing was found

Every figure here comes from the offset bench run by `howl sa latch` or by its Python functions on the netlist named, at 27 C unless stated.

- The first sizing (input 4 fingers of 2.0/0.5, cross-coupled PMOS at 2.8 times an input device) resolved a 50 mV input in 0.37 ns at tt, 1.8 V and 1.05 ns at ss, -45 C, 1.4 V on the schematic. On its first extracted layout, which ran every net out to side channels (30 fF of wiring on X), it did not resolve at all at ss, -45 C, 1.4 V within 2 ns, and its offset without mismatch was +13 mV at tt, 1.95 V.
- At ss, -45 C, 1.4 V the crossing point of X and Y leaves both cross-coupled devices below threshold, so regeneration is slow. On the schematic a stronger cross-coupled PMOS (1.4 to 5.6 times an input device) and a weaker cross-coupled NMOS changed this little.
- On the mirrored layout we swept the sizing on the extracted netlist with ideal input sources and a 6 ns evaluation phase. The 50 mV resolve time at ss, -45 C, 1.4 V was 2.74 ns for the first sizing, 2.62 ns with the cross-coupled PMOS halved, 2.24 ns with that and a tail of twice the W/L, 1.78 ns with the input pair at 2.8/0.35 (taller rows, 501 um2) and 1.90 ns with eight fingers of 1.4/0.35. Longer cross-coupled devices (0.3 um) slowed it to 4.8 ns.
- We measured how a threshold shift of 10 mV in series with one device's gate moves the offset, on the schematic at tt without mismatch (the same bench). With eight fingers of 1.4/0.35 the offset moved by 10.0 mV for the input device, 8.6 mV for the cross-coupled PMOS, 1.9 mV for the cross-coupled NMOS and 0.4 mV or less for any reset or inverter at 1.95 V, and 4.4 mV and 0.3 mV for the cross-coupled pairs at 1.4 V. The cross-coupled PMOS sit in series with the input pair, and once P and Q have risen near T they set the currents into X and Y. With the cross-coupled PMOS at 0.7 times an input device the 40-sample sigma at 1.95 V was 10.9 mV, and at 1.4 times 6.1 mV with the same resolve time.
- With the inputs made floating bitlines (see the bench), the 0.35 um input pair lost time to kickback: its gates take about 30 fF a side against 24.3 fF of bitline, and the tail node's rise at the clock edge pulls the floating inputs up. At sf, -45 C, 1.4 V it resolved in 2.47 ns at 0 V of common mode and 3.12 ns at 50 mV, past the 3 ns phase. At 0.25 um (released) it resolves in 1.78 and 2.03 ns, and the 40-sample sigma on the extracted netlist stayed at 7.7 mV at 1.95 V and 5.9 mV at 1.4 V.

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

Every row mirrors itself with the two halves of the latch exchanged (P with Q, X with Y and so on), so that X and Y see the same wiring. Each gate is contacted below its row, at two heights that alternate from both ends of the row so that a gate and its mirror share one, and runs on metal 1 to a metal-2 track under the row. The two gates at the middle of an even row share a height, so the column between them is widened for their poly pads. Each source and drain column runs on metal 1 to a metal-2 track over the diffusion. A net of one half and its partner share one track level, the left part for one and the right part for the other. The tracks run to vertical metal-3 trunks, which take slots mirrored about the block's axis, and each trunk runs as far as its mirror. A net that lands on both halves (X and Y in the cross-coupled rows, P, Q, INP and INN in the cross quad) has a trunk on each side, joined by a metal-2 bridge. The bridges of one band are ordered so that partners have like neighbours, with a VDD track at each end.

Every row has a dummy finger at each end, with its gate on the row's supply. In the input and cross-coupled PMOS rows the dummies stand on their own diffusion with both sides on VDD. Where a dummy shared the end column of the cross-coupled PMOS, Magic's extraction gave that column's area to the dummy on the P side and not on the Q side, 0.21 um2 more junction on P. That alone made the offset without mismatch -5.5 mV at tt, 1.95 V (extracted, with no wiring capacitors), and -0.02 mV once the one device parameter was made equal.

| figure | value |
|---|---|
| size | 9.57 by 42.06 um |
| area | 402.5 um2 (signoff's figure 403.7 um2) |
| devices | 76, of which 16 are dummies |
| wiring of X and Y | 20.74 and 20.75 fF (extracted, to every other net) |
| wiring of P and Q | 15.15 and 15.14 fF |

`make symmetry` checks after signoff that every extracted coupling of one half equals its mirror's within 0.05 fF or 5%. It does on the released layout. Before the contact heights and trunk lengths were mirrored, INP coupled 1.16 fF to CLKB against 0.99 fF for INN.

## Offset bench

howl/benches/offset.sp.j2 drives each input from a bitline of 24.3 fF (the extracted bitline of the 16x16 array), held at its level through 1 ohm until 50 ps before the CLK edge and floating after it, so that the latch's kickback lands on it. INP is set to vcm + vdiff/2 and INN to vcm - vdiff/2, and each output carries 5 fF. One trial is one transient: CLK low for 1 ns, a 50 ps edge, and a 3 ns evaluation phase, at whose end the decision is read (1 when V(Y) is above V(X)). Each trial starts from a decided latch, X and Y held at the previous decision through 1 ohm during the operating point and let go within 1 ps.

- The low side starts every trial from decision 0, the high side from decision 1. The low side first checks that -200 mV decides 0 and +200 mV decides 1 with both outputs fully resolved, then bisects 12 times (to 0.098 mV). The high side bisects 6 times within 3.1 mV of the low side's flip point, after checking that the ends of that bracket decide 0 and 1, and otherwise searches the whole range.
- For each common mode the deck prints offset_cm_mv, the midpoint of the two sides' flip points, and hysteresis_mv, their difference. Two more trials, 50 mV above the midpoint from decision 0 and 50 mV below it from decision 1, give resolve_ns, the slower of the times from the 50% point of the CLK edge to the winning output crossing VDD/2.
- The common modes are the bitlines' precharge level (0 V) and 50 mV above it. signoff's 3 sigma statistic takes one value a sample, so the row's figure offset_mv is printed once a run: the flip point of the larger magnitude over both sides and both common modes. A latch that misreads an input after one of the two decisions therefore fails the row, and hysteresis counts against it.
- A latch that does not flip in the range, does not resolve fully at a range end or does not make the winning output cross VDD/2 in a resolve trial prints 1000 mV, which fails both rows.
- A run takes 48 transients and about 5 s of CPU, of which the model load is most.

The deck changes its sources with `alter` between trials and never parses the circuit again, so a run keeps one mismatch sample. The previous decision is set by B-sources rather than `.ic` for that reason, because a `.ic` is read only when the circuit is parsed.

## Results

From `signoff run signoff/sa_sky130.toml` on the released layout (SIGNOFF OPEN; drc, lvs, pex, lef, rebuilt, lock and both rows pass, and the fault is open).

| row | figure | limit |
|---|---|---|
| sa_offset, tt, 1.4 V, 40 samples | -14.76 to +16.38 mV (3 sigma 15.57 mV) | -50 to +50 mV |
| sa_offset, tt, 1.95 V, 40 samples | -19.31 to +21.08 mV (3 sigma 20.20 mV) | -50 to +50 mV |
| sa_offset_corners, 18 points | +0.146 to +0.244 mV (ss_cold and sf_cold, 1.4 V) | -50 to +50 mV |

| corner | offset at 1.4 V (mV) | resolve at 1.4 V (ns) | offset at 1.95 V (mV) | resolve at 1.95 V (ns) |
|---|---|---|---|---|
| tt | 0.146 | 1.163 | 0.195 | 0.523 |
| ss_cold | 0.244 | 1.977 | 0.195 | 0.630 |
| ss_hot | 0.146 | 1.216 | 0.195 | 0.622 |
| ff_cold | 0.146 | 1.125 | 0.195 | 0.443 |
| ff_hot | 0.146 | 0.769 | 0.195 | 0.438 |
| sf_cold | 0.244 | 2.025 | 0.195 | 0.540 |
| sf_hot | 0.146 | 0.966 | 0.195 | 0.513 |
| fs_cold | 0.146 | 1.327 | 0.195 | 0.524 |
| fs_hot | 0.146 | 0.984 | 0.195 | 0.527 |

The offsets are the row's figure. The resolve times are the slower common mode (50 mV above the precharge level everywhere). The hysteresis is one search step (0.05 mV) except at ss_cold and sf_cold at 1.4 V (-0.24 mV), where the 1 ns reset leaves X and Y about 1.5 mV apart at the next clock edge.

The input_pair_unmatched fault (MPI2 20% wider in the description, so in layout and schematic) is not caught. It moves the mean offset by -24.1 mV at 1.95 V and by -5.6 mV at 1.4 V, and the row reads -45.10 to -1.30 mV at 1.95 V and -22.25 to +12.75 mV at 1.4 V, inside the limits. The cross-coupled PMOS take over the currents into X and Y early in the evaluation, so the input devices' own width counts less than their threshold. With 0.35 um input devices the fault read -68.87 mV on the earlier bench, but that pair resolves too slowly on floating bitlines. The fault is kept and listed in signoff/pending, and the latch is not weakened to catch it.

## Cross-checks

- tests/test_offset.py puts a 20 mV source in series with the gates of MPI1 on the schematic at tt, 1.8 V, and the offset moves by -20 mV within 10%.
- `make pelgrom` compares each supply end's 3 sigma with two hand figures. Against the input pair's Pelgrom figure of 14.85 mV the ratios are 1.05 at 1.4 V and 1.36 at 1.95 V (within the factor of two). The second figure weights each pair's Pelgrom sigma (A_VT 5.856 mV um for the PMOS, 3.356 mV um for the NMOS) by how far a 10 mV threshold shift on one side moves the offset of the extracted netlist at tt (gains 1.0, 0.44, 0.04 and under 0.01 at 1.4 V and 1.0, 0.57, 0.15 and under 0.03 at 1.95 V for the input, cross-coupled PMOS, cross-coupled NMOS and resets). It gives 17.45 and 19.43 mV, and the measured spread is 0.89 and 1.04 times it, within the factor of 1.4 that catches a halved or doubled spread.
- `howl sa latch --extracted --mc 40` draws its samples with seeds 1 to 40 and the same model lines as signoff. signoff runs ngspice in its hsa compatibility mode (its logs say so), and that draws other samples for the same seed, so the two are compared as spreads, not sample by sample. On the released layout howl's samples give a sigma of 5.90 mV at 1.4 V and 7.71 mV at 1.95 V for the row's figure (means -1.48 and -1.33 mV), against signoff's 5.19 and 6.73 mV (means +0.81 and +0.89 mV), 14% and 15% apart.

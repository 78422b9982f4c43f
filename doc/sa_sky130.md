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
- On the mirrored layout the sizing was swept on the extracted netlist with ideal input sources and a 6 ns evaluation phase. The 50 mV resolve time at ss, -45 C, 1.4 V was 2.74 ns for the first sizing, 2.62 ns with the cross-coupled PMOS halved, 2.24 ns with that and a tail of twice the W/L, 1.78 ns with the input pair at 2.8/0.35 (taller rows, 501 um2) and 1.90 ns with eight fingers of 1.4/0.35. Longer cross-coupled devices (0.3 um) slowed it to 4.8 ns.
- How far a threshold shift of 10 mV in series with one device's gate moves the offset was measured on the schematic at tt without mismatch (the same bench). With eight fingers of 1.4/0.35 the offset moved by 10.0 mV for the input device, 8.6 mV for the cross-coupled PMOS, 1.9 mV for the cross-coupled NMOS and 0.4 mV or less for any reset or inverter at 1.95 V, and 4.4 mV and 0.3 mV for the cross-coupled pairs at 1.4 V. The cross-coupled PMOS sit in series with the input pair, and once P and Q have risen near T they set the currents into X and Y. With the cross-coupled PMOS at 0.7 times an input device the 40-sample sigma at 1.95 V was 10.9 mV, and at 1.4 times 6.1 mV with the same resolve time.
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

howl/benches/sa/offset.sp.j2 drives each input from a bitline of 24.3 fF (the extracted bitline of the 16x16 array), held at its level through 1 ohm until 50 ps before the CLK edge and floating after it, so that the latch's kickback lands on it. INP is set to vcm + vdiff/2 and INN to vcm - vdiff/2, and each output carries 5 fF. One trial is one transient: CLK low for 1 ns, a 50 ps edge, and a 3 ns evaluation phase, at whose end the outputs are read. Each trial starts from a decided latch, X and Y held at the previous decision through 1 ohm during the operating point and let go within 1 ps.

A trial decides 1 when OUTP ends above 90% of VDD and OUTN below 10% of VDD, and 0 when OUTN and OUTP end that way round. Any other ending is unresolved, and the trial counts as its side's previous decision. X and Y are not compared, because near the flip point the latch can end the phase with X and Y apart and both outputs still low.

- The low side starts every trial from decision 0, the high side from decision 1. The low side first checks that -200 mV decides 0 and +200 mV decides 1 with both outputs resolved, then bisects 8 times (to 1.56 mV, about 3% of the rows' 50 mV limit and a quarter of the 40-sample sigma at tt). The high side bisects twice within 3.1 mV of the low side's flip point, which ends at the same 1.56 mV, after checking that the ends of that bracket decide 0 and 1, and otherwise searches the whole range.
- Because an unresolved trial counts as the previous decision, the low side finds the smallest input that the latch resolves to 1 and the high side the largest that it resolves to 0. A latch that is slow near its flip point has its flip points moved out to the edges of the band it does not resolve, and its hysteresis grows negative by the band's width.
- Each side echoes how many of its search trials were unresolved (the `offset unresolved` line). offset.py checks that count against the trial lines and adds a note for every side with unresolved trials, which `howl sa latch` prints.
- For each common mode the deck prints offset_cm_mv, the midpoint of the two sides' flip points, and hysteresis_mv, the high side's flip point less the low side's. Two more trials, 50 mV above the midpoint from decision 0 and 50 mV below it from decision 1, must be resolved and give resolve_ns, the slower of the times from the 50% point of the CLK edge to the winning output crossing VDD/2.
- The common modes are the bitlines' precharge level (0 V) and 50 mV above it. signoff's 3 sigma statistic takes one value a sample, so the row's figure offset_mv is printed once a run: the flip point of the larger magnitude over both sides and both common modes. A latch that misreads an input after one of the two decisions, or leaves it unresolved, therefore fails the row, and hysteresis counts against it.
- A latch that does not flip in the range, is unresolved at a range end or in a resolve trial, or does not make the winning output cross VDD/2 in a resolve trial prints 1000 mV, which fails both rows.
- A run takes 32 transients (48 with the 0.1 mV search before the CI cut, doc/ci.md). The model load takes under 0.4 s of the run's CPU, so the run's time goes with its transients. When unresolved trials put the high side's flip point outside its bracket, the high side searches the whole range and the run takes up to 48 (46 at sf, -45 C, 1.4 V, against 62 before).

The deck changes its sources with `alter` between trials and never parses the circuit again, so a run keeps one mismatch sample. The previous decision is set by B-sources rather than `.ic` for that reason, because a `.ic` is read only when the circuit is parsed.

### Unresolved trials on the extracted latch

The deck of commit 18080cd decided each trial on V(Y) > V(X) at the end of the phase. At sf, -45 C, 1.4 V the extracted latch does not resolve small inputs within the phase, and that reading placed its flip point at 0.244 mV. Single trials from decision 0 at 50 mV of common mode, run on the circuit of this deck with a control block of their own at sf, -45 C, 1.4 V, end as follows.

| vdiff (mV) | X (V) | Y (V) | OUTP over VDD | OUTN over VDD |
|---|---|---|---|---|
| +3 | 0.46 | 0.65 | 0.00 | 0.00 |
| +6 | 0.06 | 0.93 | 0.00 | 0.00 |
| +8 | 0.00 | 1.17 | 0.34 | 0.00 |
| +9 | 0.00 | 1.25 | 0.82 | 0.00 |
| +9.5 | 0.00 | 1.27 | 0.93 | 0.00 |
| +12 | 0.00 | 1.33 | 1.00 | 0.00 |

The figures below come from `offset.run(folder, "sky130", corner, [Condition(1.4, temp), Condition(1.95, temp)], netlist=path)` without mismatch, on the netlist that signoff extracted from the released layout (build/signoff/sa_sky130/netlists/howl_sa_latch.spice of commit 18080cd). sf and ss run at -45 C and tt at 27 C. Before is the deck of commit 18080cd, and after is this one.

| corner, VDD | vcm (mV) | offset_cm_mv before | offset_cm_mv after | hysteresis_mv before | hysteresis_mv after |
|---|---|---|---|---|---|
| sf_cold, 1.4 V | 0 | 0.122 | 0.146 | -0.244 | -14.06 |
| sf_cold, 1.4 V | 50 | 0.171 | 0.146 | -0.146 | -18.36 |
| ss_cold, 1.4 V | 0 | 0.122 | 0.098 | -0.244 | -20.41 |
| ss_cold, 1.4 V | 50 | 0.122 | 0.098 | -0.244 | -21.00 |
| tt, 1.4 V | 0 | 0.122 | 0.122 | -0.049 | -0.049 |
| tt, 1.4 V | 50 | 0.122 | 0.122 | -0.049 | -0.049 |
| sf_cold, 1.95 V | 0 and 50 | 0.171 | 0.171 | 0.049 | 0.049 |
| ss_cold, 1.95 V | 0 and 50 | 0.171 | 0.171 | 0.049 | 0.049 |
| tt, 1.95 V | 0 and 50 | 0.171 | 0.171 | 0.049 | 0.049 |

| corner | offset_mv at 1.4 V before | after | offset_mv at 1.95 V before | after |
|---|---|---|---|---|
| sf_cold | 0.244 | 9.326 | 0.195 | 0.195 |
| ss_cold | 0.244 | 10.596 | 0.195 | 0.195 |
| tt | 0.146 | 0.146 | 0.195 | 0.195 |

signoff's run of commit 61667ec read 10.30 mV at ss_cold, 1.4 V, three search steps under this standalone figure, and the same 9.33 mV at sf_cold; the cause of that difference was not looked into. At sf_cold and ss_cold, 1.4 V, 4 to 7 of the 14 or 15 search trials of each side are unresolved, and the row now reads the edge of the unresolved band (+9.33 mV at sf_cold, 50 mV of common mode). At tt, 1.4 V one trial of each side, within 0.05 mV of its flip point, is unresolved and leaves the figures as they were. Every resolve_ns moves by 0.2 ps or less. The signoff run of commit 61667ec covered every corner and the Monte Carlo rows with this deck and its 0.1 mV search; the Results below come from the 1.56 mV search.

## Results

From `signoff run signoff/sa_sky130.toml` in the clean-clone CI of commit 99e674f (`taskset -c 0,1 bash .ci/run` with an empty HOME, the four configurations side by side; SIGNOFF OPEN: drc, lvs, pex, lef, rebuilt, lock and both rows pass, and the fault is open). The offset search there ends within 1.56 mV (doc/ci.md).

| row | figure | limit |
|---|---|---|
| sa_offset, tt, 1.4 V, 40 samples | -15.71 to +17.47 mV | -50 to +50 mV |
| sa_offset, tt, 1.95 V, 40 samples | -20.03 to +21.98 mV | -50 to +50 mV |
| sa_offset_corners, 18 points | +0.781 to +10.16 mV (ss_cold, 1.4 V) | -50 to +50 mV |

| corner | offset at 1.4 V (mV) | hysteresis at 1.4 V (mV) | resolve at 1.4 V (ns) | offset at 1.95 V (mV) | hysteresis at 1.95 V (mV) | resolve at 1.95 V (ns) |
|---|---|---|---|---|---|---|
| tt | 0.781 | -0.78 | 1.163 | 0.781 | -0.78 | 0.523 |
| ss_cold | 10.156 | -20.31 | 1.978 | 0.781 | -0.78 | 0.631 |
| ss_hot | 0.781 | -0.78 | 1.217 | 0.781 | -0.78 | 0.622 |
| ff_cold | 0.781 | -0.78 | 1.126 | 0.781 | -0.78 | 0.443 |
| ff_hot | 0.781 | -0.78 | 0.769 | 0.781 | -0.78 | 0.438 |
| sf_cold | 8.594 | -14.06, -17.19 | 2.025 | 0.781 | -0.78 | 0.540 |
| sf_hot | 0.781 | -0.78 | 0.967 | 0.781 | -0.78 | 0.513 |
| fs_cold | 3.906 | -7.81 | 1.327 | 0.781 | -0.78 | 0.525 |
| fs_hot | 0.781 | -0.78 | 0.985 | 0.781 | -0.78 | 0.527 |

The offsets are the row's figure. The hysteresis is given for the common modes of 0 and 50 mV where they differ. The resolve times are the slower common mode (50 mV above the precharge level everywhere). Where the latch resolves every trial, the hysteresis is one search step (-0.78 mV) and the offset half a step: each side ends on a bracket of 1.56 mV, and the row's figure is the flip point of larger magnitude. At 1.4 V and -45 C the latch leaves small inputs unresolved at the end of the 3 ns phase, and each side's flip point moves out to the edge of that band. The band is widest at ss and sf, -45 C, where the row reads +10.16 and +8.59 mV against 0.244 mV on the deck that read V(Y) > V(X) (`signoff run signoff/sa_sky130.toml` on commit 18080cd).

The run of commit 61667ec, with the 0.1 mV search, read -14.85 to +16.46 mV at 1.4 V, -19.31 to +21.08 mV at 1.95 V and at most +10.30 mV over the corners (`signoff run signoff/sa_sky130.toml`, SIGNOFF OPEN). Its 40 samples at each supply end, run again in the clean-clone CI of 61667ec on 2026-12-25, were compared sample by sample with those of 99e674f: every one of the 80 offsets moved by 0.73 mV or less, within half of the new search's last bracket. 73 moved away from zero, 2 towards it and 5 not at all, so the coarser search widens the spread (3 sigma from 15.66 to 16.59 mV at 1.4 V and from 20.2 to 21.0 mV at 1.95 V, `make pelgrom` in each CI) and errs against the latch.

The input_pair_unmatched fault (MPI2 20% wider in the description, so in layout and schematic) is not caught. In the fault run of the same CI it moves the mean offset by -24.6 mV at 1.95 V and by -5.8 mV at 1.4 V, and the row reads -45.50 to -1.65 mV at 1.95 V and -23.10 to +13.29 mV at 1.4 V, inside the limits (the 0.1 mV search of 61667ec read -24.1 and -5.6 mV, -45.10 to -1.30 and -22.30 to +12.76 mV). The inputs are the floating bitlines, so the wider device's own channel charge kicks back onto its bitline at the CLK edge, raises that input and cancels most of the width, and the input pair runs at low overdrive. One case of each, on the extracted latch and on the faulted one (`signoff extract signoff/sa_sky130.toml howl_sa_latch` of the clean tree and of a copy with the patch), with the offset bench at tt without mismatch (1.56 mV search):

| case | fault's shift at 1.4 V (mV) | at 1.95 V (mV) |
|---|---|---|
| floating bitlines, as the rows run | -5.47 | -24.22 |
| inputs driven through 1 ohm to the CLK edge and after it | -21.88 | -51.56 |
| floating, cross-coupled PMOS at half width | -4.69 | -22.66 |
| floating, sf, -45 C | +3.91 | |

Driven inputs show most of the fault, and halving the cross-coupled PMOS moves its shift by 0.8 and 1.6 mV, so the handing over of the currents to those devices is not what hides it. With 0.35 um input devices the fault read -68.87 mV on the earlier bench, but that pair resolves too slowly on floating bitlines. The fault is kept and listed in signoff/pending, and the latch is not weakened to catch it.

## Cross-checks

- tests/test_offset.py puts a 20 mV source in series with the gates of MPI1 on the schematic at tt, 1.8 V, and the offset moves by -20 mV within 10%.
- `make pelgrom` compares each supply end's 3 sigma with two hand figures. For the run in the Results (3 sigma 16.59 mV at 1.4 V and 21.0 mV at 1.95 V) the ratios against the input pair's Pelgrom figure of 14.85 mV are 1.12 and 1.41 (within the factor of two); the run of 61667ec gave 1.05 and 1.36. The second figure weights each pair's Pelgrom sigma (A_VT 5.856 mV um for the PMOS, 3.356 mV um for the NMOS) by how far a 10 mV threshold shift on one side moves the offset of the extracted netlist at tt (gains 1.0, 0.44, 0.04 and under 0.01 at 1.4 V and 1.0, 0.57, 0.15 and under 0.03 at 1.95 V for the input, cross-coupled PMOS, cross-coupled NMOS and resets). It gives 17.45 and 19.43 mV, and the measured spread of the signoff run in the Results is 0.951 and 1.08 times it, within the factor of 1.4 that catches a halved or doubled spread (`python -m howl.benches.sa.pelgrom` on that run's values and extracted netlist). The gain runs search to 0.098 mV (12 steps), finer than the row's 1.56 mV: with the row's search the cross-coupled NMOS gain at 1.4 V read 0.078, one search step over the 10 mV shift, against 0.039.
- `howl sa latch --extracted --mc 40` draws its samples with seeds 1 to 40 and the same model lines as signoff, and since howl's runs take the kit's start-up script (ngbehavior=hsa, README) it draws the same samples. Run on the extracted netlist of the Results' signoff run (`howl sa latch --extracted --mc 40` from the commit that adds this sentence), all 80 offsets equal signoff's to the printed digit: mean 0.879 mV and sigma 5.53 mV at 1.4 V, 0.977 and 7.00 mV at 1.95 V. Before howl's runs took the kit's mode, the same seeds drew other samples, and the two were compared as spreads (sigma 5.90 and 7.71 mV in howl against 5.19 and 6.73 mV in signoff, 14% and 15% apart).

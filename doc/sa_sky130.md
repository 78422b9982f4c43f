# Latch sense amplifier on SKY130

howl_sa_latch is a StrongARM latch with a PMOS input pair. The q10p bitlines are precharged to VSS and the read raises one of them, so the inputs sit at or just above VSS, where an NMOS pair would be off. `howl cell sa_latch --kit sky130` writes its schematic, layout, LEF, symbol and sizing table into build/sky130.

## Circuit

While CLK is low, the reset devices hold P, Q, X and Y at VSS and the clocked tail is off. When CLK rises, an internal inverter turns the tail on and the resets off. The input pair charges P and Q, the cross-coupled PMOS pass that charge on to X and Y, and the cross-coupled NMOS and PMOS regenerate once X or Y passes the NMOS threshold. The side with the lower input voltage wins. Two inverters follow each of X and Y, so both outputs are low in reset and one rises in evaluation.

| device | type | drain | gate | source | role |
|---|---|---|---|---|---|
| MPT | PMOS | T | CLKB | VDD | clocked tail |
| MPI1, MPI2 | PMOS | P, Q | INP, INN | T | input pair |
| MPC1, MPC2 | PMOS | X, Y | Y, X | P, Q | cross-coupled PMOS |
| MNC1, MNC2 | NMOS | X, Y | Y, X | VSS | cross-coupled NMOS |
| MNR1 to MNR4 | NMOS | P, X, Y, Q | CLKB | VSS | reset |
| MPB1, MNB1 / MPB2, MNB2 | inverter | XB / YB | X / Y | | first buffer stage |
| MPB3, MNB3 / MPB4, MNB4 | inverter | OUTN / OUTP | XB / YB | | output stage |
| MPK, MNK | inverter | CLKB | CLK | | clock inverter |

| port | direction | meaning |
|---|---|---|
| INP, INN | input | differential input (BL and BLB of a column) |
| CLK | input | high to evaluate, low to reset |
| OUTP | output | rises when INP is above INN |
| OUTN | output | rises when INN is above INP |
| VDD, VSS | supply | supplies; the n-well and substrate are tied inside the block |

Every port is labelled on metal 1 in the side channels. The outputs are low during reset, so a decision is the first output to rise.

## Sizing

Sizing is code (howl/cells/sa.py, howl/sizes/sa_latch.toml). The input pair is given in full. The tail, the cross-coupled pairs and the resets are W/L ratios over one input device, each at its own length and finger count, and the code turns them into finger widths on the grid and refuses a width under the kit minimum. It writes the table below (build/sky130/howl_sa_latch_sizing.md, committed as a view).

| role | fingers | W of each (um) | L (um) | W/L over one input device |
|---|---|---|---|---|
| input | 4 | 2.00 | 0.50 | 1.00 |
| tail | 2 | 2.40 | 0.15 | 2.00 |
| cross_p | 4 | 1.68 | 0.15 | 2.80 |
| cross_n | 4 | 0.42 | 0.15 | 0.70 |
| reset | 2 | 0.42 | 0.15 | 0.35 |

The inverters are given absolutely (first stage 0.42/0.84 um, output stage two fingers of 0.84/1.26 um, clock inverter two fingers of 0.84/1.68 um, all at 0.15 um).

The input pair is long and wide for matching. Its area sets the Pelgrom figure that the mismatch row is compared with: A_VT of sky130_fd_pr__pfet_01v8 is 5.856 mV um in the kit's models, so two devices of 8 by 0.5 um give a sigma of 8.28 / sqrt(4) = 4.14 mV for their threshold difference, 12.4 mV at 3 sigma.

We found that regeneration is slow at ss, -45 C, 1.4 V. With the input pair and tail drawing the stack to about 1.35 V, the crossing point of X and Y leaves both cross-coupled devices below threshold, and the latch regenerates with a time constant of about 0.8 ns. A stronger cross-coupled PMOS (W/L from 1.4 to 5.6 times the input device) and a weaker cross-coupled NMOS changed this little, because the PMOS gate rises with the common level of X and Y. A 50 mV input resolved about 1.1 ns after the clock edge there on the schematic.

## Layout

Every row is a `howl.prims.Row` of fingers, and the schematic is written from the same rows, one instance a finger, dummies included. The PMOS rows sit in one n-well inside an n-tap guard ring (`howl.prims.guard_ring`), and the NMOS rows inside a substrate ring.

| row (top to bottom) | pattern |
|---|---|
| buffer_p | output, first and clock inverters, the right half mirrored |
| tail | MPT, two fingers |
| input | `pair` ABBA: each device two groups of two fingers, common centroid |
| cross_p | `pair` ABAB, because the two sources differ (P and Q) and ABAB gives both as many columns |
| cross_n | `pair` ABBA on a shared VSS |
| reset | P, X, Y and Q resets, mirrored |
| buffer_n | as buffer_p |

Every row has a dummy finger at each end, its gate on the row's supply and both terminals on the net it borders, so that the end fingers see the same poly and diffusion as the inner ones. Each gate is contacted below its row, alternately at two heights so that neighbours at the least pitch keep their poly spacing, and runs on metal 1 to a metal-2 track of its net under the row. Each source and drain column runs on metal 1 to a track of its net over the diffusion. The tracks run out to two side channels of metal-1 columns. Nets of the INP half use the left channel and their partners the right one, which mirrors it. Shared nets use both. A one-sided track runs across its whole row, so that X and Y, which land at different places in a common-centroid row, have tracks of the same length. In each band the two halves' tracks mirror each other with X and Y in the middle, and a lone shared net is drawn on both sides of them.

| figure | value |
|---|---|
| size | 18.55 by 39.89 um |
| area | 740.0 um2 |
| devices | 64, of which 14 are dummies |
| wiring capacitance of X and Y | 29.7 and 30.8 fF (extracted, to every other net) |

# Second review study of the q10p cell

The q10p cell (howl_q10p) holds its data on two pairs of equal nodes, A with D and B with C. The NMOS gates are driven by A and B and the PMOS gates by C and D. The second review of the plan raised two cases against this cell and its benches. Both were simulated on the schematic netlist of the current SKY130 sizing (MN1 and MN3 0.42/0.5, MN2 and MN4 0.84/0.15, MP1 to MP4 0.42/0.5, MP5 and MP6 1.26/0.25 um).

Every deck named below was written and run in a run folder (build/work/review/) and is not committed. The second case is kept as the startup bench (howl/benches/cell/startup.sp.j2), which signoff runs on the extracted cell at every corner and both supply ends. Each one loads the SKY130 models once for its corner, runs ngspice on one thread and ties VPB to VDD and VNB to VSS. A valid state has A equal to D and B equal to C, the two pairs complementary, and every node within 10% of VDD of its rail.

## Write trip read from B and A alone

The concern is a DC write of B=1 in which V(B) passes V(A) while MN4 has not yet pulled D down against MP4. WL would then return to VDD with C low and D high, MP1 would restore A, and a bench that records V(B) > V(A) would credit a write that is not kept.

The case was tested in two steps, both from A=D=1 and B=C=0 with BL at 0 V and BLB at VDD.

- A DC sweep takes WL from VDD to 0 V in steps of 0.02% of VDD and follows the old branch. The WL level at the first V(B) > V(A) crossing is read from it.
- A transient lowers WL to a level in 20 ns, holds it there for 1 us, returns it to VDD in 20 ns and settles for 540 ns. The write counts as stored only if all four nodes are then in the new state. After a first run at 0 V, the level is bisected 15 times between 0 V and VDD on that outcome, which resolves it to 0.06 mV or better.

The deck for each row is write_<corner>_<temperature>_<supply>.spice (for example write_ss_m45_1v40.spice), rendered from write_case.spice.in.

| corner | first V(B) > V(A), DC (mV) | highest WL stored (mV) | lowest WL not stored (mV) | crossing minus stored (mV) | B minus A at the last old-branch point (mV) |
|---|---|---|---|---|---|
| tt, 27 C, 1.80 V | 349.09 | 349.09 | 349.15 | 0.00 | -751 |
| ss, -45 C, 1.40 V | 36.61 | 36.49 | 36.53 | 0.12 | -482 |
| sf, -45 C, 1.40 V | none | none | 0 | none | -970 (at WL 0 V) |
| fs, -45 C, 1.40 V | 126.21 | 126.00 | 126.04 | 0.21 | -473 |
| ff, 125 C, 1.95 V | 618.82 | 618.66 | 618.72 | 0.16 | -817 |

On the old branch B stays far below A up to the fold, and the next sweep point is already the new state. At tt, 27 C, 1.8 V the last old-branch point (WL 349.20 mV) has A at 1.490 V, B at 0.739 V, C at 0 V and D at 1.643 V. The loop from B through MN4 to D and back through MP3 is regenerative, so B cannot pass A unless D falls with it. The DC crossing is interpolated between the last old point and the first new point. It can therefore sit above the stored level by up to one sweep step (0.36 mV at 1.8 V, 0.28 mV at 1.4 V and 0.39 mV at 1.95 V), and every difference in the table is smaller than that.

At sf, -45 C, 1.4 V the write is not stored even with WL at 0 V, and B stays 970 mV below A, so a test on A and B alone also reports no write there. The stored levels agree within about 1 mV with the calibration figures in the architecture.

The case does not hold for the current sizing. A sizing that weakens MN4 against MP4 will need this check again.

## Third state with A and B high

The candidate state has A=B=VDD and C=D=0. MN2 and MN4 would hold C and D low, which keeps MP1 and MP3 on against MN1 and MN3. Every run below is in hold, with WL at VDD and BL and BLB at 0 V.

- Release. An operating point with a nodeset at A=B=VDD, C=D=0 finds the nearest equilibrium. A 2 us transient then starts from the same values with `uic`, once with 1 fF added on A, once with 1 fF added on B and once with no added load.
- Supply ramp. VDD and WL rise from 0 V to VDD in 1 us and are held for 100 us, with 1 fF added on A or on B. The time to a valid state is measured from the start of the ramp. A figure of 0.90 us means the cell is valid as soon as VDD itself passes 90%.
- Hold current. An operating point in the state A=D=1 gives the power delivered by VDD, WL, BL and BLB, divided by VDD. The two valid states are mirror images with both bitlines at 0 V, so the figure serves either one. It is given at the default gmin of 1e-12 S and again with gmin at 1e-15 S.

Each deck covers one process corner at one supply end and loops over its temperatures. The names are third_release_<corner>_<supply>.spice, third_ramp_<corner>_<supply>.spice, third_hold_<corner>_<supply>.spice and gmin_hold_<corner>_<supply>.spice (for example third_ramp_fs_1v40.spice holds fs at -45 C and 125 C at 1.4 V).

| corner | T (C) | VDD (V) | equilibrium, A=B / C=D (V) | release end, 1 fF on A / on B | release to valid, 1 fF (ns) | release end, no added load, and time (ns) | ramp end, 1 fF on A / on B | ramp to valid (us) | hold current (pA) | hold current, gmin 1e-15 S (pA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.40 | 0.87 / 0.05 | A=1, B=1 | 0.70 | A=1, 84 | B=1, A=1 | 1.11 | 10.1 | 0.35 |
| tt | 27 | 1.95 | 1.16 / 0.06 | A=1, B=1 | 0.25 | A=1, 101 | B=1, A=1 | 0.90 | 16.5 | 2.85 |
| ss | -45 | 1.40 | 0.61 / 0.46 | A=1, B=1 | 0.70 | B=1, 20 | B=1, A=1 | 16.20 | 9.9 | 0.11 |
| ss | -45 | 1.95 | 1.15 / 0.05 | A=1, B=1 | 0.23 | B=1, 118 | B=1, A=1 | 1.07 | 16.2 | 2.59 |
| ss | 125 | 1.40 | 0.93 / 0.05 | A=1, B=1 | 0.69 | A=1, 44 | B=1, A=1 | 0.90 | 30.5 | 20.75 |
| ss | 125 | 1.95 | 1.22 / 0.07 | A=1, B=1 | 0.42 | B=1, 62 | B=1, A=1 | 0.90 | 42.4 | 28.80 |
| ff | -45 | 1.40 | 0.71 / 0.27 | A=1, B=1 | 0.68 | B=1, 52 | B=1, A=1 | 2.21 | 9.9 | 0.11 |
| ff | -45 | 1.95 | 1.10 / 0.05 | A=1, B=1 | 0.21 | B=1, 167 | B=1, A=1 | 0.92 | 16.1 | 2.43 |
| ff | 125 | 1.40 | 0.89 / 0.06 | A=1, B=1 | 0.64 | A=1, 72 | B=1, A=1 | 0.90 | 157.5 | 147.74 |
| ff | 125 | 1.95 | 1.17 / 0.07 | A=1, B=1 | 0.37 | A=1, 91 | B=1, A=1 | 0.90 | 225.8 | 212.12 |
| sf | -45 | 1.40 | 0.67 / 0.18 | A=1, B=1 | 0.73 | A=1, 41 | B=1, A=1 | 1.66 | 9.9 | 0.11 |
| sf | -45 | 1.95 | 1.03 / 0.05 | A=1, B=1 | 0.35 | B=1, 130 | B=1, B=1 | 0.90 | 16.2 | 2.52 |
| sf | 125 | 1.40 | 0.82 / 0.05 | A=1, B=1 | 0.69 | A=1, 69 | B=1, A=1 | 0.90 | 147.4 | 137.61 |
| sf | 125 | 1.95 | 1.11 / 0.06 | A=1, B=1 | 0.41 | A=1, 81 | B=1, A=1 | 0.90 | 204.4 | 190.75 |
| fs | -45 | 1.40 | 0.40 / 0.90 | A=1, B=1 | 0.65 | A=1, 16 | B=1, A=1 | 24.61 | 9.9 | 0.11 |
| fs | -45 | 1.95 | 1.21 / 0.06 | A=1, B=1 | 0.23 | A=1, 140 | B=1, A=1 | 1.23 | 16.1 | 2.51 |
| fs | 125 | 1.40 | 0.98 / 0.07 | A=1, B=1 | 0.66 | A=1, 55 | B=1, A=1 | 0.90 | 77.6 | 67.85 |
| fs | 125 | 1.95 | 1.27 / 0.08 | A=1, B=1 | 0.40 | B=1, 62 | B=1, A=1 | 0.90 | 99.5 | 85.82 |

The cell has no third stable state at any corner or supply end.

- An equilibrium with A equal to B and C equal to D exists everywhere, but it is a saddle. With 1 fF on one main node the cell leaves it within 0.21 to 0.73 ns, and the loaded node ends high. With no added load only rounding breaks the symmetry, and the cell still reaches a valid state within 16 to 167 ns.
- Every supply ramp ends in a valid state. The loaded node rises more slowly and ends low, apart from sf, -45 C, 1.95 V, where both runs end in B=1.
- At the low supply end and -45 C the power-up is slow. At the end of the ramp at ss, -45 C, 1.4 V (third_ramp_ss_1v40.spice, 1 fF on A) A is at 0.305 V, B at 0.449 V, C at 1.102 V and D at 1.119 V, and the cell reaches a valid state 16.2 us after the ramp starts. At fs, -45 C, 1.4 V it takes 24.6 us. With gmin at 1e-15 S these become 19.1 us (gmin_ramp_ss_1v40.spice) and 32.0 us (gmin_ramp_fs_1v40.spice). The time depends on the imbalance, and these figures are for 1 fF. A bench that starts from a supply ramp at these corners must wait well beyond 32 us, or start from a valid state with `.ic`.

A 0-to-1 strike that leaves A and B both high therefore ends in one of the two valid states, and a flip test on the sign of B minus A sees the outcome once the cell has resolved. The release times above show how long that takes for a 1 fF imbalance.

At -45 C the default hold current is set by gmin rather than by the devices. It is 9.9 pA at 1.4 V at every process corner and falls to 0.11 pA with gmin at 1e-15 S. At 125 C gmin adds about 10 to 14 pA. The hold bench should therefore state the gmin that it uses.

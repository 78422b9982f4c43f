Design review
=============

The plan went through one review before any design work, by readers who had no part in it, and through a
second reading of the plan against the specification. Each finding below is a failing case that was
shown by simulation or by working the case through the plan. The table keeps the case, its severity,
the fix (or the reason for none) and the test or run that covers it. A run that is not built yet is
named with the pending row that holds it.

Calibration and first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - q10p at a cell ratio of two on SKY130, tt, 27 C, 1.8 V: a DC sweep of WL from VDD to 0 V never flips the cell, so the write trip is 0
     - blocking
     - the documents' ratio of two stays on the peers and on the study variant q10p_cr2; the released q10p is sized by its binding rows
     - q10p_cr2 sizing in howl/sizing.py; wtrip on q10p_cr2 (pending, peers issue)
   * - C2
     - q10p read with bitlines precharged to VDD at ff, 125 C, 1.95 V: the cell flips with long pull-ups
     - blocking
     - bitlines are precharged and held at VSS
     - hold bench at VSS bitlines; rsnm bench in read bias with both bitlines at VSS, met at all nine corners and both supply ends on the released cell (253 mV at fs_hot, 1.4 V, the least)
   * - R1
     - 50 fC 1-to-0 strike on D with 0.42/2.0 um pull-ups on SKY130: D is still at 0.27 V after 2 ns
     - blocking
     - pull-ups start at 0.42/0.5 um, and strike recovery is part of the sizing loop
     - strike bench, judged by strike_1to0 on the extracted cell at every corner and both supply ends. The first landing missed at ss_cold and sf_cold, 1.4 V (2.01 to 2.57 ns); the released cell, with 0.42/0.25 pull-ups, is back within 1.79 ns everywhere (doc/q10p_sky130.md, sizing attempts); the feedback_rewired fault is caught by this row
   * - R2
     - a tapless bitcell signed off alone cannot tie its wells, so LVS cannot match bodies on VDD and VSS
     - blocking
     - VPB and VNB are ports, and the cell is signed off as a row cell between tap cells of our own
     - signoff drc and lvs of howl_q10p; tests/test_tap.py for the tap's ties
   * - R3
     - a butterfly half driven only at MN1 and MN4 has two DC solutions in read bias and can report RSNM near 0
     - serious
     - each half is driven from both nodes of one equal-valued pair, and each curve must match swept up and down
     - butterfly bench, which refuses a curve whose up and down sweeps differ by more than 1 mV; tests/test_measure.py
   * - R4
     - hold current summed over supply and bitline sources is wrong with bitlines at 0 V, where access leakage returns into a bitline source
     - serious
     - hold figure is the power that every source delivers, over VDD
     - tests/test_hold.py, a case where the current sum fails and the power sum passes at either bitline rail
   * - R5
     - pull-downs halved with bitlines at VSS: RSNM moves only through the halves' trip points and may stay above the row
     - serious
     - the fault is kept and simulated, and a miss is listed; the cell is never weakened to catch it
     - pulldowns_halved fault in signoff/q10p_sky130.toml: simulated, rsnm stays at 253 mV, so it is an expected miss listed in signoff/pending (see D5)
   * - R6
     - a search with no flip leaves a failed measure, which voids the run, so a fault shows as a crash
     - serious
     - flip tests use measures that always evaluate, and expected misses are listed in may_fail
     - wtrip, strike and qcrit benches, whose flags are vector tests in the control block, with no .meas that can miss (tests/test_wtrip.py, tests/test_strike.py, and sf_cold at 1.4 V in signoff, where wtrip prints 0 and strike_1to0 prints 0)
   * - R7
     - SG13G2 write trip at fs, -45 C, 1.0 V is 89 mV in calibration, and the pattern test skipped the skewed cold corners
     - serious
     - SG13G2 write trip is a named risk, and the pattern row runs at sf_cold and fs_cold
     - locked pattern row; wtrip and wtrip_mc on SG13G2 are met on the extracted compact cell, 111.82 mV at fs_cold, 1.0 V and a least of 114.01 mV over 40 samples at tt, 1.0 V (doc/q10p_sg13g2.md)
   * - R8
     - sense-amplifier offset only at tt would never see a latch that cannot resolve at ss, -45 C, 1.4 V
     - serious
     - a second locked row runs the offset bench without mismatch at every corner
     - sa_offset_corners (pending, sense-amplifier issue)
   * - R9
     - read-split cross-check from an operating point is capped by the weak pull-up and disagrees by more than 2
     - minor
     - the hand figure uses the initial read current with the 1 node at VDD
     - charge sharing from C_A (about 6.2 fF) into C_BL (24.3 fF from the extracted array) moves the bitline about 370 mV at tt, 1.8 V, so the split comes as the access device turns on; tests/test_read.py compares the array bench with one extracted cell on a lumped bitline, 0.050 ns each (doc/array_sky130.md)
   * - R10
     - about 450 ngspice runs a kit and the array transients do not fit 60 minutes of CI on two cores
     - blocking
     - mismatch rows run at the lower supply only, the pattern is kept short, faults re-run one row each, and CI wall time is measured under ``taskset -c 0,1``
     - .ci/run prints its wall time; the read bench runs on the extracted array cut down to row 0 and the two bitlines read, because the whole array took 59 min of CPU for its 18 points, and the pattern bench on the corner rows and columns, eight cycles
   * - R11
     - SG13G2 hold with A at 1: five devices at full VDS give about 5.0 nA against a 5 nA row
     - serious
     - the budget counts all five; a hold bias with the access device off full VDS is the one knob left
     - hold_leakage on SG13G2, judged on the 16-cell column with floating bitlines: 4.958 nA at the worst split and 4.493 nA uniform, at ff_hot, 1.32 V (doc/q10p_sg13g2.md)
   * - R12
     - SKY130 write at sf, -45 C, 1.4 V needs about three times the access W/L, which pushes the cell towards 19 to 20 um2
     - serious
     - write trip, area and leakage are swept together before the sizing is frozen; the layout reflows with the access width
     - tests/test_layout.py (reflow, two-finger access drawn DRC-clean); the released cell stacks two access fingers along the height and writes 110.4 mV at sf_cold at 17.598 um2 (wtrip and area rows)
   * - R13
     - tap rows spaced by distance alone leave a short last group, so removing one tap row breaks no rule
     - serious
     - tap rows are spaced evenly with the fewest groups
     - tap columns between 6, 5 and 5 cell columns from LU.2 and LU.3 (tap_groups in howl/prims/tile.py, tests/test_array.py); the tap_column_removed fault in signoff/array_sky130.toml
   * - R14
     - read-split budget at ss, -45 C, 1.4 V from an operating point gives about 2 ns against tens of picoseconds simulated
     - minor
     - the cross-check uses charge sharing with C_A and C_BL from the extracted netlist
     - read_split on the extracted array, signed and with the neighbouring bitlines rising, is 28 to 203 ps at every corner and supply end; the charge-sharing figure and the lumped-bitline simulation are in doc/array_sky130.md

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - a write-trip flip test on the sign of V(B) minus V(A) alone could credit a write that is not stored, if B passed A while D still held; a 0-to-1 strike that left A and B both high would count as no flip
     - serious
     - simulated on the current sizing, the case does not occur (the first V(B) > V(A) level and the highest level that stays written agree within one sweep step at five corners), and the A=B point is unstable, so it resolves; the write-trip and critical-charge benches require all four nodes at the new state after WL returns
     - doc/second_review_study.md; the wtrip bench counts a write only with all four nodes in the new state after WL returns and the cell settles; the qcrit bench counts an upset whenever any of the four nodes is not back within 10% of VDD of its stored value 5 ns after the strike (tests/test_strike.py)
   * - S2
     - a third state A=B=VDD, C=D=0 could hold itself, and no bench starts from it or from power-up
     - serious
     - simulated on the current sizing, the cell leaves that point and powers up valid at every corner and both supply ends; the startup bench keeps the case as a project row, and a planted sizing with weak main pull-downs fails it
     - spec row startup in signoff/q10p_sky130.toml; tests/test_startup.py

Sizing study and read-margin definition
---------------------------------------

A schematic study of sizes, and a second review of the read-margin definition that the first review led
to, added these cases. Cases that belong to SG13G2 or to the sizing closure name the part that will
cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C3
     - the first landing's SKY130 sizing (access device 1.26/0.25) is not written at sf, -45 C, 1.4 V and writes only 25 mV at ff, -45 C, 1.4 V; one access finger wide enough for 100 mV makes the cell at least 18.74 um2
     - blocking
     - each access device is drawn as two fingers stacked along the cell height, each its own schematic instance
     - wtrip at every corner on the extracted cell: the first landing wrote 0 mV at sf_cold, 24.6 mV at ss_cold and 37.6 mV at ff_cold (1.4 V); the released two-finger cell (2 x 1.6/0.2, MN2 and MN4 at 0.50/0.15 to keep the height) writes 110.4 mV at sf_cold at 17.598 um2; the access_shrunk fault is caught by this row (21.2 mV)
   * - C4
     - SG13G2 hold counted by power is 10.43 nA for the calibration sizing, not 5.07 nA, because a signed sum let the bitline cancel the access device; every clamped sizing that writes leaks at least 5.05 nA
     - blocking
     - SG13G2 bitlines float in hold and are precharged to VSS before each access, and the hold bench is a 16-cell column at its operating point
     - the hold_column bench of 16 extracted cells for every split k = 0 to 16, judged by the hold_leakage row of signoff/q10p_sg13g2.toml (4.958 nA at ff_hot, 1.32 V); columncheck compares split 0 with single cells at the column's bitline voltages (ratio 1.0000 on the released cell, tests/test_hold_column.py); the power sum itself is tested in tests/test_hold.py
   * - D1
     - the pair-tied butterfly in read gives 97 mV at fs, 125 C, 1.4 V for the two-finger sizing while a series-noise check gives several times more, so a row and its check disagree; in a quiet read D stays within 1 mV of VDD, so the tied butterfly is not the read margin
     - blocking
     - the rsnm rows take Seevinck's series-noise limit in all eight core gates; the pair-tied butterfly is printed for the datasheet and gates nothing, and the locked rows name the method
     - rsnm bench (signoff rows rsnm and rsnm_mc); butterfly bench prints rsnm_pairs_mv and hsnm_mv (doc/q10p_sky130.md table)
   * - D2
     - floating bitlines on SG13G2 with mixed data: half the cells storing each value leave both bitlines near 1.3 V, and the cells storing 0 then see almost full VDS across their access devices, 5.04 nA a cell
     - blocking
     - the hold figure is the worst data split of a column with the precharge device that is drawn
     - hold_column bench with the precharge device drawn as two 0.5/0.13 NMOS in series: on the released cell the mid split (k = 8) is the worst, 4.958 nA with both bitlines at 1.291 V, against 4.493 nA when every cell stores the same value
   * - D3
     - the SG13G2 leakage budget added to 5.12 nA, but the released sizing measures 5.51 nA clamped, because the shorter MP2 and MP4 leak more
     - minor
     - the budget is restated device by device from the released sizing
     - not restated device by device yet; the row is now judged on the floating-bitline column, where the released compact cell measures 4.958 nA at the worst split at ff_hot, 1.32 V
   * - D4
     - a 1-to-0 strike on D while WL is active and both bitlines sit at VSS: the access device holds A near 1.0 V, so MN2 and MN3 are weak and D alone keeps the state; the two-finger sizing flips at about 11 fC at tt and the study found no q10p sizing, writable or not, that recovers from 50 fC in read at every corner
     - serious
     - the binding strike_1to0 row stays in hold, where the documents judge this cell; read-bias strikes run at every corner in the same bench and are printed by the project's stretch row strike_read, and the read critical charge goes into the datasheet; the weakness belongs to the cell and is the target of the 14T cell of later work
     - strike bench in read bias and the stretch row strike_read in signoff/q10p_sky130.toml: the first landing missed at 7 of 18 points; the released cell misses on C and D at 16 of 18 points (all but sf_cold), and its least read critical charge is 8.8 fC for 1-to-0 and 5.9 fC for 0-to-1 (doc/q10p_sky130.md)
   * - D5
     - pull-downs halved by doubling their length raise the static series-noise read margin (299 to 347 mV at fs, 125 C, 1.4 V in the study), because with bitlines at VSS the pull-downs do not fight the read
     - minor
     - the fault stays in the list, is simulated and is listed as an expected miss with this reason; the cell is never weakened to catch it
     - pulldowns_halved fault entry, run by signoff's fault check: 253 mV at fs_hot, 1.4 V, as the released cell, so not caught; listed in signoff/pending
   * - D6
     - a series-noise search in a transient window overstates the margin, because once MN2 and MN3 are cut off B and C move only by subthreshold current (sources of 309 mV flip the cell after 1.35 us, while the static limit is 299 mV)
     - serious
     - the rsnm figure is a DC limit, the last point of a DC sweep of the common magnitude in 1 mV steps at which the stored state still holds
     - rsnm bench; noise_limit cases in tests/test_measure.py
   * - D7
     - a cross-check on a 6T alone cannot see a wrong sign on the D-fed sources or a transient window
     - serious
     - the series-noise code is also run in hold on a q10p whose A and D, and B and C, halves are sized alike, where it must equal the pair-tied butterfly within 5%, and removing any one source must never lower the figure
     - tests/test_margins.py: series noise equals the hold butterfly within 5% on two like-sized netlists and the 6T read butterfly within 5%, and no removal lowers the figure. A wrong sign on the D-fed sources moves the figure by more than 5% on both like-sized netlists; with the first landing's 0.42/0.5 pull-ups it moved the released devices' figure by only 2% and was a listed miss; with the released 0.42/0.25 pull-ups that case passes
   * - D8
     - the locked rsnm rows still described the figure as the smaller butterfly lobe
     - serious
     - the rows now name the series-noise DC limit, and the limit of 120 mV is unchanged
     - lock copies in signoff/, compared by signoff's lock check


Sense amplifier on SKY130
-------------------------

The sense amplifier departed from the plan in its offset bench (no `reset` between trials, one row
figure a run) and in its floorplan. A reader with no part in the work reviewed those departures on
the first signed-off layout, by copies of signoff's decks run in a folder of its own. Each case below
was shown by those runs, and each fix was then built and run again.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - A1
     - the row read the midpoint of the two search sides' flip points, so hysteresis gated nothing: with the reset phase cut to 0.3 ns at ss, -45 C, 1.4 V the flip points were -20.75 and +20.56 mV and the row read -0.10 mV
     - serious
     - the row's figure is the flip point of the larger magnitude over both sides and both common modes; the midpoint is printed as offset_cm_mv
     - tests/test_offset.py: a stand-in with 110 mV of hysteresis about 0 reads -55 mV, and 80 mV about +10 mV reads +50 mV
   * - A2
     - INP and INN were wired unlike (INP to CLKB 1.16 fF against INN 0.99 fF, INP to P 1.37 fF against INN to Q 1.52 fF), and the ideal input sources hid it; on 20 fF floating inputs the offset without mismatch was +7.35 mV at tt, 1.4 V
     - serious
     - gate contact levels mirror about each row's middle, and every trunk runs as far as its mirror; the bench's inputs are bitlines of 24.3 fF that float from 50 ps before the CLK edge
     - `make symmetry` after signoff: every extracted coupling within 0.05 fF or 5% of its mirror's (tests/test_symmetry.py); sa_offset_corners on the floating bitlines, at most 10.30 mV at ss_cold, 1.4 V since trials decide on resolved outputs (0.24 mV before)
   * - A3
     - the input pair's Pelgrom figure leaves the cross-coupled PMOS out, so a halved spread would still read 0.65 and 0.94 of it and pass the factor of two
     - serious
     - `make pelgrom` also compares each supply end with a figure that weights every pair's Pelgrom sigma by the offset a threshold shift on it causes on the extracted netlist, within a factor of 1.4
     - tests/test_offset.py: cases just past 1.4 and 1/1.4 of that figure at either supply fail
   * - A4
     - the stated reason for leaving out `reset` was wrong: `reset` keeps the sample when the sources are altered again after it; the reset had put the inputs back to their netlist value
     - minor
     - the note and the docstring say why the deck keeps one parse (its `.ic`-like preset is altered between trials), not that a reset redraws the sample
     - doc/sa_sky130.md
   * - A5
     - the hysteresis at the cold corners at 1.4 V comes from incomplete reset (X - Y of -1.5 mV at the CLK edge at ss, -45 C), not from trials read by the sign of Y - X
     - minor
     - reworded; A1 now counts it against the row
     - sa_offset_corners (0.24 mV at ss_cold and sf_cold, 1.4 V on the deck that read Y against X; see B3)
   * - A6
     - the resolve trial checked only OUTP rising
     - minor
     - a second trial 50 mV below the offset from decision 1 must make OUTN cross VDD/2, and the slower one is the figure
     - tests/test_offset.py: a stand-in whose X side regenerates slower fails just past the limit


SG13G2 closure
--------------

A schematic closure study of the SG13G2 cell, with lumped wiring on each node and a stick floorplan
from the kit's rules, changed the plan, and a reader with no part in the change worked cases through
it. The cases that the cell itself answers are kept here. The read and pattern benches that start from
a just-written bitline (E3) and `make mc` (E6) belong to later parts and are named as such.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - the first SG13G2 landing's strike recovery was 2.80 ns at ss, 125 C, 1.0 V, because its storage nodes carried 1.2 to 2.0 fF of extracted wiring; the same sizing recovered in 1.48 ns without it
     - serious
     - SG13G2 gets its own compact floorplan, and each storage node's extracted wiring is printed against a target of about 0.95 fF
     - `make wiring` (howl/benches/cell/wiring.py, tests/test_wiring.py); strike_1to0 is met on the compact cell, slowest B at 1.927 ns at ss_hot, 1.0 V, while A, B and C carry 1.839, 1.589 and 1.654 fF, over the target (doc/q10p_sg13g2.md, node wiring and sizing attempts)
   * - E2
     - the stick's 12.0 um2 left out the cell-edge Activ space and the dog-bone contacts of the 0.15 um devices
     - serious
     - the stick is redone with every term before drawing, and the area row is closed on the drawn cell
     - the width terms in doc/q10p_sg13g2.md; drawn 3.57 by 3.19 um (11.388 um2) and 11.867 um2 by the bounding box that the area row measures, with MP1 and MP3 at 0.8 um and MP2 and MP4 at 0.5 um; the bitline contacts cannot be shared, because the mirrored rows meet at the VSS edge
   * - E3
     - two 0.20/0.13 NMOS in series precharge a bitline too slowly
     - serious
     - the off precharge stack is two 0.5/0.13 NMOS
     - the hold_column bench draws that stack on each bitline; the read and pattern benches on SG13G2 and the precharge time belong to the array on SG13G2 (pending array_sg13g2:spec)
   * - E6
     - wtrip_mc on SG13G2 with the compact sizing had a least of 103.2 mV over 40 samples in the schematic study, and shorter MP1 and MP3 lower it
     - serious
     - area and write trip are traded on the drawn cell with the 40 fixed samples, and the least and sigma of every attempt are recorded
     - wtrip_mc on the released cell: least 114.01 mV, mean 157.5, sigma 18.8 mV at tt, 1.0 V; attempt 2 (MP1 and MP3 at 0.9 um) 123.05 mV, sigma 20.2 mV (doc/q10p_sg13g2.md); the 1000-sample tail waits for `make mc`


Measures with a sense
---------------------

Second simulations of the SKY130 array and sense amplifier, written apart from the project's benches,
agreed with every claimed figure within 22% and found measures that could not see a fault of the kind
they exist for. Each case below was then built and run on the released layouts.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - read_split took abs(V(BL) - V(BLB)), so a swapped cell or port that raises BLB for a stored 1 passed, and so did a pair split before the WL edge
     - serious
     - the split counts only in the direction of the stored value, interpolated between time points; a split the other way, or one already 50 mV at the WL's 50% point, stops the run
     - tests/test_read.py on a stand-in array and on vectors; read_split 0.2026 ns at sf, -45 C, 1.4 V (doc/array_sky130.md)
   * - B2
     - the bitlines beside the pairs read stayed low, the least coupling onto the split
     - minor
     - BL1 rises beside BLB0 and BLB14 beside BL15 in the same read, and their couplings to the pairs stay in the cut array
     - at sf, -45 C, 1.4 V the figure went from 0.1804 to 0.2026 ns on the cut array; the whole array gives 0.1999 ns
   * - B3
     - the offset search decided on V(Y) > V(X) at the end of the phase, where the latch had not resolved inputs within about 10 mV at sf and ss, -45 C, 1.4 V, and read 0.244 mV there
     - serious
     - a trial decides only when one output ends above 90% of VDD and the other below 10%; an unresolved trial counts as the side's previous decision
     - tests/test_offset.py on a stand-in with an unresolved band; sa_offset_corners 10.30 mV at ss_cold and 9.33 mV at sf_cold, 1.4 V (doc/sa_sky130.md)
   * - B4
     - two faults of a random draw on the schematic (MN2 and MP3 at twice their length) passed every binding row
     - minor
     - a draw gates nothing; each survivor stands in signoff/pending with its seed, and doc/q10p_sky130.md says whether a row should see it
     - tests/test_pending.py reads the rows and their seeds
   * - B5
     - the schematic's devices carried W and L only, so a 50 fC strike on C or D flipped the schematic at fs, 125 C, 1.4 V while the drawn cell recovers, and the MP3 survivor passed strike_1to0 on the schematic alone
     - serious
     - the schematic carries the drain and source areas and perimeters of the drawn layout on both kits
     - tests/test_junctions.py against `signoff extract` within 1%; the schematic's hold 1-to-0 critical charge on D at fs, 125 C, 1.4 V is 85.9 fC (41.0 before, 190.4 extracted), and the MP3 survivor fails strike_1to0 on it

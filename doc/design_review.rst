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
     - hold bench at VSS bitlines; rsnm (pending q10p_sky130:spec:rsnm)
   * - R1
     - 50 fC 1-to-0 strike on D with 0.42/2.0 um pull-ups on SKY130: D is still at 0.27 V after 2 ns
     - blocking
     - pull-ups start at 0.42/0.5 um, and strike recovery is part of the sizing loop
     - strike_1to0 (pending q10p_sky130:spec:strike_1to0)
   * - R2
     - a tapless bitcell signed off alone cannot tie its wells, so LVS cannot match bodies on VDD and VSS
     - blocking
     - VPB and VNB are ports, and the cell is signed off as a row cell between tap cells of our own
     - signoff drc and lvs of howl_q10p; tests/test_tap.py for the tap's ties
   * - R3
     - a butterfly half driven only at MN1 and MN4 has two DC solutions in read bias and can report RSNM near 0
     - serious
     - each half is driven from both nodes of one equal-valued pair, and each curve must match swept up and down
     - rsnm bench (pending q10p_sky130:spec:rsnm)
   * - R4
     - hold current summed over supply and bitline sources is wrong with bitlines at 0 V, where access leakage returns into a bitline source
     - serious
     - hold figure is the power that every source delivers, over VDD
     - tests/test_hold.py, a case where the current sum fails and the power sum passes at either bitline rail
   * - R5
     - pull-downs halved with bitlines at VSS: RSNM moves only through the halves' trip points and may stay above the row
     - serious
     - the fault is kept and simulated, and a miss is listed; the cell is never weakened to catch it
     - pulldowns_halved fault (not built yet, listed in signoff/pending)
   * - R6
     - a search with no flip leaves a failed measure, which voids the run, so a fault shows as a crash
     - serious
     - flip tests use measures that always evaluate, and expected misses are listed in may_fail
     - wtrip and strike benches (pending)
   * - R7
     - SG13G2 write trip at fs, -45 C, 1.0 V is 89 mV in calibration, and the pattern test skipped the skewed cold corners
     - serious
     - SG13G2 write trip is a named risk, and the pattern row runs at sf_cold and fs_cold
     - locked pattern row; wtrip on SG13G2 (pending, SG13G2 issue)
   * - R8
     - sense-amplifier offset only at tt would never see a latch that cannot resolve at ss, -45 C, 1.4 V
     - serious
     - a second locked row runs the offset bench without mismatch at every corner
     - sa_offset_corners (pending, sense-amplifier issue)
   * - R9
     - read-split cross-check from an operating point is capped by the weak pull-up and disagrees by more than 2
     - minor
     - the hand figure uses the initial read current with the 1 node at VDD
     - read bench cross-check (pending, array issue)
   * - R10
     - about 450 ngspice runs a kit and the array transients do not fit 60 minutes of CI on two cores
     - blocking
     - mismatch rows run at the lower supply only, the pattern is kept short, faults re-run one row each, and CI wall time is measured under ``taskset -c 0,1``
     - .ci/run prints its wall time
   * - R11
     - SG13G2 hold with A at 1: five devices at full VDS give about 5.0 nA against a 5 nA row
     - serious
     - the budget counts all five; a hold bias with the access device off full VDS is the one knob left
     - hold_leakage on SG13G2 (pending, SG13G2 issue)
   * - R12
     - SKY130 write at sf, -45 C, 1.4 V needs about three times the access W/L, which pushes the cell towards 19 to 20 um2
     - serious
     - write trip, area and leakage are swept together before the sizing is frozen; the layout reflows with the access width
     - tests/test_layout.py (reflow); wtrip and area rows
   * - R13
     - tap rows spaced by distance alone leave a short last group, so removing one tap row breaks no rule
     - serious
     - tap rows are spaced evenly with the fewest groups
     - tap-row fault (not built yet, array issue)
   * - R14
     - read-split budget at ss, -45 C, 1.4 V from an operating point gives about 2 ns against tens of picoseconds simulated
     - minor
     - the cross-check uses charge sharing with C_A and C_BL from the extracted netlist
     - read bench cross-check (pending, array issue)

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
     - simulated on the current sizing, the case does not occur (the first V(B) > V(A) level and the highest level that stays written agree within one sweep step at five corners), and the A=B point is unstable, so it resolves; the write-trip and critical-charge benches will still require all four nodes at the new state after WL returns
     - doc/second_review_study.md; wtrip and qcrit benches (pending)
   * - S2
     - a third state A=B=VDD, C=D=0 could hold itself, and no bench starts from it or from power-up
     - serious
     - simulated on the current sizing, the cell leaves that point and powers up valid at every corner and both supply ends; the startup bench keeps the case as a project row, and a planted sizing with weak main pull-downs fails it
     - spec row startup in signoff/q10p_sky130.toml; tests/test_startup.py

# CI time

The budget (architecture, Budgets; design review, E4): `.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1` ends within 60 minutes, and today's four configurations (q10p on both kits, the SKY130 array and sense amplifier) within 30, so that the SG13G2 array and sense amplifier and the peers fit. Every issue that adds a configuration adds its rows to the tables below and gives the whole run's time.

## Where the figures come from

| figure | source |
|---|---|
| CI wall time | the last line of `.ci/run` ("CI wall time: N s") |
| CI CPU time | `/usr/bin/time -v` around `taskset -c 0,1 bash .ci/run` (user and system seconds of every process of the run) |
| a configuration's wall and CPU | build/signoff/NAME.cpu, written by the Makefile's `signoff-NAME` target from bash's `time` around `signoff run` (children included) |
| a check's seconds | the check's "seconds" in build/signoff/NAME/report.json |
| a bench's runs and run-seconds | one folder a run under build/signoff/NAME/spec/BENCH/; a run's seconds are its log's last write less its command file's (`*.log.cmd`, written as the tool starts) |
| a fault's stages | build/signoff/NAME/faults/FAULT/{patch,build,run}.log.cmd and their logs, and the checks and items in faults/FAULT/run/report.json |
| pytest | pytest's own summary line and `--durations=10` |

`make profile` (howl/profile.py, tests/test_profile.py) prints the configuration, bench and fault tables from build/signoff after `make signoff`; CI runs it after the signoff runs. Run-seconds are wall seconds of each run: while two configurations share the two cores, a run takes about twice its CPU time, so run-seconds compare like with like only between runs made the same way.

The run-seconds were checked once against a stopwatch: `signoff sim signoff/sa_sky130.toml offset --corner sf_cold --at vdd=1.4 -j 1` under `taskset -c 1` (41 runs) took 233.8 s by the clock, and its runs' file times add up to 455.8 s. signoff kept two runs going at a time there (each run's command file is written before the previous run's log is last written), so the runs shared the one core, and 455.8 / 2 = 227.9 s is the clock time less 6 s of extraction and set-up. On 61667ec the same command took 314.6 s, and its runs add up to 616.0 s (308.0 s).

## Runs

| run | commit | how | wall | CPU (user + sys) |
|---|---|---|---|---|
| before | 61667ec | clean clone, empty HOME, `taskset -c 2,3 bash .ci/run`, started 2026-12-24 23:34 UTC at the same time as the after run | 4255 s | 7684 + 123 s |
| after | 99e674f | clean clone, empty HOME, `taskset -c 0,1 bash .ci/run`, started 2026-12-24 23:33 UTC | 3424 s | 6586 + 125 s |
| final | 0f4cce3 | clean clone, empty HOME, `taskset -c 0,1 bash .ci/run`, alone on the machine (see "Final run") | see below | see below |

Both verdict lists are the same: array_sky130 SIGNOFF PASS; q10p_sky130, q10p_sg13g2 and sa_sky130 SIGNOFF OPEN on their pending rows; pytest passes (479 passed and 2 listed misses before, 500 and 2 after).

This machine is a virtual one, and its speed changed by a factor of two within the hour. One plain ngspice DC sweep of a single SKY130 transistor, run on core 6 every five minutes while these runs went, took 4.3 to 9.6 s. The same commit 61667ec took 1888 s (user 3318 s) in a clean-clone CI under `taskset -c 0,1` earlier on 2026-12-24 (from about 22:40 UTC; that run's logs were lost when the machine restarted), and 4255 s in the before run above. The issue that asked for this work quotes 2945 s for eef35b8. Figures of different hours are therefore compared here only as ratios of runs made at the same time.

## Whole run

| phase | before (s) | after (s) |
|---|---|---|
| venv, `make all`, `make rules lvs-klayout` | 89.5 | 90.8 |
| pytest | 533.5 (one process) | 397.2 (`-n 2 --dist loadfile`) |
| signoff, from the first tool of the first configuration to the last report | 3558 (one configuration after another) | 2879 (two at a time, `make -j2 -O -k`) |
| pelgrom, symmetry, wiring, profile | 74 | 57 |
| whole run | 4255 | 3424 |

The phases come from the CI logs and from the command files' and reports' times under build/signoff.

## Configurations

| configuration | before: spec (s) | faults (s) | other checks (s) | before: wall (s) | after: spec (s) | faults (s) | other checks (s) | after: wall (s) | after: CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| array_sky130 | 672 | 30 | 32 | 734 | 1548 | 42 | 62 | 1591 | 1555 |
| q10p_sg13g2 | 1009 | 177 | 23 | 1209 | 1318 | 403 | 39 | 1723 | 1709 |
| q10p_sky130 | 789 | 172 | 12 | 973 | 1031 | 257 | 24 | 1290 | 1416 |
| sa_sky130 | 374 | 333 | 11 | 718 | 614 | 457 | 23 | 1073 | 1063 |
| sum | | | | 3634 | | | | 5677 | 5743 |

Before, each configuration ran alone on the two cores; after, two at a time. A configuration's wall therefore grows when it shares the cores, and the signoff phase shrinks (3558 to 2879 s), because one run's serial steps (extraction, LVS, a fault's rebuild, the last runs of a bench) leave a core idle that the other fills. The CI run got 196% of the two cores after. The 61667ec Makefile wrote no NAME.cpu, so the before CPU of a configuration is not known; the before wall is the sum of its checks' seconds.

## Benches

| configuration | bench | runs | before: run-seconds | before: slowest run (s) | after: run-seconds | after: slowest run (s) |
|---|---|---|---|---|---|---|
| array_sky130 | pattern | 10 | 1105 | 129.2 | 2567 | 310.1 |
| array_sky130 | read | 18 | 183 | 18.4 | 384 | 40.2 |
| q10p_sg13g2 | qcrit | 18 | 1097 | 74.4 | 605 | 35.7 |
| q10p_sg13g2 | wtrip | 58 | 431 | 8.2 | 814 | 16.4 |
| q10p_sg13g2 | startup | 18 | 247 | 16.0 | 565 | 35.6 |
| q10p_sg13g2 | strike | 18 | 106 | 7.2 | 239 | 16.2 |
| q10p_sg13g2 | rsnm | 58 | 98 | 7.4 | 261 | 28.0 |
| q10p_sg13g2 | hold | 1 | 21 | 21.5 | 95 | 95.0 |
| q10p_sky130 | qcrit | 18 | 697 | 44.1 | 292 | 21.6 |
| q10p_sky130 | rsnm | 58 | 451 | 12.9 | 794 | 20.6 |
| q10p_sky130 | wtrip | 58 | 222 | 4.8 | 460 | 10.1 |
| q10p_sky130 | startup | 18 | 115 | 8.9 | 274 | 20.8 |
| q10p_sky130 | strike | 18 | 76 | 5.7 | 198 | 14.2 |
| q10p_sky130 | hold | 1 | 0 | 0.4 | 1 | 0.5 |
| sa_sky130 | offset | 98 | 739 | 15.0 | 1212 | 26.3 |

The before columns are howl/profile.py's bench and fault tables computed on the before run's folders; the after columns are `make profile` in the after run. Benches whose runs did not change take about twice the run-seconds after, the cost of sharing the cores. qcrit falls to half or less even so (four cases a point instead of sixteen), and offset grows by less than the factor of two (32 transients a run instead of 48).

## Fault runs

Each fault run re-runs only the row it targets: every faults/FAULT/run.log.cmd passes `--only` with that check and its row (`--only =spec --items=ROW`, or `--only =drc` for the tap fault), and its report.json holds that one check.

| configuration | fault | checks run | before: patch and build (s) | before: run (s) | after: patch and build (s) | after: run (s) |
|---|---|---|---|---|---|---|
| array_sky130 | tap_column_removed | drc (6 items) | 20 | 9 | 30 | 11 |
| q10p_sg13g2 | access_shrunk | spec (1 item) | 15 | 117 | 41 | 176 |
| q10p_sg13g2 | feedback_rewired | spec (1 item) | 18 | 104 | 41 | 206 |
| q10p_sg13g2 | pulldowns_halved | spec (1 item) | 16 | 26 | 38 | 145 |
| q10p_sky130 | pulldowns_halved | spec (1 item) | 15 | 117 | 35 | 209 |
| q10p_sky130 | access_shrunk | spec (1 item) | 16 | 71 | 13 | 61 |
| q10p_sky130 | feedback_rewired | spec (1 item) | 12 | 72 | 35 | 146 |
| sa_sky130 | input_pair_unmatched | spec (1 item) | 2 | 331 | 5 | 451 |

The faults caught and missed are the same in both runs (caught: tap_column_removed, feedback_rewired and access_shrunk on both kits; missed and listed: pulldowns_halved on both kits and input_pair_unmatched).

## The cuts, each measured on its own

| cut | what changed | measured before | measured after | run |
|---|---|---|---|---|
| qcrit in signoff | signoff's qcrit deck bisects the four 0-to-1 cases in hold that qcrit_ratio reads; `howl bench qcrit`, `howl strike` and the datasheet keep all sixteen | SKY130 37.5 s, SG13G2 49.5 s a point | 10.7 s and 12.4 s a point; the least 0-to-1 charge is the same (15.137 fC and 9.7657 fC) | `signoff sim signoff/q10p_sky130.toml qcrit --corner ss_hot --at vdd=1.4 -j 1` and `signoff sim signoff/q10p_sg13g2.toml qcrit --corner ss_hot --at vdd=1.0 -j 1`, 61667ec on core 0 and 99e674f on core 1 at the same time |
| offset search | 8 full steps and 2 seeded (to 1.56 mV) instead of 12 and 6 (to 0.1 mV): 32 transients a run instead of 48 | 314.6 s for the 41 runs of sa_offset and sa_offset_corners at sf, -45 C, 1.4 V | 233.8 s; sa_offset_corners 8.59 mV against 9.33 mV there | `signoff sim signoff/sa_sky130.toml offset --corner sf_cold --at vdd=1.4 -j 1`, as above |
| pattern time step | largest step of the pattern run 50 ps instead of 20 ps | 86.9 and 87.2 s of user CPU a run | 36.5 to 51.1 s; the same bits read, every split within 10 mV | the ten pattern decks of the after run, run again by ngspice alone (doc/array_sky130.md, Pattern time step) |
| pytest over the cores | `pytest -n $(JOBS) --dist loadfile` (pytest-xdist) | 533.5 s in one process | 397.2 s on two workers, with the kit's simulator mode (below) | the before and after runs |
| strike tests | the three stand-in tests that read only the 1-to-0 hold charges bisect those four cases | 11.9, 11.5 and 10.5 s (whole suite, four workers on cores 4 to 7) | 1.9, 1.8 and 1.8 s | `pytest tests/test_strike.py -k "unequal_nodes or just_past_the_top"`, two workers on cores 4 and 5 |
| configurations side by side | `make signoff` runs the configurations two at a time (`-j$(JOBS)`, the machine's core count), each in its own build/signoff/NAME | signoff phase 3558 s | 2879 s | the before and after runs |

The offset cut moves each sample's offset by at most 0.73 mV, mostly away from zero, so the row's spread grows a little (doc/sa_sky130.md, Results). The qcrit and pattern cuts leave every figure that a row reads unchanged or within the figures given. Fault runs already re-ran only their row, so nothing was cut there.

### What the kit's simulator mode costs

`howl bench` and the other standalone runs now run SKY130 in the mode that the kit's start-up script sets (`ngbehavior=hsa`, README), as signoff does. In that mode ngspice takes about twice as long for the same analysis: the DC sweep of one transistor took 1.28 s of analysis time against 0.64 s without it, and the series-noise deck of the cell (rsnm at tt, 1.8 V) 13.2 s against 5.7 s (`ngbehavior=hs` alone 13.2 s, `ngbehavior=a` alone 5.1 s). signoff already ran in this mode, so the signoff runs did not change; pytest, which runs standalone decks, paid it. The 397.2 s of the after run include it (500 tests; on four workers, on cores 4 to 7 while the before and after runs used cores 0 to 3, they took 791 s of test time and 264 s of wall).

## The ten slowest tests (after run)

| seconds | phase | test |
|---|---|---|
| 81.81 | setup | tests/test_margins.py::test_removing_a_source_never_lowers_the_figure[MN1] |
| 61.57 | call | tests/test_strike.py::test_critical_charge_against_a_hand_figure |
| 36.55 | call | tests/test_margins.py::test_stepped_conditions_equal_separate_runs[rsnm-rsnm_mv] |
| 32.16 | call | tests/test_read.py::test_array_read_against_a_lumped_bitline |
| 27.78 | setup | tests/test_margins.py::test_series_noise_equals_butterfly_in_hold[balanced] |
| 25.92 | setup | tests/test_hold.py::test_hold_matches_hand_sum[tt] |
| 24.89 | call | tests/test_margins.py::test_stepped_conditions_equal_separate_runs[wtrip-wtrip_mv] |
| 24.01 | call | tests/test_strike.py::test_source_carries_the_asked_charge[c-0to1] |
| 22.82 | setup | tests/test_margins.py::test_series_noise_equals_butterfly_in_hold[released] |
| 22.81 | call | tests/test_strike.py::test_strike_command_prints_and_plots |

The first is the fixture that runs the series-noise bench eleven times, once with each gated device removed; the others run the cell's benches on the extracted or schematic netlist against a second simulation or a hand figure.

## Every row still judged

The values that signoff wrote (spec/values.csv) and the items of each report, before and after:

| configuration | values | points (row, where) | rows and their values | report items by check | values that differ |
|---|---|---|---|---|---|
| array_sky130 | 46 and 46 | 28 and 28, the same | pattern 10, read_split 36 | lock 2, drc 1, lvs 2, pex 1, lef 3, spec 3, rebuilt 2, faults 1, in both | none |
| q10p_sg13g2 | 278 and 278 | 172 and 172, the same | area 1, hold_leakage 17, rsnm 18, rsnm_mc 70, startup 18, strike_1to0 18, strike_read 36, wtrip 20, wtrip_mc 80 | lock 2, drc 2, lvs 4, pex 2, lef 6, spec 9, rebuilt 7, faults 3, in both | none |
| q10p_sky130 | 232 and 232 | 172 and 172, the same | area 1, hold_leakage 2, rsnm 18, rsnm_mc 43, startup 18, strike_1to0 18, strike_read 34, wtrip 19, wtrip_mc 79 | lock 2, drc 2, lvs 4, pex 2, lef 6, spec 9, rebuilt 13, faults 3, in both | none |
| sa_sky130 | 22 and 22 | 20 and 20, the same | sa_offset 4, sa_offset_corners 18 | lock 2, drc 1, lvs 2, pex 1, lef 3, spec 3, rebuilt 4, faults 1, in both | all 22, by the offset search's resolution |

Every row is judged at the same corners, supply ends and sample counts as before, and every q10p and array value is the same to the last digit.

## Final run

Commit 0f4cce3 (the after run's tree with the strike tests' cut, the finer gain search of `make pelgrom` and the pattern step cut), clean clone, empty HOME, `taskset -c 0,1 bash .ci/run`, from 2026-12-25 00:56 UTC, alone on the machine but for the calibration sweep on core 6. It passed (exit 0) with the same verdicts, 503 tests passed and 2 listed misses.

| figure | final run |
|---|---|
| CI wall time | 2982 s (49:42) |
| CPU | user 5737 s + sys 111 s, 196% of the two cores |
| venv, `make all`, `make rules lvs-klayout` | 75 s |
| pytest | 306.8 s |
| signoff phase | 2548 s |
| pelgrom, symmetry, wiring, profile | 52 s |
| calibration sweep during the run | 6.3 to 8.8 s (4.3 to 9.6 s over the night) |

| configuration | CPU (s) | wall (s) | spec (s) | faults (s) | other checks (s) |
|---|---|---|---|---|---|
| q10p_sky130 | 1597 | 1578 | 1146 | 430 | 21 |
| q10p_sg13g2 | 1533 | 1535 | 1139 | 395 | 24 |
| sa_sky130 | 1177 | 1013 | 723 | 288 | 23 |
| array_sky130 | 781 | 812 | 753 | 58 | 58 |

| configuration | bench | runs | run-seconds | slowest run (s) |
|---|---|---|---|---|
| array_sky130 | pattern | 10 | 1101 | 170.7 |
| array_sky130 | read | 18 | 305 | 31.5 |
| q10p_sg13g2 | wtrip | 58 | 676 | 15.6 |
| q10p_sg13g2 | startup | 18 | 518 | 33.5 |
| q10p_sg13g2 | qcrit | 18 | 502 | 35.0 |
| q10p_sg13g2 | strike | 18 | 235 | 16.0 |
| q10p_sg13g2 | rsnm | 58 | 190 | 19.4 |
| q10p_sg13g2 | hold | 1 | 116 | 116.4 |
| q10p_sky130 | rsnm | 58 | 904 | 26.1 |
| q10p_sky130 | wtrip | 58 | 454 | 10.4 |
| q10p_sky130 | qcrit | 18 | 362 | 23.5 |
| q10p_sky130 | startup | 18 | 322 | 21.8 |
| q10p_sky130 | strike | 18 | 205 | 15.5 |
| q10p_sky130 | hold | 1 | 1 | 0.6 |
| sa_sky130 | offset | 98 | 1430 | 27.9 |

| configuration | fault | patch and build (s) | run (s) | checks run |
|---|---|---|---|---|
| array_sky130 | tap_column_removed | 34 | 22 | drc (6 items) |
| q10p_sg13g2 | feedback_rewired | 31 | 238 | spec (1 item) |
| q10p_sg13g2 | access_shrunk | 42 | 196 | spec (1 item) |
| q10p_sg13g2 | pulldowns_halved | 33 | 122 | spec (1 item) |
| q10p_sky130 | pulldowns_halved | 33 | 351 | spec (1 item) |
| q10p_sky130 | feedback_rewired | 41 | 238 | spec (1 item) |
| q10p_sky130 | access_shrunk | 32 | 116 | spec (1 item) |
| sa_sky130 | input_pair_unmatched | 5 | 282 | spec (1 item) |

The array's pattern bench took half its CPU of the after run (configuration CPU 1555 to 781 s). The same configurations without a change between the after and final runs moved by -10% to +13% in CPU (q10p_sg13g2 1709 to 1533 s, q10p_sky130 1416 to 1597 s), which is how far this machine's speed moved between the two runs.

A second clean-clone run, of 6d42c36 (this note's first version, with the same code as 0f4cce3), from 2026-12-25 01:52 UTC under `taskset -c 0,1`, passed (exit 0) in 2876 s, user 5520 s + sys 108 s at 195%: pytest 353.4 s (503 passed, 2 listed misses), array_sky130 775 s wall and 742 s CPU, q10p_sg13g2 1430 and 1426 s, q10p_sky130 1440 and 1473 s, sa_sky130 946 and 1107 s. The calibration sweep took 5.2 to 7.6 s during it.

A third, of 21ec94d (the review's mends, the same decks), from 02:44 UTC, passed in 2851 s (pytest 407.5 s).

### The budget after the first round

The final run took 2982 s and the second 2876 s against the 1800 s of the budget. The run had no idle core left to fill (196%), so only less CPU could shorten it, and the second round below cut it.

## Second round of cuts

| cut | what changed | measured before | measured after | run |
|---|---|---|---|---|
| SKY130 model lines | a corner's section of sky130.lib.spice written out as its own .include lines instead of the .lib line (howl/kits/kit.py, `section_lines`), for every standalone run; ngspice reads every section of a .lib file with all its includes to select one | 6.45 s to load the models of the split cell's DC sweep | 0.28 s; the same drain current of one nfet at ss, 125 C and ff, -45 C (tests/test_models.py) | the deck of `howl bench rsnm` at tt, 1.8 V with the .lib line and with the lines, core 6 |
| series-noise sweep | each stored state has its own noise magnitude, swept while the other's stays at 0, first from 0 to VDD in 10 mV steps and then in 1 mV steps across the bracket where the state was lost (howl/benches/cell/split.py, `rsnm_stages`) | 6.78 s a signoff run (tt, 1.4 V, the kit's mode) | 1.70 + 1.49 s; the same figures at 80 corner points of both kits and 40 SKY130 mismatch samples | the signoff run folder's header and netlist, core 6, and the comparisons below |
| qcrit out of the configurations | qcrit_ratio divides by the 6T peer's charge, which no deck prints until the peer is drawn, so the configurations leave the qcrit deck out; the row reads "not measured" as before | 443 and 751 run-seconds (SKY130, SG13G2) in a run of all four configurations on four cores | none | signoff's note: "stretch row qcrit_ratio, not measured: there is no [[bench]] named qcrit yet" |
| start-up and write-trip time steps | largest step 50 ns over the 100 us start-up run and 10 ns over each 1.5 us write trial, instead of the print step (2 ns and 1 ns) that ngspice takes by default | about 7 s a SG13G2 write-trip run | 1.2 to 1.6 s; start-up runs of both kits 31 s for 36 | below |
| fault builds | `make all` in signoff's copy no longer joins the calling make's job slots, and the array waits for cells | the CI on record failed: tap_column_removed's build ran cells and array side by side and Magic failed | the builds run one target after another (tests/test_makefile.py) | `make -j4 all` reproduced the failure ("magic printed no DRC count") |

The series-noise change is also a correction. With one magnitude for both states, the solver's gmin stepping where one state was lost knocked the other off a branch that still held, so that state printed the other's figure. Mismatch sample 22 at tt, 1.4 V on SKY130 lost its stored one at 413 mV beside the stored zero (412 mV), and at 435 mV with the stored-one instance alone in the deck; the per-state sweep gives 434 mV. In the SKY130 rsnm_mc row 37 of 40 samples had printed one value for both states and now print two, and on SG13G2 9 samples split. The least of each row is the same (374 and 245 mV), because the state lost first was never disturbed. The corner rows have symmetric states and did not change at any of the 80 points. The listed miss test_unequal_states_in_both_orders passes now (553 against 527 mV) and is no longer marked.

At all 36 signoff points of each kit the start-up runs at 50 ns give the same flags (every one valid); the state reached from the supply ramp differs at 15 points, which the row does not read. The write trip at 10 ns moves by at most 0.48 mV over the 116 SKY130 values and 1.47 mV over the 116 SG13G2 values (mean +0.21 mV). The worst corner figures do not move (110.059 and 111.816 mV), and the least SG13G2 mismatch sample goes from 114.014 to 115.479 mV. The figure itself depends on the step at that level: at tt, 1.0 V on SG13G2 it is 153.56 mV at 0.5 ns, 154.05 mV at 1 ns and 154.79 mV at 2, 5 and 10 ns, against a margin of 11.8 mV on the row.

## Run after the second round

Commit b9970b8, clean clone, empty HOME, `taskset -c 0,1 bash .ci/run`, from 2026-12-25 05:23 UTC, with the SG13G2 array as a fifth configuration. It passed (exit 0) in 1719 s: user 3225 s + sys 84 s at 192% of the two cores. pytest took 133.5 s (533 passed, 1 listed miss). The calibration sweep took 5.1 to 7.3 s during it. array_sg13g2 and array_sky130 end SIGNOFF PASS, and q10p on both kits and sa_sky130 SIGNOFF OPEN on their pending rows, as before.

| configuration | CPU (s) | wall (s) | spec (s) | faults (s) | other checks (s) |
|---|---|---|---|---|---|
| sa_sky130 | 876 | 475 | 264 | 210 | 13 |
| array_sky130 | 622 | 618 | 587 | 30 | 48 |
| array_sg13g2 | 536 | 552 | 496 | 56 | 88 |
| q10p_sg13g2 | 447 | 436 | 239 | 195 | 20 |
| q10p_sky130 | 434 | 457 | 245 | 212 | 13 |

| configuration | bench | runs | run-seconds | slowest run (s) |
|---|---|---|---|---|
| array_sg13g2 | pattern | 10 | 581 | 62.9 |
| array_sg13g2 | read | 18 | 375 | 42.9 |
| array_sky130 | pattern | 10 | 775 | 93.7 |
| array_sky130 | read | 18 | 346 | 36.6 |
| q10p_sg13g2 | strike | 18 | 153 | 8.8 |
| q10p_sg13g2 | rsnm | 58 | 144 | 15.1 |
| q10p_sg13g2 | wtrip | 58 | 105 | 2.1 |
| q10p_sg13g2 | hold | 1 | 26 | 26.2 |
| q10p_sg13g2 | startup | 18 | 23 | 1.4 |
| q10p_sky130 | rsnm | 58 | 252 | 8.8 |
| q10p_sky130 | strike | 18 | 125 | 7.5 |
| q10p_sky130 | wtrip | 58 | 69 | 1.3 |
| q10p_sky130 | startup | 18 | 18 | 1.1 |
| sa_sky130 | offset | 98 | 518 | 18.2 |

| configuration | fault | patch and build (s) | run (s) | checks run |
|---|---|---|---|---|
| array_sg13g2 | tap_column_removed | 27 | 28 | drc (5 items) |
| array_sky130 | tap_column_removed | 18 | 11 | drc (6 items) |
| q10p_sg13g2 | feedback_rewired | 28 | 165 | spec (1 item) |
| q10p_sg13g2 | pulldowns_halved | 29 | 98 | spec (1 item) |
| q10p_sg13g2 | access_shrunk | 30 | 37 | spec (1 item) |
| q10p_sky130 | feedback_rewired | 29 | 134 | spec (1 item) |
| q10p_sky130 | pulldowns_halved | 30 | 127 | spec (1 item) |
| q10p_sky130 | access_shrunk | 29 | 24 | spec (1 item) |
| sa_sky130 | input_pair_unmatched | 2 | 208 | spec (1 item) |

The run of commit 044ae73 (the first three cuts of this round, without the time steps and the SG13G2 array), from 04:44 UTC in the same way, passed in 2061 s with user 3932 s + sys 86 s; q10p_sg13g2 took 1173 s of CPU and q10p_sky130 841 s there.

Every row is judged at the same corners, supply ends and sample counts as in the final run of the first round: the same points in each values.csv (q10p_sky130 rows 1, 1, 18, 40, 18, 18, 18, 18, 40 points; q10p_sg13g2 the same; array_sky130 10 and 18; sa_sky130 2 and 18), and the same report checks. The values that moved are the series-noise mismatch samples (per-state magnitudes), the write trips (time step) and the SG13G2 cell's area row (11.867 to 11.885 um2, because the cell grew 5 nm in height for the array, doc/array_sg13g2.md).

### The budget: met

1719 s for today's four configurations and the SG13G2 array together, under the 1800 s of the budget; the four alone took 2379 s of the 3309 s of CPU. The ci:wall_time row has left signoff/pending.

## Run with six configurations

Commit 1b21164 adds the SG13G2 sense amplifier (sa_sg13g2) as a sixth configuration. Its clean-clone run (empty HOME, `taskset -c 0,1 bash .ci/run`, from 2026-12-25 06:37 UTC) passed (exit 0) in 2302 s, user 4421 s + sys 88 s at 195%, against the 60 minutes of the whole run. pytest took 121.1 s (556 passed, 1 listed miss). The verdicts are those of the run above, and sa_sg13g2 ends SIGNOFF OPEN on its unmatched-pair fault.

| configuration | CPU (s) | wall (s) | spec (s) | faults (s) | other checks (s) |
|---|---|---|---|---|---|
| sa_sg13g2 | 1459 | 1130 | 797 | 333 | 18 |
| sa_sky130 | 764 | 768 | 415 | 352 | 12 |
| array_sky130 | 556 | 550 | 514 | 36 | 36 |
| q10p_sg13g2 | 482 | 473 | 271 | 201 | 18 |
| array_sg13g2 | 459 | 480 | 416 | 63 | 46 |
| q10p_sky130 | 442 | 461 | 253 | 207 | 15 |

The SG13G2 offset bench is the costliest bench now (98 runs, 1584 run-seconds against 819 on SKY130), and its fault rebuilds the latch on both kits (`make sa`).

# HOWL

HOWL is a Python library that draws a soft-error-tolerant SRAM bitcell, a 16x16 array built from it and a latch-type sense amplifier once, and produces them for SKY130 and IHP SG13G2. The first cell is howl_q10p, a quad-node 10T cell with PMOS access devices (the Quatro 10T cell with its NMOS access devices replaced by PMOS), so the wordline is high in hold and the bitlines are precharged low.

## Set-up and test

Two commands do all the set-up on a fresh machine with the tools below:

```
make         # installs the package in build/venv and builds every layout, netlist and bench deck
make test    # pytest over every core, then signoff run on every configuration in signoff/ side by side, then make pelgrom, make symmetry, make wiring and make profile
make pelgrom # the sense amplifier's offset spread from the last signoff run against the Pelgrom hand figures
make symmetry  # every extracted coupling of one half of the sense amplifier against its mirror's, on both kits
make wiring  # the extracted wiring capacitance of the SG13G2 bitcell's storage nodes A to D, marked over the strike target
make rules   # the own SG13G2 rule script (LU.b, wide-line spacing) on each cell between two taps and on the 16x16 array
make lvs-klayout  # the SG13G2 kit's KLayout LVS on the bitcell between two taps, the 16x16 array and the sense amplifier
make profile # CPU and wall time of each configuration, bench and fault run of the last signoff runs (doc/ci.md)
```

`.ci/run` calls exactly these and then prints `signoff/pending`.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and every row of the specification, on what `make` built. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` |
| Magic | draws every layout from the Tcl that `howl` writes, and writes GDS |
| ngspice | runs the benches |
| netgen, KLayout | used by `signoff` for LVS and DRC |
| Python 3.11 or newer | the `howl` package, with Jinja2, NumPy, Matplotlib (bench plots), and pytest with pytest-xdist from PyPI |

The kits are read from `$PDK_ROOT` (sky130A and ihp-sg13g2).

## Commands

```
howl cell q10p --kit sky130 --out build/sky130    # schematic, layout, LEF, sizing table, symbol, tap cell
howl cell q10p_cr2 --kit sky130                   # the cell-ratio-two study variant
howl decks --kit sky130                           # the signoff decks of the plain benches
howl bench rsnm --kit sky130 --corner ss --temp -45 125 --vdd 1.4 1.95 [--extracted]
howl strike q10p --node A --edge 0to1 --kit sky130 [--read] [--corner fs --temp 125 --vdd 1.4] [--extracted]
howl array q10p --rows 16 --cols 16 --kit sky130 [--out DIR] [--no-drc]   # layout, schematic and LEF of the array (doc/array_sky130.md, doc/array_sg13g2.md)
howl cell sa_latch --kit sky130 --out build/sky130  # the latch sense amplifier's views
howl cell sa_latch --kit ihp-sg13g2 --out build/sg13g2  # on SG13G2, at the SKY130 sizes until they are re-closed at 1.0 V
howl sa latch --kit sky130 [--mc 40] [--corner C --temp T --vdd V] [--extracted] [--out DIR]
```

`howl sa latch` runs the offset bench on the sense amplifier's schematic (or extracted) netlist and prints the offset, the hysteresis between the two search sides and the resolve time for each input common mode. Without `--vdd` it runs both supply ends. With `--mc N` it runs N mismatch samples at tt (seeds 1 to N, the header that signoff writes), prints mean and 3 sigma against the Pelgrom hand figure of the input pair, and writes a histogram PNG into the run folder (build/work/sa by default). doc/sa_sky130.md describes the circuit and the bench.

`howl bench NAME` runs one bench on the schematic netlist (or, with `--extracted`, on the netlist that `signoff extract signoff/q10p_sky130.toml howl_q10p` wrote to build/extracted), prints its figures and writes a PNG of its curves into the run folder (build/work/bench by default). Each value is printed on a line of its own with the cell, kit, corner, supply and temperature, and, where a figure has one value for each, the stored state, write direction, start, sweep, strike case or column split in parentheses, as in `howl_q10p on sky130 tt, 1.8 V, 27 C: rsnm_mv = 292 (stored zero)`. The deck loads the models once for the corner and steps through every supply and temperature given, with `alterparam` and `reset`. Mismatch samples are not stepped there. They run under signoff (rows rsnm_mc and wtrip_mc), one sample to a run.

| bench | figures | row |
|---|---|---|
| hold | hold_nw, leak_na, once per state | hold_leakage (SKY130) |
| hold_column | hold_nw, leak_na, vbl_mv, vblb_mv, once per split of a 16-cell column with floating bitlines (k = 0 to 16 cells storing 1 on BL), SG13G2 only | hold_leakage (SG13G2, as bench hold) |
| startup | valid, from the balanced point and from a supply ramp | startup (project row) |
| rsnm | rsnm_mv, the series-noise read margin, once per state | rsnm, rsnm_mc |
| butterfly | hsnm_mv and rsnm_pairs_mv, the pair-tied butterfly in hold and in read | none |
| ncurve | svnm_mv, sinm_ua, wtv_mv, wti_ua, for node A swept up and down (-1 where it does not trip) | none |
| wtrip | wtrip_mv, once per write direction (0 where WL at 0 V does not write) | wtrip, wtrip_mc |
| strike | recovered (1-to-0 in hold), recovered_read (1-to-0 in read), once per node; recovered_0to1, once per node in hold and then in read; settle_ns, once per hold strike | strike_1to0, strike_read (project stretch row) |
| qcrit | qcrit_1to0_fc, qcrit_0to1_fc (hold), qcrit_read_1to0_fc, qcrit_read_0to1_fc, once per node, A to D | qcrit_ratio (stretch; needs the 6T peer, and the configurations run the deck once the peer is drawn) |
| read | split_ns, WL edge to a 50 mV bitline split on the extracted array, for columns 0 and 15 of row 0 | read_split (array) |
| pattern | failed_bits, corner words written and read back both ways on the extracted array | pattern (array) |
| offset | offset_mv (the flip point of the larger magnitude over both search sides and both common modes), and offset_cm_mv (the midpoint of the two sides), hysteresis_mv and resolve_ns once per common mode | sa_offset, sa_offset_corners |

The hold_column deck contains 17 columns of 16 cells, one for each split of the stored data, solved in one operating point. Each column has its own VDD and WL sources and no bitline source, and each bitline leaks to VSS through an off precharge device drawn as two 0.5/0.13 NMOS in series. The figure of a split is its column's power over 16, and the row is judged on every split. `python -m howl.benches.cell.columncheck NETLIST [--corner ff --vdd 1.32 --temp 125]` compares split 0 with single cells held at the column's bitline voltages (within 5%) and checks that the worst mixed split leaks at least as much as both uniform splits. It exits non-zero on a miss.

`howl strike` runs the qcrit and strike decks for one node, edge and bias, prints the critical charge and whether the cell recovers from the specification's 50 fC strike, and writes a PNG of the four node voltages and the source current.

rsnm, butterfly and ncurve drive the core gates apart from their nodes, so they rebuild the cell with its gates as ports from the netlist they are given. signoff runs them as commands (`python -m howl.benches.command BENCH`) on the netlist it hands over. The others are plain decks that `howl decks` writes to build/sky130/benches.

Without `--kit` the kit is sky130. An unknown kit exits non-zero and names the known kits. `--kit ihp-sg13g2` builds into build/sg13g2.

### Supply and temperature of a standalone run

`howl bench`, `howl strike` and `howl sa` check every supply and temperature they are given before anything runs. A point above the highest supply or outside the temperatures that HOWL accepts is refused with a `howl:` line on stderr and exit code 2, as an unknown kit is. A point that lies inside those limits but outside the specification's range is run, and a `note:` line says so.

| limit | SKY130 | SG13G2 | Kit field | outside it |
|---|---|---|---|---|
| highest supply HOWL runs | 1.98 V | 1.32 V | vdd_max | refused |
| accepted temperature | -55 to 150 C | -55 to 150 C | temp_accepted | refused |
| specification's supply | 1.4 to 1.95 V | 1.0 to 1.32 V | vdd_low, vdd_high | noted |
| specification's temperature | -45 to 125 C | -45 to 125 C | temp_spec | noted |

The highest supply stands for the devices' rated maximum, taken as 110% of the nominal supply of SKY130's 1.8 V devices (1.8 V) and of SG13G2's low-voltage devices (1.2 V); no kit document was read for it. On SG13G2 it is also the specification's upper supply end. Neither kit states a temperature range for its MOS models: the SKY130 model files give only the nominal temperature (tnom = 30 C for the 1.8 V devices) and SG13G2's cornerMOSlv.lib only TNOM = 27 C, so HOWL accepts -55 to 150 C, 10 C below and 25 C above the specification's range.

### The kit's simulator mode

Every standalone run writes the kit's start-up script into its run folder as `.spiceinit`, where ngspice reads it. On SKY130 this is libs.tech/ngspice/spinit, which sets `ngbehavior=hsa` and `ng_nomodcheck`, the mode in which signoff runs the SKY130 decks. On SG13G2 it is the kit's .spiceinit, which loads the OSDI models.

`howl bench hold --extracted --corner ff --temp 125 --vdd 1.95` was run on the netlist of `signoff extract signoff/q10p_sky130.toml howl_q10p`, once without the kit's mode (the bench as it was before) and once in it, and `signoff sim signoff/q10p_sky130.toml hold --corner ff_hot --at vdd=1.95` on the same layout. Each run gives the same leakage for both stored states:

| run | leak_na |
|---|---|
| `howl bench hold --extracted`, without the kit's mode | 2.5298 nA |
| `howl bench hold --extracted`, in the kit's mode | 2.5643 nA |
| `signoff sim` | 2.5643 nA |

tests/test_hold.py repeats this comparison and requires the two to agree within 0.1%.

## Layout of the repository

| folder | contents |
|---|---|
| howl/kits | kit data (devices, minima, grid, supply ends, models, Magic rc file) and drawing rules |
| howl/sizing.py, howl/sizes | sizing from named ratios, and the starting sizes |
| howl/templates | Jinja2 netlist templates |
| howl/prims | layout primitives that write Magic Tcl (`pair`, `cross_quad`, `mirror`, `guard_ring`, `tap_row`, `tile`, finger rows, contacts and wires) |
| howl/cells | cell netlists, the q10p, array and sense-amplifier layouts, Magic runs, the own well-tie check |
| howl/rules | the own SG13G2 rule script (KLayout Python) |
| howl/benches | the shared runner (render, ngspice, figures), measurement and plot helpers, the list of every bench, and the signoff command of the split and array benches |
| howl/benches/cell | the bitcell's bench templates, the split and strike benches, their plots, the hold cross-checks and the wiring report |
| howl/benches/array | the read and pattern benches and the cut-down of the extracted array |
| howl/benches/sa | the offset bench of the sense amplifier, its Pelgrom comparison, plots and mirror check |
| howl/views | LEF and xschem symbol writers |
| signoff | signoff configurations, the locked limits copies and the pending list |
| views | committed hand-over views, copied from build/ by `make views` and compared by signoff |
| tests | pytest; tests/cases holds own inputs and tests/fixtures files taken from elsewhere |
| doc | design notes and the design review table |

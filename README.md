# HOWL

HOWL is a Python library that draws a soft-error-tolerant SRAM bitcell, a 16x16 array built from it and a latch-type sense amplifier once, and produces them for SKY130 and IHP SG13G2. The first cell is howl_q10p, a quad-node 10T cell with PMOS access devices (the Quatro 10T cell with its NMOS access devices replaced by PMOS), so the wordline is high in hold and the bitlines are precharged low.

## Set-up and test

Two commands do all the set-up on a fresh machine with the tools below:

```
make         # installs the package in build/venv and builds every layout, netlist and bench deck
make test    # pytest, then signoff run on every configuration in signoff/
```

`.ci/run` calls exactly these and then prints `signoff/pending`.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and every row of the specification, on what `make` built. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` |
| Magic | draws every layout from the Tcl that `howl` writes, and writes GDS |
| ngspice | runs the benches |
| netgen, KLayout | used by `signoff` for LVS and DRC |
| Python 3.11 or newer | the `howl` package, with Jinja2, NumPy and pytest from PyPI |

The kits are read from `$PDK_ROOT` (sky130A and ihp-sg13g2).

## Commands

```
howl cell q10p --kit sky130 --out build/sky130    # schematic, layout, LEF, sizing table, symbol, tap cell
howl cell q10p_cr2 --kit sky130                   # the cell-ratio-two study variant
howl decks --kit sky130                           # the signoff decks of every bench
```

Without `--kit` the kit is sky130. An unknown kit exits non-zero and names the known kits. The layout of the SG13G2 cell is not drawn yet, so `--kit ihp-sg13g2` writes the netlist and sizing table and then stops with an error.

## Layout of the repository

| folder | contents |
|---|---|
| howl/kits | kit data (devices, minima, grid, supply ends, models, Magic rc file) and drawing rules |
| howl/sizing.py, howl/sizes | sizing from named ratios, and the starting sizes |
| howl/templates | Jinja2 netlist templates |
| howl/prims | layout primitives that write Magic Tcl (`tap_row`, contacts and wires) |
| howl/cells | cell netlists, the q10p layout, Magic runs, the own well-tie check |
| howl/benches | bench templates and their runner, and the hold cross-check |
| howl/views | LEF and xschem symbol writers |
| signoff | signoff configurations, the locked limits copies and the pending list |
| views | committed hand-over views, copied from build/ by `make views` and compared by signoff |
| tests | pytest; tests/cases holds own inputs and tests/fixtures files taken from elsewhere |
| doc | design notes and the design review table |

# Latch sense amplifier on SG13G2

howl_sa_latch on SG13G2 is the SKY130 latch (doc/sa_sky130.md) drawn from the same description and primitives with sg13_lv_nmos and sg13_lv_pmos. `howl cell sa_latch --kit ihp-sg13g2` writes its layout, schematic, LEF, symbol and sizing table into build/sg13g2, and `make sa` builds both kits.

## Sizing

The devices keep the SKY130 sizes and ratios (howl/sizes/sa_latch.toml, table ihp-sg13g2): an input pair of 8 fingers of 1.4/0.25 um and the other devices as ratios of it. At 1.0 V the latch resolves at every corner within the bench's 3 ns evaluation phase on the SG13G2 bitline loads below, the slowest at 1.33 ns (ss, -45 C, 1.0 V), so nothing was resized. The evaluation phase is the one of the SKY130 bench, 3 ns after the CLK edge, long enough for the slowest corner with more than half of it to spare.

## Layout

The roles of the metal levels move up one level on SG13G2, as in the bitcell: contacts land on Metal1, the straps are Metal2, the tracks Metal3 and the vertical trunks Metal4 with Via3 (Magic's `via3` and `metal4` types).

| rule key | value (um) | kit rule |
|---|---|---|
| via2_size | 0.20 | V3.a 0.19 with V3.c 0.005 of Magic's via3 type |
| via2_m2_end | 0.045 | V3.c1 0.05 less V3.c |
| via2_m3_end | 0.045 | M4.c1 0.05 less V3.c |
| m3_width | 0.20 | M4.a |
| m3_space | 0.21 | M4.b |

Via1 is 0.2 um square over the 0.16 um contacts, so each contact column's Metal1 is 0.21 um wide and its Metal2 strap 0.2 um, and a finger must be at least 0.34 um wide to carry the Via1. Short columns and tracks are lengthened to the Metal1 to Metal3 least areas. The layout is 9.12 by 43.50 um (396.7 um2).

## Bench

The offset bench is the SKY130 one, with each input on a bitline of the SG13G2 array (doc/array_sg13g2.md). On SG13G2 the two lines of a column run side by side, so the loads are not alike:

| load | SG13G2 (fF) | SKY130 (fF) |
|---|---|---|
| INP (BL0) to ground | 19.2 | 24.3 |
| INN (BLB0) to ground | 13.6 | 24.3 |
| INP to INN | 15.2 | in the above |

The ground loads are the extracted wiring of BL0 and BLB0 less their coupling to each other, with fifteen times one cell's device load in hold (0.44 fF, tests/test_read.py). BL0 has 10.0 fF of wiring to VDD that BLB0 lacks.

## Mismatch

signoff runs a SG13G2 mismatch sample on the `_mismatch` sections of the kit's corner libraries (cornerMOSlv.lib mos_tt_mismatch and the like) with `.option seed=N`, where every device draws a threshold shift of delvto_mm / sqrt(W L) at parse time (sg13g2_moslv_mod_mismatch.lib). `offset.mismatch_header` writes the same lines, so `howl sa latch --kit ihp-sg13g2 --mc 40` runs signoff's samples. The kit gives delvto_mm = 2.2 mV um for the PMOS and 3.9 mV um for the NMOS.

One 1.4/0.25 um PMOS (one input finger) in saturation at |VGS| = 0.5 V, |VDS| = 0.6 V was run with the mismatch header for seeds 1 to 40, and each sample's drain current was turned into a gate-voltage shift through the nominal device's gm. The shifts have a sigma of 3.43 mV against A_VT / sqrt(W L) = 3.72 mV (ratio 0.92), and sample 1 moved by 4.70 mV, 1.26 times that figure.

## Results

From `signoff run signoff/sa_sg13g2.toml --only spec -j 4` on cores 4 to 7 (branch sa22 of issue 22, 2026-12-25). Every trial resolved. Each figure is the flip point of the larger input magnitude.

| row | 1.0 V | 1.32 V | limit |
|---|---|---|---|
| sa_offset, mean and 3 sigma over 40 samples at tt | 12.70 and 11.64 mV (1.06 to 24.34 mV) | 17.87 and 14.40 mV (3.47 to 32.27 mV) | within +-50 mV |
| sa_offset_corners, every corner without mismatch | 11.72 to 14.06 mV | 17.19 to 19.53 mV | within +-50 mV |
| slowest resolve | 1.332 ns (ss, -45 C) | 0.636 ns (ss, 125 C) | 3 ns phase |

The mean offset of 12 to 20 mV comes with the unequal bitline loads: the same latch with 24.3 fF on each input and no coupling between them gave 0.78 mV at tt, 1.0 V without mismatch (`signoff sim signoff/sa_sg13g2.toml offset --corner tt --at vdd=1.0` before the loads were split), where the split loads give 12.50 mV. The 3 sigma of 11.6 mV at 1.0 V is 2.1 times the input pair's Pelgrom figure of 5.58 mV (3 sqrt(2) A_VT / sqrt(W L) over all 8 fingers), because the other devices' mismatch and the kickback add to it; `make pelgrom` splits that up for SKY130 and does not run on SG13G2 yet.

## Unmatched-pair fault

tests/faults/input_pair_unmatched.patch, the same patch as on SKY130, widens every finger of MPI2 by 20% in the description. From `signoff run signoff/sa_sg13g2.toml --only faults -j 4` (same branch and cores) it is not caught:

| supply | clean mean, 3 sigma (mV) | faulted mean, 3 sigma (mV) | faulted row figure (mV) |
|---|---|---|---|
| 1.0 V | +12.70, 11.64 | +1.09, 10.77 | -9.66 to +11.85 |
| 1.32 V | +17.87, 14.40 | -1.66, 14.67 | -16.33 to +13.01 |

The shift of -11.6 and -19.5 mV is of the size found on SKY130 with floating bitlines (-5.8 and -24.6 mV), where the wider device's kickback onto its own bitline cancels much of the width. On SG13G2 the clean latch's mean offset of +12.7 and +17.9 mV from the unequal bitline loads takes the shifted mean to near zero, so the faulted latch is better centred than the clean one. The fault stays a listed miss, and the latch is not weakened to catch it.

## Cross-checks

- `howl sa latch --kit ihp-sg13g2 --mc 40 --vdd 1.0 --extracted` on the netlist of `signoff extract signoff/sa_sg13g2.toml howl_sa_latch` gives a mean of 12.7 mV and a sigma of 3.879 mV for the row's figure, the same as the sa_offset row (12.70 and 3.88 mV), so both run the same samples.
- A 20 mV source in series with every MPI1 gate moves the offset by -20 mV within 10% on the schematic at tt, 1.2 V (tests/test_offset.py).
- The mismatch header and the kit's delvto_mm coefficients are tested, with a missing, garbled, negative or doubled coefficient failing (tests/test_offset.py).

- `make symmetry` holds every extracted coupling of one half against its mirror's on the SG13G2 latch as on SKY130 (X 26.324 and Y 26.328 fF, INP 10.972 and INN 10.977 fF, on the netlist of `signoff extract`).
- `make lvs-klayout` runs the kit's KLayout LVS on the latch, flat, and the netlists match (3.9 s).

## Not built yet

- `make pelgrom` reads the SKY130 configuration's results only. On SG13G2 the measured 3 sigma is 2.09 times the input pair's figure at 1.0 V and 2.58 times at 1.32 V, past the factor of 2 that its input-pair bar allows, so the every-pair figure (the gain runs of each pair) must be run there before the target can take SG13G2.
- A pytest case on the 40-sample sigma. The 40 samples were compared once (Cross-checks), and tests/test_offset.py runs samples 1 to 3 on the extracted latch and holds each at signoff's figure (tests/fixtures/sa_sg13g2_samples.txt, 18.6 s on two workers).

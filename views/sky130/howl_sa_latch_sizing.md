# howl_sa_latch sizing for sky130, written by howl.cells.sa

| role | fingers | W of each (um) | L (um) | W/L of all fingers | over one input device |
|---|---|---|---|---|---|
| input | 8 | 1.400 | 0.350 | 32.000 | 1.000 |
| tail | 4 | 2.400 | 0.150 | 64.000 | 2.000 |
| cross_p | 4 | 1.680 | 0.150 | 44.800 | 1.400 |
| cross_n | 4 | 0.420 | 0.150 | 11.200 | 0.350 |
| reset | 2 | 0.420 | 0.150 | 5.600 | 0.175 |
| first_n | 1 | 0.420 | 0.150 | 2.800 | 0.087 |
| first_p | 1 | 0.840 | 0.150 | 5.600 | 0.175 |
| output_n | 2 | 0.840 | 0.150 | 11.200 | 0.350 |
| output_p | 2 | 1.260 | 0.150 | 16.800 | 0.525 |
| clock_n | 2 | 0.840 | 0.150 | 11.200 | 0.350 |
| clock_p | 2 | 1.680 | 0.150 | 22.400 | 0.700 |

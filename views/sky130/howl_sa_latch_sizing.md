# howl_sa_latch sizing for sky130, written by howl.cells.sa

| role | fingers | W of each (um) | L (um) | W/L of all fingers | over one input device |
|---|---|---|---|---|---|
| input | 4 | 2.000 | 0.500 | 16.000 | 1.000 |
| tail | 2 | 2.400 | 0.150 | 32.000 | 2.000 |
| cross_p | 4 | 1.680 | 0.150 | 44.800 | 2.800 |
| cross_n | 4 | 0.420 | 0.150 | 11.200 | 0.700 |
| reset | 2 | 0.420 | 0.150 | 5.600 | 0.350 |
| first_n | 1 | 0.420 | 0.150 | 2.800 | 0.175 |
| first_p | 1 | 0.840 | 0.150 | 5.600 | 0.350 |
| output_n | 2 | 0.840 | 0.150 | 11.200 | 0.700 |
| output_p | 2 | 1.260 | 0.150 | 16.800 | 1.050 |
| clock_n | 2 | 0.840 | 0.150 | 11.200 | 0.700 |
| clock_p | 2 | 1.680 | 0.150 | 22.400 | 1.400 |

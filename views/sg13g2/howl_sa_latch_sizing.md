# howl_sa_latch sizing for ihp-sg13g2, written by howl.cells.sa

| role | fingers | W of each (um) | L (um) | W/L of all fingers | over one input device |
|---|---|---|---|---|---|
| input | 8 | 1.400 | 0.250 | 44.800 | 1.000 |
| tail | 4 | 3.360 | 0.150 | 89.600 | 2.000 |
| cross_p | 4 | 2.350 | 0.150 | 62.667 | 1.399 |
| cross_n | 4 | 0.590 | 0.150 | 15.733 | 0.351 |
| reset | 2 | 0.590 | 0.150 | 7.867 | 0.176 |
| first_n | 1 | 0.420 | 0.150 | 2.800 | 0.062 |
| first_p | 1 | 0.840 | 0.150 | 5.600 | 0.125 |
| output_n | 2 | 0.840 | 0.150 | 11.200 | 0.250 |
| output_p | 2 | 1.260 | 0.150 | 16.800 | 0.375 |
| clock_n | 2 | 0.840 | 0.150 | 11.200 | 0.250 |
| clock_p | 2 | 1.680 | 0.150 | 22.400 | 0.500 |

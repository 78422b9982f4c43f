# q10p sizing for ihp-sg13g2 (q10p), written by howl.sizing

| device | role | instances | W (um) | L (um) | W/L of each |
|---|---|---|---|---|---|
| MN1 | pulldown | 1 | 0.200 | 0.130 | 1.538 |
| MN3 | pulldown | 1 | 0.200 | 0.130 | 1.538 |
| MN2 | drive | 1 | 0.200 | 0.130 | 1.538 |
| MN4 | drive | 1 | 0.200 | 0.130 | 1.538 |
| MP1 | pullup | 1 | 0.150 | 0.800 | 0.187 |
| MP2 | pullup_cd | 1 | 0.150 | 0.500 | 0.300 |
| MP3 | pullup | 1 | 0.150 | 0.800 | 0.187 |
| MP4 | pullup_cd | 1 | 0.150 | 0.500 | 0.300 |
| MP5 | access | 1 | 0.650 | 0.500 | 1.300 |
| MP6 | access | 1 | 0.650 | 0.500 | 1.300 |

| ratio | definition | value |
|---|---|---|
| cell_ratio | MN1 over MP5 (all its fingers) | 1.183 |
| drive_ratio | MN2 over MN1 | 1.000 |
| pullup_ratio | MP1 over MP5 (all its fingers) | 0.144 |

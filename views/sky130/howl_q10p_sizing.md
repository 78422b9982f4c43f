# q10p sizing for sky130 (q10p), written by howl.sizing

| device | role | instances | W (um) | L (um) | W/L of each |
|---|---|---|---|---|---|
| MN1 | pulldown | 1 | 0.420 | 0.500 | 0.840 |
| MN3 | pulldown | 1 | 0.420 | 0.500 | 0.840 |
| MN2 | drive | 1 | 0.500 | 0.150 | 3.333 |
| MN4 | drive | 1 | 0.500 | 0.150 | 3.333 |
| MP1 | pullup | 1 | 0.420 | 0.250 | 1.680 |
| MP2 | pullup_cd | 1 | 0.420 | 0.250 | 1.680 |
| MP3 | pullup | 1 | 0.420 | 0.250 | 1.680 |
| MP4 | pullup_cd | 1 | 0.420 | 0.250 | 1.680 |
| MP5 | access | 2 | 1.590 | 0.200 | 7.950 |
| MP6 | access | 2 | 1.590 | 0.200 | 7.950 |

| ratio | definition | value |
|---|---|---|
| cell_ratio | MN1 over MP5 (all its fingers) | 0.053 |
| drive_ratio | MN2 over MN1 | 3.968 |
| pullup_ratio | MP1 over MP5 (all its fingers) | 0.106 |

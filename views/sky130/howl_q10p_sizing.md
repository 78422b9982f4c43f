# q10p sizing for sky130 (q10p), written by howl.sizing

| device | role | W (um) | L (um) | W/L |
|---|---|---|---|---|
| MN1 | pulldown | 0.420 | 0.500 | 0.840 |
| MN3 | pulldown | 0.420 | 0.500 | 0.840 |
| MN2 | drive | 0.840 | 0.150 | 5.600 |
| MN4 | drive | 0.840 | 0.150 | 5.600 |
| MP1 | pullup | 0.420 | 0.500 | 0.840 |
| MP2 | pullup | 0.420 | 0.500 | 0.840 |
| MP3 | pullup | 0.420 | 0.500 | 0.840 |
| MP4 | pullup | 0.420 | 0.500 | 0.840 |
| MP5 | access | 1.260 | 0.250 | 5.040 |
| MP6 | access | 1.260 | 0.250 | 5.040 |

| ratio | definition | value |
|---|---|---|
| cell_ratio | MN1 over MP5 | 0.167 |
| drive_ratio | MN2 over MN1 | 6.667 |
| pullup_ratio | MP1 over MP5 | 0.167 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output swing into 100 fF, the smaller of ckp and ckn, as a share of the supply | at least 90 | 93.1 | % | hot | 93.1 | 93.1 | met on the schematic |
| lower of the ckp and ckn duty cycles at half the supply | at least 47 | 45.2 | % | hot | 45.2 | 45.2 | missed on the schematic |
| higher of the ckp and ckn duty cycles at half the supply | at most 53 | 54.8 | % | hot | 54.8 | 54.8 | missed on the schematic |

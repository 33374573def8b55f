| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output swing into 100 fF, the smaller of ckp and ckn, as a share of the supply | at least 90 | 97.25 | % | cold | 97.25 | 97.25 | met on the schematic |
| lower of the ckp and ckn duty cycles at half the supply | at least 47 | 48.6 | % | cold | 48.6 | 48.6 | met on the schematic |
| higher of the ckp and ckn duty cycles at half the supply | at most 53 | 51.4 | % | cold | 51.4 | 51.4 | met on the schematic |

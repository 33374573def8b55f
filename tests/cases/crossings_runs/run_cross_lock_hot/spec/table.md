| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| free-running detuning above 24 x fref that injection lock holds | at least 4 | 11.209 | MHz | hot | 11.209 | 11.209 | met on the schematic |
| free-running detuning below 24 x fref that injection lock holds | at least 4 | -3.2 | MHz | hot | -3.2 | -3.2 | missed on the schematic |

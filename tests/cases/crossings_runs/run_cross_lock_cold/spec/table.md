| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| free-running detuning above 24 x fref that injection lock holds | at least 4 |  | MHz |  |  |  | not measured |
| free-running detuning below 24 x fref that injection lock holds | at least 4 |  | MHz |  |  |  | not measured |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Test-mode time-constant error, SX pin load included | at least -0.5, at most 0.5 | -0.45 | % | slow | -0.45 | -0.03 | met |

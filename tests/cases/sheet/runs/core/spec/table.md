| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the drawn core | at least 55 | 60 | deg | ff narrow=0 temp=-40 | 60 | 70 | met |

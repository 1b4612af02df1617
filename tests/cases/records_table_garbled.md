| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the Y-to-X follower with its load | at least 55 | 71.2 | deg

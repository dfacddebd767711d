| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the PTAT follower loop | at least 45 | 41.2 | deg | ss_cold_1v5 | 41.2 | 61.9 | missed on the schematic |

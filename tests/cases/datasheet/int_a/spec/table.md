| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settles to 0.1% within its phase | at most 0.1 | 0.09 | % | ss_hot spd=0 | 0.03 | 0.09 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| level shift | -20 to 20 | -78.2 | mV | sf_hot_3v0 | -78.2 | 35.1 | missed |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency within 0.136 fs +-10% | at least 0.1224, at most 0.1496 | 0.145 | x fs | ss_hot spd=0 | 0.13 | 0.145 | met on the schematic |
| settles to 0.1% within its phase | at most 0.1 | 0.25 | % | tt spd=0 | 0.05 | 0.25 | missed on the schematic |
| worst setup slack | at least 0 | -1 | ns | ss_hot spd=0 | -1 | 2 | missed on the schematic |
| model magnitude at fs/10 minus the transistors' | at least -0.3, at most 0.3 |  | dB |  |  |  | not measured |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast-mode 0.1% settling of a 1 V differential output step into 1 pF a side, worst of rising and falling, the whole extracted cell | at most 400 | 166.43 | ns | ss_hot fast=1 | 115.26 | 166.43 | met |

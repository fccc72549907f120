| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast-mode 0.1% settling of a 1 V output step into 1 pF, worst of rising and falling, the whole extracted cell | at most 400 | 163.27 | ns | ss_hot fast=1 | 112.73 | 163.27 | met |

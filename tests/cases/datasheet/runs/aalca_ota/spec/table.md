| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain of the extracted core alone, bench bias of 50 uA tail and 70 uA load, 1.5 pF load | at least 66 | 76.503 | dB | ff_hot fast=1 | 76.503 | 84.162 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain of the extracted core alone, bench bias of 50 uA tail and 70 uA load, 1.5 pF load | at least 66 | 80.53 | dB | tt fast=1 | 80.53 | 82.972 | met |

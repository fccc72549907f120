| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop differential DC gain of the extracted core alone, bench bias of 50 uA tail and 67 uA loads, output common mode held at 1.0 V, 1.5 pF a side | at least 66 | 73.485 | dB | ff_hot fast=0 | 73.485 | 81.37 | met |

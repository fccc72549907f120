| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain of the op-amp core, on the schematics | at least 66 | 79.881 | dB | ss_hot fast=1 | 79.881 | 82.984 | met on the schematic |

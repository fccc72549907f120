| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop differential DC gain of the op-amp core with its CMFB, on the schematics | at least 66 | 77.651 | dB | ss_hot fast=1 | 77.651 | 79.426 | met on the schematic |
| Common-mode clamp current over the settled holds of settle_fd's stimulus, share of the half tail current | at most 1 | 0.16193 | % | ff_hot fast=0 | 2.2924e-10 | 0.16193 | met on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Zero resistor Rz of the extracted cell over (1/gm6)(1 + CL/Cc), CL = 1.5 pF, at 1 MHz | at least 0.8, at most 1.25 | 1.2452 |  | ss_cold fast=1 | 0.89835 | 1.2452 | met |

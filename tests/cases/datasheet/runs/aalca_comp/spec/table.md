| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Zero resistor Rz of the extracted cell over (1/gm6)(1 + CL/Cc), CL = 1.5 pF, at 1 MHz | at least 0.8, at most 1.25 | 1.0821 |  | tt fast=1 | 1.05 | 1.0821 | met |

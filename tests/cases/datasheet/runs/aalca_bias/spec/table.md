| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up from a 100 us VDD ramp, all nodes at 0 V: M7's current within 10% of its final value | at most 150 | 86.39 | us | ss_cold fast=1 | 62.3 | 86.39 | met |

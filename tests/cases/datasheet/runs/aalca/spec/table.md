| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast-mode 0.1% settling of a 1 V output step into 1 pF, worst of rising and falling | at most 400 | 135.08 | ns | tt fast=1 | 135.08 | 135.08 | met on the schematic |
| Fast-mode supply current including bias, averaged over a reset and amplify cycle | at most 300 | 143.28 | uA | tt fast=1 | 143.28 | 143.28 | met on the schematic |
| Real-number model against the transistors: fast-mode 0.1% settling time error | at most 15 |  | % |  |  |  | not measured |
| Input-referred noise, 1 kHz to 10 MHz, fast mode, reset open (estimate: reset kT/C omitted) | at most 100 | 57.356 | uV | tt fast=1 | 57.356 | 57.356 | met on the schematic |
| Input-referred noise, 1 kHz to 2.5 MHz, slow mode, reset open (estimate: reset kT/C omitted) | at most 150 | 44.387 | uV | tt fast=0 | 44.387 | 44.387 | met on the schematic (stretch) |
| Fast-mode 0.1% settling at the typical corner, nominal sample: the figure of merit's time | at most 400 | 135.08 | ns | tt fast=1 | 135.08 | 135.08 | met on the schematic |
| Reset time after a MODE change until the held level lies within 1 mV of an amplifier kept in the new mode (fast = 1: into fast mode, 0: into slow mode) | at most 1 | 0.153 | us | tt fast=0 | 0.0804 | 0.153 | met on the schematic (stretch) |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast-mode 0.1% settling of a 1 V output step into 1 pF, worst of rising and falling | at most 400 | 163.21 | ns | ss_hot fast=1 | 112.7 | 163.21 | met |
| Slow-mode 0.1% settling of a 1 V output step into 1 pF, worst of rising and falling | at most 1600 | 436.89 | ns | ss_cold fast=0 | 234.2 | 436.89 | met |
| Phase margin by Tian's injection, loop closed at DC, worst of amplify and reset phases | at least 55 | 59.39 | deg | ff_hot fast=0 | 59.39 | 73.41 | met |
| Open-loop DC gain of the op-amp core | at least 66 | 79.527 | dB | ss_hot fast=1 | 79.527 | 82.587 | met |
| Input-referred noise, 1 kHz to 10 MHz, fast mode, reset open (estimate: reset kT/C omitted) | at most 100 | 68.169 | uV | ss_hot fast=1 | 49.346 | 68.169 | met |
| Input offset sigma, untrimmed, fixed-seed mismatch | at most 3 | 0.94822 | mV | tt fast=1, sigma of 30 samples | 0.94822 | 0.94822 | met |
| Fast-mode supply current including bias, averaged over a reset and amplify cycle | at most 300 | 144.21 | uA | tt fast=1 | 144.21 | 144.21 | met |
| Real-number model against the transistors: fast-mode 0.1% settling time error | at most 15 | 0.7231 | % | ss_hot fast=1 | 0.4157 | 0.7231 | met |
| Bias start-up, worse of two starts (a 100 us supply ramp from all nodes at 0 V; the supply at vdd with the core held in its zero-current state): time until the supply current stays within 10% of a final value of at least half the design current | at most 150 | 86 | us | ss_cold fast=0 | 63.55 | 86 | met |
| Supply rejection at 100 kHz, fast mode | at least 40 | 54.072 | dB | ff_hot fast=1 | 54.072 | 57.191 | met (stretch) |
| Input-referred noise, 1 kHz to 2.5 MHz, slow mode, reset open (estimate: reset kT/C omitted) | at most 150 | 53.882 | uV | ss_hot fast=0 | 37.125 | 53.882 | met (stretch) |
| Reset pedestal: output shift as the reset switch opens, larger magnitude of a 2 ns and a 200 ns RST edge, at reltol 1e-5 and vntol 1e-8 | at most 15 | 3.64 | mV | ff_hot fast=0 | 0.39617 | 3.64 | met |
| Held-output droop over a 1 ms slow-mode hold after the rising step, magnitude, at reltol 1e-5 and vntol 1e-8 | at most 1 | 0.12724 | mV/ms | ff_cold fast=0 | 0.021244 | 0.12724 | met |
| Fast-mode 0.1% settling at the typical corner, nominal sample: the figure of merit's time | at most 400 | 136.12 | ns | tt fast=1 | 136.12 | 136.12 | met |
| Fast-mode 0.1% settling on 10 fixed-seed mismatch samples, each held to the limit | at most 400 | 137.49 | ns | tt fast=1 sample 7 | 131.02 | 137.49 | met |
| Reset time after a MODE change until the held level lies within 1 mV of an amplifier kept in the new mode (fast = 1: into fast mode, 0: into slow mode) | at most 1 | 0.2105 | us | ss_hot fast=0 | 0.0498 | 0.2105 | met (stretch) |
| Real-number model against the transistors: input-referred noise of a seeded model run, 1 kHz to 10 MHz, fast mode, error | at most 20 | 4.1787 | % | ss_cold fast=1 | 3.4126 | 4.1787 | met |

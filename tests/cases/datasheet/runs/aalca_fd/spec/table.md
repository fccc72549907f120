| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast-mode 0.1% settling of a 1 V differential output step into 1 pF a side, worst of rising and falling | at most 400 | 166.37 | ns | ss_hot fast=1 | 115.21 | 166.37 | met |
| Slow-mode 0.1% settling of a 1 V differential output step into 1 pF a side, worst of rising and falling | at most 1600 | 313.04 | ns | ss_hot fast=0 | 191.35 | 313.04 | met |
| Differential-mode phase margin by Tian's injection, loop closed at DC, worst of amplify and reset phases | at least 55 | 65.34 | deg | ff_hot fast=0 | 65.34 | 79.82 | met |
| Common-mode loop phase margin by Tian's injection (in-phase probes), worst of amplify and reset phases | at least 55 | 59.89 | deg | ff_hot fast=0 | 59.89 | 71.6 | met |
| Open-loop differential DC gain of the op-amp core with its CMFB | at least 66 | 77.749 | dB | ss_hot fast=1 | 77.749 | 79.411 | met |
| Input-referred noise at VINP, 1 kHz to 10 MHz, fast mode, reset open (estimate: reset kT/C omitted) | at most 100 | 68.407 | uV | ss_hot fast=1 | 48.557 | 68.407 | met |
| Differential input offset sigma, untrimmed, fixed-seed mismatch | at most 3 | 1.2003 | mV | tt fast=1, sigma of 30 samples | 1.2003 | 1.2003 | met |
| Fast-mode supply current including bias and CMFB, averaged over a reset and amplify cycle | at most 300 | 233.1 | uA | tt fast=1 | 233.1 | 233.1 | met |
| Differential real-number model against the transistors: fast-mode 0.1% settling time error | at most 15 | 1.1003 | % | ss_cold fast=1 | 0.5255 | 1.1003 | met |
| Start-up, worst of four starts (a 100 us supply ramp from all nodes at 0 V; the supply at vdd with the bias core held in its zero-current state; with RST high, both outputs and both op-amp inputs at VDD, and at VSS): time until the supply current stays within 10% of a final value of at least half the design current and the output common mode within 20 mV of VCM | at most 150 | 86.27 | us | ss_cold fast=0 | 66.2 | 86.27 | met |
| Differential supply rejection at 100 kHz, fast mode, worst of the mismatch samples | at least 40 | 72.574 | dB | tt fast=1 sample 5 | 72.574 | 74.391 | met (stretch) |
| Input-referred noise at VINP, 1 kHz to 2.5 MHz, slow mode, reset open (estimate: reset kT/C omitted) | at most 150 | 54.832 | uV | ss_hot fast=0 | 37.82 | 54.832 | met (stretch) |
| Differential real-number model against the transistors: input-referred noise at VINP of a seeded model run, 1 kHz to 10 MHz, fast mode, error | at most 20 | 3.6575 | % | ff_hot fast=1 | 3.2422 | 3.6575 | met |
| Output common mode against VCM in reset, magnitude, on 30 fixed-seed mismatch samples, each held to the start-up row's band | at most 20 | 25.35 | mV | tt fast=1 sample 14 | 0.6308 | 25.35 | missed |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain ratio Cin/Cf of the extracted cell at 1 MHz, error from 4 | at least -0.5, at most 0.5 | -0.0772 | % | ff_cold | -0.0772 | -0.0633 | met |
| Reset switch resistance, reset closed, INN and OUT at the 1.0 V reset level | at most 1.5 | 1.3066 | kOhm | ss_hot | 0.55296 | 1.3066 | met |

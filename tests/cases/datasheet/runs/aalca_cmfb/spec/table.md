| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Static error of SENSE against the mean of OUTP and OUTN, outputs at 1.5 and 0.5 V both ways round, VCM 1.0 V | at most 1 | 0.00039294 | mV | ss_hot | 0.00039205 | 0.00039294 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mean supply current over the 32-bit pattern, bias current included | at most 1 | 0.059425 | uA | ff_hot tbit=0.0001 vcm=0.9 vid=0.006 | 0.035147 | 0.059425 | met |

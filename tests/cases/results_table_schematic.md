| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop gain | at least 84 | 86 | dB | ff_hot | 86 | 95 | met on the schematic |
| Step time | at most 40 | 38 | ns | tt | 31 | 38 | met on the schematic |
| Noise | at most 650 | 610 | uV | tt temp=125 | 610 | 610 | met on the schematic |
| Spread | at most 5 | 6 | mV | tt sample 9 | 2 | 6 | missed on the schematic |
| Sigma | at most 5 | 2.4 | mV | tt, sigma of 30 samples | 2.4 | 2.4 | met on the schematic |
| Model | at most 15 |  | % |  |  |  | not measured |

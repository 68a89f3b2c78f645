| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| full-scale current, code 63, IREF = 40 uA | at least 149.625, at most 165.375 | 152.799 | uA | ss_hot sample 1 | 152.799 | 160.73 | met |
| static INL, endpoint fit, worst code of 64 | at most 0.25 | 0.102558 | LSB | ff_cold sample 38 | 0.0175687 | 0.102558 | met |
| static DNL, worst step of 63 | at most 0.25 | 0.0940487 | LSB | ff_cold sample 40 | 0.0296716 | 0.0940487 | met |
| worst unit-current change, each unit alone into OUTP and into OUTN, output from 0.5 V to 2.5 V | at most 1 | 0.412 | % | ss_hot | 0.288 | 0.412 | met |
| settling to 0.5 LSB, full-scale steps and the carry from 31 to 32 both ways, 10 kOhm \|\| 1 pF | at most 200 | 96.7306 | ns | ss_hot | 42.3299 | 96.7306 | met |

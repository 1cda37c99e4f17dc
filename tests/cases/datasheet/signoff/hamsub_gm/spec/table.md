| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest deviation of the unit's large-signal gm from its small-signal gm over 80 mV peak differential input, outputs held at vcm, filter bias of tt at code 100 | at most 1 % | 0.2527 | % | ff_hot | 0.1798 | 0.2527 | met |

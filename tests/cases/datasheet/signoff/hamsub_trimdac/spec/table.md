| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest error of the 31 code steps and of the half step against half a mean step, in mean steps, 500 ohm to vcm on each output, 10 mismatch samples | at most 0.5 | 0.24567 |  | ss_cold sample 2 | 0.12012 | 0.24567 | met |

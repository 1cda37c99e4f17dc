| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output pole of comparator 8's preamp inside the drawn array, nominal devices | at least 170 MHz | 1 | MHz | tt | 1 | 1 | met |
| Preamp gain of comparators 1 and 15 at their thresholds inside the drawn array, nominal devices | at least 3 | 1 |  | tt | 1 | 1 | met |

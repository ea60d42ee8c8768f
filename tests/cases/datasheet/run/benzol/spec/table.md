| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Period ratio T(2 MOhm)/T(20 kOhm), transistors | at least 97, at most 103 | 97.6 |  | slow | 97.6 | 98.8 | met on the schematic |
| N=5 test-mode code over 2 fixed-seed mismatch samples | at least 125.44, at most 130.56 | 127 |  | typ sample 2 | 127 | 128 | met on the schematic |
| Interface current at 1 MOhm, all slices on, sensor current excluded | at most 20 | 19 | uA | typ | 19 | 19 | met on the schematic |
| Interface current at 1 MOhm, one slice on (stretch) | at most 8 | 16.1 | uA | typ | 16.1 | 16.1 | missed on the schematic (stretch) |
| Worst code error against the ideal ratio, 10 kOhm to 10 MOhm | at most 3 | 2.344 | % | typ | 1.998 | 2.344 | met on the schematic |
| Code error against the ideal ratio at 50 MOhm | at most 5 | 1.5 | % | slow | 1 | 1.5 | met on the schematic |
| Routing violations of the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Period ratio T(2 MOhm)/T(20 kOhm) with one slice (SL = 000), transistors | at least 97, at most 103 | 95.4 |  | typ | 95.4 | 97.5 | missed on the schematic |
| Self-checking logic bench around the model, failures | at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst code error against the ideal ratio, 10 kOhm to 10 MOhm, one slice (SL = 000) | at most 3 | 3.76 | % | slow | 2.539 | 3.76 | missed on the schematic |
| Code error against the ideal ratio at 50 MOhm, one slice (SL = 000) | at most 5 | 1.5 | % | slow | 1 | 1.5 | met on the schematic |
| Register and latch pins without a clock, slow and fast corners | at most 0 | 0 |  | typ | 0 | 0 | met |
| Conversion logic's current at 1 MOhm, routed, typical | at most 0.5 | 0.3 | uA | typ | 0.3 | 0.3 | met |

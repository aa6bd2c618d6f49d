| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock flag high within 15 us of enable, N = 16 | at most 15 | 9.7106 | us | slow | 8.8103 | 9.7106 | met |
| Static phase offset, reference to divided feedback, at lock after calibration, no pump trim | at most 200 | 251.5 | ps | fast | 19.127 | 251.5 | missed |
| Control voltage ripple at lock, peak to peak | at most 5 | 6.0396 | mV | slow | 4.361 | 6.0396 | missed (stretch) |
| Least overlap of adjacent bands over mismatch | at least 0.25 |  |  |  |  |  | not measured |
| Phase margin of the charge pump's unity-gain amplifier with its load | at least 45 | 72.679 | deg | tt | 72.679 | 72.679 | met |
| Highest control voltage at lock over N = 8 to 20 (model) | at most 0.85 | 0.7472 | V | fast | 0.5998 | 0.7472 | met |
| Process draws whose calibration leaves the lock voltage outside 0.35 to 0.85 V or fails to lock in 15 us (model) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Model lock time against the transistors, N = 16, typical | at most 20 |  | % |  |  |  | not measured |
| Worst setup slack of the routed logic over the slow and fast corners, 5% derate | at least 0 | -0.25 | ns | tt | -0.25 | -0.25 | missed |
| Unknown output bits after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |

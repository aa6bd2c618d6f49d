| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest band at vctrl 0.85 V, extracted core | at least 200 | 236.2 | MHz | slow | 236.2 | 358.84 | met |
| Lowest band at vctrl 0.35 V, extracted core | at most 80 | 66.117 | MHz | fast | 49.012 | 66.117 | met |
| Least overlap of adjacent bands over the narrower span, extracted core | at least 0.25 | 0.49402 |  | fast | 0.49402 | 0.62834 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply power in lock, output buffer loaded | at most 8 | 2 | mW | tt | 2 | 2 | met |
| Supply power in lock at every corner | at most 8 | 2.5 | mW | ff | 1.5 | 2.5 | met (stretch) |
| Integrated random jitter, 10 kHz to 25 MHz | at most 15 | 12 | ps | ss | 8 | 12 | met |
| Band 0 at vs_min at both ends of the temperature range | at most 400 | 356.7 | MHz | ff temp=-40 | 90.5 | 356.7 | met |
| Divider delay \| clock to fb | at most 500 | 301.25 | ps | ss | 160 | 301.25 | met |
| cold_start | at most 20 | 24.5 | us | ff | 10.3 | 24.5 | missed |

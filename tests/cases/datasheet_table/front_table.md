| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| own row: detector swing of the extracted lofter_front at -40 dBm | at least 13.5 | 23.239 | mV | ff_hot prf_dbm=-40 | 23.239 | 25.124 | met |

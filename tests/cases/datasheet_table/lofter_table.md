| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 1011 burst at -43 dBm recovered, typical | at most 0 | 0 | bits | tt prf_dbm=-43 | 0 | 0 | met on the schematic |
| 1011 burst at -50 dBm recovered, typical (stretch) | at most 0 | 3 | bits | tt prf_dbm=-50 | 3 | 3 | missed on the schematic (stretch) |
| wake threshold, detector-referred, slow DC ramp, 3 mismatch samples | at least 5.25, at most 19 | 6.25 | mV | ss_cold sample 1 | 6.25 | 12.75 | met on the schematic |
| input S11 at 433.92 MHz | at most -10 | -20.95 | dB | ss_cold | -34.6 | -20.95 | met on the schematic |
| model wake threshold against the transistors', input dBm, typical | at most 2 | 0.30707 | dB | tt | 0.30707 | 0.30707 | met on the schematic |
| test logic self-checking bench, failures | at most 0 | 0 | checks | tt | 0 | 0 | met on the schematic |
| test logic worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| own row: detector swing det_out - rep_out in the burst \| at two levels | at least 13.5 | 10.2 | mV | ss_hot prf_dbm=-43 | 10.2 | 25.35 | missed on the schematic |
| own row: wake threshold's mean less and plus three sigma over 3 samples | at least 5.25, at most 19 | 3.9 | mV | ss_cold, 3sigma of 3 samples | 3.9 | 14.6 | missed on the schematic |
| own row: largest move of det_out - rep_out on a 50 mV supply step | at most 3.9 | 3.3 | mV | ss_cold | 1.86 | 3.3 | met on the schematic |
| model_wake_level | at most -43 | -44.397 | dBm | tt | -44.397 | -44.397 | met on the schematic |

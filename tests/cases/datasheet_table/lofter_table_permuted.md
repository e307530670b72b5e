| Status | Unit | Row | Greatest | Margin | Least | Limit | Worst | Where |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| met on the schematic | bits | 1011 burst at -43 dBm recovered, typical | 0 | x | 0 | at most 0 | 0 | tt prf_dbm=-43 |
| missed on the schematic (stretch) | bits | 1011 burst at -50 dBm recovered, typical (stretch) | 3 | x | 3 | at most 0 | 3 | tt prf_dbm=-50 |
| met on the schematic | mV | wake threshold, detector-referred, slow DC ramp, 3 mismatch samples | 12.75 | x | 6.25 | at least 5.25, at most 19 | 6.25 | ss_cold sample 1 |
| met on the schematic | dB | input S11 at 433.92 MHz | -20.95 | x | -34.6 | at most -10 | -20.95 | ss_cold |
| met on the schematic | dB | model wake threshold against the transistors', input dBm, typical | 0.30707 | x | 0.30707 | at most 2 | 0.30707 | tt |
| met on the schematic | checks | test logic self-checking bench, failures | 0 | x | 0 | at most 0 | 0 | tt |
| not measured | ns | test logic worst setup slack, slow and fast corners, 5% derate |  | x |  | at least 0 |  |  |
| missed on the schematic | mV | own row: detector swing det_out - rep_out in the burst \| at two levels | 25.35 | x | 10.2 | at least 13.5 | 10.2 | ss_hot prf_dbm=-43 |
| missed on the schematic | mV | own row: wake threshold's mean less and plus three sigma over 3 samples | 14.6 | x | 3.9 | at least 5.25, at most 19 | 3.9 | ss_cold, 3sigma of 3 samples |
| met on the schematic | mV | own row: largest move of det_out - rep_out on a 50 mV supply step | 3.3 | x | 1.86 | at most 3.9 | 3.3 | ss_cold |
| met on the schematic | dBm | model_wake_level | -44.397 | x | -44.397 | at most -43 | -44.397 | tt |

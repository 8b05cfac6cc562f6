| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached (transistors, extracted bank) | at most 4.85 | 4.81 | GHz | slow | 4.7 | 4.81 | met on the schematic |
| highest frequency reached (transistors, extracted bank) | at least 5.1 | 5.2 | GHz | fast | 5.2 | 5.4 | met on the schematic |
| integrated jitter, estimated (model) | at most 1.5 |  | ps rms |  |  |  | not measured |
| supply power in lock (transistors) | at most 35 | 40 | mW | typical | 40 | 40 | missed on the schematic |
| largest up-down mismatch (transistors) | at most 5 | 2.5 | % | slow sample 2 | 0.5 | 2.5 | met on the schematic |
| reference spur (transistors and model) | at most -45 |  | dBc |  |  |  | not measured (stretch) |
| failed checks of the logic bench (Icarus) | at least 0, at most 0 | 0 |  | typical | 0 | 0 | met |
| cases run by the logic bench | at least 6 | 21 |  | typical | 21 | 21 | met |

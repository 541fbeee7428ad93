| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Passband gain, input to output, code 4 | at least 3.5, at most 4.5 | 3.871 | dB | fs_3v0_m40 | 3.871 | 3.871 | met on the schematic |
| Cutoff (-3 dB) at code 4, untrimmed | at least 0.7, at most 1.3 | 0.8213 | MHz | fs_3v0_m40 | 0.8213 | 0.8213 | met on the schematic |
| Attenuation at 30 MHz against the passband, code 4 | at least 53 | 26.9 | dB | fs_3v0_m40 | 26.9 | 26.9 | missed on the schematic |
| Overshoot of the step response, code 7 | at most 10 |  | % |  |  |  | not measured |

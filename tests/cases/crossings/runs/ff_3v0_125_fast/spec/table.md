| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Passband gain, input to output, code 4 | at least 3.5, at most 4.5 | 4.144 | dB | ff_3v0_125_fast | 4.144 | 4.144 | met on the schematic |
| Cutoff (-3 dB) at code 4, untrimmed | at least 0.7, at most 1.3 | 1.184 | MHz | ff_3v0_125_fast | 1.184 | 1.184 | met on the schematic |
| Attenuation at 30 MHz against the passband, code 4 | at least 53 | 28.4 | dB | ff_3v0_125_fast | 28.4 | 28.4 | missed on the schematic |
| Overshoot of the step response, code 7 | at most 10 | 4.0379 | % | ff_3v0_125_fast | 4.0379 | 4.0379 | met on the schematic |

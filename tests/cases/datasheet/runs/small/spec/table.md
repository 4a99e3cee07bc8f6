| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| five times the highest oscillator frequency over every band | at least 4.1 | 4.2164 | GHz | ss | 4.2164 | 4.52 | met on the schematic |
| 100 MHz spur at the 800 MHz oscillator | at most -42 | -40 | dBc | ff sample 1 | -91.5 | -40 | missed on the schematic |
| unity-gain frequency of the linear loop | at least 1.5, at most 2.5 | 1.655 | MHz | ss | 1.655 | 2.119 | met on the schematic |
| supply power in fallback mode, reported | no limit | 21.98 | mW | ff | 14.93 | 21.98 | measured on the schematic (stretch) |
| area estimate, reported | no limit |  |  |  |  |  | not measured |
| violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| smallest fall of the tank resonance from one trim code to the next | at least 10 | 80 | MHz | tt | 80 | 80 | met on the extracted layout |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at the corner tone | at least -3.4, at most -2.6 | -3.2 | dB | ff narrow=1 | -3.2 | -2.9 | met on the schematic |
| open-loop DC gain | at least 66 | 69 | dB | ff temp=85 | 69 | 75 | met |
| worst \|I/I_target - 1\| after trim | at most 5 | 3 | % | ss temp=27 vdd=1.62 | 1.5 | 3 | met |
| reported: bias error before trim | no limit | -4 | % | tt temp=27 vdd=1.62 | -4 | 12 | measured (stretch) |
| power, wide mode | at most 2.5 | 0.5 | mW | tt narrow=0 | 0.5 | 0.5 | met on the schematic |
| model against transistors | at most 0.25 |  | dB |  |  |  | not measured |
| largest voltage between two terminals | at most 1.98 | 2.2 | V | ff narrow=0 | 2 | 2.2 | missed on the schematic |

# Switch on-resistance

Made by `make switches` (benches/switches.tcl running benches/switches.sp) on the schematic cells at ss, res and cap high, 1.62 V. The maxima are taken from 0.25 to 0.95 V, the limit is 2 kohm for the bootstrapped switch there, for the transmission gate at 0.6 V and for the summing-node nfet at 0 V.

| Temperature (C) | bootsw max (kohm) | tgate max (kohm) | tgate at 0.6 V (kohm) | nsw at 0 V (kohm) |
|---|---|---|---|---|
| -40 | 0.42 | 159 | 0.909 | 0.389 |
| 85 | 0.633 | 6.26 | 0.912 | 0.576 |


# Supply sweep

Written by doc/supply.py from `make supply` (signoff 1.6c): the pulse bench at tt on each code, with the supply at five points from 1.62 to 1.98 V, the core extracted from its drawn layout (capacitance only) and drv, bias and buf as schematics. The run is outside CI. Pushing is the slope of a straight-line fit over the five points.

| Code | VDD (V) | fc (GHz) | bw (MHz) | Peak (mVpp) | Sidelobes (dB) | rise_fall |
|---|---|---|---|---|---|---|
| 0 | 1.62 | 3.8115 | 898 | 248 | 33.3 | 1.24 |
| 0 | 1.71 | 3.8020 | 842 | 275 | 23.4 | 1.18 |
| 0 | 1.80 | 3.7901 | 801 | 296 | 23.2 | 1.24 |
| 0 | 1.89 | 3.7814 | 773 | 313 | 22.1 | 1.15 |
| 0 | 1.98 | 3.7766 | 754 | 327 | 20.9 | 1.04 |
| 1 | 1.62 | 4.1966 | 924 | 253 | 33.3 | 1.35 |
| 1 | 1.71 | 4.1870 | 877 | 280 | 22.2 | 1.29 |
| 1 | 1.80 | 4.1879 | 845 | 296 | 21.4 | 1.23 |
| 1 | 1.89 | 4.1814 | 810 | 308 | 21.1 | 1.26 |
| 1 | 1.98 | 4.1732 | 780 | 320 | 20.7 | 1.14 |
| 2 | 1.62 | 4.5502 | 971 | 256 | 30.5 | 1.32 |
| 2 | 1.71 | 4.5484 | 931 | 273 | 30.3 | 1.42 |
| 2 | 1.80 | 4.5373 | 878 | 287 | 21.4 | 1.35 |
| 2 | 1.89 | 4.5300 | 840 | 300 | 21.3 | 1.37 |
| 2 | 1.98 | 4.5279 | 816 | 313 | 20.7 | 1.29 |

| Code | fc pushing (MHz/V) | Peak against supply (dB/V) |
|---|---|---|
| 0 | -100 | 6.61 |
| 1 | -58 | 5.48 |
| 2 | -70 | 4.79 |

# Supply sweep

Written by doc/supply.py from `make supply` (signoff 1.6c): the pulse bench at tt on each code, with the supply at five points from 1.62 to 1.98 V, the core extracted from its drawn layout (capacitance only) and drv, bias and buf as schematics. The run is outside CI. Pushing is the slope of a straight-line fit over the five points.

| Code | VDD (V) | fc (GHz) | bw (MHz) | Peak (mVpp) | Sidelobes (dB) | rise_fall |
|---|---|---|---|---|---|---|
| 0 | 1.62 | 3.8243 | 887 | 250 | 34.1 | 1.23 |
| 0 | 1.71 | 3.8134 | 829 | 276 | 23.7 | 1.18 |
| 0 | 1.80 | 3.8016 | 791 | 298 | 23.2 | 1.10 |
| 0 | 1.89 | 3.7937 | 767 | 315 | 22.1 | 1.14 |
| 0 | 1.98 | 3.7896 | 751 | 329 | 20.9 | 1.03 |
| 1 | 1.62 | 4.2169 | 924 | 256 | 34.8 | 1.33 |
| 1 | 1.71 | 4.2064 | 872 | 281 | 22.2 | 1.27 |
| 1 | 1.80 | 4.2050 | 835 | 296 | 21.5 | 1.22 |
| 1 | 1.89 | 4.1972 | 797 | 309 | 21.1 | 1.26 |
| 1 | 1.98 | 4.1886 | 767 | 322 | 20.6 | 1.15 |
| 2 | 1.62 | 4.5710 | 985 | 258 | 33.0 | 1.39 |
| 2 | 1.71 | 4.5714 | 928 | 275 | 31.1 | 1.42 |
| 2 | 1.80 | 4.5619 | 872 | 289 | 21.6 | 1.34 |
| 2 | 1.89 | 4.5561 | 836 | 304 | 21.2 | 1.37 |
| 2 | 1.98 | 4.5550 | 812 | 317 | 20.4 | 1.28 |

| Code | fc pushing (MHz/V) | Peak against supply (dB/V) |
|---|---|---|
| 0 | -99 | 6.59 |
| 1 | -73 | 5.34 |
| 2 | -53 | 4.96 |

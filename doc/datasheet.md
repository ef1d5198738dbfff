# Meaflick datasheet

Meaflick turns each 2 ns data pulse into one near-triangular RF burst at 3.8, 4.2 or 4.6 GHz. The transmitter is a dual-switch gated LC oscillator on an off-core 2 nH coil, with a gated differential buffer into a 100 ohm antenna. The rise is the envelope's growth at the open-loop gain A_OL while the gated tail runs, the fall is set by SW1's on-resistance across the tank, and a replica-biased PMOS clamp sets the tank's level. Figures come from the sign-off run named under Results, with the core extracted from its drawn layout (capacitance only) and the other blocks as schematics with estimated wire loads, or from the block bench named beside them. No figure comes from the model, which is not built yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the hub, 1 ohm source impedance in every bench |
| DATA | input | one 2 ns pulse for each transmitted one, asynchronous |
| EN | input | bias enable, low for sleep |
| READY | input | DATA starts a burst only while READY and EN are high when DATA rises |
| BAND1, BAND0 | input | code 0, 1, 2 for 3.8, 4.2, 4.6 GHz; code 3 is never applied |
| LP, LN | analog | tank nodes, bonded to the coil (100 fF of pad on each) |
| OUTP, OUTN | output | 100 ohm differential antenna, 100 fF of pad on each |

## Operation

drv holds READY and EN in a latch that is transparent while DATA is low. A burst whose DATA rose with both high runs its full width, and DATA that is already high when READY rises never starts one. In a burst, A falls first and opens SW1, and a local inverter on AB drives the kick capacitor into LP. B rises 128 to 219 ps after A and closes the tail switch, and BB falls 52 to 88 ps after B and turns on the header that supplies the PMOS pair. When DATA falls, BB rises 31 to 43 ps ahead of B, B falls, and A follows 26 to 48 ps later. BUF_EN rises 12 to 31 ps ahead of A and falls 1.87 to 2.56 ns after the burst, so the buffer passes the decay. drv takes 6.7 to 10.8 pJ a burst. These times are from the drv_tb bench at tt, ss_cold and ff_hot (`signoff sim signoff/meaflick.toml drv_tb`, schematic).

In the burst the cross-coupled pair grows the kick at A_OL (2.49 to 3.81 over the codes and corners) until the level clamp across LP and LN takes the excess drive. The clamp's threshold is ILVL times a poly resistor above cmr, a replica of the burst's common mode, so it follows neither the tail current nor the growth rate. When the tail opens, the header also opens, so the pair neither drives the tank nor pulls its common mode, and SW1 (poly through NMOS switches between two MIM-coupled nodes) carries 35 to 44% of the decay conductance. Two PMOS MOS capacitors on LP and LN, inverted while the tail is open, stand in for the pair's gate charge, so the decay rings near the burst's frequency.

Between bursts the tail, the header and the buffer are off and SW1 is on. Four small switches tie LP and LN to cmr, so each burst starts from the burst's own common mode. With EN low every block is off and no static path remains.

The bias block holds a constant-gm beta multiplier on res_high_po (IREF, 20.0 uA at tt, 15.8 uA at ss_cold and 28.6 uA at ff_hot), a buffer reference (IBUF, 10.0 uA at tt, -7.1% at ss_cold and +4.0% at ff_hot, a sum of PTAT and V_BE/R currents) and ILVL, a half copy of IBUF (5.0 uA at tt) for the level clamp. Each self-biased loop has its own start-up circuit. These currents are from the bias_tb bench at the three corners in the sign-off run (schematic).

## Blocks

| Cell | Contents | Current at tt |
|---|---|---|
| drv | DATA latch, non-overlapping drives for SW1 and SW2, BB = NAND(go, B) for the header, BUF_EN stretch, band decode | 8.5 pJ a burst (drv_tb), no static current |
| core: pair | LVT cross-coupled NMOS (130/0.15 um) and PMOS (110/0.35 um), fixed MIM, 2-bit MIM bank | |
| core: tail | SW1 (three poly segments with NMOS switches behind 17 um MIMs), kick, tail mirror with two band segments (76, 18 and 24 fingers of 4 um against two), tail switch, header, decay capacitors | burst only |
| core: level | common-mode replica (cmr) and idle hold, level clamp (120 um PMOS) with its replica, ILVL mirrors | about 32 uA while EN is high (ILVL and IREF mirrors) |
| bias | beta multiplier, PTAT and V_BE/R loops, ILVL copy, start-up, power-down | 47.7 uA (bias_tb) |
| buf | degenerated LVT pair (88 um, 195 ohm), 124 sink fingers a side against the diode's one, gated by BUF_EN, 200 ohm res_high_po loads | about 2.9 mA for about 4 ns |
| coil | 2 nH in series with 5.28 ohm, outside the IP | |

## Layout

layout/core.py draws the core alone with gdstk into build/gds/core.gds: the pair as a common-centroid arrangement with dummies, the tail mirror with dummies, SW1's segments and the tail switch beside the tail node, the bank's MIM units symmetric about LP and LN, the kick capacitor with its balance, and the level block. `signoff run signoff/core.toml` checks it (DRC in Magic and KLayout, LVS, capacitance extraction and the tank frequency on code 1).

![drawn core](core.png)

## Results

<!-- results: written by doc/results.py -->
From `signoff run signoff/meaflick.toml` (signoff 1.6c, verdict OPEN), simulated with the core extracted from its drawn layout (capacitance only) and drv, bias and buf as schematics with estimated wire loads, so signoff calls every row's netlist a schematic; no figure here comes from the model. Worst is the worst value over the corners and samples that the row covers.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Center frequency, band 0 (3.8 GHz +-5%) | at least 3.61, at most 3.99 | 3.7407 | GHz | ff_hot band=0 | 3.7407 | 3.7901 | met on the schematic |
| Center frequency, band 1 (4.2 GHz +-5%) | at least 3.99, at most 4.41 | 4.0878 | GHz | ff_hot band=1 | 4.0878 | 4.1965 | met on the schematic |
| Center frequency, band 2 (4.6 GHz +-5%) | at least 4.37, at most 4.83 | 4.3863 | GHz | ff_hot band=2 | 4.3863 | 4.6293 | met on the schematic |
| -10 dB bandwidth, band 0 | at least 500 | 723.64 | MHz | ff_hot band=0 | 723.64 | 977.89 | met on the schematic |
| -10 dB bandwidth, band 1 | at least 500 | 741.95 | MHz | ff_hot band=1 | 741.95 | 1008.8 | met on the schematic |
| -10 dB bandwidth, band 2 | at least 500 | 762.77 | MHz | ff_hot band=2 | 762.77 | 1033.6 | met on the schematic |
| Lower -10 dB edge, band 0 | at least 3.1 | 3.2659 | GHz | ss_cold band=0 | 3.2659 | 3.3898 | met on the schematic |
| Lower -10 dB edge, band 1 | at least 3.1 | 3.6921 | GHz | ss_cold band=1 | 3.6921 | 3.7655 | met on the schematic |
| Lower -10 dB edge, band 2 | at least 3.1 | 4.0049 | GHz | ff_hot band=2 | 4.0049 | 4.1126 | met on the schematic |
| Sidelobe suppression, band 0 | at least 20 | 19.46 | dB | ff_hot band=0 | 19.46 | 33.624 | missed on the schematic |
| Sidelobe suppression, band 1 | at least 20 | 18.854 | dB | ff_hot band=1 | 18.854 | 26.773 | missed on the schematic |
| Sidelobe suppression, band 2 | at least 20 | 19.781 | dB | ff_hot band=2 | 19.781 | 25.074 | missed on the schematic |
| Sidelobe suppression of 25 dB, band 0 | at least 25 | 19.46 | dB | ff_hot band=0 | 19.46 | 33.624 | missed on the schematic (stretch) |
| Sidelobe suppression of 25 dB, band 1 | at least 25 | 18.854 | dB | ff_hot band=1 | 18.854 | 26.773 | missed on the schematic (stretch) |
| Sidelobe suppression of 25 dB, band 2 | at least 25 | 19.781 | dB | ff_hot band=2 | 19.781 | 25.074 | missed on the schematic (stretch) |
| Envelope rise-to-fall ratio (10-90%), band 0 | at least 0.6, at most 1.6 | 1.415 |  | ss_cold band=0 | 0.88148 | 1.415 | met on the schematic |
| Envelope rise-to-fall ratio (10-90%), band 1 | at least 0.6, at most 1.6 | 1.3316 |  | ss_cold band=1 | 1.0604 | 1.3316 | met on the schematic |
| Envelope rise-to-fall ratio (10-90%), band 2 | at least 0.6, at most 1.6 | 1.4647 |  | ss_cold band=2 | 1.1284 | 1.4647 | met on the schematic |
| Peak differential output at the antenna, band 0 | at least 150 | 156.55 | mV | ss_cold band=0 | 156.55 | 343.32 | met on the schematic |
| Peak differential output at the antenna, band 1 | at least 150 | 186.65 | mV | ss_cold band=1 | 186.65 | 335.41 | met on the schematic |
| Peak differential output at the antenna, band 2 | at least 150 | 208.16 | mV | ss_cold band=2 | 208.16 | 324.9 | met on the schematic |
| Greatest peak differential output over corners, band 0 | at most 3960 | 343.32 | mV | ff_hot band=0 | 156.55 | 343.32 | met on the schematic |
| Greatest peak differential output over corners, band 1 | at most 3960 | 335.41 | mV | ff_hot band=1 | 186.65 | 335.41 | met on the schematic |
| Greatest peak differential output over corners, band 2 | at most 3960 | 324.9 | mV | ff_hot band=2 | 208.16 | 324.9 | met on the schematic |
| Center frequency under mismatch, band 0 | at least 3.61, at most 3.99 | 3.7833 | GHz | tt band=0 sample 6 | 3.7833 | 3.7979 | met on the schematic |
| Center frequency under mismatch, band 1 | at least 3.99, at most 4.41 | 4.1794 | GHz | tt band=1 sample 6 | 4.1794 | 4.1992 | met on the schematic |
| Center frequency under mismatch, band 2 | at least 4.37, at most 4.83 | 4.5282 | GHz | tt band=2 sample 8 | 4.5282 | 4.5504 | met on the schematic |
| -10 dB bandwidth under mismatch, band 0 | at least 500 | 789.37 | MHz | tt band=0 sample 6 | 789.37 | 822.8 | met on the schematic |
| -10 dB bandwidth under mismatch, band 1 | at least 500 | 829.56 | MHz | tt band=1 sample 6 | 829.56 | 867.47 | met on the schematic |
| -10 dB bandwidth under mismatch, band 2 | at least 500 | 862.49 | MHz | tt band=2 sample 6 | 862.49 | 900.49 | met on the schematic |
| Lower -10 dB edge under mismatch, band 0 | at least 3.1 | 3.3829 | GHz | tt band=0 sample 8 | 3.3829 | 3.3951 | met on the schematic |
| Lower -10 dB edge under mismatch, band 1 | at least 3.1 | 3.7513 | GHz | tt band=1 sample 8 | 3.7513 | 3.7712 | met on the schematic |
| Lower -10 dB edge under mismatch, band 2 | at least 3.1 | 4.079 | GHz | tt band=2 sample 8 | 4.079 | 4.1062 | met on the schematic |
| Center-frequency spread over ten pulses under supply ripple | at most 1 | 0.55648 | % | ss_cold band=2 | 0.17571 | 0.55648 | met on the schematic |
| Peak-output spread over ten pulses under supply ripple | at most 1 | 3.7417 | dB | ss_cold band=0 | 0.31995 | 3.7417 | missed on the schematic |
| Energy per pulse at 10 MHz PRF, bias and buffer included | at most 65 | 54.782 | pJ | tt band=0 | 51.409 | 54.782 | met on the schematic |
| OOK train at 10 MHz: slots in error | at most 0 | 0 |  | tt band=0 | 0 | 0 | met on the schematic |
| Whole IP with its logic, long sequence: slots in error | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bias reference settled to 1% after enable and after power-up | at most 1 | 0.9755 | us | ss_cold | 0.8785 | 0.9755 | met on the schematic |
| Model -10 dB bandwidth against the transistors | at most 10 |  | % |  |  |  | not measured |
| Controller self-checking bench: failures | at most 0 |  |  |  |  |  | not measured |
| Controller reset test: unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| Controller place and route: routing violations | at most 0 |  |  |  |  |  | not measured |
| Controller worst setup or hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Controller worst setup or hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Supply current with enable low, fast corner at 85 C | at most 1 | 0.055344 | uA | ff_hot | 0.055344 | 0.055344 | met on the schematic (stretch) |
| Open-loop gain fitted from the envelope's growth, core with its bias | at least 2 | 2.4938 |  | ss_cold band=0 | 2.4938 | 3.8075 | met on the schematic |
| Fall with SW1 over fall with SW1 held open (SW1 at least a third of the decay conductance) | at most 0.6666 | 0.65256 |  | ss_cold band=0 | 0.55807 | 0.65256 | met on the schematic |
| Tail mirror Vds - Vdsat in the burst | at least 50 | 11.839 | mV | ss_cold band=0 | 11.839 | 452.38 | missed on the schematic |
| Tank common mode 0.1 ns after tail-on against its burst value | at most 50 | 173.49 | mV | ss_cold band=2 | 81.246 | 173.49 | missed on the schematic |
| Buffer reference current within 10% of 10 uA | at least 9, at most 11 | 9.2931 | uA | ss_cold | 9.2931 | 10.402 | met on the schematic |
| Buffer reference at 0 C with low resistors, within 10% of 10 uA | at least 9, at most 11 | 11.89 | uA | ff_hot temp=0 | 11.89 | 11.89 | missed on the schematic |
| Buffer reference at 85 C with high resistors, within 10% of 10 uA | at least 9, at most 11 | 8.1512 | uA | ss_cold temp=85 | 8.1512 | 8.1512 | missed on the schematic |

| Goal | Limit | Value |
|---|---|---|
| vpp_spread_b0 (greatest over least peak output) | at most 1.4125 (3 dB) | 2.193 |
| vpp_spread_b1 (greatest over least peak output) | at most 1.4125 (3 dB) | 1.797 |
| vpp_spread_b2 (greatest over least peak output) | at most 1.4125 (3 dB) | 1.561 |

The extracted core's centre frequencies at each corner, with the least margin to a limit:

| Centre frequency | Limits (GHz) | tt (GHz) | ss_cold (GHz) | ff_hot (GHz) | Least margin |
|---|---|---|---|---|---|
| code 0 | 3.61 to 3.99 | 3.790 | 3.755 | 3.741 | 3.4% of 3.8 GHz |
| code 1 | 3.99 to 4.41 | 4.188 | 4.196 | 4.088 | 2.3% of 4.2 GHz |
| code 2 | 4.37 to 4.83 | 4.537 | 4.629 | 4.386 | 0.4% of 4.6 GHz |

The technique at each corner, from core_tb (the core with its bias and drivers) and the pulse bench in the same run. A_OL is fitted from the envelope's growth, the fall ratio is the 90 to 10% fall with SW1 over the fall with SW1 held open, and the tail margin is the mirror's Vds - Vdsat in the burst.

| Corner | Code | A_OL | Rise (ns) | Fall (ns) | Fall, SW1 open (ns) | Fall ratio | Tail margin (mV) | Tank (mVpp) | Output (mVpp) | env_gate | cm_err (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 3.02 | 1.08 | 0.743 | 1.22 | 0.611 | 222 | 1642 | 296 | 0.995 | 84.6 |
| tt | 1 | 3.14 | 0.997 | 0.697 | 1.2 | 0.58 | 296 | 1499 | 296 | 0.989 | 117 |
| tt | 2 | 3.14 | 1.01 | 0.664 | 1.19 | 0.558 | 349 | 1378 | 287 | 0.997 | 139 |
| ss_cold | 0 | 2.49 | 1.23 | 0.865 | 1.33 | 0.653 | 11.8 | 731 | 157 | 0.975 | 135 |
| ss_cold | 1 | 2.52 | 1.26 | 0.831 | 1.33 | 0.624 | 76.7 | 824 | 187 | 0.929 | 156 |
| ss_cold | 2 | 2.54 | 1.29 | 0.808 | 1.35 | 0.6 | 126 | 990 | 208 | 0.955 | 173 |
| ff_hot | 0 | 3.7 | 0.908 | 0.755 | 1.25 | 0.605 | 333 | 1956 | 343 | 0.955 | 81.2 |
| ff_hot | 1 | 3.81 | 0.839 | 0.704 | 1.23 | 0.571 | 418 | 1765 | 335 | 0.997 | 92.5 |
| ff_hot | 2 | 3.71 | 0.9 | 0.672 | 1.16 | 0.58 | 452 | 1596 | 325 | 0.981 | 98.9 |

Crossings (doc/crossings.md, `make crossings`, outside CI): 4 of 8 rows fail at one crossing or more: ibuf, startup, core_fall_ratio, core_tail_margin.
<!-- end of results -->

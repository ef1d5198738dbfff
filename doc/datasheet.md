# Meaflick datasheet

Meaflick turns each 2 ns data pulse into one near-triangular RF burst at 3.8, 4.2 or 4.6 GHz. The transmitter is a dual-switch gated LC oscillator on an off-core 2 nH coil, with a gated differential buffer into a 100 ohm antenna. The figures below are from schematic simulations with estimated wire loads. No layout is drawn yet, and no figure comes from the model, which is not built yet.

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

drv holds READY and EN in a latch that is transparent while DATA is low. A burst whose DATA rose with both high runs its full width, and DATA that is already high when READY rises never starts one. In a burst, A falls first and opens SW1, and a local inverter on AB drives the kick capacitor into LP, which leaves about 100 mV of differential step. B rises 97 to 175 ps later and closes SW2, and the tail mirror then carries its band's current. When DATA falls, B falls first and A follows 46 to 80 ps later. BUF_EN rises ahead of A and falls 2.65 to 3.46 ns after the burst, so the buffer passes the decay. These times are from the drv_tb bench at tt, ss_cold and ff_hot (schematic).

Between bursts the tail and the buffer are off and SW1 is on. Two 10 uA sinks hold the tank's common mode near 1.54 V while SW2 is open, so the tank starts 0.4 V above its burst level rather than at VDD. With EN low every block is off and no static path remains.

The bias block holds a constant-gm beta multiplier on res_high_po (IREF, 20 uA at tt, 0.79 times at ss_cold and 1.42 times at ff_hot) and a separate buffer reference (IBUF, 10 uA, a sum of PTAT and V_BE/R currents, -7.1% at ss_cold and +4.0% at ff_hot). Each self-biased loop has its own start-up circuit. These currents are from the bias_tb bench at the three corners (schematic).

## Blocks

| Cell | Contents | Current at tt |
|---|---|---|
| drv | DATA latch, non-overlapping drives for SW1 and SW2, BUF_EN stretch, band decode | 5 pJ a burst (drv_tb), no static current |
| core: pair | LVT cross-coupled NMOS (100/0.15 um) and PMOS (100/0.35 um), fixed MIM, 2-bit MIM bank | |
| core: tail | three SW1 segments, kick, tail mirror in three band segments (41, 49 and 60 fingers against the diode's one), SW2, common-mode hold | 1.2 mA (code 2) to 1.8 mA (code 0) in the burst (buf_tb) |
| bias | beta multiplier, PTAT and V_BE/R loops, start-up, power-down | 42.7 uA (bias_tb) |
| buf | degenerated LVT pair, 124 sink fingers a side against the diode's one, gated by BUF_EN, 200 ohm res_high_po loads | about 2.9 mA for about 5 ns |
| coil | 2 nH in series with 5.28 ohm, outside the IP | |

## Results

<!-- results: written by doc/results.py -->
From `signoff run signoff/meaflick.toml` (signoff 1.6c, verdict OPEN), simulated on the schematic netlists with estimated wire loads; no figure here comes from an extracted layout or from the model. Worst is the worst value over the corners and samples that the row covers.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Center frequency, band 0 (3.8 GHz +-5%) | at least 3.61, at most 3.99 | 3.6551 | GHz | ss_cold band=0 | 3.6551 | 3.8153 | met on the schematic |
| Center frequency, band 1 (4.2 GHz +-5%) | at least 3.99, at most 4.41 | 4.0666 | GHz | ss_cold band=1 | 4.0666 | 4.1794 | met on the schematic |
| Center frequency, band 2 (4.6 GHz +-5%) | at least 4.37, at most 4.83 | 4.5051 | GHz | ss_cold band=2 | 4.5051 | 4.5898 | met on the schematic |
| -10 dB bandwidth, band 0 | at least 500 | 641.36 | MHz | ff_hot band=0 | 641.36 | 706.45 | met on the schematic |
| -10 dB bandwidth, band 1 | at least 500 | 637.15 | MHz | ff_hot band=1 | 637.15 | 734.63 | met on the schematic |
| -10 dB bandwidth, band 2 | at least 500 | 655 | MHz | ff_hot band=2 | 655 | 787.19 | met on the schematic |
| Lower -10 dB edge, band 0 | at least 3.1 | 3.3019 | GHz | ss_cold band=0 | 3.3019 | 3.4946 | met on the schematic |
| Lower -10 dB edge, band 1 | at least 3.1 | 3.6993 | GHz | ss_cold band=1 | 3.6993 | 3.8519 | met on the schematic |
| Lower -10 dB edge, band 2 | at least 3.1 | 4.1115 | GHz | ss_cold band=2 | 4.1115 | 4.2314 | met on the schematic |
| Sidelobe suppression, band 0 | at least 20 | 21.467 | dB | ff_hot band=0 | 21.467 | 25.525 | met on the schematic |
| Sidelobe suppression, band 1 | at least 20 | 19.336 | dB | ff_hot band=1 | 19.336 | 25.394 | missed on the schematic |
| Sidelobe suppression, band 2 | at least 20 | 16.591 | dB | ff_hot band=2 | 16.591 | 25.287 | missed on the schematic |
| Sidelobe suppression of 25 dB, band 0 | at least 25 | 21.467 | dB | ff_hot band=0 | 21.467 | 25.525 | missed on the schematic (stretch) |
| Sidelobe suppression of 25 dB, band 1 | at least 25 | 19.336 | dB | ff_hot band=1 | 19.336 | 25.394 | missed on the schematic (stretch) |
| Sidelobe suppression of 25 dB, band 2 | at least 25 | 16.591 | dB | ff_hot band=2 | 16.591 | 25.287 | missed on the schematic (stretch) |
| Envelope rise-to-fall ratio (10-90%), band 0 | at least 0.6, at most 1.6 | 0.93951 |  | ff_hot band=0 | 0.93951 | 1.1525 | met on the schematic |
| Envelope rise-to-fall ratio (10-90%), band 1 | at least 0.6, at most 1.6 | 0.8245 |  | ff_hot band=1 | 0.8245 | 1.2505 | met on the schematic |
| Envelope rise-to-fall ratio (10-90%), band 2 | at least 0.6, at most 1.6 | 0.89224 |  | ff_hot band=2 | 0.89224 | 1.1566 | met on the schematic |
| Peak differential output at the antenna, band 0 | at least 150 | 156.07 | mV | ss_cold band=0 | 156.07 | 312.39 | met on the schematic |
| Peak differential output at the antenna, band 1 | at least 150 | 170.43 | mV | ss_cold band=1 | 170.43 | 308.03 | met on the schematic |
| Peak differential output at the antenna, band 2 | at least 150 | 184.8 | mV | ss_cold band=2 | 184.8 | 300.69 | met on the schematic |
| Greatest peak differential output over corners, band 0 | at most 3960 | 312.39 | mV | ff_hot band=0 | 156.07 | 312.39 | met on the schematic |
| Greatest peak differential output over corners, band 1 | at most 3960 | 308.03 | mV | ff_hot band=1 | 170.43 | 308.03 | met on the schematic |
| Greatest peak differential output over corners, band 2 | at most 3960 | 300.69 | mV | ff_hot band=2 | 184.8 | 300.69 | met on the schematic |
| Center frequency under mismatch, band 0 | at least 3.61, at most 3.99 | 3.7741 | GHz | tt band=0 sample 6 | 3.7741 | 3.781 | met on the schematic |
| Center frequency under mismatch, band 1 | at least 3.99, at most 4.41 | 4.1726 | GHz | tt band=1 sample 6 | 4.1726 | 4.1868 | met on the schematic |
| Center frequency under mismatch, band 2 | at least 4.37, at most 4.83 | 4.5795 | GHz | tt band=2 sample 6 | 4.5795 | 4.6041 | met on the schematic |
| -10 dB bandwidth under mismatch, band 0 | at least 500 | 670.05 | MHz | tt band=0 sample 8 | 670.05 | 672.44 | met on the schematic |
| -10 dB bandwidth under mismatch, band 1 | at least 500 | 684.18 | MHz | tt band=1 sample 10 | 684.18 | 686.61 | met on the schematic |
| -10 dB bandwidth under mismatch, band 2 | at least 500 | 715.61 | MHz | tt band=2 sample 7 | 715.61 | 721.48 | met on the schematic |
| Lower -10 dB edge under mismatch, band 0 | at least 3.1 | 3.4383 | GHz | tt band=0 sample 6 | 3.4383 | 3.446 | met on the schematic |
| Lower -10 dB edge under mismatch, band 1 | at least 3.1 | 3.8296 | GHz | tt band=1 sample 6 | 3.8296 | 3.8447 | met on the schematic |
| Lower -10 dB edge under mismatch, band 2 | at least 3.1 | 4.22 | GHz | tt band=2 sample 6 | 4.22 | 4.2437 | met on the schematic |
| Center-frequency spread over ten pulses under supply ripple | at most 1 | 0.16836 | % | ff_hot band=0 | 0.049023 | 0.16836 | met on the schematic |
| Peak-output spread over ten pulses under supply ripple | at most 1 | 1.7618 | dB | ss_cold band=0 | 0.29326 | 1.7618 | missed on the schematic |
| Energy per pulse at 10 MHz PRF, bias and buffer included | at most 65 | 49.868 | pJ | tt band=0 | 47.92 | 49.868 | met on the schematic |
| OOK train at 10 MHz: slots in error | at most 0 | 0 |  | tt band=0 | 0 | 0 | met on the schematic |
| Whole IP with its logic, long sequence: slots in error | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bias reference settled to 1% after enable and after power-up | at most 1 | 0.8455 | us | ss_cold | 0.74112 | 0.8455 | met on the schematic |
| Model -10 dB bandwidth against the transistors | at most 10 |  | % |  |  |  | not measured |
| Controller self-checking bench: failures | at most 0 |  |  |  |  |  | not measured |
| Controller reset test: unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| Controller place and route: routing violations | at most 0 |  |  |  |  |  | not measured |
| Controller worst setup or hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Controller worst setup or hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Supply current with enable low, fast corner at 85 C | at most 1 | 0.11384 | uA | ff_hot | 0.11384 | 0.11384 | met on the schematic (stretch) |
| Buffer reference current within 10% of 10 uA | at least 9, at most 11 | 9.2931 | uA | ss_cold | 9.2931 | 10.402 | met on the schematic |
| Buffer reference at 0 C with low resistors, within 10% of 10 uA | at least 9, at most 11 | 11.89 | uA | ff_hot temp=0 | 11.89 | 11.89 | missed on the schematic |
| Buffer reference at 85 C with high resistors, within 10% of 10 uA | at least 9, at most 11 | 8.1512 | uA | ss_cold temp=85 | 8.1512 | 8.1512 | missed on the schematic |

| Goal | Limit | Value |
|---|---|---|
| vpp_spread_b0 (greatest over least peak output) | at most 1.4125 (3 dB) | 2.002 |
| vpp_spread_b1 (greatest over least peak output) | at most 1.4125 (3 dB) | 1.807 |
| vpp_spread_b2 (greatest over least peak output) | at most 1.4125 (3 dB) | 1.627 |
<!-- end of results -->

The figures for review that the pulse bench prints at tt are listed below, from the same sign-off run (schematic).

| Code | tank_vpp_mv | env_gate | cm_err_mv | tail_margin_mv |
|---|---|---|---|---|
| 0 | 1482 | 1.00 | 70 | 241 |
| 1 | 1446 | 0.97 | 53 | 256 |
| 2 | 1456 | 0.98 | 34 | 324 |

env_gate is the tank envelope when SW2 opens over the burst's peak envelope, cm_err_mv the tank's common mode 0.1 ns after SW2 closes against its mean over the last 0.5 ns of the tail pulse, and tail_margin_mv the tail mirror's Vds - Vdsat in the burst.

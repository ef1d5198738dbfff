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

drv holds READY and EN in a latch that is transparent while DATA is low. A burst whose DATA rose with both high runs its full width, and DATA that is already high when READY rises never starts one. In a burst, A falls first and opens SW1, and a local inverter on AB drives the kick capacitor into LP, which leaves about 100 mV of differential step. B rises 97 to 175 ps later and closes SW2, and the tail mirror then carries its band's current. When DATA falls, B falls first and A follows 46 to 80 ps later. BUF_EN rises ahead of A and falls 2.65 to 3.46 ns after the burst, so the buffer passes the decay.

Between bursts the tail and the buffer are off and SW1 is on. Two 10 uA sinks hold the tank's common mode near 1.54 V while SW2 is open, so the tank starts 0.4 V above its burst level rather than at VDD. With EN low every block is off and no static path remains.

The bias block holds a constant-gm beta multiplier on res_high_po (IREF, 20 uA at tt, 0.79 times at ss_cold and 1.42 times at ff_hot) and a separate buffer reference (IBUF, 10 uA, a sum of PTAT and V_BE/R currents, -7.1% at ss_cold and +4.0% at ff_hot). Each self-biased loop has its own start-up circuit.

## Blocks

| Cell | Contents | Current at tt |
|---|---|---|
| drv | DATA latch, non-overlapping drives for SW1 and SW2, BUF_EN stretch, band decode | 5 pJ a burst, no static current |
| core: pair | LVT cross-coupled NMOS (100/0.15 um) and PMOS (100/0.35 um), fixed MIM, 2-bit MIM bank | |
| core: tail | three SW1 segments, kick, tail mirror in three band segments (1:41, 1:49, 1:60 of 20 uA nominally), SW2, common-mode hold | 1.2 mA (code 2) to 1.8 mA (code 0) in the burst |
| bias | beta multiplier, PTAT and V_BE/R loops, start-up, power-down | 42.7 uA |
| buf | degenerated LVT pair, 1:112 sinks a side from IBUF, gated by BUF_EN, 200 ohm res_high_po loads | 2.7 to 3.0 mA for about 5 ns |
| coil | 2 nH in series with 5.28 ohm, outside the IP | |

## Results

<!-- results: written by doc/results.py -->
<!-- end of results -->

The figures for review that the pulse bench prints at tt (run `signoff sim signoff/meaflick.toml pulse --corner tt --samples 0 --at band=B`, schematic) are listed below.

| Code | tank_vpp_mv | env_gate | cm_err_mv | tail_margin_mv |
|---|---|---|---|---|
| 0 | 1572 | 0.99 | 72 | 242 |
| 1 | 1535 | 0.97 | 57 | 237 |
| 2 | 1542 | 0.98 | 37 | 302 |

env_gate is the tank envelope when SW2 opens over the burst's peak envelope, cm_err_mv the tank's common mode 0.1 ns after SW2 closes against its mean over the last 0.5 ns of the tail pulse, and tail_margin_mv the tail mirror's Vds - Vdsat in the burst.

# Crossings

<!-- written by doc/crossings.py from `make crossings`; edit the generator, not this file -->

Each block's shortest bench runs once at each crossing of process with temperature, supply and the passives, outside CI. The figures come from the core extracted from the drawn layout (crossings/crossings.toml [[cell]]) and the other blocks' schematic netlists (`signoff sim` of crossings/crossings.toml, signoff 1.6c, on commit cd28bd7), the extracted cells with the parasitics their [[cell]] entry names. A row is judged by signoff at each crossing, and a bench that prints no figure fails its rows.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| ss_hot | ss | 1.62 | 85 | high | high |
| ff_hot_low_vdd | ff | 1.62 | 85 | low | low |
| ff_cold | ff | 1.98 | 0 | low | low |
| ss_cold_low_rc | ss | 1.62 | 0 | low | low |
| ff_hot_high_rc | ff | 1.98 | 85 | high | high |

| Figure | Row | Limit | Unit | ss_hot | ff_hot_low_vdd | ff_cold | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|
| drv_tb.errors | Driver order, overlap, latch and power-up checks: failures | at most 0 |  | 0 | 0 | 0 | 0 | 0 |
| bias_tb.ibuf_ua | Buffer reference current within 10% of 10 uA | at least 9, at most 11 | uA | 8.151 (missed) | 10.25 | 11.89 (missed) | 12.42 (missed) | 7.811 (missed) |
| startup.settle_us | Bias reference settled to 1% after enable and after power-up | at most 1 | us | 1.087 (missed) | 0.8731 | 0.7665 | 0.8755 | 1.059 (missed) |
| core_tb.fc_ghz | Tank center frequency, band 0 (3.8 GHz +-5%) | at least 3.61, at most 3.99 | GHz | 3.709 | 3.81 | 3.845 | 3.965 | 3.657 |
| core_tb.a_ol | Open-loop gain of the pair against the tank loss, band 0 | at least 2 |  | 2.544 | 3.209 | 3.92 | 2.854 | 2.941 |
| core_tb.fall_ratio | Decay time with SW1 against the tank's own, band 0 | at most 0.666666 |  | 0.6872 (missed) | 0.6096 | 0.5568 | 0.6389 | 0.6298 |
| core_tb.tail_margin_mv | Tail mirror Vds - Vdsat, band 0 | at least 50 | mV | 34.51 (missed) | 116.8 | 395.6 | -4.901 (missed) | 471.3 |
| buf_tb.vpp_mv | Peak differential output at the antenna, band 0 | at least 150 | mV | 201.2 | 265.6 | 333.5 | 232.6 | 300.5 |

4 of 8 rows fail at one crossing or more: ibuf, startup, core_fall_ratio, core_tail_margin.

# Meaflick

Meaflick is a duty-cycled impulse-radio UWB pulse generator for the transmit path of a wearable medical patch, on SKY130. Every 2 ns data pulse becomes one near-triangular RF burst at 3.8, 4.2 or 4.6 GHz into a 100 ohm differential antenna, drawn from a 1.8 V rail (1.62 to 1.98 V, 0 to 85 C) that the patch's sensor-hub core also uses. The burst comes from a dual-switch gated LC oscillator, as in "Energy-Efficient Low-Complexity CMOS Pulse Generator for Multiband UWB Impulse Radio" (Sections III and IV). At tail-on a step taken off B's edge kicks the tank, so every burst starts with the same phase. The rise is the envelope's growth at the open-loop gain A_OL under the gated tail (SW2), on the constant-gm growth current alone. When the tank's envelope passes the level detector's trip point, LVL closes the top half of SW2 on the top current, a copy of the bias's corner-flat ILVL, and a gate later opens the growth half; the top current's own limit (4/pi) I_top R_T sets the level. drv ends the burst about 0.5 ns after LVL (DATA's fall, 0.35 ns late, is the backstop) and the fall is set by SW1's on-resistance across the tank. No shaping filter follows. A controller in sky130_fd_sc_hd cells (rtl/ctrl.sv) sequences enable, band changes (16 clocks) and the 64-clock wake-up wait for the hub, and a Python model (model/) fitted to block runs gives the envelope, supply pushing, a jitter estimate and the spectral lines of a 10 MHz train.

```
 DATA ---+                +------------------ core -------------------------------+
 READY --+  +-----+ A AB  | tail:  SW1 (poly and switches behind MIM coupling),    |   LP
 EN ------->| drv |------>|        kick from B, growth mirror (IREF) and top      |<=====> coil
 BAND1:0 -->|     | B BB  |        mirror (ILVL), SW2 in two halves, header       |   LN    2 nH, Q 10
    ^       |     |------>| pair:  LVT NMOS and PMOS cross-coupled pairs,         |
    |       |     | S0 S1 |        2-bit cap_mim_m3_1 bank (S0, S1)               |
    |       |     |<------| level: detector and comparator (LVL), common-mode     |
    |       +-----+  LVL  |        replica and hold                               |
    |        ^   | BUF_EN +-------------------------------------------------------+
 +------+    |   v                 ^ IREF ^ ILVL                | LP LN
 | ctrl |    | IDLY   IBUF    +------+                    +------+ OUTP  100 ohm
 +------+    +----------------| bias |------------------->| buf  |=======> differential
  ^ CLK                       +------+                    +------+ OUTN  antenna
  ^ RST_N EN_REQ BAND_REQ1:0
```

## Results

<!-- results: written by doc/results.py -->
From `signoff run signoff/meaflick.toml` (signoff 1.6c, verdict OPEN), simulated on the schematic netlists, the core without wire loads and drv, bias and buf with estimated wire loads. model_bw and psd_mask compare the model with the transistors, ctrl_bench and ctrl_reset come from Icarus, and the flow rows from OpenROAD. Worst is the worst value over the corners and samples that the row covers.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Center frequency, band 0 (3.8 GHz +-5%) | at least 3.61, at most 3.99 | 3.9048 | GHz | ff_hot band=0 | 3.8455 | 3.9048 | met on the schematic |
| Center frequency, band 1 (4.2 GHz +-5%) | at least 3.99, at most 4.41 | 4.1534 | GHz | ss_cold band=1 | 4.1534 | 4.1829 | met on the schematic |
| Center frequency, band 2 (4.6 GHz +-5%) | at least 4.37, at most 4.83 | 4.4606 | GHz | ff_hot band=2 | 4.4606 | 4.6177 | met on the schematic |
| -10 dB bandwidth, band 0 | at least 500 | 884.58 | MHz | ss_cold band=0 | 884.58 | 1560.2 | met on the schematic |
| -10 dB bandwidth, band 1 | at least 500 | 877.94 | MHz | ss_cold band=1 | 877.94 | 1547.9 | met on the schematic |
| -10 dB bandwidth, band 2 | at least 500 | 901.83 | MHz | ss_cold band=2 | 901.83 | 1538.9 | met on the schematic |
| Lower -10 dB edge, band 0 | at least 3.1 | 3.1247 | GHz | ff_hot band=0 | 3.1247 | 3.4032 | met on the schematic |
| Lower -10 dB edge, band 1 | at least 3.1 | 3.4055 | GHz | ff_hot band=1 | 3.4055 | 3.7144 | met on the schematic |
| Lower -10 dB edge, band 2 | at least 3.1 | 3.6911 | GHz | ff_hot band=2 | 3.6911 | 4.1668 | met on the schematic |
| Sidelobe suppression, band 0 | at least 20 | 26.333 | dB | tt band=0 | 26.333 | 34.852 | met on the schematic |
| Sidelobe suppression, band 1 | at least 20 | 28.397 | dB | tt band=1 | 28.397 | 33.28 | met on the schematic |
| Sidelobe suppression, band 2 | at least 20 | 30.012 | dB | ss_cold band=2 | 30.012 | 37.303 | met on the schematic |
| Sidelobe suppression of 25 dB, band 0 | at least 25 | 26.333 | dB | tt band=0 | 26.333 | 34.852 | met on the schematic (stretch) |
| Sidelobe suppression of 25 dB, band 1 | at least 25 | 28.397 | dB | tt band=1 | 28.397 | 33.28 | met on the schematic (stretch) |
| Sidelobe suppression of 25 dB, band 2 | at least 25 | 30.012 | dB | ss_cold band=2 | 30.012 | 37.303 | met on the schematic (stretch) |
| Envelope rise-to-fall ratio (10-90%), band 0 | at least 0.6, at most 1.6 | 0.61445 |  | ff_hot band=0 | 0.61445 | 1.4862 | met on the schematic |
| Envelope rise-to-fall ratio (10-90%), band 1 | at least 0.6, at most 1.6 | 1.4745 |  | ss_cold band=1 | 0.74244 | 1.4745 | met on the schematic |
| Envelope rise-to-fall ratio (10-90%), band 2 | at least 0.6, at most 1.6 | 1.4431 |  | ss_cold band=2 | 0.76155 | 1.4431 | met on the schematic |
| Peak differential output at the antenna, band 0 | at least 150 | 348.1 | mV | ff_hot band=0 | 348.1 | 389.22 | met on the schematic |
| Peak differential output at the antenna, band 1 | at least 150 | 311.05 | mV | ff_hot band=1 | 311.05 | 379.61 | met on the schematic |
| Peak differential output at the antenna, band 2 | at least 150 | 309.8 | mV | ff_hot band=2 | 309.8 | 371.36 | met on the schematic |
| Greatest peak differential output over corners, band 0 | at most 3960 | 389.22 | mV | tt band=0 | 348.1 | 389.22 | met on the schematic |
| Greatest peak differential output over corners, band 1 | at most 3960 | 379.61 | mV | tt band=1 | 311.05 | 379.61 | met on the schematic |
| Greatest peak differential output over corners, band 2 | at most 3960 | 371.36 | mV | tt band=2 | 309.8 | 371.36 | met on the schematic |
| Center frequency under mismatch, band 0 | at least 3.61, at most 3.99 | 3.9087 | GHz | tt band=0 sample 3 | 3.867 | 3.9087 | met on the schematic |
| Center frequency under mismatch, band 1 | at least 3.99, at most 4.41 | 4.1574 | GHz | tt band=1 sample 7 | 4.1574 | 4.211 | met on the schematic |
| Center frequency under mismatch, band 2 | at least 4.37, at most 4.83 | 4.5411 | GHz | tt band=2 sample 2 | 4.5411 | 4.5887 | met on the schematic |
| -10 dB bandwidth under mismatch, band 0 | at least 500 | 1064 | MHz | tt band=0 sample 10 | 1064 | 1244.8 | met on the schematic |
| -10 dB bandwidth under mismatch, band 1 | at least 500 | 1036.5 | MHz | tt band=1 sample 10 | 1036.5 | 1263 | met on the schematic |
| -10 dB bandwidth under mismatch, band 2 | at least 500 | 1012.4 | MHz | tt band=2 sample 10 | 1012.4 | 1259.9 | met on the schematic |
| Lower -10 dB edge under mismatch, band 0 | at least 3.1 | 3.2775 | GHz | tt band=0 sample 7 | 3.2775 | 3.354 | met on the schematic |
| Lower -10 dB edge under mismatch, band 1 | at least 3.1 | 3.5511 | GHz | tt band=1 sample 7 | 3.5511 | 3.6514 | met on the schematic |
| Lower -10 dB edge under mismatch, band 2 | at least 3.1 | 3.9446 | GHz | tt band=2 sample 7 | 3.9446 | 4.0474 | met on the schematic |
| Center-frequency spread over ten pulses under supply ripple | at most 1 | 1.6782 | % | ff_hot band=2 | 0.56859 | 1.6782 | missed on the schematic |
| Peak-output spread over ten pulses under supply ripple | at most 1 | 1.4776 | dB | ss_cold band=1 | 0.99521 | 1.4776 | missed on the schematic |
| Energy per pulse at 10 MHz PRF, bias and buffer included | at most 65 | 62.542 | pJ | tt band=0 | 61.847 | 62.542 | met on the schematic |
| OOK train at 10 MHz: slots in error | at most 0 | 12 |  | ss_cold band=1 | 0 | 12 | missed on the schematic |
| Whole IP with its logic, long sequence: slots in error | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bias reference settled to 1% after enable and after power-up | at most 1 | 0.9795 | us | ss_cold | 0.8785 | 0.9795 | met on the schematic |
| Model -10 dB bandwidth against the transistors | at most 10 | 10.872 | % | ff_hot band=0 | 5.5296 | 10.872 | missed on the schematic |
| Controller self-checking bench: failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller reset test: unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller place and route: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller worst setup or hold slack, slow corner, 5% derate | at least 0 | 0.2382 | ns | tt | 0.2382 | 0.2382 | met |
| Controller worst setup or hold slack, fast corner, 5% derate | at least 0 | 0.0852 | ns | tt | 0.0852 | 0.0852 | met |
| Supply current with enable low, fast corner at 85 C | at most 1 | 5.8859 | uA | ff_hot | 5.8859 | 5.8859 | missed on the schematic (stretch) |
| Open-loop gain fitted from the envelope's growth, core with its bias | at least 2 | 2.7728 |  | ss_cold band=0 | 2.7728 | 6.2737 | met on the schematic |
| Fall with SW1 over fall with SW1 held open (SW1 at least a third of the decay conductance) | at most 0.6666 | 0.61213 |  | ss_cold band=1 | 0.53175 | 0.61213 | met on the schematic |
| Tail mirror Vds - Vdsat in the burst | at least 50 | -73.924 | mV | ss_cold band=0 | -73.924 | 411.33 | missed on the schematic |
| Tank common mode 0.1 ns after tail-on against its burst value | at most 50 | 127.96 | mV | tt band=0 | 5.1586 | 127.96 | missed on the schematic |
| LVL's end of the burst (A rising) ahead of DATA's fall | at least 0.1 | -0.81356 | ns | ss_cold band=2 | -0.81356 | 0.76301 | missed on the schematic |
| Tank envelope when LVL rises over the level, (4/pi) I_top R_T / 1.2 | at least 0.5, at most 1.2 | 1.1867 |  | tt band=1 | 0.60445 | 1.1867 | met on the schematic |
| Tank envelope when SW2 opens over the level, (4/pi) I_top R_T / 1.2 | at least 0.9 | 1.5966 |  | ff_hot band=2 | 1.5966 | 1.98 | met on the schematic |
| Bursts (A falls) for one data pulse | at least 1, at most 1 | 1 |  | tt band=0 | 1 | 1 | met on the schematic |
| Bursts (A falls) for one 3 ns data pulse | at least 1, at most 1 | 1 |  | ff_hot band=0 t_width=3n | 1 | 1 | met on the schematic |
| Carrier in the fall over the carrier in the rise, less one | at least -2, at most 2 | -1.9918 | % | ff_hot band=0 | -1.9918 | 1.6125 | met on the schematic |
| Center frequency of the first burst after a change from code 0 to code 2 | at least 4.37, at most 4.83 | 4.5921 | GHz | ss_cold | 4.5921 | 4.5921 | met on the schematic |
| Peak differential output of the first burst after a change from code 0 to code 2 | at least 150 | 339.55 | mV | ss_cold | 339.55 | 339.55 | met on the schematic |
| Buffer gain, antenna over tank differential, at 0.35 V differential peak | at least 0.261, at most 0.279 | 0.26566 |  | ff_hot band=2 | 0.26566 | 0.27404 | met on the schematic |
| Buffer gain at 0.1 V over gain at 0.35 V differential peak | at least -0.3, at most 0.3 | 0.22026 | dB | ss_cold band=0 | 0.15299 | 0.22026 | met on the schematic |
| Buffer supply current with BUF_EN low and the bias on | at most 100 | 10.613 | nA | ff_hot | 6.1179 | 10.613 | met on the schematic |
| Envelope at LVL's rise over 0.21 V on a slow climb (static trip point) | at least 0.9, at most 1.1 | 0.78143 |  | ff_hot band=0 | 0.78143 | 0.83238 | missed on the schematic |
| LVL rises on a 150 mV common-mode step with no differential part | at most 0 | 1 |  | ff_hot band=0 | 0 | 1 | missed on the schematic |
| Level supply current with B low and the bias on, less the common-mode replica and the trip level | at least -0.01, at most 0.1 | 0.51024 | uA | ff_hot band=0 | 0.000235 | 0.51024 | missed on the schematic |
| Driver: LVL rising to SW2 opening (B falling) | at least 0.43, at most 0.58 | 0.39 | ns | ff_hot | 0.39 | 0.561 | missed on the schematic |
| Driver: end from LVL ahead of the end that DATA would make | at least 0.1 | 0.844 | ns | ss_cold | 0.844 | 1.122 | met on the schematic |
| Driver: bursts for one 3 ns DATA pulse with LVL 0.3 ns after B | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Driver: BUF_EN falling after the end from LVL (3 ns) | at least 2.4, at most 3.6 | 3.548 | ns | ss_cold | 2.698 | 3.548 | met on the schematic |
| Driver: supply current with EN low, the bias off | at most 50 | 8.6704 | nA | ff_hot | 1.5113 | 8.6704 | met on the schematic |
| Driver: order, overlap, latch, backstop and power-up checks, failures | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Buffer reference current within 10% of 10 uA | at least 9, at most 11 | 9.2931 | uA | ss_cold | 9.2931 | 10.402 | met on the schematic |
| Buffer reference at 0 C with low resistors, within 10% of 10 uA | at least 9, at most 11 | 11.89 | uA | ff_hot temp=0 | 11.89 | 11.89 | missed on the schematic |
| Buffer reference at 85 C with high resistors, within 10% of 10 uA | at least 9, at most 11 | 8.1512 | uA | ss_cold temp=85 | 8.1512 | 8.1512 | missed on the schematic |
| Model: highest 10 MHz line under -41.3 dBm/MHz | at least 0 | 5.2772 | dB | ss_cold band=2 | 5.2772 | 10.542 | met on the schematic |
| Transistor burst: highest 10 MHz line under -41.3 dBm/MHz | at least 0 | 3.9685 | dB | ss_cold band=2 | 3.9685 | 9.9665 | met on the schematic |
| Kick over the level, block fits of the core at tail-on and of a long top | at least 0.07, at most 0.13 | 0.046714 |  | ss_cold band=2 | 0.046714 | 0.10255 | missed on the schematic |

| Goal | Limit | Value |
|---|---|---|
| vpp_spread_b0 (greatest over least peak output) | at most 1.4125 (3 dB) | 1.118 |
| vpp_spread_b1 (greatest over least peak output) | at most 1.4125 (3 dB) | 1.22 |
| vpp_spread_b2 (greatest over least peak output) | at most 1.4125 (3 dB) | 1.199 |

Over the ones of the train bench (13 bursts at 10 MHz) the carrier phase at the peak spreads 7.7 to 42 degrees and the peaks 0.057 to 0.74 dB over the nine corners and codes (same run).
<!-- end of results -->

The core is drawn (layout/core.py, doc/core.png) and `signoff run signoff/core.toml` checks it with DRC in Magic and KLayout, LVS and its tank row. Its wiring adds about 0.2 pF to the tank, so the drawn core's frequency sits about 10% low (fc_tank_b1 3.77 to 3.87 GHz against 3.99 to 4.41 GHz on the extracted core in `signoff run signoff/core.toml`), and signoff/meaflick.toml simulates the core's schematic, with drv, bias and buf as schematics with estimated wire loads, until the core is recentred. On the drawn core other rows miss too (core_extraction in signoff/pending). It also runs the model, the controller's Icarus bench and its OpenROAD flow, and plants four faults (two in circuits, one in the buffer, one in the logic). The rows still open are listed in `signoff/pending` with their best figures, and CI prints it. The datasheet is doc/datasheet.md, the review table doc/design_review.rst, the design failures doc/failures.md, the crossings doc/crossings.md and the supply sweep doc/supply.md.

## Use

Two commands do all the set-up that the project needs on a machine with the tools below, and create a Python environment in `.venv` from PyPI (numpy, scipy, matplotlib, pytest and gdstk, pinned in requirements.txt).

| Command | What it does |
|---|---|
| `make burst` | The main job: one 2 ns burst through the whole transmitter at tt on code 1 (`BAND=0` or `BAND=2` for the others). It prints the figures and writes build/burst.png, the differential output and its energy spectral density, and prints its path. |
| `make test` | The tests of the measurements, the model, the controller's bench and netlist, and the flow's report reader (pytest). |
| `make layout` | Draws the core into build/gds/core.gds and doc/core.png. |
| `make netlist` | Synthesises rtl/ctrl.sv with Yosys into build/ctrl/ctrl.spice, which sign-off compares with cells/ctrl.spice. |
| `make ctrl` | The controller's Icarus testbench and reset test. |
| `make flow` | The stock OpenROAD flow for the controller on sky130hd, timed at the slow and fast corners. |
| `make model` | The model bench at tt on code `BAND`. |
| `make signoff` | Draws the core, then `signoff run` on every configuration in signoff/, as CI does. |
| `make plots` | The datasheet's plots and result tables from the last sign-off run. |
| `make crossings`, `make supply`, `make energy` | Runs outside CI, recorded in doc/crossings.md, doc/supply.md and the datasheet's energy table. |

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with venv, GNU make, Icarus Verilog, Yosys (with read_slang), OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and `signoff`, the sign-off command of this workplace. Only a run of `signoff` that ends in SIGNOFF PASS is signed off. CI (`.ci/run`) runs the tests and `signoff run` on each configuration, fails on SIGNOFF FAIL, and prints signoff/pending and its own wall time.

doc/burst.png is drawn by `make plots` from the sign-off run's pulse bench at tt on code 1.

![one burst at tt, code 1](doc/burst.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file: drv, core (pair, tail, level), bias, buf, the coil model, the top level meaflick, and ctrl.spice (generated by flow/netlist.py, not edited) |
| benches/ | the sign-off benches (pulse, bandchange, ripple, train, tx, startup, sleep, energy) and the block benches in benches/blocks/ |
| measure/ | the spectrum, envelope, energy, line PSD and slot measurements and the bench post scripts |
| model/ | the envelope model and its command bench |
| rtl/ | the controller (ctrl.sv), its testbench and reset test (rtl/tb/) and the command bench rtl/bench.sh |
| flow/ | the OpenROAD flow configuration, constraints and timing scripts of the controller, and the netlist writer |
| tests/ | pytest tests of the measurements, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| layout/ | layout/core.py, the gdstk script of the drawn core |
| crossings/ | the configuration of the crossings run |
| signoff/ | the locked limits (a copy, never edited), the configurations meaflick and core, and the pending list |
| doc/ | datasheet, review table, failures, the result, energy, supply and plot generators, and the plots |

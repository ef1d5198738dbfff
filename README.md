# Meaflick

Meaflick is a duty-cycled impulse-radio UWB pulse generator for the transmit path of a wearable medical patch, on SKY130. Every 2 ns data pulse becomes one near-triangular RF burst at 3.8, 4.2 or 4.6 GHz into a 100 ohm differential antenna, drawn from a 1.8 V rail (1.62 to 1.98 V, 0 to 85 C) that the patch's sensor-hub core also uses. The burst comes from a dual-switch gated LC oscillator, as in "Energy-Efficient Low-Complexity CMOS Pulse Generator for Multiband UWB Impulse Radio" (Sections III and IV). At tail-on a step taken off B's edge kicks the tank by 0.14 to 0.17 of a 0.35 V level (by hand calculation), so every burst starts with the same phase. The rise is the envelope's growth at the open-loop gain A_OL under the gated tail (SW2), on the constant-gm growth current and the top current together. When the tank's envelope passes the level detector's trip point, LVL opens the growth half of SW2, and the tail runs on the top current alone, a copy of the bias's corner-flat ILVL, whose own limit (4/pi) I_top R_T sets the level. drv ends the burst about 0.5 ns after LVL (DATA's fall, 0.35 ns late, is the backstop) and the fall is set by SW1's on-resistance across the tank. No shaping filter follows. A controller in sky130_fd_sc_hd cells (rtl/ctrl.sv) sequences enable, band changes (16 clocks) and the 64-clock wake-up wait for the hub, and a Python model (model/) fitted to block runs gives the envelope, supply pushing, a jitter estimate and the spectral lines of a 10 MHz train.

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
| Center frequency, band 0 (3.8 GHz +-5%) | at least 3.61, at most 3.99 | 3.9537 | GHz | ff_hot band=0 | 3.8055 | 3.9537 | met on the schematic |
| Center frequency, band 1 (4.2 GHz +-5%) | at least 3.99, at most 4.41 | 4.2511 | GHz | ff_hot band=1 | 4.1608 | 4.2511 | met on the schematic |
| Center frequency, band 2 (4.6 GHz +-5%) | at least 4.37, at most 4.83 | 4.5709 | GHz | tt band=2 | 4.5709 | 4.5846 | met on the schematic |
| -10 dB bandwidth, band 0 | at least 500 | 873.33 | MHz | ss_cold band=0 | 873.33 | 1539.9 | met on the schematic |
| -10 dB bandwidth, band 1 | at least 500 | 903.61 | MHz | ss_cold band=1 | 903.61 | 1658 | met on the schematic |
| -10 dB bandwidth, band 2 | at least 500 | 941.81 | MHz | ss_cold band=2 | 941.81 | 1673.5 | met on the schematic |
| Lower -10 dB edge, band 0 | at least 3.1 | 3.1837 | GHz | ff_hot band=0 | 3.1837 | 3.3689 | met on the schematic |
| Lower -10 dB edge, band 1 | at least 3.1 | 3.4221 | GHz | ff_hot band=1 | 3.4221 | 3.709 | met on the schematic |
| Lower -10 dB edge, band 2 | at least 3.1 | 3.7434 | GHz | ff_hot band=2 | 3.7434 | 4.1136 | met on the schematic |
| Sidelobe suppression, band 0 | at least 20 | 25.468 | dB | ff_hot band=0 | 25.468 | 28.92 | met on the schematic |
| Sidelobe suppression, band 1 | at least 20 | 29.856 | dB | ff_hot band=1 | 29.856 | 31.27 | met on the schematic |
| Sidelobe suppression, band 2 | at least 20 | 30.906 | dB | ss_cold band=2 | 30.906 | 34.038 | met on the schematic |
| Sidelobe suppression of 25 dB, band 0 | at least 25 | 25.468 | dB | ff_hot band=0 | 25.468 | 28.92 | met on the schematic (stretch) |
| Sidelobe suppression of 25 dB, band 1 | at least 25 | 29.856 | dB | ff_hot band=1 | 29.856 | 31.27 | met on the schematic (stretch) |
| Sidelobe suppression of 25 dB, band 2 | at least 25 | 30.906 | dB | ss_cold band=2 | 30.906 | 34.038 | met on the schematic (stretch) |
| Envelope rise-to-fall ratio (10-90%), band 0 | at least 0.6, at most 1.6 | 0.39115 |  | ff_hot band=0 | 0.39115 | 1.057 | missed on the schematic |
| Envelope rise-to-fall ratio (10-90%), band 1 | at least 0.6, at most 1.6 | 0.46915 |  | ff_hot band=1 | 0.46915 | 0.97693 | missed on the schematic |
| Envelope rise-to-fall ratio (10-90%), band 2 | at least 0.6, at most 1.6 | 0.50276 |  | ff_hot band=2 | 0.50276 | 0.94374 | missed on the schematic |
| Peak differential output at the antenna, band 0 | at least 150 | 192.02 | mV | ff_hot band=0 | 192.02 | 342.2 | met on the schematic |
| Peak differential output at the antenna, band 1 | at least 150 | 185.79 | mV | ff_hot band=1 | 185.79 | 348.43 | met on the schematic |
| Peak differential output at the antenna, band 2 | at least 150 | 160.33 | mV | ff_hot band=2 | 160.33 | 372.49 | met on the schematic |
| Greatest peak differential output over corners, band 0 | at most 3960 | 342.2 | mV | tt band=0 | 192.02 | 342.2 | met on the schematic |
| Greatest peak differential output over corners, band 1 | at most 3960 | 348.43 | mV | ss_cold band=1 | 185.79 | 348.43 | met on the schematic |
| Greatest peak differential output over corners, band 2 | at most 3960 | 372.49 | mV | ss_cold band=2 | 160.33 | 372.49 | met on the schematic |
| Center frequency under mismatch, band 0 | at least 3.61, at most 3.99 | 3.9236 | GHz | tt band=0 sample 6 | 3.8725 | 3.9236 | met on the schematic |
| Center frequency under mismatch, band 1 | at least 3.99, at most 4.41 | 4.273 | GHz | tt band=1 sample 2 | 4.1976 | 4.273 | met on the schematic |
| Center frequency under mismatch, band 2 | at least 4.37, at most 4.83 | 4.685 | GHz | tt band=2 sample 10 | 4.5647 | 4.685 | met on the schematic |
| -10 dB bandwidth under mismatch, band 0 | at least 500 | 1103.2 | MHz | tt band=0 sample 5 | 1103.2 | 1391.7 | met on the schematic |
| -10 dB bandwidth under mismatch, band 1 | at least 500 | 1107.1 | MHz | tt band=1 sample 3 | 1107.1 | 1439.3 | met on the schematic |
| -10 dB bandwidth under mismatch, band 2 | at least 500 | 1119.4 | MHz | tt band=2 sample 3 | 1119.4 | 1507.4 | met on the schematic |
| Lower -10 dB edge under mismatch, band 0 | at least 3.1 | 3.2067 | GHz | tt band=0 sample 7 | 3.2067 | 3.3376 | met on the schematic |
| Lower -10 dB edge under mismatch, band 1 | at least 3.1 | 3.5289 | GHz | tt band=1 sample 6 | 3.5289 | 3.6508 | met on the schematic |
| Lower -10 dB edge under mismatch, band 2 | at least 3.1 | 3.8769 | GHz | tt band=2 sample 2 | 3.8769 | 4.0207 | met on the schematic |
| Center-frequency spread over ten pulses under supply ripple | at most 1 | 2.2444 | % | ff_hot band=0 | 0.52481 | 2.2444 | missed on the schematic |
| Peak-output spread over ten pulses under supply ripple | at most 1 | 5.7856 | dB | ff_hot band=2 | 0.93773 | 5.7856 | missed on the schematic |
| Energy per pulse at 10 MHz PRF, bias and buffer included | at most 65 | 62.923 | pJ | tt band=0 | 61.628 | 62.923 | met on the schematic |
| OOK train at 10 MHz: slots in error | at most 0 | 3 |  | ss_cold band=2 | 0 | 3 | missed on the schematic |
| Whole IP with its logic, long sequence: slots in error | at most 0 | 1 |  | tt | 1 | 1 | missed on the schematic |
| Bias reference settled to 1% after enable and after power-up | at most 1 | 0.9795 | us | ss_cold | 0.8785 | 0.9795 | met on the schematic |
| Model -10 dB bandwidth against the transistors | at most 10 | 9.0137 | % | ss_cold band=0 | 2.8136 | 9.0137 | met on the schematic |
| Controller self-checking bench: failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller reset test: unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller place and route: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller worst setup or hold slack, slow corner, 5% derate | at least 0 | 0.2382 | ns | tt | 0.2382 | 0.2382 | met |
| Controller worst setup or hold slack, fast corner, 5% derate | at least 0 | 0.0852 | ns | tt | 0.0852 | 0.0852 | met |
| Supply current with enable low, fast corner at 85 C | at most 1 | 6.2137 | uA | ff_hot | 6.2137 | 6.2137 | missed on the schematic (stretch) |
| Open-loop gain fitted from the envelope's growth, core with its bias | at least 2 | 3.3572 |  | ss_cold band=0 | 3.3572 | 6.0434 | met on the schematic |
| Fall with SW1 over fall with SW1 held open (SW1 at least a third of the decay conductance) | at most 0.6666 | 0.56747 |  | ss_cold band=0 | 0.49629 | 0.56747 | met on the schematic |
| Tail mirror Vds - Vdsat in the burst | at least 50 | -41.482 | mV | ss_cold band=0 | -41.482 | 430.17 | missed on the schematic |
| Tank common mode 0.1 ns after tail-on against its burst value | at most 50 | 62.247 | mV | ss_cold band=0 | 2.9143 | 62.247 | missed on the schematic |
| LVL's end of the burst (A rising) ahead of DATA's fall | at least 0.1 | -1.0285 | ns | ss_cold band=1 | -1.0285 | 0.69512 | missed on the schematic |
| Tank envelope when LVL rises over the level, (4/pi) I_top R_T / 1.2 | at least 0.5, at most 1.2 | 5.6647 |  | ss_cold band=0 | 0.37347 | 5.6647 | missed on the schematic |
| Tank envelope when SW2 opens over the level, (4/pi) I_top R_T / 1.2 | at least 0.9 | 1.0322 |  | ff_hot band=2 | 1.0322 | 4.8184 | met on the schematic |
| Bursts (A falls) for one data pulse | at least 1, at most 1 | 1 |  | tt band=0 | 1 | 1 | met on the schematic |
| Bursts (A falls) for one 3 ns data pulse | at least 1, at most 1 | 1 |  | ff_hot band=0 t_width=3n | 1 | 1 | met on the schematic |
| Carrier in the fall over the carrier in the rise, less one | at least -2, at most 2 | 1.0906 | % | ss_cold band=2 | 0.039463 | 1.0906 | met on the schematic |
| Center frequency of the first burst after a change from code 0 to code 2 | at least 4.37, at most 4.83 | 4.5886 | GHz | ss_cold | 4.5886 | 4.5886 | met on the schematic |
| Peak differential output of the first burst after a change from code 0 to code 2 | at least 150 | 346.1 | mV | ss_cold | 346.1 | 346.1 | met on the schematic |
| Buffer gain, antenna over tank differential, at 0.35 V differential peak | at least 0.261, at most 0.279 | 0.26566 |  | ff_hot band=2 | 0.26566 | 0.27404 | met on the schematic |
| Buffer gain at 0.1 V over gain at 0.35 V differential peak | at least -0.3, at most 0.3 | 0.22026 | dB | ss_cold band=0 | 0.15299 | 0.22026 | met on the schematic |
| Buffer supply current with BUF_EN low and the bias on | at most 100 | 10.613 | nA | ff_hot | 6.1179 | 10.613 | met on the schematic |
| Envelope at LVL's rise over 0.21 V on a slow climb (static trip point) | at least 0.9, at most 1.1 | 0.78619 |  | ff_hot band=0 | 0.78619 | 0.83667 | missed on the schematic |
| LVL rises on a 150 mV common-mode step with no differential part | at most 0 | 1 |  | tt band=0 | 1 | 1 | missed on the schematic |
| Level supply current with B low and the bias on, less the common-mode replica and the trip level | at least -0.01, at most 0.1 | 0.57095 | uA | ff_hot band=0 | 4.4e-05 | 0.57095 | missed on the schematic |
| Driver: LVL rising to SW2 opening (B falling) | at least 0.43, at most 0.58 | 0.39 | ns | ff_hot | 0.39 | 0.561 | missed on the schematic |
| Driver: end from LVL ahead of the end that DATA would make | at least 0.1 | 0.844 | ns | ss_cold | 0.844 | 1.122 | met on the schematic |
| Driver: bursts for one 3 ns DATA pulse with LVL 0.3 ns after B | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Driver: BUF_EN falling after the end from LVL (3 ns) | at least 2.4, at most 3.6 | 3.548 | ns | ss_cold | 2.698 | 3.548 | met on the schematic |
| Driver: supply current with EN low, the bias off | at most 50 | 8.6704 | nA | ff_hot | 1.5113 | 8.6704 | met on the schematic |
| Driver: order, overlap, latch, backstop and power-up checks, failures | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Buffer reference current within 10% of 10 uA | at least 9, at most 11 | 9.2931 | uA | ss_cold | 9.2931 | 10.402 | met on the schematic |
| Buffer reference at 0 C with low resistors, within 10% of 10 uA | at least 9, at most 11 | 11.89 | uA | ff_hot temp=0 | 11.89 | 11.89 | missed on the schematic |
| Buffer reference at 85 C with high resistors, within 10% of 10 uA | at least 9, at most 11 | 8.1512 | uA | ss_cold temp=85 | 8.1512 | 8.1512 | missed on the schematic |
| Model: highest 10 MHz line under -41.3 dBm/MHz | at least 0 | 4.9668 | dB | ss_cold band=2 | 4.9668 | 16.11 | met on the schematic |
| Transistor burst: highest 10 MHz line under -41.3 dBm/MHz | at least 0 | 3.7776 | dB | ss_cold band=2 | 3.7776 | 15.7 | met on the schematic |
| Kick over the level, block fits of the core at tail-on and of a long top | at least 0.07, at most 0.13 | 0.25368 |  | ss_cold band=0 | 0.014735 | 0.25368 | missed on the schematic |

| Goal | Limit | Value |
|---|---|---|
| vpp_spread_b0 (greatest over least peak output) | at most 1.4125 (3 dB) | 1.782 |
| vpp_spread_b1 (greatest over least peak output) | at most 1.4125 (3 dB) | 1.875 |
| vpp_spread_b2 (greatest over least peak output) | at most 1.4125 (3 dB) | 2.323 |

Over the ones of the train bench (13 bursts at 10 MHz) the carrier phase at the peak spreads 4.4 to 24 degrees and the peaks 0.55 to 5.5 dB over the nine corners and codes (same run).
<!-- end of results -->

The core is drawn (layout/core.py, doc/core.png) and `signoff run signoff/core.toml` checks it with DRC in Magic and KLayout, LVS and its tank row. Its wiring adds about 0.2 pF to the tank, so the drawn core's frequency sits 13% low (fc_tank_b1 3.69 to 3.96 GHz on the extracted core in `signoff run signoff/core.toml`), and signoff/meaflick.toml simulates the core's schematic, with drv, bias and buf as schematics with estimated wire loads, until the core is recentred. It also runs the model, the controller's Icarus bench and its OpenROAD flow, and plants four faults (two in circuits, one in the buffer, one in the logic). The rows still open are listed in `signoff/pending` with their best figures, and CI prints it. The datasheet is doc/datasheet.md, the review table doc/design_review.rst, the design failures doc/failures.md, the crossings doc/crossings.md and the supply sweep doc/supply.md.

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

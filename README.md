# Meaflick

Meaflick is a duty-cycled impulse-radio UWB pulse generator for the transmit path of a wearable medical patch, on SKY130. Every 2 ns data pulse becomes one near-triangular RF burst at 3.8, 4.2 or 4.6 GHz into a 100 ohm differential antenna, drawn from a 1.8 V rail (1.62 to 1.98 V, 0 to 85 C) that the patch's sensor-hub core also uses. The burst comes from a dual-switch gated LC oscillator, as in "Energy-Efficient Low-Complexity CMOS Pulse Generator for Multiband UWB Impulse Radio" (Sections III and IV). The rise is the envelope's growth at the open-loop gain A_OL under the gated tail (SW2), which a constant-gm bias holds; the fall is set by SW1's on-resistance across the tank; a replica-biased PMOS clamp across the tank sets the level. No shaping filter follows. Two kick capacitors, one stepping LP down from a local inverter and one stepping LN up from AB as SW1 opens, give every burst the same differential start without moving the tank's common mode, so successive bursts are coherent. A controller in sky130_fd_sc_hd cells (rtl/ctrl.sv) sequences enable, band changes and the 64-clock wake-up wait for the hub, and a Python model (model/) fitted to block runs gives the envelope, supply pushing, a jitter estimate and the spectral lines of a 10 MHz train.

```
 DATA ---+                +------------------ core (drawn) ----------------------+
 READY --+  +-----+ A AB  | tail:  SW1 (poly and switches behind MIM coupling),    |   LP
 EN ------->| drv |------>|        kick, band-switched tail mirror, SW2 (tail and |<=====> coil
 BAND1:0 -->|     | B BB  |        header), decay capacitors                      |   LN    2 nH, Q 10
    ^       |     |------>| pair:  LVT NMOS and PMOS cross-coupled pairs,         |
    |       |     | S0 S1 |        2-bit cap_mim_m3_1 bank (S0, S1)               |
    |       +-----+------>| level: common-mode replica and hold, level clamp      |
    |          | BUF_EN   +-------------------------------------------------------+
 +------+      v                 ^ IREF ^ ILVL                | LP LN
 | ctrl |  +------+   IBUF    +------+                    +------+ OUTP  100 ohm
 +------+  | buf  |<----------| bias |                    | buf  |=======> differential
  ^ CLK    +------+           +------+                    +------+ OUTN  antenna
  ^ RST_N EN_REQ BAND_REQ1:0
```

## Results

<!-- results: written by doc/results.py -->
From `signoff run signoff/meaflick.toml` (signoff 1.6c, verdict OPEN), simulated with the core extracted from its drawn layout (capacitance only) and drv, bias and buf as schematics with estimated wire loads, so signoff calls every row's netlist a schematic. model_bw and psd_mask compare the model with the transistors, ctrl_bench and ctrl_reset come from Icarus, and the flow rows from OpenROAD. Worst is the worst value over the corners and samples that the row covers.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Center frequency, band 0 (3.8 GHz +-5%) | at least 3.61, at most 3.99 | 3.7515 | GHz | ff_hot band=0 | 3.7515 | 3.8016 | met on the schematic |
| Center frequency, band 1 (4.2 GHz +-5%) | at least 3.99, at most 4.41 | 4.1011 | GHz | ff_hot band=1 | 4.1011 | 4.2063 | met on the schematic |
| Center frequency, band 2 (4.6 GHz +-5%) | at least 4.37, at most 4.83 | 4.4007 | GHz | ff_hot band=2 | 4.4007 | 4.6562 | met on the schematic |
| -10 dB bandwidth, band 0 | at least 500 | 724.65 | MHz | ff_hot band=0 | 724.65 | 980.56 | met on the schematic |
| -10 dB bandwidth, band 1 | at least 500 | 737.13 | MHz | ff_hot band=1 | 737.13 | 1033 | met on the schematic |
| -10 dB bandwidth, band 2 | at least 500 | 755.52 | MHz | ff_hot band=2 | 755.52 | 1090.4 | met on the schematic |
| Lower -10 dB edge, band 0 | at least 3.1 | 3.2823 | GHz | ss_cold band=0 | 3.2823 | 3.4063 | met on the schematic |
| Lower -10 dB edge, band 1 | at least 3.1 | 3.6898 | GHz | ss_cold band=1 | 3.6898 | 3.7877 | met on the schematic |
| Lower -10 dB edge, band 2 | at least 3.1 | 4.0229 | GHz | ff_hot band=2 | 4.0229 | 4.1259 | met on the schematic |
| Sidelobe suppression, band 0 | at least 20 | 19.512 | dB | ff_hot band=0 | 19.512 | 33.314 | missed on the schematic |
| Sidelobe suppression, band 1 | at least 20 | 18.806 | dB | ff_hot band=1 | 18.806 | 30.978 | missed on the schematic |
| Sidelobe suppression, band 2 | at least 20 | 19.881 | dB | ff_hot band=2 | 19.881 | 29.415 | missed on the schematic |
| Sidelobe suppression of 25 dB, band 0 | at least 25 | 19.512 | dB | ff_hot band=0 | 19.512 | 33.314 | missed on the schematic (stretch) |
| Sidelobe suppression of 25 dB, band 1 | at least 25 | 18.806 | dB | ff_hot band=1 | 18.806 | 30.978 | missed on the schematic (stretch) |
| Sidelobe suppression of 25 dB, band 2 | at least 25 | 19.881 | dB | ff_hot band=2 | 19.881 | 29.415 | missed on the schematic (stretch) |
| Envelope rise-to-fall ratio (10-90%), band 0 | at least 0.6, at most 1.6 | 0.8697 |  | ff_hot band=0 | 0.8697 | 1.3127 | met on the schematic |
| Envelope rise-to-fall ratio (10-90%), band 1 | at least 0.6, at most 1.6 | 1.2999 |  | ss_cold band=1 | 1.054 | 1.2999 | met on the schematic |
| Envelope rise-to-fall ratio (10-90%), band 2 | at least 0.6, at most 1.6 | 1.3413 |  | tt band=2 | 1.1521 | 1.3413 | met on the schematic |
| Peak differential output at the antenna, band 0 | at least 150 | 161.34 | mV | ss_cold band=0 | 161.34 | 343.74 | met on the schematic |
| Peak differential output at the antenna, band 1 | at least 150 | 183.71 | mV | ss_cold band=1 | 183.71 | 336.03 | met on the schematic |
| Peak differential output at the antenna, band 2 | at least 150 | 201 | mV | ss_cold band=2 | 201 | 326.11 | met on the schematic |
| Greatest peak differential output over corners, band 0 | at most 3960 | 343.74 | mV | ff_hot band=0 | 161.34 | 343.74 | met on the schematic |
| Greatest peak differential output over corners, band 1 | at most 3960 | 336.03 | mV | ff_hot band=1 | 183.71 | 336.03 | met on the schematic |
| Greatest peak differential output over corners, band 2 | at most 3960 | 326.11 | mV | ff_hot band=2 | 201 | 326.11 | met on the schematic |
| Center frequency under mismatch, band 0 | at least 3.61, at most 3.99 | 3.7937 | GHz | tt band=0 sample 10 | 3.7937 | 3.8039 | met on the schematic |
| Center frequency under mismatch, band 1 | at least 3.99, at most 4.41 | 4.2083 | GHz | tt band=1 sample 1 | 4.1936 | 4.2083 | met on the schematic |
| Center frequency under mismatch, band 2 | at least 4.37, at most 4.83 | 4.5516 | GHz | tt band=2 sample 10 | 4.5516 | 4.5673 | met on the schematic |
| -10 dB bandwidth under mismatch, band 0 | at least 500 | 770.55 | MHz | tt band=0 sample 10 | 770.55 | 799.08 | met on the schematic |
| -10 dB bandwidth under mismatch, band 1 | at least 500 | 810.44 | MHz | tt band=1 sample 10 | 810.44 | 846.14 | met on the schematic |
| -10 dB bandwidth under mismatch, band 2 | at least 500 | 847.5 | MHz | tt band=2 sample 10 | 847.5 | 885.73 | met on the schematic |
| Lower -10 dB edge under mismatch, band 0 | at least 3.1 | 3.4033 | GHz | tt band=0 sample 3 | 3.4033 | 3.4102 | met on the schematic |
| Lower -10 dB edge under mismatch, band 1 | at least 3.1 | 3.7814 | GHz | tt band=1 sample 3 | 3.7814 | 3.7945 | met on the schematic |
| Lower -10 dB edge under mismatch, band 2 | at least 3.1 | 4.1172 | GHz | tt band=2 sample 3 | 4.1172 | 4.1352 | met on the schematic |
| Center-frequency spread over ten pulses under supply ripple | at most 1 | 0.70942 | % | ss_cold band=1 | 0.17097 | 0.70942 | met on the schematic |
| Peak-output spread over ten pulses under supply ripple | at most 1 | 4.0934 | dB | ss_cold band=0 | 0.31767 | 4.0934 | missed on the schematic |
| Energy per pulse at 10 MHz PRF, bias and buffer included | at most 65 | 55.12 | pJ | tt band=0 | 51.682 | 55.12 | met on the schematic |
| OOK train at 10 MHz: slots in error | at most 0 | 0 |  | tt band=0 | 0 | 0 | met on the schematic |
| Whole IP with its logic, long sequence: slots in error | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bias reference settled to 1% after enable and after power-up | at most 1 | 0.9755 | us | ss_cold | 0.8785 | 0.9755 | met on the schematic |
| Model -10 dB bandwidth against the transistors | at most 10 | 3.5576 | % | ff_hot band=2 | 0.042888 | 3.5576 | met on the schematic |
| Controller self-checking bench: failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller reset test: unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller place and route: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller worst setup or hold slack, slow corner, 5% derate | at least 0 | 0.6456 | ns | tt | 0.6456 | 0.6456 | met |
| Controller worst setup or hold slack, fast corner, 5% derate | at least 0 | 0.1643 | ns | tt | 0.1643 | 0.1643 | met |
| Supply current with enable low, fast corner at 85 C | at most 1 | 0.055325 | uA | ff_hot | 0.055325 | 0.055325 | met on the schematic (stretch) |
| Open-loop gain fitted from the envelope's growth, core with its bias | at least 2 | 2.5684 |  | ss_cold band=0 | 2.5684 | 3.7567 | met on the schematic |
| Fall with SW1 over fall with SW1 held open (SW1 at least a third of the decay conductance) | at most 0.6666 | 0.65489 |  | ss_cold band=0 | 0.57092 | 0.65489 | met on the schematic |
| Tail mirror Vds - Vdsat in the burst | at least 50 | 14.709 | mV | ss_cold band=0 | 14.709 | 454.48 | missed on the schematic |
| Tank common mode 0.1 ns after tail-on against its burst value | at most 50 | 33.534 | mV | ss_cold band=2 | 0.17661 | 33.534 | met on the schematic |
| Buffer reference current within 10% of 10 uA | at least 9, at most 11 | 9.2931 | uA | ss_cold | 9.2931 | 10.402 | met on the schematic |
| Buffer reference at 0 C with low resistors, within 10% of 10 uA | at least 9, at most 11 | 11.89 | uA | ff_hot temp=0 | 11.89 | 11.89 | missed on the schematic |
| Buffer reference at 85 C with high resistors, within 10% of 10 uA | at least 9, at most 11 | 8.1512 | uA | ss_cold temp=85 | 8.1512 | 8.1512 | missed on the schematic |
| Model: highest 10 MHz line under -41.3 dBm/MHz | at least 0 | 0.66374 | dB | ff_hot band=0 | 0.66374 | 12.222 | met on the schematic |
| Transistor burst: highest 10 MHz line under -41.3 dBm/MHz | at least 0 | 0.56023 | dB | ff_hot band=0 | 0.56023 | 11.365 | met on the schematic |

| Goal | Limit | Value |
|---|---|---|
| vpp_spread_b0 (greatest over least peak output) | at most 1.4125 (3 dB) | 2.13 |
| vpp_spread_b1 (greatest over least peak output) | at most 1.4125 (3 dB) | 1.829 |
| vpp_spread_b2 (greatest over least peak output) | at most 1.4125 (3 dB) | 1.622 |
<!-- end of results -->

The core is drawn (layout/core.py, doc/core.png) and `signoff run signoff/core.toml` passes DRC in Magic and KLayout, LVS and its row. signoff/meaflick.toml simulates the extracted core with the other blocks as schematics, runs the model, the controller's Icarus bench and its OpenROAD flow, and plants four faults (two in circuits, one in the layout, one in the logic). The rows still open are listed in `signoff/pending` with their best figures, and CI prints it. The datasheet is doc/datasheet.md, the review table doc/design_review.rst, the design failures doc/failures.md, the crossings doc/crossings.md and the supply sweep doc/supply.md.

## Use

Two commands do all the set-up that the project needs on a machine with the tools below, and create a Python environment in `.venv` from PyPI (numpy, scipy, matplotlib, pytest and gdstk, pinned in requirements.txt).

| Command | What it does |
|---|---|
| `make burst` | The main job: one 2 ns burst through the whole transmitter at tt on code 1 (`BAND=0` or `BAND=2` for the others). It prints the figures and writes doc/burst.png, the differential output and its energy spectral density. |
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

doc/burst.png is written by `make burst` and committed with it.

![one burst at tt, code 1](doc/burst.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file: drv, core (pair, tail, level), bias, buf, the coil model, the top level meaflick, and ctrl.spice (generated by flow/netlist.py, not edited) |
| benches/ | the sign-off benches (pulse, ripple, train, tx, startup, sleep, energy) and the block benches in benches/blocks/ |
| measure/ | the spectrum, envelope, energy, line PSD and slot measurements and the bench post scripts |
| model/ | the envelope model and its command bench |
| rtl/ | the controller (ctrl.sv), its testbench and reset test (rtl/tb/) and the command bench rtl/bench.sh |
| flow/ | the OpenROAD flow configuration, constraints and timing scripts of the controller, and the netlist writer |
| tests/ | pytest tests of the measurements, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| layout/ | layout/core.py, the gdstk script of the drawn core |
| crossings/ | the configuration of the crossings run |
| signoff/ | the locked limits (a copy, never edited), the configurations meaflick and core, and the pending list |
| doc/ | datasheet, review table, failures, the result, energy, supply and plot generators, and the plots |

# Meaflick

Meaflick is a duty-cycled impulse-radio UWB pulse generator for the transmit path of a wearable medical patch, on SKY130. Every 2 ns data pulse becomes one near-triangular RF burst at 3.8, 4.2 or 4.6 GHz into a 100 ohm differential antenna, drawn from a 1.8 V rail (1.62 to 1.98 V, 0 to 85 C) that the patch's sensor-hub core also uses. The burst comes from a dual-switch gated LC oscillator, as in "Energy-Efficient Low-Complexity CMOS Pulse Generator for Multiband UWB Impulse Radio" (Sections III and IV). SW1 across the tank holds it quiet between bursts, a gated tail (SW2) sets the rise, and no shaping filter follows. A kick capacitor into LP alone gives every burst the same start, so successive bursts are coherent.

```
 DATA ---+                +------------------ core ------------------------+
 READY --+  +-----+ A AB  | tail: SW1 segments across LP-LN, kick,         |   LP
 EN ------->| drv |------>|       band-switched tail mirror, SW2, CM hold  |<=====> coil
 BAND1:0 -->|     | B BB  | pair: LVT NMOS and PMOS cross-coupled pairs    |   LN    2 nH, Q 10
            |     |------>|       2-bit cap_mim_m3_1 bank (S0, S1)         |
            +-----+ S0 S1 +------------------------------------------------+
               | BUF_EN          ^ IREF                       | LP LN
               v                 |                            v
           +------+   IBUF    +------+                    +------+ OUTP  100 ohm
           | buf  |<----------| bias |                    | buf  |=======> differential
           +------+           +------+                    +------+ OUTN  antenna
```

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

The rows still open, and every part not yet built (the controller, the model, the layout and three of the four planted faults), are listed in `signoff/pending`, which CI prints. The datasheet is doc/datasheet.md, the review table doc/design_review.rst and the design failures doc/failures.md.

## Use

Two commands do all the set-up that the project needs on a machine with the tools below, and create a Python environment in `.venv` from PyPI (numpy, scipy, matplotlib and pytest, pinned in requirements.txt).

| Command | What it does |
|---|---|
| `make burst` | The main job: one 2 ns burst through the whole transmitter at tt on code 1 (`BAND=0` or `BAND=2` for the others). It prints the figures and writes doc/burst.png, the differential output and its energy spectral density. |
| `make test` | The tests of the measurement code (pytest). |
| `make signoff` | `signoff run` on every configuration in signoff/, as CI does (about 8 minutes on 8 cores). |

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with venv, GNU make, and `signoff`, the sign-off command of this workplace. Only a run of `signoff` that ends in SIGNOFF PASS is signed off. CI (`.ci/run`) runs the tests and `signoff run` on each configuration, fails on SIGNOFF FAIL, and prints signoff/pending and its own wall time.

doc/burst.png is written by `make burst` and committed with it.

![one burst at tt, code 1](doc/burst.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file: drv, core (pair, tail), bias, buf, the coil model and the top level meaflick |
| benches/ | the sign-off benches (pulse, ripple, train, tx, startup, sleep) and the block benches in benches/blocks/ |
| measure/ | the spectrum, envelope, energy and slot measurements and the bench post scripts |
| tests/ | pytest tests of the measurements, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the locked limits (a copy, never edited), the configuration and the pending list |
| doc/ | datasheet, review table, failures, the results generator and plots |

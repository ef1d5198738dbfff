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

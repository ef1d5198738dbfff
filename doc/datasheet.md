# Meaflick datasheet

Meaflick is the transmit pulse generator of a wearable medical patch on SKY130. Each 2 ns data pulse becomes one near-triangular RF burst at 3.8, 4.2 or 4.6 GHz in a 100 ohm differential antenna, drawn from the 1.8 V rail that the patch's sensor-hub core also uses. The burst comes from a dual-switch gated LC oscillator on an off-core 2 nH coil, as in "Energy-Efficient Low-Complexity CMOS Pulse Generator for Multiband UWB Impulse Radio" (Sections III and IV). The envelope rises by growth at the open-loop gain A_OL while the gated tail (SW2) runs on the constant-gm growth current alone. When the envelope passes the level detector's trip point, LVL closes the top half of SW2 on the top current, a copy of the bias's corner-flat ILVL, and a gate later opens the growth half; the top current's own limit (4/pi) I_top R_T sets the level, and the burst ends about 0.5 ns after LVL. The fall is SW1's on-resistance across the tank. No shaping filter follows. A step taken off B's edge kicks the tank at tail-on, so successive bursts are coherent. A small controller in sky130_fd_sc_hd cells sequences enable, band changes and the wake-up wait.

Every figure below names the run that made it and whether it comes from the model, the schematic or the extracted layout. In the sign-off run every block is a schematic: the core has no wire loads of its own, and drv, bias and buf have estimated wire loads of about 5 fF on each internal node. The drawn core is checked on its own (signoff/core.toml) and is not yet used in the transmitter's run, because its wiring adds about 0.2 pF to the tank and delays LVL, so that several rows miss on it (core_extraction in signoff/pending).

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

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD, shared with the hub, 1 ohm source impedance | 1.62 | 1.8 | 1.98 | V |
| Supply ripple at 1 MHz |  |  | 100 | mVpp |
| Temperature | 0 | 27 | 85 | C |
| Process corners simulated | ss at 0 C and 1.62 V (ss_cold) | tt | ff at 85 C and 1.98 V (ff_hot) | |
| DATA pulse width |  | 2 |  | ns |
| Pulse rate |  |  | 10 | MHz |
| CLK |  | 32 |  | MHz |
| Coil (off core) |  | 2 nH, 5.28 ohm in series |  | |
| Pads on LP, LN, OUTP and OUTN |  | 100 |  | fF each |

## Ports

The analog IP (cells/meaflick.spice):

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| DATA | input | one 2 ns pulse for each transmitted one (OOK), asynchronous to CLK |
| EN | input | bias enable, low for sleep |
| READY | input | DATA starts a burst only while READY and EN are high when DATA rises |
| BAND1, BAND0 | input | code 0, 1, 2 for 3.8, 4.2, 4.6 GHz. Code 3 is never applied |
| LP, LN | analog | tank nodes, bonded to the coil |
| OUTP, OUTN | output | 100 ohm differential antenna |

The controller (rtl/ctrl.sv, on the hub's clock and rail):

| Port | Direction | Function |
|---|---|---|
| CLK | input | 32 MHz from the hub |
| RST_N | input | reset, asserted asynchronously and released on CLK through two flip-flops |
| EN_REQ | input | the hub's request to transmit, synchronous to CLK |
| BAND_REQ[1:0] | input | requested code, synchronous to CLK |
| EN, BAND[1:0], READY | output | to the IP's EN, BAND1, BAND0 and READY |
| BAND_ERR | output | high while the last request was code 3 |

## Operation

A burst starts when DATA rises while READY and EN are high. drv holds READY and EN in a latch that is transparent while DATA is low, so a burst whose DATA rose with both high runs to its end, and DATA that is already high when READY rises never starts one. In a burst, A falls first and opens SW1, BB closes the header a gate ahead of the tail, and B closes both halves of SW2. A chain of its own from B steps LP down from vkick and LN up from vkick_p through one 5.8 um capacitor each; the swing is 4 uA of ILVL through a poly string tapped by the code (nominally 0.69, 0.89 and 1.08 V on codes 2, 1 and 0), so the step follows the level's reference. The model bench's block fit of the kick over the level is in the results (model_kick_level).

The pair grows the kick at A_OL on the growth current alone, a copy of IREF switched with the code (96, 22 and 30 fingers of 4 um against two). The top current is a copy of ILVL (200, 152 and 144 um of 4 um fingers on codes 0, 1 and 2). The level detector compares the larger of LP and LN with vref, the tank's common mode taken through two 150 fF capacitors (in series they are the tank's fixed capacitor) and raised by 4 uA of ILVL through 5.5 kohm of poly, in three followers on one source whose 5 kohm loads average their current over about 100 ps; a 160 uA comparator sets a latch through cmp nand b_dly, so nothing trips in the first two gates after B. LVL closes the top half of SW2 two gates later and opens the growth half a gate after that, so the handover makes before it breaks. The header stays closed through the top, so the PMOS pair carries the top current in full. A keeper of about 1 uA from IREF holds the tail node a subthreshold vgs under the tank's common mode between bursts, so every burst starts from the same tail node. drv ends the burst from LVL through a ramp fed by IDLY (LVL to B falling 0.453, 0.561 and 0.390 ns at tt, ss_cold and ff_hot), or 0.35 ns after DATA's fall as a backstop, and holds it ended until DATA falls. At the end BB opens the header a gate ahead of B, B opens SW2 and A closes SW1 about 40 to 60 ps later. BUF_EN falls 2.7 to 3.5 ns after the end, so the buffer passes the decay. The drv times are from the drv_tb bench at tt, ss_cold and ff_hot (`signoff sim signoff/meaflick.toml drv_tb`, schematic).

SW1 (poly through NMOS switches between two MIM-coupled nodes, biased from a diode of its own) carries the decay. Two PMOS MOS capacitors of 80 um on LP and LN, inverted while the tail is open, and a switched MIM pair of about 0.045 pF differential, closed while the tail is open, stand in for the pair's gate charge, so the carrier keeps its frequency from the rise into the fall (pulse f_step_pct).

Between bursts the tail, the header, the detector and the buffer are off and SW1 is on. Four small switches tie LP and LN to cmr, so each burst starts from the burst's own common mode.

The bias block holds a constant-gm beta multiplier on res_high_po (IREF, 20.0 uA at tt, 15.8 uA at ss_cold and 28.6 uA at ff_hot), a buffer reference (IBUF, 10.0 uA at tt, a sum of PTAT and V_BE/R currents), ILVL (3.77, 3.99 and 4.09 uA at ss_cold, tt and ff_hot) for the top mirror, the kick's swing and the detector's trip level, and IDLY (0.87, 1.01 and 1.12 uA) for drv's end delay. Each self-biased loop has its own start-up circuit and settles to 1% within 1 us of EN or of power-up at the three corners (startup bench). These currents are from the bias_tb bench in the sign-off run (schematic).

**Power-down.** With EN low every block is off and no static path remains. The supply current with EN low misses the 1 uA stretch limit at ff_hot (sleep row).

## Controller

ctrl sequences the IP for the hub. One hold-off counter serves every wait: a request loads it with the larger of its remaining count and the new wait, and READY is EN with the count at zero. The responses, counted in rising CLK edges from the edge k that first sees the request:

| Event | Response |
|---|---|
| EN_REQ rises | EN rises at k, the counter loads 64, READY rises at k + 64 |
| EN_REQ falls | READY falls at k, EN falls at k + 1, so no burst outlives its bias |
| BAND_REQ changes to 0, 1 or 2 | READY falls at k, BAND moves at k + 1, the counter loads 16, READY rises at k + 17 (the bank's bottom plates move cmr for 150 to 300 ns) |
| BAND_REQ is 3 | refused, BAND keeps its last legal code, BAND_ERR rises at k and falls on the first edge that sees a legal request |
| RST_N falls | every output falls at once. The third rising edge after RST_N rises is the first that acts |

Registers (every one reset to zero):

| Register | Bits | Holds |
|---|---|---|
| rst_meta, rst_n_sync | 1, 1 | reset release synchroniser |
| en_q | 1 | EN |
| en_req_q | 1 | EN_REQ one clock earlier, for its edges |
| ready_q | 1 | READY |
| band_q | 2 | BAND |
| moving_q, target_q | 1, 2 | a band move in flight and its code |
| band_err_q | 1 | BAND_ERR |
| count_q | 7 | the hold-off counter |

DATA never passes through standard cells. In the whole-IP bench (tx) the controller is its Yosys netlist of kit cells (cells/ctrl.spice, written by `make netlist`), simulated as transistors on the IP's own rail. Its Icarus testbench (rtl/tb/ctrl_tb.sv) compares every output on every clock with a reference model of the table above, over directed cases (a band change during the wake-up wait, READY low one clock before BAND moves, EN_REQ low during a hold-off, code 3 refused) and 100000 random clocks with a fixed seed. The reset test (rtl/tb/ctrl_reset_tb.sv) counts unknown or floating output bits after seven resets in different states. The stock OpenROAD flow places and routes it on sky130hd (`bash flow/run.sh`) with the slow and fast corners and a 5% derate. Its figures are in the results below.

## Electrical characteristics

<!-- characteristics: written by doc/results.py -->
Minimum, typical (tt) and maximum over the corners and codes that each row covers, from the sign-off run of the results below. Mismatch samples are left out here and shown with their rows under Results.

| Parameter | Row | Min | Typ | Max | Unit | Limit | Corners | Source |
|---|---|---|---|---|---|---|---|---|
| Centre frequency, code 0 | fc_b0 | 3.846 | 3.886 | 3.905 | GHz | at least 3.61, at most 3.99 | tt, ss_cold, ff_hot | schematic |
| Centre frequency, code 1 | fc_b1 | 4.153 | 4.183 | 4.183 | GHz | at least 3.99, at most 4.41 | tt, ss_cold, ff_hot | schematic |
| Centre frequency, code 2 | fc_b2 | 4.461 | 4.564 | 4.618 | GHz | at least 4.37, at most 4.83 | tt, ss_cold, ff_hot | schematic |
| -10 dB bandwidth, code 0 | bw_b0 | 884.6 | 1157 | 1560 | MHz | at least 500 | tt, ss_cold, ff_hot | schematic |
| -10 dB bandwidth, code 1 | bw_b1 | 877.9 | 1150 | 1548 | MHz | at least 500 | tt, ss_cold, ff_hot | schematic |
| -10 dB bandwidth, code 2 | bw_b2 | 901.8 | 1141 | 1539 | MHz | at least 500 | tt, ss_cold, ff_hot | schematic |
| Lower -10 dB edge, code 0 | flo_b0 | 3.125 | 3.308 | 3.403 | GHz | at least 3.1 | tt, ss_cold, ff_hot | schematic |
| Lower -10 dB edge, code 1 | flo_b1 | 3.406 | 3.608 | 3.714 | GHz | at least 3.1 | tt, ss_cold, ff_hot | schematic |
| Lower -10 dB edge, code 2 | flo_b2 | 3.691 | 3.993 | 4.167 | GHz | at least 3.1 | tt, ss_cold, ff_hot | schematic |
| Sidelobe suppression, code 0 | sls_b0 | 26.33 | 26.33 | 34.85 | dB | at least 20 | tt, ss_cold, ff_hot | schematic |
| Sidelobe suppression, code 1 | sls_b1 | 28.4 | 28.4 | 33.28 | dB | at least 20 | tt, ss_cold, ff_hot | schematic |
| Sidelobe suppression, code 2 | sls_b2 | 30.01 | 37.3 | 37.3 | dB | at least 20 | tt, ss_cold, ff_hot | schematic |
| Rise-to-fall ratio, 10 to 90%, code 0 | rf_b0 | 0.6145 | 1.022 | 1.486 |  | at least 0.6, at most 1.6 | tt, ss_cold, ff_hot | schematic |
| Rise-to-fall ratio, 10 to 90%, code 1 | rf_b1 | 0.7424 | 1.175 | 1.474 |  | at least 0.6, at most 1.6 | tt, ss_cold, ff_hot | schematic |
| Rise-to-fall ratio, 10 to 90%, code 2 | rf_b2 | 0.7616 | 1.148 | 1.443 |  | at least 0.6, at most 1.6 | tt, ss_cold, ff_hot | schematic |
| Peak differential output, code 0 | vpp_b0 | 348.1 | 389.2 | 389.2 | mVpp | at least 150 | tt, ss_cold, ff_hot | schematic |
| Peak differential output, code 1 | vpp_b1 | 311.1 | 379.6 | 379.6 | mVpp | at least 150 | tt, ss_cold, ff_hot | schematic |
| Peak differential output, code 2 | vpp_b2 | 309.8 | 371.4 | 371.4 | mVpp | at least 150 | tt, ss_cold, ff_hot | schematic |
| Centre-frequency spread under 100 mVpp ripple | ripple_fc | 0.5686 | not run | 1.678 | % | at most 1 | ss_cold, ff_hot | schematic |
| Peak spread under 100 mVpp ripple | ripple_vpp | 0.9952 | not run | 1.478 | dB | at most 1 | ss_cold, ff_hot | schematic |
| Energy per pulse at 10 MHz | energy | 61.85 | 62.23 | 62.54 | pJ | at most 65 | tt | schematic |
| Bias settling to 1% after EN or power-up | startup | 0.8785 | 0.8785 | 0.9795 | us | at most 1 | tt, ss_cold, ff_hot | schematic (bias) |
| Supply current with EN low | sleep | 5.886 | not run | 5.886 | uA | at most 1 (stretch) | ff_hot | schematic |
| Buffer reference IBUF | ibuf | 9.293 | 9.998 | 10.4 | uA | at least 9, at most 11 | tt, ss_cold, ff_hot | schematic (bias) |
| Open-loop gain A_OL | a_ol | 2.773 | 4.802 | 6.274 |  | at least 2 | tt, ss_cold, ff_hot | schematic |
| Fall with SW1 over fall with SW1 open | sw1_share | 0.5317 | 0.5731 | 0.6121 |  | at most 0.6666 | tt, ss_cold, ff_hot | schematic |
| Tail mirrors' Vds - Vdsat with B above 90%, VDD - 50 mV | tail_margin | -73.92 | 169.6 | 411.3 | mV | at least 50 | tt, ss_cold, ff_hot | schematic |
| Tank common mode error at tail-on | cm_settle | 5.159 | 85.75 | 128 | mV | at most 50 | tt, ss_cold, ff_hot | schematic |
| Model -10 dB bandwidth error | model_bw | 5.53 | 6.524 | 10.87 | % | at most 10 | tt, ss_cold, ff_hot | model against schematic |
| 10 MHz train line margin to -41.3 dBm/MHz | psd_mask | 5.277 | 6.098 | 10.54 | dB | at least 0 | tt, ss_cold, ff_hot | model |
| 10 MHz train line margin to -41.3 dBm/MHz | psd_mask_tran | 3.968 | 5.598 | 9.966 | dB | at least 0 | tt, ss_cold, ff_hot | schematic |
| Controller slack, slow corner, 5% derate | flow_slow | 0.2382 | 0.2382 | 0.2382 | ns | at least 0 | tt | routed layout |
| Controller slack, fast corner, 5% derate | flow_fast | 0.0852 | 0.0852 | 0.0852 | ns | at least 0 | tt | routed layout |
<!-- end of characteristics -->

## Energy per pulse

The energy row holds the total at the supply's source at every corner, from the train bench in the sign-off run on the core's schematic. On the current drawn core the total at tt exceeds 65 pJ. The breakdown by block comes from the energy bench (`make energy`), which wires the four blocks as cells/meaflick.spice does but through an ammeter each.

<!-- energy: written by doc/energy.py -->
`make energy` has not been run on the current core, so no breakdown is given.
<!-- end of energy -->

## Spectrum and emission

![bursts at the three corners](bursts.png)

![energy spectral density per code](spectra.png)

The emission is taken as a coherent 10 MHz train of one burst, the worst case for spectral lines, seen in a 1 MHz resolution bandwidth so that each 10 MHz line is measured alone. Each line's power is 2 |c_k|^2 / R in the 100 ohm antenna, where c_k is the train's Fourier coefficient at k times 10 MHz, and the antenna gain is taken as 0 dBi. The limit is -41.3 dBm/MHz. measure/psd.py computes it and is tested on a synthetic triangular burst and a synthetic coherent train of known line levels.

![PSD of the 10 MHz train against the mask](train_psd.png)

<!-- model: written by doc/results.py -->
## Model

The model (model/) builds each burst from the start-up and decay equations of "Energy-Efficient Low-Complexity CMOS Pulse Generator for Multiband UWB Impulse Radio" (Section III). The envelope grows as exp(t (A_OL - 1) / (2 R_T C)) from the kick's swing, passes the tail to the top current at LVL with the comparator's fitted delay and the tail's fitted lag, moves toward the top current's limit at the fitted time constant until the recorded end, and decays as exp(-t / (2 R_D C)), on a carrier at 1 / (2 pi sqrt(L C)), through the buffer's fitted gain into the antenna. The model bench fits A_OL, R_T, R_D, C, the kick, the top current's limit and LVL's timing from block runs of the core at the same corner and code (each figure's source is in model_figures.csv), and compares its -10 dB bandwidth with one transistor burst of the whole transmitter in the same run. The figures are from the sign-off run of the results below. Pushing and peak against supply come from the block runs at two supplies, and the jitter is an estimate (see below).

| Corner | Code | A_OL | R_T (ohm) | R_D (ohm) | C (pF) | Kick (mV) | Level (mV) | Kick over level | bw model (MHz) | bw transistors (MHz) | bw error (%) | Line margin, model (dB) | Line margin, transistors (dB) | Pushing (MHz/V) | Peak (dB/V) | Jitter estimate (fs) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 3.52 | 361 | 191 | 0.844 | 49.3 | 526 | 0.0937 | 1245 | 1157 | 7.64 | 6.01 | 5.46 | 195 | 5.58 | 56.3 |
| tt | 1 | 3.32 | 425 | 218 | 0.732 | 44 | 429 | 0.103 | 1224 | 1150 | 6.41 | 6.15 | 5.69 | 315 | 3.16 | 63.2 |
| tt | 2 | 3.32 | 518 | 257 | 0.611 | 36 | 490 | 0.0735 | 1204 | 1141 | 5.53 | 6.13 | 5.65 | 264 | 6.63 | 77.9 |
| ss_cold | 0 | 2.49 | 348 | 191 | 0.862 | 34.5 | 489 | 0.0706 | 966 | 885 | 9.21 | 5.32 | 4.33 | -6.15 | 14.7 | 76.4 |
| ss_cold | 1 | 2.48 | 411 | 220 | 0.745 | 28.6 | 407 | 0.0703 | 944 | 878 | 7.49 | 5.45 | 4.18 | 203 | 14 | 92.9 |
| ss_cold | 2 | 2.49 | 513 | 265 | 0.609 | 22.8 | 488 | 0.0467 | 973 | 902 | 7.89 | 5.28 | 3.97 | 80.3 | 13.2 | 117 |
| ff_hot | 0 | 4.72 | 360 | 186 | 0.809 | 31.4 | 460 | 0.0684 | 1730 | 1560 | 10.9 | 9.39 | 8.69 | 228 | 2.49 | 93 |
| ff_hot | 1 | 4.57 | 414 | 207 | 0.717 | 25.5 | 359 | 0.0709 | 1651 | 1548 | 6.68 | 10.5 | 9.69 | -311 | 8.16 | 115 |
| ff_hot | 2 | 4.6 | 494 | 239 | 0.634 | 19.2 | 398 | 0.0481 | 1676 | 1539 | 8.93 | 10.5 | 9.97 | 612 | -2.64 | 156 |
<!-- end of model -->

The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. A burst's start phase is set by the kick's initial swing against the tank's noise, so the phase error is about v_noise / V_kick and the jitter is that over 2 pi fc. v_noise is the differential noise of the idle core (SW1 on, tail off) from a .noise run over 0.96 to 10.6 GHz, 66 to 87 uV. The kit's poly resistors make noise in this installation (a lone res_high_po across 1 pF gives 64.34 uV against 64.36 uV for kT/C, checked in every model run), so no 4kT/R is added by hand. The .noise run feeds the core ideal reference currents at their tt values (IREF 20 uA, ILVL 5 uA, IBUF 10 uA) at every corner, because an operating point of the bias can settle in its zero-current state; the idle tank's noise comes within 3.4% of kT/C for its capacitance at every corner and code (tank_noise_uv_estimate against ktc_noise_uv_estimate in the model bench), so the references' corner moves it little. The estimate is largest at ss_cold, where the kick is smallest. Pushing is taken from a burst after a 0.1 V supply step up in the block run (at ff_hot the step reaches 2.08 V, 0.1 V over the operating range) and differs by about 1.3 MHz from a fresh run at the higher supply, so it is good to about 15 MHz/V. doc/supply.md gives the pulse bench over five supplies at tt (-53 to -99 MHz/V).

## Layout

layout/core.py draws the core alone with gdstk into build/gds/core.gds: the pair as a common-centroid arrangement with dummies, the tail mirror with dummies, SW1's segments and the tail switch beside the tail node, the bank's MIM units symmetric about LP and LN, the top mirror with dummies, the two kick capacitors, the decay's switched MIM pair, and the level block with its two reference capacitors either side of the tank trunks, where the fixed capacitor stood. `signoff run signoff/core.toml` checks it (DRC in Magic and KLayout, LVS, capacitance extraction and the tank frequency on code 1).

![drawn core](core.png)

## Blocks

| Cell | Contents |
|---|---|
| drv | DATA latch, non-overlapping drives for SW1 and SW2, BB for the header a gate ahead of B, the end from LVL through an IDLY ramp, DATA's backstop 0.35 ns late, BUF_EN stretch from the end, band decode |
| core: pair | LVT cross-coupled NMOS (130/0.15 um) and PMOS (110/0.35 um), 2-bit MIM bank |
| core: tail | SW1 (three poly segments with NMOS switches behind 17 um MIMs), kick with its coded swing, growth mirror with two band segments (96, 22 and 30 fingers of 4 um against two), top mirror from ILVL (36, 2 and 12 fingers), SW2 in a growth half and a top half handed over at LVL, tail keeper, header, decay capacitors (PMOS and a switched MIM pair) |
| core: level | common-mode replica (cmr) and idle hold, trip level, reference capacitors (the tank's fixed capacitor), detector followers with averaging loads and comparator gated by B, latch, LVL driver |
| bias | beta multiplier, PTAT and V_BE/R loops, ILVL copy, start-up, power-down |
| buf | AC-coupled pseudo-differential stage, 100 um LVT a side with 65 ohm n-diffusion degeneration and a BUF_EN switch, 350 ohm res_high_po loads, gate bias from a replica on IBUF |
| coil | 2 nH in series with 5.28 ohm, outside the IP |
| ctrl | 56 sky130_fd_sc_hd cells (18 flip-flops) from rtl/ctrl.sv |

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

<!-- technique: written by doc/results.py -->
The centre frequencies at each corner, with the least margin to a limit:

| Centre frequency | Limits (GHz) | tt (GHz) | ss_cold (GHz) | ff_hot (GHz) | Least margin |
|---|---|---|---|---|---|
| code 0 | 3.61 to 3.99 | 3.886 | 3.846 | 3.905 | 2.2% of 3.8 GHz |
| code 1 | 3.99 to 4.41 | 4.183 | 4.153 | 4.179 | 3.9% of 4.2 GHz |
| code 2 | 4.37 to 4.83 | 4.564 | 4.618 | 4.461 | 2.0% of 4.6 GHz |

The technique at each corner, from core_tb (the core with its bias and drivers) and the pulse bench in the same run. A_OL is fitted from the envelope's growth, the fall ratio is the 90 to 10% fall with SW1 over the fall with SW1 held open, and the tail margin is the least of the two mirrors' Vds - Vdsat while B is above 90% of its swing at VDD - 50 mV. The level is the pulse bench's reference core's settled envelope over 1.2; env_gate and lvl_env are the tank's envelope when SW2 opens and when LVL rises over it.

| Corner | Code | A_OL | Rise (ns) | Fall (ns) | Fall, SW1 open (ns) | Fall ratio | Tail margin (mV) | Tank (mVpp) | Output (mVpp) | Level (mV) | LVL (ns) | lvl_env | env_gate | lvl_end (ns) | cm_err (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 5.89 | 0.66 | 0.824 | 1.43 | 0.575 | 98.3 | 1787 | 389 | 537 | 0.651 | 1.06 | 1.69 | 0.315 | 128 |
| tt | 1 | 4.63 | 0.717 | 0.81 | 1.42 | 0.569 | 165 | 1645 | 380 | 439 | 0.718 | 1.19 | 1.91 | 0.248 | 80.4 |
| tt | 2 | 3.89 | 0.736 | 0.817 | 1.42 | 0.575 | 245 | 1661 | 371 | 497 | 0.777 | 1.01 | 1.68 | 0.19 | 48.9 |
| ss_cold | 0 | 2.77 | 1.11 | 0.85 | 1.4 | 0.608 | -73.9 | 1655 | 350 | 495 | 1.15 | 1.02 | 1.68 | -0.636 | 95.3 |
| ss_cold | 1 | 2.92 | 1.11 | 0.838 | 1.37 | 0.612 | 38.2 | 1611 | 357 | 410 | 1.26 | 1.18 | 1.98 | -0.75 | 64.6 |
| ss_cold | 2 | 3.09 | 1.05 | 0.829 | 1.39 | 0.595 | 73.9 | 1681 | 370 | 490 | 1.33 | 0.977 | 1.72 | -0.814 | 37.8 |
| ff_hot | 0 | 6.27 | 0.429 | 0.818 | 1.51 | 0.54 | 239 | 1590 | 348 | 471 | 0.373 | 0.671 | 1.72 | 0.763 | 48 |
| ff_hot | 1 | 5.55 | 0.447 | 0.804 | 1.51 | 0.532 | 382 | 1282 | 311 | 371 | 0.416 | 0.744 | 1.81 | 0.721 | 9.87 |
| ff_hot | 2 | 5.22 | 0.504 | 0.806 | 1.51 | 0.534 | 411 | 1249 | 310 | 408 | 0.458 | 0.604 | 1.6 | 0.679 | 5.16 |

Crossings (doc/crossings.md, `make crossings`, outside CI, run on the clamped core and not yet on this one): 4 of 8 rows fail at one crossing or more: ibuf, startup, core_fall_ratio, core_tail_margin.
<!-- end of technique -->

# Meaflick datasheet

Meaflick is the transmit pulse generator of a wearable medical patch on SKY130. Each 2 ns data pulse becomes one near-triangular RF burst at 3.8, 4.2 or 4.6 GHz in a 100 ohm differential antenna, drawn from the 1.8 V rail that the patch's sensor-hub core also uses. The burst comes from a dual-switch gated LC oscillator on an off-core 2 nH coil, as in "Energy-Efficient Low-Complexity CMOS Pulse Generator for Multiband UWB Impulse Radio" (Sections III and IV). The envelope rises by growth at the open-loop gain A_OL while the gated tail (SW2) runs, and a constant-gm bias holds A_OL over the corners. It falls with SW1's on-resistance across the tank, and a replica-biased PMOS clamp sets its level. No shaping filter follows. Two kick capacitors, one stepping LP down from a local inverter and one stepping LN up from AB as SW1 opens, give every burst the same differential start without moving the tank's common mode, so successive bursts are coherent. A small controller in sky130_fd_sc_hd cells sequences enable, band changes and the wake-up wait.

Every figure below names the run that made it and whether it comes from the model, the schematic or the extracted layout. In the sign-off run the core is extracted from its drawn layout with capacitance only, and drv, bias and buf are schematics with estimated wire loads of about 5 fF on each internal node. signoff labels every row of that run "schematic", because one of its blocks is.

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

A burst starts when DATA rises while READY and EN are high. drv holds READY and EN in a latch that is transparent while DATA is low, so a burst whose DATA rose with both high runs its full width, and DATA that is already high when READY rises never starts one. In a burst, A falls first and opens SW1; a local inverter on AB steps LP down through one kick capacitor while AB itself steps LN up through the other, so the kick is differential and leaves the common mode alone. BB falls 45 to 87 ps ahead of B, after SW1 has opened, and turns on the header that supplies the PMOS pair, so the pair is supplied when the tail draws its first current. B rises 123 to 212 ps after A and closes the tail switch. When DATA falls, BB rises 28 to 36 ps ahead of B, B falls, and A follows 34 to 61 ps later. BUF_EN rises 14 to 35 ps ahead of A and falls 1.87 to 2.55 ns after the burst, so the buffer passes the decay. These times are from the drv_tb bench at tt, ss_cold and ff_hot (`signoff sim signoff/meaflick.toml drv_tb`, schematic).

In the burst the cross-coupled pair grows the kick at A_OL until the level clamp across LP and LN takes the excess drive. The clamp's threshold is ILVL times a poly resistor above cmr, a replica of the burst's common mode, so it follows neither the tail current nor the growth rate. When the tail opens, the header has opened a gate before it, so the pair neither drives the tank nor pulls its common mode, and SW1 (poly through NMOS switches between two MIM-coupled nodes) carries 35 to 43% of the decay conductance. Two PMOS MOS capacitors on LP and LN, inverted while the tail is open, stand in for the pair's gate charge, so the decay rings near the burst's frequency.

Between bursts the tail, the header and the buffer are off and SW1 is on. Four small switches tie LP and LN to cmr, so each burst starts from the burst's own common mode.

The bias block holds a constant-gm beta multiplier on res_high_po (IREF, 20.0 uA at tt, 15.8 uA at ss_cold and 28.6 uA at ff_hot), a buffer reference (IBUF, 10.0 uA at tt, a sum of PTAT and V_BE/R currents) and ILVL, a half copy of IBUF (5.0 uA at tt) for the level clamp. Each self-biased loop has its own start-up circuit and settles to 1% within 1 us of EN or of power-up at the three corners (startup bench). These currents are from the bias_tb bench in the sign-off run (schematic).

**Power-down.** With EN low every block is off and no static path remains. The supply current with EN low is under the 1 uA stretch limit at ff_hot (sleep row).

## Controller

ctrl sequences the IP for the hub. One hold-off counter serves every wait: a request loads it with the larger of its remaining count and the new wait, and READY is EN with the count at zero. The responses, counted in rising CLK edges from the edge k that first sees the request:

| Event | Response |
|---|---|
| EN_REQ rises | EN rises at k, the counter loads 64, READY rises at k + 64 |
| EN_REQ falls | READY falls at k, EN falls at k + 1, so no burst outlives its bias |
| BAND_REQ changes to 0, 1 or 2 | READY falls at k, BAND moves at k + 1, the counter loads 4, READY rises at k + 5 |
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
| Centre frequency, code 0 | fc_b0 | 3.751 | 3.802 | 3.802 | GHz | at least 3.61, at most 3.99 | tt, ss_cold, ff_hot | extracted core |
| Centre frequency, code 1 | fc_b1 | 4.101 | 4.205 | 4.206 | GHz | at least 3.99, at most 4.41 | tt, ss_cold, ff_hot | extracted core |
| Centre frequency, code 2 | fc_b2 | 4.401 | 4.562 | 4.656 | GHz | at least 4.37, at most 4.83 | tt, ss_cold, ff_hot | extracted core |
| -10 dB bandwidth, code 0 | bw_b0 | 724.7 | 790.5 | 980.6 | MHz | at least 500 | tt, ss_cold, ff_hot | extracted core |
| -10 dB bandwidth, code 1 | bw_b1 | 737.1 | 834.7 | 1033 | MHz | at least 500 | tt, ss_cold, ff_hot | extracted core |
| -10 dB bandwidth, code 2 | bw_b2 | 755.5 | 872 | 1090 | MHz | at least 500 | tt, ss_cold, ff_hot | extracted core |
| Lower -10 dB edge, code 0 | flo_b0 | 3.282 | 3.406 | 3.406 | GHz | at least 3.1 | tt, ss_cold, ff_hot | extracted core |
| Lower -10 dB edge, code 1 | flo_b1 | 3.69 | 3.788 | 3.788 | GHz | at least 3.1 | tt, ss_cold, ff_hot | extracted core |
| Lower -10 dB edge, code 2 | flo_b2 | 4.023 | 4.126 | 4.126 | GHz | at least 3.1 | tt, ss_cold, ff_hot | extracted core |
| Sidelobe suppression, code 0 | sls_b0 | 19.51 | 23.23 | 33.31 | dB | at least 20 | tt, ss_cold, ff_hot | extracted core |
| Sidelobe suppression, code 1 | sls_b1 | 18.81 | 21.45 | 30.98 | dB | at least 20 | tt, ss_cold, ff_hot | extracted core |
| Sidelobe suppression, code 2 | sls_b2 | 19.88 | 21.57 | 29.42 | dB | at least 20 | tt, ss_cold, ff_hot | extracted core |
| Rise-to-fall ratio, 10 to 90%, code 0 | rf_b0 | 0.8697 | 1.102 | 1.313 |  | at least 0.6, at most 1.6 | tt, ss_cold, ff_hot | extracted core |
| Rise-to-fall ratio, 10 to 90%, code 1 | rf_b1 | 1.054 | 1.216 | 1.3 |  | at least 0.6, at most 1.6 | tt, ss_cold, ff_hot | extracted core |
| Rise-to-fall ratio, 10 to 90%, code 2 | rf_b2 | 1.152 | 1.341 | 1.341 |  | at least 0.6, at most 1.6 | tt, ss_cold, ff_hot | extracted core |
| Peak differential output, code 0 | vpp_b0 | 161.3 | 297.6 | 343.7 | mVpp | at least 150 | tt, ss_cold, ff_hot | extracted core |
| Peak differential output, code 1 | vpp_b1 | 183.7 | 296.4 | 336 | mVpp | at least 150 | tt, ss_cold, ff_hot | extracted core |
| Peak differential output, code 2 | vpp_b2 | 201 | 289.1 | 326.1 | mVpp | at least 150 | tt, ss_cold, ff_hot | extracted core |
| Centre-frequency spread under 100 mVpp ripple | ripple_fc | 0.171 | not run | 0.7094 | % | at most 1 | ss_cold, ff_hot | extracted core |
| Peak spread under 100 mVpp ripple | ripple_vpp | 0.3177 | not run | 4.093 | dB | at most 1 | ss_cold, ff_hot | extracted core |
| Energy per pulse at 10 MHz | energy | 51.68 | 53.33 | 55.12 | pJ | at most 65 | tt | extracted core |
| Bias settling to 1% after EN or power-up | startup | 0.8785 | 0.8785 | 0.9755 | us | at most 1 | tt, ss_cold, ff_hot | schematic (bias) |
| Supply current with EN low | sleep | 0.05532 | not run | 0.05532 | uA | at most 1 (stretch) | ff_hot | extracted core |
| Buffer reference IBUF | ibuf | 9.293 | 9.998 | 10.4 | uA | at least 9, at most 11 | tt, ss_cold, ff_hot | schematic (bias) |
| Open-loop gain A_OL | a_ol | 2.568 | 3.092 | 3.757 |  | at least 2 | tt, ss_cold, ff_hot | extracted core |
| Fall with SW1 over fall with SW1 open | sw1_share | 0.5709 | 0.5967 | 0.6549 |  | at most 0.6666 | tt, ss_cold, ff_hot | extracted core |
| Tail mirror Vds - Vdsat in the burst | tail_margin | 14.71 | 288.1 | 454.5 | mV | at least 50 | tt, ss_cold, ff_hot | extracted core |
| Tank common mode error at tail-on | cm_settle | 0.1766 | 17.78 | 33.53 | mV | at most 50 | tt, ss_cold, ff_hot | extracted core |
| Model -10 dB bandwidth error | model_bw | 0.04289 | 0.3892 | 3.558 | % | at most 10 | tt, ss_cold, ff_hot | model against extracted core |
| 10 MHz train line margin to -41.3 dBm/MHz | psd_mask | 0.6637 | 3.638 | 12.22 | dB | at least 0 | tt, ss_cold, ff_hot | model |
| 10 MHz train line margin to -41.3 dBm/MHz | psd_mask_tran | 0.5602 | 3.474 | 11.36 | dB | at least 0 | tt, ss_cold, ff_hot | extracted core |
| Controller slack, slow corner, 5% derate | flow_slow | 0.6456 | 0.6456 | 0.6456 | ns | at least 0 | tt | routed layout |
| Controller slack, fast corner, 5% derate | flow_fast | 0.1643 | 0.1643 | 0.1643 | ns | at least 0 | tt | routed layout |
<!-- end of characteristics -->

## Energy per pulse

The energy row holds the total at the supply's source at every corner, from the train bench in the sign-off run. The breakdown by block comes from the energy bench, which wires the four blocks as cells/meaflick.spice does but through an ammeter each.

<!-- energy: written by doc/energy.py -->
From `make energy` (signoff 1.6c): the energy bench, ten bursts on code 0 at 10 MHz with each block's supply apart, the core extracted from its drawn layout (capacitance only) and the other blocks as schematics. The run is outside CI. The budget is the plan's. The limit of 65 pJ holds at tt.

| Block | Budget (pJ) | tt (pJ) | ss_cold (pJ) | ff_hot (pJ) |
|---|---|---|---|---|
| drv, with the switch gates it drives | 5 | 8.0 | 6.4 | 10.3 |
| bias, buffer reference and ILVL | 5 | 8.6 | 6.6 | 11.9 |
| core: tail with its kick, pair, level | 14 | 14.9 | 9.1 | 22.4 |
| buf | 27 | 23.5 | 13.9 | 28.4 |
| total at the IP's supply pins | 65 | 55.0 | 36.0 | 72.9 |
<!-- end of energy -->

## Spectrum and emission

![bursts at the three corners](bursts.png)

![energy spectral density per code](spectra.png)

The emission is taken as a coherent 10 MHz train of one burst, the worst case for spectral lines, seen in a 1 MHz resolution bandwidth so that each 10 MHz line is measured alone. Each line's power is 2 |c_k|^2 / R in the 100 ohm antenna, where c_k is the train's Fourier coefficient at k times 10 MHz, and the antenna gain is taken as 0 dBi. The limit is -41.3 dBm/MHz. measure/psd.py computes it and is tested on a synthetic triangular burst and a synthetic coherent train of known line levels.

![PSD of the 10 MHz train against the mask](train_psd.png)

<!-- model: written by doc/results.py -->
## Model

The model (model/) builds each burst from the start-up and decay equations of "Energy-Efficient Low-Complexity CMOS Pulse Generator for Multiband UWB Impulse Radio" (Section III). The envelope grows as exp(t (A_OL - 1) / (2 R_T C)) from the kick's swing to the clamp's level while the tail runs, and decays as exp(-t / (2 R_D C)), on a carrier at 1 / (2 pi sqrt(L C)), through the buffer's fitted compression into the antenna. The model bench fits A_OL, R_T, R_D, C, the kick and the level from block runs of the extracted core at the same corner and code, and compares its -10 dB bandwidth with one transistor burst of the whole transmitter in the same run. The figures are from the sign-off run of the results below. Pushing and peak against supply come from the block runs at two supplies, and the jitter is an estimate (see below).

| Corner | Code | A_OL | R_T (ohm) | R_D (ohm) | C (pF) | Kick (mV) | Level (mV) | bw model (MHz) | bw transistors (MHz) | bw error (%) | Line margin, model (dB) | Line margin, transistors (dB) | Pushing (MHz/V) | Peak (dB/V) | Jitter estimate (fs) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 3.08 | 363 | 205 | 0.873 | 32.3 | 809 | 798 | 791 | 0.931 | 3.05 | 2.88 | -68.7 | 4.72 | 90.4 |
| tt | 1 | 3.15 | 451 | 241 | 0.716 | 28.6 | 745 | 836 | 835 | 0.194 | 3.57 | 3.4 | -75.5 | 4.77 | 103 |
| tt | 2 | 3.21 | 555 | 284 | 0.607 | 25.2 | 675 | 872 | 872 | 0.0429 | 4.3 | 4.13 | -58.4 | 3.77 | 118 |
| ss_cold | 0 | 2.59 | 349 | 213 | 0.94 | 9.37 | 427 | 982 | 981 | 0.192 | 12.2 | 11.4 | 39.9 | 29.7 | 305 |
| ss_cold | 1 | 2.86 | 470 | 268 | 0.751 | 8.25 | 438 | 1044 | 1033 | 1.08 | 11.4 | 10.7 | 65.1 | 23.2 | 348 |
| ss_cold | 2 | 3.02 | 621 | 332 | 0.62 | 7.84 | 475 | 1107 | 1090 | 1.56 | 11.4 | 10.5 | -107 | 17.5 | 371 |
| ff_hot | 0 | 3.8 | 363 | 199 | 0.899 | 41.7 | 982 | 743 | 725 | 2.52 | 0.664 | 0.56 | -111 | 4.09 | 75.7 |
| ff_hot | 1 | 3.7 | 427 | 226 | 0.754 | 44.1 | 889 | 760 | 737 | 3.07 | 1.05 | 0.865 | -89.1 | 3.43 | 71.4 |
| ff_hot | 2 | 3.49 | 483 | 253 | 0.652 | 42.9 | 793 | 782 | 756 | 3.56 | 1.71 | 1.46 | -68.6 | 3.34 | 73.1 |
<!-- end of model -->

The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. A burst's start phase is set by the kick's initial swing against the tank's noise, so the phase error is about v_noise / V_kick and the jitter is that over 2 pi fc. v_noise is the differential noise of the idle core (SW1 on, tail off) from a .noise run over 0.96 to 10.6 GHz, 66 to 87 uV. The kit's poly resistors make noise in this installation (a lone res_high_po across 1 pF gives 64.34 uV against 64.36 uV for kT/C, checked in every model run), so no 4kT/R is added by hand. The .noise run feeds the core ideal reference currents at their tt values (IREF 20 uA, ILVL 5 uA, IBUF 10 uA) at every corner, because an operating point of the bias can settle in its zero-current state; the idle tank's noise comes within 3.4% of kT/C for its capacitance at every corner and code (tank_noise_uv_estimate against ktc_noise_uv_estimate in the model bench), so the references' corner moves it little. The estimate is largest at ss_cold, where the kick is smallest. Pushing is taken from a burst after a 0.1 V supply step up in the block run (at ff_hot the step reaches 2.08 V, 0.1 V over the operating range) and differs by about 1.3 MHz from a fresh run at the higher supply, so it is good to about 15 MHz/V. doc/supply.md gives the pulse bench over five supplies at tt (-53 to -99 MHz/V).

## Layout

layout/core.py draws the core alone with gdstk into build/gds/core.gds: the pair as a common-centroid arrangement with dummies, the tail mirror with dummies, SW1's segments and the tail switch beside the tail node, the bank's MIM units symmetric about LP and LN, the two kick capacitors (LP from the kick inverter, LN from AB), and the level block. `signoff run signoff/core.toml` checks it (DRC in Magic and KLayout, LVS, capacitance extraction and the tank frequency on code 1).

![drawn core](core.png)

## Blocks

| Cell | Contents |
|---|---|
| drv | DATA latch, non-overlapping drives for SW1 and SW2, BB = NAND(go, a_off) for the header, a gate ahead of B, BUF_EN stretch, band decode |
| core: pair | LVT cross-coupled NMOS (130/0.15 um) and PMOS (110/0.35 um), fixed MIM, 2-bit MIM bank |
| core: tail | SW1 (three poly segments with NMOS switches behind 17 um MIMs), kick, tail mirror with two band segments (76, 18 and 24 fingers of 4 um against two), tail switch, header, decay capacitors |
| core: level | common-mode replica (cmr) and idle hold, level clamp (120 um PMOS) with its replica, ILVL mirrors |
| bias | beta multiplier, PTAT and V_BE/R loops, ILVL copy, start-up, power-down |
| buf | degenerated LVT pair (88 um, 195 ohm), 124 sink fingers a side against the diode's one, gated by BUF_EN, 200 ohm res_high_po loads |
| coil | 2 nH in series with 5.28 ohm, outside the IP |
| ctrl | 56 sky130_fd_sc_hd cells (18 flip-flops) from rtl/ctrl.sv |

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

<!-- technique: written by doc/results.py -->
The extracted core's centre frequencies at each corner, with the least margin to a limit:

| Centre frequency | Limits (GHz) | tt (GHz) | ss_cold (GHz) | ff_hot (GHz) | Least margin |
|---|---|---|---|---|---|
| code 0 | 3.61 to 3.99 | 3.802 | 3.773 | 3.751 | 3.7% of 3.8 GHz |
| code 1 | 3.99 to 4.41 | 4.205 | 4.206 | 4.101 | 2.6% of 4.2 GHz |
| code 2 | 4.37 to 4.83 | 4.562 | 4.656 | 4.401 | 0.7% of 4.6 GHz |

The technique at each corner, from core_tb (the core with its bias and drivers) and the pulse bench in the same run. A_OL is fitted from the envelope's growth, the fall ratio is the 90 to 10% fall with SW1 over the fall with SW1 held open, and the tail margin is the mirror's Vds - Vdsat in the burst.

| Corner | Code | A_OL | Rise (ns) | Fall (ns) | Fall, SW1 open (ns) | Fall ratio | Tail margin (mV) | Tank (mVpp) | Output (mVpp) | env_gate | cm_err (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 3.08 | 1.09 | 0.754 | 1.21 | 0.624 | 231 | 1656 | 298 | 0.992 | 20.4 |
| tt | 1 | 3.11 | 1 | 0.707 | 1.19 | 0.595 | 296 | 1520 | 296 | 0.987 | 4.8 |
| tt | 2 | 3.09 | 1.01 | 0.672 | 1.18 | 0.571 | 337 | 1396 | 289 | 0.995 | 28.1 |
| ss_cold | 0 | 2.57 | 1.17 | 0.869 | 1.33 | 0.655 | 14.7 | 760 | 161 | 0.974 | 12.1 |
| ss_cold | 1 | 2.59 | 1.16 | 0.834 | 1.34 | 0.625 | 73.1 | 801 | 184 | 0.913 | 13.2 |
| ss_cold | 2 | 2.62 | 1.13 | 0.814 | 1.36 | 0.6 | 105 | 925 | 201 | 0.938 | 33.5 |
| ff_hot | 0 | 3.71 | 0.826 | 0.774 | 1.24 | 0.623 | 333 | 1964 | 344 | 0.956 | 25.7 |
| ff_hot | 1 | 3.76 | 0.852 | 0.711 | 1.22 | 0.581 | 427 | 1777 | 336 | 0.996 | 9.81 |
| ff_hot | 2 | 3.59 | 0.92 | 0.675 | 1.15 | 0.587 | 454 | 1614 | 326 | 0.978 | 0.177 |

Crossings (doc/crossings.md, `make crossings`, outside CI): 4 of 8 rows fail at one crossing or more: ibuf, startup, core_fall_ratio, core_tail_margin.
<!-- end of technique -->

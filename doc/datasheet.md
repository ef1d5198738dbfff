# Meaflick datasheet

Meaflick is the transmit pulse generator of a wearable medical patch on SKY130. Each 2 ns data pulse becomes one near-triangular RF burst at 3.8, 4.2 or 4.6 GHz in a 100 ohm differential antenna, drawn from the 1.8 V rail that the patch's sensor-hub core also uses. The burst comes from a dual-switch gated LC oscillator on an off-core 2 nH coil, as in "Energy-Efficient Low-Complexity CMOS Pulse Generator for Multiband UWB Impulse Radio" (Sections III and IV). The envelope rises by growth at the open-loop gain A_OL while the gated tail (SW2) runs, and a constant-gm bias holds A_OL over the corners. It falls with SW1's on-resistance across the tank, and a replica-biased PMOS clamp sets its level. No shaping filter follows. A kick capacitor into LP alone gives every burst the same start, so successive bursts are coherent. A small controller in sky130_fd_sc_hd cells sequences enable, band changes and the wake-up wait.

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

In the burst the cross-coupled pair grows the kick at A_OL until the level clamp across LP and LN takes the excess drive. The clamp's threshold is ILVL times a poly resistor above cmr, a replica of the burst's common mode, so it follows neither the tail current nor the growth rate. When the tail opens, the header has opened a gate before it, so the pair neither drives the tank nor pulls its common mode, and SW1 (poly through NMOS switches between two MIM-coupled nodes) carries 35 to 44% of the decay conductance. Two PMOS MOS capacitors on LP and LN, inverted while the tail is open, stand in for the pair's gate charge, so the decay rings near the burst's frequency.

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
| Centre frequency, code 0 | fc_b0 | 3.741 | 3.79 | 3.79 | GHz | at least 3.61, at most 3.99 | tt, ss_cold, ff_hot | extracted core |
| Centre frequency, code 1 | fc_b1 | 4.088 | 4.188 | 4.196 | GHz | at least 3.99, at most 4.41 | tt, ss_cold, ff_hot | extracted core |
| Centre frequency, code 2 | fc_b2 | 4.386 | 4.537 | 4.629 | GHz | at least 4.37, at most 4.83 | tt, ss_cold, ff_hot | extracted core |
| -10 dB bandwidth, code 0 | bw_b0 | 723.6 | 800.7 | 977.9 | MHz | at least 500 | tt, ss_cold, ff_hot | extracted core |
| -10 dB bandwidth, code 1 | bw_b1 | 742 | 844.9 | 1009 | MHz | at least 500 | tt, ss_cold, ff_hot | extracted core |
| -10 dB bandwidth, code 2 | bw_b2 | 762.8 | 878.4 | 1034 | MHz | at least 500 | tt, ss_cold, ff_hot | extracted core |
| Lower -10 dB edge, code 0 | flo_b0 | 3.266 | 3.39 | 3.39 | GHz | at least 3.1 | tt, ss_cold, ff_hot | extracted core |
| Lower -10 dB edge, code 1 | flo_b1 | 3.692 | 3.765 | 3.765 | GHz | at least 3.1 | tt, ss_cold, ff_hot | extracted core |
| Lower -10 dB edge, code 2 | flo_b2 | 4.005 | 4.098 | 4.113 | GHz | at least 3.1 | tt, ss_cold, ff_hot | extracted core |
| Sidelobe suppression, code 0 | sls_b0 | 19.46 | 23.18 | 33.62 | dB | at least 20 | tt, ss_cold, ff_hot | extracted core |
| Sidelobe suppression, code 1 | sls_b1 | 18.85 | 21.4 | 26.77 | dB | at least 20 | tt, ss_cold, ff_hot | extracted core |
| Sidelobe suppression, code 2 | sls_b2 | 19.78 | 21.43 | 25.07 | dB | at least 20 | tt, ss_cold, ff_hot | extracted core |
| Rise-to-fall ratio, 10 to 90%, code 0 | rf_b0 | 0.8815 | 1.236 | 1.415 |  | at least 0.6, at most 1.6 | tt, ss_cold, ff_hot | extracted core |
| Rise-to-fall ratio, 10 to 90%, code 1 | rf_b1 | 1.06 | 1.227 | 1.332 |  | at least 0.6, at most 1.6 | tt, ss_cold, ff_hot | extracted core |
| Rise-to-fall ratio, 10 to 90%, code 2 | rf_b2 | 1.128 | 1.347 | 1.465 |  | at least 0.6, at most 1.6 | tt, ss_cold, ff_hot | extracted core |
| Peak differential output, code 0 | vpp_b0 | 156.6 | 296.2 | 343.3 | mVpp | at least 150 | tt, ss_cold, ff_hot | extracted core |
| Peak differential output, code 1 | vpp_b1 | 186.7 | 295.6 | 335.4 | mVpp | at least 150 | tt, ss_cold, ff_hot | extracted core |
| Peak differential output, code 2 | vpp_b2 | 208.2 | 287.3 | 324.9 | mVpp | at least 150 | tt, ss_cold, ff_hot | extracted core |
| Centre-frequency spread under 100 mVpp ripple | ripple_fc | 0.1757 | not run | 0.5565 | % | at most 1 | ss_cold, ff_hot | extracted core |
| Peak spread under 100 mVpp ripple | ripple_vpp | 0.32 | not run | 3.742 | dB | at most 1 | ss_cold, ff_hot | extracted core |
| Energy per pulse at 10 MHz | energy | 51.41 | 53.02 | 54.78 | pJ | at most 65 | tt | extracted core |
| Bias settling to 1% after EN or power-up | startup | 0.8785 | 0.8785 | 0.9755 | us | at most 1 | tt, ss_cold, ff_hot | schematic (bias) |
| Supply current with EN low | sleep | 0.05534 | not run | 0.05534 | uA | at most 1 (stretch) | ff_hot | extracted core |
| Buffer reference IBUF | ibuf | 9.293 | 9.998 | 10.4 | uA | at least 9, at most 11 | tt, ss_cold, ff_hot | schematic (bias) |
| Open-loop gain A_OL | a_ol | 2.494 | 3.101 | 3.808 |  | at least 2 | tt, ss_cold, ff_hot | extracted core |
| Fall with SW1 over fall with SW1 open | sw1_share | 0.5581 | 0.5831 | 0.6526 |  | at most 0.6666 | tt, ss_cold, ff_hot | extracted core |
| Tail mirror Vds - Vdsat in the burst | tail_margin | 11.84 | 289 | 452.4 | mV | at least 50 | tt, ss_cold, ff_hot | extracted core |
| Tank common mode error at tail-on | cm_settle | 81.25 | 113.6 | 173.5 | mV | at most 50 | tt, ss_cold, ff_hot | extracted core |
| Model -10 dB bandwidth error | model_bw | 0.2385 | 0.3979 | 3.638 | % | at most 10 | tt, ss_cold, ff_hot | model against extracted core |
| 10 MHz train line margin to -41.3 dBm/MHz | psd_mask | 0.6437 | 3.8 | 12.44 | dB | at least 0 | tt, ss_cold, ff_hot | model |
| 10 MHz train line margin to -41.3 dBm/MHz | psd_mask_tran | 0.5522 | 3.637 | 11.51 | dB | at least 0 | tt, ss_cold, ff_hot | extracted core |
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
| tt | 0 | 3.08 | 362 | 204 | 0.879 | 30.5 | 798 | 805 | 801 | 0.535 | 3.21 | 3.06 | -76.1 | 4.89 | 95.9 |
| tt | 1 | 3.17 | 449 | 238 | 0.722 | 27.5 | 734 | 843 | 845 | 0.239 | 3.7 | 3.57 | -73.3 | 4.94 | 107 |
| tt | 2 | 3.24 | 551 | 279 | 0.614 | 23.9 | 663 | 882 | 878 | 0.42 | 4.49 | 4.28 | -52.1 | 3.91 | 125 |
| ss_cold | 0 | 2.58 | 347 | 213 | 0.949 | 9.3 | 413 | 984 | 978 | 0.661 | 12.4 | 11.5 | 37.1 | 30.1 | 308 |
| ss_cold | 1 | 2.81 | 466 | 267 | 0.754 | 10.2 | 438 | 1015 | 1009 | 0.658 | 10.9 | 10.1 | -13.8 | 20.7 | 282 |
| ss_cold | 2 | 2.92 | 610 | 330 | 0.622 | 12.9 | 475 | 1028 | 1034 | 0.492 | 10 | 9.22 | -149 | 13.1 | 224 |
| ff_hot | 0 | 3.83 | 363 | 199 | 0.904 | 43 | 977 | 741 | 724 | 2.37 | 0.644 | 0.552 | -108 | 3.94 | 73.5 |
| ff_hot | 1 | 3.75 | 427 | 224 | 0.758 | 42.6 | 882 | 762 | 742 | 2.73 | 1.09 | 0.94 | -92.9 | 3.43 | 74 |
| ff_hot | 2 | 3.54 | 481 | 249 | 0.656 | 38.6 | 783 | 791 | 763 | 3.64 | 1.85 | 1.59 | -74 | 3.36 | 81.3 |
<!-- end of model -->

The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. A burst's start phase is set by the kick's initial swing against the tank's noise, so the phase error is about v_noise / V_kick and the jitter is that over 2 pi fc. v_noise is the differential noise of the idle core (SW1 on, tail off) from a .noise run over 0.96 to 10.6 GHz, 66 to 87 uV. The kit's poly resistors make noise in this installation (a lone res_high_po across 1 pF gives 64.34 uV against 64.36 uV for kT/C, checked in every model run), so no 4kT/R is added by hand. The estimate is largest at ss_cold, where the kick is smallest. Pushing is taken from a burst after a 0.1 V supply step in the block run and differs by about 1.3 MHz from a fresh run at the higher supply, so it is good to about 15 MHz/V. doc/supply.md gives the pulse bench over five supplies at tt (-53 to -99 MHz/V).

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
| Center frequency, band 0 (3.8 GHz +-5%) | at least 3.61, at most 3.99 | 3.7407 | GHz | ff_hot band=0 | 3.7407 | 3.7901 | met on the schematic |
| Center frequency, band 1 (4.2 GHz +-5%) | at least 3.99, at most 4.41 | 4.0878 | GHz | ff_hot band=1 | 4.0878 | 4.1965 | met on the schematic |
| Center frequency, band 2 (4.6 GHz +-5%) | at least 4.37, at most 4.83 | 4.3863 | GHz | ff_hot band=2 | 4.3863 | 4.6293 | met on the schematic |
| -10 dB bandwidth, band 0 | at least 500 | 723.64 | MHz | ff_hot band=0 | 723.64 | 977.89 | met on the schematic |
| -10 dB bandwidth, band 1 | at least 500 | 741.95 | MHz | ff_hot band=1 | 741.95 | 1008.8 | met on the schematic |
| -10 dB bandwidth, band 2 | at least 500 | 762.77 | MHz | ff_hot band=2 | 762.77 | 1033.6 | met on the schematic |
| Lower -10 dB edge, band 0 | at least 3.1 | 3.2659 | GHz | ss_cold band=0 | 3.2659 | 3.3898 | met on the schematic |
| Lower -10 dB edge, band 1 | at least 3.1 | 3.6921 | GHz | ss_cold band=1 | 3.6921 | 3.7655 | met on the schematic |
| Lower -10 dB edge, band 2 | at least 3.1 | 4.0049 | GHz | ff_hot band=2 | 4.0049 | 4.1126 | met on the schematic |
| Sidelobe suppression, band 0 | at least 20 | 19.46 | dB | ff_hot band=0 | 19.46 | 33.624 | missed on the schematic |
| Sidelobe suppression, band 1 | at least 20 | 18.854 | dB | ff_hot band=1 | 18.854 | 26.773 | missed on the schematic |
| Sidelobe suppression, band 2 | at least 20 | 19.781 | dB | ff_hot band=2 | 19.781 | 25.074 | missed on the schematic |
| Sidelobe suppression of 25 dB, band 0 | at least 25 | 19.46 | dB | ff_hot band=0 | 19.46 | 33.624 | missed on the schematic (stretch) |
| Sidelobe suppression of 25 dB, band 1 | at least 25 | 18.854 | dB | ff_hot band=1 | 18.854 | 26.773 | missed on the schematic (stretch) |
| Sidelobe suppression of 25 dB, band 2 | at least 25 | 19.781 | dB | ff_hot band=2 | 19.781 | 25.074 | missed on the schematic (stretch) |
| Envelope rise-to-fall ratio (10-90%), band 0 | at least 0.6, at most 1.6 | 1.415 |  | ss_cold band=0 | 0.88148 | 1.415 | met on the schematic |
| Envelope rise-to-fall ratio (10-90%), band 1 | at least 0.6, at most 1.6 | 1.3316 |  | ss_cold band=1 | 1.0604 | 1.3316 | met on the schematic |
| Envelope rise-to-fall ratio (10-90%), band 2 | at least 0.6, at most 1.6 | 1.4647 |  | ss_cold band=2 | 1.1284 | 1.4647 | met on the schematic |
| Peak differential output at the antenna, band 0 | at least 150 | 156.55 | mV | ss_cold band=0 | 156.55 | 343.32 | met on the schematic |
| Peak differential output at the antenna, band 1 | at least 150 | 186.65 | mV | ss_cold band=1 | 186.65 | 335.41 | met on the schematic |
| Peak differential output at the antenna, band 2 | at least 150 | 208.16 | mV | ss_cold band=2 | 208.16 | 324.9 | met on the schematic |
| Greatest peak differential output over corners, band 0 | at most 3960 | 343.32 | mV | ff_hot band=0 | 156.55 | 343.32 | met on the schematic |
| Greatest peak differential output over corners, band 1 | at most 3960 | 335.41 | mV | ff_hot band=1 | 186.65 | 335.41 | met on the schematic |
| Greatest peak differential output over corners, band 2 | at most 3960 | 324.9 | mV | ff_hot band=2 | 208.16 | 324.9 | met on the schematic |
| Center frequency under mismatch, band 0 | at least 3.61, at most 3.99 | 3.7833 | GHz | tt band=0 sample 6 | 3.7833 | 3.7979 | met on the schematic |
| Center frequency under mismatch, band 1 | at least 3.99, at most 4.41 | 4.1794 | GHz | tt band=1 sample 6 | 4.1794 | 4.1992 | met on the schematic |
| Center frequency under mismatch, band 2 | at least 4.37, at most 4.83 | 4.5282 | GHz | tt band=2 sample 8 | 4.5282 | 4.5504 | met on the schematic |
| -10 dB bandwidth under mismatch, band 0 | at least 500 | 789.37 | MHz | tt band=0 sample 6 | 789.37 | 822.8 | met on the schematic |
| -10 dB bandwidth under mismatch, band 1 | at least 500 | 829.56 | MHz | tt band=1 sample 6 | 829.56 | 867.47 | met on the schematic |
| -10 dB bandwidth under mismatch, band 2 | at least 500 | 862.49 | MHz | tt band=2 sample 6 | 862.49 | 900.49 | met on the schematic |
| Lower -10 dB edge under mismatch, band 0 | at least 3.1 | 3.3829 | GHz | tt band=0 sample 8 | 3.3829 | 3.3951 | met on the schematic |
| Lower -10 dB edge under mismatch, band 1 | at least 3.1 | 3.7513 | GHz | tt band=1 sample 8 | 3.7513 | 3.7712 | met on the schematic |
| Lower -10 dB edge under mismatch, band 2 | at least 3.1 | 4.079 | GHz | tt band=2 sample 8 | 4.079 | 4.1062 | met on the schematic |
| Center-frequency spread over ten pulses under supply ripple | at most 1 | 0.55648 | % | ss_cold band=2 | 0.17571 | 0.55648 | met on the schematic |
| Peak-output spread over ten pulses under supply ripple | at most 1 | 3.7417 | dB | ss_cold band=0 | 0.31995 | 3.7417 | missed on the schematic |
| Energy per pulse at 10 MHz PRF, bias and buffer included | at most 65 | 54.782 | pJ | tt band=0 | 51.409 | 54.782 | met on the schematic |
| OOK train at 10 MHz: slots in error | at most 0 | 0 |  | tt band=0 | 0 | 0 | met on the schematic |
| Whole IP with its logic, long sequence: slots in error | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bias reference settled to 1% after enable and after power-up | at most 1 | 0.9755 | us | ss_cold | 0.8785 | 0.9755 | met on the schematic |
| Model -10 dB bandwidth against the transistors | at most 10 | 3.6376 | % | ff_hot band=2 | 0.23854 | 3.6376 | met on the schematic |
| Controller self-checking bench: failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller reset test: unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller place and route: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller worst setup or hold slack, slow corner, 5% derate | at least 0 | 0.6456 | ns | tt | 0.6456 | 0.6456 | met |
| Controller worst setup or hold slack, fast corner, 5% derate | at least 0 | 0.1643 | ns | tt | 0.1643 | 0.1643 | met |
| Supply current with enable low, fast corner at 85 C | at most 1 | 0.055344 | uA | ff_hot | 0.055344 | 0.055344 | met on the schematic (stretch) |
| Open-loop gain fitted from the envelope's growth, core with its bias | at least 2 | 2.4938 |  | ss_cold band=0 | 2.4938 | 3.8075 | met on the schematic |
| Fall with SW1 over fall with SW1 held open (SW1 at least a third of the decay conductance) | at most 0.6666 | 0.65256 |  | ss_cold band=0 | 0.55807 | 0.65256 | met on the schematic |
| Tail mirror Vds - Vdsat in the burst | at least 50 | 11.839 | mV | ss_cold band=0 | 11.839 | 452.38 | missed on the schematic |
| Tank common mode 0.1 ns after tail-on against its burst value | at most 50 | 173.49 | mV | ss_cold band=2 | 81.246 | 173.49 | missed on the schematic |
| Buffer reference current within 10% of 10 uA | at least 9, at most 11 | 9.2931 | uA | ss_cold | 9.2931 | 10.402 | met on the schematic |
| Buffer reference at 0 C with low resistors, within 10% of 10 uA | at least 9, at most 11 | 11.89 | uA | ff_hot temp=0 | 11.89 | 11.89 | missed on the schematic |
| Buffer reference at 85 C with high resistors, within 10% of 10 uA | at least 9, at most 11 | 8.1512 | uA | ss_cold temp=85 | 8.1512 | 8.1512 | missed on the schematic |
| Model: highest 10 MHz line under -41.3 dBm/MHz | at least 0 | 0.64369 | dB | ff_hot band=0 | 0.64369 | 12.444 | met on the schematic |
| Transistor burst: highest 10 MHz line under -41.3 dBm/MHz | at least 0 | 0.55215 | dB | ff_hot band=0 | 0.55215 | 11.515 | met on the schematic |

| Goal | Limit | Value |
|---|---|---|
| vpp_spread_b0 (greatest over least peak output) | at most 1.4125 (3 dB) | 2.193 |
| vpp_spread_b1 (greatest over least peak output) | at most 1.4125 (3 dB) | 1.797 |
| vpp_spread_b2 (greatest over least peak output) | at most 1.4125 (3 dB) | 1.561 |
<!-- end of results -->

<!-- technique: written by doc/results.py -->
The extracted core's centre frequencies at each corner, with the least margin to a limit:

| Centre frequency | Limits (GHz) | tt (GHz) | ss_cold (GHz) | ff_hot (GHz) | Least margin |
|---|---|---|---|---|---|
| code 0 | 3.61 to 3.99 | 3.790 | 3.755 | 3.741 | 3.4% of 3.8 GHz |
| code 1 | 3.99 to 4.41 | 4.188 | 4.196 | 4.088 | 2.3% of 4.2 GHz |
| code 2 | 4.37 to 4.83 | 4.537 | 4.629 | 4.386 | 0.4% of 4.6 GHz |

The technique at each corner, from core_tb (the core with its bias and drivers) and the pulse bench in the same run. A_OL is fitted from the envelope's growth, the fall ratio is the 90 to 10% fall with SW1 over the fall with SW1 held open, and the tail margin is the mirror's Vds - Vdsat in the burst.

| Corner | Code | A_OL | Rise (ns) | Fall (ns) | Fall, SW1 open (ns) | Fall ratio | Tail margin (mV) | Tank (mVpp) | Output (mVpp) | env_gate | cm_err (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 3.02 | 1.08 | 0.743 | 1.22 | 0.611 | 222 | 1642 | 296 | 0.995 | 84.6 |
| tt | 1 | 3.14 | 0.997 | 0.697 | 1.2 | 0.58 | 296 | 1499 | 296 | 0.989 | 117 |
| tt | 2 | 3.14 | 1.01 | 0.664 | 1.19 | 0.558 | 349 | 1378 | 287 | 0.997 | 139 |
| ss_cold | 0 | 2.49 | 1.23 | 0.865 | 1.33 | 0.653 | 11.8 | 731 | 157 | 0.975 | 135 |
| ss_cold | 1 | 2.52 | 1.26 | 0.831 | 1.33 | 0.624 | 76.7 | 824 | 187 | 0.929 | 156 |
| ss_cold | 2 | 2.54 | 1.29 | 0.808 | 1.35 | 0.6 | 126 | 990 | 208 | 0.955 | 173 |
| ff_hot | 0 | 3.7 | 0.908 | 0.755 | 1.25 | 0.605 | 333 | 1956 | 343 | 0.955 | 81.2 |
| ff_hot | 1 | 3.81 | 0.839 | 0.704 | 1.23 | 0.571 | 418 | 1765 | 335 | 0.997 | 92.5 |
| ff_hot | 2 | 3.71 | 0.9 | 0.672 | 1.16 | 0.58 | 452 | 1596 | 325 | 0.981 | 98.9 |

Crossings (doc/crossings.md, `make crossings`, outside CI): 4 of 8 rows fail at one crossing or more: ibuf, startup, core_fall_ratio, core_tail_margin.
<!-- end of technique -->

# Design failures

Each entry gives what failed, its cause and the fix. Figures are from schematic simulations at tt unless a corner is named.

## Core and tail

**Kick too small to start the burst.** A 75 fF kick capacitor driven by A left only 24 mV of differential step, and the envelope reached 45% of its limit by the end of the gate. The kick is a current impulse into the tank, and the coil shorts a slow differential step: A's 100 ps edge, driven from the switch-drive chain into 150 fF, is nearly half a period at 4 GHz and loses most of its effect. The kick now comes from a local inverter on AB that drives the capacitor with a 30 ps edge, and the capacitor is 133 fF (8 x 8 um MIM), which leaves about 100 mV.

**Envelope growth too slow.** With a 16 um NMOS and 32 um PMOS pair the open-loop gain was about 1.4 and the envelope grew with a 1.6 ns time constant. The pair was widened to 60 um and then 100 um per device for gm/Id near 10 /V, and the fixed MIM was reduced to hold the tank capacitance.

**Tank far off frequency after resizing.** Shrinking the fixed MIM with the wider pair moved code 2 to 5.07 GHz. The fixed MIM (10.1 um square) and the bank units (11.3 and 12.8 um squares) were centred again with the pads on LP and LN in place.

**Sidelobes of 16 dB at code 2.** R_T rises from code 0 to code 2, so with one tail current the code 2 tank reached 2.1 Vpp, saturated early in the gate and drove the buffer into hard limiting, which flattened the envelope. The tail mirror was split into a base and two segments switched with S0 and S1 (0.68, 0.81 and 1.0 of the code 0 current), which holds the tank swing within 1 dB over the codes and brought code 2 to 25 dB.

**SW1 does not set the fall.** Removing SW1 altogether left the 10 to 90% fall at 1.26 ns against 1.20 ns with it, so the fall is set by the coil and the pair's own losses (a time constant near 0.55 ns) and not by SW1. SW1 was made weaker (longer channels), and it now holds the tank quiet between bursts. The rise-to-fall ratio is set through the rise, by the pair's gm and the kick.

**Tail mirror in triode at ss_cold, code 0.** The mirror's Vds - Vdsat is -6 mV at ss_cold on code 0 (pulse bench, tail_margin_mv). A mirror 1.5 times wider and a wider SW2 gave +26 mV but cut the code 0 output at ss_cold from 150.4 to 146.4 mVpp and left the ripple spread at 1.54 dB, so it was not kept. That was the first core; the second core's figure is under "Tail margin at ss_cold" below.

## Level, SW1 and the decay (second core)

**The tank level rode on the tail current.** The first core ran current-limited from the kick on, so its level followed the constant-gm current (1.19, 1.88 and 2.75 mA on code 0 at ss_cold, tt and ff_hot) and the output spread 6.0 dB. A replica-biased PMOS clamp across LP and LN now sets a level, with its threshold I*R above the tank's common mode (ILVL from the bias block through a poly resistor above cmr, a replica of the burst's common mode). An NMOS clamp did not fit, because its gate would need to sit near VDD at the tank's 1.1 to 1.3 V common mode.

**The clamp is too soft to hold 3 dB.** A square-law clamp has to absorb the pair's excess drive, which grows 2.3 times from ss_cold to ff_hot with the constant-gm current. Holding the level within 0.5 dB needs a clamp transconductance near 5 A/V (about 20 mm of PMOS), and the tank's fixed-capacitance budget allows about 0.2 to 0.4 mm. The clamp (200 um at first, 120 um in the drawn core) rounds the top and keeps the buffer out of hard limiting. A trim current from IREF that lowered its threshold where the tail drove harder was tried and left out of the drawn core, because it moved the threshold with the tail's corner instead of holding it. The output spread in the sign-off run on the extracted core was 6.8, 5.1 and 3.9 dB on codes 0, 1 and 2 (goal 3 dB). A later reading of the sign-off waveforms (design review D1) found the excess drive over the threshold nearly constant over the corners and the threshold itself moving 2.1 times, because it follows cmr while the burst's common mode moves with the swing, so the threshold and not the softness sets most of the spread.

**The tank's common mode rose by 0.35 V in the decay.** With the tail open the PMOS pair kept its supply and pulled the common mode up, which turned the clamp on (its gate is fixed against the common mode at burst level) and made it a second SW1. A header PMOS now opens the pair's supply with the tail (SW2's top half), and the idle common mode is held at a replica of the burst's (cmr), so the common mode stays within about 50 mV through the decay. The header must open before the tail and close after it: BB is go NAND B. With BB from a slower buffer the header stayed on 150 ps after the tail opened and the common mode rose 0.3 V.

**The decay rang 10% above the burst's frequency.** With both halves of the pair off, their gate charge left the tank (about 180 fF differential) and the decay ran at 4.0 GHz against 3.6 GHz in the burst, which put a shoulder at 4.4 GHz that counted as a sidelobe. Two PMOS MOS capacitors on LP and LN, inverted while the tail is open, stand in for the pair's gate charge.

**SW1 as a transmission gate at the tank's common mode was weak and corner-bound.** At a 1.1 V common mode the NMOS half has 0.1 V of overdrive with body effect and the PMOS half moves four times from ss_cold to ff_hot, so SW1's share of the decay ranged from 0.45 to 0.85 of the limit. A TG with poly in series put its junctions behind the poly and lost 0.36 mS in the off state, which shortened the open fall. SW1 is now a set of poly resistors with small NMOS switches between two MIM-coupled nodes held at IREF's voltage: the switches see the full gate drive, the poly sets the on-resistance, and the off state loads the tank only with the MIMs' series capacitance. The fall ratio is 0.58 to 0.67 over the corners and codes.

**The clamp conducted at ff_hot with the tank at rest.** With the replica at 8 uA/um, in strong inversion, the clamp's gate sat 0.33 V below the common mode at ff_hot, past the PMOS threshold there, and the clamp took 2 mS from the tank in the decay. The replica now runs near threshold (2.1 uA through 1 um).

**Mirrors of different lengths gave the wrong currents.** Sinks at l = 1 and 2 um mirrored from the 0.5 um tail diode were meant to carry half the current and carried far more, which put the clamp's gate 0.6 V below the common mode and stopped the oscillation. Every mirror from IREF now uses the diode's length.

**ILVL as a full copy of IBUF slowed the bias start-up past 1 us.** The copy doubled the capacitance on the PTAT and V_BE gate lines (settling 1.03 to 1.10 us). ILVL is a half copy (5 uA), which settles in 0.88 to 0.98 us.

## Drawn core and extraction

Figures in this section come from `signoff run signoff/meaflick.toml` with the core extracted from build/gds/core.gds (capacitance only) and the other blocks as schematics, unless a run is named.

**The extracted tank came out low in frequency.** Extraction of the drawn core added about 0.18 pF differential on LP and LN against the schematic, which moved every code down. The schematic's 5 fF wire loads on the core were removed once extraction stood in, and the fixed MIM and the bank units were sized again against the extracted netlist (`signoff run signoff/core.toml`, row fc_tank_b1). The extracted pulse bench now gives 3.79, 4.19 and 4.54 GHz at tt; code 2 sits 1.4% under its centre, and the fixed MIM is already at 2 x 2 um, the smallest that drew without DRC trouble.

**The core's figures depend on the drivers' edges.** core_tb first drove A, AB, B and BB from ideal sources, so SW1 and the header switched faster than in the product. The bench now drives them through sky130_fd_sc_hd__buf_16 cells, and fits A_OL from 2.48 to 3.76 and a fall ratio of 0.56 to 0.65 over the codes and corners on the extracted core.

**Sidelobes under 20 dB at ff_hot.** With the extracted core the sign-off run gives 19.46, 18.85 and 19.78 dB on codes 0, 1 and 2 at ff_hot (20 dB needed); tt has 21.4 to 23.2 dB and ss_cold 25.1 to 33.6 dB. At ff_hot the pair drives hardest and the buffer limits harder (see Buffer), which flattens the envelope's top. Three attempts: (1) the first clamp and buffer, 16.6 to 19.3 dB; (2) the tail current 1.25 times larger, for a faster rise, 16 to 17 dB, because the tank reached the clamp earlier and spent longer at the flat top; (3) the clamp threshold and the trim current in three variants, 19.1 to 20.0 dB, none at or over 20 dB on all three codes. The row stayed open with its best figure until the clamp gave way to the handover of the tail, on whose schematic the sign-off run gives 25.6 to 30.3 dB at worst (see "The handover of the tail").

**Ripple pushes the output at ss_cold by up to 3.7 dB.** The ripple bench gives 3.74, 2.02 and 1.46 dB at ss_cold on codes 0, 1 and 2 and 0.32 to 0.34 dB at ff_hot (1 dB allowed). At ss_cold the tank does not reach the clamp within the gate, so its level follows the supply through the tail mirror, whose margin is 12 mV there (next entry). Attempts are recorded in signoff/pending with the first core: 1.76 dB (first core), 1.50 dB (tail 1.25 times), 1.44 dB (mirror at l = 1 um). The drawn core gave 3.74 dB; with the header closing ahead of the tail and the kick balanced (the common-mode entry below) the sign-off run gives 4.09, 2.45 and 2.02 dB. Holding the gate width over the supply (design review D4) and the mirror's headroom (F4) are the open causes.

**Tail margin at ss_cold.** The tail mirror had 11.8 mV of Vds - Vdsat at ss_cold on code 0 (77 and 126 mV on codes 1 and 2, 222 mV or more at tt and ff_hot) (core_tb.tail_margin_mv, from a replica of its Vdsat, taken from 0.3 ns after B rises until B falls through half its swing), 50 mV needed. The header PMOS, the PMOS pair's vgs and the NMOS pair's vgs at a 0.9 V common mode leave under 0.2 V for SW2 and the mirror at 1.62 V. Attempt 1 (first core): a mirror 1.5 times wider gave +26 mV but cut code 0's output under 150 mVpp. Attempt 2: the header closing a gate ahead of the tail (see the common-mode entry) gives 14.7 mV in the sign-off run (73 and 105 mV on codes 1 and 2). Saving the mirror's drain and the replica's Vdsat in core_tb at ss_cold on code 0 shows 57 mV in the body of the burst, until B has fallen to 90% of its swing; the figure's minimum falls in the last 40 ps of the window, where B falls to half and SW2, at half its gate drive, drops several times its full-drive 10 mV. Attempt 3: SW2 twice as wide (300 um) gives 69 mV to B's 90% point but 4.3 mV over the window, because the buffer driving B in core_tb slows under the doubled gate, and 16.1 mV with the header twice as wide as well (75 mV to B's 90% point); neither is kept. The 57 mV body figure and attempt 3 ran core_tb through `signoff sim` with the extracted core of the earlier drawing, the header timing of attempt 2 and, for attempt 3, the extra SW2 and header fingers added to that netlist. Open, listed with 14.7 mV.

**Common mode off by 81 to 173 mV at the burst's start.** The pulse bench's cm_err_mv (the tank's common mode 0.1 ns after the tail closes against its value late in the burst) was 81 to 173 mV over the nine code and corner points (50 mV allowed), worst at ss_cold on code 2. The reading review (design review D2) put it on the decay MOS capacitors' charge when fcs falls, the kick's common-mode half and SW1's switch charge. Saving the header, the tail node, the mirror's drain, fcs and the kick node in the pulse bench at ss_cold on code 2 and tt on code 1 showed a larger cause: BB, a NAND of B, fell 60 to 100 ps after B, so the tail drew its first current with the PMOS pair unsupplied (top_node at 1.1 V) and pulled the common mode down by about 70 mV, and the header then closed into a discharged top_node and overshot. With fcs held at VDD as a comparison the figure fell only from 173 to 149 mV (ss_cold, code 2) and from 117 to 87 mV (tt, code 1), so the decay capacitors carry 24 to 30 mV. These comparisons ran `signoff sim` of the pulse bench on a configuration whose core was the extracted netlist of the drawn core with the change edited in, no mismatch samples. Attempt 1: BB became a NAND of go and a copy of a_off, in parallel with b_n, so the header closes a gate ahead of the tail (drv_tb header_lag_ps -56 at tt): 4.4 to 54 mV over the nine points, ss_cold on code 2 still over. Attempt 2: the kick's LN capacitor was moved from VSS to AB and both kick capacitors halved to 2.475 um, so LP steps down and LN steps up together and the kick leaves the common mode alone: 1.3 to 35 mV in that comparison. Both are in the product and the drawing; the sign-off run on the extracted core gives 0.18 to 33.5 mV, worst at ss_cold on code 2 (`signoff run signoff/meaflick.toml`). The extra inverter for a_off's copy loaded a_dly and moved t_a_b from 154 to 180 ps at tt, which shortened the tail pulse; a_dly's inverter is 2.5 times wider, and t_a_b is 149 ps. The decay capacitors and SW1's switch charge still pull the common mode down at the start, inside the 50 mV.

## Faults

**A buffer load slip was not caught.** The first planted buffer fault made one load resistor ten times too short, and spec:vpp_b1 stayed met at every corner in the sign-off run, so the fault showed nothing the rows guard. It was removed.

**A buffer input on its own drain crashed the spectrum measure.** With one input device's gate on its drain the output held a large step at the burst's edges, the density peaked at 0 Hz and measure.pulse stopped with an error, not a figure. A fault must show as a failing figure, so it was replaced.

**The buffer's reference diode drawn ten times wide is caught.** tests/faults/buffer_reference_decimal_slip.patch gives 38 mVpp on code 1 at ss_cold (`signoff sim` of the pulse bench on the patched copy, extracted core, no mismatch samples), against 150 mVpp needed.

**SW1's base segment on the segment gate is caught by sw1_share.** tests/faults/sw1_base_on_segment_gate.patch wires XS1B's gate to a_s0 in the netlist and the drawing, so on code 2 SW1 never closes. At tt on code 2 the fall ratio goes from 0.558 to 0.930 (0.6666 allowed), and the model's fitted R_D from 279 to 542 ohm (`signoff sim` of core_tb and of the model bench on a patched copy, extracted core). The model still follows the transistors under the fault (bw_err_pct 0.89%), so the fault is caught by the row on the circuit, not by model_bw.

**The kick fault's patch stopped applying.** When the kick's LN capacitor moved from VSS to AB, tests/faults/kick_both_nodes.patch no longer matched cells/tail.spice and layout/core.py, and the sign-off run reported the fault as an error, not a catch. The patch now wires the LN capacitor to the kick node in place of AB, which makes the kick common mode as before; the sign-off run catches it on vpp_b1 (128 mV at ss_cold on code 1, 150 mV needed).

**READY raised with BAND is caught by the controller bench.** tests/faults/ready_with_band.patch drops the band request from READY's next state, so READY falls a clock late, together with the BAND move. rtl/bench.sh reports 466 failures with it and 0 without.

## Buffer

**Buffer current 1.7 times its design.** A 1 um diode against 5 um output fingers mirrored 5.2 mA where 3 mA was meant, because narrow devices carry less current per um. The diode and the sinks now use the same 1 um finger, and the ratio (112 fingers a side from one) was set for 2.7 to 3 mA in the burst. The current still rises by about 10% after the tail opens, when the tank's common mode returns to its idle level and the sinks see more Vds.

**Output under 150 mVpp at ss_cold.** With the final bias (IBUF -7.1% at ss_cold) the sign-off run gave 135 and 147 mVpp on codes 0 and 1 at ss_cold. The buffer is linear there, so its output follows its gain and the tank, not its current. The degeneration went from 400 to 250 ohm and the sinks from 112 to 124 fingers a side, which gives 156 to 185 mVpp at ss_cold. The stronger limiting at ff_hot took sls_b1 there from 20.4 to 19.3 dB. A middle value of 320 ohm gave 20.2 dB on code 1 at ff_hot but 149.0 mVpp on code 0 at ss_cold, so 250 ohm was kept and sls_b1 is listed. With the header and kick changes of the common-mode entry, code 0 at ss_cold rose to 161 mVpp, so the degeneration was tried again 1.2 and 1.4 times longer (l = 0.50 and 0.58 um against 0.42): sls at ff_hot went from 19.51, 18.81 and 19.88 dB to 19.58, 18.87 and 19.96 dB and to 19.65, 18.92 and 20.03 dB, with code 0 at ss_cold at 160 and 159 mVpp (`signoff sim` of the pulse bench with the changed buffer, extracted core). The buffer's limiting sets little of the sidelobe level now; the clamp's flat top sets most of it, so l = 0.42 um was kept.

## Drive logic

**Switch-drive edges of 130 to 145 ps.** The output drivers were too small for the core's gate loads. They were enlarged (A: 16/40 um, B: 16/48 um) with each stage before them driving about three times its input.

**Sleep current of 4.6 uA at ff_hot.** A standard-Vt PMOS at l = 0.15 leaks 57 nA/um at ff and 85 C. Every PMOS that can sit off between bursts is now high-Vt, and the whole transmitter draws 0.10 uA with EN low at ff_hot.

**A-to-B gap of 210 to 260 ps.** B was enabled from the A pin through three loaded stages. It now starts from A's driver input through two small inverters, which gives 118 ps at tt.

**BUF_EN stretch of 2.5 to 4.05 ns over corners.** A weak-PMOS detector was too slow at ss. A 4:1 inverter that trips near 0.7 V with a MOS capacitor holds the stretch at 2.65 to 3.46 ns.

**Timestep too small.** The BAND0 and BAND1 edges of the drive bench fell at the same instant. BAND1 now moves 0.5 ns later in that bench.

## The handover of the tail

Figures in this part come from a scratch bench of pair, tail, coil and buffer with LVL from a source (not kept in the project), from `signoff sim` of pulse, core_tb, drv_tb and level_tb on the schematic, and from scratch copies of the pulse deck that save the detector's and the tail's internal nodes (run with ngspice on the schematic, not kept in the project), as named.

**Switched kick capacitors loaded the tank.** The first kick put unit capacitors in series with stacked 2 um switches, so in the burst each plate sat on the rail through 1.4 kohm, close to the capacitors' own reactance: about 1.4 kohm differential across the tank, which cut R_T on code 0 from about 440 to 335 ohm and the top current's level with it (scratch bench, tt). The capacitor is now one per side behind a 12 um nfet and a 30 um pfet, and the code switches the swing on a tapped poly string instead (about 8 kohm differential left).

**The handover gates loaded LVL with 250 fF.** With LVL driving both NOR gates of SW2's halves, a kit buf_4 took 0.5 ns to raise it, and the growth current ran 0.14 ns past LVL at tt. LVL then saw one inverter and a 40 um pull-down on the growth half's gate; it now sees that inverter, the top half's nand and drv's ramp pfet, and the level cell's driver is two stages.

**A top half closed at LVL kicked its own reference.** The top mirror's drain sat at 0 V until LVL, so its step to the tail node coupled 12 to 17 mV onto ILVL and raised the top current by about a third for the rest of the burst, and the late closing left the tail open for 50 to 90 ps while the tank grew on the tail node's and the common mode's charge (peaks 0.39, 0.53 and 0.62 V at ss_cold, tt and ff_hot on code 0, scratch bench). The top half then closed with B, so the tank grew on both currents, which made the rise too fast at ff_hot (below). It closes at LVL again now, and the growth half opens a gate after it. A path for the top current to VDD through a 20 um device gated like the growth half kept the top mirror saturated until LVL (top margin 34 to 353 mV at ss_cold against -28 mV without it, core_tb), but it cost 2.6 pJ a pulse at tt (energy bench on code 0: 65.2 pJ with it, 62.6 pJ without, against 65 pJ allowed), so it was taken out; the top mirror's margin dips at the handover (core_tb) and stands with tail_margin in signoff/pending.

**The first burst of a train landed apart from the rest.** Between bursts the tail node floats: it sat at 1.22 V 2 us after EN and near 0.55 V 100 ns after a burst at ss_cold on code 2, so the first burst spent its first 0.4 ns discharging it and its LVL came 130 ps later than the next burst's; the slot check, which refers each burst's carrier phase to the first, counted 11 to 12 errors at tt on code 1 and at ss_cold on codes 1 and 2 (train bench in the sign-off run, three bursts 100 ns apart in a scratch pulse deck). A keeper of about 1 uA from IREF now holds the tail node a subthreshold vgs under the common mode between bursts; tt has no slot errors. At ss_cold the next cause is the kick's reference: the plates draw about 66 fC a burst from the poly strings' 0.5 pF reservoirs, whose 270 kohm strings recover with a time constant near 130 ns, so vkick falls 8% from the first burst to the third and LVL moves 72 ps, about 27 degrees at the peak (scratch pulse deck). A buffered reference (about 8 uA more while EN is high, 1.4 pJ a pulse) would hold it; it was not built. Open.

**The first level detector tripped 0.6 to 1.0 ns late.** Followers into 55 ps filters and a low-gain comparator needed 20 to 40 mV of overdrive on a signal that grows at 0.1 to 0.15 mV/ps, so LVL came when the envelope had passed twice the trip point, and on code 2 at ss_cold not inside the burst at all (level_tb and pulse, schematic). A second cut with a reference shifted by ILVL through 40 um poly segments was slower still, because each segment's end capacitance gives about 120 ps. A peak follower against a matched follower of the reference then tripped late by the follower's conduction angle (about 80 mV more Vgs at the crest than the reference's steady current). The detector is now three followers of LP, LN and a capacitively coupled reference on one source with 5 kohm loads, into a comparator and a latch: LVL comes 0.07 to 0.19 ns after the envelope passes 0.156 V in the scratch bench, but at the trip level of the landing (78 mV a side) it tripped late at tt and ss_cold in pulse (lvl_env up to 5.5). Three causes were found with the detector's nodes saved (scratch pulse decks, code 0 at the three corners): the reference fell with its followers' source, the comparator started from the tripped side, and six gates stood between the comparator and LVL (the next three entries). With those mended and the trip level lowered from 78 to 22 mV, lvl_env is 0.66 to 1.14 at the nine points (scratch pulse decks, schematic).

**The detector's reference fell with its followers' source.** When B turns the followers' 100 uA sink on, their common source falls by about 0.9 V, and the reference follower's gate charge pulled vref down with it: vref over the common mode went from 86 mV to 0 within 0.3 ns (level_tb at tt), so the reference held no trip level in the burst. The coupling capacitors grew from 21 fF to 150 fF a side and took the place of the fixed tank capacitor (in series they are 75 fF across the tank), and vref now holds 31 to 35 mV over the common mode through the burst at tt with a 34 mV setting (scratch pulse deck).

**The comparator started from the tripped side, and six gates followed it.** With B low its output idled at VDD; at 40 uA it took about 0.5 ns to fall to its untripped level and then had to rise again, and from its output to LVL were an inverter, a second inverter, the set stack and a three-stage driver: 0.66 ns from the averaged crossing to LVL at ss_cold (scratch pulse deck). The comparator runs at 160 uA, the blanking gates trip_n (cmp nand b_dly) instead of the set stack, the latch is two nand gates, and LVL's load fell with the header's gate gone, so two driver stages suffice: four gates from cmp to LVL, about 0.2 ns at tt (scratch pulse deck). Pulling cmp low between bursts instead, for a start from the untripped side, drew 0.49 to 1.0 mA through the mirror and the input pair again (level_tb idd_idle_ua), as below, and was undone.

**The detector drew 160 uA between bursts.** Pulling the comparator's output low with B low fought its PMOS mirror, whose gate the two input devices (both gates at VDD through the followers' loads) pulled down. Every comparator node is now held high with B low, and the level cell draws 2 nA at tt past its common-mode replica and trip level (level_tb).

**drv's end from LVL spread 1.45 times over the corners.** Five gates from the ramp's detector to B took 0.35 ns at tt and 0.5 ns at ss_cold, and IDLY is low where MIM is high (ss_cold). The detector now drives b_n, BB and the latch directly (LVL to B falling 0.453, 0.561 and 0.390 ns at tt, ss_cold and ff_hot, drv_tb); ff_hot stays 0.04 ns under 0.43 ns. Open.

**The first burst at ss_cold ran on an unsettled IDLY.** drv's IDLY gate carries 1.3 pF against the copy's charge step and settles in 1.65 us at ss_cold, but pulse fired DATA 1.5 us after EN, so the ramp ran on 0.13 uA and DATA ended the burst. The whole-IP benches now fire 2 us after EN, as ctrl's 64-clock wait does.

**The tank sat 10 to 15% high without the clamp.** Removing the clamp's 120 um PMOS and the switched kick units took about 0.15 pF from the fixed tank: code 0 ran at 4.14 GHz and code 2 at 5.28 GHz (pulse at tt). The fixed MIM grew from 2 to 6.8 um and bank unit b shrank from 13.3 to 11.5 um; code 0 sat at 3.81 to 3.95 GHz on the schematic (3.87 at tt, K4). The fixed MIM has since given way to the level's two reference capacitors, which are the same capacitance in series. With the larger top current the burst at ff_hot grew shorter and code 0's lower edge fell to 3.084 GHz there (scratch pulse deck), so bank unit b shrank again to 10.45 um: code 0 sits at 3.85 to 3.90 GHz and its lower edge at 3.125 GHz at ff_hot (sign-off run, schematic).

**The carrier stepped up 6 to 11% into the fall.** With the pair's current gone the tank lost about 0.095 pF of gate capacitance; the 16 um decay capacitors made up less than half of it (pulse at tt, codes 0 to 2). They were made 80 um, and the step was within 2% at the nine points while the tank grew on both currents. With growth on the constant-gm current alone and the full header it rose to 2.6 to 4.4% at ss_cold and tt (scratch pulse decks): the PMOS capacitors are barely inverted at ss_cold. Three attempts, all in scratch pulse decks on the schematic: 110 um PMOS capacitors gave 2.0 to 3.5% at ss_cold with flo_b0 at 3.09 GHz at ff_hot; a switched MIM pair without the PMOS capacitors gave 4.4 to 7.9%, since the PMOS capacitors also load the rise; the switched MIM pair of 0.05 pF differential beside the 80 um PMOS capacitors gives -0.6 to 1.6% at the nine points, and is kept, with the reference capacitors 8.5 um so the codes stay centred.

**The rise at ff_hot was too fast for rf_bN.** With both tail currents in the growth, A_OL at ff_hot is 5.7 to 6.2 (core_tb) and the envelope rises in under half its fall time (rf 0.39, 0.47 and 0.50 on codes 0 to 2, sign-off run, schematic). Two attempts, both in pulse at ss_cold and ff_hot on the schematic: the top half closed at LVL again (btop from a NOR with lvl_n) gave rf 0.43 to 0.79 at ff_hot but 1.76 and 1.77 at ss_cold on codes 1 and 2 and 101 mV on code 2 at ff_hot; SW1 at twice the conductance gave rf 0.40 to 0.66 at ff_hot, a lower edge of 3.12 GHz on code 0 and 132 mV on code 2 there. Neither was kept. A third, after a reading review found the header's current-limited half starving the pair in the top: with the full header kept through the top, rf was 0.60, 0.69 and 0.74 at ff_hot (pulse, schematic), but the carrier stepped 2.0 to 4.6% into the fall at tt and ss_cold with 120 um decay capacitors and flo_b0 fell to 3.10 GHz at ff_hot. What is built now: the full header, growth on the constant-gm current alone (the top half closes at LVL, above) with the growth mirror 1.26 times wider, and the switched MIM make-up for the step. rf is 0.70 to 0.76 at ff_hot and 1.49 to 1.57 at ss_cold (scratch pulse decks); with the growth mirror at its old width ss_cold read 1.74 to 1.94. The sign-off run's figures are in the README.

**The trip moved in half periods.** The detector compared the crests of LP and LN with vref, so LVL fell on a crest, and a burst whose crest just missed the trip landed half a period (about 120 ps) later. Over the train's ones the carrier phase at the peak spread 4.4 to 23.6 degrees and the peaks up to 5.5 dB (train bench, sign-off run), against 1.3 to 4.5 degrees on the clamped core, and ripple_vpp and main followed it (H7). The followers' 5 kohm loads now carry the comparator's 8 um gates, about 100 ps, so the comparator sees the current averaged over most of a half period; the sign-off run's train and ripple figures are in the README.

**The header's current-limited half starved the pair in the top.** Its copy of ILVL (about 0.6 mA) stood under the code 0 top current, so in the top the common mode sagged and the reference core settled at 142 mV at ss_cold against 314 mV at ff_hot (pulse, code 0). With the header whole through the top the reference level is 416 to 480 mV over the corners on code 0 (scratch pulse decks), and the current-limited half with its gate logic is gone.

**The growth mirror's margin at ss_cold on code 0.** With the tank growing on the constant-gm current alone, core_tb at ss_cold and VDD - 50 mV gives the growth mirror 16 mV of margin on code 0 (54 and 94 mV on codes 1 and 2) with a 200 um growth half and a 300 um header. Three attempts (core_tb at ss_cold, schematic): a 260 um growth half and a 360 um header gave 19 mV, kept; 130 um PMOS pair devices on top of that gave 30 mV, but moved every code down by about 2.5% and flo_b0 to 3.085 GHz at ff_hot, not kept; the mirror's width and the growth current set the rest, and a lower current gives back the rise at ss_cold. Open.

**LVL comes too late at ss_cold for lvl_end.** At ss_cold DATA to A takes 0.78 ns, the growth to LVL 1.25 to 1.56 ns and LVL to A 0.64 ns, against DATA's 2.16 ns (scratch pulse decks). Three attempts: the kick's plates grew from 4.5 to 5.8 um and the latch lost two gates, which took LVL from 1.53 to 1.25 ns after tail-on on code 0, kept; a small copy of go for A's path saved 14 ps and broke drv_tb's skew checks, undone; 6.6 um plates with SW1's poly 8% longer lowered R_T and the level by 6% and lifted lvl_env past 1.2, undone. lvl_end is met at tt and ff_hot and stands at ss_cold in signoff/pending. Open.

**The drawn core's wiring lowers the tank by 13%.** The redrawn core passes DRC and LVS, but its extraction adds about 0.2 pF differential at code 1 (0.12 pF of it on LP and LN), so fc_tank_b1 reads 3.69 to 3.96 GHz against 3.99 to 4.41 GHz, and vref's 21 fF of wiring against its 21 fF coupling capacitors delays LVL past the burst's end at tt (core.toml run and probe runs of tank_tb). The transmitter's configuration takes the core's schematic until the core is recentred and its detector re-placed. Open.

## Bias

**PTAT loop stuck at ss_cold.** The start-up device ran from the PMOS gate line to the NMOS gate line, which sits at 1.0 to 1.3 V, so it had too little gate drive. It now pulls the PMOS gate line to VSS.

**Loops not started on power-up.** The node that senses a running loop had no pull-down and drifted high during the ramp. It was replaced by a start node preset high while EN is low, which rides the supply ramp on a small MIM.

**IREF moved 1.1 to 1.9% with 100 mVpp of ripple.** The LVT devices of the beta multiplier have 6 to 12%/V of output conductance even at L = 4 to 8 um. The NMOS and the output are cascoded.

**Settling of 2.3 us.** Hard start-up kicks overshot by 130 to 500% and the loops recovered slowly. The kicks are now bounded (a long device in the beta multiplier, a copy of its current in the IBUF loops) and the gate lines carry less capacitance.

**mult on the kit PNP is ignored.** The PNP model drops mult, so every emitter is a separate instance.

**IBUF outside 10% where resistor process does not follow temperature.** IBUF moves +18.9% at ff, 0 C, low resistors and 1.98 V, and -18.5% at ss, 85 C, high resistors and 1.62 V. The resistor's own corners move it by about 14% at one temperature, so no temperature shaping meets 10% at both crossings. The PTAT share (0.3) was chosen to hold the three locked corners within 10% (-7.1% and +4.0%). Three PTAT shares were run through bias_tb at the five points (`signoff sim` with the share's copy of the bias cell, schematic, no mismatch samples): a share of 0.1 gives 9.92, 9.61 and 9.38 uA at tt, ss_cold and ff_hot and 12.19 and 7.40 uA at the cold and hot crossings; 0.3 (the cell) gives 10.0, 9.29 and 10.4 uA and 11.89 and 8.15 uA; 0.5 gives 10.07, 8.97 and 11.42 uA and 11.59 and 8.90 uA, where temperature nearly cancels and ss_cold already falls under 9 uA. With temperature cancelled the resistor and MOS corners alone still span 8.9 to 11.6 uA, a ratio of 1.30 against the 1.22 that 9 to 11 uA allows, so no share meets both crossings and the locked corners; a current that does not go as 1/R (a trimmed reference) would. Open, listed in signoff/pending with 0.3 kept.

## Benches and measurements

**Six-minute bench runs.** A transient step of 1 or 2 ps also sets the largest step, so 1.5 us of idle took minutes. The RF benches now give a largest step of 1 ns and `reltol=1e-4 trtol=1`, which kept the code 2 centre within 0.1% of a 2 ps run (4.610 against 4.612 GHz) in a seventh of the time.

**Every slot in error at ss_cold.** The data-to-burst latency at ss_cold is about 1 ns, so 1 ns after the data edge the output envelope was only 2.4 mV, under the 20 mV that first counted a burst as present. A fixed 1 mV threshold then passed every slot but could not see a runt. A one now counts when its peak is at least half the median peak of the run's ones and a zero when it is under 1% of it, and the carrier phase is read at the envelope peak with the carrier's own advance from the data edge taken off.

## Controller and model

**The model bench stopped on an operating point that ngspice had solved.** With the tail keeper the transmitter deck's operating point at ss_cold needed true gmin stepping after dynamic gmin stepping failed, and the log check, which stops on any line holding "fail", turned the recovered warning into an error at the three ss_cold points (sign-off run). The check now passes that one warning when a later line reports true gmin or source stepping completed, and still stops when every fallback fails (tests/test_model_bench.py with tests/cases/model_gmin_fallback.log and model_gmin_failed.log).

**The controller's clock edges made tx run past its time-out.** With the Yosys netlist on the IP's rail behind the 1 ohm and trtol=1, tx at tt did not finish in 30 minutes. A 1.3 us cut of the deck took 505 s against 91 s with the clock stopped, 349 s with the controller on the hub's rail and 278 s with the default trtol. Every clock edge costs hundreds of steps on the whole IP's matrix. The controller now sits on the hub's rail, as in the patch, and tx keeps the default trtol. It runs in 725 s at tt with 0 slot errors (`signoff sim` of tx).

**The first tx slots after the controller lay out of order.** Moving every event three clocks later, so that reset releases after the supply ramp, put the disable edge (2.875 us) before a slot at 2.9 us, and ngspice warned of non-increasing PWL points. The code 2 slots moved to 2.7 and 2.8 us.

**The model's block fit missed code 0 by 8.25% with ideal drives.** The model's block deck first drove A, AB, B and BB through kit buffers with fixed delays. At code 0 the kick reached the tank while SW1's segments were still closing, so the block's envelope left the transmitter's, and bw_err_pct was 8.25% at tt. The block deck now replays the switch drives recorded in the transistor burst of the same run, and the error is 0.24 to 3.64% over the corners and codes (model bench runs in build/h_model, outside CI).

**One carrier frequency missed the ss_cold code 2 bandwidth by 8.8%.** The decay rings about 5% above the burst (4.75 against 4.51 GHz at ss_cold on code 2) because the decay capacitors replace the pair's gate charge. The model switches its carrier at tail-off with no phase step, and the error fell to 0.5%.

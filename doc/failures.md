# Design failures

Each entry gives what failed, its cause and the fix. Figures are from schematic simulations at tt unless a corner is named.

## Core and tail

**Kick too small to start the burst.** A 75 fF kick capacitor driven by A left only 24 mV of differential step, and the envelope reached 45% of its limit by the end of the gate. The kick is a current impulse into the tank, and the coil shorts a slow differential step: A's 100 ps edge, driven from the switch-drive chain into 150 fF, is nearly half a period at 4 GHz and loses most of its effect. The kick now comes from a local inverter on AB that drives the capacitor with a 30 ps edge, and the capacitor is 133 fF (8 x 8 um MIM), which leaves about 100 mV.

**Envelope growth too slow.** With a 16 um NMOS and 32 um PMOS pair the open-loop gain was about 1.4 and the envelope grew with a 1.6 ns time constant. The pair was widened to 60 um and then 100 um per device for gm/Id near 10 /V, and the fixed MIM was reduced to hold the tank capacitance.

**Tank far off frequency after resizing.** Shrinking the fixed MIM with the wider pair moved code 2 to 5.07 GHz. The fixed MIM (10.1 um square) and the bank units (11.3 and 12.8 um squares) were centred again with the pads on LP and LN in place.

**Sidelobes of 16 dB at code 2.** R_T rises from code 0 to code 2, so with one tail current the code 2 tank reached 2.1 Vpp, saturated early in the gate and drove the buffer into hard limiting, which flattened the envelope. The tail mirror was split into a base and two segments switched with S0 and S1 (0.68, 0.81 and 1.0 of the code 0 current), which holds the tank swing within 1 dB over the codes and brought code 2 to 25 dB.

**SW1 does not set the fall.** Removing SW1 altogether left the 10 to 90% fall at 1.26 ns against 1.20 ns with it, so the fall is set by the coil and the pair's own losses (a time constant near 0.55 ns) and not by SW1. SW1 was made weaker (longer channels), and it now holds the tank quiet between bursts. The rise-to-fall ratio is set through the rise, by the pair's gm and the kick.

**Tail mirror in triode at ss_cold, code 0.** The mirror's Vds - Vdsat is -6 mV at ss_cold on code 0 (pulse bench, tail_margin_mv). A mirror 1.5 times wider and a wider SW2 gave +26 mV but cut the code 0 output at ss_cold from 150.4 to 146.4 mVpp and left the ripple spread at 1.54 dB, so it was not kept. Open.

## Buffer

**Buffer current 1.7 times its design.** A 1 um diode against 5 um output fingers mirrored 5.2 mA where 3 mA was meant, because narrow devices carry less current per um. The diode and the sinks now use the same 1 um finger, and the ratio (112 fingers a side from one) was set for 2.7 to 3 mA in the burst. The current still rises by about 10% after the tail opens, when the tank's common mode returns to its idle level and the sinks see more Vds.

**Output under 150 mVpp at ss_cold.** With the final bias (IBUF -7.1% at ss_cold) the sign-off run gave 135 and 147 mVpp on codes 0 and 1 at ss_cold. The buffer is linear there, so its output follows its gain and the tank, not its current. The degeneration went from 400 to 250 ohm and the sinks from 112 to 124 fingers a side, which gives 156 to 185 mVpp at ss_cold. The stronger limiting at ff_hot took sls_b1 there from 20.4 to 19.3 dB. A middle value of 320 ohm gave 20.2 dB on code 1 at ff_hot but 149.0 mVpp on code 0 at ss_cold, so 250 ohm was kept and sls_b1 is listed.

## Drive logic

**Switch-drive edges of 130 to 145 ps.** The output drivers were too small for the core's gate loads. They were enlarged (A: 16/40 um, B: 16/48 um) with each stage before them driving about three times its input.

**Sleep current of 4.6 uA at ff_hot.** A standard-Vt PMOS at l = 0.15 leaks 57 nA/um at ff and 85 C. Every PMOS that can sit off between bursts is now high-Vt, and the whole transmitter draws 0.10 uA with EN low at ff_hot.

**A-to-B gap of 210 to 260 ps.** B was enabled from the A pin through three loaded stages. It now starts from A's driver input through two small inverters, which gives 118 ps at tt.

**BUF_EN stretch of 2.5 to 4.05 ns over corners.** A weak-PMOS detector was too slow at ss. A 4:1 inverter that trips near 0.7 V with a MOS capacitor holds the stretch at 2.65 to 3.46 ns.

**Timestep too small.** The BAND0 and BAND1 edges of the drive bench fell at the same instant. BAND1 now moves 0.5 ns later in that bench.

## Bias

**PTAT loop stuck at ss_cold.** The start-up device ran from the PMOS gate line to the NMOS gate line, which sits at 1.0 to 1.3 V, so it had too little gate drive. It now pulls the PMOS gate line to VSS.

**Loops not started on power-up.** The node that senses a running loop had no pull-down and drifted high during the ramp. It was replaced by a start node preset high while EN is low, which rides the supply ramp on a small MIM.

**IREF moved 1.1 to 1.9% with 100 mVpp of ripple.** The LVT devices of the beta multiplier have 6 to 12%/V of output conductance even at L = 4 to 8 um. The NMOS and the output are cascoded.

**Settling of 2.3 us.** Hard start-up kicks overshot by 130 to 500% and the loops recovered slowly. The kicks are now bounded (a long device in the beta multiplier, a copy of its current in the IBUF loops) and the gate lines carry less capacitance.

**mult on the kit PNP is ignored.** The PNP model drops mult, so every emitter is a separate instance.

**IBUF outside 10% where resistor process does not follow temperature.** IBUF moves +18.9% at ff, 0 C, low resistors and 1.98 V, and -18.5% at ss, 85 C, high resistors and 1.62 V. The resistor's own corners move it by about 14% at one temperature, so no temperature shaping meets 10% at both crossings. The PTAT share (0.3) was chosen to hold the three locked corners within 10% (-7.1% and +4.0%). Open, listed in signoff/pending.

## Benches and measurements

**Six-minute bench runs.** A transient step of 1 or 2 ps also sets the largest step, so 1.5 us of idle took minutes. The RF benches now give a largest step of 1 ns and `reltol=1e-4 trtol=1`, which kept the code 2 centre within 0.1% of a 2 ps run (4.610 against 4.612 GHz) in a seventh of the time.

**Every slot in error at ss_cold.** The data-to-burst latency at ss_cold is about 1 ns, so 1 ns after the data edge the output envelope is only 2.4 mV, under the 20 mV that first counted a burst as present. The presence threshold is now 1 mV of envelope, far above the simulation's floor (under 1 uV) and below the smallest burst's start.

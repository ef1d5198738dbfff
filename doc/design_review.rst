Design review
=============

The plan was reviewed before design work by reading and hand calculation, and again in a second review of the plan and the specification. The table keeps every case that held, with the fix in the design and the run that covers it. "Now" in the first three tables is the state in the last sign-off run of the clamped core (the core extracted from its drawn layout with capacitance only and the other blocks as schematics, tt, ss_cold and ff_hot), or in the named run; the clamp has since given way to the handover of the tail, and the last table gives the state in the sign-off run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and now
   * - R1
     - A complementary pair on a mirror and SW2 does not fit 1.57 V at ss_cold with standard-Vt devices (Vtn + abs(Vtp) is 1.3 to 1.45 V), so the mirror falls into triode.
     - blocking
     - Pair in nfet_01v8_lvt and pfet_01v8_lvt, mirror and SW2 sized for the stack.
     - project row tail_margin (core_tb tail_margin_mv), at least 50 mV. Now 231 to 338 mV at tt and 73 and 105 mV on codes 1 and 2 at ss_cold, but 14.7 mV on code 0 at ss_cold. Open, listed.
   * - R2
     - A 30 mV kick needs 2 ns to grow to the limit at tt and reaches only 0.35 V in the gate at ss_cold.
     - blocking
     - A kick of about 100 mV (0.1 to 0.15 of the limit) from a local inverter into LP alone; since D2, half of it from the inverter into LP and half from AB into LN.
     - pulse env_gate, at least 0.9 at every corner. Now 0.91 to 1.0. Met.
   * - R3
     - The current-limited tank swing moves 5 to 8 dB between ss_cold and ff_hot.
     - blocking
     - The amplitude is defined after the tank, by the buffer's own current and its compression.
     - goals vpp_spread_b0 to b2 and pulse tank_vpp_mv. Superseded by the level clamp (L2, A1). Now the tank moves 4.1 to 8.5 dB between ss_cold and ff_hot and the output 3.9 to 6.8 dB. Open, listed.
   * - R4
     - A 2 mA buffer into 100 ohm gives 127 to 145 mVpp at ss_cold, and a linear stage large enough costs 42 to 78 pJ.
     - blocking
     - A separate corner-stable IBUF, a stage of about 3 mA with 200 ohm poly loads, BUF_EN ending 3 ns after DATA.
     - pulse vpp_mv at ss_cold, train epp_pj. Now 157 to 208 mVpp at ss_cold and 51.4 to 54.8 pJ at tt. Met.
   * - R5
     - Between bursts the tank idles near VDD, so each burst first slews its common mode by about 0.8 V, and the idle level creeps with idle time.
     - risk
     - Two 10 uA sinks, switched by BB, hold the idle common mode near 1.54 V, and ripple starts after 2 us of idle. A PMOS replica at the burst level was not used, because the PMOS pair would then draw its burst current between bursts.
     - project row cm_settle (pulse cm_err_mv), at most 50 mV, and ripple_vpp. The sinks were replaced by a PMOS replica of the burst's common mode (cmr) with the header half of SW2, so the PMOS pair has no supply between bursts. With the header closing a gate ahead of the tail and a balanced kick (D2), cm_settle is 0.18 to 33.5 mV and met; ripple_vpp is 4.09 dB at ss_cold on code 0, open, listed.
   * - R6
     - With one SW1 the rise-to-fall ratio on code 2 is 0.62 at tt and 0.52 at ff_hot.
     - blocking
     - SW1 in three segments switched with S0 and S1, and the tail current switched with the band, which keeps the rise alike over the codes.
     - rf_b0 to rf_b2. Now 0.88 to 1.47 over the corners. Met.
   * - R7
     - A triangle with a 3.5 to 4 ns base gives 557 to 637 MHz at tt and under 500 MHz at ss_cold.
     - risk
     - Edges near 0.55 ns time constants and at least 600 MHz at ss_cold.
     - bw_b0 to bw_b2. Now 724 MHz or more at every corner. Met.
   * - R8
     - The pattern 1, 0, 1, 1 charges the bias 33% more per pulse than 10 MHz does.
     - risk
     - train ends with ten ones, and epp_pj is the supply energy over exactly those ten periods divided by ten.
     - energy row and tests/test_energy.py. Met.
   * - R9
     - DATA is asynchronous to CLK, so a band change or EN_REQ fall during a burst cut it short and retuned the bank in the decay.
     - risk
     - drv holds READY and EN in a latch that is transparent while DATA is low, so a started burst runs its full width. rtl/ctrl.sv lowers READY one clock before BAND moves and raises it 16 clocks after, and one hold-off counter loads the larger of its remaining count and the new wait.
     - tx with the controller's Yosys netlist as transistors, DATA 1 ns before the band edge and before the EN_REQ fall: main_tt, 0 errors. ctrl_bench covers the band change during the wake-up wait, READY low a clock before BAND, EN_REQ low during a hold-off and code 3, with 0 failures, and tests/faults/ready_with_band.patch is caught by it.
   * - R10
     - tx is the longest run.
     - minor
     - tx kept short, and CI records its wall time.
     - tx simulates 5.45 us, under the plan's 5.5 us (H6): two wake-ups of 64 clocks at 32 MHz take 4 us alone, and the band change waits 16 clocks. With the controller as transistors it ran with 0 errors at tt (`signoff sim` of tx, schematic). Closed.
   * - R11
     - With MIM at 37.5% of the tank at code 0, fc_b0 keeps under 1% of margin at the extremes.
     - minor
     - MIM under 35% of the tank at code 0, each code centred within 0.5% at tt.
     - fc_b0 at ss_cold and ff_hot. On the extracted core fc_b0 is 3.751 to 3.802 GHz (3.9% above its lower limit of 3.61 GHz at ff_hot), and MIM is a smaller share of the tank since the fixed MIM went to 2 x 2 um. Met.
   * - L1
     - The first cut did not use the technique: the envelope charged toward the tail's current limit and the fall rode on the coil's Q (with SW1 removed, 1.26 against 1.20 ns).
     - blocking
     - A level clamp holds the tank's level, growth at A_OL sets the rise, and SW1 is poly through NMOS switches between two MIM-coupled nodes, sized so it carries at least a third of the decay conductance.
     - project rows a_ol (core_tb, at least 2) and sw1_share (fall with SW1 over fall with SW1 open, at most 0.6666), rf_bN. Now A_OL 2.49 to 3.81 and sw1_share 0.558 to 0.653 on every code at every corner, rf 0.88 to 1.47. Met.
   * - L2
     - The output level rode on the tail current (output 6.0 dB over the corners on code 0), and the buffer clipped at ff_hot.
     - blocking
     - A replica-biased PMOS clamp across LP and LN, its threshold set by ILVL (a half copy of IBUF) through a poly resistor above cmr.
     - goals vpp_spread_bN, sls_bN at ff_hot. Now vpp_spread 2.19, 1.80 and 1.56 and sls 19.46, 18.85 and 19.78 dB at ff_hot. Open, listed.
   * - L3
     - The tail mirror had 6 mV of margin at ss_cold on code 0, so the tail current followed the supply.
     - blocking
     - SW2 split into the tail switch and a header, the mirror and switches sized against the stack.
     - tail_margin and ripple_vpp. Now 14.7 mV and 4.09 dB at ss_cold on code 0. Open, listed.
   * - L4
     - The slot check could not see a runt, and read the phase where the envelope was 2.4 mV.
     - risk
     - A one counts at half the median peak of the run's ones or more, a zero under 1% of it, and the phase is the burst spectrum's phase at its peak, referred to the data edge.
     - tests/test_slots.py with a synthetic runt and a synthetic phase slip, each counted as an error. Met (pytest).
   * - L5
     - fc_b0 had 1.2% of margin at ss_cold on the schematic, before the drawn pair added capacitance.
     - blocking
     - The codes centred on the extracted core at tt (signoff/core.toml row fc_tank_b1, then the pulse bench on the extracted core).
     - fc_bN on the extracted core. Now 3.790, 4.188 and 4.537 GHz at tt, and least margins to a limit of 3.4%, 2.3% and 0.4% of the centre, each at ff_hot. Met.
   * - L6
     - The kit's res_high_po cards were read as carrying isnoisy=0, which would leave every poly resistor out of .noise.
     - risk
     - The model's noise deck checks that a lone poly resistor across 1 pF gives kT/C and fails outside 10%.
     - model bench. On this installation the card in use (continuous/models_resistors.spice) is noisy: 64.34 uV against 64.36 uV for kT/C, and the tank's .noise total is within 3% of kT/C on the decay capacitance at every corner. Nothing is added by hand. Closed.
   * - L7
     - The main job ended with an ignored error for a new user.
     - minor
     - `make burst` runs one bench at tt and returns its figures and the plot's path without an error.
     - the README's main command. Met on a fresh clone.
   * - A1
     - Growth as the level mechanism spreads the peak by 17 dB over the corners.
     - blocking
     - The level is a clamp, not the growth. Growth sets only the rise.
     - sls_bN at ff_hot and vpp_spread_bN. The clamp is reached at tt and ff_hot, but at ss_cold the tank stays under it (731 to 990 mVpp against 1.6 to 2.0 Vpp at ff_hot), so the spread is still open. Open, listed.
   * - A2
     - The old rise-fall rule gave SW1 23% of the decay.
     - blocking
     - The share rule replaces it: SW1 at least a third of the decay conductance on every code.
     - sw1_share, a_ol and rf_b0 at ss_cold, flo_b0 at ff_hot. Now sw1_share at most 0.653, rf_b0 1.415 at ss_cold, flo_b0 3.379 GHz at ff_hot. Met.
   * - A3
     - Against a current limit the climb after growth takes 2.76 times 2 R_T C and passes the gate.
     - blocking
     - The level sits under the tail's limit, and env_gate is measured against the burst's level.
     - pulse env_gate. Now 0.93 to 1.00 over the codes and corners (0.929 on code 1 at ss_cold). env_gate was then read against the burst's own peak (F7); it is now read against the reference core's settled top over 1.2 (K1), in the results.
   * - A4
     - A growth-set level multiplies every supply term by the growth over the gate, 1.42 dB against 1 dB.
     - blocking
     - A clamp reached with margin, referenced to a current that rejects the supply.
     - ripple_vpp. Now 0.32 to 0.34 dB at ff_hot, where the clamp holds, and 2.02 to 4.09 dB at ss_cold, where it is not reached. Open, listed.
   * - A5
     - A per-die code leaves 0.2 dB for everything but drift.
     - risk
     - No code is used for the level. The clamp's threshold is an ILVL times poly product.
     - goals vpp_spread_bN. Open, listed (see L2).
   * - S1
     - The pads that bond the coil to LP and LN (100 fF a side) were left out of the tank budget and the benches, which would move code 2 by -3.9%.
     - blocking
     - Every bench places 100 fF on LP and on LN beside the coil (benches/fixture.spice), and the fixed capacitance was centred with them.
     - fc rows. Fixed.
   * - S2
     - IBUF from V_BE/R stays flat only because the corners pair cold with high R and hot with low R. Cold with low R and hot with high R spread it by about 4.3 dB.
     - risk
     - IBUF sums a PTAT current (0.3) and V_BE/R. The resistor's own 14% at one temperature still moves it outside 10% at the crossings.
     - project rows ibuf, ibuf_cold_low_r and ibuf_hot_high_r. Now -7.1% and +4.0% at the corners, +18.9% and -18.5% on the two project rows, and +24% and -22% with the passives against the transistors (doc/crossings.md). Open, listed.
   * - S3
     - The start-up row covered the beta multiplier but not the separate IBUF source, which could settle in 10 us.
     - risk
     - Each self-biased loop of the bias has its own start-up, and startup prints the later of IREF and IBUF reaching 1%, after power-up and after EN, from the zero state.
     - startup row at every corner. Now 0.88 to 0.98 us. Fixed.

Review of the first level build
-------------------------------

The level clamp, the header and the MIM-coupled SW1 were added without a plan that described them, and a reading review by one reviewer who had no part in them was held after they were first built, not before. Its full report was not kept in the project. The two cases that still stand are listed here and in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and now
   * - F4
     - The tail mirror's margin at the ripple trough and at ss, 85 C, 1.62 V is under 50 mV.
     - blocks a row
     - None yet (see D3 and D7).
     - tail_margin and the crossings. tail_margin is now taken at VDD - 50 mV for both mirrors (K6), its figure in the results; the crossings were not run again on the new core. Open, listed.
   * - F7
     - env_gate is taken against the burst's own peak, not against the clamp's level from a long-gate run.
     - risk
     - A long-gate run at each corner that gives the clamp's level.
     - pulse env_gate. Built: pulse runs a reference core with a 5 ns top beside the transmitter and reads env_gate and lvl_env against its settled envelope over 1.2. Closed.

Review of the drawn core
------------------------

The drawn core was read by one reviewer who had no part in its design, given the specification, the plan, the earlier review, the cell netlists and the recorded waveforms of the sign-off run with the extracted core (pulse and ripple at every corner and code), by hand calculation and short scripts over those waveforms, with no new simulation. Its seven cases are below. D2 is fixed and its row met. After the handover D1 is closed by the clamp's removal, D5 and D6 are built, D3 and D4 are folded into the rows tail_margin and lvl_end, and D7 stands in signoff/pending as d7_rc_extraction. The reviewer found the first burst after 2 us of idle on the ripple curve (84 mV against 86 mV at the same phase later), the extracted fcs coupling (7.1 fF to LP, 3.5 fF to LN) harmless, the ILVL couplings cancelled in their mirrors, and the kick node recovered within the 100 ns period.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and now
   * - D1
     - The clamp's threshold follows cmr, not the tank's own common mode, and the burst's common mode moves away from cmr as the swing grows (cmr 150 mV above it at ff_hot on code 0, 37 mV below it at ss_cold on code 2). The excess over the threshold is nearly constant (0.13 to 0.18 V), while the threshold spans 2.1 times, so the threshold and not the clamp's softness sets most of the spread. The replica also runs at 7.9 uA/um against the pair's 5.4 uA/um, and the header's drop has no replica.
     - blocks vpp_spread_bN, feeds sls_bN at ff_hot
     - Hang the level resistor from the tank's own common mode, sensed through two poly resistors of about 20 kohm from LP and LN.
     - pulse with cmr minus the burst's common mode printed at the nine points, then vpp_spread and sls at ff_hot. Closed by removal: the clamp and its replica are gone (K1).
   * - D2
     - At ss_cold on code 2 the common mode is 68 mV low 0.1 ns before the tail closes and 134 mV low when it closes. The decay MOS capacitors inject about 42 fC a node when fcs falls (about 54 mV on code 2), the kick is half common mode because its balance capacitor goes to VSS (16 to 28 mV), and SW1's switch charge adds about 21 mV.
     - blocks cm_settle
     - Replace the MOS capacitors with switched MIM, or drop them, and drive the LN balance capacitor with the complementary edge.
     - pulse at ss_cold on code 2 with fcs held at VDD as a comparison, then cm_settle. Done: with fcs held the figure fell only from 173 to 149 mV; saved waveforms showed the header closing 60 to 100 ps after the tail as the larger cause. BB now closes the header a gate ahead of the tail and the kick's LN capacitor is driven from AB, and cm_settle is 0.18 to 33.5 mV in the sign-off run (doc/failures.md). The decay capacitors and SW1's charge remain, inside the limit.
   * - D3
     - At ss_cold on code 0 the envelope grows 1.6 times in the first 0.5 ns after the tail closes where the later rate gives 2.6, because the mirror is likely in triode while the common mode sits 130 mV low. tail_margin skips the first 0.3 ns and A_OL is fitted between 20 and 50% of the peak, so neither figure sees it.
     - blocks ripple_vpp at ss_cold and the spread
     - D2 first, then headroom at the burst's start on code 0.
     - core_tb at ss_cold with the margin taken over the whole tail pulse and the envelope printed 0.5 ns after the tail closes. core_tb now takes both mirrors' margins over the whole time B is above 90% of its swing, at VDD - 50 mV (K6); the figure is in the results.
   * - D4
     - The tail pulse is 1.732 ns at ss_cold against 1.875 ns at tt and 1.903 ns at ff_hot, because the burst starts four gates after data_d and ends two gates after DATA. At ss_cold that costs about 2.7 dB of peak where growth sets the level, and vpp_b0 there is 0.37 dB above its limit.
     - risks vpp_b0, with D3 blocks ripple_vpp
     - End the burst from a delayed copy of DATA, so that the gate is about 1.9 ns at every corner, then check rf at ss_cold (1.415 to 1.465 now).
     - pulse printing the tail pulse's width, with a project row of at least 1.85 ns. Superseded by the end from LVL (K2); DATA's backstop now comes 0.35 ns after DATA's fall. Where DATA still ends the burst (ss_cold), lvl_end stands in pending.
   * - D5
     - A band change from code 0 to code 2 lifts four bank bottom plates by 1.8 V through their weak pull-ups and pushes about 2.2 pC into the tank, which the hold passes to cmr. cmr sinks about 7.6 uA on code 2, so it recovers in roughly 150 to 300 ns at tt against a hold-off of four clocks (125 ns). tx fires 162 ns after the band moves and runs only at tt.
     - risks main and tx at ss_cold
     - A band hold-off of at least 16 clocks, or a strong sink on cmr during the hold-off.
     - tx or a band-change bench at ss_cold, with DATA 125 ns and 1 us after the change. Done: ctrl loads 16 clocks on a band change (ctrl bench and its reference model), and the bandchange bench at ss_cold fires DATA when READY returns; its rows band_change_fc and band_change_vpp are in the results.
   * - D6
     - SW1's bias resistors return to IREF, the tail mirror's gate. At ff_hot on code 0 the s1 nodes follow the tank's 150 mV common-mode drop and draw about 15 uA from IREF for 1.9 ns, which sags IREF by about 10 mV and the tail current by 10 to 13% by the burst's end.
     - risks the level and the spread
     - Bias s1_p and s1_n from a separately decoupled diode.
     - core_tb with v(IREF) saved over the burst at ff_hot on code 0. Done in the design: SW1's bias returns to sw1_ref, its own 2 uA diode with 0.2 pF; v(IREF) was not saved in a run for it.
   * - D7
     - Extraction with capacitance only leaves out the straps and rails of the 300 um header, the 150 um tail switch and the 304 um mirror, each carrying about 1 mA. At 1 to 3 ohm each they take 3 to 9 mV of the 11.8 mV tail margin, and the header's 25 mV with the switch's 10 mV already passes the plan's 30 mV switch budget.
     - minor (the row already fails)
     - One extraction with resistance and capacitance of the stack at ss_cold, or wider rail trunks.
     - core_tb on that extraction at ss_cold and at VDD - 50 mV. Open: not run in this landing, since the transmitter runs on the core's schematic.

Review of the revised level plan
--------------------------------

The revised plan (the handover of the tail from the growth current to a top current at LVL, the burst ended by LVL, a kick of a tenth of the level) answers the drawn core's review (K1 to K9) and the review of the plan itself (H1 to H7). The table gives the state in the sign-off run recorded in the README, on the core's schematic, because the drawn core is not in that run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Case
     - Fix in the design
     - Covered by, and now
   * - K1
     - The clamp never set the level: the tank was current-limited at every corner.
     - Clamp and replica removed. LVL closes the top half of SW2, a copy of ILVL, and opens the growth half a gate later; the header stays closed through the top, so the pair carries the top current in full.
     - pulse level_mv, env_gate (1.60 to 1.98, met) and the goals vpp_spread_bN (1.12, 1.22 and 1.20, met).
   * - K2
     - The top lasted from the level's reach to DATA's end.
     - drv ends the burst from LVL through a delay from IDLY into its ramp, DATA's fall as backstop.
     - drv_tb drv_lvl_end (0.453 and 0.561 ns at tt and ss_cold, 0.390 ns at ff_hot, open) and pulse lvl_end (0.19 to 0.76 ns at tt and ff_hot, down to -0.81 ns at ss_cold): met at tt and ff_hot; at ss_cold the growth to LVL takes 1.15 to 1.33 ns and DATA's backstop ends the burst. Open.
   * - K3
     - The kick was 0.02 to 0.04 of the level.
     - A step off B's edge through one 5.8 um capacitor a side, its swing from a poly string fed from ILVL with code taps (nominally 0.69, 0.89 and 1.08 V on codes 2, 1 and 0), the plates on the rails through low-resistance switches in the burst.
     - The model bench prints kick_mv over level_mv (row model_kick_level): 0.047 to 0.103, six of nine points inside 0.07 to 0.13. By hand the step is 0.2 of the level. Open.
   * - K4
     - Code 0's lower edge near 3.17 GHz at ff_hot.
     - Bank unit b at 10.45 um, code 0 at 3.89 GHz at tt on the schematic. The drawn core's wiring would lower every code by about 10% (core_extraction in signoff/pending).
     - flo_b0 at ff_hot, 3.125 GHz on the schematic, met with 25 MHz above 3.1 GHz rather than 50 MHz.
   * - K5
     - The buffer compressed and its gain rode on its gm.
     - AC-coupled pseudo-differential stage with n-diffusion degeneration, its gate bias from a replica on IBUF. The degeneration is about equal to 1/gm, not above it; the gain holds because n-diffusion's process step and temperature coefficient cancel at the locked corner pairings.
     - buf_tb buf_gain (0.266 to 0.274 at the locked corners, one 0.58 dB window) and buf_compression. Met on the block bench; the crossings spread it 1.5 dB low and 1.2 dB high.
   * - K6
     - tail_margin missed the burst's start and was taken at the corner's VDD.
     - Each mirror's margin over the whole time B is above 90% of its swing while its half of SW2 conducts, core_tb at VDD - 50 mV.
     - core_tb tail_margin_mv: -73.9 mV at ss_cold on code 0, where the top mirror dips at the handover (up to 411 mV elsewhere). Open.
   * - K7
     - The carrier phase and the peaks spread over a train.
     - Held level, a kick far above noise, and a tail keeper so the first burst starts like the rest.
     - train phase_spread_deg and peak_spread_db, printed and in the README (7.7 to 42 degrees and 0.06 to 0.74 dB); main has 0 errors at tt, and at ss_cold and on code 2 at ff_hot the kick's reference droops after the first burst. Open.
   * - K8
     - The carrier stepped up 3 to 5% from the rise to the fall.
     - 80 um PMOS make-up capacitors and a switched MIM pair of about 0.045 pF differential, both engaged while the tail is open.
     - pulse f_step_pct and the row carrier_step: -1.99 to 1.61%, met.
   * - K9
     - The main job wrote over a committed plot.
     - make burst writes build/burst.png; doc/burst.png is drawn from the sign-off run by make plots.
     - The README's main command. Done.
   * - K10
     - The documents gave the drawn core's frequency as its only miss and kept the clamped core's energy table as met.
     - The drawn core's other misses are named, and doc/energy.py states its run's core and verdict.
     - core_extraction in signoff/pending. Open.
   * - H1
     - A loop that steers the tail limit-cycles or leaves the tail's spread.
     - No loop; the handover of K1.
     - As K1.
   * - H2
     - A detector that sees the common mode trips early.
     - Followers of LP and LN against a follower of vref, the common mode taken through two 150 fF capacitors and raised by the trip level; the reference follower is twice one crest follower.
     - level_tb level_cm_step: 0 at tt and ss_cold, 1 at ff_hot, where the 9 mV the capacitors leave behind is 40% of the trip step. Open.
   * - H3
     - The model grows to the tail's limit and holds to DATA's end.
     - The model grows on the growth current from the fitted kick, passes the tail at LVL with the comparator's fitted delay and the handover's fitted lag, moves toward the fitted top limit at its fitted time constant, ends at the recorded B fall and decays on SW1.
     - model_bw: 5.5 to 10.9%, open at ff_hot on code 0 (10.9%).
   * - H4
     - The Start budget at ss_cold.
     - Kick at tail-on, delay from IDLY into a 6 fF MIM beside about 40 fF of device capacitance, DATA's backstop 0.35 ns after DATA's fall.
     - pulse lvl_end_ns at ss_cold, in pending.
   * - H5
     - A second burst in the same DATA pulse.
     - drv holds the burst ended until DATA falls.
     - pulse bursts_per_data and bursts_per_long_data, drv_tb drv_bursts_per_data: exactly one, met.
   * - H6
     - Bias and level current, tx length, buffer degeneration, stack, code 2's growth segment.
     - Detector and comparator gated by B; tx under 5.5 us (5.45 us); the tail's stack has the two halves of SW2 and no series device; the growth mirror 1.26 times its earlier width on every code.
     - energy (61.8 to 62.5 pJ at tt, met), tx (5.45 us), buf_tb. The common-mode replica, the trip level and the kick strings run while EN is high (departures below).
   * - H7
     - A detector that steps once a half period moves the landing in steps.
     - The followers' 5 kohm loads with the comparator's 8 um gates average their current over about 100 ps, so the comparator sees the rectified envelope rather than each crest.
     - ripple_vpp (1.00 to 1.48 dB), ripple_fc (0.57 to 1.68%), lvl_env (0.60 to 1.19, met). Ripple open.

Departures from the plan
~~~~~~~~~~~~~~~~~~~~~~~~

The departures below were written down after the tuning, not before it as the plan asks; one reviewer with no part in the design read them, the netlists and the pending list by hand and with no simulation, and its findings are folded into the bullets below and into signoff/pending.

- The top half of SW2 closes at LVL and the growth half opens a gate later, so the handover makes before it breaks, and the tank grows on the constant-gm current alone. The top mirror's drain sits at 0 V until LVL, so its margin dips at the handover. A path for the top current to VDD until LVL held that mirror saturated but cost 2.6 pJ a pulse at tt and put the energy row over its limit, so it was taken out (doc/failures.md).
- The header is one device from BB's fall to its rise. The current-limited half of the last landing starved the pair in the top and is gone.
- The kick's swing is switched by code on a poly string instead of the capacitor, because switched capacitor units behind stacked 2 um switches loaded the tank with about 1.4 kohm differential (R_T fell from about 440 to 335 ohm on code 0); units behind wide single switches were not tried. The strings and their mirror draw 12 uA while EN is high, about 2 pJ a pulse at 10 MHz, and their 0.5 pF references recover with a time constant of 100 to 150 ns, which moves the kick from the first burst of a train to the next at ss_cold (main in signoff/pending).
- bias has a fifth output, IDLY (about 1 uA), for drv's end delay, so the ramp's current does not load ILVL.
- The level detector is a full-wave detector in current mode. Followers of LP, LN and a reference share one source, the reference's follower lets go as the crests pass vref, and the followers' 5 kohm loads with the comparator's gates average the current over about 100 ps instead of a separate RC. vref is the tank's common mode through two 150 fF capacitors, which in series take the place of the tank's fixed capacitor, plus 22 mV of ILVL times poly. The followers share the current softly, so that step trips near 0.17 V differential peak on level_tb's slow climb, about 0.4 of the level, and the comparator, latch and driver (about 0.2 ns at tt) bring the envelope at LVL to the figures of lvl_env. level_tb's level_trip holds the plan's 0.21 V and stands in signoff/pending.
- The decay's make-up is two parts: the 80 um PMOS capacitors, which track the pair at ff_hot, and a switched MIM pair of about 0.045 pF differential, which is the same at every corner.
- The common-mode replica (8 to 12 uA by code) and the trip level's two 4 uA branches run whenever EN is high, about 3.5 pJ a pulse at 10 MHz on code 0, because vref and the idle hold need cmr settled before DATA; the plan gates only the detector and comparator to the burst, and they are.
- A keeper of about 1 uA from IREF holds the tail node between bursts, so the first burst of a train starts from the same tail node as the rest; it draws about 0.2 pJ a pulse at 10 MHz.

Design review
=============

The plan was reviewed before design work by reading and hand calculation, and again in a second review of the plan and the specification. The table keeps every case that held, with the fix in the design and the run that covers it. "Now" is the state in the sign-off run recorded in the README (schematic netlists, tt, ss_cold and ff_hot), or in the named bench run.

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
     - pulse tail_margin_mv, at least 50 mV. Now 241 to 324 mV at tt and 52 to 75 mV on codes 1 and 2 at ss_cold, but 6 mV on code 0 at ss_cold. Open.
   * - R2
     - A 30 mV kick needs 2 ns to grow to the limit at tt and reaches only 0.35 V in the gate at ss_cold.
     - blocking
     - A kick of about 100 mV (0.1 to 0.15 of the limit) from a local inverter into LP alone.
     - pulse env_gate, at least 0.9 at every corner. Now 0.95 to 1.0. Met.
   * - R3
     - The current-limited tank swing moves 5 to 8 dB between ss_cold and ff_hot.
     - blocking
     - The amplitude is defined after the tank, by the buffer's own current and its compression.
     - goals vpp_spread_b0 to b2 and pulse tank_vpp_mv. Now the tank moves 5.6 to 8.1 dB and the output 4.2 to 6.0 dB, because the buffer is linear at ss_cold and limits at ff_hot. Open.
   * - R4
     - A 2 mA buffer into 100 ohm gives 127 to 145 mVpp at ss_cold, and a linear stage large enough costs 42 to 78 pJ.
     - blocking
     - A separate corner-stable IBUF, a stage of about 3 mA with 200 ohm poly loads, BUF_EN ending 3 ns after DATA.
     - pulse vpp_mv at ss_cold, train epp_pj. Now 156 to 185 mVpp at ss_cold and at most 49.9 pJ at tt. Met.
   * - R5
     - Between bursts the tank idles near VDD, so each burst first slews its common mode by about 0.8 V, and the idle level creeps with idle time.
     - risk
     - Two 10 uA sinks, switched by BB, hold the idle common mode near 1.54 V, and ripple starts after 2 us of idle. A PMOS replica at the burst level was not used, because the PMOS pair would then draw its burst current between bursts.
     - pulse cm_err_mv, at most 50 mV, and ripple_vpp. Now 34 to 70 mV at tt and up to 129 mV at ff_hot, and ripple_vpp 1.76 dB at ss_cold on code 0. Open.
   * - R6
     - With one SW1 the rise-to-fall ratio on code 2 is 0.62 at tt and 0.52 at ff_hot.
     - blocking
     - SW1 in three segments switched with S0 and S1, and the tail current switched with the band, which keeps the rise alike over the codes.
     - rf_b0 to rf_b2. Now 0.82 to 1.25 over the corners. Met. The ff, 0 C, 1.98 V crossing was not run.
   * - R7
     - A triangle with a 3.5 to 4 ns base gives 557 to 637 MHz at tt and under 500 MHz at ss_cold.
     - risk
     - Edges near 0.55 ns time constants and at least 600 MHz at ss_cold.
     - bw_b0 to bw_b2. Now 637 MHz or more at every corner. Met.
   * - R8
     - The pattern 1, 0, 1, 1 charges the bias 33% more per pulse than 10 MHz does.
     - risk
     - train ends with ten ones, and epp_pj is the supply energy over exactly those ten periods divided by ten.
     - energy row and tests/test_energy.py. Met.
   * - R9
     - DATA is asynchronous to CLK, so a band change or EN_REQ fall during a burst cut it short and retuned the bank in the decay.
     - risk
     - drv holds READY and EN in a latch that is transparent while DATA is low, so a started burst runs its full width. The controller's part waits for rtl/ctrl.sv.
     - tx with DATA 1 ns before the band edge and before the EN_REQ fall: main_tt met. The controller bench cases are not built yet.
   * - R10
     - tx is the longest run.
     - minor
     - tx kept short, and CI records its wall time.
     - tx simulates 5.1 us, not under 4 us: two wake-ups of 64 clocks at 32 MHz take 4 us alone. Its wall time is in the CI log. Open as written.
   * - R11
     - With MIM at 37.5% of the tank at code 0, fc_b0 keeps under 1% of margin at the extremes.
     - minor
     - MIM under 35% of the tank at code 0, each code centred within 0.5% at tt.
     - fc_b0 at ss_cold and ff_hot. The centres are within 0.6% at tt, but MIM holds about 70% of the tank at code 0 (the fixed padding is MIM), and fc_b0 is 3.655 GHz at ss_cold, 1.2% inside its limit. Open.
   * - S1
     - The pads that bond the coil to LP and LN (100 fF a side) were left out of the tank budget and the benches, which would move code 2 by -3.9%.
     - blocking
     - Every bench places 100 fF on LP and on LN beside the coil (benches/fixture.spice), and the fixed capacitance was centred with them.
     - fc rows. Fixed.
   * - S2
     - IBUF from V_BE/R stays flat only because the corners pair cold with high R and hot with low R. Cold with low R and hot with high R spread it by about 4.3 dB.
     - risk
     - IBUF sums a PTAT current (0.3) and V_BE/R. The resistor's own 14% at one temperature still moves it outside 10% at the crossings.
     - project rows ibuf, ibuf_cold_low_r and ibuf_hot_high_r. Now -7.1% and +4.0% at the corners, +18.9% and -18.5% at the crossings. Open, listed.
   * - S3
     - The start-up row covered the beta multiplier but not the separate IBUF source, which could settle in 10 us.
     - risk
     - Each self-biased loop of the bias has its own start-up, and startup prints the later of IREF and IBUF reaching 1%, after power-up and after EN, from the zero state.
     - startup row at every corner. Now 0.74 to 0.85 us. Fixed.

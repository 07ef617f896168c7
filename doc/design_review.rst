Design review
=============

The plan was reviewed twice before and during the first lane by reading it
against the specification, working concrete cases by hand and with short
scripts. Each finding below held for the plan. The table gives the failing
case, its severity, the fix taken and the test or run that now covers it.
Rows marked *pending* have their part on ``signoff/pending`` and are not yet
covered by any run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - rx_demux writes a 24-bit entry every 5 ns and a 4-entry Gray FIFO with a
       two-flop synchroniser drops words at every rclk phase.
     - blocks the lane
     - 2:1 packing to 48-bit entries, 8-entry FIFO read from half full.
     - *pending*: rx_fifo and its logic-bench case (16 rclk phases, 10,000 words).
   * - R2
     - Without framing, the divide-by-4 starts on an arbitrary edge, idle looks
       like data value 0 and the decoder keeps its write state.
     - blocks the lane
     - Read preamble, ren gating rx_strobe and restarting the divider, decoder
       plain at burst start, 32-symbol lead-in not counted.
     - Lane at every corner (framing found by the bench script);
       *pending*: logic-bench case for all 16 framing offsets.
   * - R3
     - Centring the strobe on eye width samples about 117 ps early, where the
       eye falls from 166 to 132 mV.
     - blocks read eye and ramp eye
     - Channel loss split stated (60 % skin, 40 % dielectric at 800 MHz), pulse
       checked against S21; height re-centring step in training.
     - Channel fit and pulse check in ``make channel`` and ``tests/test_channel.py``;
       *pending*: re-centring (rx_train) and the margin scan of the model bench.
   * - R4
     - The high slicer's mid code lies 51 to 69 mV below its threshold, so the
       strobe sweep finds no window on a small eye.
     - blocks training at ss
     - Every Vref starts at its nominal-threshold code (40 high, 32 others).
     - Lane stand-in codes are the nominal ones; *pending*: logic-bench case.
   * - R5
     - Window edges on a 7.5 mV grid, settling bias and uncoded training put the
       residual at 15.5 to 19 mV.
     - blocks vref_residual
     - 24 cycles a code, fractional edges, MTA-coded PRBS in training; DAC
       monotonic with DNL at most 0.5 LSB.
     - ``rx_vref_dac_dc`` prints DNL and monotonicity (run at all three corners
       for the datasheet, not in CI); *pending*: vref bench (20 samples).
   * - R6
     - Write energy understated: MTA-coded PRBS averages 12.8 mA, idle strobe
       segments pulling up draw 21.6 mW, Vref strings draw current while writing.
     - write-energy margin
     - Strobe drivers pull down with one segment, DACs have an enable and are
       off while writing, one divider a DAC.
     - Lane ``write_energy`` at tt with the per-block split printed.
   * - R7
     - At 1.71 V the low slicer's search reaches 0.75 V and the high one's
       1.88 V, outside the planned input range.
     - vref residual and ss eye
     - rx_slicer is specified from 0.74 to 1.89 V of common mode.
     - ``rx_slicer_tb`` prints clock-to-q at 0.74, 1.26 and 1.89 V (run at all
       three corners for the datasheet, not in CI).
   * - R8
     - A trim over 35 % gives 3.5 % steps; with the inherited pull-up error the
       pull-down reaches 10.8 to 12 % at ff_cold.
     - blocks driver rows
     - Legs mostly poly, spread to trim at most 25 %, step at most 2.2 %,
       rounding comparator, shared comparator input.
     - ``tx_driver_dc`` prints the step and the code range (run at all three
       corners for the datasheet, not in CI); *pending*: zq bench and the
       driver and ODT rows.
   * - R9
     - Thirty-one steps of 25 ps cannot keep code 0 short at ss_hot and reach
       1.3 UI at ff_cold.
     - blocks ramp eye at ff_cold
     - 6-bit trim, code 0 at most 0.7 UI at ss_hot, code 63 at least 1.35 UI
       at ff_cold, step at most 20 ps.
     - ``rx_strobe_tb`` prints codes 0 and 63 (run at all three corners for the
       datasheet, not in CI).
   * - R10
     - The lane with its model step takes 26 to 29 minutes and faults rerun
       rows at every corner.
     - CI time
     - Lane at most 30 CPU-minutes a corner, faults on cheap rows only.
     - The lane prints ``lane_cpu_minutes`` at every corner and the README gives
       them. *Pending*: 32 to 39 minutes a corner is over the 30-minute budget.
   * - R11
     - The forwarded strobe samples 127 to 156 ps before the pulse peak, so
       fixed write thresholds sit 32 to 55 mV off.
     - write margin
     - One write Vref per threshold in the DRAM bench (16 codes of 8 mV).
     - Lane write errors at every corner; *pending*: write-Vref training.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Periodic ZQ recalibration drives the search codes onto the live driver;
       a fast part at code 3 tried at code 16 pulls L2 down by 114 mV during a write.
     - write errors in operation
     - The replica gets its own search codes. They are copied to the driver
       only after a successful search and only while the bus is idle.
     - *pending*: zq_loop and its logic-bench case.
   * - S2
     - A read enable from the 100 MHz domain cannot land inside a one-cycle
       (1.25 ns) strobe park, so the divider counts a varying number of edges.
     - framing moves between bursts
     - The DRAM parks the strobe for 16 cycles (20 ns) with DQS_t driven low
       and DQS_c high, and ren rises inside the park. rx_strobe gives no clock
       edge when ren rises on a parked strobe.
     - Lane at every corner; ``rx_strobe_tb`` counts spurious edges (not in CI).
   * - S3
     - With no postamble the last three data symbols never leave the
       demultiplexer, and a short burst never reaches the FIFO's half-full mark.
     - last group of every read lost
     - Read postamble of 8 strobe cycles. The FIFO drains at the end of a burst
       even below half full.
     - Lane (every symbol of the burst is compared);
       *pending*: rx_fifo drain rule and its logic-bench case.
   * - S4
     - Strobe and Vref training compare against the expected symbol at framing
       offset 0, before framing is known, so no delay code passes on a good link.
     - training fails
     - Step 1 counts mismatches for all 16 offsets in parallel at each delay
       code, and keeps one offset with its window for step 2.
     - *pending*: rx_train and its logic-bench case.

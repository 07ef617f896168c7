Design review
=============

The plan was reviewed twice before and during the first lane by reading it
against the specification, working concrete cases by hand and with short
scripts, and the first lane was then reviewed as built. Each finding below
held. The tables give the failing case, its severity, the fix taken and the
test or run that now covers it. Rows marked *pending* have their part on
``signoff/pending``.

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
     - Logic bench case ``rclk_sweep``: 16 rclk phases and 3 latencies, 10,080
       words, no overflow or underflow.
   * - R2
     - Without framing, the divide-by-4 starts on an arbitrary edge, idle looks
       like data value 0 and the decoder keeps its write state.
     - blocks the lane
     - Read preamble, ren gating rx_strobe and restarting the divider, decoder
       plain at burst start, 32-symbol prefix not counted.
     - Logic bench case ``framing``: offsets 0 to 15 found, an offset out of
       reach raises the framing error. Lane at every corner, each piece with
       its own prefix, read at the framing offset that rx_train found on the
       model (``read_framing_logic`` against ``read_framing_found``).
   * - R3
     - Centring the strobe on eye width samples about 117 ps early, where the
       eye falls from 166 to 132 mV.
     - blocks read eye and ramp eye
     - Channel loss split stated (60 % skin, 40 % dielectric at 800 MHz), pulse
       checked against S21; height re-centring step in training.
     - Channel fit and pulse check in ``make channel``. Re-centring step 4 of
       rx_train, judged by the logic bench cases ``bringup_tt``,
       ``bringup_slow``, ``bringup_fast``, ``small_eye`` and ``peak_offset``
       (eyes tallest before and after the window centre). The model bench's
       margin scan prints the eye against delay code at every corner
       (``margin_dlyNN_mv``); ``read_eye_height`` at ss_hot.
   * - R4
     - The high slicer's mid code lies 51 to 69 mV below its threshold, so the
       strobe sweep finds no window on a small eye.
     - blocks training at ss
     - Every Vref starts at its nominal-threshold code (40 high, 32 others).
     - Logic bench cases ``bringup_*`` and ``small_eye`` (a 120 mV read eye,
       whose kept dly is judged too); model training at every corner.
   * - R5
     - Window edges on a 7.5 mV grid, settling bias and uncoded training put the
       residual at 15.5 to 19 mV.
     - blocks vref_residual
     - 24 cycles a code, fractional edges, MTA-coded PRBS in training; DAC
       monotonic with DNL at most 0.5 LSB.
     - Logic bench case ``fractional``; the re-centring rescan uses the same
       fractional edge estimate. Vref bench, 20 samples at tt, worst residual
       13.5 mV. DAC review V2 and V3: mismatch DNL 0.27 LSB at worst,
       carry step at code 32 of 5.48 to 8.40 mV.
   * - R6
     - Write energy understated: MTA-coded PRBS averages 12.8 mA, idle strobe
       segments pulling up draw 21.6 mW, Vref strings draw current while writing.
     - write-energy margin
     - Strobe drivers pull down with one segment, DACs have an enable and are
       off while writing, one divider a DAC.
     - Lane ``write_energy`` at tt with the per-block split printed. DAC
       review V5: 0.09 to 0.62 uA a DAC while off.
   * - R7
     - At 1.71 V the low slicer's search reaches 0.75 V and the high one's
       1.88 V, outside the planned input range.
     - vref residual and ss eye
     - rx_slicer is specified from 0.74 to 1.89 V of common mode.
     - ``rx_slicer_tb`` prints clock-to-q over 0.74 to 1.89 V. The model bench
       prints it at 0.74 V, 0.7 x VDDQ and 10 mV below VDDQ, and for each
       slicer about its own threshold, at every corner, and closes an eye
       whose slicer is slower than the half cycle
       (``tests/test_model_slicer.py``).
   * - R8
     - A trim over 35 % gives 3.5 % steps; with the inherited pull-up error the
       pull-down reaches 10.8 to 12 % at ff_cold.
     - blocks driver rows
     - Legs mostly poly, spread to trim at most 25 %, step at most 2.2 %,
       rounding comparator, shared comparator input.
     - zq bench: ``driver_pullup``, ``driver_pulldown`` and ``odt`` at every
       corner and both temperature ends, codes printed.
   * - R9
     - Thirty-one steps of 25 ps cannot keep code 0 short at ss_hot and reach
       1.3 UI at ff_cold.
     - blocks ramp eye at ff_cold
     - 6-bit trim, code 0 at most 0.7 UI at ss_hot, code 63 at least 1.35 UI
       at ff_cold, step at most 20 ps.
     - ``rx_strobe_tb`` prints codes 0 and 63 at each corner; the model bench
       prints ``strobe_delay_code0_ps`` and ``strobe_delay_code63_ps``.
   * - R10
     - The lane with its model step takes 26 to 29 minutes and faults rerun
       rows at every corner.
     - CI time
     - Lane at most 30 CPU-minutes a corner, faults on cheap rows only.
     - The lane prints each transient's minutes and ``lane_minutes`` at every
       corner; faults sit on the zq, model and logic rows.
   * - R11
     - The forwarded strobe samples 127 to 156 ps before the pulse peak, so
       fixed write thresholds sit 32 to 55 mV off.
     - write margin
     - One write Vref per threshold in the DRAM bench (64 codes of 8 mV,
       code 32 at 0.9, 0.7 and 0.5 x VDDQ).
     - rx_train step 5 and the logic bench's write-Vref cases; lane write
       errors at every corner on the trained codes.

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
     - Logic bench case ``recal``: driver codes change only at idle and only
       after a successful search.
   * - S2
     - A read enable from the 100 MHz domain cannot land inside a one-cycle
       (1.25 ns) strobe park, so the divider counts a varying number of edges.
     - framing moves between bursts
     - The DRAM parks the strobe for 16 cycles (20 ns) with DQS_t driven low
       and DQS_c high, and ren rises inside the park. rx_strobe gives no clock
       edge when ren rises on a parked strobe.
     - Lane at every corner; ``rx_strobe_tb`` counts spurious edges (not in CI).
       Code 63 at ss_hot still loses the first preamble edge (listed).
   * - S3
     - With no postamble the last three data symbols never leave the
       demultiplexer, and a short burst never reaches the FIFO's half-full mark.
     - last group of every read lost
     - Read postamble of 8 strobe cycles. The FIFO drains at the end of a burst
       even below half full.
     - Lane (every symbol of the burst is compared); logic bench case
       ``framing`` with 2-word bursts at every offset.
   * - S4
     - Strobe and Vref training compare against the expected symbol at framing
       offset 0, before framing is known, so no delay code passes on a good link.
     - training fails
     - Step 1 counts mismatches for all 16 offsets in parallel at each delay
       code, and keeps one offset with its window for step 2.
     - rx_compare counts all 16 offsets at once; logic bench case ``framing``.

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The lane took 35 to 45 minutes a corner with write and read in series;
       ff_cold hit the 45-minute time-out in a whole run.
     - CI time
     - Each direction in two transients at once with their own prefix,
       trimmed idle time, KLU.
     - The lane prints each transient's minutes and ``lane_minutes``.
   * - L2
     - The six Vref DACs drew 35 mA from VDDQ while reading.
     - read energy
     - Rail-driven R-2R scaled onto one divider tap, one divider a DAC.
     - ``rx_vref_dac_dc`` (``supply_ma_six``) and ``rx_vref_dac_tb`` at every
       corner, and ``rx_vref_dac_dc`` with VDDQ crossed (0.90 to 1.15 mA for
       six, DAC review V5); the lane prints ``read_energy_pj_per_bit``.
   * - L3
     - The strobe trim was not monotonic at code 16 and missed its range at
       ss_hot and ff_cold.
     - blocks training
     - Differential resistor-loaded line, PMOS-switched cells on both outputs
       of six stages, weights from measured steps.
     - ``rx_strobe_tb`` sweeps all 64 codes at every corner, at -40 and 105 C
       and at the crossed corners, with each clock loaded by a copy of the
       slicer and rx_demux clock gates: no inversion at the locked corners,
       steps of 2.9 to 16.8 ps, no lost code.
   * - L4
     - Slicer clock to q of 723 ps at 0.74 V at ss_hot, and memory of the last
       decision.
     - read margin at ss
     - Standard-Vt pair and balanced push-pull outputs; rx_slicer_low adds a
       folded PMOS pair for the low threshold.
     - ``rx_slicer_tb`` at tt and ss_hot with -40 and 105 C passes: 317 ps
       worst at ss_hot, memory 13 ps; ff_cold from the earlier run. The model
       bench takes each slicer's memory and clock to q into its eye
       (``tests/test_model_slicer.py``). *Pending*: 470 ps and 72 ps of
       memory for rx_slicer_low at ss, -40 C.
   * - L5
     - rx_demux captured each slicer on the other phase, 625 ps after it fired.
     - blocks Vref training at ss
     - Each slicer shifts on the next edge of its own clock.
     - ``rx_demux_tb``: arrivals up to 1.2 ns after the clock at every corner.
   * - L6
     - tx_driver added about 1.2 pF at the pad.
     - both eyes, write energy
     - res_high_po legs, switches narrowed as far as the legs' I-V allows,
       trims held off while ODT is on.
     - ``tx_driver_tb`` prints the pad capacitance at 800 MHz with ODT on at
       every corner. *Pending*: 639, 679 and 593 fF at tt, ss_hot and
       ff_cold.
   * - L7
     - Three slicers on one phase kick DQ together, leaving a data-dependent
       offset.
     - vref residual
     - The bank is judged through the real pad network with all six firing;
       about 260 ohm in series with each high slicer's Vref in the bank.
     - ``rx_slicer_bank_tb`` at tt, ss_hot and ff_cold prints each slicer's
       shift against its neighbours' decisions (0.05 mV at worst for the high
       slicers, 0.52 mV for the middle one at ff_cold); a scratch bank deck at
       tt reads the offsets against the pad level (outside signoff); the vref
       bench fires all six.
   * - L8
     - The strobe delay followed VDD at 0.57 ps/mV.
     - read timing margin
     - Beta-multiplier bias, delay set by R and C.
     - ``rx_strobe_tb`` prints the VDD sensitivity at codes 0, 32 and 63 at
       every corner, at -40 and 105 C and at the crossed corners: 0.242 ps/mV
       at worst (ff_high_rc).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With capture on the next edge of its own clock, the last symbol of a
       burst needs one more strobe edge.
     - blocks lane_bits
     - 8-cycle postamble with ``ren`` high through it.
     - ``rx_demux_tb`` checks the last two MTA groups; logic bench case
       ``framing`` with short bursts at every offset; the lane compares 896 bits.
   * - C2
     - A DAC cut off while writing cannot recover within 60 ns at 6 mA.
     - blocks reads after writes
     - The output is held on the MIM while off; the lane writes first and
       reads back what was stored.
     - ``rx_vref_dac_tb`` (``hold_error_lsb`` after 2 us off) at every
       corner, at 105 C and at the crossed corners; DAC review V7, V10 and
       V14. The logic holds a DAC at most VREF_REFRESH cycles (2 us) during a
       write and then enables it for 80 ns (logic bench case
       ``vref_refresh``).
   * - C3
     - Counted decisions 0 to 170 ns after a code change measure settling.
     - vref residual
     - Count windows start after settling plus the logic's own latency; the
       model's DAC has a first-order step response.
     - Logic bench case ``slow_dac``; vref bench; DAC review V6.
   * - C4
     - Five DACs sharing a divider move a sixth by 1.25 LSB.
     - vref residual
     - No divider is shared.
     - ``rx_vref_dac_aggressor``: the other five swept at every corner; DAC
       review V8. *Pending*: the drawn routes must stay within about 6 ohm.
   * - C5
     - A trim that loads only one transition moves the other edge with the
       code.
     - read margin at ss_hot
     - Trim cells on both outputs of every stage; both clocks from one line.
     - ``rx_strobe_tb`` prints duty error and shortest high time at every
       code, at every corner, at -40 and 105 C and at the crossed corners:
       duty error 2.2 ps at worst, shortest high time 709 ps.

Review of the rebuilt Vref DAC
------------------------------

The Vref DAC of the second cut departs from the plan's two-tap ladder: its
ladder runs between the rails and is scaled onto one divider tap. It has a
review of its own, *rx_vref_dac design review*, whose findings V1 to V12 rest
on schematic runs and changed no circuit. V2 to V6, V10 and V11 need no
change, because mismatch DNL stays at 0.27 LSB with every DAC monotonic, the
top code sits a full LSB below VDDQ, six DACs draw 0.81 to 1.27 mA, settling
fits the count windows, the enable sequence holds, and the kickback stays
within 3 mV, while the carry at code 32 costs at most 0.45 mV of residual.
Four findings stay open and are listed. The span follows VDDQ (454 to 457 mV
at 1.71 V, 502 to 505 mV at 1.89 V) against the specification's 0.48 V (V1).
The held Vref drifts with the length of a write, which nothing limits, so
reads after about 8 us of writing at ss_hot would not settle in 60 ns
(extrapolated, V7). The other DACs' pull reaches the 0.25 LSB budget at about
6.3 ohm of shared route (V8). The Vref follows VDDQ only below 10 to 13 MHz
while the pad follows it fully, and the read budget has no entry for VDDQ
noise (V9). The plan's rx_vref_dac row still describes the two-tap ladder
(V12).

Re-centring in rx_train
-----------------------

Re-centring (step 4 of rx_train) now departs from the plan. It scans the
whole strobe window with the Vrefs held two codes outside their trained
windows, and then finds each Vref's edges again at the kept dly, where the
plan tries the centre and 4 codes either side. This change has not had a
review of its own and is listed on ``signoff/pending``.

Review of the trained lane
--------------------------

The trained lane was reviewed as built, and the plan changed with it was then
reviewed again on its own (P1 to P4). Figures in the last column are
schematic unless they say model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The model measured the strobe delay on a lumped 85 fF, and at ff_cold
       the lane sampled 23 ps later than the model expected.
     - degrades model_agreement and the trained dly once drawn
     - The 64-code sweep keeps the lump, and a short deck adds the delay of
       the slice's own rx_slicer_bank and rx_demux from the netlist that
       signoff gives (so the extracted bank once it has its layout key) at
       codes 0, 32 and 63, interpolated over the codes. The real load in
       the whole sweep made it four times slower. The lane's transients no
       longer use device bypass, which moved ckr 19 to 31 ps early.
     - Lane figure ``read_sampling_instant_error_ps`` and the project row
       ``read_sampling_instant`` (at most 10 ps, every corner). At tt the
       two read pieces rerun without bypass gave 8.8 ps (scratch run,
       commit fa78ad1).
   * - T2
     - Training sat 4.6 and 7.2 mV above the eye centre at slicers 0 and 5,
       since a 24-cycle window counted 224 of the pattern's 508 symbols.
     - blocks vref_residual once extracted
     - Pass/fail windows of 16 cycles for the coarse sweep, a whole period
       of the pattern only at the codes that place an edge. The vref bench
       takes each slicer's ideal on the pattern symbols its strobe phase
       samples in training, which it had taken on the other phase's half.
     - Logic bench case ``vref_bias`` (fails the old RTL). Vref bench, 20
       samples, worst 8.88 mV against the plan's 11 mV (commit 933f295, the
       slicers before the T5 change). The whole CI run gives the figure on
       the present slicers.
   * - T3
     - The write eye is the worse direction of the ramp row, and no figure
       compared the write model with the transistors.
     - degrades ramp_eye
     - The lane prints the transistors' write eye at the DRAM's sampling
       instants beside the model's for the same symbols and instants. The
       model bench prints a write margin scan. The transmit strobe trim
       stays planned after the specification.
     - Lane write agreement (tt: 159.0 against 167.1 mV, 5.1 %, scratch run
       of commit fa78ad1 without bypass), ``doc/plots/margin_scan.png``.
   * - T4
     - The sequencer ran only the initial training, and the strobe drifts
       12 to 22 ps over the ramp.
     - blocks ramp_eye at ss
     - Periodic retraining in an idle gap (steps 2, 4 and 5), reads held off
       and not counted by the PRBS checker.
     - Logic bench case ``retrain``. The ramp itself is not built
       (*pending*).
   * - T5
     - rx_slicer_low at ss and -40 C took 466 ps with a 23.7 mV threshold
       memory, and the model stopped there.
     - blocks ramp_eye at ss
     - Low-Vt input pair 12/0.3 on an 18 um tail, low-Vt dummies and fold
       equaliser. The model reports a slicer that does not resolve as a
       closed eye and follows a memory beyond 8 mV.
     - ``rx_slicer_tb`` cold pass at ss_hot: 345 ps, 16 ps and 0.52 mV of
       memory (``runs/blocks_rx_slicer.csv``). ``make lane-ss-cold`` records
       the lane at ss, 1.71 V, -40 C in ``runs/lane_ss_cold.csv``: at
       commit 9a0f2ab it trained on the model with every slicer's offset
       found and made 0 errors in 896 bits, with a 183.2 mV read eye. The
       model's offset search now spans half the level spacing about each
       nominal threshold, which the high slicers need in the bank.
   * - P1
     - Whole-period windows at every Vref code take training to 34 to 36 us.
     - blocks training_time with write timing
     - Whole periods only at the edge codes.
     - Logic bench bring-ups: 30.35, 32.07 and 31.09 us on the tt, slow and
       fast sets (model).
   * - P2
     - The write-timing step costs about 12.4 us as first planned.
     - blocks training_time with write timing
     - Coarse then fine sweeps in the plan.
     - Not built, since write timing comes after the specification.
   * - P3
     - A periodic ZQ code moves the middle write eye by 7.9 mV until the
       write Vref is retrained.
     - blocks ramp_eye at ss
     - Periodic ZQ codes reach the driver and ODT only when a retraining
       starts, which runs the write Vref step too.
     - Logic bench cases ``retrain`` and ``recal``.
   * - P4
     - The ramp had no CPU budget.
     - degrades the CI aim
     - Ramp within 10 minutes a corner beside the lanes.
     - The ramp takes 31.4 minutes at tt and 25.1 at ss_hot (``make ramp``
       at commit 8fae8dc), so the whole CI run leaves it out and ``make
       ramp`` records it (*pending*, ``model_ramp_time_budget``). The model
       step takes 6.2 minutes at tt since the strobe decks replay their pads
       (``lane`` at commit c16598b).

Design failures
===============

Each entry is a failure met while bringing up the first lane, with its cause
and the fix taken. Open items are listed on ``signoff/pending``.

Transmit
--------

tx_mux8 duty-cycle distortion of 41 ps
   The first cut drove ``q`` straight from a C2MOS mux, and the outgoing and
   incoming clocked inverters fought, so rise and fall drifted apart by about
   20 ps across corners. The last stage now inverts and an output inverter
   follows it, so every edge passes one NMOS and one PMOS transition. DCD is
   11 ps or less at all three corners.

tx_mux8 with clock transistors at the rails
   Moving the clock devices to the rails inside the mux stack raised DCD to
   95 ps and ck800 to ``q`` to 197 ps at ss_hot. It was reverted.

pad_esd operating point would not solve
   The kit diodes carry no reverse current in ngspice, so a pad held only by
   its diodes floats at DC and the operating point fails. The clamp testbench
   biases its pad through 10 kohm. The lane never leaves a pad on its diodes
   alone: the driver or the ODT holds every pad.

tx_driver pull-up range at ss_hot
   The first cut ran out of pull-up range at ss_hot (code 31 still gave
   124 ohm), because a 15 % series PMOS compresses the trim. The PMOS switch
   was widened to 350 um and the trim weights raised to about 2.1 % a step.

tx_driver pad edges of 370 ps with a staircase on L0 to L3
   The pre-drivers were too weak for the large switch gates and the pull-up
   turned off late. The taper was resized so that the pull-up turns off ahead
   of the pull-down.

tx_driver rising edge 180 ps later than falling
   Turning a pull-down switch off meant pulling its gate from VDDQ to about
   1 V through the weak NMOS that sets the edge rate, while turning it on
   took only 0.6 V of gate rise. A 16 um PMOS on each segment now pulls the
   gate down to one threshold as soon as ``up_b`` falls, and the weak NMOS
   finishes the edge. Skew is 2 ps at tt for a one-segment step and 16 ps
   for L0 to L3. It still depends on the ZQ code: 29 ps at ss_hot, where the
   code is 30. Open.

tx_driver clamp on the wrong phase
   The first clamp was gated from ``down_c`` and was on while the pull-down
   was on, fighting the turn-on PMOS and moving the levels. It is gated from
   ``up_b``, which is low exactly when the pull-down must be off.

Receive
-------

rx_slicer hysteresis of 15 mV
   A NAND SR latch hung directly on the StrongARM outputs loaded them
   differently for each held state. Identical inverters now sit between the
   latch and the StrongARM outputs.

rx_slicer wrong decisions at 1.89 V common mode
   A 3 um tail drove the input pair into triode, and its 1.3 V swing pulled
   ``inp`` down by about 12 mV through the pad network at the decision instant
   while the 2 pF Vref filter held ``inn``. The tail is now 2 um and the
   integrating nodes stay precharged.

rx_slicer systematic offset of 7.5 mV
   The same kick reached ``inp`` through the pad network but not ``inn``. A
   75 ohm poly resistor in series with ``inn`` matches the two source
   impedances, which brings the offset under 1 mV at every corner for about
   20 ps of clock-to-q.

rx_vref_dac DNL of 0.93 to 1.04 LSB, not monotonic at ff_cold
   The ladder draws a code-dependent current from the divider taps, and a
   900 ohm divider let the taps sag with it. A complementary dummy ladder does
   not help, because the tap current is a quadratic function of the code
   bits. The divider impedance is now 0.07 to 0.13 of the ladder's unit R, so
   the sag ratio, and with it the DNL, holds over corners. Each DAC draws
   3.9 to 8.5 mA while enabled. It is off while writing.

rx_vref_dac switch resistance near mid-rail
   Standard-threshold transmission gates reach 300 to 540 ohm near mid-rail,
   and the difference between high-tap and low-tap switches showed up as
   DNL. The switches are wide low-threshold gates, and their typical
   resistance is taken out of each 2R leg.

rx_vref_dac MIM below 2 pF at ff_cold
   A 32 um square MIM gives 1.83 pF at the low-cap corner. It is now 34 um
   square, and the unit R of the 0.7 and 0.5 variants was lowered so that
   settling from ``en`` stays under 60 ns at ss_hot.

rx_demux counter never started
   The clear transistor of the rclk counter had its gate on ``ren`` instead of
   its inverse. A second finding from the same bench: releasing ``ren`` while
   ``ckr`` is high steps the counter at ``ren``. rx_strobe only starts ``ckr``
   after ``ren``, so ``ren`` always falls into a low ``ckr``.

rx_strobe trim with MIM capacitors
   An RC trim on kit MIM spreads 1.9 times from ff to ss, because the MIM
   itself moves 1.41 times. A poly resistor into MOS gate capacitance spreads
   1.35 times, so the trim uses gate capacitance behind switches.

rx_strobe delay range
   Code 0 is 533 ps at ss_hot (at most 437 ps wanted) and code 63 is 689 ps
   at ff_cold (at least 844 ps wanted). Each trim stage must settle within a
   half strobe period, which caps its range near 250 ps, so the range is
   spread over four stages whose fixed delay uses up the code-0 allowance.
   Two reworks were tried and dropped: a divide-by-two with XOR recombination
   (nine stages in series, code 0 of 820 ps at ss_hot) and a one-shot ramp per
   edge (code 0 of 508 ps at ss_hot, no clock at code 63 there because the
   ramp does not recharge). The fixed path has to lose about 100 ps at ss_hot
   before a larger trim helps. Open.

Testbench traps
---------------

ngspice ``let x = a > b``
   In a control block ``>`` is output redirection, so the line wrote a file
   and every comparison failed. Control scripts use ``gt`` and ``lt``.

ngspice vectors lost across ``op``
   Vectors made with ``let`` disappear when a new analysis switches plots.
   Results are copied into the ``const`` plot first.

Logic
-----

lane_tx harness one ck200 cycle early
   The harness first toggled the 100 MHz clock on the falling edge of ck200,
   so tx_gear's phase marker lined up with the wrong edge and every ck200
   line came out one cycle early. It was found by counting the idle lines.
   clk now toggles on the rising edge of ck200.

Lane
----

Time step too small on the whole slice
   The first lane decks stopped a few nanoseconds in with a time step too
   small, reported at the ``ren`` source or at an ESD diode. Each block ran
   alone, and the fault needed the slicer bank and the dynamic latches
   together. The C2MOS and TSPC storage nodes have no DC path while they
   hold, and ngspice's ``rshunt=1e9`` (1 nA per volt to ground) keeps the
   matrix regular. KLU failed on the same decks within the first picoseconds,
   so the lane keeps the default sparse solver.

Ten Newton iterations a time point
   The plain kit diodes on the pads, with no series resistance, drove the
   iteration count to about ten a point whenever an edge rang past a rail.
   The kit's ESD variants of the same junctions carry their 1.1 ohm contact
   resistance, which halved the iterations with the same capacitance at the
   pad.

Lane over its CPU time
   The whole slice in both directions took 29 minutes for the read alone.
   Each direction now runs the blocks that it uses, the solver bypasses
   devices whose terminals did not move, and reltol and trtol were loosened
   to 2e-3 and 10, which moves the far-end DQ by 2.3 mV rms against the
   defaults. The lane takes 32 to 39 minutes a corner alone, still over the
   30-minute budget. In a whole signoff run with three corners at once, ff_cold
   went past the bench's 45-minute time-out (tt took 40.3 minutes), so the
   configuration sets patience = 2. A rerun with trtol 15 and a shorter read
   lead saved little and was dropped. Open.

Input pins charged with no energy
   The first energy split took the power flowing into the clock and data
   pins, which nets to zero over whole cycles because a pin returns its
   charge. The split now takes what the bench sources deliver, which stands
   for the clock buffers and the logic's output drivers.

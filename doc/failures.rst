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

KLU operating point off the DC table
   With ``option klu`` at reltol 2e-3 a vref sample's operating point landed
   0.169 mV from the DC table (DAC 1 at code 33), and the bench's 50 uV
   consistency check stopped the sample. Without KLU the same commands match
   the table to 1 uV, so the vref bench does not use KLU.

Vref staircases narrower than +-10 mV
   A staircase of +-4 mV at the trained codes read one to three slicers a
   sample 0.5 to 1 mV low, always low, because a threshold read eight steps
   into a staircase is not the one read twenty steps in. Narrower fine
   staircases, and staircases run in one ngspice session, also missed
   thresholds and needed the fallback search. The fine staircases stay at
   +-10 mV in separate decks.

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
   matrix regular. KLU failed on the first decks within the first
   picoseconds. On the later decks, with the kit's ESD diode variants and
   ``rshunt``, KLU runs and matches the sparse solver within 1 ps and 0.5 mV,
   so the lane now selects it.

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
   went past the bench's 45-minute time-out (tt took 40.3 minutes). A rerun
   with trtol 15 and a shorter read lead saved little and was dropped.
   Profiling on 64-symbol bursts then showed that the drivers and pads set
   the time step, and that looser tolerances, trapezoidal integration and
   smooth clocks cut no iterations. The gains came from three changes: each
   direction runs as two transients at once with their own prefix, the idle
   time ahead of each piece and the read park were trimmed, and KLU took the
   solve time from about 40 to 15 % of each run. A corner now takes 11.6 to
   13.8 minutes with the model step included.

Input pins charged with no energy
   The first energy split took the power flowing into the clock and data
   pins, which nets to zero over whole cycles because a pin returns its
   charge. The split now takes what the bench sources deliver, which stands
   for the clock buffers and the logic's output drivers.

Split lane lost its write framing
   The first split write had no idle line ahead of a piece, so symbol 0
   reached the DRAM before its strobe's first counted crossing and went
   unsampled. The framing search, which only looks at non-negative offsets,
   then matched 13 of 32 prefix symbols. Each write piece now starts with
   one idle ck200 line.

Receive, second cut
-------------------

rx_vref_dac current of 35 mA for six
   The two-tap ladder draws a code-dependent current from its taps, so the
   taps must be stiff and the dividers expensive. A scan of that topology
   needed 9.7 to 13.6 mA for six DACs at the DNL limit, and it could not also
   recover from a write within 60 ns. The ladder now swings between the rails
   from NAND-driven legs and is scaled onto one divider tap through a series
   resistor, so its current never moves a reference. The output is held on
   the MIM while writing. Six DACs draw 0.8 to 1.3 mA.

rx_vref_dac output switch of 11 kohm
   A 0.84/1.68 um output gate added 11 kohm near 0.9 V and a 43 ns settling
   tail on the low DAC. It is 5/10 um now.

rx_strobe trim not monotonic
   Bit 4 loaded a node that falls at the sampling edge, where its NMOS
   switch left the capacitor idle over the top of the swing, so code 16 was
   90 ps shorter than code 15. The line is now differential with resistor
   loads, and each trim cell is a PMOS switch with an NMOS gate capacitor
   that conducts over the whole 1.1 to 1.9 V swing, on both outputs of six
   stages. Both clocks come from one line, so their duty error is under 2 ps.

rx_strobe delay following VDD at 0.57 ps/mV
   The stage currents came from a poly resistor on VDD. A beta multiplier
   with a start-up now biases the line, and a stage's delay is set by its
   load resistor and capacitance. The sensitivity is 0.14 to 0.19 ps/mV at
   the three corners.

rx_strobe first edge lost at high codes
   With trim on four stages the swing at high codes fell to about 0.14 V,
   the stages stopped limiting, and the first edge after a park was lost from
   code 48 up at ss_hot. Spreading the trim over six stages fixed it up to
   code 62. Code 63 at ss_hot still loses the first preamble edge. Open.

rx_strobe converter on the bare line
   A mirror converter on the 0.36 V line swing reached only 0.44 to 1.67 V
   and took about 190 ps. A preamp with twice the line swing now feeds it.

rx_strobe trim weights
   Narrower switches on the big bits left the small-bit cells heavier and
   inverted the 7 to 8 step. Every cell now has the same switch, and the
   per-bit capacitor factors come from full sweeps at ss_hot and ff_cold,
   since weights fitted to low-code carries overcorrected bit 1.

rx_demux capture on the other phase
   Each slicer was captured on the other phase, 625 ps after it fired, so a
   decision near threshold arrived late and the previous one was taken. The
   ckf flop that made ``rclk_late`` also raced ``rclk_b`` at ss_hot. Each
   slicer now shifts on the next edge of its own clock, and the words are
   captured half a cycle later from a ckf counter and the second ckr phase.
   Data arriving up to 1.1 ns after its clock is captured at every corner.

rx_slicer clock to q following the last decision
   The NAND SR latch made q fall one gate later than it rose, so clock to q
   followed the previous decision by 90 to 100 ps. Balanced push-pull output
   stages with a weak keeper bring the spread to 6 to 16 ps.

rx_slicer too slow at 0.74 V of common mode
   An lvt NMOS pair took 484 ps at ss_hot and 736 ps at ss, -40 C, and a
   PMOS-input StrongARM took 460 to 680 ps at ss_hot. The low threshold now
   uses rx_slicer_low, whose PMOS pair is folded through NMOS mirrors onto the
   same integrating nodes (309 ps at ss_hot). The high and middle slicers
   keep an NMOS pair, now standard-Vt at 6/0.3 um, because the lvt pair at
   4/0.2 um matched to about 11 mV sigma.

rx_slicer kickback growing with the pair
   The larger pair kicked inn by up to 7 mV at 1.89 V. A dummy channel on
   each gate, driven from clk through about 2 kohm so its edges line up with
   the pair's, returns the charge in antiphase (2.1 mV at ss_hot).

rx_slicer_low flipping q during reset
   After a correct L3 decision, a step to L0 during reset flipped q, because
   the charge left on the PMOS tail kept a fold mirror conducting and held an
   integrating node low while the latch precharged. The bank testbench found
   it (2 errors in 111). The mirror drains now reach the integrating nodes
   only while clk is high. Clamping the fold nodes instead cost 70 ps.

rx_slicer_low first decision after a long run
   In the model bench's offset ramp, after 32 cycles with the pad 0.36 V
   above its threshold, the ckr low slicer decided high at 2.8 mV below its
   Vref, then low until about 5 mV above it. The fold nodes left reset
   unequal, because their diodes drain them only slowly near Vt and the PMOS
   tail empties into the side whose gate is lower. An NMOS gated by clk_b now
   shorts the fold nodes through reset, which takes the threshold memory
   after 16 equal decisions from 3 to 5.5 mV to 0.5 to 1.5 mV at the three
   corners. At ss, -40 C it is still about 20 mV (listed). The model's offset
   also leaves out the first two decisions after such a step.

tx_driver fingering
   Fingered switches with shared drains cut the pad capacitance from about
   1.1 pF to 0.88 pF before the poly estimate, which adds about 0.32 pF. The
   off switches' gate overlap (about 0.55 pF) remains, so the driver is still
   over its 600 fF budget. Fingering also moved the tt pull-up code from 13
   to 14 in the DC sweep.

ZQ comparator kickback
   With the divider tap on 2 pF and the sense node on about 10 fF behind
   500 ohm, a decision kicked the inputs by 8 and 20 mV and decisions on 1 mV
   went wrong. The sense node has its own 2 pF MIM. The tap recovers with a
   16 ns time constant, so decisions are at least 100 ns apart (16 cycles of
   settling in zq_loop).

ZQ divider and select switches
   Unequal head and foot switch drops moved the tap by 1.9 mV, and a small
   select switch took 140 ns to settle. Both were widened.

ZQ replica base mismatch
   A single res_generic_po unit as each replica base gave a pull-down of
   35.8 ohm in a by-hand mismatch run at tt, -40 C. Each base is now an array
   of sixteen units, which brings the kit's mismatch from 2.5 to 0.6 % sigma.
   The driver's own bases are still single units (listed).

Transmit, third cut
-------------------

tx_driver base mismatch
   Each segment's base was one res_generic_po unit with about 3.5 % mismatch
   sigma in the kit. In ``zq_replica_dc``'s sample decks (seeds 1 to 10, run
   by hand outside signoff) the replica and a segment's legs differed by up
   to 7.18 % pulling up and 7.86 % pulling down at ff_cold. Each base is now
   28 parallel res_high_po units, whose heads also do not drift with
   temperature, and the replica uses each segment resistor twice in series.
   The same decks give 1.23 and 1.63 % at ff_cold.

tx_driver legs bent by narrow switches
   Switches of 64 um (pull-down) and 240 um (pull-up) met the 600 fF pad
   budget (484, 569 and 427 fF in ``tx_driver_tb``), but the larger drop
   across them bent the legs' I-V. At ss_hot the pull-down leg's resistance
   rose 4.4 % from 0.9 to 1.45 V and the pull-up's fell 6 % from 0.9 to
   0.3 V, so L1 moved up and the top eye into 60 ohm fell from 341.3 to
   324.5 mV (static levels, scratch deck at ss_hot). The main switches were
   widened back to 4 % (NMOS) and 7 % (PMOS) of their legs, and the trim
   switches' shares were lowered to 12 and 20 %. The top eye at ss_hot is
   5.1 mV smaller than before, and the pad is at 639 to 679 fF (listed).

tx_driver trim switches in the wrong model bin
   Trim switches drawn as nf = 2^k fingers of 0.84 um let ngspice pick the
   model bin by total width, and every mismatch seed of the replica's sample
   decks stopped at -40 C on a negative u0. Each trim weight is now built of
   unit devices with m.

tx_driver trim range too narrow for the logic bench's scaled sets
   The res_high_po legs spread less over corners, so their trim range was
   centred on the corners alone (codes 3 to 26). The tt parameter set remade
   from that design failed the logic bench's fast set, whose replica
   resistance is 0.8 of tt: the replica's code 0 at tt was 299.0 ohm, which
   scales to 239.2 ohm, below the 240 ohm reference, so ZQ ended at code 0
   with its error flag and bring-up stopped (``logic`` bench, 9 failed
   checks). Leg bases 2.5 % longer put code 0 at 304.1 ohm and code 31 at
   196.0 ohm, so both scaled sets fall inside the range, and the zq bench
   gives codes 4 to 27 over the three corners at -40 and 105 C.

tx_mux8 duty error over temperature
   At ss the last stage's PMOS stack is 13 ps slower at -40 C than at 105 C,
   so the duty error moves about 22 ps over temperature, and it reached
   20.75 ps at ss_cold (``tx_mux8_tb``, ``make crossed``). Two series PMOS at
   the output gave 28 ps at tt and broke the complement pattern at ss, 11 um
   PMOS stacks left 26 ps of swing with 158 ps of ck800 to q, and a wider
   early-data inverter changed nothing. The output NMOS went from 2 to
   2.17 um instead, which centres the error between the two ends (14.8 ps at
   ss and -40 C, 14.99 ps at ss_hot).

pad_esd over 250 fF at ss
   The diodes' junction area was most of their capacitance and all of its
   spread over corners, so the pad reached 261 fF at ss_hot (``pad_esd_tb``)
   and 256 fF at ss_cold (``make crossed``). Each diode is now eight fingers of 5 by 0.5 um,
   which keeps the 88 um of edge that carries an HBM discharge and halves the
   junction to 20 um2. With the pad metal trimmed to 199 fF the pad is 238 to
   250 fF at every corner and crossed corner.

Receive, third cut
------------------

rx_slicer_low attempts at ss and -40 C
   Fold diodes and mirrors lengthened to 0.8 um cut the offset sigma from
   8.3 to 6.0 mV at tt, but left no headroom at 0.74 V at ss and -40 C
   (1148 ps and 5 wrong decisions, scratch copy of ``rx_slicer_tb``). The
   low cell's kickback of 3.40 mV at ff and 105 C comes from its dummies,
   which over-cancel because the PMOS pair already cancels part of the NMOS
   pair's kick, and its 1/0.15 fold equaliser does not clear the fold nodes
   within the low phase at ss and -40 C. Halved dummies and a wider
   equaliser are candidates that have not been judged in the testbenches
   yet, so the cell is unchanged (attempt records in ``doc/attempts``).

rx_slicer_bank high slicers 10 to 16 mV high
   A lone slicer cell is symmetric (offset under 1 mV from 0.95 to 1.79 V in
   a scratch deck). In the bank at the high threshold, the middle and low
   slicers on dq decide high by a wide margin and their kick pulls dq down
   while the high slicer decides, but the high slicer's inn sees only its own
   kick. With the slicers' clocks off at 1.79 V the high slicer alone read
   -4.5 mV, the ckr neighbours added about 7 mV and the ckf neighbours about
   6 mV. About 260 ohm of res_generic_po in series with each high slicer's
   Vref inside the bank puts a matching drop on its inn. In a scratch bank
   deck at tt with nominal devices the high offsets at 1.79 V fell from +15.5
   and +16.0 mV to +4.5 and +4.0 mV against the pad level, and
   ``rx_slicer_bank_tb``'s high shift against the neighbours fell from 2.26 to
   3.31 mV to 0.05 mV or less at the three corners.

Neutralising dummies in the slicer bank
   Shorted NMOS dummies from each gate to the opposite integrating node were
   tried before the Vref resistors. At 6/0.15 um they held the shift to
   1.74 mV or less at tt and ss_hot (0.03 mV at ff_cold), but tt clock to q
   rose from 253 to 312 ps and kickback from 2.07 to 3.79 mV, because the
   dummies couple both integrating nodes' common-mode fall into every gate.
   Smaller dummies cost less (284 ps and 3.28 mV at 3/0.3 um, 269 ps and
   2.17 mV at 1.5/0.3 um), and all were dropped. Changing the resistor from clk
   to the kickback dummies moved the kick at the clock crossing but not the
   bank's offset against the pad level.

rx_strobe clock load three times the testbench's
   ``rx_strobe_tb`` loaded each clock with 85 fF, but the slicers and the
   rx_demux flops present about 230 fF a phase (222 to 226 fF an edge at tt
   and 228 to 233 fF at ss_hot in a scratch deck with the real cells).
   Widening only the gate and output stages made code 0 at ss_hot worse
   (445 ps), and a wider converter pair slowed the preamp by 26 ps. The
   converter tail went from 180 to 480 uA with the pair unchanged, and the
   mirror, clock gate and output stage were resized for the load. The
   testbench now loads each clock with a copy of the clock gates it drives,
   and code 0 at ss_hot is 410.3 ps.

rx_strobe enable latch too weak for the clock gate
   With a 24 um static stack in the clock gate, ckf kept running after
   ``ren`` fell at code 63 (``rx_strobe_tb``). The stack is 18 um and the
   enable inverters are doubled.

rx_strobe VDD sensitivity at ff_high_rc
   The sensitivity follows the edge of the converter output. It was
   0.285 ps/mV at ff_high_rc (``make crossed``), 0.269 with a 12 um clock-gate
   input, 0.255 with 10 um, and 0.242 with 10 um and the 480 uA converter
   tail, against 0.25.

Model
-----

Model bench past its time-out beside the lanes
   With the strobe sweep on the real ODT, the model bench took more than
   10 minutes at each corner when it ran beside three lanes, and signoff
   stopped it, so training_time had no value. The sweep took 332 to 389 s
   there against 214 to 241 s on a lightly loaded machine. The bench's
   time-out is now 20 minutes and the lane's 40. The plan's CPU budget
   stays listed.

Wrong strobe edge in the model
   The channel delay of 2.11 ns is longer than a strobe cycle, so taking the
   first crossing after each source edge picked the previous edge. Crossings
   are now paired with edges by order, with hysteresis.

Strobe sweep too slow with the ODT drivers
   The 64-code strobe sweep took 298 s a corner with the two ODT drivers on
   the strobe pads. The sweep terminates the pads with 60 ohm resistors, and
   one code with the real ODT checks it (3.0 to 4.1 ps apart).

Read step short of its level
   The read step ended at 0.991 after 15 ns, and the held tail broke the sum
   of the levels. It is scaled to end at 1, as the write edges are.

Model bench crashed under the ODT fault
   The leg sweep's range check stopped the bench before training under the
   planted ODT fault at ss_hot, and a crash is no catch. The sweep now keeps
   what the circuit gives, and training reports the failure.

Slicer offset and the deck's clock load
   Moving the offset ramp's bank into a deck of its own halved the load on
   the 50 ohm clock, and the high slicers' offset moved past the +-12 mV
   ramp, so at ff_cold the model bench stopped at "slicer 0: no clean flip".
   The offset deck keeps both banks. The offset's dependence on the deck's
   clock loading is listed.

A lone slicer cell is not the bank
   A lone rx_slicer at 0.9 x VDDQ has a threshold offset of -0.5 mV, and the
   same cell in the bank +15 mV at tt (model bench decks, before the bank's
   Vref resistors). The memory deck's lone cells therefore give only the
   shifts between histories, and the offset still comes from the bank.

Missed decisions closed the read eye
   Closing an eye whenever its slicer missed a decision in one clock-to-q
   deck closed the tt read eye to 0 mV, because a slicer whose offset puts
   its Vref outside the +-10 mV decisions misses them at any speed. Each
   slicer's clock to q is now its worst over the decks in which it resolved
   every decision.

Strobe sweep in one transient
   With the real ODT on the strobe pads and the code changing in one
   transient, windows of three cycles read 3 ps short, against 0.3 ps with
   four, and the last window had no trailing edge to measure. The sweep uses
   four-cycle windows, looks for the pad's rise near its expected arrival,
   and adds one strobe cycle after the last window. Holding code 32 at the
   end reads within 1.04 ps of its place in the sweep at every corner (model
   bench).

Ramp write eye below 60 mV at the hot end
   On the -40 to 105 C ramp at tt (model bench, commit 78221f1, model
   estimate) the worst write eye at 1e-12 was
   57.6 mV, after three retrainings at 101.3, 102.3 and 104.4 C that left
   the middle write Vref on code 35. At 104 C codes 33 and 34 give 78.4
   and 73.6 mV. The write-Vref step finds the eye by write and read-back
   through the model's noise, and it leaves the middle threshold about one
   code above the centre of the eye at 1e-12 over the whole ramp, where
   each further code costs 16 mV. With make ramp (commits 8fae8dc and
   ab7f9ad, model) the worst write eye is 57.4 mV at tt, 35.2 mV at ss_hot
   and 69.0 mV at ff_cold. At ss_hot the middle code alternates between 34
   and 35 from one retraining to the next, and the write eye with it
   between about 50 and 65 mV. Not mended; the write step's centring or
   the transmit strobe trim of the design review must give the margin.

Logic
-----

Training pattern left selected
   After a training without the write-Vref step ``read_pattern`` stayed
   high, so a traffic read returned the DRAM's training pattern. rx_train
   clears it when training ends or aborts.

Short reads deadlocked
   A 2-word read never reached the FIFO's half-full mark, and words drained
   after ``ren`` fell were dropped. ``ren`` now covers the burst for eight
   more cycles and the reader collects words as the FIFO drains.

False underflow at the end of long reads
   The FIFO empties while the last word is still in the pipeline. Underflow
   is judged only while words are still due.

Re-centring could not tell candidates apart
   Fixed Vref tests at 4, 8 and 12 codes saw equal margins, and the
   fast-scaled set stayed at 79 mV against 126 mV. The tests now sit two
   codes inside, at and outside each slicer's own window edge, the climb
   continues while the new candidate wins, and the Vref codes move by the
   winning candidate's measured margins.

Window edges off by up to 0.85 code
   Extrapolating from two counts was biased by saturation and by the unequal
   level populations of MTA code. The fraction is now taken against the
   neighbouring level's own count.

Write-Vref training left at the nominal codes
   The write eyes that an 8-word read-back sees are wider than the 16-code
   range of the DRAM bench, so the passing runs were cut by an end of the
   range or covered every code, and taking the middle of the visible run left
   the low write threshold at 0.900 V while its eye is centred at 0.952 V
   (16.2 mV at 1e-12 in the model at tt). A cut outer window is now moved
   halfway to its open end, an outer window open at every code mirrors the
   other about the middle one, and a cut middle window keeps its visible
   centre. A quarter-way move of the middle window trained worse and was
   dropped.

Compare register reset to 1
   A doubled non-blocking assignment reset the compare register to 1. It was
   found by reading the code.

Re-centring stopped short of the tallest point
   The strobe step takes the centre of the passing window, which is the
   centre of the eye's width. On this channel the eye opens slowly and closes
   steeply, so its tallest point lies 8 to 11 codes later (tt set: centre 32,
   tallest at 42 to 43). The old step tried the centre and 4 codes either
   side, climbed in steps of 4 only while a candidate won, and scored each by
   Vref tests two codes apart counted to the first fail. Codes 32 and 36 tied
   and the climb stopped at 32, where the noise-free eye is 156 mV against
   192 mV at 42 (logic bench, ``bringup_tt``). Re-centring now steps dly
   across the whole strobe window with each ckr Vref held two codes above and
   each ckf Vref two codes below its trained window, weights each
   candidate's mismatches with its neighbours', and then finds the Vref edges
   again at the kept dly. ``bringup_tt`` keeps 40 (186 mV) and the logic bench
   has no failure.

dly left on the last candidate
   When the scan kept the strobe step's centre, dly stayed on the last
   candidate scanned. It was found by reading the code, and dly now returns
   to the kept code.

Loop variables under the asynchronous reset
   yosys-slang warned about loop variables declared in the asynchronously
   reset block of rx_train. The rescan's edge estimates moved to a
   combinational block, and synthesis gives no warning.

Vref hold capacitance split off its ratio
   The first split of the DAC's hold MIM between VDDQ and VSS took its share
   from a hand count of the parasitics at vref (about 46 fF to VSS and 6 fF
   to VDDQ). The switch, the ladder's poly-to-substrate capacitance and the
   wire add more, and the high variant's ratio above 10 MHz stayed at 0.885
   against 0.9. The share is now fitted on ``rx_vref_dac_ac`` at tt (99 fF and
   22 fF), and the worst threshold shift for 30 mV of ripple is 2.14 mV up to
   1 GHz.

AC measure lost its 1 MHz point
   A mask of ``f ge 1e6`` dropped the 1 MHz point through rounding of the
   frequency vector. Its test caught it, and the mask is now ``f gt
   0.999e6``.

Write thresholds that crossed
   The DRAM bench stores how many thresholds a sample clears, so with a code
   for each threshold two crossed thresholds can store the right symbol from
   two wrong decisions, and one threshold's error is blamed on its neighbour.
   The first search with a code for each threshold mistrained two logic bench
   cases by up to 21 codes. All three thresholds now hunt on the same code,
   search their upper edges together and then their lower edges, and each
   search stops 42 codes short of its neighbour's passing code.

Write burst too short for the middle eye
   The 8-word burst taken from the start of the read pattern misses the worst
   history for the middle eye's upper edge, which put the middle code one
   high. Write bursts now carry the segment that starts at PRBS7 state 99,
   whose write eyes match the whole pattern's within half a code on the tt
   and development parameter sets. A fractional write edge, as in the Vref
   step, put the middle code two codes off on the bottom-squeeze case and was
   dropped.

Lane operating point at ff_cold
   At ff_cold the lane's decks reached their operating point only by true gmin
   stepping, which left the high Vrefs at 0.94 V against 1.677 V and the
   strobe receiver's bias off its usual point. The Vrefs rose with a 12 ns
   time constant, the ckf high slicer read the first prefix symbol of read
   piece b wrong, and the strobe receiver held its other bias through the
   whole piece (72 ps of sampling instant, 0.45 pJ/bit). The lane decks now
   take ``gminsteps=0``, so source stepping finds the operating point.

Strobe sweep split without a lead
   rx_strobe's delay drifts for about 150 ns after the strobe starts (5.7 ps
   in the first window at tt), so a second sweep transient that started
   straight at code 33 read codes 33 to 63 up to 5.2 ps long and moved one
   Vref code. The second half now holds code 63 for 19 windows and steps
   down. The first half's early codes still carry the drift, so code 0 reads
   long.

Slicer offset read against kicked dq
   The model read each slicer's offset from dq at its clock crossing, where
   the bank's own kick has already moved dq by 5 to 8 mV, while the toggle
   deck placed its steps about the quiet level. At ss_hot the ckf middle
   slicer then had almost no overdrive on one side and missed 7 of its
   toggles. The toggle deck is now placed with offsets read against a quiet
   copy of the pad network, and each bank carries the slice's clock load.

Figures printed without a number
   A deck whose measure fails prints ``name =`` with nothing after it, and the
   crossed-corner and block-record scripts skipped such lines and counted the
   run as passed. Such a line now fails the run.

Low slicer's dummies over-cancelled its kick
   rx_slicer_low's 4 um dummy channels cancelled more than the pair's own
   channel charge and left 3.40 mV on the Vref at 0.74 V (ff, 105 C). Halved
   to 2/0.5, the worst kick is 2.60 mV over every pass of ``rx_slicer_tb``.

Slicer testbench ran out of memory
   ``rx_slicer_tb`` saved every node and grew to 11.2 GB in its ss -40 C pass
   before the host killed it. It now saves only the nets its measures read,
   and a pass at the corner's own temperature is not simulated twice. Its
   three passes still take 30 to 40 minutes, so its time-out is one hour.

Logic bench near its time-out
   With 31-cycle re-centring windows the logic bench took 179 s in one
   Icarus run on the clean-clone CI here, against its 4-minute time-out. The
   CI run of that commit on the landing machine took 64 minutes in all
   against 48 here, and its logic_bench row failed, so the fault logic_zq_top_end
   could not be judged either. The part of that run's output that could be
   read shows the faults verdict but not the logic row's own line, so the
   time-out is the likely cause, not a read one. The bench now runs its 19
   cases in four Icarus runs at once, each in its own folder and from the
   same seed: 51 s, with the same codes in every case and the same 360 checks.

Strobe bias start leg held on at cold
   rx_strobe's start-up sense transistor (1/0.15 um) could not hold the start
   node low against its pull-up at ss and -40 C with mismatch, so the start
   leg stayed on in 6 of 30 samples, adding up to 9.6 % of the branch current
   and raising bias_source up to 13.5 %. At 4/1 um it follows the diode's
   threshold and sinks twice the branch current, and no sample of 150 keeps
   the leg on.

False operating point from true gmin stepping
   The bias_source of 0.068 V that the lane met at ff_cold was a point that
   ngspice's true gmin stepping reported as converged after dynamic gmin
   stepping failed. It breaks the current balance by tens of uA at the
   strobe bias and the Vref DACs, and a transient from it ran 12 to 58 %
   high through a whole read piece. The bias has one DC solution. Decks
   start by source stepping (``gminsteps=0``).

Vref DAC output gate weak near 1 V at cold
   At ss, 1.71 V and -40 C the DAC's output gate is nearly off between 0.9
   and 1.05 V (10 kohm at 0.855 V, 76 kohm at 0.95 V), so the low DAC
   settles to 1/8 LSB in 96.2 ns against the 80 ns that the logic blanks. A
   low-threshold NMOS with a PMOS in its own n-well tied to the ladder side
   brought the worst code to 59.0 ns, but the vref bench on that circuit
   gave 15.9 mV of residual at one of its 20 samples, so it was not taken.
   Training sits 5 to 9 mV above the model's eye centre at two slicers on
   average over the draws, which leaves the residual little room.

Re-centring's rescan lost edges that moved far
   The rescan after re-centring tried four codes about each old Vref edge,
   so an edge that moved further was placed at the end of that reach. A
   deep dip in the eye left one Vref at 42 against the model's 38. The
   rescan now searches up to two more series of four codes outward or
   inward, and ends as soon as no edge is open.

Logic bench merge counted a missing reference
   The first sharded logic bench counted a bringup_tt failure when a run
   was asked for cases that did not include bringup_tt. The first shard's
   reference run now stands in, and the other shards' reference runs are
   compared with it.

Source stepping on the model's DC sweeps
   Giving every model deck ``gminsteps=0`` made source stepping fail on 3
   of 4 points of the write-level sweep at ff_cold. ngspice fell back to a
   transient operating point with the levels about 0.5 V off, which still
   passed the ordering check, and training ended with no window. Only the
   transients now start by source stepping, and a DC sweep after a
   transient in one deck is refused.

Slicer kickback at high resistance
   rx_slicer's dummy channels take their clock through a 2 kohm res_high_po
   so their charge meets the pair's. The resistor rises 32 % from the low to
   the high resistor corner while the pair's timing does not, so at
   ff_high_rc and -40 C the cancelling edge is late and the kick at 1.89 V
   common mode is 3.67 mV against 3 mV. Not mended (listed).

Vref windows too short for the training pattern
   Training leaves slicers 0 and 5 about 5 and 8 mV above the model's eye
   centre on average over the vref bench's samples. With noise, jitter and
   settling removed from the model it still ends them a code and more high,
   because the rescan's upper edges come out 1.6 to 2.3 codes high. A
   24-cycle Vref window counts about 224 symbols of the 508-symbol training
   pattern and misses the rare histories that set the upper cloud's lowest
   samples. Windows of 31 cycles put every code within 0.7 of a code on the
   model at 32.1 to 33.1 us of training. Not yet taken, since the logic,
   vref and lane benches have not run on it.

Strobe edge timing at ff_cold after the start-up change
   With rx_strobe's start-up sense transistor at 4/1 um the lane's inner
   read eye at ff_cold is 172.2 mV against 187.8 mV with the 1/0.15 um one,
   on the same codes and mean sampling instant, while tt and ss_hot moved by
   0.5 mV. The slicer-input traces about each strobe edge differ by 10 to
   60 mV from edge to edge, so the edge timing moved. The cause was not
   found, and the larger sense is kept for its start-up margin.

Slicer testbench past its time-out
   rx_slicer_tb at tt ran past its 60-minute time-out in its third pass at a
   load average of 9 to 11 on 8 cores, and took 48 minutes at 5 to 8. Its
   time-out is now 75 minutes, and rx_slicer_bank_tb, which took 29 minutes
   at ss_cold against the default 30, has 45.

Slicer bank layout deciding one way at 10 mV
   In the first drawn bank the nets of each latch pair ran on neighbouring
   bus tracks, so out_n and integrate_n had different neighbours and longer
   metal2 than their partners. The high and middle slicers then decided the
   same way at +-10 mV on the extracted netlist. Each pair now has a supply
   track on either side, the same span and the same metal2 length.

Clock kick on inn_gate in the drawn bank
   With dq and inn_gate on the bus above the row, the clock's metal2 ran
   beside inn_gate's and kicked it 54 mV at the strobe edge against 40 mV on
   dq, and every slicer decided one way at 10 mV. The inputs now use a
   second bus below the row.

Magic's second GDS write of a cell
   Writing a slicer's GDS and then the bank's in the same Magic session left
   the res_high_po cell without its implant layer (86/20) in the bank, so
   the delay resistors were extracted as res_generic_po. Each Magic run now
   writes only the bank's GDS.

Magic exits with zero after a script error
   A Tcl error in the layout script left Magic's exit status at zero, so
   make layout passed with no new GDS. The script's body is wrapped in a
   catch that exits with 1.

Bank testbench at the nominal Vrefs after the slicer repair
   With rx_slicer_low's low-Vt 12 um pair and 6 um dummies, the high
   slicers' thresholds in the bank sit 31 to 33 mV above the nominal Vref
   and the middle ones 9 mV above it at tt (schematic, commit a187c10, with
   rx_slicer's 1.6 kohm cancel delay), so a +-10 mV toggle
   about the nominal Vref decided one way. The bank testbench now moves
   each Vref to its slicer's own threshold by bisection, as training does,
   before it measures clock to q.

Low slicer at ss and -40 C
   rx_slicer_low took 466 ps from clock to q at 0.74 V with 70 ps of
   clock-to-q memory at ss, 1.71 V, -40 C, and its threshold moved 23.7 mV
   after 16 low decisions, so slicers 2 and 5 missed decisions in the lane
   there. Its standard-Vt NMOS pair is off at 0.74 V at that corner, and
   the latch regenerated through the fold mirrors alone. The fold nodes sit
   near 0.8 V there, where the standard-Vt fold equaliser barely turns on,
   so the node that the last large input drove high kept 15 to 19 mV of
   difference into the next decision. The pair is now nfet_01v8_lvt 12/0.3
   on an 18 um tail and the equaliser nfet_01v8_lvt, which gives 345 ps,
   under 20 ps of memory and under 2 mV of threshold memory in a lone cell
   there. The larger pair needed low-Vt dummies of 6/0.5 on a 1.6 kohm
   delay for its kickback.

Shorter cancel delay moves the slicer threshold
   Halving the length of rx_slicer's cancel delay resistor brought the kick
   at ff_high_rc and 1.89 V from 3.65 to 2.25 mV in a lone cell, but
   rx_slicer's ramp offset at ss_hot rose from 6.26 to 9.21 mV, probably
   because the cancelling charge came back while the pair integrated. The
   resistor was put back before the slicer bank could judge it alone, and
   the kick stays listed.

Low slicer kick on the shared pad
   rx_slicer_low's low-Vt pair of twice the area kicks dq on the same ckr
   edge as the high and middle slicers. In the slicer bank at tt the high
   threshold moved 4.10 mV between the neighbour cases, against 0.03 mV
   before, and the middle one sat 10.2 mV up. Not mended (listed).

Vref windows too short, mended
   Step 2 now sweeps with 16-cycle pass/fail windows, and every window that
   places a Vref edge, in step 2 and in re-centring's rescan, counts one
   whole period of the pattern (31 words and 12 symbols). On the noise-free
   tt set slicers 0, 3 and 5 end at 38 against centres of 38.00, 37.66 and
   37.68, where they ended at 39 before. Re-centring takes 1.7 to 3.2 us
   longer.

Vref bench ideals on the other strobe phase
   The pattern's 508-symbol period is even, so each strobe phase sees its
   own half of the pattern. The lane model on which the vref bench trains
   starts a burst's pattern one strobe edge in, and the bench took its ckr
   ideals on the other half, 2 to 3 mV off at dly 40 to 45 and up to 8 mV
   at 48 on the noise-free tt set. The ideals now come from the symbols each
   phase samples in the lane model, and a test compares the two.

Vref ties rounded to the even code
   Sending a Vref centre that lies exactly between two codes to the even
   one lowered the lean of the 20 model draws but kept slicer 5 of the
   logic bench's case fractional at code 32 against 33. Ties round up as
   before.

Logic bench parameters outside the project
   run.py printed the parameter file's path relative to the project and
   stopped with a traceback for any other file. It now prints other paths
   as given, and checks the file first, so a missing, non-JSON or
   misshapen one ends the bench with one line and exit code 2.

Retraining right after a traffic read
   The first periodic retraining on the logic bench could start as soon as
   a traffic read had taken its last word, while the read's postamble was
   still leaving the FIFO. That retraining sent no write bursts and left
   dly and the write Vrefs where they were, and every traffic read after it
   failed (554 errors in 48 words), as if it had stopped early with the
   Vrefs at a sweep code. The flags were not read back. The bus now counts
   as idle only once the FIFO has drained, and the case passes.

Strobe sweep with the slice's own clock load
   With rx_slicer_bank and rx_demux on ckr and ckf in place of 85 fF, a
   30 ns stretch of the model's strobe sweep took 233 s against 59 s, and
   the model bench ran past its 20 minutes at tt with its first half still
   running. The bank and rx_demux add almost the same delay at every code
   (10.1, 10.3 and 10.6 ps at codes 0, 32 and 63 at tt), so the sweep keeps
   the lumped load and a short deck measures the difference at those three
   codes with a second rx_strobe on the same pads. The difference is added
   to every code by linear interpolation.

Device bypass in the lane's transients
   The lane's solver options included ``bypass=1``. On the model's strobe
   sweep deck at tt it put ckr 19 ps early after 100 ns of strobe, and
   31 ps early after 35 ns together with ``vntol=1e-4``, while the pad
   crossings stayed within 0.3 ps. Without bypass ckr stays within 0.4 ps
   of the model's settings for 30 % more run time. In the tt lane the mean
   read sampling instant moved from 2547 ps with bypass to 2589.6 ps
   without it (first read piece), against the model's 2580.6 ps, so the
   lane's sampling instants and the eyes measured at them carried the
   error. Bypass is now off.

High slicers at ss and -40 C after the low slicer's mend
   ``make lane-ss-cold`` at commit b07fd66, with rx_slicer_low's low-Vt
   pair and rx_slicer's shorter cancel delay merged, stopped in its model
   step. Slicers 0 and 3 never decided high on the offset ramp through
   0.9 x VDDQ and missed all 7 of their decisions at 10 mV about 1.70 V,
   while the middle and low slicers resolved in 325 to 347 ps. The model raised
   on the first slicer without a flip. It now prints slicerK_offset_found
   = 0, keeps a nominal threshold for that slicer and closes its eye. The
   high slicers themselves are not mended.

Model slicer ramps narrower than the bank's offsets
   Since rx_slicer_low's low-Vt pair, the high slicers sit 22 to 30 mV
   above their nominal Vref in the bank (offsets of 22.9 and 22.1 mV at tt
   and 29.7 and 28.9 mV at ss, 1.71 V, -40 C, the kick at the clock
   included, from the new measure below on the schematic). The model's offset ramp spanned only
   +-12 mV about each nominal threshold and its clock-to-q toggles sat about
   the nominal Vref, so in the whole CI run of commit e90618e it found no
   flip for slicers 0 and 3 (and 1 and 4 at ff_cold), closed their eyes and
   printed a read eye at 1e-12 of 0.0 mV at every corner. A coarse ramp now
   runs half the level spacing either side of each nominal threshold (18 mV
   a decision at 1.8 V), and a fine ramp of 32 mV (1.6 mV a decision) is
   then placed about the flips that it found. The toggles sit only about
   each slicer's own threshold. The three decks took 135 s in the model
   bench at tt (commit 84582d0) and 160 s in ``make lane-ss-cold`` (commit
   9a0f2ab), both at a load average of 8 to 10. The memory deck's lone
   cells sit within 1 mV of nominal at both, so its bisection stays there.

Logic flow
----------

Training arithmetic too deep for the core clock
   In the stock OpenROAD flow on sky130hd the controller fails setup by
   51.1 ns at the slow Liberty (ss, 100 C, 1.60 V) and by 9.0 ns at the
   fast one after global routing. The worst path runs from rx_train's
   per-offset run lengths through the search for the widest framing
   window, its centre and the
   re-centring setup into ``dly``, all in the one cycle of the FINISH
   state, 155 cells deep. About 1,560 endpoints fail at the slow corner,
   in training, the level counts, the PRBS checker, zq_loop, the MTA coder
   and the FIFO. Not mended, since the training results must be registered
   over several cycles in the RTL (listed).

Setup repair that does not end
   The flow's setup repair after the tree worked on the training paths for
   600 iterations and about 4 minutes, for 5 ns on a 49 ns miss, and would
   have gone on after global routing too. It is now cut to 100 iterations
   there, and hold repair still runs to the end.

Flow bench past its time-out
   ``make flow`` stopped at the bench's 75 minutes in detailed routing.
   Pin access took 21 minutes on two threads in global routing and the
   detailed router starts with it again, after 53 minutes of synthesis,
   placement, tree and global routing. Not mended (listed).

Strobe-step result in one cycle
   The widest framing window, its centre and the re-centring setup were
   computed in the one cycle of rx_train's FINISH state, a path of about
   155 cells. Mended by a PICK state that scans the 16 offsets one a cycle
   and registers the window's edges and centre in two more cycles. The
   strobe step takes 0.11 us longer.

Re-centring judgement in one cycle
   After the path above was split, the worst path at the slow Liberty ran
   from the slicer counts through the candidate's score (a sum of six
   counts and three neighbours), the comparison with the best score, the
   dly of the kept candidate (a multiply) and its comparison with the
   trained dly into ``vref``, ``dly`` and the state, 58 cells, missing by
   21.7 ns on the global-route database of ``make flow`` (commit a3ddd60).
   Mended by summing, judging and picking in separate cycles, the last
   candidates in PICK (commit 8a89cfc). After placement the worst slow
   setup slack moves from -25.99 to -7.19 ns.

Pin access twice in the flow
   The stock flow runs the detailed router's pin access before global
   routing and again in detailed routing, after global-route repair has
   moved cells, about 20 minutes each on two threads for this design.
   Global routing now works from the pin shapes (``flow/global_route.tcl``),
   so pin access runs once.

Drawn slicer bank
-----------------

Wider latch deciding one way at ss_hot
   With latch_n at 3 um (and at 4.5 um), set_p at 6 um and the output
   drivers widened for the drawn wiring, the extracted bank took 373 ps
   from clock to q at tt, but at ss_hot every slicer decided one way at
   +-10 mV about its own threshold (10 and 12 wrong of 72). The cause was
   not found. The latch and set inverters keep the schematic's sizes, and
   only set_b_n, q_up and q_down were widened.

Layout tables outside the script's catch
   The device and track tables were set before the catch that turns a Tcl
   error into exit status 1, so a malformed table left make layout passing
   with the previous GDS in build/. The tables now sit inside the catch.

Read errors on the extracted bank at ss_hot
   With the bank's layout key in the lane's configuration and its wire-load
   estimates out, the ss_hot lane made 11 read bit errors (4 of 256 read
   symbols) with the read eye at 191.6 mV, and the model reported that the
   high slicers missed decisions at both Vref placements. The bank testbench
   made no wrong decision there at +-10 mV, with 534 ps from clock to q.
   Every counted error is an isolated symbol between two symbols two
   levels away, an L1 between L3s on the middle ckf slicer and an L3
   between an L1 and an L0 on the low ckr slicer. 312 ps after the strobe
   dq has already swung back past the threshold, while the extracted slicer
   is still resolving, so the pair's input reverses under the latch. The
   bank testbench holds dq through each decision and misses this. Not
   mended: the bank is not joined and the schematic keeps its wire-load
   estimates until its clock to q is shortened (listed).

Model ramp
----------

ZQ codes that jumped along the ss ramp
   On the ss ramp (make ramp RAMP_CORNER=ss_hot, commit 8fae8dc, block runs
   at -40 and 105 C, model) the codes applied at the retrainings were 24/25
   up to 22.5 C, 15/8 from 23.5 to 36.8 C and 24/23 from 37.8 C on, with no
   ZQ error. The logic bench's comparator treated every sample taken less
   than zq_settle_s after a code change as a decision on the previous codes.
   zq_settle_s is the time the replica's step from code 0 to 31 takes to
   come within 0.5 mV of its end, 326 ns in the ss set at -40 C and still
   above the loop's 170 ns up to about 37 C on the interpolated sets, so 8 or
   9 of the 10 comparisons of each search decided on stale codes, and the
   result depended on the codes the search started from. zq_loop is not at
   fault. On the transistors, with the same 16 cycles of settling, the zq
   bench found 22/19 at ss_hot, -40 C (datasheet, Driver and ODT after ZQ
   calibration, schematic), which is what the model's settled decisions
   give. The comparator now follows the node as a first-order step, whose
   time constant puts that full step into the 0.5 mV band at zq_settle_s,
   and decides on its level. The harness ramp from 20 to 40 C on that run's
   two ss sets (commit 855a17f, model, 156 searches) applies 24/23 at all 19
   retrainings, and 23/22 from the start-up at 20 C. The old comparator
   gave 28/29 from 23.1 to 36.4 C on the same ramp (commit bd35a91).
   Settling still turns 19 comparisons of the new ramp. In its first 2.1 C
   all of them (16) are on pull-up code 24, which sits 0.06 to 0.31 mV
   above the threshold there, so the searches at 21.0 and 22.0 C end on
   24/23 where settled decisions give 23/22. The model bench's own search
   before its block runs took bare decisions with the old rule too, and
   gave 24/25 at ss, -40 C. It now hands zq_loop the same levels and finds
   22/19 there, and the same codes as before at the three locked corners
   (15/15, 26/27 and 5/4 on the model parameters of the whole CI run of
   commit bd35a91), where zq_settle_s is 20 to 32 ns.

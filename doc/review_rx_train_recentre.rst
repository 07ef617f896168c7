rx_train re-centring design review
==================================

Step 4 of ``rx_train`` moves the strobe to the dly with the most vertical
margin. It runs in the read burst of steps 2 and 3. The three ckr slicers'
Vrefs are held 2 codes (``STRESS``) above the first failing code above their
trained windows, and the three ckf slicers' Vrefs 2 codes below the first
failing code below them. dly then steps across the whole strobe window that
step 1 found, at every even code for a window of up to 16 even codes, at
every third code up to 23, and at every fourth beyond, so there are at most
16 candidates. The first window (24 cycles) lets the DACs settle and is not
scored. Each candidate then counts for 28 of 31 cycles (after T2), and its
score is the sum of the six slicers' mismatches.

A candidate is judged on twice its own score plus each neighbour's. The
middle of the longest run of equal best judged scores is kept. When the kept
dly differs from the trained one, each slicer's Vref edges are found again
there, in series of windows that each count one whole period of the
pattern after the DAC's settling, the same series with which step 2 places
its edges. The first series tries four codes from just inside each old edge
outward, and each edge is placed at the first failing code less twice the
failing fraction.
An edge that the series did not reach is searched by up to two more series
of four codes (T9). The new Vref is the midpoint of the two edges.

The RTL was read, and the cases below were run on the logic bench (RTL in
Icarus under cocotb, on the committed tt model parameter set) and through the
training harness (``benches/logic/harness.py``) with steps 1 to 4 only. All
figures are from the model in the logic bench, not from transistors. Eye
heights are the noise-free inner eye at the slicer input at a dly code,
computed from the same parameters (``expect.eye_height``). RTL changes came
out of T1, T2 and T9.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Ends of the scan. The first and last candidates were judged with
       their own score in place of the missing neighbour. The last
       candidate sits next to the end of the strobe window, where the eye
       closes at nominal Vref, and so it could win. At tt, noise seeds 6
       and 8 of eight kept dly 48, where the eye is 177 mV, against 190 mV
       at the trained dly 42 and 200 mV at 46. The eye falls to 119 mV at
       50, the strobe window's last code.
     - degrades read margin by up to 23 mV and the margin for strobe drift
     - Fixed. A missing neighbour now counts as closed (a full-scale score
       of 1530). The same eight seeds keep dly 42 or 45, 190 to 198 mV.
       The cost is T4's case from a given dly.
     - logic bench case ``recentre`` (tt, seed 6): 177 mV at dly 48 before
       the fix, against a limit of 0.93 of the tallest eye in the window;
       198 mV at 45 after
   * - T2
     - The counts follow the training pattern. Each candidate counts 144
       symbols from a different part of the 508-symbol pattern (PRBS7, MTA
       coded), so the part it sees sets some of its count. At tt the count
       at dly 27 was 31 to 38 in all eight seeds against 23 to 27 at dly 24
       and 30, while the eye grows steadily from 112 to 147 mV there. With
       the burst's framing offset at 3 or 9 the bump moves to dly 33.
     - degrades the choice among near-equal candidates
     - Fixed later. On the tt set remade from the final design, cases
       ``small_eye`` (101 against 120 mV) and ``recentre`` (173 against
       190 mV) failed with 12-cycle windows. Each candidate now counts over
       31 cycles (496 of the pattern's 508 symbols), which passes every case
       there and adds about 2 us at tt. On the set made one commit earlier
       case ``peak_offset``'s early set then misses one Vref check (code 40
       against the model's 37), which points at T9.
     - harness runs at tt, seeds 1 to 8 and framing offsets 0, 3 and 9
       (scratch); logic bench on both tt sets
   * - T3
     - Noise in the counts. With 72 decisions a slicer, the count at dly 45
       ranged from 5 to 16 over eight seeds at tt. The judged score weights
       three windows 1, 2, 1, which cuts the scatter of one window to about
       0.6 of it.
     - none
     - None needed. After T1 every seed keeps dly 42 or 45, and the Vref
       codes after the rescan are within -2 to +1 of the model's best codes
       at the kept dly.
     - harness runs at tt, seeds 1 to 8 (scratch); bring-up cases
   * - T4
     - Ties. Equal judged scores form runs, and the middle of the longest
       run is kept. Between runs of equal length the first, at the lower
       dly, wins, so an eye with two equal peaks keeps the earlier one. With
       steps 3 and 4 alone from dly 42 (Vref windows taken as 10 codes a
       side), the stressed Vrefs passed at every candidate from 34 to 48
       and dly 40 was kept, 184 mV against 200 mV at 46. From dly 30 the
       scan spans only 22 to 38, 8 codes either side of the given dly, and
       keeps 34 (163 mV), the middle of three equal judged scores. Before
       T1 it kept the last candidate, 38 (178 mV), because there the eye
       goes on growing past the end of a scan that step 1 did not bound.
     - degrades read margin only when steps 1 and 2 are skipped
     - None. Without step 1 the scan's span is set by the given dly, and a
       retraining that skips step 1 should give the trained dly.
     - harness runs of steps 3 and 4 from dly 30 and 42 (scratch)
   * - T5
     - The stressed Vref closes every candidate. With an ideal read edge
       (a flat eye of 354 mV from dly 2 to 60) the trained windows end in
       the neighbouring level's noise, so at 2 codes beyond them every
       candidate counts 87 to 114 mismatches. The pick (dly 24 in the window
       4 to 60) is then set by noise and by T2. The counters cannot
       saturate, since a window holds at most 72 decisions a slicer.
     - none
     - None needed. Every candidate of a flat eye has the same eye, and the
       pick stays well inside the window.
     - logic bench case ``recentre`` (flat): dly at least 8 codes inside
       the window
   * - T6
     - A double-peaked eye. A dip of 6 % of the swing 0.6 UI after the read
       edge gives peaks of 128 mV at dly 28 and 199 mV at 46 with 85 mV
       between them. The strobe window runs from 18 to 50, so its centre
       (34, 87 mV) lies in the dip.
     - none
     - None needed. The scan keeps dly 45, 195 mV.
     - logic bench case ``recentre`` (double_peak)
   * - T7
     - A window at an end of the trim range. With the read strobe 0.3 UI
       early the eye opens at dly 30 and grows to 189 mV at 62, and the
       strobe window 34 to 62 is cut by the top of the trim; dly 60 is
       kept (183 mV). With the strobe 0.25 UI late the window runs from 4
       to 34 before the eye's steep side, and dly 26 is kept (188 mV against
       200 mV at 30). After T1 a cut end is judged as if the eye closed past
       it, so the pick stays one candidate inside.
     - none
     - None needed.
     - logic bench case ``recentre`` (cut_top); harness run with the strobe
       0.25 UI late (scratch)
   * - T8
     - Time. The step takes 385 cycles at tt, 397 on the slow set and 445
       on the fast set, and 434 to 446 on the wide windows of T5 and T7,
       against the plan's 4.3 us for a scan of 4 codes either side. It is
       the first window (24 cycles), up to 16 candidates of 12 cycles, the
       rescan's 8 windows of 24 cycles when dly moves, and the burst's lead
       and drain.
     - exceeds the plan's share by up to 0.16 us; training stays at 26.2
       to 27.0 us against 32 us
     - Open. After T2 and T9 the step takes 6.33 us at tt, 6.57 us on the
       slow set and 7.26 us on the fast set. Series of three rescan codes
       were tried after T9 and took longer (28.90 against 28.66 us of
       training at tt), because more edges then need a second series.
     - logic bench bring-up cases (step shares)
   * - T9
     - The rescan saw an edge only from one code inside its old place to two
       codes beyond. An edge that moved further out was placed one code past
       the last code tried, and one that moved further in about one code
       in. Where both edges of an eye move out by unequal amounts, the
       clamped edges leave the Vref near its old centre. With a dip of 8 %
       of the swing 0.6 UI after the read edge, the low eye's edges move 3.7
       and 7.7 codes out between the strobe window's centre (dly 34) and the
       kept dly 45, and slicer 5 was kept at code 42 against the model's 38.
       At tt every noise seed left at least one edge out of the four codes' reach.
     - degrades read margin by up to 4 codes (about 32 mV) where the eye
       at the kept dly is much taller than at the trained one
     - Fixed. An edge that no code of a series failed at is searched
       outward by the next series. Where the code just inside the old edge
       failed in 7/16 or more of its neighbouring level's symbols, the next
       series walks inward and keeps the last failing code before the first
       passing one. Up to three series of four codes reach 9 codes in and
       10 out, and a series ends once no edge is open in its remaining
       windows. The deep dip now keeps codes within 1 of the model's, and
       training takes 28.66 us at tt, 28.90 us slow and 29.78 us fast.
     - logic bench case ``recentre`` (deep_dip), which failed before the
       fix, with every shape's Vrefs now judged within 2 codes of the
       model's best at the kept dly; case ``recentre`` (retrain), steps 3
       and 4 from Vrefs given 3 codes off, where every edge walks inward
       (code 41 against 38 before the fix, 945 cycles against 533 of
       re-centring after it); harness runs at tt, seeds 1 to 8 and framing
       offsets 0, 3 and 9 on both tt sets (scratch)
   * - T10
     - The strobe step's window is bounded by the ckf low slicer. The step
       holds each Vref at its start code, the code of its nominal threshold
       (0.9, 0.7 and 0.5 x VDDQ), but on this channel the high eye's centre
       lies about 30 mV below 0.9 x VDDQ and the low eye's centre above
       0.5 x VDDQ (the model's best codes at tt are 37 and 38, against start
       codes 40 and 32). Noise-free with 12 mV of margin, the window at tt
       spans dly 20 to 50 with the low slicers at 32, and 18 to 50 at 35.
       On the 120 mV eye of case ``small_eye`` it spans only 42 to 44
       against 32 to 48 at 35, and a 100 mV eye has none against 38 to 46.
     - degrades the strobe step on small eyes, the case its start codes
       are meant for
     - Open. Starting the low slicers nearer their eye was not tried on the
       RTL. Moving the high slicers to 41, the code nearest 0.9 x VDDQ, was
       tried and not kept, since it costs 8 mV of the high threshold's
       margin in the strobe step.
     - noise-free windows from ``expect.read_gaps`` on the committed tt
       set, that set scaled slow and fast, the ``small_eye`` shape and the
       same edge slowed to a 100 mV eye (scratch)

The scratch runs used ``harness.train`` on the committed tt parameter set,
with the DRAM bench's write-Vref ladders, the steps mask at 0b01111 (0b01100
for T4), noise seeds 1 to 8, and framing offsets 0, 3 and 9. The same seeds
were run on the RTL before and after T1. The eye shapes of T5 to T7 are the
functions ``flat_read``, ``dipped_read`` and a moved ``read_strobe_s`` in
``benches/logic/expect.py``. Not run: the slow and fast parameter sets with
the new shapes, any case where the ckr and ckf clocks differ in duty (the
ckr slicers probe the top of each eye and the ckf slicers the bottom, so a
duty error would mix the two), and any transistor run.

The T9 runs were made before and after its fix, on the committed tt set and
on the set made one commit earlier. On both, the Vref codes stayed within -1
to +2 of the model's best and the kept dly did not change. The earlier set's
``peak_offset`` miss (code 40 against 37), which first pointed at T9, did not
recur on the tree before the fix.

T8 stays open as a budget question for the plan.

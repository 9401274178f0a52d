.. ----------------------------------------------------------------------------
.. design_review.rst   Review findings of the read slice plan
.. ----------------------------------------------------------------------------

=====================================
kissing-gate read slice: design review
=====================================

1 Findings
==========

The plan was reviewed before any circuit was designed, by passes that had no
part in it and worked concrete cases at the worst corner. A second set of cases
came later from a reading of the plan and the specification, with nothing
simulated. Every finding below was fixed in the plan or the design, and no
limit was eased. The status column says what exists in this tree and which run
covers the finding today. A finding whose test is not built yet is listed in
signoff/pending under the key named.

The table lists the findings of the first review (DR1 to DR16).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR1
     - The second word of a gapped burst never reaches the logic, because no
       strobe edge follows beat 15 and the close held deser4 in reset.
     - serious
     - word_clock raises word_clk from the odd decisions of beats 7 and 15,
       and burst_start clears the beat pointers with a pulse, so each word is
       held through the gap.
     - Capture bench (benches/capture_tb.sp, two gapped bursts) and the lane's
       bits_compared row. Both run; the lane compares 128 bits at tt and slow.
   * - DR2
     - The strobe insertion delay cannot meet its 50 ps budget at the slow
       corner, so no code centres beat n.
     - serious
     - 40 ps target and 60 ps ceiling at slow with all sixteen sampler loads,
       SLVT strobe path, gate merged into the receiver output, one
       interpolator on the code-0 path.
     - The insertion bench prints strobe_insertion_even_ps and
       strobe_insertion_odd_ps at every corner, held by own rows to the
       60 ps ceiling: 76 ps at tt and 101 ps at slow, so both rows are open,
       and the slow lane loses 3 of 128 bits.
       The decision between a copied DQ front end and a faster strobe path is
       still open and waits for the lane's review.
   * - DR3
     - dqs_rx offset becomes even/odd skew that one code cannot remove.
     - serious
     - Each phase has its own tap select, interpolator and code.
     - strobe_delay has two legs with their own codes. The blocks bench
       runs dqs_rx over 32 mismatch seeds with the channel's strobe and
       prints the worst skew against an own row of 10 ps. The receiver
       misses it (18.4 ps at tt, 21.3 ps at slow, 16.6 ps at fast), because
       its mirror loads add about as much skew as its input pair
       (doc/notes/dqs_rx-mismatch.md), so the row is pending until the
       receiver is redesigned.
   * - DR4
     - Centring cannot tell beat n from beat n+1, and the margin figure added
       several eyes.
     - serious
     - Burst-aligned centring pattern, lowest passing run, margin of the one
       run that holds the trained code.
     - Needs the logic and the model (pending: logic, model).
   * - DR5
     - A gate that closes only by count stays open when fewer than sixteen
       edges arrive.
     - serious
     - Time-out 21 clk4g half-cycles after opening sets a sticky short_burst.
     - Gate block bench (benches/dqs_gate_tb.sp) runs a 14-edge burst and a
       missing strobe. The logic bench sweeps are pending (logic).
   * - DR6
     - The gate could close before the last delayed edge reached the
       samplers, and the outside-gate count was defined at the wrong place.
     - serious
     - The close counts the odd path's output. The lane counts sampler clock
       edges that are not one of the sixteen near a driven strobe edge.
     - lane_measure unit tests (clean run, early opening, close after 14
       edges, both orders) and the lane's outside-gate rows. Both run.
   * - DR7
     - A 125 ps gate grid cannot judge a 250 ps band.
     - serious
     - The model moves the gate-open time in 5 ps steps; the band row runs at
       -40, 25 and 110 C.
     - Needs the model (pending: model, gate-bench).
   * - DR8
     - Eye widths alone cannot catch a wrong strobe model.
     - serious
     - The receiver is characterised with the channel's own strobe, and a
       locked row compares sampling margins within 5 ps.
     - The lane prints sampling_left_ps and sampling_right_ps. The model side
       is pending (model).
   * - DR9
     - The noise term used the wrong slope.
     - minor
     - Noise and jitter combined at the sampler's 2 mV/ps slope.
     - Model (pending).
   * - DR10
     - The raw sampler offset needs more than the planned trim range.
     - minor
     - 3 mV LSB, +-90 mV range, widened later to +-130 mV (LR13).
     - benches/sampler_mismatch.sh trims 32 mismatch seeds at every corner
       by a binary search and measures the residual (worst 6.25 mV at tt,
       5.25 mV at slow, 6.25 mV at fast). sampler_offset.sp measures the
       trim range, -134 to +130 mV differential at slow.
   * - DR11
     - The word FIFO's write side sees no clock before the first burst.
     - minor
     - Asynchronous reset on the write side.
     - Icarus reset test (pending: logic).
   * - DR12
     - Full sweeps in training cost about 200,000 word clocks.
     - minor
     - Coarse-to-fine searches, 2D scan in the self-test only.
     - blocks.training_word_clocks (pending: model).
   * - DR13
     - Reads 2 ns apart overlap a close of up to 150 ps.
     - minor
     - Counted gating needs 3 word clocks between reads.
     - Logic bench (pending: logic). The lane runs reads 4 ns apart.
   * - DR14
     - The Vref stage can move the delay codes away from those valid at
       125 mV.
     - minor
     - The lane uses the codes trained at Vref code 50.
     - Pending (logic, model). Until then the lane's codes come from a
       recorded sweep of the lane at tt (tests/cases/lane_codes.txt).
   * - DR15
     - The CPU tally was about three times too small.
     - minor
     - Budget redone at about 115 CPU minutes.
     - CI wall time, printed by every run.
   * - DR16
     - A one-DQ lane puts 2 of 16 loads on Vref and the phase clocks.
     - minor
     - All sixteen samplers load Vref and both phase clocks; 2 pF on Vref.
     - The lane deck carries sixteen samplers and their capture latches.
       Runs.

The second set of cases (DR17 to DR21) came from a later reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR17
     - The gate counted its slots from whichever clk4g edge first saw
       open_req, so a few ps of drift could move the opening by a whole
       clk4g cycle.
     - serious
     - open_req is launched on a clk4g rising edge and sampled only on the
       next falling edge, 125 ps later, which starts the slot count.
     - Gate block bench case with open_req launched 0 and 40 ps after its
       edge. The flow's output constraint on open_req is pending (flow).
   * - DR18
     - A gate that waits for a low strobe accepts requests made long before
       the preamble when the released strobe idles high.
     - serious
     - The gate opens only if the strobe is low at the selected slot edge,
       and otherwise cancels the opening.
     - Gate block bench case with the strobe high at the slot. The recorded
       lane sweep at tt shows the case: slots 0 and 1 open 208 and 76 ps
       before the preamble and still carry every bit, because the released
       strobe idled low, and only the lane's gate-open containment row fails
       them. The rule that gate.band_ps counts only openings inside the
       settled preamble is pending (gate-bench).
   * - DR19
     - The word could change on the same word_clk edge that writes it into
       the FIFO.
     - serious
     - deser4 slots are the word, and word_clk rises in the middle of the
       window in which all eight bits are stable. The lane checks 20 ps of
       setup and hold at that edge.
     - Capture bench and the lane's word_setup_ps and word_hold_ps rows. The
       flow constraint on the FIFO's write side is pending (flow).
   * - DR20
     - A band that meets 250 ps may hold only two slots, so training needing
       three fails on some strobe arrival phases.
     - serious
     - The gate stage accepts two adjacent passing offsets, and the training
       case spreads the strobe arrival across one slot.
     - Pending (logic, model). The lane sweep at tt found four passing
       slots (2 to 5), so this lane is not the failing case.
   * - DR21
     - A strobe path that meets its insertion target passes at code 0, so
       the centre stage calls the eye clipped and the margin is invalid.
     - serious
     - A run that starts at code 0 passes, counting only the delay the codes
       reach, with the 25 ps requirement kept.
     - Pending (logic, model). The lane sweep at tt shows the case in the
       other direction: the passing run starts at code 0 and the even clock
       sits 11.7 ps after the eye centre even there, because the insertion
       is longer than the target (doc/notes/lane-insertion.md).

Building the lane raised two more faults in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR22
     - word_clock has a done input that no block drives, because the sampler
       and the capture latch have no decision-complete output.
     - minor
     - capture_latch gains a done output (s or r), which the odd latch feeds
       to word_clock.
     - Capture bench and the lane. Runs.
   * - DR23
     - The plan puts the channel's bulk delay in lossless T lines. Coupled
       modal T lines behind B-source transforms stopped the lane with a time
       step that was too small, and 100 short uncoupled T lines ran 14 times
       slower.
     - minor
     - The bulk delay is held in coupled lossless LC sections of 2 ps, which
       keep the coupling over the whole line. The loss and crosstalk did not
       move (6.24 dB, NEXT -29.7 dB, FEXT -30.9 dB).
     - channel_loss.sp and channel_pulse.sp with channel_check in the blocks
       bench. Runs.

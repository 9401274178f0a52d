.. ----------------------------------------------------------------------------
.. design_review.rst   Review findings of the read slice plan
.. ----------------------------------------------------------------------------

======================================
kissing-gate read slice: design review
======================================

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
     - The 60 ps insertion ceiling stood for the sampling offset at code 0,
       which now has its own rows (LR1). The first lane measured 76 ps at tt
       and 101 ps at slow. The faster strobe path takes 39 ps at tt and 50 ps
       at slow from the pad to the sampler clock pins (datasheet, section
       3.2). The logic bench's insertion_plus_55ps case ends the centre stage
       in class 4 (clipped eye).
   * - DR3
     - dqs_rx offset becomes even/odd skew that one code cannot remove.
     - serious
     - Each phase has its own tap select, interpolator and code.
     - strobe_delay has two legs with their own codes. The blocks bench
       runs dqs_rx over 32 mismatch seeds with the channel's strobe and
       prints the worst skew against an own row of 10 ps. The first receiver
       missed it (18.4 ps at tt, 21.3 ps at slow, 16.6 ps at fast), because
       its mirror loads added about as much skew as its input pair. The
       revised receiver has resistor loads on its first stage and one
       second-stage amplifier for each phase, and meets the row at every
       corner (doc/notes/dqs_rx-mismatch.md).
   * - DR4
     - Centring cannot tell beat n from beat n+1, and the margin figure added
       several eyes.
     - serious
     - Burst-aligned centring pattern, lowest passing run, margin of the one
       run that holds the trained code.
     - The centre stage keeps the lowest run of the burst-aligned pattern,
       and the logic bench's slow_delay_table case trains beat n on the slow
       corner's delay table. The model's unit tests read a 40 ps eye on a
       3 UI delay table, fail a one-beat shift, flag a run at code 127 and
       count a run from code 0 from code 0 (test_link_model.cpp).
   * - DR5
     - A gate that closes only by count stays open when fewer than sixteen
       edges arrive.
     - serious
     - Time-out 21 clk4g half-cycles after opening sets a sticky short_burst.
     - Gate block bench (benches/dqs_gate_tb.sp) runs a 14-edge burst and a
       missing strobe. The logic bench's strobe_never_arrives and
       short_burst_14_edges cases end the gate stage in classes 8 and 7, and
       its gate_strobe_phases case finds the same offsets up and down.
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
     - The gate bench (read_slice.sh gate) prints gate.band_ps from the
       model in 5 ps steps at -40, 25 and 110 C at every corner. The model's
       unit test reads synthetic 300 and 240 ps windows at four strobe
       phases within 5 ps (test_link_model_gate.cpp).
   * - DR8
     - Eye widths alone cannot catch a wrong strobe model.
     - serious
     - The receiver is characterised with the channel's own strobe, and a
       locked row compares sampling margins within 5 ps.
     - model_strobe.sp measures the strobe path with the channel's own
       strobe, and the lane bench compares the model's left and right
       sampling margins with its own (lane.sampling_point_error_ps, at most
       5 ps at every corner).
   * - DR9
     - The noise term used the wrong slope.
     - minor
     - Noise and jitter combined at the sampler's 2 mV/ps slope.
     - The model takes each bit's own slope at the sampler input
       (test_link_model.cpp, noise term with a known answer).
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
     - Icarus reset test (benches/logic_reset.sh), no unknown output after
       reset.
   * - DR12
     - Full sweeps in training cost about 200,000 word clocks.
     - minor
     - Coarse-to-fine searches, 2D scan in the self-test only.
     - blocks.training_word_clocks, printed by the blocks bench from training
       on the model (stretch row 2,000).
   * - DR13
     - Reads 2 ns apart overlap a close of up to 150 ps.
     - minor
     - Counted gating needs 3 word clocks between reads.
     - The logic bench's overlapping_reads case. The lane runs reads 3 ns
       apart, with two of its eight bursts after a longer released gap.
   * - DR14
     - The Vref stage can move the delay codes away from those valid at
       125 mV.
     - minor
     - The lane uses the codes trained at Vref code 50.
     - The Vref stage runs last and the lane runs on the delay codes that
       the logic trains on the model at Vref code 50.
   * - DR15
     - The CPU tally was about three times too small.
     - minor
     - Budget redone at about 115 CPU minutes.
     - CI wall time, printed by every run.
   * - DR16
     - A one-DQ lane puts 2 of 16 loads on Vref and the phase clocks.
     - minor
     - All sixteen samplers load Vref and both phase clocks; 2 pF on Vref.
     - The lane deck carries the victim's two samplers and fourteen sampler
       stand-ins, which the stand-in match bench holds to the full cells
       within 5% on clock charge and Vref disturbance. Runs.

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
     - Gate block bench cases with open_req launched 117.5 and 42.5 ps
       before the falling edge that samples it, at every corner. The flow's
       SDC asks the 42.5 ps lead of open_req and ph, which the routed logic
       misses by 50 ps at the kit's SS corner (pending:
       read_slice:spec:flow_setup_slow).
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
       them. gate.band_ps counts only openings whose check and opening lie
       inside the settled preamble.
   * - DR19
     - The word could change on the same word_clk edge that writes it into
       the FIFO.
     - serious
     - deser4 slots are the word, and word_clk rises in the middle of the
       window in which all eight bits are stable. The lane checks 20 ps of
       setup and hold at that edge.
     - Capture bench and the lane's word_setup_ps and word_hold_ps rows. The
       flow's SDC holds the FIFO's write side to the capture bench's window
       at each corner, which the routed logic misses at the kit's SS corner
       by 16 ps of setup and 14 ps of hold (pending:
       read_slice:spec:flow_setup_slow and flow_hold_slow).
   * - DR20
     - A band that meets 250 ps may hold only two slots, so training needing
       three fails on some strobe arrival phases.
     - serious
     - The gate stage accepts two adjacent passing offsets, and the training
       case spreads the strobe arrival across one slot.
     - The gate stage accepts two adjacent passing offsets, and the logic
       bench's gate_strobe_phases case moves the strobe arrival by 0, 31, 62
       and 94 ps across one slot.
   * - DR21
     - A strobe path that meets its insertion target passes at code 0, so
       the centre stage calls the eye clipped and the margin is invalid.
     - serious
     - A run that starts at code 0 passes, counting only the delay the codes
       reach, with the 25 ps requirement kept.
     - The logic bench's centre_from_code0 case records a run from code 0,
       and the model's margin counts a run from code 0 from code 0. At slow
       the passing runs of the recorded parameter file start at code 0.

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

2 Review of the first lane
==========================

The first transistor lane was read as a design review: its netlists, its
benches, its waveforms and a clean-clone CI run. The plan was revised after
it (the architecture, sections 3 to 6), and the revision was read again in the
same way. Each finding below names the run that covers it and what exists in
this tree. Parts that are not built yet stand in signoff/pending under the key
named. The revised receiver, gate, delay line and DQ front end closed LR1,
LR2, LR7, LR8 and LR11 to LR14 in the circuits, as the status column says.

The table lists the findings LR1 to LR15.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - LR1
     - Code 0 samples after the eye centre at slow (insertion 76 ps at tt and
       101 ps at slow, 3 of 128 bits lost at slow), so no code can centre
       beat n.
     - serious
     - A DQ front end (dq_rx) whose first stage is built like dqs_rx's, a
       faster strobe path with a stage budget, and the sampling offset at
       code 0 as its own row (at most -5 ps at every corner).
     - dq_rx (cells/dq_rx.sp) carries a copy of dqs_rx's first stage, and
       strobe_delay is a fold-back line whose code 0 passes four gates. The
       blocks bench prints each stage (strobe_stages.sp, dq_rx_tb.sp,
       dqs_rx_mismatch.sp), and the lane holds lane.code0_offset_even_ps and
       lane.code0_offset_odd_ps to -5 ps at every corner (own rows
       code0_offset_even and code0_offset_odd, datasheet section 4).
   * - LR2
     - A released strobe that idles low lets the gate open in the gap, and
       the receiver's output pair holds its last state.
     - serious
     - dqs_rx adds an input offset towards high while gate_open is low.
     - dqs_rx adds about 65 mV towards high while gate_open is low, and its
       output stage holds no state. gate_idle_tb.sp feeds the channel's own
       released strobe with the aggressors active into dqs_rx at +3 and -3
       sigma and dqs_gate: no opening in the gap, an opening in the
       preamble, and a force_open copy that shows the spurious edges (own row
       gate_idle_cases). The lane's gate-slot sweep cancels slots 0 to 2 at
       every corner (tests/cases/lane_code_sweep_CORNER_gate.txt).
   * - LR3
     - The fast lane stops at 8.2 ns with a time step that is too small.
     - serious
     - Cause found and fixed in the shortest bench that shows it.
     - The stop came from a nearly unloaded word_clk edge in the lane bench,
       not from the gate (doc/notes/dqs_gate-fast-lane-stop.md). word_clk
       now carries its 4 fF FIFO clock load and the fast lane runs to its
       end, so every lane row is judged at fast.
   * - LR4
     - The lane costs 39 CPU minutes a corner, eight times its budget.
     - serious
     - A CPU budget of 15 CPU minutes a lane corner and 180 for CI, trimmed
       dummies and fewer time points.
     - The lane went from 3,100 to 2,400 devices (sampler stand-ins) and
       from 34.4 to 27.1 ns, which moved the eye and the sampling point by
       under 1 ps (doc/notes/lane-cpu-budget.md), and then to a 3 ps step
       ceiling. It still costs more than 15 CPU minutes a corner, so the
       budget is not met (pending: lane-cpu). The README's CPU table gives
       every bench.
   * - LR5
     - The later phase leaves no margin at slow, because dqs_rx mismatch
       moves one phase up to 7 ps later.
     - serious
     - The budget is set on the worst phase, and blocks.margin_ui takes
       dqs_rx's worst mismatch seed.
     - The blocks bench runs dqs_rx over 32 seeds and holds the worst skew
       to an own row of 10 ps, which the revised receiver meets at every
       corner (README). blocks.margin_ui takes that seed's skew on each phase
       in turn.
   * - LR6
     - Beat 0 of every gapped burst is clocked about 14 ps late, and seamless
       centring never sees it.
     - serious
     - A fine centring stage on gapped bursts that scores beat 0, the margin
       on gapped traffic, and the lag as a budget line.
     - lane.code0_offset_even_ps and lane.code0_offset_odd_ps take the
       worst beat of the gapped bursts, beat 0 included. The fine stage
       trains on gapped bursts with beat 0 scored, and blocks.margin_ui is
       taken on gapped traffic.
   * - LR7
     - The retiming delay between the strobe check and the opening eats the
       gate band.
     - serious
     - The band is measured on continuous opening times with the check time
       and the open time kept apart, and the check moves towards the last
       stage of the open path.
     - The strobe check now sits in the gate that sets the latch, and
       dqs_gate_tb.sp prints the check-to-open delay (40, 54 and 31 ps at
       tt, slow and fast, against 72 to 97 ps before). gate.band_ps is
       taken on continuous opening times with the check and open times
       apart, at -40, 25 and 110 C.
   * - LR8
     - A short burst leaves the gate open on a released strobe with the idle
       offset off.
     - serious
     - The gate closes inside the postamble once no strobe edge has come for
       two clk4g half-cycles after the first counted edge, and gate_open
       falls only while the strobe is low.
     - dqs_gate_tb.sp closes a 14-edge burst inside the postamble with
       short_burst set, with the released strobe idling low and high with
       glitches, closes a full burst by count without short_burst, and keeps
       an opening at the earliest slot open past beat 0, at every corner
       (own row gate_cases). A full burst is closed early when the odd path
       exceeds about 140 ps at slow (pending: gate-odd-path).
   * - LR9
     - Trimmed dummies alone keep the time points, so the lane would still
       cost about 22 CPU minutes.
     - serious
     - The budget is set from a measured run of the trimmed deck, with the
       device count and the time points both cut.
     - Measured on the trimmed deck with the lane and its measurement
       apart (doc/notes/lane-cpu-budget.md). Step ceilings above 2 ps
       stopped the fast lane or moved the delay table by up to 2.6 ps, so
       they were not taken (pending: lane-cpu).
   * - LR10
     - The noise term read 1.41 mV rms instead of 2 mV.
     - minor
     - The term is (2 mV)^2.
     - Model unit test with a known answer (test_link_model.cpp).
   * - LR11
     - The model and the lane's figures assumed the sampler on the pad.
     - serious
     - dq_rx's delay and pulse response enter the model, and the eye figures
       are taken on the zero crossings of outp - outn.
     - The lane's eye, code-0 offset and sampling margins are taken on the
       zero crossings of outp - outn (lane_measure, with known-answer tests),
       and the model's from dq_rx's delay and curve after the pad
       (lane.eye_mismatch_pct and lane.sampling_point_error_ps).
   * - LR12
     - The sampler's own cal switch would leave dq_rx's offset out of the
       search.
     - serious
     - In the slice the sampler's cal is held low and the offset stage
       drives dq_rx's cal.
     - In the lane and in the combined loop the sampler's cal is held low and
       dq_rx's cal ties its input to Vref (dq_rx_mismatch.sh, 32 seeds). The
       logic bench's dq_rx_offset_3sigma case moves both trims by the steps
       that the model predicts.
   * - LR13
     - A +-90 mV trim range covers only 3.4 sigma of the combined offset of
       dq_rx and the sampler.
     - serious
     - The range covers 5 sigma of the combined offset, about +-130 mV.
     - The combined loop measures the trim range behind dq_rx and holds it
       to five times the rms combined offset (own row dq_rx_trim_cover). The
       sampler got an 8-fin latch PMOS and a doubled trim DAC for it
       (doc/notes/sampler-trim-coverage.md). The sampler's own 32-seed bench
       meets the 12 mV residual row at every corner.
   * - LR14
     - A dq_rx that meets a loose row of its own would still fail the margin.
     - serious
     - dq_rx's eye at least 0.55 UI and its delay at least 19 ps at slow.
     - Own rows dq_rx_delay (at least 19 ps) and dq_rx_eye (at least
       0.55 UI) at slow, from dq_rx_tb.sp in the blocks bench.
   * - LR15
     - Smaller slips: a no-edge close armed at opening, reads 3 word clocks
       apart that never release the strobe, a Vref match by net charge, and
       a gate stage that wanted three passing slots.
     - minor
     - The no-edge close is armed at the first counted edge, the first burst
       and one more follow a gap of 4 word clocks or more, the load
       subcircuit matches the Vref disturbance per transition, and two
       adjacent passing offsets train.
     - The lane's bursts 0 and 4 follow a released gap of 4 word clocks or
       more, and the stand-in match bench compares the Vref disturbance per
       transition (own row stand_in_match). The no-edge close is armed by the
       first counted edge (dqs_gate_tb.sp, earliest-slot case). The gate
       stage trains on two adjacent passing offsets.

3 Review of the trained slice
=============================

The slice that trains itself on the model was read as a design review: its
cells, its benches, the logic, the link model, the recorded parameter files
and a clean-clone CI run. The plan was revised after it (the architecture,
sections 3 to 6), and no limit was eased. The receiver, gate, DQ front end,
logic, model and bench repairs below close TR1 to TR3 and TR5 to TR15 where
the status column says so. TR4 is not met and stands in signoff/pending.

The table lists the findings TR1 to TR15.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - TR1
     - A released strobe no longer reads high at ss, 0.665 V and -40 C: over
       48 seeds of full-device mismatch the idle offset was 23.5 mV mean and
       12.6 mV rms, 0.4 mV at its smallest, and the idle bench shifted only
       the input pair.
     - serious
     - The idle offset is made in the first stage from a bias that holds
       over temperature, sized so that its mean less 4.5 sigma exceeds the
       6.4 mV of released-leg crosstalk at every corner and at ss -40 C.
     - dqs_rx pulls one first-stage output down and feeds the other while
       gate_open is low (doc/notes/dqs_rx-idle-offset.md). The blocks bench's
       seed loop measures the idle offset of 32 seeds with every device
       shifted (own row dqs_rx_idle_margin, at least 0 mV), and gate_idle.sh
       finds the worst idle seed itself and runs it beside the +3 and -3
       sigma cases. The crossed run at ss, 0.665 V and -40 C gave a margin of
       21.2 mV and no failed idle case (doc/notes/crossed-corners.md).
   * - TR2
     - The gate's close moves with the delay code: timed from the delayed
       odd clock, the no-edge close cut a full burst once the odd path passed
       about 140 ps at slow.
     - serious
     - The gate counts the rising edges of its own gstrobe_b ahead of the
       delay line and closes a fixed time after the eighth, and the no-edge
       close is armed by the first count and disarmed by the eighth.
     - dqs_gate.sp counts gstrobe_b (doc/notes/dqs_gate-count-close.md). The
       gate bench runs the real strobe_delay with its phase loads at codes 0
       and 127 on both legs, for full and 14-edge bursts (own rows
       gate_cases, gate_odd_high, gate_postamble). The link model times the
       close from the same count, the trainer fails a trial that sets
       short_burst, and the self-test's scan is judged on bit errors alone.
   * - TR3
     - burst_start drives 3 of the byte's 24 clear inputs in the lane, so its
       pulse, tuned close to both bounds, would move at the full load.
     - serious
     - Every bench loads burst_start with the byte's 24 clear inputs and
       spine, with 10 ps kept to either bound.
     - benches/burst_start_load.sp is built from the clear pins of deser4 and
       word_clock and loads burst_start in the lane, the gate benches and
       model_strobe.sp. The pulse width is now set by a resistor into a MOS
       capacitor (doc/notes/dqs_gate-burst-start-width.md), and the gate
       bench prints its margin (own row gate_burst_start, at least 10 ps).
   * - TR4
     - The delay line cannot reach the eye's left edge at slow: code 0
       already passes at 1e-12 once the sampler's aperture is counted.
     - serious
     - dq_rx adds delay at slow with a stage of gain near 1 or a per-DQ
       deskew delay, so codes 0 and 1 fail at every corner, and the code-0
       offsets add the aperture.
     - Own row margin_low_code (at least 2) from kg_model margin in the
       blocks bench, and lane_measure adds the sampler aperture to the
       code-0 offsets. Not met: about twenty added-stage candidates failed
       the trim coverage or the trim's reach at slow, where the model asks
       for 25 to 30 ps more delay (doc/notes/dq_rx-added-delay.md). Listed
       in signoff/pending under read_slice:spec:margin_low_code.
   * - TR5
     - A late gate window loses host reads silently or hands shifted words to
       the host as data.
     - serious
     - The logic accounts for every read (one window and two words per DQ),
       raises a sticky lost-read status and times out a read whose words
       never come.
     - The logic takes the gate's window toggle, tags every FIFO word with
       it and judges each host read seven word clocks after its open_req: a
       read is whole only with its own window, two words a DQ and no short
       close. Any other read sets the sticky STATUS bit 23, counts in
       READ_LOST and has its words dropped, and a read whose words never
       come is judged the same way (rtl/kg_read_account.sv,
       doc/notes/logic-design.md). Logic bench cases host_window_2_late,
       host_window_3_late and host_window_2_early (two slots before the
       band's early edge, because two before the trained offset is still
       inside the band), each followed by a whole read, and
       reads_3_apart_long_run (64 reads, then the self-test, nothing
       raised).
   * - TR6
     - short_burst cannot be cleared in use.
     - serious
     - short_burst belongs to one window, and the status bit is set once per
       window and cleared by a write of 1.
     - The gate latches short_burst at each close and clears it at the next
       opening (gate bench case sb_clear). The logic catches each rise of
       short_burst as a toggle, sets STATUS bit 14 once per short window and
       clears it on a write of 1, because a level sampled at 1 GHz missed a
       short window at one phase (doc/notes/logic-short-burst-toggle.md).
       Logic bench cases short_burst_clear and reads_3_apart_eight_phases.
   * - TR7
     - A read latency of 12 or more cannot train.
     - serious
     - The wait follows rl and gate_offset, or an rl outside the range
       returns PSLVERR.
     - The read engine waits rl plus gate_offset/8 plus 11 word clocks, and
       an rl outside 2 to 31 returns PSLVERR (datasheet, register table).
       Logic bench case rl_largest_and_beyond. Training at rl 31 took 2,853
       word clocks on the slow parameter file, over the stretch row's 2,000.
   * - TR8
     - The band counts openings that come after the first strobe edge,
       because gate_setup_ps is held at 0.
     - serious
     - The gate bench measures the setup by timing and the model fails a
       trial that opens later.
     - The model keeps the check, the enable of the strobe gates and the
       opening apart (gate_check_ps, gate_enable_ps, gate_open_ps) and takes
       gate_setup_ps from its own setup sweep (model_setup.sp) in the
       blocks, lane and gate benches, with no clamp. gate.band_ps keeps an
       opening only when the enable comes at least gate_setup_ps before the
       first rise, and an opening later than that passes no edge and fails
       its trial (unit tests in test_link_model_gate.cpp, among them an
       opening after edge 0). The band lost 5 to 10 ps at every point,
       380 to 475 ps in the clean-clone CI run, and at slow the trained
       offset 10 that opened after edge 0 no longer passes
       (doc/notes/dqs_gate-setup.md).
   * - TR9
     - CI cannot land on a 2-core machine: 44 minutes and 270 to 282 CPU
       minutes on 8 cores.
     - serious
     - No bench runs more ngspice processes at once than its cores, no fault
       reruns more than 20 CPU minutes, and device count and time points
       carry the cut, each measured on its deck.
     - Every bench script runs one ngspice at a time under signoff. The
       delay-line fault is replaced by a gate fault on the short gate-band
       bench (doc/notes/gate-band-fault.md). The lane's seven other DQs are
       two scaled stand-ins, the lane runs KLU with a save list, the gate
       lost 223 devices and the model decks were made lean
       (doc/notes/lane-cpu-budget.md, blocks-cpu-budget.md). The clean-clone
       CI run of d5eeb9e, with the doubled-wire benches and the gate setup
       sweep, took 142.5 CPU minutes and 23.5 minutes on 8 cores, inside 180
       and 30, but the lane and blocks benches missed their lines of 36 CPU
       minutes by 1.3 and 1.1, while every deck cost 5 to 10% more than in a
       run an hour earlier (README, CPU table; signoff/pending, cpu-budget).
   * - TR10
     - gate_offset written while a read waits moves its window, and the
       README named the wrong parameter file for the logic bench.
     - minor
     - Launch fields are captured with the command.
     - The launch captures rl, lead and phase with the read command. Logic
       bench case gate_offset_written_while_read_waits. The datasheet gives
       the gate stage's search span of 6 offsets either side, and the README
       names the slow parameter file on which the logic bench runs.
   * - TR11
     - A close after the eighth falling edge of gstrobe_b never fires,
       because the eighth fall is the one the close makes.
     - serious
     - The gate counts the rising edges of gstrobe_b.
     - dqs_gate.sp counts rises. The gate bench's full bursts at codes 0
       and 127 read eight counts and no short_burst.
   * - TR12
     - More gain in dq_rx would cut the trim coverage.
     - serious
     - Added delay from a stage of gain near 1, or a wider trim.
     - Own row dq_rx_trim_cover (at least 5). dq_rx is unchanged, so the
       row holds as before (TR4 records the candidates that broke it).
   * - TR13
     - The named cuts could not close the CPU budget.
     - serious
     - A per-bench budget that sums to 178 CPU minutes.
     - The README's CPU table gives each bench of the CI run against its
       line, and signoff/pending keeps the spread between two runs
       (cpu-budget).
   * - TR14
     - Reads 3 word clocks apart leave too little gap for the logic to see
       two windows.
     - serious
     - Per-window events from the gate: a window toggle and a short_burst
       latched at the close.
     - The gate's window output flips at each opening (gate bench case
       window), and the logic pairs each flip with its read. Logic bench
       cases reads_3_apart_eight_phases (one short burst among reads 3 word
       clocks apart at every gate phase flags that read alone) and
       reads_3_apart_one_strobe_missing.
   * - TR15
     - A setup judged by pulse width would pass openings far after edge 0.
     - serious
     - The setup is the latest enable at which edge 0's gstrobe crossing
       moves by less than 1 ps.
     - The gate bench sweeps the enable (gate_closed falling) against the
       first strobe rise, coarse in 4 ps and then in 1 ps steps, with the
       strobe moved against clk4g so the enable comes from the cell's own
       path, and prints dqs_gate.gate_setup_ps: 1.20, 2.39 and 0.10 ps at
       tt, slow and fast (own row gate_setup, at most 40 ps). kg_params
       recomputes the figure from the trial lines and stops unless the sweep
       brackets it within 1 ps.

4 Faults found in use
=====================

Faults found after the slice first trained are listed below, each with the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - UF1
     - After a window of 6 or 7 odd decisions the next clear raised
       word_clk with a stale word.
     - serious
     - An uncleared flop, set as the count steps to 0, drives word_clk.
     - Own row capture_no_early_word_clk, logic bench. Runs.
   * - UF2
     - With decisions too quiet to give a count between 0 and 64, the
       offset stage kept the range-end code 0.
     - serious
     - A tie between measurements goes to the later one.
     - Own row logic_offset_quiet (logic bench). Runs.
   * - UF3
     - At fast the steps into codes 32, 64 and 112 went back by up to
       0.12 ps with stiffly driven codes.
     - minor
     - Local drivers on the fine switch gates, more forward load on odd
       cells.
     - Own row delay_seam_monotonic. Runs.

.. ----------------------------------------------------------------------------
.. datasheet.rst   Datasheet of the kissing-gate read slice
.. ----------------------------------------------------------------------------

==================================
kissing-gate read slice: datasheet
==================================

1 Design
========

The read slice receives one byte of an LPDDR5-style DRAM read at 8 Gb/s per DQ
(UI = 125 ps). The DRAM forwards a 4 GHz differential strobe that is
edge-aligned with the data. The strobe is received once per byte by dqs_rx,
gated by dqs_gate and delayed by strobe_delay, which has one leg for each
phase with its own 7-bit code. Each DQ passes a front end, dq_rx, whose first
stage is a copy of dqs_rx's, so the DQ and strobe paths share that delay over
corners, and dq_rx drives both samplers of its DQ differentially. The even
clock samples the beats after rising strobe edges and the odd clock those
after falling edges. Each sampler decision is held in a capture latch and
steered into one of four slots of its phase's deser4, so every DQ delivers an
8-bit word per 1 ns word clock.

While the gate is closed, dqs_rx adds an offset of about 85 mV towards high
at its input, made in its first stage from a bias that holds over
temperature, so a released strobe reads high. The gate opens inside the
2 tCK static preamble, at one of eight 125 ps slots of the controller's 4 GHz
clock (clk4g), and only if the received strobe is low just after that slot
edge, so a request whose slot falls in the released gap is cancelled. The
strobe check sits in the last stage of the open path. Opening switches the
idle offset off. The gate passes the rising strobe edges to the even leg at
once and the falling edges to the odd leg from the first high strobe on, so
neither leg sees an edge at opening. It counts the eight rising edges of its
own gated odd strobe (gstrobe_b), ahead of the delay line, and closes a fixed
time after the eighth. The falling edge that the close puts on the odd leg
reaches the samplers one odd path later, so the last odd clock stays high for
the same time at every delay code and the final decision completes before it
falls. When the strobe stops early, the gate closes inside the postamble once
no strobe edge has come for two clk4g half-cycles after the first counted
edge, and sets short_burst. A time-out 21 clk4g half-cycles after opening
stays as a backstop and also sets short_burst. Every close waits for the
strobe to be low. short_burst belongs to one window: it is latched at the
close and cleared by the next opening, and the window output flips at each
opening, so the logic can tell reads apart that are only 520 to 800 ps apart
at the gate. rst is needed only for training and reset.

word_clock raises word_clk after the odd decisions of beats 7 and 15, so the
second word of a gapped burst needs no strobe edge after beat 15. Its rising
edge falls in the middle of the window in which all eight word bits are
stable, and the logic's FIFO writes on that edge. word_clk falls on the next
odd decision. burst_start resets only word_clock's count, so an opening never
moves word_clk, and a window that closes short leaves no word for the next.
The word of a DQ is {odd q3, even q3, odd q2, even q2, odd q1, even q1,
odd q0, even q0}, with even q0 the first beat of a burst.

2 Operating conditions
======================

The corners below are locked. Every ideal resistor and capacitor of the IP
scales with rscale and cscale, and every net a block drives carries an
estimated wire load of 0.15 fF times cscale.

========  =======  =========  =======  ===============  ========
Corner    Process  VDD        Temp     rscale, cscale   VDDQ
========  =======  =========  =======  ===============  ========
tt        tt       0.700 V    25 C     1.00             0.500 V
slow      ss       0.665 V    110 C    1.15             0.475 V
fast      ff       0.735 V    -40 C    0.85             0.525 V
========  =======  =========  =======  ===============  ========

The channel is the project's own bench model: five coupled lines (AGG_A, DQ,
AGG_B, DQS_T, DQS_C) of 40 ohm and about 200 ps, with skin-effect and
dielectric loss, kL = 0.10 and kC = 0.05 between neighbours. Its loss is fixed
over corners. No compliance with a standard is claimed.

3 Blocks
========

The table lists the ports of each block in netlist order. Every block has vdd
and vss as its last two ports, and all code inputs are static CMOS levels.

==============  ==========================================================  =========================================
Block           Ports                                                       Function
==============  ==========================================================  =========================================
pad_odt         pad en                                                      200 fF pad, 40 ohm to vss when en is high
dqs_rx          dqs_t dqs_c gate_open strobe strobe_b                       PMOS-input strobe receiver, idle offset
                                                                            towards high while gate_open is low
dq_rx           dq ref cal outp outn                                        two-stage PMOS-input DQ front end, cal
                                                                            ties dq to ref
dqs_gate        strobe strobe_b clk4g open_req ph0 ph1 ph2 force_open rst   receive-enable gate
                gstrobe gstrobe_b gate_open burst_start short_burst
                window
strobe_delay    in in_b e0..e6 o0..o6 clk_even clk_odd                      two-leg fold-back delay line, 16
                                                                            coarse cells, 8 switched-load steps
sampler         in ref clk cal t0..t5 q qb                                  PMOS-input StrongARM with 6-bit trim
capture_latch   s r q qb done                                               NOR SR latch, done = s or r
deser4          d clk clr q0 q1 q2 q3                                       1:4 slot latches of one phase
word_clock      done clr word_clk                                           word strobe from odd decisions 4 and 8
==============  ==========================================================  =========================================

capture_latch has one port more than the plan, because nothing else could
drive word_clock's done input (design review, DR22).

3.1 Block figures
-----------------

The figures below come from each block's own testbench, on transistors, run
at each corner while the block was designed. The bench and run folder are
named in the block's design note in doc/notes. The dqs_rx, dq_rx, stage,
delay-line, gate bench and capture figures are those that sign-off printed in
the CI run named in the README.

======================================  ==========  ==========  ==========  ==============================
Figure                                  tt          slow        fast        Testbench
======================================  ==========  ==========  ==========  ==============================
pad_odt on resistance at 250 mV (ohm)   40.7        50.9        32.8        pad_odt_tb.sp
dqs_rx pad to strobe, worse edge (ps)   12.6        15.2        10.8        dqs_rx_mismatch.sp
dqs_rx idle offset towards high (mV)    88.5        96.5        83.0        dqs_rx_mismatch.sp
dq_rx pad to outp - outn (ps)           21.1        26.0        17.3        dq_rx_tb.sp
dq_rx eye at its output (UI)            0.719       0.768       0.636       dq_rx_tb.sp
dq_rx gain, slope ratio                 1.75        1.06        2.55        dq_rx_tb.sp
dq_rx supply current (uA)               635         491         837         dq_rx_tb.sp
dqs_gate strobe check to opening (ps)   41.1        56.0        31.2        dqs_gate_tb.sp
dqs_gate close after 8th rise (ps)      61.9        84.0        47.7        dqs_gate_tb.sp
last odd clock high less decision (ps)  32.5        42.4        27.2        dqs_gate_tb.sp
burst_start margin to its bounds (ps)   18.9        14.9        15.9        dqs_gate_tb.sp
dqs_gate close after 14 edges (ps)      277.7       290.4       269.4       dqs_gate_tb.sp
dqs_gate time-out after slot (ps)       2712        2742        2693        dqs_gate_tb.sp
dqs_gate setup, strobe gates (ps)       1.20        2.39        0.10        dqs_gate_tb.sp
dqs_gate enable before gate_open (ps)   8.33        12.63       5.55        dqs_gate_tb.sp
gating, strobe to gstrobe (ps)          4.0         5.1         3.3         strobe_stages.sp
delay path at code 0 (ps)               13.5        17.4        11.1        strobe_stages.sp
clock driver, 8 pins and spine (ps)     9.4         13.8        6.5         strobe_stages.sp
delay range (ps)                        242.0       354.4       170.3       delay_table.sp
largest delay step (ps)                 2.38        3.61        2.11        delay_table.sp
sampler decision at 10 mV (ps)          40.4        52.0        31.2        sampler_tb.sp
sampler trim range, differential (mV)   -169/+163   -144/+139   -198/+193   sampler_offset.sp
sampler clock pin (fF)                  0.31        0.27        0.37        sampler_tb.sp
word setup / hold at word_clk (ps)      44/44       52/37       37/48       capture_tb.sp
======================================  ==========  ==========  ==========  ==============================

The gate's close after 14 edges is measured from the last strobe edge at
code 0 (at code 127 it is 10 to 12 ps later) and must end inside the 375 ps
postamble. The last odd clock's high time is taken at the sampler pins at
codes 0 and 127, worse code, less the sampler's decision time at 2 mV. dq_rx's gain and current miss the
architecture's lines of about 2 and about 400 uA, because its first stage is
dqs_rx's, which was sized for the strobe receiver's delay and skew (doc/notes,
dq_rx-energy.md and dq_rx-gain-spread.md). The energy per bit row is met with
room (section 7).

The gate's close no longer depends on the delay code. The gate bench runs
the real strobe_delay with its phase loads at codes 0 and 127 on both legs,
and a full burst closes by count and a 14-edge burst by the no-edge rule at
both codes and every corner (doc/notes, dqs_gate-count-close.md).

The setup of the strobe gates is the first strobe rise at the gate input
less the latest enable (gate_closed falling) at which gstrobe's edge 0 moves
by less than 1 ps against an early enable. The gate bench moves the strobe
against clk4g in 1 ps steps after a coarse sweep, on the cell with the delay
line's input pins, and the own row holds it to the 40 ps of the gate budget.
The setup rows above come from runs/dqs_gate/CORNER while the sweep was
designed (doc/notes, dqs_gate-setup.md), and the dqs_gate bench printed the
same setup in the CI run named in the README.

3.2 Strobe path budget
----------------------

The stage budget of the architecture, section 4, is compared below with the
block figures of section 3.1. dqs_rx is measured with the channel's own
strobe, and dq_rx with the channel's own DQ.

=============================================  ======  ======  ======  ======
Stage                                          tt      budget  slow    budget
=============================================  ======  ======  ======  ======
dqs_rx                                         12.6    12      15.2    15
gating                                         4.0     5       5.1     6
delay path at code 0                           13.5    15      17.4    19
driver into the sampler clock pins             9.4     12      13.8    15
strobe path, pad to clock pins                 39.5    44      51.5    55
less the DQ path through dq_rx                 -21.1   -20     -26.0   -25
=============================================  ======  ======  ======  ======

dqs_rx misses its line by 0.6 ps at tt and 0.2 ps at slow with the gate's
strobe inputs as its load, and every other strobe stage beats its line, so the
strobe path stays 3.5 to 4.5 ps inside its budget. dq_rx stays slower than its
line, as the plan asks. The sampling offset at code 0 is measured in the lane
(section 4).

3.3 Mismatch
------------

Threshold mismatch is applied as a seeded offset on every device of a block,
27 mV for one fin falling as 1/sqrt(fins), by build/bin/kg_mismatch. Three
benches loop over 32 fixed seeds at every corner. The sampler bench trims each
seed by a binary search of the trim code with the input tied to Vref and then
measures the residual input-referred offset. The dq_rx loop applies mismatch
to dq_rx and the sampler together and trims them as the offset stage does,
with dq_rx's cal high and the sampler's cal low, and it measures the sampler's
trim range behind an unshifted dq_rx at the same corner. The dqs_rx loop
drives the receiver with the channel's own strobe and measures the skew
between the edges that make the even and the odd sampler clocks, and the idle
offset of each seed. Their figures are given in the README's results table.

The sampler's trim is a 6-bit capacitive DAC. Its range covers more than five
times the rms combined offset of dq_rx and the sampler at every corner
(design review, LR13; doc/notes, sampler-trim-coverage.md), and the 8-fin
latch PMOS keeps the sampler's own share of that offset down.

dqs_rx has resistor loads on its first stage, which carry no mismatch, and
each phase leaves through its own second-stage amplifier, so one amplifier's
offset moves only one phase's edges (doc/notes, dqs_rx-mismatch.md).

4 Lane
======

The transistor lane (benches/lane.sp) drives PRBS7 from the DRAM model through
the coupled channel and the receiver pads into one DQ and the strobe path. It
sends 128 bits in eight BL16 bursts, each with its 2 tCK static preamble and
1.5 tCK static postamble. Reads are 3 ns apart, except that burst 0 follows
the strobe released from the start of the run and burst 4 follows a gap of
4 ns, so two reads start from a strobe settled at the termination. Both
neighbours carry their own PRBS15 through the gaps. The victim DQ passes
dq_rx into its two samplers. Vref carries all eight dq_rx inputs of the byte
and both phase clocks all sixteen sampler loads, the seven other DQs being a
dq_rx on an aggressor pad with two sampler stand-ins each, which a match
bench holds within 5% of the full cells on clock charge and Vref disturbance
(doc/notes, lane-stand-in.md). The seven are carried by two stand-ins with
their fins and wire loads scaled by four and three. burst_start carries the
byte's 24 clear inputs and their spine. word_clk drives its FIFO clock load of 4 fF.
clk4g, open_req, the reset and every code reach the slice through a series
resistor with real edges. Every bit of both words of every burst is read at
its word_clk edge and compared with the bit sent. The eye, the sampling
margins and the sampling offset are taken on the zero crossings of
outp - outn at the sampler inputs. The run uses the trapezoidal method, the
KLU solver, a save list of the vectors the measurement reads and a step of at
most 2 ps, and fails unless it reaches its stop time (doc/notes, lane-time-step.md and lane-cpu-budget.md).

The sampling offset at code 0 of each phase is the sampler clock crossing
plus the sampler's aperture (sampler_aperture_ps of the corner's parameter
file, its effective sampling instant) less the centre of the outp - outn eye
of its own beat, worst over every beat
of the gapped bursts, beat 0 included. The lane runs at its own codes, so
benches/delay_pair.sp measures, at the same corner and with the lane's
loads, how much later each phase's code clocks than code 0, and that delay is
taken off.

4.1 Codes
---------

The lane runs on the codes that the logic trains on the link model at the
same corner. The lane bench first runs the model's parameter decks on the
signed-off netlist (section 6.2, with the delay table measured at every
eighth code and interpolated between), writes the corner's parameter file
with no receiver mismatch, and runs kg_train, the Verilated logic inside the
model. The trained even and odd codes, gate_offset and DQ 0's trims then set
the transistor lane. The read latency rl and gate_offset map onto the lane's
request timing as the logic launches it: open_req rises rl + gate_offset / 8
word clocks after the read command, and ph is gate_offset % 8.

The codes trained on the recorded parameter files (tests/cases/model,
kg_train, model) are given below. The lane bench trains on its own parameter
file, whose delay table is interpolated, so its codes can differ by a code:
in the CI run named in the README the lane's odd code was 19 at tt and 34 at
fast, and every other code was the one below.

=====================  =====  =====  =====
Code                   tt     slow   fast
=====================  =====  =====  =====
even_code              17     10     28
odd_code               20     12     35
gate_offset (rl 4)     9      9      9
vref_code              45     45     42
trims, every sampler   32     32     32
=====================  =====  =====  =====

The parameter files hold no mismatch, so every trim trains to code 32. The
recorded one-burst sweeps of the previous lane (tests/cases/lane_code_sweep_*
and lane_codes_*.txt, `make sweep`) are kept as records and are no longer
read by sign-off.

5 Logic
=======

The logic (rtl/, top kg_read_slice, NUM_DQ = 8) is synthesisable
SystemVerilog on the 1 GHz word clock. It holds the APB registers, the gate
launch, one word FIFO per DQ, the host read path, a read engine shared by
training and the self-test, the accounting of host reads, the training
sequencer and the self-test. Yosys reads it with read_slang and synthesises
it with no latch into 13,508 generic cells, of which 2,580 are flops
(`make logic-synth`). Every path closes in one 1 ns cycle at the slow corner,
so the error and ones counts of the read engine, the run search and the APB
decode each take a pipeline stage. Every output to the slice (open_req, ph,
gate_rst, the codes, trims, cals and force_open) leaves from a flop. The
design notes are doc/notes/logic-design.md and logic-size-and-timing.md.

5.1 Registers
-------------

The registers sit on APB with pclk = clk, no wait states and 32-bit data.
The master holds paddr and pwdata from the setup phase, as APB requires,
because the read data is selected in that phase. An
access to an unmapped address, a write of a reserved value, a write to a
read-only register and a write of a programmed value while training or the
self-test runs all answer PSLVERR and change nothing. The map is given below.

=============  ==========  ======  ====================================================================
Address        Name        Access  Fields
=============  ==========  ======  ====================================================================
0x00           CTRL        W, R    bit 0 train_start, bit 1 selftest_start (pulses, read as 0),
                                   bit 2 force_open; both starts at once are reserved
0x04           STATUS      R, W1C  bit 0 train_busy, 1 train_done, 2 train_fail, 6:4 failed stage,
                                   11:8 result class, 12 read_refused, 13 read_overlap,
                                   14 short_burst_seen, 15 selftest_busy, 16 selftest_done,
                                   17 centre_from_code0, 22:18 stages passed, 23 read_lost;
                                   writing 1 to bits 12 to 14 clears them, and writing 1 to
                                   bit 23 clears it and READ_LOST
0x08           LATENCY     RW      rl[5:0] (reset 4, supported 2 to 31, other values reserved),
                                   gate_offset[13:8] (reset 8)
0x0C           DELAY       RW      even_code[6:0], odd_code[14:8]
0x10           VREF        RW      vref_code[6:0], 2.5 mV a code (reset 50, above 100 reserved)
0x14           TRAIN_WCK   R       word clocks from train_start to the last trained code
0x18           CENTRE      R       fine-stage runs: even low[6:0], high[14:8], odd low[22:16],
                                   high[30:24]
0x1C           GATE_SCAN   R       gate stage band low[5:0], high[13:8], valid bit 15; self-test
                                   band low[21:16], high[29:24], valid bit 31
0x20           SCAN_CTRL   RW      row[3:0] of the margin scan that the next scan keeps, 11 to 15
                                   reserved
0x24           SCAN_DATA   R       the scan row that SCAN_CTRL named while the scan passed it
0x28           PRBS_ERR    R       bit errors of the self-test's PRBS7 check, all DQs
0x34           SCAN_SB     R       short_burst seen at each point of the kept scan row, bits 15:0
0x38           READ_LOST   R       host reads lost since the last clear, bits 7:0, held at 255
0x40 + 4 dq    TRIM        RW      trim_even[5:0], trim_odd[13:8] of DQ dq (reset 32), the last
                                   trial codes after a failed offset stage
=============  ==========  ======  ====================================================================

The result classes are 0 none, 1 no transition, 2 trim at its end, 3 no eye,
4 clipped eye, 5 wrong beat, 6 no band, 7 short burst and 8 time-out.
short_burst_seen is set once for each window that the gate closed short,
whoever issued its read, so a write of 1 clears it until the next short
window. gate_rst is pulsed only at reset, after each gate trial and when
force_open falls.

5.2 Reads and the word FIFO
---------------------------

A read command (dram_rd) launches open_req exactly rl + gate_offset / 8 word
clocks later, for one cycle, with ph = gate_offset % 8, and dqs_gate samples
it on the next clk4g falling edge. The lead and ph are captured with the
command, so a LATENCY write moves only the reads issued after it. A host
read is refused, with host_rd_refused and read_refused, while training or
the self-test runs, while force_open is set and before the gate stage has
passed. A read less than 3 word clocks after the previous one is refused
and also sets read_overlap. Each DQ's FIFO holds 8 words, is written on its
own word_clk and has its write side reset asynchronously, because word_clk
does not run before the first burst. Its pointers cross as Gray counts
through two-flop synchronisers.

The host side of the logic has the ports below.

===============  =========  ==================================================================
Port             Direction  Function
===============  =========  ==================================================================
host_rd          in         one-cycle read request
host_rd_refused  out        one-cycle pulse for a refused request
host_data_valid  out        one-cycle pulse for each word row on host_data, two for each read
host_data        out        one word of every DQ, DQ0 in bits 7:0
host_rd_lost     out        one-cycle pulse for a lost read, in its place in the read order
window           in         dqs_gate's window toggle, flipped at every opening
short_burst      in         dqs_gate's short_burst, set at a short close
===============  =========  ==================================================================

Every accepted host read is accounted for. The gate's window output flips
at each opening and is stored with every word that the FIFOs take, and it
also crosses to clk through a two-flop synchroniser. Each rise of
short_burst flips a toggle that crosses the same way, because a short
window may be followed by the next opening 520 ps later, which clears
short_burst before a clk edge can be relied on to sample it. The read's
window is the first flip seen within 4 word clocks of its open_req, and a
short_burst rise belongs to the latest window seen. Seven word clocks after
open_req the read is judged. It is whole when its window was seen, its
window did not close short, and every DQ holds two words tagged with that
window. A whole read is handed to the host as two words on host_data with
host_data_valid. Any other read is lost: its own words are dropped,
host_rd_lost pulses once, STATUS bit 23 (read_lost) is set and READ_LOST
counts it. Reads are answered in the order they were issued, so the host
can tell which read lost its data. A read whose words never come is
therefore timed out at the same point. The cases that end in each
outcome are given below.

=================================================  ================================
Host read                                          Outcome
=================================================  ================================
window opened, two words a DQ, closed by count     whole, two words to the host
opening cancelled by a high strobe                 lost, no words
window closed short (no-edge rule or time-out)     lost, its words dropped
fewer than two words on any DQ                     lost, its words dropped
training, the self-test or force_open begins       lost
=================================================  ================================

Seven word clocks hold the last word of a read and its short_burst rise
with one word clock to spare at every gate phase on the model, and words
of the read after next cannot arrive before nine. The next read's window
cannot cross before five word clocks, which bounds the window limit of
four from above, and a synchroniser that resolves late takes the one word
clock left below it. The window path into the
FIFOs must arrive within about 400 ps, because the next opening follows a
read's last word_clk by that much at the slow corner. The flow must treat
short_burst as a clock and the window wire as an asynchronous input.

The read engine of training and the self-test waits rl + gate_offset / 8
plus 11 word clocks after its last read for the words, so training runs at
every supported rl.

5.3 Training
------------

Training runs five stages, each only after the ones it needs have passed,
and each passes only on words that a stopped slice cannot produce. The
stages and the word clocks they took on the model at each corner are given
below. The word clocks are the spans between the last trials of consecutive
stages in the kg_train trace on the recorded parameter files at a DRAM
latency of 5,190 ps (model, runs/stage_table), and the total is TRAIN_WCK.

=======  =====================================================  ====  ====  ====
Stage    Method and pass rule                                   tt    slow  fast
=======  =====================================================  ====  ====  ====
offset   gate forced open, dq_cal high, 64 decisions per        252   252   252
         sampler, successive approximation of each trim,
         the code nearest 32 ones kept (a tie to the later);
         a 0-to-1 transition inside the trim range
centre   gate forced open, seamless reads 2 word clocks apart;  453   326   624
         burst-aligned pattern (even beats ones, odd beats
         zeros) for the lowest run, then PRBS7 checked
         self-synchronised inside it; runs of 6 codes or more,
         a run from code 0 recorded
gate     gapped BL16 PRBS7 reads, each trial after 4 word       486   486   486
         clocks of released strobe, bit-aligned, gate_rst
         after every trial, swept up and down within 6
         offsets of the programmed gate_offset; 2 or more
         adjacent passing offsets, the same both ways
fine     gapped reads through the trained gate, beat 0          242   194   362
         scored, each phase to the middle of its run
vref     coarse Vref search at the trained delays, bisected     119   119   119
         towards code 50 on a failing side; passing codes on
         both sides of 125 mV
total    TRAIN_WCK (stretch row 2,000)                          1543  1368  1834
=======  =====================================================  ====  ====  ====

With the gate forced open the deserialisers' beat counters are never
cleared and the released strobe before the first read adds spurious edges,
so the forced-open checks do not depend on word alignment (doc/notes,
logic-design.md and link-forced-edges.md). The sampler's trim lowers the
ones count as its code rises, and the offset stage searches that way.

5.4 Self-test
-------------

The self-test checks PRBS7 on every DQ, scans the margin over delay code and
Vref code, and sweeps the gate offset to report the containment band in
GATE_SCAN. The scan measures all 176 points of its 11 Vref rows and 16
delay columns, and keeps the row that SCAN_CTRL names for SCAN_DATA and
SCAN_SB, so a whole map takes 11 self-test runs with SCAN_CTRL written
before each.

5.5 Logic bench
---------------

The logic bench (benches/logic_bench.sh) runs kg_logic_bench, the Verilated
logic closed around the link model on the recorded slow parameter file, and
the Icarus reset test. Its cases are listed below. A failing case stays in as
a listed miss.

====================================  ==================================================================
Case                                  Check
====================================  ==================================================================
nominal_training                      every stage passes, TRAIN_WCK below 2,000, codes inside the model's
                                      passing runs
trim_out_of_range                     a 200 mV sampler offset ends in class 2 and nothing runs after it
dq_rx_offset_3sigma                   a +28.5 mV dq_rx offset moves both trims by the steps the model
                                      predicts
offset_quiet_decisions                8 seeds of random offsets with 0 and 0.5 mV rms of decision noise at
                                      the pad: no sampler left beyond 12 mV at its input (own row)
strobe_never_arrives                  the gate stage fails (class 8) and no done flag is set
short_burst_14_edges                  short_burst is seen and the gate stage ends in class 7
read_before_gate_trained              the host read is refused with read_refused
overlapping_reads                     a read 2 word clocks after an accepted one is refused as overlapping
gate_strobe_phases                    strobe arrival moved by 0, 31, 62 and 94 ps: adjacent passing offsets
                                      train every time, the same up and down, as the model predicts
centre_from_code0                     a strobe path 10 ps later: the run is recorded from code 0
apb_errors                            unmapped and reserved accesses answer PSLVERR and change nothing
insertion_plus_55ps                   55 ps more strobe insertion ends in class 4 (clipped eye)
slow_delay_table                      the slow corner's delay table trains beat n, not beat n + 1
gate_launch_timing                    every launch lands at the command plus rl + gate_offset / 8 word clocks
selftest                              PRBS_ERR 0 and a band that matches the model
scan_short_burst_alone                short_burst at every close changes no scan point, fills its own map
                                      and leaves no gate sweep band
host_window_2_late                    gate_offset 2 slots past the trained one: the host read is lost, no
                                      word reaches the host, the next read at the trained offset is whole
host_window_3_late                    the same 3 slots late, where the window opens and closes short
host_window_2_early                   the same 2 slots before the trained band
reads_3_apart_long_run                64 host reads 3 word clocks apart, then the self-test: every word
                                      reaches the host in order, nothing is lost or flagged, and neither
                                      training nor the self-test raises read_lost
short_burst_clear                     a host read whose window closes short is lost and sets
                                      short_burst_seen, a write of 1 clears both, the next read is whole
                                      and leaves them clear
reads_3_apart_eight_phases            at each of the eight gate phases, 12 reads 3 word clocks apart with
                                      one window flagged short, then 12 with one burst of 14 strobe edges:
                                      that read alone is lost each time, in its place in the read order
reads_3_apart_one_strobe_missing      12 reads 3 word clocks apart, one of them with no strobe: that read
                                      alone is lost, and the next read's window is not taken for it
host_read_after_force_open_rl2        at rl 2, a read issued in the cycle after force_open falls is whole,
                                      although gate_rst returns the window toggle to 0 just before it
rl_largest_and_beyond                 rl 31 trains and its host reads are whole, rl 32 answers PSLVERR
                                      and leaves LATENCY unchanged
gate_offset_written_while_read_waits  gate_offset rewritten 3 slots later while a read waits: that read
                                      launches as issued and is whole, the next one uses the new offset
====================================  ==================================================================

5.6 Layout flow
---------------

The logic goes through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME,
platform asap7) by flow/run_flow.sh, which `make flow` and the flow bench
run. Synthesis maps at the slow corner with RVT and LVT cells, and repair
after the clock tree sees the slow and fast corners together. The script
reads back the derates of the SDC on the synthesised logic before placement
and stops there if they are under 5%. After detailed routing it times the
routed layout in one OpenSTA session per corner, with OpenRCX parasitics,
the kit's SS Liberty for slow and FF for fast, and the SDC in force, and
prints the routing violations, the four worst slacks and the smallest
derate. The design note is doc/notes/flow-stock-openroad.md.

The SDC (flow/kg_read_slice.sdc, ps and fF) holds the constraints below.
Every port budget counts from the mean clock arrival at the registers, and
every exception has a written reason in the file.

=======================  ==================================================================
Ports                    Constraint
=======================  ==================================================================
clk                      1000 ps, 5% derates early and late on cells and nets
clk4g                    virtual, 250 ps, rising with clk at the registers' mean arrival
open_req, ph[2:0]        42.5 ps before the clk4g fall 125 ps after their launch, the lead
                         that the gate bench's late read proves at every corner
word[8i+7:8i]            against word_clk[i] with the capture bench's window of that corner
                         (setup / hold 52 / 36.5 ps at slow, 36 / 52 ps at fast)
short_burst              a clock of its own, into a two-flop synchroniser
window                   at most 400 ps into the word FIFOs' write side and its synchroniser
Gray pointers            at most 500 ps between the word_clk and clk domains, no hold check
other inputs / outputs   300 ps after clk's mean arrival, 4 fF on each output
=======================  ==================================================================

The figures of the flow bench in the CI run named in the README are given
below (OpenSTA on the routed logic with the kit's Liberty, not transistors).

==============================================  =========  ==========
Figure                                          Limit      Value
==============================================  =========  ==========
routing violations after detailed routing       0          0
setup / hold slack, SS Liberty (ns)             0 / 0      -0.0503 / -0.0163
setup / hold slack, FF Liberty (ns)             0 / 0      0.0067 / 0.0144
smallest derate in force, early and late (%)    5          5.00
largest load on a word_clk port (fF)            about 4    2.74
cells after synthesis / flops                              15,253 / 2,580
CPU of the flow (minutes)                       15         53.1
==============================================  =========  ==========

Every register path between clk flops meets at the slow corner. Two
interfaces miss there. open_req and ph leave the logic 133 ps after clk's
mean arrival at the registers, against the 82.5 ps that the clk4g fall
125 ps after launch leaves with the gate's 42.5 ps lead, so the setup slack
is -50 ps. The word FIFO's write flops miss setup by 16 ps and hold by 14 ps
inside the capture bench's 88.5 ps window at slow, because the library's
flops ask about 74 ps of setup and hold together behind a word_clk tree of
about 110 ps. The request path needs its flops beside the ports without an
asynchronous reset, or a clk4g phase that gives it a further half period,
and the word capture a flop with a narrower window or a word held longer.
Both rows stand in signoff/pending with three recorded flow runs. The flow
costs 53 CPU minutes against its line of 15, about three quarters of it in
detailed routing. The planted fault drops the SDC's net derates, and the
flow reads the derates on the synthesised logic before placement, so the
fault stops there. The routed layout is drawn in doc/plots/layout.png
(tools/plot_layout.py, M3 to M7).

6 Link model
============

The link model (model/, C++17) is a bit-by-bit simulator around the
Verilated logic. The logic's outputs set the DRAM commands, the gate's slot
edges, the codes, trims, Vref and cal, and the model returns each DQ's words
with their word_clk times and the sticky short_burst. Every figure in this
section is from the model, and every error rate is an estimate with 1 ps rms
jitter and 2 mV rms noise referred to the pad. The equations are in
doc/notes/model-link-equations.md.

6.1 Equations
-------------

The channel is linear, so the pad voltage of each DQ is the superposition of
its measured step response over the bit transitions, with the aggressors'
crosstalk at the pad. dq_rx is a delay followed by a static limiting curve of
pad - Vref, A tanh(g x / A) on each side, whose slope at zero is dq_rx's
small-signal gain g and which reaches the measured settled outputs at the
pad's settled levels. Its offset and Vref act at its input, and the
sampler's offset and trim at the sampler input. A sampler clock crosses at
the DRAM's edge plus the measured pad-to-gated-strobe delay of that edge of
the burst (the first edge after the static preamble lags) plus the phase's
delay table, and the decision is taken sampler_aperture_ps later. The gate
checks the strobe at its check time, opens at its open time, cancels on a
high strobe, and closes by count, by the no-edge rule or by the time-out.
Each bit's estimated error probability is
Q(m / sqrt((2 mV x g)^2 + (s x 1 ps)^2)), with m the noiseless sample
towards the sent bit and s its local slope, and a rate is the mean over the
pattern.

6.2 Parameters
--------------

The parameter file of a corner is written by kg_params from block runs at
that corner (doc/notes/model-parameters.md). model_step.sp gives the victim
and aggressor step responses through the channel, pads and dq_rx,
model_strobe.sp the strobe's pad and gated times of every edge of a burst
after a static preamble, the preamble and release levels at the gate and the
gate's check, open and close times, model_sampler.sp the sampler's aperture,
decision time and trim table, and model_capture.sp the word clock timing.
model_strobe.sp also gives the enable of the strobe gates and the delay
from the strobe rise at the gate input to its gated edge, and model_setup.sp
gives gate_setup_ps from the enable sweep of the gate bench, run again in
each bench that writes a parameter file. The blocks bench adds the full
delay table, dq_rx's delay and gain from dq_rx_tb.sp and the worst dqs_rx
skew of its 32 seeds. The trim table is measured at 9 codes (every eighth
and 63) and interpolated.

6.3 Figures
-----------

The timing margin is the delay spanned by the one run of codes that holds
the trained code and whose estimated rate is at most 1e-12, on gapped BL16
PRBS7 traffic with beat 0 scored, worst phase, with dqs_rx's worst seed
moving each phase later in turn. The gate band is the widest run of gate-open
times, in 5 ps steps, whose check and opening both fall in the settled
preamble of every burst, whose enable comes at least gate_setup_ps before the
first strobe rise at the gate input, and whose count close comes before the
strobe release. An opening later than that is a failed trial in the model,
which passes no edge. The margin figures below were printed by the blocks
bench (kg_model margin at the codes trained on its own parameter file) in
the CI run named in the README. The band figures were printed by the gate
band bench (benches/read_slice.sh gate) of this tree in runs/band_after at
each corner's own temperature. The lowest passing code is the smallest low
end of the four runs behind the margin.

==================================================  ======  ======  ======
Figure (model)                                      tt      slow    fast
==================================================  ======  ======  ======
Timing margin at 1e-12 (UI), limit 0.2              0.426   0.327   0.350
Lowest passing code of that margin, own limit 2     0       0       11
Gate band at the corner's temperature (ps), 250     460     445     470
==================================================  ======  ======  ======

The margin scan at slow below shows the estimated rate of each phase over
the delay above code 0 at Vref code 50, and the even phase's map over delay
code and Vref, with the 1e-12 contour (`make plots`, kg_model scan on
tests/cases/model/params_slow.txt at the codes kg_train finds on it).

.. image:: plots/margin_scan_slow.png

The training trace at slow shows each trial of each stage against the word
clock (kg_train --trace on the same file).

.. image:: plots/training_slow.png

6.4 Model against transistors
-----------------------------

The lane bench runs kg_model eye on the lane's own stimulus and codes and
compares the eye width at the sampler input and the left and right margins
from each sampler clock to the nearest zero crossings of outp - outn. The
figures below are those of the lane bench in the CI run named in the README,
whose transistor lanes are the ones of section 4.

==========================================  ==============  ==============  ==============
Figure                                      tt              slow            fast
==========================================  ==============  ==============  ==============
Eye width, transistors / model (UI)         0.668 / 0.682   0.729 / 0.745   0.584 / 0.595
Eye mismatch (%), limit 20                  2.13            2.11            1.90
Sampling point error (ps), limit 5          3.08            4.94            2.86
==========================================  ==============  ==============  ==============

The model's right margin is 3 to 5 ps wider than the transistors' at every
corner, because its dq_rx has one delay for both directions while the
transistor front end passes rising crossings earlier than falling ones on
PRBS traffic (doc/notes, model-link-equations.md, section 9).

The first version of the model superposed dq_rx's large-signal output steps
and read an eye 25% narrower than the transistors at tt with a sampling
point 14 ps off, because dq_rx compresses a lone bit's swing. The pad
superposition with the front-end curve replaced it (doc/notes,
model-link-equations.md).

7 Results
=========

The results at each corner, with the run that made each figure and whether
it comes from the transistors or the model, are tabulated once, in the
README. In short, the lane carries all 128 bits at every corner with no
capture outside the gate, at the codes that the logic trained on the model.
The model's timing margin and gate band meet their rows with room at every
corner, and the model agrees with the transistor lane on the eye width and
the sampling point. Taken at the sampler's effective instant (clock crossing
plus aperture), the sampling offset at code 0 lies 4.8 ps before the eye
centre on the even phase at slow, short of the 5 ps that its own row asks,
and the model finds codes 0 and 1 inside the passing run at tt and slow, so
the delay line does not reach the left edge of the eye there. Both rows stand
in signoff/pending with the attempts on dq_rx (doc/notes,
dq_rx-added-delay.md). The energy per bit is 0.18 pJ at tt. With every wire
load doubled the lane at slow still carries every bit (section 9). The logic
routes with no violation through the stock flow and meets its slack at the
fast corner, and misses it at the slow corner on the gate request and the
word FIFO's write side (section 5.6).

8 Verification status
=====================

The benches below run in sign-off at tt, slow and fast: the lane, with its
model parameter decks, training on the model, delay pair and model
comparison, the blocks bench (channel loss and pulse check, the delay table
of both phases with the lane's clock load, the strobe path stages, dqs_rx
over 32 mismatch seeds, dq_rx with the channel's DQ, dq_rx with the sampler
over 32 mismatch seeds, the model parameter decks with the gate setup sweep,
training and the timing margin on the model), the gate band bench at -40, 25
and 110 C, the sampler bench over 32 mismatch seeds, the stand-in match
bench, the capture bench, the gate bench with its setup sweep and the
idle-high gate bench. With every wire load doubled, lane_wires2x runs at
slow and gate_wires2x at every corner and temperature (section 9). The logic
bench, the reset test and the layout flow run once. Four planted faults run
in sign-off: the sampler's swapped trim bits (sampler bench at every corner),
the gate's close request taking strobe_b in place of strobe (gate band bench
at every corner and temperature, against the model's gate band), an open_req
launched one word clock late (logic bench) and an SDC that keeps its derates
on cell delays and loses them on net delays (flow bench, flow_derate). The unit tests of the stimulus, the lane
measurement, the dq_rx eye, the delay table, the channel check, the mismatch
tool, the seed summary, the strobe skew measurement, the idle margin, the
gate setup, the parameter writer, the link model, the link loop and the
flow's report parser run in `make test`, with a check that the gate testbench and the model's setup deck
equal what their generator (tools/dqs_gate_tb.py) writes.

Outside sign-off, each block's shortest bench ran once at four crossed
corners inside the specification's ranges: ss at -40 C, ff at 0.665 V and
110 C, and tt with R and C at 0.85 and at 1.15 (`make crossed`, doc/notes,
crossed-corners.md). The sampler bench's operating point failed at ss and
-40 C until the bench got the shunt that its other decks carry, and pad_odt's
disabled leg read 6 kohm at ff and 110 C, so its switch is now RVT. After the
receiver's idle offset moved into its first stage, dqs_rx's own bench and
the gate idle bench were run again at ss, 0.665 V and -40 C, with no failed
check and an idle margin of 21.2 mV over the 32 seeds, and at ff, 0.665 V and
110 C, where dqs_rx's duty-cycle error of 3.6 ps and skew of 3.6 ps still
miss its bench's 2 and 3 ps and the gate idle bench's forced-open control
shows no spurious edge. The tt crossings were not run again.

The dqs_rx attempts at ff, 0.665 V and 110 C, three of them, are recorded
in doc/notes, dqs_rx-fast-hot.md, and none was kept. The strobe_delay cell
was changed so that the first edge after an idle strobe steps like a burst
edge at the coarse seams (doc/notes, delay-first-edge.md), and word_clock
and deser4 so that a doubled wire moves the capture timing by a few ps
(doc/notes, capture-wires2x.md).

9 Doubled wire loads
====================

No analog block of the slice is drawn on ASAP7, so its layout step is a study
in which every estimated wire load is doubled (wire_scale = 2). This covers
the 0.15 fF on every local net of every cell, the 12 fF spine of each phase
clock, the burst_start spine and clear inputs, the word_clk load, and the
wires of the stand-ins and model decks. The pad capacitance, the delay line's
designed loads, dq_rx's delay capacitors, the channel and the DRAM model stay
as they are. The bench lane_wires2x runs the lane bench at slow with its model
decks, training, delay pair and transient all at 2x, so the codes follow the
loads, and gate_wires2x runs the gate band bench at every corner and at -40,
25 and 110 C. Unless a run is named, the 1x and 2x figures below come from
the same clean-clone CI run as the README's results (lane, gate,
lane_wires2x and gate_wires2x benches).

9.1 Gate band
-------------

The table gives the model's gate band in ps at 1x (gate.band_ps) and 2x
(gate_wires2x.band_ps). Each band is computed by the model from transistor
runs of model_strobe.sp and model_setup.sp at that corner and temperature.

===========  ==============  ==============  ==============
Temperature  tt, 1x / 2x     slow, 1x / 2x   fast, 1x / 2x
===========  ==============  ==============  ==============
-40 C        475 / 465       470 / 465       470 / 465
25 C         460 / 450       465 / 450       455 / 445
110 C        430 / 420       445 / 425       380 / 375
===========  ==============  ==============  ==============

No band moves by more than 5%, and every one meets the 250 ps of the 1x
row. At slow and 110 C the band loses 20 ps at its early end (band_low_ps
-215 and -195 ps against beat 0, band_high_ps 230 ps at both scales). At 2x
the opening comes 15.4 ps later after the strobe check (gate_open_ps less
gate_check_ps, 43.3 and 58.7 ps), so an early opening's check falls before
the settled preamble. The late end is held by the opening's limit at the
first rise, and the longer setup (2.4 and 4.7 ps) does not reach it.

9.2 Lane at slow
----------------

The table compares the lane bench at slow (1x) with lane_wires2x. Both
trained the logic on their own model and ran the transistor lane on its
codes. The delay line's insertion and range at 1x come from the blocks
bench's full table, and at 2x from the lane's sparse table (model_delay.sp
at codes 0, 8, ..., 120 and 127).

=================================================  ===========  ===============  ===============
Figure                                             Source       1x               2x
=================================================  ===========  ===============  ===============
Bit errors / bits compared                         transistors  0 / 128          0 / 128
Sampler clocks outside the gate / missing          transistors  0 / 0            0 / 0
Gate open / close margin (ps)                      transistors  101.9 / 72.8     225.2 / 114.5
Eye width at the sampler input (UI)                transistors  0.730            0.723
Eye width on the same stimulus (UI)                model        0.745            0.745
Sampling margin left / right (ps)                  transistors  33.1 / 47.9      34.1 / 45.2
The same margins (ps)                              model        32.7 / 51.5      36.7 / 47.4
Sampling point error, model to transistors (ps)    both         3.60             2.61
Sampling offset at code 0, even / odd (ps)         transistors  -4.8 / -20.3     +7.7 / -8.0
Word setup / hold at word_clk (ps)                 transistors  67.8 / 50.9      81.7 / 33.7
Capture model deck, failed checks                  transistors  0                0
Energy per bit (pJ)                                transistors  0.146            0.150
Strobe pad to sampler clock at code 0, even / odd  transistors  51.6 / 54.4      63.9 / 67.0
Delay line insertion at code 0 (ps)                transistors  31.5             41.7
Delay range, codes 0 to 127 (ps)                   transistors  354.4            452.3
Trained even / odd code, gate offset               model        10 / 12, 9       6 / 8, 8
Training (word clocks)                             model        1345             1212
=================================================  ===========  ===============  ===============

The strobe path at code 0 is the lane's strobe path less its code's delay
from delay_pair.sp. The figures that moved by more than 10% are explained
below.

- The gate open margin grows by 121%, because training on the 2x model
  chose gate offset 8 in place of 9, one slot (125 ps) earlier. In that
  model the opening comes 18.4 ps later after its slot (gate open 68.4
  against 50.0 ps in kg_params) and the setup is 4.7 ps against 2.4. Which
  of these moved the trained offset was not traced.
- The close margin is set by the last odd clock's high time less the
  decision time, and it grows by 57% with the gate's later close at 2x
  (doc/notes, wires-doubled.md, for the nets behind it).
- The strobe path at code 0 grows by 12.2 ps on the even phase and 12.6 ps
  on the odd (in the study of the first cells, 8.1 ps of it lay in
  strobe_delay's output driver into the doubled phase clock spine), while
  dq_rx's delay grows by 1.7 ps. The sampling
  offset at code 0 therefore moves from 4.8 ps before the eye centre to 7.7
  ps after it on the even phase, the delay line no longer reaches the left
  edge of the eye there, and the trained codes fall from 10 / 12 to 6 / 8.
- The word hold falls by 34%, to 33.7 ps, still above the 20 ps of the 1x
  row. With the first capture cells it fell to 14.0 ps (section 9.3).
- The delay range grows by 28%. The largest single-code step at 2x is not
  measured in sign-off. With the revised strobe_delay cell a full table at
  2x and slow read seams of 4.8 to 6.4 ps against the 4 ps of the 1x row,
  and code 127 2.2 ps before code 126 on both legs (doc/notes,
  delay-first-edge.md, outside sign-off), where the first cell read 8.33 ps.
- The sampling margins move by less than 10%, and the training takes 10%
  fewer word clocks, because the searches end at lower codes.

The eye width moves by less than 1% and no bit is lost. No containment
margin goes negative, and the capture model deck passes every check at 2x.
The 2x delay step is the one figure of the study above its 1x limit. The
specification asks only for a report at 2x, and no row judges it.

9.3 Capture checks at 2x
------------------------

model_capture.sp checks every word and the shut of every deser4 slot enable
within 40 ps of its falling phase clock. With the first capture cells, 32
slot enables shut 45 ps after the clock at 2x and slow and one word hold
read 15 ps, because every stage of deser4's close path and of word_clock's
nine-inverter chain was a minimum gate loaded mostly by its own wire.
word_clock now has three stacked stages, a taper and a 16-fin driver, and
deser4's window and slot stacks are wider, so a doubled wire moves word_clk
and the slot close by a few ps (doc/notes, capture-wires2x.md, three
attempts). In every 1x mode the bench stops on a failed check, and
lane_wires2x prints the count as capture_check_errors.

9.4 CPU time
------------

In the CI run, lane_wires2x took 11.8 CPU minutes against a line of 12, and
the nine gate_wires2x runs 0.87 to 1.04 CPU minutes each and 8.5 in all,
against a line of 9. The locked band row takes each corner at its own
temperature, and three own rows take each corner at the other two.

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

While the gate is closed, dqs_rx adds an offset of about 65 mV towards high
at its input, so a released strobe reads high. The gate opens inside the
2 tCK static preamble, at one of eight 125 ps slots of the controller's 4 GHz
clock (clk4g), and only if the received strobe is low just after that slot
edge, so a request whose slot falls in the released gap is cancelled. The
strobe check sits in the last stage of the open path. Opening switches the
idle offset off. The gate passes the rising strobe edges to the even leg at
once and the falling edges to the odd leg from the first high strobe on, so
neither leg sees an edge at opening. It counts eight edges of the odd clock at
the samplers and closes after the last, so the final decision completes
before the odd clock falls. When the strobe stops early, the gate closes
inside the postamble once no strobe edge has come for two clk4g half-cycles
after the first counted edge, and sets the sticky short_burst flag. A
time-out 21 clk4g half-cycles after opening stays as a backstop and also sets
short_burst. Every close waits for the strobe to be low.

word_clock raises word_clk after the odd decisions of beats 7 and 15, so the
second word of a gapped burst needs no strobe edge after beat 15. Its rising
edge falls in the middle of the window in which all eight word bits are
stable, and the logic's FIFO writes on that edge. The word of a DQ is
{odd q3, even q3, odd q2, even q2, odd q1, even q1, odd q0, even q0}, with
even q0 the first beat of a burst.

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
                last_odd gstrobe gstrobe_b gate_open burst_start
                short_burst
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
named in the block's design note in doc/notes. The dqs_rx, dq_rx, stage and
delay-line figures are those that the blocks bench of sign-off printed in the
CI run named in the README.

======================================  ==========  ==========  ==========  ==============================
Figure                                  tt          slow        fast        Testbench
======================================  ==========  ==========  ==========  ==============================
pad_odt on resistance at 250 mV (ohm)   40.7        50.9        32.8        pad_odt_tb.sp
dqs_rx pad to strobe, worse edge (ps)   12.6        15.2        10.8        dqs_rx_mismatch.sp
dqs_rx idle offset towards high (mV)    65.5        79.9        59.7        dqs_rx_mismatch.sp
dq_rx pad to outp - outn (ps)           21.1        26.0        17.3        dq_rx_tb.sp
dq_rx eye at its output (UI)            0.719       0.768       0.636       dq_rx_tb.sp
dq_rx gain, slope ratio                 1.75        1.06        2.55        dq_rx_tb.sp
dq_rx supply current (uA)               635         491         837         dq_rx_tb.sp
dqs_gate strobe check to opening (ps)   39.9        53.5        30.8        dqs_gate_tb.sp
dqs_gate close after 8th odd edge (ps)  83.9        114.1       64.3        dqs_gate_tb.sp
dqs_gate close after 14 edges (ps)      278.6       290.5       270.6       dqs_gate_tb.sp
dqs_gate time-out after slot (ps)       2718        2750        2697        dqs_gate_tb.sp
gating, strobe to gstrobe (ps)          3.6         4.6         2.9         strobe_stages.sp
delay path at code 0 (ps)               13.0        16.9        11.0        strobe_stages.sp
clock driver, 8 pins and spine (ps)     9.4         13.7        6.5         strobe_stages.sp
delay range (ps)                        241.1       354.3       168.6       delay_table.sp
largest delay step (ps)                 2.33        3.80        2.20        delay_table.sp
sampler decision at 10 mV (ps)          40.4        52.0        31.2        sampler_tb.sp
sampler trim range, differential (mV)   -169/+163   -144/+139   -198/+193   sampler_offset.sp
sampler clock pin (fF)                  0.31        0.27        0.37        sampler_tb.sp
word setup / hold at word_clk (ps)      43/47       52/37       36/52       capture_tb.sp
======================================  ==========  ==========  ==========  ==============================

The gate's close after 14 edges is measured from the last strobe edge and
must end inside the 375 ps postamble. dq_rx's gain and current miss the
architecture's lines of about 2 and about 400 uA, because its first stage is
dqs_rx's, which was sized for the strobe receiver's delay and skew (doc/notes,
dq_rx-energy.md and dq_rx-gain-spread.md). The energy per bit row is met with
room (section 5).

The gate's no-edge close has one limit. When the odd path from gstrobe_b to
last_odd is longer than about 140 ps at slow (about delay code 20), a full
burst is closed before its eighth odd edge is counted and short_burst is set
(doc/notes, dqs_gate-short-burst-close.md). signoff/pending lists it.

3.2 Strobe path budget
----------------------

The stage budget of the architecture, section 4, is compared below with the
block figures of section 3.1. dqs_rx is measured with the channel's own
strobe, and dq_rx with the channel's own DQ.

=============================================  ======  ======  ======  ======
Stage                                          tt      budget  slow    budget
=============================================  ======  ======  ======  ======
dqs_rx                                         12.6    12      15.2    15
gating                                         3.6     5       4.6     6
delay path at code 0                           13.0    15      16.9    19
driver into the sampler clock pins             9.4     12      13.7    15
strobe path, pad to clock pins                 38.6    44      50.4    55
less the DQ path through dq_rx                 -21.1   -20     -26.0   -25
=============================================  ======  ======  ======  ======

dqs_rx misses its line by 0.6 ps at tt and 0.2 ps at slow with the gate's
strobe inputs as its load, and every other strobe stage beats its line, so the
strobe path stays 5 to 6 ps inside its budget. dq_rx stays slower than its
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
(doc/notes, lane-stand-in.md). word_clk drives its FIFO clock load of 4 fF.
clk4g, open_req, the reset and every code reach the slice through a series
resistor with real edges. Every bit of both words of every burst is read at
its word_clk edge and compared with the bit sent. The eye, the sampling
margins and the sampling offset are taken on the zero crossings of
outp - outn at the sampler inputs. The run uses the trapezoidal method, the
sparse solver and a step of at most 3 ps, and fails unless it reaches its
stop time (doc/notes, lane-time-step.md and lane-cpu-budget.md).

The sampling offset at code 0 of each phase is the sampler clock crossing
less the centre of the outp - outn eye of its own beat, worst over every beat
of the gapped bursts, beat 0 included. The lane runs at its own codes, so
benches/delay_pair.sp measures, at the same corner and with the lane's
loads, how much later each phase's code clocks than code 0, and that delay is
taken off.

4.1 Codes
---------

The logic and the model are not built yet, so the lane's codes at each corner
come from a recorded sweep of one-burst lanes at that corner
(benches/code_sweep.sh, `make sweep`, tables in tests/cases). The gate sweep
was run at delay code 16 and the delay sweep at gate slot 4. `code_sweep.sh
CORNER pick` writes the corner's code table from the two sweeps: the passing
slot with the largest opening margin, and for each phase the code at which
its mean sampling offset from the eye centre crosses zero. The sweeps ran
with a 3 ps step ceiling, before the fast lane showed that the deck needs
2 ps (doc/notes, lane-time-step.md).

The gate sweep gives the opening margin of each slot (none where the gate
cancelled the opening, so that no bit was captured).

====  ============  ============  ============
Slot  tt            slow          fast
====  ============  ============  ============
0     cancelled     cancelled     cancelled
1     cancelled     cancelled     cancelled
2     cancelled     cancelled     cancelled
3     146 ps        157 ps        139 ps
4     240 ps        231 ps        245 ps
5     109 ps        99 ps         115 ps
6     -11 ps        -19 ps        stopped
7     cancelled     cancelled     cancelled
====  ============  ============  ============

Slots 0 to 2 fall in the released gap. The idle-high receiver reads the
released strobe high there, so the gate cancels each of them. Slot 6 opens
after the first strobe edge, and slot 7 finds the strobe high. At fast the
one-burst lane of slot 6 stopped at a 3 ps step ceiling and ran at 2 ps
(doc/notes, lane-time-step.md). Every opening slot carried all 16 bits.

The delay sweep gives the mean offset of each phase's sampler clock from the
eye centre (even / odd, ps).

====  ============  ============  ============
Code  tt            slow          fast
====  ============  ============  ============
0     -50.3/-52.5   -41.9/-43.1   -56.3/-58.9
8                   -20.1/-21.2
16    -20.0/-22.1   +1.7/+0.5     -34.1/-36.7
24    -4.6/-6.8     +24.6/+23.3
28    +3.0/+0.9
32    +10.4/+8.3                  -12.9/-15.5
40                                -2.0/-4.6
48                                +8.5/+5.9
====  ============  ============  ============

Code 0 lost 2 of 16 bits at fast, where it samples about 56 ps before the eye
centre. The codes picked are 26 and 28 at tt, 15 and 16 at slow and 41 and
43 at fast (even and odd), with gate slot 4 at every corner.

5 Results
=========

The results at each corner, with the run that made each figure, are
tabulated once, in the README. In short, the lane carries all 128 bits at
every corner with no capture outside the gate, at the codes of its recorded
sweeps. The sampling offset at code 0 is 22 ps or more before the eye centre
on the worst beat of either phase, beat 0 of the gapped bursts included, so
every phase can be centred by a delay code. The delay line, channel, capture
path, gate, dqs_rx skew, dq_rx and the combined offset trim meet their rows
at every corner. The energy per bit is 0.18 pJ at tt, of which dq_rx takes
about 0.06 pJ.

6 Verification status
=====================

The benches below run in sign-off at tt, slow and fast: the lane, with its
delay pair for the sampling offset at code 0, the blocks bench (channel loss
and pulse check, the delay table of both phases with the lane's clock load,
the strobe path stages, dqs_rx over 32 mismatch seeds, dq_rx with the
channel's DQ, and dq_rx with the sampler over 32 mismatch seeds), the sampler
bench over 32 mismatch seeds, the stand-in match bench, the capture bench, the
gate bench and the idle-high gate bench. The planted sampler fault (two trim
bits with swapped weights) reruns the sampler bench at every corner. The block
testbenches of pad_odt and dqs_rx and the sampler's trim sweep and decision
benches ran at each corner while the blocks were designed, with the results
of section 3.1, and are not part of sign-off. The unit tests of the stimulus,
the lane measurement, the dq_rx eye, the delay table, the channel check, the
mismatch tool, the seed summary and the strobe skew measurement run in
`make test`.

Outside sign-off, each block's shortest bench ran once at four crossed
corners inside the specification's ranges: ss at -40 C, ff at 0.665 V and
110 C, and tt with R and C at 0.85 and at 1.15 (`make crossed`, doc/notes,
crossed-corners.md). The sampler bench's operating point failed at ss and
-40 C until the bench got the shunt that its other decks carry, and pad_odt's
disabled leg read 6 kohm at ff and 110 C, so its switch is now RVT.

The following were not run: every doubled-wire run, the logic, the link model
and the flow, and three of the four planted faults. signoff/pending lists
each of them.

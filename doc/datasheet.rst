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
phase with its own 7-bit code. The even clock samples the beats after rising
strobe edges and the odd clock those after falling edges. Each sampler
decision is held in a capture latch and steered into one of four slots of its
phase's deser4, so every DQ delivers an 8-bit word per 1 ns word clock.

The gate opens inside the 2 tCK static preamble, at one of eight 125 ps slots
of the controller's 4 GHz clock (clk4g), and only if the received strobe is
low at that slot edge. It passes the rising strobe edges to the even leg at
once and the falling edges to the odd leg from the first high strobe on, so
neither leg sees an edge at opening. It counts eight edges of the odd clock at
the samplers and closes after the last, so the final decision completes
before the odd clock falls. A burst that brings fewer edges is closed 21 clk4g
half-cycles after opening, which sets the sticky short_burst flag.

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
dqs_rx          dqs_t dqs_c strobe strobe_b                                 PMOS-input strobe receiver
dqs_gate        strobe strobe_b clk4g open_req ph0 ph1 ph2 force_open rst   receive-enable gate
                last_odd gstrobe gstrobe_b gate_open burst_start
                short_burst
strobe_delay    in in_b e0..e6 o0..o6 clk_even clk_odd                      two-leg delay line, 16 taps, 8-step
                                                                            interpolators
sampler         in ref clk cal t0..t5 q qb                                  PMOS-input StrongARM with 6-bit trim
capture_latch   s r q qb done                                               NOR SR latch, done = s or r
deser4          d clk clr q0 q1 q2 q3                                       1:4 slot latches of one phase
word_clock      done clr word_clk                                           word strobe from odd decisions 4 and 8
==============  ==========================================================  =========================================

capture_latch has one port more than the plan, because nothing else could
drive word_clock's done input (design review, DR22).

3.1 Block figures
-----------------

The figures below come from each block's own testbench, on transistors. The
bench and run folder are named in the block's design note in doc/notes.

======================================  ========  ========  ========  ==============================
Figure                                  tt        slow      fast      Testbench
======================================  ========  ========  ========  ==============================
pad_odt on resistance at 250 mV (ohm)   40.1      48.9      33.0      pad_odt_tb.sp
dqs_rx delay rise / fall (ps)           15.6/16.2 20.6/19.7 12.1/13.4 dqs_rx_tb.sp
dqs_rx duty-cycle error (ps)            0.5       0.9       1.3       dqs_rx_tb.sp
dqs_gate opening after slot edge (ps)   65 to 72  88 to 97  50 to 55  dqs_gate_tb.sp
dqs_gate close after 8th odd edge (ps)  78.6      107.2     60.1      dqs_gate_tb.sp
dqs_gate time-out after opening (ps)    2644      2651      2640      dqs_gate_tb.sp
sampler decision at 10 mV (ps)          31.7      42.3      24.1      sampler_tb.sp
sampler trim range, differential (mV)   -149/+146 -134/+130 -175/+172 sampler_offset.sp
sampler clock pin (fF)                  0.31      0.27      0.37      sampler_tb.sp
word setup / hold at word_clk (ps)      43/47     52/37     36/52     capture_tb.sp
======================================  ========  ========  ========  ==============================

The gate's figures come from its bench on the trapezoidal method, the sparse
solver and a 2 ps step at every corner (doc/notes, dqs_gate-design.md,
section 3). The sampler's come from its benches with the real capture latch
as load (doc/notes, sampler-results.md).

3.2 Mismatch
------------

Threshold mismatch is applied as a seeded offset on every device of a block,
27 mV for one fin falling as 1/sqrt(fins), by build/bin/kg_mismatch. Two
benches loop over 32 fixed seeds at every corner. The sampler bench trims each
seed by a binary search of the trim code with the input tied to Vref, as the
offset stage does, and then measures the residual input-referred offset. The
dqs_rx loop drives the receiver with the channel's own strobe and measures
the skew between the edges that make the even and the odd sampler clocks.
Their figures are given in the README's results table, from the CI run named
there.

The sampler's trim is a 6-bit capacitive DAC. Measured with in and ref moved
in opposite directions, as the DQ front end will drive them, it spans about
+-130 mV at slow with steps of 3.5 to 4.5 mV. With ref held, its positive end
stops near +111 mV at slow (doc/notes, sampler-trim-range.md).

dqs_rx misses its own skew row of 10 ps on the worst of 32 seeds. Its 6-fin
mirror loads add about as much skew as its 16-fin input pair, about 8 ps rms
in all at tt against the 4.8 ps of the plan (doc/notes, dqs_rx-mismatch.md).

4 Lane
======

The transistor lane (benches/lane.sp) drives PRBS7 from the DRAM model through
the coupled channel and the receiver pads into one DQ and the strobe path. It
sends 128 bits in eight BL16 bursts, each with its 2 tCK static preamble and
1.5 tCK static postamble. Reads are 3 ns apart, except that burst 0 follows
the strobe released from the start of the run and burst 4 follows a gap of
4 ns, so two reads start from a strobe settled at the termination. Both
neighbours carry their own PRBS15 through the gaps. Vref and both phase clocks
carry all sixteen sampler loads of the byte, the seven other DQs as sampler
stand-ins on the aggressor pads, which a match bench holds within 5% of the
full cells on clock charge and Vref disturbance (doc/notes, lane-stand-in.md).
word_clk drives its FIFO clock load of 4 fF. clk4g, open_req, the reset and
every code reach the slice through a series resistor with real edges. Every
bit of both words of every burst is read at its word_clk edge and compared
with the bit sent. The run uses the trapezoidal method, the sparse solver and
a step of at most 2 ps, and fails unless it reaches its stop time (doc/notes,
lane-time-step.md and lane-cpu-budget.md).

4.1 Codes
---------

The logic and the model are not built yet, so the lane's codes come from a
recorded sweep of one-burst lanes at tt (benches/code_sweep.sh, tables in
tests/cases). The gate sweep was run at delay code 0 and the delay sweep at
gate slot 4.

====  ======  ========  ==================  ===========================
Slot  Errors  Compared  Gate open margin    Note
====  ======  ========  ==================  ===========================
0     0       16        -208 ps             opens in the released gap
1     0       16        -76 ps              opens in the released gap
2     0       16        42 ps
3     0       16        174 ps
4     0       16        215 ps              used
5     0       16        83 ps
6     0       16        -35 ps              opens after the first edge
7     0       0         none                strobe high at the slot
====  ======  ========  ==================  ===========================

Slots 0 and 1 carry every bit because the released strobe idled low, which is
the case that the gate-open containment row is there to catch.

The delay sweep gives the offset of the even clock from the centre of the DQ
eye at the sampler input.

====  ======  ========  ===================
Code  Errors  Compared  Even clock to centre
====  ======  ========  ===================
0     0       16        +11.7 ps
8     0       16        +26.2 ps
16    0       16        +40.8 ps
24    1       16        +55.3 ps
====  ======  ========  ===================

The clock is late at every code, so code 0 is used for both phases and the
passing run is clipped at code 0 (design review, DR2 and DR21).

5 Results
=========

The results at each corner, with the run that made each figure, are
tabulated once, in the README. In short, the lane carries all 128 bits with
no capture outside the gate at tt and fast, and loses bits at slow, where the
sampler clock sits well after the eye centre at code 0 because the strobe
insertion is about 100 ps. The delay line, channel, capture path, gate and
sampler offset meet their rows at every corner. The dqs_rx skew over mismatch
seeds misses its own row at every corner.

6 Verification status
=====================

The benches below run in sign-off at tt, slow and fast: the lane, which also
gives the strobe insertion at code 0, the blocks bench (channel loss and pulse
check, the delay table of both phases with sixteen sampler clock pins, and
the dqs_rx skew over 32 mismatch seeds), the sampler bench over 32 mismatch
seeds, the stand-in match bench, the capture bench and the gate bench. The
planted sampler fault (two trim bits with swapped weights) reruns the sampler
bench at every corner. The block testbenches of pad_odt and dqs_rx and the
sampler's trim sweep and decision benches ran at each corner while the blocks
were designed, with the results of section 3.1, and are not part of
sign-off. The unit tests of the stimulus, the lane measurement, the delay
table, the channel check, the mismatch tool, the seed summary and the strobe
skew measurement run in `make test`.

The following were not run: every doubled-wire run, the logic, the link model
and the flow, and three of the four planted faults. signoff/pending lists
each of them.

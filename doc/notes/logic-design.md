# Read slice logic design notes

## 1 Design

The logic is synthesisable SystemVerilog in rtl/, one module a file, with top `kg_read_slice` (NUM_DQ = 8) on the 1 GHz clk. It contains the APB registers, the gate launch, one word FIFO per DQ, the host read path with its accounting, a shared read engine, the training sequencer and the self-test. It uses no package and no include file, so the files can be compiled in any order. Control, status, every register that APB reads and every output have an asynchronous active-low reset. Storage that is written before it is read has none, and the design contains no latch and no initial block. The storage, the pipeline stages and the flow's figures are described in doc/notes/logic-size-and-timing.md.

The modules are listed below.

| Module | Contents |
|---|---|
| kg_read_slice | top, output selection, host reads, gate_rst |
| kg_apb_regs | register map, PSLVERR decode, sticky status |
| kg_gate_ctrl | open_req launch and ph from dram_rd, captured with the command |
| kg_word_fifo | 8-word FIFO from word_clk to clk with Gray pointers, each word tagged with the window toggle |
| kg_read_account | window, word and short_burst accounting of host reads |
| kg_sync2 | two-flop synchroniser |
| kg_read_engine | issues reads, pops and checks words, PRBS7 reference and self-synchronised check per DQ |
| kg_run_search | coarse and bisecting search of one passing run of codes |
| kg_trainer | offset, centre, gate, fine and Vref stages |
| kg_selftest | PRBS7 check, 2D margin scan, gate-offset sweep |

Training and the self-test share one read engine. A run of the engine flushes the FIFOs, issues a set number of reads with a pattern for the first read and one for the rest, keeps a minimum spacing in clk cycles from the previous read, and pops one word from every DQ per cycle. The engine reports errors per DQ and phase, the ones count of each phase (for the offset stage), the bit error count of all bits and of each phase, whether any word arrived, whether the first word row was right, and whether short_burst was seen. It waits rl + gate_offset / 8 + 11 clk cycles after its last read, as captured at that read, which is 16 at rl 4 and gate_offset 8 to 15. Every word still missing then counts as wrong in all its bits, in the total and in each phase's count. A run can open with a lead-in read whose words must arrive but are not scored. The first read of a run follows a released strobe, so its beat 0 carries the first-edge lag, and the lead-in keeps that lag out of the seamless measurements.

The engine checks words in one of two ways. Bit-aligned runs compare each word with its expected value: 8'h55 for pattern 1, and for patterns 2 and 0 the next eight bits of a PRBS7 generator per DQ (x^7 + x^6 + 1 as in the model's generator, beat 0 in bit 0), restarted at seed DQ + 1 on every pattern-2 read and continued by pattern 0. Self-synchronised runs check each phase of each DQ on its own stream of decisions, carried across words and reads, as described in section 5.2.

## 2 Registers

The registers sit on APB with pclk = clk, zero wait states (PREADY is always high) and 32-bit data. PRDATA is driven only in the access phase of a read and is zero otherwise. The address and the written value are decoded in the setup phase, so the master must hold paddr and pwdata from the setup phase, as APB requires. An access to an unmapped address, a write of a reserved value, a write to a read-only register and a write of a programmed value while training or the self-test runs all return PSLVERR and change nothing. The register map is given in the following table.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0x00 | CTRL | W, bit 2 R | bit 0 train_start, bit 1 selftest_start (pulses, read as 0), bit 2 force_open. Both starts together are reserved. |
| 0x04 | STATUS | R, W1C | bit 0 train_busy, 1 train_done, 2 train_fail, 6:4 failed stage, 11:8 result class, 12 read_refused, 13 read_overlap, 14 short_burst_seen, 15 selftest_busy, 16 selftest_done, 17 centre_from_code0, 22:18 stages passed (offset in bit 18 to vref in bit 22), 23 read_lost. Writing 1 to bits 12 to 14 clears them, and writing 1 to bit 23 clears it and READ_LOST. |
| 0x08 | LATENCY | RW | rl[5:0] (reset 4, supported 2 to 31, other values reserved), gate_offset[13:8] (reset 8) |
| 0x0C | DELAY | RW | even_code[6:0], odd_code[14:8] (reset 0) |
| 0x10 | VREF | RW | vref_code[6:0] (reset 50, above 100 reserved) |
| 0x14 | TRAIN_WCK | R | clk cycles from train_start to the last trained code or the failing result |
| 0x18 | CENTRE | R | fine stage runs: even low[6:0], high[14:8], odd low[22:16], high[30:24] |
| 0x1C | GATE_SCAN | R | gate stage band low[5:0], high[13:8], valid bit 15, self-test band low[21:16], high[29:24], valid bit 31 |
| 0x20 | SCAN_CTRL | RW | row[3:0] of the margin scan that the next scan keeps, 11 to 15 reserved |
| 0x24 | SCAN_DATA | R | scan row kept by the last self-test (section 6) |
| 0x28 | PRBS_ERR | R | bit errors of the self-test's PRBS7 check, all DQs, missing words included |
| 0x34 | SCAN_SB | R | bits 15:0, short_burst seen at each point of the scan row kept by the last self-test (section 6) |
| 0x38 | READ_LOST | R | bits 7:0, host reads lost since the last clear, held at 255 |
| 0x40 + 4 dq | TRIM | RW | trim_even[5:0], trim_odd[13:8] of DQ dq (reset 32), the trial codes while the offset stage runs and the last of them after it fails |

A start written while training or the self-test runs is refused with PSLVERR, because CTRL counts as a programmed value.

## 3 Gate launch and host reads

A read command is a one-cycle dram_rd from the host path or the read engine. kg_gate_ctrl drops a token into a line of 37 places at place rl + gate_offset / 8 - 2, carrying gate_offset % 8 and whether the host issued the read, and the line shifts one place a cycle. open_req rises for one cycle exactly rl + gate_offset / 8 clk cycles after the command, with the token's ph registered beside it. A later LATENCY write or trainer offset therefore moves only the reads issued after it (design review TR10). No token is dropped and no open_req is launched while force_open is high. rl is held to 2 to 31 by PSLVERR, so the line covers the longest lead of 38 cycles. gate_rst is held high during reset and for one cycle after it, and is pulsed for one cycle after every gate trial and whenever force_open falls, so a count left in dqs_gate from a forced window never closes a real burst.

A host read (host_rd) is accepted only when training, the self-test and the read engine are idle, force_open is low, the gate stage of the last training has passed, and the command lands at least 3 clk cycles after the previous read command. An accepted read drives dram_rd one cycle later with dram_pattern 0. Every refused read pulses host_rd_refused and sets read_refused, and one refused for its spacing also sets read_overlap. Training and the self-test clear the gate-trained condition and consume the words themselves.

### 3.1 Accounting

Host reads are judged in kg_read_account (design review TR5 and TR14). The gate's window output flips at every opening and is cleared by gate_rst. It crosses to clk through kg_sync2, and a change seen there is a window event, except in the cycle of gate_rst and the three after it, when the toggle returns to 0. A host read is accepted no earlier than the cycle of that gate_rst, and its window crosses at least four cycles after its acceptance, so the mask never hides a host window. At rl 2 a read issued in the cycle after force_open falls has one cycle to spare (host_read_after_force_open_rl2), and a copy that masked five cycles lost it. short_burst clocks a toggle flop on its rise, and that toggle crosses through kg_sync2 as well, so every short window gives one short event. The short_burst level cannot be sampled instead, because the next opening clears it 520 to 800 ps after a short close when reads are 3 cycles apart (doc/notes/logic-short-burst-toggle.md).

Every host launch enters a queue of four reads with its age in clk cycles from open_req. A window event goes to the oldest read that has no window yet and is at most 4 cycles old, and a short event marks the newest read that has a window. At age 7 the oldest read is judged. It is whole when it has a window, that window did not close short, and every FIFO holds at least two words whose window tags equal the read's window level. A whole read pops both rows to host_data with host_data_valid, one a cycle. Any other read pulses host_rd_lost, sets read_lost and adds to READ_LOST, and every DQ drops up to two head words that carry the read's tag. Reads are judged in the order they were issued, so the host_data_valid pairs and host_rd_lost pulses name each read's outcome. A read launched while the host path is not active (training, the self-test or force_open) is judged lost at the same age and drops nothing. When a host read is launched with the queue empty, the FIFOs are flushed, because any word still in them is stale.

The ages were set on the model (slow parameter file, seed 1, runs/mut). Over the whole logic bench the first word_clk of a window came 1,270 to 2,645 ps after open_req and the second 2,270 to 3,645 ps after it, and every window toggle came within 1,053 ps. Copies with the judgement at ages 6, 8 and 9 passed every case, while age 5 failed reads_3_apart_eight_phases and age 10 failed it and reads_3_apart_long_run (age 10 was run before the case with a missing strobe was added). A window limit of 3 passed and 2 failed, so ages 7 and 4 each keep one cycle for a synchroniser that resolves late. A window limit of 5 failed reads_3_apart_one_strobe_missing, because the next read's window was given to the read whose strobe never came, which handed the next read's words to the host in its place and reported the next read lost. The next read's toggle cannot cross before age 5, so 4 is also the upper bound. A copy that dropped a lost read's head words without checking the tag dropped the next read's first word after a 14-edge burst and lost 4 reads instead of 1. The window tags are therefore needed. The tag check in the whole rule was also removed in a copy, which passed every case, because the short close marks every read that the model gives fewer words.

## 4 Word FIFO crossing

Each DQ has a FIFO of 8 words written on the rising edge of its own word_clk. The write side is reset asynchronously by rst_n, because word_clk does not run before the first burst (design review DR11). The write pointer crosses to clk as a 4-bit Gray count through a two-flop synchroniser, and the read pointer crosses back the same way into the word_clk domain. The read pointer seen by the write side is stale between bursts, which only makes the FIFO look fuller than it is. A full FIFO drops the word. Each word is stored with the window toggle as it stands at its word_clk. The toggle flips at least one strobe period before a burst's first word_clk, and the next opening comes about 400 ps after the burst's last word_clk at the slow corner with reads 3 cycles apart, so the window wire into the FIFOs must arrive well inside that. The memory is read from clk only at entries whose write has already crossed. A flush moves the read pointer to the synchronised write pointer, so no signal crosses from clk into the write side except the Gray read pointer. The flow must constrain the two Gray buses and treat each word_clk as its own clock.

## 5 Training

### 5.1 Stages

Training starts on train_start and runs the stages in order. Each stage starts only when the ones before it have passed, and a failing stage records its stage number and result class and stops the stages after it. The Vref code is held at 50 until the Vref stage, so every delay and gate code is trained at 125 mV (design review DR14). The stages are given in the following table.

| Stage | Needs | Reads | Search | Pass |
|---|---|---|---|---|
| 1 offset | reset | gate forced open, dq_cal high, sampler_cal low, an unscored lead-in read and 8 scored reads, all pattern 0 and 2 cycles apart (64 decisions per sampler) | all 16 samplers at code 0, then all at code 63, then a 6-step successive approximation on the ones count | Every sampler has at least 32 ones at code 0 and fewer than 32 at code 63. The code nearest 32 ones among those measured is kept, and a tie goes to the later measurement, so decisions too quiet to give a count between 0 and 64 keep the search's last code, next to the transition (doc/notes/logic-offset-quiet-decisions.md). |
| 2 centre | offset | gate forced open, per measurement an unscored lead-in read and then 2 reads of pattern 1, or 4 reads of PRBS7 (pattern 0 throughout, checked self-synchronised), all 2 cycles apart | With pattern 1, from code 0 up in steps of 4 to the first pass, then both edges of that run. With PRBS7, the same search from the low end of the phase's own pattern-1 run, limited to that run. Each phase is judged on its own bits. | Each run is at least 6 codes wide. The codes are set to the middle of the PRBS7 run, and STATUS bit 17 is set when either run starts at code 0. |
| 3 gate | centre | per trial one pattern-2 read at least 8 cycles after the previous read, then a second pattern-2 read 3 cycles later, both compared bit-aligned, gate_rst pulsed after the trial | gate_offset up from the programmed value less 6 until a run of 2 or more passing trials ends, then down from 3 above that run until a run ends | The same run is found both ways. gate_offset is set to its middle (the later of two). |
| 4 fine | gate | 2 reads 8 cycles apart, pattern 2 then pattern 0, through the trained gate | both edges of the run around the centre stage's code, per phase | The centre code passes. The codes are set to the middle of the gapped run. |
| 5 vref | fine | as in the fine stage | from code 50 down and up in steps of 10. A side whose first step fails is bisected towards 50 until a code passes or the codes are adjacent. | Passing codes lie below and above 50. vref_code is set to the middle of the lowest and highest passing codes found. |

A trial or measurement passes only when every expected word arrived and matched, so a stopped slice fails every one of them. A gate trial also fails when short_burst was seen during it (section 5.4). The gate window spans the programmed gate_offset less 6 to plus 6 (clamped to 0 and 63), so the programmed latency must place the band within 750 ps of its prediction. The search in kg_run_search finds the lowest passing delay code in steps of 4, so it cannot step over a run of 4 codes or more. Each edge of a run is then found in steps of 8 up to the first failure and by bisection between the last pass and that failure, which costs about its distance divided by 8, plus 3 measurements. The two phases are searched side by side, each with its own code limits and its own last pass and first failure. The Vref search keeps its edges coarse. It bisects only a side whose first step of 10 fails, and that bisection stops at its first pass, so a side with no passing code costs 4 measurements (60, 55, 52 and 51 above code 50). train_done is set only in the cycle in which the Vref stage passes.

The sampler's trim DAC lowers the ones count as its code rises. On transistors, in the sampler's characterisation bench at the tt corner, the threshold at the sampler input is -161 mV at code 0, +0.25 mV at code 32 and +155.75 mV at code 63. The offset stage therefore expects a high count at code 0 and a low one at code 63, and keeps a successive-approximation bit while the count is still at least 32. A trim that raises the count ends in class 1.

### 5.2 Checks with the gate forced open

With force_open high, no gated opening pulses burst_start, so the deserialiser's beat counters are never cleared. The released strobe before the first read of a run also passes spurious edges. In the model that is one rising edge at the release and the fall into the preamble, while on transistors a released leg can chatter and the number is not known. Each spurious rising and falling edge adds one even and one odd decision, so every later word is shifted by an unknown number of even/odd pairs and straddles two bursts. Pairs left in the deserialiser by the previous run (at most 3) come first. The offset and centre stages are therefore built so that no check depends on the word alignment.

The reads of a forced-open run are issued 2 clk cycles apart, which is seamless BL16. Reads 3 cycles apart would leave the strobe released for 125 ps between the postamble and the next preamble, and the model then passes a spurious pair between bursts wherever release_high_ps is less than 125 ps plus preamble_low_ps (as in the tt parameter file from transistors, 320 ps against 345 ps). Only the first read of a run follows a released gap.

Every forced-open run opens with the lead-in read, whose two words per DQ are not scored. The checks are the following:

- The ones counts of the offset stage do not depend on the data, and skipping the lead-in keeps stale decisions made at the previous trim code out of the count.
- Pattern 1 puts ones on every even beat and zeros on every odd beat, so any shift by whole pairs leaves the expected word 8'h55 unchanged.
- PRBS7 runs use pattern 0 for every read, so each DQ's data continues across reads. Every second bit of a PRBS7 is the same PRBS7 (x^7 + x^6 + 1 is unchanged by decimation by 2), so each phase's stream obeys x[n] = x[n-7] xor x[n-6] on its own, with the taps of the model's generator. The engine keeps the last 7 decisions of each phase of each DQ and checks the 4 new decisions of every word against them. A window of 7 zeros before a bit also counts as an error, because a stuck input satisfies the recurrence. Words 2 and 3 of the run only load the history, and words 4 to 9 are checked, which is 24 checks per phase and DQ.

A shift of whole pairs leaves every check valid. The first checked history is pairs 9 to 15 of the run, so up to 9 stale and spurious pairs together are tolerated with PRBS7 and up to 8 with pattern 1, which is at least 5 spurious pairs after the worst stale count. A released strobe that chatters more than that makes every code fail, so the stage ends in class 3, never in a false pass. A self-synchronised check also passes on a phase that samples the neighbouring beat, which is why the pattern-1 run is found first and the PRBS7 run is searched only inside it (design review DR4, and section 5.3).

The gate and fine stages open the gate for every read, so burst_start clears the beat counters and their words stay compared bit-aligned.

### 5.3 Centre and Vref search faults

Two faults were found by running kg_train on the model, and both are fixed in the logic described here.

The centre stage once started its PRBS7 search at the middle of each phase's pattern-1 run and stepped up in steps of 8 with no upper limit. On the synthetic tt set at DRAM latencies of 5,252 and 5,284 ps, the even phase passed at code 49, stepped over the narrow failing region between beats to code 57 and kept passing up to code 127. At those codes it sampled the odd beat, which the model scored with about half of its bits wrong, while the self-synchronised check accepted it, because every beat of a DQ carries the same PRBS7. A probe of the search inputs in a copy of the logic confirmed that the even search saw a pass at every code from 57 to 127. The resulting run of 128 codes overflowed the 7-bit width and was reported as class 4. The PRBS7 search of each phase is now limited to that phase's pattern-1 run, which fails on the odd beat, and the width is computed with 8 bits. The search looks for the lowest passing run from the low end of the pattern-1 run, because the middle of a pattern-1 run clipped at code 0 can lie beyond the narrower PRBS7 eye. The tt parameter set with the strobe path 35 ps later ended in class 3 for that reason. When either phase has a clipped run, the stage reports class 4 ahead of the other phase's class, since both phases share the strobe insertion.

The Vref stage once stepped in tens with no bisection. On the tt parameter set from transistors it measured codes 40 and 30 passing, 20 failing and 60 failing, and ended in class 3, although code 55 passes. A side whose first step fails is now bisected towards 50 as in section 5.1.

### 5.4 Gate trials and short_burst

A gate trial fails when a short event (section 3.1) is seen at any time between its first read and the end of its settling after gate_rst, whatever its words. The gate counts the rising edges of its own gstrobe_b ahead of the delay line and closes a fixed time after the eighth, so a full burst closes by count at every delay code and short_burst marks a window that really was cut short, opened late or timed out. Every short event also sets STATUS bit 14, once per window, so a write of 1 clears it until the next short window (design review TR6). Class 7 is kept for a sweep with no band in which a trial read its first word right and saw short_burst.

The gate of the first trained slice timed both closes from the delayed odd clock, and its no-edge close ended full bursts with short_burst set once the odd path passed about 140 ps at the slow corner. The trainer then judged a trial on its words alone. That exception was removed together with the close it worked around.

### 5.5 Result classes

The result classes and the stages that record them are listed below.

| Class | Meaning | Stage | Condition |
|---|---|---|---|
| 0 | none | | training passed or has not run |
| 1 | no transition | offset | a sampler reads fewer than 32 ones at code 0 and 32 or more at code 63, so the trim acts against the sampler cell's sign |
| 2 | trim at its end | offset | a sampler reads on the same side of 32 ones at both ends of the trim range |
| 3 | no eye | centre | no passing code, or a narrow run that does not start at code 0 (also the result of more stray pairs than section 5.2 allows) |
| 3 | no eye | vref | no passing code on one side of 50 |
| 4 | clipped eye | centre | a run that starts at code 0 and is narrower than 6 codes, on either phase |
| 5 | wrong beat | fine | the centre stage's code fails on gapped bursts |
| 6 | no band | gate | no run of 2 passing offsets, or different runs up and down |
| 7 | short burst | gate | no band, and a trial read its first word right but saw short_burst |
| 8 | time-out | gate | no word in any trial |
| 8 | time-out | any other | a measurement with a missing word, or 8,000 clk cycles of training |

### 5.6 Duration

A forced-open measurement costs its reads at 2 cycles each, about 10 clk cycles for the last words to cross, and 4 cycles of sequencing. The cost of each stage is given in the following table. The counts come from the trace of kg_train on the tt parameter set from transistors at a DRAM latency of 5,190 ps (section 7), on the model. They are counted from reset release, so their total runs 9 cycles ahead of TRAIN_WCK (1,704).

| Stage | Cycles per measurement | Measurements | Cycles in the run |
|---|---|---|---|
| offset | 31.5 | 8, fixed | 252 |
| centre, pattern 1 | 20 | 13 | 257 |
| centre, PRBS7 | 23 | 13 | 302 |
| gate | 23 passing, 28.5 failing | 19 | 492 |
| fine | 24 | 12 | 290 |
| vref | 24 | 5 | 120 |
| total | | 70 | 1,713 |

The longest training measured took 1,755 cycles (tt parameter set, DRAM latency 5,284 ps). The cost grows with the width of the eye and of the Vref run by about one measurement for every 8 codes or 10 Vref codes, with the distance of the band from the programmed gate_offset by one trial an offset, and by up to 3 measurements for each side of the Vref search that is bisected.

## 6 Self-test

selftest_start runs three parts at the registered settings and then sets selftest_done. The PRBS7 check issues 8 reads (a gapped pattern-2 read, then pattern 0 reads 3 cycles apart) and stores the bit error count, missing words counted as errors, in PRBS_ERR. The margin scan sets both delay codes to 8c for c = 0 to 15 and the Vref code to 10r for r = 0 to 10, and runs 2 gapped PRBS7 reads at each of the 176 points. The gate sweep runs a gate trial at every offset from 0 to 63 and keeps the widest passing run in GATE_SCAN bits 29:16, with bit 31 set when any offset passed. A sweep trial fails on short_burst as a training trial does. The registers are not changed.

A scan point passes a phase when that phase's bit error count over the point's reads is zero, missing words counted in every bit. short_burst does not fail a scan point, because it says nothing about the eye at that code. It is kept for each point in its own map instead. The scan measures all 176 points, but keeps only the row that SCAN_CTRL names as the scan passes it, so a whole map takes 11 self-tests with SCAN_CTRL written before each. The kept row is read through SCAN_DATA and SCAN_SB as shown below.

| Register bits | Contents for row r in SCAN_CTRL during the scan |
|---|---|
| SCAN_DATA 15:0 | bit c set when the even phase passed at code 8c and Vref code 10r |
| SCAN_DATA 31:16 | bit 16 + c set when the odd phase passed at code 8c and Vref code 10r |
| SCAN_SB 15:0 | bit c set when short_burst was seen at code 8c and Vref code 10r |

The whole self-test took 5,876 clk cycles in the logic bench on the model (section 7). The gate sweep's trials at high offsets wait longer than before, because the engine's wait follows the launch lead.

## 7 Verification

The following checks were run on the logic in rtl/ as it stands.

| Check | Command | Result |
|---|---|---|
| lint | `make logic-lint` (verilator --lint-only -Wall) | no warning |
| synthesis | `make logic-synth` (Yosys read_slang, synth -top kg_read_slice) | no error, no latch, 13,508 generic cells and 2,580 flops, 846 of them with reset (17,004 and 3,003 before the cuts of doc/notes/logic-size-and-timing.md), log in build/logic/synth.log |
| reset test | `make logic-reset` (benches/logic_reset.sh, Icarus 13, -g2012) | reset_unknown_outputs = 0. Icarus prints "sorry" notes about constant selects in always_comb, which only widen its sensitivity. |
| Verilator build | `make logic-model` (kg_train and kg_logic_bench built from rtl/*.sv) | builds |

Training was run with kg_train on the link model (model, not transistors), seed 1, on the logic with the read accounting (runs/train_table). The tt and slow sets are the parameter files from transistor block runs in tests/cases/model, whose gate_close_ps is carried over from the first gate as that folder's notes describe. Every stage passed in every run listed below. The last column counts the short_burst flags that the loop raised, all of them in gate trials at offsets outside the band.

| Parameter set | DRAM latency (ps) | TRAIN_WCK | even_code, odd_code | gate_offset | vref_code | short_burst flags |
|---|---|---|---|---|---|---|
| tt | 5,190 | 1,543 | 17, 20 | 9 | 45 | 6 |
| tt | 5,221 | 1,543 | 17, 20 | 9 | 42 | 8 |
| tt | 5,252 | 1,545 | 17, 20 | 9 | 45 | 8 |
| tt | 5,284 | 1,571 | 17, 20 | 9 | 45 | 14 |
| slow | 5,190 | 1,368 | 10, 12 | 9 | 45 | 6 |
| slow | 5,221 | 1,346 | 10, 12 | 9 | 50 | 8 |
| slow | 5,252 | 1,370 | 10, 12 | 9 | 45 | 8 |
| slow | 5,284 | 1,398 | 10, 12 | 10 | 45 | 10 |

Against the logic before the accounting, TRAIN_WCK fell by 6 or 7 cycles, because gate trials below gate_offset 8 now wait one cycle less, and the Vref code moved at 5,221 ps (45 to 42 at tt, 45 to 50 at slow). The loop draws its noise in time, so the shift moved the Vref search's edges, which are known only to within one step of 10 codes. The section 5.6 costs come from the earlier logic. The synthetic tt and slow sets from `kg_model synth`, and the synthetic slow set with gate_close_ps raised from 82.5 to 300 ps, trained every stage at every latency on the earlier logic (TRAIN_WCK 1,536 to 1,703) and were not run again.

The logic without the changes of section 5.3 was built with the same harness and run on the tt, slow and synthetic tt sets at the same latencies. It ended in class 4 at the centre stage on the synthetic tt set at 5,252 and 5,284 ps, and in class 3 at the Vref stage on the tt set at 5,190, 5,221 and 5,284 ps. The other runs passed.

The logic bench (kg_logic_bench) with the read accounting passed all 26 cases at seeds 1 to 9 on the recorded slow and tt sets and at seeds 1 to 3 on the recorded fast set (runs/sets). Its ten cases on host reads are described in section 3.1 and in the datasheet. The earlier logic passed all 16 cases of its time at seed 1 on the recorded slow and tt sets and on the synthetic slow and tt sets (runs/final), and at seeds 2 to 9 on both recorded sets. On the slow set these include the trim out of range (class 2), the 3-sigma dq_rx offset (both trims moved 8 steps, as the model predicts), the strobe that never arrives (class 8), the 14-edge burst (class 7), whole words with short_burst at every close (class 7, with 4 of 13 gate trials delivering every word right), the strobe path 55 ps later (class 4), the strobe path 10 ps later (recorded as starting at code 0), the self-test (5,678 clk cycles, PRBS_ERR 0, band 7 to 10) and the same self-test with short_burst at every close (24 passing scan points, none changed, every point in SCAN_SB, no gate sweep band). Without the changes of section 5.3 the strobe path 55 ps later ended in class 3 on the slow set, and 7 of the 14 cases of that time failed on the tt set.

Copies of the logic were built in the working area (runs/mut) and run through the same bench on the slow set. A trainer that judges gate trials on their words alone trained to done with short_burst at every close, and a scan that also fails a point on short_burst changed 12 scan points, so each fails its own case. The planted fault tests/faults/gate_launch_late.patch failed 8 of the 16 cases on the earlier logic. Rewritten for the launch token line, where the token drops one place further back, it failed 18 of the 26 cases (runs/fault), every one of them through a failed gate stage.

Further copies tested the accounting on the slow set (runs/mut). A whole rule that ignores the short close failed short_burst_clear and reads_3_apart_eight_phases. A launch that takes ph from gate_offset at launch failed gate_offset_written_while_read_waits. A short_burst level sampled through kg_sync2 in place of the toggle missed the flagged read at ph 6 (doc/notes/logic-short-burst-toggle.md). An engine wait fixed at 16 cycles failed rl_largest_and_beyond. The ages of section 3.1 were probed the same way.

The search module was also run alone in a scratch Icarus bench, which is not part of the repository, on seven passing runs of known edges. It found each run that lies within its limits, kept the Vref edges to the rules of section 5.1 (60, 55, 52 and 51 measured above 50 when only code 50 passes) and reported no run when the passing codes lay outside its limits.

The reset test was also run, through KG_RTL_DIR, on two copies of rtl/ in the working area. A copy whose top leaves host_data out of reset read reset_unknown_outputs = 1 (host_data), and a copy with a syntax error exited 1 with no figure. A behavioural Icarus bench around an abstract DRAM, gate and samplers, which is not part of the repository, was run only on the first version of the logic, which assumed the opposite trim sign and checked forced-open words bit-aligned. The OpenROAD flow was run only in the trials of doc/notes/logic-size-and-timing.md.

## 8 Limitations

A released strobe that passes more than 5 spurious even/odd pairs before the first read of a forced-open run makes the centre stage end in class 3 (section 5.2). The number on transistors is not known.

When code 0 of one phase fails the pattern-1 check, the lowest pattern-1 run found for that phase is the next beat of the same parity, 2 UI later. On the slow set with the strobe path 55 ps later and noise seed 12, the even phase failed at code 0 by one bit and its pattern-1 run was found at codes 69 to 89. That case ends in class 4 only because the odd phase was clipped at code 0. Without a clipped phase it would end in class 3 at the centre stage or class 5 at the fine stage.

The Vref code is the middle of edges that are known to within one step of 10 codes on a side whose first step passes.

The gate window is limited to 6 offsets either side of the programmed gate_offset.

Training at rl 31 took 2,853 word clocks on the slow set (rl_largest_and_beyond), because every read waits its latency. A straight line through rl 4 (1,368) and rl 31 gives about 55 word clocks for each step of rl, which would reach the stretch row of 2,000 near rl 15. Latencies between were not run.

A LATENCY write that shortens the lead by 3 or more cycles while host reads wait can make a later read launch before an earlier one. Both still launch, but a window event may be given to the wrong read, so both can be counted lost. Two reads whose tokens meet in one place launch once, and the read that loses its launch is counted lost.

An eye 60 codes wide on both phases, a Vref search bisected on both sides and a band at the top of the gate window were not run together. By the costs of section 5.6 such a case could come close to the specification's 2,000 word clocks.

# Link loop around the Verilated logic

## 1 Design

The logic (rtl/*.sv, top kg_read_slice) is compiled by Verilator 5 into build/link and closed around the link model by a C++ harness in model/link. The harness keeps time in ps and advances one clk cycle at a time. Between clk edges it applies the slice's asynchronous inputs (word, word_clk and short_burst) in time order, and after every rising edge it reads the logic's outputs and turns them into DRAM bursts, gate windows and controls. Every loop ends on a count of clk cycles, and noise comes from the model's seeded generator, so a run repeats exactly.

The timing of the loop is listed below. clk_phase_ps is 60, as in the model and the lane.

| Event | Time |
|---|---|
| clk rising edge n | 60 + 1000 n ps |
| APB and host_rd inputs change | on the falling edge, 500 ps before the rising edge |
| pready, prdata and pslverr sampled | just before the rising edge |
| Logic outputs read | after each rising edge |
| Beat 0 of a burst at the DRAM pins | T_cmd + dram_latency_ps (5190 ps unless set) |
| Slot edge of a launch at clk edge L | L + 125 + 125 ph ps |
| word of a DQ changes | word_clk_ps less word_setup_ps, and not before the previous word_clk rise plus word_hold_ps |
| word_clk falls | on the odd decision after each rise, word_clk_ps after its sampler clock |
| short_burst set | at the close of a window that closed by the no-edge rule or the time-out |
| short_burst cleared | at the opening of the next window, or 30 ps after a clk edge with gate_rst high |

## 2 DRAM model

A read command (dram_rd) starts a burst on every DQ with the pattern that dram_pattern asks for. Each DQ owns a PRBS7 generator (x^7 + x^6 + 1, model/lib/prbs) seeded with its index plus one, and beat k of a burst is the generator's (k + 1)-th output.

| dram_pattern | Data of DQ d |
|---|---|
| 0 | the generator continues from where it stopped |
| 1 | ones on even beats and zeros on odd beats (word 8'h55) |
| 2 | the generator restarts at seed d + 1 |

A burst whose beat 0 lies 2000 ps after that of the burst before is seamless, and every other burst gets the 4 UI static preamble. A command whose burst would overlap the one before is refused and counted as a loop fault. The aggressors are the lane's plain PRBS15 streams (aggressor_bits, seeds 1 and 2) from t = 0, the same for every DQ. Fault cases change only the reads issued while force_open is low, so the offset and centre stages run as usual. Such a burst can carry 14 strobe edges, or no strobe at all (released, with no preamble).

## 3 Gate windows

A rising edge of open_req is a launch. Its slot edge goes to the model's gate_slot, and the words of the window come from capture_window with the controls in force at the launch and the capture state that the last window left. A launch while force_open is high or a window is still open is ignored and counted. gate_rst ends a window that is still open, drops its later words, word_clk edges and short_burst, returns the capture state to what it was before the window, and clears short_burst. short_burst belongs to one window, as in the revised gate, so each opening clears it and each short close latches it. The option short_burst_every_close raises it at every close of a gated window and leaves the words as the model gives them, which stands for a gate that flags bursts it did not cut. Each launch is paired with the oldest read issued with force_open low that has no launch yet, which is how the bench checks T_cmd + 1000 (rl + gate_offset / 8).

While force_open is high every strobe change passes (gate_forced), the released strobe's return to high and the next preamble fall included. The slot pointers and word_clock's count are cleared only by a gated opening, so the harness carries them, with the deser4 slots and the word_clk level, from one window to the next (CaptureState), and a forced window goes on from where the last window left them. The controls can change in that time, so the strobe changes are handed to capture_window in pieces that end on a word boundary (word_clock's count reaching a multiple of four), each with the controls in force when it is cut. At the close the edges that end no word still step the count, and the count and pointers are replayed over the edges before the close, because pieces may have run past it. A piece covers strobe changes up to 1500 ps after the clk edge that cuts it, so its words always lie in the future. A strobe that is already high when force_open rises passes as one runt rise at the opening, never at the start of a later piece.

The model rebuilds the whole line on every call, which grows with the run. Every call therefore sees a view of the line that holds only the bursts ending less than view_reach_ps before the window (the longest step response, dq_rx's delay, release_high_ps and 4 ns more), with the aggressor bits held flat before that cut. Because the crosstalk responses settle to zero, the view gives the same waveform and the same strobe at the gate inside the window, which the unit test checks against the full line.

## 4 Trial trace

kg_train --trace writes one row per trial, read from the slice's outputs. A high dq_cal marks the offset stage and a high force_open the centre stage. Gated reads belong to the gate stage until a delay code changes (fine) or the Vref code changes (vref). A forced trial ends when its controls change, and a gated trial at each gate_rst pulse. The row gives the clk cycle, the stage, the trial's value (trims of DQ0, codes as even + 128 odd, the gate offset or the Vref code), the reads and words of the trial, the words that differ from what the DRAM sent, and the wrong bits of each phase (even bits are the word's even positions). A trial passes when it delivers at least two words per DQ and read and none of them is wrong. This is the harness's own judgement, not the logic's. A gated window's words are compared in order with its burst, as the logic compares them. A forced window's words are compared bit by bit with the beat that each sampler edge met, so a word moved by spurious edges still reads right, and the bits that spurious edges sampled are not judged. Calibration words (dq_cal high) are counted but not judged.

## 5 Bench cases

kg_logic_bench runs the cases below on one parameter file. Each case prints one line, and a case that fails stays in as a MISS. Every case also fails when the loop saw a fault (a refused DRAM command, open_req held high for more than a cycle, sampler_cal raised, or a word_clk rise that came late).

| Case | Set-up | Pass |
|---|---|---|
| nominal_training | reset, train_start | done without fail, TRAIN_WCK above 0, under 2,000 and within 4 of the clk cycles that train_busy stayed high, each trained code inside the model's passing run of its phase (rate estimated at most 1e-12 on gapped traffic with 1 ps rms jitter and 2 mV rms noise at the pad, both duty-cycle orders) |
| trim_out_of_range | DQ3 even sampler offset 1.5 times the largest trim | offset stage fails in class 1 or 2, no done, no gate launch and no aligned read afterwards |
| dq_rx_offset_3sigma | 28.5 mV dq_rx offset at DQ2's pad | both DQ2 trims move from the nominal run's by the model's step count within one step (the model's count is the trim that leaves the smallest input at a calibrating sampler, with dq_rx's offset through the model's front-end curve) |
| strobe_never_arrives | no strobe on gated reads | gate stage fails in class 6 or 8, no done |
| short_burst_14_edges | 14 strobe edges on gated reads | short_burst_seen and a gate stage failure or class 7, no done |
| gate_trial_short_burst | short_burst at every gated close, words untouched | gate stage fails in class 7, no done, and at least 2 gate trials delivered every word right |
| read_before_gate_trained | host read after reset | host_rd_refused, read_refused set and cleared by writing 1, no DRAM read |
| overlapping_reads | after training, host reads at cycles c, c + 2 and c + 3 | only the second refused, read_overlap set, two DRAM reads, the host words equal the DRAM's |
| gate_strobe_phases | dram_latency_ps + 0, 31, 62 and 94 ps | done every time, GATE_SCAN two or more wide, containing the model's strict offsets and inside its data offsets, trained offset a data offset, no offset judged both ways in the trace |
| centre_from_code0 | strobe path made later until code 0 passes both phases on the model, plus 10 ps | centre stage passes with centre_from_code0 and a CENTRE run low at code 0 |
| apb_errors | unmapped 0x30, 0x2C and 0x60, both starts, rl 1, Vref code 101 | PSLVERR on each, no register changed, no stage started, legal writes take |
| insertion_plus_55ps | strobe path 55 ps later | centre stage fails in class 4, or the run is recorded from code 0 (the line says which) |
| slow_delay_table | the slow corner's parameter file | centre stage passes and each code lies in the lowest passing run of the model (beat n) |
| gate_launch_timing | the reads after training | every launch at T_cmd + 1000 (rl + gate_offset / 8) with ph = gate_offset % 8, and opened |
| selftest | selftest_start after training | done, PRBS_ERR 0, band between the model's strict and data offsets, Vref code 0 row all failing, Vref code 50 row passing on both phases |
| scan_short_burst_alone | two slices trained alike, then self-tested, one with short_burst at every close | the same SCAN_DATA rows and PRBS_ERR on both, SCAN_SB 0xffff in every row with the flag and 0 without, a gate sweep band only without the flag |

The model's gate offsets come from one gapped burst. Strict offsets open on the preamble and pass exactly the 16 driven edges. Data offsets return both words right, which also holds when the gate opens just after edge 0, because the runt rise at the opening then samples beat 0 late. The logic judges its sweeps on data, so its band may reach one slot past the strict ones.

## 6 Tools

The tools are built by `make logic-model` into build/bin. `benches/logic_bench.sh` builds them, runs kg_logic_bench on tests/cases/model/params_slow.txt (or on a synthetic slow set from `kg_model synth` when that file is missing, which it says on standard error) and runs benches/logic_reset.sh. It prints `failures`, `cases` and `reset_unknown_outputs` and nothing else on standard output.

| Command | Output |
|---|---|
| kg_train --params P --out CODES [--trace CSV] [--dram-latency-ps N] [--seed N] | each stage's result, training_word_clocks and the codes; CODES holds the lane's keys, rl, gate_offset, vref_code, dram_latency_ps and every DQ's trims; exit 1, with no codes written, when training fails or the loop saw a fault |
| kg_logic_bench --params P [--slow-params S] [--seed N] | one line per case, logic_cases and logic_failures; the slow case takes S, else P when it is the slow corner, else the synthetic slow set |

A missing or garbled parameter file, an unknown option or a hung poll ends either tool with exit 2 and a message.

## 7 Runs

The runs below were made with the logic and the model library as they stood after the gate came to close from its own gstrobe_b count (runs/final), every figure from the model and none from transistors. The recorded sets are the parameter files from transistor block runs in tests/cases/model, whose gate_close_ps is carried over as that folder's notes say, and the synthetic sets come from `kg_model synth`. The bench ran its cases at seed 1. It took about 2.5 CPU seconds on each set, and `benches/logic_bench.sh` about 2 s once the tools were built.

| Parameter set | Cases | Failures | TRAIN_WCK | Codes even/odd | gate_offset |
|---|---|---|---|---|---|
| recorded slow | 16 | 0 | 1,374 | 10/12 | 9 |
| recorded tt | 16 | 0 | 1,549 | 17/20 | 9 |
| synthetic slow | 16 | 0 | 1,536 | 16/19 | 9 |
| synthetic tt | 16 | 0 | 1,667 | 23/26 | 9 |

On the recorded slow set, the set that `benches/logic_bench.sh` uses, the insertion case ended in class 4 (clipped eye), and the centre_from_code0 case needed 10 ps of extra insertion, because code 0 already samples inside the eye there. On the recorded tt set the insertion case recorded its run from code 0, and centre_from_code0 needed 20 ps. Seeds 2 to 9 on both recorded sets gave no failure either. `benches/logic_bench.sh` printed failures = 0, cases = 16 and reset_unknown_outputs = 0, and `signoff sim signoff/read_slice.toml logic` met its three rows with the same figures.

Earlier runs of the bench found five faults, all since fixed in the parts they belong to. Two are described in the note on the centre stage against the forced gate's spurious edges and in the note on word capture in the model. The other three were in the centre stage's searches, and the read slice logic design notes give their causes and fixes. The PRBS7 search once walked past the even run up to code 127 at DRAM latencies of 5,252 and 5,284 ps on the synthetic tt set, it once started at the middle of a clipped pattern-1 run and missed the narrower PRBS7 eye (recorded tt set, strobe path 35 ps later), and the insertion case once ended in class 3 at half of the seeds tried on the recorded slow set.

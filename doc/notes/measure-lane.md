# Lane stimulus and measurement

## 1 Design

The transistor lane is driven by `kg_stim` and judged by `lane_measure`. `kg_stim` writes the DRAM driver weights and the logic-side sources as an ngspice include (stim.inc) and the same burst plan as a plain description (lane.stim). `lane_measure` reads that description and the `wrdata` file of the run, and prints one `name = value` line for each figure. Both tools place every burst edge on the sent grid T_b + k x 125 ps, so the measurement needs nothing from the deck but the columns listed in section 3.

Every driver weight ramps linearly over 30 ps and every logic source over 20 ps. Ramps are centred on the nominal time, so a nominal edge time is the 50 % point of the weight. The clk4g PULSE starts its rise at clk_phase + n x 250 ps, and open_req rises 30 ps after that start.

## 2 Stimulus

The lines are driven as shown in the table below. Released means both weights at 0, so the line settles at the 0 V termination.

| Line | Driven | Pattern |
|---|---|---|
| DQ | beat 0 to 15 of each burst | one continuous PRBS7 (x^7 + x^6 + 1) from the victim seed, 16 bits a burst |
| AGG_A, AGG_B | from t = 0 to the stop time | PRBS15 (x^15 + x^14 + 1) from each own seed, on the 125 ps grid, laid out in slots |
| DQS_T, DQS_C | T_b - 500 ps to T_b + 2375 ps | static preamble (T low, C high), 16 edges at T_b + k x 125 ps, static postamble (T low, C high) |

Burst 0 starts its beat 0 at T_0 = first_beat, and burst b at T_b = T_(b-1) + spacing(b - 1). The spacings are a list whose last value repeats for later bursts. The lane uses a first beat of 2250 ps and the list 3000, 3000, 3000, 4000, 3000 ps, so most reads are 3 word clocks apart and bursts 0 and 4 follow a released strobe (section 2.1). The open request of burst b is a 1 ns pulse that rises 30 ps after the clk4g edge at or before T_b - req_lead. Reset is high from 200 to 1200 ps, and kg_tstop is the tail (500 ps unless given) after the last strobe release.

Each aggressor stream is laid out in slots, so that a burst meets the same aggressor bits whatever the spacings and the first beat. Slot b runs from T_b - 625 ps to the start of slot b + 1 and reads the stream from bit 64 (b + 1) - 5 on, and the time before slot 0 reads the bits that lead into it. Two plans of the same bursts then differ only in their timing, which is what a comparison of plans needs. A 3 ns spacing fills a slot exactly up to the strobe release.

`kg_stim` refuses a spacing under 3 ns (the read spacing of counted gating, architecture section 2), a spacing or first beat off the 125 ps grid, a first beat later than 64 UI, a negative tail, a clock phase outside 0 to 250 ps, a first request that does not follow the reset, a first preamble less than 1125 ps after t = 0, seeds outside the range of their polynomial, and two equal aggressor seeds.

### 2.1 Released gaps

A 3 ns spacing leaves 125 ps between one strobe release and the next preamble, while a released DQS_C takes about 700 ps to decay (design review, LR15). A 4 ns spacing leaves 1125 ps, so the strobe settles at the termination first. The first burst must have as much released strobe before its preamble, counted from t = 0.

The description file holds one item a line. Blank lines and lines that begin with # are skipped, and every other line must parse.

| Item | Fields |
|---|---|
| ui_ps | unit interval |
| tstop_ps | stop time of the run |
| clk_phase_ps | clk4g phase |
| rst_fall_ps | end of reset, before which sampler clocks are not counted |
| bursts | number of burst lines that follow |
| burst | index (0, 1, ... in order), T_b in ps, open_req rise in ps, 16 bits with beat 0 first |

## 3 Data file

The run must write its vectors with `set wr_singlescale` and `set wr_vecnames`. A column named v(x) is read as x. The required columns are listed below.

| Column | Meaning |
|---|---|
| time | s |
| dq, vref | victim sampler input and on-die Vref, V |
| dqst, dqsc | strobe at the receiver pads, V |
| gate_open, clk_even, clk_odd | gate state and sampler clocks at the samplers, V |
| word_clk, ev0 to ev3, od0 to od3 | word clock and deser4 outputs of the even and odd phase, V |
| p_term, p_dq, p_strobe | termination, victim DQ capture path and shared strobe path power, W |

A missing file or column, a line that does not parse, a NaN, times that do not increase and a file that ends more than 1 ps before tstop_ps all stop the measurement with an error.

## 4 Figures

The strobe of each burst is found first. The preamble level is the mean of dqsc - dqst over the second quarter of the preamble before the first edge (2 UI to 1 UI before it). The preamble arrival t_preamble is the first rise of dqsc - dqst through half that level, and the first edge t_first is the next rising zero crossing of dqst - dqsc. The channel delay is the median of t_first - T_b over the bursts. A plateau under 50 mV is taken as no strobe for that burst. The figures are defined in the table below, and digital nets are read at vdd/2.

| Figure | Definition |
|---|---|
| bit_errors, bits_compared, words_received | word read at each word_clk rise after the first preamble is sent (bit 0 = ev0, bit 1 = od0, ... bit 7 = od3), assigned to the burst whose span from its preamble arrival to the next one holds the rise; the first word is beats 0 to 7, the second beats 8 to 15, a further word or one before the first span counts 8 errors, a missing word is not compared |
| captures_outside_gate, captures_missing | definition of architecture section 6, detailed below |
| strobe_path_even_ps, strobe_path_odd_ps | median delay from a driven strobe edge arrival to its sampler clock edge, -1000 when none is found |
| gate_open_margin_ps | worst over bursts of min(t_open - t_preamble, t_first - t_open), with t_open the gate_open rise nearest t_preamble and within 1 ns of it, -1000 for a burst without one |
| gate_close_margin_ps | worst over bursts of min(t_close - t_last_clock, t_release - t_close), with t_close the first gate_open fall after the last matched sampler clock and t_release the fall of dqsc through half its own preamble level after edge 15, -1000 when one is not found |
| eye_width_ui | (125 - spread) / 125, the spread taken over every crossing of dq - vref within half a UI of T_b + k x 125 + channel delay, for k = 1 to 15 where bits k-1 and k differ; 0 when such a boundary has no crossing, an error with fewer than 4 crossings |
| energy_pj_per_bit | integral of p_term + p_dq + p_strobe / 8 from t_preamble to t_release of each burst, summed, over 16 bits a burst; a negative energy of any column is an error |
| word_setup_ps, word_hold_ps | worst time from the last change of a word bit to a word_clk rise, and from the rise to the next change, each limited to 1000 ps |
| code0_offset_even_ps, code0_offset_odd_ps | worst over every beat of the phase of its sampler clock edge, less the code's delay (--code-shift-PHASE-ps), plus the sampler aperture (--aperture-ps), less the centre of its bit's eye, so a negative value samples early |
| centre_offset_even_ps, centre_offset_odd_ps | mean over every beat of the phase of its sampler clock edge less the centre of its bit's eye, at the lane's codes and without the aperture |
| sampling_left_ps, sampling_right_ps | worst time from a matched sampler clock edge back to the preceding dq - vref crossing and forward to the next one |

Every rising strobe edge arrival is a zero crossing of dqst - dqsc in the right direction within half a UI of T_b + k x 125 + channel delay. Rising clk_even edges belong to rising strobe edges and rising clk_odd edges to falling ones. The path delay of a phase counts only a clock edge that follows its strobe edge by at most one UI. A longer path would sample the next beat, and without the limit an odd clock placed on the rising strobe edges matches every falling edge 125 ps late, so only the last edge of a burst would show. A sampler clock edge is one of the 16 of a burst when it lies within half a UI of its edge arrival plus the path delay, and each driven edge takes the nearest free one. Every other rising sampler clock edge after rst_fall_ps counts as outside the gate, and every driven edge without one counts as missing.

The centre of a bit's eye is its grid time plus half of UI + early + late, with early and late the extreme crossing offsets that set eye_width_ui. The code-0 offsets are taken at the sampler's effective sampling instant, so lane_measure needs the aperture of the corner. It takes `--aperture-ps PS`, which must be sampler_aperture_ps of the corner's model parameter file, and stops with an error when the option is missing, garbled or outside 0 to 125 ps. The code shifts are required in the same way.

`benches/read_slice.sh lane` adds the lines below to lane_measure's figures. CPU seconds are those of finished child processes (user and system), read with the shell's `times`.

| Figure | Definition |
|---|---|
| lane_spice_cpu_s | ngspice run of lane.sp, with its corner header |
| lane_measure_cpu_s | lane_measure |
| lane_setup_cpu_s | everything before ngspice since the script started: tools, netlist, stimulus |
| strobe_insertion_even_ps, strobe_insertion_odd_ps | with `--insertion` only: strobe_path_even_ps and strobe_path_odd_ps, which are the insertion delays when both delay codes are 0; other codes, or a path that was not found, stop the bench with an error |

## 5 Tests

The unit tests build the lane from piecewise-linear waveforms with a 200 ps channel, 50 ps even and 65 ps odd strobe paths, and the default eight-burst plan. Their known answers are given in the table below.

| Case | Expected |
|---|---|
| clean lane, crossings moved by up to +-10 ps | 0 errors, 128 bits, 0 outside, 0 missing, 0.84 UI, open margin 150 ps, close margin 60 ps, setup 50 ps, hold 60 ps, code-0 offsets -12.5 and +2.5 ps |
| 40 and 80 ps paths, code shifts 20 and -10 ps, aperture 15 ps | code-0 offsets -27.5 and +42.5 ps, centre offset and sampling margins as without the aperture |
| aperture -15 ps, and options without --aperture-ps, with 19ps, -19.2 or no value | error naming the aperture |
| crossings moved by up to +-20 ps | 0.68 UI |
| gate opened 125 ps early with two spurious clocks | 2 outside, open margin -125 ps |
| gate closed after 14 edges | 16 missing |
| odd clock on the rising strobe edges | 64 missing, 64 outside, no odd path |
| one flipped bit, one extra word, one missing word | 1 error, 8 errors, 120 bits |
| 1.0, 0.5 and 0.8 mW over 2875 ps a burst | 0.2875 pJ/bit, with a doubled term power reading 0.4672 pJ/bit |

The gate margins are tested with the worse burst first and last.

The stand-in match measurement (`lane_measure --match`, doc/notes/lane-stand-in.md) is tested on triangular current pulses of 0.2 fC at each rising and -0.18 fC at each falling clock edge and Vref bumps of 0.4 and 0.3 mV after rising and falling DQ transitions. Its known answers are given in the table below.

| Case | Expected |
|---|---|
| stand-in 2% high on the even rising charge | charges and bumps read back, 5 transitions each way, 2.00% named clk_even_rise_fc |
| 4% and 3% on the first and last quantity, then 3% and 4% | 4% and the right name in both orders |
| doubled odd falling charge, reversed even rising charge, halved Vref bump | 100%, 200%, 50% |
| stand-in charge on the wrong clock edge | above 150% |
| reversed full-side ammeter, dead DQ, one transition each way, run cut short, still Vref, missing column | error | Fixture files in tests/cases/lane/ hold a one-burst description and data files that are short, garbled, unordered, hold a NaN or lack a column.

## 6 Close margin after the gate's own count

The first lane on the revised gate read a close margin of -1000 ps (not found) at fast, with every bit right and no capture outside the gate (build/signoff/read_slice.sim.lane, fast, transistors). The gate now closes a fixed time after the eighth rise of its own gstrobe_b, ahead of the delay line, so gate_open falls before the last odd clock reaches the samplers, and lane_measure looked for the close only after that clock. The close is now looked for after the last strobe edge, and the margin is the smaller of the last odd clock's high time at the sampler pins less the sampler's decision time (sampler_decision_ps of the corner's parameter file, passed as --decision-ps) and the strobe release less the close. The same lane.dat then reads 49.15 ps. The unit tests add a close 20 ps ahead of the last clock, which the old search could not find, and a doubled decision time, which must cut the margin by the decision time.

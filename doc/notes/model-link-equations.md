# Link model equations

## 1 Design

The link model (model/lib/link_model.hpp) turns one corner's parameter file into the timing and voltage of every sampler decision. It holds no state of the logic. The link loop in model/link drives it burst by burst around the Verilated logic, and `kg_model` uses the same functions for the margin, band and eye figures. Every time is in ps from the DRAM side: a response is sampled from the 50 % point of the DRAM driver's step, and a strobe delay runs from the DRAM edge that caused it.

A line holds the DRAM's bursts in time order. Each burst carries its beat 0 time at the DRAM pins, 16 bits for every DQ, the number of strobe edges driven and whether a static preamble comes before it. Both aggressors are one bit a UI from t = 0, the same streams for every DQ.

## 2 Line waveform

The channel is linear, so the pad voltage of one DQ is a superposition of its step response, and dq_rx is taken as a delay followed by a static limiting curve of its differential input. The equations are written out below.

pad(t) = pad_low + sum over rises of (dq_pad_rise(t - t_k) - pad_low) - sum over falls of (dq_pad_rise(t - t_k) - pad_low) + sum over aggressor edges of +-xtalk(t - t_k)

v(t) = F(pad(t - dq_rx_delay) - Vref + dq_rx offset) + sampler offset + trim_mv[code]

F(x) = A tanh(gain x / A) on each side of zero, with A set so that F reaches dq_high_mv (dq_low_mv) where the pad reaches the last (first) sample of dq_pad_rise_mv. A side whose settled output lies at or above the small-signal line (gain x pad swing) stays linear, as the slow corner's high side does.

A response before its first sample takes that sample, and after its last sample it holds the last one. Between bursts the DQ is released, and the model takes the released pad as a low (both settle at 0 V through the termination). The local slope for the error estimate is the central difference of v over one sample, offsets and Vref included. With dq_cal the pad term is left out, so x is dq_rx's own offset.

The first version superposed dq_rx's measured output steps (dq_rise_mv, dq_fall_mv). The measured fall starts before the rise's slow tail has settled, so each pulse left about 3 mV behind, and over a PRBS pattern the sum drifted until the model's eye at slow read 0 UI (kg_model eye on tests/cases/model/params_slow.txt with the lane's eight-burst plan at codes 15 and 16). With each step scaled to the settled swing it read 0.620 UI, and at tt, on the parameter file and lane folder of a tt lane run at codes 19 and 19, 0.497 UI against 0.668 UI on transistors, with a left sampling margin of 11.1 ps against 25.4 ps. dq_rx compresses, so a lone bit built from its large-signal steps falls short of its real swing. With the pad superposition and the curve the same runs read 0.745 UI at slow (0.724 UI on the transistor lane of the last CI run at those codes) and 0.682 UI with margins of 25.1 and 50.0 ps at tt against 0.668 UI and 25.4 and 46.2 ps. dq_rise_mv and dq_fall_mv stay in the file for the record.

## 3 Strobe and gate

Edge n of a burst clocks the even sampler for even n. Its sampler clock crosses at the DRAM edge plus strobe_gated_ps[n] plus the phase's delay_PHASE_ps[code], and the sampling instant follows by sampler_aperture_ps. A seamless burst has no static preamble, so every one of its edges takes the toggling mean of edges 8 to 15. The duty-cycle error moves the chosen phase later by dqs_rx_dcd_ps.

The strobe at the gate is built as a list of level changes. It reads high in a released gap, falls preamble_low_ps after the preamble starts, toggles at the gated strobe times and reads high again release_high_ps after the postamble ends. Reads 3 word clocks apart never let it return high, because the next preamble pulls it low first. The gated times stand in for the times at the gate input, so the few ps of the gating stage are carried by gate_setup_ps as the gate bench measures it.

A slot edge checks the strobe at gate_check_ps and cancels on a high. Otherwise the gate opens at gate_open_ps, and the changes that come later than gate_setup_ps after the opening pass. A strobe that is already high at that moment gives one runt rise, counted as spurious, which is how a late slot shows up as a wrong beat. The gate counts passed falls of the strobe, which are the rising edges of its own gstrobe_b ahead of the delay line, and closes at the first of the conditions in the table below. No delay code enters any of them.

| Close | Time | short_burst |
|---|---|---|
| count | 8th passed fall + gate_close_ps | clear |
| no edge | 250 ps after the first clk4g edge (either polarity) that follows the last passed edge, armed by the 1st passed fall and disarmed by the 8th | set |
| time-out | opening + 21 x 125 ps | set |

A close that falls while the strobe is high waits for the next fall, which passes. The close ends the last high pulse of gstrobe_b, and both edges of that pulse take the same odd path, so the last odd sampler clock is high for the close less the last passed fall, at every odd code. force_open passes every change, so each released gap adds the rise at release_high_ps and the preamble fall, and an opening on a high strobe adds a runt rise.

A burst with fewer strobe edges keeps its DRAM timing, so the strobe stays static low from its last edge to the normal end of the postamble at beat 0 + 19 UI. An edge count must be even.

## 4 Words

The beat counters clear at every opening. Each passed rise writes the next even slot and each fall the next odd slot, modulo 4, sampler_decision_ps after the clock. After every fourth odd edge word_clk rises word_clk_ps after that odd clock, and the word takes the slots written by word_clk less word_setup_ps, ordered {odd3, even3, ..., odd0, even0}. When the last odd clock of a window is high for less than sampler_decision_ps, the sampler is reset before it decides, so that edge writes no slot and raises no word_clk, and its word never arrives. Decisions add Gaussian noise of 2 mV rms at the pad times the gain and 1 ps rms of jitter on the sampling instant, drawn from a std::mt19937_64 with a given seed.

## 5 Error estimate and timing margin

Each bit's probability of error is Q(m / sqrt((2 mV x gain)^2 + (s x 1 ps)^2)), with s the local slope in mV/ps. The margin m is v for a sent one and -v for a sent zero, so a decision on the wrong side counts above one half. Taking |v| would score a code one beat late as error-free on half the bits of PRBS traffic. The rate of a phase is the sum over its bits divided by their number.

blocks.margin_ui runs on gapped BL16 PRBS7 traffic, the lane's default plan of 8 bursts with its aggressor slots, beat 0 included. Each phase is swept over codes 0 to 127 at the other phase's trained code, once with each phase late by dqs_rx_dcd_ps. The run of codes at or below 1e-12 that holds the trained code gives delay[high] - delay[low]. A trained code that fails, or a run that reaches code 127, gives 0 with the reason printed, and the figure is the worst of the four runs. blocks.margin_low_code is the smallest low code of the four runs, and -1 when a run has no passing code at the trained code. `kg_model margin` prints it as margin_low_code. On tests/cases/model/params_slow.txt at codes 10 and 11 every run starts at code 0, so it reads 0 there.

## 6 Gate band

gate.band_ps moves the open time in 5 ps steps, on a grid tied to clk4g, over 2.5 ns either side of beat 0. An open time x after beat 0 is kept when, for every burst, both x and x - (gate_open_ps - gate_check_ps) lie between the settled preamble (-500 ps + preamble_low_ps) and the first rising edge at the gate less gate_setup_ps. The band is the span of the widest run, first to last kept time, so it reads at most 5 ps under the true window.

The gate must also close inside the postamble. Every open time in the preamble window counts all eight rises of gstrobe_b, so the close of each burst is the same for all of them (gate_close_ps after gated edge 15). When that close comes after the strobe release of any burst (beat 0 plus 2375 ps), no open time is kept and the band reads 0 ps. A gate_close_ps of never, which kg_params writes when the gate is still open at the end of its run, therefore gives a band of 0 ps. kg_model band prints the close's margin to the release of the worst burst as a comment line.

## 7 Eye against the lane

kg_model eye uses the lane's own lane.stim and the lane's definitions in model/lib/lane_measure.cpp. The zero crossings of the noiseless v(t) inside bursts are folded on the sent bit grid, which starts at beat 0 plus strobe_pad_ps[0] (the lane's strobe arrival at the pad), and the eye is a UI less their spread. The sampling margins run from each driven edge's sampler clock crossing, without the aperture, to the last crossing at or before it and the first after it, worst over all bursts.

## 8 Figures on the synthetic set

The figures below come from the model on the synthetic files that `make model-synth` writes (one-pole steps, linear delay tables), at codes 16 and 16 and on the default lane plan. They show the tool working and carry no design meaning. The margin is an estimate assuming 1 ps rms jitter and 2 mV rms noise at the pad.

| Corner | margin_ui | band_ps | model_eye_width_ui | left ps | right ps |
|---|---|---|---|---|---|
| tt | 0.499 | 355 | 0.965 | 55.4 | 54.2 |
| slow | 0.432 | 340 | 0.965 | 69.8 | 39.8 |
| fast | 0.544 | 365 | 0.965 | 46.7 | 62.8 |

These were rerun after the front end became the curve of section 2.

The even phase is the worst at every corner because beat 0 is clocked 12 ps late after the static preamble while its eye does not move.

## 9 Known limits

dq_rx is a single delay and a static curve, so the model has none of dq_rx's own memory. On the slow lane run made while the model was built (runs/char/lane_slow, codes 10 and 12), each transistor zero crossing of outp - outn was matched to the nearest model crossing (runs/me/cmp). The model's rising crossings came 2.5 ps later than the transistors' on average and its falling crossings 1.3 ps earlier, over 32 of each. dq_eye on dq_rx_tb.sp shows the same sign at slow (rise 25.0 ps, fall 27.0 ps on PRBS), while the isolated steps of model_step.sp show the opposite, so the asymmetry depends on the pattern. It is what leaves the model's right sampling margin 3 to 5 ps wider than the transistors' at every corner (datasheet, section 6.4). A delay for each direction, taken from the PRBS run, would be the next step.

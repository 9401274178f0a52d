# kissing-gate

kissing-gate is the read slice of an LPDDR5-style x8 DRAM interface on ASAP7 FinFETs, at 8 Gb/s per DQ for a 0.7 V SoC. The DRAM forwards a 4 GHz differential read strobe (DQS), which is received once per byte, gated and delayed on two paths with their own codes. Each DQ passes a front end whose first stage is a copy of the strobe receiver's, so both paths share that delay. The delayed rising edges clock the even sampler of every DQ and the falling edges the odd sampler, and each phase is deserialised 1:4 into an 8-bit word per DQ. Receive-enable gating is what sets the design apart: the gate opens inside the 2 tCK static preamble, at a slot of the controller's 4 GHz clock, counts the burst's sixteen strobe edges and closes inside the postamble, so the edges that crosstalk raises on the released strobe between bursts never reach a sampler.

This is a pre-layout design on the kit's predictive models. Every block of the data path is a hand-written transistor subcircuit, and the lane is simulated in ngspice from a bench DRAM model through a five-line coupled channel into the slice. The SystemVerilog logic calibrates the sampler offsets and trains the delay codes, the gate offset and the Vref code. It runs Verilated inside a bit-by-bit C++ link model whose parameters come from block runs at the same corner, and the transistor lane runs on the codes that it trains.

## Block diagram

One DQ of eight and the shared strobe path are shown.

```
 DRAM model         coupled channel, 5 lines          read slice (ASAP7, 0.7 V)
 +-----------+  AGG_A ======================== pad_odt
 | LVSTL     |  DQ    ======================== pad_odt --> dq_rx ==+==> sampler even --> capture_latch --> deser4 --+
 | 40 ohm    |  AGG_B ======================== pad_odt     ^ Vref   +==> sampler odd  --> capture_latch --> deser4 --+--> word[7:0]
 | VDDQ 0.5 V|  DQS_T ======================== pad_odt --+              ^ clk_even         ^ clk_odd    word_clock --> word_clk
 | 30 ps     |  DQS_C ======================== pad_odt --+--> dqs_rx --> dqs_gate --> strobe_delay (even leg, odd leg)
 +-----------+                                               ^ gate_open  ^ clk4g, open_req, ph     ^ even code, odd code
                     Vref 125 mV (bench, through 1 kohm) --> 2 pF on die --> dq_rx reference inputs
```

## Results

The figures below come from the CI run of commit d5eeb9e on a clean clone (`.ci/run` with an empty HOME and shared/ copied beside the clone, whose `signoff run signoff/read_slice.toml` wrote build/signoff/read_slice/spec/values.csv and each bench's command.log). The source column says whether a figure comes from the transistors in ngspice or from the link model. At each corner the lane bench measured the model's parameters on the signed-off netlist, trained the Verilated logic on the model, and ran the transistor lane on the trained codes (even / odd 17 / 19 at tt, 10 / 12 at slow, 28 / 35 at fast, gate_offset 9 with rl 4 and trims at 32 everywhere). Each lane compares 128 bits, so no low error rate is claimed; the model's error rates are estimates with 1 ps rms jitter and 2 mV rms noise at the pad.

| Figure | Source | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| Bit errors in 128 bits, PRBS7 in gapped BL16 bursts, aggressors active | transistors | 0 | 0 | 0 | 0 |
| Bits compared | transistors | 128 | 128 | 128 | 128 |
| Sampler clocks outside the gate / missing | transistors | 0 / 0 (own) | 0 / 0 | 0 / 0 | 0 / 0 |
| Gate open / close margin (ps) | transistors | 0 | 111.1 / 64.8 | 101.9 / 91.3 | 116.7 / 49.2 |
| Eye width at the sampler input, outp - outn (UI) | transistors | 0.45 at slow | 0.668 | 0.729 | 0.584 |
| Eye width on the same stimulus (UI) | model | none | 0.682 | 0.745 | 0.595 |
| Model against transistor eye width (%) | both | 20 | 2.13 | 2.11 | 1.90 |
| Sampling margin left / right at the trained codes (ps) | transistors | none | 24.3 / 50.4 | 31.8 / 47.7 | 18.3 / 47.1 |
| The same margins on the model (ps) | model | none | 25.1 / 53.5 | 31.5 / 52.7 | 19.8 / 50.0 |
| Sampling point error, model against transistors (ps) | both | 5 | 3.08 | 4.94 | 2.86 |
| Energy per bit (pJ) | transistors | 0.6 at tt | 0.178 | 0.145 | 0.224 |
| Sampling offset at code 0 plus the sampler aperture, even / odd (ps) | transistors | -5 (own) | -17.8 / -34.1 | **-4.7** / -22.7 | -28.5 / -43.8 |
| Word setup / hold at word_clk in the lane (ps) | transistors | 20 (own) | 51.5 / 72.4 | 71.2 / 50.0 | 38.2 / 81.6 |
| Timing margin at 1e-12, worst phase, dqs_rx's worst seed (UI) | model | 0.2 | 0.426 | 0.327 | 0.350 |
| Lowest passing code of that margin | model | 2 (own) | **0** | **0** | 11 |
| Gate band at -40 / 25 / 110 C (ps) | model | 250 | 475 / 460 / 430 | 470 / 465 / 445 | 470 / 455 / 380 |
| Setup of the strobe gates before the first strobe rise (ps) | transistors | 40 (own) | 1.20 | 2.39 | 0.10 |
| Training, train_start to the last trained code (word clocks) | model | 2000 (stretch) | 1543 | 1345 | 1834 |
| Logic bench failures / cases, once, on the recorded slow parameter file | model | 0 / at least 6 | 0 / 26 | | |
| Outputs unknown after reset, Icarus, once | logic | 0 | 0 | | |
| Channel loss at 4 GHz (dB) | transistors | 6.0 to 6.5 | 6.24 | 6.24 | 6.24 |
| Channel pulse response against the inverse FFT of S21 (%) | transistors | 5 (own) | 0.08 | 0.08 | 0.08 |
| Strobe delay range (ps) | transistors | 156 | 241.1 | 354.3 | 168.5 |
| Largest strobe delay step (ps) | transistors | 4 | 2.33 | 3.79 | 2.20 |
| Backward delay steps | transistors | 0 | 0 | 0 | 0 |
| dqs_rx even/odd skew, worst of 32 seeds (ps) | transistors | 10 (own) | 6.61 | 9.43 | 6.88 |
| dqs_rx idle offset, mean less 4.5 sigma less 6.4 mV, 32 seeds (mV) | transistors | 0 (own) | 44.5 | 27.9 | 46.4 |
| dq_rx pad to outp - outn (ps) | transistors | 19 at slow (own) | | 26.0 | |
| dq_rx eye at its output (UI) | transistors | 0.55 at slow (own) | | 0.768 | |
| dq_rx and sampler residual at the pad, worst of 32 seeds (mV) | transistors | 6 (own) | 2.38 | 3.38 | 1.88 |
| Sampler trim range over the combined rms offset | transistors | 5 (own) | 5.59 | 5.01 | 5.81 |
| Sampler residual offset after trim, worst of 32 seeds (mV) | transistors | 12 | 5.75 | 4.75 | 6.75 |
| Sampler stand-in against the full cells (%) | transistors | 5 (own) | 0.02 | 0.26 | 0.07 |
| Capture bench errors | transistors | 0 (own) | 0 | 0 | 0 |
| Gate bench and idle-high gate bench failed cases | transistors | 0 / 0 (own) | 0 / 0 | 0 / 0 | 0 / 0 |
| Last odd clock high less the decision, codes 0 and 127 (ps) | transistors | 0 (own) | 50.0 | 68.0 | 40.0 |
| Strobe release less gate close, codes 0 and 127 (ps) | transistors | 0 (own) | 87.1 | 72.0 | 97.2 |
| burst_start pulse to either bound of its window (ps) | transistors | 10 (own) | 18.9 | 14.9 | 15.9 |
| Every wire load doubled: eye width at the sampler input (UI) | transistors | 0.45 at slow (stretch) | | 0.724 | |
| Every wire load doubled: bit errors in 128 bits, clocks outside the gate / missing | transistors | 0, 0 / 0 (own, stretch) | | 0, 0 / 0 | |
| Every wire load doubled: gate open / close margin (ps) | transistors | 0 (own, stretch) | | 225.2 / 123.6 | |
| Every wire load doubled: failed checks of the capture model deck | transistors | 0 (own, stretch) | | **33** | |
| Every wire load doubled: gate band at -40 / 25 / 110 C (ps) | model | 250 (stretch) | 465 / 450 / 420 | 465 / 450 / 425 | 465 / 445 / 375 |

The run ended SIGNOFF OPEN: the lock passed, 47 of the 55 spec items passed, and the 8 failing items are all in signoff/pending. Six are the flow rows, because the OpenROAD flow is not built yet. The other two (bold above) have one cause. The delay line cannot reach the left edge of the eye at tt and slow, so codes 0 and 1 still pass the 1e-12 estimate there (margin_low_code), and at slow the even phase's code 0, once the sampler's 19 ps aperture is added to its clock crossing as the architecture now defines it, lies 4.7 ps before the eye centre against 5 (code0_offset_even). dq_rx needs 25 to 30 ps more delay at slow for both, and about twenty candidate stages failed the trim coverage or the trim's reach at slow (doc/notes/dq_rx-added-delay.md). All three planted faults were caught. The sampler's swapped trim bits read a worst residual of 15.75 mV at every corner against 12. An open_req launched one word clock late failed 18 of the logic bench's 26 cases. The gate's close request taking strobe_b in place of strobe kept the gate open on the released strobe, and the model's gate band read 0 ps at all nine corner and temperature points against 250. With every wire load doubled (stretch rows, datasheet section 9) the lane at slow lost no bit and kept an eye of 0.724 UI, and every gate band stayed within 5% of its 1x value. The capture model deck's own checks failed there (33, in bold), because word_clock's chain and the deser4 slot enables slow down with their wires, and the lane's word hold fell to 14.0 ps. The delay line's largest step at 2x, 8.33 ps at slow in a run outside sign-off, and the code-0 offset of +9.0 ps on the even phase are reported there as well. The open items, with their reasons and best figures, are in signoff/pending, which CI prints.

## CPU time

The table gives the CPU minutes (user and system, of the bench script and every child it waited for) that each command bench printed as `cpu_minutes` in the same CI run, against its line in the architecture, section 4. It is a record of cost, not a timed test. The machine had 8 cores, signoff ran the benches side by side, and every bench ran one ngspice process at a time on the one core that signoff gave it.

| Bench | tt | slow | fast | All | Line |
|---|---|---|---|---|---|
| lane (model decks with the setup sweep, training, delay pair, eight-burst transient, model comparison) | 12.5 | 11.9 | 12.9 | 37.3 | **36** |
| lane_wires2x, slow only | | 11.2 | | 11.2 | 12 |
| blocks (channel, delay table, strobe stages, dqs_rx and dq_rx over 32 seeds, dq_rx eye, model decks with the setup sweep, training, margin) | 12.4 | 12.2 | 12.6 | 37.1 | **36** (27 and 9 for the seed loops) |
| gate band, at -40 / 25 / 110 C | 0.9 / 0.9 / 0.9 | 0.9 / 0.9 / 1.0 | 1.0 / 1.2 / 1.1 | 8.7 | 9 |
| gate_wires2x, at -40 / 25 / 110 C | 0.9 / 1.0 / 1.0 | 0.9 / 0.9 / 0.8 | 0.9 / 1.0 / 0.9 | 8.4 | 9 |
| dqs_gate, with the code-127 cases and the setup sweep | 3.8 | 4.0 | 4.0 | 11.8 | 12 |
| gate_idle | 1.9 | 1.8 | 1.9 | 5.5 | 13 with the next three |
| capture | 1.1 | 1.1 | 1.1 | 3.3 | |
| sampler (32 seeds) | 1.3 | 1.4 | 1.4 | 4.1 | |
| stand_in | 0.1 | 0.1 | 0.1 | 0.4 | |
| sampler under the planted trim-swap fault, and gate band under the planted close-polarity fault (nine runs) | | | | 12.4 | 30 for the faults |

The logic bench and the logic fault printed no CPU figure; each run of kg_logic_bench and the reset test takes a few seconds once the tools are built. The whole CI run took 23.5 minutes (1,409 s) and 142.5 CPU minutes, counted over every child of the script, against 30 minutes and 180 CPU minutes, so a 2-core machine would need about 71 minutes of CPU-bound work, inside CI's 120. The lane bench's transient took 8.9 to 9.8 CPU minutes a corner (534 to 588 s). The lane and blocks benches missed their lines in this run, by 1.3 and 1.1 CPU minutes over three corners (bold), and every other bench met its line. The CI run of b662830 an hour earlier on the same machine, whose benches differ from these only in the delay table's slots, cost 137.7 CPU minutes in 22.4 minutes, with the lane at 35.5 CPU minutes over three corners, inside its line, and the blocks at 37.3. The delay table's shorter slots cut 57 CPU seconds a blocks run on the deck alone (doc/notes/blocks-cpu-budget.md), but every deck of the later run cost 5 to 10% more than the same deck in the earlier one (dq_rx_tb.sp 102 to 108 CPU seconds against 88 to 99), and the cause was not found. signoff/pending keeps both misses under cpu-budget.

## Requirements

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every bench |
| ASAP7 PDK under `$PDK_ROOT` (models/osdi/bsimcmg.osdi, models/ngspice) | device models |
| g++ (C++17), GNU make, gawk, Python 3.11 or newer | stimulus, measurement, link model and unit tests |
| Verilator 5 | the logic inside the link model (kg_train, kg_logic_bench) |
| Icarus Verilog 13 | the logic's reset test |
| flock (util-linux) | one build at a time when benches run side by side |
| `signoff` | the project's sign-off command |

`signoff` is the project's sign-off: `signoff run signoff/read_slice.toml` runs every bench at the locked corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Use

These commands do the set-up and running:

```
make test                  # builds the tools and passes the unit tests
make logic-model           # verilates the logic into kg_train and kg_logic_bench
make lane                  # trains on the model at tt, then runs the transistor lane
benches/logic_bench.sh     # logic bench on the recorded slow parameter file, and the Icarus reset test
```

The lane takes about 12 CPU minutes on one thread, of which about 8 are the transient. `KG_CORNER=slow make lane` runs another corner, and `make plots` redraws the plots in doc/plots (it needs matplotlib). `benches/read_slice.sh blocks` runs the blocks bench, which also writes the corner's model parameter file and trains on it, `benches/read_slice.sh gate` the gate band bench (`KG_TEMP` sets its temperature outside signoff), `benches/read_slice.sh lane_wires2x` and `gate_wires2x` the lane and the gate band with every estimated wire load doubled, `benches/read_slice.sh stand_in` the stand-in match bench, `benches/gate_idle.sh` the released-strobe bench on dqs_rx's worst idle seed and `benches/sampler_mismatch.sh` the sampler over 32 mismatch seeds. Every bench script starts at most KG_JOBS ngspice runs at once, which defaults to OMP_NUM_THREADS or 1, so under signoff each bench runs one at a time on the one core that signoff gives it. `build/bin/kg_train --params tests/cases/model/params_slow.txt --out CODES` trains the logic on a recorded parameter file, and `build/bin/kg_model margin|band|eye|scan` prints the model's figures. `KG_CORNER=slow make sweep` repeats the recorded code sweep of the previous lane (`benches/code_sweep.sh slow pick` writes its code table, which the lane reads only when KG_CODES names it), and `make crossed` runs block benches at the crossed corners. The gate testbench (benches/dqs_gate_tb.sp) and the model's gate setup deck (benches/model_setup.sp) are written by tools/dqs_gate_tb.py. They are changed in the generator and rewritten with `make gate-bench`, and `make test` fails if a committed deck differs from what the generator writes. CI (.ci/run) installs what it needs, builds the tools and the Verilated logic, runs `make test` and then `signoff run` on every configuration in signoff/.

## Files

The repository is laid out by what each file is.

| Folder | Contents |
|---|---|
| cells/ | one transistor subcircuit per block |
| rtl/ | the logic, synthesisable SystemVerilog |
| benches/ | ngspice decks, the command scripts that signoff runs, bench models of the DRAM and channel, the logic's reset test, C++ tool sources |
| model/ | the link model, the measurement library it shares with the benches, the Verilated loop (model/link) and every unit test (model/tests) |
| tests/ | own test inputs (tests/cases), including the recorded model parameter files, and the planted faults (tests/faults) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tools/ | plot generators and the generator of the gate testbench |

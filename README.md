# kissing-gate

kissing-gate is the read slice of an LPDDR5-style x8 DRAM interface on ASAP7 FinFETs, at 8 Gb/s per DQ for a 0.7 V SoC. The DRAM forwards a 4 GHz differential read strobe (DQS), which is received once per byte, gated and delayed on two paths with their own codes. Each DQ passes a front end whose first stage is a copy of the strobe receiver's, so both paths share that delay. The delayed rising edges clock the even sampler of every DQ and the falling edges the odd sampler, and each phase is deserialised 1:4 into an 8-bit word per DQ. Receive-enable gating is what sets the design apart: the gate opens inside the 2 tCK static preamble, at a slot of the controller's 4 GHz clock, counts the burst's sixteen strobe edges and closes inside the postamble, so the edges that crosstalk raises on the released strobe between bursts never reach a sampler.

This is a pre-layout design on the kit's predictive models. Every block of the data path is a hand-written transistor subcircuit, and the lane is simulated in ngspice from a bench DRAM model through a five-line coupled channel into the slice.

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

The figures below come from the CI run of commit 600a6f5 on a clean clone (`.ci/run`, whose `signoff run signoff/read_slice.toml` wrote build/signoff/read_slice/spec/values.csv), on transistors in ngspice. None comes from a model, because the link model is not built yet. The lane's delay and gate codes at each corner come from a recorded sweep of one-burst lanes at that corner (tests/cases/lane_code_sweep_CORNER_gate.txt and _delay.txt, picked into lane_codes_CORNER.txt), not from the logic. Each lane compares 128 bits, so no low error rate is claimed.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Bit errors in 128 bits, PRBS7 in gapped BL16 bursts, aggressors active | 0 | 0 | 0 | 0 |
| Bits compared | 128 | 128 | 128 | 128 |
| Sampler clocks outside the gate / missing | 0 / 0 (own) | 0 / 0 | 0 / 0 | 0 / 0 |
| Gate open / close margin (ps) | 0 | 240 / 83 | 231 / 114 | 245 / 64 |
| Eye width at the sampler input, outp - outn (UI) | 0.45 at slow | 0.667 | 0.724 | 0.585 |
| Energy per bit (pJ) | 0.6 at tt | 0.179 | 0.145 | 0.225 |
| Sampling offset at code 0, even / odd (ps) | -5 (own) | -34.4 / -51.2 | -22.4 / -40.6 | -41.7 / -57.0 |
| Sampling margin left / right at the lane's codes (ps) | none | 40.9 / 32.6 | 43.4 / 29.7 | 35.5 / 30.0 |
| Word setup / hold at word_clk in the lane (ps) | 20 (own) | 51 / 73 | 71 / 53 | 38 / 88 |
| Channel loss at 4 GHz (dB) | 6.0 to 6.5 | 6.24 | 6.24 | 6.24 |
| Channel pulse response against the inverse FFT of S21 (%) | 5 (own) | 0.08 | 0.08 | 0.08 |
| Strobe delay range (ps) | 156 | 241.1 | 354.3 | 168.6 |
| Largest strobe delay step (ps) | 4 | 2.33 | 3.80 | 2.20 |
| Backward delay steps | 0 | 0 | 0 | 0 |
| Strobe stages: gating / delay path at code 0 / driver (ps) | none | 3.6 / 13.0 / 9.4 | 4.6 / 16.9 / 13.7 | 2.9 / 11.0 / 6.5 |
| dqs_rx pad to strobe (ps) | none | 12.6 | 15.2 | 10.8 |
| dqs_rx even/odd skew, worst of 32 seeds (ps) | 10 (own) | 6.52 | 9.36 | 7.00 |
| dqs_rx idle offset, nominal / worst of 32 seeds (mV) | none | 65.5 / 36.2 | 79.9 / 44.0 | 59.7 / 29.2 |
| dq_rx pad to outp - outn (ps) | 19 at slow (own) | 21.1 | 26.0 | 17.3 |
| dq_rx eye at its output (UI) | 0.55 at slow (own) | 0.719 | 0.768 | 0.636 |
| dq_rx and sampler residual at the pad, worst of 32 seeds (mV) | 6 (own) | 2.38 | 3.38 | 1.88 |
| Sampler trim range over the combined rms offset | 5 (own) | 5.59 | 5.01 | 5.81 |
| Sampler residual offset after trim, worst of 32 seeds (mV) | 12 | 5.75 | 4.75 | 6.75 |
| Sampler stand-in against the full cells (%) | 5 (own) | 0.02 | 0.02 | 0.00 |
| Capture bench errors, word setup / hold (ps) | 0, 20 (own) | 0, 43 / 47 | 0, 52 / 37 | 0, 36 / 52 |
| Gate bench and idle-high gate bench failed cases | 0 / 0 (own) | 0 / 0 | 0 / 0 | 0 / 0 |
| Gate strobe check to opening (ps) | none | 39.9 | 53.5 | 30.8 |

The run ended SIGNOFF OPEN (lock passed, spec 35 of 48 items passed, the 13 failing items all waiting for the model, the logic or the flow and listed in signoff/pending), and the planted sampler fault was caught (worst residual 15.75 mV at every corner against 12, the end of the bench's search range). Every lane row of the specification is met at every corner, and the sampling offset at code 0 lies 17 ps or more inside its own -5 ps row. The open items, with their reasons and best figures, are in signoff/pending, which CI prints: the parts that need the logic, the link model and the flow, the CPU budget, and three known limits of the built blocks (the gate's odd-path limit, dqs_rx's output level at slow and its idle offset at ss and -40 C).

## CPU time

The table gives the CPU minutes (user and system, of the bench script and every child it waited for) that each command bench printed as `cpu_minutes` in the same CI run. It is a record of cost, not a timed test. The machine had 8 cores, and signoff ran the benches side by side, so each run shared the machine with the others. The budget of the architecture, section 4, is 15 CPU minutes a corner for the lane bench, and 180 CPU minutes and 30 minutes on 8 cores for the whole CI run.

| Bench | tt | slow | fast |
|---|---|---|---|
| lane (delay pair, eight-burst transient and its measurement) | 28.1 | 25.9 | 28.0 |
| blocks (channel, delay table, strobe stages, dqs_rx and dq_rx over 32 seeds, dq_rx eye) | 28.4 | 28.9 | 31.4 |
| dqs_gate | 12.9 | 13.6 | 12.6 |
| gate_idle | 6.6 | 6.4 | 6.6 |
| capture | 3.0 | 2.9 | 3.2 |
| sampler (32 seeds) | 2.7 | 2.7 | 3.2 |
| sampler under the planted trim-swap fault | 2.3 | 2.3 | 2.3 |
| stand_in | 0.3 | 0.2 | 0.3 |

The whole CI run (`.ci/run` on a clean clone with an empty HOME, commit 600a6f5) took 42 minutes (2,499 s) and 256 CPU minutes, while crossed-corner runs of one to three ngspice processes shared the machine for most of it. Neither the lane's 15 CPU minutes a corner, nor CI's 180 CPU minutes and 30 minutes, is met, and signoff/pending says so (lane-cpu). The strobe path redesign cut strobe_delay from 880 to 516 devices, but the gate grew to about 800 with its no-edge close and dq_rx added 104 devices to the lane, so the lane holds about 2,200 devices and still needs a 2 ps step ceiling: at 3 ps the eight-burst fast lane stopped at 18.6 ns (doc/notes/lane-time-step.md and lane-cpu-budget.md). At this cost a 2-core machine would not finish CI within 120 minutes.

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

Two commands do all the set-up and running:

```
make test     # builds the tools and passes the unit tests
make lane     # runs the transistor lane at tt and prints its figures
```

The lane takes about 25 to 30 CPU minutes on one thread. `KG_CORNER=slow make lane` runs another corner, and `make plots` redraws the plots in doc/plots (it needs matplotlib). `benches/read_slice.sh blocks` runs the blocks bench, `benches/read_slice.sh stand_in` the stand-in match bench, `benches/sampler_mismatch.sh` the sampler over 32 mismatch seeds, `KG_CORNER=slow make sweep` repeats the recorded code sweep of one corner (then `benches/code_sweep.sh slow pick` writes its code table), and `make crossed` runs block benches at the crossed corners. CI (.ci/run) installs what it needs, runs `make test` and then `signoff run` on every configuration in signoff/.

## Files

The repository is laid out by what each file is.

| Folder | Contents |
|---|---|
| cells/ | one transistor subcircuit per block |
| benches/ | ngspice decks, the command scripts that signoff runs, bench models of the DRAM and channel, C++ stimulus and measurement sources |
| tests/ | unit tests, own test inputs (tests/cases) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tools/ | plot generators |

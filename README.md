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

The figures below come from the CI run of commit a99e5ab on a clean clone (`.ci/run`, whose `signoff run signoff/read_slice.toml` wrote build/signoff/read_slice/spec/values.csv), on transistors in ngspice. None comes from a model, because the link model is not built yet. The lane's delay, trim and gate codes come from a recorded code sweep of the lane at tt (tests/cases/lane_code_sweep_gate.txt and lane_code_sweep_delay.txt), not from the logic, and the same codes are used at every corner. Each lane compares 128 bits, so no low error rate is claimed.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Bit errors in 128 bits, PRBS7 in gapped BL16 bursts, aggressors active | 0 | 0 | 4 | 0 |
| Bits compared | 128 | 128 | 128 | 128 |
| Sampler clocks outside the gate / missing | 0 / 0 (own) | 0 / 0 | 0 / 0 | 0 / 0 |
| Gate open / close margin (ps) | 0 | 214 / 74 | 196 / 102 | 225 / 56 |
| Eye width at the sampler input (UI) | 0.45 at slow | 0.678 | 0.731 | 0.603 |
| Energy per bit (pJ) | 0.6 at tt | 0.075 | 0.069 | 0.083 |
| Word setup / hold at word_clk in the lane (ps) | 20 (own) | 44 / 83 | 62 / 67 | 32 / 96 |
| Strobe insertion at code 0, even / odd (ps) | 60 (own) | 75.9 / 75.2 | 101.2 / 100.2 | 58.7 / 58.2 |
| Sampler clock after the eye centre at code 0 (ps) | none | 10.4 | 36.7 | -8.6 |
| Channel loss at 4 GHz (dB) | 6.0 to 6.5 | 6.24 | 6.24 | 6.24 |
| Channel pulse response against the inverse FFT of S21 (%) | 5 (own) | 0.08 | 0.08 | 0.08 |
| Strobe delay range (ps) | 156 | 234 | 341 | 165 |
| Largest strobe delay step (ps) | 4 | 2.41 | 3.45 | 1.70 |
| Backward delay steps | 0 | 0 | 0 | 0 |
| Sampler residual offset after trim, worst of 32 seeds (mV) | 12 | 6.25 | 5.25 | 6.25 |
| dqs_rx even/odd skew, worst of 32 seeds (ps) | 10 (own) | 18.4 | 21.3 | 16.6 |
| Sampler stand-in against the full cells (%) | 5 (own) | 2.95 | 1.57 | 3.17 |
| Capture bench errors, word setup / hold (ps) | 0, 20 (own) | 0, 43 / 47 | 0, 52 / 37 | 0, 36 / 52 |
| Gate bench failed cases | 0 (own) | 0 | 0 | 0 |

The run ended SIGNOFF OPEN, every failing item being listed in signoff/pending, and the planted sampler fault was caught (worst residual 15.75 mV at every corner against 12, the end of the bench's search range). The open items, with their reasons and best figures, are in signoff/pending, which CI prints. The slow lane loses 4 bits because the strobe insertion puts the sampler clock well after the eye centre even at code 0 (doc/notes/lane-insertion.md). The DQ front end and the faster strobe path of the revised architecture are the fix, and they are not built yet. dqs_rx misses its skew row over mismatch seeds (doc/notes/dqs_rx-mismatch.md).

## CPU time

The table gives the CPU minutes (user and system, of the bench script and every child it waited for) that each command bench printed as `cpu_minutes` in the same CI run. It is a record of cost, not a timed test. The machine had 8 cores, and signoff ran the benches side by side, so each run shared the machine with the others. The budget of the architecture, section 4, is 15 CPU minutes a corner for the lane bench, and 180 CPU minutes and 30 minutes on 8 cores for the whole CI run.

| Bench | tt | slow | fast |
|---|---|---|---|
| lane (eight-burst transient and its measurement) | 35.8 | 34.9 | 36.3 |
| blocks (channel, delay table of both phases, dqs_rx over 32 seeds) | 44.0 | 41.2 | 49.8 |
| dqs_gate | 9.5 | 9.7 | 10.2 |
| capture | 3.4 | 3.4 | 3.6 |
| sampler (32 seeds) | 3.3 | 3.2 | 3.4 |
| sampler under the planted trim-swap fault | 3.6 | 3.5 | 3.4 |
| stand_in | 0.3 | 0.3 | 0.3 |

The whole CI run (`.ci/run` on a clean clone with an empty HOME, commit a99e5ab) took 56 minutes (3,375 s) and 305 CPU minutes, while two other lane runs shared the machine for most of it. Neither the lane's 15 CPU minutes a corner, nor CI's 180 CPU minutes and 30 minutes, is met, and signoff/pending says so (lane-cpu). The sampler stand-ins and the shorter burst plan cut the lane transient to about 32 CPU minutes a corner on a lightly loaded machine, from an estimated 46 for the first lane's deck (an estimate from a three-burst piece, not a whole run), and a 4 ps ceiling stopped the fast lane and moved the delay table by up to 2.6 ps. A 3 ps ceiling ran the lane at every corner with about 22% fewer iterations on the cells from before the sampler's trim change, and is not in the deck yet, because this run was made at 2 ps (doc/notes/lane-cpu-budget.md and lane-time-step.md). The strobe path holds 1,600 of the lane's 2,400 devices and the delay table is the largest block cost, so the strobe path's redesign is where the next cut lies. At this cost a 2-core machine would not finish CI within 120 minutes.

## Requirements

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every bench |
| ASAP7 PDK under `$PDK_ROOT` (models/osdi/bsimcmg.osdi, models/ngspice) | device models |
| g++ (C++17), GNU make, gawk, Python 3.11 or newer | stimulus, measurement and unit tests |
| `signoff` | the project's sign-off command |

`signoff` is the project's sign-off: `signoff run signoff/read_slice.toml` runs every bench at the locked corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Use

Two commands do all the set-up and running:

```
make test     # builds the tools and passes the unit tests
make lane     # runs the transistor lane at tt and prints its figures
```

The lane takes about 32 CPU minutes on one thread. `KG_CORNER=slow make lane` runs another corner, and `make plots` redraws the plots in doc/plots (it needs matplotlib). `benches/read_slice.sh blocks` runs the blocks bench, `benches/read_slice.sh stand_in` the stand-in match bench, `benches/sampler_mismatch.sh` the sampler over 32 mismatch seeds, and `benches/code_sweep.sh gate|delay` repeats the recorded code sweep. CI (.ci/run) installs what it needs, runs `make test` and then `signoff run` on every configuration in signoff/.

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

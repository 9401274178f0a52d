# kissing-gate

kissing-gate is the read slice of an LPDDR5-style x8 DRAM interface on ASAP7 FinFETs, at 8 Gb/s per DQ for a 0.7 V SoC. The DRAM forwards a 4 GHz differential read strobe (DQS), which is received once per byte, gated and delayed on two paths with their own codes. Its delayed rising edges clock the even sampler of every DQ and its falling edges the odd sampler, and each phase is deserialised 1:4 into an 8-bit word per DQ. Receive-enable gating is what sets the design apart: the gate opens inside the 2 tCK static preamble, at a slot of the controller's 4 GHz clock, counts the burst's sixteen strobe edges and closes inside the postamble, so the edges that crosstalk raises on the released strobe between bursts never reach a sampler.

This is a pre-layout design on the kit's predictive models. Every block of the data path is a hand-written transistor subcircuit, and the lane is simulated in ngspice from a bench DRAM model through a five-line coupled channel into the slice.

## Block diagram

One DQ of eight and the shared strobe path are shown.

```
 DRAM model         coupled channel, 5 lines          read slice (ASAP7, 0.7 V)
 +-----------+  AGG_A ======================== pad_odt
 | LVSTL     |  DQ    ======================== pad_odt --+--> sampler even --> capture_latch --> deser4 --+
 | 40 ohm    |  AGG_B ======================== pad_odt   +--> sampler odd  --> capture_latch --> deser4 --+--> word[7:0]
 | VDDQ 0.5 V|  DQS_T ======================== pad_odt --+        ^ clk_even          ^ clk_odd   word_clock --> word_clk
 | 30 ps     |  DQS_C ======================== pad_odt --+--> dqs_rx --> dqs_gate --> strobe_delay (even leg, odd leg)
 +-----------+                                                       ^ clk4g, open_req, ph    ^ even code, odd code
                     Vref 125 mV (bench, through 1 kohm) --> 2 pF on die --> sampler ref inputs
```

## Results

All figures come from transistors in ngspice, none from a model, because the link model is not built yet. The lane's delay, trim and gate codes come from a recorded code sweep of the lane at tt (tests/cases/lane_code_sweep_gate.txt and lane_code_sweep_delay.txt), not from the logic, which is not built yet, and the same codes are used at every corner. Each lane compares 128 bits, so no low error rate is claimed.

The figures of the lane and the strobe insertion come from a sign-off run of this tree (`signoff run signoff/read_slice.toml`, folder build/signoff/read_slice) whose lane and blocks runs finished before the run was stopped. The delay table comes from the corrected table bench run alone at each corner (benches/delay_table.sp, both halves), because the sign-off run still measured code 0 during the supply ramp. The capture and gate figures come from their block testbenches (doc/notes, capture-design.md and dqs_gate-design.md).

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Bit errors in 128 bits, PRBS7, aggressors active | 0 | 0 | 3 | lane stops at 8.2 ns |
| Sampler clocks outside the gate | 0 | 0 | 0 | lane stops |
| Gate open / close margin (ps) | 0 | 215 / 74 | 196 / 102 | lane stops |
| Eye width at the sampler input (UI) | 0.45 at slow | 0.675 | 0.726 | lane stops |
| Energy per bit (pJ) | 0.6 at tt | 0.074 | 0.067 | lane stops |
| Word setup / hold at word_clk (ps) | 20 (own row) | 34 / 91 | 47 / 79 | lane stops |
| Sampler clock after the eye centre, code 0 (ps) | none | 12 | 39 | lane stops |
| Lane CPU time (8 bursts, 34 ns) | none | 39 min | 37 min | lane stops |
| Channel loss at 4 GHz (dB) | 6.0 to 6.5 | 6.24 | 6.24 | 6.24, fixed channel |
| Strobe insertion at code 0, even / odd (ps) | 60 (own row) | 76 / 76 | 102 / 101 | lane stops |
| Strobe delay range (ps) | 156 | 234 | 341 | 165 |
| Largest strobe delay step (ps) | 4 | 2.41 | 3.45 | 1.73 |
| Backward delay steps | 0 | 0 | 0 | 0 |
| Capture bench errors, word setup / hold (ps) | 0, 20 | 0, 43 / 47 | 0, 52 / 37 | 0, 36 / 52 |
| Gate bench failed cases | 0 | 0 | 0 | 0 |

At the fast corner the lane stops with a time step that is too small, in the gate (doc/notes/lane-time-step.md), so that corner has no lane figures. The strobe insertion is above its 40 ps target at every corner, so the sampler clock sits after the centre of the eye even at code 0 (doc/notes/lane-insertion.md). The open items, with their reasons and best figures, are in signoff/pending, which CI prints.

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

The lane takes about 40 CPU minutes on one thread. `KG_CORNER=slow make lane` runs another corner, and `make plots` redraws the plots in doc/plots (it needs matplotlib). `benches/read_slice.sh blocks` runs the blocks bench, `benches/read_slice.sh insertion` the strobe insertion at code 0, and `benches/code_sweep.sh gate|delay` repeats the recorded code sweep. CI (.ci/run) installs what it needs, runs `make test` and then `signoff run` on every configuration in signoff/.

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

# dqs_rx idle offset

## 1 Design

While gate_open is low, two switches act on the first stage's loads. A 4-fin SLVT NMOS (Noff_dn, about 1.5 kohm on at tt) pulls one_t towards vss, and a 2-fin LVT PMOS (Noff_up, about 65 uA at tt) feeds one_c from vdd. one_c then stands above one_t with both pads at 0 V, so a released strobe reads high (strobe high, strobe_b low) until DQS_C rises past the offset. A 2-fin inverter (Nidle_p, Nidle_n) turns gate_open into the pull-down's gate drive. Both switches open as soon as the gate opens, which it does inside the preamble.

The offset is made where the second stage's spread is referred to. At a 0 V common mode the first stage's gain is near 1, and the second stage and its clamp add little more, so the second stage's offset reaches the pads almost undivided. An offset set at one_t and one_c is divided by the same gain as that spread, so the margin in sigmas holds where the gain moves. The pull-down also lowers the first stage's output in idle, which leaves the second stage's tails more headroom at 0.665 V and cut the spread (note on the idle offset's headroom). The switches' on resistance follows mobility as the pair's gain does, so the offset at the pads moves less with temperature than a fixed current would. The devices drain straight onto one_t and one_c and add no net, because an extra net on those nodes made the receiver slower.

Only dqs_rx carries these devices. dq_rx's first stage is unchanged, and the first stage's pair, tail, bias and loads are those of the shared design. What the first stage gains is the drain of Noff_dn on one_t and the drain of Noff_up on one_c. The previous offset sources on the second stage's mir_a and two_b nodes are gone.

## 2 Measurement

benches/dqs_rx_seeds.sh makes 32 seeds of dqs_rx with kg_mismatch, 27 mV for one fin falling as 1/sqrt(fins), on every device of the cell, the offset switches and their inverter included. benches/dqs_rx_idle.sp holds the unshifted receiver and the 32 seeds with gate_open low through 1 kohm and DQS_T at 0 V through 40 ohm, and sweeps DQS_C through 40 ohm from -100 to 250 mV in 1 mV steps. A copy's idle offset is the lower of the DQS_C level at which strobe falls and the level at which strobe_b rises, so both outputs must read a released strobe high. A missing crossing fails the run. build/bin/idle_margin then prints the figures below. Its unit tests are in model/tests/test_idle_margin.cpp.

| Figure | Definition |
|---|---|
| dqs_rx_idle_margin_mv | mean less 4.5 sample sigma less 6.4 mV of released-leg crosstalk, over the 32 seeds |
| dqs_rx_idle_mean_mv, dqs_rx_idle_sigma_mv | mean and sample sigma over the 32 seeds |
| dqs_rx_idle_worst_seed, dqs_rx_idle_worst_mv | the seed with the smallest offset and its offset |
| dqs_rx_idle_offset_mv | the unshifted receiver |

The seed loop of the blocks bench (benches/dqs_rx_mismatch.sh) and the gate idle bench (benches/gate_idle.sh) both run this search, so the gate idle bench takes the same worst seed that the loop reports.

## 3 Results

The figures below come from transistors, made with benches/dqs_rx_mismatch.sh at the locked corners (runs/rx/final/mismatch/CORNER) and through benches/crossed_corners.sh at ss, 0.665 V and -40 C with R and C at 1.15 (runs/corners_rx/slow_cold/dqs_rx_mismatch). Every run reached its stop time and found every crossing.

| Figure | tt | slow | fast | ss, 0.665 V, -40 C |
|---|---|---|---|---|
| dqs_rx_idle_margin_mv | 44.5 | 27.9 | 46.4 | 21.2 |
| dqs_rx_idle_mean_mv | 84.6 | 86.8 | 81.4 | 62.8 |
| dqs_rx_idle_sigma_mv | 7.48 | 11.67 | 6.35 | 7.83 |
| dqs_rx_idle_worst_seed | 2 | 5 | 2 | 23 |
| dqs_rx_idle_worst_mv | 73.5 | 65.8 | 70.0 | 48.2 |
| Largest offset of the 32 seeds (mV) | 102.3 | 109.5 | 92.7 | |
| dqs_rx_idle_offset_mv, unshifted | 88.5 | 96.5 | 83.0 | 64.5 |

The margin is positive everywhere, and smallest at ss and -40 C. The spread is largest at slow, where the first stage's gain at a 0 V common mode is lowest, and the offset is largest there too, because both are referred to the pads through that gain. Over temperature at ss the mean moves from 62.8 to 86.8 mV, against 23.6 to 74.9 mV for the previous offset on the same seeds.

The other conditions were checked on benches/dqs_rx_tb.sp (runs/rx/final/tb/CORNER, and runs/corners_rx/slow_cold/dqs_rx_tb). The preamble reads low with the offset on at every corner, and at slow strobe and strobe_b stand at 0.038 and 0.640 V 60 ps after it arrives. The hysteresis on the idle ramp is 0.59 to 0.98 mV, which is the receiver's delay on a 20 mV/ns ramp and far below the offset, because the output stage has no positive feedback. Every check of that bench passed at tt, slow, fast and at ss and -40 C. The gate idle bench passed all its cases with the worst seed of each corner (note on gate openings on an idle-high released strobe).

## 4 Previous offset

The receiver before this one fed two 16-fin LVT current sources, mirrored from the bias, into the mirror node of amplifier a and the output of amplifier b while gate_open was low. Its sources had been doubled from 8 fins, when the worst of 32 seeds read a released strobe high only up to 10.3 mV at tt. The design review (section 5, TR1) measured 23.5 mV mean and 12.6 mV rms over 48 seeds at ss, 0.665 V and -40 C, with 0.4 mV at its smallest. On the 32 seeds of this bench it gave the margins below (strobe only, DC runs in runs/rx/x/base_CORNER, transistors).

| Corner | Mean (mV) | Sigma (mV) | Margin (mV) |
|---|---|---|---|
| tt | 61.1 | 14.6 | -11.0 |
| slow | 74.9 | 18.1 | -12.9 |
| fast | 55.1 | 14.8 | -17.8 |
| ss, 0.665 V, -40 C | 23.6 | 10.8 | -31.3 |

The sources tracked the tails, whose current falls at cold, and they acted after the first stage, so their own mismatch and the second stage's reached the pads almost undivided. The failures met on the way to the present design are in the notes on the idle offset's headroom and on its switches.

## 5 Not run

The doubled wire load was not run. The lane was not run with this receiver, and neither was the blocks bench as a whole, so the model's parameters and margin were not remade. dq_rx was not rerun, because its cell did not change.

# dqs_rx idle offset from a lift on one_c

## 1 Failure

The first trial moved the idle offset into the first stage by lifting one_c alone. A resistor from vdd (3.6 kohm, then 2.4 and 2.0 kohm, each behind a 16-fin PMOS switch at the vdd end) fed one_c while gate_open was low. Its current is set by a resistor, so it does not fall at cold, and only the resistor reaches one_c. Over 32 seeds of full-device mismatch the idle offset on strobe still spread by 16 to 24 mV rms, more than the 11 to 18 mV of the receiver it was to replace. The table gives the DC runs of benches/dqs_rx_idle.sp on strobe alone, on transistors (run folders runs/rx/x/v1a_CORNER and base_CORNER).

| Receiver | tt mean / sigma (mV) | slow | fast | ss, 0.665 V, -40 C |
|---|---|---|---|---|
| offset sources on the second stage (previous) | 61.1 / 14.6 | 74.9 / 18.1 | 55.1 / 14.8 | 23.6 / 10.8 |
| 3.6 kohm lift on one_c | 83.7 / 17.5 | 98.7 / 23.5 | 77.5 / 16.0 | 49.2 / 12.5 |

Taking the lower of the strobe and strobe_b thresholds showed more. With 2.0 kohm at slow the receiver flipped strobe near 162 mV but strobe_b near 80 mV, and strobe_b's threshold spread by 26.5 mV rms from the devices of amplifier b alone (runs/rx/x/v3b_slow-, one group of devices shifted at a time). At tt and fast some seeds read a released strobe low on strobe_b.

## 2 Cause

At a 0 V input common mode the first stage has little gain. The pair's sources sit near 0.38 V and its drains near 0.27 V at slow, and the DC gain from DQS_C to one_c less one_t at the threshold was 0.71 at slow, 0.84 at tt and 1.11 at -40 C (runs/rx/op). The clamped second stage adds a gain below 1.3 to two_a. The second stage's own offset, its tail mismatch (which moves the clamped output level) and the inverter thresholds therefore reach the pads almost undivided. Amplifier a and amplifier b have output inverters of opposite sense, so a threshold error moves strobe and strobe_b apart. With the lift alone the first stage's outputs sat at 0.25 to 0.27 V at the threshold at slow. With a pull-down on one_t as well they sat at 0.16 to 0.17 V and the second stage's tails kept 0.17 V across them (runs/rx/op, 1 kohm pull-down), and the spread fell, but which of the second stage's devices gained from the lower common mode was not isolated.

A 48-fin PMOS that took part of the tail current to vss while gate_open was low, to pull the pair out of triode, lowered one_t and one_c by 0.1 V but left the gain at 0.64 and raised the spread (runs/rx/x/v2a and v2b, and a 96-fin one stopped the DC run).

## 3 Fix

one_t is pulled down as one_c is lifted, so the first stage's output common mode falls in idle. The note on the idle offset gives the design. A pull-down on one_t alone reached only about 56 mV mean at slow, because unbalancing the pair also lowers the gain at the threshold, and a larger pull-down lowered the offset (runs/rx/x/z1 to z4, w_r700, w_r500). Switching the second stage's clamps off in idle with 32-fin NMOS switches cut the spread at slow from 17 to 12.5 mV, but the combined lift and pull-down reached the same 12.3 mV without touching the second stage (runs/rx/x/w1 and w8b), so the clamps stay as they were.

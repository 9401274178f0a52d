# Channel and DRAM driver: design note

Bench side of the read lane: `channel5` in benches/channel.sp, `lvstl_driver` in
benches/dram_driver.sp, and their benches channel_loss.sp, channel_pulse.sp and
channel_prbs.sp, checked by build/bin/channel_check. Both models belong to the
bench, not to the IP. Their R and C stay the same at every corner (no rscale or
cscale). Only vddq moves with the corner, and it matters only in transients.

## How to run

    R=runs/channel_tt
    benches/ngrun.sh tt benches/channel_loss.sp  $R   # channel_loss_db, channel_s21.txt   (6 s)
    benches/ngrun.sh tt benches/channel_pulse.sp $R   # channel_pulse.txt                   (5 s)
    make tools && build/bin/channel_check $R/channel_s21.txt $R/channel_pulse.txt   # exit 1 above 5%
    benches/ngrun.sh tt benches/channel_prbs.sp  $R   # driver, channel and pads with PRBS    (6 s)
    python3 tools/plot_channel.py $R/channel_s21.txt doc/plots/channel_loss.png      # needs matplotlib

channel_loss.sp prints one figure, `channel_loss_db = ...`. Everything else the
decks and channel_check print has the form `* name value`, so the sign-off tool
does not read it as a figure.

## Structure of channel5

The five lines run AGG_A, DQ, AGG_B, DQS_T, DQS_C across the bus. The model has
20 segments. Each segment is a coupled lossy ladder section of 4 ps followed by
a coupled lossless block of 6 ps. The lossless blocks hold 120 ps of the bulk
delay in T elements (rel=10).

* Skin effect is modelled by Rdc plus five R||L branches in series, with corners
  one decade apart from 10 MHz to 100 GHz. R_k = w_k g rs sqrt(f_k/1 GHz), with
  g = ln 10 / 2.2214 and end weights w = 1.6. The real and the imaginary part
  each follow rs sqrt(f/1 GHz) to within -3% and +8% from 100 MHz to 20 GHz.
  This was checked numerically when the weights were chosen. A least-squares fit
  gave end weights of 1.58.
* Dielectric loss is modelled by four series R-C branches to ground, with
  corners from 100 MHz to 100 GHz and end weights of 1.2. Their sum follows
  2 pi f C tan(delta) to within -5% and +7% from 300 MHz to 20 GHz.
* The coupling is kL = 0.10 (a K between adjacent section inductors) and kC =
  0.05, where kC is a share of each line's whole capacitance. Every line
  therefore has the same self capacitance C. The edge lines have more
  capacitance to ground, because they have only one neighbour.
* The lossless blocks were first the same coupled line in modal form, and are
  now three coupled LC sections of 2 ps each (see "Bulk sections" below).
  The modal form was L = L0 (I + kL A)
  and C = C0 (I - kC A), where A is the adjacency matrix of the five lines.
  Both share A's eigenvectors Q(i,k) = sqrt(1/3) sin(pi i k / 6). So a transform
  made of B sources on each side, with five T lines of mode impedance
  Z0 sqrt((1 + kL l_k)/(1 - kC l_k)) and delay td sqrt((1 + kL l_k)(1 - kC l_k)),
  l_k = 2 cos(pi k / 6), is exact. Check: one 100 ps block against a
  100-section coupled LC ladder, with the middle line driven in a 40 ohm
  system, agrees within 0.002 dB in IL, NEXT and FEXT and within 0.0002 rad
  in phase, at 1 to 5 GHz.
* "40 ohm" means |Z0| at 4 GHz. Each section's inductor gives up the internal
  inductance that its skin branches add at 4 GHz (2.3 nH of the line's 8 nH).
  Each section's capacitor gives up what its dielectric branches add at 4 GHz.
  This leaves 45 pH per section, so the ladder sections cannot be made much
  shorter than about 3 ps.

Values: rdc = 1.2 ohm, rs = 28.3 ohm at 1 GHz (the whole line), tand = 0.02.
rs was tuned to hit 6.25 dB: 26 gave 5.79 dB, 28 gave 6.19 dB, 28.5 gave
6.29 dB and 29 gave 6.39 dB. rdc gives a DC high level of 0.5 x 40/81.2 =
246 mV.

### Why the lossless blocks are coupled

The first draft used plain uncoupled T lines for the bulk delay. Coupling was
then present only in the ladder share, which was 60% uncoupled in the final
split. With that draft, at tt:

| bulk delay in | NEXT at 4 GHz | FEXT at 4 GHz | released DQS_T at receiver (PRBS run) | DQ loss |
|---|---|---|---|---|
| uncoupled T lines | -40.5 dB | -37.7 dB | +3.2 / -2.8 mV | 6.21 dB |
| modal T lines (kept) | -29.7 dB | -30.9 dB | +11.8 / -11.2 mV | 6.25 dB |
| all-ladder reference, 40 x 5 ps, no T lines | -29.4 dB | -31.4 dB | +11.1 / -10.4 mV | 6.51 dB |

Only the coupled version gives the crosstalk that kL and kC imply over the
whole line. The gate's released-strobe risk (design review DR5) depends on that
crosstalk.

### Why 20 segments

The table compares DQ insertion loss of the ladder (coupled, neighbours
terminated) with a uniform single RLGC line of the same per-unit R(f), L, G(f)
and C, computed by ABCD in numpy.

| f | 1 GHz | 4 GHz | 8 GHz | 12 GHz | 16 GHz | 20 GHz |
|---|---|---|---|---|---|---|
| ladder, 20 segments | 2.91 | 6.25 | 9.91 | 13.27 | 16.23 | 19.07 |
| uniform line | 2.98 | 6.44 | 10.17 | 13.37 | 15.90 | 18.00 |

With 10 segments (at rs = 26) the ladder was 17.6 dB at 16 GHz against 14.7 dB
for the uniform line. The cause is the sections' own cut-off and a 25 GHz
periodicity.

Run time of an 8 ns transient of the five lines at 1 ps: 10 segments took
4.7 s, 20 segments 12 s, and the 40 x 5 ps all-ladder reference 10 s. The
reference has no T lines, which the plan asked for. Replacing the
B sources by linear E and F sources saved nothing (12.7 s).

## Loss split and its consequence

A dielectric's loss depends only on tan(delta) and the delay:
alpha_d = pi f tan(delta) td = 0.44 dB at 4 GHz for tand = 0.02 and 200 ps.
So a 200 ps line with 6.25 dB must be mostly conductor loss. With the
sqrt(f) law, that loss reaches down to low frequencies: R is 31 ohm at 1 GHz
and 11 ohm at 100 MHz. The step response therefore has a slow tail. At the
end of the 7-bit run of ones the receiver pad has reached 215 mV, not the DC
value of 246 mV.

Raising tand barely helps. The loss values in brackets below were not
re-tuned:

| tand | high level after 7 ones |
|---|---|
| 0.02 (kept) | 215 mV |
| 0.05 (5.89 dB) | 218 mV |
| 0.08 (5.50 dB) | 222 mV |

A dielectric with that much loss would also move the line's capacitance by
20 to 40% over the band (Kramers-Kronig). tand stays at 0.02. Even so, the eye
at the receiver pads in the tt PRBS run is about 90 ps wide at vddq/4. That
comes from the 125 mV crossing spread of this 40-bit pattern, computed from
channel_prbs.txt, without the receiver.

## Results at tt (runs of this note, /tmp runs, ngspice-45)

channel_loss.sp:

* channel_loss_db = 6.247 (row 6.0 to 6.5)
* IL is 2.91 dB at 1 GHz, 9.91 dB at 8 GHz, 16.23 dB at 16 GHz and 19.07 dB
  at 20 GHz.
* Phase delay is 201 ps at 4 GHz and 229 ps at 1 GHz.
* From AGG_B to DQS_T at 4 GHz: NEXT -29.7 dB, FEXT -30.9 dB.

channel_pulse.sp with channel_check:

* The pulse is one UI of 125 ps at vddq with 30 ps edges, from 40 ohm into
  40 ohm.
* Peak 166.9 mV at 396.5 ps. The largest difference from the inverse FFT of
  S21 is 0.061 mV, which is 0.036% of the peak (limit 5%). Pass.

channel_prbs.sp (lvstl_driver, channel5, and the stand-in pads of 200 fF and
40 ohm):

| | tt (vddq 0.500) | slow (0.475) | fast (0.525) |
|---|---|---|---|
| pad-to-pad delay, first rise / first fall | 224.6 / 198.8 ps | same | same |
| delay over all 14 DQ edges | 188.2 to 224.6 ps | same | same |
| receiver high level, end of 7 ones | 214.8 mV | 204.1 mV | 225.6 mV |
| receiver 20-80% rise / 80-20% fall (of that level) | 103.9 / 144.1 ps | same | same |
| released DQS_T at receiver pad | +11.8 / -11.2 mV | +11.3 / -10.6 mV | +12.4 / -11.7 mV |
| released DQS_C at receiver pad | +0.87 / -0.88 mV | +0.82 / -0.83 mV | +0.91 / -0.92 mV |
| released DQS_T at DRAM pad | +13.7 / -11.6 mV | | |

The delays and edge times are taken at vddq/4 and at shares of the high level,
so they do not change with vddq. The rising edge is slow from 20% to 80%
because of the tail described above. At tt the first rise goes from 20% to
70% of the high level (43 to 150 mV) in 61 ps. It then creeps: it reaches
80% 104 ps and 190 mV 192 ps after the 20% point. The crosstalk on DQS_T comes from AGG_B, its neighbour. DQS_C sees only
what reaches it through DQS_T. Design review DR5 estimated about 25 mV. This
model gives about 12 mV.

## Driver

lvstl_driver is a pull-up of conductance v(ctl_pu)/40 from {vddq} and a
pull-down of v(ctl_pd)/40 to ground, both as B current sources with the
controls clamped to 0..1, plus a fixed 200 fF pad. Checked alone into 40 ohm at
tt:

* Driving high gives 250.0 mV.
* The 20-80% rise is 18 ps with the 30 ps control ramp.
* Released (both controls at 0), the pin settles to 0.

## Tests

model/tests/test_channel_check.cpp (37 checks):

* the FFT against a plain DFT, a round trip and an impulse
* a pure delay, with a Gaussian pulse and with the bench's trapezoid
* a single-pole low pass against its closed-form trapezoid response
* responses that are twice too large, 25 ps early, reversed in time, mirrored
  about the peak or half as large: all fail
* responses 4% too large pass and 6% too large fail
* missing, empty, garbled, NaN, short-row, uneven-grid, header-only and
  backwards-time files: all throw
* a too coarse frequency step and a source that does not return to its start:
  both throw

The hand-written inputs are in tests/cases/channel/.

## Bulk sections

The modal T-line blocks stopped the transistor lane with a time step that was too small, at the fast corner within the first 0.12 ns (the supply ramp) and at tt and slow at DRAM bit boundaries. A 0.5 ns window of the fast lane ran to its end with three coupled lossless LC sections of 2 ps in each bulk block (26 CPU seconds), and also with plain uncoupled T lines (353 CPU seconds), but stopped at 0.119 ns with the modal blocks. The LC sections were kept. They keep the coupling over the whole line and cut off near 160 GHz. With them the bare channel measures 6.24 dB at 4 GHz, NEXT -29.7 dB and FEXT -30.9 dB from AGG_B to DQS_T, and the pulse response agrees with the inverse FFT of S21 within 0.08% of the peak (channel_loss.sp and channel_pulse.sp at tt). The bulk delay therefore no longer sits in T lines.

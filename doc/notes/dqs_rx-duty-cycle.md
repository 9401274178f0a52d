# dqs_rx duty-cycle error over corners

## 1 Failure

The first receiver had two mirror-loaded PMOS-input amplifiers with swapped inputs, each driving one inverter, and nothing else. Each amplifier output swings only from about 0 to 0.48 V, so its rising and falling edges reach the inverter threshold at different rates. The inverter ratio could balance one corner, but not three. With a 7:4 NMOS to PMOS ratio, the fall delay less the rise delay was 0.4 ps at tt, -6.2 ps at the slow corner and 3.2 ps at the fast corner (benches/dqs_rx_tb.sp). Because the two halves are mirror images, the strobe to strobe_b skew equals that figure, so both the 2 ps duty-cycle target and the 3 ps skew target failed.

## 2 Fix

A cross-coupled inverter pair of 2 fins was placed on strobe and strobe_b. Each strobe edge now moves with the opposite edge of strobe_b, which averages the fast and the slow path. The pair adds load, so the tails were raised from 12 to 18 fins (about 100 uA each at tt), the mirrors from 4 to 6 fins and the output inverters to 6 PMOS and 9 NMOS fins. A 1-fin pair was tried first and left 3.4 ps at the slow corner.

The resulting duty-cycle error is 0.5 ps at tt, 0.9 ps at slow and 1.3 ps at fast, with delays of 15.9, 20.2 and 12.8 ps. The pair also gives the receiver a latch while the strobe is released, which is described in the receiver results.

## 3 Redesign

The redesigned receiver has no cross-coupled pair, because the pair held the last state of a released strobe (16 mV of hysteresis in the tt lane) and the idle offset must exceed any hysteresis. Each phase now leaves through its own mirror amplifier, and the gate times each phase on the fall of one output, so the rise and fall of the other output no longer enter the skew between the phases. benches/dqs_rx_tb.sp still prints the duty-cycle error and the strobe to strobe_b skew.

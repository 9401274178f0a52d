# dqs_rx idle offset over mismatch seeds

## 1 Failure

With 8-fin current sources for the idle offset, the nominal receiver read a released strobe high until DQS_C rose to 38 mV at tt, but the worst of 32 seeds did so only up to 10.3 mV (runs/rx/mm1/tt, benches/dqs_rx_mismatch.sh, transistors). The largest crosstalk on a released leg is about 6.4 mV, so that seed was left with 4 mV.

## 2 Cause

With both legs near 0 V the first stage has little gain, so the offsets of the second stage and of the offset sources reach the pad almost undivided. The idle offset spread by 14.5 mV rms over the seeds, almost three times the input pair's 5.5 mV.

## 3 Fix

The sources were doubled to 16 fins, which put the nominal idle offset at 66 mV at tt and the worst seed at 39 mV (runs/rx/mm2/tt). Note that the fast corner has the smallest offset, because the sources and the tails move together while the first stage's gain rises.

# dqs_rx idle offset switches on the signal nodes

## 1 Failure

The first form of the first-stage idle offset used resistors (1 kohm from one_t, 8 kohm to one_c) with a switch at the far end of each. It met the idle margin, but the receiver became slower than the previous one at every corner. In the nominal run of benches/dqs_rx_mismatch.sh with two seeds (run folders runs/rx/x/sp_t0 and sp_t1, transistors), dqs_rx_delay_ps rose from 12.63 to 12.78 ps at tt, from 15.22 to 15.39 ps at slow and from 10.84 to 10.95 ps at fast.

## 2 Cause

Each resistor adds a net between itself and its switch. The net carries the switch's drain and its 0.15 fF wire, and 1 kohm is no isolation at the strobe's edge rate, so that charge loads one_t. With the offset devices removed entirely the receiver read 12.55 ps at tt (sp_t4), which puts the cost of the two extra nets at about 0.2 ps. A 4-fin pull-down switch with 0.7 kohm still read 12.73 ps (sp_t3).

## 3 Fix

The switches act as the resistors. A 4-fin SLVT NMOS (about 1.5 kohm on at tt) pulls one_t down and a 2-fin LVT PMOS (about 65 uA at tt) feeds one_c, each drain directly on its node, so no net is added. The nominal delay became 12.58, 15.15 and 10.80 ps at tt, slow and fast (sp_t17), below the previous receiver at every corner. Dummy copies of both devices on the opposite nodes, to balance the loads, made the receiver 0.03 ps slower and left the nominal skew unchanged (sp_t20), so they were left out. The switches' on resistance follows mobility as the pair's gain does, which also keeps the offset closer over temperature than the resistors did. The mean over 32 seeds was 86.8 mV at slow and 62.8 mV at ss, 0.665 V and -40 C, against 102.1 and 64.2 mV with the resistors (runs/rx/x/t17_* and w8b_*, DC runs of benches/dqs_rx_idle.sp).

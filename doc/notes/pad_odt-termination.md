# pad_odt termination

## 1 Design

The 40 ohm leg is an ideal 28 ohm resistor (scaled by rscale) in series with a 490-fin RVT NMOS switch of about 12 ohm at tt. The resistor carries most of the value, so the switch's spread over corners and its rise with Vds add little. A 10 kohm resistor (scaled by rscale) stays connected in both states, and the switch is sized for 40 ohm with it in parallel. The pad and ESD load is a 200 fF capacitor scaled by cscale.

## 2 Results

The termination resistance below comes from benches/pad_odt_tb.sp, one run per corner, with the pad forced to 125 and 250 mV. The crossed corners were run with the headers of benches/crossed_corners.sh (runs under runs/me/odt, outside CI).

| Corner | en high, 125 mV | en high, 250 mV | en low, 125 mV | en low, 250 mV |
|---|---|---|---|---|
| tt | 40.0 ohm | 40.7 ohm | 10.00 kohm | 10.00 kohm |
| slow | 49.6 ohm | 50.9 ohm | 11.43 kohm | 11.46 kohm |
| fast | 32.5 ohm | 32.8 ohm | 8.50 kohm | 8.50 kohm |
| ff, 0.665 V, 110 C, R and C at 0.85 | 35.6 ohm | 36.2 ohm | 8.41 kohm | 8.45 kohm |
| ss, 0.665 V, -40 C, R and C at 1.15 | 46.0 ohm | 47.0 ohm | 11.50 kohm | 11.50 kohm |
| tt, R and C at 0.85 | 35.9 ohm | 36.7 ohm | 8.50 kohm | 8.50 kohm |

The slow and fast figures follow rscale (1.15 and 0.85) and the switch's own spread. The bench flags an enabled figure outside 30 to 55 ohm and a disabled one outside 8 to 12 kohm.

## 3 Failures met

The first bench stored each result in a vector and then ran the next analysis. Every new analysis opens a new plot, so the vectors vanished, and the range checks compared missing vectors and still printed zero failures. The results are now copied into control variables, which outlive the plots, and a missing one stops the run with an error that benches/ngrun.sh reports.

The first switch was a 424-fin SLVT NMOS. At ff, 0.665 V and 110 C with R at 0.85 it leaked 6.2 uA at 125 mV and 7.1 uA at 250 mV while disabled, so the disabled leg read 5.96 kohm, below the bench's 8 kohm (doc/notes/crossed-corners.md). The switch is now 490 fins of RVT, which gives the same 40 ohm at tt and leaks too little to show against the 10 kohm leg. Every pad of the lane is enabled, so no lane figure depended on the disabled state.

# pad_odt termination

## 1 Design

The 40 ohm leg is an ideal 28 ohm resistor (scaled by rscale) in series with a 424-fin SLVT NMOS switch of about 12 ohm at tt. The resistor carries most of the value, so the switch's spread over corners and its rise with Vds add little. A 10 kohm resistor (scaled by rscale) stays connected in both states, and the switch is sized for 40 ohm with it in parallel. The pad and ESD load is a 200 fF capacitor scaled by cscale.

## 2 Results

The termination resistance below comes from benches/pad_odt_tb.sp, one run per corner, with the pad forced to 125 and 250 mV.

| Corner | en high, 125 mV | en high, 250 mV | en low, 125 mV | en low, 250 mV |
|---|---|---|---|---|
| tt | 39.7 ohm | 40.1 ohm | 9.72 kohm | 9.84 kohm |
| slow | 48.1 ohm | 48.9 ohm | 9.20 kohm | 10.08 kohm |
| fast | 32.8 ohm | 33.0 ohm | 8.48 kohm | 8.49 kohm |

The slow and fast figures follow rscale (1.15 and 0.85) and the switch's own spread. With en low the switch leaks, which is why the disabled figure at the slow corner (110 C) lies 20% below 10 kohm times rscale at 125 mV. The bench flags an enabled figure outside 30 to 55 ohm and a disabled one outside 8 to 12 kohm.

## 3 Bench failure met

The first bench stored each result in a vector and then ran the next analysis. Every new analysis opens a new plot, so the vectors vanished, and the range checks compared missing vectors and still printed zero failures. The results are now copied into control variables, which outlive the plots, and a missing one stops the run with an error that benches/ngrun.sh reports.

# Vref at the start of the lane

## Failure

Two three-burst lanes at tt with the same bits and the same aggressor slots, one with the old plan (first beat 3 ns, reads 4 ns apart) and one with the trimmed plan (first beat 2.25 ns, reads 3 ns apart), differed by 3.9 ps in eye width (0.6974 and 0.7285 UI) and by 3.3 ps in the left sampling margin (run folders runs/lane/A_new3 and runs/lane/C3). A change of spacing alone should move them far less.

## Cause

The lane starts from zero with `uic`, and the on-die Vref (1 kohm from the bench, 2 pF) settles with a 2 ns time constant. Over burst 0 Vref averaged 110 mV with a first beat at 3 ns and 103 mV at 2.25 ns, and it had not reached 125 mV before burst 2. The eye and the sampling margins of the early bursts were measured against a low reference, so they moved with the start time, and every earlier lane read its first bursts that way.

## Fix

lane.sp starts Vref at 125 mV with `.ic v(vref)=0.125`, which is where a slice that has been powered for a while holds it. With the old deck and plan the fix moved the eye width from 0.6974 to 0.6722 UI and the left sampling margin from 55.28 to 50.42 ps at tt (runs/lane/A_new3 and R0). At slow the fix loses one more bit in the first three bursts (burst 1, beat 2, a lone one after two zeros, runs/lane/S_A and S_R0), because the low Vref had favoured that weak one. The full lane at slow now loses 4 bits where the first lane lost 3, all of them to the late sampling point of doc/notes/lane-insertion.md. With the start fixed, the trimmed plan moves the eye width by 0.8 ps and the sampling point by 0.2 ps or less (doc/notes/lane-cpu-budget.md). The stand-in match bench starts its Vref nodes the same way.

# Characterisation test inputs

These files are read by model/tests/test_characterise.cpp. Each one is written by hand to hold one known answer or one fault.

| File | Content | Expected |
|---|---|---|
| sparse_delay.txt | codes 0, 8, ..., 120 and 127, delay 20 + 1.9 code (even) and 21 + 1.9 code (odd) | code 5 reads 29.5 and 30.5 ps |
| sparse_delay_gap.txt | the same with 121 in place of 120, 9 codes after 112 | error |
| strobe_no_gate_off.dat | strobe data without the gate_off column | error |
| capture_failed.log | capture log of a run with wrong words, no word clock figure | error |
| sampler_short.log | 3 kg_trim_code lines for 17 trim segments | error |

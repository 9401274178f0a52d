# tests/cases/logic

Expected output of the link loop's read-out code, used by
model/tests/test_link_loop_report.cpp.

| file | what it holds | expected |
|---|---|---|
| codes_offset12.txt | codes file of kg_train for rl 4, gate_offset 12, codes 23/25, Vref code 50, even trims 30 to 37 and odd trims 40 to 33 on DQ0 to DQ7, DRAM latency 5190 ps | matched byte for byte; req_lead_ps 190 and gate_ph 4 were worked by hand from T_cmd + 1000 (rl + gate_offset / 8) |

# tests/cases/channel

Small inputs of model/tests/test_channel_check.cpp, written by hand in the
layout of ngspice's wrdata with `wr_singlescale` and `wr_vecnames` (one
header line of vector names, then frequency or time and the columns).

| file | what it holds | expected |
|---|---|---|
| s21_wide.txt | 8 points of S21 with NEXT and FEXT columns, as channel_loss.sp writes | read, extra columns ignored |
| s21_garbled.txt | one field `-0x` in place of a number | throws |
| s21_short_row.txt | one row with two columns | throws |
| s21_uneven.txt | 75 MHz in place of 70 MHz on a 10 MHz grid | throws |
| s21_header_only.txt | the header line and no data | throws |
| pulse_backwards.txt | time goes back from 11 ps to 10.5 ps | throws |

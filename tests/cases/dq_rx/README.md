# dq_rx measurement cases

These files are read by model/tests/test_dq_eye.cpp. garbled.dat holds a value that is not a number, and short_run.dat ends at 2 ps, before the stop time that the test asks for. Both must be refused.

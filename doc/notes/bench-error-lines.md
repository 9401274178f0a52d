# Missed ngspice errors

## Failure

benches/ngrun.sh passed a run whose log held "Error: delay.txt: no such variable" at the end of a progress line, because it matched error lines only at the start of a line.

## Cause

ngspice writes its progress without line breaks, so an error can follow other text on the same line.

## Fix

ngrun.sh now fails on "error:" or "error on line" anywhere in the log, and on time-step and abort messages. A figure named like capture_errors does not match, because it has no colon.

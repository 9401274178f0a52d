# Bench script changed while it ran

## Failure

A sign-off run whose lanes had finished and printed their figures still failed its lane benches with "read_slice.sh: line 128: $3: unbound variable".

## Cause

bash reads a script as it runs it. The script was edited during the 45-minute lane run, and after the lane bash went on reading the new file at the old byte offset, in the middle of an awk program.

## Fix

The body of benches/read_slice.sh and benches/block_bench.sh is one brace group ending in exit, so bash parses the whole script before it runs any of it.

# Block benches under signoff

## Failure

The first full CI run gave no value for the capture and gate rows at any corner, because `cp` refused to copy a file onto itself. It also voided the channel and delay rows at the fast corner, because the blocks bench ran the insertion lane, whose stop at fast printed "Timestep too small" into the bench's output.

## Cause

signoff hands a command bench its netlist and header as cells.spice and header.spice inside the bench's own run folder, and block_bench.sh runs the deck in that same folder, so both copies named the same file. signoff treats a bench whose output holds a simulator error as worthless as a whole, so one stopped run took every figure of the blocks bench at that corner with it.

## Fix

block_bench.sh copies the netlist to slice_cells.spice, and ngrun.sh copies the header only when it is another file. The strobe insertion runs as a bench of its own (insertion), with rows that hold it to the plan's 60 ps ceiling, so a stop there leaves the channel and delay figures of the corner standing.

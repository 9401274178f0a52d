# Strobe insertion delay in the lane

## Failure

The first two-burst lane at tt (even and odd code 8) carried every bit, but its strobe path measured 91 ps from the DQS crossing at the pad to the sampler clock, and the even clock edges sat 25 ps after the centre of the DQ eye. Code 8 adds about 14 ps, so even code 0 samples about 10 ps after the centre, and no code can centre the eye. The right sampling margin at code 8 was 20.5 ps.

## Cause

The code-0 path of strobe_delay alone takes 57 ps at tt and 77 ps at slow (tap select, interpolator and the tapered driver into sixteen sampler pins and the spine), against a 40 ps target for the whole strobe path at slow. dqs_rx adds about 16 ps and the gate's output NOR a few more.

## Status

Not fixed. The lane runs at code 0 on both phases, so it prints the insertion (strobe_insertion_even_ps and strobe_insertion_odd_ps) from its own run with `benches/read_slice.sh lane --insertion`, and refuses that option at any other code. The separate two-burst insertion lane is gone. Architecture section 4 leaves the choice between a DQ front end that copies dqs_rx's input stage and a faster strobe path to the lane's review, which has the measured figures now. Stronger tap-select devices cut the delay block's code-0 delay to 47 ps at tt but spread its steps from 1.0 to 4.1 ps (doc/notes/strobe_delay-design.md).

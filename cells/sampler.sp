* ----------------------------------------------------------------------------
* sampler.sp   PMOS-input StrongARM sampler with offset trim
* ----------------------------------------------------------------------------
.subckt sampler in ref clk cal t0 t1 t2 t3 t4 t5 q qb vdd vss

* clock inverter
* The clock pin sees only this inverter, so the 16 pins on a delay-line
* output stay light.
Nckn     clkb   clk    vss    vss   nmos_slvt l=20n nfin=3   $ wider side, clkb falling starts the evaluation
Nckp     clkb   clk    vdd    vdd   pmos_slvt l=20n nfin=2   $ reset edge has the low phase to finish
Cw_clkb  clkb   vss    {0.15f*cscale*wire_scale}

* input switches
* With cal high the in gate is fed from ref. Every switch has the same size,
* so the in gate sees the same source impedance and kickback in both modes.
Nsin     inp    calb   in     vss   nmos_slvt l=20n nfin=2   $ about 2.5 kohm at 125 mV, under 2 ps into the gate
Nscal    inp    cal    ref    vss   nmos_slvt l=20n nfin=2   $ same as Nsin
Nsref    refi   vdd    ref    vss   nmos_slvt l=20n nfin=2   $ always on, same as Nsin
Nsdum    refi   vss    ref    vss   nmos_slvt l=20n nfin=2   $ off copy of Nscal
Ncaln    calb   cal    vss    vss   nmos_slvt l=20n nfin=1   $ static
Ncalp    calb   cal    vdd    vdd   pmos_slvt l=20n nfin=1   $ static
Cw_inp   inp    vss    {0.15f*cscale*wire_scale}
Cw_refi  refi   vss    {0.15f*cscale*wire_scale}
Cw_calb  calb   vss    {0.15f*cscale*wire_scale}

* tail and input pair
* The trim range at the slow corner scales with the pair's overdrive, which
* the tail sets. With 12 fins the differential range at slow stopped at
* -124 / +121 mV.
Ntail    tail   clkb   vdd    vdd   pmos_slvt l=20n nfin=20  $ trim range at slow, see above
Ninp     xqb    inp    tail   vdd   pmos_slvt l=20n nfin=8   $ offset budget minimum
Ninn     xq     refi   tail   vdd   pmos_slvt l=20n nfin=8   $ offset budget minimum
Cw_tail  tail   vss    {0.15f*cscale*wire_scale}
Cw_xq    xq     vss    {0.15f*cscale*wire_scale}
Cw_xqb   xqb    vss    {0.15f*cscale*wire_scale}

* regenerative latch
* The pass devices are RVT, which open later than SLVT and gave 12 mV more
* trim range at slow. At 4 fins their mismatch was as large a share of the
* offset as the input pair's.
Nlpq     q      qb     xq     vdd   pmos_rvt  l=20n nfin=8   $ RVT for trim range, 8 fins for offset
Nlpqb    qb     q      xqb    vdd   pmos_rvt  l=20n nfin=8   $ same as Nlpq
Nlnq     q      qb     vss    vss   nmos_slvt l=20n nfin=2   $ pulls the losing side down against the capture latch
Nlnqb    qb     q      vss    vss   nmos_slvt l=20n nfin=2   $ same as Nlnq
Cw_q     q      vss    {0.15f*cscale*wire_scale}
Cw_qb    qb     vss    {0.15f*cscale*wire_scale}

* reset to zero while clk is low
Nrq      q      clkb   vss    vss   nmos_slvt l=20n nfin=1   $ q and qb carry no trim load
Nrqb     qb     clkb   vss    vss   nmos_slvt l=20n nfin=1   $ same as Nrq
Nrxq     xq     clkb   vss    vss   nmos_slvt l=20n nfin=2   $ clears the trim load at slow, one fin left 33 mV
Nrxqb    xqb    clkb   vss    vss   nmos_slvt l=20n nfin=2   $ same as Nrxq

* trim bit drivers
* The integrating nodes kick the varactor terminals on every decision. Each
* driver is sized in proportion to its varactor (one fin per two varactor
* fins), so every bit loses the same small fraction and the carries stay
* monotonic.
Ntbn0    tb0    t0     vss    vss   nmos_lvt  l=20n nfin=2   $ 2 varactor fins
Ntbp0    tb0    t0     vdd    vdd   pmos_lvt  l=20n nfin=2   $ 2 varactor fins
Ntan0    ta0    tb0    vss    vss   nmos_lvt  l=20n nfin=2   $ 2 varactor fins
Ntap0    ta0    tb0    vdd    vdd   pmos_lvt  l=20n nfin=2   $ 2 varactor fins
Ntbn1    tb1    t1     vss    vss   nmos_lvt  l=20n nfin=2   $ 4 varactor fins
Ntbp1    tb1    t1     vdd    vdd   pmos_lvt  l=20n nfin=2   $ 4 varactor fins
Ntan1    ta1    tb1    vss    vss   nmos_lvt  l=20n nfin=2   $ 4 varactor fins
Ntap1    ta1    tb1    vdd    vdd   pmos_lvt  l=20n nfin=2   $ 4 varactor fins
Ntbn2    tb2    t2     vss    vss   nmos_lvt  l=20n nfin=4   $ 8 varactor fins
Ntbp2    tb2    t2     vdd    vdd   pmos_lvt  l=20n nfin=4   $ 8 varactor fins
Ntan2    ta2    tb2    vss    vss   nmos_lvt  l=20n nfin=4   $ 8 varactor fins
Ntap2    ta2    tb2    vdd    vdd   pmos_lvt  l=20n nfin=4   $ 8 varactor fins
Ntbn3    tb3    t3     vss    vss   nmos_lvt  l=20n nfin=8   $ 16 varactor fins
Ntbp3    tb3    t3     vdd    vdd   pmos_lvt  l=20n nfin=8   $ 16 varactor fins
Ntan3    ta3    tb3    vss    vss   nmos_lvt  l=20n nfin=8   $ 16 varactor fins
Ntap3    ta3    tb3    vdd    vdd   pmos_lvt  l=20n nfin=8   $ 16 varactor fins
Ntbn4    tb4    t4     vss    vss   nmos_lvt  l=20n nfin=16  $ 32 varactor fins
Ntbp4    tb4    t4     vdd    vdd   pmos_lvt  l=20n nfin=16  $ 32 varactor fins
Ntan4    ta4    tb4    vss    vss   nmos_lvt  l=20n nfin=16  $ 32 varactor fins
Ntap4    ta4    tb4    vdd    vdd   pmos_lvt  l=20n nfin=16  $ 32 varactor fins
Ntbn5    tb5    t5     vss    vss   nmos_lvt  l=20n nfin=32  $ 64 varactor fins
Ntbp5    tb5    t5     vdd    vdd   pmos_lvt  l=20n nfin=32  $ 64 varactor fins
Ntan5    ta5    tb5    vss    vss   nmos_lvt  l=20n nfin=32  $ 64 varactor fins
Ntap5    ta5    tb5    vdd    vdd   pmos_lvt  l=20n nfin=32  $ 64 varactor fins
Cw_tb0   tb0    vss    {0.15f*cscale*wire_scale}
Cw_tb1   tb1    vss    {0.15f*cscale*wire_scale}
Cw_tb2   tb2    vss    {0.15f*cscale*wire_scale}
Cw_tb3   tb3    vss    {0.15f*cscale*wire_scale}
Cw_tb4   tb4    vss    {0.15f*cscale*wire_scale}
Cw_tb5   tb5    vss    {0.15f*cscale*wire_scale}
Cw_ta0   ta0    vss    {0.15f*cscale*wire_scale}
Cw_ta1   ta1    vss    {0.15f*cscale*wire_scale}
Cw_ta2   ta2    vss    {0.15f*cscale*wire_scale}
Cw_ta3   ta3    vss    {0.15f*cscale*wire_scale}
Cw_ta4   ta4    vss    {0.15f*cscale*wire_scale}
Cw_ta5   ta5    vss    {0.15f*cscale*wire_scale}

* trim varactors
* Each bit is a PMOS gate on an integrating node with its source and drain
* on the bit (xq side) or its complement (xqb side). Source and drain at vdd
* invert the channel while the node integrates from 0 V, so the gate counts
* fully. At 0 V the channel is off and only the overlap counts. Weights are
* fin counts, so the steps are binary by construction and the code is
* monotonic. The fixed pair makes code 32 balanced (64 fins on each side).
* The weights are twice the first DAC's, for range at the common mode that
* dq_rx drives.
Nvq0     ta0    xq     ta0    vdd   pmos_slvt l=20n nfin=2   $ LSB
Nvq1     ta1    xq     ta1    vdd   pmos_slvt l=20n nfin=4   $ binary
Nvq2     ta2    xq     ta2    vdd   pmos_slvt l=20n nfin=8   $ binary
Nvq3     ta3    xq     ta3    vdd   pmos_slvt l=20n nfin=16  $ binary
Nvq4     ta4    xq     ta4    vdd   pmos_slvt l=20n nfin=32  $ binary
Nvq5     ta5    xq     ta5    vdd   pmos_slvt l=20n nfin=64  $ binary
Nvqf     vss    xq     vss    vdd   pmos_slvt l=20n nfin=2   $ balances code 32
Nvqb0    tb0    xqb    tb0    vdd   pmos_slvt l=20n nfin=2   $ LSB
Nvqb1    tb1    xqb    tb1    vdd   pmos_slvt l=20n nfin=4   $ binary
Nvqb2    tb2    xqb    tb2    vdd   pmos_slvt l=20n nfin=8   $ binary
Nvqb3    tb3    xqb    tb3    vdd   pmos_slvt l=20n nfin=16  $ binary
Nvqb4    tb4    xqb    tb4    vdd   pmos_slvt l=20n nfin=32  $ binary
Nvqb5    tb5    xqb    tb5    vdd   pmos_slvt l=20n nfin=64  $ binary
Nvqbf    vdd    xqb    vdd    vdd   pmos_slvt l=20n nfin=2   $ balances code 32

.ends sampler

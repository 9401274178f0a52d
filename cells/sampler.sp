* ----------------------------------------------------------------------------
* sampler.sp   PMOS-input StrongARM sampler with offset trim
* ----------------------------------------------------------------------------
.subckt sampler in ref clk cal t0 t1 t2 t3 t4 t5 q qb vdd vss

* clock inverter
* The clock pin sees only this inverter, so the 16 pins on a delay-line
* output stay light. The NMOS is the wider side because clkb falling starts
* the evaluation.
Nckn     clkb   clk    vss    vss   nmos_slvt l=20n nfin=3
Nckp     clkb   clk    vdd    vdd   pmos_slvt l=20n nfin=2
Cw_clkb  clkb   vss    {0.15f*cscale*wire_scale}

* input switches
* A small series NMOS passes the 0..250 mV pad level with about 2.5 kohm,
* under 2 ps against the pair's gate. All four switches are 2 fins, so the
* in gate sees the same source impedance and kickback whether it is fed
* from the pad or, during calibration, from ref. The ref gate has an
* always-on copy and an off copy of the same switches.
Nsin     inp    calb   in     vss   nmos_slvt l=20n nfin=2
Nscal    inp    cal    ref    vss   nmos_slvt l=20n nfin=2
Nsref    refi   vdd    ref    vss   nmos_slvt l=20n nfin=2
Nsdum    refi   vss    ref    vss   nmos_slvt l=20n nfin=2
Ncaln    calb   cal    vss    vss   nmos_slvt l=20n nfin=1
Ncalp    calb   cal    vdd    vdd   pmos_slvt l=20n nfin=1
Cw_inp   inp    vss    {0.15f*cscale*wire_scale}
Cw_refi  refi   vss    {0.15f*cscale*wire_scale}
Cw_calb  calb   vss    {0.15f*cscale*wire_scale}

* tail and input pair
* The pair sits at the offset budget's minimum of 8 fins a side. The tail is
* sized so that code 63 still reaches +90 mV at the slow corner, which a
* weaker tail misses because a raised gate loses current slowly.
Ntail    tail   clkb   vdd    vdd   pmos_slvt l=20n nfin=12
Ninp     xqb    inp    tail   vdd   pmos_slvt l=20n nfin=8
Ninn     xq     refi   tail   vdd   pmos_slvt l=20n nfin=8
Cw_tail  tail   vss    {0.15f*cscale*wire_scale}
Cw_xq    xq     vss    {0.15f*cscale*wire_scale}
Cw_xqb   xqb    vss    {0.15f*cscale*wire_scale}

* regenerative latch
* The 4-fin PMOS pass the integrated current to the outputs and the 2-fin
* NMOS pull the losing side down against the capture latch load, which
* keeps the 10 mV decision near 36 ps at the slow corner.
Nlpq     q      qb     xq     vdd   pmos_slvt l=20n nfin=4
Nlpqb    qb     q      xqb    vdd   pmos_slvt l=20n nfin=4
Nlnq     q      qb     vss    vss   nmos_slvt l=20n nfin=2
Nlnqb    qb     q      vss    vss   nmos_slvt l=20n nfin=2
Cw_q     q      vss    {0.15f*cscale*wire_scale}
Cw_qb    qb     vss    {0.15f*cscale*wire_scale}

* reset to zero while clk is low
* One fin each clears the nodes within the 125 ps low phase and keeps the
* load on clkb small.
Nrq      q      clkb   vss    vss   nmos_slvt l=20n nfin=1
Nrqb     qb     clkb   vss    vss   nmos_slvt l=20n nfin=1
Nrxq     xq     clkb   vss    vss   nmos_slvt l=20n nfin=1
Nrxqb    xqb    clkb   vss    vss   nmos_slvt l=20n nfin=1

* trim bit drivers
* The integrating nodes kick the varactor terminals by tens of millivolts,
* which weakens a bit in proportion to its driver impedance. Every bit has
* its own decoupling capacitor of 1 fF per varactor fin, and bits 3 to 5
* have drivers of 1 fin per 4 varactor fins, so the big bits lose the same
* fraction as the small ones and the carries stay monotonic. The xq and
* xqb sides use drivers of the same size for the same reason.
Ntbn0    tb0    t0     vss    vss   nmos_lvt  l=20n nfin=1
Ntbp0    tb0    t0     vdd    vdd   pmos_lvt  l=20n nfin=1
Ntan0    ta0    tb0    vss    vss   nmos_lvt  l=20n nfin=1
Ntap0    ta0    tb0    vdd    vdd   pmos_lvt  l=20n nfin=1
Ntbn1    tb1    t1     vss    vss   nmos_lvt  l=20n nfin=1
Ntbp1    tb1    t1     vdd    vdd   pmos_lvt  l=20n nfin=1
Ntan1    ta1    tb1    vss    vss   nmos_lvt  l=20n nfin=1
Ntap1    ta1    tb1    vdd    vdd   pmos_lvt  l=20n nfin=1
Ntbn2    tb2    t2     vss    vss   nmos_lvt  l=20n nfin=1
Ntbp2    tb2    t2     vdd    vdd   pmos_lvt  l=20n nfin=1
Ntan2    ta2    tb2    vss    vss   nmos_lvt  l=20n nfin=1
Ntap2    ta2    tb2    vdd    vdd   pmos_lvt  l=20n nfin=1
Ntbn3    tb3    t3     vss    vss   nmos_lvt  l=20n nfin=2
Ntbp3    tb3    t3     vdd    vdd   pmos_lvt  l=20n nfin=2
Ntan3    ta3    tb3    vss    vss   nmos_lvt  l=20n nfin=2
Ntap3    ta3    tb3    vdd    vdd   pmos_lvt  l=20n nfin=2
Ntbn4    tb4    t4     vss    vss   nmos_lvt  l=20n nfin=4
Ntbp4    tb4    t4     vdd    vdd   pmos_lvt  l=20n nfin=4
Ntan4    ta4    tb4    vss    vss   nmos_lvt  l=20n nfin=4
Ntap4    ta4    tb4    vdd    vdd   pmos_lvt  l=20n nfin=4
Ntbn5    tb5    t5     vss    vss   nmos_lvt  l=20n nfin=8
Ntbp5    tb5    t5     vdd    vdd   pmos_lvt  l=20n nfin=8
Ntan5    ta5    tb5    vss    vss   nmos_lvt  l=20n nfin=8
Ntap5    ta5    tb5    vdd    vdd   pmos_lvt  l=20n nfin=8
Cdta0    ta0    vss    {1f*cscale}
Cdtb0    tb0    vss    {1f*cscale}
Cdta1    ta1    vss    {2f*cscale}
Cdtb1    tb1    vss    {2f*cscale}
Cdta2    ta2    vss    {4f*cscale}
Cdtb2    tb2    vss    {4f*cscale}
Cdta3    ta3    vss    {8f*cscale}
Cdtb3    tb3    vss    {8f*cscale}
Cdta4    ta4    vss    {16f*cscale}
Cdtb4    tb4    vss    {16f*cscale}
Cdta5    ta5    vss    {32f*cscale}
Cdtb5    tb5    vss    {32f*cscale}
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
* monotonic. The fixed pair makes code 32 balanced (32 fins on each side).
Nvq0     ta0    xq     ta0    vdd   pmos_slvt l=20n nfin=1
Nvq1     ta1    xq     ta1    vdd   pmos_slvt l=20n nfin=2
Nvq2     ta2    xq     ta2    vdd   pmos_slvt l=20n nfin=4
Nvq3     ta3    xq     ta3    vdd   pmos_slvt l=20n nfin=8
Nvq4     ta4    xq     ta4    vdd   pmos_slvt l=20n nfin=16
Nvq5     ta5    xq     ta5    vdd   pmos_slvt l=20n nfin=32
Nvqf     vss    xq     vss    vdd   pmos_slvt l=20n nfin=1
Nvqb0    tb0    xqb    tb0    vdd   pmos_slvt l=20n nfin=1
Nvqb1    tb1    xqb    tb1    vdd   pmos_slvt l=20n nfin=2
Nvqb2    tb2    xqb    tb2    vdd   pmos_slvt l=20n nfin=4
Nvqb3    tb3    xqb    tb3    vdd   pmos_slvt l=20n nfin=8
Nvqb4    tb4    xqb    tb4    vdd   pmos_slvt l=20n nfin=16
Nvqb5    tb5    xqb    tb5    vdd   pmos_slvt l=20n nfin=32
Nvqbf    vdd    xqb    vdd    vdd   pmos_slvt l=20n nfin=1

.ends sampler

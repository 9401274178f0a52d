* ----------------------------------------------------------------------------
* sampler_load.sp   Clock and input load of one sampler
* ----------------------------------------------------------------------------
* The sampler's own clock, input and core devices with the trim DAC folded
* to its lane code and no capture latch behind it. It stands for count
* samplers of other DQs, whose decisions are never read, with in and ref on
* the outp and outn of their dq_rx. Any change to these devices in
* cells/sampler.sp must be copied here and the match bench rerun.

* Every fin count and wire load is multiplied by count, which the BSIM-CMG
* devices follow exactly. An instance multiplier m would not do, because
* ngspice does not scale the OSDI devices' charge with it.

.subckt sampler_load in ref clk vdd vss count=1

* clock inverter
Nckn     clkb   clk    vss    vss   nmos_slvt l=20n nfin={3*count}   $ as the sampler
Nckp     clkb   clk    vdd    vdd   pmos_slvt l=20n nfin={2*count}   $ as the sampler
Cw_clkb  clkb   vss    {count*0.15f*cscale*wire_scale}

* input switches, cal held low
Nsin     inp    vdd    in     vss   nmos_slvt l=20n nfin={2*count}   $ in switch, gate on calb
Nscal    inp    vss    ref    vss   nmos_slvt l=20n nfin={2*count}   $ calibration switch, off
Nsref    refi   vdd    ref    vss   nmos_slvt l=20n nfin={2*count}   $ ref switch
Nsdum    refi   vss    ref    vss   nmos_slvt l=20n nfin={2*count}   $ off copy of the ref switch
Cw_inp   inp    vss    {count*0.15f*cscale*wire_scale}
Cw_refi  refi   vss    {count*0.15f*cscale*wire_scale}

* tail and input pair
Ntail    tail   clkb   vdd    vdd   pmos_slvt l=20n nfin={20*count}  $ as the sampler
Ninp     xqb    inp    tail   vdd   pmos_slvt l=20n nfin={8*count}   $ as the sampler
Ninn     xq     refi   tail   vdd   pmos_slvt l=20n nfin={8*count}   $ as the sampler
Cw_tail  tail   vss    {count*0.15f*cscale*wire_scale}
Cw_xq    xq     vss    {count*0.15f*cscale*wire_scale}
Cw_xqb   xqb    vss    {count*0.15f*cscale*wire_scale}

* regenerative latch
Nlpq     q      qb     xq     vdd   pmos_rvt  l=20n nfin={8*count}   $ as the sampler
Nlpqb    qb     q      xqb    vdd   pmos_rvt  l=20n nfin={8*count}   $ as the sampler
Nlnq     q      qb     vss    vss   nmos_slvt l=20n nfin={2*count}   $ as the sampler
Nlnqb    qb     q      vss    vss   nmos_slvt l=20n nfin={2*count}   $ as the sampler
Cw_q     q      vss    {count*0.15f*cscale*wire_scale}
Cw_qb    qb     vss    {count*0.15f*cscale*wire_scale}

* reset
Nrq      q      clkb   vss    vss   nmos_slvt l=20n nfin={1*count}   $ as the sampler
Nrqb     qb     clkb   vss    vss   nmos_slvt l=20n nfin={1*count}   $ as the sampler
Nrxq     xq     clkb   vss    vss   nmos_slvt l=20n nfin={2*count}   $ as the sampler
Nrxqb    xqb    clkb   vss    vss   nmos_slvt l=20n nfin={2*count}   $ as the sampler

* trim varactors at code 32
* Each side holds 64 fins with source and drain high and 64 with them low at
* that code, so the bits of a side are merged into two devices on fixed
* levels.
Nvq_hi   vdd    xq     vdd    vdd   pmos_slvt l=20n nfin={64*count}  $ bit 5
Nvq_lo   vss    xq     vss    vdd   pmos_slvt l=20n nfin={64*count}  $ bits 0 to 4 and the fixed pair
Nvqb_hi  vdd    xqb    vdd    vdd   pmos_slvt l=20n nfin={64*count}  $ bits 0 to 4 and the fixed pair
Nvqb_lo  vss    xqb    vss    vdd   pmos_slvt l=20n nfin={64*count}  $ bit 5

.ends sampler_load

* ----------------------------------------------------------------------------
* other_dqs.sp   Scaled stand-in for several DQs of the byte
* ----------------------------------------------------------------------------
* Needs sampler_load.sp. One instance stands for count DQs that share a pad
* and carry the same data: a dq_rx copy and two sampler stand-ins, each
* with every fin count and wire load multiplied by count and every resistor
* divided by it. dq_rx_load copies cells/dq_rx.sp with cal held low, so any
* change there must be copied here and the match bench rerun.

.subckt dq_rx_load dq ref outp outn vdd vss count=1

* calibration switches, cal held low
Ncaln     calb     vss      vss      vss  nmos_slvt  l=20n nfin={1*count}   $ as dq_rx
Ncalp     calb     vss      vdd      vdd  pmos_slvt  l=20n nfin={1*count}   $ as dq_rx
Nsdq      dqi      calb     dq       vss  nmos_slvt  l=20n nfin={4*count}   $ as dq_rx
Nscal     dqi      vss      ref      vss  nmos_slvt  l=20n nfin={4*count}   $ as dq_rx
Nsref     refi     vdd      ref      vss  nmos_slvt  l=20n nfin={4*count}   $ as dq_rx
Nsdum     refi     vss      ref      vss  nmos_slvt  l=20n nfin={4*count}   $ as dq_rx
Cw_calb   calb     vss      {count*0.15f*cscale*wire_scale}
Cw_dqi    dqi      vss      {count*0.15f*cscale*wire_scale}
Cw_refi   refi     vss      {count*0.15f*cscale*wire_scale}

* bias
Rbias     vbp      vss      {6k*rscale/count}
Nbias     vbp      vbp      vdd      vdd  pmos_lvt   l=20n nfin={4*count}   $ as dq_rx
Cw_vbp    vbp      vss      {count*0.15f*cscale*wire_scale}

* first stage
Ntail     tail     vbp      vdd      vdd  pmos_lvt   l=20n nfin={48*count}  $ as dq_rx
Nin_t     one_t    dqi      tail     vdd  pmos_slvt  l=20n nfin={48*count}  $ as dq_rx
Nin_c     one_c    refi     tail     vdd  pmos_slvt  l=20n nfin={48*count}  $ as dq_rx
Rload_t   one_t    vss      {1k*rscale/count}
Rload_c   one_c    vss      {1k*rscale/count}
Cw_tail   tail     vss      {count*0.15f*cscale*wire_scale}
Cw_one_t  one_t    vss      {count*0.15f*cscale*wire_scale}
Cw_one_c  one_c    vss      {count*0.15f*cscale*wire_scale}

* second stage
Ntail2    tail2    vbp      vdd      vdd  pmos_lvt   l=20n nfin={16*count}  $ as dq_rx
Rdeg_p    tail2    src_p    {1k*rscale/count}
Rdeg_n    tail2    src_n    {1k*rscale/count}
Nin2_p    outp     one_t    src_p    vdd  pmos_slvt  l=20n nfin={48*count}  $ as dq_rx
Nin2_n    outn     one_c    src_n    vdd  pmos_slvt  l=20n nfin={48*count}  $ as dq_rx
Rout_p    outp     vss      {2k*rscale/count}
Rout_n    outn     vss      {2k*rscale/count}
Cw_tail2  tail2    vss      {count*0.15f*cscale*wire_scale}
Cw_src_p  src_p    vss      {count*0.15f*cscale*wire_scale}
Cw_src_n  src_n    vss      {count*0.15f*cscale*wire_scale}
Cdly_p    outp     vss      {count*4f*cscale}
Cdly_n    outn     vss      {count*4f*cscale}
Cw_outp   outp     vss      {count*0.15f*cscale*wire_scale}
Cw_outn   outn     vss      {count*0.15f*cscale*wire_scale}

.ends dq_rx_load

* ----------------------------------------------------------------------------
* Front end and both samplers of count DQs
* ----------------------------------------------------------------------------

.subckt other_dqs pad vref clk_even clk_odd vdd vss count=1
Xrx  pad  vref outp outn     vdd vss dq_rx_load   count={count}
Xse  outp outn clk_even      vdd vss sampler_load count={count}
Xso  outp outn clk_odd       vdd vss sampler_load count={count}
.ends other_dqs

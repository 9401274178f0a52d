* ----------------------------------------------------------------------------
* dq_rx.sp   Two-stage PMOS-input DQ front end
* ----------------------------------------------------------------------------
.subckt dq_rx dq ref cal outp outn vdd vss

* ----------------------------------------------------------------------------
* calibration switches
* ----------------------------------------------------------------------------
* With cal high the dq gate is fed from ref and the pad is cut off. The ref
* side carries an always-on copy of the pad switch and an off copy of the cal
* switch, so both gates see the same source impedance in both modes.
Ncaln     calb     cal      vss      vss  nmos_slvt  l=20n nfin=1   $ static
Ncalp     calb     cal      vdd      vdd  pmos_slvt  l=20n nfin=1   $ static
Nsdq      dqi      calb     dq       vss  nmos_slvt  l=20n nfin=4   $ about 1.3 kohm near 125 mV
Nscal     dqi      cal      ref      vss  nmos_slvt  l=20n nfin=4   $ same as Nsdq
Nsref     refi     vdd      ref      vss  nmos_slvt  l=20n nfin=4   $ same as Nsdq
Nsdum     refi     vss      ref      vss  nmos_slvt  l=20n nfin=4   $ same as Nscal
Cw_calb   calb     vss      {0.15f*cscale*wire_scale}
Cw_dqi    dqi      vss      {0.15f*cscale*wire_scale}
Cw_refi   refi     vss      {0.15f*cscale*wire_scale}

* ----------------------------------------------------------------------------
* bias
* ----------------------------------------------------------------------------
* about 45 uA at tt
Rbias     vbp      vss      {6k*rscale}
Nbias     vbp      vbp      vdd      vdd  pmos_lvt   l=20n nfin=4
Cw_vbp    vbp      vss      {0.15f*cscale*wire_scale}

* ----------------------------------------------------------------------------
* first stage
* ----------------------------------------------------------------------------
* A copy of dqs_rx's first stage and its bias, with dq on the dqs_t side and
* ref on the dqs_c side, so that the two paths track over corners. Change
* both or neither.

* tail about 460 uA at tt, 12:1 from the bias
Ntail     tail     vbp      vdd      vdd  pmos_lvt   l=20n nfin=48
* 48 fins hold the pair offset near 5.5 mV rms
Nin_t     one_t    dqi      tail     vdd  pmos_slvt  l=20n nfin=48
Nin_c     one_c    refi     tail     vdd  pmos_slvt  l=20n nfin=48
* resistor loads carry no mismatch, common mode near 0.23 V at tt
Rload_t   one_t    vss      {1k*rscale}
Rload_c   one_c    vss      {1k*rscale}
Cw_tail   tail     vss      {0.15f*cscale*wire_scale}
Cw_one_t  one_t    vss      {0.15f*cscale*wire_scale}
Cw_one_c  one_c    vss      {0.15f*cscale*wire_scale}

* ----------------------------------------------------------------------------
* second stage
* ----------------------------------------------------------------------------
* The source resistors flatten the gain over corners and share one tail, so
* tail mismatch moves no offset. A lighter stage with 3 kohm loads saved
* 65 uA but raised the sampler's offset behind it.
Ntail2    tail2    vbp      vdd      vdd  pmos_lvt   l=20n nfin=16  $ about 150 uA at tt, see above
Rdeg_p    tail2    src_p    {1k*rscale}                           $ gain about 1.9 at tt, 1.2 slow, 2.8 fast
Rdeg_n    tail2    src_n    {1k*rscale}                           $ same as Rdeg_p
Nin2_p    outp     one_t    src_p    vdd  pmos_slvt  l=20n nfin=48  $ offset near 4 mV rms, under a third of it at the pad
Nin2_n    outn     one_c    src_n    vdd  pmos_slvt  l=20n nfin=48  $ same as Nin2_p
Rout_p    outp     vss      {2k*rscale}                           $ output common mode about 0.14 V
Rout_n    outn     vss      {2k*rscale}                           $ same as Rout_p
Cw_tail2  tail2    vss      {0.15f*cscale*wire_scale}
Cw_src_p  src_p    vss      {0.15f*cscale*wire_scale}
Cw_src_n  src_n    vss      {0.15f*cscale*wire_scale}

* The output capacitors add about 8 ps at tt to hold the delay near 20 ps.
* A faster dq_rx would move the strobe's code 0 later against the eye.
Cdly_p    outp     vss      {4f*cscale}
Cdly_n    outn     vss      {4f*cscale}
Cw_outp   outp     vss      {0.15f*cscale*wire_scale}
Cw_outn   outn     vss      {0.15f*cscale*wire_scale}

.ends dq_rx

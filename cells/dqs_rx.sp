* ----------------------------------------------------------------------------
* dqs_rx.sp   PMOS-input differential strobe receiver
* ----------------------------------------------------------------------------
* Two mirror-loaded amplifiers with swapped inputs drive one inverter each,
* and a cross-coupled pair on the outputs pulls strobe and strobe_b together.
.subckt dqs_rx dqs_t dqs_c strobe strobe_b vdd vss

* ----------------------------------------------------------------------------
* bias
* ----------------------------------------------------------------------------
* about 12 uA at tt, mirrored 9:1 into each tail
Rbias     vbp      vss      {30k*rscale}
Nbias     vbp      vbp      vdd      vdd  pmos_lvt   l=20n nfin=2
Cw_vbp    vbp      vss      {0.15f*cscale*wire_scale}

* ----------------------------------------------------------------------------
* amplifier a, out_a high when dqs_c > dqs_t
* ----------------------------------------------------------------------------
* tail about 100 uA at tt, sets the slew of out_a into its inverter
Ntail_a   tail_a   vbp      vdd      vdd  pmos_lvt   l=20n nfin=18
* 16 fins give about 9.5 mV rms of pair offset, near 5 ps of skew a sigma
Nin_at    out_a    dqs_t    tail_a   vdd  pmos_slvt  l=20n nfin=16
Nin_ac    mir_a    dqs_c    tail_a   vdd  pmos_slvt  l=20n nfin=16
* 6 fins hold the mirror pole above the edge rate at half the tail current
Nmir_ad   mir_a    mir_a    vss      vss  nmos_slvt  l=20n nfin=6
Nmir_ao   out_a    mir_a    vss      vss  nmos_slvt  l=20n nfin=6
Cw_tla    tail_a   vss      {0.15f*cscale*wire_scale}
Cw_mra    mir_a    vss      {0.15f*cscale*wire_scale}
Cw_oa     out_a    vss      {0.15f*cscale*wire_scale}

* ----------------------------------------------------------------------------
* amplifier b, out_b high when dqs_t > dqs_c
* ----------------------------------------------------------------------------
* same sizes as amplifier a, so the two paths match
Ntail_b   tail_b   vbp      vdd      vdd  pmos_lvt   l=20n nfin=18
Nin_bc    out_b    dqs_c    tail_b   vdd  pmos_slvt  l=20n nfin=16
Nin_bt    mir_b    dqs_t    tail_b   vdd  pmos_slvt  l=20n nfin=16
Nmir_bd   mir_b    mir_b    vss      vss  nmos_slvt  l=20n nfin=6
Nmir_bo   out_b    mir_b    vss      vss  nmos_slvt  l=20n nfin=6
Cw_tlb    tail_b   vss      {0.15f*cscale*wire_scale}
Cw_mrb    mir_b    vss      {0.15f*cscale*wire_scale}
Cw_ob     out_b    vss      {0.15f*cscale*wire_scale}

* ----------------------------------------------------------------------------
* output stage
* ----------------------------------------------------------------------------
* The amplifier output swings only from about 0 to 0.48 V, so the inverter
* threshold is pulled low with a strong NMOS. The 6:9 ratio balances the
* rise and fall delays across the corners (tt, slow and fast within 1.3 ps).
Nout_ap   strobe   out_a    vdd      vdd  pmos_slvt  l=20n nfin=6
Nout_an   strobe   out_a    vss      vss  nmos_slvt  l=20n nfin=9
Nout_bp   strobe_b out_b    vdd      vdd  pmos_slvt  l=20n nfin=6
Nout_bn   strobe_b out_b    vss      vss  nmos_slvt  l=20n nfin=9

* The pair ties each strobe edge to the opposite edge of strobe_b. Without it
* the skew and duty-cycle error spread from -3 to +6 ps over the corners.
* It also holds the last state while the strobe is released.
Nx_sp     strobe   strobe_b vdd      vdd  pmos_slvt  l=20n nfin=2
Nx_sn     strobe   strobe_b vss      vss  nmos_slvt  l=20n nfin=2
Nx_bp     strobe_b strobe   vdd      vdd  pmos_slvt  l=20n nfin=2
Nx_bn     strobe_b strobe   vss      vss  nmos_slvt  l=20n nfin=2
Cw_s      strobe   vss      {0.15f*cscale*wire_scale}
Cw_sb     strobe_b vss      {0.15f*cscale*wire_scale}

.ends dqs_rx

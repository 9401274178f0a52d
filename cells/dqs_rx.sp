* ----------------------------------------------------------------------------
* dqs_rx.sp   PMOS-input differential strobe receiver
* ----------------------------------------------------------------------------
.subckt dqs_rx dqs_t dqs_c gate_open strobe strobe_b vdd vss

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
* dq_rx carries an exact copy of this stage and its bias, so that the two
* paths track over corners. Change both or neither.

* tail about 460 uA at tt, 12:1 from the bias
Ntail     tail     vbp      vdd      vdd  pmos_lvt   l=20n nfin=48
* 48 fins hold the pair offset near 5.5 mV rms, about 3 ps of skew a sigma
Nin_t     one_t    dqs_t    tail     vdd  pmos_slvt  l=20n nfin=48
Nin_c     one_c    dqs_c    tail     vdd  pmos_slvt  l=20n nfin=48
* resistor loads carry no mismatch, common mode near 0.23 V at tt
Rload_t   one_t    vss      {1k*rscale}
Rload_c   one_c    vss      {1k*rscale}
Cw_tail   tail     vss      {0.15f*cscale*wire_scale}
Cw_one_t  one_t    vss      {0.15f*cscale*wire_scale}
Cw_one_c  one_c    vss      {0.15f*cscale*wire_scale}

* ----------------------------------------------------------------------------
* second stage, amplifier a, two_a low when dqs_t > dqs_c
* ----------------------------------------------------------------------------
* Each phase leaves through its own amplifier, so a's offset moves only the
* odd edges and b's only the even ones.
* tail 14:1 from the bias, sets the mirror voltage at the inverter threshold
Ntail_a   tail_a   vbp      vdd      vdd  pmos_lvt   l=20n nfin=56
* 32 fins, sized on the skew over mismatch seeds at slow
Nsa_o     two_a    one_c    tail_a   vdd  pmos_slvt  l=20n nfin=32
Nsa_d     mir_a    one_t    tail_a   vdd  pmos_slvt  l=20n nfin=32
Nma_d     mir_a    mir_a    vss      vss  nmos_slvt  l=20n nfin=32
Nma_o     two_a    mir_a    vss      vss  nmos_slvt  l=20n nfin=32
* The clamp keeps two_a near the mirror voltage. Swinging rail to rail, it
* made the receiver about 1.5 ps slower at tt.
Rcl_a     two_a    mir_a    {1.5k*rscale}
Cw_tla    tail_a   vss      {0.15f*cscale*wire_scale}
Cw_mra    mir_a    vss      {0.15f*cscale*wire_scale}
Cw_twa    two_a    vss      {0.15f*cscale*wire_scale}

* ----------------------------------------------------------------------------
* second stage, amplifier b, two_b high when dqs_t > dqs_c
* ----------------------------------------------------------------------------
* same sizes as amplifier a
Ntail_b   tail_b   vbp      vdd      vdd  pmos_lvt   l=20n nfin=56
Nsb_o     two_b    one_t    tail_b   vdd  pmos_slvt  l=20n nfin=32
Nsb_d     mir_b    one_c    tail_b   vdd  pmos_slvt  l=20n nfin=32
Nmb_d     mir_b    mir_b    vss      vss  nmos_slvt  l=20n nfin=32
Nmb_o     two_b    mir_b    vss      vss  nmos_slvt  l=20n nfin=32
Rcl_b     two_b    mir_b    {1.5k*rscale}
Cw_tlb    tail_b   vss      {0.15f*cscale*wire_scale}
Cw_mrb    mir_b    vss      {0.15f*cscale*wire_scale}
Cw_twb    two_b    vss      {0.15f*cscale*wire_scale}

* ----------------------------------------------------------------------------
* idle offset
* ----------------------------------------------------------------------------
* While gate_open is low, Noff_dn pulls one_t towards vss and Noff_up feeds
* one_c, so a released strobe reads high. The offset is made at the first
* stage's loads, where the second stage's spread is referred to the pads by
* the same gain, and both switches track the pair over temperature. The
* pull-down also keeps the first stage's output low enough for the second
* stage's tails at 0.665 V. Resistors with switches gave the same offset but
* their two extra nets slowed the receiver by 0.15 ps.
Nidle_p   idle     gate_open vdd      vdd  pmos_slvt  l=20n nfin=2   $ drives one switch gate
Nidle_n   idle     gate_open vss      vss  nmos_slvt  l=20n nfin=2   $ same
Noff_dn   one_t    idle     vss      vss  nmos_slvt  l=20n nfin=4   $ about 1.5 kohm on at tt
Noff_up   one_c    gate_open vdd      vdd  pmos_lvt   l=20n nfin=2   $ about 65 uA at tt
Cw_idle   idle     vss      {0.15f*cscale*wire_scale}

* ----------------------------------------------------------------------------
* output
* ----------------------------------------------------------------------------
* 9:15 puts the threshold near the mirror voltage, which holds the rise and
* fall delays within 2.2 ps of each other at every corner
Nout_ap   strobe   two_a    vdd      vdd  pmos_slvt  l=20n nfin=9
Nout_an   strobe   two_a    vss      vss  nmos_slvt  l=20n nfin=15
Nout_bp   strobe_b two_b    vdd      vdd  pmos_slvt  l=20n nfin=9
Nout_bn   strobe_b two_b    vss      vss  nmos_slvt  l=20n nfin=15
Cw_s      strobe   vss      {0.15f*cscale*wire_scale}
Cw_sb     strobe_b vss      {0.15f*cscale*wire_scale}

.ends dqs_rx

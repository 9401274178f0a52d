* ----------------------------------------------------------------------------
* capture_latch_load.sp   Stand-in NOR SR capture latch
* ----------------------------------------------------------------------------
* Loads the sampler outputs in its benches until the capture latch netlist
* exists. Same ports as the capture latch. Each input drives one NOR2 of the
* latch and one NOR2 of the done gate.
.subckt capture_latch s r q qb done vdd vss

* q = nor(r, qb)
Nq_pr    nq1   r     vdd   vdd  pmos_slvt l=20n nfin=2
Nq_pb    q     qb    nq1   vdd  pmos_slvt l=20n nfin=2
Nq_nr    q     r     vss   vss  nmos_slvt l=20n nfin=1
Nq_nb    q     qb    vss   vss  nmos_slvt l=20n nfin=1

* qb = nor(s, q)
Nqb_ps   nqb1  s     vdd   vdd  pmos_slvt l=20n nfin=2
Nqb_pq   qb    q     nqb1  vdd  pmos_slvt l=20n nfin=2
Nqb_ns   qb    s     vss   vss  nmos_slvt l=20n nfin=1
Nqb_nq   qb    q     vss   vss  nmos_slvt l=20n nfin=1

* done = s or r
Nd_ps    nd1   s     vdd   vdd  pmos_slvt l=20n nfin=2
Nd_pr    ndn   r     nd1   vdd  pmos_slvt l=20n nfin=2
Nd_ns    ndn   s     vss   vss  nmos_slvt l=20n nfin=1
Nd_nr    ndn   r     vss   vss  nmos_slvt l=20n nfin=1
Nd_p     done  ndn   vdd   vdd  pmos_slvt l=20n nfin=1
Nd_n     done  ndn   vss   vss  nmos_slvt l=20n nfin=1

Cw_nq1   nq1   vss   {0.15f*cscale*wire_scale}
Cw_nqb1  nqb1  vss   {0.15f*cscale*wire_scale}
Cw_nd1   nd1   vss   {0.15f*cscale*wire_scale}
Cw_ndn   ndn   vss   {0.15f*cscale*wire_scale}
Cw_q     q     vss   {0.15f*cscale*wire_scale}
Cw_qb    qb    vss   {0.15f*cscale*wire_scale}
Cw_done  done  vss   {0.15f*cscale*wire_scale}

.ends capture_latch

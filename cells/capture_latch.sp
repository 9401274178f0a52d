* ----------------------------------------------------------------------------
* capture_latch.sp   NOR SR latch holding one sampler decision
* ----------------------------------------------------------------------------
.subckt capture_latch s r q qb done vdd vss

* set side, qb = nor(s, q)
Np1  sx   s    vdd  vdd  pmos_slvt l=20n nfin=2  $ two in series, two fins keep the rise near the fall
Np2  qb   q    sx   vdd  pmos_slvt l=20n nfin=2  $ same stack
Nn1  qb   s    vss  vss  nmos_slvt l=20n nfin=1  $ one fin, so the sampler sees a small load
Nn2  qb   q    vss  vss  nmos_slvt l=20n nfin=1  $ matches Nn1

* reset side, q = nor(r, qb)
Np3  rx   r    vdd  vdd  pmos_slvt l=20n nfin=2  $ mirror of the set side
Np4  q    qb   rx   vdd  pmos_slvt l=20n nfin=2  $ mirror of the set side
Nn3  q    r    vss  vss  nmos_slvt l=20n nfin=1  $ mirror of the set side
Nn4  q    qb   vss  vss  nmos_slvt l=20n nfin=1  $ mirror of the set side

* done = s or r
Np5  ox   s    vdd  vdd  pmos_slvt l=20n nfin=2  $ series pair, sized as the latch stacks
Np6  doneb r   ox   vdd  pmos_slvt l=20n nfin=2  $ series pair, sized as the latch stacks
Nn5  doneb s   vss  vss  nmos_slvt l=20n nfin=1  $ minimum, done has one edge a UI
Nn6  doneb r   vss  vss  nmos_slvt l=20n nfin=1  $ minimum, done has one edge a UI
Np7  done doneb vdd vdd  pmos_slvt l=20n nfin=2  $ done rise starts the word_clk timing
Nn7  done doneb vss vss  nmos_slvt l=20n nfin=1  $ fall is not timed

* wire loads
Cw1  q     vss  {0.15f*cscale*wire_scale}
Cw2  qb    vss  {0.15f*cscale*wire_scale}
Cw3  done  vss  {0.15f*cscale*wire_scale}
Cw4  doneb vss  {0.15f*cscale*wire_scale}
Cw5  sx    vss  {0.15f*cscale*wire_scale}
Cw6  rx    vss  {0.15f*cscale*wire_scale}
Cw7  ox    vss  {0.15f*cscale*wire_scale}

.ends capture_latch

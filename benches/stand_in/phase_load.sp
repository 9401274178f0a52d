* ----------------------------------------------------------------------------
* phase_load.sp   Byte clock load on one strobe_delay phase
* ----------------------------------------------------------------------------
* Eight sampler clock pins, the deser4 clock pin and the byte spine. The
* eight pins sit on one node, so they are simulated as one pin of eight
* times the fins and wire, which is the same circuit with a seventh of the
* devices. The deser4 pin copies that cell's first two clock stages and the
* gates that clk_p drives, so no node of the copy is left without its load.
* Any change to those devices in cells/sampler.sp or cells/deser4.sp must be
* copied here.

.subckt sampler_clk_pins clk vdd vss
Nckn   clkb  clk   vss  vss  nmos_slvt l=20n nfin=24   $ eight clock inverters of 3 fins
Nckp   clkb  clk   vdd  vdd  pmos_slvt l=20n nfin=16   $ and 2 fins
Cclkb  clkb  vss   {8*0.15f*cscale*wire_scale}
Ntail  vdd   clkb  vdd  vdd  pmos_slvt l=20n nfin=160  $ eight 20-fin tails
Nrq    vss   clkb  vss  vss  nmos_slvt l=20n nfin=8    $ eight 1-fin resets of q
Nrqb   vss   clkb  vss  vss  nmos_slvt l=20n nfin=8    $ and of qb
Nrxq   vss   clkb  vss  vss  nmos_slvt l=20n nfin=16   $ eight 2-fin resets of xq
Nrxqb  vss   clkb  vss  vss  nmos_slvt l=20n nfin=16   $ and of xqb
.ends sampler_clk_pins

.subckt deser4_clk_pin clk vdd vss
Np1  clk_n    clk      vdd  vdd  pmos_slvt l=20n nfin=1
Nn1  clk_n    clk      vss  vss  nmos_slvt l=20n nfin=1
Np2  clk_p    clk_n    vdd  vdd  pmos_slvt l=20n nfin=2
Nn2  clk_p    clk_n    vss  vss  nmos_slvt l=20n nfin=2
Np3  delay1   clk_p    vdd  vdd  pmos_slvt l=20n nfin=1
Nn3  delay1   clk_p    vss  vss  nmos_slvt l=20n nfin=1
Np5  window_b clk_p    vdd  vdd  pmos_slvt l=20n nfin=3
Nn5  window_b clk_p    vss  vss  nmos_slvt l=20n nfin=2
Cn   clk_n    vss {0.15f*cscale*wire_scale}
Cp   clk_p    vss {0.15f*cscale*wire_scale}
Cd   delay1   vss {0.15f*cscale*wire_scale}
Cw   window_b vss {0.15f*cscale*wire_scale}
.ends deser4_clk_pin

.subckt phase_load clk vdd vss
Xpins   clk vdd vss sampler_clk_pins
Xdes    clk vdd vss deser4_clk_pin
Cspine  clk vss {12f*cscale*wire_scale}
.ends phase_load

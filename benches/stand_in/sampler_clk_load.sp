* ----------------------------------------------------------------------------
* sampler_clk_load.sp   Clock pin network of one sampler
* ----------------------------------------------------------------------------
* The same clock inverter and clkb gate load as cells/sampler.sp, so the delay
* table sees the real pin without simulating sixteen whole samplers a phase.
* Any change to the sampler's clock devices must be copied here.

.subckt sampler_clk_load clk vdd vss
Nckn   clkb  clk   vss  vss  nmos_slvt l=20n nfin=3
Nckp   clkb  clk   vdd  vdd  pmos_slvt l=20n nfin=2
Cclkb  clkb  vss   {0.15f*cscale*wire_scale}
Ntail  vdd   clkb  vdd  vdd  pmos_slvt l=20n nfin=20
Nrq    vss   clkb  vss  vss  nmos_slvt l=20n nfin=1
Nrqb   vss   clkb  vss  vss  nmos_slvt l=20n nfin=1
Nrxq   vss   clkb  vss  vss  nmos_slvt l=20n nfin=2
Nrxqb  vss   clkb  vss  vss  nmos_slvt l=20n nfin=2
.ends sampler_clk_load

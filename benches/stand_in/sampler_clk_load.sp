* ----------------------------------------------------------------------------
* sampler_clk_load.sp   Stand-in for one sampler clock pin
* ----------------------------------------------------------------------------
* Used by the strobe_delay benches until the sampler netlist has a working
* clock pin. It copies a StrongARM's clock gates: the clock inverter of the
* precharge path and the two tail devices.
.subckt sampler_clk_load clk vdd vss

* clock inverter, 4 fins each side like a precharge driver
Np    clkb  clk  vdd   vdd  pmos_slvt l=20n nfin=4
Nn    clkb  clk  vss   vss  nmos_slvt l=20n nfin=4
Cclkb clkb  vss  {0.15f*cscale*wire_scale}

* tail pair, 2 fins each, source at ground as in a StrongARM
Nt1   tail1 clk  vss   vss  nmos_slvt l=20n nfin=2
Nt2   tail2 clk  vss   vss  nmos_slvt l=20n nfin=2
Ct1   tail1 vss  {0.15f*cscale*wire_scale}
Ct2   tail2 vss  {0.15f*cscale*wire_scale}

.ends sampler_clk_load

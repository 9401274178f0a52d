* ----------------------------------------------------------------------------
* pad_odt.sp   Pad capacitance and switched 40 ohm termination
* ----------------------------------------------------------------------------
.subckt pad_odt pad en vdd vss

* pad and ESD
Cpad      pad     vss  {200f*cscale}
Cwire_pad pad     vss  {0.15f*cscale*wire_scale}

* 40 ohm leg
* The ideal resistor carries about 70% of the 40 ohm, so the switch spread
* over corners and Vds adds little.
Rterm     pad     tail {28*rscale}
Cwire_tl  tail    vss  {0.15f*cscale*wire_scale}
* RVT keeps the disabled leg above 8 kohm at ff and 110 C, where an SLVT
* switch leaked 7 uA; 12 ohm at tt
Nswitch   tail    en   vss  vss  nmos_rvt  l=20n nfin=490

* weak leg, always present
Rweak     pad     vss  {10k*rscale}

.ends pad_odt

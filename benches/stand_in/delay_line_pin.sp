* ----------------------------------------------------------------------------
* delay_line_pin.sp   Input pin of one strobe_delay leg
* ----------------------------------------------------------------------------
* The leg's input inverter and the two gates on its output, as in
* cells/strobe_delay.sp, so a deck without the delay line still loads
* gstrobe and gstrobe_b with the real pins. Any change to those devices must
* be copied here. x1 is the forward chain after cell 0, in phase with in.

.subckt delay_line_pin in x1 vdd vss

* input inverter (fn, fp)
Nin_n   x0   in   vss  vss  nmos_slvt l=20n nfin=3
Nin_p   x0   in   vdd  vdd  pmos_slvt l=20n nfin=2
Cx0     x0   vss  {0.15f*cscale*wire_scale}

* cell 0 turn gate, input a (t0n, t0p)
Nturn_n turn x0   vss  vss  nmos_slvt l=20n nfin=2
Nturn_p turn x0   vdd  vdd  pmos_slvt l=20n nfin=4
Cturn   turn vss  {0.15f*cscale*wire_scale}

* cell 0 forward inverter (fw0) and its node load (cx01)
Nfwd_n  x1   x0   vss  vss  nmos_slvt l=20n nfin=1
Nfwd_p  x1   x0   vdd  vdd  pmos_slvt l=20n nfin=1
Cx1     x1   vss  {0.15f*cscale*wire_scale+0.25f*cscale}

.ends delay_line_pin

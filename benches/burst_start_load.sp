* ----------------------------------------------------------------------------
* burst_start_load.sp   Clear inputs of the byte on burst_start
* ----------------------------------------------------------------------------
* The devices that the clr pin of cells/deser4.sp and cells/word_clock.sp
* drives, an inverter into clr_b and two NOR inputs, merged for n pins by
* their fin counts. Any change to those devices must be copied here.

.subckt burst_start_load clr vdd vss n=24 spine=12f

* clr_b inverters
Nip    clr_b  clr    vdd    vdd   pmos_slvt l=20n nfin={n}     $ 1 fin a pin
Nin    clr_b  clr    vss    vss   nmos_slvt l=20n nfin={n}     $ 1 fin a pin
Cclr_b clr_b  vss    {n*0.15f*cscale*wire_scale}

* pointer NORs, two a pin
* The other input is held low, so every output swings with the clear. That is
* the state after a burst that stopped early, and the largest load.
Nnp1   nor_x  vss    vdd    vdd   pmos_slvt l=20n nfin={4*n}   $ 2 fins, two NORs a pin
Nnp2   nor_y  clr    nor_x  vdd   pmos_slvt l=20n nfin={4*n}   $ 2 fins, two NORs a pin
Nnn1   nor_y  clr    vss    vss   nmos_slvt l=20n nfin={2*n}   $ 1 fin, two NORs a pin
Nnn2   nor_y  vss    vss    vss   nmos_slvt l=20n nfin={2*n}   $ 1 fin, two NORs a pin
Cnor_x nor_x  vss    {2*n*0.15f*cscale*wire_scale}
Cnor_y nor_y  vss    {2*n*0.15f*cscale*wire_scale}

* spine across the byte, the estimate of the phase clock spine
Cspine clr    vss    {spine*cscale*wire_scale}

.ends burst_start_load

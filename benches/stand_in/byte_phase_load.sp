* ----------------------------------------------------------------------------
* byte_phase_load.sp   Whole byte clock load on one strobe_delay phase
* ----------------------------------------------------------------------------
* Needs sampler_clk_pins of phase_load.sp. Each phase clocks the sampler and
* the deser4 of all eight DQs. The eight deser4 pins share one node, so they
* are one copy of that cell's clock stages with eight times the fins and
* wire. Any change to those devices in cells/deser4.sp must be copied here.

.subckt deser4_clk_pins clk vdd vss
Np1  clk_n    clk      vdd    vdd  pmos_slvt l=20n nfin=8    $ eight 1-fin pins
Nn1  clk_n    clk      vss    vss  nmos_slvt l=20n nfin=8    $ eight 1-fin pins
Np2  clk_p    clk_n    vdd    vdd  pmos_slvt l=20n nfin=16   $ eight of 2 fins
Nn2  clk_p    clk_n    vss    vss  nmos_slvt l=20n nfin=32   $ eight of 4 fins
Np3  delay1   clk_p    vdd    vdd  pmos_slvt l=20n nfin=16   $ eight of 2 fins
Nn3  delay1   clk_p    vss    vss  nmos_slvt l=20n nfin=16   $ eight of 2 fins
Np4  delay2   delay1   vdd    vdd  pmos_slvt l=20n nfin=16   $ eight of 2 fins
Nn4  delay2   delay1   vss    vss  nmos_slvt l=20n nfin=16   $ eight of 2 fins
Np5  window_b clk_p    vdd    vdd  pmos_slvt l=20n nfin=48   $ eight of 6 fins
Np6  window_b delay2   vdd    vdd  pmos_slvt l=20n nfin=8    $ eight of 1 fin
Nn5  window_b clk_p    wstack vss  nmos_slvt l=20n nfin=32   $ eight of 4 fins
Nn6  wstack   delay2   vss    vss  nmos_slvt l=20n nfin=32   $ eight of 4 fins
Cn   clk_n    vss {8*0.15f*cscale*wire_scale}
Cp   clk_p    vss {8*0.15f*cscale*wire_scale}
Cd1  delay1   vss {8*0.15f*cscale*wire_scale}
Cd2  delay2   vss {8*0.15f*cscale*wire_scale}
Cw   window_b vss {8*0.15f*cscale*wire_scale}
Cs   wstack   vss {8*0.15f*cscale*wire_scale}
.ends deser4_clk_pins

.subckt byte_phase_load clk vdd vss
Xpins   clk vdd vss sampler_clk_pins
Xdes    clk vdd vss deser4_clk_pins
Cspine  clk vss {12f*cscale*wire_scale}
.ends byte_phase_load

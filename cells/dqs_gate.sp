* ----------------------------------------------------------------------------
* dqs_gate.sp   Receive-enable gate of the read strobe
* ----------------------------------------------------------------------------

* ============================================================================
* Library gates (SLVT, every driven net loaded with its wire estimate)
* ============================================================================

.subckt dqs_gate_inv a y vdd vss wn=1 wp=1
Np  y a vdd vdd pmos_slvt l=20n nfin={wp}  $ sized per instance
Nn  y a vss vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Cy  y vss {0.15f*cscale*wire_scale}
.ends dqs_gate_inv

* Two-high stack, used where a slow stage is wanted
.subckt dqs_gate_slowinv a y vdd vss
Np1 mp a vdd vdd pmos_slvt l=20n nfin=1  $ stacked pair, twice an inverter delay
Np2 y  a mp  vdd pmos_slvt l=20n nfin=1  $ stacked pair, twice an inverter delay
Nn2 y  a mn  vss nmos_slvt l=20n nfin=1  $ stacked pair, twice an inverter delay
Nn1 mn a vss vss nmos_slvt l=20n nfin=1  $ stacked pair, twice an inverter delay
Cmp mp vss {0.15f*cscale*wire_scale}
Cmn mn vss {0.15f*cscale*wire_scale}
Cy  y  vss {0.15f*cscale*wire_scale}
.ends dqs_gate_slowinv

* Input a sits next to the output
.subckt dqs_gate_nand2 a b y vdd vss wn=1 wp=1
Npa y a vdd vdd pmos_slvt l=20n nfin={wp}  $ sized per instance
Npb y b vdd vdd pmos_slvt l=20n nfin={wp}  $ sized per instance
Nna y a m   vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Nnb m b vss vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Cm  m vss {0.15f*cscale*wire_scale}
Cy  y vss {0.15f*cscale*wire_scale}
.ends dqs_gate_nand2

.subckt dqs_gate_nand3 a b c y vdd vss wn=1 wp=1
Npa y  a vdd vdd pmos_slvt l=20n nfin={wp}  $ sized per instance
Npb y  b vdd vdd pmos_slvt l=20n nfin={wp}  $ sized per instance
Npc y  c vdd vdd pmos_slvt l=20n nfin={wp}  $ sized per instance
Nna y  a m1  vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Nnb m1 b m2  vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Nnc m2 c vss vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Cm1 m1 vss {0.15f*cscale*wire_scale}
Cm2 m2 vss {0.15f*cscale*wire_scale}
Cy  y  vss {0.15f*cscale*wire_scale}
.ends dqs_gate_nand3

* Input a sits next to the output
.subckt dqs_gate_nor2 a b y vdd vss wn=1 wp=1
Npb m b vdd vdd pmos_slvt l=20n nfin={wp}  $ sized per instance
Npa y a m   vdd pmos_slvt l=20n nfin={wp}  $ sized per instance
Nna y a vss vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Nnb y b vss vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Cm  m vss {0.15f*cscale*wire_scale}
Cy  y vss {0.15f*cscale*wire_scale}
.ends dqs_gate_nor2

.subckt dqs_gate_nor3 a b c y vdd vss wn=1 wp=2
Npc m2 c vdd vdd pmos_slvt l=20n nfin={wp}  $ two-fin stack keeps the rise near an inverter
Npb m1 b m2  vdd pmos_slvt l=20n nfin={wp}  $ two-fin stack keeps the rise near an inverter
Npa y  a m1  vdd pmos_slvt l=20n nfin={wp}  $ two-fin stack keeps the rise near an inverter
Nna y  a vss vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Nnb y  b vss vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Nnc y  c vss vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Cm1 m1 vss {0.15f*cscale*wire_scale}
Cm2 m2 vss {0.15f*cscale*wire_scale}
Cy  y  vss {0.15f*cscale*wire_scale}
.ends dqs_gate_nor3

* Input a sits next to the output
.subckt dqs_gate_nor4 a b c d y vdd vss wn=1 wp=4
Npd m3 d vdd vdd pmos_slvt l=20n nfin={wp}  $ four-high stack
Npc m2 c m3  vdd pmos_slvt l=20n nfin={wp}  $ four-high stack
Npb m1 b m2  vdd pmos_slvt l=20n nfin={wp}  $ four-high stack
Npa y  a m1  vdd pmos_slvt l=20n nfin={wp}  $ four-high stack
Nna y  a vss vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Nnb y  b vss vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Nnc y  c vss vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Nnd y  d vss vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Cm1 m1 vss {0.15f*cscale*wire_scale}
Cm2 m2 vss {0.15f*cscale*wire_scale}
Cm3 m3 vss {0.15f*cscale*wire_scale}
Cy  y  vss {0.15f*cscale*wire_scale}
.ends dqs_gate_nor4

* y = !((a & b) | (c & d))
.subckt dqs_gate_aoi22 a b c d y vdd vss wn=1 wp=1
Npa m a vdd vdd pmos_slvt l=20n nfin={wp}  $ sized per instance
Npb m b vdd vdd pmos_slvt l=20n nfin={wp}  $ sized per instance
Npc y c m   vdd pmos_slvt l=20n nfin={wp}  $ sized per instance
Npd y d m   vdd pmos_slvt l=20n nfin={wp}  $ sized per instance
Nna y a na  vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Nnb na b vss vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Nnc y c nc  vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Nnd nc d vss vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Cm  m  vss {0.15f*cscale*wire_scale}
Cna na vss {0.15f*cscale*wire_scale}
Cnc nc vss {0.15f*cscale*wire_scale}
Cy  y  vss {0.15f*cscale*wire_scale}
.ends dqs_gate_aoi22

* y = !(((a & b) | c) & d)
.subckt dqs_gate_a2o1a1i a b c d y vdd vss wn=1 wp=1
Npa m a vdd vdd pmos_slvt l=20n nfin={wp}  $ sized per instance
Npb m b vdd vdd pmos_slvt l=20n nfin={wp}  $ sized per instance
Npc y c m   vdd pmos_slvt l=20n nfin={wp}  $ sized per instance
Npd y d vdd vdd pmos_slvt l=20n nfin={wp}  $ sized per instance
Nna y  a nab vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Nnb nab b n  vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Nnc y  c n   vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Nnd n  d vss vss nmos_slvt l=20n nfin={wn}  $ sized per instance
Cm   m   vss {0.15f*cscale*wire_scale}
Cnab nab vss {0.15f*cscale*wire_scale}
Cn   n   vss {0.15f*cscale*wire_scale}
Cy   y   vss {0.15f*cscale*wire_scale}
.ends dqs_gate_a2o1a1i

* 2:1 transmission-gate mux, y = s ? b : a
.subckt dqs_gate_mux2 a b s sb y vdd vss
Nan y sb a vss nmos_slvt l=20n nfin=1  $ 125 ps of setup, minimum
Nap y s  a vdd pmos_slvt l=20n nfin=1  $ 125 ps of setup, minimum
Nbn y s  b vss nmos_slvt l=20n nfin=1  $ 125 ps of setup, minimum
Nbp y sb b vdd pmos_slvt l=20n nfin=1  $ 125 ps of setup, minimum
Cy  y vss {0.15f*cscale*wire_scale}
.ends dqs_gate_mux2

* ============================================================================
* Storage on shared clocks
* ============================================================================
* Every storage element takes its clock as a true and complement pair (cp,
* cb) from a buffer shared with the others on the same edge, and a flop with
* a clear takes rst and its complement rb from a shared buffer as well.

* Rising edge of cp, asynchronous clear of master and output
.subckt dqs_gate_dffr d cp cb q rst rb vdd vss
Nmn  m   cb d   vss nmos_slvt l=20n nfin=1  $ local loads only, minimum
Nmp  m   cp d   vdd pmos_slvt l=20n nfin=1  $ local loads only, minimum
Xmb  m   rb mb  vdd vss dqs_gate_nand2
Nmf1 mf1 mb vdd vdd pmos_slvt l=20n nfin=1  $ keeper, minimum
Nmf2 m   cb mf1 vdd pmos_slvt l=20n nfin=1  $ keeper, minimum
Nmf3 m   cp mf2 vss nmos_slvt l=20n nfin=1  $ keeper, minimum
Nmf4 mf2 mb vss vss nmos_slvt l=20n nfin=1  $ keeper, minimum
Nsn  s   cp mb  vss nmos_slvt l=20n nfin=1  $ local loads only, minimum
Nsp  s   cb mb  vdd pmos_slvt l=20n nfin=1  $ local loads only, minimum
Xq   s   rst q  vdd vss dqs_gate_nor2
Nsf1 sf1 q  vdd vdd pmos_slvt l=20n nfin=1  $ keeper, minimum
Nsf2 s   cp sf1 vdd pmos_slvt l=20n nfin=1  $ keeper, minimum
Nsf3 s   cb sf2 vss nmos_slvt l=20n nfin=1  $ keeper, minimum
Nsf4 sf2 q  vss vss nmos_slvt l=20n nfin=1  $ keeper, minimum
Cm   m   vss {0.15f*cscale*wire_scale}
Cmf1 mf1 vss {0.15f*cscale*wire_scale}
Cmf2 mf2 vss {0.15f*cscale*wire_scale}
Cs   s   vss {0.15f*cscale*wire_scale}
Csf1 sf1 vss {0.15f*cscale*wire_scale}
Csf2 sf2 vss {0.15f*cscale*wire_scale}
.ends dqs_gate_dffr

* Rising edge of cp, no clear
.subckt dqs_gate_dff d cp cb q vdd vss
Nmn  m   cb d   vss nmos_slvt l=20n nfin=1  $ local loads only, minimum
Nmp  m   cp d   vdd pmos_slvt l=20n nfin=1  $ local loads only, minimum
Xmb  m   mb vdd vss dqs_gate_inv
Nmf1 mf1 mb vdd vdd pmos_slvt l=20n nfin=1  $ keeper, minimum
Nmf2 m   cb mf1 vdd pmos_slvt l=20n nfin=1  $ keeper, minimum
Nmf3 m   cp mf2 vss nmos_slvt l=20n nfin=1  $ keeper, minimum
Nmf4 mf2 mb vss vss nmos_slvt l=20n nfin=1  $ keeper, minimum
Nsn  s   cp mb  vss nmos_slvt l=20n nfin=1  $ local loads only, minimum
Nsp  s   cb mb  vdd pmos_slvt l=20n nfin=1  $ local loads only, minimum
Xq   s   q  vdd vss dqs_gate_inv
Nsf1 sf1 q  vdd vdd pmos_slvt l=20n nfin=1  $ keeper, minimum
Nsf2 s   cp sf1 vdd pmos_slvt l=20n nfin=1  $ keeper, minimum
Nsf3 s   cb sf2 vss nmos_slvt l=20n nfin=1  $ keeper, minimum
Nsf4 sf2 q  vss vss nmos_slvt l=20n nfin=1  $ keeper, minimum
Cm   m   vss {0.15f*cscale*wire_scale}
Cmf1 mf1 vss {0.15f*cscale*wire_scale}
Cmf2 mf2 vss {0.15f*cscale*wire_scale}
Cs   s   vss {0.15f*cscale*wire_scale}
Csf1 sf1 vss {0.15f*cscale*wire_scale}
Csf2 sf2 vss {0.15f*cscale*wire_scale}
.ends dqs_gate_dff

* Inverting latch, transparent while en is high
.subckt dqs_gate_latch d en enb q vdd vss
Nn   x   en  d   vss nmos_slvt l=20n nfin=1  $ local loads only, minimum
Np   x   enb d   vdd pmos_slvt l=20n nfin=1  $ local loads only, minimum
Xq   x   q   vdd vss dqs_gate_inv
Nf1  f1  q   vdd vdd pmos_slvt l=20n nfin=1  $ keeper, minimum
Nf2  x   en  f1  vdd pmos_slvt l=20n nfin=1  $ keeper, minimum
Nf3  x   enb f2  vss nmos_slvt l=20n nfin=1  $ keeper, minimum
Nf4  f2  q   vss vss nmos_slvt l=20n nfin=1  $ keeper, minimum
Cx   x   vss {0.15f*cscale*wire_scale}
Cf1  f1  vss {0.15f*cscale*wire_scale}
Cf2  f2  vss {0.15f*cscale*wire_scale}
.ends dqs_gate_latch

* ============================================================================
* dqs_gate
* ============================================================================

.subckt dqs_gate strobe strobe_b clk4g open_req ph0 ph1 ph2 force_open rst
+ gstrobe gstrobe_b gate_open burst_start short_burst window vdd vss

* ----------------------------------------------------------------------------
* Clocks and slot select
* ----------------------------------------------------------------------------

* ckf and ckr clock 4 flops and 6 latches between them, 28 fins each
Xckf  clk4g ckf  vdd vss dqs_gate_inv wn=4 wp=4
Xckr  ckf   ckr  vdd vss dqs_gate_inv wn=4 wp=4

Xph0b ph0 ph0b vdd vss dqs_gate_inv
Xph1b ph1 ph1b vdd vss dqs_gate_inv
Xph2b ph2 ph2b vdd vss dqs_gate_inv

* ----------------------------------------------------------------------------
* Request and half-cycle chain
* ----------------------------------------------------------------------------
* The request is sampled on the falling edge after its launch, and the first
* stage captures open_req AND NOT req_seen on the same edge, so one request
* makes one 250 ps pulse. Alternate latches then carry it, stage k changing
* at t_s + k*125 ps, and every odd stage inverts.

Xreq  open_req ckf ckr req_seen vdd vss dqs_gate_dff
Xrqn  req_seen req_seen_b vdd vss dqs_gate_inv
Xedge req_seen_b open_req edge_b vdd vss dqs_gate_nand2
Xedg  edge_b edge vdd vss dqs_gate_inv

Xp0   edge  ckf ckr pipe0 vdd vss dqs_gate_dff
Xp1   pipe0 ckr ckf pipe1 vdd vss dqs_gate_latch
Xp2   pipe1 ckf ckr pipe2 vdd vss dqs_gate_latch
Xp3   pipe2 ckr ckf pipe3 vdd vss dqs_gate_latch
Xp4   pipe3 ckf ckr pipe4 vdd vss dqs_gate_latch
Xp5   pipe4 ckr ckf pipe5 vdd vss dqs_gate_latch
Xp6   pipe5 ckf ckr pipe6 vdd vss dqs_gate_latch

* slot select, the input that stage ph would take
* The even tree carries inverted levels (edge_b, pipe1, pipe3, pipe5) and the
* odd tree true ones (pipe0, pipe2, pipe4, pipe6).
Xme1  edge_b pipe1 ph1 ph1b even_a    vdd vss dqs_gate_mux2
Xme2  pipe3  pipe5 ph1 ph1b even_b    vdd vss dqs_gate_mux2
Xme3  even_a even_b ph2 ph2b mux_even_b vdd vss dqs_gate_mux2
Xmo1  pipe0  pipe2 ph1 ph1b odd_a     vdd vss dqs_gate_mux2
Xmo2  pipe4  pipe6 ph1 ph1b odd_b     vdd vss dqs_gate_mux2
Xmo3  odd_a  odd_b ph2 ph2b mux_odd   vdd vss dqs_gate_mux2

* slot arming, valid through the slot edge
* In slot 0 the arm is the request edge itself, so open_req must not rise
* inside the check window that follows a falling clk4g edge.
Xae   mux_even_b ph0 arm_even vdd vss dqs_gate_nor2
Xaeb  arm_even arm_even_b vdd vss dqs_gate_inv
Xao   mux_odd ph0 arm_odd_b vdd vss dqs_gate_nand2

* ----------------------------------------------------------------------------
* Strobe check and gate latch
* ----------------------------------------------------------------------------
* Each check window is about five inverter delays wide, enough to set the
* latch and short of a preamble that arrives 60 ps after the slot edge.

Xcko  clk4g cko  vdd vss dqs_gate_inv
Xwd3  ckr   wd3  vdd vss dqs_gate_inv
Xwd4  wd3   wd4  vdd vss dqs_gate_inv
Xwd5  wd4   wd5  vdd vss dqs_gate_inv
Xwd6  wd5   wd6  vdd vss dqs_gate_inv

* The strobe is checked in the gate that sets the latch, so the check is one
* clock-to-output delay ahead of the opening.
Xse   clk4g wd5 arm_even_b strobe set_even vdd vss dqs_gate_nor4
Xso   cko   wd6 arm_odd_b  strobe set_odd  vdd vss dqs_gate_nor4

* gate latch, clear wins
Xlatb set_even set_odd latch latch_b vdd vss dqs_gate_nor3 wn=2
* latch carries about 16 fins and its rise is on the opening path
Xlat  close latch_b latch vdd vss dqs_gate_nor2 wn=2 wp=4

* close request, held off while the strobe is high
Xrstb rst   rst_b vdd vss dqs_gate_inv
Xany  eighth timed_out close_any_b vdd vss dqs_gate_nor2 wn=2 wp=2
* close drives the 6-fin input of the latch
Xcls  close_any_b no_edge_b strobe rst_b close vdd vss dqs_gate_a2o1a1i wn=2 wp=4

* ----------------------------------------------------------------------------
* Gated strobes
* ----------------------------------------------------------------------------

* gate_closed drives the 4-fin PMOS of both strobe gates
Xgcl  latch force_open gate_closed vdd vss dqs_gate_nor2 wn=2 wp=4
* gate_open wire to the logic and dqs_rx
Xgop  gate_closed gate_open vdd vss dqs_gate_inv wn=2 wp=2

* odd-phase enable, armed by the first strobe high inside the gate
Xoset strobe_b gate_closed odd_set vdd vss dqs_gate_nor2
Xodd  gate_closed odd_closed_n odd_armed vdd vss dqs_gate_nor2
Xoddb odd_set odd_armed odd_closed_n vdd vss dqs_gate_nor2
Xobf1 odd_closed_n odd_open vdd vss dqs_gate_inv
* odd_closed drives the 4-fin PMOS of gstrobe_b
Xobf2 odd_open odd_closed vdd vss dqs_gate_inv wn=2 wp=4

* gstrobe rises on the strobe_b fall and gstrobe_b on the strobe fall, so the
* two legs share one gate shape. The switching input sits next to the output.
* 4-fin PMOS pair and 2-fin NMOS for about 10 ps into strobe_delay
Xgs   strobe_b gate_closed gstrobe   vdd vss dqs_gate_nor2 wn=2 wp=4
Xgsb  strobe   odd_closed  gstrobe_b vdd vss dqs_gate_nor2 wn=2 wp=4

* count taps, one per leg so that both legs carry the same load
Xtpe  gstrobe   tap_even   vdd vss dqs_gate_inv
Xtpo  gstrobe_b count_cb   vdd vss dqs_gate_inv
* count_cp and count_cb clock two flops
Xtpc  count_cb  count_cp   vdd vss dqs_gate_inv wn=2 wp=2

* ----------------------------------------------------------------------------
* Counter clear
* ----------------------------------------------------------------------------
* The clear follows the latch through a slow chain, so the counters stay
* clear while the gate is closed and a close leaves a clear pulse wide enough.

Xcl1  latch  clr1 vdd vss dqs_gate_inv
Xcl2  clr1   clr2 vdd vss dqs_gate_slowinv
Xcl3  clr2   clr3 vdd vss dqs_gate_slowinv
Xcl4  clr3   clr4 vdd vss dqs_gate_slowinv
* count_clear and its complement reach nine flops each
Xcl5  clr4        count_clear   vdd vss dqs_gate_inv wn=2 wp=2
Xcl6  count_clear count_clear_b vdd vss dqs_gate_inv wn=2 wp=2

* ----------------------------------------------------------------------------
* Close by count
* ----------------------------------------------------------------------------
* The count runs on the gate's own gstrobe_b, ahead of the delay line, so the
* close keeps one time after the eighth rise at every delay code. gstrobe_b
* falls only seven times inside a burst, so its rises are counted.

Xc0   count0_b count_cp count_cb count0 count_clear count_clear_b vdd vss dqs_gate_dffr
Xc0b  count0 count0_b vdd vss dqs_gate_inv
Xc1   count1_b count0_b count0 count1 count_clear count_clear_b vdd vss dqs_gate_dffr
Xc1b  count1 count1_b vdd vss dqs_gate_inv
Xc2   count2_b count1_b count1 count2 count_clear count_clear_b vdd vss dqs_gate_dffr
Xc2b  count2 count2_b vdd vss dqs_gate_inv
Xc7b  count0 count1 count2 seven_b vdd vss dqs_gate_nand3
Xc7   seven_b seven vdd vss dqs_gate_inv
Xc8   seven count_cp count_cb eighth count_clear count_clear_b vdd vss dqs_gate_dffr

* ----------------------------------------------------------------------------
* Close after a short burst
* ----------------------------------------------------------------------------
* Armed by any count from the first rise and disarmed by the eighth. quiet is
* held low while the strobe is high and for about 45 ps after it falls at the
* slow corner, so two clk4g edges fit only in a gap longer than a strobe
* half-period plus that delay. The second edge fires through the clock level,
* not through a flop, to keep the close inside the postamble.

Xarmb count0 count1 count2 armed_b vdd vss dqs_gate_nor3 wp=1
Xsd1  strobe sd1 vdd vss dqs_gate_inv
Xsd2  sd1 strobe_late vdd vss dqs_gate_inv
* single-fin stack, so quiet rises slowly and falls at once
Xqt   strobe strobe_late armed_b eighth quiet vdd vss dqs_gate_nor4 wp=1
Xqtb  quiet quiet_clear vdd vss dqs_gate_inv
Xqr   vdd ckr ckf quiet_r quiet_clear quiet vdd vss dqs_gate_dffr
Xqf   vdd ckf ckr quiet_f quiet_clear quiet vdd vss dqs_gate_dffr
Xneb  quiet_r ckf quiet_f clk4g no_edge_b vdd vss dqs_gate_aoi22 wn=2 wp=2
Xne   no_edge_b no_edge vdd vss dqs_gate_inv

* ----------------------------------------------------------------------------
* Time-out, 21 half-cycles
* ----------------------------------------------------------------------------
* Ten edges of the slot polarity are counted from one cycle after the slot,
* so the counter clear has a full cycle to release at every corner. The last
* flop takes the half-cycle on the other edge.

Xtk0  ckr ph0  tick_r vdd vss dqs_gate_nand2
Xtk1  ckf ph0b tick_f vdd vss dqs_gate_nand2
Xtk   tick_r tick_f tick vdd vss dqs_gate_nand2
Xtkb  tick tick_b vdd vss dqs_gate_inv
Xt0   time0_b tick tick_b time0 count_clear count_clear_b vdd vss dqs_gate_dffr
Xt0b  time0 time0_b vdd vss dqs_gate_inv
Xt1   time1_b time0_b time0 time1 count_clear count_clear_b vdd vss dqs_gate_dffr
Xt1b  time1 time1_b vdd vss dqs_gate_inv
Xt2   time2_b time1_b time1 time2 count_clear count_clear_b vdd vss dqs_gate_dffr
Xt2b  time2 time2_b vdd vss dqs_gate_inv
Xt3   time3_b time2_b time2 time3 count_clear count_clear_b vdd vss dqs_gate_dffr
Xt3b  time3 time3_b vdd vss dqs_gate_inv
* count 10 is the first with bits 3 and 1 both set
Xtab  time3 time1 ten_b vdd vss dqs_gate_nand2
Xta   ten_b ten vdd vss dqs_gate_inv
Xt11  ten tick_b tick timed_out count_clear count_clear_b vdd vss dqs_gate_dffr

* ----------------------------------------------------------------------------
* Window events
* ----------------------------------------------------------------------------

* short_burst is set at a close without the count and cleared by the next
* opening, so it belongs to one window
Xsbb  timed_out no_edge short_burst short_burst_b vdd vss dqs_gate_nor3
* short_burst is also a port
Xsb   short_burst_b rst burst_start short_burst vdd vss dqs_gate_nor3 wn=2 wp=3

* window flips at every opening
Xwin  window_b latch latch_b window_q rst rst_b vdd vss dqs_gate_dffr
Xwnb  window_q window_b vdd vss dqs_gate_inv
* window wire to the logic
Xwno  window_b window   vdd vss dqs_gate_inv wn=2 wp=2

* ----------------------------------------------------------------------------
* burst_start
* ----------------------------------------------------------------------------
* The pulse is timed by a resistor into a MOS capacitor, because a gate chain
* stretches 1.8 times from the fast corner to the slow one and the pulse must
* stay inside 40 to 80 ps at every corner. Both edges start from latch_b, so
* the slow rise of the loaded latch stays out of the width.

Rbsd  latch_b bs_rc {110k*rscale}
Nbsc  vss bs_rc vss vss nmos_slvt l=20n nfin=4  $ sets the pulse width with Rbsd
Cbsd  bs_rc vss {0.15f*cscale*wire_scale}
Xbsd  bs_rc bs_late vdd vss dqs_gate_inv
Xbsn  latch_b bs_late bs_p vdd vss dqs_gate_nor2 wn=2 wp=4
Xbsb  bs_p burst_start_b vdd vss dqs_gate_inv wn=4 wp=4
* 24 deser4 and word_clock clear inputs and the byte spine
Xbso  burst_start_b burst_start vdd vss dqs_gate_inv wn=12 wp=12

.ends dqs_gate

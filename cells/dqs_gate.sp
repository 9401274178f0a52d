* ----------------------------------------------------------------------------
* dqs_gate.sp   Receive-enable gate of the read strobe
* ----------------------------------------------------------------------------

* ============================================================================
* Library gates (SLVT, every driven net loaded with its wire estimate)
* ============================================================================

.subckt dqs_gate_inv a y vdd vss wn=1 wp=1
* sized per instance
Np  y a vdd vdd pmos_slvt l=20n nfin={wp}
Nn  y a vss vss nmos_slvt l=20n nfin={wn}
Cy  y vss {0.15f*cscale*wire_scale}
.ends dqs_gate_inv

* Two-high stack, used where a slow stage is wanted
.subckt dqs_gate_slowinv a y vdd vss
* single fins, stacked pair for twice the delay of a plain inverter
Np1 mp a vdd vdd pmos_slvt l=20n nfin=1
Np2 y  a mp  vdd pmos_slvt l=20n nfin=1
Nn2 y  a mn  vss nmos_slvt l=20n nfin=1
Nn1 mn a vss vss nmos_slvt l=20n nfin=1
Cmp mp vss {0.15f*cscale*wire_scale}
Cmn mn vss {0.15f*cscale*wire_scale}
Cy  y  vss {0.15f*cscale*wire_scale}
.ends dqs_gate_slowinv

* Input a sits next to the output
.subckt dqs_gate_nand2 a b y vdd vss wn=1 wp=1
* sized per instance
Npa y a vdd vdd pmos_slvt l=20n nfin={wp}
Npb y b vdd vdd pmos_slvt l=20n nfin={wp}
Nna y a m   vss nmos_slvt l=20n nfin={wn}
Nnb m b vss vss nmos_slvt l=20n nfin={wn}
Cm  m vss {0.15f*cscale*wire_scale}
Cy  y vss {0.15f*cscale*wire_scale}
.ends dqs_gate_nand2

.subckt dqs_gate_nand3 a b c y vdd vss
* single fins, off the critical paths
Npa y  a vdd vdd pmos_slvt l=20n nfin=1
Npb y  b vdd vdd pmos_slvt l=20n nfin=1
Npc y  c vdd vdd pmos_slvt l=20n nfin=1
Nna y  a m1  vss nmos_slvt l=20n nfin=1
Nnb m1 b m2  vss nmos_slvt l=20n nfin=1
Nnc m2 c vss vss nmos_slvt l=20n nfin=1
Cm1 m1 vss {0.15f*cscale*wire_scale}
Cm2 m2 vss {0.15f*cscale*wire_scale}
Cy  y  vss {0.15f*cscale*wire_scale}
.ends dqs_gate_nand3

* Input a sits next to the output
.subckt dqs_gate_nor2 a b y vdd vss wn=1 wp=1
* sized per instance
Npb m b vdd vdd pmos_slvt l=20n nfin={wp}
Npa y a m   vdd pmos_slvt l=20n nfin={wp}
Nna y a vss vss nmos_slvt l=20n nfin={wn}
Nnb y b vss vss nmos_slvt l=20n nfin={wn}
Cm  m vss {0.15f*cscale*wire_scale}
Cy  y vss {0.15f*cscale*wire_scale}
.ends dqs_gate_nor2

.subckt dqs_gate_nor3 a b c y vdd vss wn=1 wp=2
* two-fin PMOS stack keeps the rise near a one-fin inverter
Npc m2 c vdd vdd pmos_slvt l=20n nfin={wp}
Npb m1 b m2  vdd pmos_slvt l=20n nfin={wp}
Npa y  a m1  vdd pmos_slvt l=20n nfin={wp}
Nna y  a vss vss nmos_slvt l=20n nfin={wn}
Nnb y  b vss vss nmos_slvt l=20n nfin={wn}
Nnc y  c vss vss nmos_slvt l=20n nfin={wn}
Cm1 m1 vss {0.15f*cscale*wire_scale}
Cm2 m2 vss {0.15f*cscale*wire_scale}
Cy  y  vss {0.15f*cscale*wire_scale}
.ends dqs_gate_nor3

* Input a sits next to the output
.subckt dqs_gate_nor4 a b c d y vdd vss wn=1 wp=4
* four-high PMOS stack, so the stack gets four fins
Npd m3 d vdd vdd pmos_slvt l=20n nfin={wp}
Npc m2 c m3  vdd pmos_slvt l=20n nfin={wp}
Npb m1 b m2  vdd pmos_slvt l=20n nfin={wp}
Npa y  a m1  vdd pmos_slvt l=20n nfin={wp}
Nna y  a vss vss nmos_slvt l=20n nfin={wn}
Nnb y  b vss vss nmos_slvt l=20n nfin={wn}
Nnc y  c vss vss nmos_slvt l=20n nfin={wn}
Nnd y  d vss vss nmos_slvt l=20n nfin={wn}
Cm1 m1 vss {0.15f*cscale*wire_scale}
Cm2 m2 vss {0.15f*cscale*wire_scale}
Cm3 m3 vss {0.15f*cscale*wire_scale}
Cy  y  vss {0.15f*cscale*wire_scale}
.ends dqs_gate_nor4

* y = !((a & b) | (c & d))
.subckt dqs_gate_aoi22 a b c d y vdd vss wn=1 wp=1
* sized per instance
Npa m a vdd vdd pmos_slvt l=20n nfin={wp}
Npb m b vdd vdd pmos_slvt l=20n nfin={wp}
Npc y c m   vdd pmos_slvt l=20n nfin={wp}
Npd y d m   vdd pmos_slvt l=20n nfin={wp}
Nna y a na  vss nmos_slvt l=20n nfin={wn}
Nnb na b vss vss nmos_slvt l=20n nfin={wn}
Nnc y c nc  vss nmos_slvt l=20n nfin={wn}
Nnd nc d vss vss nmos_slvt l=20n nfin={wn}
Cm  m  vss {0.15f*cscale*wire_scale}
Cna na vss {0.15f*cscale*wire_scale}
Cnc nc vss {0.15f*cscale*wire_scale}
Cy  y  vss {0.15f*cscale*wire_scale}
.ends dqs_gate_aoi22

* y = !(((a & b) | c) & d)
.subckt dqs_gate_a2o1a1i a b c d y vdd vss wn=1 wp=1
* sized per instance
Npa m a vdd vdd pmos_slvt l=20n nfin={wp}
Npb m b vdd vdd pmos_slvt l=20n nfin={wp}
Npc y c m   vdd pmos_slvt l=20n nfin={wp}
Npd y d vdd vdd pmos_slvt l=20n nfin={wp}
Nna y  a nab vss nmos_slvt l=20n nfin={wn}
Nnb nab b n  vss nmos_slvt l=20n nfin={wn}
Nnc y  c n   vss nmos_slvt l=20n nfin={wn}
Nnd n  d vss vss nmos_slvt l=20n nfin={wn}
Cm   m   vss {0.15f*cscale*wire_scale}
Cnab nab vss {0.15f*cscale*wire_scale}
Cn   n   vss {0.15f*cscale*wire_scale}
Cy   y   vss {0.15f*cscale*wire_scale}
.ends dqs_gate_a2o1a1i

* ============================================================================
* Static master-slave flop, rising edge, asynchronous clear
* ============================================================================

* Tie rst to vss where no clear is needed. The clear forces both the master
* (through the NAND) and the output (through the NOR), so a toggle stage comes
* out of reset consistent.
.subckt dqs_gate_dff d clk q rst vdd vss
* local clocks and clear
Xcb  clk cb  vdd vss dqs_gate_inv
Xcp  cb  cp  vdd vss dqs_gate_inv
Xrb  rst rb  vdd vss dqs_gate_inv

* master, transparent while clk is low
* single fins, the flop drives only local gates
Nm1n m   cb d   vss nmos_slvt l=20n nfin=1
Nm1p m   cp d   vdd pmos_slvt l=20n nfin=1
Xmb  m   rb mb  vdd vss dqs_gate_nand2
Nmfp1 mf1 mb vdd vdd pmos_slvt l=20n nfin=1
Nmfp2 m   cb mf1 vdd pmos_slvt l=20n nfin=1
Nmfn2 m   cp mf2 vss nmos_slvt l=20n nfin=1
Nmfn1 mf2 mb vss vss nmos_slvt l=20n nfin=1
Cm   m   vss {0.15f*cscale*wire_scale}
Cmf1 mf1 vss {0.15f*cscale*wire_scale}
Cmf2 mf2 vss {0.15f*cscale*wire_scale}

* slave, transparent while clk is high
Ns1n s   cp mb  vss nmos_slvt l=20n nfin=1
Ns1p s   cb mb  vdd pmos_slvt l=20n nfin=1
Xq   s   rst q  vdd vss dqs_gate_nor2
Nsfp1 sf1 q  vdd vdd pmos_slvt l=20n nfin=1
Nsfp2 s   cp sf1 vdd pmos_slvt l=20n nfin=1
Nsfn2 s   cb sf2 vss nmos_slvt l=20n nfin=1
Nsfn1 sf2 q  vss vss nmos_slvt l=20n nfin=1
Cs   s   vss {0.15f*cscale*wire_scale}
Csf1 sf1 vss {0.15f*cscale*wire_scale}
Csf2 sf2 vss {0.15f*cscale*wire_scale}
.ends dqs_gate_dff

* ============================================================================
* dqs_gate
* ============================================================================

.subckt dqs_gate strobe strobe_b clk4g open_req ph0 ph1 ph2 force_open rst
+ last_odd gstrobe gstrobe_b gate_open burst_start short_burst vdd vss

* clock phases
* ckf feeds seven flops and the ckr stage, ckr five flops. Both are sized so
* that the extra ckr stage adds only a few ps to the odd slots.
Xckf  clk4g ckf  vdd vss dqs_gate_inv wn=3 wp=3
Xckr  ckf   ckr  vdd vss dqs_gate_inv wn=2 wp=2

* slot decode
Xph0b ph0 ph0b vdd vss dqs_gate_inv
Xph1b ph1 ph1b vdd vss dqs_gate_inv
Xph2b ph2 ph2b vdd vss dqs_gate_inv
Xs0   ph2  ph1  sel0  vdd vss dqs_gate_nor2
Xs1   ph2  ph1b sel1  vdd vss dqs_gate_nor2
Xs2   ph2b ph1  sel2  vdd vss dqs_gate_nor2
Xs3   ph2b ph1b sel3  vdd vss dqs_gate_nor2
Xs0b  sel0 sel0b vdd vss dqs_gate_inv
Xs1b  sel1 sel1b vdd vss dqs_gate_inv
Xs2b  sel2 sel2b vdd vss dqs_gate_inv
Xs3b  sel3 sel3b vdd vss dqs_gate_inv

* request edge detect, sampled on the falling edge
Xreq  open_req ckf req_seen vss vdd vss dqs_gate_dff
Xrqn  req_seen req_seen_b vdd vss dqs_gate_inv
Xedge req_seen_b open_req edge_b vdd vss dqs_gate_nand2
Xedg  edge_b edge vdd vss dqs_gate_inv

* half-cycle chain, stage k captures at t_s + k*125 ps
Xp0   edge  ckf pipe0 vss vdd vss dqs_gate_dff
Xp1   pipe0 ckr pipe1 vss vdd vss dqs_gate_dff
Xp2   pipe1 ckf pipe2 vss vdd vss dqs_gate_dff
Xp3   pipe2 ckr pipe3 vss vdd vss dqs_gate_dff
Xp4   pipe3 ckf pipe4 vss vdd vss dqs_gate_dff
Xp5   pipe4 ckr pipe5 vss vdd vss dqs_gate_dff
Xp6   pipe5 ckf pipe6 vss vdd vss dqs_gate_dff

* 8:1 slot select as two 4:1 pass-gate muxes, one per clock edge
* The slot flop takes the input that stage ph would take, so every slot sees
* the same clock-to-output delay.
* single fins, 125 ps of setup budget
Nme0n mux_even sel0 edge  vss nmos_slvt l=20n nfin=1
Nme0p mux_even sel0b edge vdd pmos_slvt l=20n nfin=1
Nme1n mux_even sel1 pipe1 vss nmos_slvt l=20n nfin=1
Nme1p mux_even sel1b pipe1 vdd pmos_slvt l=20n nfin=1
Nme2n mux_even sel2 pipe3 vss nmos_slvt l=20n nfin=1
Nme2p mux_even sel2b pipe3 vdd pmos_slvt l=20n nfin=1
Nme3n mux_even sel3 pipe5 vss nmos_slvt l=20n nfin=1
Nme3p mux_even sel3b pipe5 vdd pmos_slvt l=20n nfin=1
Cme   mux_even vss {0.15f*cscale*wire_scale}
Nmo0n mux_odd sel0 pipe0 vss nmos_slvt l=20n nfin=1
Nmo0p mux_odd sel0b pipe0 vdd pmos_slvt l=20n nfin=1
Nmo1n mux_odd sel1 pipe2 vss nmos_slvt l=20n nfin=1
Nmo1p mux_odd sel1b pipe2 vdd pmos_slvt l=20n nfin=1
Nmo2n mux_odd sel2 pipe4 vss nmos_slvt l=20n nfin=1
Nmo2p mux_odd sel2b pipe4 vdd pmos_slvt l=20n nfin=1
Nmo3n mux_odd sel3 pipe6 vss nmos_slvt l=20n nfin=1
Nmo3p mux_odd sel3b pipe6 vdd pmos_slvt l=20n nfin=1
Cmo   mux_odd vss {0.15f*cscale*wire_scale}

* slot arming, valid through the slot edge
* In slot 0 the arm is the request edge itself, so open_req must not rise
* inside the check window that follows a falling clk4g edge.
Xae   mux_even ph0b arm_even_b vdd vss dqs_gate_nand2
Xao   mux_odd  ph0  arm_odd_b  vdd vss dqs_gate_nand2

* check windows
* Each window is about five inverter delays wide, enough to set the latch and
* short of a preamble that arrives 60 ps after the slot edge.
Xcko  clk4g cko  vdd vss dqs_gate_inv
Xwd3  ckr   wd3  vdd vss dqs_gate_inv
Xwd4  wd3   wd4  vdd vss dqs_gate_inv
Xwd5  wd4   wd5  vdd vss dqs_gate_inv
Xwd6  wd5   wd6  vdd vss dqs_gate_inv

* strobe check, the last clocked stage of the open path
* The strobe is checked in the gate that sets the latch, so the check is one
* clock-to-output delay ahead of the opening.
Xse   clk4g wd5 arm_even_b strobe set_even vdd vss dqs_gate_nor4
Xso   cko   wd6 arm_odd_b  strobe set_odd  vdd vss dqs_gate_nor4

* gate latch, clear wins
Xlatb set_even set_odd latch latch_b vdd vss dqs_gate_nor3 wn=2
* latch carries about 16 fins of gate load and its rise is on the opening
* path, so the PMOS stack gets four fins
Xlat  close latch_b latch vdd vss dqs_gate_nor2 wn=2 wp=4

* close request, held off while the strobe is high
Xrstb rst   rst_b vdd vss dqs_gate_inv
Xany  count_done timed_out close_any_b vdd vss dqs_gate_nor2 wn=2 wp=2
* close drives the 6-fin input of the latch
Xcls  close_any_b no_edge_b strobe rst_b close vdd vss dqs_gate_a2o1a1i wn=2 wp=4

* gate state to the outputs
* gate_closed drives the 4-fin PMOS of both strobe gates, so it gets two fins
Xgcl  latch force_open gate_closed vdd vss dqs_gate_nor2 wn=2 wp=4
* two fins for the gate_open wire to the logic
Xgop  gate_closed gate_open vdd vss dqs_gate_inv wn=2 wp=2

* odd-phase enable, armed by the first strobe high inside the gate
Xoset strobe_b gate_closed odd_set vdd vss dqs_gate_nor2
Xodd  gate_closed odd_closed_n odd_armed vdd vss dqs_gate_nor2
Xoddb odd_set odd_armed odd_closed_n vdd vss dqs_gate_nor2
Xobf1 odd_closed_n odd_open vdd vss dqs_gate_inv
* odd_closed drives the 4-fin PMOS of gstrobe_b, as gate_closed does for gstrobe
Xobf2 odd_open odd_closed vdd vss dqs_gate_inv wn=2 wp=4

* gated strobes, one NOR level from the receiver outputs
* gstrobe rises on the strobe_b fall and gstrobe_b on the strobe fall, so the
* two legs share one gate shape. The switching input sits next to the output.
* 4-fin PMOS pair and 2-fin NMOS for about 10 ps into a 4-fin inverter and wire
Xgs   strobe_b gate_closed gstrobe   vdd vss dqs_gate_nor2 wn=2 wp=4
Xgsb  strobe   odd_closed  gstrobe_b vdd vss dqs_gate_nor2 wn=2 wp=4

* counter clear, delayed so that a close leaves the clear pulse wide enough
Xcl1  latch  clr1 vdd vss dqs_gate_inv
Xcl2  clr1   clr2 vdd vss dqs_gate_slowinv
Xcl3  clr2   clr3 vdd vss dqs_gate_slowinv
Xcl4  clr3   clr4 vdd vss dqs_gate_slowinv
* count_clear reaches nine flops
Xcl5  clr4   count_clear vdd vss dqs_gate_inv wn=2 wp=2

* close by count, eighth last_odd rising edge
Xc0   count0_b last_odd count0 count_clear vdd vss dqs_gate_dff
Xc0b  count0 count0_b vdd vss dqs_gate_inv
Xc1   count1_b count0_b count1 count_clear vdd vss dqs_gate_dff
Xc1b  count1 count1_b vdd vss dqs_gate_inv
Xc2   count2_b count1_b count2 count_clear vdd vss dqs_gate_dff
Xc2b  count2 count2_b vdd vss dqs_gate_inv
Xc7b  count0 count1 count2 seven_b vdd vss dqs_gate_nand3
Xc7   seven_b seven vdd vss dqs_gate_inv
Xc8   seven last_odd eighth count_clear vdd vss dqs_gate_dff
* The close waits for the odd samplers to finish the last decision.
Xcd1  eighth cd1 vdd vss dqs_gate_slowinv
Xcd2  cd1    count_done vdd vss dqs_gate_slowinv

* no-edge close, armed by the first counted edge
* quiet_clear falls about 45 ps after the strobe falls at the slow corner,
* so two clk4g edges fit only in a gap longer than a strobe half-period plus
* that delay. The second edge fires through the clock level, not through a
* flop, to keep a short burst's close inside its postamble. The eighth
* last_odd edge disarms it, so a full burst closes by count as long as its
* odd path is shorter than about 140 ps at the slow corner.
Xarm  vdd last_odd armed count_clear vdd vss dqs_gate_dff
Xarmb armed armed_b vdd vss dqs_gate_inv
Xsd1  strobe sd1 vdd vss dqs_gate_inv
Xsd2  sd1 strobe_late vdd vss dqs_gate_inv
* single-fin stack, so quiet rises slowly and falls at once
Xqt   strobe strobe_late armed_b eighth quiet vdd vss dqs_gate_nor4 wp=1
Xqtb  quiet quiet_clear vdd vss dqs_gate_inv
Xqr   vdd ckr quiet_r quiet_clear vdd vss dqs_gate_dff
Xqf   vdd ckf quiet_f quiet_clear vdd vss dqs_gate_dff
Xneb  quiet_r ckf quiet_f clk4g no_edge_b vdd vss dqs_gate_aoi22 wn=2 wp=2
Xne   no_edge_b no_edge vdd vss dqs_gate_inv

* time-out, 21 half-cycles
* Ten edges of the slot polarity are counted, starting one cycle after the
* slot, so the counter clear has a full cycle to release at every corner. The
* last flop takes the half-cycle on the other edge.
Xtk0  ckr ph0  tick_r vdd vss dqs_gate_nand2
Xtk1  ckf ph0b tick_f vdd vss dqs_gate_nand2
Xtk   tick_r tick_f tick vdd vss dqs_gate_nand2
Xtkb  tick tick_b vdd vss dqs_gate_inv
Xt0   time0_b tick    time0 count_clear vdd vss dqs_gate_dff
Xt0b  time0 time0_b vdd vss dqs_gate_inv
Xt1   time1_b time0_b time1 count_clear vdd vss dqs_gate_dff
Xt1b  time1 time1_b vdd vss dqs_gate_inv
Xt2   time2_b time1_b time2 count_clear vdd vss dqs_gate_dff
Xt2b  time2 time2_b vdd vss dqs_gate_inv
Xt3   time3_b time2_b time3 count_clear vdd vss dqs_gate_dff
Xt3b  time3 time3_b vdd vss dqs_gate_inv
* count 10 is the first with bits 3 and 1 both set
Xtab  time3 time1 ten_b vdd vss dqs_gate_nand2
Xta   ten_b ten vdd vss dqs_gate_inv
Xt11  ten tick_b timed_out count_clear vdd vss dqs_gate_dff

* short_burst, sticky until rst
Xsbb  timed_out no_edge short_burst short_burst_b vdd vss dqs_gate_nor3
* two fins, short_burst is also a port
Xsb   rst short_burst_b short_burst vdd vss dqs_gate_nor2 wn=2 wp=2

* burst_start, latch rise to the end of a slow chain
Xbs1  latch bs1 vdd vss dqs_gate_slowinv
Xbs2  bs1 bs2 vdd vss dqs_gate_slowinv
Xbs3  bs2 bs3 vdd vss dqs_gate_slowinv
Xbs4  bs3 bs4 vdd vss dqs_gate_slowinv
Xbs5  bs4 bs5 vdd vss dqs_gate_slowinv
* two fins trim the pulse to fit the slow corner
Xbs6  bs5 bs6 vdd vss dqs_gate_inv wn=2 wp=2
Xbs7  bs6 bs7 vdd vss dqs_gate_inv
* two fins to drive the 4-fin output stage
Xbsn  latch bs7 burst_start_b vdd vss dqs_gate_nand2 wn=2 wp=2
* about 24 deser4 and word_clock clear inputs plus the byte spine
Xbso  burst_start_b burst_start vdd vss dqs_gate_inv wn=4 wp=4

.ends dqs_gate

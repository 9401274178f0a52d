kissing-gate read lane, one DQ and the strobe on transistors
* ----------------------------------------------------------------------------
* lane.sp   Transistor read lane through DRAM model and channel
* ----------------------------------------------------------------------------
* The run folder holds header.spice, cells.spice, params.spice and stim.inc,
* written by benches/read_slice.sh before ngspice starts.

.include header.spice
.include params.spice
.include cells.spice
.include stim.inc
.include dram_driver.sp
.include channel.sp

.func bit(code, n) {floor(code/pow(2,n)) - 2*floor(code/pow(2,n+1))}

* ----------------------------------------------------------------------------
* Supplies, split for the energy account
* ----------------------------------------------------------------------------
* vdd_dq feeds the victim's samplers, capture latches, deserialisers and word
* clock, vdd_strobe the receiver, gate and delay line, vdd_rest the rest. The
* run starts from zero with the supplies ramping, which costs less than the
* operating point of the gate's flops.

Vdd_dq      vdd_dq      0 PWL(0 0 100p {vdd})
Vdd_strobe  vdd_strobe  0 PWL(0 0 100p {vdd})
Vdd_rest    vdd_rest    0 PWL(0 0 100p {vdd})
Vterm_ret   term_ret    0 0

* ----------------------------------------------------------------------------
* DRAM model and channel
* ----------------------------------------------------------------------------

Xdrv_a      agga_dram  ctl_agga_pu ctl_agga_pd lvstl_driver
Xdrv_dq     dq_dram    ctl_dq_pu   ctl_dq_pd   lvstl_driver
Xdrv_b      aggb_dram  ctl_aggb_pu ctl_aggb_pd lvstl_driver
Xdrv_t      dqst_dram  ctl_dqst_pu ctl_dqst_pd lvstl_driver
Xdrv_c      dqsc_dram  ctl_dqsc_pu ctl_dqsc_pd lvstl_driver

Xchannel    agga_dram dq_dram aggb_dram dqst_dram dqsc_dram
+           agga_pad  dq_pad  aggb_pad  dqst_pad  dqsc_pad  channel5

* ----------------------------------------------------------------------------
* Bench controls through source impedance
* ----------------------------------------------------------------------------

Eclk4g      clk4g_drv    0 clk4g_src    0 {vdd}
Rclk4g      clk4g_drv    clk4g          50
Eopen_req   open_req_drv 0 open_req_src 0 {vdd}
Ropen_req   open_req_drv open_req       200
Erst        rst_drv      0 rst_src      0 {vdd}
Rrst        rst_drv      rst            200

Vcode_hi    code_hi_drv  0 PWL(0 0 100p {vdd})
Rcode_hi    code_hi_drv  code_hi        100
Vcode_lo    code_lo_drv  0 0
Rcode_lo    code_lo_drv  code_lo        100

Vph0  ph0_drv 0 {vdd*bit(gate_ph,0)}
Vph1  ph1_drv 0 {vdd*bit(gate_ph,1)}
Vph2  ph2_drv 0 {vdd*bit(gate_ph,2)}
Rph0  ph0_drv ph0 1k
Rph1  ph1_drv ph1 1k
Rph2  ph2_drv ph2 1k

Ve0   e0_drv  0 {vdd*bit(even_code,0)}
Ve1   e1_drv  0 {vdd*bit(even_code,1)}
Ve2   e2_drv  0 {vdd*bit(even_code,2)}
Ve3   e3_drv  0 {vdd*bit(even_code,3)}
Ve4   e4_drv  0 {vdd*bit(even_code,4)}
Ve5   e5_drv  0 {vdd*bit(even_code,5)}
Ve6   e6_drv  0 {vdd*bit(even_code,6)}
Re0   e0_drv  e0 1k
Re1   e1_drv  e1 1k
Re2   e2_drv  e2 1k
Re3   e3_drv  e3 1k
Re4   e4_drv  e4 1k
Re5   e5_drv  e5 1k
Re6   e6_drv  e6 1k

Vo0   o0_drv  0 {vdd*bit(odd_code,0)}
Vo1   o1_drv  0 {vdd*bit(odd_code,1)}
Vo2   o2_drv  0 {vdd*bit(odd_code,2)}
Vo3   o3_drv  0 {vdd*bit(odd_code,3)}
Vo4   o4_drv  0 {vdd*bit(odd_code,4)}
Vo5   o5_drv  0 {vdd*bit(odd_code,5)}
Vo6   o6_drv  0 {vdd*bit(odd_code,6)}
Ro0   o0_drv  o0 1k
Ro1   o1_drv  o1 1k
Ro2   o2_drv  o2 1k
Ro3   o3_drv  o3 1k
Ro4   o4_drv  o4 1k
Ro5   o5_drv  o5 1k
Ro6   o6_drv  o6 1k

Vte0  te0_drv 0 {vdd*bit(trim_even,0)}
Vte1  te1_drv 0 {vdd*bit(trim_even,1)}
Vte2  te2_drv 0 {vdd*bit(trim_even,2)}
Vte3  te3_drv 0 {vdd*bit(trim_even,3)}
Vte4  te4_drv 0 {vdd*bit(trim_even,4)}
Vte5  te5_drv 0 {vdd*bit(trim_even,5)}
Rte0  te0_drv te0 1k
Rte1  te1_drv te1 1k
Rte2  te2_drv te2 1k
Rte3  te3_drv te3 1k
Rte4  te4_drv te4 1k
Rte5  te5_drv te5 1k

Vto0  to0_drv 0 {vdd*bit(trim_odd,0)}
Vto1  to1_drv 0 {vdd*bit(trim_odd,1)}
Vto2  to2_drv 0 {vdd*bit(trim_odd,2)}
Vto3  to3_drv 0 {vdd*bit(trim_odd,3)}
Vto4  to4_drv 0 {vdd*bit(trim_odd,4)}
Vto5  to5_drv 0 {vdd*bit(trim_odd,5)}
Rto0  to0_drv to0 1k
Rto1  to1_drv to1 1k
Rto2  to2_drv to2 1k
Rto3  to3_drv to3 1k
Rto4  to4_drv to4 1k
Rto5  to5_drv to5 1k

* ----------------------------------------------------------------------------
* Vref, 1 kohm from the bench and 2 pF on die
* ----------------------------------------------------------------------------

Vvref_src   vref_src 0 0.125
Rvref       vref_src vref {1k}
Cvref       vref     0    {2p*cscale}

* The network settles in 2 ns, so a run from zero reads the first bursts
* against a low Vref. It starts at its level instead.
.ic v(vref)=0.125

* ----------------------------------------------------------------------------
* Pads and termination
* ----------------------------------------------------------------------------
* The victim's termination returns through its own ammeter so its power can
* be counted apart from the other pads.

Xpad_a      agga_pad code_hi vdd_rest 0        pad_odt
Xpad_dq     dq_pad   code_hi vdd_rest term_ret pad_odt
Xpad_b      aggb_pad code_hi vdd_rest 0        pad_odt
Xpad_t      dqst_pad code_hi vdd_rest 0        pad_odt
Xpad_c      dqsc_pad code_hi vdd_rest 0        pad_odt

* ----------------------------------------------------------------------------
* Strobe path
* ----------------------------------------------------------------------------

Xdqs_rx     dqst_pad dqsc_pad gate_open strobe strobe_b vdd_strobe 0 dqs_rx

Xdqs_gate   strobe strobe_b clk4g open_req ph0 ph1 ph2 code_lo rst
+           gstrobe gstrobe_b gate_open burst_start short_burst window vdd_strobe 0 dqs_gate

Xdelay      gstrobe gstrobe_b e0 e1 e2 e3 e4 e5 e6 o0 o1 o2 o3 o4 o5 o6
+           clk_even clk_odd vdd_strobe 0 strobe_delay

* Byte-wide clock spine, an estimated wire load
Cspine_even clk_even 0 {12f*cscale*wire_scale}
Cspine_odd  clk_odd  0 {12f*cscale*wire_scale}

* ----------------------------------------------------------------------------
* Victim DQ: front end, samplers, capture latches, deserialisers, word clock
* ----------------------------------------------------------------------------
* Both cal inputs stay low in the lane, which runs on trims found elsewhere.

Xdq_rx      dq_pad vref code_lo dq_outp dq_outn vdd_dq 0 dq_rx

Xs_dq_e     dq_outp dq_outn clk_even code_lo te0 te1 te2 te3 te4 te5 se_q se_qb vdd_dq 0 sampler
Xs_dq_o     dq_outp dq_outn clk_odd  code_lo to0 to1 to2 to3 to4 to5 so_q so_qb vdd_dq 0 sampler

Xcl_e       se_q se_qb de_d de_db de_done vdd_dq 0 capture_latch
Xcl_o       so_q so_qb do_d do_db do_done vdd_dq 0 capture_latch

Xdes_e      de_d clk_even burst_start ev0 ev1 ev2 ev3 vdd_dq 0 deser4
Xdes_o      do_d clk_odd  burst_start od0 od1 od2 od3 vdd_dq 0 deser4

Xword_clock do_done burst_start word_clk vdd_dq 0 word_clock

* clear inputs of the other 21 deser4 and word_clock cells and the spine
.include burst_start_load.sp
Xclear      burst_start vdd_rest 0 burst_start_load n=21

* Word FIFO inputs, one small inverter each as the next stage
.subckt fifo_load a vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=1
Np y a vdd vdd pmos_rvt l=20n nfin=1
Cy y vss {0.15f*cscale*wire_scale}
.ends fifo_load
Xl_ev0 ev0 vdd_rest 0 fifo_load
Xl_ev1 ev1 vdd_rest 0 fifo_load
Xl_ev2 ev2 vdd_rest 0 fifo_load
Xl_ev3 ev3 vdd_rest 0 fifo_load
Xl_od0 od0 vdd_rest 0 fifo_load
Xl_od1 od1 vdd_rest 0 fifo_load
Xl_od2 od2 vdd_rest 0 fifo_load
Xl_od3 od3 vdd_rest 0 fifo_load
Xl_wck word_clk vdd_rest 0 fifo_load

* FIFO clock and its wire on word_clk. Nearly unloaded, its fast edge let a
* Newton iterate leave the rails and stopped the fast lane.
Cword_clk   word_clk 0 {4f*cscale*wire_scale}

* ----------------------------------------------------------------------------
* The other seven DQs of the byte
* ----------------------------------------------------------------------------
* Four DQs on AGG_A and three on AGG_B, each group one scaled stand-in of
* dq_rx and two samplers (benches/stand_in/other_dqs.sp), so Vref carries
* all eight dq_rx inputs and both phase clocks all sixteen sampler loads.
* The match bench (load_match.sp) holds their clock charge and Vref
* disturbance per DQ to the full cells' within 5%.

.include stand_in/sampler_load.sp
.include stand_in/other_dqs.sp

Xdq_a       agga_pad vref clk_even clk_odd vdd_rest 0 other_dqs count=4
Xdq_b       aggb_pad vref clk_even clk_odd vdd_rest 0 other_dqs count=3

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The time step follows the truncation error up to 2 ps. With 3 ps or more,
* or the gear method, lanes stopped at random points with a time step that
* was too small, the last at fast at 18.6 ns, and a fixed 1 ps step costs
* twice the CPU time. KLU takes the same steps as the sparse solver here at
* three quarters of the CPU time.
.tran 2p {kg_tstop} uic
.option method=trap minbreak=1e-13 klu
.csparam run_tstop = {kg_tstop}

* Only what lane.dat needs is kept, because storing every node at every
* point cost a tenth of the run.
.save v(dq_outp) v(dq_outn) v(dq_pad) v(vref) v(dqst_pad) v(dqsc_pad)
+     v(strobe) v(gate_open) v(clk_even) v(clk_odd) v(word_clk)
+     v(ev0) v(ev1) v(ev2) v(ev3) v(od0) v(od1) v(od2) v(od3)
+     v(burst_start) v(short_burst) v(vdd_dq) v(vdd_strobe)
+     i(vterm_ret) i(vdd_dq) i(vdd_strobe)

.control
run
let p_term   = v(dq_pad)*i(vterm_ret)
let p_dq     = -v(vdd_dq)*i(vdd_dq)
let p_strobe = -v(vdd_strobe)*i(vdd_strobe)
let dq       = v(dq_pad)
let dqst     = v(dqst_pad)
let dqsc     = v(dqsc_pad)
set wr_singlescale
set wr_vecnames
wrdata lane.dat dq_outp dq_outn dq vref dqst dqsc strobe gate_open clk_even clk_odd word_clk ev0 ev1 ev2 ev3 od0 od1 od2 od3 burst_start short_burst p_term p_dq p_strobe
let kg_tstop = run_tstop
print kg_tstop
let kg_tend = time[length(time)-1]
print kg_tend
rusage totiter traniter tranpoints accept rejected trantime
.endc
.end

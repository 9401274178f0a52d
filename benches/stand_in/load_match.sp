kissing-gate scaled stand-ins of seven DQs against one DQ of full cells
* ----------------------------------------------------------------------------
* load_match.sp   Stand-in load against the full cells
* ----------------------------------------------------------------------------
* The run folder holds header.spice, params.spice and cells.spice, written
* by benches/read_slice.sh before ngspice starts.

.include header.spice
.include params.spice
.include cells.spice
.include sampler_load.sp
.include other_dqs.sp

.param tck  = 250p
.param ui   = 125p
.param t0   = 400p
.param ramp = 100p

* The lane's seven other DQs, four on one aggressor pad and three on the other
.param count_a = 4
.param count_b = 3
.param others  = {count_a + count_b}

* ----------------------------------------------------------------------------
* Supplies and codes
* ----------------------------------------------------------------------------

* The run starts from zero with the supply ramping, as the lane does, because
* an operating point of the full side can fail at the fast corner.
Vvdd      vdd      0  PWL(0 0 100p {vdd})
Vcode_hi  code_hi_drv 0 PWL(0 0 100p {vdd})
Rcode_hi  code_hi_drv code_hi 100
Vcode_lo  code_lo_drv 0 0
Rcode_lo  code_lo_drv code_lo 100

* ----------------------------------------------------------------------------
* Clock phases, one driver per phase and side
* ----------------------------------------------------------------------------
* A 4 GHz source through 100 ohm and two bench inverters, the last one
* carrying the 12 fF spine and the pins of the DQs that the side does not
* hold at 0.31 fF each, gives the measured pins a delay-line-like edge. The
* ammeter sits between the spine and the pins.

.subckt phase_driver src pin vdd held=1
Rsrc   src   a    100
Nan    b     a    0    0    nmos_slvt l=20n nfin=2
Nap    b     a    vdd  vdd  pmos_slvt l=20n nfin=2
Nbn    out   b    0    0    nmos_slvt l=20n nfin=10
Nbp    out   b    vdd  vdd  pmos_slvt l=20n nfin=10
Cb     b     0    {0.15f*cscale*wire_scale}
Cspine out   0    {12f*cscale*wire_scale}
Cpins  out   0    {(8-held)*0.31f*cscale}
Vpin   out   pin  0
.ends phase_driver

Vsrc_even src_even 0 PULSE(0 {vdd} {t0-10p} 20p 20p {tck/2-20p} {tck})
Vsrc_odd  src_odd  0 PULSE(0 {vdd} {t0+ui-10p} 20p 20p {tck/2-20p} {tck})

Xck_even_full  src_even clk_even_full vdd phase_driver
Xck_odd_full   src_odd  clk_odd_full  vdd phase_driver
Xck_even_load  src_even clk_even_load vdd phase_driver held={others}
Xck_odd_load   src_odd  clk_odd_load  vdd phase_driver held={others}

* ----------------------------------------------------------------------------
* DQ data
* ----------------------------------------------------------------------------
* Transitions sit half a UI before each even or odd clock edge, with 100 ps
* ramps like the eye edges after the channel. Beats 0 to 3 settle the clock
* kickback, and the 24 beats after them hold both directions, isolated
* bits and runs. Each DQ pad has the terminated line's 20 ohm and 200 fF,
* so the load side's shared pad has a seventh of the one and seven times the
* other.
* beats 4..27: 1 0 1 1 0 0 1 1 1 0 1 0 0 0 1 0 1 1 1 1 0 1 0 0

.func tx(k) {t0 - ui/2 + k*ui}
.func rs(k) {tx(k) - ramp/2}
.func re(k) {tx(k) + ramp/2}
Vdq  dq_src 0 PWL(0 0 {rs(4)} 0 {re(4)} 0.25 {rs(5)} 0.25 {re(5)} 0 {rs(6)} 0 {re(6)} 0.25
+ {rs(8)} 0.25 {re(8)} 0 {rs(10)} 0 {re(10)} 0.25 {rs(13)} 0.25 {re(13)} 0
+ {rs(14)} 0 {re(14)} 0.25 {rs(15)} 0.25 {re(15)} 0 {rs(18)} 0 {re(18)} 0.25
+ {rs(19)} 0.25 {re(19)} 0 {rs(20)} 0 {re(20)} 0.25 {rs(24)} 0.25 {re(24)} 0
+ {rs(25)} 0 {re(25)} 0.25 {rs(26)} 0.25 {re(26)} 0)

Rpad_full  dq_src pad_full 20
Cpad_full  pad_full 0 {200f*cscale}
Rpad_load  dq_src pad_load {20/others}
Cpad_load  pad_load 0 {others*200f*cscale}

* ----------------------------------------------------------------------------
* Vref, each side on its share of the on-die network
* ----------------------------------------------------------------------------
* All eight DQs carry the same data, so each injects the same current into
* Vref. One DQ on 8 kohm and 0.25 pF moves its node exactly as eight DQs
* move the 1 kohm and 2 pF of the slice, and so do seven DQs on seven
* eighths of the network. Vref reaches only dq_rx's ref input, so the
* samplers disturb it through dq_rx alone.

Vvref_src  vref_src 0 0.125
Rvref_full vref_src vref_full {8k}
Cvref_full vref_full 0 {2p*cscale/8}
Rvref_load vref_src vref_load {8k/others}
Cvref_load vref_load 0 {others*2p*cscale/8}
.ic v(vref_full)=0.125 v(vref_load)=0.125

* ----------------------------------------------------------------------------
* One DQ of full cells against the stand-ins as the lane uses them
* ----------------------------------------------------------------------------

Xrx_full pad_full vref_full code_lo outp_full outn_full vdd 0 dq_rx
Xse_full outp_full outn_full clk_even_full code_lo code_lo code_lo code_lo code_lo code_lo code_hi
+        qe qbe vdd 0 sampler
Xso_full outp_full outn_full clk_odd_full  code_lo code_lo code_lo code_lo code_lo code_lo code_hi
+        qo qbo vdd 0 sampler
Xce_full qe qbe de deb dne vdd 0 capture_latch
Xco_full qo qbo do dob dno vdd 0 capture_latch

Xdq_a    pad_load vref_load clk_even_load clk_odd_load vdd 0 other_dqs count={count_a}
Xdq_b    pad_load vref_load clk_even_load clk_odd_load vdd 0 other_dqs count={count_b}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.tran 2p {t0 + 28*ui + tck} uic
.option method=trap minbreak=1e-13
.csparam run_tstop = {t0 + 28*ui + tck}
.csparam run_others = {others}

.control
run
let kg_tstop = run_tstop
print kg_tstop
let kg_tend = time[length(time)-1]
print kg_tend
let dq           = v(pad_full)
let clk_even     = v(clk_even_full)
let clk_odd      = v(clk_odd_full)
let i_even_full  = i(v.xck_even_full.vpin)
* load side per DQ
let i_even_load  = i(v.xck_even_load.vpin)/run_others
let i_odd_full   = i(v.xck_odd_full.vpin)
let i_odd_load   = i(v.xck_odd_load.vpin)/run_others
set wr_singlescale
set wr_vecnames
wrdata load_match.dat dq clk_even clk_odd vref_full vref_load i_even_full i_even_load i_odd_full i_odd_load
.endc
.end

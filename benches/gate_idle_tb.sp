dqs_rx and dqs_gate on a released strobe with crosstalk
* ----------------------------------------------------------------------------
* gate_idle_tb.sp   Gate openings on an idle-high released strobe
* ----------------------------------------------------------------------------

.include header.spice
.param wire_scale=1
.include ../cells/pad_odt.sp
.include ../cells/dqs_rx.sp
.include ../cells/dqs_gate.sp
.include burst_start_load.sp
.include dram_driver.sp
.include channel.sp

* Same solver settings as the transistor lane, which starts from zero with
* the supplies ramping.
.option method=trap minbreak=1e-13

* ============================================================================
* Timing at the DRAM
* ============================================================================
* The strobe is driven to its static level (DQS_T low, DQS_C high), released
* for 1.2 ns, preambled again and toggled for two cycles. The channel adds
* about 200 ps, so the gap slot falls 0.86 ns after the release reaches the
* pads, once DQS_C has decayed, and the second slot 158 ps into the second
* preamble. A burst ahead of the first release was dropped to save time
* points, because the release starts from the same static level.

.param tck         = 250p
.param ramp        = 30p
.param t_preamble1 = 300p
.param t_release1  = 800p
.param t_preamble2 = 2000p
.param t_first2    = {t_preamble2 + 2*tck}
.param t_release2  = {t_first2 + 2*tck + 1.5*tck}
.param t_stop      = {t_first2 + 850p}
.csparam kg_tstop    = {t_stop}
.csparam kg_release1 = {t_release1}
.csparam kg_preamble2 = {t_preamble2}
.csparam kg_first2   = {t_first2}

* Input pair offset of 3 sigma, 27 mV / sqrt(48) on each device
.param pair_fins   = 48
.param pair_sigma  = {27m/sqrt(pair_fins)*sqrt(2)}
.csparam kg_device_shift = {3*pair_sigma/2}
.csparam kg_pair_sigma = {pair_sigma}

* ============================================================================
* Supplies and bench controls
* ============================================================================

Vdd         vdd         0 PWL(0 0 100p {vdd})

* clk4g falls at 375 ps + k * 250 ps, which are the ph = 0 slot edges
Vclk        clk_drv     0 PULSE(0 {vdd} 242.5p 15p 15p 110p 250p)
Rclk        clk_drv     clk4g 50

* rst clears every gate in the first 600 ps
Vrst        rst_drv     0 PWL(0 0 100p {vdd} 600p {vdd} 620p 0)
Rrst        rst_drv     rst 200

* Two open requests, each launched 95 ps after a clk4g rise, whose slots
* are the falls at 1875 and 2375 ps
Vreq        req_drv     0 PWL(0 0 1770p 0 1790p {vdd} 2020p {vdd} 2040p 0
+                             2270p 0 2290p {vdd} 2520p {vdd} 2540p 0)
Rreq        req_drv     open_req 200

Rph0        ph0         0 1k
Rph1        ph1         0 1k
Rph2        ph2         0 1k
Rforce_lo   force_lo    0 1k
Rforce_hi   vdd         force_hi 1k

* ============================================================================
* DRAM model and channel
* ============================================================================
* The strobe controls follow benches/dqs_rx_mismatch.sp. The aggressors
* carry PRBS from the lane's generator (seeds 1 and 2, kg::aggressor_bits)
* from t = 0, and the DQ is held low.

Vctl_t_pu   ctl_dqst_pu 0      PULSE(0 1 {t_first2 - ramp/2} {ramp} {ramp} {tck/2 - ramp} {tck} 2)
Vctl_t_pdw1 ctl_t_pdw1  0      PWL(0 0 {t_preamble1 - ramp/2} 0 {t_preamble1 + ramp/2} 1
+                                  {t_release1 - ramp/2} 1 {t_release1 + ramp/2} 0)
Vctl_t_pdw2 ctl_t_pdw2  ctl_t_pdw1 PWL(0 0 {t_preamble2 - ramp/2} 0 {t_preamble2 + ramp/2} 1
+                                  {t_release2 - ramp/2} 1 {t_release2 + ramp/2} 0)
Vctl_t_pd   ctl_dqst_pd ctl_t_pdw2 PULSE(0 -1 {t_first2 - ramp/2} {ramp} {ramp} {tck/2 - ramp} {tck} 2)

Vctl_c_puw1 ctl_c_puw1  0      PWL(0 0 {t_preamble1 - ramp/2} 0 {t_preamble1 + ramp/2} 1
+                                  {t_release1 - ramp/2} 1 {t_release1 + ramp/2} 0)
Vctl_c_puw2 ctl_c_puw2  ctl_c_puw1 PWL(0 0 {t_preamble2 - ramp/2} 0 {t_preamble2 + ramp/2} 1
+                                  {t_release2 - ramp/2} 1 {t_release2 + ramp/2} 0)
Vctl_c_pu   ctl_dqsc_pu ctl_c_puw2 PULSE(0 -1 {t_first2 - ramp/2} {ramp} {ramp} {tck/2 - ramp} {tck} 2)
Vctl_c_pd   ctl_dqsc_pd 0      PULSE(0 1 {t_first2 - ramp/2} {ramp} {ramp} {tck/2 - ramp} {tck} 2)

Vctl_dq_pu  ctl_dq_pu   0 0
Vctl_dq_pd  ctl_dq_pd   0 1

Vctl_agga_pu  ctl_agga_pu 0 PWL(
+ 0.0p 0  110.0p 0  140.0p 1  235.0p 1  265.0p 0  360.0p 0  390.0p 1  485.0p 1
+ 515.0p 0  610.0p 0  640.0p 1  1485.0p 1  1515.0p 0  1860.0p 0  1890.0p 1  2485.0p 1
+ 2515.0p 0  3235.0p 0  3265.0p 1  3360.0p 1  3390.0p 0  3610.0p 0  3640.0p 1  3735.0p 1
+ 3765.0p 0  4235.0p 0  4265.0p 1  4360.0p 1  4390.0p 0  4985.0p 0  5015.0p 1  5235.0p 1
+ 5265.0p 0  5360.0p 0  5390.0p 1  5610.0p 1  5640.0p 0  5985.0p 0  6015.0p 1  6235.0p 1
+ 6265.0p 0  6735.0p 0  6765.0p 1  6860.0p 1  6890.0p 0  6985.0p 0  7015.0p 1  7235.0p 1
+ 7265.0p 0  7360.0p 0  7390.0p 1  7485.0p 1  7515.0p 0  7735.0p 0  7765.0p 1  7860.0p 1
+ 7890.0p 0)
Vctl_agga_pd  ctl_agga_pd 0 PWL(
+ 0.0p 1  110.0p 1  140.0p 0  235.0p 0  265.0p 1  360.0p 1  390.0p 0  485.0p 0
+ 515.0p 1  610.0p 1  640.0p 0  1485.0p 0  1515.0p 1  1860.0p 1  1890.0p 0  2485.0p 0
+ 2515.0p 1  3235.0p 1  3265.0p 0  3360.0p 0  3390.0p 1  3610.0p 1  3640.0p 0  3735.0p 0
+ 3765.0p 1  4235.0p 1  4265.0p 0  4360.0p 0  4390.0p 1  4985.0p 1  5015.0p 0  5235.0p 0
+ 5265.0p 1  5360.0p 1  5390.0p 0  5610.0p 0  5640.0p 1  5985.0p 1  6015.0p 0  6235.0p 0
+ 6265.0p 1  6735.0p 1  6765.0p 0  6860.0p 0  6890.0p 1  6985.0p 1  7015.0p 0  7235.0p 0
+ 7265.0p 1  7360.0p 1  7390.0p 0  7485.0p 0  7515.0p 1  7735.0p 1  7765.0p 0  7860.0p 0
+ 7890.0p 1)
Vctl_aggb_pu  ctl_aggb_pu 0 PWL(
+ 0.0p 0  360.0p 0  390.0p 1  485.0p 1  515.0p 0  860.0p 0  890.0p 1  985.0p 1
+ 1015.0p 0  1235.0p 0  1265.0p 1  1360.0p 1  1390.0p 0  1485.0p 0  1515.0p 1  1610.0p 1
+ 1640.0p 0  1735.0p 0  1765.0p 1  1860.0p 1  1890.0p 0  2110.0p 0  2140.0p 1  2360.0p 1
+ 2390.0p 0  2610.0p 0  2640.0p 1  2860.0p 1  2890.0p 0  2985.0p 0  3015.0p 1  3735.0p 1
+ 3765.0p 0  3860.0p 0  3890.0p 1  3985.0p 1  4015.0p 0  4110.0p 0  4140.0p 1  4235.0p 1
+ 4265.0p 0  4360.0p 0  4390.0p 1  4485.0p 1  4515.0p 0  4610.0p 0  4640.0p 1  4860.0p 1
+ 4890.0p 0  5485.0p 0  5515.0p 1  6485.0p 1  6515.0p 0  6610.0p 0  6640.0p 1  6735.0p 1
+ 6765.0p 0  7235.0p 0  7265.0p 1  7360.0p 1  7390.0p 0)
Vctl_aggb_pd  ctl_aggb_pd 0 PWL(
+ 0.0p 1  360.0p 1  390.0p 0  485.0p 0  515.0p 1  860.0p 1  890.0p 0  985.0p 0
+ 1015.0p 1  1235.0p 1  1265.0p 0  1360.0p 0  1390.0p 1  1485.0p 1  1515.0p 0  1610.0p 0
+ 1640.0p 1  1735.0p 1  1765.0p 0  1860.0p 0  1890.0p 1  2110.0p 1  2140.0p 0  2360.0p 0
+ 2390.0p 1  2610.0p 1  2640.0p 0  2860.0p 0  2890.0p 1  2985.0p 1  3015.0p 0  3735.0p 0
+ 3765.0p 1  3860.0p 1  3890.0p 0  3985.0p 0  4015.0p 1  4110.0p 1  4140.0p 0  4235.0p 0
+ 4265.0p 1  4360.0p 1  4390.0p 0  4485.0p 0  4515.0p 1  4610.0p 1  4640.0p 0  4860.0p 0
+ 4890.0p 1  5485.0p 1  5515.0p 0  6485.0p 0  6515.0p 1  6610.0p 1  6640.0p 0  6735.0p 0
+ 6765.0p 1  7235.0p 1  7265.0p 0  7360.0p 0  7390.0p 1)

Xdrv_a      agga_dram  ctl_agga_pu ctl_agga_pd lvstl_driver
Xdrv_dq     dq_dram    ctl_dq_pu   ctl_dq_pd   lvstl_driver
Xdrv_b      aggb_dram  ctl_aggb_pu ctl_aggb_pd lvstl_driver
Xdrv_t      dqst_dram  ctl_dqst_pu ctl_dqst_pd lvstl_driver
Xdrv_c      dqsc_dram  ctl_dqsc_pu ctl_dqsc_pd lvstl_driver

Xchannel    agga_dram dq_dram aggb_dram dqst_dram dqsc_dram
+           agga_pad  dq_pad  aggb_pad  dqst_pad  dqsc_pad  channel5

* ============================================================================
* Pads, termination on
* ============================================================================

Rterm_en    vdd         term_en 100
Xpad_a      agga_pad    term_en vdd 0 pad_odt
Xpad_dq     dq_pad      term_en vdd 0 pad_odt
Xpad_b      aggb_pad    term_en vdd 0 pad_odt
Xpad_t      dqst_pad    term_en vdd 0 pad_odt
Xpad_c      dqsc_pad    term_en vdd 0 pad_odt

* ============================================================================
* Receivers and gates
* ============================================================================
* Three receiver and gate pairs share the pads with the worst seed's pair
* below. The plus and minus copies get their input pair offset in the
* control section. The force copy takes
* the plus offset too, because a nominal receiver with its idle offset off
* rests between its two output thresholds on a released strobe and passed
* no gated edge at tt. Each gate_open drives its own receiver.

Xrx_plus    dqst_pad dqsc_pad gate_open_plus strobe_plus strobe_b_plus vdd 0 dqs_rx
Xrx_minus   dqst_pad dqsc_pad gate_open_minus strobe_minus strobe_b_minus vdd 0 dqs_rx
Xrx_force   dqst_pad dqsc_pad gate_open_force strobe_force strobe_b_force vdd 0 dqs_rx

Xgate_plus  strobe_plus strobe_b_plus clk4g open_req ph0 ph1 ph2 force_lo rst
+            gstrobe_plus gstrobe_b_plus gate_open_plus burst_start_plus short_burst_plus window_plus vdd 0 dqs_gate
Xgate_minus strobe_minus strobe_b_minus clk4g open_req ph0 ph1 ph2 force_lo rst
+            gstrobe_minus gstrobe_b_minus gate_open_minus burst_start_minus short_burst_minus window_minus vdd 0 dqs_gate
Xgate_force strobe_force strobe_b_force clk4g open_req ph0 ph1 ph2 force_hi rst
+            gstrobe_force gstrobe_b_force gate_open_force burst_start_force short_burst_force window_force vdd 0 dqs_gate

* ============================================================================
* Loads
* ============================================================================
* Each gated strobe drives a 4-fin inverter, the delay line's first stage,
* and the odd one goes on through three inverters (about 40 ps at tt) to
* odd_end, the first cells of the odd leg.

.subckt idle_inv a y vdd vss wn=1 wp=1
Np  y a vdd vdd pmos_slvt l=20n nfin={wp}
Nn  y a vss vss nmos_slvt l=20n nfin={wn}
Cy  y vss {0.15f*cscale*wire_scale}
.ends idle_inv

.subckt gate_loads gstrobe gstrobe_b odd_end gate_open burst_start short_burst vdd vss
Xev   gstrobe    even_y   vdd vss idle_inv wn=4 wp=4
Xod   gstrobe_b  odd_y    vdd vss idle_inv wn=4 wp=4
Xo1   odd_y      odd1     vdd vss idle_inv
Xo2   odd1       odd2     vdd vss idle_inv
Xo3   odd2       odd_end vdd vss idle_inv
Cgs   gstrobe    vss 1f
Cgsb  gstrobe_b  vss 1f
Cev   even_y     vss 1f
Cod   odd_y      vss 1f
Co1   odd1       vss 1f
Co2   odd2       vss 1f
Cgo   gate_open  vss 1f
Xclr  burst_start vdd vss burst_start_load n=24
Csb   short_burst vss 1f
.ends gate_loads

Xload_plus  gstrobe_plus gstrobe_b_plus odd_end_plus gate_open_plus burst_start_plus short_burst_plus vdd 0 gate_loads
Xload_minus gstrobe_minus gstrobe_b_minus odd_end_minus gate_open_minus burst_start_minus short_burst_minus vdd 0 gate_loads
Xload_force gstrobe_force gstrobe_b_force odd_end_force gate_open_force burst_start_force short_burst_force vdd 0 gate_loads

* ============================================================================
* Worst idle seed
* ============================================================================
* benches/gate_idle.sh writes the receiver of dqs_rx's worst idle seed, with
* every device shifted, as a fourth copy with its own gate and loads. It
* runs like the plus copy and is judged by the same cases.

.include worst_seed.spice

* ============================================================================
* Run and cases
* ============================================================================

.tran 2p {t_stop} uic

.control
let fails = 0

* input pair offsets, towards high (plus) and towards low (minus)
let shift_up = kg_device_shift
let shift_down = -kg_device_shift
alter @n.xrx_plus.nin_t[delvtrand] = $&shift_down
alter @n.xrx_plus.nin_c[delvtrand] = $&shift_up
alter @n.xrx_minus.nin_t[delvtrand] = $&shift_up
alter @n.xrx_minus.nin_c[delvtrand] = $&shift_down
alter @n.xrx_force.nin_t[delvtrand] = $&shift_down
alter @n.xrx_force.nin_c[delvtrand] = $&shift_up

run
print kg_tstop
let kg_tend = time[length(time)-1]
print kg_tend

let vsup = v(vdd)[length(time)-1]
let half = vsup / 2
let low = 0.1 * vsup
let dqs_diff = v(dqst_pad) - v(dqsc_pad)

* Crossings are counted on the samples, so that no measure can fail. A
* level above half is 1, and its steps up and down inside a window of
* "later" times are the rises and falls.
let points = length(time)
let later = time[1,points-1]

* pad times from the first driven rise
let inside = (later ge kg_first2) and (later le kg_tstop)
let above = dqs_diff gt 0
let step = above[1,points-1] - above[0,points-2]
let pad_rises = mean((step gt 0) * inside) * (points - 1)
if pad_rises < 1
  echo "check failed: no strobe edge at the pads"
  let fails = fails + 1
  let flight = 0
else
  meas tran t_pad1 when dqs_diff=0 rise=1 from=$&kg_first2
  let flight = t_pad1 - kg_first2
end
let rel = kg_release1 + flight
let gap_end = kg_preamble2 + flight - 50p
let pre2_settled = kg_preamble2 + flight + 100p
let first2 = kg_first2 + flight
let first2_early = first2 - 30p
echo "kg_flight_ps $&flight"

* ----------------------------------------------------------------------------
* released gap, plus, minus and worst copies
* ----------------------------------------------------------------------------
* In the gap a gate must neither open nor pass a strobe edge, and the
* receiver's strobe must rise once as DQS_C decays and then stay high.
* The gap ends 50 ps before the second preamble reaches the pads, because
* its leading edge turns the strobe low before the pad crossing.

let inside = (later ge rel) and (later le gap_end)
foreach copy plus minus worst
  let case_fails = 0
  meas tran open_max max v(gate_open_$copy) from=$&rel to=$&gap_end
  meas tran gs_max max v(gstrobe_$copy) from=$&rel to=$&gap_end
  meas tran gsb_max max v(gstrobe_b_$copy) from=$&rel to=$&gap_end
  meas tran bs_max max v(burst_start_$copy) from=$&rel to=$&gap_end
  if open_max > low
    echo "check failed: $copy gate opened in the released gap"
    let case_fails = case_fails + 1
  end
  if gs_max > low or gsb_max > low
    echo "check failed: $copy gated strobe edge in the released gap"
    let case_fails = case_fails + 1
  end
  if bs_max > low
    echo "check failed: $copy burst_start pulse in the released gap"
    let case_fails = case_fails + 1
  end

  let above = v(strobe_$copy) gt half
  let step = above[1,points-1] - above[0,points-2]
  let rises = mean((step gt 0) * inside) * (points - 1)
  let falls = mean((step lt 0) * inside) * (points - 1)
  echo "kg_gap_strobe_crossings $copy $&rises up $&falls down"
  if rises = 1 and falls = 0
    meas tran cross when v(strobe_$copy)=$&half rise=1 from=$&rel to=$&gap_end
    let cross_ps = (cross - rel) / 1p
    echo "kg_decay_cross_ps $copy $&cross_ps"
    let cross_$copy = cross
  else
    echo "check failed: $copy strobe did not rise exactly once in the gap"
    let case_fails = case_fails + 1
    let cross_$copy = 0
  end

  if case_fails = 0
    echo "idle_case $copy gap pass"
  else
    echo "idle_case $copy gap fail"
    let fails = fails + 1
  end
end

* The minus copy needs DQS_C lower before it reads high
if cross_minus <= cross_plus
  echo "check failed: the minus copy crossed no later than the plus copy"
  echo "idle_case offset order fail"
  let fails = fails + 1
else
  echo "idle_case offset order pass"
end

* ----------------------------------------------------------------------------
* released gap, gate forced open
* ----------------------------------------------------------------------------
* Without the idle offset the decay and the crosstalk reach the gated
* strobe, so this case passes only when edges are seen.

let edges = 0
foreach name gstrobe_force gstrobe_b_force
  let above = v($name) gt half
  let step = above[1,points-1] - above[0,points-2]
  let edges = edges + mean((step gt 0) * inside) * (points - 1)
end
echo "kg_forced_gap_edges $&edges"
if edges > 0
  echo "idle_case force_open gap pass"
else
  echo "check failed: no gated strobe edge in the gap with the gate forced open"
  echo "idle_case force_open gap fail"
  let fails = fails + 1
end

* ----------------------------------------------------------------------------
* request in the second preamble, plus, minus and worst copies
* ----------------------------------------------------------------------------
* The gate must open before the first edge, the strobe outputs must keep
* their levels within 10% of vdd while gate_open switches the offset off,
* and the burst must pass. The levels are taken 100 ps into the preamble,
* because at slow strobe_b settles near 89% of vdd, not at the rail. The
* window ends 30 ps before the first pad crossing, because the plus copy
* starts to switch before it.

foreach copy plus minus worst
  let case_fails = 0
  meas tran open_max max v(gate_open_$copy) from=$&pre2_settled to=$&first2
  if open_max < half
    echo "check failed: $copy gate did not open in the preamble"
    let case_fails = case_fails + 1
  else
    meas tran t_open when v(gate_open_$copy)=$&half rise=1 from=$&pre2_settled to=$&first2
    let open_ps = (t_open - first2) / 1p
    echo "kg_open_before_first_edge_ps $copy $&open_ps"
  end
  meas tran s_ref find v(strobe_$copy) at=$&pre2_settled
  meas tran sb_ref find v(strobe_b_$copy) at=$&pre2_settled
  meas tran s_max max v(strobe_$copy) from=$&pre2_settled to=$&first2_early
  meas tran sb_min min v(strobe_b_$copy) from=$&pre2_settled to=$&first2_early
  let s_glitch = s_max - s_ref
  let sb_glitch = sb_ref - sb_min
  echo "kg_preamble_levels $copy $&s_ref $&sb_ref glitch $&s_glitch $&sb_glitch"
  if s_max > half or sb_min < half or s_glitch > low or sb_glitch > low
    echo "check failed: $copy strobe moved from its preamble level"
    let case_fails = case_fails + 1
  end
  let passing = (later ge first2_early) and (later le kg_tstop)
  let above = v(gstrobe_$copy) gt half
  let step = above[1,points-1] - above[0,points-2]
  let passed = mean((step gt 0) * passing) * (points - 1)
  echo "kg_burst_edges_passed $copy $&passed"
  if passed < 1
    echo "check failed: $copy no gated strobe edge after the opening"
    let case_fails = case_fails + 1
  end
  if case_fails = 0
    echo "idle_case $copy preamble pass"
  else
    echo "idle_case $copy preamble fail"
    let fails = fails + 1
  end
end

echo "idle_cases_failed = $&fails"
.endc
.end

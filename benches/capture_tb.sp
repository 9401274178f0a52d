capture path testbench, a short window and two gapped BL16 bursts
* ----------------------------------------------------------------------------
* capture_tb.sp   Capture latches, deserialisers and word clock
* ----------------------------------------------------------------------------

.include header.spice
.param wire_scale=1
.include ../cells/capture_latch.sp
.include ../cells/deser4.sp
.include ../cells/word_clock.sp

* decision delay of the emulated sampler, gate close after the last odd rise
.param td_ps=25
.param td={td_ps*1p}
.param tclose={td+40p}

* odd decisions of the short window, which stops that many edges a phase
.param short_decisions=7
.param short_cut={(8-short_decisions)*250p}

* ----------------------------------------------------------------------------
* Strobe phases
* ----------------------------------------------------------------------------
* Free-running 4 GHz phases multiplied by burst gates. The odd gate falls
* tclose after the last odd rise, as the receive-enable gate does at close.
* The short window closes both gates early, as a burst of 12 or 14 edges
* does, and the full bursts A and B follow it 3 and 6 ns later, as close
* as reads can be.

Vpe  pe  0 PULSE(0 {vdd} 0.440n 20p 20p 105p 250p)
Vpo  po  0 PULSE(0 {vdd} 0.565n 20p 20p 105p 250p)
Vge  ge  0 PWL(0 0 0.35n 0 0.37n {vdd} {2.35n-short_cut} {vdd} {2.37n-short_cut} 0
+              3.35n 0 3.37n {vdd} 5.35n {vdd} 5.37n 0 6.35n 0 6.37n {vdd} 8.35n {vdd} 8.37n 0)
Vgo  go  0 PWL(0 0 0.49n 0 0.51n {vdd} {2.315n-short_cut+tclose} {vdd} {2.335n-short_cut+tclose} 0
+              3.49n 0 3.51n {vdd} {5.315n+tclose} {vdd} {5.335n+tclose} 0
+              6.49n 0 6.51n {vdd} {8.315n+tclose} {vdd} {8.335n+tclose} 0)

Bce  ce_src  0 V = v(pe)*v(ge)/vdd
Bco  co_src  0 V = v(po)*v(go)/vdd
Rce  ce_src  clk_even 200
Rco  co_src  clk_odd  200

* ----------------------------------------------------------------------------
* Emulated samplers
* ----------------------------------------------------------------------------
* q or qb rises td after the phase rises and returns to zero with it. Data
* levels change only while the decision windows are low. The short window
* carries the first beats of burst B.
* burst A beats 0..15: 1 0 1 1 0 0 0 1  0 1 1 0 1 0 1 1
* burst B beats 0..15: 0 1 1 0 1 1 1 0  1 0 0 1 0 1 0 0

Vwe  we  0 PULSE(0 {vdd} {0.440n+td} 20p 20p {105p-td} 250p)
Vwo  wo  0 PULSE(0 {vdd} {0.565n+td} 20p 20p {105p-td} 250p)

Vde  de  0 PWL(0 0 0.380n 0 0.390n 0 0.630n 0 0.640n {vdd} 0.880n {vdd} 0.890n {vdd}
+              1.130n {vdd} 1.140n {vdd} 1.380n {vdd} 1.390n {vdd} 1.630n {vdd}
+              1.640n 0 1.880n 0 1.890n 0 2.130n 0 2.140n 0 3.380n 0 3.390n {vdd}
+              3.630n {vdd} 3.640n {vdd} 3.880n {vdd} 3.890n 0 4.130n 0 4.140n 0
+              4.380n 0 4.390n 0 4.630n 0 4.640n {vdd} 4.880n {vdd} 4.890n {vdd}
+              5.130n {vdd} 5.140n {vdd} 6.380n {vdd} 6.390n 0 6.630n 0 6.640n {vdd}
+              6.880n {vdd} 6.890n {vdd} 7.130n {vdd} 7.140n {vdd} 7.380n {vdd}
+              7.390n {vdd} 7.630n {vdd} 7.640n 0 7.880n 0 7.890n 0 8.130n 0 8.140n 0)
Vdo  do  0 PWL(0 0 0.505n 0 0.515n {vdd} 0.755n {vdd} 0.765n 0 1.005n 0 1.015n {vdd}
+              1.255n {vdd} 1.265n 0 1.505n 0 1.515n 0 1.755n 0 1.765n {vdd}
+              2.005n {vdd} 2.015n {vdd} 2.255n {vdd} 2.265n 0 3.505n 0 3.515n 0
+              3.755n 0 3.765n {vdd} 4.005n {vdd} 4.015n 0 4.255n 0 4.265n {vdd}
+              4.505n {vdd} 4.515n {vdd} 4.755n {vdd} 4.765n 0 5.005n 0 5.015n 0
+              5.255n 0 5.265n {vdd} 6.505n {vdd} 6.515n {vdd} 6.755n {vdd} 6.765n 0
+              7.005n 0 7.015n {vdd} 7.255n {vdd} 7.265n 0 7.505n 0 7.515n 0 7.755n 0
+              7.765n {vdd} 8.005n {vdd} 8.015n {vdd} 8.255n {vdd} 8.265n 0)

Bse  se_src  0 V = v(we)*v(ge)*v(de)/(vdd*vdd)
Bre  re_src  0 V = v(we)*v(ge)*(vdd-v(de))/(vdd*vdd)
Bso  so_src  0 V = v(wo)*v(go)*v(do)/(vdd*vdd)
Bro  ro_src  0 V = v(wo)*v(go)*(vdd-v(do))/(vdd*vdd)
Rse  se_src  s_even 1k
Rre  re_src  r_even 1k
Rso  so_src  s_odd  1k
Rro  ro_src  r_odd  1k

* burst_start, 60 ps wide and about 400 ps ahead of the first edge
Vclr clr_src 0 PWL(0 0 0.04n 0 0.06n {vdd} 0.10n {vdd} 0.12n 0 3.04n 0 3.06n {vdd} 3.10n {vdd} 3.12n 0
+                  6.04n 0 6.06n {vdd} 6.10n {vdd} 6.12n 0)
Rclr clr_src clr 200

* ----------------------------------------------------------------------------
* Capture path of one DQ
* ----------------------------------------------------------------------------

Vdut vdd_dut 0 {vdd}

Xce  s_even r_even q_even qb_even done_even vdd_dut 0 capture_latch
Xco  s_odd  r_odd  q_odd  qb_odd  done_odd  vdd_dut 0 capture_latch
Xde  q_even clk_even clr w0 w2 w4 w6 vdd_dut 0 deser4
Xdo  q_odd  clk_odd  clr w1 w3 w5 w7 vdd_dut 0 deser4
Xwc  done_odd clr wclk vdd_dut 0 word_clock

* FIFO inputs and word clock spine of the logic
Cl0  w0   0 {0.5f*cscale}
Cl1  w1   0 {0.5f*cscale}
Cl2  w2   0 {0.5f*cscale}
Cl3  w3   0 {0.5f*cscale}
Cl4  w4   0 {0.5f*cscale}
Cl5  w5   0 {0.5f*cscale}
Cl6  w6   0 {0.5f*cscale}
Cl7  w7   0 {0.5f*cscale}
Clw  wclk 0 {4f*cscale}

.control
set noaskquit
let worst_errors = 0
let worst_setup = 1e6
let worst_hold = 1e6
let early_rises = 0
foreach delay 25 60
  let short = 7 - ($delay gt 40)
  alterparam td_ps=$delay
  alterparam short_decisions=$&short
  reset
  tran 0.5p 9.35n 0 1p
  let kg_tstop = 9.35n
  print kg_tstop
  let kg_tend = time[length(time)-1]
  print kg_tend

  * check inputs
  let vh = 0.5 * v(vdd_dut)[0]
  compose expect values 1 0 1 1 0 0 0 1  0 1 1 0 1 0 1 1  0 1 1 0 1 1 1 0  1 0 0 1 0 1 0 0
  compose bstart values 3.05n 6.05n
  compose bedge values 3.45n 6.45n
  * the last time point can land a rounding step short of the stop time
  let tstop_req = kg_tstop * (1 - 1e-6)
  let slot_even = v(xde.en0) + v(xde.en1) + v(xde.en2) + v(xde.en3)
  let slot_odd = v(xdo.en0) + v(xdo.en1) + v(xdo.en2) + v(xdo.en3)

  * the checks cover bursts A and B, so the short window's slots are masked
  let slot_even = slot_even * (time gt 2.8n)
  let slot_odd = slot_odd * (time gt 2.8n)
.include capture_check.sp

  * done to word_clk, from the last odd decision before each rise
  let dn = v(done_odd) gt vh
  let dn_up = dn[1,cc_n-1] gt dn[0,cc_n-2]
  let delay_min = 1
  let delay_max = 0
  let k = 0
  while k lt cc_nr
    let mask = dn_up * (cc_tc lt cc_rise[k])
    let delay = cc_rise[k] - vecmax(mask * cc_tc)
    let delay_min = 0.5 * (delay_min + delay - abs(delay_min - delay))
    let delay_max = 0.5 * (delay_max + delay + abs(delay_max - delay))
    let k = k + 1
  end
  let done_to_word_clk_min_ps = delay_min * 1e12
  let done_to_word_clk_max_ps = delay_max * 1e12

  * word_clk rises after the short window's last odd decision and before the
  * first even decision of burst A, when no word can be due. A run that
  * stopped short, a missing input or a short window that did not pass its
  * odd decisions counts 1000.
  let early = 0
  if cc_tend lt tstop_req
    let early = early + 1000
  end
  let even_done = vector(1) - 5
  let even_done = v(done_even) gt vh
  if length(even_done) lt 3
    echo "capture_tb: missing input done_even"
    let early = early + 1000
    let even_done = 0 * time
  end
  let even_up = even_done[1,cc_n-1] gt even_done[0,cc_n-2]
  let mask = dn_up * (cc_tc gt 0.2n) * (cc_tc lt bstart[0])
  let short_odd = mean(mask) * (cc_n - 1)
  if abs(short_odd - short) gt 0.5
    echo "capture_tb: short window passed $&short_odd odd decisions, $&short expected"
    let early = early + 1000
  end
  let short_end = vecmax(mask * cc_tc)
  let mask = even_up * (cc_tc gt bstart[0])
  let next_start = vecmin(mask * cc_tc + (1 - mask) * 1)
  if next_start ge 1
    echo "capture_tb: no even decision in burst A"
    let early = early + 1000
  end
  let mask = cc_up * (cc_tc gt short_end) * (cc_tc lt next_start)
  let early = early + mean(mask) * (cc_n - 1)

  * supply current of the capture path, over burst A and over the gap after it
  meas tran idd_burst avg i(vdut) from=3.35n to=5.55n
  meas tran idd_gap avg i(vdut) from=5.65n to=6.0n
  let idd_burst_ua = -1e6 * idd_burst
  let idd_gap_ua = -1e6 * idd_gap

  echo "decision delay $delay ps, short window of $&short odd decisions"
  print capture_errors word_setup_ps word_hold_ps word_held_ps
  print done_to_word_clk_min_ps done_to_word_clk_max_ps idd_burst_ua idd_gap_ua
  print short_end next_start early
  let worst_errors = worst_errors + capture_errors
  let worst_setup = 0.5 * (worst_setup + word_setup_ps - abs(worst_setup - word_setup_ps))
  let worst_hold = 0.5 * (worst_hold + word_hold_ps - abs(worst_hold - word_hold_ps))
  let early_rises = early_rises + early
end

echo "capture_errors = $&worst_errors"
echo "word_setup_ps = $&worst_setup"
echo "word_hold_ps = $&worst_hold"
echo "word_clk_early_rises = $&early_rises"
.endc

.end

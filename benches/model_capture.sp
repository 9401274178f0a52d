model capture timing, two gapped BL16 bursts into capture latches, deser4 and word_clock
* ----------------------------------------------------------------------------
* model_capture.sp   Word clock delay, setup and hold for the model
* ----------------------------------------------------------------------------
* The sources, loads and checks are those of capture_tb.sp, in one run
* whose first burst decides 60 ps and whose second 25 ps after each phase
* edge. The word clock delay is printed less the emulated decision delay,
* so the model can add the real sampler's decision time to it. Setup and
* hold are the worse of the two bursts.

.include header.spice
.include params.spice
.include cells.spice

* decision delays of the emulated sampler, gate close after the last odd rise
.param td_a=60p
.param td_b=25p
.param tclose_a={td_a+40p}
.param tclose_b={td_b+40p}

* ----------------------------------------------------------------------------
* Strobe phases
* ----------------------------------------------------------------------------
* Free-running 4 GHz phases multiplied by burst gates. The odd gate falls
* tclose after the last odd rise, as the receive-enable gate does at close.

Vpe  pe  0 PULSE(0 {vdd} 0.690n 20p 20p 105p 250p)
Vpo  po  0 PULSE(0 {vdd} 0.815n 20p 20p 105p 250p)
Vge  ge  0 PWL(0 0 0.60n 0 0.62n {vdd} 2.60n {vdd} 2.62n 0 4.60n 0 4.62n {vdd} 6.60n {vdd} 6.62n 0)
Vgo  go  0 PWL(0 0 0.74n 0 0.76n {vdd} {2.565n+tclose_a} {vdd} {2.585n+tclose_a} 0
+              4.74n 0 4.76n {vdd} {6.565n+tclose_b} {vdd} {6.585n+tclose_b} 0)

Bce  ce_src  0 V = v(pe)*v(ge)/vdd
Bco  co_src  0 V = v(po)*v(go)/vdd
Rce  ce_src  clk_even 200
Rco  co_src  clk_odd  200

* ----------------------------------------------------------------------------
* Emulated samplers
* ----------------------------------------------------------------------------
* q or qb rises td after the phase rises and returns to zero with it. Data
* levels change only while the decision windows are low. The windows of the
* two bursts switch over in the gap, where the burst gates hold every
* decision at zero.
* burst A beats 0..15: 1 0 1 1 0 0 0 1  0 1 1 0 1 0 1 1
* burst B beats 0..15: 0 1 1 0 1 1 1 0  1 0 0 1 0 1 0 0

Vwe_a we_a 0 PULSE(0 {vdd} {0.690n+td_a} 20p 20p {105p-td_a} 250p)
Vwo_a wo_a 0 PULSE(0 {vdd} {0.815n+td_a} 20p 20p {105p-td_a} 250p)
Vwe_b we_b 0 PULSE(0 {vdd} {0.690n+td_b} 20p 20p {105p-td_b} 250p)
Vwo_b wo_b 0 PULSE(0 {vdd} {0.815n+td_b} 20p 20p {105p-td_b} 250p)
Bwe   we   0 V = time < 3.5n ? v(we_a) : v(we_b)
Bwo   wo   0 V = time < 3.5n ? v(wo_a) : v(wo_b)

Vde  de  0 PWL(0 0 0.630n 0 0.640n {vdd} 0.880n {vdd} 0.890n {vdd} 1.130n {vdd} 1.140n 0
+              1.380n 0 1.390n 0 1.630n 0 1.640n 0 1.880n 0 1.890n {vdd} 2.130n {vdd}
+              2.140n {vdd} 2.380n {vdd} 2.390n {vdd} 4.630n {vdd} 4.640n 0 4.880n 0
+              4.890n {vdd} 5.130n {vdd} 5.140n {vdd} 5.380n {vdd} 5.390n {vdd} 5.630n {vdd}
+              5.640n {vdd} 5.880n {vdd} 5.890n 0 6.130n 0 6.140n 0 6.380n 0 6.390n 0)
Vdo  do  0 PWL(0 0 0.755n 0 0.765n 0 1.005n 0 1.015n {vdd} 1.255n {vdd} 1.265n 0
+              1.505n 0 1.515n {vdd} 1.755n {vdd} 1.765n {vdd} 2.005n {vdd} 2.015n 0
+              2.255n 0 2.265n 0 2.505n 0 2.515n {vdd} 4.755n {vdd} 4.765n {vdd}
+              5.005n {vdd} 5.015n 0 5.255n 0 5.265n {vdd} 5.505n {vdd} 5.515n 0
+              5.755n 0 5.765n 0 6.005n 0 6.015n {vdd} 6.255n {vdd} 6.265n {vdd}
+              6.505n {vdd} 6.515n 0)

Bse  se_src  0 V = v(we)*v(ge)*v(de)/(vdd*vdd)
Bre  re_src  0 V = v(we)*v(ge)*(vdd-v(de))/(vdd*vdd)
Bso  so_src  0 V = v(wo)*v(go)*v(do)/(vdd*vdd)
Bro  ro_src  0 V = v(wo)*v(go)*(vdd-v(do))/(vdd*vdd)
Rse  se_src  s_even 1k
Rre  re_src  r_even 1k
Rso  so_src  s_odd  1k
Rro  ro_src  r_odd  1k

* burst_start, 60 ps wide and about 400 ps ahead of the first edge
Vclr clr_src 0 PWL(0 0 0.29n 0 0.31n {vdd} 0.35n {vdd} 0.37n 0 4.29n 0 4.31n {vdd} 4.35n {vdd} 4.37n 0)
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
Cl0  w0   0 {0.5f*cscale*wire_scale}
Cl1  w1   0 {0.5f*cscale*wire_scale}
Cl2  w2   0 {0.5f*cscale*wire_scale}
Cl3  w3   0 {0.5f*cscale*wire_scale}
Cl4  w4   0 {0.5f*cscale*wire_scale}
Cl5  w5   0 {0.5f*cscale*wire_scale}
Cl6  w6   0 {0.5f*cscale*wire_scale}
Cl7  w7   0 {0.5f*cscale*wire_scale}
Clw  wclk 0 {4f*cscale*wire_scale}

* The sparse solver takes the operating point. KLU failed it at fast with
* word_clock's uncleared flop, where the sparse solver settles every node at
* a rail for the same CPU time.
.save v(clk_even) v(clk_odd) v(done_odd) v(wclk) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
+     v(xde.en0) v(xde.en1) v(xde.en2) v(xde.en3) v(xdo.en0) v(xdo.en1) v(xdo.en2) v(xdo.en3)
+     v(vdd_dut) i(vdut)

.control
tran 0.5p 7.8n 0 1p
let kg_tstop = 7.8n
print kg_tstop
let kg_tend = time[length(time)-1]
print kg_tend

* check inputs
let vh = 0.5 * v(vdd_dut)[0]
compose expect values 1 0 1 1 0 0 0 1  0 1 1 0 1 0 1 1  0 1 1 0 1 1 1 0  1 0 0 1 0 1 0 0
compose bstart values 0.3n 4.3n
compose bedge values 0.7n 4.7n
let tstop_req = 7.8n
let slot_even = v(xde.en0) + v(xde.en1) + v(xde.en2) + v(xde.en3)
let slot_odd = v(xdo.en0) + v(xdo.en1) + v(xdo.en2) + v(xdo.en3)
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

* odd clock of beats 7 and 15 to word_clk, less the decision of its burst
compose td_burst values 60p 25p
let worst_word_clk = -1
let ck = v(clk_odd) gt vh
let ck_up = ck[1,cc_n-1] gt ck[0,cc_n-2]
let k = 0
while k lt cc_nr
  let mask = ck_up * (cc_tc lt cc_rise[k])
  let td = td_burst[floor(k / 2)]
  let delay = cc_rise[k] - vecmax(mask * cc_tc) - td
  if delay gt worst_word_clk
    let worst_word_clk = delay
  end
  let k = k + 1
end

let done_to_word_clk_min_ps = delay_min * 1e12
let done_to_word_clk_max_ps = delay_max * 1e12

* supply current of the capture path, over a burst and over the gap
meas tran idd_burst avg i(vdut) from=0.6n to=2.8n
meas tran idd_gap avg i(vdut) from=3.0n to=4.2n
let idd_burst_ua = -1e6 * idd_burst
let idd_gap_ua = -1e6 * idd_gap

echo "run errors $&capture_errors setup $&word_setup_ps hold $&word_hold_ps held $&word_held_ps ps"
echo "run done to word_clk $&done_to_word_clk_min_ps to $&done_to_word_clk_max_ps ps"

* The timing is printed beside a failed check, so the doubled-wire lane can
* report the failure and still run. read_slice.sh stops every 1x mode on it.
let word_clk_after_decision_ps = worst_word_clk * 1e12
echo "capture_check_errors = $&capture_errors"
if worst_word_clk le 0 or worst_word_clk gt 250e-12
  echo "model_capture error: word clock $&word_clk_after_decision_ps ps after the decision"
else
  echo "word_clk_after_decision_ps = $&word_clk_after_decision_ps"
  echo "word_setup_ps = $&word_setup_ps"
  echo "word_hold_ps = $&word_hold_ps"
end
.endc

.end

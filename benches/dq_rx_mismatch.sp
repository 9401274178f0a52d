dq_rx and sampler combined trim search and residual offset, one seed
* ----------------------------------------------------------------------------
* dq_rx_mismatch.sp   Combined offset trim of dq_rx and sampler, one seed
* ----------------------------------------------------------------------------
* benches/dq_rx_mismatch.sh writes seed.spice and the seeded netlist
* slice_cells.spice into the run folder beside this deck. seed.spice also
* sets fixed_code: -1 searches the trim code, 0 to 63 holds that code and
* measures the offset at the pad there (trim range runs).
.include header.spice
.param wire_scale=1
.include seed.spice
.include slice_cells.spice

* The search registers are capacitors fed by behavioural current sources,
* so every node gets a shunt to ground.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Mode and starting code
* ----------------------------------------------------------------------------
.param search    = {fixed_code < 0 ? 1 : 0}
.param code_init = {fixed_code < 0 ? 32 : fixed_code}
.param b0        = {code_init - 2*floor(code_init/2)}
.param b1        = {floor(code_init/2) - 2*floor(code_init/4)}
.param b2        = {floor(code_init/4) - 2*floor(code_init/8)}
.param b3        = {floor(code_init/8) - 2*floor(code_init/16)}
.param b4        = {floor(code_init/16) - 2*floor(code_init/32)}
.param b5        = {floor(code_init/32)}
.csparam search_c    = {search}
.csparam code_init_c = {code_init}

* The sampler starts from its reset state at the starting code, as in the
* sampler's own mismatch bench. dq_rx settles during the first two clock
* cycles, before the search starts.
.ic v(ref)={vref} v(pad)={vref}
.ic v(ck1)=0 v(ck2)={vdd} v(ckd)=0 v(clk)=0
.ic v(xs.clkb)={vdd} v(xs.calb)={vdd} v(xs.xq)=0 v(xs.xqb)=0 v(q)=0 v(qb)=0
.ic v(t0)={b0*vdd} v(t1)={b1*vdd} v(t2)={b2*vdd} v(t3)={b3*vdd} v(t4)={b4*vdd} v(t5)={b5*vdd}
.ic v(xs.tb0)={(1-b0)*vdd} v(xs.tb1)={(1-b1)*vdd} v(xs.tb2)={(1-b2)*vdd}
.ic v(xs.tb3)={(1-b3)*vdd} v(xs.tb4)={(1-b4)*vdd} v(xs.tb5)={(1-b5)*vdd}
.ic v(xs.ta0)={b0*vdd} v(xs.ta1)={b1*vdd} v(xs.ta2)={b2*vdd}
.ic v(xs.ta3)={b3*vdd} v(xs.ta4)={b4*vdd} v(xs.ta5)={b5*vdd}
.ic v(x0)={b0} v(x1)={b1} v(x2)={b2} v(x3)={b3} v(x4)={b4} v(x5)={1-b5}
.ic v(kx0)={b0} v(kx1)={b1} v(kx2)={b2} v(kx3)={b3} v(kx4)={b4} v(kx5)={1-b5}
.ic v(cq)=0 v(cqb)={vdd}

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Two settling cycles, then one decision a clock cycle, and every update
* falls in the window after it, while the capture latch holds the decision
* and the sampler is in reset. The search voltage is applied at the pad, so
* the raw and residual offsets are referred to the pad.
*   cycles 0 to 5    raw offset, dq_rx's cal low, from 64 mV down to 2 mV
*   cycles 6 to 11   trim code search with dq_rx's cal high, from the MSB
*   cycles 12 to 17  residual offset at the code found, from 4 mV down to 0.125 mV
* The sampler's own cal stays low throughout. With a fixed code the middle
* cycles move nothing and dq_rx's cal stays low, the raw search starts at
* 128 mV to reach the ends of the trim range, and the residual search refines
* the raw value instead of starting from zero.

.param tck       = 250p
.param t_settle  = 500p
.param tw0       = {240p + t_settle}
.param warea     = 30p
.param creg      = 1p
.param raw_end   = 6
.param code_end  = 12
.param res_end   = 18
.param raw_step  = {search ? 64m : 128m}
.param res_step  = 4m
.param vref      = 125m
.param t_stop    = {t_settle + res_end*tck + 50p + (1-search)*tck}
.csparam kg_tstop   = {t_stop}
.csparam tck_c      = {tck}
.csparam settle_c   = {t_settle}
.csparam raw_end_c  = {raw_end}
.csparam code_end_c = {code_end}
.csparam res_end_c  = {res_end}

* known answer: raw offset and trim slope of the ideal comparator
.param known_raw      = {-100m + 6.3m*seed}
.param known_lsb      = 4.1m
.csparam known_raw_c  = {known_raw}
.csparam known_lsb_c  = {known_lsb}

* ----------------------------------------------------------------------------
* Clock, reference and pad
* ----------------------------------------------------------------------------
* 4 GHz source, 100 ohm and two bench inverters. The second carries the other
* 15 clock pins and the spine of a delay-line output, so the pin sees that
* output's edge.
Vck_src  ck0    0      pulse(0 {vdd} 80p 20p 20p 105p {tck})
Rck_src  ck0    ck1    100
Cck1     ck1    0      {0.15f*cscale}
Nb1n     ck2    ck1    0      0     nmos_slvt l=20n nfin=2
Nb1p     ck2    ck1    vdd    vdd   pmos_slvt l=20n nfin=2
Nb2n     ckd    ck2    0      0     nmos_slvt l=20n nfin=10
Nb2p     ckd    ck2    vdd    vdd   pmos_slvt l=20n nfin=10
Cb2      ck2    0      {0.15f*cscale}
Cbd      ckd    0      {(15*0.3f+12f+0.15f)*cscale}
Vck_pin  ckd    clk    0

Vref_src ref0   0      {vref}
Rref     ref0   ref    1k
Cref     ref    0      {2p*cscale}

* pad: 40 ohm and 200 fF from the search voltage above the Vref source
Ein      pad1   ref0   srch   0     1
Rin      pad1   pad    40
Cpad     pad    0      {200f*cscale}

* dq_rx's cal rises after the last raw decision and falls after the last
* search decision, with 50 ps edges through 1 kohm.
Vcal_src cal0   0      pwl(0 0 {(raw_end-1)*tck+tw0} 0 {(raw_end-1)*tck+tw0+50p} {search*vdd}
+                          {(code_end-1)*tck+tw0} {search*vdd} {(code_end-1)*tck+tw0+50p} 0)
Rcal     cal0   cal    1k
Ccal     cal    0      {0.15f*cscale}
Rscal    scal   0      1k

* ----------------------------------------------------------------------------
* Search logic
* ----------------------------------------------------------------------------
* Window j of a cycle moves the registers once, on the decision held from
* that cycle (dec = +1 for q, -1 for qb). The code register bit k is x0 to
* x4 for bits 0 to 4 and 1 - x5 for bit 5, so the search starts at code 32.
* Step j tries bit 5-j: a q decision (threshold still below ref) keeps it,
* a qb decision clears it, and the next bit is set for the next step.
.subckt trim_search dec idx win srch x0 x1 x2 x3 x4 x5
.param unit = {creg/warea}
Csrch    srch   0      {creg}
Bsrch    0      srch   i = v(win)*({unit})*(
+        (v(idx) < ({raw_end-0.5}) ? -v(dec)*({raw_step})*pow(2, -v(idx)) : 0)
+      + (v(idx) > ({code_end-0.5}) ? -v(dec)*({res_step})*pow(2, ({code_end})-v(idx)) : 0)
+      - (v(idx) > ({raw_end-0.5}) && v(idx) < ({code_end-0.5}) ? ({search})*v(srch)*({warea})/({creg}) : 0))
Cx5      x5     0      {creg}
Bx5      0      x5     i = ({search})*v(win)*({unit})*(abs(v(idx)-({raw_end})) < 0.5 ? (1-v(dec))/2 : 0)
Cx4      x4     0      {creg}
Bx4      0      x4     i = ({search})*v(win)*({unit})*((abs(v(idx)-({raw_end})) < 0.5 ? 1 : 0)
+        - (abs(v(idx)-({raw_end+1})) < 0.5 ? (1-v(dec))/2 : 0))
Cx3      x3     0      {creg}
Bx3      0      x3     i = ({search})*v(win)*({unit})*((abs(v(idx)-({raw_end+1})) < 0.5 ? 1 : 0)
+        - (abs(v(idx)-({raw_end+2})) < 0.5 ? (1-v(dec))/2 : 0))
Cx2      x2     0      {creg}
Bx2      0      x2     i = ({search})*v(win)*({unit})*((abs(v(idx)-({raw_end+2})) < 0.5 ? 1 : 0)
+        - (abs(v(idx)-({raw_end+3})) < 0.5 ? (1-v(dec))/2 : 0))
Cx1      x1     0      {creg}
Bx1      0      x1     i = ({search})*v(win)*({unit})*((abs(v(idx)-({raw_end+3})) < 0.5 ? 1 : 0)
+        - (abs(v(idx)-({raw_end+4})) < 0.5 ? (1-v(dec))/2 : 0))
Cx0      x0     0      {creg}
Bx0      0      x0     i = ({search})*v(win)*({unit})*((abs(v(idx)-({raw_end+4})) < 0.5 ? 1 : 0)
+        - (abs(v(idx)-({raw_end+5})) < 0.5 ? (1-v(dec))/2 : 0))
.ends trim_search

* Cycle index, stepping 20 ps before each window, and the window: 20 ps
* ramps and 10 ps flat, 30 ps of area. Both are functions of time, so they
* add no breakpoints. Nothing moves before tw0.
Bidx     idx    0      v = floor((time-({tw0})+20p)/({tck}))
Bwin     win    0      v = (time > ({tw0})-10p ? 1 : 0)*(min(max((time-({tw0})-({tck})*floor((time-({tw0}))/({tck})))/20p, 0), 1) - min(max(((time-({tw0})-({tck})*floor((time-({tw0}))/({tck})))-30p)/20p, 0), 1))

* decision held by the capture latch, +1 for q and -1 for qb
Bdec     dec    0      v = tanh((v(cq)-v(cqb))/50m)
Xsearch  dec idx win srch x0 x1 x2 x3 x4 x5 trim_search

* trim code pins: register levels through 1 kohm, 50 ps edges
Et0      t0d    0      x0     0     {vdd}
Et1      t1d    0      x1     0     {vdd}
Et2      t2d    0      x2     0     {vdd}
Et3      t3d    0      x3     0     {vdd}
Et4      t4d    0      x4     0     {vdd}
Et5      t5d    vdd    x5     0     {-vdd}
Rt0      t0d    t0     1k
Rt1      t1d    t1     1k
Rt2      t2d    t2     1k
Rt3      t3d    t3     1k
Rt4      t4d    t4     1k
Rt5      t5d    t5     1k
Ct0      t0     0      {0.15f*cscale}
Ct1      t1     0      {0.15f*cscale}
Ct2      t2     0      {0.15f*cscale}
Ct3      t3     0      {0.15f*cscale}
Ct4      t4     0      {0.15f*cscale}
Ct5      t5     0      {0.15f*cscale}

* ----------------------------------------------------------------------------
* Known answer
* ----------------------------------------------------------------------------
* The same search logic on an ideal comparator whose offset is known_raw
* plus known_lsb per code above 32. Its decision is held from 180 ps to
* 215 ps into each cycle, as the capture latch holds the sampler's.
Bkcode   kcode  0      v = (v(kx0) > 0.5 ? 1 : 0) + (v(kx1) > 0.5 ? 2 : 0) + (v(kx2) > 0.5 ? 4 : 0)
+                        + (v(kx3) > 0.5 ? 8 : 0) + (v(kx4) > 0.5 ? 16 : 0) + (v(kx5) < 0.5 ? 32 : 0)
Bkdec    kdec   0      v = (v(cal0) > ({vdd/2}) ? 0 : v(ksrch)) > ({known_raw})+({known_lsb})*(v(kcode)-32) ? 1 : -1
Bkhold   khold  0      v = (time-({tck})*floor(time/({tck})) > 180p) && (time-({tck})*floor(time/({tck})) < 215p) ? 1 : 0
Ckheld   kheld  0      1f
Bkheld   0      kheld  i = v(khold)*1m*(v(kdec)-v(kheld))
Xknown   kheld idx win ksrch kx0 kx1 kx2 kx3 kx4 kx5 trim_search

* ----------------------------------------------------------------------------
* dq_rx, sampler and their loads
* ----------------------------------------------------------------------------
* The sampler's cal is held low, so the trim covers dq_rx and the sampler
* together. The capture latch is as in the slice, its done output loaded by
* the 1-fin inverter at word_clock's input.
Vvdd     vdd    0      {vdd}
Vrx      vdd_rx 0      {vdd}
Xrx      pad ref cal outp outn vdd_rx 0 dq_rx
Xs       outp outn clk scal t0 t1 t2 t3 t4 t5 q qb vdd 0 sampler
Xcap     q qb cq cqb done vdd 0 capture_latch
Nldn     done_b done   0      0     nmos_slvt l=20n nfin=1
Nldp     done_b done   vdd    vdd   pmos_slvt l=20n nfin=1
Cld      done_b 0      {0.15f*cscale}

* ----------------------------------------------------------------------------
* Gain of the unshifted dq_rx
* ----------------------------------------------------------------------------
* Two unshifted copies at 10 mV above and below Vref give the small-signal
* gain that refers the raw offset to the sampler input. Only the trim range
* runs place them, because the gain is the same in every seed, and the seed
* runs get an empty gain_copies.spice. Their outputs carry no DC load in the
* slice, so they are left open.
.include gain_copies.spice

.control
set num_threads=1
tran 1p $&kg_tstop 0 2p uic
print kg_tstop
let kg_tend = time[length(time)-1]
print kg_tend

meas tran vsup find v(vdd) at=10p
let half = vsup/2
let fails = 0

* ----------------------------------------------------------------------------
* one clean decision a cycle, held by the capture latch at the window
* ----------------------------------------------------------------------------
let n = 0
while n < res_end_c
  let ta = settle_c + n*tck_c + 90p
  let tb = settle_c + n*tck_c + 235p
  let tw = settle_c + n*tck_c + 262p
  let qpeak = -1
  let qbpeak = -1
  let cqw = -1
  let cqbw = -1
  meas tran qpeak max v(q) from=$&ta to=$&tb
  meas tran qbpeak max v(qb) from=$&ta to=$&tb
  meas tran cqw find v(cq) at=$&tw
  meas tran cqbw find v(cqb) at=$&tw
  let ok = 0
  if qpeak > half
    if qbpeak < half
      if cqw > half
        if cqbw < half
          let ok = 1
        end
      end
    end
  end
  if qbpeak > half
    if qpeak < half
      if cqbw > half
        if cqw < half
          let ok = 1
        end
      end
    end
  end
  if ok = 0
    echo mismatch FAIL cycle $&n has no clean decision held at its window
    let fails = fails + 1
  end
  let n = n + 1
end

* ----------------------------------------------------------------------------
* results of the sampler and of the known answer
* ----------------------------------------------------------------------------
let traw = settle_c + raw_end_c*tck_c + 150p
let tres = settle_c + res_end_c*tck_c + 45p
let raw = 1
let residual = 1
let kraw = 1
let kresidual = 1
let kcodef = -1
meas tran raw find v(srch) at=$&traw
meas tran residual find v(srch) at=$&tres
meas tran kraw find v(ksrch) at=$&traw
meas tran kresidual find v(ksrch) at=$&tres
meas tran kcodef find v(kcode) at=$&tres
meas tran c0 find v(x0) at=$&tres
meas tran c1 find v(x1) at=$&tres
meas tran c2 find v(x2) at=$&tres
meas tran c3 find v(x3) at=$&tres
meas tran c4 find v(x4) at=$&tres
meas tran c5 find v(x5) at=$&tres
let code = 0
if c0 > 0.5
  let code = code + 1
end
if c1 > 0.5
  let code = code + 2
end
if c2 > 0.5
  let code = code + 4
end
if c3 > 0.5
  let code = code + 8
end
if c4 > 0.5
  let code = code + 16
end
if c5 < 0.5
  let code = code + 32
end

* register levels must sit at 0 or 1, or a window was missed
let levels = vector(6)
let levels[0] = c0
let levels[1] = c1
let levels[2] = c2
let levels[3] = c3
let levels[4] = c4
let levels[5] = c5
let k = 0
while k < 6
  let lv = levels[k]
  if abs(lv - 0.5) < 0.45
    echo mismatch FAIL code register $&k reads $&lv
    let fails = fails + 1
  end
  let k = k + 1
end

* expected known answer: the highest code whose offset is below zero, or
* the fixed code, where the raw search already sees the trimmed offset
let kexp = floor(32 - known_raw_c/known_lsb_c)
if kexp > 63
  let kexp = 63
end
if kexp < 0
  let kexp = 0
end
let kraw_exp = known_raw_c
let kraw_tol = 2.05m
if search_c = 0
  let kexp = code_init_c
  let kraw_exp = known_raw_c + known_lsb_c*(kexp - 32)
  let kraw_tol = 4.05m
end
let kres_exp = known_raw_c + known_lsb_c*(kexp - 32)
let kcode_got = floor(kcodef + 0.5)
if kcode_got <> kexp
  echo mismatch FAIL known answer code $&kcode_got expected $&kexp
  let fails = fails + 1
end
if abs(kraw - kraw_exp) > kraw_tol
  echo mismatch FAIL known answer raw offset off by more than the last raw step
  let fails = fails + 1
end
if abs(kresidual - kres_exp) > 0.13m
  echo mismatch FAIL known answer residual off by more than 0.125 mV
  let fails = fails + 1
end

* a search at the end of its range reads a bound, not the offset
let raw_mv = raw/1m
let residual_mv = residual/1m
let raw_limit = 124m
let res_limit = 7.8m
if search_c = 0
  let raw_limit = 250m
  let res_limit = 258m
end
if abs(raw) > raw_limit
  echo mismatch raw offset at the end of its search range, the value is a bound
end
if abs(residual) > res_limit
  echo mismatch residual at the end of its search range, the value is a bound
end

let kraw_mv = kraw/1m
let kresidual_mv = kresidual/1m
echo mismatch known code $&kcode_got raw_mv $&kraw_mv residual_mv $&kresidual_mv
echo mismatch_result code $&code raw_mv $&raw_mv residual_mv $&residual_mv

* gain of the unshifted copies, trim range runs only
if search_c = 0
  let ghi = 0
  let glo = 0
  let gdh = v(gp_hi) - v(gn_hi)
  meas tran ghi find gdh at=$&tres
  let gdl = v(gp_lo) - v(gn_lo)
  meas tran glo find gdl at=$&tres
  let gain = (ghi - glo)/20m
  if gain < 0.2
    echo mismatch FAIL gain of the unshifted dq_rx reads $&gain
    let fails = fails + 1
  end
  echo mismatch_gain $&gain
end

* offset at the sampler input, outp - outn over the cycle after the search
if search_c = 0
  let out_from = tres + 100p
  let out_to = tres + 100p + tck_c
  let dout = v(outp) - v(outn)
  let outdiff = 1
  meas tran outdiff avg dout from=$&out_from to=$&out_to
  if outdiff = 1
    echo mismatch FAIL no output offset measured
    let fails = fails + 1
  end
  let outdiff_mv = outdiff/1m
  echo mismatch_range code $&code pad_mv $&residual_mv sampler_mv $&outdiff_mv
end
if fails > 0
  echo mismatch FAIL $&fails checks
else
  echo mismatch PASS
end
.endc
.end

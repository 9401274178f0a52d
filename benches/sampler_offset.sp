sampler input-referred offset against trim code testbench
* ----------------------------------------------------------------------------
* sampler_offset.sp   Offset of every trim code by successive approximation
* ----------------------------------------------------------------------------
.include header.spice
.param wire_scale=1

* The fast corner's operating point fails on the floating search nodes
* without a shunt to ground.
.option rshunt=1e12
.include ../../../cells/sampler.sp
.include ../../../cells/capture_latch.sp

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
* The first run moves in alone, with ref on the 125 mV Vref network. The
* second moves in and ref by half the offset each through 40 ohm, as dq_rx
* drives the sampler in the slice.
.param diff  = 0
.param tck   = 250p
.param tseg  = {12*tck}
.param vref  = 125m
.param step0 = 256m
.param tw0   = 240p
.param carea = 1p
.param warea = 45p
.csparam kg_tstop = {64*tseg}

* clock: 4 GHz source, 100 ohm, two bench inverters
Vck_src  ck0   0     pulse(0 {vdd} 80p 20p 20p 105p {tck})
Rck_src  ck0   ck1   100
Cck1     ck1   0     {0.15f*cscale}
Nb1n     ck2   ck1   0     0     nmos_slvt l=20n nfin=2
Nb1p     ck2   ck1   vdd   vdd   pmos_slvt l=20n nfin=2
Nb2n     clk   ck2   0     0     nmos_slvt l=20n nfin=4
Nb2p     clk   ck2   vdd   vdd   pmos_slvt l=20n nfin=4
Cb2      ck2   0     {0.15f*cscale}
Cbd      clk   0     {0.15f*cscale}

* ref: Vref network in the first run, 40 ohm from the search in the second
Vref_src ref0  0     {vref}
Rref     ref0  ref   {diff > 0.5 ? 1e12 : 1k}
Cref     ref   0     {diff > 0.5 ? 0.15f : 2p}
Eref     refd  ref0  srch  0     -0.5
Rrefd    refd  ref   {diff > 0.5 ? 40 : 1e12}

* trim code: one 12-cycle segment a code, 0 to 63, changed during reset
Vt0      t0    0     pulse(0 {vdd} {1*tseg-100p} 10p 10p {1*tseg-10p}  {2*tseg})
Vt1      t1    0     pulse(0 {vdd} {2*tseg-100p} 10p 10p {2*tseg-10p}  {4*tseg})
Vt2      t2    0     pulse(0 {vdd} {4*tseg-100p} 10p 10p {4*tseg-10p}  {8*tseg})
Vt3      t3    0     pulse(0 {vdd} {8*tseg-100p} 10p 10p {8*tseg-10p}  {16*tseg})
Vt4      t4    0     pulse(0 {vdd} {16*tseg-100p} 10p 10p {16*tseg-10p} {32*tseg})
Vt5      t5    0     pulse(0 {vdd} {32*tseg-100p} 10p 10p {32*tseg-10p} {64*tseg})

* Search register. Window j of a segment (j = 0 to 10) adds step0/2^j to
* the search voltage, down when the held decision is q and up when it is
* qb, so the input walks onto the threshold within step0/1024 (0.25 mV).
* The single-ended curve passes -256 mV near code 0 at fast, hence the
* 512 mV span. The window
* lies in the reset phase, after the capture latch has settled and well
* before the next edge. The register is cleared before each segment.
Vwin     win   0     pulse(0 1 {tw0} 5p 5p 40p {tck})
Vclr     clr   0     pulse(0 1 {tseg-100p} 5p 5p 80p {tseg})
Bidx     idx   0     v = floor((time-({tw0})+20p)/({tck})) - 12*floor((time-({tw0})+20p)/({tseg}))
Bgain    gain  0     v = v(idx) < 10.5 ? pow(2, -v(idx)) : 0
Bdec     dec   0     v = tanh((v(cq)-v(cqb))/50m)
Csar     srch  0     {carea}
Bsar     0     srch  i = -v(win)*v(gain)*({step0*carea/warea})*v(dec) - v(clr)*v(srch)
Ein      in1   ref0  srch  0     {1 - diff/2}
Rin_src  in1   in    40

* Known-answer copy of the search on an ideal comparator whose offset is
* -96 mV + 3 mV per segment, held before each window like the capture latch.
Bkoff    koff  0     v = -96m + 3m*floor(time/({tseg}))
Bkcmp    kdec  0     v = v(kin) - v(ref0) > v(koff) ? 1 : -1
Vhold    hold  0     pulse(0 1 {tw0-80p} 5p 5p 40p {tck})
Ckhold   khold 0     1f
Bkhold   0     khold i = v(hold)*1m*(v(kdec)-v(khold))
Cksar    ksrch 0     {carea}
Bksar    0     ksrch i = -v(win)*v(gain)*({step0*carea/warea})*v(khold) - v(clr)*v(ksrch)
Ekin     kin   ref0  ksrch 0     1

* ----------------------------------------------------------------------------
* device under test and load
* ----------------------------------------------------------------------------
* The capture latch as in the slice, its done output loaded by the 1-fin
* inverter at word_clock's input.
Vvdd     vdd   0     {vdd}
Vcal     cal   0     0

Xdut     in ref clk cal t0 t1 t2 t3 t4 t5 q qb vdd 0 sampler
Xcap     q qb cq cqb done vdd 0 capture_latch
Nldn     done_b done  0     0     nmos_slvt l=20n nfin=1
Nldp     done_b done  vdd   vdd   pmos_slvt l=20n nfin=1
Cld      done_b 0     {0.15f*cscale}

.control
set num_threads=1
let fails = 0
let run = 0
while run < 2
  if run = 1
    alterparam diff = 1
    reset
  end
  tran 1p $&kg_tstop 0 2p
  print kg_tstop
  let kg_tend = time[length(time)-1]
  print kg_tend
  if run = 0
    set drive = single
  else
    set drive = differential
  end

  let offset = vector(64)
  let kerr = 0
  let code = 0
  while code < 64
    let tm = code*3n + 2850p
    let vos = 1
    let vknown = 1
    meas tran vos find v(srch) at=$&tm
    meas tran vknown find v(ksrch) at=$&tm
    let offset[code] = vos
    let kdev = abs(vknown - (-96m + 3m*code))
    if kdev > kerr
      let kerr = kdev
    end
    let vos_mv = vos/1m
    echo sar $drive code $&code offset_mv $&vos_mv
    let code = code + 1
  end

  * summary
  let lsb_mv = (offset[63] - offset[0])/63/1m
  let stepmin = 1
  let stepmax = -1
  let code = 1
  while code < 64
    let d = offset[code] - offset[code-1]
    if d < stepmin
      let stepmin = d
    end
    if d > stepmax
      let stepmax = d
    end
    let code = code + 1
  end
  let maxabs = vecmax(abs(offset))
  let off0_mv = offset[0]/1m
  let off32_mv = offset[32]/1m
  let off63_mv = offset[63]/1m
  let stepmin_mv = stepmin/1m
  let stepmax_mv = stepmax/1m
  let kerr_mv = kerr/1m
  echo sar $drive known_answer_worst_error_mv $&kerr_mv
  echo sar $drive lsb_mv $&lsb_mv step_min_mv $&stepmin_mv step_max_mv $&stepmax_mv
  echo sar $drive offset_code0_mv $&off0_mv offset_code32_mv $&off32_mv offset_code63_mv $&off63_mv
  if kerr > 0.26m
    echo sar FAIL $drive known-answer search off by more than 0.25 mV
    let fails = fails + 1
  end
  if maxabs > 500m
    echo sar FAIL $drive search ran to its end, polarity or range wrong
    let fails = fails + 1
  end
  if stepmin <= 0
    echo sar FAIL $drive offset not monotonic in the trim code
    let fails = fails + 1
  end
  let run = run + 1
end
if fails > 0
  echo sar FAIL $&fails checks
else
  echo sar PASS
end
.endc
.end

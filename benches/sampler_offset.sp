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
.include ../../../benches/stand_in/capture_latch_load.sp

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
.param tck   = 250p
.param tseg  = {12*tck}
.param vref  = 125m
.param step0 = 128m
.param tw0   = 240p
.param carea = 1p
.param warea = 45p

* clock: 4 GHz source, 100 ohm, two bench inverters
Vck_src  ck0   0     pulse(0 {vdd} 80p 20p 20p 105p {tck})
Rck_src  ck0   ck1   100
Nb1n     ck2   ck1   0     0     nmos_slvt l=20n nfin=2
Nb1p     ck2   ck1   vdd   vdd   pmos_slvt l=20n nfin=2
Nb2n     clk   ck2   0     0     nmos_slvt l=20n nfin=4
Nb2p     clk   ck2   vdd   vdd   pmos_slvt l=20n nfin=4
Cb2      ck2   0     {0.15f*cscale}
Cbd      clk   0     {0.15f*cscale}

Vref_src ref0  0     {vref}
Rref     ref0  ref   1k
Cref     ref   0     2p

* trim code: one 12-cycle segment a code, 0 to 63, changed during reset
Vt0      t0    0     pulse(0 {vdd} {1*tseg-100p} 10p 10p {1*tseg-10p}  {2*tseg})
Vt1      t1    0     pulse(0 {vdd} {2*tseg-100p} 10p 10p {2*tseg-10p}  {4*tseg})
Vt2      t2    0     pulse(0 {vdd} {4*tseg-100p} 10p 10p {4*tseg-10p}  {8*tseg})
Vt3      t3    0     pulse(0 {vdd} {8*tseg-100p} 10p 10p {8*tseg-10p}  {16*tseg})
Vt4      t4    0     pulse(0 {vdd} {16*tseg-100p} 10p 10p {16*tseg-10p} {32*tseg})
Vt5      t5    0     pulse(0 {vdd} {32*tseg-100p} 10p 10p {32*tseg-10p} {64*tseg})

* Search register. Window j of a segment (j = 0 to 10) adds step0/2^j to
* the search voltage, down when the held decision is q and up when it is
* qb, so the input walks onto the threshold within step0/1024. The window
* lies in the reset phase, after the capture latch has settled and well
* before the next edge. The register is cleared before each segment.
Vwin     win   0     pulse(0 1 {tw0} 5p 5p 40p {tck})
Vclr     clr   0     pulse(0 1 {tseg-100p} 5p 5p 80p {tseg})
Bidx     idx   0     v = floor((time-{tw0}+20p)/{tck}) - 12*floor((time-{tw0}+20p)/{tseg})
Bgain    gain  0     v = v(idx) < 10.5 ? pow(2, -v(idx)) : 0
Csar     srch  0     {carea}
Rsar     srch  0     1e12
Bsar     0     srch  i = v(win)*v(gain)*{step0*carea/warea}*(v(cqb)-v(cq))/(v(cqb)+v(cq)+1m) - v(clr)*v(srch)
Ein      in1   ref0  srch  0   1
Rin_src  in1   in    40

* Known-answer copy of the search on an ideal comparator whose offset is
* -96 mV + 3 mV per segment, held before each window like the capture latch.
Bkoff    koff  0     v = -96m + 3m*floor(time/{tseg})
Bkcmp    kdec  0     v = v(kin) - v(ref0) > v(koff) ? 1 : -1
Vhold    hold  0     pulse(0 1 {tw0-80p} 5p 5p 40p {tck})
Ckhold   khold 0     1f
Rkhold   khold 0     1e12
Bkhold   0     khold i = v(hold)*1m*(v(kdec)-v(khold))
Cksar    ksrch 0     {carea}
Rksar    ksrch 0     1e12
Bksar    0     ksrch i = -v(win)*v(gain)*{step0*carea/warea}*v(khold) - v(clr)*v(ksrch)
Ekin     kin   ref0  ksrch 0   1

* ----------------------------------------------------------------------------
* device under test and load
* ----------------------------------------------------------------------------
Vvdd     vdd   0     {vdd}
Vcal     cal   0     0

Xdut     in ref clk cal t0 t1 t2 t3 t4 t5 q qb vdd 0 sampler
Xcap     q qb cq cqb done vdd 0 capture_latch

.control
set num_threads=1
tran 0.2p 192n 0 1p
let kg_tend = time[length(time)-1]
print kg_tend

let offset = vector(64)
let known = vector(64)
let kerr = 0
let code = 0
while code < 64
  let tm = code*3n + 2850p
  meas tran vos find v(srch) at=$&tm
  meas tran vknown find v(ksrch) at=$&tm
  let offset[code] = vos
  let known[code] = vknown
  let kdev = abs(vknown - (-96m + 3m*code))
  if kdev > kerr
    let kerr = kdev
  end
  echo sar code $&code offset_mv $&vos known_mv $&vknown
  let code = code + 1
end

* summary
let lsb = (offset[63] - offset[0])/63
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
let off0 = offset[0]
let off32 = offset[32]
let off63 = offset[63]
echo sar known_answer_worst_error $&kerr
echo sar lsb $&lsb step_min $&stepmin step_max $&stepmax
echo sar offset_code0 $&off0 offset_code32 $&off32 offset_code63 $&off63
if kerr > 0.25m
  echo sar FAIL known-answer search off by more than 0.25 mV
end
if maxabs > 250m
  echo sar FAIL search ran to its end, polarity or range wrong
end
if stepmin * lsb <= 0
  echo sar FAIL offset not monotonic in the trim code
end
.endc
.end

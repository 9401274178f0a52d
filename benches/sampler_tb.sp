sampler decision time, clock pin, energy and kickback testbench
* ----------------------------------------------------------------------------
* sampler_tb.sp   Sampler decision time, clock load, energy, kickback
* ----------------------------------------------------------------------------
.include header.spice

* The trim varactors' inner nodes leak too little at ss and -40 C for the
* operating point, so every node gets a 1 Tohm shunt.
.option rshunt=1e12
.param wire_scale=1
.include ../../../cells/sampler.sp
.include ../../../cells/capture_latch.sp

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
.param tck  = 250p
.param vref = 125m

* Clock: 4 GHz source, 100 ohm, two bench inverters. The last one carries
* the other 15 clock pins and the spine of a delay-line output, so the pin
* sees that output's edge (about 20 ps).
Vck_src  ck0   0     pulse(0 {vdd} 80p 20p 20p 105p {tck})
Rck_src  ck0   ck1   100
Cck1     ck1   0     {0.15f*cscale}
Nb1n     ck2   ck1   0     0     nmos_slvt l=20n nfin=2
Nb1p     ck2   ck1   vdd   vdd   pmos_slvt l=20n nfin=2
Nb2n     ckd   ck2   0     0     nmos_slvt l=20n nfin=10
Nb2p     ckd   ck2   vdd   vdd   pmos_slvt l=20n nfin=10
Cb2      ck2   0     {0.15f*cscale}
Cbd      ckd   0     {(15*0.3f+12f+0.15f)*cscale}
Vck_pin  ckd   clk   0

* Overdrive sequence, one value a cycle, changed while clk is low. Cycle 0
* warms up and cycles 1 to 6 and 7 to 12 are +2, -2, +10, -10, +50, -50 mV.
Vin_src  in0   0     pwl(0 {vref+10m}
+ {1*tck+30p} {vref+10m} {1*tck+50p} {vref+2m}  {2*tck+30p} {vref+2m}  {2*tck+50p} {vref-2m}
+ {3*tck+30p} {vref-2m}  {3*tck+50p} {vref+10m} {4*tck+30p} {vref+10m} {4*tck+50p} {vref-10m}
+ {5*tck+30p} {vref-10m} {5*tck+50p} {vref+50m} {6*tck+30p} {vref+50m} {6*tck+50p} {vref-50m}
+ {7*tck+30p} {vref-50m} {7*tck+50p} {vref+2m}  {8*tck+30p} {vref+2m}  {8*tck+50p} {vref-2m}
+ {9*tck+30p} {vref-2m}  {9*tck+50p} {vref+10m} {10*tck+30p} {vref+10m} {10*tck+50p} {vref-10m}
+ {11*tck+30p} {vref-10m} {11*tck+50p} {vref+50m} {12*tck+30p} {vref+50m} {12*tck+50p} {vref-50m})
Rin_src  in0   in    40

Vref_src ref0  0     {vref}
Rref     ref0  ref   1k
Cref     ref   0     2p

* ----------------------------------------------------------------------------
* device under test and load
* ----------------------------------------------------------------------------
* The capture latch as in the slice, its done output loaded by the 1-fin
* inverter at word_clock's input.
Vvdd     vdd   0     {vdd}
Vdut     vdd_s 0     {vdd}
Vcode_hi thi   0     {vdd}
Vcode_lo tlo   0     0
Vcal     cal   0     0

Xdut     in ref clk cal tlo tlo tlo tlo tlo thi q qb vdd_s 0 sampler
Xcap     q qb cq cqb done vdd 0 capture_latch
Nldn     done_b done  0     0     nmos_slvt l=20n nfin=1
Nldp     done_b done  vdd   vdd   pmos_slvt l=20n nfin=1
Cld      done_b 0     {0.15f*cscale}

.control
set num_threads=1
let kg_tstop = 3.3n
tran 0.2p $&kg_tstop 0 1p
print kg_tstop
let kg_tend = time[length(time)-1]
print kg_tend

meas tran vsup find v(vdd) at=100p
let half = vsup/2
let lo = 0.2*vsup
let hi = 0.8*vsup
let fails = 0

* decision time, cycles 7 to 12
let od = vector(6)
let od[0] = 2
let od[1] = -2
let od[2] = 10
let od[3] = -10
let od[4] = 50
let od[5] = -50
let tdec = vector(6)
let k = 7
while k < 13
  let tfrom = k*250p + 20p
  let tck = -1
  meas tran tck when v(clk)=$&half rise=1 from=$&tfrom
  let tmid = tck + 110p
  let j = k - 7
  let sign = od[j]
  let tq = -1
  let tqb = -1
  if sign > 0
    meas tran tq when v(q)=$&half rise=1 from=$&tck to=$&tmid
  else
    meas tran tqb when v(qb)=$&half rise=1 from=$&tck to=$&tmid
  end
  meas tran qend find v(q) at=$&tmid
  meas tran qbend find v(qb) at=$&tmid
  let ok = 0
  if sign > 0
    if tq > 0
      if qend > half
        let ok = 1
        let tdec[j] = tq - tck
      end
    end
  end
  if sign < 0
    if tqb > 0
      if qbend > half
        let ok = 1
        let tdec[j] = tqb - tck
      end
    end
  end
  if tck < 0
    let ok = 0
  end
  let odv = od[j]
  let tps = tdec[j]/1p
  if ok = 1
    echo dec overdrive_mv $&odv decision_ps $&tps
  else
    echo dec FAIL overdrive_mv $&odv wrong or missing decision
    let fails = fails + 1
  end
  let k = k + 1
end

* clock pin: edge rate and charge over swing, cycle 8
let tck = -1
let tr20 = -1
let tr80 = -1
meas tran tck when v(clk)=$&half rise=1 from=2020p
meas tran tr20 when v(clk)=$&lo rise=1 from=2020p
meas tran tr80 when v(clk)=$&hi rise=1 from=2020p
let tfl = -1
meas tran tfl when v(clk)=$&half fall=1 from=$&tck
let t1 = tck - 50p
let t2 = tck + 70p
let t3 = tfl - 50p
let t4 = tfl + 70p
meas tran qrise integ i(vck_pin) from=$&t1 to=$&t2
meas tran qfall integ i(vck_pin) from=$&t3 to=$&t4
let cpin = (qrise - qfall)/(2*vsup)
let cpin_ff = cpin/1f
let trise_ps = (tr80 - tr20)/1p
echo clk pin_cap_ff $&cpin_ff rise_20_80_ps $&trise_ps
if tr20 < 0
  echo clk FAIL no clock edge
  let fails = fails + 1
end

* energy from the sampler supply, six decisions of cycles 7 to 12
meas tran qsup integ i(vdut) from=1770p to=3270p
let edec_fj = -qsup*vsup/6/1f
let eclk_fj = cpin*vsup*vsup/1f
echo energy sampler_fj_per_decision $&edec_fj clock_pin_fj_per_cycle $&eclk_fj

* kickback on ref over cycles 7 to 12
meas tran refmax max v(ref) from=1770p to=3270p
meas tran refmin min v(ref) from=1770p to=3270p
meas tran refavg avg v(ref) from=1770p to=3270p
let kick_uv = (refmax - refmin)/1u
let refoff_uv = (refavg - 125m)/1u
echo kick ref_pp_uv $&kick_uv ref_mean_shift_uv $&refoff_uv

if fails > 0
  echo tb FAIL $&fails checks
else
  echo tb PASS
end
.endc
.end

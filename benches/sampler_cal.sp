sampler cal isolation testbench
* ----------------------------------------------------------------------------
* sampler_cal.sp   Pad isolation while cal is high, input switch delay
* ----------------------------------------------------------------------------
.include header.spice
.param wire_scale=1
.include ../../../cells/sampler.sp
.include ../../../cells/capture_latch.sp

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
.param tck  = 250p
.param vref = 125m
.param tsw1 = 2000p
.param tsw2 = 4000p

* clock: 4 GHz source, 100 ohm, two bench inverters with a delay-line load
Vck_src  ck0   0     pulse(0 {vdd} 80p 20p 20p 105p {tck})
Rck_src  ck0   ck1   100
Cck1     ck1   0     {0.15f*cscale}
Nb1n     ck2   ck1   0     0     nmos_slvt l=20n nfin=2
Nb1p     ck2   ck1   vdd   vdd   pmos_slvt l=20n nfin=2
Nb2n     clk   ck2   0     0     nmos_slvt l=20n nfin=10
Nb2p     clk   ck2   vdd   vdd   pmos_slvt l=20n nfin=10
Cb2      ck2   0     {0.15f*cscale}
Cbd      clk   0     {(15*0.3f+12f+0.15f)*cscale}

* The pad toggles between 0 and 250 mV every cycle, changed while clk is low.
Vin_src  in0   0     pulse(0 250m 270p 20p 20p 230p {2*tck})
Rin_src  in0   in    40

Vref_src ref0  0     {vref}
Rref     ref0  ref   1k
Cref     ref   0     2p

* Segments of 8 cycles: cal high at code 40, cal high at code 24, cal low
* at code 32. Codes 40 and 24 put the threshold 31 to 45 mV either side of
* ref, so with the input tied to ref every decision is known.
Vcal     cal   0     pwl(0 {vdd} {tsw2} {vdd} {tsw2+10p} 0)
Vt0      t0    0     0
Vt1      t1    0     0
Vt2      t2    0     0
Vt3      t3    0     pwl(0 {vdd} {tsw2} {vdd} {tsw2+10p} 0)
Vt4      t4    0     pwl(0 0 {tsw1} 0 {tsw1+10p} {vdd} {tsw2} {vdd} {tsw2+10p} 0)
Vt5      t5    0     pwl(0 {vdd} {tsw1} {vdd} {tsw1+10p} 0 {tsw2} 0 {tsw2+10p} {vdd})

* ----------------------------------------------------------------------------
* device under test and load
* ----------------------------------------------------------------------------
* The capture latch as in the slice, its done output loaded by the 1-fin
* inverter at word_clock's input.
Vvdd     vdd   0     {vdd}

Xdut     in ref clk cal t0 t1 t2 t3 t4 t5 q qb vdd 0 sampler
Xcap     q qb cq cqb done vdd 0 capture_latch
Nldn     done_b done  0     0     nmos_slvt l=20n nfin=1
Nldp     done_b done  vdd   vdd   pmos_slvt l=20n nfin=1
Cld      done_b 0     {0.15f*cscale}

.control
set num_threads=1
let kg_tstop = 6n
tran 0.2p $&kg_tstop 0 1p
print kg_tstop
let kg_tend = time[length(time)-1]
print kg_tend

meas tran vsup find v(vdd) at=100p
let half = vsup/2
let fails = 0

* decisions, first cycle of each segment skipped for the code change
let k = 0
while k < 24
  let seg = floor(k/8)
  let kk = k - 8*seg
  let tfrom = k*250p + 20p
  let tck = -1
  meas tran tck when v(clk)=$&half rise=1 from=$&tfrom
  let tmid = tck + 110p
  meas tran qend find v(q) at=$&tmid
  meas tran qbend find v(qb) at=$&tmid
  let padhigh = k - 2*floor(k/2)
  let expect = 0
  if seg = 1
    let expect = 1
  end
  if seg = 2
    let expect = padhigh
  end
  let got = -1
  if qend > half
    if qbend < half
      let got = 1
    end
  end
  if qbend > half
    if qend < half
      let got = 0
    end
  end
  if tck < 0
    let got = -1
  end
  if kk > 0
    if got = expect
      echo cal segment $&seg cycle $&k pad_high $&padhigh q $&got ok
    else
      echo cal FAIL segment $&seg cycle $&k pad_high $&padhigh q $&got expected $&expect
      let fails = fails + 1
    end
  end
  let k = k + 1
end

* Pad leakage onto the comparator input while cal is high. The difference
* of the two gates at each sampling edge is compared between neighbouring
* cycles, whose pad levels differ by 250 mV.
let leak = 0
let dlast = 0
let k = 1
while k < 16
  let tfrom = k*250p + 20p
  meas tran tck when v(clk)=$&half rise=1 from=$&tfrom
  meas tran vinp find v(xdut.inp) at=$&tck
  meas tran vrefi find v(xdut.refi) at=$&tck
  let d = vinp - vrefi
  if k > 1
    if k <> 8
      if k <> 9
        if abs(d - dlast) > leak
          let leak = abs(d - dlast)
        end
      end
    end
  end
  let dlast = d
  let k = k + 1
end
let leak_uv = leak/1u
let gates_uv = d/1u
echo cal pad_step_on_gates_uv $&leak_uv gate_difference_uv $&gates_uv

* input switch delay on a rising pad step with cal low, cycle 17
let t50a = -1
let t50b = -1
meas tran t50a when v(in)=125m rise=1 from=4200p
meas tran t50b when v(xdut.inp)=125m rise=1 from=4200p
let tsw_ps = (t50b - t50a)/1p
echo cal switch_delay_ps $&tsw_ps
if t50a < 0
  echo cal FAIL no pad step
  let fails = fails + 1
end

if fails > 0
  echo tb FAIL $&fails checks
else
  echo tb PASS
end
.endc
.end

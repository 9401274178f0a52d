strobe_delay code sweep, delay table of both phases
* ----------------------------------------------------------------------------
* delay_table.sp   Delay of every code of both strobe_delay phases
* ----------------------------------------------------------------------------
* Each run covers half the codes of both legs: upper = 0 takes codes 0 to
* 63 and upper = 1 codes 64 to 127. Two runs give every code of both legs.

.include header.spice
.include params.spice
.include cells.spice
.include stand_in/phase_load.sp

* The lower half's longest delay is about 210 ps at slow, so its slots are
* 400 ps and the upper half's 600 ps, which saves a fifth of the run.
.param tslot = {400p + 200p*upper}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The run starts from zero with the supplies ramping, as the lane does.

Vblock    vdd     0  PWL(0 0 100p {vdd})
Vload     vload   0  PWL(0 0 100p {vdd})
Vss       vss     0  0

* ----------------------------------------------------------------------------
* Strobes, one 4 GHz period a slot, 20 ps edges through 50 ohm
* ----------------------------------------------------------------------------
* Each strobe falls as its code changes and rises 125 ps later, so the
* measured rise follows a fall by half a period as in a burst. The rising
* 50 % point of in falls 135 ps after each code slot starts and that of in_b
* 125 ps later. The first slot covers the supply ramp and is not measured.
* One period a slot keeps each output edge tied to its own input edge,
* because the longest delay is more than a strobe period.

Vin       in_src   0  PULSE({vdd} 0 0    20p 20p 105p {tslot})
Vin_b     in_b_src 0  PULSE({vdd} 0 125p 20p 20p 105p {tslot})
Rin       in_src   in    50
Rin_b     in_b_src in_b  50

* ----------------------------------------------------------------------------
* Codes, a binary count of bits 0 to 5, bit 6 set by upper
* ----------------------------------------------------------------------------
* The odd phase's codes change 125 ps after the even ones, in step with its
* strobe.

Ve0 e0_src 0 PULSE(0 {vdd} {(1+1)*tslot}  20p 20p {1*tslot-20p}  {2*tslot})
Ve1 e1_src 0 PULSE(0 {vdd} {(2+1)*tslot}  20p 20p {2*tslot-20p}  {4*tslot})
Ve2 e2_src 0 PULSE(0 {vdd} {(4+1)*tslot}  20p 20p {4*tslot-20p}  {8*tslot})
Ve3 e3_src 0 PULSE(0 {vdd} {(8+1)*tslot}  20p 20p {8*tslot-20p}  {16*tslot})
Ve4 e4_src 0 PULSE(0 {vdd} {(16+1)*tslot} 20p 20p {16*tslot-20p} {32*tslot})
Ve5 e5_src 0 PULSE(0 {vdd} {(32+1)*tslot} 20p 20p {32*tslot-20p} {64*tslot})
Ve6 e6_src 0 PWL(0 0 100p {upper*vdd})
Vo0 o0_src 0 PULSE(0 {vdd} {(1+1)*tslot+125p}  20p 20p {1*tslot-20p}  {2*tslot})
Vo1 o1_src 0 PULSE(0 {vdd} {(2+1)*tslot+125p}  20p 20p {2*tslot-20p}  {4*tslot})
Vo2 o2_src 0 PULSE(0 {vdd} {(4+1)*tslot+125p}  20p 20p {4*tslot-20p}  {8*tslot})
Vo3 o3_src 0 PULSE(0 {vdd} {(8+1)*tslot+125p}  20p 20p {8*tslot-20p}  {16*tslot})
Vo4 o4_src 0 PULSE(0 {vdd} {(16+1)*tslot+125p} 20p 20p {16*tslot-20p} {32*tslot})
Vo5 o5_src 0 PULSE(0 {vdd} {(32+1)*tslot+125p} 20p 20p {32*tslot-20p} {64*tslot})
Vo6 o6_src 0 PWL(0 0 100p {upper*vdd})
Re0 e0_src e0 1k
Re1 e1_src e1 1k
Re2 e2_src e2 1k
Re3 e3_src e3 1k
Re4 e4_src e4 1k
Re5 e5_src e5 1k
Re6 e6_src e6 1k
Ro0 o0_src o0 1k
Ro1 o1_src o1 1k
Ro2 o2_src o2 1k
Ro3 o3_src o3 1k
Ro4 o4_src o4 1k
Ro5 o5_src o5 1k
Ro6 o6_src o6 1k

* ----------------------------------------------------------------------------
* Block with the lane's load on each phase
* ----------------------------------------------------------------------------

Xdut in in_b e0 e1 e2 e3 e4 e5 e6 o0 o1 o2 o3 o4 o5 o6 clk_even clk_odd vdd vss
+ strobe_delay

Xl_even  clk_even vload vss phase_load
Xl_odd   clk_odd  vload vss phase_load

* ----------------------------------------------------------------------------
* Run and table
* ----------------------------------------------------------------------------

.tran 2p {65*tslot+400p} uic
.csparam kg_tstop = {65*tslot+400p}
.csparam upper_c = {upper}
.csparam tslot_c = {tslot}
.option method=trap minbreak=1e-13

.control
run
print kg_tstop
let kg_tend = time[length(time)-1]
print kg_tend

let tslot = tslot_c
let base = 64*upper_c
let half = vdd[length(vdd)-1]/2
let failures = 0
let delay_ps = vector(128)
let slot = 0
while slot < 64
  let start_even = (slot + 1)*tslot + 100p
  let start_odd  = start_even + 125p
  let tin_even  = -1
  let tin_odd   = -1
  let tout_even = -1
  let tout_odd  = -1
  meas tran tin_even  WHEN v(in)=$&half       RISE=1 TD=$&start_even
  meas tran tin_odd   WHEN v(in_b)=$&half     RISE=1 TD=$&start_odd
  meas tran tout_even WHEN v(clk_even)=$&half RISE=1 TD=$&tin_even
  meas tran tout_odd  WHEN v(clk_odd)=$&half  RISE=1 TD=$&tin_odd
  if tin_even < 0 or tin_odd < 0 or tout_even < 0 or tout_odd < 0
    let failures = failures + 1
  end
  let delay_ps[slot] = (tout_even - tin_even)*1e12
  let delay_ps[slot + 64] = (tout_odd - tin_odd)*1e12
  let slot = slot + 1
end

echo "# leg code delay_ps" > delay_table.txt
let slot = 0
while slot < 64
  let code = slot + base
  let leg_ps = delay_ps[slot]
  echo "even $&code $&leg_ps" >> delay_table.txt
  let leg_ps = delay_ps[slot + 64]
  echo "odd $&code $&leg_ps" >> delay_table.txt
  let slot = slot + 1
end
print failures
if failures > 0
  echo "delay_table error: $&failures slots without an input or output crossing"
end

meas tran iblock_avg avg i(vblock) from=1n to=$&kg_tend
let iblock_ua = -iblock_avg*1e6
print iblock_ua
rusage totiter tranpoints trantime
.endc
.end

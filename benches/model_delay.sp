strobe_delay at every eighth code, delay table of both phases for the lane's model
* ----------------------------------------------------------------------------
* model_delay.sp   Delay of codes 0, 8, ..., 120 and 127 of both phases
* ----------------------------------------------------------------------------
* Sources, slots and loads are those of delay_table.sp. The lane's parameter
* file interpolates the codes between, so its step between measured codes
* is 8.

.include header.spice
.include params.spice
.include cells.spice
.include stand_in/sampler_clk_load.sp

.param tslot = 600p
.param slots = 18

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
* Codes, one a slot after the first
* ----------------------------------------------------------------------------
* The odd phase's codes change 125 ps after the even ones, in step with its
* strobe.

Ve0 e0_src 0 PWL(0 0  10190p 0  10210p {vdd})
Ve1 e1_src 0 PWL(0 0  10190p 0  10210p {vdd})
Ve2 e2_src 0 PWL(0 0  10190p 0  10210p {vdd})
Ve3 e3_src 0 PWL(0 0  1190p 0  1210p {vdd}  1790p {vdd}  1810p 0  2390p 0  2410p {vdd}
+ 2990p {vdd}  3010p 0  3590p 0  3610p {vdd}  4190p {vdd}  4210p 0  4790p 0  4810p {vdd}
+ 5390p {vdd}  5410p 0  5990p 0  6010p {vdd}  6590p {vdd}  6610p 0  7190p 0  7210p {vdd}
+ 7790p {vdd}  7810p 0  8390p 0  8410p {vdd}  8990p {vdd}  9010p 0  9590p 0  9610p {vdd})
Ve4 e4_src 0 PWL(0 0  1790p 0  1810p {vdd}  2990p {vdd}  3010p 0  4190p 0  4210p {vdd}
+ 5390p {vdd}  5410p 0  6590p 0  6610p {vdd}  7790p {vdd}  7810p 0  8990p 0  9010p {vdd})
Ve5 e5_src 0 PWL(0 0  2990p 0  3010p {vdd}  5390p {vdd}  5410p 0  7790p 0  7810p {vdd})
Ve6 e6_src 0 PWL(0 0  5390p 0  5410p {vdd})
Vo0 o0_src 0 PWL(0 0  10315p 0  10335p {vdd})
Vo1 o1_src 0 PWL(0 0  10315p 0  10335p {vdd})
Vo2 o2_src 0 PWL(0 0  10315p 0  10335p {vdd})
Vo3 o3_src 0 PWL(0 0  1315p 0  1335p {vdd}  1915p {vdd}  1935p 0  2515p 0  2535p {vdd}
+ 3115p {vdd}  3135p 0  3715p 0  3735p {vdd}  4315p {vdd}  4335p 0  4915p 0  4935p {vdd}
+ 5515p {vdd}  5535p 0  6115p 0  6135p {vdd}  6715p {vdd}  6735p 0  7315p 0  7335p {vdd}
+ 7915p {vdd}  7935p 0  8515p 0  8535p {vdd}  9115p {vdd}  9135p 0  9715p 0  9735p {vdd})
Vo4 o4_src 0 PWL(0 0  1915p 0  1935p {vdd}  3115p {vdd}  3135p 0  4315p 0  4335p {vdd}
+ 5515p {vdd}  5535p 0  6715p 0  6735p {vdd}  7915p {vdd}  7935p 0  9115p 0  9135p {vdd})
Vo5 o5_src 0 PWL(0 0  3115p 0  3135p {vdd}  5515p {vdd}  5535p 0  7915p 0  7935p {vdd})
Vo6 o6_src 0 PWL(0 0  5515p 0  5535p {vdd})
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
* Eight sampler clock pins, the deser4 clock pin and the byte spine. The
* deser4 pin copies that cell's first two clock stages and the gates that
* clk_p drives, so no node of the copy is left without its load.

Xdut in in_b e0 e1 e2 e3 e4 e5 e6 o0 o1 o2 o3 o4 o5 o6 clk_even clk_odd vdd vss
+ strobe_delay

.subckt deser4_clk_pin clk vdd vss
Np1  clk_n    clk      vdd  vdd  pmos_slvt l=20n nfin=1
Nn1  clk_n    clk      vss  vss  nmos_slvt l=20n nfin=1
Np2  clk_p    clk_n    vdd  vdd  pmos_slvt l=20n nfin=2
Nn2  clk_p    clk_n    vss  vss  nmos_slvt l=20n nfin=2
Np3  delay1   clk_p    vdd  vdd  pmos_slvt l=20n nfin=1
Nn3  delay1   clk_p    vss  vss  nmos_slvt l=20n nfin=1
Np5  window_b clk_p    vdd  vdd  pmos_slvt l=20n nfin=3
Nn5  window_b clk_p    vss  vss  nmos_slvt l=20n nfin=2
Cn   clk_n    vss {0.15f*cscale*wire_scale}
Cp   clk_p    vss {0.15f*cscale*wire_scale}
Cd   delay1   vss {0.15f*cscale*wire_scale}
Cw   window_b vss {0.15f*cscale*wire_scale}
.ends deser4_clk_pin

.subckt phase_load clk vdd vss
X0      clk vdd vss sampler_clk_load
X1      clk vdd vss sampler_clk_load
X2      clk vdd vss sampler_clk_load
X3      clk vdd vss sampler_clk_load
X4      clk vdd vss sampler_clk_load
X5      clk vdd vss sampler_clk_load
X6      clk vdd vss sampler_clk_load
X7      clk vdd vss sampler_clk_load
Xdes    clk vdd vss deser4_clk_pin
Cspine  clk vss {12f*cscale*wire_scale}
.ends phase_load

Xl_even  clk_even vload vss phase_load
Xl_odd   clk_odd  vload vss phase_load

* ----------------------------------------------------------------------------
* Run and table
* ----------------------------------------------------------------------------

.tran 2p {slots*tslot+400p} uic
.csparam kg_tstop = {slots*tslot+400p}
.option method=trap minbreak=1e-13

.control
run
print kg_tstop
let kg_tend = time[length(time)-1]
print kg_tend

let tslot = 600p
let half = vdd[length(vdd)-1]/2
let failures = 0
compose codes values 0 8 16 24 32 40 48 56 64 72 80 88 96 104 112 120 127
echo "# code even_ps odd_ps" > model_delay.txt
let slot = 1
while slot < 18
  let code = codes[slot-1]
  let start_even = slot*tslot + 100p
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
  let even_ps = (tout_even - tin_even)*1e12
  let odd_ps  = (tout_odd - tin_odd)*1e12
  echo "$&code $&even_ps $&odd_ps" >> model_delay.txt
  let slot = slot + 1
end
print failures
if failures > 0
  echo "model_delay error: $&failures slots without an input or output crossing"
end
rusage totiter tranpoints trantime
.endc
.end
